FILEK leak bench: power-down current of every block at 85 C, armed and retaining its key
* The state: the macro armed and in power-down, as it sits between top-up bursts. PD is high (the
*   write drivers off; the precharge and the sense amplifier's pull-up pair still hold the lines at
*   VDD: the precharge's PD change was not kept, docs/failures.md items 100-103; RV-5), CLK, EN, WE, A0..A3 and D0..D15 low,
*   RST_N high, the logic's OSC_EN_L low and ARMED_L high (through topup_io's kit buffers, as in the
*   macro), so the oscillator is stopped and the pump idle with its isolation switch open; VSTORE
*   at 2 VDD (the pumped level, from 2.5 us; the top-up bursts keep it between the sag and armed levels,
*   1.76-1.85 VDD, so 2 VDD is the leakier end); IBIAS 200 nA pushed into the pin from a bench supply
*   through 100 kOhm (the bench's bias, as in the cmp bench); ERASE held by the erase driver itself.
*   Where the driver trips with VDD in range (its trip above the corner's VDD at 85 C: ss, sf and fs
*   at 1.08 V, in the first runs of 2026-12-23, before the trip was lowered: item 96), ERASE rises, the array erases and draws hundreds of uA:
*   erase_mv shows it, and the figures are then those of a macro erasing itself, not retaining.
* Temperature: 85 C at every corner (the power-down row of the specification is at 85 C). signoff
*   refuses a deck that sets its own temperature, so the rows on this bench say at = {temp = 85}
*   and signoff runs the deck at 85 C with the corner's process and VDD (a corner named *_cold runs
*   hot here); the deck takes the temperature it is given (its log says "Doing analysis at TEMP").
* Blocks and their supplies (one source each, so each block's current is read on its own): the
*   whole 16 x 16 array (VDDA), its 16 columns, row decoder and control (VDDP), the bias (IBIAS's
*   200 nA from VDDI), the comparator (VDDC; VSTORE through VSTC), the erase driver (VDDE; VSTE),
*   the oscillator (VDDO), the doubler (VDDD; VSTD) and topup_io (VDDT). The bit lines pass from
*   the columns to the array through 0 V sources (VBLc, VBBc), so what the columns feed into the
*   bit lines is counted with the array, as the review of the first landing (RV-5) counted a cell.
* Start (tran uic, no operating point: written when the precharge was off in PD, where the bit lines'
*   level is set by nA of leakage both ways, the whole bench's operating point did not converge in 3
*   CPU-minutes at ff_hot, and a failed one would leave latches undefined): the memory is powered from
*   t = 0 with every latch given its state (.ic): the array a checkerboard (cell r, c holds 1 where
*   r + c is even, so every bit line faces eight 1s and eight 0s), the output latches 0, the PD latch
*   'in PD', PRE_N low (this ctrl keeps the precharge on in PD) and the bit lines at VDD. The .ic of
*   the precharge-off ctrl's PD inverter (xctrl.pdb) went with that ctrl: ngspice refused it on this
*   one, and in CI every leak run gave no value (docs/failures.md item 106). The secure supply powers up from 0 (VDD, then VSTORE, as
*   above): the erase driver's latches start from its own power-up (its start-up mode, then armed),
*   the oscillator stopped, the doubler's switch open. The currents are the means over 30-40 us;
*   i_drift_na (the whole bench's current over 30-35 us less that over 35-40 us) shows that they
*   have settled. The maximum step is 0.1 us. The start is fragile (the design failures, B4): with
*   every word holding 0xA5C3 this deck stopped at 1.48 us as the secure supply started ("timestep
*   too small"), and with a 20 ns maximum step every cell of the array fell to its metastable point
*   at 1.717 us at tt (q = qb = 0.408 V, the array at 1.16 mA, ERASE never above 1.6 mV): a solver
*   event at one of the supply's start-up flips, not a circuit's. cell_split_min_v guards against it.
*   With the checkerboard and 0.1 us the five corners run through with every cell holding its bit.
* Measures (nA, uA, V), each the mean current drawn from its supply over 30-40 us:
*   i_array_na          the array: VDDA plus what the columns feed into the bit lines
*   i_periph_na         columns, row decoder and control (VDDP less the bit lines' share)
*   i_bias_na           IBIAS: the pin current the bench supplies (counted in every current row)
*   i_cmp_na            the comparator from VDD (its 50 nA mirror share included)
*   i_cmp_bias_na       the comparator from VDD plus IBIAS (the plan's "comparator and IBIAS")
*   i_cmp_vstore_na     the comparator's VSTORE/4 divider from VSTORE
*   i_erasedrv_vdd_na   the erase driver from VDD (bias resistors, detector)
*   i_erasedrv_vstore_na  the erase driver from VSTORE (its reference and logic)
*   i_osc_na            the stopped oscillator from VDD
*   i_pump_vdd_na       the idle doubler from VDD (its drivers and precharge diode)
*   i_pump_vstore_na    the idle doubler from VSTORE (switch, level shifter, Cstore's cmim)
*   i_io_na             topup_io's kit buffers from VDD
*   i_vdd_ua            the sum of the VDD currents above, IBIAS included
*   i_vstore_na         the sum of the VSTORE currents above (the drain that the top-up bursts
*                       refill; the model turns it into bursts with the measured burst charge)
*   i_sum_ua            i_vdd_ua plus i_vstore_na, each counted once as drawn
*   i_drift_na          the whole bench's current over 30-35 us less that over 35-40 us (settled)
*   bl_lo_v, bl_hi_v    lowest and highest bit line at the end (the keeper's line near VDD, the other where leakage leaves it)
*   cell_split_min_v    the smallest |q - qb| of the 16 cells of row 0 at the end (about VDD while
*                       the array retains its data; near 0 if it was erased or lost)
*   erase_mv, pre_n_v, cmp_v, swg_v  the state, checked: ERASE near 0, PRE_N low (precharge on in PD),
*                       CMP high (store above the armed level), SWG at VSTORE (switch open)
* A run takes 35-50 CPU-s (tt, ff_hot, sf_cold, fs_hot) to 120 CPU-s (ss_cold) on a shared machine.
* Serves: the project's rows leak_array (the plan's array budget, 1.5 uA at 85 C) and its stretch
*   leak_array_stretch (0.3 uA), leak_cmp_bias, leak_erasedrv_vdd and leak_erasedrv_vstore (the plan's
*   block budgets); the other figures are printed for the model (pd_current is the model's row).
.include cells/bitcell7.spice
.include cells/array.spice
.include cells/rowdec.spice
.include cells/column.spice
.include cells/ctrl.spice
.include cells/bias.spice
.include cells/cmp.spice
.include cells/erasedrv.spice
.include cells/osc.spice
.include cells/doubler.spice
.include cells/topup_io.spice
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
* generated by benches/leak_ic.py: begin
.ic v(xarr.xr0c0.q)={vdd} v(xarr.xr0c0.qb)=0 v(xarr.xr0c1.q)=0 v(xarr.xr0c1.qb)={vdd} v(xarr.xr0c2.q)={vdd} v(xarr.xr0c2.qb)=0 v(xarr.xr0c3.q)=0 v(xarr.xr0c3.qb)={vdd} v(xarr.xr0c4.q)={vdd} v(xarr.xr0c4.qb)=0 v(xarr.xr0c5.q)=0 v(xarr.xr0c5.qb)={vdd} v(xarr.xr0c6.q)={vdd} v(xarr.xr0c6.qb)=0 v(xarr.xr0c7.q)=0 v(xarr.xr0c7.qb)={vdd} v(xarr.xr0c8.q)={vdd} v(xarr.xr0c8.qb)=0 v(xarr.xr0c9.q)=0 v(xarr.xr0c9.qb)={vdd} v(xarr.xr0c10.q)={vdd} v(xarr.xr0c10.qb)=0 v(xarr.xr0c11.q)=0 v(xarr.xr0c11.qb)={vdd} v(xarr.xr0c12.q)={vdd} v(xarr.xr0c12.qb)=0 v(xarr.xr0c13.q)=0 v(xarr.xr0c13.qb)={vdd} v(xarr.xr0c14.q)={vdd} v(xarr.xr0c14.qb)=0 v(xarr.xr0c15.q)=0 v(xarr.xr0c15.qb)={vdd}
.ic v(xarr.xr1c0.q)=0 v(xarr.xr1c0.qb)={vdd} v(xarr.xr1c1.q)={vdd} v(xarr.xr1c1.qb)=0 v(xarr.xr1c2.q)=0 v(xarr.xr1c2.qb)={vdd} v(xarr.xr1c3.q)={vdd} v(xarr.xr1c3.qb)=0 v(xarr.xr1c4.q)=0 v(xarr.xr1c4.qb)={vdd} v(xarr.xr1c5.q)={vdd} v(xarr.xr1c5.qb)=0 v(xarr.xr1c6.q)=0 v(xarr.xr1c6.qb)={vdd} v(xarr.xr1c7.q)={vdd} v(xarr.xr1c7.qb)=0 v(xarr.xr1c8.q)=0 v(xarr.xr1c8.qb)={vdd} v(xarr.xr1c9.q)={vdd} v(xarr.xr1c9.qb)=0 v(xarr.xr1c10.q)=0 v(xarr.xr1c10.qb)={vdd} v(xarr.xr1c11.q)={vdd} v(xarr.xr1c11.qb)=0 v(xarr.xr1c12.q)=0 v(xarr.xr1c12.qb)={vdd} v(xarr.xr1c13.q)={vdd} v(xarr.xr1c13.qb)=0 v(xarr.xr1c14.q)=0 v(xarr.xr1c14.qb)={vdd} v(xarr.xr1c15.q)={vdd} v(xarr.xr1c15.qb)=0
.ic v(xarr.xr2c0.q)={vdd} v(xarr.xr2c0.qb)=0 v(xarr.xr2c1.q)=0 v(xarr.xr2c1.qb)={vdd} v(xarr.xr2c2.q)={vdd} v(xarr.xr2c2.qb)=0 v(xarr.xr2c3.q)=0 v(xarr.xr2c3.qb)={vdd} v(xarr.xr2c4.q)={vdd} v(xarr.xr2c4.qb)=0 v(xarr.xr2c5.q)=0 v(xarr.xr2c5.qb)={vdd} v(xarr.xr2c6.q)={vdd} v(xarr.xr2c6.qb)=0 v(xarr.xr2c7.q)=0 v(xarr.xr2c7.qb)={vdd} v(xarr.xr2c8.q)={vdd} v(xarr.xr2c8.qb)=0 v(xarr.xr2c9.q)=0 v(xarr.xr2c9.qb)={vdd} v(xarr.xr2c10.q)={vdd} v(xarr.xr2c10.qb)=0 v(xarr.xr2c11.q)=0 v(xarr.xr2c11.qb)={vdd} v(xarr.xr2c12.q)={vdd} v(xarr.xr2c12.qb)=0 v(xarr.xr2c13.q)=0 v(xarr.xr2c13.qb)={vdd} v(xarr.xr2c14.q)={vdd} v(xarr.xr2c14.qb)=0 v(xarr.xr2c15.q)=0 v(xarr.xr2c15.qb)={vdd}
.ic v(xarr.xr3c0.q)=0 v(xarr.xr3c0.qb)={vdd} v(xarr.xr3c1.q)={vdd} v(xarr.xr3c1.qb)=0 v(xarr.xr3c2.q)=0 v(xarr.xr3c2.qb)={vdd} v(xarr.xr3c3.q)={vdd} v(xarr.xr3c3.qb)=0 v(xarr.xr3c4.q)=0 v(xarr.xr3c4.qb)={vdd} v(xarr.xr3c5.q)={vdd} v(xarr.xr3c5.qb)=0 v(xarr.xr3c6.q)=0 v(xarr.xr3c6.qb)={vdd} v(xarr.xr3c7.q)={vdd} v(xarr.xr3c7.qb)=0 v(xarr.xr3c8.q)=0 v(xarr.xr3c8.qb)={vdd} v(xarr.xr3c9.q)={vdd} v(xarr.xr3c9.qb)=0 v(xarr.xr3c10.q)=0 v(xarr.xr3c10.qb)={vdd} v(xarr.xr3c11.q)={vdd} v(xarr.xr3c11.qb)=0 v(xarr.xr3c12.q)=0 v(xarr.xr3c12.qb)={vdd} v(xarr.xr3c13.q)={vdd} v(xarr.xr3c13.qb)=0 v(xarr.xr3c14.q)=0 v(xarr.xr3c14.qb)={vdd} v(xarr.xr3c15.q)={vdd} v(xarr.xr3c15.qb)=0
.ic v(xarr.xr4c0.q)={vdd} v(xarr.xr4c0.qb)=0 v(xarr.xr4c1.q)=0 v(xarr.xr4c1.qb)={vdd} v(xarr.xr4c2.q)={vdd} v(xarr.xr4c2.qb)=0 v(xarr.xr4c3.q)=0 v(xarr.xr4c3.qb)={vdd} v(xarr.xr4c4.q)={vdd} v(xarr.xr4c4.qb)=0 v(xarr.xr4c5.q)=0 v(xarr.xr4c5.qb)={vdd} v(xarr.xr4c6.q)={vdd} v(xarr.xr4c6.qb)=0 v(xarr.xr4c7.q)=0 v(xarr.xr4c7.qb)={vdd} v(xarr.xr4c8.q)={vdd} v(xarr.xr4c8.qb)=0 v(xarr.xr4c9.q)=0 v(xarr.xr4c9.qb)={vdd} v(xarr.xr4c10.q)={vdd} v(xarr.xr4c10.qb)=0 v(xarr.xr4c11.q)=0 v(xarr.xr4c11.qb)={vdd} v(xarr.xr4c12.q)={vdd} v(xarr.xr4c12.qb)=0 v(xarr.xr4c13.q)=0 v(xarr.xr4c13.qb)={vdd} v(xarr.xr4c14.q)={vdd} v(xarr.xr4c14.qb)=0 v(xarr.xr4c15.q)=0 v(xarr.xr4c15.qb)={vdd}
.ic v(xarr.xr5c0.q)=0 v(xarr.xr5c0.qb)={vdd} v(xarr.xr5c1.q)={vdd} v(xarr.xr5c1.qb)=0 v(xarr.xr5c2.q)=0 v(xarr.xr5c2.qb)={vdd} v(xarr.xr5c3.q)={vdd} v(xarr.xr5c3.qb)=0 v(xarr.xr5c4.q)=0 v(xarr.xr5c4.qb)={vdd} v(xarr.xr5c5.q)={vdd} v(xarr.xr5c5.qb)=0 v(xarr.xr5c6.q)=0 v(xarr.xr5c6.qb)={vdd} v(xarr.xr5c7.q)={vdd} v(xarr.xr5c7.qb)=0 v(xarr.xr5c8.q)=0 v(xarr.xr5c8.qb)={vdd} v(xarr.xr5c9.q)={vdd} v(xarr.xr5c9.qb)=0 v(xarr.xr5c10.q)=0 v(xarr.xr5c10.qb)={vdd} v(xarr.xr5c11.q)={vdd} v(xarr.xr5c11.qb)=0 v(xarr.xr5c12.q)=0 v(xarr.xr5c12.qb)={vdd} v(xarr.xr5c13.q)={vdd} v(xarr.xr5c13.qb)=0 v(xarr.xr5c14.q)=0 v(xarr.xr5c14.qb)={vdd} v(xarr.xr5c15.q)={vdd} v(xarr.xr5c15.qb)=0
.ic v(xarr.xr6c0.q)={vdd} v(xarr.xr6c0.qb)=0 v(xarr.xr6c1.q)=0 v(xarr.xr6c1.qb)={vdd} v(xarr.xr6c2.q)={vdd} v(xarr.xr6c2.qb)=0 v(xarr.xr6c3.q)=0 v(xarr.xr6c3.qb)={vdd} v(xarr.xr6c4.q)={vdd} v(xarr.xr6c4.qb)=0 v(xarr.xr6c5.q)=0 v(xarr.xr6c5.qb)={vdd} v(xarr.xr6c6.q)={vdd} v(xarr.xr6c6.qb)=0 v(xarr.xr6c7.q)=0 v(xarr.xr6c7.qb)={vdd} v(xarr.xr6c8.q)={vdd} v(xarr.xr6c8.qb)=0 v(xarr.xr6c9.q)=0 v(xarr.xr6c9.qb)={vdd} v(xarr.xr6c10.q)={vdd} v(xarr.xr6c10.qb)=0 v(xarr.xr6c11.q)=0 v(xarr.xr6c11.qb)={vdd} v(xarr.xr6c12.q)={vdd} v(xarr.xr6c12.qb)=0 v(xarr.xr6c13.q)=0 v(xarr.xr6c13.qb)={vdd} v(xarr.xr6c14.q)={vdd} v(xarr.xr6c14.qb)=0 v(xarr.xr6c15.q)=0 v(xarr.xr6c15.qb)={vdd}
.ic v(xarr.xr7c0.q)=0 v(xarr.xr7c0.qb)={vdd} v(xarr.xr7c1.q)={vdd} v(xarr.xr7c1.qb)=0 v(xarr.xr7c2.q)=0 v(xarr.xr7c2.qb)={vdd} v(xarr.xr7c3.q)={vdd} v(xarr.xr7c3.qb)=0 v(xarr.xr7c4.q)=0 v(xarr.xr7c4.qb)={vdd} v(xarr.xr7c5.q)={vdd} v(xarr.xr7c5.qb)=0 v(xarr.xr7c6.q)=0 v(xarr.xr7c6.qb)={vdd} v(xarr.xr7c7.q)={vdd} v(xarr.xr7c7.qb)=0 v(xarr.xr7c8.q)=0 v(xarr.xr7c8.qb)={vdd} v(xarr.xr7c9.q)={vdd} v(xarr.xr7c9.qb)=0 v(xarr.xr7c10.q)=0 v(xarr.xr7c10.qb)={vdd} v(xarr.xr7c11.q)={vdd} v(xarr.xr7c11.qb)=0 v(xarr.xr7c12.q)=0 v(xarr.xr7c12.qb)={vdd} v(xarr.xr7c13.q)={vdd} v(xarr.xr7c13.qb)=0 v(xarr.xr7c14.q)=0 v(xarr.xr7c14.qb)={vdd} v(xarr.xr7c15.q)={vdd} v(xarr.xr7c15.qb)=0
.ic v(xarr.xr8c0.q)={vdd} v(xarr.xr8c0.qb)=0 v(xarr.xr8c1.q)=0 v(xarr.xr8c1.qb)={vdd} v(xarr.xr8c2.q)={vdd} v(xarr.xr8c2.qb)=0 v(xarr.xr8c3.q)=0 v(xarr.xr8c3.qb)={vdd} v(xarr.xr8c4.q)={vdd} v(xarr.xr8c4.qb)=0 v(xarr.xr8c5.q)=0 v(xarr.xr8c5.qb)={vdd} v(xarr.xr8c6.q)={vdd} v(xarr.xr8c6.qb)=0 v(xarr.xr8c7.q)=0 v(xarr.xr8c7.qb)={vdd} v(xarr.xr8c8.q)={vdd} v(xarr.xr8c8.qb)=0 v(xarr.xr8c9.q)=0 v(xarr.xr8c9.qb)={vdd} v(xarr.xr8c10.q)={vdd} v(xarr.xr8c10.qb)=0 v(xarr.xr8c11.q)=0 v(xarr.xr8c11.qb)={vdd} v(xarr.xr8c12.q)={vdd} v(xarr.xr8c12.qb)=0 v(xarr.xr8c13.q)=0 v(xarr.xr8c13.qb)={vdd} v(xarr.xr8c14.q)={vdd} v(xarr.xr8c14.qb)=0 v(xarr.xr8c15.q)=0 v(xarr.xr8c15.qb)={vdd}
.ic v(xarr.xr9c0.q)=0 v(xarr.xr9c0.qb)={vdd} v(xarr.xr9c1.q)={vdd} v(xarr.xr9c1.qb)=0 v(xarr.xr9c2.q)=0 v(xarr.xr9c2.qb)={vdd} v(xarr.xr9c3.q)={vdd} v(xarr.xr9c3.qb)=0 v(xarr.xr9c4.q)=0 v(xarr.xr9c4.qb)={vdd} v(xarr.xr9c5.q)={vdd} v(xarr.xr9c5.qb)=0 v(xarr.xr9c6.q)=0 v(xarr.xr9c6.qb)={vdd} v(xarr.xr9c7.q)={vdd} v(xarr.xr9c7.qb)=0 v(xarr.xr9c8.q)=0 v(xarr.xr9c8.qb)={vdd} v(xarr.xr9c9.q)={vdd} v(xarr.xr9c9.qb)=0 v(xarr.xr9c10.q)=0 v(xarr.xr9c10.qb)={vdd} v(xarr.xr9c11.q)={vdd} v(xarr.xr9c11.qb)=0 v(xarr.xr9c12.q)=0 v(xarr.xr9c12.qb)={vdd} v(xarr.xr9c13.q)={vdd} v(xarr.xr9c13.qb)=0 v(xarr.xr9c14.q)=0 v(xarr.xr9c14.qb)={vdd} v(xarr.xr9c15.q)={vdd} v(xarr.xr9c15.qb)=0
.ic v(xarr.xr10c0.q)={vdd} v(xarr.xr10c0.qb)=0 v(xarr.xr10c1.q)=0 v(xarr.xr10c1.qb)={vdd} v(xarr.xr10c2.q)={vdd} v(xarr.xr10c2.qb)=0 v(xarr.xr10c3.q)=0 v(xarr.xr10c3.qb)={vdd} v(xarr.xr10c4.q)={vdd} v(xarr.xr10c4.qb)=0 v(xarr.xr10c5.q)=0 v(xarr.xr10c5.qb)={vdd} v(xarr.xr10c6.q)={vdd} v(xarr.xr10c6.qb)=0 v(xarr.xr10c7.q)=0 v(xarr.xr10c7.qb)={vdd} v(xarr.xr10c8.q)={vdd} v(xarr.xr10c8.qb)=0 v(xarr.xr10c9.q)=0 v(xarr.xr10c9.qb)={vdd} v(xarr.xr10c10.q)={vdd} v(xarr.xr10c10.qb)=0 v(xarr.xr10c11.q)=0 v(xarr.xr10c11.qb)={vdd} v(xarr.xr10c12.q)={vdd} v(xarr.xr10c12.qb)=0 v(xarr.xr10c13.q)=0 v(xarr.xr10c13.qb)={vdd} v(xarr.xr10c14.q)={vdd} v(xarr.xr10c14.qb)=0 v(xarr.xr10c15.q)=0 v(xarr.xr10c15.qb)={vdd}
.ic v(xarr.xr11c0.q)=0 v(xarr.xr11c0.qb)={vdd} v(xarr.xr11c1.q)={vdd} v(xarr.xr11c1.qb)=0 v(xarr.xr11c2.q)=0 v(xarr.xr11c2.qb)={vdd} v(xarr.xr11c3.q)={vdd} v(xarr.xr11c3.qb)=0 v(xarr.xr11c4.q)=0 v(xarr.xr11c4.qb)={vdd} v(xarr.xr11c5.q)={vdd} v(xarr.xr11c5.qb)=0 v(xarr.xr11c6.q)=0 v(xarr.xr11c6.qb)={vdd} v(xarr.xr11c7.q)={vdd} v(xarr.xr11c7.qb)=0 v(xarr.xr11c8.q)=0 v(xarr.xr11c8.qb)={vdd} v(xarr.xr11c9.q)={vdd} v(xarr.xr11c9.qb)=0 v(xarr.xr11c10.q)=0 v(xarr.xr11c10.qb)={vdd} v(xarr.xr11c11.q)={vdd} v(xarr.xr11c11.qb)=0 v(xarr.xr11c12.q)=0 v(xarr.xr11c12.qb)={vdd} v(xarr.xr11c13.q)={vdd} v(xarr.xr11c13.qb)=0 v(xarr.xr11c14.q)=0 v(xarr.xr11c14.qb)={vdd} v(xarr.xr11c15.q)={vdd} v(xarr.xr11c15.qb)=0
.ic v(xarr.xr12c0.q)={vdd} v(xarr.xr12c0.qb)=0 v(xarr.xr12c1.q)=0 v(xarr.xr12c1.qb)={vdd} v(xarr.xr12c2.q)={vdd} v(xarr.xr12c2.qb)=0 v(xarr.xr12c3.q)=0 v(xarr.xr12c3.qb)={vdd} v(xarr.xr12c4.q)={vdd} v(xarr.xr12c4.qb)=0 v(xarr.xr12c5.q)=0 v(xarr.xr12c5.qb)={vdd} v(xarr.xr12c6.q)={vdd} v(xarr.xr12c6.qb)=0 v(xarr.xr12c7.q)=0 v(xarr.xr12c7.qb)={vdd} v(xarr.xr12c8.q)={vdd} v(xarr.xr12c8.qb)=0 v(xarr.xr12c9.q)=0 v(xarr.xr12c9.qb)={vdd} v(xarr.xr12c10.q)={vdd} v(xarr.xr12c10.qb)=0 v(xarr.xr12c11.q)=0 v(xarr.xr12c11.qb)={vdd} v(xarr.xr12c12.q)={vdd} v(xarr.xr12c12.qb)=0 v(xarr.xr12c13.q)=0 v(xarr.xr12c13.qb)={vdd} v(xarr.xr12c14.q)={vdd} v(xarr.xr12c14.qb)=0 v(xarr.xr12c15.q)=0 v(xarr.xr12c15.qb)={vdd}
.ic v(xarr.xr13c0.q)=0 v(xarr.xr13c0.qb)={vdd} v(xarr.xr13c1.q)={vdd} v(xarr.xr13c1.qb)=0 v(xarr.xr13c2.q)=0 v(xarr.xr13c2.qb)={vdd} v(xarr.xr13c3.q)={vdd} v(xarr.xr13c3.qb)=0 v(xarr.xr13c4.q)=0 v(xarr.xr13c4.qb)={vdd} v(xarr.xr13c5.q)={vdd} v(xarr.xr13c5.qb)=0 v(xarr.xr13c6.q)=0 v(xarr.xr13c6.qb)={vdd} v(xarr.xr13c7.q)={vdd} v(xarr.xr13c7.qb)=0 v(xarr.xr13c8.q)=0 v(xarr.xr13c8.qb)={vdd} v(xarr.xr13c9.q)={vdd} v(xarr.xr13c9.qb)=0 v(xarr.xr13c10.q)=0 v(xarr.xr13c10.qb)={vdd} v(xarr.xr13c11.q)={vdd} v(xarr.xr13c11.qb)=0 v(xarr.xr13c12.q)=0 v(xarr.xr13c12.qb)={vdd} v(xarr.xr13c13.q)={vdd} v(xarr.xr13c13.qb)=0 v(xarr.xr13c14.q)=0 v(xarr.xr13c14.qb)={vdd} v(xarr.xr13c15.q)={vdd} v(xarr.xr13c15.qb)=0
.ic v(xarr.xr14c0.q)={vdd} v(xarr.xr14c0.qb)=0 v(xarr.xr14c1.q)=0 v(xarr.xr14c1.qb)={vdd} v(xarr.xr14c2.q)={vdd} v(xarr.xr14c2.qb)=0 v(xarr.xr14c3.q)=0 v(xarr.xr14c3.qb)={vdd} v(xarr.xr14c4.q)={vdd} v(xarr.xr14c4.qb)=0 v(xarr.xr14c5.q)=0 v(xarr.xr14c5.qb)={vdd} v(xarr.xr14c6.q)={vdd} v(xarr.xr14c6.qb)=0 v(xarr.xr14c7.q)=0 v(xarr.xr14c7.qb)={vdd} v(xarr.xr14c8.q)={vdd} v(xarr.xr14c8.qb)=0 v(xarr.xr14c9.q)=0 v(xarr.xr14c9.qb)={vdd} v(xarr.xr14c10.q)={vdd} v(xarr.xr14c10.qb)=0 v(xarr.xr14c11.q)=0 v(xarr.xr14c11.qb)={vdd} v(xarr.xr14c12.q)={vdd} v(xarr.xr14c12.qb)=0 v(xarr.xr14c13.q)=0 v(xarr.xr14c13.qb)={vdd} v(xarr.xr14c14.q)={vdd} v(xarr.xr14c14.qb)=0 v(xarr.xr14c15.q)=0 v(xarr.xr14c15.qb)={vdd}
.ic v(xarr.xr15c0.q)=0 v(xarr.xr15c0.qb)={vdd} v(xarr.xr15c1.q)={vdd} v(xarr.xr15c1.qb)=0 v(xarr.xr15c2.q)=0 v(xarr.xr15c2.qb)={vdd} v(xarr.xr15c3.q)={vdd} v(xarr.xr15c3.qb)=0 v(xarr.xr15c4.q)=0 v(xarr.xr15c4.qb)={vdd} v(xarr.xr15c5.q)={vdd} v(xarr.xr15c5.qb)=0 v(xarr.xr15c6.q)=0 v(xarr.xr15c6.qb)={vdd} v(xarr.xr15c7.q)={vdd} v(xarr.xr15c7.qb)=0 v(xarr.xr15c8.q)=0 v(xarr.xr15c8.qb)={vdd} v(xarr.xr15c9.q)={vdd} v(xarr.xr15c9.qb)=0 v(xarr.xr15c10.q)=0 v(xarr.xr15c10.qb)={vdd} v(xarr.xr15c11.q)={vdd} v(xarr.xr15c11.qb)=0 v(xarr.xr15c12.q)=0 v(xarr.xr15c12.qb)={vdd} v(xarr.xr15c13.q)={vdd} v(xarr.xr15c13.qb)=0 v(xarr.xr15c14.q)=0 v(xarr.xr15c14.qb)={vdd} v(xarr.xr15c15.q)={vdd} v(xarr.xr15c15.qb)=0
* generated by benches/leak_ic.py: end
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
.ic v(BL0)={vdd} v(BLB0)={vdd} v(BL1)={vdd} v(BLB1)={vdd} v(BL2)={vdd} v(BLB2)={vdd} v(BL3)={vdd} v(BLB3)={vdd} v(BL4)={vdd} v(BLB4)={vdd} v(BL5)={vdd} v(BLB5)={vdd} v(BL6)={vdd} v(BLB6)={vdd} v(BL7)={vdd} v(BLB7)={vdd} v(BL8)={vdd} v(BLB8)={vdd} v(BL9)={vdd} v(BLB9)={vdd} v(BL10)={vdd} v(BLB10)={vdd} v(BL11)={vdd} v(BLB11)={vdd} v(BL12)={vdd} v(BLB12)={vdd} v(BL13)={vdd} v(BLB13)={vdd} v(BL14)={vdd} v(BLB14)={vdd} v(BL15)={vdd} v(BLB15)={vdd}
.ic v(xctrl.pdn_l)=0 v(xctrl.pdl)={vdd}
.ic v(PRE_N)=0 v(PD)={vdd} v(RST_N)={vdd} v(ARMED_L)={vdd} v(ARMED)={vdd} v(VDDS)={vdd} v(VDDA)={vdd} v(VDDP)={vdd} v(VDDT)={vdd}
.save v(xarr.xr0c0.q) v(xarr.xr0c0.qb) v(xarr.xr0c1.q) v(xarr.xr0c1.qb) v(xarr.xr0c2.q) v(xarr.xr0c2.qb) v(xarr.xr0c3.q) v(xarr.xr0c3.qb) v(xarr.xr0c4.q) v(xarr.xr0c4.qb) v(xarr.xr0c5.q) v(xarr.xr0c5.qb) v(xarr.xr0c6.q) v(xarr.xr0c6.qb) v(xarr.xr0c7.q) v(xarr.xr0c7.qb) v(xarr.xr0c8.q) v(xarr.xr0c8.qb) v(xarr.xr0c9.q) v(xarr.xr0c9.qb) v(xarr.xr0c10.q) v(xarr.xr0c10.qb) v(xarr.xr0c11.q) v(xarr.xr0c11.qb) v(xarr.xr0c12.q) v(xarr.xr0c12.qb) v(xarr.xr0c13.q) v(xarr.xr0c13.qb) v(xarr.xr0c14.q) v(xarr.xr0c14.qb) v(xarr.xr0c15.q) v(xarr.xr0c15.qb)
.save i(VDDA) i(VDDP) i(VDDI) i(VDDC) i(VDDE) i(VDDO) i(VDDD) i(VDDT) i(VSTC) i(VSTE) i(VSTD)
.save i(VBL0) i(VBB0) i(VBL1) i(VBB1) i(VBL2) i(VBB2) i(VBL3) i(VBB3) i(VBL4) i(VBB4) i(VBL5) i(VBB5) i(VBL6) i(VBB6) i(VBL7) i(VBB7) i(VBL8) i(VBB8) i(VBL9) i(VBB9) i(VBL10) i(VBB10) i(VBL11) i(VBB11) i(VBL12) i(VBB12) i(VBL13) i(VBB13) i(VBL14) i(VBB14) i(VBL15) i(VBB15)
.save v(BL0) v(BLB0) v(BL1) v(BLB1) v(BL2) v(BLB2) v(BL3) v(BLB3) v(BL4) v(BLB4) v(BL5) v(BLB5) v(BL6) v(BLB6) v(BL7) v(BLB7) v(BL8) v(BLB8) v(BL9) v(BLB9) v(BL10) v(BLB10) v(BL11) v(BLB11) v(BL12) v(BLB12) v(BL13) v(BLB13) v(BL14) v(BLB14) v(BL15) v(BLB15) v(ERASE) v(PRE_N) v(CMP) v(xdbl.swg)
.control
tran 0.1n 40u 0 0.1u uic
meas tran ia avg i(VDDA) from=30u to=40u
meas tran ip avg i(VDDP) from=30u to=40u
meas tran ii avg i(VDDI) from=30u to=40u
meas tran ic avg i(VDDC) from=30u to=40u
meas tran ie avg i(VDDE) from=30u to=40u
meas tran io avg i(VDDO) from=30u to=40u
meas tran id avg i(VDDD) from=30u to=40u
meas tran it avg i(VDDT) from=30u to=40u
meas tran sc avg i(VSTC) from=30u to=40u
meas tran se avg i(VSTE) from=30u to=40u
meas tran sd avg i(VSTD) from=30u to=40u
let itot = -(i(VDDA) + i(VDDP) + i(VDDC) + i(VDDE) + i(VDDO) + i(VDDD) + i(VDDT) + i(VSTC) + i(VSTE) + i(VSTD))
meas tran it1 avg itot from=30u to=35u
meas tran it2 avg itot from=35u to=40u
let ibl = 0
meas tran b0 avg i(VBL0) from=30u to=40u
meas tran bb0 avg i(VBB0) from=30u to=40u
let ibl = ibl + b0 + bb0
meas tran b1 avg i(VBL1) from=30u to=40u
meas tran bb1 avg i(VBB1) from=30u to=40u
let ibl = ibl + b1 + bb1
meas tran b2 avg i(VBL2) from=30u to=40u
meas tran bb2 avg i(VBB2) from=30u to=40u
let ibl = ibl + b2 + bb2
meas tran b3 avg i(VBL3) from=30u to=40u
meas tran bb3 avg i(VBB3) from=30u to=40u
let ibl = ibl + b3 + bb3
meas tran b4 avg i(VBL4) from=30u to=40u
meas tran bb4 avg i(VBB4) from=30u to=40u
let ibl = ibl + b4 + bb4
meas tran b5 avg i(VBL5) from=30u to=40u
meas tran bb5 avg i(VBB5) from=30u to=40u
let ibl = ibl + b5 + bb5
meas tran b6 avg i(VBL6) from=30u to=40u
meas tran bb6 avg i(VBB6) from=30u to=40u
let ibl = ibl + b6 + bb6
meas tran b7 avg i(VBL7) from=30u to=40u
meas tran bb7 avg i(VBB7) from=30u to=40u
let ibl = ibl + b7 + bb7
meas tran b8 avg i(VBL8) from=30u to=40u
meas tran bb8 avg i(VBB8) from=30u to=40u
let ibl = ibl + b8 + bb8
meas tran b9 avg i(VBL9) from=30u to=40u
meas tran bb9 avg i(VBB9) from=30u to=40u
let ibl = ibl + b9 + bb9
meas tran b10 avg i(VBL10) from=30u to=40u
meas tran bb10 avg i(VBB10) from=30u to=40u
let ibl = ibl + b10 + bb10
meas tran b11 avg i(VBL11) from=30u to=40u
meas tran bb11 avg i(VBB11) from=30u to=40u
let ibl = ibl + b11 + bb11
meas tran b12 avg i(VBL12) from=30u to=40u
meas tran bb12 avg i(VBB12) from=30u to=40u
let ibl = ibl + b12 + bb12
meas tran b13 avg i(VBL13) from=30u to=40u
meas tran bb13 avg i(VBB13) from=30u to=40u
let ibl = ibl + b13 + bb13
meas tran b14 avg i(VBL14) from=30u to=40u
meas tran bb14 avg i(VBB14) from=30u to=40u
let ibl = ibl + b14 + bb14
meas tran b15 avg i(VBL15) from=30u to=40u
meas tran bb15 avg i(VBB15) from=30u to=40u
let ibl = ibl + b15 + bb15
let blv = vector(32)
meas tran vb0 find v(BL0) at=40u
meas tran vbb0 find v(BLB0) at=40u
let blv[0] = vb0
let blv[1] = vbb0
meas tran vb1 find v(BL1) at=40u
meas tran vbb1 find v(BLB1) at=40u
let blv[2] = vb1
let blv[3] = vbb1
meas tran vb2 find v(BL2) at=40u
meas tran vbb2 find v(BLB2) at=40u
let blv[4] = vb2
let blv[5] = vbb2
meas tran vb3 find v(BL3) at=40u
meas tran vbb3 find v(BLB3) at=40u
let blv[6] = vb3
let blv[7] = vbb3
meas tran vb4 find v(BL4) at=40u
meas tran vbb4 find v(BLB4) at=40u
let blv[8] = vb4
let blv[9] = vbb4
meas tran vb5 find v(BL5) at=40u
meas tran vbb5 find v(BLB5) at=40u
let blv[10] = vb5
let blv[11] = vbb5
meas tran vb6 find v(BL6) at=40u
meas tran vbb6 find v(BLB6) at=40u
let blv[12] = vb6
let blv[13] = vbb6
meas tran vb7 find v(BL7) at=40u
meas tran vbb7 find v(BLB7) at=40u
let blv[14] = vb7
let blv[15] = vbb7
meas tran vb8 find v(BL8) at=40u
meas tran vbb8 find v(BLB8) at=40u
let blv[16] = vb8
let blv[17] = vbb8
meas tran vb9 find v(BL9) at=40u
meas tran vbb9 find v(BLB9) at=40u
let blv[18] = vb9
let blv[19] = vbb9
meas tran vb10 find v(BL10) at=40u
meas tran vbb10 find v(BLB10) at=40u
let blv[20] = vb10
let blv[21] = vbb10
meas tran vb11 find v(BL11) at=40u
meas tran vbb11 find v(BLB11) at=40u
let blv[22] = vb11
let blv[23] = vbb11
meas tran vb12 find v(BL12) at=40u
meas tran vbb12 find v(BLB12) at=40u
let blv[24] = vb12
let blv[25] = vbb12
meas tran vb13 find v(BL13) at=40u
meas tran vbb13 find v(BLB13) at=40u
let blv[26] = vb13
let blv[27] = vbb13
meas tran vb14 find v(BL14) at=40u
meas tran vbb14 find v(BLB14) at=40u
let blv[28] = vb14
let blv[29] = vbb14
meas tran vb15 find v(BL15) at=40u
meas tran vbb15 find v(BLB15) at=40u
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
meas tran cq0 find v(xarr.xr0c0.q) at=40u
meas tran cqb0 find v(xarr.xr0c0.qb) at=40u
let spl[0] = abs(cq0 - cqb0)
meas tran cq1 find v(xarr.xr0c1.q) at=40u
meas tran cqb1 find v(xarr.xr0c1.qb) at=40u
let spl[1] = abs(cq1 - cqb1)
meas tran cq2 find v(xarr.xr0c2.q) at=40u
meas tran cqb2 find v(xarr.xr0c2.qb) at=40u
let spl[2] = abs(cq2 - cqb2)
meas tran cq3 find v(xarr.xr0c3.q) at=40u
meas tran cqb3 find v(xarr.xr0c3.qb) at=40u
let spl[3] = abs(cq3 - cqb3)
meas tran cq4 find v(xarr.xr0c4.q) at=40u
meas tran cqb4 find v(xarr.xr0c4.qb) at=40u
let spl[4] = abs(cq4 - cqb4)
meas tran cq5 find v(xarr.xr0c5.q) at=40u
meas tran cqb5 find v(xarr.xr0c5.qb) at=40u
let spl[5] = abs(cq5 - cqb5)
meas tran cq6 find v(xarr.xr0c6.q) at=40u
meas tran cqb6 find v(xarr.xr0c6.qb) at=40u
let spl[6] = abs(cq6 - cqb6)
meas tran cq7 find v(xarr.xr0c7.q) at=40u
meas tran cqb7 find v(xarr.xr0c7.qb) at=40u
let spl[7] = abs(cq7 - cqb7)
meas tran cq8 find v(xarr.xr0c8.q) at=40u
meas tran cqb8 find v(xarr.xr0c8.qb) at=40u
let spl[8] = abs(cq8 - cqb8)
meas tran cq9 find v(xarr.xr0c9.q) at=40u
meas tran cqb9 find v(xarr.xr0c9.qb) at=40u
let spl[9] = abs(cq9 - cqb9)
meas tran cq10 find v(xarr.xr0c10.q) at=40u
meas tran cqb10 find v(xarr.xr0c10.qb) at=40u
let spl[10] = abs(cq10 - cqb10)
meas tran cq11 find v(xarr.xr0c11.q) at=40u
meas tran cqb11 find v(xarr.xr0c11.qb) at=40u
let spl[11] = abs(cq11 - cqb11)
meas tran cq12 find v(xarr.xr0c12.q) at=40u
meas tran cqb12 find v(xarr.xr0c12.qb) at=40u
let spl[12] = abs(cq12 - cqb12)
meas tran cq13 find v(xarr.xr0c13.q) at=40u
meas tran cqb13 find v(xarr.xr0c13.qb) at=40u
let spl[13] = abs(cq13 - cqb13)
meas tran cq14 find v(xarr.xr0c14.q) at=40u
meas tran cqb14 find v(xarr.xr0c14.qb) at=40u
let spl[14] = abs(cq14 - cqb14)
meas tran cq15 find v(xarr.xr0c15.q) at=40u
meas tran cqb15 find v(xarr.xr0c15.qb) at=40u
let spl[15] = abs(cq15 - cqb15)
let cell_split_min_v = vecmin(spl)
meas tran erase_v find v(ERASE) at=40u
meas tran pre_n_v find v(PRE_N) at=40u
meas tran cmp_v find v(CMP) at=40u
meas tran swg_v find v(xdbl.swg) at=40u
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
