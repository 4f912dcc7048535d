* erasedrv: erase driver of the secure supply, powered from VSTORE (FILEK)
* Reference (VSTORE domain, ~9 nA): one long hv PMOS feeds a chain of two threshold-difference cells,
* each an hv PMOS diode (high current density) less an lv PMOS (low density): Vsg(hv) - Vsg(lv) is
* the hv/lv threshold difference (CTAT, about -0.5 mV/K, nearly the same at ss/sf and at ff/fs) plus
* n*UT*ln(density ratio) (PTAT), flat over temperature at a ratio of about 100; two cells give
* P4 ~ 0.9 V, and the replica XRP hangs VG one hv Vsg below it. Every PMOS has its well on its own
* source, so no body effect enters. There is no self-biased loop: the feed is forced, so there is
* no zero-current state and no start-up circuit is needed.
* Detector: the hv PMOS XM1 has its source (and well) on VDD and its gate on VG: it supplies the sink
* Ib (~170 nA, paid from VDD while VDD is up) only while VDD > VG + Vsg(XM1) = P4 - Vsg(XRP) +
* Vsg(XM1) ~ 1.0 V, the replica cancelling XM1's threshold. Ib is steered: XNC (gate P3) passes it
* from XM1 while XM1 can supply it; XMC (gate P4, one lv Vsg lower) takes it over from the PMOS
* diode XG2 when XM1 falls short, and XG2's mirror XP2 pulls S1 up (tripped). Above the trip XMR
* (gate on XM1's drain DM) holds S1 low. Idle, XMC carries ~1 % of Ib from VSTORE.
* GUARD = T or GD, where GD compares VSTORE - VDD (hv PMOS XQ3, gate VDD) with VDD (hv PMOS XQ4,
* source on VDD, gate VSS, mirrored by XQ5/XQ6): GD is high when VDD < VSTORE/2 less ~50-100 mV.
* Break-before-make: PDN = NOR(T, CHG) falls at the trip; GFS = NAND(T, PDNB) turns the charging
* source on only after PDN is low; on restore GFS rises at once and PDN rises only once CHG is low.
* Rail: the charging source XFP (~0.1-0.3 uA) and, until ERASE nears its level, the boost XB1/XB2
* (a few uA) feed ERASE; the hv PMOS clamp XCL (source on ERASE, gate VG) sinks the charging current
* at ERASE = VG + Vsg(XCL), i.e. the trip level plus n*UT*ln(J(XCL)/J(XM1)) ~ 0.2 V. No loop: the
* level is set by one gate (VG) and the clamp, so it cannot ring, and it holds down to VSTORE ~1.3 V.
* Power-up: the clamp XPC (gate PCG, fed from VDD by XPU1 while VSTORE < VDD - |Vtp|) holds ERASE
* at VSS while VDD ramps before the pump has charged VSTORE; the weak keeper XMk (VDD-held) holds it
* while VSTORE climbs to where the pull-down's logic runs. No device is longer than 20 um: longer
* ones are series stacks (erasedrv_pl200, below), whose channel charge spreads along the stack.
* Ports (in order):
*   VDD     in   VDD domain: the supply being watched (detector source, keeper gate, GD comparison)
*   VSTORE  in   storage rail, 1.75 to 2.64 V: powers everything here
*   ERASE   out  erase rail: < 50 mV while VDD >= 1.08 V; 1.15 to 1.32 V while erasing
*   GUARD   out  VSTORE domain: 1 = VDD below VSTORE/2 less a margin, or tripped: stop the pump and
*                open its switch (load: one hv inverter input)
*   VSS          ground
* Budget (the plan, section Blocks; design review DR-1 to DR-5): trip between 0.95 and 1.05 V of VDD
* (second review, case 4); pull-down off before follower on; ERASE up within 200 ns of the trip;
* <= 0.1 pC crowbar per edge; <= 20 nA from VSTORE idle, <= 0.5 uA while erasing.
.subckt erasedrv VDD VSTORE ERASE GUARD VSS
* ---- reference (all currents from the one feed XI0)
* feed: ~9 nA at VSTORE = 1.9 V (gate on VSS, 0.3u/800u; grows as (VSTORE - Vt)^2, 2.4x at 2.64 V),
* drawn as 40 series segments of 20 um (four erasedrv_pl200): one 800 um device put its 240 um2 of
* channel charge on P3 and the rail in one lump during the supply's ramps
XI0A P3 VSS I0A VSTORE erasedrv_pl200 wseg=0.3u
XI0B I0A VSS I0B VSTORE erasedrv_pl200 wseg=0.3u
XI0C I0B VSS I0C VSTORE erasedrv_pl200 wseg=0.3u
XI0D I0C VSS VSTORE VSTORE erasedrv_pl200 wseg=0.3u
* cell 2, hv half: diode P3 -> P2 (~1.9 nA, W/L 0.1: weak inversion); XMS1 (2x) and XMS0 (1x) mirror it
XD3 P2 P2 P3 P3 sg13_hv_pmos w=1u l=10u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMS1 P1 P2 P3 P3 sg13_hv_pmos w=2u l=10u ng=1 ad=0.5p as=0.5p pd=4.5u ps=4.5u
XMS0 NB P2 P3 P3 sg13_hv_pmos w=1u l=10u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* cell 1: hv diode P1 -> VSS at ~2.3 nA (W/L 0.1) less lv XD2 at ~1.1 nA (W/L 6): density ratio ~120
XD1 VSS VSS P1 P1 sg13_hv_pmos w=1u l=10u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XD2 P2 P2 P1 P1 sg13_lv_pmos w=12u l=2u ng=1 ad=2p as=2p pd=25u ps=25u
* cell 2, lv half: P4 = P3 - Vsg(lv) at ~1.9 nA (W/L 6)
XD4 P4 P4 P3 P3 sg13_lv_pmos w=12u l=2u ng=1 ad=2p as=2p pd=25u ps=25u
* replica of the detector XM1: VG = P4 - Vsg(hv) at ~1.9 nA (W/L 0.1)
XRP VG VG P4 P4 sg13_hv_pmos w=1u l=10u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* sinks: NB master takes XMS0's current; XK2 (1.5x) sinks cell 2's diode plus half of XMS1
XN0 NB NB VSS VSS sg13_hv_nmos w=2u l=20u ng=1 ad=0.5p as=0.5p pd=4.5u ps=4.5u
XK2 P2 NB VSS VSS sg13_hv_nmos w=3u l=20u ng=1 ad=0.7p as=0.7p pd=6.5u ps=6.5u
XK4 VG NB VSS VSS sg13_hv_nmos w=2u l=20u ng=1 ad=0.5p as=0.5p pd=4.5u ps=4.5u
* VGE: the rail's own copy of VG (clamp and sense gates). A separate replica at ~1/10 of XRP's
* density (VGE ~ VG + 75 mV) with 0.2 pF of cmim: ERASE's edge couples ~3 fC through the clamp's
* gate, ~15 mV here, and never reaches VG (sharing VG, the kick lifted VG and the rail to 1.85 V)
XRP2 VGE VGE P4 P4 sg13_hv_pmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XK5 VGE NB VSS VSS sg13_hv_nmos w=2u l=20u ng=1 ad=0.5p as=0.5p pd=4.5u ps=4.5u
XCG VGE VSS cap_cmim w=14u l=14u
* reference nodes are static: their own device capacitance holds them (~0.1-1 pF of gate)
XCw1 P3 VSS cparasitic c=2f
* 0.2 pF of cmim on VG: the falling VDD couples ~2 fF of XM1's gate into VG (60 mV bare, ~10 mV here)
XCV VG VSS cap_cmim w=10u l=10u
* ---- detector
* Current steering: Ib sinks from DN; XNC (gate P3) passes it from XM1 while XM1 can supply it, and
* holds DN near P3 - Vgs ~ 0.5 V. XMC's gate sits one lv Vsg (~0.18 V) lower, at P4, so it carries
* ~1 % of Ib while idle (which pre-biases XG2) and all of Ib once XM1 falls short: DN moves only
* ~0.2 V and DM (M1's drain, ~2 fF) does the big swing. A first cut in which DN itself followed
* VDD down (9-26 fF) tripped at VDD 0.4-0.7 V on the 1 us ramp (see the failure note).
* Ib: a copy of NB2 (W/L 40 against 0.5, ~170 nA; short hv NMOS give less than the ratio), paid
* from VDD while VDD is up (the detector's VDD current)
* (XMS2: 3x cell 2's diode current, ~6 nA, into XN2) so that the sink is narrow (6 um) and DN light:
* a 16u/0.5u sink on the slow NB master put ~9 fF on DN and ~0.1 us into the trip
XMS2 NB2 P2 P3 P3 sg13_hv_pmos w=3u l=10u ng=1 ad=0.6p as=0.6p pd=6.4u ps=6.4u
XN2 NB2 NB2 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XKB DNK NB2 VSS VSS sg13_hv_nmos w=40u l=1u ng=1 ad=7p as=7p pd=41u ps=41u
* XKC: cascode (gate P4) so that XKB's ~8 fF of drain sits on DNK, which barely moves, not on DN
XKC DN P4 DNK VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.4p as=0.4p pd=4.4u ps=4.4u
* NB2 holds Ib through the trip: XKB's ~6 fF Cgd couples DN's fall into NB2; bare, NB2 sagged 40 mV
* and Ib fell to 1/3 just when it was needed; 0.2 pF of cmim keeps the sag to a few mV
XCB NB2 VSS cap_cmim w=10u l=10u
* XM1: W/L 1.2 at ~170 nA, ~7x the replica's density (+~80 mV, PTAT) sets the DC trip near 1.0 V;
* small (1.2 um2) to keep DM light and VG's coupling to VDD small
XM1 DM VG VDD VDD sg13_hv_pmos w=1.2u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XNC DM P3 DN VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMC G2 P3 DN VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XCw3 DN VSS cparasitic c=1f
XCw21 DM VSS cparasitic c=0.5f
* XG2/XP2: 1:4 mirror of XMC's current onto S1; small gates (~3 fF on G2) so that G2 moves its
* ~0.15 V in ~5 ns (a 1u/4u-wide pair at 25 nA took ~0.1 us)
XG2 G2 G2 VSTORE VSTORE sg13_hv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XP2 S1 G2 VSTORE VSTORE sg13_hv_pmos w=1.2u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* XMR (gate DM): while VDD is above the trip DM ~ VDD and XMR holds S1 low; at the trip DM falls to
* ~0.25 V and lets S1 go; several uA at DM = 1 V, above XP2's ~0.7 uA, for the restore
XMR S1 DM VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XCw4 G2 VSS cparasitic c=1f
XCw5 S1 VSS cparasitic c=2f
* S1 -> S1B -> T (1 = tripped): the first inverter has its threshold near 0.8-1 V (a weaker PMOS,
* 0.5 V, left ngspice stalled at its crossing under gear); minimum hv logic from here on
XI1P S1B S1 VSTORE VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XI1N S1B S1 VSS VSS sg13_hv_nmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XI2P T S1B VSTORE VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XI2N T S1B VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XCw6 T VSS cparasitic c=1f
XCw7 S1B VSS cparasitic c=2f
* ---- GUARD comparator (VDD against VSTORE/2)
* XQ4: Vsg = VDD, current from VDD into the NMOS mirror XQ5/XQ6; XQ3: Vsg = VSTORE - VDD. XQ3 is
* 0.75x XQ4, so GD rises only when VSTORE - VDD exceeds VDD by ~0.1-0.2 V (a 50-100 mV margin on
* VDD); long (600 um) to keep each side at a few nA. Each is a series stack of 30 segments of 20 um
* (three erasedrv_pl200, same W/L): drawn as one 600 um device, its channel charge pulled Q5 to
* -0.79 V on a VDD ramp, forward-biasing XQ5's drain junction, and ngspice stalled at sf_cold
XQ4A Q5 VSS Q4A VDD erasedrv_pl200 wseg=0.4u
XQ4B Q4A VSS Q4B VDD erasedrv_pl200 wseg=0.4u
XQ4C Q4B VSS VDD VDD erasedrv_pl200 wseg=0.4u
XQ5 Q5 Q5 VSS VSS sg13_hv_nmos w=1u l=4u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XQ6 GD Q5 VSS VSS sg13_hv_nmos w=1u l=4u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XQ3A GD VDD Q3A VSTORE erasedrv_pl200 wseg=0.3u
XQ3B Q3A VDD Q3B VSTORE erasedrv_pl200 wseg=0.3u
XQ3C Q3B VDD VSTORE VSTORE erasedrv_pl200 wseg=0.3u
* 30 fF of cmim on GD: a few-nA node that feeds the NOR; bare (~3 fF, the stacks' segment at its
* drain), GN's 0.9 V fall at a trip kicked it 0.18 V below VSS through XO2's gate overlap and ngspice
* stalled there at sf_cold (the single 600 um XQ3 hid this with its lumped channel charge)
XCGD GD VSS cap_cmim w=4.5u l=4.5u
* GUARD = OR(T, GD): NOR then inverter
XO1P OA T VSTORE VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XO2P GN GD OA VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XO1N GN T VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XO2N GN GD VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
* GUARD buffer: drives the doubler's switch control (one hv inverter) plus its wire
XI4P GUARD GN VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XI4N GUARD GN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
XCw9 GUARD VSS cparasitic c=5f
XCw10 GN VSS cparasitic c=1f
XCw11 OA VSS cparasitic c=1f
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
XCw12 GFS VSS cparasitic c=1f
XCw13 PDN VSS cparasitic c=1f
XCw14 PDNB VSS cparasitic c=1f
XCw15 CHG VSS cparasitic c=1f
* ---- rail
* charging source: 0.3u/70u, ~0.1 uA at VSTORE = 1.9 V, ~0.3 uA at 2.64 V (the clamp's current);
* four series segments of 17.5 um (no device longer than 20 um)
XFP ERASE GFS FP1 VSTORE sg13_hv_pmos w=0.3u l=17.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XFP2 FP1 GFS FP2 VSTORE sg13_hv_pmos w=0.3u l=17.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XFP3 FP2 GFS FP3 VSTORE sg13_hv_pmos w=0.3u l=17.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XFP4 FP3 GFS VSTORE VSTORE sg13_hv_pmos w=0.3u l=17.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
* boost: ~5 uA into ERASE while EH is low (ERASE below ~1.1 V): 0.5 pF up in ~0.1 us, slow enough
* (~10 V/us) that the sense's ~10 ns of delay adds ~0.1 V (a 100 uA boost overshot by 0.5 V)
XB1 BB GFS VSTORE VSTORE sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XB2 ERASE EH BB VSTORE sg13_hv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
* ERASE sense: a copy of the clamp (gate VGE) at ~1/100 of its density against a ~12 nA sink (a 2x
* copy of NB2, small so that EHS stays ~2 fF): EHS rises ~0.1 V below the clamp's level
XSE EHS VGE ERASE ERASE sg13_hv_pmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XSK EHS NB2 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XE1P EHB EHS VSTORE VSTORE sg13_hv_pmos w=0.3u l=2u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE1N EHB EHS VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XE2P EH EHB VSTORE VSTORE sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XE2N EH EHB VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XCw16 BB VSS cparasitic c=1f
XCw17 EHS VSS cparasitic c=1f
XCw18 EHB VSS cparasitic c=1f
XCw19 EH VSS cparasitic c=1f
* clamp: sinks the charging current at ERASE = VGE + Vsg; W/L 0.15 at ~0.1-0.3 uA; small gate
* (0.6 um2) to keep ERASE's coupling into VGE small
XCL VSS VGE ERASE ERASE sg13_hv_pmos w=0.3u l=2u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
* pull-down: holds ERASE < 50 mV idle; discharges 0.5 pF in a few ns at restore
XMpd ERASE PDN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* keeper: VDD-held; W/L = 0.3/50 passes ~20 nA at VDD = 1.0 V (<= 0.1 uA budget), weak enough not
* to fight the charging source while VDD falls through the trip; three series segments of 16.7 um
XMk ERASE VDD MK1 VSS sg13_hv_nmos w=0.3u l=16.7u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XMk2 MK1 VDD MK2 VSS sg13_hv_nmos w=0.3u l=16.7u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XMk3 MK2 VDD VSS VSS sg13_hv_nmos w=0.3u l=16.7u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
* power-up clamp: while VSTORE < VDD - |Vtp| (the pump not yet up) XPU1 lifts PCG to VDD and XPC
* holds ERASE at VSS against the erase gates' coupling from VDD's ramp (the keeper alone let ERASE
* reach ~0.4 V); the hv pull-down takes over once VSTORE powers the logic. Armed (VSTORE ~ 2 VDD) or
* erasing (VDD falling, VSTORE >= 1.75 V) XPU1 is off and XPD holds PCG at VSS: no static current,
* and the clamp never fights the rail (it leaks ~36 nA of the charging current at ff_hot).
XPU1 PCG VSTORE VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* XPD: weak (W/L 1/13) so that PCG stays high until VSTORE nears VDD - |Vtp|
XPD PCG VSTORE VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
* XPC: lv (low Vt: it sinks the erase gates' coupling current, ~0.1 pF x 2.4 V/us, in weak
* inversion with VDD at ~0.3 V; ERASE rises as VDD/6 until then); 3u/1u: wider or shorter lv
* devices leak too much while erasing (gate at VSS, drain at the rail; 30u/0.4u took ~1.1 uA at
* ff_hot and pulled ERASE to 0.88 V), 3u/1u ~36 nA; an hv clamp (pA) let ERASE reach ~0.1-0.13 V on
* the ramp. Gate <= VDD, drain <= 1.32 V: within the lv rating
XPC ERASE PCG VSS VSS sg13_lv_nmos w=3u l=1u ng=1 ad=0.6p as=0.6p pd=6.4u ps=6.4u
* XCPB: 0.15 pF of cmim from VDD bootstraps PCG to ~0.85 VDD from the ramp's first mV, before XPU1
* conducts; XPD holds PCG against it when VSTORE is up (~0.2 uA on a 1 us VDD edge: ~10 mV)
XCPB VDD PCG cap_cmim w=10u l=10u
XCw22 PCG VSS cparasitic c=1f
XCw20 ERASE VSS cparasitic c=10f
.ends erasedrv

* erasedrv_pl200: one 200 um long hv PMOS drawn as ten series segments of 20 um (the erase driver's
* long, low-current devices are stacks of these, well on the stack's bulk B)
.subckt erasedrv_pl200 D G S B wseg=0.3u
XS1 D G N1 B sg13_hv_pmos w={wseg} l=20u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XS2 N1 G N2 B sg13_hv_pmos w={wseg} l=20u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XS3 N2 G N3 B sg13_hv_pmos w={wseg} l=20u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XS4 N3 G N4 B sg13_hv_pmos w={wseg} l=20u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XS5 N4 G N5 B sg13_hv_pmos w={wseg} l=20u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XS6 N5 G N6 B sg13_hv_pmos w={wseg} l=20u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XS7 N6 G N7 B sg13_hv_pmos w={wseg} l=20u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XS8 N7 G N8 B sg13_hv_pmos w={wseg} l=20u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XS9 N8 G N9 B sg13_hv_pmos w={wseg} l=20u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XS10 N9 G S B sg13_hv_pmos w={wseg} l=20u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
.ends erasedrv_pl200
