FILEK powercycle: the whole macro through two power cuts, the key and then its complement
* Serves the rows erasure, erasure_stretch, rail_idle, rail_peak, arming, readwrite, function_typical
* and function (two fixed-seed mismatch samples at every corner), and the project's own rows
* refused_write and pd_clock (bad input gets a defined answer).
*
* Driven: VDD from a PWL source (tests/cases/powercycle_supply.sp) behind 0.5 Ohm (the package and grid); every digital input from the
* stimulus file tests/cases/powercycle.vec (written by benches/powercycle_vec.py from this deck's
* schedule and key) through XSPICE dac_bridges with 200 ps edges at the corner's VDD, each behind
* 100 Ohm (a microcontroller's output driver); IBIAS 200 nA pushed into its pin from a source that
* follows the supply (the bench's bias generator dies with VDD). Loads: 10 fF on each Q and on ARMED.
* The top-up logic runs inside filek_top through d_cosim (Icarus), behind kit standard cells.
*
* Sequence (times are the .param lines below):
*   power-up ramp 0.5 us, RST_N high at t_rst; before ARMED: read word 0, write 0xA5A5 to it (must be
*   refused), read it again; the key: 16 writes, 16 reads; PD high with 4 clocked writes of the
*   complement into word 1 (must change nothing), PD low, read word 1; first cut: VDD ramps to 0 in
*   1 us, off 2 us, restored in 0.5 us, RST_N low from VDD = 0 until t_rst after the restore starts;
*   16 power-up reads; the complement written and read; second cut with RST_N falling at the start of
*   the ramp, so that the pump runs (a burst) while VDD falls (design review DR-1); 16 power-up reads.
*
* Printed (units in the names): t_arm_us (VDD rising through 1.08 V, or the corner's VDD if lower,
* to ARMED at VDD/2), errors (key and complement bits read back wrong), t_erase_us (signed, the worse
* of the two cuts: from VDD reaching 0 V until every cell's and every output latch's |Q-QB| stays
* below 50 mV; negative where they were equal before), rail_idle_mv (ERASE while VDD is at the corner's
* level), rail_peak_v, diff_bits (power-up words after the key against those after the complement),
* refused_write_bits, pd_clock_bits, arm_margin_mv (VSTORE when ARMED rises, less the armed level
* scaled with VDD: design review DR-6), and analog values beside the counts: vstore_cut1_v, vstore_cut2_v
* (VSTORE as each ramp starts), resid1_mv, resid2_mv (worst |Q-QB| at the end of each off time).

.include cells/filek_top.spice

* ---- schedule (seconds); benches/powercycle_vec.py reads these lines
.param t_up=0.5u t_rst=0.75u t_pre=0.85u
.param t_kw=11u t_kr=11.8u t_pd=12.6u
.param t_cut1=13.2u t_ramp=1u t_off=2u
.param t_pu1=17u t_cw=23u t_cr=23.8u
.param t_cut2=24.7u t_pu2=28.5u
.csparam t_up={t_up}
.csparam t_kr={t_kr}
.csparam t_pd={t_pd}
.csparam t_pre={t_pre}
.csparam t_cut1={t_cut1}
.csparam t_cut2={t_cut2}
.csparam t_ramp={t_ramp}
.csparam t_off={t_off}
.csparam t_pu1={t_pu1}
.csparam t_cr={t_cr}
.csparam t_pu2={t_pu2}
.csparam vddc={vdd}

* ---- supply: the source (written by benches/powercycle_vec.py), then 0.5 Ohm of package and grid
.include ../tests/cases/powercycle_supply.sp
Rsup vsrc VDD 0.5
* IBIAS: 200 nA into the pin, scaled with the supply as the bench's own bias source would be
Gib 0 IBIAS vsrc 0 {200n/vdd}

* ---- digital inputs from the stimulus file; macro_pins.sp drives the pins and loads the outputs
asrc [clk_d en_d we_d a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d
+ d11_d d12_d d13_d d14_d d15_d pd_d rstn_d] stim
.model stim d_source input_file="$ROOT/tests/cases/powercycle.vec"
.include macro_pins.sp

.tran 1n 29.4u 0 50n

.control
* ---- save only what is measured
save v(VDD) v(ARMED) v(xtop.erase) v(xtop.vstore)
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(Q{$b})
  save v(xtop.xcore.xcol{$b}.lq) v(xtop.xcore.xcol{$b}.lqb)
end
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xtop.xcore.xarr.xr{$r}c{$c}.q) v(xtop.xcore.xarr.xr{$r}c{$c}.qb)
  end
end
run
* ---- the key, 16 words of 16 bits (benches/powercycle_vec.py reads this line)
compose key values 41394 7281 58890 13107 52428 21845 43690 3855 61680 255 65280 4660 22136 39612 48879 57005
let half = vddc/2
let n = length(time)
let idx = vector(n)
* ---- arming: VDD rising through 1.08 V (or the corner's VDD if lower) to ARMED at VDD/2
let vth = 1.08
if vddc lt 1.08
  let vth = vddc - 0.005
end
* (first indices found by vector operations, so that a signal that never gets there gives a figure
* of 999 us, which fails the row, rather than a failed measure)
let i_vddok = vecmin((v(VDD) ge vth)*idx + (v(VDD) lt vth)*n)
let i_armed = vecmin((v(ARMED) ge half)*idx + (v(ARMED) lt half)*n)
let t_arm_us = 999
let arm_margin_mv = -999
if i_armed lt n
  let t_arm_us = (time[i_armed] - time[i_vddok])*1e6
* DR-6: VSTORE when ARMED rises, against the armed level (2.00 V at VDD 1.08 V, scaled with VDD as the
* comparator's levels are)
  let arm_margin_mv = (v(xtop.vstore)[i_armed] - 2.00*vddc/1.08)*1000
end
* ---- the erase rail: idle while VDD is at the corner's level, and its peak over the run
let inrange = v(VDD) ge (vddc - 0.01)
let rail_idle_mv = vecmax(v(xtop.erase)*inrange)*1000
let rail_peak_v = vecmax(v(xtop.erase))
* ---- worst |Q-QB| over every cell and every output latch, at each time point
let dmax = abs(v(xtop.xcore.xcol0.lq) - v(xtop.xcore.xcol0.lqb))
foreach b 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let d = abs(v(xtop.xcore.xcol{$b}.lq) - v(xtop.xcore.xcol{$b}.lqb))
  let dmax = (dmax + d + abs(dmax - d))/2
end
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let d = abs(v(xtop.xcore.xarr.xr{$r}c{$c}.q) - v(xtop.xcore.xarr.xr{$r}c{$c}.qb))
    let dmax = (dmax + d + abs(dmax - d))/2
  end
end
* ---- erasure for each cut: the last time in the ramp and off window when dmax is at or above 50 mV
let t_erase_us = -1e3
let cut = 1
while cut le 2
  let tc = t_cut1
  if cut eq 2
    let tc = t_cut2
  end
  let t0v = tc + t_ramp
  let t_end_off = t0v + t_off
  let win = (time ge tc)*(time le t_end_off)
  let ilast = vecmax((dmax ge 0.05)*win*idx)
  let ifirst = vecmin(win*idx + (1 - win)*n)
  let te = time[ifirst] - t0v
  if ilast gt 0
    let te = time[ilast + 1] - t0v
  end
  let iend = vecmax((time le t_end_off)*idx)
  let istart = vecmax((time le tc)*idx)
  if cut eq 1
    let vstore_cut1_v = v(xtop.vstore)[istart]
    let resid1_mv = dmax[iend]*1000
    let te1_us = te*1e6
  else
    let vstore_cut2_v = v(xtop.vstore)[istart]
    let resid2_mv = dmax[iend]*1000
    let te2_us = te*1e6
  end
  if te*1e6 gt t_erase_us
    let t_erase_us = te*1e6
  end
  let cut = cut + 1
end
* ---- reads: sample Q 30 ns after each read's CLK rise (cycle start + 40 ns)
* word(t0, k): the 16 Q bits of the read in cycle k of the burst starting at t0, as a number
let errors = 0
let diff_bits = 0
let refused_write_bits = 0
let pd_clock_bits = 0
let w = 0
while w lt 16
  let ik = vecmax((time le (t_kr + w*50n + 40n))*idx)
  let ic = vecmax((time le (t_cr + w*50n + 40n))*idx)
  let i1 = vecmax((time le (t_pu1 + w*50n + 40n))*idx)
  let i2 = vecmax((time le (t_pu2 + w*50n + 40n))*idx)
  let b = 0
  while b lt 16
    let kb = floor(key[w]/(2^b)) - 2*floor(key[w]/(2^(b+1)))
    let vq = v(Q{$&b})
    let rk = vq[ik] gt half
    let rc = vq[ic] gt half
    let r1 = vq[i1] gt half
    let r2 = vq[i2] gt half
    let errors = errors + abs(rk - kb) + abs(rc - (1 - kb))
    let diff_bits = diff_bits + abs(r1 - r2)
    let b = b + 1
  end
  let w = w + 1
end
* before ARMED: the read after the refused write equals the read before it
* PD: word 1 read after the PD clocks equals key word 1
let ia = vecmax((time le (t_pre + 40n))*idx)
let ib = vecmax((time le (t_pre + 2*50n + 40n))*idx)
let ip = vecmax((time le (t_pd + 6*50n + 40n))*idx)
let b = 0
while b lt 16
  let kb = floor(key[1]/(2^b)) - 2*floor(key[1]/(2^(b+1)))
  let vq = v(Q{$&b})
  let refused_write_bits = refused_write_bits + abs((vq[ia] gt half) - (vq[ib] gt half))
  let pd_clock_bits = pd_clock_bits + abs((vq[ip] gt half) - kb)
  let b = b + 1
end
echo "t_arm_us = $&t_arm_us"
echo "arm_margin_mv = $&arm_margin_mv"
echo "errors = $&errors"
echo "t_erase_us = $&t_erase_us"
echo "te1_us = $&te1_us"
echo "te2_us = $&te2_us"
echo "rail_idle_mv = $&rail_idle_mv"
echo "rail_peak_v = $&rail_peak_v"
echo "diff_bits = $&diff_bits"
echo "refused_write_bits = $&refused_write_bits"
echo "pd_clock_bits = $&pd_clock_bits"
echo "vstore_cut1_v = $&vstore_cut1_v"
echo "vstore_cut2_v = $&vstore_cut2_v"
echo "resid1_mv = $&resid1_mv"
echo "resid2_mv = $&resid2_mv"
.endc
.end
