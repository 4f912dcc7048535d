FILEK powercycle: the whole macro through two power cuts, the key and then its complement
* Serves the rows erasure, erasure_stretch, rail_idle, rail_peak, arming, arm_level, readwrite,
* function_typical and function (two fixed-seed mismatch samples at every corner).
*
* Driven: a bench host in d_cosim (Icarus; benches/powercycle_host.sv, compiled by make rtl) stands
* for the microcontroller and the supply switch. It reads ARMED through an adc_bridge and drives every
* digital input through macro_pins.sp (dac_bridges with 200 ps edges at the corner's VDD, each behind
* 100 Ohm), and the supply's on/off bit through a dac_bridge whose linear ramps are the supply's
* (0.5 us up, 1 us down) and whose output is the supply source, then 0.5 Ohm of package and grid to
* VDD. IBIAS: 200 nA pushed into its pin from a source that follows the supply (the bench's bias
* generator dies with VDD). Loads: 10 fF on each Q and on ARMED (macro_pins.sp). The macro is
* filek_top's contents (macro_pins.sp): ngspice runs one Icarus simulation a process, so the top-up
* logic and the host share it (benches/powercycle_cosim.sv).
*
* Schedule (the host's; it waits for ARMED instead of a fixed time):
*   power-up ramp 0.5 us; RST_N high 100 ns after VDD reaches 1.08 V (the end of the ramp at the
*   1.08 V corners, plus 10 ns for the 0.5 Ohm); wait for ARMED (time-out 10 us after VDD reached
*   1.08 V, after which the host goes on so that the figures show the failure); the key: 16 writes,
*   16 reads at the access bench's cycle (10 ns, CLK high 4.9 ns, inputs set 4 ns before CLK rises);
*   first cut: every input low, the supply off (1 us ramp), RST_N low once VDD is 0, off 1.2 us,
*   restored; 16 power-up reads (RST_N high with them); wait for ARMED; the complement written and
*   read; second cut with RST_N falling as the ramp starts, so that the pump runs (a burst) while VDD
*   falls (design review DR-1); off 1.2 us; restored (RST_N high as after the first cut; the logic's
*   settling burst refills the store and the pump stops once it is armed, so the rest is idle); 16
*   power-up reads.
*   Off time 1.2 us: erasure is judged from VDD reaching 0 against 1.0 us, so the supply stays off
*   0.2 us longer than the bar, and a late erasure reads as a figure above the bar instead of being cut
*   off at it; the restore's power-up words then show whether the cells were left equal. No row needs a
*   longer off time.
*   Stop time 27.5 us: the host's schedule ends by 26.92 us even when both waits for ARMED time out; at
*   the typical corner it ends near 10 us and the rest is idle (about 22 time points a us).
*
* Saved: VDD, ARMED, ERASE, VSTORE, CLK, EN, WE, Q0..Q15, and each cell's and each output latch's two
* nodes. ngspice reduces the 272 |Q-QB| to one worst-case vector, dmax, and writes the measured nodes and
* dmax to powercycle.raw (binary) in the run folder, with powercycle.meta (the corner's VDD, the stop
* time and step). The measurement is benches/powercycle_measure.py, run by signoff as the bench's post.
*
* Printed by it (units in the names): t_arm_us, arm_margin_mv, errors, t_erase_us (signed), te1_us,
* te2_us, rail_idle_mv, rail_peak_v, diff_bits, vstore_cut1_v, vstore_cut2_v, resid1_mv, resid2_mv (the
* rules are in its own header). A run that did not reach its stop time prints no figure and fails.

.include cells/filek_top.spice

.param t_stop=27.5u
.csparam t_stop={t_stop}
.csparam vddc={vdd}

* ---- the bench host and the top-up logic, in one Icarus simulation (macro_pins.sp instantiates it)
.model bench_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/powercycle_cosim.vvp"]

* ---- the supply: the switch's bridge ramps the source linearly, then 0.5 Ohm of package and grid
asup [sup_d] [vsrc] supply
.model supply dac_bridge out_low=0 out_high={vdd} t_rise=0.5u t_fall=1u
Rsup vsrc VDD 0.5
* IBIAS: 200 nA into the pin, scaled with the supply as the bench's own bias source would be
Gib 0 IBIAS vsrc 0 {200n/vdd}

* ---- the pins' drivers and loads, and the macro
.include macro_pins.sp

* ---- solver: KLU for the matrix (Sparse 1.3 otherwise; same figures, about 1.4 ms less a Newton
* iteration of about 24: factor and solve), and trtol 7 (the SPICE default) instead of the 1 that
* ngspice sets whenever XSPICE devices are present, and at which the block benches without XSPICE
* devices run: 42 % fewer time points and 45 % fewer Newton iterations on diagnostic copies at tt, ARMED
* one pump cycle later (design failures, item 86). The configuration's .option line applies too.
.options klu
.tran 1n {t_stop} 0 50n

.control
set xtrtol=7
* ---- save only what is measured
save v(VDD) v(ARMED) v(erase) v(vstore) v(CLK) v(EN) v(WE)
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(Q{$b})
  save v(xcore.xcol{$b}.lq) v(xcore.xcol{$b}.lqb)
end
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xcore.xarr.xr{$r}c{$c}.q) v(xcore.xarr.xr{$r}c{$c}.qb)
  end
end
run
* ---- worst |Q-QB| over every cell and every output latch, at each time point
let dmax = abs(v(xcore.xcol0.lq) - v(xcore.xcol0.lqb))
foreach b 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let d = abs(v(xcore.xcol{$b}.lq) - v(xcore.xcol{$b}.lqb))
  let dmax = (dmax + d + abs(dmax - d))/2
end
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let d = abs(v(xcore.xarr.xr{$r}c{$c}.q) - v(xcore.xarr.xr{$r}c{$c}.qb))
    let dmax = (dmax + d + abs(dmax - d))/2
  end
end
* ---- the measured nodes for the measurement script (binary raw), and the run's own constants
set filetype=binary
write powercycle.raw time v(VDD) v(ARMED) v(erase) v(vstore) v(CLK) v(EN) v(WE) v(Q0) v(Q1)
+ v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) dmax
let npoints = length(time)
echo "vdd $&vddc" > powercycle.meta
echo "t_stop $&t_stop" >> powercycle.meta
echo "t_step 1e-9" >> powercycle.meta
echo "points $&npoints" >> powercycle.meta
rusage totcputime
.endc
.end
