// Self-checking bench of the top-up logic (rtl/topup.sv), run in Icarus by benches/logic.sh.
// The oscillator is modelled here as the plan describes it: PH1 runs at 10 MHz while osc_en is high
// and stops low when it falls. The comparator output is driven case by case. Each failed check prints
// a line "FAIL: ..." and counts in `failures`. The specification's row logic_bench asks for this bench
// around the real-number model of the analog blocks; until the model is built, the comparator here is
// a directed stimulus (listed on the pending list).
`timescale 1ns / 1ps
module logic_tb;
  localparam real T = 100.0;  // PH1 period, ns (10 MHz)
  logic ph1 = 0, rst_n = 1'bx, cmp = 1;  // reset starts unknown, then falls: a real power-up
  wire osc_en, armed;
  int failures = 0, checks = 0;

  topup dut (.ph1(ph1), .rst_n(rst_n), .cmp(cmp), .osc_en(osc_en), .armed(armed));

  // Oscillator: runs while osc_en is high; both phases low when stopped.
  always begin
    #(T / 2);
    if (osc_en) ph1 = ~ph1; else ph1 = 0;
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ns: %s (osc_en=%b armed=%b)", $time, what, osc_en, armed);
    end
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge ph1);
  endtask

  initial begin
    #200000;
    $display("FAIL: the bench hung (watchdog at 200 us)");
    $display("failures = %0d", failures + 1);
    $finish;
  end

  initial begin
    // Case 1 (DR-6): cold power-up, the comparator starts high before it has settled.
    #1 rst_n = 0; cmp = 1;
    #1 check(osc_en === 1, "osc_en high while in reset");
    check(armed === 0, "armed low in reset");
    #500 rst_n = 1;
    cycles(3); cmp = 0;                        // the settled comparator reads the empty store
    cycles(4);
    check(armed === 0, "DR-6: no arming from a comparator high at reset");
    check(osc_en === 1, "pump runs while the store is below the armed level");
    cycles(20);
    check(armed === 0, "no arming while cmp stays low");
    cmp = 1;                                  // store reaches the armed level
    cycles(3);
    check(armed === 1, "armed within 3 cycles of cmp rising after the settling burst");
    // Case 2: burst ends N_BURST cycles after cmp is seen high, then the clock stops.
    #(10 * T);
    check(osc_en === 0, "oscillator stopped after the burst");
    check(ph1 === 0, "phase low when stopped");
    // Case 3: a sag wakes the oscillator at once, asynchronously.
    cmp = 0; #1;
    check(osc_en === 1, "osc_en rises at once on a sag");
    cycles(5);
    check(armed === 1, "armed holds through a sag");
    cmp = 1;
    cycles(2 + 3);                            // synchroniser, then N_BURST - 1 cycles of the burst
    check(osc_en === 1, "burst still running before N_BURST cycles have ended");
    #(5 * T);
    check(osc_en === 0, "burst ended N_BURST cycles after cmp high");
    // Case 4 (second review, case 2): warm reset with a full store, cmp high throughout.
    rst_n = 0; #1;
    check(armed === 0, "reset clears armed");
    check(osc_en === 1, "pump runs in reset");
    #300 rst_n = 1;
    cycles(6);
    check(armed === 0, "no arming inside the settling burst");
    cycles(6);
    check(armed === 1, "warm reset arms after the settling burst without a sag");
    #(10 * T);
    check(osc_en === 0, "oscillator stops after the settling burst with a full store");
    // Case 5: reset in the middle of a burst clears armed and keeps the pump running; the logic
    // then runs its settling burst again and arms from the comparator's level.
    cmp = 0; #1;
    cycles(3);
    rst_n = 0; #1;
    check(armed === 0 && osc_en === 1, "reset during a burst");
    #200 rst_n = 1;
    cycles(10);
    check(armed === 0, "no arming while the sag lasts");
    cmp = 1;
    #(30 * T);
    check(armed === 1 && osc_en === 0, "arms again and stops after reset during a burst");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
