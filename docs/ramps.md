# Slow power losses: the ramps (design review DR-5)

Design review DR-5: a slow ramp, or a brown-out held just above the trip, can leave the key, because
nothing refills the store while VDD falls and the trip may come with too little charge. The review asks
for a recorded make target with 10 ns, 100 us and 1 ms ramps and a 1 ms hold 20 mV above the trip, and the
longest ramp that still erases for the datasheet. This file records that run; design failures found here
are items C5-C8 of docs/failures.md (section "Crossings and ramps").

## The deck

benches/ramps.sp (its header gives every detail): the erase driver (cells/erasedrv.spice) powered from a
40 pF store (five 8 pF cmim, as in the doubler), charged by .ic to the armed level, 2.00 V x VDD/1.08
(2.22 V at tt, 2.00 V at ss_cold: where a top-up burst leaves the store); 70 MOhm beside the driver for
the rest of the store's power-down load (comparator divider and leakage, the plan's budget); no pump (the
plan's GUARD stops it as soon as VDD falls). ERASE carries one row of 16 bitcell7 cells holding
alternating data from this VDD, the other 240 cells' erase gates lumped as in the erasedrv bench (0.34 pF
to a VDD/2 node), the rail's wire and the 16 output latches' gates. VDD comes from the bench's source
through 100 Ohm with 2 pF for the rest of the macro. Six transients in one run:

| case | VDD |
|---|---|
| r10n | from the corner's VDD to 0 in 10 ns, held at 0 for 2 us |
| r100u | to 0 in 100 us |
| r300u, r500u | to 0 in 300 us, 500 us (between the review's ramps, to bracket the longest one that erases) |
| r1m | to 0 in 1 ms |
| hold | to vtrip_v_r100u + 20 mV in 1 us (the trip that r100u measured with this store, whose level moves the trip), held 1 ms, then to 0 in 1 us (the specification's ramp) |

Figures for each case (the case's name ends the figure's name): erased (1 when every cell's |Q-QB| is
below 50 mV within 1 us of VDD reaching 0, i.e. VDD falling through 5 mV, and stays so to the end),
t_erase_us (from VDD reaching 0 to the last time the worst |Q-QB| falls through 50 mV; negative: before),
vtrip_v and t_trip_us (VDD at the trip, T rising through 0.9 V, and its time against VDD reaching 0),
erase_low_v (ERASE's lowest from the trip plus 200 ns, the plan's rise budget, until VDD reaches 0),
erase_1us_v (ERASE 1 us after VDD reaches 0), vstore_trip_v, vstore_end_v, dq_end_mv.

The hold's level comes from the deck's own 100 us ramp, not from the erasedrv bench: the trip moves with
the store (C7), the erasedrv bench starts from the sag level (1.90 V) and its 100 us run stops at tt. At
ss_cold the two agree: 0.974 V in the erasedrv bench (trip_window_slow, signoff/pending) and 0.976 V here.

Step: the longest step is 0.5 ns on the 10 ns ramp, 50 ns on the 100 us ramp and 0.5 us on the longer
ramps and the hold; bench-only pacer nodes (as in the whole-circuit decks) hold it near 10 ns while the
detector's output DM leaves VDD on a falling ramp and while the latch lets go, and near 1 ns while the
trip's latch decides. Without them the 100 us ramp, the 1 ms ramp and the way down to the hold stopped at
"timestep too small" at tt with VDD at 1.04-1.05 V, where the latch's set input rises (the erasedrv
bench's own 100 us run stops there at tt too). Breakpoints: only the source's PWL corners.

## Command

    make ramps

runs `signoff sim signoff/crossings.toml ramps --corner C --samples 0 --out build/ramps/C` for C = tt and
ss_cold side by side (one thread each; the targets build/ramps/tt.sim and build/ramps/ss_cold.sim) and
prints each run's figures from its log (the target exits 0 when both runs printed figures; tt's run
itself exits 1, its 1 ms ramp stopping). Recorded: session of 2026-12-23, `make ramps` from 23:57 (2026-12-23) to
00:02 UTC (2026-12-24) (the two corners side by side), on this branch's cells; an earlier pass of the same two
targets, one after the other, printed the same figures.

## Results

| case | corner | erased | t_erase (us) | trip (V) | trip before VDD = 0 (us) | VSTORE at trip (V) | ERASE lowest, trip + 200 ns to VDD = 0 (V) | ERASE 1 us after (V) | VSTORE at end (V) | worst \|Q-QB\| at end (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| r10n | tt | 0 | - | no trip | - | - | - | 0.000 | 2.219 | 80.9 |
| r10n | ss_cold | 0 | - | no trip | - | - | - | 0.000 | 1.998 | 242.9 |
| r100u | tt | 1 | -86.5 | 1.043 | 86.6 | 2.178 | 1.158 | 1.170 | 1.476 | 0.0 |
| r100u | ss_cold | 1 | -89.8 | 0.976 | 89.9 | 1.982 | 1.126 | 1.178 | 1.613 | 0.0 |
| r300u | tt | 1 | -256.7 | 1.032 | 256.8 | 1.865 | 0.964 | 0.962 | 0.960 | 0.0 |
| r300u | ss_cold | 1 | -270.6 | 0.980 | 270.7 | 1.957 | 1.119 | 1.142 | 1.177 | 0.0 |
| r500u | tt | 1 (nominal; see below) | -420.1 | 1.014 | 420.3 | 1.368 | -0.001 | 0.694 | 0.694 | 0.0 |
| r500u | ss_cold | 1 | -451.4 | 0.980 | 451.5 | 1.932 | 0.981 | 0.980 | 0.980 | 0.0 |
| r1m | tt | run stopped at 355 us (VDD 0.77 V) | - | 1.009 | - | 1.151 | 0 (ERASE peaked at 0.57 V at 160 us, released by 165 us) | - | - | - |
| r1m | ss_cold | 1 (nominal; see below) | -897.6 | 0.975 | 897.7 | 1.745 | -0.001 | 0.704 | 0.702 | 0.0 |
| hold | tt (held at 1.063 V) | 1 | -0.621 | 0.928 | 0.869 | 1.263 | 0.819 | 1.125 | 1.236 | 0.0 |
| hold | ss_cold (held at 0.996 V) | 1 | -0.521 | 0.829 | 0.827 | 1.311 | 0.572 | 1.118 | 1.287 | 0.0 |

CPU (one thread a run, `/usr/bin/time` on signoff sim; the cases from ngspice's own timer): tt 281 s
(r10n 17, r100u 8, r300u 17, r500u 57, r1m 173 until its stop, hold 6); ss_cold 84 s (r10n 18, r100u 9,
r300u 8, r500u 11, r1m 27, hold 8). Most of tt's r1m
is after the latch lets go: DM hangs between 0.5 and 0.85 V, more than 30 mV under VDD, for about 200 us
of ramp, at the release pacer's 10 ns (at 1 ns, an earlier run of the deck took 928 s there and stopped
at 361 us).

What the figures say:

- **10 ns: no trip at either corner.** The detector and the latch's set input live in the VDD domain;
  when VDD collapses in 10 ns, DMB never rises and the latch keeps its untripped state with no supply.
  ERASE stays at 0 V, the store keeps its charge (2.22 V), and the cells keep their data: 81 mV (tt)
  and 243 mV (ss_cold) between Q and QB 2 us after VDD reaches 0, and falling slowly (item C5).
- **100 us: erased at both corners**, every cell equal 87-90 us before VDD reaches 0; at ss_cold ERASE's
  lowest is 1.126 V, under the plan's 1.15 V, yet the cells equalise at it.
- **300 us: erased at both corners, the rail held to VDD = 0 at 0.96 V (tt) and 1.12 V (ss_cold).** The
  latch's fight (below) already costs the store 0.3 V at tt before the trip (1.865 V at 1.032 V of VDD),
  and the erase current, ~0.3 uA for 257 us, takes it down to 0.96 V, where ERASE follows it.
- **500 us: erased at ss_cold (ERASE 0.98 V at VDD = 0); at tt only nominally:** the store is at 1.37 V at
  the trip and ERASE is released before VDD reaches 0 (lowest -0.001 V), as on the 1 ms ramp at
  ss_cold.
- **1 ms: the store is drained before the trip.** While DM is in its transition, the trip's latch sits
  with set and reset both partly on, and its two weak PMOS (XLPA, XLPB) carry 0.57 and 0.68 uA out of the
  store (diagnostic copy of the tt run, mean over 132-148 us). At tt the store falls from 2.10 V (100 us)
  to 1.15 V at the trip (VDD 1.009 V): ERASE rises only to 0.57 V, the cells equalise, and 4 us later the
  trip, which falls with the store, passes under VDD: the latch lets go with VDD still at 1.0 V and the run
  stops at 355 us, VDD 0.77 V, as DMB rises again (the trip, falling with a 0.74 V store, meets VDD
  once more) and the latch cannot set from so low a store (item C6). At ss_cold the drain is shorter (the store at 1.745 V at the trip) and the
  cells equalise 898 us before VDD reaches 0, but ERASE falls to 0 V on the way down (lowest -0.001 V:
  the pull-down on again) and sits at the store's own level, 0.70 V, 1 us after VDD reaches 0: the rail
  does not hold to VDD = 0 at the erase level (not traced further). "erased" there is
  nominal only: with no mismatch, a cell equalised stays balanced when ERASE falls; a real cell would
  resolve again while VDD is still up (by its own mismatch, not by the old data).
- **1 ms hold 20 mV above the trip: erased, from a store half spent.** The idle drain (driver ~18 nA
  and the 70 MOhm, ~45-50 nA in all) takes the store from 2.22 to 1.26 V (tt) and 2.00 to 1.31 V
  (ss_cold) in the hold; the trip falls with the store (0.93 and 0.83 V on the final 1 us ramp), and ERASE
  reaches only 1.12-1.13 V (under 1.15 V) but the cells still equalise before VDD reaches 0 (item C7).

**Longest ramp that still erases: 300 us** (tt and ss_cold, nominal: every cell equal within the
specification's 1 us, and ERASE held until VDD reaches 0, at 0.96 V at tt, under the plan's 1.15 V). At
500 us tt keeps the cells equal only because a nominal cell stays balanced once ERASE lets go; the 1 ms ramp
does not erase at tt (the latch lets go with VDD at 1.0 V and the run stops) and erases at ss_cold only in
that nominal sense. With ERASE at or above 1.15 V until VDD reaches 0, the longest is 100 us at tt and
none at ss_cold (1.126 V on the 100 us ramp). The 10 ns ramp does not erase at either corner, so the
datasheet's figure needs both ends: erases for ramps from somewhere above 10 ns up to 300 us; the fast
end is not bracketed here (10 ns fails; the specification's 1 us ramp erases in the whole-circuit runs
of the README's results).

## Again with the lowered trip (design failures, item 96)

This is the candidate driver of items 96-101 (docs/candidates/erasedrv_lowtrip.spice), which was not taken:
the whole circuit with it missed function_typical at tt (item 101). The results above are the driver in
cells/erasedrv.spice.

`make ramps` again in the fourth session of 2026-12-23, after the erase driver's trip was lowered (XRP
at XM1's W/L, the latch's set device doubled; the deck unchanged), both corners side by side on a loaded
machine (tt 267 CPU-s, ss_cold 92 CPU-s):

| case | corner | erased | trip (V) | VSTORE at trip (V) | ERASE lowest, trip + 200 ns to VDD = 0 (V) | ERASE 1 us after (V) | \|Q-QB\| at end (mV) |
|---|---|---|---|---|---|---|---|
| r10n | tt | 0 (no trip) | - | - | - | 0.000 | 80.9 |
| r10n | ss_cold | 0 (no trip) | - | - | - | 0.000 | 242.9 |
| r100u | tt | 1 | 0.985 | 2.174 | 1.152 | 1.172 | 0.0 |
| r100u | ss_cold | 1 | 0.927 | 1.982 | 1.121 | 1.180 | 0.0 |
| r300u | tt | 1 | 0.979 | 1.974 | 1.000 | 0.998 | 0.0 |
| r300u | ss_cold | run stopped at 42.7 us ("timestep too small", before the trip) | 0.930 | 1.955 | - | - | - |
| r500u | tt | 1 | 0.971 | 1.734 | 0.780 | 0.779 | 0.0 |
| r500u | ss_cold | 1 | 0.931 | 1.929 | 0.999 | 0.998 | 0.0 |
| r1m | tt | run stopped at 376 us (VDD 0.75 V) | 0.952 | 1.161 | - | - | - |
| r1m | ss_cold | 1 (nominal) | 0.931 | 1.863 | 0.739 | 0.739 | 0.0 |
| hold | tt | 1 | 0.874 | 1.290 | 0.766 | 1.121 | 0.0 |
| hold | ss_cold | 1 | 0.778 | 1.327 | 0.925 | 1.092 | 0.0 |

With the lower trip the rail now holds to VDD = 0 on the 500 us ramp at tt (0.78 V, the store's level;
before, ERASE let go before VDD reached 0) and at the erase level on the 100 us ramp at tt (1.152 V).
Unchanged: no trip on the 10 ns loss (C5), and the store drained by the latch's fight on the slow ramps
(C6: at tt the store is at 1.16 V when the 1 ms ramp trips, and the run stops at 376 us). The 300 us run
at ss_cold stopped before its trip (this deck's pacers; not traced). The longest ramp that erased here is
500 us at tt and ss_cold (nominal, ERASE held at the store's level, 0.78-1.0 V, under the plan's 1.15 V);
with ERASE at or above 1.15 V until VDD reaches 0, 100 us at tt.

## Mismatch, one sample (outside the recorded target)

`signoff sim signoff/crossings.toml ramps --corner ss_cold --samples 2 --out build/ramps_mm/ss_cold`, on
the deck before its 300 and 500 us cases and with the release pacer at 1 ns, sample 1 only (sample 2's
simulator was ended to keep within two cores): r10n no trip (|Q-QB| 255 mV at
the end); r100u trip 1.060 V (84 mV above the nominal 0.976 V), erased 97.6 us before VDD reaches 0,
ERASE's lowest 1.188 V; r1m trip 1.045 V with the store already at 1.27 V (the latch's fight starts with
VDD only 35 mV under its start) and the run stops at 33.6 us; hold at 1.080 V: the store at 1.17 V at the
trip (0.866 V), ERASE's lowest 0.45 V, cells equal 0.27 us before VDD reaches 0. With mismatch the trip
comes within 20 mV of 1.08 V at ss_cold.

## Not run

- Corners other than tt and ss_cold, and mismatch beyond the one sample above.
- A store at the sag level (1.90 V x VDD/1.08) rather than the armed level; ramps between 10 ns and 1 us
  and between 300 and 500 us (the longest erasing ramp is bracketed, not found).
- The real doubler (its switch and leakage) on the store, and the real comparator's divider (70 MOhm
  stands for both).
- The 1 ms ramp at tt to its end (the run stops at 355 us, after the failure it shows).
