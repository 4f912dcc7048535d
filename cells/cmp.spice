* cmp: hysteretic comparator on VSTORE/4 against a switched VDD-ratioed reference (FILEK secure supply)
* TAP = VSTORE/4 from four identical PMOS diode elements, each in its own n-well with bulk on its
* source, so the ratio 1/4 holds by symmetry at DC (design review DR-7), with four ~1 pF cmim caps
* beside them for tracking. REF is a tap of an rhigh divider from VDD, switched by CMP between
* REF_HI = 100/216 VDD (CMP low: waiting for the armed level) and REF_LO = 95/216 VDD (CMP high:
* waiting for a sag). CMP therefore rises at VSTORE = 4 x 100/216 VDD = 1.852 VDD (2.00 V at
* VDD = 1.08 V) and falls at 4 x 95/216 VDD = 1.759 VDD (1.90 V): both levels and the hysteresis
* (5.26 % of the level) are ratios of devices of one kind, not kT/q; they scale with VDD.
* (The resistor lengths are set 12/15 mV off these ratios to absorb the first stage's lag on a
* 2.5 mV/us ramp, see the reference below.) A cmim divider beside the rhigh one makes RH follow VDD
* at power-up.
* Why lv PMOS in the VSTORE divider: four hv PMOS diodes sit at Vsg = VSTORE/4 = 0.45-0.66 V, deep
* in weak inversion; their current spans 22,000x over the corners (0.8 pA at ss_cold, 17 nA at
* ff_hot for W/L = 0.1), so at the cold corners the DC ratio was lost to the simulator's 1 pA/V node
* shunt (tap 0.8 V of VSTORE off at ss_cold) and the caps alone held it. lv PMOS at the same Vsg are
* in moderate inversion: 1.3 nA (ss_cold) to 19 nA (ff_hot), 15x, so the DC path sets the ratio at
* every corner and the tap's DC error from the shunts is below 2.1 mV of VSTORE. No lv device sees
* more than VSTORE/4 (<= 0.66 V) between any two of its terminals; the wells (the same n-well as
* the hv devices') see VSTORE to the substrate.
* Ports (in order):
*   VSTORE  in   VSTORE domain: storage rail (only the divider's top element and C1 see it)
*   IBCMP   in   VDD domain: the bias mirror's drain, which sinks 50 nA from this node
*   CMP     out  VDD domain: 1 = VSTORE above the armed level, 0 after a sag below the sag level
*   VDD VSS      supply
* Budget (the plan, section Blocks; DR-4, DR-7): armed 2.00 V and sag 1.90 V of VSTORE at VDD = 1.08 V
* (scaling with VDD), each within +-25 mV (3 sigma); <= 300 nA from VDD including the 50 nA bias
* share; tap within 100 ns of VSTORE; divider ~20 nA from VSTORE.
.subckt cmp VSTORE IBCMP CMP VDD VSS
* ---- VSTORE/4 divider: element k = ten lv PMOS in series (0.3u x 10u each, one gate, one well on
* the element's top node): W/L = 1/333 keeps the element at 19 nA at ff_hot (VSTORE 2.44 V) and
* 1.3 nA at ss_cold; 0.3 um wide (not 0.15) and 30 um2 of gate an element: the width spread of
* 0.15 um devices gave 4.5 mV sigma of VSTORE at the tap
* (element k: XEkA..XEkJ in series from its top node to its bottom node, gate on the bottom node,
* bulk on the top node: one 0.3u x 100u diode-connected PMOS in ten 10 um sections)
XE1A E1S1 N1 VSTORE VSTORE sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE1B E1S2 N1 E1S1 VSTORE sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE1C E1S3 N1 E1S2 VSTORE sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE1D E1S4 N1 E1S3 VSTORE sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE1E E1S5 N1 E1S4 VSTORE sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE1F E1S6 N1 E1S5 VSTORE sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE1G E1S7 N1 E1S6 VSTORE sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE1H E1S8 N1 E1S7 VSTORE sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE1I E1S9 N1 E1S8 VSTORE sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE1J N1 N1 E1S9 VSTORE sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE2A E2S1 N2 N1 N1 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE2B E2S2 N2 E2S1 N1 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE2C E2S3 N2 E2S2 N1 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE2D E2S4 N2 E2S3 N1 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE2E E2S5 N2 E2S4 N1 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE2F E2S6 N2 E2S5 N1 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE2G E2S7 N2 E2S6 N1 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE2H E2S8 N2 E2S7 N1 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE2I E2S9 N2 E2S8 N1 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE2J N2 N2 E2S9 N1 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE3A E3S1 TAP N2 N2 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE3B E3S2 TAP E3S1 N2 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE3C E3S3 TAP E3S2 N2 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE3D E3S4 TAP E3S3 N2 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE3E E3S5 TAP E3S4 N2 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE3F E3S6 TAP E3S5 N2 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE3G E3S7 TAP E3S6 N2 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE3H E3S8 TAP E3S7 N2 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE3I E3S9 TAP E3S8 N2 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE3J TAP TAP E3S9 N2 sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE4A E4S1 VSS TAP TAP sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE4B E4S2 VSS E4S1 TAP sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE4C E4S3 VSS E4S2 TAP sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE4D E4S4 VSS E4S3 TAP sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE4E E4S5 VSS E4S4 TAP sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE4F E4S6 VSS E4S5 TAP sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE4G E4S7 VSS E4S6 TAP sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE4H E4S8 VSS E4S7 TAP sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE4I E4S9 VSS E4S8 TAP sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XE4J VSS VSS E4S9 TAP sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
* capacitive divider beside the elements: the tap follows VSTORE within ns; the elements restore the
* DC ratio (tens of us). C4 is smaller by the tap's own load (input gate of M1 ~45 fF, wire) so the
* capacitive ratio is 1/4 as well
XC1 VSTORE N1 cap_cmim w=26u l=26u
XC2 N1 N2 cap_cmim w=26u l=26u
XC3 N2 TAP cap_cmim w=26u l=26u
XC4 TAP VSS cap_cmim w=25.4u l=25.4u
XCw1 TAP VSS cparasitic c=3f
* ---- reference: rhigh divider VDD - RH - RL - VSS with lengths 4897 : 153 : 4022 um (one sheet, one
* width, so the ratios hold over corners and temperature): RH = 0.4602 VDD, RL = 0.4433 VDD, set
* 12 mV (armed) below and 15 mV (sag) above the static levels 2.00/1.90 V because the first stage
* trips that late on the bench's 2.5 mV/us ramps; 29 MOhm at tt: 41 nA at tt, 69 nA at ff_hot,
* 26 nA at ss_cold (~4,500 um2 of rhigh, which can lie under the store's cmim)
XRT VDD RH VSS rhigh w=0.5u l=4897u b=0
XRM RH RL VSS rhigh w=0.5u l=153u b=0
XRB RL VSS VSS rhigh w=0.5u l=4022u b=0
* capacitive divider on RH: the resistors alone (7 MOhm Thevenin, ~0.6 pF of their own and M2's
* gate) took ~14 us to settle after VDD came up, and CMP rose at VSTORE 1.17 V. CT : (CB + the
* ~0.40 pF already on RH) puts RH within a few mV above its DC value as VDD ramps (above, so CMP
* stays low while it settles); RH's total (~1.3 pF) is near TAP's, so M1's and M2's couplings to
* the tail at power-up are common mode
XCT VDD RH cap_cmim w=20u l=20u
XCB RH VSS cap_cmim w=14u l=14u
* switches: CMP low passes RH, CMP high passes RL (transmission gates; they only charge M2's gate)
XS1 RH CMPB REF VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XS2 RH CMP REF VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XS3 RL CMP REF VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XS4 RL CMPB REF VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
* ---- bias: diode for the 50 nA that IBCMP sinks; the tail mirrors it 1:1 (50 nA: the first stage's
* poles near 0.5 us), the second stage 1:2 (25 nA)
XMB0 IBCMP IBCMP VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.5p as=0.5p pd=4.5u ps=4.5u
XMT TL IBCMP VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.5p as=0.5p pd=4.5u ps=4.5u
* ---- input pair: 6u x 4u each, well on the tail (no body effect: headroom at ss_cold);
* 0.45 mV sigma each
XM1 A1 TAP TL TL sg13_lv_pmos w=6u l=4u ng=1 ad=1.4p as=1.4p pd=12.5u ps=12.5u
XM2 A2 REF TL TL sg13_lv_pmos w=6u l=4u ng=1 ad=1.4p as=1.4p pd=12.5u ps=12.5u
* ---- mirror load: 2u x 10u each (0.87 mV sigma each; 20 um2 keeps A1's pole near 0.5 us)
XM3 A1 A1 VSS VSS sg13_lv_nmos w=2u l=10u ng=1 ad=0.5p as=0.5p pd=4.5u ps=4.5u
XM4 A2 A1 VSS VSS sg13_lv_nmos w=2u l=10u ng=1 ad=0.5p as=0.5p pd=4.5u ps=4.5u
* clamp: A2 swings up to near TL while TAP is far above REF, and had to come back 0.6 V on a few
* nA before CMP could fall (17 mV late at the sag level); this lv PMOS (source A2, gate and drain A1)
* holds A2 within ~0.3 V of A1 and is off (Vsg ~ 0) near the trip point
XMC A1 A1 A2 A2 sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
* ---- second stage: M7 equals M4 and sinks M8's 25 nA when A2 = A1 (balanced first stage)
XM7 X A2 VSS VSS sg13_lv_nmos w=2u l=10u ng=1 ad=0.5p as=0.5p pd=4.5u ps=4.5u
XM8 X IBCMP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* ---- output inverters: X low = VSTORE high. Pull-ups limited to 25 nA by mirrors of the bias (MP1,
* MP2), so the slow swing of X cannot draw a crowbar current; INV1 drives CMP (one sg13g2_buf_1
* input, XS2/XS3 gates), INV2 makes CMPB for the switches
XMP1 P1 IBCMP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XI1P CMP X P1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XI1N CMP X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XMP2 P2 IBCMP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XI2P CMPB CMP P2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XI2N CMPB CMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
.ends cmp
