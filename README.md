# FILEK: a 16 x 16-bit key store that erases itself at power loss

FILEK is a memory macro for a secure microcontroller on IHP SG13G2 (VDD 1.08 to 1.32 V, -40 to 85 C):
16 words of 16 bits, read and written like a small SRAM, that keeps no key across a power cut where
erasure was shown (a 1 us cut at tt, ss_cold, ff_hot and sf_cold; where it fails, see "State"). Each of
its 6T cells has a seventh transistor, an NMOS between Q and QB. While the supply is up, an on-chip
secure supply charges a 40 pF storage capacitor to about twice VDD. When VDD collapses, an erase driver
powered from that capacitor raises the shared erase rail, every erase transistor shorts its cell, and the
cells come back equalised: an attacker who restores power reads noise, not the key. Writes are refused
until the macro is ARMED, so no key is loaded before the store holds the charge to erase it. The technique
follows Yu Kai et al., "Security strategy of powered-off SRAM for resisting physical attack to data
remanence", Journal of Semiconductors 30(9), 2009.

State (see "State" below): every block exists as transistors and has its bench at the five corners;
the whole circuit runs through and erases at the corners where it has been run; the 16 x 16 array is
drawn by a script and signed off extracted (DRC, LVS, capacitance, its erase row at five corners); a
first cut of the real-number model (model/filek.sv) runs in Icarus and Verilator with its parameters
from short transistor decks at each corner (the `model` bench); the datasheet is a first draft.

## Block diagram

```
  CLK EN WE A[3:0] D[15:0] PD      IBIAS                           Q[15:0]          ARMED
    |                       |        |                                ^                ^
  +-v-----------------------v-+  +---v--+                             |                |
  | ctrl: clock pulse, WL/SAE/ |  | bias |--> IBCMP (50 nA)           |       +--------+-------+
  | precharge timing, PD gate, |  +------+        |                   |       | topup_io: kit  |
  | write lockout until ARMED  |                  v                   |       | std-cell bufs  |
  +--+-------------+-----------+           +------------+  CMP        |       +--+----------+--+
     | rowdec      | column x16: precharge,| cmp: VSTORE/4 divider, |----------->| rtl/topup.sv|
     v             v write driver, latch   | hysteretic comparator  |           | (d_cosim)   |
  +------------------------------+ SA,     +------------^-----------+           +--+-------^--+
  | array: 16 x 16 bitcell7      | output latch + erase |                  OSC_EN  |       | PH1
  | (6T + NMOS Q-QB on ERASE)    |          device      | VSTORE                   v       |
  +--------------^---------------+                      |                 +--------------+-+
                 | ERASE          +---------------------+---------------+ | osc: RC       |
  +--------------+--------------+ |                                     | | astable,      |
  | erasedrv (from VSTORE):     |<+   GUARD: stop the pump, open switch | | PH1/PH2       |
  | VDD-collapse detector,      |------------------------------------+  | +------+--------+
  | follower, pull-down, keeper |                                    v  v        | PH1/PH2
  +-----------------------------+                          +------------------------v-----+
                                                           | doubler: x-coupled hv pump,  |
                                                           | isolation switch, Cstore 40pF|
                                                           +------------------------------+
```

One block a file in `cells/` (`bitcell7`, `array`, `rowdec`, `column`, `ctrl`, `bias`, `osc`, `doubler`,
`erasedrv`, `cmp`, `topup_io`), with the levels above (`filek_core`, `filek_top`) included by the decks.
The top-up logic is `rtl/topup.sv`.

## Tools this project needs

- **`signoff`**, the machine's sign-off command (`signoff help`). It runs the benches at every corner and
  mismatch sample and holds each figure to the specification. Its last line is the verdict: **only
  SIGNOFF PASS is signed off.** SIGNOFF OPEN means that everything that failed stands on
  `signoff/pending`, which is the list of what is not met or not built yet.
- ngspice 45 with XSPICE and d_cosim's `ivlng` (Icarus co-simulation), Icarus Verilog 13, the IHP SG13G2
  kit under `$PDK_ROOT` (models for ngspice, standard cells), OpenROAD-flow-scripts (`$FLOW_HOME`) for
  the logic's flow, Python 3; KLayout's Python module (`$PYTHON_EXE`) to draw the array, and the Magic,
  netgen and KLayout DRC that `signoff` runs on it.

## Use

- `make sim`: the whole circuit at the typical corner (`powercycle`, nominal), printing its figures
  (about 47 minutes; third session of 2026-12-23: t_arm 1.866 us, errors 0, t_erase -0.780 us,
  rail_idle 1,267 mV, rail_peak 1.365 V, diff_bits 0); a run that stops prints none and fails.
- `make layout`: draws the array (`layout/array.py`, KLayout's Python module: `$PYTHON_EXE`) into
  `build/gds/array.gds`, which `signoff/filek_array.toml` signs off (DRC, LVS, extraction and the
  `arrayerase` bench on the extracted netlist); `layout/array.py --png docs` redraws the two layout
  plots (`docs/layout_cell.png`, `docs/layout_array.png`).
- `make model`: the real-number model alone with its default parameters (the typical corner's), in
  Icarus and in Verilator; the `model` bench (`signoff sim signoff/filek.toml model --corner C`) takes
  its parameters from short transistor decks at the corner and compares its erase time with them.
- `make crossings` and `make ramps` (outside CI): each block's bench at the crossings of the ranges
  (`signoff/crossings.toml`; results in `docs/crossings.md`), and the erase driver with the store and a
  row of cells through 10 ns to 1 ms losses of VDD and a 1 ms hold above the trip (`docs/ramps.md`).
- `make study`: the solver study's short reproducers at the typical corner (the secure supply alone,
  and with the erase driver through a power cut; `signoff/study.toml`, not run by CI);
  `benches/solver_study.py` reruns any signoff run folder (a powercycle run's too) under other
  simulator settings or as a diagnostic copy.
- `make test`: what CI runs (`.ci/run` installs what it can and calls it): builds the logic, the
  whole-circuit decks' bench host and the drawn array's GDS, runs the unit tests of the measurement code and the host's own
  test in Icarus, then `signoff run` whole on each configuration in `signoff/` (ten jobs more than
  cores, the ten powercycle runs lowered to nice 19 as they start, so that every other bench runs at a
  core's speed beside them: docs/failures.md item 107), and prints `signoff/pending`. Its last line is
  `N passed, N failed`.
- One bench at one corner while designing:
  `signoff sim signoff/filek.toml BENCH --corner tt --out build/w_NAME`.

## Results

Every figure names the run that made it. All are transistor level and schematic, but array_erase, which is
the drawn array's extracted netlist, and pd_current and model_agreement, which are the model's.

**The table of every row** (limit, worst figure, where, margin, signoff's status) is `docs/results.md`,
generated by `benches/results_table.py` from CI's own tables (`make datasheet-figures` after a
`signoff run`); it gives signoff's view, in which a row with one run short of a figure (the fs_hot runs)
is "not measured". The table below gives the figures where measured, with the runs' names.

"CI6" is CI on a clean clone of 1b30134 in the session of 2026-12-24 (`.ci/run`, 8 cores, 89 minutes):
its whole-circuit runs repeated CI3's figures to the last digit (the same cells and deck), and it failed
on the leak bench alone (docs/failures.md item 106), which the next commit mended; filek_array SIGNOFF
PASS. "CI7" is CI on a clean clone of 2b61656 in the same session (`.ci/run`, about 93 minutes): 4
passed, 0 failed; filek SIGNOFF OPEN (spec 24 of 50 items passed, everything else on `signoff/pending`),
filek_array SIGNOFF PASS; its whole-circuit figures are CI6's again, and the model bench gave
erase_err_pct 0.190-5.190 % and i_pd_ua 1.3625 (tt) and 5.1955 (ff_hot). docs/results.md,
docs/run_times.md and the docs/plot_*.png curves are generated from CI7.
"run" means `signoff run signoff/filek.toml -j 6` in the session of 2026-12-23 on this branch's
sources (verdict: everything that failed is on `signoff/pending`); "sim C" means `signoff sim
signoff/filek.toml BENCH --corner C --samples 0` in the same session, after the erase driver bench's
restore-window fix; the CI run of the landing is the one that counts (`issues ci`). "sim2 C" means the same command
in the second session of 2026-12-23, on the erase driver with its start-up mode (docs/failures.md,
item 85); "log" marks a figure that the deck printed in a sim whose 100 us run then stopped, which
signoff voids (tt and sf_cold). "CI3" is CI on a clean clone of fb60e0d in the third session of 2026-12-23 (`.ci/run`: `signoff run
signoff/filek.toml -j 10` on 8 cores, 80 minutes wall, SIGNOFF OPEN, spec 23 of 45 items passed); its
powercycle figures were read from its run folders with benches/powercycle_measure.py. "sim4" is `signoff sim signoff/filek.toml BENCH --corner C --samples 0` in the fourth session of 2026-12-23 (this erase driver, the precharge off in power-down, the drawn wire loads). "CI4" is CI on a clean clone of 757c5d4 in that session, with the candidate driver of items 96-101 (not taken).

| row (specification) | limit | figure | run, corner | view |
|---|---|---|---|---|
| read_access | <= 5 ns | 1.91 to 3.12 ns over the five corners, worst at ss_cold (run); with the drawn array's wire loads and the precharge off in PD: 2.288 ns (tt), 3.108 ns (ss_cold) | run; sim4 | schematic |
| wakeup | <= 100 ns | 5.86 to 7.07 ns, worst at ss_cold (run); 6.238 ns (tt), 7.058 ns (ss_cold) (sim4) | run; sim4 | schematic |
| read_snm | mean-3 sigma >= 100 mV | 128.4 mV at fs_hot (worst) to 282.9 mV, 50 samples a corner | run | schematic |
| osc_startup | <= 200 ns | 30.3 to 47.8 ns, worst at ss_cold | run | schematic |
| driver_stability | <= 10 % | 10.8 (tt, log), 12.8 (ss_cold), 11.3 (ff_hot), 12.6 % (sf_cold, log); no figure at fs_hot (starts tripped) | sim2 erasedrv | schematic |
| function_typical | 0 bits at tt, 2 samples | 0 and 0 bits: the power-up words after the key and after its complement identical; no figure in CI on the machine of 2026-12-25, where no powercycle run reaches its end in time (pending, docs/failures.md item 107) | CI3, tt, samples 1 and 2 | schematic |
| erasure | <= 1.0 us | -0.752 to -0.819 us (every cell equal before VDD reaches 0, both cuts) at tt, ss_cold, ff_hot, sf_cold; fs_hot cut off at the 80-minute time-out (pending) | CI3, 8 of 10 runs | schematic |
| arming, arm_level | <= 10 us; >= armed level - 25 mV | 1.806-3.371 us (worst ss_cold); margins +69.8 to +127.1 mV; fs_hot no figure (pending) | CI3, 8 of 10 runs | schematic |
| readwrite | 0 bits | 0 at tt, ss_cold, ff_hot, sf_cold; fs_hot no figure (pending) | CI3, 8 of 10 runs | schematic |
| function | 0 bits at every corner | 1 bit at ff_hot sample 1, 0 elsewhere; fs_hot no figure (pending) | CI3, 8 of 10 runs | schematic |
| rail_idle, rail_peak | < 50 mV; <= 1.32 V | 1,203-1,305 mV; 1.321-1.447 V: ERASE released late on the restore, and a peak just after the trip (pending) | CI3, 8 of 10 runs | schematic |
| active_current | <= 150 uA at tt | 28.97 uA (32 accesses at 20 MHz once ARMED) | CI3, tt (and sim tt, same figure) | schematic |
| pd_current | <= 3 uA at 85 C | 1.36 uA at tt (met), 5.20 uA at ff_hot (missed: the array's leakage, 3,408 nA); no figure at ss_cold, sf_cold, fs_hot (the driver trips at 85 C, 1.08 V) | model C (`signoff sim signoff/filek.toml model --corner C --samples 0`, session of 2026-12-24) | model |
| model_agreement | <= 20 % | 0.19 (ss_cold) to 5.19 % (ff_hot, worst); no figure at fs_hot | model C, same runs | model against schematic |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | run | RTL |
| flow_slack_slow, flow_slack_fast, flow_violations | >= 0, >= 0, 0 | 1.04 ns, 0.15 ns, 0 | run (flow/run.sh: ORFS, ihp-sg13g2) | routed |

Block budgets from the plan and the project's own rows (same runs):

| block budget (row) | figure |
|---|---|
| doubler: VSTORE >= 2.05 V under load (doubler_level) | 2.147 (fs_hot, worst) to 2.619 V (run) |
| doubler: reverse charge per dead time (DR-9) | below 0.001 pC at every corner (first landing's run; the doubler is unchanged) |
| osc: 10-20 MHz, non-overlap 0.3-1 ns (osc_frequency, osc_nonoverlap) | 10.74-18.50 MHz, 0.34-0.88 ns (run) |
| cmp: armed 2.00 V, sag 1.90 V within +-25 mV (cmp_armed_level, cmp_sag_level, and the 20-sample spreads at tt) | armed 1.995-1.998 V, sag 1.892-1.907 V (five corners); 3 sigma of 20 samples at tt 1.978-2.017 V and 1.877-1.915 V (run) |
| cmp: <= 300 nA from VDD (cmp_current); tap lag <= 100 ns (cmp_tap_lag) | 166-262 nA; -2.8 to -2.6 ns (run) |
| access bench: a write while ARMED is low, clocked writes during PD (refused_write, pd_clock) | 0 bits and 0 bits at every corner (run) |
| erasedrv, second design with its start-up mode (RV-1): trip 0.95-1.05 V on 1 us and 100 us ramps (trip_window, trip_window_slow) | 1 us: 0.956 (tt), 0.861 (ss_cold), 1.031 (ff_hot), 0.890 V (sf_cold); 100 us: 1.034, 0.974, 1.094, 0.974 V; at fs_hot the driver starts tripped (sim4). A candidate with the trip 45-70 mV lower (docs/candidates/erasedrv_lowtrip.spice, items 96-101) met the slow trip at three corners and ran at fs_hot, but the whole circuit with it missed function_typical: not taken |
| erasedrv: ERASE 1.15-1.32 V while erasing (erase_level, erase_ceiling, erase_low) | settled 1.153-1.171 V; from a full store at most 1.179 V; lowest from trip + 200 ns 0.919-1.026 V (missed) (sim4) |
| erasedrv: lowest erasing VSTORE <= 1.75 V (erase_headroom) | 1.245, 1.231, 1.572, 1.392 V (sim4) |
| erasedrv: <= 20 nA idle, <= 0.2 uA from VDD, <= 0.1 pC crowbar, <= 2.6 pC an erase, overshoot <= 10 % | 8.9-33.7 nA; 75-380 nA; 0.0013-0.0019 pC; 2.12-3.27 pC; 10.9-12.8 % (sim4) |
| erasedrv: ERASE < 50 mV with VDD in range (erase_rail_idle), after a 1.32 -> 1.08 V step with VSTORE 2.64 V (erase_rail_step) | 1.4-2.0 mV at the cold corners but 1.2 V at tt and ff_hot (released only at about 1.10 V on the restore); step 1.9-4.0 mV, but 1.39 V at ff_hot (sim4) |
| bitcell7: equalises with VDD at 1.0 V and ERASE 1.0 V (cell_erase) | 0.2-0.52 ns at every corner, 2 samples (run) |
| handover: a cut with the pump still enabled, the store at the sag level: VSTORE as the switch opens >= 1.75 V (handover_store, RV-11) | 2.044 (tt), 1.832 V (ss_cold), store lost before the switch opens 6-51 mV; fs_hot no figure (the driver starts tripped) (sim4) |
| leak (85 C, armed; figures with the precharge off in PD, which was not kept): array <= 1.5 uA (leak_array), comparator and IBIAS <= 0.5 uA (leak_cmp_bias), erase driver <= 0.2 uA from VDD and <= 20 nA from VSTORE | array 430 nA (tt), 3,039 nA (ff_hot: missed); at ss_cold, sf_cold and fs_hot (85 C, 1.08 V) the erase driver trips and the array erases (441-798 uA); comparator and IBIAS 401-474 nA (met at all five); erase driver 134-380 nA and 23-1,123 nA (missed); sum 4.12 uA at ff_hot before bursts with the lines fully released (sim4) |
| doubler_shifter: the switch's level shifter against a charged store (RV-12, no limit in the plan) | closes in 0.25-0.54 ns, opens in 1.13-1.77 ns over the five corners, VDD 1.08 and 1.00 V (sim4) |
| cmp: the sag level in volts at VDD 1.00 V (RV-10, printed) | 1.750-1.765 V, against the lowest erasing VSTORE of 1.22-1.57 V (sim4) |
| array_erase (drawn array, extracted; its own configuration signoff/filek_array.toml): every cell equal within 10 ns of ERASE reaching 1.15 V | 0 ns at every corner and both samples: the cells are equal before the pin reaches 1.15 V (0.31-0.73 ns after it crosses half the level); DRC clean, LVS match, 5,194 um2, 1,106 fF of wiring (sim4 of the array configuration, `signoff run signoff/filek_array.toml -j 2`: SIGNOFF PASS) |

### CPU time per bench run (one thread)

From CI's own run folders: `docs/run_times.md` (generated by `benches/run_times.py`, `make
datasheet-figures`) gives each bench's least and greatest wall minutes a run in the CI run it names, with
ten to twelve jobs on eight cores, so about 1.25 times the CPU time. In CI6 (session of 2026-12-24):
powercycle 63.1-73.0 min at tt, ss_cold, ff_hot and sf_cold (fs_hot cut off at 80; the first 20 minutes shared with two helpers' benches), active 22.7, erasedrv
3.1-3.6, cmp 1.3-2.0, access and doubler 1.0-1.3, leak 0.6-1.0, handover 0.5-0.6, osc 0.3-0.5, cellerase and
snm under 0.1, flow 1.6; the drawn array's arrayerase 1.7-2.0 a run. The model bench (not in CI6) takes
181-334 CPU-s a run (docs/failures.md item M10).

Earlier figures, wall seconds a run in the run named (`-j 6` on 8 cores, so about the CPU time), from its
run folders:

| bench | seconds a run | budget in the plan |
|---|---|---|
| snm | 0-1 | 5 s |
| access | 49-57 (6 cycles: the refused write and the PD write added); 64-74 with the bit lines released in PD (sim4, one thread on a shared machine) | 2 min |
| cellerase | 1-3 | - |
| osc | 13-14 | 2 min |
| doubler | 52-64 | - |
| erasedrv | 114-157 CPU-s with its pacers and maximum step (sim4 of the candidate of item 96, items 96-97); 170-184 in the CI run of the second session of 2026-12-23 (9 runs sharing 8 cores) | 2 min |
| cmp | 45-73; 80-115 with the sag level at VDD 1.00 V (sim4) | - |
| handover | 27-34 (sim4) | - |
| leak | 32-53; 101 at ss_cold (sim4, its first runs) | - |
| doubler_shifter | 20-25 (sim4) | - |
| arrayerase (drawn array, extracted) | about 90 a run; the whole array configuration (DRC 14 s, LVS and extraction 4 s each, ten bench runs) 15 CPU-minutes, 8 minutes wall at `-j 2` | - |
| logic, flow | about 2 and 60 (first landing's figures) | - |
| powercycle | 55-67 min wall a run at tt, ss_cold, ff_hot and sf_cold (CI3, ten runs side by side on 8 cores, 38,941-47,007 points); fs_hot cut off at 80 min; alone about 2,700 CPU-s at tt (nominal, docs/failures.md item 90) | 12 min at ss_cold |
| active | 22 min wall at tt (CI3); 1,092 s alone (sim tt) | 2 min |

The run took 18 min wall and 105 CPU-minutes on 8 cores with `-j 6`. Measured in the whole circuit at
tt (solver study, docs/failures.md item 59): about 190 points a pump cycle, 170 an access cycle, 3
points in 150 ns once the pump stops. `powercycle`'s schedule is driven by a bench host
(benches/powercycle_host.sv, with the top-up logic in one Icarus simulation) that waits for ARMED
instead of a fixed 10 us and accesses at the access bench's 10 ns cycle: 96 accesses, three power-ups
that pump (each restore releases the reset and the logic refills the store), 1.2 us off times; at tt it
ends near 10 us and idles to its 27.5 us stop. The deck runs with KLU and trtol 7 (ngspice's XSPICE
default is 1): on diagnostic copies at tt (bench phases for the oscillator) that cut a whole run from
5,752 to 3,195 CPU-s on a shared machine (about 45 %), the accesses and the pumping being most of the
rest; projected without the copies' artefact, about 24 CPU-min at tt and 60 at ss_cold on the machine
of item 80, against 12 (docs/failures.md, item 86). Since the third session of 2026-12-23 the decks hold the step short while the oscillator runs and while
ERASE is released (the pump and release pacers in benches/macro_pins.sp, docs/failures.md item 90),
and the runs reach their end: about 45 CPU-minutes a run alone, 55-67 minutes wall in CI3, four to five
times the budget; CI3 ran the ten powercycle runs side by side (a quarter more jobs than cores) with an
80-minute time-out a run, and took 80 minutes against its 30 (`signoff/pending`, sim-time).

On the CI machine of 2026-12-25 (docs/failures.md item 107) the block benches took 1.5-2.2 times CI7's
wall times, none of the ten powercycle runs reached its end in 80 minutes, and CI with `-j 10` took 123
minutes, over CI's 120: the other benches had waited behind the ten. The first 3.25 us of the tt run
alone cost 1,865 CPU-s there (17,080 points, 5,615 rejected; 5,200-6,500 points a us while the pump
pacer holds the step), so a whole run is about 75-80 CPU-minutes. `make test` now gives every other
bench a core beside the ten, which run at nice 19; function_typical stands on `signoff/pending` until CI
gives its figure again.

## State

What is built and run, and what is not, is listed in `signoff/pending` (one row per open item, with its
best figure and reason), `docs/review.md` (the design-review findings, RV-1 to RV-14 included, and
their status) and `docs/failures.md` (each design failure, its cause and fix). In short:

- Every block is transistors and every transistor row has its bench; the block benches run at the
  five corners, and at the crossings of the ranges outside CI (`docs/crossings.md`).
- The erase driver (second design, no floating node, a start-up mode) misses several of its rows: its
  trip is above the supply at 85 C and 1.08 V at every process corner (it starts tripped there;
  typical transistors not yet run by the project), lags on the 1 us ramp, and on the whole circuit's
  0.5 us restore lets ERASE go only above 1.08 V (rail_idle, item 98); at the crossing ss_cold_hv it
  does not erase (C1); a 10 ns loss does not trip it (`docs/ramps.md`). A candidate with the trip
  lowered 45-70 mV (items 96-101) mended fs_hot but the whole circuit with it came up with 4 bits
  data-dependent at tt: not taken. Its bench now runs to its end at four corners (item 97).
- The secure supply's hand-overs have their benches: the pump enabled at a cut loses 6-51 mV of the
  store before its switch opens (handover, RV-11), the switch's level shifter against a charged store
  (doubler_shifter, RV-12), the comparator's sag level at VDD 1.00 V (RV-10).
- Power-down: the leak bench prints each block's current at 85 C; the array misses its 1.5 uA budget at
  ff_hot (3.0-3.4 uA), and the plan's budget leaves out blocks that the bench measures (pending); the
  precharge off in PD was tried and not kept (docs/failures.md items 100-103).
- The array is drawn (`layout/array.py`), DRC and LVS clean, extracted, and its erase row met at five
  corners (`signoff/filek_array.toml`); the whole-circuit decks keep the estimated wire loads (the
  drawn values were tried and not kept, items 101-103) and not yet its extracted netlist (pending:
  whole-circuit-extracted).
- The whole circuit runs on a bench host in d_cosim with pacers that keep the solver's step short at
  the flips (RV-2); in CI3 it ran through and erased at tt, ss_cold, ff_hot and sf_cold, and this deck is CI3's
  again; with the precharge off in PD and the drawn wire loads, runs at ss_cold and sf_cold stopped at
  reads and tt sample 1 came up with one differing bit, which came from the two restores letting ERASE go
  at VDD levels 43 mV apart, not from data (docs/failures.md items 101-104); it costs four to five times its CPU budget (sim-time), and on the CI machine of 2026-12-25 no run reaches its end within CI's time, so function_typical is on `signoff/pending` (item 107). Three of the four planted faults are written (a circuit, the logic, the layout);
  the fault that must move a model figure is not. The real-number model and its bench are a first cut
  (power-down current met at tt, missed at ff_hot; the erase time agrees with the transistors within
  0.2-5.2 % at four corners, none at fs_hot); the datasheet is a first draft (docs/datasheet.md).

## Layout of the repository

`cells/` one subcircuit a block; `benches/` decks and command benches (and the crossings' collector);
`rtl/` the logic; `flow/` the logic's ORFS script; `layout/` the array's klayout.db script;
`signoff/` the configurations (`filek.toml` for the macro, `filek_array.toml` for the drawn array,
`study.toml` and `crossings.toml` outside CI), the locked limits copies and `pending`; `tests/` the
planted faults, the unit tests of the measurement code and the bench host's test; `docs/` the review
table, the failures, the crossings and ramps records, the datasheet with its plot script, and the layout
plots; `model/` the real-number model and its own bench.
