FILEK model deck: a top-up burst of the pump into the store (level, charging constant, charge from VDD), and the store's capacitance
* Written for the model bench (benches/model.py), which inserts $SIGNOFF_HEADER and $SIGNOFF_NETLIST
*   after this title line and runs it at the corner and temperature that it is given.
* Drives: VDD ramps 0 -> {vdd} in 0.3 us from its own source (its current is the bursts' charge; the
*   pump's operating point does not converge with VDD standing at t = 0). OSC_EN from a kit
*   sg13g2_buf_2 (topup_io's buffer for it), whose input is a PULSE train with 100 ps edges: the
*   power-up burst from 0.4 us to 3.4 us (the store from its precharge towards the pump's level), a
*   sleep, and the measured burst from 4.4 us to 5.9 us (16 or more cycles at 10.7 MHz). GUARD held
*   low through 10 kOhm (VDD up: the erase driver keeps it low). In the sleep (switch open), a bench
*   current source draws 50 uA from VSTORE from 3.6 us for the time that takes a 40 pF store from
*   1.99 VDD to the sag level 1.90 V x VDD/1.08 V (the levels scale with VDD): the measured burst
*   starts near the sag level, after a sleep, as a top-up burst does; the same draw gives the store's
*   capacitance. (A first version held VSTORE at the sag level by .ic while VDD ramped from 0: at sf_cold
*   -40 C the store ran back into the pump and fell to 0.30 V before the burst.)
* Loads: the real osc and doubler (Cstore inside); PH1 also drives one sg13g2_buf_1 input (the top-up
*   logic's clock buffer in topup_io).
* Measures (V, MHz, ns, uA, pC, pF):
*   vcyc_N         VSTORE at PH1's N-th rising edge through VDD/2 in the measured burst (N = 1..12),
*                  one sample a cycle at the same phase: the bench fits V(n+1) = a V(n) + b to them
*                  (the pump's geometric approach to its level Vp = b/(1-a), a = exp(-1/(f tau)))
*   v_start_v      VSTORE just before the measured burst; v_end_v VSTORE when it ends
*   v_pu_v         VSTORE at the end of the power-up burst (3.4 us)
*   freq_mhz       PH1's frequency over the measured burst's 2nd to 12th rising edges; t_osc_start_ns
*                  from OSC_EN rising through VDD/2 to PH1's first rise through VDD/2
*   i_idle_ua      mean current from VDD over 4.0-4.4 us (pump asleep)
*   q_burst_pc     charge from VDD over the measured 1.5 us burst (4.4-5.9 us) less i_idle_ua over it
*   c_store_pf     the draw's charge over the fall of VSTORE across it (3.59 us to its end + 20 ns)
* A run takes about 20-30 CPU-s.
.param v0={1.90*vdd/1.08}
* the draw: 50 uA for the time that takes 40 pF from 1.99 VDD to v0
.param tdraw={40p*(1.99*vdd - v0)/50u}
.csparam vsup={vdd}
.csparam tdraw={tdraw}
VDD VDD 0 PWL(0 0 0.3u {vdd})
VSS VSS 0 0
VENS ENS 0 PWL(0 0 0.4u 0 0.4001u {vdd} 3.4u {vdd} 3.4001u 0 4.4u 0 4.4001u {vdd} 5.9u {vdd} 5.9001u 0)
Xen EN ENS VDD VSS sg13g2_buf_2
VGS GS 0 0
RG GS GUARD 10k
Xo EN PH1 PH2 VDD VSS osc
Xd PH1 PH2 EN GUARD VSTORE VDD VSS doubler
Xl PH1_L PH1 VDD VSS sg13g2_buf_1
* the bench's draw (in the sleep, switch open): to the sag level, and the store's capacitance
ICS VSTORE 0 PULSE(0 50u 3.6u 1n 1n {tdraw - 1n} 10u)
.save v(EN) v(PH1) v(VSTORE) i(VDD)
.control
tran 0.2n 6.0u
let vh = 0.5*vsup
meas tran v_pu_v find v(VSTORE) at=3.4u
meas tran v_start_v find v(VSTORE) at=4.39u
meas tran v_end_v find v(VSTORE) at=5.9u
meas tran ten when v(EN)=$&vh rise=2
meas tran tph when v(PH1)=$&vh rise=1 from=4.39u
meas tran tp2 when v(PH1)=$&vh rise=2 from=4.39u
meas tran tp12 when v(PH1)=$&vh rise=12 from=4.39u
let t_osc_start_ns = 1e9*(tph - ten)
let freq_mhz = 1e-6*10/(tp12 - tp2)
let n = 1
while n <= 12
  meas tran tn when v(PH1)=$&vh rise=$&n from=4.39u
  meas tran vn find v(VSTORE) at=$&tn
  echo "vcyc_$&n = $&vn"
  let n = n + 1
end
meas tran iid avg i(VDD) from=4.0u to=4.4u
meas tran qb integ i(VDD) from=4.4u to=5.9u
let i_idle_ua = -1e6*iid
let q_burst_pc = -1e12*(qb - iid*1.5u)
let td2 = 3.6u + tdraw + 20n
meas tran vs1 find v(VSTORE) at=3.59u
meas tran vs2 find v(VSTORE) at=$&td2
let c_store_pf = 1e12*50u*tdraw/(vs1 - vs2)
echo "v_pu_v = $&v_pu_v"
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
