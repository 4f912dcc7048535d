FILEK erasedrv restore bench: the VDD at which ERASE lets go on the whole circuit's 0.5 us restore, over the store's level and the off time
* Why: on the whole circuit's restore (VDD 0 -> {vdd} in 0.5 us after an off time) ERASE must be below
*   50 mV before VDD reaches 1.08 V (the specification's erasure row: the rail under 50 mV while VDD is
*   in range), and the VDD at which it lets go must not depend on the history (the store's level, the
*   off time): where it did, a cell whose preferred power-up state changes between the two release
*   levels came up differently after the key and after its complement (design failures, items 101
*   and 103).
* Drives: VDDS = PWL {vdd} held 1 us -> 0 in 1 us (the cut, which trips the driver) -> held at 0 for
*   toff -> {vdd} in 0.5 us, linear (the whole circuit's restore) -> held 1.5 us; through 100 Ohm (the
*   supply's source impedance) into VDD, which carries 2 pF (the kit's wire-load element) for the rest
*   of the macro, and the row of cells below.
* Loads: VSTORE = a 40 pF cap_cmim (5 x 8 pF, the doubler's Cstore) precharged (.ic) to vst0 and
*   drained only by the driver (the doubler's switch is open: GUARD is up from the trip); ERASE = one
*   row of 16 real bitcell7 cells powered from this VDD, 0.34 pF of cmim to a VDD/2 node for the other
*   240 cells' gates, 80 fF of rail wire and 16 fF for the output latches' erase gates (as in the
*   erasedrv bench); GUARD = one hv inverter input.
* Runs (one case each): vst0 2.00 and 2.60 V with an off time of 1.2 us (the store near 1.9 and
*   2.4 V at the restore's start, after the erase's own draw), 2.00 and 2.64 V with 10 us (the store
*   loses ~0.4 V from 2.64 V in a 10 us erase, so the highest store at that restore is ~2.1-2.2 V;
*   the store above 2.64 V is out of the specification's range).
* Prints, for case N = 1..4 (1: 2.00 V, 1.2 us; 2: 2.60 V, 1.2 us; 3: 2.00 V, 10 us; 4: 2.64 V, 10 us):
*   vst_rest_v_N   VSTORE at the restore's start (V)
*   erase_rest_v_N ERASE at the restore's start (the erase level, V)
*   rel_half_v_N   VDD when ERASE falls through half of erase_rest_v_N on the restore (V); 9 if it
*                  never does (the spread then shows it)
*   rel_50mv_v_N   VDD when ERASE falls through 50 mV on the restore (V); 9 if it never does
*   and over the four cases:
*   rel_half_spread_mv  highest less lowest rel_half_v_N (mV; wanted <= 10: design failures, "The erase driver's restore on power-up")
*   rel_50mv_max_v      highest rel_50mv_v_N (V): ERASE under 50 mV before VDD reaches 1.08 V
*   rail_after_mv       highest ERASE from VDD passing min(1.079 V, {vdd} less 5 mV) on the restore to
*                       the end, over the four cases (mV; < 50)
* Runs whichever driver cells/erasedrv.spice holds (the release-path candidate is run by copying it there).
* Solver: the configuration's options and the erasedrv bench's two pacers (bench only; design
*   failures, items 90, 96 and 97), the release pacer opened from 0.5 V of VDD.
.include cells/erasedrv.spice
.include cells/bitcell7.spice
.param vst0=2.0 toff=1.2u
.csparam vsup={vdd}
VDDS VDDS 0 PWL(0 {vdd} 1u {vdd} 2u 0 {2u+toff} 0 {2.5u+toff} {vdd})
RDD VDDS VDD 100
XCdd VDD VSS cparasitic c=2p
* the trip pacer (bench only, as the whole-circuit decks' pacers; design failures, items 90 and 96):
* while the detector is deciding (DM more than 0.1 V under VDD, or DMB, the inverse of DM, above
* 30 mV; VDD above 0.5 V) and the driver has not tripped (T under 0.9 V), two bench-only 1 pF nodes, each charged by 1 mA of a
* 333 MHz sine (one sine, one cosine), hold ngspice's step under about 0.28 ns through its
* truncation-error control. On the 100 us ramp (run 3) the step had grown to 20 ns by the trip, and
* the latch's flip inside one step made the kit's PSP model return a NaN ("timestep too small",
* node vdd, at the trip: tt, sf_cold). The window's edge goes through 10 kOhm into 1 pF (TGF), so
* that the pacer's current grows over tens of ns: a hard edge met by a 20 ns step stopped the run
* where the window opened (ff_hot); and each step of the gate is a ramp 20 mV wide, not a jump: a
* gate that jumps as VDD crosses 0.5 V stopped the power-up run at fs_hot right there (Newton met a
* discontinuous source). Opened at DM 50 mV under VDD the window spanned much of the
* 100 us ramp at fs_hot, where DM leaves VDD early; opened by DMB alone it came too late at sf_cold,
* where DMB rises steeply (the 100 us run stopped at its trip). The nodes
* touch no node of the driver: they pace the solver.
Btg tg 0 V = min(1, min(1, max(0, 0.5 + (v(VDD)-v(xe.dm)-0.1)/0.02)) + min(1, max(0, 0.5 + (v(xe.dmb)-0.03)/0.02))) * min(1, max(0, 0.5 + (v(VDD)-0.5)/0.02)) * min(1, max(0, 0.5 + (0.9-v(xe.t))/0.02))
Rtg tg tgf 10k
Ctg tgf 0 1p
Btp1 0 tp1 I = v(tgf) * 1m * sin(2.0943951e9 * time)
Ctp1 tp1 0 1p
Rtp1 tp1 0 1meg
Btp2 0 tp2 I = v(tgf) * 1m * cos(2.0943951e9 * time)
Ctp2 tp2 0 1p
Rtp2 tp2 0 1meg
* the release pacer (as in the erasedrv bench, but open from 0.5 V of VDD, since the restore may let go
* below 0.9 V here): while VDD is above 0.5 V, ERASE
* below 0.8 V and any of the row's 16 cells unresolved (|Q-QB| under VDD/2: from the restore until
* the cells, equal until the rail let go, have all flipped one way), the same pair at 5 GHz holds
* the step under about 30 ps (without the ERASE term it also held the erase itself on the 100 us
* ramp, where VDD stays above 0.9 V for 9 us after the trip, and the run went over 10 minutes). Gated on the rail alone (ERASE between 0.05 and 1.1 V) it closed before the cells,
* which in a nominal run have no mismatch to decide them, had resolved, and the restore of run 1
* stopped at sf_cold; with the trip pacer alone it stopped there at tt
Brg rg 0 V = min(1, max(0, 0.5 + (v(VDD)-0.5)/0.02)) * min(1, max(0, 0.5 + (0.8-v(ERASE))/0.02)) * min(1, min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc0.q)-v(xc0.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc1.q)-v(xc1.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc2.q)-v(xc2.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc3.q)-v(xc3.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc4.q)-v(xc4.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc5.q)-v(xc5.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc6.q)-v(xc6.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc7.q)-v(xc7.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc8.q)-v(xc8.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc9.q)-v(xc9.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc10.q)-v(xc10.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc11.q)-v(xc11.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc12.q)-v(xc12.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc13.q)-v(xc13.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc14.q)-v(xc14.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc15.q)-v(xc15.qb)))/0.02)))
Brl1 0 rl1 I = v(rg) * 1m * sin(3.1415927e10 * time)
Crl1 rl1 0 1p
Rrl1 rl1 0 1meg
Brl2 0 rl2 I = v(rg) * 1m * cos(3.1415927e10 * time)
Crl2 rl2 0 1p
Rrl2 rl2 0 1meg
VSS VSS 0 0
* Cstore 40 pF through the ammeter VM
VM CS VSTORE 0
XCs1 CS VSS cap_cmim w=73u l=73u
XCs2 CS VSS cap_cmim w=73u l=73u
XCs3 CS VSS cap_cmim w=73u l=73u
XCs4 CS VSS cap_cmim w=73u l=73u
XCs5 CS VSS cap_cmim w=73u l=73u
VMD VDD VDDX 0
.ic v(CS)={vst0} v(VSTORE)={vst0} v(VDD)={vdd} v(ERASE)=0
* a defined start for the driver's logic (untripped)
.nodeset v(xe.s1)=0 v(xe.s1b)={vst0} v(xe.s1n)={vst0} v(xe.t)=0 v(xe.gn)={vst0} v(GUARD)=0 v(xe.pdn)={vst0} v(xe.pdnb)=0 v(xe.gfs)={vst0} v(xe.chg)=0
Xe VDDX VSTORE ERASE GUARD VSS erasedrv
* ---- ERASE load: one row of 16 real bitcell7 cells (the whole array ran over the bench's CPU
* budget: its first 6 us took over 2 CPU-minutes at tt) plus 15 more rows as capacitance: each
* cell's erase gate is about 1.4 fF (0.35 pF for 256, measured at ff_hot); the 240 cells left out
* couple through their channels to cell nodes that sit near VDD/2 once equalised, so their share
* (0.34 pF, 223 um2 of cmim) goes to HV, a node held at VDD/2 by 2 kOhm from the bench's supply
* source and 2 kOhm of rppd to VSS (stiff, so that the rail's own edge does not kick the bench's VDD through it: with 20 kOhm
* the 100 us ramp stopped at 'timestep too small' at the trip); the rail's own wire (80 fF) to VSS. The row's cells are powered from this VDD and hold
* alternating data; their word line is held at VSS and their bit lines at VDD through 1 kOhm of
* rppd each (0.5 x 1.9 um)
Xc0 BL0 BLB0 WL0 ERASE VDD VSS bitcell7
Xc1 BL1 BLB1 WL0 ERASE VDD VSS bitcell7
Xc2 BL2 BLB2 WL0 ERASE VDD VSS bitcell7
Xc3 BL3 BLB3 WL0 ERASE VDD VSS bitcell7
Xc4 BL4 BLB4 WL0 ERASE VDD VSS bitcell7
Xc5 BL5 BLB5 WL0 ERASE VDD VSS bitcell7
Xc6 BL6 BLB6 WL0 ERASE VDD VSS bitcell7
Xc7 BL7 BLB7 WL0 ERASE VDD VSS bitcell7
Xc8 BL8 BLB8 WL0 ERASE VDD VSS bitcell7
Xc9 BL9 BLB9 WL0 ERASE VDD VSS bitcell7
Xc10 BL10 BLB10 WL0 ERASE VDD VSS bitcell7
Xc11 BL11 BLB11 WL0 ERASE VDD VSS bitcell7
Xc12 BL12 BLB12 WL0 ERASE VDD VSS bitcell7
Xc13 BL13 BLB13 WL0 ERASE VDD VSS bitcell7
Xc14 BL14 BLB14 WL0 ERASE VDD VSS bitcell7
Xc15 BL15 BLB15 WL0 ERASE VDD VSS bitcell7
XRW0 WL0 VSS VSS rppd w=0.5u l=1.9u
XRB0 BL0 VDD VSS rppd w=0.5u l=1.9u
XRBB0 BLB0 VDD VSS rppd w=0.5u l=1.9u
XRB1 BL1 VDD VSS rppd w=0.5u l=1.9u
XRBB1 BLB1 VDD VSS rppd w=0.5u l=1.9u
XRB2 BL2 VDD VSS rppd w=0.5u l=1.9u
XRBB2 BLB2 VDD VSS rppd w=0.5u l=1.9u
XRB3 BL3 VDD VSS rppd w=0.5u l=1.9u
XRBB3 BLB3 VDD VSS rppd w=0.5u l=1.9u
XRB4 BL4 VDD VSS rppd w=0.5u l=1.9u
XRBB4 BLB4 VDD VSS rppd w=0.5u l=1.9u
XRB5 BL5 VDD VSS rppd w=0.5u l=1.9u
XRBB5 BLB5 VDD VSS rppd w=0.5u l=1.9u
XRB6 BL6 VDD VSS rppd w=0.5u l=1.9u
XRBB6 BLB6 VDD VSS rppd w=0.5u l=1.9u
XRB7 BL7 VDD VSS rppd w=0.5u l=1.9u
XRBB7 BLB7 VDD VSS rppd w=0.5u l=1.9u
XRB8 BL8 VDD VSS rppd w=0.5u l=1.9u
XRBB8 BLB8 VDD VSS rppd w=0.5u l=1.9u
XRB9 BL9 VDD VSS rppd w=0.5u l=1.9u
XRBB9 BLB9 VDD VSS rppd w=0.5u l=1.9u
XRB10 BL10 VDD VSS rppd w=0.5u l=1.9u
XRBB10 BLB10 VDD VSS rppd w=0.5u l=1.9u
XRB11 BL11 VDD VSS rppd w=0.5u l=1.9u
XRBB11 BLB11 VDD VSS rppd w=0.5u l=1.9u
XRB12 BL12 VDD VSS rppd w=0.5u l=1.9u
XRBB12 BLB12 VDD VSS rppd w=0.5u l=1.9u
XRB13 BL13 VDD VSS rppd w=0.5u l=1.9u
XRBB13 BLB13 VDD VSS rppd w=0.5u l=1.9u
XRB14 BL14 VDD VSS rppd w=0.5u l=1.9u
XRBB14 BLB14 VDD VSS rppd w=0.5u l=1.9u
XRB15 BL15 VDD VSS rppd w=0.5u l=1.9u
XRBB15 BLB15 VDD VSS rppd w=0.5u l=1.9u
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)=0 v(xc7.qb)={vdd}
+ v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}
* the divider's top from the bench's source, not from VDD (as in the erasedrv bench)
RH1 VDDS HV 2k
XRH2 HV VSS VSS rppd w=0.5u l=3.8u
XCh ERASE HV cap_cmim w=14.9u l=14.9u
XCer ERASE VSS cparasitic c=80f
* the 16 output latches' erase gates (column, 0.5/0.13 lv NMOS): 16 fF of cmim
XCl ERASE VSS cap_cmim w=3.3u l=3.3u
* GUARD load: the doubler's switch control, one hv inverter input
XGP GL GUARD VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XGN GL GUARD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
.save v(VDD) v(ERASE) v(VSTORE) v(xe.t)
.control
set rndseed=1
let vth2 = vsup - 0.005
if vth2 gt 1.079
  let vth2 = 1.079
end
let rhv = vector(4)
let fv = vector(4)
let ra = vector(4)
let k = 0
foreach vs 2.00 2.60 2.00 2.64
  let k = k + 1
  if k > 2
    alterparam toff=10u
  end
  alterparam vst0=$vs
  reset
  if k > 2
    tran 2n 14u
    let tr0 = 12u
  else
    tran 1n 5.2u
    let tr0 = 3.2u
  end
  meas tran vsr find v(VSTORE) at=$&tr0
  meas tran er0 find v(ERASE) at=$&tr0
  let eh = er0/2
  let vrh = 9
  let vr5 = 9
  let tend = tr0 + 2u - 1n
  meas tran emn min v(ERASE) from=$&tr0 to=$&tend
  if emn < eh
    meas tran vrh find v(VDD) when v(ERASE)=$&eh fall=1 from=$&tr0
  end
  if emn < 0.05
    meas tran vr5 find v(VDD) when v(ERASE)=0.05 fall=1 from=$&tr0
  end
  meas tran tv2 when v(VDD)=$&vth2 rise=1 from=$&tr0
  meas tran rax max v(ERASE) from=$&tv2 to=$&tend
  let rhv[k-1] = vrh
  let fv[k-1] = vr5
  let ra[k-1] = rax
  echo "vst_rest_v_$&k = $&vsr"
  echo "erase_rest_v_$&k = $&er0"
  echo "rel_half_v_$&k = $&vrh"
  echo "rel_50mv_v_$&k = $&vr5"
  rusage cputime
end
let spr = 1000*(vecmax(rhv) - vecmin(rhv))
let f5 = vecmax(fv)
let rmx = 1000*vecmax(ra)
echo "rel_half_spread_mv = $&spr"
echo "rel_50mv_max_v = $&f5"
echo "rail_after_mv = $&rmx"
.endc
.end
