* filek_top: the FILEK macro, hierarchy only. The analog core (filek_core) and the top-up logic
* (rtl/topup.sv), which the whole-circuit decks run through ngspice's d_cosim in Icarus. The logic's
* bridges meet the core only at its standard-cell buffers (cell topup_io): the XSPICE adc_bridge reads
* the outputs of buf_1 cells, and the dac_bridge drives buf_2/buf_4 inputs with 100 ps edges at VDD's
* nominal level, as the synthesised logic's cells would.
* Ports (VDD domain): VDD VSS CLK EN WE A0..A3 D0..D15 PD RST_N IBIAS Q0..Q15 ARMED.
* Internal rails, probed by the decks: vstore (storage capacitor), erase (erase rail).
* The compiled logic is build/rtl/topup.vvp (make rtl). The leaves are included below for a run by
* hand; signoff swaps in its own copies of the listed cells.
.subckt filek_top VDD VSS CLK EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PD RST_N IBIAS Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 ARMED
Xcore VDD VSS CLK EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PD RST_N IBIAS Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 ARMED
+ vstore erase osc_en_l armed_l rst_l cmp_l ph1_l filek_core
* the top-up logic: in = {cmp, rst_n, ph1}, out = {armed, osc_en} (rtl/topup_cosim.sv; MSB first)
aread [cmp_l rst_l ph1_l] [cmp_d rst_d ph1_d] topup_in
.model topup_in adc_bridge in_low=0.4 in_high=0.7 rise_delay=20p fall_delay=20p
alogic [cmp_d rst_d ph1_d] [armed_d oscen_d] null topup_logic
.model topup_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/topup.vvp"]
adrive [armed_d oscen_d] [armed_l osc_en_l] topup_out
.model topup_out dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p
.ends filek_top
.include filek_core.spice
.include bitcell7.spice
.include array.spice
.include rowdec.spice
.include column.spice
.include ctrl.spice
.include bias.spice
.include topup_io.spice
.include osc.spice
.include doubler.spice
.include erasedrv.spice
.include cmp.spice
