# FILEK review table

Each finding of the plan's design review (DR-1 to DR-11), of its second review (cases R2-1 to R2-4)
and of the review of the first landing (RV-1 to RV-14), with the test or run that covers it and its status. "Covered" stands only where the named run was made
and read in full; a run named in this table is listed with its figures in the README's table of runs.
Statuses: covered (the run shows the fix working), partial (a run covers part of it; the rest is on the
pending list), pending (the part that will cover it is named; it is on the pending list).

## First review of the plan

| finding | test or run | status |
|---|---|---|
| DR-1 pump drains VSTORE into VDD as VDD falls | `powercycle`: second cut with RST_N falling at the start of the ramp, so the pump runs while VDD falls; `doubler` bench: VSTORE drop while the switch is open and VDD falls, and the loss before GUARD | partial: the doubler bench shows the isolation switch and GUARD holding Cstore (0.23-0.38 pC lost with GUARD at VSTORE/2 - 50 mV, every corner, first landing); the erase driver's second design drives GUARD from its trip alone (its VDD-below-VSTORE/2 leg is out: pending erasedrv-guard, RV-11), and the whole-circuit cut has not run through (pending) |
| DR-2 ERASE pull-down fights the follower | `erasedrv` bench: q_crowbar_pc per edge, q_erase_pc per erase | partial: the second design's bench gives 0.0012-0.0020 pC of crowbar per edge (met where it runs) and 2.24-3.35 pC per erase (over 2.6 pC at tt and ff_hot: the late restore); no figure at fs_hot (operating point; rows erase_crowbar, erase_charge, pending) |
| DR-3 erase charge counted from the armed level | `erasedrv` bench starts from the sag level (1.90 V) and prints vstore_min_v; `powercycle`'s second cut | partial: the erasedrv bench starts from the sag level; the lowest VSTORE that gives 1.15 V is 1.700 V (tt), 1.753 V (ss_cold), 2.040 V (ff_hot) with the second design (row erase_headroom, pending); powercycle's second cut falls where VSTORE stands, not at a sag (pending) |
| DR-4 thresholds in the wrong order at ss_cold | `doubler` (vstore_v at ss_cold, 1.08 V), `cmp` (v_armed_v, v_sag_v), `erasedrv` (vstore_min_v) at ss_cold | partial: at ss_cold the doubler gives 2.149 V >= 2.05 V, the armed level is 2.013 V and the sag level 1.879 V; the erase driver's lowest erasing VSTORE at ss_cold is 1.753 V (second design), just over the 1.75 V budget (row erase_headroom, pending); the comparator's levels fall within +-25 mV at 3 sigma over 20 samples at tt (rows cmp_armed_spread, cmp_sag_spread) |
| DR-5 slow ramp or brown-out above the trip | recorded make target with 10 ns, 100 us and 1 ms ramps and a 1 ms hold 20 mV above the trip | pending (not built) |
| DR-6 ARMED set by an unsettled comparator | `logic` bench case 1: CMP high at reset, ARMED must stay low until CMP rises after the settling burst; `powercycle`: ARMED against VSTORE >= the armed level less 25 mV (row arm_level) | partial: the logic bench covers it (20 checks, 0 failures); in the first whole-circuit run past arming (tt, run outside signoff) ARMED came at VSTORE 1.837 V, below 1.975 V: the comparator's reference had not settled when the settling burst ended (docs/failures.md, item 44; pending) |
| DR-7 resistive VSTORE divider too slow | `cmp` bench: tap_lag_ns on a VSTORE ramp, tap_drift_mv over 100 us | covered at every corner (lag about -4 ns, drift below 1.7 mV; row cmp_tap_lag) |
| DR-8 whole-circuit simulation may not fit CI | the README's table of CPU time per bench run | partial: every block bench timed from the run of 2026-12-23 (README); the whole-circuit runs now reach their end where tried: powercycle about 45 CPU-minutes at tt and 51 minutes wall at ss_cold (nominal), active 18 minutes at tt (docs/failures.md, item 90), over the budget (pending sim-time; RV-3); on the CI machine of 2026-12-25 no powercycle run reached its end in CI, and CI with the ten runs first in the queue did not finish in 120 minutes: CI now runs every other bench beside them (item 107) |
| DR-9 dead time leaks VSTORE into the flying capacitors | `doubler` bench: vstore_v at 1.08 V and qrev_pc per dead time; `osc` bench: nonoverlap_ns | covered at every corner (qrev below 0.001 pC; non-overlap 0.34-0.88 ns) |
| DR-10 model's erase time compared near zero | `powercycle` prints t_erase_us signed (listed in as_printed); the `model` bench compares the model's erase time with a transistor deck of the driver, Cstore and the whole array of real cells, from VDD leaving 1.08 V until every cell stays below 50 mV | covered where it runs: `powercycle` prints it signed; the model bench's erase_err_pct 0.19-5.19 % at tt, ss_cold, ff_hot, sf_cold (`signoff sim signoff/filek.toml model --corner C --samples 0`, session of 2026-12-24); no figure at fs_hot, where the driver starts tripped (pending: model_agreement) |
| DR-11 burst overhead under-counted | `model` prints charge per burst and burst period from the transistor benches | measured, over the review's figure: the model bench gives 35.2 pC a burst every 295 us at tt and 35.1 pC every 157 us at ff_hot (85 C), against the plan's 8 pC; the model takes it (0.12-0.22 uA of the power-down current); pending: burst-charge, pd_current |

## Second review of the plan (cases found by reading, filed as an issue)

| case | test or run | status |
|---|---|---|
| R2-1 output latches keep the last key word through power loss | each column's output latch has an NMOS erase device on ERASE (cells/column.spice); `powercycle` counts the output latches in erasure (every latch's |Q-QB| below 50 mV) | partial: fixed in the circuit; the whole-circuit run that shows it has not run through (pending) |
| R2-2 ARMED stays low after a warm or long reset | rtl/topup.sv: after every reset release a settling burst of 8 cycles, then ARMED from the synchronised CMP level; `logic` bench case 4 (warm reset with CMP high throughout arms after the burst) | covered (logic bench) |
| R2-3 a supply lingering above a low trip drains the store | erasedrv: trip between 0.95 and 1.05 V at every corner, oscillator and pump working down to the trip | partial: the second design trips at 0.957 V (tt), 1.030 V (ff_hot), 0.862 V (ss_cold) and 0.890 V (sf_cold) on a 1 us ramp and 0.97-1.09 V on a 100 us ramp; at fs_hot it starts tripped (rows trip_window, trip_window_slow, pending); the oscillator runs at 1.0 V (9.7 MHz at ss_cold) and the pump refills to 1.99 V at 1.0 V (first landing) |
| R2-4 slow power loss: erase energy runs out while VDD holds the cells | `cellerase` bench: the cell equalises with VDD held at 1.0 V and ERASE at 1.0 V, with mismatch, at every corner; ERASE's lowest level to be raised | partial: the cell equalises at every corner with 2 samples (row cell_erase; lowest equalising ERASE 0.70-1.0 V); the second design settles ERASE at 1.126-1.157 V against 1.15 V, and its lowest level from the trip plus 200 ns is 0.904-1.069 V with the array's coupling (rows erase_level, erase_low, pending) |

## Review of the first landing (RV-1 to RV-14)

The review of the first landing read its cells, decks, pending list and docs and made runs on copies
of signoff's own tt deck; its fourteen findings, each with the test or run that covers it here and its
status. The corners issue takes RV-4 to RV-6 and RV-9 to RV-14 where this table says pending.

| finding | test or run | status |
|---|---|---|
| RV-1 the erase driver's series stacks leave floating nodes that the solver drives to -2 V | the erase driver's second design (cells/erasedrv.spice: no MOS as a resistor, no series stacks, no device longer than 3 um, bias from 10 and 28 MOhm of rhigh, a latched trip in the VSTORE domain); its bench at the five corners with the project's solver options and no private tolerances; `powercycle` at tt to its end in CI | partial: no node of the driver is held by gmin alone (docs/failures.md, item 73); its start-up mode settles the reference while the pump charges the store (items 81, 83, 85); in the whole circuit it now erases: in CI of the third session of 2026-12-23 (clean clone of fb60e0d) every powercycle run at tt, ss_cold, ff_hot and sf_cold, two samples each, equalised every cell before VDD reached 0 at both cuts (t_erase -0.752 to -0.819 us), and function_typical passed (0 bits, both tt samples); open: fs_hot (both runs cut off at the 80-minute time-out; the driver starts tripped there), and the driver's own rows (ERASE released late on the restore, rail_idle 1.25-1.27 V; a 1.34-1.37 V peak after the trip, rail_peak; at fs_hot it starts tripped; its bench's 100 us ramp stops at tt and sf_cold; a candidate that fixed the hot corners broke ss_cold: items 88, 89); pending: erasure, rail_idle, rail_peak, erasedrv rows |
| RV-2 the whole circuit's simulation is fragile beyond the erase driver | the recorded solver study (docs/failures.md, "The solver study" and "Where the NaN comes from", items 55-61): settings against time reached and points per us on the supply deck, the whole deck and the lone oscillator; accuracy against reltol 1e-4 on the doubler bench | partial: the cause is found (items 55-61, 90): with a step much longer than the gates' own time constants, the implicit step of a latch or of the oscillator's kick loop folds, Newton takes an iterate near 1e9 V, the kit's PSP model returns a NaN and ngspice retries from it. The decks now hold the step short where flips come: a pump pacer (under 0.28 ns while OSC_EN is high and VDD up; the secure-supply reproducer stopped 0 of 16 times at 0.35 ns against 13 of 16 at 1 ns) and a release pacer (under 30 ps while ERASE is released, where the cells resolve); with them every powercycle run of the third session's CI at tt, ss_cold, ff_hot and sf_cold (eight runs) and the active bench ran to their end (before the release pacer the two tt samples had stopped at the release: item 90); fs_hot's two runs were cut off at the time-out, not stopped; an oscillator whose flips survive a 1 ns step is not found (item 84; a trial ring ran 0 of 12 at 1 ns but overlapped its phases); pending: whole-circuit-stall |
| RV-3 the whole-circuit run is several times over its CPU budget | the README's CPU table, per bench, from the runs named there | partial: the schedule is cut in the bench (a bench host waits for ARMED; 96 accesses at the access bench's 10 ns cycle; off times 1.2 us); KLU and trtol 7 in both whole-circuit decks (item 86); a whole powercycle run now costs about 45 CPU-minutes at tt alone (41,199 points, 2,676 CPU-s, nominal) and took 55-67 minutes wall in the third session's CI (ten side by side on 8 cores), four to five times its 12-minute budget; the active bench 22 minutes wall; that CI took 80 minutes against 30 (pending: sim-time) |
| RV-4 rail_idle measured on too narrow a window; the second review's case 5 unanswered | `powercycle`'s measurement: rail_idle_mv over every point with VDD at or above min(1.08 V, VDD) less 5 mV, whole run (its unit tests); the erasedrv bench's run 5: VSTORE 2.64 V, VDD stepped from 1.32 to 1.08 V and held, rail_step_mv (row erase_rail_step) | partial: the window is repaired in the measurement, and in the whole circuit it shows ERASE let go only above 1.08 V on the 0.5 us restore (rail_idle 1.2-1.3 V, CI3; docs/failures.md item 98; pending); case 5 (erase_rail_step) fails at ff_hot (1.39 V) and fs_hot (starts tripped); a candidate with the trip lowered met it at all five (item 96) but was not taken (item 101) |
| RV-5 the array leaks more than the power-down row allows at ff_hot | bit lines released in PD; a leak bench at 85 C at every corner; the model's pd_current at ff_hot | partial: the precharge off in PD (ctrl) was built and measured (docs/failures.md items B1-B2), but not kept: a header that also released the sense amplifier's pull-up pair left a floating node (item 100), and with the precharge change and the drawn wire loads the whole circuit missed function_typical at tt and stopped at reads at the cold corners (items 101-103); the `leak` bench prints every block's current at 85 C at the five corners: the array 3,039 nA at ff_hot against the plan's 1.5 uA (2,556 nA with the lines fully released), 430 nA at tt; the leak bench's sum 4.12 uA at ff_hot before bursts with the lines released; the cell is not re-sized (two sizings failed cell_erase at the cold corners, item B7); the model's pd_current is not built (the model issue); pending: leak rows The model bench (session of 2026-12-24) gives pd_current 1.36 uA at tt and 5.20 uA at ff_hot (85 C), the array 3,408 nA of it; no figure at ss_cold, sf_cold, fs_hot (the driver trips at 85 C and 1.08 V). |
| RV-6 the comparator's reference settles too slowly to arm in time | `powercycle` rows arming and arm_level at every corner | pending (the corners issue; the whole run does not reach arming yet) |
| RV-7 a run that stops early still prints figures | `powercycle`'s measurement (benches/powercycle_measure.py, the bench's post) prints no figure and exits non-zero unless the run reached its stop time and every read the host made is in it; unit tests with a cut-off run and one cut off after its last read | covered: the unit tests, and the real runs at tt that stopped (`make sim`: "no figure: the run stopped at 1.0317 us of 27.5000 us") |
| RV-8 the newcomer's command (`make sim`) does not work | `make sim` prints every figure | covered: `make sim` (nominal tt, the deck with both pacers) ran to its end in the third session of 2026-12-23 in about 47 minutes and printed every figure: t_arm 1.866 us, arm margin +116.7 mV, errors 0, t_erase -0.780 us, rail_idle 1,267 mV, rail_peak 1.365 V, diff_bits 0 |
| RV-9 the erase driver carries most of the open rows | the erasedrv bench's rows at the five corners (README, "Results") | partial: with the bench's pacers and maximum step (item 97) every run reaches its end at tt, ss_cold, ff_hot and sf_cold; met there: erase level, ceiling, headroom, crowbar; open: fs_hot (starts tripped), the 1 us trip at the cold corners, the slow trip at ff_hot, overshoot, charge, erase_low, rail_idle and rail_step at tt and ff_hot, idle drain and VDD current at ff_hot; a candidate with the trip lowered (items 96-101) mended fs_hot and rail_step but the whole circuit with it missed function_typical at tt: not taken; the crossings (docs/crossings.md) The erasedrv_restore bench (session of 2026-12-24, no row yet) measures the release on the whole circuit's restore: 1.04-1.21 V with 39-141 mV of spread for this driver; a release path on VDD alone (candidate, docs/failures.md items D2-D7) gives 0.65-0.96 V within 5 mV but is not taken while the fs_hot trip is above 1.08 V. |
| RV-10 the comparator's levels follow VDD: on a slow decay the store may be too low to erase | cmp at VDD 1.00 V printing the sag level in volts beside erasedrv's lowest erasing VSTORE; the ramps target's hold case | covered as a figure: the cmp bench prints the sag level at VDD 1.00 V, 1.750-1.765 V at the five corners, against the lowest erasing VSTORE of 1.22-1.57 V (erase_headroom): at least 0.19 V to spare; the ramps target's 1 ms hold 20 mV above the trip erased at tt and ss_cold (docs/ramps.md) |
| RV-11 GUARD acts no earlier than the trip: a pump enabled at the cut runs backwards | doubler, osc and erasedrv together, OSC_EN held high, VSTORE from the sag level, 1 us ramp: VSTORE lost before the switch opens, every corner | partial: the `handover` bench (docs/failures.md item 99): with this driver VSTORE at the switch's opening is 2.044 V (tt) and 1.832 V (ss_cold), met against the row handover_store (>= 1.75 V); at fs_hot the driver starts tripped (no figure; pending); with the candidate of item 96 the row was met at all five (1.826-2.223 V, 6-51 mV lost before the switch opens); GUARD stays the trip alone (pending erasedrv-guard) |
| RV-12 no bench switches the isolation switch's level shifter against a charged store | a doubler deck from VSTORE 1.90 V, switch open, OSC_EN pulsed at ss_cold at VDD 1.08 and 1.0 V: SWG's delay each way | covered as a figure: `doubler_shifter` (benches/doubler_shifter.sp): at ss_cold the switch closes in 0.324 / 0.544 ns and opens in 1.375 / 1.649 ns at VDD 1.08 / 1.00 V; over the five corners it closes in 0.25-0.54 ns and opens in 1.13-1.77 ns (the plan gives no limit, so no row) |
| RV-13 the arming figure passes falsely at the three 1.08 V corners | `powercycle`'s measurement: vth = min(1.08 V, VDD) less 5 mV, no figure without both crossings; unit test with VDD ending at exactly 1.08 V behind a resistor | covered by the unit test; no transistor run has reached arming yet (RV-2) |
| RV-14 the erase driver's bench leaves out the array's coupling into ERASE | the erasedrv bench: ERASE loaded in every run by one row of 16 real bitcell7 cells powered from the bench's VDD and 0.34 pF of cmim to a VDD/2 node for the other 240 cells (the whole array cost over 2 CPU-minutes for 6 us); erase_low_v, the lowest ERASE from the trip plus 200 ns until VDD reaches 0 (row erase_low, bar 1.15 V, the plan's erase level) | partial: in the bench; erase_low_v 0.919-1.026 V at four corners against 1.15 V (pending); the drawn array's ERASE load is 403-485 fF (extracted, item A3), above the 0.43 pF the bench takes |
