FILEK model deck: a top-up burst of the pump into the store (level, charging constant, charge from VDD), and the store's capacitance
* Written for the model bench (benches/model.py), which inserts $SIGNOFF_HEADER and $SIGNOFF_NETLIST
*   after this title line and runs it at the corner and temperature that it is given.
* Drives: VDD ramps 0 -> {vdd} in 0.3 us from its own source (its current is the burst's charge; the
*   pump's operating point does not converge with VDD standing at t = 0). OSC_EN from a kit
*   sg13g2_buf_2 (topup_io's buffer for it), whose input is a PULSE with 100 ps edges, high from 1.0 us
*   to 2.5 us (one long burst: 16 or more cycles at 10.7 MHz). GUARD held low through 10 kOhm (VDD up: the erase driver keeps it low).
*   At 2.7-2.8 us, with the switch open again, a bench current source draws 50 uA from VSTORE for
*   100 ns (5 pC), to read the store's capacitance at the corner.
* Loads: the real osc and doubler (Cstore inside); PH1 also drives one sg13g2_buf_1 input (the top-up
*   logic's clock buffer in topup_io). VSTORE starts at the comparator's sag level, 1.90 V x VDD/1.08 V
*   (.ic; the levels scale with VDD), where a burst starts.
* Measures (V, MHz, ns, uA, pC, pF):
*   vcyc_N         VSTORE at PH1's N-th rising edge through VDD/2 (N = 1..12), one sample a cycle at
*                  the same phase: the bench fits V(n+1) = a V(n) + b to them (the pump's geometric
*                  approach to its level Vp = b/(1-a), a = exp(-1/(f tau)))
*   v_start_v      VSTORE just before OSC_EN rises; v_end_v VSTORE when OSC_EN falls
*   freq_mhz       PH1's frequency over its 2nd to 12th rising edges; t_osc_start_ns from OSC_EN
*                  rising through VDD/2 to PH1's first rise through VDD/2
*   i_idle_ua      mean current from VDD over 0.6-1.0 us (pump asleep, VDD settled)
*   q_burst_pc     charge from VDD over the 1.5 us burst (1.0-2.5 us) less i_idle_ua over that time
*   c_store_pf     5 pC over the fall of VSTORE across the 100 ns draw (2.69 us to 2.82 us)
* A run takes about 10-15 CPU-s.
.param v0={1.90*vdd/1.08}
.csparam vsup={vdd}
VDD VDD 0 PWL(0 0 0.3u {vdd})
VSS VSS 0 0
VENS ENS 0 PULSE(0 {vdd} 1.0u 100p 100p 1.5u 10u)
Xen EN ENS VDD VSS sg13g2_buf_2
VGS GS 0 0
RG GS GUARD 10k
Xo EN PH1 PH2 VDD VSS osc
Xd PH1 PH2 EN GUARD VSTORE VDD VSS doubler
Xl PH1_L PH1 VDD VSS sg13g2_buf_1
* the bench's draw for the store's capacitance (after the burst, switch open)
ICS VSTORE 0 PULSE(0 50u 2.7u 1n 1n 99n 10u)
.ic v(VSTORE)={v0}
.save v(EN) v(PH1) v(VSTORE) i(VDD)
.control
tran 0.2n 2.9u
let vh = 0.5*vsup
meas tran v_start_v find v(VSTORE) at=0.99u
meas tran v_end_v find v(VSTORE) at=2.5u
meas tran ten when v(EN)=$&vh rise=1
meas tran tph when v(PH1)=$&vh rise=1
meas tran tp2 when v(PH1)=$&vh rise=2
meas tran tp12 when v(PH1)=$&vh rise=12
let t_osc_start_ns = 1e9*(tph - ten)
let freq_mhz = 1e-6*10/(tp12 - tp2)
let n = 1
while n <= 12
  meas tran tn when v(PH1)=$&vh rise=$&n
  meas tran vn find v(VSTORE) at=$&tn
  echo "vcyc_$&n = $&vn"
  let n = n + 1
end
meas tran iid avg i(VDD) from=0.6u to=1.0u
meas tran qb integ i(VDD) from=1.0u to=2.5u
let i_idle_ua = -1e6*iid
let q_burst_pc = -1e12*(qb - iid*1.5u)
meas tran vs1 find v(VSTORE) at=2.69u
meas tran vs2 find v(VSTORE) at=2.82u
let c_store_pf = 1e12*50u*100n/(vs1 - vs2)
echo "v_start_v = $&v_start_v"
echo "v_end_v = $&v_end_v"
echo "freq_mhz = $&freq_mhz"
echo "t_osc_start_ns = $&t_osc_start_ns"
echo "i_idle_ua = $&i_idle_ua"
echo "q_burst_pc = $&q_burst_pc"
echo "c_store_pf = $&c_store_pf"
rusage totcputime
.endc
.end
