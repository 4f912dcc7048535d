FILEK doubler bench: precharge, pumped level, charging constant, reverse charge, isolation at power loss
* Drives: VDD = PWL 0 -> {vdd} in 0.5 us (power-up), held, then {vdd} -> 0 in 1 us from 12 us (power
*   loss). PH1/PH2 from the real osc, enabled by OSC_EN from a kit sg13g2_buf_1 whose input is a PULSE
*   (100 ps edges) high from 1.5 us to 12.6 us: the pump is still asked to run when VDD starts to
*   fall (a cut during a burst, DR-1). GUARD (VSTORE domain) is a PWL behind 10 kOhm that rises to
*   2 VDD (about the pumped level, as a VSTORE-powered gate gives it) in 1 ns once VDD has fallen by
*   60 mV (45 to 56 ns into the ramp), i.e. below VSTORE/2 less a 50 mV margin, where erasedrv's
*   detector raises it (VSTORE sits 10 to 20 mV under 2 VDD).
* Loads: VSTORE carries the power-down load, 42 MOhm (50 nA at 2.1 V: comparator divider 20 nA, erase
*   driver 20 nA, leakage 10 nA); Cstore is inside the cell. PH1 also drives one sg13g2_buf_1 input.
* Measures (V, us, pC, mV, ns):
*   vpre_v        VSTORE just before pumping starts (precharge, about VDD - Vt)
*   vstore_v      VSTORE after 10 us of pumping into the load; budget >= 2.05 V at ss_cold
*   tau_us        charging constant: time from OSC_EN rising until VSTORE covers 63.2 % of the way
*                 from vpre_v to vstore_v; budget about 1 us
*   t_arm_us      time from OSC_EN rising until VSTORE reaches the armed level 2.00 V (from the
*                 precharge level; gives the pump cycles to arming with freq)
*   qrev_pc       reverse charge per dead time (DR-9): Cstore (40 pF) times the largest fall of
*                 VSTORE from a phase's falling edge until 3 ns after the other phase rises, in the
*                 last pumped cycles (the 50 nA load adds 0.2 fC in that window)
*   q_cycle_pc    charge drawn from VDD per pump cycle at the pumped level (10.5 to 11.5 us, osc,
*                 drivers, bottom-plate overlap, refill; for the burst budget, DR-11)
*   swg_pre_mv    VSTORE minus the switch gate just before pumping (about 0: switch open while idle)
*   t_guard_ns    from GUARD crossing 1 V to the switch gate SWG crossing VSTORE/2 (switch opening)
*   vdrop_mv      fall of VSTORE from VDD starting to fall (12 us, pump still enabled, switch closed
*                 until GUARD) to 1 us after VDD reaches 0 (14 us), DR-1; vdrop_load_mv is what the
*                 50 nA load alone takes in those 2 us
.include cells/osc.spice
.include cells/doubler.spice
.csparam vsup={vdd}
VDD VDD 0 PWL(0 0 0.5u {vdd} 12u {vdd} 13u 0)
VSS VSS 0 0
VENS ENS 0 PULSE(0 {vdd} 1.5u 100p 100p 11.1u 40u)
Xen EN ENS VDD VSS sg13g2_buf_1
VGS GS 0 PWL(0 0 {12u+0.06u/vdd} 0 {12.001u+0.06u/vdd} {2*vdd})
RG GS GUARD 10k
Xo EN PH1 PH2 VDD VSS osc
Xd PH1 PH2 EN GUARD VSTORE VDD VSS doubler
Xl PH1_L PH1 VDD VSS sg13g2_buf_1
RL VSTORE VSS 42meg
.save v(EN) v(PH1) v(PH2) v(VSTORE) v(GUARD) v(xd.swg) i(VDD)
.control
tran 0.2n 14u
let vh = 0.5*vsup
meas tran ten when v(EN)=$&vh rise=1
meas tran vpre find v(VSTORE) at=1.45u
meas tran vend find v(VSTORE) at=11.5u
let vpre_v = vpre
let vstore_v = vend
let v63 = vpre + 0.632*(vend - vpre)
meas tran t63 when v(VSTORE)=$&v63 rise=1
let tau_us = (t63 - ten)*1e6
meas tran tarm when v(VSTORE)=2.0 rise=1
let t_arm_us = (tarm - ten)*1e6
* reverse charge: windows around the two dead times of one late cycle (after 11 us)
meas tran fa when v(PH1)=$&vh fall=1 from=11u
meas tran ra when v(PH2)=$&vh rise=1 from=11u
let wa0 = fa
let wa1 = ra + 3n
meas tran va0 find v(VSTORE) at=$&wa0
meas tran vamin min v(VSTORE) from=$&wa0 to=$&wa1
meas tran fb when v(PH2)=$&vh fall=1 from=11u
meas tran rb when v(PH1)=$&vh rise=1 from=$&fb
let wb0 = fb
let wb1 = rb + 3n
meas tran vb0 find v(VSTORE) at=$&wb0
meas tran vbmin min v(VSTORE) from=$&wb0 to=$&wb1
let qa = 40*(va0 - vamin)
let qb = 40*(vb0 - vbmin)
let qrev_pc = (qa + qb + abs(qa - qb))/2
* VDD charge per cycle at the pumped level
meas tran qdd integ i(VDD) from=10.5u to=11.5u
meas tran c0 when v(PH1)=$&vh rise=1 from=10.5u
meas tran c1 when v(PH1)=$&vh rise=11 from=10.5u
let q_cycle_pc = -qdd*1e12*(c1 - c0)/10/1u
* switch open before pumping
meas tran vsw0 find v(xd.swg) at=1.45u
let swg_pre_mv = (vpre - vsw0)*1000
* GUARD opens the switch
meas tran tg when v(GUARD)=1.0 rise=1
meas tran vsg find v(VSTORE) at=$&tg
let vsh = vsg/2
meas tran tsw when v(xd.swg)=$&vsh rise=1 from=$&tg
let t_guard_ns = (tsw - tg)*1e9
meas tran vcut find v(VSTORE) at=12u
meas tran vlate find v(VSTORE) at=14u
let vdrop_mv = (vcut - vlate)*1000
let vdrop_load_mv = 1000*vcut/42e6*2u/40p
echo "vpre_v = $&vpre_v"
echo "vstore_v = $&vstore_v"
echo "tau_us = $&tau_us"
echo "t_arm_us = $&t_arm_us"
echo "qrev_pc = $&qrev_pc"
echo "q_cycle_pc = $&q_cycle_pc"
echo "swg_pre_mv = $&swg_pre_mv"
echo "t_guard_ns = $&t_guard_ns"
echo "vdrop_mv = $&vdrop_mv"
echo "vdrop_load_mv = $&vdrop_load_mv"
rusage time
.endc
.end
