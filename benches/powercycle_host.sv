// The whole-circuit decks' bench host, run in ngspice's d_cosim (Icarus): it stands for the
// microcontroller that uses the macro and for the bench's supply switch. It reads ARMED (through the
// deck's adc_bridge) and drives CLK EN WE A[3:0] D[15:0] PD RST_N and the supply's on/off bit (through
// the deck's dac_bridges; the supply's bridge ramps 0.5 us up and 1 us down). Not part of the macro.
//   in  = {ack[9:0], armed}
//   out = {ramping, supply_on, rst_n, pd, d[15:0], a[3:0], we, en, clk}   (MSB first, as the deck's
//         node list)
//   req = req[9:0]
// ramping is high while the supply ramps; it gates the deck's ramp ticker (macro_pins.sp), whose edges
// every 2 ns are breakpoints of ngspice's, as the 2 ns vertices of the former PWL supply were (on a bare
// ramp the whole-circuit run stopped at 0.23 us, with the vertices it ran on; a 2 ns step limit alone
// did not help).
// Timing: the host has no Verilog delay of its own. Each wait toggles req[k] and waits for ack[k],
// which the deck returns through an XSPICE d_buffer (macro_pins.sp, the timer lines), and every input
// event of the co-simulation also posts a breakpoint there, so that ngspice ends a step on it and the
// host answers at that time. A co-simulator output made from its own delay, or from an input that a
// step has passed by more than d_cosim's 1 ns output delay, makes d_cosim cut ngspice's step back; where
// the redone step fails too, ngspice goes behind the co-simulator's time ("time reversal", an error,
// seen at tt at 0.51 us before these changes). The loop of line k lasts line_ns(k): d_cosim's own
// output delay (1 ns) and the deck's line (line_ns(k) - 1 ns; tests/test_macro_pins.py checks the
// deck's lines against this table). Every host output thus comes 1 ns after the event it answers,
// ARMED included.
// SCHEDULE 0 (powercycle): power-up, wait for ARMED, the key written and read, first cut (all inputs
// low), restore, the power-up words read, wait for ARMED, the complement written and read, second cut
// with RST_N falling as the ramp starts (design review DR-1), restore, the power-up words read.
// SCHEDULE 1 (active): power-up, wait for ARMED, 32 accesses at 20 MHz, a write of word k and then a
// read of it, for k = 0..15.
// The powercycle measurement counts the reads in the waveform and checks them against READS below, and
// takes the key from the KEYS lines below (the key is kept here only).
`timescale 1ns / 1ps
module powercycle_host #(
    parameter int SCHEDULE = 0
) (
    input  logic [10:0] in,
    output logic [26:0] out,
    output logic [ 9:0] req
);
  // ---- the key, 16 words of 16 bits, word 0 first (the measurement reads these lines)
  localparam logic [255:0] KEYS = {
      16'd41394, 16'd7281, 16'd58890, 16'd13107, 16'd52428, 16'd21845, 16'd43690, 16'd3855,
      16'd61680, 16'd255, 16'd65280, 16'd4660, 16'd22136, 16'd39612, 16'd48879, 16'd57005};
  function automatic logic [15:0] key(input int k);
    return KEYS[255-16*k-:16];
  endfunction
  localparam int READS = 64;  // key, power-up 1, complement, power-up 2: 16 each

  // ---- the timer lines: the loop time of each, ns (the deck's d_buffers give line_ns(k) - 1 ns)
  localparam int L_1N1 = 0, L_4N = 1, L_4N9 = 2, L_10N = 3, L_15N = 4, L_100N = 5, L_500N = 6;
  localparam int L_1U = 7, L_TIMEOUT1 = 8, L_TIMEOUT2 = 9;
  function automatic real line_ns(input int k);
    case (k)
      L_1N1: return 1.1;
      L_4N: return 4.0;
      L_4N9: return 4.9;
      L_10N: return 10.0;
      L_15N: return 15.0;
      L_100N: return 100.0;
      L_500N: return 500.0;
      L_1U: return 1000.0;
      default: return 10000.0;  // the two time-outs
    endcase
  endfunction

  // ---- the schedule, in those units
  // The supply's bridge ramps it linearly: up in 0.5 us, down in 1 us. VDD reaches 1.08 V at the latest
  // at the end of the up ramp (the 1.08 V corners); 10 ns of margin covers the 0.5 Ohm of package and
  // grid (a few mA while the macro starts: well under a mV, under 1 ns of a 2 mV/ns ramp). So VDD is
  // at 1.08 V 510 ns after the switch-on; RST_N rises 100 ns later; the time-out for ARMED is 10 us
  // after VDD reached 1.08 V (the arming row). A cut: the down ramp 1 us, then 10 ns; RST_N low; the
  // off time (1.2 us from VDD reaching 0: 1190 ns more). Erasure is judged from VDD reaching 0 until
  // every |Q-QB| stays below 50 mV, against 1.0 us: the off time outlasts that bar by 0.2 us so that a
  // late erasure reads as a figure above the bar rather than being cut off at it. No row needs the
  // cells longer without supply: the restore's power-up words then show whether they equalised.
  // The access cycle is the access bench's: 10 ns, inputs set 4 ns before CLK rises, CLK high 4.9 ns,
  // inputs held 1.1 ns after it falls. The active bench's is 20 MHz (the row active_current): inputs
  // 10 ns before CLK rises, CLK high 25 ns, 15 ns after.

  logic armed;
  logic [9:0] ack;
  logic clk, en, we, pd, rst_n, supply_on, ramping;
  logic [3:0] a;
  logic [15:0] d;
  assign armed = in[0];
  assign ack = in[10:1];
  assign out = {ramping, supply_on, rst_n, pd, d, a, we, en, clk};

  int reads = 0;  // reads issued, for the host's own test
  logic timed_out = 1'b0;

  // one loop of timer line k
  task automatic after(input int k);
    req[k] = ~req[k];
    wait (ack[k] === req[k]);
  endtask

  task automatic after_n(input int k, input int n);
    repeat (n) after(k);
  endtask

  task automatic idle();
    {clk, en, we, pd} = '0;
    a = '0;
    d = '0;
  endtask

  task automatic access(input logic write, input logic [3:0] addr, input logic [15:0] data,
                        input bit slow);
    en = 1'b1;
    we = write;
    a = addr;
    d = data;
    if (slow) after(L_10N);
    else after(L_4N);
    clk = 1'b1;
    if (!write) reads++;
    if (slow) begin
      after(L_15N);
      after(L_10N);
    end else after(L_4N9);
    clk = 1'b0;
    if (slow) after(L_15N);
    else after(L_1N1);
  endtask

  task automatic burst(input logic write, input logic invert);
    for (int k = 0; k < 16; k++) access(write, k[3:0], write ? (invert ? ~key(k) : key(k)) : 16'h0, 1'b0);
    idle();
  endtask

  // switch-on; VDD at 1.08 V after 510 ns, when line `timeout` starts; RST_N high 100 ns later
  task automatic power_up(input logic release_reset, input int timeout);
    supply_on = 1'b1;
    ramping = 1'b1;
    after(L_500N);
    ramping = 1'b0;
    after(L_10N);
    if (timeout >= 0) req[timeout] = ~req[timeout];
    after(L_100N);
    if (release_reset) rst_n = 1'b1;
  endtask

  // ARMED, or line `timeout` (10 us after VDD reached 1.08 V); then on, so that the figures show a
  // failure; then the microcontroller's own reaction to its input, 20 ns
  task automatic wait_armed(input int timeout);
    wait (armed === 1'b1 || ack[timeout] === req[timeout]);
    if (armed !== 1'b1) begin
      timed_out = 1'b1;
      $display("powercycle_host: no ARMED within 10 us of VDD at 1.08 V; going on");
    end
    after_n(L_10N, 2);
  endtask

  // a cut: inputs low, the supply switched off; RST_N low either as the ramp starts or once VDD is 0
  task automatic cut(input logic reset_at_start);
    after_n(L_10N, 2);
    idle();
    if (reset_at_start) rst_n = 1'b0;
    supply_on = 1'b0;
    ramping = 1'b1;
    after(L_1U);
    ramping = 1'b0;
    after(L_10N);
    rst_n = 1'b0;
    after(L_1U);  // off time: 1.2 us from VDD at 0, of which 10 ns have passed
    after(L_100N);
    after_n(L_10N, 9);
  endtask

  initial begin
    idle();
    req = '0;
    rst_n = 1'b0;
    supply_on = 1'b0;
    ramping = 1'b0;
    if (SCHEDULE == 0) begin
      power_up(1'b1, L_TIMEOUT1);
      wait_armed(L_TIMEOUT1);
      burst(1'b1, 1'b0);  // the key
      burst(1'b0, 1'b0);
      cut(1'b0);
      power_up(1'b1, L_TIMEOUT2);
      burst(1'b0, 1'b0);  // power-up words 1
      wait_armed(L_TIMEOUT2);
      burst(1'b1, 1'b1);  // the complement
      burst(1'b0, 1'b1);
      cut(1'b1);  // RST_N falls as the ramp starts: the pump runs while VDD falls (DR-1)
      // The reset is released after this restore as after the others: the top-up logic runs its
      // settling burst and stops the pump once the comparator reports the store armed, so the rest of
      // the run is idle. (Held in reset, the logic would keep the pump running to the stop time:
      // osc_en is high while rst_n is low, rtl/topup.sv.)
      power_up(1'b1, -1);
      burst(1'b0, 1'b0);  // power-up words 2
      $display("powercycle_host: done at %0.1f ns, %0d reads", $realtime, reads);
    end else begin
      power_up(1'b1, L_TIMEOUT1);
      wait_armed(L_TIMEOUT1);
      for (int k = 0; k < 16; k++) begin
        access(1'b1, k[3:0], key(k), 1'b1);
        access(1'b0, k[3:0], 16'h0, 1'b1);
      end
      idle();
      $display("powercycle_host: done at %0.1f ns, 32 accesses", $realtime);
    end
  end
endmodule
