# FILEK review table

Each finding of the plan's design review (DR-1 to DR-11) and of its second review (cases R2-1 to R2-4),
with the test or run that covers it and its status. "Covered" stands only where the named run was made
and read in full; a run named in this table is listed with its figures in the README's table of runs.
Statuses: covered (the run shows the fix working), partial (a run covers part of it; the rest is on the
pending list), pending (the part that will cover it is named; it is on the pending list).

## First review of the plan

| finding | test or run | status |
|---|---|---|
| DR-1 pump drains VSTORE into VDD as VDD falls | `powercycle`: second cut with RST_N falling at the start of the ramp, so the pump runs while VDD falls; `doubler` bench: VSTORE drop while the switch is open and VDD falls, and the loss before GUARD | partial: the doubler bench shows the isolation switch and GUARD holding Cstore (0.23-0.38 pC lost with GUARD at VSTORE/2 - 50 mV, every corner); the erase driver's GUARD is now the trip or VDD below VSTORE/2 less a margin, but that comparison's threshold is not measured yet, and the whole-circuit cut has not run through (pending) |
| DR-2 ERASE pull-down fights the follower | `erasedrv` bench: q_crowbar_pc per edge, q_erase_pc per erase | partial: the erasedrv bench gives 0.007-0.013 pC of crowbar per edge and 1.83-2.04 pC per erase at tt, ff_hot and fs_hot (rows erase_crowbar, erase_charge); at ss_cold and sf_cold its operating point fails in the third cut's bench (pending) |
| DR-3 erase charge counted from the armed level | `erasedrv` bench starts from the sag level (1.90 V) and prints vstore_min_v; `powercycle`'s second cut | partial: the erasedrv bench starts from the sag level; with the raised erase level (1.15 V, case R2-4) the lowest VSTORE that gives it is 1.79-1.99 V in the third cut, over the 1.75 V budget at every corner (row erase_headroom, pending); powercycle's second cut falls where VSTORE stands, not at a sag (pending) |
| DR-4 thresholds in the wrong order at ss_cold | `doubler` (vstore_v at ss_cold, 1.08 V), `cmp` (v_armed_v, v_sag_v), `erasedrv` (vstore_min_v) at ss_cold | partial: at ss_cold the doubler gives 2.149 V >= 2.05 V, the armed level is 2.013 V and the sag level 1.879 V; the lowest VSTORE giving ERASE 1.15 V is 1.967 V in the third cut, above the sag level: the order does not hold at ss_cold (row erase_headroom, pending); the comparator's levels, re-centred, fall within +-25 mV at 3 sigma over 20 samples at tt (rows cmp_armed_spread, cmp_sag_spread) |
| DR-5 slow ramp or brown-out above the trip | recorded make target with 10 ns, 100 us and 1 ms ramps and a 1 ms hold 20 mV above the trip | pending (not built) |
| DR-6 ARMED set by an unsettled comparator | `logic` bench case 1: CMP high at reset, ARMED must stay low until CMP rises after the settling burst; `powercycle`: ARMED against VSTORE >= the armed level less 25 mV (row arm_level) | partial: the logic bench covers it (20 checks, 0 failures); in the first whole-circuit run past arming (tt, run outside signoff) ARMED came at VSTORE 1.837 V, below 1.975 V: the comparator's reference had not settled when the settling burst ended (docs/failures.md, item 44; pending) |
| DR-7 resistive VSTORE divider too slow | `cmp` bench: tap_lag_ns on a VSTORE ramp, tap_drift_mv over 100 us | covered at every corner (lag about -4 ns, drift below 1.7 mV; row cmp_tap_lag) |
| DR-8 whole-circuit simulation may not fit CI | the README's table of CPU time per bench run | partial: block benches timed; the whole-circuit run is far over its budget (see the README and docs/failures.md) |
| DR-9 dead time leaks VSTORE into the flying capacitors | `doubler` bench: vstore_v at 1.08 V and qrev_pc per dead time; `osc` bench: nonoverlap_ns | covered at every corner (qrev below 0.001 pC; non-overlap 0.34-0.88 ns) |
| DR-10 model's erase time compared near zero | `powercycle` prints t_erase_us signed (listed in as_printed); the model compares from VDD leaving 1.08 V | partial: powercycle prints it signed; the model is not built (pending) |
| DR-11 burst overhead under-counted | `model` prints charge per burst and burst period from the transistor benches | pending: the doubler bench measured 9.5 pC a refill burst at tt and 14.4 pC at ss_cold, over the plan's 8 pC; the model is not built |

## Second review of the plan (cases found by reading, filed as an issue)

| case | test or run | status |
|---|---|---|
| R2-1 output latches keep the last key word through power loss | each column's output latch has an NMOS erase device on ERASE (cells/column.spice); `powercycle` counts the output latches in erasure (every latch's |Q-QB| below 50 mV) | partial: fixed in the circuit; the whole-circuit run that shows it has not run through (pending) |
| R2-2 ARMED stays low after a warm or long reset | rtl/topup.sv: after every reset release a settling burst of 8 cycles, then ARMED from the synchronised CMP level; `logic` bench case 4 (warm reset with CMP high throughout arms after the burst) | covered (logic bench) |
| R2-3 a supply lingering above a low trip drains the store | erasedrv: trip between 0.95 and 1.05 V at every corner, oscillator and pump working down to the trip | partial: the trip moved from 0.16-0.47 V to 0.82-0.90 V of VDD on a 1 us ramp and 0.94-0.98 V on a 100 us ramp (rows trip_window, trip_window_slow, pending); the oscillator runs at 1.0 V (9.7 MHz at ss_cold) and the pump refills to 1.99 V at 1.0 V |
| R2-4 slow power loss: erase energy runs out while VDD holds the cells | `cellerase` bench: the cell equalises with VDD held at 1.0 V and ERASE at 1.0 V, with mismatch, at every corner; ERASE's lowest level to be raised | partial: the cell equalises at every corner with 2 samples (row cell_erase; lowest equalising ERASE 0.70-1.0 V); the erase level was raised to 1.15 V, which the driver's third cut gives at two corners of five (1.118-1.175 V; row erase_level, pending) |
