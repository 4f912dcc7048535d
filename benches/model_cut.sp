FILEK model deck: the erase driver, the storage capacitor and the whole array on the cut ramp (the transistors' erase time)
* Written for the model bench (benches/model.py), which inserts $SIGNOFF_HEADER and $SIGNOFF_NETLIST
*   after this title line, the array's initial state at @ARRAY_IC@, the saved cell nodes at @SAVE@ and
*   the worst cell split at @DMAX@, and runs it at the corner and temperature that it is given.
* The transistor side of the model's agreement row (design review DR-10): this deck's erase time is
*   compared with the model's, whose parameters come from the other decks (the driver alone with the
*   array as capacitance, one cell), never from this one.
* Drives: as the driver deck: VDD = PWL {vdd} held 0.1 us, then to 0 in 1 us (the specification's cut
*   ramp), held at 0, through 100 Ohm, with 2 pF for the rest of the macro on VDD.
* Loads: VSTORE = a 40 pF cap_cmim (5 x 8 pF) charged to the comparator's sag level 1.90 V x VDD/1.08 V
*   (.ic); ERASE = the whole 16 x 16 array of real bitcell7 cells (cells/array.spice), powered from this
*   VDD and holding a checkerboard (.ic), their word lines held at VSS and their bit lines at VDD each
*   through 1 kOhm (the bench's stand-in for the precharge that holds them so in power-down; with the
*   kit's rppd there, 48 more compact models, the operating point at sf_cold -40 C took over 90 CPU-s
*   of gmin stepping), plus 163 fF of rail wire
*   (the drawn array's extraction) and 16 fF of cmim for the output latches' erase gates; GUARD = one
*   hv inverter input.
* Measures (V, us, mV), run to 0.8 us (VDD at 0.3 VDD; every corner's cells equal by 0.4 us in this deck's first runs):
*   erase_pre_mv   ERASE at 0.09 us, before the cut
*   split_pre_v    the smallest |q-qb| over the 256 cells at 0.09 us (every cell holds its bit)
*   t_start_us     VDD falling through 1.08 V (the cut's start at the 1.08 V corners)
*   t_eq_us        the last time the worst cell's |q-qb| falls through 50 mV
*   t_erase_tr_us  t_eq_us - t_start_us: the erase time of design review DR-10
*   dmax_end_mv    the worst |q-qb| at 0.8 us (below 50 mV: the cells stay equal)
*   vtrip_v        VDD at the driver's trip (T through 0.9 V), as in the driver deck
* A run takes about 1-2 CPU-minutes.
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
* ERASE: the rail wire and the output latches' gates (the array's gates are its own cells below)
XCw ERASE VSS cparasitic c=163f
XCo ERASE VSS cap_cmim w=3.5u l=3.5u
* the array, its word lines at VSS and its bit lines at VDD through 1 kOhm each (bench resistors)
Xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 ERASE VDD VSS array
RW0 WL0 VSS 1k
RW1 WL1 VSS 1k
RW2 WL2 VSS 1k
RW3 WL3 VSS 1k
RW4 WL4 VSS 1k
RW5 WL5 VSS 1k
RW6 WL6 VSS 1k
RW7 WL7 VSS 1k
RW8 WL8 VSS 1k
RW9 WL9 VSS 1k
RW10 WL10 VSS 1k
RW11 WL11 VSS 1k
RW12 WL12 VSS 1k
RW13 WL13 VSS 1k
RW14 WL14 VSS 1k
RW15 WL15 VSS 1k
RB0 BL0 VDD 1k
RBB0 BLB0 VDD 1k
RB1 BL1 VDD 1k
RBB1 BLB1 VDD 1k
RB2 BL2 VDD 1k
RBB2 BLB2 VDD 1k
RB3 BL3 VDD 1k
RBB3 BLB3 VDD 1k
RB4 BL4 VDD 1k
RBB4 BLB4 VDD 1k
RB5 BL5 VDD 1k
RBB5 BLB5 VDD 1k
RB6 BL6 VDD 1k
RBB6 BLB6 VDD 1k
RB7 BL7 VDD 1k
RBB7 BLB7 VDD 1k
RB8 BL8 VDD 1k
RBB8 BLB8 VDD 1k
RB9 BL9 VDD 1k
RBB9 BLB9 VDD 1k
RB10 BL10 VDD 1k
RBB10 BLB10 VDD 1k
RB11 BL11 VDD 1k
RBB11 BLB11 VDD 1k
RB12 BL12 VDD 1k
RBB12 BLB12 VDD 1k
RB13 BL13 VDD 1k
RBB13 BLB13 VDD 1k
RB14 BL14 VDD 1k
RBB14 BLB14 VDD 1k
RB15 BL15 VDD 1k
RBB15 BLB15 VDD 1k
* GUARD's load: one hv inverter input
XGN gb GUARD VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XGP gb GUARD VSTORE VSTORE sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
.ic v(VSTORE)={v0} v(ERASE)=0
.nodeset v(xe.s1)=0 v(xe.s1b)={v0} v(xe.s1n)={v0} v(xe.t)=0 v(xe.gn)={v0} v(GUARD)=0 v(xe.pdn)={v0} v(xe.pdnb)=0 v(xe.gfs)={v0} v(xe.chg)=0
.save v(VDD) v(ERASE) v(VSTORE) v(xe.t)
@SAVE@
* the array's checkerboard
@ARRAY_IC@
.control
tran 0.1n 0.8u 0 5n
meas tran erase_pre find v(ERASE) at=0.09u
let erase_pre_mv = 1000*erase_pre
meas tran t_trip when v(xe.t)=0.9 rise=1
meas tran vtrip_v find v(VDD) at=$&t_trip
let vs = 1.08
if vsup < 1.08
  let vs = vsup
end
let vs = vs - 0.001
meas tran t_start when v(VDD)=$&vs fall=1
* the worst cell's split, |q-qb| over the 256 cells
@DMAX@
meas tran split_pre_v find dmin at=0.09u
meas tran t_eq when dmax=0.05 fall=last
meas tran dmax_end find dmax at=0.8u
let dmax_end_mv = 1000*dmax_end
let t_start_us = 1e6*t_start
let t_eq_us = 1e6*t_eq
let t_erase_tr_us = t_eq_us - t_start_us
echo "erase_pre_mv = $&erase_pre_mv"
echo "split_pre_v = $&split_pre_v"
echo "vtrip_v = $&vtrip_v"
echo "t_start_us = $&t_start_us"
echo "t_eq_us = $&t_eq_us"
echo "t_erase_tr_us = $&t_erase_tr_us"
echo "dmax_end_mv = $&dmax_end_mv"
rusage totcputime
.endc
.end
