// FILEK model bench: one life of the macro in the real-number model (model/filek.sv), run by Icarus
// and by Verilator, printing its figures as "name = number".
//
// Sequence: VDD ramps 0 -> TB_VDD in 1 us, RST_N rises 100 ns later; a write while ARMED is low (must
// be refused); ARMED awaited (t_arm_us, from VDD reaching min(1.08 V, TB_VDD)); the key written to the
// 16 words and read back (errors); PD high for TB_PD_US with a write tried in it (must be refused):
// the bursts in PD give i_pd_ua, q_burst_pc and t_burst_us; PD low, the key read back (errors, data
// kept); at the next sag (CMP falling; at once with no power-down) VDD is cut to 0 in 1 us (the specification's ramp) and held 1 us:
// t_erase_model_us, from VDD falling through min(1.08 V, TB_VDD) less 1 mV until every cell's |Q-QB|
// is below 50 mV (design review DR-10); VDD restored, RST_N as at power-up, the words read
// (key_words_left: words still holding the key); then bad input: an X address (Icarus only, since
// the two-state simulator has no X) and a NaN on VDD, after which ARMED must not be 1
// (bad_input_fails); once VDD is a number again the logic arms after its burst.
//
// The model bench writes filek_params.svh (the model's parameters at the corner, FILEK_PARAMS, and
// TB_VDD, TB_PD_US) and puts its folder first on the include path; model/filek_params.svh is the
// default (the model's own defaults, 1.2 V, 1 ms).
`timescale 1ns / 1ps
`include "filek_params.svh"
module filek_tb;
  real VDD;
  logic CLK, EN, WE, PD, RST_N;
  logic [3:0] A;
  logic [15:0] D;
  wire  [15:0] Q;
  wire  ARMED;

  filek #(`FILEK_PARAMS) dut (.VDD(VDD), .CLK(CLK), .EN(EN), .WE(WE), .A(A), .D(D), .Q(Q), .PD(PD),
                             .RST_N(RST_N), .ARMED(ARMED));

  localparam real VSET = `TB_VDD;
  localparam real T_PD_NS = `TB_PD_US * 1000.0;
  localparam real V_OK = (VSET < 1.08) ? VSET : 1.08;  // the supply's low end, or the corner's VDD

  function automatic logic [15:0] key(input int w);
    key = 16'hA5C3 ^ 16'(w * 16'h1357);
  endfunction

  // VDD from v0 to v1 in t_ns, in 1 ns steps
  task automatic ramp(input real v0, input real v1, input real t_ns);
    int n;
    n = int'(t_ns);
    for (int i = 1; i <= n; i++) begin
      #1;
      VDD = v0 + (v1 - v0) * i / n;
    end
  endtask

  // one access at 20 MHz: inputs set 10 ns before CLK rises, Q sampled 10 ns after
  task automatic access(input logic we, input logic [3:0] a, input logic [15:0] d, output logic [15:0] q);
    EN = 1'b1; WE = we; A = a; D = d;
    #10 CLK = 1'b1;
    #10 q = Q;
    #15 CLK = 1'b0;
    EN = 1'b0; WE = 1'b0;
    #15;
  endtask

  // burst starts while in PD: the first and the last, with the charge drawn from VDD at each
  logic in_pd;
  int   nb;
  real  tb0, tb1, qb0, qb1;
  initial begin in_pd = 1'b0; nb = 0; tb0 = 0.0; tb1 = 0.0; qb0 = 0.0; qb1 = 0.0; end
  always @(posedge dut.osc_en) if (in_pd) begin
    if (nb == 0) begin tb0 = $realtime; qb0 = dut.q_vdd_pc; end
    tb1 = $realtime; qb1 = dut.q_vdd_pc;
    nb  = nb + 1;
  end

  real t_ok, t_arm, t_start, t_eq, t_pd0, q_pd0, vs_min, vs_max;
  int errors, errors_pd, refused_fail, key_left, bad_fails, n_bursts_pd;
  logic [15:0] q;
  real i_pd_ua, q_burst_pc, t_burst_us;

  // the lowest and highest VSTORE in PD, sampled every 100 ns
  always #100 if (in_pd) begin
    if (dut.vstore < vs_min) vs_min = dut.vstore;
    if (dut.vstore > vs_max) vs_max = dut.vstore;
  end

  initial begin
    VDD = 0.0; CLK = 1'b0; EN = 1'b0; WE = 1'b0; PD = 1'b0; RST_N = 1'b0; A = 4'd0; D = 16'd0;
    errors = 0; errors_pd = 0; refused_fail = 0; key_left = 0; bad_fails = 0;
    vs_min = 1.0e9; vs_max = 0.0; t_start = -1.0; t_eq = -1.0;
    // power-up
    ramp(0.0, VSET, 1000.0 * VSET / VSET);
    t_ok = 1000.0 * V_OK / VSET;
    #100 RST_N = 1'b1;
    $display("model_tb: %0.3f us: reset released", $realtime / 1000.0);
    // a write while ARMED is low must be refused
    access(1'b1, 4'd3, 16'hBEEF, q);
    for (int i = 0; i < 50000 && ARMED !== 1'b1; i++) #1;
    if (ARMED !== 1'b1) begin
      $display("model_tb: ARMED never rose within 50 us");
      $finish;
    end
    t_arm = ($realtime - t_ok) / 1000.0;
    $display("model_tb: %0.3f us: armed", $realtime / 1000.0);
    access(1'b0, 4'd3, 16'h0000, q);
    if (q === 16'hBEEF) refused_fail = refused_fail + 1;
    // the key, written and read back
    for (int w = 0; w < 16; w++) access(1'b1, 4'(w), key(w), q);
    for (int w = 0; w < 16; w++) begin
      access(1'b0, 4'(w), 16'h0000, q);
      if (q !== key(w)) errors = errors + 1;
    end
    // power-down: a write tried in it, then the bursts (none when TB_PD_US is 0: the bench had no
    // leakage figures to give the model)
    if (T_PD_NS > 0.0) begin
      PD = 1'b1;
      access(1'b1, 4'd0, ~key(0), q);
      $display("model_tb: %0.3f us: power-down", $realtime / 1000.0);
      in_pd = 1'b1; t_pd0 = $realtime; q_pd0 = dut.q_vdd_pc;
      #(T_PD_NS);
      in_pd = 1'b0;
      n_bursts_pd = nb;
      if (nb >= 2) begin
        // whole burst periods: from the first burst's start to the last's
        i_pd_ua    = 1000.0 * (qb1 - qb0) / (tb1 - tb0);
        t_burst_us = (tb1 - tb0) / 1000.0 / (nb - 1);
        q_burst_pc = (qb1 - qb0) / (nb - 1) - dut.I_LEAK_VDD_UA * 1.0e-3 * (tb1 - tb0) / (nb - 1);
      end else begin
        // fewer than two bursts in the window: its mean, and no burst figures
        i_pd_ua    = 1000.0 * (dut.q_vdd_pc - q_pd0) / ($realtime - t_pd0);
        t_burst_us = -1.0;
        q_burst_pc = -1.0;
      end
      PD = 1'b0;
      #100;
      for (int w = 0; w < 16; w++) begin
        access(1'b0, 4'(w), 16'h0000, q);
        if (q !== key(w)) errors_pd = errors_pd + 1;
      end
      $display("model_tb: %0.3f us: power-down released, key read", $realtime / 1000.0);
    end
    // the cut, at the next sag: past a burst still running, then CMP falling (2 ms at most); with no
    // power-down (no leakage figures) at once
    if (T_PD_NS > 0.0) begin
      for (int i = 0; i < 2000000 && dut.cmp === 1'b0; i++) #1;
      for (int i = 0; i < 2000000 && dut.cmp === 1'b1; i++) #1;
    end
    $display("model_tb: %0.3f us: cut at VSTORE %0.4f V", $realtime / 1000.0, dut.vstore);
    for (int i = 1; i <= 1000; i++) begin
      #1;
      VDD = VSET * (1000 - i) / 1000.0;
      if (t_start < 0.0 && VDD < V_OK - 0.001) t_start = $realtime;
      if (t_eq < 0.0 && dut.erased === 1'b1) t_eq = $realtime;
    end
    for (int i = 0; i < 1000; i++) begin
      #1;
      if (t_eq < 0.0 && dut.erased === 1'b1) t_eq = $realtime;
    end
    $display("model_tb: %0.3f us: cut and hold done", $realtime / 1000.0);
    ramp(0.0, VSET, 1000.0);
    RST_N = 1'b0;
    #100 RST_N = 1'b1;
    for (int w = 0; w < 16; w++) begin
      access(1'b0, 4'(w), 16'h0000, q);
      if (q === key(w)) key_left = key_left + 1;
    end
    // bad input: an unknown address (Icarus), then VDD not a number
`ifndef VERILATOR
    EN = 1'b1; WE = 1'b0; A = 4'bxxxx;
    #10 CLK = 1'b1;
    #10 if (!$isunknown(Q) || ARMED === 1'b1) bad_fails = bad_fails + 1;
    #15 CLK = 1'b0; EN = 1'b0; A = 4'd0;
    #15;
`endif
    VDD = $bitstoreal(64'h7ff8000000000001);
    #200 if (ARMED === 1'b1) bad_fails = bad_fails + 1;
    VDD = VSET;

    $display("t_arm_us = %0.4f", t_arm);
    $display("errors = %0d", errors + errors_pd);
    $display("refused_write_fails = %0d", refused_fail);
    $display("writes_refused = %0d", dut.writes_refused);
    if (T_PD_NS > 0.0) begin
      $display("i_pd_ua = %0.5f", i_pd_ua);
      $display("q_burst_pc = %0.4f", q_burst_pc);
      $display("t_burst_us = %0.3f", t_burst_us);
      $display("n_bursts_pd = %0d", n_bursts_pd);
      $display("vstore_pd_min_v = %0.4f", vs_min);
      $display("vstore_pd_max_v = %0.4f", vs_max);
    end else $display("model_tb: no power-down run");
    if (t_start >= 0.0 && t_eq >= t_start) $display("t_erase_model_us = %0.4f", (t_eq - t_start) / 1000.0);
    else $display("model_tb: no erase time (cut start %0.1f ns, cells equal %0.1f ns)", t_start, t_eq);
    $display("key_words_left = %0d", key_left);
    $display("bad_input_fails = %0d", bad_fails);
    $display("model_tb: end");
    $finish;
  end
endmodule
