// FILEK top-up logic: wakes the secure supply's oscillator in bursts and raises ARMED.
//
// Clocked by PH1, the oscillator's own phase, so the logic has a clock only while the pump runs;
// every state it keeps is therefore one that is right to hold with the clock stopped.
//
//   osc_en  rises at once (asynchronously) when the comparator reports a sag (cmp low) or while
//           rst_n is low; it falls when cmp is high again and a burst of N_BURST cycles has ended.
//           GUARD overrides it in the analog domain (the doubler), not here.
//   armed   after every reset release the logic runs one burst of N_SETTLE cycles, longer than the
//           comparator takes to settle (design review DR-6: a comparator that starts high must not
//           arm the macro); after that burst ARMED follows the synchronised comparator LEVEL and
//           stays set until reset (second review, case 2: a warm reset with a full store must arm
//           without waiting for a sag). Power loss clears it with the supply.
//
// Ports (VDD domain; pass through kit standard-cell buffers to the analog blocks):
//   ph1    in   oscillator phase 1, the only clock
//   rst_n  in   the microcontroller's reset, active low, asynchronous
//   cmp    in   comparator: 1 = VSTORE above the armed level, 0 = after a sag below the sag level
//   osc_en out  oscillator and pump enable
//   armed  out  the macro can erase: writes are allowed
`timescale 1ns / 1ps
module topup #(
    parameter int N_BURST  = 4,  // cycles a top-up burst runs on after cmp is high again (plan: N <= 4)
    parameter int N_SETTLE = 8   // cycles of the burst after reset: 8 / 10 MHz = 0.8 us > 100 ns settling
) (
    input  logic ph1,
    input  logic rst_n,
    input  logic cmp,
    output logic osc_en,
    output logic armed
);
  localparam int W = $clog2(N_SETTLE + 1);

  logic cmp_m, cmp_s;  // two-flop synchroniser of the asynchronous comparator output
  logic settle;        // the burst after reset release is still running
  logic run;           // a burst is running (the clock runs as long as osc_en is high)
  logic [W-1:0] cnt;   // cycles of the present burst

  always_ff @(posedge ph1 or negedge rst_n) begin
    if (!rst_n) begin
      cmp_m <= 1'b0;
      cmp_s <= 1'b0;
    end else begin
      cmp_m <= cmp;
      cmp_s <= cmp_m;
    end
  end

  always_ff @(posedge ph1 or negedge rst_n) begin
    if (!rst_n) begin
      settle <= 1'b1;
      run    <= 1'b1;
      cnt    <= '0;
      armed  <= 1'b0;
    end else if (settle) begin
      // The burst after reset: count N_SETTLE cycles whatever the comparator says.
      if (cnt == W'(N_SETTLE - 1)) begin
        settle <= 1'b0;
        cnt    <= '0;
      end else begin
        cnt <= cnt + 1'b1;
      end
    end else begin
      if (cmp_s) armed <= 1'b1;  // settled comparator above the armed level
      if (!cmp_s) begin
        run <= 1'b1;             // a sag: (re)start the burst count
        cnt <= '0;
      end else if (run) begin
        if (cnt == W'(N_BURST - 1)) begin
          run <= 1'b0;
          cnt <= '0;
        end else begin
          cnt <= cnt + 1'b1;
        end
      end
    end
  end

  assign osc_en = !rst_n || !cmp || run;
endmodule
