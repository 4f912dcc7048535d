FILEK model deck: the comparator's armed and sag levels (hysteresis), for the model's CMP
* Written for the model bench (benches/model.py), which inserts $SIGNOFF_HEADER and $SIGNOFF_NETLIST
*   after this title line and runs it at the corner and temperature that it is given.
* Drives: VSTORE = PWL behind 1 kOhm, scaled by k = vdd/1.08 (the levels are ratios of VDD): 1.87 k V
*   held 1 us; up at 40 mV/us to 1.975 k V, then at 5 mV/us through the armed level to 2.025 k V
*   (3.6-13.6 us), at 40 mV/us to 2.05 k V, held 1 us; down at 40 mV/us to 1.925 k V, then at 5 mV/us
*   through the sag level to 1.875 k V (18.9-28.9 us), held 1 us. At 40 mV/us the comparator's
*   response put the armed level 45 mV late at tt (a first run of this deck); at 5 mV/us, four times
*   a sag's slope in power-down, the lag is a few mV. VDD = {vdd} from its own source.
*   IBCMP: the project's bias block with 200 nA pushed into its IBIAS pin from VDD through 100 kOhm.
* Loads: CMP drives one sg13g2_buf_1 input (topup_io's buffer into the logic).
* Measures (V): v_armed_v, VSTORE when CMP rises through VDD/2 on the up-ramp; v_sag_v, VSTORE when
*   CMP falls through VDD/2 on the down-ramp; both in volts at the corner's VDD (not referred to
*   1.08 V), so the model scales them with VDD by their ratio to {vdd}.
* A run takes a few CPU-s.
.param k={vdd/1.08}
.csparam vsup={vdd}
VDDC VDD 0 {vdd}
VSS VSS 0 0
VST VSTS 0 PWL(0 {1.87*k} 1u {1.87*k} 3.625u {1.975*k} 13.625u {2.025*k} 14.25u {2.05*k} 15.25u {2.05*k}
+ 18.375u {1.925*k} 28.375u {1.875*k} 30u {1.875*k})
RST VSTS VSTORE 1k
IBI VDD NR 200n
RIB NR IBIAS 100k
Xb IBIAS IBCMP VSS bias
Xc VSTORE IBCMP CMP VDD VSS cmp
Xl CMP_L CMP VDD VSS sg13g2_buf_1
.save v(VSTORE) v(CMP)
.control
tran 1n 30u
let vh = 0.5*vsup
meas tran tup when v(CMP)=$&vh rise=1
meas tran tdn when v(CMP)=$&vh fall=1
meas tran v_armed_v find v(VSTORE) at=$&tup
meas tran v_sag_v find v(VSTORE) at=$&tdn
echo "v_armed_v = $&v_armed_v"
echo "v_sag_v = $&v_sag_v"
rusage totcputime
.endc
.end
