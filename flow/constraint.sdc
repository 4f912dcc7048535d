# Timing of the top-up logic. Its only clock is the oscillator's phase PH1, at most 20 MHz (the plan:
# oscillator 10 to 20 MHz at every corner); 40 ns leaves margin for the oscillator's spread.
current_design topup
set period 40.0
create_clock -name ph1 -period $period [get_ports ph1]
set_clock_uncertainty 0.5 [get_clocks ph1]
# rst_n and cmp are asynchronous to PH1: rst_n is the microcontroller's reset (asynchronous assert,
# released while PH1 runs: the pump runs in reset), cmp passes through a two-flop synchroniser. Both are
# given a quarter period of input delay so that their paths are still timed, not cut.
set_input_delay [expr $period * 0.25] -clock ph1 [get_ports {rst_n cmp}]
set_output_delay [expr $period * 0.25] -clock ph1 [get_ports {osc_en armed}]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
# On-chip variation: 5 % early and late on cells and nets (the specification's derate).
set_timing_derate -early 0.95
set_timing_derate -late 1.05
