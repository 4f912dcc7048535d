* doubler: cross-coupled voltage doubler, isolation switch and Cstore (FILEK secure supply)
* Flying caps C1/C2 (4 pF cmim each) sit between the bottom plates B1/B2 and the top nodes T1/T2.
* B1 = not PH1, B2 = not PH2 while running (lv NOR with ENB, then two tapered inverters; both low
* when stopped), so the phases' non-overlap (both low)
* becomes an overlap of the bottom plates (both high): then both tops are high, both output PMOS
* are off (gate = the other top, also high) and nothing flows back from the pump's top VP into the
* flying caps (design review DR-9); the overlap only lets the cross-coupled NMOS return a little of
* the flying charge to VDD. Cross-coupled hv NMOS (M1/M2) refill each top to VDD while its bottom
* is low, gated by a small unloaded twin pump (G1/G2); hv PMOS (M3/M4) pass the raised top (2 VDD) to VP. VP reaches VSTORE through the hv PMOS
* switch MS, closed (SWG = 0) only while OSC_EN = 1 and GUARD = 0; its gate comes from a small
* VSTORE-domain level shifter, and GUARD opens it by itself (DR-1). Cstore = 40 pF (5 x 8 pF cmim)
* between VSTORE and VSS. A diode-connected hv PMOS precharges VSTORE to VDD - Vt at power-up and is
* off (Vsg = 0) whenever VSTORE > VDD, so it never returns charge to a falling VDD.
* Wells and bulks: output PMOS on VP (the pump's own top); switch, precharge and level-shifter PMOS
* on VSTORE;
* hv NMOS on VSS. The switch's well on VSTORE keeps its junction diode pointing VP -> VSTORE, so a
* collapsed pump cannot pull VSTORE down through it.
* Ports:
*   PH1 PH2  in   VDD domain, non-overlapping phases from osc (both low when stopped)
*   OSC_EN   in   VDD domain, 1 = pump (closes the switch with GUARD low)
*   GUARD    in   VSTORE domain, from erasedrv: 1 = VDD has fallen, open the switch at once
*   VSTORE   out  storage rail (Cstore inside), about 2 VDD, at most 2.64 V
*   VDD VSS       supply
* Budget (the plan, section Blocks, and DR-1/DR-9): VSTORE >= 2.05 V at ss_cold, 1.08 V, under the
* power-down load (50 nA); charging constant about 1 us at 10 MHz; switch closed only while pumping,
* opened by GUARD; reverse charge per dead time reported by benches/doubler.sp.
* Measured (benches/doubler.sp, schematic): 2.149 V at ss_cold (2.385 V tt, 2.619 V ff_hot), charging
* constant 1.17 us at ss_cold (0.65 us tt), reverse charge per dead time < 1 fC, GUARD opens the switch
* in 1.0-1.5 ns.
.subckt doubler PH1 PH2 OSC_EN GUARD VSTORE VDD VSS
* ---- bottom-plate drivers (VDD domain, lv): NOR(PH, ENB), then taper x4; the last stage drives
* 4 pF in ~1.5 ns at ss_cold; the middle stage (A2/D2, in phase with PH1/PH2 while running) also
* drives the gate pump's 0.2 pF. Stopped (OSC_EN low) the NOR holds both bottoms low, so both tops sit
* refilled at VDD and each flying cap keeps VDD across it between bursts: a burst then starts without
* first recharging 2 x 4 pF from VDD (with both bottoms high when stopped, the tops leaked to VDD and
* every burst paid about 8 pC for it)
XA1N A1 PH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XA1M A1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XA1P a1p ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XA1Q A1 PH1 a1p VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XA2N A2 A1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=0.78p pd=3.8u ps=5.6u
XA2P A2 A1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.0p as=1.5p pd=6.8u ps=9.6u
XA3N B1 A2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.4p as=1.8p pd=10u ps=13u
XA3P B1 A2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.7p as=3.1p pd=19u ps=22u
XB1N D1 PH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XB1M D1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XB1P d1p ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XB1Q D1 PH2 d1p VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XB2N D2 D1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=0.78p pd=3.8u ps=5.6u
XB2P D2 D1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.0p as=1.5p pd=6.8u ps=9.6u
XB3N B2 D2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.4p as=1.8p pd=10u ps=13u
XB3P B2 D2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.7p as=3.1p pd=19u ps=22u
XCw1 B1 VSS cparasitic c=20f
XCw2 B2 VSS cparasitic c=20f
* wide bottom-plate straps to the 4 pF caps
* ---- flying caps: 4 pF each (plan: Cfly 2 x 4 pF); 51.6 um square at ~1.5 fF/um2
XC1 T1 B1 cap_cmim w=51.6u l=51.6u
XC2 T2 B2 cap_cmim w=51.6u l=51.6u
* ---- gate pump: an unloaded twin of the main pair (small caps) whose tops G1/G2 swing VDD..2 VDD
* from the first cycle, whatever VSTORE is; they gate the refill NMOS M1/M2, so each main top refills
* fully to VDD while VSTORE is still low (with the gates on the loaded tops T1/T2 the refill stalls
* at VSTORE - VDD - Vt and charging at ss_cold took 2 us). The twin's bottoms are the phases
* themselves (A2 = PH1, D2 = PH2 after two inversions), so in the phases' dead time both G are low
* and both refill NMOS are off while both main tops are high: no path from the tops to VDD then.
XCA1 G1 A2 cap_cmim w=11.5u l=11.5u
XCA2 G2 D2 cap_cmim w=11.5u l=11.5u
* 0.2 pF each: ~10x the gates they drive (M1 or M2 and the twin's own)
XMA1 VDD G2 G1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMA2 VDD G1 G2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
* refill the small caps in a few ns
* ---- main pump (hv: T1/T2/VP reach 2 VDD = 2.64 V)
XM1 VDD G1 T1 VSS sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.5p as=2.2p pd=9u ps=13u
XM2 VDD G2 T2 VSS sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.5p as=2.2p pd=9u ps=13u
* refill: Vgs = VDD; Ron ~2 kOhm x 4 pF = 8 ns << half period (35 ns) at ss_cold
XM3 VP T2 T1 VP sg13_hv_pmos w=16u l=0.45u ng=4 ad=3p as=3.8p pd=19u ps=24u
XM4 VP T1 T2 VP sg13_hv_pmos w=16u l=0.45u ng=4 ad=3p as=3.8p pd=19u ps=24u
* output: Vsg = VDD; hv PMOS ~2.5x weaker than hv NMOS, hence 2x wider; well on VP
XCw3 VP VSS cparasitic c=20f
* ---- isolation switch VP -> VSTORE: Vsg ~ 2 V when closed, Ron ~1 kOhm << pump's 12 kOhm
XMS VSTORE SWG VP VSTORE sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.4p as=1.4p pd=8.7u ps=8.7u
* ---- precharge: diode hv PMOS VDD -> VSTORE, gate and well on VSTORE: VSTORE -> VDD - |Vtp| at
* power-up (no body effect, unlike an NMOS diode: 0.16 V at ss_cold); off (Vsg = 0) and its junction
* reverse-biased whenever VSTORE > VDD. L = 1 um for low leakage when VDD is gone
XMP VSTORE VSTORE VDD VSTORE sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
* ---- switch control (VSTORE domain level shifter). SWG low = closed.
XE1N ENB OSC_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XE1P ENB OSC_EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
* OSC_EN inverted in the VDD domain, for the shifter's second leg and the drivers' NOR
XG1N GB GUARD VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XG1P GB GUARD VSTORE VSTORE sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
* GUARD inverted in the VSTORE domain; L = 1 um keeps leakage from VSTORE small at ff_hot
XL1 SWG OSC_EN n1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XL2 n1 GB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
* pull SWG low only with OSC_EN = 1 and GUARD = 0; wide: OSC_EN is only 1.0-1.08 V at worst
XL3 SWB ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XL4 SWB GUARD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
* pull SWB low (SWG high, switch open) when OSC_EN = 0 or GUARD = 1
XL5 SWG SWB VSTORE VSTORE sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XL6 SWB SWG VSTORE VSTORE sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
* cross-coupled loads: weak (L = 1 um) so the 1.0 V NMOS win; static current only leakage
* ---- Cstore: 40 pF (plan, DR-3) as five 8 pF cmim, 73 um square each (kit range for one cmim)
XCS1 VSTORE VSS cap_cmim w=73u l=73u
XCS2 VSTORE VSS cap_cmim w=73u l=73u
XCS3 VSTORE VSS cap_cmim w=73u l=73u
XCS4 VSTORE VSS cap_cmim w=73u l=73u
XCS5 VSTORE VSS cap_cmim w=73u l=73u
.ends doubler
