FILEK model deck: power-down leakage of every block, armed and retaining, at the temperature given
* Written for the model bench (benches/model.py), which runs it at the corner's process and supply and
*   at the temperature signoff gives it (85 C for the power-down row), through $SIGNOFF_HEADER and
*   $SIGNOFF_NETLIST; the bench inserts those two includes after this title line and the array's
*   initial state at the @ARRAY_IC@ line. The circuit, state and measures are those of the leak bench
*   (its deck's header says why each is so), run here afresh: nothing is read from another bench.
* State: PD high, the logic's OSC_EN low and ARMED high through topup_io's kit buffers, the pump idle
*   with its isolation switch open, VSTORE held at 2 VDD by the bench (0 -> 2 VDD over 0.5-2.5 us,
*   after VDD), IBIAS 200 nA from a bench supply through 100 kOhm, the array a checkerboard, the bit
*   lines released to the precharge's hold; every block on its own supply source.
* Start: an operating point with every latch held at its state by .ic (the cells, the output latches,
*   the PD latch), then the transient. The leak bench starts with tran uic, since with the precharge
*   off in PD its operating point did not converge; with the lines held at VDD it converges, and this
*   deck's first runs with uic lost the array's state (every cell at its metastable point, mA drawn)
*   at ff_hot 85 C and at ss_cold -40 C, and left the periphery drawing 125 uA at tt 27 C.
* Measured (nA, uA, V): the mean current of each block over 15-25 us (i_*_na), their sums from VDD
*   (i_vdd_ua, IBIAS included) and from VSTORE (i_vstore_na: the drain that the top-up bursts refill),
*   i_drift_na (15-20 us less 20-25 us: settled), and the state: cell_split_min_v (the smallest
*   |q-qb| of row 0: the array retains), erase_mv (ERASE: the driver has not tripped), cmp_v, swg_v.
* The model takes i_vdd_ua as its leakage from VDD and VSTORE / i_vstore_na as the store's drain
*   resistance. The leak bench averages over 30-40 us; 15-25 us here (drift under 2 nA at tt and
*   ff_hot over 30-40 us in this deck's first runs) keeps the bench inside its CPU budget. A run takes
*   about 1-2 CPU-minutes.
.csparam vsup={vdd}
* ---- supplies, one a block
VDDA VDDA 0 {vdd}
VDDP VDDP 0 {vdd}
VDDI VDDI 0 {vdd}
VDDT VDDT 0 {vdd}
* the secure supply powers up: its VDD 0 -> vdd in 0.5 us, then VSTORE 0 -> 2 vdd over 0.5-2.5 us
* (about as the pump charges the store), so that the erase driver's start-up mode and the
* comparator's reference start as in the macro
VDDC VDDC 0 PWL(0 0 0.5u {vdd})
VDDE VDDE 0 PWL(0 0 0.5u {vdd})
VDDO VDDO 0 PWL(0 0 0.5u {vdd})
VDDD VDDD 0 PWL(0 0 0.5u {vdd})
VSTC VSTC 0 PWL(0 0 0.5u 0 2.5u {2*vdd})
VSTE VSTE 0 PWL(0 0 0.5u 0 2.5u {2*vdd})
VSTD VSTD 0 PWL(0 0 0.5u 0 2.5u {2*vdd})
VSSG VSS 0 0
* the bench's own supply for the pins
VDDS VDDS 0 {vdd}
* ---- pins through 300 Ohm: PD and RST_N high, the rest low
RPD VDDS PD 300
RRS VDDS RST_N 300
RCK VSS CLK 300
REN VSS EN 300
RWE VSS WE 300
RA0 VSS A0 300
RA1 VSS A1 300
RA2 VSS A2 300
RA3 VSS A3 300
RD0 VSS D0 300
RD1 VSS D1 300
RD2 VSS D2 300
RD3 VSS D3 300
RD4 VSS D4 300
RD5 VSS D5 300
RD6 VSS D6 300
RD7 VSS D7 300
RD8 VSS D8 300
RD9 VSS D9 300
RD10 VSS D10 300
RD11 VSS D11 300
RD12 VSS D12 300
RD13 VSS D13 300
RD14 VSS D14 300
RD15 VSS D15 300
* the logic's side of topup_io: OSC_EN_L low (pump asleep), ARMED_L high (armed)
ROE VSS OSC_EN_L 300
RAL VDDS ARMED_L 300
* IBIAS: 200 nA from the bench supply through 100 kOhm (the cmp bench's source)
IBI VDDI NR 200n
RIB NR IBIAS 100k
* ---- the memory core (as filek_core wires it)
xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ aBL0 aBL1 aBL2 aBL3 aBL4 aBL5 aBL6 aBL7 aBL8 aBL9 aBL10 aBL11 aBL12 aBL13 aBL14 aBL15
+ aBLB0 aBLB1 aBLB2 aBLB3 aBLB4 aBLB5 aBLB6 aBLB7 aBLB8 aBLB9 aBLB10 aBLB11 aBLB12 aBLB13 aBLB14 aBLB15 ERASE VDDA VSS array
xrow A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS rowdec
xcol0 BL0 BLB0 PRE_N SAE SAE_N WEN D0 Q0 ERASE VDDP VSS column
xcol1 BL1 BLB1 PRE_N SAE SAE_N WEN D1 Q1 ERASE VDDP VSS column
xcol2 BL2 BLB2 PRE_N SAE SAE_N WEN D2 Q2 ERASE VDDP VSS column
xcol3 BL3 BLB3 PRE_N SAE SAE_N WEN D3 Q3 ERASE VDDP VSS column
xcol4 BL4 BLB4 PRE_N SAE SAE_N WEN D4 Q4 ERASE VDDP VSS column
xcol5 BL5 BLB5 PRE_N SAE SAE_N WEN D5 Q5 ERASE VDDP VSS column
xcol6 BL6 BLB6 PRE_N SAE SAE_N WEN D6 Q6 ERASE VDDP VSS column
xcol7 BL7 BLB7 PRE_N SAE SAE_N WEN D7 Q7 ERASE VDDP VSS column
xcol8 BL8 BLB8 PRE_N SAE SAE_N WEN D8 Q8 ERASE VDDP VSS column
xcol9 BL9 BLB9 PRE_N SAE SAE_N WEN D9 Q9 ERASE VDDP VSS column
xcol10 BL10 BLB10 PRE_N SAE SAE_N WEN D10 Q10 ERASE VDDP VSS column
xcol11 BL11 BLB11 PRE_N SAE SAE_N WEN D11 Q11 ERASE VDDP VSS column
xcol12 BL12 BLB12 PRE_N SAE SAE_N WEN D12 Q12 ERASE VDDP VSS column
xcol13 BL13 BLB13 PRE_N SAE SAE_N WEN D13 Q13 ERASE VDDP VSS column
xcol14 BL14 BLB14 PRE_N SAE SAE_N WEN D14 Q14 ERASE VDDP VSS column
xcol15 BL15 BLB15 PRE_N SAE SAE_N WEN D15 Q15 ERASE VDDP VSS column
* the bit lines' share: 0 V between each column and the array
VBL0 BL0 aBL0 0
VBB0 BLB0 aBLB0 0
VBL1 BL1 aBL1 0
VBB1 BLB1 aBLB1 0
VBL2 BL2 aBL2 0
VBB2 BLB2 aBLB2 0
VBL3 BL3 aBL3 0
VBB3 BLB3 aBLB3 0
VBL4 BL4 aBL4 0
VBB4 BLB4 aBLB4 0
VBL5 BL5 aBL5 0
VBB5 BLB5 aBLB5 0
VBL6 BL6 aBL6 0
VBB6 BLB6 aBLB6 0
VBL7 BL7 aBL7 0
VBB7 BLB7 aBLB7 0
VBL8 BL8 aBL8 0
VBB8 BLB8 aBLB8 0
VBL9 BL9 aBL9 0
VBB9 BLB9 aBLB9 0
VBL10 BL10 aBL10 0
VBB10 BLB10 aBLB10 0
VBL11 BL11 aBL11 0
VBB11 BLB11 aBLB11 0
VBL12 BL12 aBL12 0
VBB12 BLB12 aBLB12 0
VBL13 BL13 aBL13 0
VBB13 BLB13 aBLB13 0
VBL14 BL14 aBL14 0
VBB14 BLB14 aBLB14 0
VBL15 BL15 aBL15 0
VBB15 BLB15 aBLB15 0
xctrl CLK EN WE PD ARMED WLEN PRE_N SAE SAE_N WEN VDDP VSS ctrl
xbias IBIAS IBCMP VSS bias
* ---- the secure supply, idle
xio OSC_EN_L ARMED_L RST_N CMP PH1 OSC_EN ARMED RST_L CMP_L PH1_L VDDT VSS topup_io
xosc OSC_EN PH1 PH2 VDDO VSS osc
xdbl PH1 PH2 OSC_EN GUARD VSTD VDDD VSS doubler
xdrv VDDE VSTE ERASE GUARD VSS erasedrv
xcmp VSTC IBCMP CMP VDDC VSS cmp
* ---- latches' states
* the array's checkerboard, written by benches/model.py (array_ic)
* @ARRAY_IC@
.ic v(xcol0.lq)=0 v(xcol0.lqb)={vdd}
.ic v(xcol1.lq)=0 v(xcol1.lqb)={vdd}
.ic v(xcol2.lq)=0 v(xcol2.lqb)={vdd}
.ic v(xcol3.lq)=0 v(xcol3.lqb)={vdd}
.ic v(xcol4.lq)=0 v(xcol4.lqb)={vdd}
.ic v(xcol5.lq)=0 v(xcol5.lqb)={vdd}
.ic v(xcol6.lq)=0 v(xcol6.lqb)={vdd}
.ic v(xcol7.lq)=0 v(xcol7.lqb)={vdd}
.ic v(xcol8.lq)=0 v(xcol8.lqb)={vdd}
.ic v(xcol9.lq)=0 v(xcol9.lqb)={vdd}
.ic v(xcol10.lq)=0 v(xcol10.lqb)={vdd}
.ic v(xcol11.lq)=0 v(xcol11.lqb)={vdd}
.ic v(xcol12.lq)=0 v(xcol12.lqb)={vdd}
.ic v(xcol13.lq)=0 v(xcol13.lqb)={vdd}
.ic v(xcol14.lq)=0 v(xcol14.lqb)={vdd}
.ic v(xcol15.lq)=0 v(xcol15.lqb)={vdd}
.ic v(BL0)=0.05 v(BLB0)=0.05 v(BL1)=0.05 v(BLB1)=0.05 v(BL2)=0.05 v(BLB2)=0.05 v(BL3)=0.05 v(BLB3)=0.05 v(BL4)=0.05 v(BLB4)=0.05 v(BL5)=0.05 v(BLB5)=0.05 v(BL6)=0.05 v(BLB6)=0.05 v(BL7)=0.05 v(BLB7)=0.05 v(BL8)=0.05 v(BLB8)=0.05 v(BL9)=0.05 v(BLB9)=0.05 v(BL10)=0.05 v(BLB10)=0.05 v(BL11)=0.05 v(BLB11)=0.05 v(BL12)=0.05 v(BLB12)=0.05 v(BL13)=0.05 v(BLB13)=0.05 v(BL14)=0.05 v(BLB14)=0.05 v(BL15)=0.05 v(BLB15)=0.05
.ic v(xctrl.pdn_l)=0 v(xctrl.pdl)={vdd}
.ic v(PRE_N)={vdd} v(xctrl.pdb)=0 v(PD)={vdd} v(RST_N)={vdd} v(ARMED_L)={vdd} v(ARMED)={vdd} v(VDDS)={vdd} v(VDDA)={vdd} v(VDDP)={vdd} v(VDDT)={vdd}
.save v(xarr.xr0c0.q) v(xarr.xr0c0.qb) v(xarr.xr0c1.q) v(xarr.xr0c1.qb) v(xarr.xr0c2.q) v(xarr.xr0c2.qb) v(xarr.xr0c3.q) v(xarr.xr0c3.qb) v(xarr.xr0c4.q) v(xarr.xr0c4.qb) v(xarr.xr0c5.q) v(xarr.xr0c5.qb) v(xarr.xr0c6.q) v(xarr.xr0c6.qb) v(xarr.xr0c7.q) v(xarr.xr0c7.qb) v(xarr.xr0c8.q) v(xarr.xr0c8.qb) v(xarr.xr0c9.q) v(xarr.xr0c9.qb) v(xarr.xr0c10.q) v(xarr.xr0c10.qb) v(xarr.xr0c11.q) v(xarr.xr0c11.qb) v(xarr.xr0c12.q) v(xarr.xr0c12.qb) v(xarr.xr0c13.q) v(xarr.xr0c13.qb) v(xarr.xr0c14.q) v(xarr.xr0c14.qb) v(xarr.xr0c15.q) v(xarr.xr0c15.qb)
.save i(VDDA) i(VDDP) i(VDDI) i(VDDC) i(VDDE) i(VDDO) i(VDDD) i(VDDT) i(VSTC) i(VSTE) i(VSTD)
.save i(VBL0) i(VBB0) i(VBL1) i(VBB1) i(VBL2) i(VBB2) i(VBL3) i(VBB3) i(VBL4) i(VBB4) i(VBL5) i(VBB5) i(VBL6) i(VBB6) i(VBL7) i(VBB7) i(VBL8) i(VBB8) i(VBL9) i(VBB9) i(VBL10) i(VBB10) i(VBL11) i(VBB11) i(VBL12) i(VBB12) i(VBL13) i(VBB13) i(VBL14) i(VBB14) i(VBL15) i(VBB15)
.save v(BL0) v(BLB0) v(BL1) v(BLB1) v(BL2) v(BLB2) v(BL3) v(BLB3) v(BL4) v(BLB4) v(BL5) v(BLB5) v(BL6) v(BLB6) v(BL7) v(BLB7) v(BL8) v(BLB8) v(BL9) v(BLB9) v(BL10) v(BLB10) v(BL11) v(BLB11) v(BL12) v(BLB12) v(BL13) v(BLB13) v(BL14) v(BLB14) v(BL15) v(BLB15) v(ERASE) v(PRE_N) v(CMP) v(xdbl.swg)
.control
tran 0.1n 25u 0 0.1u
meas tran ia avg i(VDDA) from=15u to=25u
meas tran ip avg i(VDDP) from=15u to=25u
meas tran ii avg i(VDDI) from=15u to=25u
meas tran ic avg i(VDDC) from=15u to=25u
meas tran ie avg i(VDDE) from=15u to=25u
meas tran io avg i(VDDO) from=15u to=25u
meas tran id avg i(VDDD) from=15u to=25u
meas tran it avg i(VDDT) from=15u to=25u
meas tran sc avg i(VSTC) from=15u to=25u
meas tran se avg i(VSTE) from=15u to=25u
meas tran sd avg i(VSTD) from=15u to=25u
let itot = -(i(VDDA) + i(VDDP) + i(VDDC) + i(VDDE) + i(VDDO) + i(VDDD) + i(VDDT) + i(VSTC) + i(VSTE) + i(VSTD))
meas tran it1 avg itot from=15u to=20u
meas tran it2 avg itot from=20u to=25u
let ibl = 0
meas tran b0 avg i(VBL0) from=15u to=25u
meas tran bb0 avg i(VBB0) from=15u to=25u
let ibl = ibl + b0 + bb0
meas tran b1 avg i(VBL1) from=15u to=25u
meas tran bb1 avg i(VBB1) from=15u to=25u
let ibl = ibl + b1 + bb1
meas tran b2 avg i(VBL2) from=15u to=25u
meas tran bb2 avg i(VBB2) from=15u to=25u
let ibl = ibl + b2 + bb2
meas tran b3 avg i(VBL3) from=15u to=25u
meas tran bb3 avg i(VBB3) from=15u to=25u
let ibl = ibl + b3 + bb3
meas tran b4 avg i(VBL4) from=15u to=25u
meas tran bb4 avg i(VBB4) from=15u to=25u
let ibl = ibl + b4 + bb4
meas tran b5 avg i(VBL5) from=15u to=25u
meas tran bb5 avg i(VBB5) from=15u to=25u
let ibl = ibl + b5 + bb5
meas tran b6 avg i(VBL6) from=15u to=25u
meas tran bb6 avg i(VBB6) from=15u to=25u
let ibl = ibl + b6 + bb6
meas tran b7 avg i(VBL7) from=15u to=25u
meas tran bb7 avg i(VBB7) from=15u to=25u
let ibl = ibl + b7 + bb7
meas tran b8 avg i(VBL8) from=15u to=25u
meas tran bb8 avg i(VBB8) from=15u to=25u
let ibl = ibl + b8 + bb8
meas tran b9 avg i(VBL9) from=15u to=25u
meas tran bb9 avg i(VBB9) from=15u to=25u
let ibl = ibl + b9 + bb9
meas tran b10 avg i(VBL10) from=15u to=25u
meas tran bb10 avg i(VBB10) from=15u to=25u
let ibl = ibl + b10 + bb10
meas tran b11 avg i(VBL11) from=15u to=25u
meas tran bb11 avg i(VBB11) from=15u to=25u
let ibl = ibl + b11 + bb11
meas tran b12 avg i(VBL12) from=15u to=25u
meas tran bb12 avg i(VBB12) from=15u to=25u
let ibl = ibl + b12 + bb12
meas tran b13 avg i(VBL13) from=15u to=25u
meas tran bb13 avg i(VBB13) from=15u to=25u
let ibl = ibl + b13 + bb13
meas tran b14 avg i(VBL14) from=15u to=25u
meas tran bb14 avg i(VBB14) from=15u to=25u
let ibl = ibl + b14 + bb14
meas tran b15 avg i(VBL15) from=15u to=25u
meas tran bb15 avg i(VBB15) from=15u to=25u
let ibl = ibl + b15 + bb15
let blv = vector(32)
meas tran vb0 find v(BL0) at=25u
meas tran vbb0 find v(BLB0) at=25u
let blv[0] = vb0
let blv[1] = vbb0
meas tran vb1 find v(BL1) at=25u
meas tran vbb1 find v(BLB1) at=25u
let blv[2] = vb1
let blv[3] = vbb1
meas tran vb2 find v(BL2) at=25u
meas tran vbb2 find v(BLB2) at=25u
let blv[4] = vb2
let blv[5] = vbb2
meas tran vb3 find v(BL3) at=25u
meas tran vbb3 find v(BLB3) at=25u
let blv[6] = vb3
let blv[7] = vbb3
meas tran vb4 find v(BL4) at=25u
meas tran vbb4 find v(BLB4) at=25u
let blv[8] = vb4
let blv[9] = vbb4
meas tran vb5 find v(BL5) at=25u
meas tran vbb5 find v(BLB5) at=25u
let blv[10] = vb5
let blv[11] = vbb5
meas tran vb6 find v(BL6) at=25u
meas tran vbb6 find v(BLB6) at=25u
let blv[12] = vb6
let blv[13] = vbb6
meas tran vb7 find v(BL7) at=25u
meas tran vbb7 find v(BLB7) at=25u
let blv[14] = vb7
let blv[15] = vbb7
meas tran vb8 find v(BL8) at=25u
meas tran vbb8 find v(BLB8) at=25u
let blv[16] = vb8
let blv[17] = vbb8
meas tran vb9 find v(BL9) at=25u
meas tran vbb9 find v(BLB9) at=25u
let blv[18] = vb9
let blv[19] = vbb9
meas tran vb10 find v(BL10) at=25u
meas tran vbb10 find v(BLB10) at=25u
let blv[20] = vb10
let blv[21] = vbb10
meas tran vb11 find v(BL11) at=25u
meas tran vbb11 find v(BLB11) at=25u
let blv[22] = vb11
let blv[23] = vbb11
meas tran vb12 find v(BL12) at=25u
meas tran vbb12 find v(BLB12) at=25u
let blv[24] = vb12
let blv[25] = vbb12
meas tran vb13 find v(BL13) at=25u
meas tran vbb13 find v(BLB13) at=25u
let blv[26] = vb13
let blv[27] = vbb13
meas tran vb14 find v(BL14) at=25u
meas tran vbb14 find v(BLB14) at=25u
let blv[28] = vb14
let blv[29] = vbb14
meas tran vb15 find v(BL15) at=25u
meas tran vbb15 find v(BLB15) at=25u
let blv[30] = vb15
let blv[31] = vbb15
let bl_lo_v = vecmin(blv)
let bl_hi_v = vecmax(blv)
let i_array_na = 1e9*(-ia + ibl)
let i_drift_na = 1e9*(it1 - it2)
let i_periph_na = 1e9*(-ip - ibl)
let i_bias_na = -1e9*ii
let i_cmp_na = -1e9*ic
let i_cmp_vstore_na = -1e9*sc
let i_erasedrv_vdd_na = -1e9*ie
let i_erasedrv_vstore_na = -1e9*se
let i_osc_na = -1e9*io
let i_pump_vdd_na = -1e9*id
let i_pump_vstore_na = -1e9*sd
let i_io_na = -1e9*it
let i_cmp_bias_na = i_cmp_na + i_bias_na
let i_vdd_ua = 1e-3*(i_array_na + i_periph_na + i_bias_na + i_cmp_na + i_erasedrv_vdd_na + i_osc_na + i_pump_vdd_na + i_io_na)
let i_vstore_na = i_cmp_vstore_na + i_erasedrv_vstore_na + i_pump_vstore_na
let i_sum_ua = i_vdd_ua + 1e-3*i_vstore_na
let spl = vector(16)
meas tran cq0 find v(xarr.xr0c0.q) at=25u
meas tran cqb0 find v(xarr.xr0c0.qb) at=25u
let spl[0] = abs(cq0 - cqb0)
meas tran cq1 find v(xarr.xr0c1.q) at=25u
meas tran cqb1 find v(xarr.xr0c1.qb) at=25u
let spl[1] = abs(cq1 - cqb1)
meas tran cq2 find v(xarr.xr0c2.q) at=25u
meas tran cqb2 find v(xarr.xr0c2.qb) at=25u
let spl[2] = abs(cq2 - cqb2)
meas tran cq3 find v(xarr.xr0c3.q) at=25u
meas tran cqb3 find v(xarr.xr0c3.qb) at=25u
let spl[3] = abs(cq3 - cqb3)
meas tran cq4 find v(xarr.xr0c4.q) at=25u
meas tran cqb4 find v(xarr.xr0c4.qb) at=25u
let spl[4] = abs(cq4 - cqb4)
meas tran cq5 find v(xarr.xr0c5.q) at=25u
meas tran cqb5 find v(xarr.xr0c5.qb) at=25u
let spl[5] = abs(cq5 - cqb5)
meas tran cq6 find v(xarr.xr0c6.q) at=25u
meas tran cqb6 find v(xarr.xr0c6.qb) at=25u
let spl[6] = abs(cq6 - cqb6)
meas tran cq7 find v(xarr.xr0c7.q) at=25u
meas tran cqb7 find v(xarr.xr0c7.qb) at=25u
let spl[7] = abs(cq7 - cqb7)
meas tran cq8 find v(xarr.xr0c8.q) at=25u
meas tran cqb8 find v(xarr.xr0c8.qb) at=25u
let spl[8] = abs(cq8 - cqb8)
meas tran cq9 find v(xarr.xr0c9.q) at=25u
meas tran cqb9 find v(xarr.xr0c9.qb) at=25u
let spl[9] = abs(cq9 - cqb9)
meas tran cq10 find v(xarr.xr0c10.q) at=25u
meas tran cqb10 find v(xarr.xr0c10.qb) at=25u
let spl[10] = abs(cq10 - cqb10)
meas tran cq11 find v(xarr.xr0c11.q) at=25u
meas tran cqb11 find v(xarr.xr0c11.qb) at=25u
let spl[11] = abs(cq11 - cqb11)
meas tran cq12 find v(xarr.xr0c12.q) at=25u
meas tran cqb12 find v(xarr.xr0c12.qb) at=25u
let spl[12] = abs(cq12 - cqb12)
meas tran cq13 find v(xarr.xr0c13.q) at=25u
meas tran cqb13 find v(xarr.xr0c13.qb) at=25u
let spl[13] = abs(cq13 - cqb13)
meas tran cq14 find v(xarr.xr0c14.q) at=25u
meas tran cqb14 find v(xarr.xr0c14.qb) at=25u
let spl[14] = abs(cq14 - cqb14)
meas tran cq15 find v(xarr.xr0c15.q) at=25u
meas tran cqb15 find v(xarr.xr0c15.qb) at=25u
let spl[15] = abs(cq15 - cqb15)
let cell_split_min_v = vecmin(spl)
meas tran erase_v find v(ERASE) at=25u
meas tran pre_n_v find v(PRE_N) at=25u
meas tran cmp_v find v(CMP) at=25u
meas tran swg_v find v(xdbl.swg) at=25u
let erase_mv = 1000*erase_v
echo "i_array_na = $&i_array_na"
echo "i_drift_na = $&i_drift_na"
echo "i_periph_na = $&i_periph_na"
echo "i_bias_na = $&i_bias_na"
echo "i_cmp_na = $&i_cmp_na"
echo "i_cmp_bias_na = $&i_cmp_bias_na"
echo "i_cmp_vstore_na = $&i_cmp_vstore_na"
echo "i_erasedrv_vdd_na = $&i_erasedrv_vdd_na"
echo "i_erasedrv_vstore_na = $&i_erasedrv_vstore_na"
echo "i_osc_na = $&i_osc_na"
echo "i_pump_vdd_na = $&i_pump_vdd_na"
echo "i_pump_vstore_na = $&i_pump_vstore_na"
echo "i_io_na = $&i_io_na"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_vstore_na = $&i_vstore_na"
echo "i_sum_ua = $&i_sum_ua"
echo "bl_lo_v = $&bl_lo_v"
echo "bl_hi_v = $&bl_hi_v"
echo "cell_split_min_v = $&cell_split_min_v"
echo "erase_mv = $&erase_mv"
echo "pre_n_v = $&pre_n_v"
echo "cmp_v = $&cmp_v"
echo "swg_v = $&swg_v"
rusage totcputime
.endc
.end
