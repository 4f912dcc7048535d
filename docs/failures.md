# FILEK design failures

Each failure met while designing, with its cause and its fix. Blocks are named as in the plan; "first
cut" means the circuit of the first issue (whole macro in transistors, typical corner).

## bitcell7 and the memory core

1. **First erase device too weak.** Cell with pull-downs 0.42/0.13, pull-ups 0.15/0.13, access 0.2/0.16
   and erase 0.6/0.13 um: with mismatch, |Q-QB| stayed at 56-120 mV with ERASE 1.0 V and VDD 1.0 V at tt
   and ss_cold. Without mismatch it looked equalised, because exact symmetry held the cell at its
   metastable point. Cause: the erase device's gate drive (ERASE less the equalised level, about 0.55 V)
   and its body effect (about 80 mV) against the pull-downs. Fix: long, narrow latch devices, a weak
   pull-up and a wide minimum-length erase device (0.8/0.13). Erasure is always checked with mismatch.
2. **A weaker pull-up lost read SNM when hot.** Pull-up 0.15/0.8 with access 0.15/0.6 gave about 88 mV
   mean-3 sigma at ff_hot and fs_hot (4 samples), because the trip point sank. Fix: pull-up 0.15/0.6
   and access 0.15/0.8.
3. **Access bench operating point failed at ss_cold** (gmin and source stepping failed with 256
   undetermined latches). With `.ic` on every cell it converged but took 160 s. Fix: start from the
   `.ic` state with `uic` (45 s).
4. **"Timestep too small" at node vdd at sf_cold** in the access bench (VDD behind 0.5 Ohm, no full
   `.ic`). Fixed by feeding VDD from {vdd} together with the `.ic` start; which of the two fixed it was
   not isolated.
5. **Erase margin at -40 C is thin.** The lowest ERASE that equalises a cell held at VDD is about
   VDD + 0 to 30 mV at -40 C (sf_cold, ss_cold, 3 seeds: VDD 0.95 V needs 0.925-0.975 V; 1.05 V needs
   0.975-1.025 V). Sizing cannot buy much: each 10x of W/L for the erase device gains about 65 mV.
   Consequence: with the detector's trip near 1.0 V (second review, case 3), ERASE must reach about
   1.15 V while erasing (open; see signoff/pending).

## osc

6. **One-RC ring.** A three-inversion ring closed by a single RC oscillated at 131 MHz with its timing
   node parked at the gate threshold: nothing regenerates. Fix: an astable with a kick capacitor giving
   positive feedback.
7. **Two-gate astable stuck.** With R driven from the first gate's output it settled at its self-bias
   point at ss_cold, 1.08 V (both nodes about 0.52 V): R loads that gate, whose gain falls to about 2 in
   weak inversion. Fix: a third gate drives R; the kick comes from the second gate.
8. **Non-overlap spread.** Gate delay alone gave 0.07 ns (ff_hot) to 0.33 ns (ss_cold), a ratio of 4.5
   against the window's 3.3. Fix: an rppd/cmim delay in each cross-coupling and a stronger NOR
   pull-up: 0.34-0.88 ns.

## doubler

9. **Slow charging.** With the refill NMOS gated by the loaded tops, refill stalled about a threshold
   short of VDD while VSTORE was low: tau 1.96 us and arming 3.5 us at ss_cold. Fix: gate them from a
   small unloaded twin pump (1.17 us and 2.11 us).
10. **Weak precharge.** A diode-connected hv NMOS precharged VSTORE only to 0.16 V at ss_cold (body
    effect). Fix: an hv PMOS diode with gate and well on VSTORE, off whenever VSTORE > VDD (0.29 V).
11. **Charge lost between bursts.** With both bottom plates high when stopped, the tops leaked to VDD
    and each burst paid about 8 pC to recharge the flying capacitors (22 pC for one 1.90 to 2.00 V
    refill at ss_cold). Fix: both bottoms held low when stopped (14.4 pC).
12. **Operating point with VDD up.** The doubler's internal nodes have no DC path, so a deck that starts
    with VDD up fails its operating point. Fix: `.ic` on those nodes in such decks; decks that start
    from VDD = 0 need none.

## erasedrv

13. **Detector coupling.** A 22 um2 hv NMOS detector (0.3/75, gate on VDD) coupled the falling VDD into
    its comparison node (about 60 nA against a 12 nA bias), so the trip came only after VDD reached 0.
    Fix: a 1.5 um2 device (0.3/5). The trip then sits near the hv threshold (about 0.55 V DC at tt) and
    the node slews at bias current, which costs about 0.2 V of VDD on a 1 us ramp. A trip near 1.0 V
    needs a VSTORE-independent reference (open).
14. **Slow rail settling.** A bleed mirror of 0.5/100 put about 200 fF on the stack node; ERASE was still
    settling 400 ns after the trip. Fix: a small matched 1:1 bleed mirror and a boost path that charges
    the follower's gate until ERASE passes about 0.5 V (90 % in 42-57 ns).
15. **ERASE followed VSTORE.** The follower-gate source (PMOS, gate on VSS) carries a current growing as
    (VSTORE - Vt)^2, so ERASE reached 1.55 V at VSTORE 2.64 V. Fix: a weak sustaining source, the boost
    and a bleed that tracks the stack current (1.27-1.33 V at 2.64 V; two cold corners 1-8 mV over
    1.32 V remain open).
16. **Positive feedback froze the restore.** A hysteresis PMOS gated from the detector's first stage put
    140 fF on a 12 nA node; it held the restore for about 20 us and gave "timestep too small" at the
    trip. Fix: removed.
17. **Initial condition lost at ss_cold.** When the operating point failed, the `.ic` on VSTORE was lost
    and VSTORE started at 0 V. Fix: `.nodeset` on the driver's logic nodes in the bench.
18. **Measure window at the 1.08 V corners.** With vdd exactly 1.08 V the "VDD rises through 1.08 V"
    crossing was found near t = 0 and rail_idle_mv read 1.1 V. Fix: fixed windows and a 1.079 V
    crossing.
19. **Timestep too small on a stiff VDD node** in the erasedrv bench with a 10 Ohm source. Fix: 100 Ohm
    with 2 pF of the kit's cparasitic standing for the rest of the macro (a cap_cmim made it worse: its
    55 mOhm series resistor).

### erasedrv, second cut (trip near 1.0 V, GUARD, ERASE 1.15-1.32 V)

20. **Mirror ratios set with ng were wrong.** In this kit w is the total width and ng only splits it.
    Fix: ratios by w.
21. **Reference too sensitive to VSTORE.** hv diodes at W/L 0.01 ran in moderate inversion (50-70 mV per
    doubling of current), so the trip rose 110 mV from VSTORE 1.9 to 2.64 V. Fix: W/L 0.1, weak
    inversion; about 50 mV remains (open).
22. **Rail lifted to 1.85 V.** With the clamp and sense gates on one reference node, ERASE's edge coupled
    through them and lifted it. Fix: a separate replica with 0.2-0.4 pF of cmim.
23. **Trip at 0.3-0.7 V.** A 40/20 um sink put 9-26 fF on the decision node, which then followed VDD
    down. Fix: a small sink from a dense master, current steering and a cascode.
24. **Bias current collapsing at the trip.** The sink's Cgd pulled its gate down and the current fell to
    a third when it was needed. Fix: 0.2 pF cmim on the gate.
25. **Rail overshoot.** A boost of about 100 uA overshot by 0.5 V; a slow sense gave 22 %. Fix: a 5 uA
    boost and a small sense sink (0.5-4.1 %).
26. **Idle drain of 139 nA at ff_hot.** The steering gap (one lv Vsg) shrank to 40 mV. Fix: lv against
    hv NMOS on one gate, so the gap is the hv-lv threshold difference (0.36-0.42 V at every corner).
27. **"Timestep too small" at the trip** in the erasedrv bench under gear. Workaround in the bench:
    gmin 1e-15 and a maximum step of 1-2 ns in its slow runs.
28. **Reference not starting at power-up** when VSTORE charges from 0 through 100 kOhm (nodes settle at
    -0.6 to -0.9 V in the transient; the operating point at the same VSTORE is normal). Open.
29. **Trip lags on a fast ramp.** About 45-60 mV from the detector's current fading below the trip and
    40-50 ns in the steering, mirror and output stages: 0.82-0.90 V on a 1 us ramp against 0.94-0.98 V on
    a 100 us ramp. Open (a detector stage with more gain).

## cmp

30. **No hysteresis.** Cross-coupled loads at 0.6x the diode width give gain but no hysteresis, which
    needs a ratio above 1. Fix: 2x.
31. **Hysteresis collapsed when hot.** With lv loads it fell to about 8 mV at hot corners (the loads'
    Vgs about 0.1 V pushed the pair out of saturation). Fix: hv loads.
32. **Crowbar at ff_hot.** The output inverter averaged 1.4 uA of crowbar while its input swung slowly.
    Fix: its pull-up limited to 50 nA by a bias mirror.
33. **No trip at ss_cold.** The divider's diodes carry only pA at ss_cold, so the tap lagged by
    microseconds. Fix: a capacitive divider beside the diodes, its bottom trimmed by the tap's load.
34. **Divider current over corners.** Diode-connected hv PMOS alone drew 1.1 uA from VSTORE at ff_hot and
    50 pA at ss_cold (four decades): the plan's "about 20 nA" holds at no corner by itself.

### cmp, second cut (levels within +-25 mV)

35. **hv diode divider lost its DC ratio at cold corners.** Four hv PMOS diodes at VSTORE/4 run in deep
    weak inversion (0.8 pA at ss_cold to 17 nA at ff_hot); a 1 pA/V node shunt (the simulator's rshunt,
    then in use) moved the tap by -362 mV of VSTORE at ss_cold. Fix: lv PMOS elements, each in its own
    well and seeing at most VSTORE/4, in moderate inversion (15x spread); DC tap error now <= 2.4 mV.
    rshunt was dropped from the simulator options for this reason.
36. **Hysteresis set by kT/q** (45-102 mV over the corners). Fix: the reference switches between two
    taps of one rhigh divider from VDD (100/216 and 95/216 of VDD): 114-134 mV.
37. **Sag level 22 mV late.** The first stage's node ran towards the tail while the tap was far above
    the reference and had to come back 0.6 V on a few nA. Fix: an lv PMOS clamp; about 10 mV of
    lateness remains from the integrating first stage (open).
38. **Bench bias stand-in read high at ff_hot.** A 1:1 lv mirror with very different drain bias gave
    88 nA instead of 50 nA. Fix: the bench uses the real bias cell.

## The whole circuit (powercycle)

39. **"Timestep too small" in the whole-circuit run.** The whole-circuit deck stops at "timestep too
    small ... cause unrecorded" at 0.2-1.1 us at tt, under every solver setting tried (gear or
    trapezoidal, reltol 1e-3 or 1e-4, KLU, rshunt, abstol, minbreak, bridge delays 1 ps-1 ns, d_cosim
    delay 2-10 ns, 2 ns vertices on the VDD ramps). The logic is not the cause: the run stalls at the
    same point with the logic built by Verilator instead of Icarus, and also with the logic replaced by
    fixed XSPICE sources. In the quiet stretches where it stalls, Newton fails at every step size and no
    node is named. Found so far: the erase driver's 600-800 um long devices pull an internal node to
    -0.79 V during the VDD ramp (channel charge of a 240 um2 gate drawn from a small node), which
    forward-biases a drain junction by 0.68 V (splitting them into stacks of 20 um removed one stall), and
    the doubler's wells forward-bias by 0.6-0.84 V during power-up. With a 1 ns step limit the run
    reached 10.19 us (past power-up and arming) before stalling, at about 60 ms of CPU per time point
    and 1,000-7,000 points per simulated us. With d_cosim's irreversible=0 the run went on further, but
    the logic is then called only when an input changes, so its first output (OSC_EN high in reset)
    never reached the circuit and the pump never ran: not usable. A bisection on a supply-only copy
    (array and periphery out; it stalls in 4.5 s) showed that the stall needs the erase driver, the
    doubler and the oscillator together: without any one of them the copy ran to 3 us. Newton fails at
    steps down to 6e-20 s whatever the options (gmin, gear order 2, trapezoidal, tolerances, pivoting,
    KLU, xtrtol, a 5 ns step limit); rshunt = 1e12 and a 2 ns step limit only move it (to 2.9 and 1.5 us).
    The erase driver's internal node q5 sits at -0.78 V for over 0.5 us (the channel charge of XQ4,
    0.4/600 um, with q5's only other path the n+ drains of XQ5 and XQ6), and its node p3 (2 fF, fed at nA
    through a 0.3/800 um device) is starved during the ramp; the kit's hv model adds bulk resistances of
    5000*l/w (7.5-13 MOhm) to such long devices. Splitting them into 20 um stacks only postponed the
    stall. Proposed next: rhigh resistors in place of the long MOS "resistors", a capacitor and a clamp on
    q5, a defined start-up current for p3; and the doubler's forward-biased wells at start-up (XMP's
    source-bulk 0.84 V, XMS 0.65 V, XM4 0.62 V) reviewed. Open: see signoff/pending
    (whole-circuit-stall, sim-time).
40. **d_source refused the stimulus.** Events at the same time (an idle row and the next cycle) made
    rows with equal times; d_source needs strictly increasing times and fell back to its first row.
    Fix: the generator merges the events of one time into one row; a test checks the order.
41. **`>` in a control-section `let` is a redirection.** `let above = dmax > 0.3` wrote a file named
    0.3 and left the vector unchanged. Fix: the word operators gt, ge, lt, le.
42. **XSPICE lowers trtol to 1.** Whenever a deck has XSPICE (A) devices, ngspice sets trtol to 1 unless
    `set xtrtol` is given; the whole-circuit deck took 754 rejected points in its first 0.86 us.
    `set xtrtol=7` cut them to 67 (not yet in the deck: it made the deck stall earlier).
43. **ERASE rides up at power-up.** In the whole circuit ERASE rose to 0.37-0.40 V while VDD ramped to
    1.2 V and VSTORE was still about 0.3 V: the erase gates couple it up, the VDD-held keeper (0.3/50) is
    too weak, and the hv pull-down cannot turn on before VSTORE reaches about 0.9 V. Fails the erase
    rail's idle row. Fix in progress: a power-up clamp in the erase driver.
44. **ARMED below the armed level (DR-6 seen in the whole circuit).** In the first whole-circuit run
    that got past arming (tt, 1 ns step limit), CMP rose at VSTORE 1.735 V during power-up and ARMED came
    at VSTORE 1.837 V, below the armed level less 25 mV. The comparator's levels are set from VDD
    through a 29 MOhm rhigh divider with capacitance; at power-up that reference has not settled when
    the logic's settling burst (8 cycles, about 0.55 us) ends. Open: the settling burst must outlast the
    comparator's reference settling, or the reference must settle faster.
45. **VSTORE precharge slow.** In the whole circuit VSTORE was only 0.27 V when VDD reached 1.2 V: the
    precharge diode (1/1) is slow; arming still came 0.9 us after VDD reached 1.08 V at tt.
46. **Comparator reference lags at power-up.** In the bench (first cut of the levels, tt) CMP rose at
    VSTORE 1.17 V during power-up, and at 1.735 V in the whole-circuit run. Cause: the level taps have
    about 7 MOhm of Thevenin resistance and about 0.6 pF (rhigh end capacitance and a gate), so they
    settle about 14 us after VDD. Fix, partial: a cmim divider on the upper tap (20x20 / 14x14 um) makes
    it settle from above, which keeps CMP low (no early arming at any corner in the bench), but it still
    takes 4.4-22 us to come within 5 mV (22 us at ss_cold, over the 10 us arming row). Open.
47. **Comparator tap high at power-up.** The tap sat about 18 mV (72 mV of VSTORE) above VSTORE/4 for
    tens of us at tt: the first stage's gate couples to the tail as VDD ramps. Fix: the upper reference
    node now has about the tap's capacitance, so the coupling through the other input cancels (not
    measured separately).
48. **A faster comparator first stage glitched at start-up.** With the mirror at 0.5/40 and a smaller
    output node, CMP pulsed high at VSTORE 1.15 V at tt. Fix: reverted; a faster stage needs a defined
    start for its internal nodes.
49. **Parameters on the comparator's .subckt line** made ngspice compute the tap at 0.5 VDD instead of
    0.463 VDD. Fix: fixed sizes, no subcircuit parameters.
50. **Comparator spread.** Wider divider elements (0.3 um instead of 0.15 um, 4x the gate area) moved
    sigma only from 6.6 to 6.5 mV of VSTORE: the first stage's mirror (2/10 um, weak inversion) is now
    the largest term, about 4.9 mV. The levels were re-centred (armed 1.998 V, sag 1.896 V at tt) so that
    3 sigma over 20 samples falls inside +-25 mV, with 2-3 mV to spare. Open: the mirror in stronger
    inversion.
51. **Erase driver stalled at the trip at sf_cold** ("timestep too small"). Drawn as one 600 um device,
    XQ3 hid a light, high-impedance node under its lumped channel charge; split into 20 um segments the
    node became light, and the detector's 0.9 V edge kicked it to -0.18 V at the trip. Even with 30 fF
    on it, the trip still stalled: the detector's logic nodes all switched mid-swing within one step,
    and whether it stalled changed with unrelated small edits. Fix in the bench: reltol 1e-4 (and a 2 ns
    step limit on the 100 us ramp), at 1.5-7 CPU-minutes a corner. The trip edge is still numerically
    fragile.
52. **Operating point at ff_hot failed once the power-up clamp was added** (gmin and source stepping
    both failed); the transient stand-in left the reference off, so the run never tripped. Fix: the
    bench sets VDD and ERASE with .ic.
53. **ERASE couples up on a fast VDD ramp** (0.1 pF against 0.6 pF, VDD/6) until a device conducts; with
    a VDD-powered clamp only a low-threshold lv device conducts early enough, and its leakage at 85 C
    (about 37 nA/um) limits its width: 3/1 um, which costs about 36 nA while erasing and pulls ERASE to
    1.118 V at ff_hot (open: erase_level).
54. **Lowest erasing VSTORE rose from 1.565 V to 1.797 V at tt** with the erase driver's third cut (the
    stacked devices, the clamp, or the bench's new solver settings); not bisected (open:
    erase_headroom).


## The solver study (review of the first landing, RV-2, and the first step of RV-3)

Two study decks, run by `make study` outside CI (signoff/study.toml): `study_supply` (osc, doubler,
erasedrv, cmp, bias, topup_io; the logic's outputs held by sources; no XSPICE device; 3 us) and
`study_whole` (the whole macro with the logic in d_cosim, powercycle's first 3 us: power-up, three
accesses before ARMED, arming). Settings were compared by rerunning signoff's tt run folder of each
deck with plain ngspice (benches/solver_study.py). The supply deck was run with the erase driver out
(its own redesign, RV-1, is separate) and in seven small perturbations of the same circuit (the deck
as drawn; 1 mOhm, 0.3 Ohm or 2 Ohm of supply resistance instead of 0.5 Ohm; the comparator or the
kit buffers replaced by sources; the erase driver in), because one run says little: a stop moves with
any change. (`study_whole` ran on the first landing's d_source stimulus and went with it when the
whole-circuit decks moved to the bench host; its figures below are of that deck.) The table (tt; "-" not run):

| setting (supply deck, tt) | us reached: as drawn / 1 mOhm / cmp out / 0.3 Ohm / 2 Ohm / buffers out / driver in | ran 3 us | accepted per us | rejected per us | points per pump cycle | ms CPU per point |
|---|---|---|---|---|---|---|
| gear, reltol 1e-3 (present) | 1.01 / 2.73 / 2.16 / 1.54 / 1.18 / 1.43 / 1.55 | 0 of 7 | 1154 | 258 | 21-34 | 3.1 |
| + itl4=50 | 1.01 / 2.73 / 2.16 / - / - / - / - | 0 of 3 | 1041 | 264 | 21-34 | 3.0 |
| + newtrunc | 1.01 / 2.73 / 2.16 / - / - / - / - | 0 of 3 | 1041 | 264 | 21-34 | 3.3 |
| + vntol=1e-7 | 3.00 / 3.00 / 2.93 / 1.03 / 1.06 / 2.02 / 1.87 | 2 of 7 | 1018 | 276 | 20-41 | 3.2 |
| + abstol=1e-13 | 3.00 / 0.51 / 1.84 / - / - / - / - | 1 of 3 | 1131 | 278 | 20-41 | 3.0 |
| + abstol=1e-13 vntol=1e-7 chgtol=1e-16 | 2.90 / 3.00 / 3.00 / 1.75 / 0.68 / 0.82 / 1.19 | 2 of 7 | 2335 | 793 | 45-147 | 2.9 |
| + chgtol=1e-13 | 1.48 / 3.00 / 2.38 / - / - / - / - | 1 of 3 | 807 | 168 | 15-17 | 3.2 |
| + trtol=14 | 0.74 / 3.00 / 1.72 / - / - / - / - | 1 of 3 | 922 | 220 | 16-18 | 3.0 |
| reltol 2e-3 | 3.00 / 2.37 / 0.67 / - / - / - / - | 1 of 3 | 874 | 229 | 16 | 3.0 |
| + cshunt=1e-16 | 2.22 / 3.00 / 3.00 / 3.00 / 3.00 / 2.35 / 1.23 | 4 of 7 | 927 | 278 | 20-35 | 3.5 |
| + cshunt=1e-15 | 3.00 / 3.00 / 3.00 / 1.89 / 3.00 / 3.00 / 3.00 | 6 of 7 | 866 | 274 | 20-37 | 3.5 |
| trap, reltol 1e-3 | 3.00 / 1.23 / 3.00 / 0.81 / 2.79 / 3.00 / 3.00 | 4 of 7 | 850 | 190 | 23-30 | 2.8 |
| trap + vntol=1e-7 | 3.00 / 2.77 / 3.00 / 3.00 / 3.00 / 1.91 / 3.00 | 5 of 7 | 792 | 198 | 22-26 | 3.3 |
| gear maxord=1 | 2.42 / 2.45 / 0.59 / - / - / - / - | 0 of 3 | 4553 | 2613 | 338-347 | 3.5 |
| gear, maxstep 2 ns | 2.09 / 0.74 / 3.00 / - / - / - / - | 1 of 3 | 1673 | 403 | 83-84 | 4.0 |
| gear, maxstep 1 ns | 0.55 / 3.00 / 2.74 / - / - / - / - | 1 of 3 | 2204 | 492 | 131-134 | 2.4 |
| gear + vntol=1e-7, maxstep 2 ns | 1.96 / 2.35 / 3.00 / - / - / - / - | 1 of 3 | 1593 | 410 | 83-84 | 3.1 |
| trap, maxstep 2 ns | 2.44 / 3.00 / 2.25 / - / - / - / - | 1 of 3 | 1100 | 136 | 49-52 | 2.8 |

| setting (whole deck, tt; trtol is 1 unless xtrtol is set) | us reached | accepted / rejected | per us | points per pump cycle | CPU-s | ms per point |
|---|---|---|---|---|---|---|
| gear, reltol 1e-3 (present) | 3.00 (ran; ARMED 2.224 us) | 8,355 / 3,117 | 2,785 / 1,039 | 190-198 pumping, 435 with accesses | 927 | 111 |
| the same, 0.3 Ohm supply resistance | 1.298 (NaN) | 4,879 / 1,595 | | | 526 | 108 |
| the same, 1 Ohm supply resistance | 1.170 (NaN) | 4,353 / 1,385 | | | 460 | 106 |
| + set xtrtol=7 | 0.850 (EN's first edge) | 1,602 / 231 | | 53 | 183 | 114 |
| + set xtrtol=2 | 0.860 (CLK's first edge) | 2,347 / 529 | | 144 | 244 | 104 |
| trap + vntol=1e-7 | 1.772 | 4,279 / 1,303 | | 99-114 | 516 | 121 |
| + cshunt=1e-15 | 0.520 | 1,631 / 242 | | - | 144 | 88 |
| + cshunt=1e-16 | 1.109 | 4,210 / 1,331 | | 195 | 436 | 103 |

55. **Every stop is a NaN in the Newton solution, and the oscillator alone shows it.** The supply
    deck stopped at 1.55 us with the erase driver (its stack node xdrv.xi0d.n4 at -1.1 to -1.2 V:
    RV-1) and at 1.01 us (7 CPU-s) without it, "trouble with node vdd". With ngspice's debug output
    (`set ngdebug`) each such stop prints "non-convergence, node vdd is nan" ten times: a NaN, not a
    tolerance, ends Newton, and it then recurs at every smaller step down to 6e-20 s (vdd is only the
    first node in the matrix; a NaN reaches every node through the solve). The whole deck's "cause
    unrecorded" stop (set xtrtol=7, 0.850 us) prints the same. At the supply deck's stop no node was
    outside -0.3..2.94 V and no junction of the doubler or oscillator was forward-biased by more than
    0.17 V; the stops fall on the oscillator's kick (X through the Y inverter's threshold) and on the
    doubler drivers' edges. Narrowed on diagnostic copies (benches/solver_study.py --sub): it stops
    with the comparator, bias and buffers out; with the oscillator's rppd and every cmim replaced by
    ideal elements; and with the oscillator cell alone (18 lv PSP devices, its own rppd and cmim,
    20 fF on each phase, OSC_EN held high, the deck's VDD ramp; every node with a DC path), which
    stopped with the NaN for 3 of 16 supply resistances from 1 mOhm to 5 Ohm (0.6, 0.9 and 1.5 Ohm) at
    about 1.4 CPU-s a run. Each of its 18 devices driven
    alone with the saved terminal waveforms of the last 20 ns gave no NaN, and the gate-current,
    impact-ionisation and GIDL switches of the kit's PSP cards made no difference; the kit's PSP103
    Verilog-A has no $limit, so ngspice limits no junction or gate voltage of these devices between
    Newton iterations. itl4=50 and newtrunc gave bit-identical runs; pivrel=0.1, gmin=1e-10,
    rshunt=1e12, cshunt=1e-16 and trapezoidal integration each still stopped the lone oscillator
    (its copy with ideal passives) for 1 or 2 of 8 resistances. Settings move the stops (table) and none removes them; a 1 fF shunt on
    every node (cshunt=1e-15) came closest on the supply deck (6 of 7) but moved the access bench's
    read access from 2.293 to 2.608 ns at tt, and stopped the whole deck at 0.52 us. The present
    setting ran the whole deck through with 0.5 Ohm of supply resistance but not with 0.3 or 1 Ohm. Open
    (whole-circuit-stall): where the NaN first appears (a device evaluation at an unlimited Newton
    iterate, or a near-singular matrix) is not found.
56. **Any trtol above 1 stops the whole circuit at its first input edge.** With `set xtrtol=7` the
    whole study deck stopped exactly at the d_source event of EN's first edge (0.850 us), with
    `set xtrtol=2` at CLK's first edge (0.860 us), both "cause unrecorded" (with debug output: the
    NaN of item 55); ngspice's XSPICE default trtol of 1 ran through. xtrtol is not used.
57. **A rerun outside signoff ran without the logic.** The first reruns of the whole deck linked only
    the run folder's .spice files, not the compiled logic that signoff links beside the deck
    (d_cosim printed "Unable to open input file"); OSC_EN never rose and the pump never ran, yet the
    run "ran through". Fix: the study script links every file of the run folder; those runs are not
    in the table.
58. **The doubler's junctions carry start-up charge.** In the supply deck at tt the p+ sources of the
    isolation switch XMS (on VP, well on VSTORE), the precharge XMP (on VDD, well on VSTORE) and the
    output pair M3/M4 (on T1/T2, well on VP) forward-bias into their wells by 1.36, 0.96 and 0.90 V
    while the pump charges an empty store (item 39's suspicion, measured). A trial with switched
    wells (each well at the higher of its two rails through hv PMOS well switches and a 1 MOhm rhigh
    anchor) cut this to 0.48 V at start-up (0.68 V on XMS in each charging cycle) and left
    doubler_level unchanged (2.384 V tt, 2.148 V ss_cold), but the precharge fell from 0.46 to 0.14 V
    at tt (0.30 V with XMP 4x wider) and, with XMP 4x wider, the charging constant rose from 0.65 to
    1.07 us at tt and from 1.17 to 2.90 us at ss_cold: the junctions do part of the pump's start-up work, and the MOS path
    alone is too weak. Not taken; the stops did not move with it either. Open (doubler-junctions).
59. **Where the time points go (RV-3).** In the whole deck at tt with the present setting: about 190
    points a pump cycle (58 ns) while the pump charges the store, 87 % of them within +-5 % of the
    cycle from the two phase edges; the accesses before ARMED add about 170 points an access cycle (1,020 points
    from 0.85 to 1.00 us against 513 in the next 150 ns of pumping alone); after arming, with the pump
    stopped, 3 points in 150 ns. The node with the largest local error at each point (voltage
    estimate, 1.05-1.20 us) was a doubler node at 63 % of the points (the drivers' middle stages D2
    and A2, which also drive the gate pump's 0.2 pF; the switch gate SWG, kicked by XMS each cycle;
    the bottom plates B1/B2), then the oscillator (Y, the dead-time nodes PH1D/PH2D, the NANDs'
    inner nodes) and the PH1 buffer of topup_io.

## Where the NaN comes from (review of the first landing, RV-2; runs outside signoff on the study's lone-oscillator copy)

The lone-oscillator copy of item 55 (benches/solver_study.py's diagnostic copy of the supply deck: the
oscillator cell, 20 fF on each phase, OSC_EN held high, the power-up ramp behind R; ideal R and C in the
oscillator, or the kit's rppd and cmim) runs in about 2 CPU-s, so it was run under gdb and over 20 supply
resistances (0.1-3 Ohm) at a time.

60. **The NaN is made inside the kit's PSP model, from a Newton iterate near 1e9 V, and ngspice cannot
    leave it.** With floating-point traps on (FE_INVALID, through a preloaded library) the first
    invalid operation of a stopping run (R = 0.5 Ohm, stop at 2.178 us) is in `eval_0` of
    psp103.osdi, at 2.1799 us; runs to 2.17 us trap nothing, and neither does a 20 ns run. The
    solution vector handed to that evaluation holds node voltages of -7.9e8 V (VDD), about 1e9 V on
    several gates and -8.3e86 V on one device's internal node: a Newton iterate far off, not a bias
    the circuit reaches. Such iterates are common and mostly recover: at 1.094 us of the same run
    an iterate had the oscillator's node Y at 143.7 V and VDD at 6.57 V, and the step then converged.
    Cause: at the oscillator's flip the inverter Y, whose input X ramps slowly through its
    high-gain region inside the regenerative loop Z -> Ck -> X -> Y -> Z, gives a nearly singular
    Newton system (item 79), and the kit's PSP103 Verilog-A has no `$limit` (item 55), so no device
    voltage is limited between iterations (the built-in SPICE MOS models are). Once one iterate gives
    a NaN, ngspice's transient loop cuts the step by 8 and iterates again from the last iterate, not
    from the last accepted solution (ngspice's dctran.c and niiter.c, read in a public copy of its
    sources, not necessarily the installed version's: no restore of the solution on a rejected step), so every retry starts from the NaN down to 6.25e-20 s. This is why
    no tolerance removes the stops and why any small change moves them (items 55-56).
61. **A smaller trtol makes the flips rarer to explode, at twice the points.** Lone oscillator, 20
    supply resistances each, gear, reltol 1e-3, stops within 3 us: trtol 1 (the XSPICE default) 7 and
    9 of 20 (kit R and C / ideal R and C), 4,800 points a run; trtol 0.5: 6 and 7; trtol 0.2: 2 and 1,
    8,300-8,650 points; trtol 0.1: 1 and 2, 10,200 points. The default trtol of a deck without XSPICE
    (7): 2 and 8 of 20. pivtol 1e-6 or 1e-5 (3-6 of 20), 1-10 fF on the oscillator's inner nodes
    (0-5 of 20) and 2 fF on its stack nodes (2 of 10): no clear change. Not taken as the setting: the
    whole circuit would cost about twice its CPU, and a 7 % chance of a stop in 3 us of the
    oscillator alone does not carry a 12 us run with some 2,400 devices. The whole powercycle deck at
    tt with `set xtrtol=0.2` (`signoff sim` with that line in a copy of the configuration) stopped
    at its first step, 1e-11 s ("timestep too small", timestep 0), in 7 CPU-s.
    Open: the repair is in the simulator (restart a rejected step from the last accepted solution)
    or in the device model (voltage limiting), neither of which is the project's; within the
    project, only fewer regenerative flips per simulated us (fewer pump cycles) lower the exposure.

79. **The oscillator's kick loop is the main source of the runaway iterates in the secure supply.**
    The supply deck without the erase driver (benches/study_supply.sp, 3 us at tt, the project's
    setting), over 8 supply resistances (0.3-2 Ohm): as drawn, 5 of 8 runs stopped (0.48-1.62 us),
    with 7.5-10 Newton iterations a point; with the oscillator replaced by two non-overlapping bench
    pulses at 14 MHz behind 1 kOhm (a diagnostic copy made by benches/solver_study.py --sub), 8 of 8
    ran the 3 us, at 3.3 iterations a point. A first guess at the repair, tried in a copy and not
    taken: a ring of three RC stages (NAND and two inverters, each driving 85 kOhm of rppd into
    0.17 pF of cmim; no capacitive kick) ran at 9.3-21.6 MHz over the five corners (osc bench;
    against 10-20 MHz) and made it worse: 7 of 8 supply-deck runs stopped (0.92-2.43 us). What the
    bench pulses take away is not the kick but the oscillator's inverters whose inputs ramp slowly
    through their high-gain region (one in the astable, three in the ring), where a Newton step on
    the PSP devices runs away. Open: an oscillator whose every gate sees sharp edges (for example a
    timing node compared by a bias-limited stage rather than a bare inverter), checked on this
    reproducer before its rows.

84. **No redesign of the oscillator removed the stops yet; the trigger is the flip's onset inside a
    long time step.** Two diagnostic reproducers at tt, outside the repository, the project's setting
    (gear, reltol 1e-3), 3 us each, counting runs that stop with the NaN: (a) the oscillator cell alone,
    20 fF on each phase, OSC_EN from a kit sg13g2_buf_1 with its input on VDD, VDD from a 0.5 us PWL
    ramp (a vertex every 2 ns) behind R for 20 values of R from 0.1 to 3 Ohm, `.tran 1n 3u 0 50n`;
    (b) signoff's tt run folder of the supply deck (with_drv = 0) with the oscillator subcircuit
    swapped in its cells file and Rsup set to 0.3, 0.4, 0.5, 0.7, 0.9, 1.2, 1.5 and 2.0 Ohm. As drawn:
    (a) 2 of 20, (b) 6 of 8. Trials (cells in copies; stops in (a) / (b)):
    - the Y inverter at L = 1 um (5 of 20); 75 fF of cmim on Y (4 of 20); both (7 of 20); 91 um of
      rppd (50 kOhm) in each source of the Y inverter, to bound its current (6 of 20);
    - Y replaced by two resistor-loaded stages (NMOS 0.5/1 with 100 kOhm of rppd to VDD, gated by
      OSC_EN; PMOS 0.5/0.5 with 100 kOhm to VSS) and a bare inverter: 1 of 20, 5 of 8; with 0.5/2 and
      0.5/1 devices and 200 kOhm: 12 of 20;
    - a ring of three RC stages (NAND and two inverters, each driving 100 kOhm of rppd into 0.17 pF of
      cmim; no kick), its first node buffered into the same NOR pair: 2 of 20, 8 of 8 (14.5 MHz; a
      first version with a latch-free AND/NOR phase split overlapped its phases by 0.3 ns);
    - the timing network and its three gates, or the whole cell, on a local supply behind 2 squares of
      rppd (2 by 4 um) with 0.3 pF of cmim: (b) 4 of 8 and 5 of 8.
    - two open-loop precursor inverters on X, skewed to switch about 0.2 V before the Y inverter
      (NMOS 2/0.13 against PMOS 0.3/0.5, and the mirror), each into 75 fF of cmim, to make the step
      short before the flip: (b) 6 of 8.
    None is a fix: every count is within the spread that any change gives (items 55, 61). What the
    reruns show instead: each stop of (b) (stallfind on r = 0.3 and 2.0 Ohm) comes as X nears the Y
    inverter's threshold and Y has just left its rail, with steps of 3-5 ns; with the doubler driven by
    bench pulses behind 1 kOhm and the oscillator running free beside it, (b) still stopped 5 of 8, so
    the trigger is the oscillator's own flip, not the doubler's unannounced edges; and a 0.5 ns
    maximum step (the deck's `.tran 1n 3u 0 0.5n`, a deck setting, not a solver option) took (a) to
    0 of 20 and (b) to 1 of 8 at 3.5x the points. The long step also makes the flip come early: in
    (a) the oscillator's period was 45 ns (35-60 ns from cycle to cycle) at the deck's 50 ns maximum
    step, 64 ns at 2 ns and 69.3 ns (14.43 MHz, the osc bench's 14.42 MHz) at 0.1 ns: at a step of
    several ns the discretised loop X -> Y -> Z -> Ck -> X has a loop gain far above one before the
    flip starts in continuous time, the implicit step has two solutions, and Newton jumps between
    them from a far predictor, which is where the unlimited PSP iterate runs away (item 60). Any
    regenerative flip whose gain builds while the step is a few ns long carries this, whatever loads
    its gates; and a loop without regeneration (the ring) has more slow gates and stopped more in (b).
    Open (whole-circuit-stall): an oscillator whose flips the simulator enters with a short step
    (its regeneration slower than the step at the flip's onset, or a precursor that shortens the step
    before it) has not been found; the osc cell, its header and the osc_no_dead_time fault are
    unchanged.

## The erase driver, second design (review of the first landing, RV-1)

62. **Bias resistor dumped its body charge.** With the VSTORE-side rhigh switched at its low end, the
    resistor body (charged to VSTORE) lifted NBI by 0.28 V at the trip. Fix: switch at the
    resistor's top (XSW), with the body at NBI while off.
63. **Detector hysteresis and lag from a changing bias.** The first VSTORE resistor gave 3x the trip
    bias, and the detector never released on restore, even at 1.2 V. Fix: the VDD path opens at the
    trip, and the VSTORE path is sized to about the bias at the trip (28 MOhm against 10 MOhm).
64. **Reference cells built as differences of differences.** With cell 2's hv half a diode into P2,
    a 17 % short sink left XD2 at a fifth of its unit and P4 moved about 40 mV with the bias. Fix:
    the hv half is a source follower (drain VSS), so each cell current is one difference.
65. **Narrow-width mirror errors.** Sinks of 0.6 um against a 3.6 um master gave 2.2 units for 2.
    Fix: every mirror is built from fingers of the unit width (ng).
66. **Trip lag on the 1 us ramp, 110-225 mV.** The first landing's current steering (XNC, XMC, XG2,
    XP2) was a chain of nA nodes. Fix: a VDD-domain inverter on DM, a static latch in the VSTORE
    domain, a cascode and a follower clamp on DM. The lag (slow trip less fast trip) is now 72 mV at
    tt and 80-110 mV at the cold corners (open: trip_window).
67. **Restore late (rail_idle).** Resetting the latch at DMB's threshold needed DM to swing 0.3 V on
    restore (release at about 1.15 V of VDD). Fix: a reset-dominant latch reset by DMR (DM above about
    0.55 V): release at 1.05-1.07 V in an intermediate state; with the later change of Ib it is back
    at about 1.10 V (open: erase_rail_idle, rail_idle).
68. **Reference took tens of us to start.** Cause: lv diodes of 12/2 and 24/2 um (0.2-0.4 pF of gate)
    charged by nA units, 0.2 pF of cmim on P3 and P4, and NBI's resistor body (about 0.37 pF for
    20 MOhm: about 5 us, growing as R squared). Fix: lv devices 0.25 um long (3 fF), which also made
    the cells flatter (0.391-0.395 V), a 10 MOhm XRB, no cmim on NBI, start-up followers XUP and XUG.
    Still several to tens of us after VSTORE is up (open: erasedrv-startup).
69. **Start-up followers from VDD drained the reference into the falling VDD.** Followers on VGE and
    NBI with drains on VDD, gated by BX (which lags VDD's fall by its RC), left ERASE at 0.70 V with
    3 uA flowing while erasing. Drains on XSB's side, or an lv diode clamping BX to VDD, made the
    supply-only check stop. Fix: both left out.
70. **Detector reference in the wrong regime.** XM1 at W/L 0.2 ran in moderate inversion against a
    deep-weak-inversion replica, and Ib at L 0.5 um against a 1 um master moved 16-52x over the
    corners: the slow trip spread 0.90-1.24 V. Fix: XRP W/L 10 and XM1 W/L 2, both 0.5 um long, and
    Ib on the master's length: slow trip 1.029 V (tt) and 1.087 V (ff_hot) in the bench.
71. **The bench's VDD/2 stand-in kicked the bench's VDD.** The 240 cells' share of gate (0.34 pF) went
    to a node held by two 20 kOhm resistors; the rail's edge then kicked VDD at the trip of the 100 us
    ramp and the run stopped (node vdd, tt). Fix: 2 kOhm.
72. **The whole array as the bench's ERASE load was over the CPU budget** (its first 6 us took over 2
    CPU-minutes at tt). Replaced by one row of 16 real bitcell7 cells powered from the bench's VDD
    (alternating data, word line at VSS, bit lines at VDD through rppd) and 0.34 pF of cmim to a
    VDD/2 node for the other 240 cells.
73. **GD diode stacks were nodes held by gmin.** At ss_cold and sf_cold the 3-high hv PMOS diode
    stacks comparing VSTORE - VDD with VDD carried about 0.1 pA, and the 100 us ramp stopped at
    "timestep too small" (node vdd) at 8.7-8.9 us: RV-1's defect again. Fix: stacks removed, GUARD is
    the trip alone; both corners then ran all five runs. A GD at nA is still to be designed
    (open: erasedrv-guard, RV-11).

## The whole-circuit decks on a bench host (review of the first landing, RV-3)

74. **Two Icarus co-simulations in one ngspice.** A second d_cosim instance of ivlng stops with "This
    VVP simulation has already run and can not be reused" (libvvp is loaded once a process; a copy of
    libvvp under another name asserted in codespace_init; a Verilator host beside Icarus crashed
    ngspice). Fix: the deck runs the top-up logic and the host in one Icarus top
    (benches/powercycle_cosim.sv) and builds the macro from filek_core with filek_top's two bridges
    (benches/macro_pins.sp; tests/test_macro_pins.py keeps them equal).
75. **The supply's bare ramp stops the whole circuit at 0.23 us (tt).** With the supply from a bridge
    (or a one-segment PWL) the run stopped at 0.226 us; a 2 ns step limit alone did not help
    (0.233 us); 2 ns PWL vertices (breakpoints: order 1 and a cut step after each) let it run to
    0.84 us. Fix: a ramp ticker (two XSPICE gates gated by the host's ramping bit) whose bridge posts a
    breakpoint every 2 ns during the ramps, about 3,500 points over 3.5 us of ramps (open:
    powercycle-ticker).
76. **"time reversal" in the Icarus shim.** A host output made by its own Verilog delay, or an input
    event that the step passed by more than d_cosim's 1 ns output delay, makes d_cosim cut ngspice's
    step back; where the redone step failed too, ngspice went behind the co-simulator's time ("Error:
    time reversal"), which voids the run. Fix: the host has no Verilog delay (it waits on ten XSPICE
    d_buffer timer lines), and every co-simulation input also drives a bridge whose input event posts a
    breakpoint at its own time.
77. **Icarus 13 has no unpacked or packed array parameters** ("sorry"): the key is one 256-bit
    localparam, and the timer lines' loop times a function.
78. **The last restore held the logic in reset, which keeps the pump running.** The first host kept
    RST_N low after the second cut's restore to make the tail idle; but the top-up logic holds OSC_EN
    high while RST_N is low (rtl/topup.sv), so the pump would have run to the stop time (about 190
    points a pump cycle). Fix: the reset is released as after the first cut; the settling burst
    refills the store and the pump stops once the store is armed.
80. **With bench phases in place of the oscillator the whole circuit runs through, and shows that the
    erase driver does not erase in it.** Diagnostic copies of CI's two tt powercycle run folders
    (benches/solver_study.py --sub: the oscillator replaced by two non-overlapping 14 MHz pulses,
    gated by the real OSC_EN, behind 1 kOhm), figures from benches/powercycle_measure.py on their
    raw files: both ran the 27.5 us (58,135 points, 3,362 CPU-s, 58 ms a point, 3.1 Newton iterations
    a point), the host done at 9.19 and 9.26 us. Sample 1 (sample 2): t_arm 1.909 us (1.909), arm
    margin +122 mV (+122), errors 0 (0), rail_idle 6.6 mV (6.5), but rail_peak 0.024 V (0.023):
    ERASE never rose, so every cell stayed unequal through both off times (t_erase 1.206 us, the
    whole window; residual 127-134 mV) and diff_bits is 256. These are not sign-off figures (the
    oscillator is not the product's), but they move the open items: the memory, the doubler, the
    comparator, the logic and the bench host carry a whole run, and the erase driver's second design
    fails to trip or to raise ERASE in the whole circuit at tt (its reference starts tens of us after
    power-up, erasedrv-startup, and the first cut comes about 5 us after arming). Open: both.

81. **The erase driver's reference is not up when the first cut comes.** Diagnostic copy of the
    supply-only check (the oscillator replaced by two non-overlapping 14 MHz bench phases gated by
    OSC_EN behind 1 kOhm; OSC_EN from the settle burst and from CMP as the top-up logic drives it;
    ERASE loaded as the erasedrv bench loads it, 16 real bitcell7 cells and the cmim share), tt:
    CMP rose at 2.29 us (VSTORE 2.33 V); at the first cut (7.0 us) NBI was 0.502 V (0.512 V settled),
    but P3 0.32 V (1.02), P4 0.19 V (0.83), VG 0.03 V (0.45), VGE 0.07 V (0.61) and BX 0.66 V (1.00);
    the driver never tripped (DMB reached 0.26 V at VDD 0.24 V; T stayed at 0), ERASE peaked at
    1 mV in either off time (cuts at 7 and 15 us). Cause, from a lone-driver diagnostic deck (VDD
    0.5 us ramp, VSTORE 0 -> 2.33 V over 2 us behind 100 Ohm, cut at 7 us; 8 CPU-s a run): (a) NBI
    carries about 0.9 pF: the VSTORE resistor XRS (10,300 um of rhigh, about 1 pF of body, half of it
    lumped at its NBI end), XRB's body and the mirror gates, charged by about 100 nA from VDD: NBI
    0.19 V at 2 us, 0.38 V at 4 us, 0.49 V at 6 us, and the units scale as exp(NBI/nUT), so every
    mirror starts 3-5 us after VDD; (b) the chain P1-P4, VG and VGE (about 0.13 pF with VGE's 0.1 pF
    and VG's 30 fF cmim, plus some 35 fC of wells and gates) is charged only by XF3's 3 units less the
    sinks' 2: tens of us; (c) BX (20 MOhm, 0.35 pF of body at BX) rises 0.1 V/us. The VG lag alone
    would only lower the trip; the driver does not trip because with VG near 0 XM1 conducts down to
    a VDD (about 0.6 V) at which DMB no longer turns XLS on. Tried, each on the lone deck at tt and
    where noted on the erasedrv bench at tt (signoff sim, nominal): (1) XRS moved above XRB
    (VSTORE -> XSW -> 18 MOhm -> XRB's top, XSB's well on that node): the same currents before and
    after the trip, NBI's body share 3x smaller: NBI 0.493 V at 2 us; the bench's runs 3-5 then ran
    through (vtrip_slow 1.028 V, rail_step 1.9 mV, vg_pu 0.443 V) and q_erase fell from 2.740 to
    2.473 pC, but erase_v fell from 1.157 to 1.147 V, erase_low from 0.970 to 0.896 V, overshoot
    rose from 10.7 to 12.1 %, and ERASE never reached 1.15 V in run 2 (no vstore_min, the bench's
    figures void); with XRS' at 14.4 MOhm erase_v was 1.150 V, erase_low still 0.896 V; the lone
    deck still did not trip at 7 us (VG 0.17 V, VGE 0.26 V), and in the supply copy above the driver
    did not trip at the cut but tripped on the restore ramp (VDD 0.79 V, ERASE up to 0.71 V) and the
    run stopped there (10.3 us, "timestep too small", node guard). (2) Followers from VSTORE gated by P4
    into VG and by P3 into VGE: the chain's diodes clamp P3 - VGE below a follower's threshold
    (VG 0.14 V at 7 us). (3) A regulator aid: XD3's current into an hv NMOS diode K3, a mirror of it
    against 0.3 unit from PM on node LA (cmim-coupled to VSTORE so that it starts high), and an hv
    NMOS follower from VSTORE gated by LA into P3, off once XD3 carries its unit: the driver tripped
    at a 7 us cut (VDD 0.875 V, ERASE 1.08 V 1 us after VDD reached 0) but not at 4.3 us (2 us after
    VSTORE was up: VG 0.29 V), because the aid regulates P3 against P2, which dips to 0.01 V at
    3 us while PM's master (0.8 unit) still lags NBI, and LA then recovers through 0.8 nA; the idle
    drain rose from 17.46 to 19.03 nA (bench, tt), and erase_v, erase_low and overshoot moved as in
    (1). None of the three is taken: the erase driver is as before. Open (erasedrv-startup): a
    start-up that brings P1-P4, VG and VGE within a few mV in about 2 us of VSTORE's rise without
    idle current, and an NBI that settles in about 2 us without losing the erase level.

82. **The erasedrv bench's run 6 never cut VDD.** Run 4 sets tfall to 1 s (its power-up has no cut)
    and run 2 thold to 20 us; run 6 set only tcut, so its cut at 4.5 us fell over 1 s and VDD was
    still 1.2 V at the end of the run: vtrip_su_v 0 said nothing about the driver. Fix: run 6 sets
    tfall 1 us and thold 2 us. With the fix the present driver still does not trip there (sim tt and
    ss_cold, 2026-12-23, nominal: vtrip_su_v 0, erase_su_v 0.000 V; every other figure unchanged:
    tt vtrip 0.956 V, erase_v 1.157 V, overshoot 10.65 %, q_erase 2.740 pC; ss_cold vtrip 0.862 V,
    erase_v 1.153 V, overshoot 11.83 %, vtrip_slow 0.973 V; run 3 still stops at 15.0 us at tt).

83. **A start-up mode for the erase driver's reference: trips in run 6 at tt and ss_cold** (first
    judged not taken; taken in item 85). Candidate (diagnostic copies only; the driver is as before): a start-up latch SU in the
    VSTORE domain, set as VSTORE rises (cmim to VSTORE on SU, to VSS on its complement) and reset by a
    ready detector, holding until VSTORE collapses. While SU: a second rhigh from VDD into NBI (5 MOhm,
    units 3x) and one of 2 MOhm into BX; a boost PMOS master (12 units from NBI) feeds 72 units into
    P3 and 36 into a replica of cell 1 (14 hv and 12 lv copies at cell 1's densities, node P2R); 18
    copies of cell 2's hv follower (gates on P2R) and 36 copies of XD4, switched in at their sources
    by PMOS switches on P3 (wells on P3), run cell 2 at the start-up current at its own densities; a
    sink master (48 units, pulled to VSS when SU ends) sinks 36 units from P4, so XRP and XRL still
    carry one unit and VG, VGE are charged from below by the follower's share (about 40 units). The
    ready detector compares the followers' current (into an hv diode of 3 fingers, mirrored by 2)
    with one copy of the boost master and ends SU through three inverters once it is back to about
    half its start-up value, i.e. once VG and VGE no longer draw charge. The PM mirrors are 1.2 um
    long instead of 2 (2.8x less gate on PM: PM follows VSTORE's rise). NBI is item 81's repair 1
    (VSTORE resistor above XRB, body off NBI), with XRS' at 9 MOhm (not 18), XRL 0.8 um wide (not
    0.6) and the charging source's diode and sink doubled (12 units), for the erase level. Start-up
    levels with SU held (DC, VSTORE 2.33 V): VG +22 mV (tt), -10 (ss_cold), +75 (ff_hot), -7 (sf_cold).
    Figures: diagnostic lone-driver deck (item 81; VSTORE 2.33 V by 2.3 us): SU ends before 2.3 us
    (tt), VG 0.473 V at 2.3 us (settled 0.460), NBI 0.525 V at 2.8 us (0.512); a cut at 2.8 us trips
    at 2.95 us, VDD 1.018 V, ERASE 1.195 V 1 us after VDD reaches 0; ss_cold, cut at 4.5 us: trip at
    4.65 us, VDD 0.918 V, ERASE 1.16 V. Erasedrv bench on a diagnostic copy of the worktree (sim,
    2026-12-23, nominal, item 82's fix), candidate against the present driver: tt vtrip_su 0.967 V
    (none), erase_su 1.158 V (0), vtrip 0.956 (0.956), erase_v 1.171 (1.157), erase_low 0.981
    (0.970), vstore_min 1.245 (1.700) V, but overshoot 10.78 (10.65) %, q_erase 2.782 (2.740) pC,
    i_idle 17.64 (17.46) nA, i_erase 283 (241) nA, rail_idle 1236 (1223) mV; ss_cold vtrip_su 0.900 V
    (none), erase_su 1.140 V (0), vtrip 0.861 (0.862), erase_v 1.153 (1.153), erase_low 0.919
    (0.904), q_erase 2.111 (2.238) pC, vstore_min 1.231 (1.753) V, vtrip_slow 0.974 (0.973) V, but
    overshoot 12.84 (11.83) %, q_crowbar 0.0015 (0.0012) pC, i_idle 8.87 (8.80) nA; ff_hot (candidate
    only) vtrip_su 1.045 V, erase_su 1.169 V, overshoot 11.34 %, but i_erase 587 nA against 500. In
    item 81's supply copy at tt with cuts at 2.8 and 7.0 us it trips at 2.96 us (VDD 1.004 V) and at
    7.18 us (VDD 0.986 V), ERASE 1.19 V 1.2 us after VDD reaches 0 both times, with peaks of 1.35 and
    1.36 V just after each trip (the present driver did not trip there). Not taken: the overshoot
    (driver_stability), q_erase and the idle drain get worse, erase_su is under 1.15 V at ss_cold,
    i_erase is over budget at ff_hot, and sf_cold was not run. Trials on the way (lone deck unless noted): (a)
    NBI alone boosted 15x: every level scales, VG lands about nUT ln 15 low and then creeps back at
    one unit (VG 0.444 V at 7 us); PM, 0.8 unit on 2 um mirrors, lagged 3 us after the boost. (b)
    Boosted sources with one-unit sinks: XD3 (W/L 0.1) went into strong inversion, P3 +0.40 V, VG
    +0.25 V, a false trip at VDD 1.2 V. (c) Boosted sinks on VG and VGE to balance: the balance rests
    on XD3's moderate inversion, -27 mV (ss_cold) to +85 mV (ff_hot). (d) Density copies switched at
    their drains: at the end the drain nodes charged from P3 and P2 fell 83 mV in 5 ns; copies with
    their gates on P2: their channel charge took P2 down 124 mV, 2 us to recover; hence the replica
    P2R and source switches. (e) NMOS source switches at VSTORE 1.9 V: body effect kept them off,
    P3 ran to 1.36 V and the driver tripped at VDD 1.2 V in run 6. (f) Ready at 80 % of the
    followers' current: at ss_cold SU did not end during an erase, the detector sat mid-rail and the
    first inverter drew 2-7.5 uA. (g) The NBI boost resistor switched at its bottom (body held at
    VDD): NBI settled at once, but run 6 stopped at 0.26 us ("timestep too small", node vdd) and the
    trip fell 3 mV; from VSTORE (20 MOhm) its body drew 80 nA for several us after the end; with
    positive feedback on the detector run 6 (tt) and run 3 (ss_cold) stopped. (h) Repair 1 alone:
    after the trip NBI sits about 10 mV lower than in the present driver, whose XRB body discharges
    into NBI; PC, pulled by six units, then takes 1.2 us to turn the charging source on and ERASE
    sags to 0.905 V (tt); the compensations above trade overshoot against q_erase and the idle
    drain. The start-up mode on the present bias (XRS on NBI, erase path untouched) keeps the
    erase figures (diagnostic run 1 copies: tt overshoot 10.75 %, q_erase 2.737 pC; ss_cold 11.36 %,
    2.249 pC) and trips at tt (run 6 copy: 0.966 V) but not at ss_cold (NBI 0.58 V at 4.5 us). Open
    (erasedrv-startup): NBI's settling with XRS' body on NBI, or an erase path whose turn-on (PC)
    does not hang on NBI's level after the trip, so that repair 1 no longer moves the erase figures.

85. **The start-up mode taken into the erase driver.** Item 83's candidate is now cells/erasedrv.spice
    (its devices unchanged, its comments written out): a driver that trips and raises ERASE on a cut
    soon after power-up is what the macro needs, and the present driver did not trip at all there.
    What it costs, against the driver before it (`signoff sim signoff/filek.toml erasedrv --corner C`,
    nominal, this session): overshoot 10.8 % (10.7) at tt and 12.8 % (11.8) at ss_cold, both already
    over the 10 % row; q_erase 2.78 pC (2.74) at tt, over 2.6 pC as before, but 2.11 (2.24) at
    ss_cold; idle drain 17.6 nA (17.5) at tt, under 20 nA; i_erase 587 nA at ff_hot (item 83) over
    the plan's 0.5 uA while erasing (no row reads it). What it gains besides the start-up: the lowest
    erasing VSTORE falls to 1.245 V (tt, log), 1.231 (ss_cold), 1.572 (ff_hot), 1.392 V (sf_cold, log),
    all under the 1.75 V row (1.700, 1.753, 2.040 V before); ERASE settled 1.161 V at ff_hot (1.126
    before, under 1.15 V); fs_hot's operating point now converges (the driver still starts tripped
    there). Run 6 (a cut 2 us after VSTORE rises from 0): trip at VDD 0.967 V, ERASE 1.158 V (tt,
    log); 0.900 V, 1.140 V (ss_cold); 1.045 V, 1.169 V (ff_hot); 0.895 V, 1.135 V (sf_cold, log).
    Open: ERASE just under 1.15 V after an early cut at the cold corners; the 1.35 V peak just after
    the trip seen in item 81's supply copy (rail_peak's 1.32 V); the whole circuit with this driver
    has not run (whole-circuit-stall).

## Where the whole run's CPU goes (review of the first landing, RV-3; diagnostic copies)

86. **A whole run costs 5x its budget; trtol 7 and KLU cut it by 45 %; the accesses, the pumping and
    the ramp ticker are most of what is left.** Diagnostic copies of the tt powercycle run folder
    (`signoff sim signoff/filek.toml powercycle --corner tt --samples 0 --out build/pc_tt`, then
    `benches/solver_study.py build/pc_tt/spec/powercycle/tt --sub '^Xosc OSC_EN PH1 PH2 VDD VSS osc$=>...'`
    with item 80's bench phases; whole runs with a pause every 0.25 us to read ngspice's counters
    (`stop when time > T`, `rusage all`, `resume`); windows with `--param t_stop=3.25u`: power-up,
    pumping from empty, arming, the key written and read, the first 0.5 us of the first cut). One
    thread each, on a machine shared with other runs: the present setting's whole run took 5,752
    CPU-s here against item 80's 3,362 CPU-s for the same deck and the same 58,060 points, so compare
    within this table. Figures from benches/powercycle_measure.py (whole runs) or its functions
    (windows: the key's 16 reads).

    | run (tt, diagnostic) | to | accepted / rejected | Newton iterations | CPU-s | ms a point | t_arm_us | arm_margin_mv | errors | vstore_cut1 / cut2 V | rail_idle_mv |
    |---|---|---|---|---|---|---|---|---|---|---|
    | present (gear, reltol 1e-3, trtol 1, Sparse) | 27.5 us | 58,060 / 12,723 | 218,250 | 5,752 | 99 | 1.909 | 122.1 | 0 | 2.354 / 2.358 | 6.58 |
    | + KLU, set xtrtol=7 (now in the deck) | 27.5 us | 41,289 / 4,626 | 139,913 | 3,195 | 77 | 1.980 | 132.7 | 0 | 2.361 / 2.373 | 6.31 |
    | present, window | 3.25 us | 16,478 / 4,907 | 72,276 | 1,776 | 108 | 1.909 | 122.1 | 0 (key) | 2.354 | 6.54 |
    | + KLU | 3.25 us | 16,778 / 4,834 | 72,845 | 1,739 | 104 | 1.909 | 122.1 | 0 | 2.354 | 6.54 |
    | + set xtrtol=7 | 3.25 us | 9,510 / 1,775 | 40,299 | 1,020 | 107 | 1.980 | 132.8 | 0 | 2.361 | 6.27 |
    | + KLU, set xtrtol=7 | 3.25 us | 9,468 / 1,733 | 40,020 | 969 | 102 | 1.980 | 132.7 | 0 | 2.361 | 6.27 |
    | + xtrtol=7, chgtol=1e-13 | stop at 2.385 us ("cause unrecorded") | 3,678 / 236 | 28,264 | 394 | | 1.909 | 129.2 | | | |
    | + KLU, xtrtol=7, no ramp ticker | stop at 0.225 us | 227 / 31 | | 45 | | | | | | |
    | + KLU, xtrtol=7, ticker at 4 ns | stop at 0.231 us | 444 / 23 | | 35 | | | | | | |

    Both whole runs: t_erase 1.206 us (the whole off time: ERASE never rises, item 80), rail_peak
    0.024 V, diff_bits 256, resid 111.4 mV, identical. KLU gives the same iterations and figures
    (within 0.03 mV) and halves the matrix's share (factor and solve 2.4 ms an iteration with Sparse,
    1.1 ms with KLU, of about 24 ms; the device load is 21.6 ms an iteration, 86-89 % of the CPU).
    trtol 7 (SPICE's default, which every block bench without XSPICE devices runs at: access, snm,
    cellerase, osc, doubler, cmp) instead of the 1 that ngspice sets when XSPICE devices are present
    cuts the points by 42 %, the rejected points by 64 % and the iterations by 45 % in the window; it
    runs through here (item 56's stop at the first input edge was the oscillator's NaN, with the
    first landing's stimulus). Its cost in accuracy: VSTORE charges 8-10 mV higher at 0.8-1.5 us
    (about 1 %), ARMED comes one pump cycle later (t_arm +71 ns; the margin +10.6 mV, on the
    optimistic side of the arm_level bar), and after each restore ARMED comes 4 cycles later (0.78
    against 0.49 us after VDD at 1.08 V: the comparator's slow restart, cmp-settling, moves with the
    truncation); the host ends at 9.54 instead of 9.19 us. To be checked with the redrawn oscillator
    at the corners: if a margin sits within 15 mV of a bar, that run is repeated at trtol 1.
    chgtol 1e-13 stops the run. The ramp ticker stays: without it, or at half its rate, the copy
    stopped at 0.23 us even with bench phases (item 75 is not the oscillator's).

    Per phase (whole runs; CPU between pauses shared out by points; present / KLU and trtol 7):

    | phase | us | points | CPU-s | points a us |
    |---|---|---|---|---|
    | power-up ramp (ticker) | 0.45 | 1,701 / 1,449 | 127 / 103 | 3,789 / 3,228 |
    | pumping from empty to ARMED | 1.91 / 1.98 | 5,720 / 3,316 | 609 / 373 | 2,997 / 1,675 |
    | key written and read (32 accesses) | 0.38 | 7,397 / 3,383 | 941 / 408 | 19,580 / 8,955 |
    | cut 1 ramp (ticker) | 0.98 | 3,104 / 2,934 | 196 / 178 | 3,170 / 2,996 |
    | off 1 | 1.21 | 941 / 933 | 53 / 49 | 780 / 773 |
    | restore 1 ramp (ticker, pumping in reset) | 0.45 | 1,683 / 1,464 | 136 / 103 | 3,775 / 3,284 |
    | power-up reads 1, pumping to ARMED | 0.49 / 0.78 | 4,885 / 2,805 | 684 / 357 | 9,978 / 3,619 |
    | complement written and read | 0.38 | 7,495 / 3,501 | 1,075 / 411 | 19,840 / 9,267 |
    | cut 2 ramp, burst (ticker) | 0.98 | 3,758 / 3,234 | 327 / 207 | 3,838 / 3,303 |
    | off 2 | 1.21 | 955 / 953 | 53 / 40 | 792 / 790 |
    | restore 2 ramp | 0.45 | 1,699 / 1,459 | 137 / 82 | 3,811 / 3,272 |
    | power-up reads 2, settling burst to ARMED | 0.56 / 0.78 | 5,064 / 2,804 | 643 / 304 | 9,027 / 3,617 |
    | idle to the stop | 18.1 / 17.5 | 13,841 / 13,237 | 760 / 563 | 766 / 756 |

    The 96 access cycles hold 22,090 points (230 a 10 ns cycle) with the present setting and 10,065
    (105) with trtol 7: the largest share, 52 % and 40 % of the CPU with the bursts during pumping.
    The off times and the idle tail (about 770 points a us) are the bench phases' own: their two
    PULSE sources post a breakpoint at each corner, 112 a us, whether OSC_EN is high or not (with the
    oscillator as drawn and stopped, item 59 counted 3 points in 150 ns). Without them, the real
    circuit's idle and off times cost about 30 CPU-s, so a stop tied to the host's end would save
    little at tt; a diagnostic copy is cheaper with `--param t_stop=10u` at tt (the host ends
    before 9.6 us). The ramp ticker costs about 2,200-2,500 points a us of ramp (3.5 us: about 700
    CPU-s here with the present setting, 550 with trtol 7) and cannot be thinned (above).
    Projection (this machine; item 80's machine ran the same deck in 0.59 of its CPU): the whole tt
    run with the bench phases' artefact taken out, about 4,700 CPU-s with the present
    setting and 2,450 with KLU and trtol 7 (about 2,800 and 1,450 on item 80's machine, 24 CPU-min,
    twice the 12 minutes). At ss_cold the pump runs until ARMED at each of the three power-ups and
    the comparator settles in up to 22 us (cmp-settling): with both waits at their 10 us time-out
    and the last settling burst running to the stop, about 25 us of pumping at 1,675 points a us,
    about 6,000 CPU-s here (about 60 CPU-min on item 80's machine). Open (sim-time): the pumping and
    the accesses are where the rest is; the oscillator's redraw will change the pump's points a
    cycle, and is to be measured with it.

87. **With a 0.5 ns maximum step the whole circuit runs through with its own oscillator.** A
    diagnostic rerun of a tt powercycle run folder (`benches/solver_study.py FOLDER --param t_stop=12u
    --tran "1n 12u 0 0.5n"`, nominal, the former setting: no KLU, trtol 1; the erase driver before its
    start-up mode) ran the 12 us (the host's schedule ends near 9.5 us at tt): 59,421 points, 14,311
    rejected, 5,811 CPU-s on a shared machine (97.8 ms a point, 3.2 Newton iterations a point). Its
    figures (benches/powercycle_measure.py on its raw file): t_arm 1.868 us, arm margin +121 mV, errors
    0, rail_idle 6.6 mV, VSTORE 2.353 and 2.365 V at the cuts, but rail_peak 0.024 V and diff_bits 256:
    the driver before its start-up mode never tripped, as in item 80. It is the first run of the deck
    with the oscillator as drawn to its end: the stops of items 55-61 and 84 did not come at this step
    (item 84: the flip's onset inside a long step). Not yet in the decks: the 0.5 ns step all through
    costs some 24,000 points for 12 us, over the CPU budget (item 86); a step limit only while the
    oscillator runs, and the whole circuit with the erase driver's start-up mode, are next.

## The erase driver's trip and restore over the corners (second design, continued)

Diagnostic decks for items 88 and 89 (not sign-off figures): the driver alone at each corner's
models, temperature and supply, VSTORE from a source behind 1 kOhm on 40 pF, ERASE on 0.5 pF; "DC"
is a `.dc` sweep of VDD from 1.32 V down (T through 0.9 V), "1 us" the bench's 1 us cut and
restore; device Vsg at 2.5 nA from `op` on lone diodes.

88. **The trip rose above 1.08 V at the hot corners, and the trip and restore lagged 60-150 mV.**
    DC trip with VSTORE 1.9 V (2.64 V): 0.983 (1.001) ss_cold, 0.981 (1.001) sf_cold, 1.041 (1.063)
    tt, 1.089 (1.113) fs_hot, 1.099 (1.127) ff_hot: P4 is flat (0.820-0.843 V at the trip) and the
    rest, Vsg(XM1) - Vsg(XRP) = n UT ln 240, goes from 0.155 V cold to 0.256 V hot (+0.74 mV/K), so
    at fs_hot the driver starts tripped and at ff_hot and fs_hot a VDD step to 1.08 V with a full
    store trips it (rail_step). On the 1 us ramp the trip came 85-120 mV below the DC point and the
    restore 65-80 mV above it (1.105 V tt, 1.163 V ff_hot). Causes: (a) the density ratio; (b) the
    reset-dominant latch could only set once DM had fallen under DMR's own threshold (0.55 V at tt,
    0.31 V at ss_cold, 0.6-0.7 V below VDD), charged by the few tens of nA that XM1 gives up near
    the trip (DM ~3 fF; Ib 48 nA at ss_cold); (c) after the cut XDC, a follower gated by BX, held
    DM at BX - Vgs, about 0.1 V once BX had sagged, so the restore needed DM to swing ~0.45 V. Candidate:
    XRP at XM1's W/L (n UT ln 48: the DC trip 42-67 mV lower); DMR = not DMB, so one threshold sets
    and resets the latch; XDC a diode from VDD (DM held at VDD - Vgs). DC trip then 0.927 ss_cold,
    1.015 (1.041) fs_hot, 1.035 (1.061) ff_hot; 1 us trip and restore 0.920 / 1.039 V tt, 0.832 /
    1.000 ss_cold, 0.990 / 1.084 ff_hot, 0.867 / 1.002 sf_cold, 0.963 / 1.058 fs_hot. Tried and not
    kept: (d) Ib lowered from 48 to 16 units once tripped (a switch on 32 fingers, gate S1B), for a
    restore threshold n UT ln 3 below the trip: on the 1 us ramp the restore came 35-50 mV earlier,
    but that is hysteresis of the wrong sign: at a slow trip XM1 carries all 48 units, so with 16
    the latch resets and sets in turn; the bench's 100 us ramp stopped at "timestep too small"
    (node vdd) just after its trip at tt (19.57 us) and fs_hot (8.85 us) (`signoff sim
    signoff/filek.toml erasedrv --corner C --samples 0`, this session's first commit). (e) DMB's
    NMOS 0.15/3 instead of 0.15/1 (its threshold nearer VDD): its gate on DM cost more than the
    threshold gained (1 us trip up to 10 mV lower, 2 mV higher at ss_cold; restore 10-21 mV later).
    (f) With the second threshold gone the set device alone decides: in the bench's run 2 at ss_cold
    (full store, 2.64 V) DMB reached VDD (0.85 V) and XLS (1/0.5) pulled S1N from 2.50 to 1.70 V
    against XLPB and lost as VDD fell (no trip, no vstore_min). Fix: XLS 2/0.5 (a copy of run 2 at
    ss_cold: trip at VDD 0.851 V); at 4/0.5 its gate slowed DMB and it did not trip. (g) The
    candidate (XRP W/L 2, DMR = not DMB, XDC a diode from VDD, XLS 2/0.5; branch drv2, commit
    bdaf0b6) in the bench (`signoff sim signoff/filek.toml erasedrv --corner C --samples 0`,
    nominal): ff_hot ran all six runs: vtrip 0.990 V, vtrip_slow 1.028, rail_idle 0.7 mV (1221
    before), rail_step 0.4 mV (1391), erase_pu 28.4 mV, run 6 1.003 V / ERASE 1.166 V, but overshoot
    11.5 %, q_erase 3.25 pC, i_idle 33.7 nA, i_vdd 380 nA as before; ss_cold stopped in run 6 at
    0.38 us ("timestep too small", node vdd: with VDD at 0.8 V on the power-up ramp DMB hung at
    0.3 V, XIDN's hv NMOS barely on at -40 C, and DMR = not DMB and the S1 latch flipped slowly),
    so signoff voids every figure there (runs 1-5 printed vtrip 0.836, vtrip_slow 0.925,
    vstore_min 1.220, erase_pu 108.5 mV, rail_step 3.7 mV). With DMR again from DM (XRN1, XRP1) a
    copy of run 6 ran its first 0.5 us at ss_cold, but the 1 us trip fell 20-25 mV (0.810 ss_cold,
    0.939 fs_hot) and the restore at ff_hot was 1.080 V. Not taken: the driver is as before this
    item, since a cell whose bench stops at ss_cold is not handed on. Open: the trip window at
    the cold corners and at tt (item 89), the restore at ff_hot (1.084 V in the diagnostic deck).

89. **No flat trip near 1.0 V from the present reference: three attempts.** The trip is P4 + n UT
    ln(density ratio of XM1 to XRP); P4 is two threshold-difference cells (hv PMOS 0.3/3 less lv
    PMOS 1.5/0.25, 0.391-0.395 V over -40..85 C, flat). Lone-device Vsg at 2.5 nA gave the pieces
    (value at tt, drift from -40 to 85 C in mV/K): cell 0.394, 0; XM1-XRP term at 48 units (W/L 2
    against 10) 0.220, +0.74; hv PMOS 3/0.5 less the cell's lv PMOS 0.216, -0.55; hv NMOS 3/0.5
    less lv NMOS 1.5/0.25 0.283, -0.13; an hv PMOS of 3 um against one of 0.5 um at equal W/L 0.045,
    -0.14; each density factor e adds n UT (0.034 V, +0.11 mV/K). Every flat sum of these PMOS
    pieces is a multiple of about 0.39 V (0.79 V with two cells, 1.18 V with three), so the trip,
    wanted at 1.00-1.04 V, is either two cells with +0.7 mV/K (today: 118 mV DC spread over the
    corners, 170 mV on the 1 us ramp, where the lag is also largest cold) or needs a new cell.
    Attempts: (1) the density ratio alone (XRP W/L 10, 5, 2): the whole trip moves, its drift
    falls only by 0.11 mV/K a factor e (item 88's candidate took W/L 2 for the hot corners); (2) XRP as an lv
    PMOS (the term becomes hv less lv, 0.417 V, +0.13 mV/K at W/L 6): flat enough, but the trip is
    1.25 V, and bringing it to 1.02 V needs the lv replica 220x denser (W/L 0.03) at -0.49 mV/K;
    (3) XRP's well 0.4 V and 0.8 V above its source (body effect, +0.18 and +0.34 V): drifts
    +0.20 mV/K, the wrong sign. Open (trip_window, trip_window_slow): a reference of about 2.6
    threshold differences, e.g. one PMOS cell and two NMOS ones (hv NMOS less lv NMOS at a density
    ratio near 3, flat at about 0.32 V each: 1.03 V), which also means new start-up copies (item 85).

## The whole circuit runs through: a pump pacer (review of the first landing, RV-2, RV-3)

90. **A short step while the oscillator runs carries the whole circuit through, and it erases.**
    Cause of the remaining stops (items 55-61, 84): with a step much longer than the gates' own time
    constants, the implicit step's equation for the oscillator's kick loop (X -> Y -> Z -> Ck -> X)
    is non-monotone in X near the Y inverter's threshold (Ck times the loop's DC gain exceeds Cg +
    Ck), so Newton divides by a near-zero slope, an iterate near 1e9 V reaches a PSP device, which
    returns a NaN, and ngspice retries from it. A step shorter than the flip's build-up keeps the
    iterates bounded. Reproducer (the secure-supply study deck at tt, `signoff sim signoff/study.toml
    study_supply --corner tt`, rerun outside signoff with the supply resistance at 16 values from
    0.25 to 2.5 Ohm and the maximum step set in `.tran`; counts of runs that stopped): 8 of 8 at the
    deck's 50 ns, 13 of 16 at 1 ns, 3 of 16 at 0.5 ns, 0 of 16 at 0.35 ns (11,400 points in 3 us)
    and 0 of 16 at 0.25 ns (14,550). In the whole circuit the active deck (KLU, trtol 7) with a
    0.47 ns step while OSC_EN was high still stopped at 1.91 us at tt, with X ramping through the Y
    inverter's threshold and Y leaving its rail (steps 0.37-0.47 ns; 6.7 Newton iterations a
    point); with a 0.19 ns step it ran its first 2.6 us (a diagnostic copy). A 0.35 ns step all
    through the run would cost some 80,000 points, so the step is held short only while the
    oscillator runs: benches/macro_pins.sp's pump pacer, two bench-only 1 pF nodes charged by a
    gated 1 mA sine and cosine, whose truncation error holds the step under period / 10.6 (measured
    on a bare deck: 0.47 ns at 5 ns, 0.28 ns at 3 ns, with 2.5 points a step-length; a ticker of
    breakpoints at the same spacing costs 4.4 points a ns, since each breakpoint cuts the next step
    to a tenth). It is gated by OSC_EN and by VDD (the co-simulated logic holds OSC_EN high in reset
    while the supply is off). Tried on the tt powercycle run folder (`benches/solver_study.py
    build/pc_tt/spec/powercycle/tt --sub ...`, nominal, this driver with its start-up mode): with the
    pacer at 5 ns (0.47 ns steps) and at 10 ns (0.94 ns) both ran the 27.5 us: 41,199 and 31,503
    points, 2,676 and 2,343 CPU-s; t_arm 1.913 and 1.936 us, arm margin +124 and +129 mV, errors 0,
    t_erase -0.780 us (every cell equal 0.78 us before VDD reached 0, both cuts), diff_bits 0,
    VSTORE 2.359 / 2.359 V and 2.362 / 2.368 V at the cuts; but rail_idle 1,267 mV (ERASE released
    only at about 1.1 V of VDD on the restore: erase_rail_idle) and rail_peak 1.365 V at 6.55 us,
    just after the second trip (VDD 0.91 V, VSTORE 2.27 V: the peak that erasedrv-startup names).
    The first 10 us hold the cost (the idle tail has 20 points a us); the off times cost 2,600
    points a us until the pacer took the VDD factor. Taken: the pacer at 3 ns (0.28 ns), below the
    reproducer's last stop at 0.5 ns and its clean 0.35 ns. With it, `signoff sim
    signoff/filek.toml powercycle --corner ss_cold --samples 0` ran the 27.5 us (46,253 points, 51
    minutes wall with three other runs on the machine): t_arm 3.067 us, arm margin +109 mV, errors 0,
    t_erase -0.760 us, diff_bits 0, rail_idle 1,248 mV, rail_peak 1.339 V, VSTORE 2.124 / 2.137 V at
    the cuts; and the active bench at tt ran through in 18 minutes wall (i_active 28.97 uA; 2,008 s
    before, with trtol 1 and Sparse). But with the lock's two samples at tt (`--corner tt --samples
    2`) both runs stopped, sample 1 at 9.09 us and sample 2 at 5.31 us, each on a restore as ERASE
    was released (ERASE 0.62 and 0.83 V, VDD 1.15 and 1.19 V) and the cells' worst |Q-QB| grew from
    0 (0.4-0.8 V at the last point): the 256 cells and 16 latches, equal until then, resolve at
    once, each a latch whose flip folds a step of 0.03-0.23 ns (the nominal runs, whose cells are
    alike, passed there). A second pair of pacer nodes, gated while ERASE is between 0.05 and 1.1 V
    with VDD above 1.0 V, holds the step under 30 ps (5 GHz) or 75 ps (2 GHz) for the few ns of each
    release: a rerun of sample 2 to 6 us (`benches/solver_study.py
    build/pcs/spec/powercycle/tt_sample_2 --param t_stop=6u --sub ...`) ran past 5.31 us with either
    (25,434 and 25,747 points, 1,903 and 1,967 CPU-s); the 5 GHz pair is taken. Sample 1 with it
    was not rerun. The powercycle time-out is now 80 minutes, and CI starts a quarter more jobs than
    cores so that the ten powercycle runs go side by side. Open (sim-time): a whole run costs about
    four times its 12-minute budget; an oscillator whose flips survive a 1 ns step would halve the
    pumping's points (a three-stage RC ring ran 0 of 12 at 1 ns, but its phases overlapped);
    whole-circuit-stall: any other latch flip entered with a long step can still stop a run.
    CI on a clean clone of fb60e0d (both pacers; `.ci/run`, `signoff run -j 10` on 8 cores, 80
    minutes wall, SIGNOFF OPEN): all eight powercycle runs at tt, ss_cold, ff_hot and sf_cold (two
    samples each) reached their end in 55-67 minutes (38,941-47,007 points); function_typical passed
    (0 and 0 bits at tt); t_erase -0.752 to -0.819 us, t_arm 1.806-3.371 us, arm margins +69.8 to
    +127.1 mV, errors 0 everywhere; diff_bits 1 at ff_hot sample 1 (not traced); rail_idle
    1,203-1,305 mV and rail_peak 1.321-1.447 V (the erase driver's late release and its peak after
    the trip); both fs_hot runs were cut off at the 80-minute time-out (no figure).

## The oscillator without a regenerative loop (whole-circuit-stall; runs outside signoff)

The stops of items 55-61, 79 and 84 end a Newton solve at an oscillator flip whenever the time step
there is longer than about 0.35 ns; the whole-circuit decks hold the step near 0.28 ns while the
oscillator runs. The aim here: an oscillator that meets its rows and lets the secure supply run at a
1 ns maximum step. Two tools, both outside signoff: (a) the supply reproducer, signoff's tt run
folder of the supply deck (erase driver in) with the oscillator subcircuit swapped in its cells
file, `.tran 1n 3u 0 TMAX`, over 16 supply resistances from 0.25 to 2.5 Ohm (0.15 Ohm apart),
counting runs that stop with "timestep too small" and the accepted points of the runs that end;
the present cell there: 3 of 16 stops at 0.5 ns, 13 of 16 at 1 ns, 0 of 16 at 0.35 ns with 11,400
points; (b) the osc bench, as signoff's run folders of each corner (`signoff sim signoff/filek.toml
osc --corner C --samples 0`) with the subcircuit swapped. The candidates share one core: a ring of
three RC stages (a NAND with OSC_EN and two inverters, each driving rppd into 0.17 pF of cmim), no
kick and no latch, so the only loop is the ring's negative feedback.

91. **A ring with a strong sharpening chain stopped at 1 ns, and ran outside 10-20 MHz.** The ring
    (182 um of rppd, gates 0.5-1 um), A = not R1, B = not A, C = not B (2/4 um), PH1 = NOR(C, CD,
    ENB), PH2 = NOR(B, BD, ENB), CD and BD through 24 um of rppd into 75 fF: osc bench 9.91 MHz
    (ss_cold) to 20.17 MHz (ff_hot), non-overlap 0.37 (ff_hot) to 0.72 ns (ss_cold); reproducer at
    1 ns: 3 stops in the first 9 resistances (run cut there), 6,800 points a run. A rerun of one stop
    (0.7 Ohm) with the chain saved: R1 fell at 40 mV/ns, A rose 0.08, 0.29, 0.67 V in 1 ns steps, and
    the stop came in the next step, in which B, C, both phases and the doubler's drivers were all to
    flip. Cause of the frequency: at ss_cold the rppd and cmim corners take 14 % off (11.55 MHz with
    typical R and C) and at ff_hot add 20 % (16.75 MHz), and the small ring gates, near their
    threshold at 1.08 V and -40 C, take 27 % off against tt. Fix (item 92): stronger ring gates, a
    longer R; and the sharp chain no deeper than needed.
92. **Stronger ring gates narrow the spread.** Ring gates at 4x (NAND 4/4 um, inverters 2/4 um):
    12.85-20.50 MHz with 182 um of rppd; with 214 um, 11.03 MHz (ss_cold) to 17.36 MHz (ff_hot),
    ratio 1.57 against 2.04 in item 91 (osc bench at those two corners).
93. **A symmetric split without a latch: the phases meet their rows, the stops are fewer but not
    gone.** C = NAND(B, OSC_EN), D = NAND(C, OSC_EN) (both 1 when stopped, so both phases low),
    PH1 = NOR(C, CD), PH2 = NOR(D, DD), CD and DD through 22 um of rppd into 75 fF; A and B each
    slowed by 75 fF (edges about 5 and 1.4 ns at tt). The gaps are d + t_D and d - t_D, d from R and
    C and t_D one lightly loaded NAND, so the spread follows R and C, not gate speed. Reproducer with
    182 um ring resistors and 24 um delay resistors (the same circuit before centring): 2 of 16 stops
    at 1 ns (1.45 Ohm at 2.958 us, 1.9 Ohm at 2.019 us), 6,950-7,020 points a run that ended. A rerun
    of the 1.45 Ohm stop: B fell 1.198, 1.124, 0.794 V in steps of 1 and 0.8 ns, and the stop came as
    C, D, the phases and the doubler's drivers were to flip in that step. The candidate is kept in
    docs/candidates/osc_ring.spice; the cell is unchanged (its 0.5 ns figures: item 95).
94. **Slowing the node before the sharp chain made it worse.** B through 18 um of rppd into 0.17 pF
    (edge 4.7 ns instead of 1.4 ns at tt; C 1 ns): 3 stops in the first 10 resistances at 1 ns (run
    cut there), 6,430 points a run. The guess that the step shrinks before the sharp flips if the
    node feeding them moves over several steps does not hold: the step stays at the maximum through
    a smooth 5 ns ramp, and the gates after it still flip inside one step.
95. **The candidate at 0.5 ns: no stop, 20 % fewer points than the present cell at 0.35 ns.**
    docs/candidates/osc_ring.spice (item 93 centred: 214 um ring resistors, 22 um delay resistors):
    reproducer at 0.5 ns, 0 of 16 stops, 9,150-9,194 points a run (mean 9,173), against the present
    cell's 3 of 16 at 0.5 ns and 11,400 points at 0.35 ns. Osc bench (signoff's run folder of each
    corner, this subcircuit swapped in; tt, ss_cold, ff_hot, sf_cold, fs_hot): frequency 14.60,
    11.03, 17.36, 14.11, 14.14 MHz; non-overlap 0.51, 0.70, 0.38, 0.47, 0.52 ns (largest gap 0.61,
    0.93, 0.43, 0.63, 0.68 ns); start 19.7, 30.2, 14.8, 21.0, 22.2 ns; both phases below 0.01 mV when
    stopped. In the osc bench at ss_cold the doubler reached 1.947 V at 1.64 us (1.931 V with the
    present cell). Not run: this candidate at 1 ns and 2 ns (item 93's 2 of 16 at 1 ns is of the
    same circuit before centring), the osc rows through `signoff sim` with it as the cell, the
    mismatch samples, the doubler bench and the whole-circuit decks. Open (whole-circuit-stall): no
    oscillator yet runs the secure supply at 1 ns; every stop seen here comes when a gate chain of
    four or more stages (the split's NANDs, the phase NORs, the doubler's drivers) flips inside one
    long step, whether or not the loop regenerates.

## The erase driver's trip lowered for the hot corners; the secure supply's hand-over (the corners issue)

96. **The driver tripped with VDD in range at fs_hot; the trip lowered by 45-70 mV.** Cause (item
    88): the trip is P4 + n UT ln(density ratio of XM1 to XRP), and at a ratio of 240 the DC trip was
    1.09-1.10 V at the hot corners. At fs_hot the driver therefore started tripped (ERASE 1.19 V with
    VDD at 1.08 V: the whole circuit erased itself, and both powercycle runs there ran into their
    time-out), a step of VDD to 1.08 V with a full store tripped it at ff_hot and fs_hot
    (rail_step 1.36-1.39 V), and on a 1 us restore it let ERASE go only at about 1.10 V at tt and
    ff_hot (erase_rail_idle 1.2 V). Repair: XRP at XM1's W/L (2 instead of 10: ratio 48), which lowers
    the trip by n UT ln 5, more when hot (+0.11 mV/K less drift a factor e); and the latch's set
    device XLS 2/0.5 instead of 1/0.5: with the lower trip DMB is only ~0.8 V when the trip comes at
    ss_cold, and at 1/0.5 the bench's run 1 did not trip there at all (DMB 0.76 V, S1N held by XLPB;
    a copy of run 1, item 88 (f) saw the same with a full store). Item 88's candidate had both of
    these and two more changes (DMR = not DMB, XDC a diode) and stopped in run 6 at ss_cold; those
    two are not taken. Bench figures (`signoff sim signoff/filek.toml erasedrv --corner C --samples 0`,
    the final deck of item 97; tt, ss_cold, ff_hot, sf_cold, fs_hot; before in brackets, from the
    pending list): trip on the 1 us ramp 0.897, 0.807, 0.965, 0.848, 0.939 V (0.956, 0.861, 1.031,
    0.890, tripped); on the 100 us ramp 0.976, 0.924, 1.028, 0.933, 1.009 V (stop, 0.974, 1.094,
    stop, tripped); erase_rail_idle 1.4, 0.5, 74.6, 0.4, 1.9 mV (1236, 1.3, 1221, 0.5, 1344);
    erase_rail_step 1.9, 3.7, 0.4, 4.0, 3.6 mV (1.9, 3.7, 1391, 4.0, 1364); erase level 1.169,
    1.150, 1.160, 1.152, 1.155 V; overshoot 10.9, 12.8, 11.5, 13.2, 10.5 %; charge 2.63, 2.09, 3.23,
    2.54, 2.72 pC; lowest ERASE from the trip plus 200 ns 0.984, 0.937, 1.021, 0.929, 1.000 V;
    lowest erasing VSTORE 1.242, 1.223, 1.570, 1.389, 1.551 V; idle drain 17.6, 8.9, 33.7, 11.3,
    18.8 nA; from VDD 177, 75, 380, 98, 202 nA; run 6 (cut 2 us after VSTORE rises) trip 0.907,
    0.849, 0.978, 0.851, 0.957 V and ERASE 1.152, 1.134, 1.164, 1.129, 1.156 V; ERASE at power-up
    (run 4) 65.0, 111.9, 30.6, 97.6 and 749 mV (at fs_hot ERASE pulses at power-up in this run; in
    an earlier run of the same cell with the bench's first pacer it was 36.8 mV: not traced). Every
    run of the bench reached its end at all five corners, the first time for this driver. The
    cost: the trip on the 1 us ramp is now under 0.95 V at four corners (trip_window), 45-60 mV
    lower than before; on that ramp a lower trip erases later, which the whole circuit's erasure
    figures (0.73-0.82 us before VDD reaches 0) can pay. The whole circuit at tt (`signoff sim
    signoff/filek.toml powercycle --corner tt --samples 0`, this cell, the array's wire loads before
    the drawn values): ran through in 2,827 CPU-s; t_arm 1.935 us, arm margin +124.5 mV, 0 errors,
    t_erase -0.731 us, diff_bits 0, rail_peak 1.359 V, and rail_idle still 1,265 mV (item 98).

97. **The erasedrv bench's stops: pacers and a maximum step.** Before item 96 the bench's 100 us run
    stopped at its trip at tt and sf_cold; with item 96's cell it stopped at ss_cold, then, as each
    stop was mended, at the restore of run 1 (tt, sf_cold), in run 4 at 16.7 us (sf_cold) and at
    0.23 us (fs_hot). Causes, as in item 90: a latch (the driver's S1, the 16 cells on a restore)
    flipping inside a long step, and, added here, the pacers' own gates: a gate that jumps as VDD
    crosses a level is a discontinuous source, and Newton fails on it (the 0.23 us stop came exactly
    where VDD crossed the gate's 0.5 V). Repair in the bench only: a trip pacer (0.28 ns while the
    detector is deciding: DM 0.1 V under VDD, or DMB above 30 mV; opened at DM 50 mV under VDD it
    held much of the 100 us ramp at fs_hot and the run went over 10 minutes), a release pacer (30 ps
    while VDD is above 0.9 V, ERASE below 0.8 V and a cell of the row unresolved; without the ERASE
    term it also held the erase itself on the 100 us ramp), every gate a 20 mV ramp rather than a
    jump, the trip pacer's gate through 10 kOhm into 1 pF, and a 5 ns maximum step in runs 3 and 4
    (the 40 us runs; a rerun of the sf_cold stretch saving every node found no node out of range).
    CPU: 114-157 s a run at the five corners (item 96's runs), against 170-184 s in CI before.

98. **On the whole circuit's 0.5 us restore ERASE lets go only above 1.08 V (rail_idle).** A copy of
    the bench's run 1 at tt with the restore in 0.5 us (as powercycle's) saving the detector:
    DM sits at 0.02 V until VDD reaches 0.96 V (the DC restore threshold, about the trip), rises to
    0.78 V only at VDD 1.077 V, and ERASE falls at VDD 1.11 V. Cause: XM1 gives Ib only e-fold per
    n UT of VDD above the threshold, and DM (about 8 fF: XM1's drain, the cascode and four gates)
    needs ~50 ns to swing to DMR's threshold; at 2.4 V/us that is 0.1-0.15 V of VDD. A lower restore
    threshold than the trip (Ib cut once tripped) is hysteresis of the wrong sign: on a slow ramp the
    latch would set and reset in turn (item 88 (d)). Open (rail_idle): a detector ~3x faster on the
    restore (less capacitance on DM, a DMR threshold nearer the clamp level) or a DC threshold
    under 0.95 V at every corner with a matching trip window; not tried.

99. **A cut with the pump still enabled loses little of the store (RV-11): the hand-over bench.**
    benches/handover.sp (osc, doubler with its switch and Cstore, erasedrv; OSC_EN from a kit buffer
    on VDD, high from 0.2 us before the cut and never lowered; VSTORE charged to the sag level, 1.90
    V, through a bench NMOS switch opened 2 us before the burst). First versions: with VDD up at t = 0
    the operating point failed; with VSTORE held at 1.9 V from t = 0 the erase driver's start-up mode
    never ran and the driver did not trip by the cut (2 us after VDD); charged through a diode the
    level was 1.61-1.80 V over the corners (ss_cold then missed the row for the bench's sake). Final
    bench (`signoff sim signoff/filek.toml handover --corner C --samples 0`; tt, ss_cold, ff_hot,
    sf_cold, fs_hot): the switch opens 1.9-2.5 ns after the trip (t_open_ns 238.7, 238.2, 241.4,
    220.3, 118.8 from the cut's start), the store loses 30.3, 13.0, 51.2, 20.9 and 6.1 mV between
    its highest point after the cut and the opening (1.2, 0.5, 2.0, 0.8, 0.2 pC: the review's
    estimate was 2.5-17 pC), and VSTORE at the opening is 2.026, 1.826, 2.223, 1.876, 1.929 V
    (row handover_store, >= 1.75 V: met at every corner); ERASE 1 us after VDD reaches 0: 1.178,
    1.136, 1.192, 1.136, 1.165 V. Also seen: the burst's first 0.2 us take 70, 69 and 40 mV from the
    store at ss_cold, sf_cold and fs_hot (burst_dip_mv: the switch closes onto the pump's own top,
    which sits near VDD - Vt after a long idle; 0.6 mV at ff_hot), so a top-up burst starting at the
    sag level dips the store to about 1.82 V at the cold corners before it raises it. GUARD is still
    the trip alone (erasedrv-guard); with the trip at 0.81-0.97 V it opens the switch in time here.
    CPU: 27-34 s a run.

100. **The whole circuit with the lowered trip and the released bit lines stopped in 4 of 10 runs.**
    `signoff sim signoff/filek.toml powercycle --corner C --samples 2` at the five corners (ten runs side
    by side with other jobs, this session): ss_cold samples 1 and 2 and sf_cold sample 2 stopped at 4.05,
    3.87 and 2.88 us ("timestep too small", cause unrecorded), each about 1 ns after CLK rose on a read,
    in the sense phase, VDD up and ERASE at 0; ff_hot sample 2 stopped at 4.65 us on the first restore,
    VDD at 0.909 V and ERASE falling through 0.66 V. Causes: (a) the sense amplifier's pull-up header
    (item B2: on only while SAE_N is low) left the pair's source node floating between reads, a node
    with no DC path at every access (RV-1's kind), switched onto VDD as SAE rises; (b) with the trip
    lowered the driver lets go of ERASE at about 0.9 V of VDD at ff_hot, under the release pacer's 1.0 V
    gate, so the 256 cells resolved in an unpaced step (item 90). Repair: the header is not taken (the
    pair sits on VDD again, a keeper in power-down too: the array's leakage at ff_hot is then the 3,039
    nA of item B2, not 2,556); the access bench's PD fixture (item B3) went with it; the release pacer
    opens from 0.8 V of VDD. The precharge off in PD (ctrl) stays. Not rerun before the final CI: the
    whole circuit with these two repairs (CI is its run).

101. **CI with the lowered trip: fs_hot runs through, but function_typical misses 4 bits at tt; the trip
    is not taken.** CI on a clean clone of 757c5d4 (`.ci/run`, the lowered trip of item 96, the header
    of item 100 taken out, the release pacer from 0.8 V): 3 passed, 1 failed; filek_array SIGNOFF PASS;
    filek SIGNOFF FAIL on one row not on the pending list: function_typical, 4 bits at tt sample 1 (0 at
    sample 2). Powercycle figures (benches/powercycle_measure.py in the runs' folders; sample 1 / 2):
    tt t_arm 1.865 / 1.881 us, arm margin +108.1 / +117.5 mV, 0 errors, t_erase -0.656 / -0.741 us,
    rail_idle 5.0 / 1,276 mV, rail_peak 1.210 / 1.365 V, diff_bits 4 / 0; ff_hot 1.335 / 1.286 us,
    +102.0 / +117.6 mV, 0 errors, -0.609 / -0.732 us, rail_idle 5.6 / 1,279 mV, rail_peak 1.317 /
    1.409 V, diff_bits 0 / 1; fs_hot (for the first time to its end) 2.035 / 2.835 us, +94.8 / +98.3 mV,
    0 errors, -0.848 / -0.838 us, rail_idle 3.8 / 1,318 mV, rail_peak 1.247 / 1.340 V, diff_bits 0 / 0;
    ss_cold and sf_cold, all four runs, stopped 1.7-2.2 ns after CLK rose on a read (the sense phase),
    after 27-72 reads (2.90-7.62 us), "timestep too small", cause unrecorded: not the header of item
    100, then, or not it alone; in CI3 the same corners ran through, so the precharge driver's change
    for PD (ctrl), the doubled bit- and word-line loads (the drawn array's extraction) or the erase
    driver made a sense latch's flip fall inside one step there. What the samples show: where ERASE
    let go below 1.08 V on the restores (rail_idle under 6 mV: tt, ff_hot and fs_hot sample 1) the rail
    rows are met, and at tt sample 1 four cells came up one way after the key and the other after its
    complement, although every cell was equal before VDD reached 0 at both cuts (t_erase -0.656 us):
    so a release at a lower VDD let those cells resolve by what was left of the data rather than by
    their mismatch; not traced (the residual split after the erase was 0.56 uV). Decision: the earlier
    driver goes back into cells/erasedrv.spice (the lowered one is docs/candidates/erasedrv_lowtrip.spice),
    since the main function at the typical corner outweighs fs_hot, which stays pending; the bench's
    pacers and maximum step (item 97), the ctrl change and the wire loads stay. Open: why an early
    release leaves data (a restore that holds ERASE until VDD is up, with a release threshold of its own
    below 1.08 V, is the next attempt) and a read pacer for the cold corners' sense phase.

102. **With the earlier driver back, the cold corners still stop.** `signoff sim signoff/filek.toml
    powercycle --corner C --samples 2` on the final deck (this driver, the precharge off in PD, the drawn
    wire loads, the release pacer from 0.8 V), ss_cold and sf_cold: all four runs stopped ("timestep
    too small"): ss_cold sample 1 at 3.85 us, 2.0 ns after CLK rose on a read (as in CI4); ss_cold sample 2
    at 3.74 us and sf_cold sample 2 at 2.84 us with ERASE at 1.25-1.27 V and VDD at 1.08 V: in sf_cold
    sample 2 ERASE began to rise at 2.568 us, just after arming, with VDD steady at 1.08 V, so the driver
    tripped with VDD in range in that mismatch sample (in CI3, with the precharge on in PD, the estimated
    wire loads and the release pacer from 1.0 V, all four ran through). So the read stops of item 101 are
    not the candidate driver's alone; which of the three changes moves them, and why the driver trips at
    sf_cold sample 2, is not traced. sf_cold sample 1 stopped at 9.43 us, 1.9 ns after CLK rose on its 93rd read.

103. **The final deck of items 101-102 also missed function_typical at tt; the whole circuit goes back
    to CI3's deck.** `signoff sim signoff/filek.toml powercycle --corner tt --samples 2` on it (the
    earlier driver, the precharge off in PD, the drawn wire loads, the release pacer from 0.8 V):
    sample 1 diff_bits 1, rail_idle 5.0 mV, t_erase -0.714 us, rail_peak 1.216 V; sample 2 diff_bits 0,
    rail_idle 1,276 mV, t_erase -0.793 us. So the data-dependent bit of item 101 comes with the deck,
    not the candidate driver: in both, sample 1 let ERASE go below 1.08 V on its restores (rail_idle
    ~5 mV) and some cell then came up by its old data. With no time left for a run, the whole circuit
    goes back to CI3's deck, which passed function_typical at tt (0 and 0 bits) and ran through at the
    cold corners: the precharge's PD change (ctrl) and the drawn wire loads (array_wireload back at
    the estimates) are not kept, and the release pacer opens from 1.0 V again. This final commit was not
    run (neither CI nor a powercycle run). Open: why a release below 1.08 V leaves data in a cell (the
    erasure's main question now), the precharge off in PD (RV-5), the drawn loads in the whole circuit.

104. **The differing bit of items 101 and 103 is not data: the two restores of one run let ERASE go at
    different VDD.** Read from the raw waveforms of item 103's run at tt (`signoff sim
    signoff/filek.toml powercycle --corner tt --samples 2`, run folders' powercycle.raw, VDD, ERASE and
    VSTORE; the read words decoded as benches/powercycle_measure.py does). Sample 1: the differing bit
    is word 13, bit 2; the key holds a 1 there and the cell came up 0 after the key and 1 after the
    complement, i.e. against its last data both times. Before either restore every cell was equal
    within 0.7 uV (resid1_mv, resid2_mv), so no cell carried data into the restore. What differed is
    the restore: ERASE fell through 0.6 V at VDD 0.949 V on the first restore and at 0.906 V on the
    second (VSTORE at the restore's start 2.174 and 2.099 V); in sample 2, with no differing bit, at
    1.182 and 1.174 V. A cell whose offset is set by its threshold mismatch at one overdrive and by
    its gain mismatch at another can prefer a different state at two release levels 43 mV apart, and
    with 256 cells one such cell in a run is to be expected. So the main function needs a release at
    the same VDD on every restore (within a few mV, whatever VSTORE and the off time), and the
    erasure row needs it below 1.08 V: the present driver's release follows VSTORE-fed bias and the
    detector's slow DM node (item 98). Repair: not made in this item; the erase driver's restore is
    being redesigned for a release that is fast and carries no state from before the cut (a
    helper's branch this session, section below if taken).

105. **A CI run with other benches beside it: every powercycle run cut off at 80 minutes.** CI on a
    clean clone of 8b7dc4e (`.ci/run`, 04:34-06:03 UTC in the session of 2026-12-24), with two helpers' benches
    running beside it (load 13-14 on 8 cores against 10 in CI3): none of the ten powercycle runs wrote
    its waveforms by the bench's 80-minute time-out (their logs end after the operating point), so every
    whole-circuit row had no figure and the run was stopped before its verdict. The whole circuit's cost
    (about 45 CPU-minutes a run, 55-67 minutes wall in CI3 with the machine to itself) leaves the time-out
    15-25 minutes of margin: any other load on the machine voids CI. Repair: the next CI ran with no other
    heavy job beside it at a higher priority (nice -10); the cause, the run's cost, is the open row
    sim-time.

106. **The leak bench gave no value in CI: an initial condition on a node that went with the precharge's
    PD change.** The stop's CI at the end of the fourth session of 2026-12-23 and this session's CI on a
    clean clone of 1b30134 (`.ci/run`, SIGNOFF FAIL on one row not on the pending list, leak_cmp_bias)
    both had every leak run voided: "IC on non-existent node - xctrl.pdb". The bench's start (.ic, tran
    uic) had been written for the precharge-off ctrl of item B1, whose PD inverter pdb went when that
    change was taken out (item 103), and the final commit of that session ran no leak bench. Repair: the
    start matches this ctrl (PRE_N low, the bit lines at VDD, no pdb). `signoff sim signoff/filek.toml
    leak --corner C --samples 0` at the five corners (85 C): array 464 nA (tt), 3,408 nA (ff_hot); the
    comparator and IBIAS 401-474 nA (met at all five); the erase driver 134-380 nA from VDD and 23.5-37.4
    nA from VSTORE where it holds, and at ss_cold, sf_cold and fs_hot it trips with VDD at 1.08 V and the
    array erases (441-798 uA), as before. The same CI otherwise repeated CI3: every powercycle run at tt,
    ss_cold, ff_hot and sf_cold reached its end (function_typical 0 and 0 bits; one bit at ff_hot sample
    1), both fs_hot runs cut off at 80 minutes; filek_array SIGNOFF PASS.

107. **On a slower machine CI did not finish in its 120 minutes: the ten powercycle runs held every
    slot.** The CI of c8ad54f (end of the second session of 2026-12-24) did not finish within 7,200 s,
    so it did not land. A CI run on a clean clone of the same commit on the same machine (`.ci/run`,
    empty HOME, nothing else heavy beside it, 22:27-00:30 UTC) took 123 minutes: `signoff run -j 10`
    started the ten powercycle runs at once, none reached its end in its 80-minute time-out, and every
    other bench waited behind them in signoff's queue (the active bench from minute 80 to 117.5, the
    block benches from 80 to 107). Cause: the machine. Under the same load its block benches took 1.5-2.2
    times CI7's wall times (erasedrv 7.0-8.2 against 3.3-3.8 minutes, cmp 3.1-4.5 against 1.4-2.3,
    active 37.6 against 24.4), and alone the cmp bench at tt cost 132 CPU-s on 2026-12-24 and 173 CPU-s
    on 2026-12-25 against 80-115 recorded (item B11); its eight cores scale (a CPU loop ran 8 copies at
    1.0-1.3 times one copy's time). Measured on 2026-12-25 (`signoff sim signoff/filek.toml powercycle
    --corner tt --samples 0` for the run folder, then `benches/solver_study.py FOLDER --param t_stop=3.25u`,
    six copies side by side, nominal): the first 3.25 us of the tt run (power-up, the first pumping to
    ARMED, the key written and read, the first 0.5 us of the first cut) cost 1,865 CPU-s, 17,080
    accepted and 5,615 rejected points, 3.09 Newton iterations a point, 109 ms a point; a 0.8 us copy
    under `perf record` spent 54 % in the PSP model's eval and about 15 % more in its pow, log and exp,
    and took 5,200-6,500 points a us while the pump pacer held the step (the power-up ramp above 0.5 V
    and the pumping). A whole tt run is projected at 75-80 CPU-minutes there, the ten at 85-110 each:
    more than the 8 x 120 core-minutes of CI with nothing else run. Tried on the same window (each a
    diagnostic copy; not taken):
    - the pump pacer gated to a window of the oscillator's timing node (|X - 0.45 VDD| under 0.15 V or
      0.25 V, held 5 ns after through a bench-only RC): every copy stopped ("cause unrecorded") at
      0.79, 1.38 and 1.14 us (the last with the tolerances below), at 6.5-6.7 Newton iterations a point
      until then; the flips need the short step over more of the cycle than the window gave;
    - `abstol=1e-11 vntol=1e-5` beside the configuration's options: 16,771 points, 1,787.5 CPU-s (4 %
      less), 2.97 Newton iterations a point;
    - the pump pacer at 4 ns instead of 3 ns (steps under about 0.37 ns): 14,801 points but 3.29
      iterations a point, 1,731 CPU-s (7 % less); figures not compared.
    None comes near the factor of two that CI needs here; the step the oscillator's flips need
    (whole-circuit-stall) sets the cost (sim-time). Repair of CI, not of the cost: `make test` runs
    signoff with ten jobs more than cores, so that every other bench gets a core beside the ten
    powercycle runs, and lowers those runs' ngspice to nice 19 as they start (.ci/test.sh), so that the
    block benches and the active bench run at a core's speed within their time-outs while the
    powercycle runs take the cores left; the time-outs of the benches that took longest here are raised
    (active 40 to 60 minutes, erasedrv 10 to 20, cmp 5 to 10; time-outs, not limits); the powercycle
    time-out stays 80 minutes. function_typical, whose runs do not reach their end on this machine,
    goes on signoff/pending with its CI3 figure (0 and 0 bits) until CI gives it again. No circuit,
    deck or row changed.

## The drawn array

Runs: "drawn" is `signoff run signoff/filek_array.toml --only drawn`; "extract" is `signoff extract
signoff/filek_array.toml array` (capacitance only, the configuration's default); "run" is `signoff
run signoff/filek_array.toml -j 2` on the final layout (SIGNOFF PASS), session of 2026-12-23.

A1. **LVS refused the array's schematic: its estimated wire loads are elements that can't be drawn.**
    The first drawn run failed lvs with "the schematic holds ideal elements, which can't be drawn:
    XCwl0, ..." (the kit's cparasitic loads inside the subcircuit array). The extracted netlist
    replaces the subcircuit array, wiring included, so the estimates belong only to the schematic
    array. Fix: the subcircuit array holds the 256 cells alone, and the loads moved, unchanged, into
    a subcircuit array_wireload (same ports, same file) for decks on the schematic array. Open: the
    whole-circuit core and the access bench instantiate array alone, so until they add
    array_wireload beside it they run without the estimated loads; a deck on the extracted array
    leaves array_wireload out.
A2. **First DRC of the drawn array: three rules.** Drawn: 352 Act.d (the corner substrate ties and the
    well ties, 0.30 x 0.30 um = 0.09 um2 against 0.122), 1,296 pSD.i (pSD 0.255 um past the pull-up
    gates against 0.30), 19 M2.c1 (the VSS lines ended flush with the top row's tie vias). Fix: ties
    0.45 x 0.30 um, pSD 0.40 um on either side of the P diffusion (the pull-ups moved 30 nm down so
    that pSD stays 0.18 um from the well tie), VSS lines 0.25 um past the ring. Zero errors since.
A3. **The estimated wire loads were about half the drawn ones.** Extract: BL and BLB 12.9 fF each
    (estimate 6), WL 15.9 fF (8), ERASE wiring 163 fF (80); total 1,106 fF. The cell is 3.24 x
    4.65 um (15.1 um2) against the estimate's 3.5 x 2.5: the pull-ups and the well tie above the N
    diffusion, with the two cross-coupling branches and the erase gate's via stack between them,
    take the height. The erase rail's whole load (arrayerase's c_erase_ff in run) is 403-485 fF
    (ss_cold lowest, ff_hot highest), inside the plan's 0.5 pF but above the 0.43 pF that the erase
    driver's bench stands in for it; array_wireload still holds the old estimates. A Metal3 strap
    narrowed from 0.30 to 0.22 um and a Metal2 landing under the erase via made flat cut the rail's
    wiring from 172 to 163 fF (extract) and c_erase_ff at ff_hot from 496 to 485 fF (run).
A4. **ERASE couples more to q than to qb.** Extract: ERASE's wiring capacitance to the q nodes is
    32.5 fF and to the qb nodes 26.4 fF over the 256 cells (0.127 against 0.103 fF a cell); q's
    whole wiring 1.214 fF against qb's 1.207 fF (cell r7c7), 1.211 against 1.204 fF at the corner
    cell r0c0, and 1.208-1.216 against 1.201-1.210 fF over the array (the dummy ring gives the edge
    cells the interior's surroundings to within 0.7 %). Cause: the
    cross-coupling branches cannot both lie on the centre line, and the lower one (P2's, on q)
    passes 0.18 um above the erase gate's contact pad against 0.66 um for the upper (on qb); the
    flat Metal2 landing of A3 did not change it (poly to poly). Not fixed: a systematic pull of the
    same sign in every cell, independent of the stored data; moving both branches 0.3 um further
    from the pad costs about 7 % of the cell's height. Its effect on the power-up state after an
    erase is not simulated.
A5. **array_erase reads 0 ns in every sample (not a failure).** Run: the cells are equal before the
    pin reaches 1.15 V. Behind the 1 kOhm source the rail takes 2.88-3.16 ns from the start of the
    source's edge to 1.145 V (t_rail_ns), while every cell is within 50 mV 0.31-0.73 ns after the
    pin crosses 0.575 V (t_eq_half_ns: ff_hot fastest, ss_cold slowest), so the row's measure, taken
    from the pin's arrival, is 0 and moves with nothing. The bench also prints t_eq_half_ns and the
    largest residual split at the end (dq_end_mv, 0.71-3.14 mV), which move between the two
    mismatch samples.

## Power-down leakage and hand-overs (review of the first landing, RV-5, RV-10, RV-12)

"leak C" below is `signoff sim signoff/filek.toml leak --corner C --samples 0` (its rows run at 85 C,
`at = {temp = 85}`), in the session of 2026-12-23; "access C", "cmp C" and "shifter C" the same for
the access, cmp and doubler_shifter benches; "copy" a run of signoff's run folder or of a copy of the
cells outside the project's cells, named with it. The array holds a checkerboard in the leak bench.

B1. **The bit lines held at VDD in power-down fed every cell's off access device (RV-5).** Cause: PRE_N
    was WLEN buffered, so with PD high the precharge held all 32 lines at VDD; each line faces the cells
    holding 0 on its side through their 0.15/0.8 access devices (6.1 nA each at ff, 85 C, 1.32 V). Fix:
    in ctrl, PRE_N = NAND(pn, not PD), from the PD pin itself, so the precharge is off while PD is high
    and back on as soon as PD falls. Array at ff_hot, 85 C, lines held: 3,408 nA (copy: the leak bench
    on the former ctrl and column); released: 2,556 nA (leak ff_hot); the sum of all blocks 5.03 -> 4.12
    uA.
B2. **With the precharge off, the sense amplifier's pull-up pair kept one line of each column at VDD.**
    Cause: the pair (XMP5/XMP6, sources on VDD) is a cross-coupled keeper: as one floating line leaks
    down, it turns on the other's pull-up. Leak copy at ff_hot with the pair on VDD: array 3,039 nA, one
    line of each pair at 1.32 V, the other at 44 mV. Fix: the pair's sources through a header (1.5/0.13
    lv PMOS, gate SAE_N), on only in the latch phase; both lines then float at 33 mV (leak ff_hot).
    Cost: 16 more gates on SAE_N (about 25 fF): read access 2.294 -> 2.394 ns (tt), 3.121 -> 3.276 ns
    (ss_cold); wake-up 6.24 -> 6.35 ns (tt), 7.07 -> 7.26 ns (ss_cold); writes no longer have the pair
    holding the undriven line, and read back right at all five corners (access C, read_errors 0).
B3. **The access bench's PD was too short to show the released lines.** An 11 ns PD leaves the lines at
    VDD whatever the control does. Fix (bench): a fixture of one kit NMOS a line empties every line from
    43 to 46 ns, inside PD; the read 4 ns after PD falls starts from lines at 0 V. The precharge refills
    them to 0.9 VDD in 0.25 (ff_hot) to 0.56 ns (ss_cold) after PD falls (t_bl_pre_ns); PRE_N stands at
    VDD in PD (pd_pre_n_v). Wake-up 5.93 (ff_hot) to 7.26 ns (ss_cold), every bit right.
B4. **The leak bench's operating point did not converge.** With the released lines set by nA of leakage
    both ways, the whole bench sat in gmin stepping for more than 3 CPU-minutes at ff_hot (the memory
    alone converged after gmin stepping in about 40 s once the lines were given .ic; the secure supply
    alone at once; together not in 4 minutes, with itl1 = 2000 or KLU either). Fix: tran uic with every
    latch given its state, the memory powered from t = 0 and the secure supply powered up from 0 (VDD,
    then VSTORE), averaged over 30-40 us (drift 1.0-2.2 nA). A first uic run stopped at its initial time
    point ("trouble with node pd") with tstep 0.1 us; with tstep 0.1 ns and the maximum step 0.1 us it
    ran in 35-50 CPU-s, and gave the array the same 2,556.4 nA at ff_hot as the memory's own operating
    point (copy, memory only). Still fragile, and not repaired: a copy with every word holding 0xA5C3
    (the access bench's data) stopped at 1.48 us, while the secure supply started ("timestep too small",
    trouble with node pd); with a 20 ns maximum step that copy runs through (array 1,963 nA at ff_hot
    against the checkerboard's 2,556 nA; 93 CPU-s), but the checkerboard at tt then lost every cell at
    1.717 us (all 256 at q = qb = 0.408 V, the array 1.16 mA, ERASE never above 1.6 mV, the bit lines
    and word lines quiet: a copy saving those nodes): a solver event at one of the supply's start-up
    flips that put the symmetric, mismatch-free latches on their metastable point, not a circuit's. A 1
    ns breakpoint ticker over the first 6 us was still running after 3 CPU-minutes (stopped). The bench
    keeps 0.1 us, with which the five corners run through holding every bit, and prints cell_split_min_v
    (the smallest |q - qb| of row 0) so that a lost array shows. The operating point does converge once
    the idle doubler's and oscillator's nodes are given too (.ic on the tops T1/T2, the gate pump's
    G1/G2 and VP at VDD, the oscillator's X, Z, V at VDD and Y at 0; copies of the bench at ff_hot: the
    memory with the erase driver converged, with the comparator too, with the oscillator and doubler
    only once those were set): the whole bench then gives the same figures at ff_hot within 7 nA (the
    idle pump's 154 against 161 nA from VDD; the array 2,556.4 nA either way) but costs 189 CPU-s
    against 32, nearly all of it gmin stepping. Left as the repair if the uic start fails again.
B5. **The temperature cannot be set in the deck.** signoff refuses a deck that sets its own (at tt: "the
    deck ran at 85 C, not 27 C: take out its own temperature"); the leak rows say `at = {temp = 85}`,
    and `signoff sim ... leak --corner C` runs at 85 C with the corner's process and VDD.
B6. **At 85 C and 1.08 V the erase driver trips with VDD in range (ss, sf, fs).** leak ss_cold, sf_cold,
    fs_hot: ERASE 1,225, 1,233, 1,211 mV; the array, equalising, draws 441, 798 and 774 uA; the driver
    785-1,123 nA from VSTORE. At ss, 85 C and VDD 1.2 V it does not trip (leak ss_cold with `--at
    vdd=1.2`: array 48.4 nA, driver 18.6 nA from VSTORE): its trip at 85 C lies between 1.08 and 1.2 V
    at ss, as at fs_hot in the erasedrv bench (erasedrv-op-fs_hot). Not fixed here (the erase driver is
    not in this task). With ERASE held at 0 V behind 1 kOhm instead of by the driver (copies of the
    three run folders), the retaining macro's figures: array 43.0 (ss), 147.7 (sf), 856.6 nA (fs);
    periphery 6.2, 78.2, 73.7 nA; sums 1.39, 2.02, 2.57 uA, of which the tripped driver's 784-1,122 nA
    from VSTORE.
B7. **Released lines do not bring the array within its budget at ff_hot.** leak ff_hot: 2,556 nA against
    1.5 uA (the plan); about 10 nA a cell: the off pull-down (0.3/0.4) 4.93 nA, the erase device 1.45
    nA, the access devices (lines floating at 33 mV, so the 0 side still sees about 30 mV and the 1 side
    only -33 mV of gate drive) most of the rest; the pull-up 0.1 nA (off currents from a copy, one
    device each, ff, 85 C, 1.32 V; lv NMOS 0.15 wide: 0.53 nA at L 0.13, 1.57 at 0.2, 6.13 at 0.8, 4.69
    at 2 um). Two re-sizings tried on a copy of the cells (the project's cell unchanged, the array is
    being drawn from it): (a) pull-downs 0.15/0.13: read SNM 175.0 mV at fs_hot (mean minus 3 sigma, 50
    samples, against 128.4 mV now), but cell_erase 999 ns (no equalisation) on one of the two samples at
    ss_cold and both at sf_cold: the stronger pull-downs hold the cell against the erase device at ERASE
    1.0 V; (b) pull-downs 0.15/0.2 (the same W/L as now, a third of its leakage): array 950 nA at ff_hot
    (leak copy), read SNM 133.5 mV at fs_hot, but cell_erase 999 ns on one of the two samples at ss_cold
    and at sf_cold (0.52 and 0.6 ns on the other): a quarter of the gate area doubles the mismatch.
    Neither is a candidate; the array row stays open.
B8. **The plan's power-down budget leaves blocks out.** leak ff_hot: the periphery 418 nA (a copy with
    one supply each: the columns' own 247 nA, about 15 nA a column, over and above the 154 nA they feed
    into the bit lines, which count with the array; the control 107 nA; the row decoder 63 nA), the idle
    pump's drivers 161 nA from VDD, topup_io's buffers 41 nA, the stopped oscillator 31 nA: 0.65 uA that
    the budget (array 1.5, comparator and IBIAS 0.5, detector 0.2, VSTORE drain 0.2, bursts 0.3 uA) has
    no line for; the erase driver draws 380 nA from VDD against its 0.2 uA. Sum at ff_hot before bursts:
    4.12 uA against the 3 uA row (1.17 uA at tt).
B9. **The shifter deck's charged stores were lost at its operating point (RV-12).** With the copies'
    stores held at 1.90 V by .ic and an operating point, gmin and source stepping failed and the
    simulator's transient operating point left the stores at 0 V (the first run printed a 478 ns closing
    and a store at 0.78 V: the precharge level, not the case). Fix (bench): tran uic, every node at 0 V
    as the sources are at t = 0, the stores set at VSTORE and at the inner node of each of Cstore's five
    cmim (the kit's 55 mOhm series resistor hides the capacitor behind a node of its own), the shifters
    open. The case then runs (shifter C).
B10. **A burst's first dip was the bench's start, not the macro's.** The first shifter deck (two bursts
    4.5 us apart, 0.2 ns maximum step) showed the store falling 54-84 mV at 1.08 V and 76-109 mV at 1.00
    V (worst ss_cold) as the switch closed, and after five cycles at 1.00 V ending at 1.821 V (ss_cold),
    below its 1.90 V start. Cause: the pump's output VP stood at about 0.56 V, where the uic start left
    it, and the store refilled it through the switch. In the macro the bursts come about 100 us apart:
    with the second burst at 100.3 us, VP has idled to 1.40 V (ss_cold, 1.08 V) down to 1.00 V (ff_hot,
    1.00 V: about VDD), and the dip is 0.32-0.51 mV at every corner. To reach 100 us the deck takes a 20
    ns maximum step; with that step alone the stores after the first burst read 25-45 mV higher than
    with 0.2 ns (tt, ff_hot), so a pacer as in the whole-circuit decks (two bench-only 1 pF nodes fed
    333 MHz, on while OSC_EN is high) holds the step under 0.28 ns in the bursts: the first burst's
    figures then agree with the 0.2 ns run (ss_cold: store 1.940 and 1.821 V against 1.940 and 1.821 V;
    delays within 0.004 ns), at 20-25 CPU-s a run. The shifter itself (shifter C, five corners): closes
    in 0.25-0.32 ns at VDD 1.08 V and 0.33-0.54 ns at 1.00 V (worst ss_cold), opens in 1.13-1.59 ns and
    1.33-1.77 ns (worst fs_hot); SWG within 0.2 mV of 0 closed and 5 mV of VSTORE open. No failure of
    the circuit.
B11. **No failure: the comparator's levels at VDD 1.00 V (RV-10).** cmp C, third copy at VDD 1.00 V: sag
    1.750 (ss_cold), 1.754 (tt), 1.765 (ff_hot), 1.753 (sf_cold), 1.758 V (fs_hot), armed 1.847-1.851 V;
    against the erase driver's lowest erasing VSTORE 1.231-1.572 V (erase_headroom, second session of
    2026-12-23) the store is topped up at least 0.19 V (ff_hot) above what the driver needs at that VDD.
    The third copy adds to the bench's CPU: 80-115 CPU-s a run against 45-73 before.

## Crossings and ramps

The crossings of the ranges (docs/crossings.md: `make crossings`, signoff/crossings.toml) and the
slow power losses of design review DR-5 (docs/ramps.md: `make ramps`, benches/ramps.sp). Every block
but the erase driver met every row it was held to at the four crossings (nominal runs); the erase
driver fails at all four, and on every ramp but 100 us.

C1. **Slow and cold at 1.32 V, the erase driver does not trip on the 1 us cut.** ss_cold_hv (ss,
    -40 C, VDD 1.32 V, passives wcs), erasedrv bench run 1 (diagnostic copy of the run folder saving
    the detector's nodes): DM falls at VDD ~0.9 V and DMB, the set input, rises to 0.80 V, but the
    reset input DMR stays at VDD all the way down: DRB, which must rise to release it, is pulled up
    only by XRP1 (lv PMOS 0.15/1, weak by design), and reaches 0.22 V at most before VDD is gone. The
    latch is reset-dominant, so it never sets: ERASE stays at 0 V through the cut (erase_v 0, erase_hi
    0 from the full store in run 2), and the cells keep their data. On the restore, at VDD 0.84 V, T
    rises for 170 ns and ERASE pulses to 1.30 V (the run's vtrip_v, 0.837 V, is that pulse). Run 6
    (the cut 2 us after VSTORE rises) trips at 0.868 V; not traced why. At ss_cold (1.08 V) the same
    bench trips at 0.861 V: the faster ramp from 1.32 V leaves DRB less time. Not mended (cells are
    not this task's). Proposed: a reset stage that releases fast at -40 C with VDD near 0.8 V: XRP1
    wider and shorter with XRN1 re-sized to keep DMR's 0.55 V threshold, or the reset gated off by the
    set input (DMB high forces DRB high through an lv PMOS of its own); keep ss_cold_hv as a row
    (trip_window and erase_level at that corner).
C2. **Fast and hot at 1.08 V, the erase driver starts tripped.** ff_hot_lv (ff, 85 C, 1.08 V,
    passives bcs): the detector's trip is above 1.08 V (trip_window_slow was 1.094 V at ff_hot), so
    the driver is tripped from the start, as at fs_hot (erasedrv-op-fs_hot): ERASE 1.36 V with VDD at
    1.08 V (rail_idle 1,361 mV), 589 nA from the store (erase_idle_drain), no trip to measure
    (trip_window, trip_window_slow, erase_charge, erase_crowbar, erase_low, driver_stability print
    nothing). Proposed: the trip's hot, fast end must sit below 1.08 V less a margin; the slow trip
    spans 0.97 (ss_cold, ss_cold_hv) to 1.094 V (ff_hot), 125 mV against the plan's 100 mV window;
    the detector's replica (XRP against XM1) is the first place to look.
C3. **Passives at their worst case with fast devices: the erase level falls to 1.07 V.** ff_hot_rcw
    (ff, 85 C, 1.32 V, res and cap wcs): erase_v 1.069 V (ff_hot 1.161 V), erase_low 0.912 V,
    overshoot 19.3 %, charge 3.87 pC, no lowest-VSTORE figure (ERASE never reaches 1.15 V from the
    full store: erase_hi 1.105 V). Not traced; the bias units come from rhigh (10 and 9 MOhm), which
    wcs raises, and the level is a difference of Vsg at those units. Proposed: a level that does not
    rest on the units' absolute current (or a bias whose current tracks the devices, not the
    resistor), and ff_hot_rcw as a row for erase_level.
C4. **Passives at their best case with slow devices: the trip low, the 100 us run stops.** ss_cold_rcb
    (ss, -40 C, 1.08 V, res and cap bcs): vtrip_v 0.909 V (ss_cold 0.861 V: both under 0.95 V),
    erase_low 0.98 V, overshoot 10.1 %; the 100 us run stops at 9.3 us ("timestep too small", node
    vdd, as at tt and sf_cold), so trip_window_slow has no figure and signoff voids the run.
C5. **A 10 ns power loss does not trip the erase driver.** benches/ramps.sp, r10n at tt and ss_cold:
    the detector (XM1, DM) and the latch's set input DMB are in the VDD domain; VDD is gone before DMB
    can rise, and with VDD at 0 both latch inputs are low, so the latch keeps its untripped state:
    ERASE 0 V, the store untouched (2.22 V at tt), and the cells keep their data (|Q-QB| 81 mV at tt,
    243 mV at ss_cold, 2 us after VDD reaches 0). Proposed: a set path that needs no VDD, e.g. a small
    cmim from VDD onto the latch's S1N (a fast fall of VDD kicks the latch set; slow falls are the
    detector's), or the plan's GUARD comparator in the VSTORE domain (VDD below VSTORE/2 less a margin)
    setting the latch as well as stopping the pump; keep r10n as a row.
C6. **On a 1 ms ramp the trip's latch drains the store before the trip.** While DM crosses from ~0.75
    to ~0.55 V, DMB (set) and DMR (reset) are both partly on and the reset-dominant latch sits with S1
    and S1N both low: its weak PMOS XLPA and XLPB carry 0.57 and 0.68 uA out of the store (diagnostic
    copy at tt, mean over 132-148 us of the 1 ms ramp; 1.25 uA against ~45 nA idle). At tt DM dwells
    there ~30 us: the store falls from 2.10 to 1.15 V, the trip comes at VDD 1.009 V with ERASE reaching
    only 0.57 V, and 4 us later the trip (which falls with the store) passes under VDD and the latch lets
    go with VDD at 1.0 V (the run then stops at 355 us, VDD 0.77 V, as the latch is set again from a
    0.74 V store). At ss_cold the store is at 1.745 V at the trip and ERASE does not hold to VDD
    = 0 either. On a 1 us ramp the same overlap lasts tens of ns (a few tens of fC), which is why the
    erasedrv bench does not show it. On 300 and 500 us ramps at tt the store is at 1.865 and 1.368 V at
    the trip; 300 us is the longest ramp that erases with ERASE held to VDD = 0 (docs/ramps.md). Proposed: no static fight in the latch: derive set and reset from
    one comparator output with hysteresis (reset = not set), or starve the latch's PMOS from a unit of
    NBI (nA, not uA, while both inputs are on); and a trip that does not fall with the store (C7).
C7. **The trip falls with the store, and the idle drain spends half of it in a 1 ms hold.** The trip
    was 1.043 V with the store at 2.18 V (tt, r100u) and 0.928 V at 1.26 V (tt, hold); 0.976 and 0.829 V
    at ss_cold. Held 1 ms 20 mV above the first trip, the store falls from 2.22 to 1.26 V (tt; ss_cold
    2.00 to 1.31 V: ~40-50 nA with the 70 MOhm standing for the comparator and leakage), the trip comes
    on the final 1 us ramp at 0.93 V (tt), and ERASE reaches 1.12-1.13 V (1 us after VDD reaches 0),
    under 1.15 V; the cells still equalise before VDD reaches 0 at both corners (nominal). DR-5's own
    fix (idle drain <= 50 nA) is met and does not suffice for a 1 ms hold with a 40 pF store: 1 ms at
    45 nA is 1.1 V of it. Proposed: a trip referred to a bandgap-like level that does not follow the
    store, and the pump kept running while VDD is above the trip (GUARD at VDD below VSTORE/2 stops it
    too early on a slow fall); or a longer-lived store budget written into the plan.
C8. **With mismatch the trip comes within 20 mV of 1.08 V at ss_cold.** One mismatch sample at ss_cold
    (signoff sim --samples 2, sample 1): trip 1.060 V on the 100 us ramp against 0.976 V nominal; on the
    1 ms ramp the latch's fight (C6) starts with VDD only 35 mV under its start, the store is at 1.27 V
    at the trip (1.045 V) and the run stops at 33.6 us. The trip_window rows are run nominally only; a
    mismatch row on the trip is proposed.

## The real-number model

The model (model/filek.sv, with rtl/topup.sv inside and model/filek_tb.sv around it) and its command
bench (benches/model.py with the decks benches/model_*.sp). "model C" below is `signoff sim
signoff/filek.toml model --corner C --samples 0` on 2026-12-24; each runs the bench twice, at the corner's
temperature (the agreement row) and at 85 C (the power-down row).

M1. **The cut deck stopped at the trip with the whole array.** benches/model_cut.sp (the erase driver,
    Cstore and the 256 real cells on the 1 us cut ramp), first run at tt: 'timestep too small', node vdd,
    at 0.69 us, the detector's flip; the same deck with the array as capacitance (model_drv.sp) ran
    through. Fix: the erasedrv bench's trip pacer (bench-only nodes that hold the step under 0.28 ns
    while the detector decides), in both decks; the cut deck runs through at tt, ss_cold, sf_cold and
    ff_hot (at fs_hot and at the 1.08 V corners at 85 C the driver has tripped before the cut, M8).
M2. **The comparator's levels read at 40 mV/us were 45 mV late.** model_cmp.sp, first version: armed
    level 2.267 V at tt (1.2 V) against 2.225 V at 5 mV/us; the sag level was not reached before the
    run's end. The comparator answers in about 1 us, so at 40 mV/us it reads the level late. Fix: 5 mV/us
    through a 50 mV window round each level (four times a sag's slope in power-down), 20-28 CPU-s a run.
M3. **The pump deck's start.** With VDD standing at t = 0 its operating point failed (NaN at every
    node, with and without the .ic on VSTORE); with VDD ramped from 0 in 0.3 us (as the doubler bench
    does) and VSTORE held at the sag level by .ic, at sf_cold -40 C the store ran back into the pump
    while VDD was low and stood at 0.30 V when the burst began (9.8 uA idle, 150 pC a burst). Fix: the
    deck pumps the store up from its precharge first (3 us), sleeps, and a bench draw of 50 uA takes it
    to the sag level before the measured burst (the draw also gives Cstore): at sf_cold -40 C the
    burst then starts at 1.892 V, 0.5 nA idle.
M4. **A first-cycle jump that was the deck's start.** model_pump.sp's first version (VSTORE held at the
    sag level by .ic while VDD ramped) showed the first cycle closing 59 % of the way from the sag level
    to the pump's level at tt (2.111, 2.273, 2.306, 2.319 ... V at successive PH1 rises), each later
    cycle 17 %, and the model took that share for every burst: 21.4 pC and 2.09-2.35 V a burst at tt.
    With the store pumped up, left to sleep and drawn down to the sag level (M3), the first cycle closes
    16.5 % and each later one 16.6 % (tt): no jump. The model keeps the first-cycle share as a fitted
    parameter (F_FIRST) beside the per-cycle factor (A_PUMP), both fitted to VSTORE at each PH1 rise
    (least squares of v(n+1) = a v(n) + b from the third cycle on).
M5. **Verilator: the NaN test and a testbench wait.** `VDD != VDD` was folded to false by Verilator 5.046
    (a NaN on VDD read as good); the model tests the bit pattern ($realtobits: exponent all ones,
    fraction not 0). A testbench wait written as fork ... join with `disable` of the fork's label never
    returned under Verilator (10 CPU-minutes at 90 us simulated, with ARMED already 1; Icarus ran it), and
    a fork ... join_any in the cut let the restore ramp run beside the cut's ramp in Icarus. Fix: waits
    as 1 ns polling loops, the cut and restore in sequence.
M6. **The leak deck lost the array's state from its tran uic start.** model_leak.sp, first version (the
    leak bench's circuit, state and start: tran uic from set states): at ff_hot 85 C every cell fell to
    its metastable point (cell_split_min_v 0, array 2,327 uA, periphery 355 uA); at ss_cold -40 C the same
    (array 271 uA); at tt 27 C the cells held but the periphery drew 124.7 uA (a latch left contending).
    With the precharge holding the lines at VDD in PD the operating point now converges: from it (the
    same .ic, no uic) the deck holds every cell at ff_hot 85 C (array 3,408 nA, periphery 471 nA, VDD
    4.966 uA) and at tt 27 C (periphery 8.4 nA). Fix: the deck starts from its operating point, and runs
    at 85 C only (the power-down row's temperature): at ss_cold -40 C its operating point had taken more
    than 4 CPU-minutes when stopped. The leak bench (not this project's bench to change here) still
    starts with uic: its figures at ff_hot are worth a rerun (pending).
M7. **Power-down current missed at ff_hot: 5.20 uA against 3 uA** (model ff_hot, 85 C; Icarus and
    Verilator agree). From VDD 4.97 uA of leakage (array 3,408 nA with its lines held at VDD in PD,
    periphery 471, comparator and IBIAS 474, erase driver 380, pump drivers 167, topup_io 41, oscillator
    31 nA) and 0.22 uA of bursts (35.1 pC every 157 us, six bursts in the 1 ms; the store's drain 60.9 nA
    at 2 VDD). At tt 85 C: 1.36 uA (1.24 uA leakage, 35.2 pC every 295 us). The array alone is over the
    plan's 1.5 uA at ff_hot (RV-5, pending: leak_array); the stretch row (1 uA) is missed at both. Not
    mended here (the cells and the periphery are not this item's to change).
M8. **No power-down figure at ss_cold, sf_cold and fs_hot.** At 85 C and 1.08 V the driver deck's ERASE
    stands at 757 (ss), 1,026 (sf) and 893 mV (fs) before the cut: the erase driver's trip is above
    1.08 V there (pending: erasedrv-op-fs_hot, leak_array), so there is no armed, retaining macro to
    model and the bench exits 1 saying so (the leak and cut decks are not run). At fs_hot this also
    voids the agreement row (its corner is at 85 C).
M9. **The cut deck at sf_cold -40 C ran over the bench's 10 minutes.** With the kit's rppd as the 48
    bit-line and word-line holders, its operating point (the erase driver and the whole array of real
    cells, from .ic and .nodeset) went into dynamic gmin stepping, and the run was cut off at 10 minutes
    wall on a machine shared with CI (model sf_cold, first run). With bench resistors there (the
    holders are the bench's stand-in for the precharge, not the IP) the op still steps gmin, and the
    deck took 171 CPU-s (model sf_cold, final run; 96-142 CPU-s at tt, ss_cold and ff_hot).
M10. **The bench is over its CPU budget at 85 C.** Plan: model <= 5 minutes a run. Measured (cpu_*_s,
    one thread, on a machine shared with CI): tt 27 C 181 s (cut 96, pump 40, cmp 28, Verilator build
    13); tt 85 C 334 s (leak 138, cut 105, pump 39, cmp 32, Icarus 5.4, Verilator 10); ff_hot 85 C
    288 s; ss_cold -40 C 223 s; sf_cold -40 C 248 s. The leak deck from its operating point (M6) costs 1.5-3 times the uic
    start, and the pump deck's power-up burst (M3) 3 times the first version.
M11. **A burst costs 35 pC, over DR-11's 8 pC.** model tt 85 C: 35.2 pC a burst, 1.38 pC of switching a
    cycle beyond twice the charge delivered (model_pump.sp: 52 pC from VDD over a 1.5 us burst at
    14.5 MHz, 0.26 V gained); each burst runs from the sag level (2.099 V) to 2.338 V, since the logic
    runs two synchroniser cycles and N_BURST = 4 more after CMP rises. The average is still small
    (0.12 uA at tt, 0.22 uA at ff_hot) because the bursts come every 157-295 us, not every 70 us (the
    store's drain is 35-61 nA at 85 C).
## The erase driver's restore on power-up (session of 2026-12-24)

Bench: benches/erasedrv_restore.sp (`signoff sim signoff/filek.toml erasedrv_restore --corner C --samples 0`):
the erasedrv bench's loads (16 real bitcell7 cells, the rail's cmim share, 40 pF cmim store), VDD behind
100 Ohm cut in 1 us, held at 0 for 1.2 or 10 us, restored in 0.5 us; four cases (store precharged to
2.00 / 2.60 V with 1.2 us off, 2.00 / 2.64 V with 10 us off); it prints the VDD at which ERASE falls
through half its level and through 50 mV on the restore, and their spread. Candidates were run by
committing them into cells/erasedrv.spice (commits a15ea1d and eb11f58 of this branch) and running the
benches with signoff sim; the cell is the present driver again at the end.

D1. **The present driver's release depends on the off time and lets go above 1.08 V.** The bench's
    first cut (cases with 2.00 / 2.55 V), tt: ERASE through half at VDD 1.144 and 1.153 V after 1.2 us
    off (store 1.92 / 2.35 V at the restore), 1.065 and 1.070 V after 10 us (1.85 / 2.10 V): spread
    88.6 mV; through 50 mV at up to 1.163 V; rail after 1.079 V up to 1,274 mV. Cause: the release is
    the detector's (DMR), whose speed hangs on BX (20 MOhm of rhigh from VDD with ~0.35 pF of body:
    after 1.2 us off it is still partly up, after 10 us at 0) and on the bias from VSTORE after the
    trip (XRS): item 98's slow DM. In a diagnostic copy at ss_cold with the store at 2.58 V this driver
    did not trip on the 1 us cut at all (ERASE 0 at the restore's start; item 88 (f): XLS 1/0.5 loses
    to XLPB at a full store); with 1.94 V it let go at 1.078 V. The bench as committed, on this driver
    (`signoff sim signoff/filek.toml erasedrv_restore --corner C --samples 0`), ERASE through half over
    the four cases: tt 1.065-1.154 V (spread 89.3 mV; through 50 mV up to 1.163 V); ss_cold 1.053 and
    1.078 V with the store at 2.00 V, no trip at all with 2.60 and 2.64 V; ff_hot 1.065-1.206 V (141.4
    mV; up to 1.222 V); sf_cold 1.037-1.076 V (39.0 mV); fs_hot: no release within the run after 1.2 us
    off (the driver starts tripped there, item 96) and 1.063 and 1.069 V after 10 us; rail after the restore
    1,243-1,309 mV at every corner. The erasedrv bench on this driver, for comparison (`signoff sim
    signoff/filek.toml erasedrv --corner C --samples 0`; tt, ss_cold, ff_hot, sf_cold, fs_hot): vtrip
    0.956, 0.861, 1.031, 0.890, - V (fs_hot starts tripped); rail_idle 1,236, 2.1, 1,222, 1.4, 1,344 mV;
    overshoot 10.9, 12.7, 11.7, 12.8, - %; q_erase 2.783, 2.115, 3.267, 2.533, - pC; i_idle 17.6, 8.9,
    33.7, 11.3, 401.6 nA; rail_step 1.9, 3.7, 1,393, 4.0, 1,366 mV; run 6 0.966 / 1.157, 0.899 / 1.140,
    1.045 / 1.169, 0.893 / 1.134 V, none at fs_hot.

D2. **A history-free release path: candidate A, docs/candidates/erasedrv_release.spice.** A VDD-domain
    level detector LV (1 MOhm of rhigh onto RLX, an hv NMOS with its gate on VDD and 0.3 MOhm in its
    source: VREL ~1.4 Vgs; an lv inverter) resets the latch through a stack gated by LV and DB, where
    D (a VSTORE-domain latch) is cleared once tripped with VDD under VREL (DLB) and set again by DMR:
    on a falling VDD, D is still high between the trip and VREL, so the lower threshold cannot fight
    the set (item 88 (d)'s wrong-sign hysteresis does not arise); the reset wins over DMB's set while
    both act (S1 low is untripped). LV's bias flows only while tripped or not done (EN = T or DB). XLS
    2/0.5 (D1). Restore bench, ERASE through half (max. through 50 mV; spread): tt 0.796-0.798 V (0.808;
    2.3 mV), ss_cold 0.956-0.957 (0.965; 1.4 mV, the first version of D3), ff_hot 0.647-0.652 (0.661;
    4.7 mV), sf_cold 0.877-0.878 (0.885; 0.6 mV); rail after the restore at most 1.4 mV. fs_hot (run on
    D4's first sizing): 0.709-0.710 V with the store near 1.8 V; with 2.60 and 2.64 V precharged ERASE
    was at 0 at the restore's start and in the 10 us case rose on the restore and stayed up (D5).
    Erasedrv bench, A against the present driver at tt (b0, same command): vtrip 0.956 (0.956) V,
    vtrip_slow 1.034 (1.034), rail_idle 0.6 (1,236) mV, overshoot 10.63 (10.89) %, q_erase 3.012
    (2.783) pC, erase_v 1.170 (1.171), erase_low 0.981 (0.981), vstore_min 1.243 (1.245) V, i_idle 17.63
    (17.64) nA, i_vdd 176.8 (176.7) nA, rail_step 1.88 (1.88) mV, run 6 0.962 V / 1.155 V (0.966 /
    1.157). Other corners (ss_cold, ff_hot, sf_cold): vtrip 0.861, 1.030, 0.890 V; rail_idle 0.47,
    0.67, 0.40 mV; overshoot 12.5, 11.7, 13.0 %; q_erase 2.148, 3.157, 2.545 pC; i_idle 8.9, 33.7, 11.3
    nA; rail_step 3.7, 1,393, 4.0 mV; run 6 0.878 / 1.122, 1.045 / 1.169, 0.889 / 1.130 V. Not taken:
    q_erase at tt is worse (D3) and fs_hot is worse in kind (D5).

D3. **q_erase moved by +-0.25 pC with the release path's sizing.** First version (D's PMOS 0.3/3 from
    VSTORE, DLB's pull-up 1.2/1.2 x 4 from PM): 3.012 pC at tt; D and DLB fed by 1.2/1.2 x 4 mirrors
    from PM: 2.758 pC; by 0.6/0.5 copies (A): 3.012 pC; 0.3/1.2 and 0.6/1.2 x 2 (diagnostic copy): 3.034
    pC; present driver 2.783 pC. A diagnostic copy of A's run 1 puts the excess between 2.25 and 2.5 us
    (VDD at 0, ERASE climbing through ~1.05 V): integrated drain currents there are largest in XE1P
    (0.34 pC) and XE2P (0.27 pC), the ERASE sense's first inverters, crowbarring while EHS crosses
    mid-rail; the D latch's own devices carry under 0.02 pC. Why the release path makes EHS linger
    longer there is not traced (it coincides with DB rising on nA as D is cleared).

D4. **Mirrors on PM slow the reference's start-up.** With D and DLB fed by 1.2/1.2 x 4 copies on PM
    (2.9 um2 more gate on PM, 2.2 um2 before) run 6 tripped at 0.862 V with ERASE 1.078 V at tt (0.966
    V, 1.157 V before) and not at all at ss_cold. With 0.6/0.5 copies (0.6 um2) run 6 is back (D2's
    figures); with 0.3/1.2 and 0.6/1.2 x 2 (a diagnostic copy) it tripped at 0.805 V at ss_cold.

D5. **At fs_hot candidate A holds the latch reset for good, and with a full store does not erase.** At
    fs_hot the DC trip is above 1.08 V (item 96), so DMR never says VDD is up, D stays low and LV holds
    the latch reset against DMB's set: erasedrv bench at fs_hot, run 1: i_idle 3,688 nA, i_vdd 1,112 nA
    (LV's bias and the latch's fight), trip only once VDD is under VREL (0.586 V), erase_v 1.123 V; run 2
    (store 2.64 V): ERASE never rose (erase_hi ~0, no vstore_min): DMB at ~0.6 V cannot set the latch
    against a 2.6 V store; the run then went over the bench's 10 minutes. The present driver starts
    tripped there instead (it erases with VDD in range). So the release path needs the trip under 1.08
    V at fs_hot first.

D6. **Candidate B: the release path with the lowered trip (docs/candidates/erasedrv_release_lowtrip.spice,
    A plus XRP at W/L 2 as in item 96).** Erasedrv bench (tt, ss_cold, ff_hot, sf_cold, fs_hot): vtrip
    0.897, -, 0.964, 0.847, 0.938 V; vtrip_slow 0.976, -, 1.028, 0.933, 1.009 V; rail_idle 0.59, 0.11,
    0.67, 0.40, 0.64 mV; rail_step 1.9, 3.7, 0.4, 4.0, 3.6 mV; erase_v 1.169, -, 1.159, 1.152, 1.155 V;
    overshoot 10.9, -, 11.6, 13.2, 10.5 %; q_erase 2.633, -, 3.143, 2.553, 2.653 pC; i_idle 17.6, -,
    33.7, 11.3, 18.8 nA; i_vdd 177, 245, 384, 98, 202 nA; vstore_min 1.240, 1.222, 1.570, 1.388, 1.552 V;
    run 6 0.903 / 1.149, 0.827 / 1.115, 0.978 / 1.165, 0.846 / 1.125, 0.954 / 1.154 V; erase_pu 65, 112,
    31, 98, 749 mV (fs_hot pulses at power-up as item 96's). At ss_cold run 1's operating point failed
    (gmin and source stepping) and the driver never tripped in run 1 (no vtrip, q_erase; i_idle -38 nA):
    a diagnostic copy of run 1 with D, DB, EN, ENB and DLB added to the bench's nodeset converged and
    tripped at 0.806 V (erase_v 1.151 V, overshoot 12.7 %, q_erase 2.124 pC, i_idle 8.9 nA), so the
    bench's start names only the present driver's nodes (D7 (d)). Restore bench: tt 0.797-0.798 V (max.
    0.808; spread 1.4 mV), ss_cold 0.956-0.957 (0.965; 1.2 mV), ff_hot 0.647-0.652 (0.661; 4.7 mV),
    sf_cold 0.876-0.878 (0.885; 1.6 mV), fs_hot 0.709 (0.720; 0.8 mV, all four cases erase); rail after
    the restore at most 1.4 mV. With mismatch (`--samples 2`): tt samples 1 and 2 0.807-0.808 V (max.
    0.820 V; spread 1.4 and 0.9 mV; ERASE at the restore's start 1.25-1.30 V in sample 1 and only
    1.03-1.08 V in sample 2); ss_cold sample 1 0.966-0.968 V (0.977 V; 1.1 mV), but in sample 2 the
    driver did not trip on the 1 us cut in any case (the store unchanged at the restore, ERASE at 0):
    with the trip near 0.8 V at ss_cold, DMB (~VDD) sets the latch against a 2-2.6 V store with little
    margin (item 96). ff_hot samples 1 and 2: 0.656-0.661 V (max. 0.672 V; spread 3.6 and 3.2 mV);
    fs_hot sample 2: 0.719-0.720 V (0.731 V; 0.7 mV), sample 1: 0.720-0.721 V in three cases, but with
    the store at 2.64 V and 10 us off the driver did not erase (ERASE 0 at the restore's start), and
    with 2.60 V the erase level was 1.327 V, over 1.32 V. In sample 2 at tt, ff_hot and fs_hot the erase
    level was 1.02-1.08 V. Not taken: the trip on the 1 us ramp at tt falls under 0.95 V (item 96's cost),
    ss_cold's run 1 does not start and ss_cold sample 2 does not erase.

D7. **What is left.** (a) A trip under 1.08 V at fs_hot that keeps tt's 1 us trip at 0.95 V or above:
    the trip's +0.74 mV/K (item 89) or the 85 mV lag of the 1 us trip (item 88 (b)) must go; without
    it the release path cannot be taken (D5), and with item 96's trip the cold corners lose the set (D6).
    (b) The set at a low trip: XLS against XLPB at a full store, at ss_cold with mismatch. (c) D3's
    sense crowbar. (d) A start for D in the erasedrv bench (its nodeset names only the present
    driver's nodes). (e) ERASE at 1.02-1.08 V in mismatch sample 2 of the restore bench (candidate
    B, at tt, ff_hot and fs_hot), under the 1.15 V level, and 1.327 V in fs_hot sample 1: the erase
    level's own mismatch (the reference is shared with the present driver), not read by any row with
    samples.

## The datasheet's claims (second session of 2026-12-24)

S1. **The datasheet and the README claimed erasure where the erase driver fails.** Cause: the first draft
    read the whole-circuit runs (a 1 us cut at tt, ss_cold, ff_hot and sf_cold) as the macro's behaviour
    everywhere and named only fs_hot for a trip above the supply, while the project's own records show
    the driver tripped with VDD in range at 85 C and 1.08 V with ss, sf and fs transistors (B6) and with
    ff (C2), no trip at ss_cold_hv (C1) and none on a 10 ns loss (C5). Typical transistors at 85 C and
    1.08 V fail too in the verification of the landed design; the project has no run there. Fix: the
    datasheet's opening, protocol, erasure diagram and "Not met", the README and the erasure and
    rail_idle rows of signoff/pending say where erasure was shown and name each case where it is not.
    No circuit changed.
