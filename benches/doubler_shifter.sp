FILEK doubler shifter bench: the isolation switch's level shifter against a charged store (RV-12)
* The case (review of the first landing, RV-12): at ss_cold the shifter's input NMOS (gate OSC_EN,
*   1.08 V, or 1.00 V near the trip) must beat the cross-coupled hv PMOS (Vsg about 1.9 V) to close
*   the switch, and its second leg (gate ENB) must win again to open it. The doubler bench closes the
*   switch only from the precharge level and opens it only through GUARD; here the store is charged.
* Drives: two copies of osc and doubler, Xo8/Xd8 at VDD 1.08 V and Xo0/Xd0 at VDD 1.00 V, whatever
*   the corner's VDD (each from its own source, up from 0 in 0.1 us); OSC_EN from a sg13g2_buf_1
*   whose input is a PULSE (100 ps edges) high from 0.3 to 0.8 us and again from 100.3 to 100.8 us
*   (two top-up bursts of about 5 cycles, 100 us apart, about as the macro's bursts come in
*   power-down: in the first the pump's output VP is still rising from the start, about 0.56 V at
*   ss_cold, 1.08 V, when the switch closes; in the second it is where the first burst and 99.5 us of
*   idling left it);
*   GUARD low (0 V behind 10 kOhm: VDD is up).
* Loads: each store carries the power-down load of the doubler bench, 42 MOhm; PH1 drives one
*   sg13g2_buf_1 input (the logic's clock buffer).
* Step: at most 20 ns (the idle 99.5 us between the bursts). While OSC_EN is high, a pacer as in the
*   whole-circuit decks' pins (benches/macro_pins.sp): two bench-only nodes of 1 pF, each fed 1 mA of
*   a 333 MHz sine or cosine, hold the solver's step under about 0.28 ns through its truncation-error
*   control; they touch no node of the macro. Without it, the stores after the bursts read 25-45 mV
*   higher than with a 0.2 ns maximum step (the design failures, B10).
* Start (uic): every node at 0 V, as the sources are at t = 0, except each copy's store at 1.90 V
*   (the sag level: VSTORE and the inner node of each of Cstore's five cmim, behind the kit's
*   55 mOhm) and its shifter open (SWG at 1.90 V, SWB at 0). With the stores held by .ic and an
*   operating point instead, the operating point failed and the simulator's transient operating
*   point left the stores at 0 V.
* Measures (ns, mV, V):
*   (delays and switch levels from the first burst, against the store at 1.90 V)
*   t_close_108_ns, t_close_100_ns  OSC_EN (at the doubler's pin) rising through VDD/2 to SWG falling
*                 through VSTORE/2 (the switch closing), VDD 1.08 and 1.00 V
*   t_open_108_ns, t_open_100_ns    OSC_EN falling through VDD/2 to SWG rising through VSTORE/2
*                 (the switch opening)
*   swg_on_108_mv, swg_on_100_mv    SWG 0.2 us after OSC_EN rose (the closed switch's gate: near 0)
*   swg_off_108_mv, swg_off_100_mv  VSTORE - SWG 0.3 us after OSC_EN fell (open: near 0)
*   vdip_108_mv, vdip_100_mv        the store's largest fall below its level at OSC_EN's rise during
*                 the first burst (the switch closes on VP at about 0.56 V, a level the start leaves,
*                 and the store refills it before it gains); vdip2_108_mv, vdip2_100_mv the same in
*                 the second burst, the macro's case
*   vp_idle_108_v, vp_idle_100_v    VP just before the second burst (after 99.5 us idle)
*   vst_108_v, vst_100_v            the store at 1.3 us, after the first burst; vst2_108_v,
*                 vst2_100_v at 101.3 us, after the second
* A run takes 20-25 CPU-s (five corners, shared machine).
* Serves: no row (the plan gives no limit for the shifter's delays); printed and recorded for RV-12.
.include cells/osc.spice
.include cells/doubler.spice
VSS VSS 0 0
V108 V108 0 PWL(0 0 0.1u 1.08)
V100 V100 0 PWL(0 0 0.1u 1.00)
VEN8 ENS8 0 PULSE(0 1.08 0.3u 100p 100p 0.5u 100u)
VEN0 ENS0 0 PULSE(0 1.00 0.3u 100p 100p 0.5u 100u)
Xen8 EN8 ENS8 V108 VSS sg13g2_buf_1
Xen0 EN0 ENS0 V100 VSS sg13g2_buf_1
RG8 VSS GUARD8 10k
RG0 VSS GUARD0 10k
Xo8 EN8 P18 P28 V108 VSS osc
Xd8 P18 P28 EN8 GUARD8 VST8 V108 VSS doubler
Xl8 P1L8 P18 V108 VSS sg13g2_buf_1
RL8 VST8 VSS 42meg
Xo0 EN0 P10 P20 V100 VSS osc
Xd0 P10 P20 EN0 GUARD0 VST0 V100 VSS doubler
Xl0 P1L0 P10 V100 VSS sg13g2_buf_1
RL0 VST0 VSS 42meg
* the pacer (bench-only nodes; on while the 1.08 V copy's OSC_EN is high, both copies' bursts coincide)
Bpace1 0 pace1 I = min(1, max(0, v(EN8)/0.54 - 0.5)) * 1m * sin(2.0943951e9 * time)
Cpace1 pace1 0 1p
Rpace1 pace1 0 1meg
Bpace2 0 pace2 I = min(1, max(0, v(EN8)/0.54 - 0.5)) * 1m * cos(2.0943951e9 * time)
Cpace2 pace2 0 1p
Rpace2 pace2 0 1meg
.ic v(VST8)=1.90 v(VST0)=1.90 v(xd8.swg)=1.90 v(xd0.swg)=1.90 v(xd8.swb)=0 v(xd0.swb)=0
.ic v(xd8.xcs1.1)=1.90 v(xd0.xcs1.1)=1.90 v(xd8.xcs2.1)=1.90 v(xd0.xcs2.1)=1.90 v(xd8.xcs3.1)=1.90 v(xd0.xcs3.1)=1.90 v(xd8.xcs4.1)=1.90 v(xd0.xcs4.1)=1.90 v(xd8.xcs5.1)=1.90 v(xd0.xcs5.1)=1.90
.save v(EN8) v(EN0) v(VST8) v(VST0) v(xd8.swg) v(xd0.swg) v(xd8.vp) v(xd0.vp)
.control
tran 0.2n 101.4u 0 20n uic
meas tran c8a when v(EN8)=0.54 rise=1
meas tran c8v find v(VST8) at=$&c8a
let c8h = c8v/2
meas tran c8b when v(xd8.swg)=$&c8h fall=1 from=$&c8a
let t_close_108_ns = (c8b - c8a)*1e9
meas tran o8a when v(EN8)=0.54 fall=1
meas tran o8v find v(VST8) at=$&o8a
let o8h = o8v/2
meas tran o8b when v(xd8.swg)=$&o8h rise=1 from=$&o8a
let t_open_108_ns = (o8b - o8a)*1e9
meas tran c0a when v(EN0)=0.50 rise=1
meas tran c0v find v(VST0) at=$&c0a
let c0h = c0v/2
meas tran c0b when v(xd0.swg)=$&c0h fall=1 from=$&c0a
let t_close_100_ns = (c0b - c0a)*1e9
meas tran o0a when v(EN0)=0.50 fall=1
meas tran o0v find v(VST0) at=$&o0a
let o0h = o0v/2
meas tran o0b when v(xd0.swg)=$&o0h rise=1 from=$&o0a
let t_open_100_ns = (o0b - o0a)*1e9
let w8 = c8a + 0.2u
let w0 = c0a + 0.2u
meas tran sw8 find v(xd8.swg) at=$&w8
meas tran sw0 find v(xd0.swg) at=$&w0
let swg_on_108_mv = 1000*sw8
let swg_on_100_mv = 1000*sw0
let f8 = o8a + 0.3u
let f0 = o0a + 0.3u
meas tran sf8 find v(xd8.swg) at=$&f8
meas tran vf8 find v(VST8) at=$&f8
meas tran sf0 find v(xd0.swg) at=$&f0
meas tran vf0 find v(VST0) at=$&f0
let swg_off_108_mv = 1000*(vf8 - sf8)
let swg_off_100_mv = 1000*(vf0 - sf0)
meas tran m8 min v(VST8) from=$&c8a to=$&o8a
meas tran m0 min v(VST0) from=$&c0a to=$&o0a
let vdip_108_mv = 1000*(c8v - m8)
let vdip_100_mv = 1000*(c0v - m0)
meas tran vst_108_v find v(VST8) at=1.3u
meas tran vst_100_v find v(VST0) at=1.3u
meas tran d8a when v(EN8)=0.54 rise=2
meas tran d8e when v(EN8)=0.54 fall=2
meas tran d8v find v(VST8) at=$&d8a
meas tran n8 min v(VST8) from=$&d8a to=$&d8e
meas tran d0a when v(EN0)=0.50 rise=2
meas tran d0e when v(EN0)=0.50 fall=2
meas tran d0v find v(VST0) at=$&d0a
meas tran n0 min v(VST0) from=$&d0a to=$&d0e
let vdip2_108_mv = 1000*(d8v - n8)
let vdip2_100_mv = 1000*(d0v - n0)
meas tran vst2_108_v find v(VST8) at=101.3u
meas tran vst2_100_v find v(VST0) at=101.3u
meas tran vp_idle_108_v find v(xd8.vp) at=100.29u
meas tran vp_idle_100_v find v(xd0.vp) at=100.29u
echo "t_close_108_ns = $&t_close_108_ns"
echo "t_open_108_ns = $&t_open_108_ns"
echo "t_close_100_ns = $&t_close_100_ns"
echo "t_open_100_ns = $&t_open_100_ns"
echo "swg_on_108_mv = $&swg_on_108_mv"
echo "swg_on_100_mv = $&swg_on_100_mv"
echo "swg_off_108_mv = $&swg_off_108_mv"
echo "swg_off_100_mv = $&swg_off_100_mv"
echo "vdip_108_mv = $&vdip_108_mv"
echo "vdip_100_mv = $&vdip_100_mv"
echo "vst_108_v = $&vst_108_v"
echo "vst_100_v = $&vst_100_v"
echo "vdip2_108_mv = $&vdip2_108_mv"
echo "vdip2_100_mv = $&vdip2_100_mv"
echo "vst2_108_v = $&vst2_108_v"
echo "vst2_100_v = $&vst2_100_v"
echo "vp_idle_108_v = $&vp_idle_108_v"
echo "vp_idle_100_v = $&vp_idle_100_v"
.endc
.end
