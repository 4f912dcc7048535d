* osc: RC relaxation oscillator (three-gate astable multivibrator) with two non-overlapping phases
* Timing node X: grounded cap Cg, kick cap Ck from Z, and R from V. Y = not X, Z = NAND(Y, OSC_EN),
* V = NAND(Z, OSC_EN). R closes the loop through three inversions (slow negative feedback, strong V
* drives R), Ck through two (fast positive feedback): when X crosses the threshold Vth of the Y
* inverter, Z flips and Ck kicks X by k = Ck/(Ck+Cg) = VDD/2 the other way; X then relaxes through R
* towards V until it reaches Vth again. Half periods tau*ln((Vth+kVDD)/Vth) and
* tau*ln((VDD-Vth+kVDD)/(VDD-Vth)) with tau = R*(Ck+Cg): about 1.39 tau, set by rppd and cap_cmim,
* weakly dependent on Vth (1.39 tau at Vth = VDD/2, 1.42 tau at 0.4 VDD); gate delays add a few % at
* ss_cold (10.7 MHz at 1.08 V, 9.7 MHz at 1.0 V, 7.9 MHz at 0.9 V there). With k = 0.5, X
* stays within the rails (no overstress of the lv gate). The loop gain at X = Vth is two gate gains,
* not loaded by R, so the astable cannot settle at its self-bias point even in weak inversion at
* ss_cold, 1.0 V.
* Stopped (OSC_EN low): Z = V = VDD, X = VDD, Y = 0; Ck holds no charge and Z keeps the level it has
* just after enable, so the first half period starts without a kick beyond the rails.
* Phases: PH1 = NOR(V, PH2D), PH2 = NOR(Z, PH1D), PH1D/PH2D the phases through an RC delay:
* non-overlapping by that delay plus one NOR turn-on; both low when
* stopped because Z = V = 1 then.
* Ports (all VDD domain):
*   OSC_EN  in   1 = run (from a kit sg13g2_buf_1 of the top-up logic)
*   PH1     out  phase 1 (also clocks the top-up logic through one sg13g2_buf_1)
*   PH2     out  phase 2
*   VDD VSS      supply, 1.08-1.32 V; keeps running down to about 1.0 V while VDD sags to the trip
* Budget (the plan, section Blocks): 10 to 20 MHz at every corner; start <= 200 ns after OSC_EN rises;
* both phases low when stopped; non-overlap 0.3 to 1 ns.
* Measured (benches/osc.sp, schematic): 10.7 MHz (ss_cold) to 18.5 MHz (ff_hot), start 30-48 ns,
* non-overlap 0.34 ns (ff_hot) to 0.88 ns (ss_cold).
.subckt osc OSC_EN PH1 PH2 VDD VSS
* ---- timing network: tau = R*(Ck+Cg) = ~100 kOhm * 0.5 pF = 50 ns -> about 14 MHz at tt
XR1 V X VSS rppd w=0.5u l=182u b=0
* rppd: 364 squares; length set by simulation to centre 14 MHz (geometric middle of 10-20 MHz)
XC1 X VSS cap_cmim w=12.9u l=12.9u
* Cg 0.25 pF: equal to Ck so the kick is VDD/2 and X stays within the rails
XC2 Z X cap_cmim w=12.9u l=12.9u
* Ck 0.25 pF: kick cap; >> the Y inverter's gate (1 fF) so the gate adds < 1%; small because
* Ck and the charge through R cost about (Ck+Cg)*VDD a cycle (the burst budget, DR-11)
* ---- Y = not X: X ramps slowly, so a small inverter (crowbar only while X nears Vth)
XM1 Y X VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XM2 Y X VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
* ---- Z = NAND(Y, OSC_EN): drives Ck (0.25 pF); kick edge < 1 ns at ss_cold
XM3 Z Y n3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XM4 n3 OSC_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XM5 Z Y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XM6 Z OSC_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
* ---- V = NAND(Z, OSC_EN): drives R; on-resistance (~5 kOhm) << R (100 kOhm) keeps tau set by R
XM7 V Z n7 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XM8 n7 OSC_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XM9 V Z VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XM10 V OSC_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
* ---- non-overlap NOR pair; series PMOS 4x the NMOS to drive the doubler's input inverter and the
* logic's buffer (~10 fF) with sub-ns edges at ss_cold
XM11 PH1 V VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XM12 PH1 PH2D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XM13 p13 V VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.0p pd=4.7u ps=6.6u
XM14 PH1 PH2D p13 VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.0p pd=4.7u ps=6.6u
XM15 PH2 Z VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XM16 PH2 PH1D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XM17 p17 Z VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.0p pd=4.7u ps=6.6u
XM18 PH2 PH1D p17 VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.0p pd=4.7u ps=6.6u
* ---- dead-time delays: an RC (rppd, cmim) in each cross-coupling adds a gap that varies with R and
* C (+-20%) rather than with gate speed (x4 from ss_cold to ff_hot); with one NOR turn-on the gap is
* 0.33 ns at ff_hot and 0.87 ns at ss_cold (the RC length set by simulation to centre 0.3-1 ns)
XR2 PH1 PH1D VSS rppd w=0.5u l=7u b=0
* 14 squares, ~4 kOhm
XC3 PH1D VSS cap_cmim w=7u l=7u
* 75 fF, the smallest cmim
XR3 PH2 PH2D VSS rppd w=0.5u l=7u b=0
XC4 PH2D VSS cap_cmim w=7u l=7u
.ends osc
