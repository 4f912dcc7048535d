* filek_core: FILEK's analog core, hierarchy only: the memory (array, row decoder, 16 columns,
* control, bias) and the secure supply (oscillator, doubler with its storage capacitor, erase driver,
* comparator), with the kit standard cells that meet the top-up logic (topup_io). The logic itself
* runs outside, in filek_top.
* Ports: VDD VSS; the macro's pins CLK EN WE A0..A3 D0..D15 PD RST_N IBIAS Q0..Q15 ARMED (VDD
* domain); the internal rails VSTORE and ERASE, brought out so that the level above can probe them;
* and the logic's side of topup_io: OSC_EN_L ARMED_L (from the logic), RST_L CMP_L PH1_L (to it).
.subckt filek_core VDD VSS CLK EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PD RST_N IBIAS Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 ARMED
+ VSTORE ERASE OSC_EN_L ARMED_L RST_L CMP_L PH1_L
* ---- the memory
Xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 ERASE VDD VSS array
* the array's estimated wire loads (array_wireload; cells/array.spice says why they stand apart and why the drawn array's extracted values are not used yet)
Xarw WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 ERASE VDD VSS array_wireload
Xrow A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS rowdec
Xcol0 BL0 BLB0 PRE_N SAE SAE_N WEN D0 Q0 ERASE VDD VSS column
Xcol1 BL1 BLB1 PRE_N SAE SAE_N WEN D1 Q1 ERASE VDD VSS column
Xcol2 BL2 BLB2 PRE_N SAE SAE_N WEN D2 Q2 ERASE VDD VSS column
Xcol3 BL3 BLB3 PRE_N SAE SAE_N WEN D3 Q3 ERASE VDD VSS column
Xcol4 BL4 BLB4 PRE_N SAE SAE_N WEN D4 Q4 ERASE VDD VSS column
Xcol5 BL5 BLB5 PRE_N SAE SAE_N WEN D5 Q5 ERASE VDD VSS column
Xcol6 BL6 BLB6 PRE_N SAE SAE_N WEN D6 Q6 ERASE VDD VSS column
Xcol7 BL7 BLB7 PRE_N SAE SAE_N WEN D7 Q7 ERASE VDD VSS column
Xcol8 BL8 BLB8 PRE_N SAE SAE_N WEN D8 Q8 ERASE VDD VSS column
Xcol9 BL9 BLB9 PRE_N SAE SAE_N WEN D9 Q9 ERASE VDD VSS column
Xcol10 BL10 BLB10 PRE_N SAE SAE_N WEN D10 Q10 ERASE VDD VSS column
Xcol11 BL11 BLB11 PRE_N SAE SAE_N WEN D11 Q11 ERASE VDD VSS column
Xcol12 BL12 BLB12 PRE_N SAE SAE_N WEN D12 Q12 ERASE VDD VSS column
Xcol13 BL13 BLB13 PRE_N SAE SAE_N WEN D13 Q13 ERASE VDD VSS column
Xcol14 BL14 BLB14 PRE_N SAE SAE_N WEN D14 Q14 ERASE VDD VSS column
Xcol15 BL15 BLB15 PRE_N SAE SAE_N WEN D15 Q15 ERASE VDD VSS column
Xctrl CLK EN WE PD ARMED WLEN PRE_N SAE SAE_N WEN VDD VSS ctrl
Xbias IBIAS IBCMP VSS bias
* ---- the secure supply
Xio OSC_EN_L ARMED_L RST_N CMP PH1 OSC_EN ARMED RST_L CMP_L PH1_L VDD VSS topup_io
Xosc OSC_EN PH1 PH2 VDD VSS osc
Xdbl PH1 PH2 OSC_EN GUARD VSTORE VDD VSS doubler
Xdrv VDD VSTORE ERASE GUARD VSS erasedrv
Xcmp VSTORE IBCMP CMP VDD VSS cmp
.ends filek_core
