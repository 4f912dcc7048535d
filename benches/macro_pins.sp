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
* the host's timer lines (benches/powercycle_host.sv says why): line k returns req k to ack k, so that
* the host's loop, with d_cosim's 1 ns output delay, lasts 1.1, 4, 4.9, 10, 15, 100, 500, 1000, 10000
* and 10000 ns. Each line ends in a 20 ps stage, so that the host's input comes 20 ps after a time point
* that ngspice has already taken (as the oscillator's phase comes to the logic through its adc_bridge):
* a step on which the co-simulator has moved and which ngspice then rejects is a "time reversal".
.model tl_settle d_buffer rise_delay=20p fall_delay=20p
atl0 req0_d lin0_d tl0
.model tl0 d_buffer rise_delay=0.08n fall_delay=0.08n
ats0 lin0_d ack0_d tl_settle
atl1 req1_d lin1_d tl1
.model tl1 d_buffer rise_delay=2.98n fall_delay=2.98n
ats1 lin1_d ack1_d tl_settle
atl2 req2_d lin2_d tl2
.model tl2 d_buffer rise_delay=3.88n fall_delay=3.88n
ats2 lin2_d ack2_d tl_settle
atl3 req3_d lin3_d tl3
.model tl3 d_buffer rise_delay=8.98n fall_delay=8.98n
ats3 lin3_d ack3_d tl_settle
atl4 req4_d lin4_d tl4
.model tl4 d_buffer rise_delay=13.98n fall_delay=13.98n
ats4 lin4_d ack4_d tl_settle
atl5 req5_d lin5_d tl5
.model tl5 d_buffer rise_delay=98.98n fall_delay=98.98n
ats5 lin5_d ack5_d tl_settle
atl6 req6_d lin6_d tl6
.model tl6 d_buffer rise_delay=498.98n fall_delay=498.98n
ats6 lin6_d ack6_d tl_settle
atl7 req7_d lin7_d tl7
.model tl7 d_buffer rise_delay=998.98n fall_delay=998.98n
ats7 lin7_d ack7_d tl_settle
atl8 req8_d lin8_d tl8
.model tl8 d_buffer rise_delay=9998.98n fall_delay=9998.98n
ats8 lin8_d ack8_d tl_settle
atl9 req9_d lin9_d tl9
.model tl9 d_buffer rise_delay=9998.98n fall_delay=9998.98n
ats9 lin9_d ack9_d tl_settle
