FILEK handover bench: a cut with the pump still enabled, the store at the sag level (RV-11)
* What it asks (the review of the first landing, RV-11; DR-1): GUARD acts no earlier than the erase
*   driver's trip, so a pump still enabled when VDD starts to fall (a cut during a top-up burst, RST_N
*   falling at the ramp's start, or CMP falling as IBIAS dies) keeps its isolation switch closed
*   while VDD, and with it the pump's top, falls below VSTORE. How much of the store is lost before
*   the switch opens, and is what is left still enough to erase?
* Blocks: osc, doubler (with Cstore and its switch) and erasedrv, as filek_core connects them; the
*   comparator and the memory are left out (the comparator's divider takes ~20 nA from VSTORE, under
*   1 mV in this run's 4 us; the array's erase gates are a load on ERASE, below).
* Drives: VDD ramped from 0 to {vdd} in 0.5 us (with VDD up at t = 0 the operating point failed),
*   held, cut to 0 in 1 us from 5.2 us and held at 0 to 8.5 us, through 0.5 Ohm (package and grid) with 2 pF of the rest of the macro on it. OSC_EN from a
*   kit sg13g2_buf_1 powered by VDD (the top-up logic's output), its input high from 5.0 us on: the
*   burst starts 0.2 us before the cut and the logic never stops it, so OSC_EN follows VDD down.
*   VSTORE charged to 1.90 V by 3 us (below), the comparator's sag level (its bench,
*   cmp_sag_level), the lowest level the store sits at in use.
* Loads: ERASE 0.43 pF of cmim (the array's erase gates and rail wire, as the secure-supply study
*   deck takes it); PH1 one sg13g2_buf_1 input (the logic's phase input, as the doubler bench).
* Measures (V, mV, ns):
*   vstore_burst_v VSTORE as the burst starts (5.0 us), and burst_dip_mv, how far it falls in the
*                  burst's first 0.2 us (the switch closing onto the pump's own top)
*   vstore_cut_v   VSTORE at the cut's start (5.2 us)
*   t_open_ns      from the cut's start until the switch gate SWG crosses VSTORE/2 rising (open)
*   t_trip_ns      from the cut's start until the driver's trip (T crossing 0.9 V)
*   vstore_open_v  VSTORE as the switch opens; row handover_store: at least 1.75 V, the lowest
*                  VSTORE that still erases (the plan's erase headroom budget, DR-4)
*   loss_mv        the highest VSTORE from the cut's start to the opening, less vstore_open_v: what
*                  the pump's reverse path took before the switch opened
*   erase_v        ERASE 1 us after VDD reaches 0 (7.2 us)
* Solver: the configuration's options, and the pump pacer of the whole-circuit decks (below).
.include cells/osc.spice
.include cells/doubler.spice
.include cells/erasedrv.spice
.param tcut=5.2u
VDDS VDDS 0 PWL(0 0 0.5u {vdd} {tcut} {vdd} {tcut+1u} 0 8.5u 0)
RDD VDDS VDD 0.5
XCdd VDD VSS cparasitic c=2p
VSS VSS 0 0
VENS ENS 0 PWL(0 0 5.0u 0 5.0001u {vdd})
Xen OSC_EN ENS VDD VSS sg13g2_buf_1
Xosc OSC_EN PH1 PH2 VDD VSS osc
Xdbl PH1 PH2 OSC_EN GUARD VSTORE VDD VSS doubler
Xdrv VDD VSTORE ERASE GUARD VSS erasedrv
Xl PH1_L PH1 VDD VSS sg13g2_buf_1
XCe ERASE VSS cap_cmim w=17u l=17u
* the pump pacer (as benches/macro_pins.sp gives it for the whole-circuit decks, design failures
* item 90): while OSC_EN is high and VDD up, two bench-only 1 pF nodes driven by 1 mA of a 333 MHz
* sine and cosine hold the step under about 0.28 ns, so that no flip of the oscillator is entered
* with a long step. They touch no node of the macro.
Bpace1 0 pace1 I = u(v(OSC_EN)-0.3) * min(1, max(0, 2*v(VDD) - 1)) * 1m * sin(2.0943951e9 * time)
Cpace1 pace1 0 1p
Rpace1 pace1 0 1meg
Bpace2 0 pace2 I = u(v(OSC_EN)-0.3) * min(1, max(0, 2*v(VDD) - 1)) * 1m * cos(2.0943951e9 * time)
Cpace2 pace2 0 1p
Rpace2 pace2 0 1meg
* the store's charge: a bench source at 1.90 V (rising over 0.5-2.5 us) through an hv NMOS whose
* gate a bench PWL holds at 3.3 V from 0.5 to 2.8 us and then takes to 0 by 3 us: the store is
* charged to the sag level at every corner and the bench adds nothing to it from 3 us on. VSTORE
* rises from 0 as the pump would raise it, so that the erase driver's start-up mode runs (with
* VSTORE held at 1.9 V from t = 0 its reference had not started by the cut and the driver did not
* trip; through a diode the level was 1.61-1.80 V over the corners: runs of this bench at tt and
* ss_cold)
VCH CH 0 PWL(0 0 0.5u 0 2.5u 1.9)
VCG CG 0 PWL(0 0 0.5u 0 0.6u 3.3 2.8u 3.3 3.0u 0)
XSCH CH CG VSTORE VSS sg13_hv_nmos w=10u l=0.5u ng=1 ad=1.9p as=1.9p pd=20.8u ps=20.8u
.ic v(VDD)=0 v(VSTORE)=0 v(ERASE)=0
.save v(VDD) v(VSTORE) v(ERASE) v(GUARD) v(OSC_EN) v(xdbl.swg) v(xdrv.t)
.control
set rndseed=1
rusage cputime
tran 1n 8.5u
let tcut = 5.2u
meas tran vsc find v(VSTORE) at=5.2u
let vstore_cut_v = vsc
meas tran vsb find v(VSTORE) at=5.0u
let vstore_burst_v = vsb
meas tran vsd min v(VSTORE) from=5.0u to=5.2u
let burst_dip_mv = (vsb - vsd)*1000
meas tran ttr when v(xdrv.t)=0.9 rise=1 from=5.2u
let t_trip_ns = (ttr - tcut)*1e9
let swd = v(xdbl.swg) - 0.5*v(VSTORE)
meas tran top when swd=0 rise=1 from=5.2u
let t_open_ns = (top - tcut)*1e9
meas tran vso find v(VSTORE) at=$&top
let vstore_open_v = vso
meas tran vsx max v(VSTORE) from=5.2u to=$&top
let loss_mv = (vsx - vso)*1000
meas tran ev find v(ERASE) at=7.2u
let erase_v = ev
echo "vstore_burst_v = $&vstore_burst_v"
echo "burst_dip_mv = $&burst_dip_mv"
echo "vstore_cut_v = $&vstore_cut_v"
echo "t_trip_ns = $&t_trip_ns"
echo "t_open_ns = $&t_open_ns"
echo "vstore_open_v = $&vstore_open_v"
echo "loss_mv = $&loss_mv"
echo "erase_v = $&erase_v"
rusage cputime
.endc
.end
