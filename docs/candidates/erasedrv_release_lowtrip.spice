* CANDIDATE B, NOT TAKEN (design failures, section "The erase driver's restore on power-up", D6):
* candidate A (erasedrv_release.spice) with the trip lowered as in erasedrv_lowtrip.spice (XRP at XM1's
* W/L 2), so that the DC trip is under 1.08 V at the hot corners and D is set there: fs_hot runs through
* (rail_idle 0.6 mV, rail_step 3.6 mV) and the release is history-free at all five corners (spread
* 0.8-4.7 mV; 0.8-1.4 mV in both mismatch samples at tt). Not taken: the 1 us trip at tt is 0.897 V
* (under 0.95 V), at ss_cold the erasedrv bench's run 1 does not start (operating point) and in mismatch
* sample 2 the driver does not trip on the 1 us cut at all. Same subcircuit name and ports.
* erasedrv: erase driver of the secure supply (FILEK), second design (review of the first landing, RV-1)
* Bias: a 10 MOhm rhigh from VDD (through XSB, off once tripped) feeds the hv NMOS diode NBI (~60 nA
* while VDD is up, paid from VDD); at the trip a 9 MOhm rhigh from VSTORE is switched onto XRB's top (XSW),
* so the bias is never left to chance: VDD's resistor starts it at power-up, VSTORE's holds it after
* the trip. Every current below is a short mirror of NBI (a unit is NBI/24, ~2.5 nA at tt). A second
* rhigh from VDD feeds BX (~1 V, the detector's cascode and clamp gate, and a start-up follower). No
* MOS is used as a resistor; no device is longer than 3 um.
* Reference (VSTORE domain, ~15 nA idle): two threshold-difference cells, each an hv PMOS at low
* density (W/L 0.1) less an lv PMOS diode at high density (W/L 6, 0.25 um long): Vsg(hv) - Vsg(lv) is
* the hv/lv threshold difference (CTAT) plus n*UT*ln(density ratio) (PTAT), 0.39-0.40 V a cell at
* every corner at one unit (device runs at the five corners); two cells give P4 ~ 0.84 V at tt. Every
* PMOS has its well on its own source (no body effect); cell 2's hv half is a follower, so that
* every cell current is one difference of mirror currents.
* Trip: the hv PMOS XM1 (source VDD, gate VG) supplies the sink Ib (48 units, through the cascode
* XKC) only while VDD > VG + Vsg(XM1) = P4 + [Vsg(XM1) - Vsg(XRP)] ~ 1.0 V at tt: the replica XRP
* hangs VG one hv Vsg below P4. Once XM1 falls short, XDC (a follower from VDD, gate BX) holds DM at
* ~0.4 V; DMB (VDD domain, threshold ~VDD - 0.3 V) sets, and DMR (DM above ~0.55 V) resets, a latch
* of two cross-coupled hv inverters in the VSTORE domain (S1 = 1: tripped), reset-dominant, which
* holds its state with VDD at 0 and no static current.
* Erase level: the clamp XCL (hv PMOS, source on ERASE, gate VGE) sinks the charging current at
* ERASE = VGE + Vsg(XCL), with VGE = P4 - Vsg(lv replica XRL): ERASE = P4 + [Vsg(hv) - Vsg(lv)] at
* nearly the cells' densities, about a third cell's worth (1.16 V at tt).
* Rail: the charging source XFP (mirror, ~0.2 uA) and, while ERASE is below the sense level (~0.15 V
* under the clamp's), the boost XB1/XB2 (a few uA) feed ERASE. The boost re-arms whenever the array's
* coupling pulls ERASE below the sense level while VDD falls. No loop: the level is one gate (VGE) and
* the clamp, so it cannot ring.
* GUARD = T in this cut (the plan's GD leg, VDD below VSTORE/2 less a margin, is not built: see the
* GUARD section below).
* Break-before-make: PDN = NOR(T, CHG) falls at the trip; GFS = NAND(T, PDNB) turns the charging
* source on only after PDN is low; on restore GFS rises at once and PDN rises only once CHG is low.
* Start-up mode (SU = 1, docs/failures.md items 81 and 83): at power-up the reference's nodes carry
* ~0.13 pF and NBI's resistors ~0.5 pF of body, against units of ~2.5 nA: left alone they settle tens
* of us after VDD, and a cut soon after arming did not trip. A latch SU in the VSTORE domain is set as
* VSTORE rises (cmim from VSTORE on SU, to VSS on SUN) and is reset by a ready detector on the
* reference itself, not by a timer; while SU: a second rhigh from VDD into NBI (units 3x) and one into
* BX; a boost master (12 units) feeds 72 units into P3 and a replica of cell 1; copies of cell 2's
* devices at the cells' own densities are switched in at their sources, so VG and VGE charge fast at
* their final levels; the mode ends once the followers' current falls to about half its start-up
* value (VG and VGE no longer draw charge), and stays off until VSTORE collapses.
* Power-up: the clamp XPC (gate PCG, fed from VDD by XPU1 while VSTORE < VDD - |Vtp|) holds ERASE at
* VSS while VDD ramps before the pump has charged VSTORE; then the hv pull-down holds it.
* Ports (in order):
*   VDD     in   VDD domain: the supply being watched (bias resistors, detector source)
*   VSTORE  in   storage rail, 1.75 to 2.64 V: powers the reference, the logic and the rail
*   ERASE   out  erase rail: < 50 mV while VDD >= 1.08 V; 1.15 to 1.32 V while erasing
*   GUARD   out  VSTORE domain: 1 = tripped (the plan adds: or VDD below VSTORE/2 less a margin,
*                not built): stop the pump and open its switch (load: one hv inverter input)
*   VSS          ground
* Budget (the plan, section Blocks): ERASE < 50 mV while VDD >= 1.08 V (VSTORE 1.75 to 2.64 V, and
* at power-up); trip between 0.95 and 1.05 V of VDD; pull-down off before follower on; ERASE 1.15 to
* 1.32 V while erasing, up within 200 ns of the trip, overshoot <= 10 %; <= 0.1 pC crowbar per edge;
* <= 20 nA from VSTORE idle, <= 0.5 uA while erasing; detector current from VDD <= 0.2 uA; every
* node with a DC path at every supply state, no MOS stacked as a resistor (RV-1).
.subckt erasedrv VDD VSTORE ERASE GUARD VSS
* ---- bias
* XSB/XRB: 10 MOhm of rhigh (0.5 x 3680 um, serpentine) from VDD through XSB (on while T is low, and
* while the logic is still unpowered at power-up, so the bias starts from VDD): ~60 nA into NBI at
* VDD 1.2 V, ~45 nA at the trip; off once tripped, so that nothing flows back into the falling VDD.
* XSB's well is on its drain RBT, the node that XRS also feeds: once tripped, RBT sits above VDD and
* the well follows it (no forward-biased drain). 10 MOhm and not 20: the resistor's own body (~0.2 pF)
* sets NBI's start-up (RC grows as R squared)
XSB RBT T VDD RBT sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XRB RBT NBI VSS rhigh w=0.5u l=3680u
* XSW/XRS: 9 MOhm of rhigh from VSTORE into XRB's top (RBT), switched in at the trip (XSW, gate S1B
* low when tripped; also on at power-up while the logic is unpowered): with XRB's 10 MOhm in series,
* about what XRB alone gives from VDD at the trip, so the trip moves the reference and the detector's
* sink little. Above XRB and not on NBI (failures item 81, repair 1): its ~0.3 pF of body no longer
* loads NBI, which then starts in ~1 us. 9 MOhm and not 18: with the body off NBI, NBI sits ~10 mV
* lower after the trip and the erase level needs the bias that 9 MOhm gives (item 83)
XSW RST S1B VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XRS RST RBT VSS rhigh w=0.5u l=3310u
* NBI: the master diode, 24 units of 0.3/1 (a unit takes NBI/24, ~2.5 nA idle)
XNB NBI NBI VSS VSS sg13_hv_nmos w=7.2u l=1u ng=24 ad=1.3p as=1.3p pd=8.8u ps=8.8u
* no cmim on NBI: with 0.2 pF the bias took ~5 us to start from VDD; its own ~0.1 pF of mirror gates
* and XRS's body carry it over the hand-over at the trip
XCNB NBI VSS cparasitic c=5f
* ---- reference (VSTORE domain)
* PMOS master: ~0.8 unit from NBI (XNM, 1.3 um long) into the hv PMOS diode XPM; XF1 (2x) and XF3
* (3x) feed the cells (the idle drain from VSTORE: ~7 such units in all). 1.2 um long (not 2 um): 2.8x
* less gate on PM, so that PM follows VSTORE's rise at power-up
XNM PM NBI VSS VSS sg13_hv_nmos w=0.3u l=1.3u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XPM PM PM VSTORE VSTORE sg13_hv_pmos w=0.3u l=1.2u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XF1 P1 PM VSTORE VSTORE sg13_hv_pmos w=0.6u l=1.2u ng=2 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XF3 P3 PM VSTORE VSTORE sg13_hv_pmos w=0.9u l=1.2u ng=3 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* cell 1: hv diode P1 -> VSS (W/L 0.1, one unit) less lv diode XD2 P1 -> P2 (W/L 6, one unit). The lv
* devices are 0.25 um long: a cell is then 0.39-0.40 V at every corner (12/2 gave 0.40-0.42 V), and
* their gates are ~3 fF instead of ~0.2 pF, which the units (~3 nA) took tens of us to charge
XD1 VSS VSS P1 P1 sg13_hv_pmos w=0.3u l=3u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XD2 P2 P2 P1 P1 sg13_lv_pmos w=1.5u l=0.25u ng=1 ad=0.3p as=0.3p pd=3.6u ps=3.6u
* P2's sink: one unit, XD2's current (XD1 takes the other unit of XF1: one difference of mirrors)
XS2 P2 NBI VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
* cell 2: the hv half is a source follower (gate P2, drain K3, the ready detector's diode ~0.5 V): P3 =
* P2 + Vsg(hv) at one unit, its
* current to VSS and not into P2 (as a diode into P2, every cell current became a difference of
* differences, and a 17 % short sink left XD2 at a fifth of its unit); the lv diode XD4 P3 -> P4
* carries two units (XRP's and XRL's, exact) at twice XD2's width, so the density is the same
XD3 K3 P2 P3 P3 sg13_hv_pmos w=0.3u l=3u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XD4 P4 P4 P3 P3 sg13_lv_pmos w=3u l=0.25u ng=2 ad=0.6p as=0.6p pd=6.4u ps=6.4u
* replica of the detector XM1: VG = P4 - Vsg(hv) at one unit, W/L 2 (XM1's own W/L and length):
* the trip is P4 + n UT ln 48. At W/L 10 (n UT ln 240, +0.74 mV/K) the DC trip was 1.09-1.10 V at
* the hot corners: at fs_hot the driver started tripped with VDD in range (design failures, items 88
* and 96; with the release path it then held the latch reset against DMB and drew ~3.7 uA, D5)
XRP VG VG P4 P4 sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XSG VG NBI VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
* erase-level replica: VGE = P4 - Vsg(lv) at one unit, W/L 3.2 (about 2x a cell's lv density: sets
* the level ~0.02 V lower; 0.8 um wide, not 0.6, with the bias of XRS above XRB, item 83)
XRL VGE VGE P4 P4 sg13_lv_pmos w=0.8u l=0.25u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XSE VGE NBI VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
* 0.1 pF of cmim on VGE: ERASE's rise couples ~7 fF of clamp and sense gate into VGE; XCK (4 fF from
* GFS, which falls by VSTORE as the charging source turns on) takes the same charge back out, so the
* kick stays at a few tens of mV over the VSTORE range
XCG VGE VSS cap_cmim w=8.2u l=8.2u
XCK VGE GFS cap_cmim w=1.6u l=1.6u
* 30 fF of cmim on VG: the falling VDD couples XM1's ~1.5 fF of gate into VG; only the ~0.2 V of VDD
* before the trip matters (~10 mV)
XCV VG VSS cap_cmim w=4.5u l=4.5u
* start-up (VDD up, VSTORE charging from 0): the reference's nodes charge through nA units; two
* followers lift them at once and are off at their levels: XUP (from VSTORE, gate BX, up from VDD in
* ~1 us) lifts P3 to ~0.5 V, XUG (from VSTORE, gate P1 ~0.6 V) VG to ~0.15 V; at the levels XUP has
* Vgs ~0 and XUG ~0.25 V (pA). (A follower from VDD into VGE, gated by BX, drained VGE into the
* falling VDD while BX lagged, ERASE 0.7 V; with an lv diode clamping BX to VDD the supply-only
* check stopped at 3.2 us: both left out, VGE starts through XRL alone)
XUP VSTORE BX P3 VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XUG VSTORE P1 VG VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XCw1 P1 VSS cparasitic c=2f
XCw2 P2 VSS cparasitic c=2f
XCw3 P3 VSS cparasitic c=2f
XCw4 P4 VSS cparasitic c=2f
XCw5 PM VSS cparasitic c=1f
* ---- detector
* Ib: 48 units at the master's L of 1 um (2x NBI, ~90 nA at the trip; at L = 0.5 um the ratio to
* the master moved 16-52x over the corners and the trip with it), paid from VDD through XM1 while VDD is
* up; once tripped only the ~1 nA that XM1 still passes near the trip. Short so that DM stays light
XKB DNK NBI VSS VSS sg13_hv_nmos w=14.4u l=1u ng=48 ad=2.6p as=2.6p pd=17u ps=17u
* BX ~0.95 V (VDD domain): two stacked hv NMOS diodes fed from VDD by 20 MOhm of rhigh (0.5 x 7350
* um, ~12 nA, paid from VDD); it biases XKC and XDC, whose gates see DM's swing (~0.6 V through
* ~0.3 fF), so they must not hang on the reference's nA nodes (on P4 the swing came back as ~90 mV),
* and it gates the start-up follower XUP. Fed from VDD it is up ~1 us after VDD, before VSTORE, and it
* falls with VDD after the trip, which turns the followers off while erasing
XRBX VDD BX VSS rhigh w=0.5u l=7350u
XBX1 BX BX BX2 VSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=0.8p as=0.8p pd=8.4u ps=8.4u
XBX2 BX2 BX2 VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=0.8p as=0.8p pd=8.4u ps=8.4u
XCwbx BX VSS cparasitic c=2f
XCwbx2 BX2 VSS cparasitic c=1f
* XKC: cascode (gate BX): DM sees one small drain instead of XKB's ~4 fF
XKC DM BX DNK VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XCw5b DNK VSS cparasitic c=0.5f
* XDC: source follower from VDD (gate BX ~1.0 V): once XM1 falls short it feeds Ib and holds DM at
* BX - Vgs ~ 0.45 V instead of VSS, so that DM swings little either side of the ~0.6 V where DMB
* and XLR switch, at the trip and above all at the restore (the detector's lag on a 1 us ramp)
XDC VDD BX DM VSS sg13_hv_nmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
* XM1: W/L 2 as XRP at 48x its current: 48x the density, +~0.14 V above P4 at tt (item 96);
* both short (0.5 um) and XM1 at ~45 nA a square, near weak inversion like XRP, so that the replica
* tracks (with XM1 at W/L 0.2, moderate inversion, the slow trip spread 0.90-1.24 V over the corners)
XM1 DM VG VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XCw6 DM VSS cparasitic c=0.5f
* DMB = not DM, in the VDD domain: high once XM1 falls short of Ib (VDD below the trip); a strong lv
* PMOS and a weak hv NMOS (high Vt) put its threshold ~0.3 V below VDD, so DM need not fall far
XIDP DMB DM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XIDN DMB DM VSS VSS sg13_hv_nmos w=0.15u l=1u ng=1 ad=0.05p as=0.05p pd=1u ps=1u
XCw7 DMB VSS cparasitic c=0.5f
* DMR: DM above ~0.55 V, in the VDD domain: an hv NMOS against a weak lv PMOS (threshold ~0.55 V,
* tracking the clamp level ~0.4 V, which is also set by hv NMOS Vgs), then an lv inverter
XRN1 DRB DM VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XRP1 DRB DM VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.05p as=0.05p pd=1u ps=1u
XRN2 DMR DRB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XRP2 DMR DRB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XCwr1 DRB VSS cparasitic c=0.5f
XCwr2 DMR VSS cparasitic c=0.5f
* latch into the VSTORE domain: S1 (1 = tripped) and S1N, two cross-coupled hv inverters with weak
* PMOS (0.3/3), set by XLS (gate DMB) and reset by XLR (gate DMR). Reset wins while both are on (DM
* between ~0.5 and ~0.65 V): the trip comes when DM falls below ~0.5 V, the restore as soon as DM
* leaves its clamp level (~0.45 V), so the restore needs almost no swing of DM (its lag on a 1 us
* ramp was ~70 mV with reset at DMB's threshold). No static current in either state, both nodes
* driven in both states; with VDD at 0 both inputs are low and the latch holds (tripped)
XLR S1 DMR VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* XLS 2/0.5 (as the candidate of design failures item 96): at 1/0.5, with the store near 2.6 V at
* ss_cold, DMB (~VDD, 0.85 V at the trip) pulled S1N down too little against XLPB and the driver did
* not trip on the 1 us cut (erasedrv_restore bench, the driver before the release path, and item 88)
XLS S1N DMB VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.4p as=0.4p pd=4.4u ps=4.4u
XLPA S1 S1N VSTORE VSTORE sg13_hv_pmos w=0.3u l=3u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XLNA S1 S1N VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XLPB S1N S1 VSTORE VSTORE sg13_hv_pmos w=0.3u l=3u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XLNB S1N S1 VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XCw8 S1N VSS cparasitic c=1f
XCw9 S1 VSS cparasitic c=1f
* ---- release path (the erase driver's restore on power-up): on a restore from VDD at 0 the latch
* is reset by a VDD-domain level detector (LV: VDD above VREL), not by the detector above, whose
* release depended on the history: BX (20 MOhm of rhigh from VDD, ~7 us to discharge) and the bias
* from VSTORE (XRS) after the trip set how fast DM could swing, so the restore let go 89 mV apart
* over the store's level and the off time at tt (1.06-1.15 V, erasedrv_restore bench). LV's nodes
* follow VDD to 0 in every off time and its threshold sees only VDD, so the release is at one VDD
* whatever the store's level and the off time were. VREL is one hv NMOS Vgs over 0.7 (0.61 V
* ff_hot to 0.95 V ss_cold, under the trip at every corner): a release below the trip is
* hysteresis of the wrong sign, so LV may reset the latch only while D is low, D being a
* VSTORE-domain latch cleared once tripped with VDD under VREL (DLB) and set again by DMR (the
* detector above says VDD is up): on a falling VDD, between the trip and VREL, D is still high and LV
* cannot fight the set; LV (with DB) then holds the latch reset, which wins over DMB's set, from VREL
* until DMR sets D. Its current (~1 uA from VDD) flows only while EN (tripped, or D low): idle, XREN
* is off and RLX sits at VDD with no current.
* XRL1 (1 MOhm of rhigh, 0.5 x 367 um) from VDD onto RLX; XRT1 (hv NMOS, gate VDD, 4/0.5) with 0.3
* MOhm (XRL2) in its source pulls RLX down once VDD > Vgs(XRT1) + 0.3 VDD, i.e. VREL ~ 1.4 Vgs; the
* source resistor sets the ratio, so no MOS acts as a resistor. A lone ramp deck gave VREL 0.78 V tt,
* 0.95 ss_cold, 0.61 ff_hot, 0.86 sf_cold, 0.69 fs_hot (LV through VDD/2 on a 0.5 us ramp)
XRL1 VDD RLX VSS rhigh w=0.5u l=367u
XRT1 RLX VDD RLY VSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=0.8p as=0.8p pd=8.4u ps=8.4u
XRL2 RLY RLZ VSS rhigh w=0.5u l=110u
XREN RLZ EN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XCwl1 RLX VSS cparasitic c=1f
XCwl2 RLY VSS cparasitic c=1f
* LV = not RLX (lv inverter from VDD: RLX swings only to VDD): drives XQ1's 4 um of gate
XLVP LV RLX VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XLVN LV RLX VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XCwl3 LV VSS cparasitic c=1f
* reset of S1 while LV and DB: XQ1 wide (4/0.5) so that at VREL (Vgs ~1.4 Vt) it overpowers XLPA
* (0.3/3 from VSTORE) in a few ns at any store level
XQ2 S1 DB QM VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.4p as=0.4p pd=4.4u ps=4.4u
XQ1 QM LV VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=0.8p as=0.8p pd=8.4u ps=8.4u
XCwq QM VSS cparasitic c=1f
* D latch (VSTORE domain, 1 = done: the detector has seen VDD up since the last restore): two
* cross-coupled hv inverters whose PMOS are fed by about 4 units from PM (XDPS, a short mirror copy,
* 0.6/0.5: 0.3 um2 of gate on PM; as 1.2/1.2 x 4 it more than doubled PM's gate and a cut 2 us after
* VSTORE rose no longer tripped at ss_cold, design failures D4), set by DMR
* (XDS), cleared by DLB (XDCL). Fed from VSTORE directly (0.3/3 PMOS, as S1's latch), the slow clear
* (DLB rises on nA) let XDCL fight XDPA for ~0.1 us: +0.23 pC of q_erase at tt; on nA it costs
* nothing, and D need only flip within the off time
XDPS DPS PM VSTORE VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XDPA D DB DPS VSTORE sg13_hv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XDNA D DB VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XDPB DB D DPS VSTORE sg13_hv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XCwd5 DPS VSS cparasitic c=1f
XDNB DB D VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XDS DB DMR VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XDCL D DLB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XCwd1 D VSS cparasitic c=1f
XCwd2 DB VSS cparasitic c=1f
* DLB = tripped and not LV: about 4 units from PM (XDL1, a short mirror copy as XDPS: nA, so that its fight with XDL3
* while VDD falls from the trip to VREL costs little) through XDL2 (on while tripped); XDL3 (gate LV)
* and XDL4 (gate S1B, not tripped) pull it down
XDL1 DLP PM VSTORE VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XDL2 DLB S1B DLP VSTORE sg13_hv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XDL3 DLB LV VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XDL4 DLB S1B VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XCwd3 DLB VSS cparasitic c=1f
XCwd4 DLP VSS cparasitic c=1f
* EN = T or DB (hv NOR, then inverter): the release detector is biased only while tripped or not done
XNE1P PE1 T VSTORE VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XNE2P ENB DB PE1 VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XNE1N ENB T VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XNE2N ENB DB VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XNE3P EN ENB VSTORE VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XNE3N EN ENB VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XCwe1 PE1 VSS cparasitic c=1f
XCwe2 ENB VSS cparasitic c=1f
XCwe3 EN VSS cparasitic c=1f
* S1 -> S1B -> T (1 = tripped), minimum hv logic
XI1P S1B S1 VSTORE VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XI1N S1B S1 VSS VSS sg13_hv_nmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XI2P T S1B VSTORE VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XI2N T S1B VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XCw10 T VSS cparasitic c=1f
XCw11 S1B VSS cparasitic c=2f
* ---- GUARD comparator (VDD against VSTORE/2): not built in this cut. A first version compared
* VSTORE - VDD with VDD through two stacks of three hv PMOS diodes; at the cold corners they carried
* 0.1 pA (nodes held by the solver's gmin, not by the devices) and the bench stopped at "timestep too
* small" next to them; GUARD is T alone (GD held at VSS) until a comparator at nA is designed
* GUARD = OR(T, GD) with GD at VSS: NOR then inverter (kept so that GD can be added)
XO1P OA T VSTORE VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XO2P GN VSS OA VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XO1N GN T VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XO2N GN VSS VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
* GUARD buffer: drives the doubler's switch control (one hv inverter) plus its wire
XI4P GUARD GN VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XI4N GUARD GN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
XCw17 GUARD VSS cparasitic c=5f
XCw18 GN VSS cparasitic c=1f
XCw19 OA VSS cparasitic c=1f
* ---- break-before-make
* PDN = NOR(T, CHG): pull-down gate; low at once on a trip, high again only once CHG is low
XN1P1 PN1 T VSTORE VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XN1P2 PDN CHG PN1 VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XN1N1 PDN T VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XN1N2 PDN CHG VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XI5P PDNB PDN VSTORE VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XI5N PDNB PDN VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
* GFS = NAND(T, PDNB): low (charging on) only while tripped and the pull-down is off
XA1P GFS T VSTORE VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XA2P GFS PDNB VSTORE VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XA1N GFS T NA1 VSS sg13_hv_nmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XA2N NA1 PDNB VSS VSS sg13_hv_nmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
* CHG = not GFS (1 = charging source on)
XI6P CHG GFS VSTORE VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XI6N CHG GFS VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XCw20 GFS VSS cparasitic c=1f
XCw21 PDN VSS cparasitic c=1f
XCw22 PDNB VSS cparasitic c=1f
XCw23 CHG VSS cparasitic c=1f
XCw24 PN1 VSS cparasitic c=1f
XCw25 NA1 VSS cparasitic c=1f
* ---- rail
* charging source: XPC0 (hv PMOS diode, two fingers) takes 12 units from NBI through XNC0 while CHG is
* high (XNCS); XFP mirrors it 6x into ERASE, ~0.2-0.3 uA; XPCU holds PC at VSTORE (XFP off) while CHG
* is low. 12 units and not 6: PC must turn the source on within ~0.1 us of the trip (with 6, and NBI
* ~10 mV lower after the trip, PC took 1.2 us and ERASE sagged to 0.905 V at tt, item 83)
XNC0 NC0 NBI VSS VSS sg13_hv_nmos w=3.6u l=1u ng=12 ad=0.6p as=0.6p pd=6.4u ps=6.4u
XNCS PC CHG NC0 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XPC0 PC PC VSTORE VSTORE sg13_hv_pmos w=1u l=1u ng=2 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XPCU PC CHG VSTORE VSTORE sg13_hv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XFP ERASE PC VSTORE VSTORE sg13_hv_pmos w=6u l=1u ng=1 ad=1.1p as=1.1p pd=6.8u ps=6.8u
XCw26 PC VSS cparasitic c=1f
XCw27 NC0 VSS cparasitic c=1f
* boost: a few uA into ERASE while EH is low (ERASE below the sense level) and the source is on:
* 0.85 pF of rail up in ~0.1 us
XB1 BB GFS VSTORE VSTORE sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XB2 ERASE EH BB VSTORE sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
* ERASE sense: the clamp's device at half its width, against two units (~5-8 nA): EHS rises about
* n UT ln(I(XCL)/(2.5 units)) ~ 0.15-0.2 V below the clamp's level; a small first inverter (~2 fF)
* so that EHS moves in a few ns
XSEN EHS VGE ERASE ERASE sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XSK EHS NBI VSS VSS sg13_hv_nmos w=0.6u l=1u ng=2 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XE1P EHB EHS VSTORE VSTORE sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE1N EHB EHS VSS VSS sg13_hv_nmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XE2P EH EHB VSTORE VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XE2N EH EHB VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XCw28 BB VSS cparasitic c=1f
XCw29 EHS VSS cparasitic c=1f
XCw30 EHB VSS cparasitic c=1f
XCw31 EH VSS cparasitic c=1f
* clamp: sinks the charging current at ERASE = VGE + Vsg(hv); W/L 4 at ~0.2 uA, near the cells' hv
* density (2.5x it: ~35 mV above them); 1 um2 of gate keeps ERASE's coupling into VGE small
XCL VSS VGE ERASE ERASE sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.4p as=0.4p pd=4.4u ps=4.4u
* pull-down: holds ERASE < 50 mV idle; discharges the rail in a few ns at restore
XMpd ERASE PDN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* power-up clamp: while VSTORE < VDD - |Vtp| (the pump not yet up) XPU1 lifts PCG to VDD and XPC
* holds ERASE at VSS against the erase gates' coupling from VDD's ramp; the hv pull-down takes over
* once VSTORE powers the logic. Armed or erasing, XPU1 is off and XPD holds PCG at VSS
XPU1 PCG VSTORE VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* XPD: weak (W/L 1/10) so that PCG stays high until VSTORE nears VDD - |Vtp|
XPD PCG VSTORE VSS VSS sg13_hv_nmos w=0.3u l=3u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
* XPC: lv (low Vt: sinks the array's coupling current, ~0.4 uA on a 0.5 us ramp, with VDD at ~0.3 V);
* 6u/1u leaks ~70 nA at ff_hot while erasing (gate at VSS), under the charging source; gate <= VDD,
* drain <= 1.32 V
XPC ERASE PCG VSS VSS sg13_lv_nmos w=6u l=1u ng=1 ad=1.1p as=1.1p pd=12.4u ps=12.4u
* XCPB: 0.15 pF of cmim from VDD bootstraps PCG from the ramp's first mV, before XPU1 conducts
XCPB VDD PCG cap_cmim w=10u l=10u
XCw32 PCG VSS cparasitic c=1f
XCw33 ERASE VSS cparasitic c=10f
* ---- start-up mode (SU = 1; the header says why). Every device below is off once SU has ended
* (SUN high): the boost masters' sources are switched by XSUS and XNBD, the copies by XD3S and XD4S,
* the resistors by XNBS and XBXS.
* boost master: 12 units from NBI (XNPB) through XSUS into the hv PMOS diode XPMB (PMB), released by
* XPBU (PMB to VSTORE) when SU ends; XF3B gives 72 units of it into P3 while SU
XNPB NPB NBI VSS VSS sg13_hv_nmos w=3.6u l=1u ng=12 ad=0.4p as=0.4p pd=3.6u ps=3.6u
XSUS PMB SU NPB VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XPMB PMB PMB VSTORE VSTORE sg13_hv_pmos w=0.3u l=1.2u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XPBU PMB SU VSTORE VSTORE sg13_hv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XF3B P3 PMB VSTORE VSTORE sg13_hv_pmos w=1.8u l=1.2u ng=6 ad=0.4p as=0.4p pd=3.6u ps=3.6u
* boost sinks: NBB (hv NMOS diode) takes 4 copies of PMB, and XNBD holds it at VSS once SU has ended;
* XP4B sinks 36 units from P4, so that XRP and XRL still carry one unit each and VG, VGE are
* charged from below by the followers' share (about 40 units) at their final densities
XNBQ NBB PMB VSTORE VSTORE sg13_hv_pmos w=1.2u l=1.2u ng=4 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XNBB NBB NBB VSS VSS sg13_hv_nmos w=3.6u l=1u ng=12 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XNBD NBB SUN VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XP4B P4 NBB VSS VSS sg13_hv_nmos w=2.7u l=1u ng=9 ad=0.2p as=0.2p pd=1.9u ps=1.9u
* m= below: the kit's sg13_hv_pmos and sg13_lv_pmos subcircuits take m as their own parameter
* (mult='m' on the device inside); an operating point of one 0.3/3 hv PMOS at m=14 against m=1 gave
* 14.0x the current, so ngspice keeps it; LVS reads m as parallel devices
* replica of cell 1 at the start-up current (36 units from PMB): 14 hv and 12 lv copies at cell 1's
* densities, so P2R sits where P2 does; P2R gates the follower copies XD3B (P2 itself is not loaded:
* copies gated on P2 took it down 124 mV with their channel charge at the switch-over)
* copies of cell 2 at its densities, switched in at their sources (PMOS switches, wells on P3): 18 of
* the follower XD3 (drains on K3, so the detector sees their current) and 36 of the lv diode XD4
XF1R P1R PMB VSTORE VSTORE sg13_hv_pmos w=0.9u l=1.2u ng=3 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XD1R VSS VSS P1R P1R sg13_hv_pmos w=0.3u l=3u ng=1 m=14 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XD2R P2R P2R P1R P1R sg13_lv_pmos w=1.5u l=0.25u ng=1 m=12 ad=0.3p as=0.3p pd=3.6u ps=3.6u
XS2R P2R NBB VSS VSS sg13_hv_nmos w=0.9u l=1u ng=3 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XCw48 P1R VSS cparasitic c=1f
XCw49 P2R VSS cparasitic c=1f
XD3B K3 P2R SD3 P3 sg13_hv_pmos w=0.3u l=3u ng=1 m=18 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XD3S SD3 SUN P3 P3 sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XD4B P4 P4 SD4 P3 sg13_lv_pmos w=1.5u l=0.25u ng=1 m=36 ad=0.3p as=0.3p pd=3.6u ps=3.6u
XD4S SD4 SUN P3 P3 sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XCw45 NBB VSS cparasitic c=1f
* ready detector: the followers' current (XD3 and its copies) into the hv NMOS diode XK3 (3 fingers),
* mirrored by 2 fingers (XK3M) against one copy of the boost master (XDTP) on DET: DET falls once the
* followers' current is back to about half its start-up value, i.e. VG and VGE no longer draw
* charge; XCDT (cmim from VSTORE) starts DET high, XDTD holds it low once SU has ended; three
* inverters (the first long, 0.3/3, for a low crowbar while DET is mid-rail) give RDY
XK3 K3 K3 VSS VSS sg13_hv_nmos w=0.9u l=1u ng=3 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XK3M DET K3 VSS VSS sg13_hv_nmos w=0.6u l=1u ng=2 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XDTP DET PMB VSTORE VSTORE sg13_hv_pmos w=0.3u l=1.2u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XCDT VSTORE DET cap_cmim w=2u l=2u
XDTD DET SUN VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XRAP RDA DET VSTORE VSTORE sg13_hv_pmos w=0.3u l=3u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XRAN RDA DET VSS VSS sg13_hv_nmos w=0.3u l=3u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XRBP RDB RDA VSTORE VSTORE sg13_hv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XRBN RDB RDA VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XRDP RDY RDB VSTORE VSTORE sg13_hv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XRDN RDY RDB VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XCw46 RDA VSS cparasitic c=1f
XCw47 RDB VSS cparasitic c=1f
* SU latch: two cross-coupled hv inverters, set as VSTORE rises (XCSU couples SU to VSTORE, XCSUN
* holds SUN at VSS), reset by RDY through XSR; holds with no static current until VSTORE collapses
XSLP SU SUN VSTORE VSTORE sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XSLN SU SUN VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XSMP SUN SU VSTORE VSTORE sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XSMN SUN SU VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XSR SU RDY VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XCSU VSTORE SU cap_cmim w=3u l=3u
XCSUN SUN VSS cap_cmim w=3u l=3u
* NBI start-up: 5 MOhm of rhigh from VDD into NBI while SU (switch XNBS, gate SUN): units 3x
XNBS RNS SUN VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XRNS RNS NBI VSS rhigh w=0.5u l=1840u
XCw50 RNS VSS cparasitic c=1f
* BX start-up: 2 MOhm of rhigh from VDD into BX while SU (XBXS, gate SUN: on while SUN is low, also
* before VSTORE is up), so that BX is up with the reference
XBXS RBX SUN VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XRBXB RBX BX VSS rhigh w=0.5u l=735u
XCw40 NPB VSS cparasitic c=1f
XCw41 PMB VSS cparasitic c=1f
XCw42 K3 VSS cparasitic c=1f
XCw43 DET VSS cparasitic c=1f
XCw44 RDY VSS cparasitic c=1f
.ends erasedrv
