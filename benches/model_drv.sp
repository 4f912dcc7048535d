FILEK model deck: the erase driver alone on the cut ramp, for the model's trip, rail rise and erase level
* Written for the model bench (benches/model.py), which inserts $SIGNOFF_HEADER and $SIGNOFF_NETLIST
*   after this title line and runs it at the corner and temperature that it is given.
* Drives: VDD = PWL {vdd} held 0.1 us, then to 0 in 1 us (the specification's cut ramp), held at 0,
*   through 100 Ohm (the supply's source impedance), with 2 pF (the kit's wire-load element) for the
*   rest of the macro on VDD.
* Loads: VSTORE = a 40 pF cap_cmim (5 x 8 pF, standing for the doubler's Cstore) charged to the
*   comparator's sag level 1.90 V x VDD/1.08 V at the start (.ic); ERASE = the array's erase-gate load
*   as capacitance (256 gates, about 0.35 pF of cmim, 223 um2), 163 fF of rail wire (the drawn array's
*   extraction) and 16 fF of cmim for the output latches' erase gates; GUARD = one hv inverter input
*   (the doubler's switch control).
* Measures (V, ns, mV), on the 1 us ramp, run to 1.2 us:
*   erase_pre_mv   ERASE at 0.09 us, before the cut (the driver has not tripped with VDD in range)
*   vtrip_v        VDD when the detector's latch output T rises through 0.9 V (the trip)
*   t_trip_us      the time of the trip
*   erase_v        ERASE at 1.2 us (0.1 us after VDD reached 0: the settled erase level)
*   t_rise_ns      from the trip until ERASE reaches 90 % of erase_v
*   t_half_ns      from the trip until ERASE reaches 50 % of erase_v
*   vstore_end_v   VSTORE at 1.2 us
* A run takes about 10-20 CPU-s.
.param v0={1.90*vdd/1.08}
.csparam vsup={vdd}
VDDS VDDS 0 PWL(0 {vdd} 0.1u {vdd} 1.1u 0)
RDD VDDS VDD 100
XCdd VDD VSS cparasitic c=2p
VSS VSS 0 0
* the trip pacer (bench only, as the erasedrv bench's; its deck says why): while the detector is
* deciding (DM more than 0.1 V under VDD, or DMB above 30 mV; VDD above 0.5 V) and the driver has not
* tripped (T under 0.9 V), two bench-only 1 pF nodes, each charged by 1 mA of a 333 MHz sine, hold the
* solver's step under about 0.28 ns; without it this deck stopped at the trip at tt ('timestep too
* small', node vdd, with the array). The nodes touch no node of the circuit.
Btg tg 0 V = min(1, min(1, max(0, 0.5 + (v(VDD)-v(xe.dm)-0.1)/0.02)) + min(1, max(0, 0.5 + (v(xe.dmb)-0.03)/0.02))) * min(1, max(0, 0.5 + (v(VDD)-0.5)/0.02)) * min(1, max(0, 0.5 + (0.9-v(xe.t))/0.02))
Rtg tg tgf 10k
Ctg tgf 0 1p
Btp1 0 tp1 I = v(tgf) * 1m * sin(2.0943951e9 * time)
Ctp1 tp1 0 1p
Rtp1 tp1 0 1meg
Btp2 0 tp2 I = v(tgf) * 1m * cos(2.0943951e9 * time)
Ctp2 tp2 0 1p
Rtp2 tp2 0 1meg
XCs1 VSTORE VSS cap_cmim w=73u l=73u
XCs2 VSTORE VSS cap_cmim w=73u l=73u
XCs3 VSTORE VSS cap_cmim w=73u l=73u
XCs4 VSTORE VSS cap_cmim w=73u l=73u
XCs5 VSTORE VSS cap_cmim w=73u l=73u
Xe VDD VSTORE ERASE GUARD VSS erasedrv
* ERASE: the array's gates as cmim (0.35 pF), its rail wire and the output latches' gates
XCg ERASE VSS cap_cmim w=14.9u l=14.9u
XCw ERASE VSS cparasitic c=163f
XCo ERASE VSS cap_cmim w=3.5u l=3.5u
* GUARD's load: one hv inverter input
XGN gb GUARD VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XGP gb GUARD VSTORE VSTORE sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
.ic v(VSTORE)={v0} v(ERASE)=0
.nodeset v(xe.s1)=0 v(xe.s1b)={v0} v(xe.s1n)={v0} v(xe.t)=0 v(xe.gn)={v0} v(GUARD)=0 v(xe.pdn)={v0} v(xe.pdnb)=0 v(xe.gfs)={v0} v(xe.chg)=0
.save v(VDD) v(ERASE) v(VSTORE) v(xe.t)
.control
tran 0.1n 1.2u 0 5n
meas tran erase_pre find v(ERASE) at=0.09u
let erase_pre_mv = 1000*erase_pre
meas tran t_trip when v(xe.t)=0.9 rise=1
meas tran vtrip_v find v(VDD) at=$&t_trip
meas tran erase_v find v(ERASE) at=1.2u
meas tran vstore_end_v find v(VSTORE) at=1.2u
let e90 = 0.9*erase_v
let e50 = 0.5*erase_v
meas tran t90 when v(ERASE)=$&e90 rise=1
meas tran t50 when v(ERASE)=$&e50 rise=1
let t_rise_ns = 1e9*(t90 - t_trip)
let t_half_ns = 1e9*(t50 - t_trip)
let t_trip_us = 1e6*t_trip
echo "erase_pre_mv = $&erase_pre_mv"
echo "vtrip_v = $&vtrip_v"
echo "t_trip_us = $&t_trip_us"
echo "erase_v = $&erase_v"
echo "t_rise_ns = $&t_rise_ns"
echo "t_half_ns = $&t_half_ns"
echo "vstore_end_v = $&vstore_end_v"
rusage totcputime
.endc
.end
