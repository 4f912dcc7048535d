# FILEK: a 16 x 16-bit key store that erases itself at power loss

FILEK is a memory macro for a secure microcontroller on IHP SG13G2 (VDD 1.08 to 1.32 V, -40 to 85 C):
16 words of 16 bits, read and written like a small SRAM, that keeps no key across a power cut. Each of
its 6T cells has a seventh transistor, an NMOS between Q and QB. While the supply is up, an on-chip
secure supply charges a 40 pF storage capacitor to about twice VDD. When VDD collapses, an erase driver
powered from that capacitor raises the shared erase rail, every erase transistor shorts its cell, and the
cells come back equalised: an attacker who restores power reads noise, not the key. Writes are refused
until the macro is ARMED, so a key is never loaded into a macro that could not erase it. The technique
follows Yu Kai et al., "Security strategy of powered-off SRAM for resisting physical attack to data
remanence", Journal of Semiconductors 30(9), 2009.

This is the first cut (issue: the whole FILEK circuit in transistors): every block exists as transistors
and has its bench; the whole-circuit run does not yet run through (see "State" below).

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
  the logic's flow, Python 3.

## Use

- `make sim`: the whole circuit at the typical corner (`powercycle`), printing its figures.
- `make study`: the solver study's two short reproducers at the typical corner (the secure supply
  alone, and the whole macro through power-up, three accesses and arming; `signoff/study.toml`, not
  run by CI); `benches/solver_study.py` reruns one of their run folders under other simulator settings.
- `make test`: what CI runs (`.ci/run` installs what it can and calls it): builds the logic and the
  whole-circuit decks' bench host, runs the unit tests of the measurement code and the host's own
  test in Icarus, then `signoff run` whole on each configuration in `signoff/`, and prints
  `signoff/pending`. Its last line is `N passed, N failed`.
- One bench at one corner while designing:
  `signoff sim signoff/filek.toml BENCH --corner tt --out build/w_NAME`.

## Results

Every figure names the run that made it. All are schematic (no block is drawn yet) and transistor level.
"make test" means one `make test` on a clean clone (the CI path), 2026-12-22, whose `signoff run` ended
SIGNOFF OPEN (its table is `build/signoff/filek/spec/table.md`); "sim" means `signoff sim
signoff/filek.toml BENCH --corner C` in the same session, nominal unless samples are given.

| row (specification) | limit | figure | run, corner | view |
|---|---|---|---|---|
| read_access | <= 5 ns | 2.29 (tt) to 3.12 (ss_cold) ns, worst at ss_cold | make test | schematic |
| wakeup | <= 100 ns | 6.24 (tt) to 7.07 (ss_cold) ns | make test | schematic |
| read_snm | mean-3 sigma >= 100 mV | 203.0 (tt), 250.6 (ss_cold), 144.0 (ff_hot), 243.1 (sf_cold), 128.4 (fs_hot) mV | make test, 50 samples a corner | schematic |
| osc_startup | <= 200 ns | 37.1 (tt), worst 47.8 (ss_cold) ns | make test | schematic |
| driver_stability | <= 10 % | 2.5 (tt), 6.9 (ff_hot), 3.7 (fs_hot) %; at ss_cold and sf_cold the bench's operating point fails (runs outside signoff, on the bench one step earlier, gave 3.5 and 4.5 %) | make test; sim erasedrv | schematic |
| arming | <= 10 us | 0.899 us, but at VSTORE 1.837 V, below the armed level (design review DR-6) | powercycle deck run outside signoff at tt with a 1 ns step limit, stopped at 10.19 us | schematic |
| erasure, rail_idle, rail_peak, readwrite, function_typical, function | see the specification | not measured: the whole-circuit run stops before the key is written (rail_idle would fail: ERASE rose to 0.4 V at power-up in the run outside signoff) | sim powercycle, tt; the run outside signoff as above | schematic |
| active_current | <= 150 uA at tt | not measured (whole circuit, as above) | sim active, tt | schematic |
| pd_current, model_agreement | | the model is not built | - | model |
| logic_bench, logic_reset | 0 | 0 failures (20 checks), 0 unknown outputs (2,180 samples) | make test | RTL |
| flow_slack_slow, flow_slack_fast, flow_violations | >= 0, >= 0, 0 | 1.04 ns, 0.15 ns, 0 | make test (flow/run.sh: ORFS, ihp-sg13g2) | routed |

Block budgets from the plan (same runs):

| block budget | figure |
|---|---|
| doubler: VSTORE >= 2.05 V at ss_cold, 1.08 V, under load | 2.385 V (tt), worst 2.147 V (fs_hot) (make test); charging constant 0.41-1.17 us; arming 0.46-2.11 us from 0 (sim doubler) |
| doubler: reverse charge per dead time (DR-9) | below 0.001 pC at every corner |
| osc: 10-20 MHz, non-overlap 0.3-1 ns | 10.74-18.50 MHz, 0.34-0.88 ns over the five corners (make test) |
| cmp: armed 2.00 V, sag 1.90 V within +-25 mV (3 sigma) | armed 1.995-1.998 V, sag 1.892-1.907 V (nominal, five corners); 20 samples at tt: 1.978-2.017 V and 1.877-1.915 V at 3 sigma, inside the window (make test) |
| cmp: <= 300 nA from VDD | 166-262 nA (sim cmp, re-centred); its level reference settles 4.4-22 us after VDD |
| erasedrv: trip 0.95-1.05 V of VDD (second review, case 3) | 0.81-0.89 V on a 1 us ramp, 0.94-0.98 V on a 100 us ramp (make test at tt, ff_hot, fs_hot; sim erasedrv) |
| erasedrv: ERASE 1.15-1.32 V while erasing | 1.118-1.175 V settled; 1.215-1.257 V from a full store; at power-up 19-49 mV (sim erasedrv, third cut) |
| erasedrv: <= 20 nA idle, <= 0.1 pC crowbar per edge, charge per erase <= 2.6 pC | 7.9-12.2 nA, 0.007-0.018 pC, 1.83-2.19 pC (sim erasedrv, third cut) |
| bitcell7: equalises with VDD at 1.0 V and ERASE 1.0 V | every corner, 2 samples, within 0.2-0.52 ns (make test); lowest ERASE 0.70-1.0 V (sim cellerase) |

### CPU time per bench run (one thread, this machine)

| bench | CPU per run | budget in the plan |
|---|---|---|
| snm | under 1 s | 5 s |
| access | about 45 s (tt, ss_cold) with 5 cycles; 53 s at tt with the refused write and the PD write (6 cycles, `signoff sim` access, tt) | 2 min |
| cellerase | about 2 s | - |
| osc | 13-19 s | 2 min |
| doubler | 50-73 s | - |
| erasedrv | 1.5-7 min (third cut: reltol 1e-4 in the bench) | 2 min |
| cmp | about 70 s (with its power-up run) | - |
| logic | about 2 s | - |
| flow | about 60 s (ORFS, one core) | - |
| powercycle | does not run through: on the bench host it stops at "timestep too small" at 1.03 us of 27.5 us at tt after 350 CPU-s (3,447 points, about 100 ms each; `make sim`), and at 0.733 us with the review's solver tolerances (erase driver, review RV-1); its schedule waits for ARMED, makes 96 accesses at 10 ns and two pumping power-ups, and ends near 10 us at tt (idle after) | 12 min at ss_cold |
| active | not run through (same cause) | 2 min |

The whole-circuit timing of the plan's step 6 (1 us of accesses): the access bench (the same core and
bias) costs about 9 s of CPU per 10 ns access cycle. `powercycle`'s schedule is driven by a bench host
(benches/powercycle_host.sv) that waits for ARMED instead of a fixed 10 us and accesses at the access
bench's 10 ns cycle: 96 accesses, three power-ups that pump (each restore releases the reset and refills the store),
1.2 us off times; the review of the first landing (RV-3) measured about 9,300 time points per us while
the pump charges the store and 22 per us idle. Its CPU at ss_cold against the 12-minute budget is not
measured yet: the run stops first (see `signoff/pending`, sim-time).

## State

What is built and run, and what is not, is listed in `signoff/pending` (one row per open item, with its
best figure and reason), `docs/review.md` (the design-review findings and their status) and
`docs/failures.md` (each design failure, its cause and fix). In short: every block is transistors and
every transistor row has its bench; the block benches run at every corner; the whole-circuit decks
(`powercycle`, `active`, driven by a bench host in d_cosim) are written but stop at "timestep too
small" early in the run (0.73 us at tt, at the erase driver's floating stack nodes: review RV-1); two of the four planted faults are written (the oscillator's dead
time, and arming while the comparator settles); the real-number model, the drawn array, the other two
faults and the datasheet are not built.

## Layout of the repository

`cells/` one subcircuit a block; `benches/` decks and command benches; `rtl/` the logic; `flow/` the
logic's ORFS script; `signoff/` the configuration, the locked limits copy and `pending`; `tests/` the
planted faults, the unit tests of the measurement code and the bench host's test; `docs/` the review table and the failures.
`model/` and `layout/` are not written yet.
