* The macro with its pins driven and loaded, as the whole-circuit decks (powercycle, active) use it.
* The macro is filek_top's contents: filek_core, and the top-up logic behind the same bridges as in
* filek_top (the lines marked "as filek_top" below; tests/test_macro_pins.py checks that they match).
* The logic runs in the deck's one Icarus simulation, model bench_logic (benches/powercycle_cosim.sv:
* in = {cmp, rst_n, ph1, the host's timer returns and ARMED}, out = {armed, osc_en, then the host's
* 27 outputs and its 10 timer requests}), which the deck
* defines with its own schedule; ngspice cannot start a second Icarus simulation beside filek_top's own.
* Inputs: the digital nodes clk_d en_d we_d a0_d..a3_d d0_d..d15_d pd_d rstn_d (the host's). Each passes
* through an XSPICE dac_bridge with 200 ps edges at the corner's VDD (the microcontroller's output
* stage) and 100 Ohm (its driver and wire). The host reads ARMED through an adc_bridge (armed_pin_d).
* Supplies: VDD (the deck's source) and IBIAS (the deck's bias source). Loads: 10 fF on each Q and on
* ARMED (an input and its wire). Internal rails, at the top level for the decks to probe: vstore, erase.
adrv [clk_d en_d we_d a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d
+ d11_d d12_d d13_d d14_d d15_d pd_d rstn_d]
+ [clk_s en_s we_s a0_s a1_s a2_s a3_s d0_s d1_s d2_s d3_s d4_s d5_s d6_s d7_s d8_s d9_s d10_s
+ d11_s d12_s d13_s d14_s d15_s pd_s rstn_s] drv
.model drv dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
Rclk clk_s CLK 100
Ren en_s EN 100
Rwe we_s WE 100
Ra0 a0_s A0 100
Ra1 a1_s A1 100
Ra2 a2_s A2 100
Ra3 a3_s A3 100
Rd0 d0_s D0 100
Rd1 d1_s D1 100
Rd2 d2_s D2 100
Rd3 d3_s D3 100
Rd4 d4_s D4 100
Rd5 d5_s D5 100
Rd6 d6_s D6 100
Rd7 d7_s D7 100
Rd8 d8_s D8 100
Rd9 d9_s D9 100
Rd10 d10_s D10 100
Rd11 d11_s D11 100
Rd12 d12_s D12 100
Rd13 d13_s D13 100
Rd14 d14_s D14 100
Rd15 d15_s D15 100
Rpd pd_s PD 100
Rrst rstn_s RST_N 100

Xcore VDD 0 CLK EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PD RST_N IBIAS Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 ARMED
+ vstore erase osc_en_l armed_l rst_l cmp_l ph1_l filek_core
* the top-up logic's bridges (as filek_top)
aread [cmp_l rst_l ph1_l] [cmp_d rst_d ph1_d] topup_in
.model topup_in adc_bridge in_low=0.4 in_high=0.7 rise_delay=20p fall_delay=20p
adrive [armed_d oscen_d] [armed_l osc_en_l] topup_out
.model topup_out dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p
* the host's input: ARMED, at 35 % and 65 % of the corner's VDD
aarm [ARMED] [armed_pin_d] host_in
.model host_in adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=100p fall_delay=100p
* the deck's one Icarus simulation: the logic and the host
abench [cmp_d rst_d ph1_d ack9_d ack8_d ack7_d ack6_d ack5_d ack4_d ack3_d ack2_d ack1_d ack0_d armed_pin_d]
+ [armed_d oscen_d ramp_d sup_d rstn_d pd_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d
+ d3_d d2_d d1_d d0_d a3_d a2_d a1_d a0_d we_d en_d clk_d
+ req9_d req8_d req7_d req6_d req5_d req4_d req3_d req2_d req1_d req0_d] null bench_logic
* the ramp ticker: while the host's ramping bit is high (the supply's ramps), a ring of two 1 ns gates
* toggles tick every 2 ns; its bridge posts a breakpoint at each edge and at the end of each 0.1 ns
* ramp, and drives only 1 MOhm (benches/powercycle_host.sv says why)
atknand [ramp_d tick_d] tickb_d tick_nand
.model tick_nand d_nand rise_delay=1n fall_delay=1n
atkbuf tickb_d tick_d tick_buf
.model tick_buf d_buffer rise_delay=1n fall_delay=1n
atkdac [tick_d] [tick_a] tick_dac
.model tick_dac dac_bridge out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n
Rtick tick_a 0 1meg
* the pump pacer: while the logic's OSC_EN is high and VDD is up, two bench-only nodes, each 1 pF
* charged by 1 mA of a 333 MHz sine (one sine, one cosine, so that one of them always curves), hold
* ngspice's time step under about 0.28 ns through its truncation-error control (the period / 10.6,
* measured on a bare deck). The oscillator's flips are then entered with a short step: a flip whose
* onset falls inside a longer step makes the kit's PSP model return a NaN that ends the run (design
* failures, items 84, 87, 90: on the secure-supply reproducer 0 of 16 runs stopped at a 0.35 ns step,
* 3 of 16 at 0.5 ns, 13 of 16 at 1 ns). The VDD factor (0 below 0.5 V, 1 above 1 V) lets the step
* grow while the supply is off, when the logic (ideal, in the co-simulation) holds OSC_EN high in reset
* but the oscillator has no supply. No breakpoint is posted (a breakpoint cuts the next step to a
* tenth: 4.4 points a ns against 2.5 here). The nodes touch no node of the macro: they pace the solver.
apace [oscen_d] [pace_en] pace_dac
.model pace_dac dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n
Bpace1 0 pace1 I = v(pace_en) * min(1, max(0, 2*v(VDD) - 1)) * 1m * sin(2.0943951e9 * time)
Cpace1 pace1 0 1p
Rpace1 pace1 0 1meg
Bpace2 0 pace2 I = v(pace_en) * min(1, max(0, 2*v(VDD) - 1)) * 1m * cos(2.0943951e9 * time)
Cpace2 pace2 0 1p
Rpace2 pace2 0 1meg
* the release pacer: while ERASE is between 0.05 and 1.1 V with VDD above 1.0 V (the erase rail
* released on a restore; opened from 0.8 V for a candidate driver that let go lower, items 100-103), the same pair at 5 GHz holds the step under about 30 ps (period / 6.7 at
* this amplitude, bare deck): as the rail lets go, the 256 cells and 16 latches, equal until then,
* resolve at once, each a latch whose flip the step must not outrun (two mismatch samples at tt
* stopped there, at 5.31 and 9.09 us, with steps of 0.03-0.23 ns: design failures, item 90). The
* window lasts a few ns a restore; it also opens when a trip comes above 1.0 V.
Brel1 0 rel1 I = u(v(erase)-0.05) * u(1.1-v(erase)) * u(v(VDD)-1.0) * 1m * sin(3.1415927e10 * time)
Crel1 rel1 0 1p
Rrel1 rel1 0 1meg
Brel2 0 rel2 I = u(v(erase)-0.05) * u(1.1-v(erase)) * u(v(VDD)-1.0) * 1m * cos(3.1415927e10 * time)
Crel2 rel2 0 1p
Rrel2 rel2 0 1meg
* the host's timer lines (benches/powercycle_host.sv says why): line k returns req k to ack k, so that
* the host's loop, with d_cosim's 1 ns output delay, lasts 1.1, 4, 4.9, 10, 15, 100, 500, 1000, 10000
* and 10000 ns
atl0 req0_d ack0_d tl0
.model tl0 d_buffer rise_delay=0.1n fall_delay=0.1n
atl1 req1_d ack1_d tl1
.model tl1 d_buffer rise_delay=3n fall_delay=3n
atl2 req2_d ack2_d tl2
.model tl2 d_buffer rise_delay=3.9n fall_delay=3.9n
atl3 req3_d ack3_d tl3
.model tl3 d_buffer rise_delay=9n fall_delay=9n
atl4 req4_d ack4_d tl4
.model tl4 d_buffer rise_delay=14n fall_delay=14n
atl5 req5_d ack5_d tl5
.model tl5 d_buffer rise_delay=99n fall_delay=99n
atl6 req6_d ack6_d tl6
.model tl6 d_buffer rise_delay=499n fall_delay=499n
atl7 req7_d ack7_d tl7
.model tl7 d_buffer rise_delay=999n fall_delay=999n
atl8 req8_d ack8_d tl8
.model tl8 d_buffer rise_delay=9999n fall_delay=9999n
atl9 req9_d ack9_d tl9
.model tl9 d_buffer rise_delay=9999n fall_delay=9999n
* a breakpoint at every event into the co-simulation: d_cosim runs it only at the end of an accepted
* step, and where that step has passed an input event by more than d_cosim's 1 ns output delay, it
* cuts the step back to the event and ngspice redoes it; a redone step that fails to converge goes
* behind the co-simulator's time ("time reversal", an error). A bridge's input event posts a
* breakpoint at its own time, so ngspice ends a step on each. Each output drives only 1 MOhm.
abkpt [cmp_d rst_d ph1_d ack9_d ack8_d ack7_d ack6_d ack5_d ack4_d ack3_d ack2_d ack1_d ack0_d armed_pin_d]
+ [bk0 bk1 bk2 bk3 bk4 bk5 bk6 bk7 bk8 bk9 bk10 bk11 bk12 bk13] bkpt_dac
.model bkpt_dac dac_bridge out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n
Rbk0 bk0 0 1meg
Rbk1 bk1 0 1meg
Rbk2 bk2 0 1meg
Rbk3 bk3 0 1meg
Rbk4 bk4 0 1meg
Rbk5 bk5 0 1meg
Rbk6 bk6 0 1meg
Rbk7 bk7 0 1meg
Rbk8 bk8 0 1meg
Rbk9 bk9 0 1meg
Rbk10 bk10 0 1meg
Rbk11 bk11 0 1meg
Rbk12 bk12 0 1meg
Rbk13 bk13 0 1meg
