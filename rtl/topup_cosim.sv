// Wrapper of the top-up logic for ngspice's d_cosim (Icarus): one input vector and one output vector,
// so that the port order on the XSPICE instance is fixed. Only for co-simulation; the flow takes topup.
//   in  = {cmp, rst_n, ph1}     out = {armed, osc_en}
`timescale 1ns / 1ps
module topup_cosim (
    input  logic [2:0] in,
    output logic [1:0] out
);
  topup u_topup (
      .ph1(in[0]),
      .rst_n(in[1]),
      .cmp(in[2]),
      .osc_en(out[0]),
      .armed(out[1])
  );
endmodule
