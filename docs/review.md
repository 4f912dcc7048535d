# FILEK review table

Each finding of the plan's design review (DR-1 to DR-11) and of its second review (cases R2-1 to R2-4),
with the test or run that covers it and its status. "Covered" stands only where the named run was made
and read in full; a run named in this table is listed with its figures in the README's table of runs.
Statuses: covered (the run shows the fix working), partial (a run covers part of it; the rest is on the
pending list), pending (the part that will cover it is named; it is on the pending list).

## First review of the plan

| finding | test or run | status |
|---|---|---|
| DR-1 pump drains VSTORE into VDD as VDD falls | `powercycle`: second cut with RST_N falling at the start of the ramp, so the pump runs while VDD falls; `doubler` bench: VSTORE drop while the switch is open and VDD falls, and the loss before GUARD | partial: the doubler bench shows the isolation switch and GUARD holding Cstore (0.23-0.38 pC lost with GUARD at VSTORE/2 - 50 mV, every corner); the erase driver's GUARD is not yet the VSTORE/2 comparison, and the whole-circuit cut has not run through (pending) |
| DR-2 ERASE pull-down fights the follower | `erasedrv` bench: q_crowbar_pc per edge, q_erase_pc per erase | covered at tt, ss_cold, ff_hot, sf_cold, fs_hot (crowbar below 1e-5 pC per edge; about 1.1 pC per erase) |
| DR-3 erase charge counted from the armed level | `erasedrv` bench starts from the sag level (1.90 V) and prints vstore_min_v; `powercycle`'s second cut | partial: erasedrv covered at every corner (lowest erasing VSTORE 1.73-1.77 V); powercycle's second cut falls where VSTORE stands, not at a sag (pending) |
| DR-4 thresholds in the wrong order at ss_cold | `doubler` (vstore_v at ss_cold, 1.08 V), `cmp` (v_armed_v, v_sag_v), `erasedrv` (vstore_min_v) at ss_cold | partial: doubler 2.149 V >= 2.05 V, armed 2.013 V, sag 1.879 V, lowest erasing 1.725 V (order holds); the comparator's levels are not yet within +-25 mV at 3 sigma (pending) |
| DR-5 slow ramp or brown-out above the trip | recorded make target with 10 ns, 100 us and 1 ms ramps and a 1 ms hold 20 mV above the trip | pending (not built) |
| DR-6 ARMED set by an unsettled comparator | `logic` bench case 1: CMP high at reset, ARMED must stay low until CMP rises after the settling burst | covered (logic bench, 20 checks, 0 failures) |
| DR-7 resistive VSTORE divider too slow | `cmp` bench: tap_lag_ns on a VSTORE ramp, tap_drift_mv over 100 us | covered at every corner (lag about -4 ns, drift below 1.7 mV) |
| DR-8 whole-circuit simulation may not fit CI | the README's table of CPU time per bench run | partial: block benches timed; the whole-circuit run is far over its budget (see the README and docs/failures.md) |
| DR-9 dead time leaks VSTORE into the flying capacitors | `doubler` bench: vstore_v at 1.08 V and qrev_pc per dead time; `osc` bench: nonoverlap_ns | covered at every corner (qrev below 0.001 pC; non-overlap 0.34-0.88 ns) |
| DR-10 model's erase time compared near zero | `powercycle` prints t_erase_us signed (listed in as_printed); the model compares from VDD leaving 1.08 V | partial: powercycle prints it signed; the model is not built (pending) |
| DR-11 burst overhead under-counted | `model` prints charge per burst and burst period from the transistor benches | pending: the doubler bench measured 9.5 pC a refill burst at tt and 14.4 pC at ss_cold, over the plan's 8 pC; the model is not built |

## Second review of the plan (cases found by reading, filed as an issue)

| case | test or run | status |
|---|---|---|
| R2-1 output latches keep the last key word through power loss | each column's output latch has an NMOS erase device on ERASE (cells/column.spice); `powercycle` counts the output latches in erasure (every latch's |Q-QB| below 50 mV) | partial: fixed in the circuit; the whole-circuit run that shows it has not run through (pending) |
| R2-2 ARMED stays low after a warm or long reset | rtl/topup.sv: after every reset release a settling burst of 8 cycles, then ARMED from the synchronised CMP level; `logic` bench case 4 (warm reset with CMP high throughout arms after the burst) | covered (logic bench) |
| R2-3 a supply lingering above a low trip drains the store | erasedrv: trip between 0.95 and 1.05 V at every corner, oscillator and pump working down to the trip | pending: the trip is at 0.16-0.47 V of VDD on a 1 us ramp; the oscillator runs at 1.0 V (9.7 MHz at ss_cold) and the pump refills to 1.99 V at 1.0 V |
| R2-4 slow power loss: erase energy runs out while VDD holds the cells | `cellerase` bench: the cell equalises with VDD held at 1.0 V and ERASE at 1.0 V, with mismatch, at every corner; ERASE's lowest level to be raised | partial: cellerase covered at every corner with 2 samples (lowest equalising ERASE 0.70-1.0 V); with a trip near 1.05 V ERASE must reach about 1.15 V, which the driver does not yet give (pending) |
