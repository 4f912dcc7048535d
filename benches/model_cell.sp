FILEK model deck: one bitcell7 equalised by its erase device at a set of ERASE levels, for the model's cell equalisation rate
* Written for the model bench (benches/model.py), which inserts $SIGNOFF_HEADER and $SIGNOFF_NETLIST
*   after this title line and runs it at the corner and temperature that it is given.
* Drives: one bitcell7 holding q = 1 (.ic), its VDD held at 0.95 V (the middle of the erase driver's
*   trip window, where the cells are when ERASE rises on a cut) through 10 Ohm, its word line at 0 V
*   through 1 kOhm, both bit lines at 0.95 V through 1 kOhm. ERASE is a PULSE source behind 1 kOhm, 0 V
*   to the level with a 1 ns edge from 5 ns.
* Loads: the cell's own nodes (the rail's array load belongs to the driver and cut decks).
* Measures (ns): for each level E of 1.20, 1.10, 1.00, 0.90, 0.80, 0.70, 0.60 and 0.50 V, one run of
*   65 ns: teq_E (printed as teq_1p20_ns and so on), from ERASE reaching its level (6 ns) to the last
*   time |q-qb| falls through 50 mV; 999 where |q-qb| is still 50 mV or more at the end (the cell's
*   latch holds against the erase device). The bench fits the model's rate d|q-qb|/dt =
*   -K (E - Von)^2 |q-qb| to the levels that equalise.
* A run takes a few CPU-s.
.param vcell=0.95
VDDS vdds 0 {vcell}
RDD vdds vddc 10
VWL wls 0 0
RWL wls wl 1k
VBL bls 0 {vcell}
RBL bls bl 1k
RBLB bls blb 1k
VER ers 0 pulse(0 1.2 5n 1n 1n 1 2)
RER ers erase 1k
xc bl blb wl erase vddc 0 bitcell7
.ic v(xc.q)={vcell} v(xc.qb)=0
.save v(xc.q) v(xc.qb) v(erase)
.control
foreach lvl 1.20 1.10 1.00 0.90 0.80 0.70 0.60 0.50
  alter @ver[pulse] = [ 0 $lvl 5e-9 1e-9 1e-9 1 2 ]
  tran 0.05n 65n uic
  let dqa = abs(v(xc.q) - v(xc.qb))
  let np = length(time)
  * the last time point at or above 50 mV, by a scan from the end
  let k = np - 1
  while k > 0
    if dqa[k] >= 0.05
      break
    end
    let k = k - 1
  end
  let teq = (time[k] - 6e-9)*1e9
  if dqa[np-1] >= 0.05
    let teq = 999
  end
  if teq < 0
    let teq = 0
  end
  echo "teq_$lvl = $&teq"
  destroy
end
rusage totcputime
.endc
.end
