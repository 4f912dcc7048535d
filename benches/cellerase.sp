FILEK erase check of one bitcell7: equalisation with VDD held at 1.0 V and ERASE stepped
* The erase-level contract (interfaces, "Erase level contract between A and C"): the detector may trip
* while VDD is still 1.0 V, so a cell holding data must equalise (|q-qb| < 50 mV within 50 ns) with VDD
* held at 1.0 V and ERASE at 1.0 V, at every corner, with mismatch.
* What is driven: one bitcell7 holding q = 1 (.ic), VDD held at 1.0 V (the trip level, not the corner's
* supply) through 10 Ohm, WL at 0 V through 1 kOhm, both bit lines precharged to 1.0 V through
* 1 kOhm. ERASE is a PULSE source behind 1 kOhm, 0 V to its level with a 1 ns edge at 5 ns.
* What loads it: the cell's own nodes only (the ERASE rail's array load belongs to the erasedrv bench).
* Measured, for ERASE = 1.0 V: t_eq_ns, from ERASE crossing half its level to the last time |q-qb|
* falls below 50 mV (ns; 999 if it never does within the run); dq_mv, |q-qb| at the end of the run
* (60 ns after ERASE rises, mV). Then ERASE is stepped down from 1.0 V in 25 mV steps: erase_min_v is
* the lowest level that still equalises within 50 ns, every level from 1.0 V down to it included (V;
* 9.99 when 1.0 V itself fails). A run takes about 2 s.
* Serves the contract with the erase driver and the bitcell7 budget (equal in <= 50 ns at ss_cold).
.include cells/bitcell7.spice

.param vtrip=1.0
VDDS vdds 0 {vtrip}
RDD vdds vddc 10
VWL wls 0 0
RWL wls wl 1k
VBL bls 0 {vtrip}
RBL bls bl 1k
RBLB bls blb 1k
VER ers 0 pulse(0 1.0 5n 1n 1n 1 2)
RER ers erase 1k
xc bl blb wl erase vddc 0 bitcell7
.ic v(xc.q)={vtrip} v(xc.qb)=0
.save v(xc.q) v(xc.qb) v(erase)

.control
let tend = 65e-9
let lvl = 1.0
let ok = 1
let emin = 9.99
let teq1 = 999
let dq1 = 999
while lvl > 0.39
  alter @ver[pulse] = [ 0 $&lvl 5e-9 1e-9 1e-9 1 2 ]
  tran 0.1n 65n uic
  let dqa = abs(v(xc.q) - v(xc.qb))
  let np = length(time)
  let dqend = dqa[np-1]
  * last time |q-qb| was at or above 50 mV, by a scan from the end
  let k = np - 1
  while k > 0
    if dqa[k] >= 0.05
      break
    end
    let k = k - 1
  end
  let ter = 0
  let j = 0
  while j < np
    if v(erase)[j] >= lvl/2
      let ter = time[j]
      break
    end
    let j = j + 1
  end
  let teq = (time[k] - ter)*1e9
  if dqend >= 0.05
    let teq = 999
  end
  if lvl > 0.99
    let teq1 = teq
    let dq1 = dqend*1000
  end
  if teq <= 50
    if ok > 0
      let emin = lvl
    end
  else
    let ok = 0
  end
  echo "level $&lvl V: t_eq $&teq ns, dq $&dqend V"
  destroy
  let lvl = lvl - 0.025
end
echo "t_eq_ns = $&teq1"
echo "dq_mv = $&dq1"
echo "erase_min_v = $&emin"
.endc
.end
