// The whole-circuit decks' bench host, run in ngspice's d_cosim (Icarus): it stands for the
// microcontroller that uses the macro and for the bench's supply switch. It reads ARMED (through the
// deck's adc_bridge) and drives CLK EN WE A[3:0] D[15:0] PD RST_N and the supply's on/off bit (through
// the deck's dac_bridges; the supply's bridge ramps 0.5 us up and 1 us down). Not part of the macro.
//   in  = {armed}
//   out = {tick, supply_on, rst_n, pd, d[15:0], a[3:0], we, en, clk}   (MSB first, as the deck's node list)
// tick toggles every 2 ns while the supply ramps and drives no device: each of its events is a time
// point of ngspice's, which holds the step on the ramps to 2 ns, as the vertices of a PWL source did
// (the whole-circuit run stopped at 0.23 us on a bare ramp and ran on with 2 ns vertices).
// SCHEDULE 0 (powercycle): power-up, wait for ARMED, the key written and read, first cut (all inputs
// low), restore, the power-up words read, wait for ARMED, the complement written and read, second cut
// with RST_N falling as the ramp starts (design review DR-1), restore, the power-up words read.
// SCHEDULE 1 (active): power-up, wait for ARMED, 32 accesses at 20 MHz, a write of word k and then a
// read of it, for k = 0..15.
// The powercycle measurement counts the reads in the waveform and checks them against READS below, and
// takes the key from the KEY line below (the key is kept here only).
`timescale 1ns / 1ps
module powercycle_host #(
    parameter int SCHEDULE = 0
) (
    input  logic [ 0:0] in,
    output logic [26:0] out
);
  // ---- the key, 16 words of 16 bits, word 0 first (the measurement reads these two lines)
  localparam logic [255:0] KEYS = {
      16'd41394, 16'd7281, 16'd58890, 16'd13107, 16'd52428, 16'd21845, 16'd43690, 16'd3855,
      16'd61680, 16'd255, 16'd65280, 16'd4660, 16'd22136, 16'd39612, 16'd48879, 16'd57005};
  function automatic logic [15:0] key(input int k);
    return KEYS[255-16*k-:16];
  endfunction
  localparam int READS = 64;  // key, power-up 1, complement, power-up 2: 16 each

  // ---- the supply: the deck's bridge ramps it linearly (t_rise 0.5 us, t_fall 1 us)
  localparam real T_UP = 500.0;  // ns, 0 to the corner's VDD
  localparam real T_DOWN = 1000.0;  // ns, the corner's VDD to 0
  // VDD reaches 1.08 V at the latest at the end of the up ramp (at the 1.08 V corners); 10 ns of margin
  // covers the 0.5 Ohm of package and grid (a few mA while the macro starts: well under a mV, under
  // 1 ns of a 2 mV/ns ramp).
  localparam real T_VDD_OK = T_UP + 10.0;
  localparam real T_RST = 100.0;  // RST_N high 100 ns after VDD reaches 1.08 V
  localparam real T_ARM_TIMEOUT = 10000.0;  // the arming row's 10 us, from VDD at 1.08 V
  // Off time, from VDD reaching 0 until the supply comes back. Erasure is judged from VDD reaching 0
  // until every |Q-QB| stays below 50 mV, against 1.0 us: the off time outlasts that bar by 0.2 us so
  // that a late erasure reads as a figure above the bar rather than being cut off at it. No row needs
  // the cells longer without supply: the restore's power-up words then show whether they equalised.
  localparam real T_OFF = 1200.0;
  localparam real T_TICK = 2.0;  // ns between time points forced on the supply's ramps
  // ---- the access cycle, as the access bench's: 10 ns, inputs set at its start, CLK high 4.9 ns
  localparam real CYCLE = 10.0;
  localparam real T_SETUP = 4.0;  // inputs to CLK rising
  localparam real T_HIGH = 4.9;  // CLK high; inputs held 1.1 ns after CLK falls
  // ---- the active bench's cycle: 20 MHz (the row active_current)
  localparam real CYCLE_ACT = 50.0;
  localparam real T_SETUP_ACT = 10.0;
  localparam real T_HIGH_ACT = 25.0;

  logic armed;
  logic clk, en, we, pd, rst_n, supply_on;
  logic tick = 1'b0, ramping = 1'b0;
  logic [3:0] a;
  logic [15:0] d;
  assign armed = in[0];
  assign out = {tick, supply_on, rst_n, pd, d, a, we, en, clk};

  always @(posedge ramping)
    while (ramping) #(T_TICK) tick = ~tick;

  int reads = 0;  // reads issued, for the host's own test
  realtime t_on;  // the last time the supply was switched on

  task automatic idle();
    {clk, en, we, pd} = '0;
    a = '0;
    d = '0;
  endtask

  task automatic access(input logic write, input logic [3:0] addr, input logic [15:0] data,
                        input real cycle_ns, input real setup_ns, input real high_ns);
    en = 1'b1;
    we = write;
    a = addr;
    d = data;
    #(setup_ns) clk = 1'b1;
    if (!write) reads++;
    #(high_ns) clk = 1'b0;
    #(cycle_ns - setup_ns - high_ns);
  endtask

  task automatic burst(input logic write, input logic invert);
    for (int k = 0; k < 16; k++)
      access(write, k[3:0], write ? (invert ? ~key(k) : key(k)) : 16'h0, CYCLE, T_SETUP, T_HIGH);
    idle();
  endtask

  task automatic power_up(input logic release_reset);
    supply_on = 1'b1;
    t_on = $realtime;
    ramping = 1'b1;
    #(T_UP) ramping = 1'b0;
    #(T_VDD_OK - T_UP + T_RST);
    if (release_reset) rst_n = 1'b1;
  endtask

  // ARMED, or the time-out 10 us after VDD reached 1.08 V; then on, so that the figures show a failure
  task automatic wait_armed();
    fork : waiting
      begin
        wait (armed === 1'b1);
        disable waiting;
      end
      begin
        #(t_on + T_VDD_OK + T_ARM_TIMEOUT - $realtime);
        $display("powercycle_host: no ARMED within %0.1f us of VDD at 1.08 V; going on", T_ARM_TIMEOUT / 1000.0);
        disable waiting;
      end
    join
    #20;  // the microcontroller's own reaction to its input
  endtask

  // a cut: inputs low, the supply switched off; RST_N low either as the ramp starts or once VDD is 0
  task automatic cut(input logic reset_at_start);
    idle();
    if (reset_at_start) rst_n = 1'b0;
    supply_on = 1'b0;
    ramping = 1'b1;
    #(T_DOWN) ramping = 1'b0;
    #10.0;
    rst_n = 1'b0;
    #(T_OFF - 10.0);
  endtask

  initial begin
    idle();
    rst_n = 1'b0;
    supply_on = 1'b0;
    if (SCHEDULE == 0) begin
      power_up(1'b1);
      wait_armed();
      burst(1'b1, 1'b0);  // the key
      burst(1'b0, 1'b0);
      #20 cut(1'b0);
      power_up(1'b1);
      burst(1'b0, 1'b0);  // power-up words 1
      wait_armed();
      burst(1'b1, 1'b1);  // the complement
      burst(1'b0, 1'b1);
      #20 cut(1'b1);  // RST_N falls as the ramp starts: the pump runs while VDD falls (DR-1)
      // The logic stays in reset after this restore: the run ends with the power-up words, and with the
      // pump off the rest of the run is idle and cheap.
      power_up(1'b0);
      burst(1'b0, 1'b0);  // power-up words 2
      $display("powercycle_host: done at %0.1f ns, %0d reads", $realtime, reads);
    end else begin
      power_up(1'b1);
      wait_armed();
      for (int k = 0; k < 16; k++) begin
        access(1'b1, k[3:0], key(k), CYCLE_ACT, T_SETUP_ACT, T_HIGH_ACT);
        access(1'b0, k[3:0], 16'h0, CYCLE_ACT, T_SETUP_ACT, T_HIGH_ACT);
      end
      idle();
      $display("powercycle_host: done at %0.1f ns, %0d accesses", $realtime, 32);
    end
  end
endmodule
