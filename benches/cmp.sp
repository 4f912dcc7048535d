FILEK cmp bench: armed and sag levels, hysteresis, tap lag and DC error, supply currents
* Drives: VSTORE = PWL behind 1 kOhm, scaled by k = vdd/1.08 (the levels are ratios of VDD): 1.80 k V
*   held 2 us; up at 40 mV/us to 1.96 k V, then at 2.5 mV/us (about twice a sag's slope, 50 nA from
*   40 pF) through the armed level to 2.06 k V (6-46 us), on to 2.10 k V; down at 40 mV/us to
*   1.94 k V, then at 2.5 mV/us through the sag level to 1.84 k V (53-93 us), on to 1.80 k V (95 us);
*   then a fast ramp 1.80 k -> 2.10 k V in 1 us (97-98 us) and back (100-101 us) for the tap's lag,
*   then a 1 us step to 1.95 k V (103-104 us) held for 100 us for the divider's DC ratio and its
*   drift over the ~100 us between top-up bursts.
*   VDD = {vdd} from its own source VDDC (the comparator's current).
*   IBCMP: the project's bias block (cells/bias.spice) with 200 nA pushed into its IBIAS pin from
*   VDDB through 100 kOhm; its mirror drain sinks the comparator's 50 nA from IBCMP.
* Loads: CMP drives one sg13g2_buf_1 input (the top-up logic's input buffer), supplied from VDDB.
* Power-up (a second copy: Xc2 with its own bias Xb2 and load Xl2, in the same run): VDD2 ramps
*   0 -> vdd in 0.5 us; VSTORE2 ramps 0 -> 2.3 k' V at 1 V/us from t = 0 behind 1 kOhm (k' = vdd/1.2,
*   so it passes the scaled armed level at every corner), as the pump charges the store at power-up;
*   IBIAS2 is 200 nA pushed from VDD2 through 100 kOhm.
* At VDD 1.00 V (a third copy: Xc3 with its own bias Xb3 and load Xl3 on VDD3 = 1.00 V, whatever the
*   corner's VDD; review of the first landing, RV-10): VSTORE3 behind 1 kOhm from 1.70 V (held
*   2 us), up at 40 mV/us to 1.82 V, at 2.5 mV/us through the armed level to 1.88 V (7-31 us), on
*   to 1.92 V (32 us) and held; down at 40 mV/us to 1.79 V (34-37.25 us), at 2.5 mV/us through the
*   sag level to 1.73 V (61.25 us), to 1.70 V and held. The levels are printed in volts, not
*   divided by VDD, to stand beside the erase driver's lowest erasing VSTORE (erase_headroom).
* Measures (V, mV, ns, nA):
*   v_armed_v    VSTORE when CMP rises through VDD/2 on the slow up-ramp, divided by k (referred to
*                VDD = 1.08 V); budget 2.00 V +-25 mV
*   v_sag_v      VSTORE when CMP falls through VDD/2 on the slow down-ramp, divided by k; budget
*                1.90 V +-25 mV
*   hyst_mv      v_armed_v - v_sag_v in mV (planned 100 mV, set by the reference's 5:216 tap)
*   tap_lag_ns   the tap's lag on the fast ramps: half the difference of (VSTORE/4 - TAP) between the
*                up- and down-ramp at VSTORE = 1.95 k V, over the tap's slope (75 k mV/us); budget 100 ns
*   tap_err_mv   4 x (TAP - VSTORE/4) / k at the end of the 99 us hold: the divider's DC ratio error
*                referred to VSTORE at 1.08 V (after the elements have restored the DC ratio)
*   tap_drift_mv 4 x (TAP(204 us) - TAP(104.5 us)) / k: how far the tap moved during the hold after
*                the capacitive divider set it (the capacitive ratio against the DC ratio)
*   i_cmp_na     mean current from VDDC over the level ramps (2-95 us), the IBCMP diode's 50 nA
*                included; budget <= 300 nA
*   t_ref_settle_ns  time from VDD2 reaching 1.08 V (or 0.99 vdd at the 1.08 V corners) until the
*                armed reference RH stays within 5 mV of its value at 50 us (0 if it already is)
*   v_armed_pu_v VSTORE2 (volts, not scaled) when CMP2 first rises after VDD2 reached that level;
*                v_armed_pu_ref_v the same divided by k (to compare with v_armed_v)
*   i_vstore_na  mean current drawn from the VSTORE source over the last 50 us of the hold at
*                1.95 k V (the divider's DC drain; planned ~20 nA of the store's 50 nA)
*   v_armed_1v0_v, v_sag_1v0_v  VSTORE3 in volts when CMP3 rises and falls through 0.50 V, VDD
*                1.00 V (no row: printed for RV-10)
* Serves: the plan's cmp budgets (section Blocks; DR-4, DR-7).
.include cells/cmp.spice
.include cells/bias.spice
.csparam vsup={vdd}
.csparam kk={vdd/1.08}
VDDC VDD 0 {vdd}
VDDB VDDB 0 {vdd}
VSS VSS 0 0
.param k={vdd/1.08} vlo={1.8*k} vhi={2.1*k} vmd={1.95*k}
VSTS VSTS 0 PWL(0 {vlo} 2u {vlo} 6u {1.96*k} 46u {2.06*k} 47u {vhi} 49u {vhi} 53u {1.94*k} 93u {1.84*k}
+ 95u {vlo} 97u {vlo} 98u {vhi} 100u {vhi} 101u {vlo} 103u {vlo} 104u {vmd} 204u {vmd})
RST VSTS VSTORE 1k
IB VDDB NR 200n
RB NR IBIAS 100k
Xb IBIAS IBCMP VSS bias
Xc VSTORE IBCMP CMP VDD VSS cmp
Xl CMPB CMP VDDB VSS sg13g2_buf_1
VDD2 VDD2 0 PWL(0 0 0.5u {vdd})
VST2 VST2 0 PWL(0 0 {2.3e-6*vdd/1.2} {2.3*vdd/1.2})
RST2 VST2 VSTORE2 1k
IB2 VDD2 NR2 200n
RB2 NR2 IBIAS2 100k
Xb2 IBIAS2 IBCMP2 VSS bias
Xc2 VSTORE2 IBCMP2 CMP2 VDD2 VSS cmp
Xl2 CMPB2 CMP2 VDD2 VSS sg13g2_buf_1
VDD3 VDD3 0 1.00
VST3 VST3 0 PWL(0 1.70 2u 1.70 5u 1.82 29u 1.88 30u 1.92 32u 1.92 35.25u 1.79 59.25u 1.73 60u 1.70 204u 1.70)
RST3 VST3 VSTORE3 1k
IB3 VDD3 NR3 200n
RB3 NR3 IBIAS3 100k
Xb3 IBIAS3 IBCMP3 VSS bias
Xc3 VSTORE3 IBCMP3 CMP3 VDD3 VSS cmp
Xl3 CMPB3 CMP3 VDD3 VSS sg13g2_buf_1
.save v(VSTORE3) v(CMP3)
.save v(VSTORE) v(CMP) v(xc.tap) i(VDDC) i(VSTS) v(VDD2) v(VSTORE2) v(CMP2) v(xc2.rh)
.control
tran 5n 204u
let vh = 0.5*vsup
meas tran v_armed find v(VSTORE) when v(CMP)=$&vh rise=1
meas tran v_sag find v(VSTORE) when v(CMP)=$&vh fall=1
let v_armed_v = v_armed/kk
let v_sag_v = v_sag/kk
let hyst_mv = 1000*(v_armed_v - v_sag_v)
let vmid = 1.95*kk
meas tran tu when v(VSTORE)=$&vmid rise=1 from=96u to=99u
meas tran td when v(VSTORE)=$&vmid fall=1 from=99u to=102u
meas tran tpu find v(xc.tap) at=$&tu
meas tran tpd find v(xc.tap) at=$&td
let du = vmid/4 - tpu
let dd = vmid/4 - tpd
let tap_lag_ns = 1e9*0.5*(du - dd)/(0.075e6*kk)
meas tran tp0 find v(xc.tap) at=104.5u
meas tran tp1 find v(xc.tap) at=204u
meas tran vs1 find v(VSTORE) at=204u
let tap_err_mv = 4000*(tp1 - vs1/4)/kk
let tap_drift_mv = 4000*(tp1 - tp0)/kk
meas tran ic avg i(VDDC) from=2u to=95u
let i_cmp_na = -1e9*ic
meas tran ivs avg i(VSTS) from=154u to=204u
let i_vstore_na = -1e9*ivs
let lvl = 1.08
if vsup < 1.09
  let lvl = 0.99*vsup
end
meas tran tvdd when v(VDD2)=$&lvl rise=1
meas tran rhfin find v(xc2.rh) at=50u
let rherr = abs(v(xc2.rh) - rhfin)
meas tran tset when rherr=0.005 fall=last
let t_ref_settle_ns = 1e9*(tset - tvdd)
if t_ref_settle_ns < 0
  let t_ref_settle_ns = 0
end
meas tran v_armed_pu_v find v(VSTORE2) when v(CMP2)=$&vh rise=1 from=$&tvdd
let v_armed_pu_ref_v = v_armed_pu_v/kk
meas tran v_armed_1v0_v find v(VSTORE3) when v(CMP3)=0.5 rise=1
meas tran v_sag_1v0_v find v(VSTORE3) when v(CMP3)=0.5 fall=1
echo "v_armed_v = $&v_armed_v"
echo "v_sag_v = $&v_sag_v"
echo "hyst_mv = $&hyst_mv"
echo "tap_lag_ns = $&tap_lag_ns"
echo "tap_err_mv = $&tap_err_mv"
echo "tap_drift_mv = $&tap_drift_mv"
echo "i_cmp_na = $&i_cmp_na"
echo "i_vstore_na = $&i_vstore_na"
echo "t_ref_settle_ns = $&t_ref_settle_ns"
echo "v_armed_pu_v = $&v_armed_pu_v"
echo "v_armed_pu_ref_v = $&v_armed_pu_ref_v"
echo "v_armed_1v0_v = $&v_armed_1v0_v"
echo "v_sag_1v0_v = $&v_sag_1v0_v"
.endc
.end
