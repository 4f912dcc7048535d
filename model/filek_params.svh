// The model bench's defaults: filek.sv's own parameter values, 1.2 V, a 1 ms power-down. The model bench
// (benches/model.py) writes its own filek_params.svh at each corner, first on the include path.
`define FILEK_PARAMS
`define TB_VDD 1.2
`define TB_PD_US 1000.0
