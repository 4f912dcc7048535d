// One Icarus simulation for a whole-circuit deck: the macro's top-up logic (rtl/topup.sv, as
// rtl/topup_cosim.sv wraps it for filek_top) beside the bench host (benches/powercycle_host.sv).
// ngspice's Icarus co-simulation loads libvvp once per process and a second d_cosim instance of it
// cannot start ("This VVP simulation has already run"), so a deck that needs both the logic and a host
// runs them in one instance; they share no signal inside it (the logic talks to the core through
// the macro's own bridges and topup_io buffers, the host to the pins through the deck's bridges).
//   in  = {cmp, rst_n, ph1, ack[9:0], armed_pin}
//   out = {armed, osc_en, ramping, supply_on, rst_n_pin, pd, d[15:0], a[3:0], we, en, clk}
//   req = req[9:0]                                   (MSB first, as the deck's node lists)
`timescale 1ns / 1ps
module powercycle_cosim #(
    parameter int SCHEDULE = 0
) (
    input  logic [13:0] in,
    output logic [28:0] out,
    output logic [ 9:0] req
);
  topup u_topup (
      .ph1(in[11]),
      .rst_n(in[12]),
      .cmp(in[13]),
      .osc_en(out[27]),
      .armed(out[28])
  );
  powercycle_host #(.SCHEDULE(SCHEDULE)) u_host (
      .in (in[10:0]),
      .out(out[26:0]),
      .req(req)
  );
endmodule
