FILEK erasedrv bench: trip (1 us and 100 us ramps), GUARD, rail rise, level, overshoot, charge, crowbar, drain, lowest VSTORE, power-up, VDD step, start-up cut
* Drives: VDD = PWL {vdd} (held 1 us) -> 0 in 1 us, held at 0 for 2 us, restored to {vdd} in 1 us,
*   through 100 Ohm (the supply's source impedance); the VDD pin loads it (bias resistor, detector and
*   GD stack, power-up clamp), with the array's cells and 2 pF (the kit's wire-load element) standing
*   for the rest of the macro on VDD.
* Loads: VSTORE = a 40 pF cap_cmim (5 x 8 pF, standing for the doubler's Cstore), charged to the sag
*   level 1.90 V at the start (.ic), through a 0 V ammeter VM; ERASE = one row of 16 real bitcell7 cells
*   powered from this VDD (their erase gates couple into ERASE from cell nodes that fall with VDD:
*   review of the first landing, RV-14), 0.34 pF of cmim to a VDD/2 node for the other 240 cells'
*   gates, 80 fF of rail wire and 16 fF of cmim for the 16 output latches' erase gates;
*   GUARD = one hv inverter input (the doubler's switch control).
* Run 1 (6 us) measures (V, ns, %, pC, mV, nA):
*   vtrip_v        VDD when the detector's output T rises through 0.9 V (the trip); 0.95 to 1.05 V
*   vdd_guard_v    VDD when GUARD rises through 0.9 V (T or VDD below VSTORE/2 less a margin)
*   t_rise_ns      from the trip until ERASE reaches 90 % of erase_v; budget <= 200 ns
*   erase_v        ERASE at the end of the 2 us hold (settled level); 1.15 to 1.32 V
*   erase_low_v    the lowest ERASE from the trip plus 200 ns until VDD reaches 0 (the array's coupling
*                  pulls ERASE down while VDD falls; informative, against 1.15 V)
*   overshoot_pct  (highest ERASE from the trip to the end of the hold - erase_v) / erase_v;
*                  the row driver_stability (<= 10 %)
*   q_erase_pc     charge drawn from Cstore from the trip until T falls again on restore (VDD
*                  passing the trip); budget 2.6 pC (DR-3)
*   q_crowbar_pc   shoot-through per edge: the larger, over the trip edge and the restore edge
*                  (each a 400 ns window), of the integral of min(I(charging source + boost),
*                  I(pull-down)), the current that passes through both; budget <= 0.1 pC (DR-2);
*                  q_crowbar_trip_pc is the trip edge's alone
*   rail_idle_mv   highest ERASE while VDD >= 1.08 V (0 to 1 us, and from VDD passing min(1.079 V, VDD less 5 mV) on the
*                  restore to the end); row rail_idle (< 50 mV)
*   i_idle_na      mean current out of Cstore from 0.5 to 1.0 us (VDD steady); budget <= 20 nA
*   i_vdd_na       mean current from VDD into the driver's VDD pin over the same window (bias and
*                  detector); budget <= 200 nA
*   i_erase_na     mean current out of Cstore over the last 1 us of the hold (VDD = 0, ERASE up);
*                  budget <= 500 nA
* Run 2 (Cstore starts at 2.64 V, the highest VSTORE, and is drained by 500 kOhm, about 0.1 V/us,
*   slow against the rail; VDD cut as in run 1 and held at 0) measures:
*   vstore_min_v   VSTORE when ERASE falls through 1.15 V: the lowest VSTORE that still gives the
*                  erase level; budget <= 1.75 V (DR-4)
*   erase_hi_v     the highest ERASE while erasing from VSTORE = 2.64 V down (never above 1.32 V)
* Run 3: run 1's cut on a 100 us ramp: vtrip_slow_v, the trip without the detector's lag (budget as
*   vtrip_v).
* Run 4: power-up: VDD ramped from 0 to {vdd} in 0.5 us (behind the same 100 Ohm) while Cstore
*   charges from 0 through 100 kOhm from a 0 -> 1.9 V PWL over 20 us (VSTORE ~0.05 V when VDD is up),
*   the cells starting from 0 V: erase_pu_mv (highest ERASE over the 25 us, mV; < 50 mV) and vg_pu_v
*   (VG, the detector's reference, at 24 us, V: the reference has started when it is near its idle
*   level, ~0.4 V).
* Run 5 (the second review's case 5, RV-4): Cstore at 2.64 V, VDD stepped from 1.32 V to 1.08 V at
*   1 us (a 1 ns edge behind the 100 Ohm) and held 2 us: rail_step_mv, the highest ERASE over the run
*   (< 50 mV: no false trip on a supply step inside the range).
* Run 6 (start-up): VDD ramped from 0 to {vdd} in 0.5 us while Cstore charges from 0 through 1 kOhm
*   from a 0 -> 1.9 V PWL over 2.5 us (the pump's rise), the cells starting from 0 V; VDD cut at
*   4.5 us (2 us after VSTORE is up) in 1 us and held at 0 for 2 us: vtrip_su_v (VDD at the trip; 0
*   if the driver never trips) and erase_su_v (ERASE 1 us after VDD reaches 0, V). The
*   bench's source stays on Cstore through the cut (the doubler's switch is not modelled). Run 6
*   resets tfall and thold, which runs 4 and 2 left at 1 s and 20 us.
* Solver: the configuration's options, bench-only pacers (a trip and a release pacer, below) and a
*   5 ns maximum step in runs 3 and 4 (design failures, item 97); no private tolerance.
* Rows served: trip_window, trip_window_slow, erase_level, erase_ceiling, erase_headroom,
*   erase_charge, erase_crowbar, erase_idle_drain, erase_rail_idle, driver_stability; the erasedrv
*   budgets of the plan (section Blocks and Budgets).
.include cells/erasedrv.spice
.include cells/bitcell7.spice
.param rdrain=1e12 thold=2u vst0=1.9 tfall=1u rpu=1e12 tpu=20u
* the cut's start (1 us in runs 1-5; run 6 cuts later)
.param tcut=1u
.csparam vsup={vdd}
* run 4 only (von=0): VDD ramps from 0 at t = 0 to {vdd} at 0.5 us
.param von=1
* run 5 only (vstep=1): VDD held at 1.32 V, stepped to 1.08 V at 1 us
.param vstep=0
VDDS VDDS 0 PWL(0 {vdd*von} 0.5u {vdd} {tcut} {vdd} {tcut+tfall} 0 {tcut+tfall+thold} 0 {tcut+1u+tfall+thold} {vdd})
VSTP VSTPS 0 PWL(0 1.32 1u 1.32 1.001u 1.08)
* the bench's VDD: VDDS in runs 1-4, VSTPS in run 5 (1e-3 / 1e9 Ohm selectors in series with the 100 Ohm)
RDD VDDS VDD {100 + vstep*1e12}
RDS VSTPS VDD {100 + (1-vstep)*1e12}
* VDD also carries the rest of the macro (periphery, its wells and wires): 2 pF stands for it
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
* the release pacer (as the whole-circuit decks' pins give it): while VDD is above 0.9 V, ERASE
* below 0.8 V and any of the row's 16 cells unresolved (|Q-QB| under VDD/2: from the restore until
* the cells, equal until the rail let go, have all flipped one way), the same pair at 5 GHz holds
* the step under about 30 ps (without the ERASE term it also held the erase itself on the 100 us
* ramp, where VDD stays above 0.9 V for 9 us after the trip, and the run went over 10 minutes). Gated on the rail alone (ERASE between 0.05 and 1.1 V) it closed before the cells,
* which in a nominal run have no mismatch to decide them, had resolved, and the restore of run 1
* stopped at sf_cold; with the trip pacer alone it stopped there at tt
Brg rg 0 V = min(1, max(0, 0.5 + (v(VDD)-0.9)/0.02)) * min(1, max(0, 0.5 + (0.8-v(ERASE))/0.02)) * min(1, min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc0.q)-v(xc0.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc1.q)-v(xc1.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc2.q)-v(xc2.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc3.q)-v(xc3.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc4.q)-v(xc4.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc5.q)-v(xc5.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc6.q)-v(xc6.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc7.q)-v(xc7.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc8.q)-v(xc8.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc9.q)-v(xc9.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc10.q)-v(xc10.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc11.q)-v(xc11.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc12.q)-v(xc12.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc13.q)-v(xc13.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc14.q)-v(xc14.qb)))/0.02)) + min(1, max(0, 0.5 + (0.5*v(VDD)-abs(v(xc15.q)-v(xc15.qb)))/0.02)))
Brl1 0 rl1 I = v(rg) * 1m * sin(3.1415927e10 * time)
Crl1 rl1 0 1p
Rrl1 rl1 0 1meg
Brl2 0 rl2 I = v(rg) * 1m * cos(3.1415927e10 * time)
Crl2 rl2 0 1p
Rrl2 rl2 0 1meg
VSS VSS 0 0
* Cstore 40 pF through the ammeter VM (current out of the cap into VSTORE)
VM CS VSTORE 0
XCs1 CS VSS cap_cmim w=73u l=73u
XCs2 CS VSS cap_cmim w=73u l=73u
XCs3 CS VSS cap_cmim w=73u l=73u
XCs4 CS VSS cap_cmim w=73u l=73u
XCs5 CS VSS cap_cmim w=73u l=73u
RDR VSTORE VSS {rdrain}
* run 4 only: the pump's pre-charge, a 0 -> 1.9 V PWL behind 100 kOhm (1e12 Ohm, open, otherwise)
VPU PU 0 PWL(0 0 {tpu} 1.9)
RPU PU CS {rpu}
* the driver's VDD pin through an ammeter (its current from VDD)
VMD VDD VDDX 0
.ic v(CS)={vst0} v(VSTORE)={vst0} v(VDD)={von*vdd + vstep*(1.32 - vdd)} v(ERASE)=0
* a defined start for the driver's logic (untripped), so that the operating point converges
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
.ic v(xc0.q)={vdd*von} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd*von} v(xc2.q)={vdd*von} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd*von} v(xc4.q)={vdd*von} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd*von} v(xc6.q)={vdd*von} v(xc6.qb)=0 v(xc7.q)=0 v(xc7.qb)={vdd*von}
+ v(xc8.q)={vdd*von} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd*von} v(xc10.q)={vdd*von} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd*von} v(xc12.q)={vdd*von} v(xc12.qb)=0 v(xc13.q)=0 v(xc13.qb)={vdd*von} v(xc14.q)={vdd*von} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd*von}
* the divider's top from the bench's source (VDDS in runs 1-4, VSTPS in run 5, selected as VDD is),
* not from VDD: 0.27 mA through 2 + 2 kOhm from VDD sagged VDD by 27 mV behind the 100 Ohm, so at the
* 1.08 V corners VDD settled about 27 mV low and the bench's restore window was empty
RH1 VDDS HV {2k + vstep*1e12}
RH1S VSTPS HV {2k + (1-vstep)*1e12}
XRH2 HV VSS VSS rppd w=0.5u l=3.8u
XCh ERASE HV cap_cmim w=14.9u l=14.9u
XCer ERASE VSS cparasitic c=80f
* the 16 output latches' erase gates (column, 0.5/0.13 lv NMOS): 16 fF of cmim
XCl ERASE VSS cap_cmim w=3.3u l=3.3u
* GUARD load: the doubler's switch control, one hv inverter input
XGP GL GUARD VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XGN GL GUARD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
.save v(VDD) v(ERASE) v(GUARD) v(VSTORE) v(xe.t) v(xe.vg) i(VM) i(VMD) @n.xe.xfp.nsg13_hv_pmos[ids] @n.xe.xb2.nsg13_hv_pmos[ids] @n.xe.xmpd.nsg13_hv_nmos[ids]
.control
set rndseed=1
rusage cputime
tran 1n 6u
* ---- trip and restore
meas tran ttrip when v(xe.t)=0.9 rise=1
meas tran trest when v(xe.t)=0.9 fall=1
meas tran vtrip find v(VDD) when v(xe.t)=0.9 rise=1
meas tran vgd find v(VDD) when v(GUARD)=0.9 rise=1
let vdd_guard_v = vgd
let vtrip_v = vtrip
* ---- level, overshoot, the rail while VDD falls
let thend = 2u + 2u - 10n
meas tran ev find v(ERASE) at=$&thend
let erase_v = ev
meas tran emax max v(ERASE) from=$&ttrip to=$&thend
let overshoot_pct = 100*(emax - ev)/ev
let e90 = 0.9*ev
meas tran t90 when v(ERASE)=$&e90 rise=1
let t_rise_ns = (t90 - ttrip)*1e9
let tl1 = ttrip + 200n
meas tran elow min v(ERASE) from=$&tl1 to=2u
let erase_low_v = elow
* ---- charge per erase: current out of Cstore from trip to restore
meas tran qe integ i(VM) from=$&ttrip to=$&trest
let q_erase_pc = qe*1e12
* ---- crowbar: min(I follower, I pull-down), per edge
let i_f = abs(@n.xe.xfp.nsg13_hv_pmos[ids]) + abs(@n.xe.xb2.nsg13_hv_pmos[ids])
let i_pd = @n.xe.xmpd.nsg13_hv_nmos[ids]
let i_cb = 0.5*(abs(i_f) + abs(i_pd) - abs(abs(i_f) - abs(i_pd)))
let tw1 = ttrip - 50n
let tw2 = ttrip + 350n
meas tran qc1 integ i_cb from=$&tw1 to=$&tw2
let tw3 = trest - 50n
let tw4 = trest + 350n
meas tran qc2 integ i_cb from=$&tw3 to=$&tw4
let q_crowbar_pc = 1e12*qc1
if qc2 > qc1
  let q_crowbar_pc = 1e12*qc2
end
* ---- idle rail and currents
* the corner's VDD (>= 1.08 V) holds until 1 us; after the restore, from VDD passing
* min(1.079 V, the corner's VDD less 5 mV): behind the 100 Ohm, at the 1.08 V corners, VDD settles a
* few mV under 1.08 V after the restore (1.0783 V at ss_cold) and 1.079 V was never crossed
let vth2 = vsup - 0.005
if vth2 gt 1.079
  let vth2 = 1.079
end
meas tran tv2 when v(VDD)=$&vth2 rise=1 from=3u
meas tran ri1 max v(ERASE) from=0 to=1u
meas tran ri2 max v(ERASE) from=$&tv2 to=6u
let rail_idle_mv = 1000*ri1
if ri2 > ri1
  let rail_idle_mv = 1000*ri2
end
meas tran ii avg i(VM) from=0.5u to=1u
let i_idle_na = ii*1e9
meas tran iv avg i(VMD) from=0.5u to=1u
let i_vdd_na = iv*1e9
meas tran ie avg i(VM) from=3u to=3.99u
let i_erase_na = ie*1e9
echo "vtrip_v = $&vtrip_v"
echo "vdd_guard_v = $&vdd_guard_v"
echo "t_rise_ns = $&t_rise_ns"
echo "erase_v = $&erase_v"
echo "erase_low_v = $&erase_low_v"
echo "overshoot_pct = $&overshoot_pct"
echo "q_erase_pc = $&q_erase_pc"
echo "q_crowbar_pc = $&q_crowbar_pc"
let qc1_pc = 1e12*qc1
echo "q_crowbar_trip_pc = $&qc1_pc"
echo "rail_idle_mv = $&rail_idle_mv"
echo "i_idle_na = $&i_idle_na"
echo "i_vdd_na = $&i_vdd_na"
echo "i_erase_na = $&i_erase_na"
rusage cputime
* ---- run 2: lowest VSTORE that still erases
alterparam rdrain=500k
alterparam thold=20u
alterparam vst0=2.64
reset
tran 1n 16u
meas tran tlow when v(ERASE)=1.15 fall=1 from=2.5u
meas tran vsm find v(VSTORE) when v(ERASE)=1.15 fall=1 from=2.5u
let vstore_min_v = vsm
echo "vstore_min_v = $&vstore_min_v"
meas tran ehi max v(ERASE) from=1.5u to=16u
let erase_hi_v = ehi
echo "erase_hi_v = $&erase_hi_v"
rusage cputime
* ---- run 3: the same cut as run 1 on a 100 us ramp, from the sag level: the trip without the
*   detector's delay (its DC point)
alterparam rdrain=1e12
alterparam vst0=1.9
alterparam tfall=100u
reset
* a 5 ns maximum step (8,000 points at least): with the default 20 ns a flip entered with a long
* step can stop the run (design failures, items 90 and 96)
tran 20n 40u 0 5n
meas tran vts find v(VDD) when v(xe.t)=0.9 rise=1
let vtrip_slow_v = vts
echo "vtrip_slow_v = $&vtrip_slow_v"
rusage cputime
* ---- run 4: power-up: VDD ramped 0 -> {vdd} in 0.5 us, VSTORE charged from 0 V over 20 us
alterparam von=0
alterparam tfall=1
alterparam vst0=0
alterparam rpu=100k
reset
* a 5 ns maximum step, as run 3 (at sf_cold this run stopped at "timestep too small" at 16.7 us,
* VSTORE charging through 1.59 V, with the default 20 ns)
tran 20n 40u 0 5n
meas tran epu max v(ERASE) from=0 to=40u
let erase_pu_mv = 1000*epu
echo "erase_pu_mv = $&erase_pu_mv"
meas tran vgend find v(xe.vg) at=39u
let vg_pu_v = vgend
echo "vg_pu_v = $&vg_pu_v"
rusage cputime
* ---- run 5: VDD stepped 1.32 -> 1.08 V with Cstore at 2.64 V (no false trip)
alterparam von=1
alterparam vstep=1
alterparam vst0=2.64
alterparam rpu=1e12
reset
tran 1n 3u
meas tran estp max v(ERASE) from=0 to=3u
let rail_step_mv = 1000*estp
echo "rail_step_mv = $&rail_step_mv"
rusage cputime
* ---- run 6: start-up: VSTORE up from 0 in 2.5 us, VDD cut 2 us later
alterparam von=0
alterparam vstep=0
alterparam vst0=0
alterparam rpu=1k
alterparam tpu=2.5u
alterparam tcut=4.5u
* run 4 left tfall at 1 s (no cut) and run 2 thold at 20 us: run 6 cuts in 1 us as run 1 does
alterparam tfall=1u
alterparam thold=2u
reset
tran 2n 7.6u
* no trip prints 0 (a failed measure would void the bench's other figures)
meas tran tsumax max v(xe.t) from=4.5u to=7.6u
let vtrip_su_v = 0
if tsumax > 0.9
  meas tran vtsu find v(VDD) when v(xe.t)=0.9 rise=1 from=4.5u
  let vtrip_su_v = vtsu
end
echo "vtrip_su_v = $&vtrip_su_v"
meas tran esu find v(ERASE) at=6.5u
let erase_su_v = esu
echo "erase_su_v = $&erase_su_v"
rusage cputime
.endc
.end
