FILEK ramps bench: the erase driver, Cstore and a row of cells through slow power losses (design review DR-5)
* Recorded make target outside CI (make ramps; the plan, section Benches, "Recorded make targets"):
* power loss with VDD ramped to 0 in 10 ns, 100 us and 1 ms, and VDD held 20 mV above the trip for 1 ms
* and then dropped, from the armed state. DR-5's failing case: a slow ramp or a brown-out held above
* the trip drains VSTORE until the trip comes with too little charge, and the cells keep their data.
* Drives: VDD = PWL from the bench's source VDDS through 100 Ohm (the supply's source impedance), with
*   2 pF (the kit's wire-load element) for the rest of the macro on VDD, as in the erasedrv bench.
*   Runs (one deck, six transients; the case's name ends each figure):
*     r10n   VDD {vdd} -> 0 in 10 ns at 1 us, held at 0 for 2 us
*     r100u  VDD {vdd} -> 0 in 100 us at 1 us, held at 0 for 2 us
*     r300u, r500u  the same in 300 us and 500 us (between the two ramps of the review, to bracket the
*            longest ramp that erases)
*     r1m    VDD {vdd} -> 0 in 1 ms at 1 us, held at 0 for 2 us
*     hold   VDD {vdd} -> vtrip_v_r100u + 20 mV in 1 us at 1 us (the trip that r100u measured: the
*            detector's trip with this store, whose level moves it, on a ramp slow against its lag),
*            held 1 ms, then to 0 in 1 us (the specification's ramp), held at 0 for 2 us
* Loads: VSTORE = Cstore as the plan sizes it, 40 pF (five 8 pF cap_cmim, 73 um square, as in the
*   doubler), charged by .ic to the armed level 2.00 V x VDD/1.08 (the comparator's armed level, which
*   scales with VDD: where a top-up burst leaves the store; 2.22 V at 1.20 V), through the 0 V ammeter
*   VM. No pump: GUARD stops it once VDD is below VSTORE/2 less a margin (the plan), i.e. from the start
*   of any ramp here, so nothing refills the store (DR-5's case). RREST stands for the rest of the
*   store's power-down load besides the erase driver (the comparator's divider ~20 nA and leakage
*   ~10 nA in the plan's power-down budget; the doubler bench's 42 MOhm less the driver's share):
*   70 MOhm, 30 nA at 2.1 V.
*   ERASE = one row of 16 real bitcell7 cells powered from this VDD, holding alternating data (word line
*   at VSS, bit lines at VDD through 1 kOhm of rppd each), plus the rest of the array's erase-gate load
*   as the erasedrv bench lumps it: 0.34 pF of cmim to HV (a node held at VDD/2 from the bench's source
*   through 2 kOhm and 2 kOhm of rppd) for the other 240 cells, 80 fF of rail wire and 16 fF of cmim for
*   the 16 output latches' erase gates. GUARD = one hv inverter input (the doubler's switch control).
* Measures, for each case C (V, us; the trip is T rising through 0.9 V, VDD reaching 0 is VDD falling
*   through 5 mV as in the whole-circuit measurement):
*   erased_C       1 when every cell's |Q-QB| is below 50 mV within 1 us of VDD reaching 0 and stays
*                  there to the end (2 us after), else 0
*   t_erase_us_C   from VDD reaching 0 until the worst |Q-QB| of the 16 cells falls through 50 mV for
*                  the last time (negative: equal before VDD reached 0); 9.99 if it never stays below
*   vtrip_v_C      VDD at the trip (0 if the driver never trips before the run's end)
*   t_trip_us_C    the trip less VDD reaching 0 (negative: before); 9.99 if no trip
*   erase_low_v_C  ERASE's lowest level from the trip plus 200 ns (the plan's rise budget) until VDD
*                  reaches 0; where VDD reaches 0 sooner, ERASE's lowest from the trip plus 200 ns to
*                  1 us after VDD reaches 0 (the window the erasure row allows); 0 if no trip
*   erase_1us_v_C  ERASE 1 us after VDD reaches 0
*   vstore_trip_v_C  VSTORE at the trip (0 if no trip); vstore_end_v_C  VSTORE at the end of the run
*   dq_end_mv_C    the worst |Q-QB| at the end of the run (mV)
* Solver: the configuration's options; the longest step is set for each case (tmax below: 0.5 ns while
*   the 10 ns ramp runs, 50 ns on the 100 us ramp, 0.5 us on the longer ramps and the hold), and the pacers
*   below hold it near 10 ns or 1 ns only where the detector and its latch switch; the solver's
*   truncation-error control shortens it while ERASE rises. The only breakpoints are the source's PWL
*   corners.
* CPU: docs/ramps.md gives each case's (ss_cold: about 80 s in all; tt: minutes, most of it the 1 ms ramp
*   after its latch lets go).
.include cells/erasedrv.spice
.include cells/bitcell7.spice
.param t0=1u tdn=1n vhold={vdd} thold=1n tfall=10n
.param vst0={2.00*vdd/1.08}
VDDS VDDS 0 PWL(0 {vdd} {t0} {vdd} {t0+tdn} {vhold} {t0+tdn+thold} {vhold} {t0+tdn+thold+tfall} 0 {t0+tdn+thold+tfall+10u} 0)
RDD VDDS VDD 100
XCdd VDD VSS cparasitic c=2p
VSS VSS 0 0
* Cstore 40 pF through the ammeter VM (current out of the cap into VSTORE)
VM CS VSTORE 0
XCs1 CS VSS cap_cmim w=73u l=73u
XCs2 CS VSS cap_cmim w=73u l=73u
XCs3 CS VSS cap_cmim w=73u l=73u
XCs4 CS VSS cap_cmim w=73u l=73u
XCs5 CS VSS cap_cmim w=73u l=73u
RREST VSTORE VSS 70meg
* the driver's VDD pin through an ammeter (its current from VDD)
VMD VDD VDDX 0
.ic v(CS)={vst0} v(VSTORE)={vst0} v(VDD)={vdd} v(ERASE)=0 v(tripped)=0
* a defined start for the driver's logic: untripped, start-up mode ended (the armed state)
.nodeset v(xe.s1)=0 v(xe.s1b)={vst0} v(xe.s1n)={vst0} v(xe.t)=0 v(xe.gn)={vst0} v(GUARD)=0 v(xe.pdn)={vst0} v(xe.pdnb)=0 v(xe.gfs)={vst0} v(xe.chg)=0 v(xe.su)=0 v(xe.sun)={vst0}
Xe VDDX VSTORE ERASE GUARD VSS erasedrv
* ---- ERASE load: one row of 16 bitcell7 (alternating data), the rest of the array lumped
Xc0 BL0 BLB0 WL0 ERASE VDD VSS bitcell7
Xc1 BL1 BLB1 WL0 ERASE VDD VSS bitcell7
Xc2 BL2 BLB2 WL0 ERASE VDD VSS bitcell7
Xc3 BL3 BLB3 WL0 ERASE VDD VSS bitcell7
Xc4 BL4 BLB4 WL0 ERASE VDD VSS bitcell7
Xc5 BL5 BLB5 WL0 ERASE VDD VSS bitcell7
Xc6 BL6 BLB6 WL0 ERASE VDD VSS bitcell7
Xc7 BL7 BLB7 WL0 ERASE VDD VSS bitcell7
Xc8 BL8 BLB8 WL0 ERASE VDD VSS bitcell7
Xc9 BL9 BLB9 WL0 ERASE VDD VSS bitcell7
Xc10 BL10 BLB10 WL0 ERASE VDD VSS bitcell7
Xc11 BL11 BLB11 WL0 ERASE VDD VSS bitcell7
Xc12 BL12 BLB12 WL0 ERASE VDD VSS bitcell7
Xc13 BL13 BLB13 WL0 ERASE VDD VSS bitcell7
Xc14 BL14 BLB14 WL0 ERASE VDD VSS bitcell7
Xc15 BL15 BLB15 WL0 ERASE VDD VSS bitcell7
XRW0 WL0 VSS VSS rppd w=0.5u l=1.9u
XRB0 BL0 VDD VSS rppd w=0.5u l=1.9u
XRBB0 BLB0 VDD VSS rppd w=0.5u l=1.9u
XRB1 BL1 VDD VSS rppd w=0.5u l=1.9u
XRBB1 BLB1 VDD VSS rppd w=0.5u l=1.9u
XRB2 BL2 VDD VSS rppd w=0.5u l=1.9u
XRBB2 BLB2 VDD VSS rppd w=0.5u l=1.9u
XRB3 BL3 VDD VSS rppd w=0.5u l=1.9u
XRBB3 BLB3 VDD VSS rppd w=0.5u l=1.9u
XRB4 BL4 VDD VSS rppd w=0.5u l=1.9u
XRBB4 BLB4 VDD VSS rppd w=0.5u l=1.9u
XRB5 BL5 VDD VSS rppd w=0.5u l=1.9u
XRBB5 BLB5 VDD VSS rppd w=0.5u l=1.9u
XRB6 BL6 VDD VSS rppd w=0.5u l=1.9u
XRBB6 BLB6 VDD VSS rppd w=0.5u l=1.9u
XRB7 BL7 VDD VSS rppd w=0.5u l=1.9u
XRBB7 BLB7 VDD VSS rppd w=0.5u l=1.9u
XRB8 BL8 VDD VSS rppd w=0.5u l=1.9u
XRBB8 BLB8 VDD VSS rppd w=0.5u l=1.9u
XRB9 BL9 VDD VSS rppd w=0.5u l=1.9u
XRBB9 BLB9 VDD VSS rppd w=0.5u l=1.9u
XRB10 BL10 VDD VSS rppd w=0.5u l=1.9u
XRBB10 BLB10 VDD VSS rppd w=0.5u l=1.9u
XRB11 BL11 VDD VSS rppd w=0.5u l=1.9u
XRBB11 BLB11 VDD VSS rppd w=0.5u l=1.9u
XRB12 BL12 VDD VSS rppd w=0.5u l=1.9u
XRBB12 BLB12 VDD VSS rppd w=0.5u l=1.9u
XRB13 BL13 VDD VSS rppd w=0.5u l=1.9u
XRBB13 BLB13 VDD VSS rppd w=0.5u l=1.9u
XRB14 BL14 VDD VSS rppd w=0.5u l=1.9u
XRBB14 BLB14 VDD VSS rppd w=0.5u l=1.9u
XRB15 BL15 VDD VSS rppd w=0.5u l=1.9u
XRBB15 BLB15 VDD VSS rppd w=0.5u l=1.9u
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)=0 v(xc7.qb)={vdd}
+ v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}
RH1 VDDS HV 2k
XRH2 HV VSS VSS rppd w=0.5u l=3.8u
XCh ERASE HV cap_cmim w=14.9u l=14.9u
XCer ERASE VSS cparasitic c=80f
XCl ERASE VSS cap_cmim w=3.3u l=3.3u
* GUARD load: the doubler's switch control, one hv inverter input
XGP GL GUARD VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XGN GL GUARD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
* ---- pacers (bench-only nodes, after benches/macro_pins.sp: a sine current into 1 pF holds ngspice's
* step under about a tenth of its period through the truncation-error control; they touch no node of
* the circuit). Without them the slow cases stopped at "timestep too small" just above the trip (tt:
* VDD 1.04-1.05 V on the 100 us and 1 ms ramps and on the way down to the hold), where the detector's
* output DM leaves VDD and the latch is set, entered with a long step (docs/ramps.md).
* pace: while VDD falls (the PWL's ramps, by time), before the first trip, with DM between 0.45 V and
*   VDD less 30 mV (the detector's transition): 10 MHz, a step of about 10 ns
Bpa1 0 pa1 I = (u(time-t0)*u(t0+tdn-time) + u(time-t0-tdn-thold)*u(t0+tdn+thold+tfall-time)) * u(0.5 - v(tripped)) * u(v(VDD) - v(xe.dm) - 0.03) * u(v(xe.dm) - 0.45) * 31.4u * sin(6.2831853e7 * time)
Cpa1 pa1 0 1p
Rpa1 pa1 0 1meg
Bpa2 0 pa2 I = (u(time-t0)*u(t0+tdn-time) + u(time-t0-tdn-thold)*u(t0+tdn+thold+tfall-time)) * u(0.5 - v(tripped)) * u(v(VDD) - v(xe.dm) - 0.03) * u(v(xe.dm) - 0.45) * 31.4u * cos(6.2831853e7 * time)
Cpa2 pa2 0 1p
Rpa2 pa2 0 1meg
* latch: while the set input DMB is above VDD/2 and T is still below 0.9 V, before the first trip (the
*   trip's latch deciding against its reset): 100 MHz, a step of about 1 ns. TRIPPED remembers the
*   first trip (charged once T is up, never discharged), so that the window does not reopen if the
*   latch is reset again with DMB still high (a store drained low lowers the trip under VDD; the latch
*   then sits set and reset at once for the rest of the ramp)
Bmem 0 tripped I = u(v(xe.t) - 0.9) * u(1 - v(tripped)) * 1u
Cmem tripped 0 1p
Rmem tripped 0 1e12
Bpl1 0 pl1 I = u(v(xe.dmb) - 0.5*v(VDD)) * u(0.9 - v(xe.t)) * u(0.5 - v(tripped)) * u(v(VDD) - 0.3) * 0.314m * sin(6.2831853e8 * time)
Cpl1 pl1 0 1p
Rpl1 pl1 0 1meg
Bpl2 0 pl2 I = u(v(xe.dmb) - 0.5*v(VDD)) * u(0.9 - v(xe.t)) * u(0.5 - v(tripped)) * u(v(VDD) - 0.3) * 0.314m * cos(6.2831853e8 * time)
Cpl2 pl2 0 1p
Rpl2 pl2 0 1meg
* release: once tripped, while DM is between 0.5 and 0.85 V and more than 30 mV under VDD (the reset
*   input DMR rising and the set input DMB falling: a store drained low lowers the trip under VDD and
*   the latch lets go, at tt on the 1 ms ramp 3 us after the trip, where a 0.26 us step stopped the
*   run): 10 MHz, a step of about 10 ns (at 100 MHz the tt run took 15 CPU-minutes, DM hanging in the
*   window for 200 us, and stopped at the same place, 361 against 355 us)
Bpr1 0 pr1 I = u(v(tripped) - 0.5) * u(v(xe.dm) - 0.5) * u(0.85 - v(xe.dm)) * u(v(VDD) - v(xe.dm) - 0.03) * u(v(VDD) - 0.3) * 31.4u * sin(6.2831853e7 * time)
Cpr1 pr1 0 1p
Rpr1 pr1 0 1meg
Bpr2 0 pr2 I = u(v(tripped) - 0.5) * u(v(xe.dm) - 0.5) * u(0.85 - v(xe.dm)) * u(v(VDD) - v(xe.dm) - 0.03) * u(v(VDD) - 0.3) * 31.4u * cos(6.2831853e7 * time)
Cpr2 pr2 0 1p
Rpr2 pr2 0 1meg
.save v(VDD) v(ERASE) v(VSTORE) v(xe.t) v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb) v(xc2.q) v(xc2.qb) v(xc3.q) v(xc3.qb) v(xc4.q) v(xc4.qb) v(xc5.q) v(xc5.qb) v(xc6.q) v(xc6.qb) v(xc7.q) v(xc7.qb) v(xc8.q) v(xc8.qb) v(xc9.q) v(xc9.qb) v(xc10.q) v(xc10.qb) v(xc11.q) v(xc11.qb) v(xc12.q) v(xc12.qb) v(xc13.q) v(xc13.qb) v(xc14.q) v(xc14.qb) v(xc15.q) v(xc15.qb)
.control
set rndseed=1
rusage cputime
* ---- case r10n
let tdnv = 1n
let tholdv = 1n
alterparam tfall = 10n
reset
let tstopv = 1u + tdnv + tholdv + 1e-8 + 2u
tran 1n $&tstopv 0 0.5n
let d0 = abs(v(xc0.q) - v(xc0.qb))
let d1 = abs(v(xc1.q) - v(xc1.qb))
let d2 = abs(v(xc2.q) - v(xc2.qb))
let d3 = abs(v(xc3.q) - v(xc3.qb))
let d4 = abs(v(xc4.q) - v(xc4.qb))
let d5 = abs(v(xc5.q) - v(xc5.qb))
let d6 = abs(v(xc6.q) - v(xc6.qb))
let d7 = abs(v(xc7.q) - v(xc7.qb))
let d8 = abs(v(xc8.q) - v(xc8.qb))
let d9 = abs(v(xc9.q) - v(xc9.qb))
let d10 = abs(v(xc10.q) - v(xc10.qb))
let d11 = abs(v(xc11.q) - v(xc11.qb))
let d12 = abs(v(xc12.q) - v(xc12.qb))
let d13 = abs(v(xc13.q) - v(xc13.qb))
let d14 = abs(v(xc14.q) - v(xc14.qb))
let d15 = abs(v(xc15.q) - v(xc15.qb))
let dmax = d0
let dmax = 0.5*(dmax + d1 + abs(dmax - d1))
let dmax = 0.5*(dmax + d2 + abs(dmax - d2))
let dmax = 0.5*(dmax + d3 + abs(dmax - d3))
let dmax = 0.5*(dmax + d4 + abs(dmax - d4))
let dmax = 0.5*(dmax + d5 + abs(dmax - d5))
let dmax = 0.5*(dmax + d6 + abs(dmax - d6))
let dmax = 0.5*(dmax + d7 + abs(dmax - d7))
let dmax = 0.5*(dmax + d8 + abs(dmax - d8))
let dmax = 0.5*(dmax + d9 + abs(dmax - d9))
let dmax = 0.5*(dmax + d10 + abs(dmax - d10))
let dmax = 0.5*(dmax + d11 + abs(dmax - d11))
let dmax = 0.5*(dmax + d12 + abs(dmax - d12))
let dmax = 0.5*(dmax + d13 + abs(dmax - d13))
let dmax = 0.5*(dmax + d14 + abs(dmax - d14))
let dmax = 0.5*(dmax + d15 + abs(dmax - d15))
meas tran tz when v(VDD)=0.005 fall=1
let tzv = tz
let tendv = tstopv - 1n
meas tran dend find dmax at=$&tendv
let dq_end_mv_r10n = 1000*dend
let t_erase_us_r10n = 9.99
let erased_r10n = 0
if dend < 0.05
  meas tran tl when dmax=0.05 fall=LAST
  let t_erase_us_r10n = (tl - tzv)*1e6
  if tl le tzv + 1u
    let erased_r10n = 1
  end
end
meas tran tmx max v(xe.t)
let vtrip_v_r10n = 0
let t_trip_us_r10n = 9.99
let erase_low_v_r10n = 0
let vstore_trip_v_r10n = 0
if tmx > 0.9
  meas tran ttr when v(xe.t)=0.9 rise=1
  meas tran vtr find v(VDD) when v(xe.t)=0.9 rise=1
  meas tran vstr find v(VSTORE) when v(xe.t)=0.9 rise=1
  let vtrip_v_r10n = vtr
  let vstore_trip_v_r10n = vstr
  let t_trip_us_r10n = (ttr - tzv)*1e6
  let tl1 = ttr + 200n
  let tl2 = tzv
  if tl2 le tl1 + 1n
    let tl2 = tzv + 1u
  end
  if tl2 > tl1 + 1n
    meas tran elw min v(ERASE) from=$&tl1 to=$&tl2
    let erase_low_v_r10n = elw
  end
end
let t1v = tzv + 1u
meas tran e1 find v(ERASE) at=$&t1v
let erase_1us_v_r10n = e1
meas tran vse find v(VSTORE) at=$&tendv
let vstore_end_v_r10n = vse
echo "erased_r10n = $&erased_r10n"
echo "t_erase_us_r10n = $&t_erase_us_r10n"
echo "vtrip_v_r10n = $&vtrip_v_r10n"
echo "t_trip_us_r10n = $&t_trip_us_r10n"
echo "erase_low_v_r10n = $&erase_low_v_r10n"
echo "erase_1us_v_r10n = $&erase_1us_v_r10n"
echo "vstore_trip_v_r10n = $&vstore_trip_v_r10n"
echo "vstore_end_v_r10n = $&vstore_end_v_r10n"
echo "dq_end_mv_r10n = $&dq_end_mv_r10n"
rusage cputime
* ---- case r100u
let tdnv = 1n
let tholdv = 1n
alterparam tfall = 100u
reset
let tstopv = 1u + tdnv + tholdv + 1e-4 + 2u
tran 1n $&tstopv 0 50n
let d0 = abs(v(xc0.q) - v(xc0.qb))
let d1 = abs(v(xc1.q) - v(xc1.qb))
let d2 = abs(v(xc2.q) - v(xc2.qb))
let d3 = abs(v(xc3.q) - v(xc3.qb))
let d4 = abs(v(xc4.q) - v(xc4.qb))
let d5 = abs(v(xc5.q) - v(xc5.qb))
let d6 = abs(v(xc6.q) - v(xc6.qb))
let d7 = abs(v(xc7.q) - v(xc7.qb))
let d8 = abs(v(xc8.q) - v(xc8.qb))
let d9 = abs(v(xc9.q) - v(xc9.qb))
let d10 = abs(v(xc10.q) - v(xc10.qb))
let d11 = abs(v(xc11.q) - v(xc11.qb))
let d12 = abs(v(xc12.q) - v(xc12.qb))
let d13 = abs(v(xc13.q) - v(xc13.qb))
let d14 = abs(v(xc14.q) - v(xc14.qb))
let d15 = abs(v(xc15.q) - v(xc15.qb))
let dmax = d0
let dmax = 0.5*(dmax + d1 + abs(dmax - d1))
let dmax = 0.5*(dmax + d2 + abs(dmax - d2))
let dmax = 0.5*(dmax + d3 + abs(dmax - d3))
let dmax = 0.5*(dmax + d4 + abs(dmax - d4))
let dmax = 0.5*(dmax + d5 + abs(dmax - d5))
let dmax = 0.5*(dmax + d6 + abs(dmax - d6))
let dmax = 0.5*(dmax + d7 + abs(dmax - d7))
let dmax = 0.5*(dmax + d8 + abs(dmax - d8))
let dmax = 0.5*(dmax + d9 + abs(dmax - d9))
let dmax = 0.5*(dmax + d10 + abs(dmax - d10))
let dmax = 0.5*(dmax + d11 + abs(dmax - d11))
let dmax = 0.5*(dmax + d12 + abs(dmax - d12))
let dmax = 0.5*(dmax + d13 + abs(dmax - d13))
let dmax = 0.5*(dmax + d14 + abs(dmax - d14))
let dmax = 0.5*(dmax + d15 + abs(dmax - d15))
meas tran tz when v(VDD)=0.005 fall=1
let tzv = tz
let tendv = tstopv - 1n
meas tran dend find dmax at=$&tendv
let dq_end_mv_r100u = 1000*dend
let t_erase_us_r100u = 9.99
let erased_r100u = 0
if dend < 0.05
  meas tran tl when dmax=0.05 fall=LAST
  let t_erase_us_r100u = (tl - tzv)*1e6
  if tl le tzv + 1u
    let erased_r100u = 1
  end
end
meas tran tmx max v(xe.t)
let vtrip_v_r100u = 0
let t_trip_us_r100u = 9.99
let erase_low_v_r100u = 0
let vstore_trip_v_r100u = 0
if tmx > 0.9
  meas tran ttr when v(xe.t)=0.9 rise=1
  meas tran vtr find v(VDD) when v(xe.t)=0.9 rise=1
  meas tran vstr find v(VSTORE) when v(xe.t)=0.9 rise=1
  let vtrip_v_r100u = vtr
  let vstore_trip_v_r100u = vstr
  let t_trip_us_r100u = (ttr - tzv)*1e6
  let tl1 = ttr + 200n
  let tl2 = tzv
  if tl2 le tl1 + 1n
    let tl2 = tzv + 1u
  end
  if tl2 > tl1 + 1n
    meas tran elw min v(ERASE) from=$&tl1 to=$&tl2
    let erase_low_v_r100u = elw
  end
end
let t1v = tzv + 1u
meas tran e1 find v(ERASE) at=$&t1v
let erase_1us_v_r100u = e1
meas tran vse find v(VSTORE) at=$&tendv
let vstore_end_v_r100u = vse
echo "erased_r100u = $&erased_r100u"
echo "t_erase_us_r100u = $&t_erase_us_r100u"
echo "vtrip_v_r100u = $&vtrip_v_r100u"
echo "t_trip_us_r100u = $&t_trip_us_r100u"
echo "erase_low_v_r100u = $&erase_low_v_r100u"
echo "erase_1us_v_r100u = $&erase_1us_v_r100u"
echo "vstore_trip_v_r100u = $&vstore_trip_v_r100u"
echo "vstore_end_v_r100u = $&vstore_end_v_r100u"
echo "dq_end_mv_r100u = $&dq_end_mv_r100u"
* the hold's level, kept in a variable for the hold's run (a vector stays in its own plot)
let vh = vtrip_v_r100u + 0.02
if vtrip_v_r100u eq 0
  let vh = 1.0
  echo "hold: r100u did not trip; held at 1.0 V"
end
set vhold_set = $&vh
echo "vhold_v = $&vh"
rusage cputime
* ---- case r300u
let tdnv = 1n
let tholdv = 1n
alterparam tfall = 300u
reset
let tstopv = 1u + tdnv + tholdv + 3e-4 + 2u
tran 1n $&tstopv 0 0.5u
let d0 = abs(v(xc0.q) - v(xc0.qb))
let d1 = abs(v(xc1.q) - v(xc1.qb))
let d2 = abs(v(xc2.q) - v(xc2.qb))
let d3 = abs(v(xc3.q) - v(xc3.qb))
let d4 = abs(v(xc4.q) - v(xc4.qb))
let d5 = abs(v(xc5.q) - v(xc5.qb))
let d6 = abs(v(xc6.q) - v(xc6.qb))
let d7 = abs(v(xc7.q) - v(xc7.qb))
let d8 = abs(v(xc8.q) - v(xc8.qb))
let d9 = abs(v(xc9.q) - v(xc9.qb))
let d10 = abs(v(xc10.q) - v(xc10.qb))
let d11 = abs(v(xc11.q) - v(xc11.qb))
let d12 = abs(v(xc12.q) - v(xc12.qb))
let d13 = abs(v(xc13.q) - v(xc13.qb))
let d14 = abs(v(xc14.q) - v(xc14.qb))
let d15 = abs(v(xc15.q) - v(xc15.qb))
let dmax = d0
let dmax = 0.5*(dmax + d1 + abs(dmax - d1))
let dmax = 0.5*(dmax + d2 + abs(dmax - d2))
let dmax = 0.5*(dmax + d3 + abs(dmax - d3))
let dmax = 0.5*(dmax + d4 + abs(dmax - d4))
let dmax = 0.5*(dmax + d5 + abs(dmax - d5))
let dmax = 0.5*(dmax + d6 + abs(dmax - d6))
let dmax = 0.5*(dmax + d7 + abs(dmax - d7))
let dmax = 0.5*(dmax + d8 + abs(dmax - d8))
let dmax = 0.5*(dmax + d9 + abs(dmax - d9))
let dmax = 0.5*(dmax + d10 + abs(dmax - d10))
let dmax = 0.5*(dmax + d11 + abs(dmax - d11))
let dmax = 0.5*(dmax + d12 + abs(dmax - d12))
let dmax = 0.5*(dmax + d13 + abs(dmax - d13))
let dmax = 0.5*(dmax + d14 + abs(dmax - d14))
let dmax = 0.5*(dmax + d15 + abs(dmax - d15))
meas tran tz when v(VDD)=0.005 fall=1
let tzv = tz
let tendv = tstopv - 1n
meas tran dend find dmax at=$&tendv
let dq_end_mv_r300u = 1000*dend
let t_erase_us_r300u = 9.99
let erased_r300u = 0
if dend < 0.05
  meas tran tl when dmax=0.05 fall=LAST
  let t_erase_us_r300u = (tl - tzv)*1e6
  if tl le tzv + 1u
    let erased_r300u = 1
  end
end
meas tran tmx max v(xe.t)
let vtrip_v_r300u = 0
let t_trip_us_r300u = 9.99
let erase_low_v_r300u = 0
let vstore_trip_v_r300u = 0
if tmx > 0.9
  meas tran ttr when v(xe.t)=0.9 rise=1
  meas tran vtr find v(VDD) when v(xe.t)=0.9 rise=1
  meas tran vstr find v(VSTORE) when v(xe.t)=0.9 rise=1
  let vtrip_v_r300u = vtr
  let vstore_trip_v_r300u = vstr
  let t_trip_us_r300u = (ttr - tzv)*1e6
  let tl1 = ttr + 200n
  let tl2 = tzv
  if tl2 le tl1 + 1n
    let tl2 = tzv + 1u
  end
  if tl2 > tl1 + 1n
    meas tran elw min v(ERASE) from=$&tl1 to=$&tl2
    let erase_low_v_r300u = elw
  end
end
let t1v = tzv + 1u
meas tran e1 find v(ERASE) at=$&t1v
let erase_1us_v_r300u = e1
meas tran vse find v(VSTORE) at=$&tendv
let vstore_end_v_r300u = vse
echo "erased_r300u = $&erased_r300u"
echo "t_erase_us_r300u = $&t_erase_us_r300u"
echo "vtrip_v_r300u = $&vtrip_v_r300u"
echo "t_trip_us_r300u = $&t_trip_us_r300u"
echo "erase_low_v_r300u = $&erase_low_v_r300u"
echo "erase_1us_v_r300u = $&erase_1us_v_r300u"
echo "vstore_trip_v_r300u = $&vstore_trip_v_r300u"
echo "vstore_end_v_r300u = $&vstore_end_v_r300u"
echo "dq_end_mv_r300u = $&dq_end_mv_r300u"
rusage cputime
* ---- case r500u
let tdnv = 1n
let tholdv = 1n
alterparam tfall = 500u
reset
let tstopv = 1u + tdnv + tholdv + 5e-4 + 2u
tran 1n $&tstopv 0 0.5u
let d0 = abs(v(xc0.q) - v(xc0.qb))
let d1 = abs(v(xc1.q) - v(xc1.qb))
let d2 = abs(v(xc2.q) - v(xc2.qb))
let d3 = abs(v(xc3.q) - v(xc3.qb))
let d4 = abs(v(xc4.q) - v(xc4.qb))
let d5 = abs(v(xc5.q) - v(xc5.qb))
let d6 = abs(v(xc6.q) - v(xc6.qb))
let d7 = abs(v(xc7.q) - v(xc7.qb))
let d8 = abs(v(xc8.q) - v(xc8.qb))
let d9 = abs(v(xc9.q) - v(xc9.qb))
let d10 = abs(v(xc10.q) - v(xc10.qb))
let d11 = abs(v(xc11.q) - v(xc11.qb))
let d12 = abs(v(xc12.q) - v(xc12.qb))
let d13 = abs(v(xc13.q) - v(xc13.qb))
let d14 = abs(v(xc14.q) - v(xc14.qb))
let d15 = abs(v(xc15.q) - v(xc15.qb))
let dmax = d0
let dmax = 0.5*(dmax + d1 + abs(dmax - d1))
let dmax = 0.5*(dmax + d2 + abs(dmax - d2))
let dmax = 0.5*(dmax + d3 + abs(dmax - d3))
let dmax = 0.5*(dmax + d4 + abs(dmax - d4))
let dmax = 0.5*(dmax + d5 + abs(dmax - d5))
let dmax = 0.5*(dmax + d6 + abs(dmax - d6))
let dmax = 0.5*(dmax + d7 + abs(dmax - d7))
let dmax = 0.5*(dmax + d8 + abs(dmax - d8))
let dmax = 0.5*(dmax + d9 + abs(dmax - d9))
let dmax = 0.5*(dmax + d10 + abs(dmax - d10))
let dmax = 0.5*(dmax + d11 + abs(dmax - d11))
let dmax = 0.5*(dmax + d12 + abs(dmax - d12))
let dmax = 0.5*(dmax + d13 + abs(dmax - d13))
let dmax = 0.5*(dmax + d14 + abs(dmax - d14))
let dmax = 0.5*(dmax + d15 + abs(dmax - d15))
meas tran tz when v(VDD)=0.005 fall=1
let tzv = tz
let tendv = tstopv - 1n
meas tran dend find dmax at=$&tendv
let dq_end_mv_r500u = 1000*dend
let t_erase_us_r500u = 9.99
let erased_r500u = 0
if dend < 0.05
  meas tran tl when dmax=0.05 fall=LAST
  let t_erase_us_r500u = (tl - tzv)*1e6
  if tl le tzv + 1u
    let erased_r500u = 1
  end
end
meas tran tmx max v(xe.t)
let vtrip_v_r500u = 0
let t_trip_us_r500u = 9.99
let erase_low_v_r500u = 0
let vstore_trip_v_r500u = 0
if tmx > 0.9
  meas tran ttr when v(xe.t)=0.9 rise=1
  meas tran vtr find v(VDD) when v(xe.t)=0.9 rise=1
  meas tran vstr find v(VSTORE) when v(xe.t)=0.9 rise=1
  let vtrip_v_r500u = vtr
  let vstore_trip_v_r500u = vstr
  let t_trip_us_r500u = (ttr - tzv)*1e6
  let tl1 = ttr + 200n
  let tl2 = tzv
  if tl2 le tl1 + 1n
    let tl2 = tzv + 1u
  end
  if tl2 > tl1 + 1n
    meas tran elw min v(ERASE) from=$&tl1 to=$&tl2
    let erase_low_v_r500u = elw
  end
end
let t1v = tzv + 1u
meas tran e1 find v(ERASE) at=$&t1v
let erase_1us_v_r500u = e1
meas tran vse find v(VSTORE) at=$&tendv
let vstore_end_v_r500u = vse
echo "erased_r500u = $&erased_r500u"
echo "t_erase_us_r500u = $&t_erase_us_r500u"
echo "vtrip_v_r500u = $&vtrip_v_r500u"
echo "t_trip_us_r500u = $&t_trip_us_r500u"
echo "erase_low_v_r500u = $&erase_low_v_r500u"
echo "erase_1us_v_r500u = $&erase_1us_v_r500u"
echo "vstore_trip_v_r500u = $&vstore_trip_v_r500u"
echo "vstore_end_v_r500u = $&vstore_end_v_r500u"
echo "dq_end_mv_r500u = $&dq_end_mv_r500u"
rusage cputime
* ---- case r1m
let tdnv = 1n
let tholdv = 1n
alterparam tfall = 1m
reset
let tstopv = 1u + tdnv + tholdv + 1e-3 + 2u
tran 1n $&tstopv 0 0.5u
let d0 = abs(v(xc0.q) - v(xc0.qb))
let d1 = abs(v(xc1.q) - v(xc1.qb))
let d2 = abs(v(xc2.q) - v(xc2.qb))
let d3 = abs(v(xc3.q) - v(xc3.qb))
let d4 = abs(v(xc4.q) - v(xc4.qb))
let d5 = abs(v(xc5.q) - v(xc5.qb))
let d6 = abs(v(xc6.q) - v(xc6.qb))
let d7 = abs(v(xc7.q) - v(xc7.qb))
let d8 = abs(v(xc8.q) - v(xc8.qb))
let d9 = abs(v(xc9.q) - v(xc9.qb))
let d10 = abs(v(xc10.q) - v(xc10.qb))
let d11 = abs(v(xc11.q) - v(xc11.qb))
let d12 = abs(v(xc12.q) - v(xc12.qb))
let d13 = abs(v(xc13.q) - v(xc13.qb))
let d14 = abs(v(xc14.q) - v(xc14.qb))
let d15 = abs(v(xc15.q) - v(xc15.qb))
let dmax = d0
let dmax = 0.5*(dmax + d1 + abs(dmax - d1))
let dmax = 0.5*(dmax + d2 + abs(dmax - d2))
let dmax = 0.5*(dmax + d3 + abs(dmax - d3))
let dmax = 0.5*(dmax + d4 + abs(dmax - d4))
let dmax = 0.5*(dmax + d5 + abs(dmax - d5))
let dmax = 0.5*(dmax + d6 + abs(dmax - d6))
let dmax = 0.5*(dmax + d7 + abs(dmax - d7))
let dmax = 0.5*(dmax + d8 + abs(dmax - d8))
let dmax = 0.5*(dmax + d9 + abs(dmax - d9))
let dmax = 0.5*(dmax + d10 + abs(dmax - d10))
let dmax = 0.5*(dmax + d11 + abs(dmax - d11))
let dmax = 0.5*(dmax + d12 + abs(dmax - d12))
let dmax = 0.5*(dmax + d13 + abs(dmax - d13))
let dmax = 0.5*(dmax + d14 + abs(dmax - d14))
let dmax = 0.5*(dmax + d15 + abs(dmax - d15))
meas tran tz when v(VDD)=0.005 fall=1
let tzv = tz
let tendv = tstopv - 1n
meas tran dend find dmax at=$&tendv
let dq_end_mv_r1m = 1000*dend
let t_erase_us_r1m = 9.99
let erased_r1m = 0
if dend < 0.05
  meas tran tl when dmax=0.05 fall=LAST
  let t_erase_us_r1m = (tl - tzv)*1e6
  if tl le tzv + 1u
    let erased_r1m = 1
  end
end
meas tran tmx max v(xe.t)
let vtrip_v_r1m = 0
let t_trip_us_r1m = 9.99
let erase_low_v_r1m = 0
let vstore_trip_v_r1m = 0
if tmx > 0.9
  meas tran ttr when v(xe.t)=0.9 rise=1
  meas tran vtr find v(VDD) when v(xe.t)=0.9 rise=1
  meas tran vstr find v(VSTORE) when v(xe.t)=0.9 rise=1
  let vtrip_v_r1m = vtr
  let vstore_trip_v_r1m = vstr
  let t_trip_us_r1m = (ttr - tzv)*1e6
  let tl1 = ttr + 200n
  let tl2 = tzv
  if tl2 le tl1 + 1n
    let tl2 = tzv + 1u
  end
  if tl2 > tl1 + 1n
    meas tran elw min v(ERASE) from=$&tl1 to=$&tl2
    let erase_low_v_r1m = elw
  end
end
let t1v = tzv + 1u
meas tran e1 find v(ERASE) at=$&t1v
let erase_1us_v_r1m = e1
meas tran vse find v(VSTORE) at=$&tendv
let vstore_end_v_r1m = vse
echo "erased_r1m = $&erased_r1m"
echo "t_erase_us_r1m = $&t_erase_us_r1m"
echo "vtrip_v_r1m = $&vtrip_v_r1m"
echo "t_trip_us_r1m = $&t_trip_us_r1m"
echo "erase_low_v_r1m = $&erase_low_v_r1m"
echo "erase_1us_v_r1m = $&erase_1us_v_r1m"
echo "vstore_trip_v_r1m = $&vstore_trip_v_r1m"
echo "vstore_end_v_r1m = $&vstore_end_v_r1m"
echo "dq_end_mv_r1m = $&dq_end_mv_r1m"
rusage cputime
* ---- case hold
* 20 mV above the trip that r100u measured; VDD falls to it in 1 us, held 1 ms
alterparam vhold = $vhold_set
alterparam tdn = 1u
alterparam thold = 1m
let tdnv = 1u
let tholdv = 1m
alterparam tfall = 1u
reset
let tstopv = 1u + tdnv + tholdv + 1e-6 + 2u
tran 1n $&tstopv 0 0.5u
let d0 = abs(v(xc0.q) - v(xc0.qb))
let d1 = abs(v(xc1.q) - v(xc1.qb))
let d2 = abs(v(xc2.q) - v(xc2.qb))
let d3 = abs(v(xc3.q) - v(xc3.qb))
let d4 = abs(v(xc4.q) - v(xc4.qb))
let d5 = abs(v(xc5.q) - v(xc5.qb))
let d6 = abs(v(xc6.q) - v(xc6.qb))
let d7 = abs(v(xc7.q) - v(xc7.qb))
let d8 = abs(v(xc8.q) - v(xc8.qb))
let d9 = abs(v(xc9.q) - v(xc9.qb))
let d10 = abs(v(xc10.q) - v(xc10.qb))
let d11 = abs(v(xc11.q) - v(xc11.qb))
let d12 = abs(v(xc12.q) - v(xc12.qb))
let d13 = abs(v(xc13.q) - v(xc13.qb))
let d14 = abs(v(xc14.q) - v(xc14.qb))
let d15 = abs(v(xc15.q) - v(xc15.qb))
let dmax = d0
let dmax = 0.5*(dmax + d1 + abs(dmax - d1))
let dmax = 0.5*(dmax + d2 + abs(dmax - d2))
let dmax = 0.5*(dmax + d3 + abs(dmax - d3))
let dmax = 0.5*(dmax + d4 + abs(dmax - d4))
let dmax = 0.5*(dmax + d5 + abs(dmax - d5))
let dmax = 0.5*(dmax + d6 + abs(dmax - d6))
let dmax = 0.5*(dmax + d7 + abs(dmax - d7))
let dmax = 0.5*(dmax + d8 + abs(dmax - d8))
let dmax = 0.5*(dmax + d9 + abs(dmax - d9))
let dmax = 0.5*(dmax + d10 + abs(dmax - d10))
let dmax = 0.5*(dmax + d11 + abs(dmax - d11))
let dmax = 0.5*(dmax + d12 + abs(dmax - d12))
let dmax = 0.5*(dmax + d13 + abs(dmax - d13))
let dmax = 0.5*(dmax + d14 + abs(dmax - d14))
let dmax = 0.5*(dmax + d15 + abs(dmax - d15))
meas tran tz when v(VDD)=0.005 fall=1
let tzv = tz
let tendv = tstopv - 1n
meas tran dend find dmax at=$&tendv
let dq_end_mv_hold = 1000*dend
let t_erase_us_hold = 9.99
let erased_hold = 0
if dend < 0.05
  meas tran tl when dmax=0.05 fall=LAST
  let t_erase_us_hold = (tl - tzv)*1e6
  if tl le tzv + 1u
    let erased_hold = 1
  end
end
meas tran tmx max v(xe.t)
let vtrip_v_hold = 0
let t_trip_us_hold = 9.99
let erase_low_v_hold = 0
let vstore_trip_v_hold = 0
if tmx > 0.9
  meas tran ttr when v(xe.t)=0.9 rise=1
  meas tran vtr find v(VDD) when v(xe.t)=0.9 rise=1
  meas tran vstr find v(VSTORE) when v(xe.t)=0.9 rise=1
  let vtrip_v_hold = vtr
  let vstore_trip_v_hold = vstr
  let t_trip_us_hold = (ttr - tzv)*1e6
  let tl1 = ttr + 200n
  let tl2 = tzv
  if tl2 le tl1 + 1n
    let tl2 = tzv + 1u
  end
  if tl2 > tl1 + 1n
    meas tran elw min v(ERASE) from=$&tl1 to=$&tl2
    let erase_low_v_hold = elw
  end
end
let t1v = tzv + 1u
meas tran e1 find v(ERASE) at=$&t1v
let erase_1us_v_hold = e1
meas tran vse find v(VSTORE) at=$&tendv
let vstore_end_v_hold = vse
echo "erased_hold = $&erased_hold"
echo "t_erase_us_hold = $&t_erase_us_hold"
echo "vtrip_v_hold = $&vtrip_v_hold"
echo "t_trip_us_hold = $&t_trip_us_hold"
echo "erase_low_v_hold = $&erase_low_v_hold"
echo "erase_1us_v_hold = $&erase_1us_v_hold"
echo "vstore_trip_v_hold = $&vstore_trip_v_hold"
echo "vstore_end_v_hold = $&vstore_end_v_hold"
echo "dq_end_mv_hold = $&dq_end_mv_hold"
rusage cputime
.endc
.end
