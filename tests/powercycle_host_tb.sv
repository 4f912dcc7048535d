// Test of the whole-circuit decks' bench host (benches/powercycle_host.sv) alone in Icarus: ARMED is
// driven by this test, ARM_DELAY ns after each supply switch-on (0: never, to test the time-out). It
// checks the schedule's order and times and ends with "host_tb: N failures".
`timescale 1ns / 1ps
module powercycle_host_tb;
  parameter int SCHEDULE = 0;
  parameter real ARM_DELAY = 2000.0;
  logic armed_in;
  logic [9:0] req, ack;
  logic [26:0] out;
  wire [10:0] in = {ack, armed_in};
  powercycle_host #(.SCHEDULE(SCHEDULE)) dut (.in(in), .out(out), .req(req));
  // the deck's timer lines: each returns req[k] after the host's loop time (in the deck, d_cosim's 1 ns
  // output delay and a d_buffer of the rest)
  initial ack = '0;
  for (genvar k = 0; k < 10; k++) begin : line
    always @(req[k]) ack[k] <= #(dut.line_ns(k)) req[k];
  end
  wire clk = out[0], en = out[1], we = out[2], pd = out[23], rst_n = out[24], supply_on = out[25];
  wire [3:0] a = out[6:3];
  wire [15:0] d = out[22:7];

  int failures = 0;
  int reads = 0, writes = 0, ups = 0, downs = 0;
  realtime ramp_time = 0, t_ramp_up;
  always @(out[26])  // ramping: with each switch, for the ramp's length
    if (out[26]) t_ramp_up = $realtime;
    else ramp_time += $realtime - t_ramp_up;
  realtime t_on, t_off, t_armed, t_rst_up;
  realtime t_first_write[$];
  realtime t_reads[$];

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("host_tb: FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  initial armed_in = 1'b0;
  // ARMED follows the supply: low at each switch-off, high ARM_DELAY after each switch-on
  always @(supply_on)
    if (supply_on === 1'b1) begin
      ups++;
      t_on = $realtime;
      if (ARM_DELAY > 0) fork
        begin
          #(ARM_DELAY);
          if (supply_on) begin
            armed_in = 1'b1;
            t_armed = $realtime;
          end
        end
      join_none
    end else if (supply_on === 1'b0 && ups > 0) begin
      downs++;
      t_off = $realtime;
      armed_in = 1'b0;
      check(!en && !we && !clk && d == 0 && a == 0 && !pd, "inputs low when the supply goes off");
    end

  always @(posedge rst_n) begin
    t_rst_up = $realtime;
    check(supply_on && ($realtime - t_on) > 609.0 && ($realtime - t_on) < 611.0,
          "RST_N high 610 ns after the switch-on (100 ns after VDD at 1.08 V, with margin)");
  end
  always @(negedge rst_n) begin
    #0.1;  // after the supply's own block at the same time
    if (downs == 1) check(($realtime - 0.1 - t_off) > 1009.0 && ($realtime - 0.1 - t_off) < 1011.0,
                         $sformatf("first cut: RST_N low once VDD is 0 (%0.1f ns after the switch-off)", $realtime - 0.1 - t_off));
    else if (downs == 2) check($realtime - 0.1 == t_off, "second cut: RST_N low as the ramp starts");
  end

  always @(posedge clk) begin
    check(supply_on === 1'b1, "CLK only with the supply on");
    check(en === 1'b1, "EN high at each CLK");
    if (we) begin
      writes++;
      check(armed_in === 1'b1 || ARM_DELAY == 0, "writes only once ARMED");
      if (SCHEDULE == 0 && writes <= 16) check(d == dut.key(a), "key written");
      if (SCHEDULE == 0 && writes > 16) check(d == ~dut.key(a), "complement written");
    end else begin
      reads++;
      t_reads.push_back($realtime);
    end
  end

  // set-up and hold: A, D, EN and WE do not move within 4 ns before CLK rises or while it is high
  realtime t_clk_up = -100.0, t_clk_down = -100.0, t_inputs = -100.0;
  always @(posedge clk) begin
    t_clk_up = $realtime;
    check($realtime - t_inputs >= 3.999, "inputs set up 4 ns before CLK rises");
  end
  always @(negedge clk) t_clk_down = $realtime;
  always @(a or d or en or we) begin
    t_inputs = $realtime;
    check(clk === 1'b0, "inputs still while CLK is high");
  end

  initial begin
    #40000;
    if (SCHEDULE == 0) begin
      check(ups == 3 && downs == 2, $sformatf("three switch-ons and two cuts (%0d, %0d)", ups, downs));
      check(reads == dut.READS, $sformatf("%0d reads, the host's READS is %0d", reads, dut.READS));
      check(writes == 32, $sformatf("32 writes (%0d)", writes));
      check(ramp_time == 3 * 500.0 + 2 * 1000.0, $sformatf("ramping over three up and two down ramps (%0.1f ns)", ramp_time));
      if (ARM_DELAY > 0) check(t_reads[0] > ARM_DELAY + 20.0 + 160.0, "key reads after ARMED and the 16 writes");
    end else begin
      check(ups == 1 && downs == 0, "one switch-on");
      check(ramp_time == 500.0, $sformatf("ramping over the up ramp (%0.1f ns)", ramp_time));
      check(reads == 16 && writes == 16, $sformatf("16 reads, 16 writes (%0d, %0d)", reads, writes));
      check(t_reads.size() == 16 && t_reads[1] - t_reads[0] == 100.0, "reads 100 ns apart (a write between)");
    end
    $display("host_tb: %0d failures (SCHEDULE %0d, ARM_DELAY %0.0f ns, %0d reads, %0d writes, first read at %0.1f ns)",
             failures, SCHEDULE, ARM_DELAY, reads, writes, t_reads.size() ? t_reads[0] : -1.0);
    $finish;
  end
endmodule
