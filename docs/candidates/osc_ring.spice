* osc candidate (not taken; see the design failures, items 91-95): three-stage RC ring oscillator with a
* loop-free non-overlap split, for the solver stops of items 55-61, 79 and 84
* Core: a ring of three RC stages, N1 = NAND(R3, OSC_EN), N2 = not R1, N3 = not R2, each gate driving
* about 117 kOhm of rppd into 0.17 pF of cmim (R1, R2, R3). Period about 6 x 0.69 tau plus the gates'
* switching: 14 MHz at tt. No capacitive kick, no latch: the only loop is the ring's negative
* feedback, which gives the implicit step no second solution (no fold) at any step length.
* Phase split: A = not R1 (small, slowed by 75 fF), B = not A (slowed by 75 fF), C = NAND(B, OSC_EN),
* D = NAND(C, OSC_EN); CD and DD are C and D through an RC delay (rppd 22 um, cmim 75 fF).
* PH1 = NOR(C, CD), PH2 = NOR(D, DD). At each edge of C one phase falls at once and the other rises
* only when the delayed copy has followed: gaps d + t_D and d - t_D, with d set by rppd and cmim
* (+-20 %) and t_D one lightly loaded NAND (50-100 ps). No cross-coupling, so no regenerative loop.
* Stopped (OSC_EN low): R1 = 1, A = 0, B = 1, C = D = 1, so both phases are low.
* Measured (the osc bench, schematic; runs outside signoff on signoff's run folders with this
* subcircuit swapped in): 11.03 MHz (ss_cold) to 17.36 MHz (ff_hot); non-overlap 0.38 ns (ff_hot)
* to 0.70 ns (ss_cold), largest gap 0.93 ns (ss_cold); VSTORE in the osc bench at 1.64 us at
* ss_cold 1.947 V against 1.931 V with the present cell.
* The planted fault osc_no_dead_time would become: PH1's NOR takes C on both inputs and PH2's NOR D
* (CD and DD bypassed).
.subckt osc OSC_EN PH1 PH2 VDD VSS
* ---- ring: gates 4x the first trial's (NAND 4/4 um, inverters 2/4 um) so that at ss_cold, 1.08 V,
* where the gates' mid-swing current is smallest, they still drive R: the ss_cold frequency fell
* 27 % below tt with 0.5/1 um gates (typical R and C), 25 % with these
XM1 n1 R3 m1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.0p pd=4.7u ps=6.6u
XM2 m1 OSC_EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.0p pd=4.7u ps=6.6u
XM3 n1 R3 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.0p pd=4.7u ps=6.6u
XM4 n1 OSC_EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.0p pd=4.7u ps=6.6u
XRa n1 R1 VSS rppd w=0.5u l=214u b=0
* 428 squares, ~117 kOhm: length set by simulation to centre 11.0-17.4 MHz in 10-20 MHz
XCa R1 VSS cap_cmim w=10.6u l=10.6u
* 0.17 pF: >> the two gates it drives (~10 fF)
XM5 n2 R1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XM6 n2 R1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.0p pd=4.7u ps=6.6u
XRb n2 R2 VSS rppd w=0.5u l=214u b=0
XCb R2 VSS cap_cmim w=10.6u l=10.6u
XM7 n3 R2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XM8 n3 R2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.0p pd=4.7u ps=6.6u
XRc n3 R3 VSS rppd w=0.5u l=214u b=0
XCc R3 VSS cap_cmim w=10.6u l=10.6u
* ---- slow buffers: small gates, each with 75 fF (the smallest cmim), so that A (about 5 ns) and
* B (about 1.4 ns at tt) move over several time steps
XM9 A R1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XM10 A R1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XSA A VSS cap_cmim w=7u l=7u
XM11 B A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XM12 B A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XSB B VSS cap_cmim w=7u l=7u
* ---- C = NAND(B, OSC_EN), D = NAND(C, OSC_EN): the complementary pair; D lightly loaded (one NOR
* input and the delay RC) so its delay t_D, the gaps' asymmetry, stays near 50-100 ps
XM13 C B m13 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XM14 m13 OSC_EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XM15 C B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XM16 C OSC_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XM17 D C m17 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XM18 m17 OSC_EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XM19 D C VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XM20 D OSC_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
* ---- dead-time delays: 44 squares (~12 kOhm) into 75 fF; length set by simulation so that the
* gaps stay within 0.3-1 ns from ff_hot to ss_cold
XRd C CD VSS rppd w=0.5u l=22u b=0
XCd CD VSS cap_cmim w=7u l=7u
XRe D DD VSS rppd w=0.5u l=22u b=0
XCe DD VSS cap_cmim w=7u l=7u
* ---- phase NORs: series PMOS 8x the NMOS (4 um) to drive the doubler's input NOR and the logic's
* buffer with sub-ns edges (0.2-0.35 ns at tt)
XM21 PH1 C VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XM22 PH1 CD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XM23 p23 C VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.0p pd=4.7u ps=6.6u
XM24 PH1 CD p23 VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.0p pd=4.7u ps=6.6u
XM25 PH2 D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XM26 PH2 DD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XM27 p27 D VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.0p pd=4.7u ps=6.6u
XM28 PH2 DD p27 VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.0p pd=4.7u ps=6.6u
.ends osc
