FILEK erasedrv bench: trip (1 us and 100 us ramps), GUARD, rail rise, level, overshoot, charge, crowbar, drain, lowest VSTORE, power-up
* Drives: VDD = PWL {vdd} (held 1 us) -> 0 in 1 us, held at 0 for 2 us, restored to {vdd} in 1 us,
*   through 100 Ohm (the supply's source impedance); the VDD pin loads it (detector and keeper gates),
*   with 2 pF (the kit's wire-load element) standing for the rest of the macro on VDD.
* Loads: VSTORE = a 40 pF cap_cmim (5 x 8 pF, standing for the doubler's Cstore), charged to the sag
*   level 1.90 V at the start (.ic), through a 0 V ammeter VM; ERASE = a 0.5 pF cap_cmim standing for
*   the array's erase rail (the array's own load is swapped in by the lead later); in run 4 also
*   0.1 pF of cap_cmim from VDD to ERASE standing for the erase gates' overlap to the cells' nodes,
*   which follow VDD (runs 1-3 leave it out, behind 1e12 Ohm: with it, run 2 at tt gave
*   vstore_min_v 1.84 V against 1.57 V, see the report); GUARD = one hv inverter input (the
*   doubler's switch control).
* Run 1 (6 us) measures (V, ns, %, pC, mV, nA):
*   vtrip_v        VDD when the detector's output T rises through 0.9 V (the trip); 0.95 to 1.05 V
*   vdd_guard_v    VDD when GUARD rises through 0.9 V (T or VDD below VSTORE/2 less a margin)
*   t_rise_ns      from the trip until ERASE reaches 90 % of erase_v; budget <= 200 ns
*   erase_v        ERASE at the end of the 2 us hold (settled level); contract 1.0 to 1.32 V
*   overshoot_pct  (highest ERASE from the trip to the end of the hold - erase_v) / erase_v;
*                  the row driver_stability (<= 10 %)
*   q_erase_pc     charge drawn from Cstore from the trip until GUARD falls again on restore
*                  (T falls again as VDD passes the trip); budget 2.6 pC (DR-3)
*   q_crowbar_pc   shoot-through per edge: the larger, over the trip edge and the restore edge
*                  (each a 400 ns window), of the integral of min(I(charging source + boost),
*                  I(pull-down)), the
*                  current that passes through both; budget <= 0.1 pC (DR-2); q_crowbar_trip_pc is
*                  the trip edge's alone
*   rail_idle_mv   highest ERASE while VDD >= 1.08 V (0 to 1 us, and from VDD passing 1.079 V on the
*                  restore to the end); row rail_idle (< 50 mV)
*   i_idle_na      mean current out of Cstore from 0.5 to 1.0 us (VDD steady); budget <= 20 nA
*   i_erase_na     mean current out of Cstore over the last 1 us of the hold (VDD = 0, ERASE up);
*                  budget <= 500 nA
* Run 2 (Cstore starts at 2.64 V, the highest VSTORE, and is drained by 500 kOhm, about 0.1 V/us,
*   slow against the rail; VDD cut as in run 1 and held at 0) measures:
*   vstore_min_v   VSTORE when ERASE falls through 1.15 V: the lowest VSTORE that still gives the
*                  erase level the cells need at a 1.05 V trip;
*                  budget <= 1.75 V at ss_cold (DR-4)
*   erase_hi_v     the highest ERASE while erasing from VSTORE = 2.64 V down (erase-level contract:
*                  never above 1.32 V)
* Run 3: run 1's cut on a 100 us ramp: vtrip_slow_v, the trip without the
*   detector's lag (budget as vtrip_v).
* Run 4: power-up: VDD ramped from 0 to {vdd} in 0.5 us (behind the same 100 Ohm) while Cstore
*   charges from 0 through 100 kOhm from a 0 -> 1.9 V PWL over 20 us (VSTORE ~0.05 V when VDD is up):
*   erase_pu_mv (highest ERASE over the 25 us, mV; < 50 mV: the power-up clamp and the keeper hold
*   it against the 0.1 pF from VDD) and vg_pu_v (VG at 24 us, V: the reference's start-up).
* Rows served: driver_stability; the erasedrv budgets of the plan (section Blocks and Budgets).
.include cells/erasedrv.spice
* ngspice numerics: at reltol 1e-3 (the sign-off's default) runs stopped at 'timestep too small'
* at the trip, one step after the detector's logic (S1 -> T -> PDN, GN) had switched mid-swing in
* a single 1 ns step; at 1e-4 the step is cut through the edge. The default gmin; run 3 alone keeps
* a 2 ns step limit.
.option reltol=1e-4
.param rdrain=1e12 thold=2u vst0=1.9 tfall=1u rpu=1e12 tpu=20u
.csparam vsup={vdd}
* run 4 only (von=0): VDD ramps from 0 at t = 0 to {vdd} at 0.5 us
.param von=1
VDDS VDDS 0 PWL(0 {vdd*von} 0.5u {vdd} 1u {vdd} {1u+tfall} 0 {1u+tfall+thold} 0 {2u+tfall+thold} {vdd})
RDD VDDS VDD 100
* VDD also carries the rest of the macro (array, periphery, their wells and wires): 2 pF stands for it
XCdd VDD VSS cparasitic c=2p
VSS VSS 0 0
* Cstore 40 pF through the ammeter VM (current out of the cap into VSTORE)
VM CS VSTORE 0
XCs1 CS VSS cap_cmim w=73u l=73u
XCs2 CS VSS cap_cmim w=73u l=73u
XCs3 CS VSS cap_cmim w=73u l=73u
XCs4 CS VSS cap_cmim w=73u l=73u
XCs5 CS VSS cap_cmim w=73u l=73u
RDR VSTORE VSS {rdrain}
* run 4 only: the pump's pre-charge, a 0 -> 1.9 V PWL behind 100 kOhm (1e12 Ohm, open, otherwise)
VPU PU 0 PWL(0 0 {tpu} 1.9)
RPU PU CS {rpu}
* VDD and ERASE too: at ff_hot the operating point (gmin and source stepping) failed without them
* and its transient stand-in left the reference off (no trip in run 1)
.ic v(CS)={vst0} v(VSTORE)={vst0} v(VDD)={vdd*von} v(ERASE)=0
* a defined start for the driver's logic (untripped), so that the operating point converges
.nodeset v(xe.s1)=0 v(xe.s1b)=1.9 v(xe.t)=0 v(xe.gn)=1.9 v(GUARD)=0 v(xe.pdn)=1.9 v(xe.pdnb)=0 v(xe.gfs)=1.9 v(xe.chg)=0 v(ERASE)=0
Xe VDD VSTORE ERASE GUARD VSS erasedrv
* ERASE load: 0.5 pF (333 um2 of cmim)
XCe ERASE VSS cap_cmim w=18.3u l=18.3u
* the erase gates' coupling from VDD: 0.1 pF (67 um2 of cmim); in series 1 Ohm in run 4, 1e12 Ohm
* (open) otherwise
.param rcc=1e12
XCc VDD CC cap_cmim w=8.2u l=8.2u
RCC CC ERASE {rcc}
* GUARD load: the doubler's switch control, one hv inverter input
XGP GL GUARD VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XGN GL GUARD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
.save v(VDD) v(ERASE) v(GUARD) v(VSTORE) v(xe.t) v(xe.vg) i(VM) @n.xe.xfp.nsg13_hv_pmos[ids] @n.xe.xb2.nsg13_hv_pmos[ids] @n.xe.xmpd.nsg13_hv_nmos[ids]
.control
tran 1n 6u
* ---- trip and restore
meas tran ttrip when v(xe.t)=0.9 rise=1
meas tran trest when v(xe.t)=0.9 fall=1
meas tran vtrip find v(VDD) when v(xe.t)=0.9 rise=1
meas tran vgd find v(VDD) when v(GUARD)=0.9 rise=1
let vdd_guard_v = vgd
let vtrip_v = vtrip
* ---- level and overshoot
let thend = 2u + 2u - 10n
meas tran ev find v(ERASE) at=$&thend
let erase_v = ev
meas tran emax max v(ERASE) from=$&ttrip to=$&thend
let overshoot_pct = 100*(emax - ev)/ev
let e90 = 0.9*ev
meas tran t90 when v(ERASE)=$&e90 rise=1
let t_rise_ns = (t90 - ttrip)*1e9
* ---- charge per erase: current out of Cstore from trip to restore
meas tran qe integ i(VM) from=$&ttrip to=$&trest
let q_erase_pc = qe*1e12
* ---- crowbar: min(I follower, I pull-down), per edge
let i_f = abs(@n.xe.xfp.nsg13_hv_pmos[ids]) + abs(@n.xe.xb2.nsg13_hv_pmos[ids])
let i_pd = @n.xe.xmpd.nsg13_hv_nmos[ids]
let i_cb = 0.5*(abs(i_f) + abs(i_pd) - abs(abs(i_f) - abs(i_pd)))
let tw1 = ttrip - 50n
let tw2 = ttrip + 350n
meas tran qc1 integ i_cb from=$&tw1 to=$&tw2
let tw3 = trest - 50n
let tw4 = trest + 350n
meas tran qc2 integ i_cb from=$&tw3 to=$&tw4
let q_crowbar_pc = 1e12*qc1
if qc2 > qc1
  let q_crowbar_pc = 1e12*qc2
end
* ---- idle rail and currents
* the corner's VDD (>= 1.08 V) holds until 1 us; after the restore, from VDD passing 1.079 V
meas tran tv2 when v(VDD)=1.079 rise=1 from=3u
meas tran ri1 max v(ERASE) from=0 to=1u
meas tran ri2 max v(ERASE) from=$&tv2 to=6u
let rail_idle_mv = 1000*ri1
if ri2 > ri1
  let rail_idle_mv = 1000*ri2
end
meas tran ii avg i(VM) from=0.5u to=1u
let i_idle_na = ii*1e9
meas tran ie avg i(VM) from=3u to=3.99u
let i_erase_na = ie*1e9
echo "vtrip_v = $&vtrip_v"
echo "vdd_guard_v = $&vdd_guard_v"
echo "t_rise_ns = $&t_rise_ns"
echo "erase_v = $&erase_v"
echo "overshoot_pct = $&overshoot_pct"
echo "q_erase_pc = $&q_erase_pc"
echo "q_crowbar_pc = $&q_crowbar_pc"
let qc1_pc = 1e12*qc1
echo "q_crowbar_trip_pc = $&qc1_pc"
echo "rail_idle_mv = $&rail_idle_mv"
echo "i_idle_na = $&i_idle_na"
echo "i_erase_na = $&i_erase_na"
* ---- run 2: lowest VSTORE that still erases
alterparam rdrain=500k
alterparam thold=20u
alterparam vst0=2.64
reset
tran 1n 16u
meas tran tlow when v(ERASE)=1.15 fall=1 from=2.5u
meas tran vsm find v(VSTORE) when v(ERASE)=1.15 fall=1 from=2.5u
let vstore_min_v = vsm
echo "vstore_min_v = $&vstore_min_v"
meas tran ehi max v(ERASE) from=1.5u to=16u
let erase_hi_v = ehi
echo "erase_hi_v = $&erase_hi_v"
* ---- run 3: the same cut as run 1 on a 100 us ramp, from the sag level: the trip without the
*   detector's delay (its DC point)
alterparam rdrain=1e12
alterparam vst0=1.9
alterparam tfall=100u
reset
* maximum step 2 ns: without it the run stopped at 'timestep too small' at the trip (tt; the
* detector's logic switches within one 20 ns step on this ramp)
tran 20n 40u 0 2n
meas tran vts find v(VDD) when v(xe.t)=0.9 rise=1
let vtrip_slow_v = vts
echo "vtrip_slow_v = $&vtrip_slow_v"
* ---- run 4: power-up: VDD ramped 0 -> {vdd} in 0.5 us, VSTORE charged from 0 V over 20 us (the
*   clamp and keeper must hold ERASE low while the driver's logic has no supply; erase_pu_mv, mV)
*   and the reference's start-up (vg_pu_v, V: VG at 24 us)
alterparam von=0
alterparam rcc=1
alterparam tfall=1
alterparam vst0=0
alterparam rpu=100k
reset
tran 20n 25u
meas tran epu max v(ERASE) from=0 to=25u
let erase_pu_mv = 1000*epu
echo "erase_pu_mv = $&erase_pu_mv"
* VG at the end of the power-up (the reference's level; ~0.3-0.4 V once started)
meas tran vgend find v(xe.vg) at=24u
let vg_pu_v = vgend
echo "vg_pu_v = $&vg_pu_v"
.endc
.end
