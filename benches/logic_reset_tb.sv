// Reset test of the top-up logic in Icarus: every register starts unknown (Icarus's x), the comparator
// input is unknown too, and reset is held low. From 1 ns after reset falls, and through 2,000 half
// periods after its release, each output is sampled every half period and at every input change;
// each sample that holds x or z counts in unknown_outputs. Seeded: the same run every time.
`timescale 1ns / 1ps
module logic_reset_tb;
  logic ph1 = 0, rst_n = 1'bx, cmp = 1'bx;
  wire osc_en, armed;
  int unknown = 0, samples = 0, seed = 7;

  topup dut (.ph1(ph1), .rst_n(rst_n), .cmp(cmp), .osc_en(osc_en), .armed(armed));

  always #50 if (osc_en !== 0) ph1 = ~ph1; else ph1 = 0;

  task automatic sample;
    samples++;
    if ((^{osc_en, armed}) === 1'bx) begin  // x or z in either output
      unknown++;
      if (unknown < 5) $display("unknown output at %0t ns: osc_en=%b armed=%b", $time, osc_en, armed);
    end
  endtask

  initial begin
    #5 rst_n = 0;
    #1 sample();
    repeat (5) begin
      #37 sample();
    end
    cmp = 1;
    #20 rst_n = 1;
    repeat (2000) begin
      #50 sample();                         // every half period, running or stopped
      if ($urandom(seed) % 13 == 0) begin
        cmp = $urandom(seed) % 2;
        #1 sample();
      end
      seed = seed + 1;
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
