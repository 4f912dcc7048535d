FILEK study deck: the whole macro through power-up, three accesses and arming, a solver reproducer (not a sign-off bench)
* What it is for: the solver study of the review of the first landing, RV-2, and the first step of
* RV-3 (time points per pump cycle and per access cycle). It is the powercycle deck's first 3 us:
* the same macro (filek_top, the top-up logic in d_cosim behind its kit buffers), the same pins,
* supply and stimulus, cut short. Run by `make study` (outside CI); no row reads its figures.
* Driven (as powercycle): VDD from tests/cases/powercycle_supply.sp (0 to the corner's VDD in 0.5 us)
*   behind 0.5 Ohm; every digital input from tests/cases/powercycle.vec through dac_bridges with
*   200 ps edges, each behind 100 Ohm (benches/macro_pins.sp); IBIAS 200 nA into its pin, scaled with
*   the supply. Loads: 10 fF on each Q and on ARMED.
* Sequence in these 3 us (powercycle's schedule): power-up ramp 0.5 us, RST_N high at 0.75 us, then
*   the accesses before ARMED: a read of word 0 (0.85 us), a write of 0xA5A5 to it that must be
*   refused (0.90 us), a read of it again (0.95 us); the pump charges Cstore and the logic arms the
*   macro once the comparator reports the armed level.
* Printed: t_end_us (the time the run reached; 3 us when it ran through), t_armed_us (ARMED through
*   VDD/2, 999 if not yet), vstore_v (VSTORE at the end), erase_max_mv (highest ERASE), refused_bits
*   (bits of word 0 that differ between the reads around the refused write), points (accepted
*   time points).
.include cells/filek_top.spice
.param t_pre=0.85u
.csparam t_pre={t_pre}
.csparam vddc={vdd}
.include ../tests/cases/powercycle_supply.sp
Rsup vsrc VDD 0.5
Gib 0 IBIAS vsrc 0 {200n/vdd}
asrc [clk_d en_d we_d a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d
+ d11_d d12_d d13_d d14_d d15_d pd_d rstn_d] stim
.model stim d_source input_file="$ROOT/tests/cases/powercycle.vec"
.include macro_pins.sp
.save v(VDD) v(ARMED) v(xtop.erase) v(xtop.vstore) v(CLK) v(xtop.ph1_l)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
.tran 1n 3u 0 50n
.control
run
let n = length(time)
let idx = vector(n)
let half = vddc/2
let t_end_us = time[n-1]*1e6
let vstore_v = v(xtop.vstore)[n-1]
let erase_max_mv = vecmax(v(xtop.erase))*1000
let i_armed = vecmin((v(ARMED) ge half)*idx + (v(ARMED) lt half)*n)
let t_armed_us = 999
if i_armed lt n
  let t_armed_us = time[i_armed]*1e6
end
* the reads 40 ns after the start of the cycles at t_pre and t_pre + 100 ns
let ia = vecmax((time le (t_pre + 40n))*idx)
let ib = vecmax((time le (t_pre + 140n))*idx)
let refused_bits = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vq = v(Q{$b})
  let refused_bits = refused_bits + abs((vq[ia] gt half) - (vq[ib] gt half))
end
let points = n
echo "t_end_us = $&t_end_us"
echo "t_armed_us = $&t_armed_us"
echo "vstore_v = $&vstore_v"
echo "erase_max_mv = $&erase_max_mv"
echo "refused_bits = $&refused_bits"
echo "points = $&points"
rusage all
.endc
.end
