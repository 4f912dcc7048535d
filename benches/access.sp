FILEK read access and wake-up of the memory core (array, rowdec, 16 columns, ctrl, bias)
* What is driven: CLK, EN, WE, PD, A0..A3 and D0..D15 are PULSE/PWL sources behind 300 Ohm with 100 ps
* edges; ARMED comes from a PWL source behind 2 kOhm (about a kit sg13g2_buf_1's output resistance),
* low for the first cycle; IBIAS is 200 nA pushed into the pin (the bench's bias current); VDD is {vdd};
* ERASE is held at 0 V behind 1 kOhm (the erase driver's idle pull-down).
* What loads it: each Q by 10 fF (a pin load); IBCMP by a diode-connected PMOS (the comparator's input
* mirror, 50 nA). The core is wired as the macro will be.
* Sequence (CLK period 10 ns, rising at 2, 12, 22, 32, 42 and 52 ns; P = 0xA5C3, every word holds P
* from .ic): at 2 ns, ARMED still low, a write of ~P to word 5 (must be refused); ARMED rises at 7.5 ns;
* at 12 ns a write of ~P to word 3; read word 5 (Q = P: the refused write left it); read word 3
* (Q = ~P, every bit changes); PD rises at 37 ns, and at 42 ns a write of ~P to word 5 must be ignored
* (Q stays ~P); PD falls at 48 ns; read of word 5 at 52 ns (Q = P, every bit changes: the PD write
* left it).
* Measured: t_access_ns, CLK rising through VDD/2 at 32 ns to the last Q bit through VDD/2 (ns);
* t_wake_ns, PD falling through VDD/2 at 48 ns to the last Q bit of the read at 52 ns through VDD/2
* (ns); read_errors, Q bits wrong 4 ns after each of the three reads and after the ignored write;
* refused_write_bits, bits of word 5 read at 22 ns that differ from P (a write while ARMED is low
* leaves the word unchanged); pd_clock_bits, bits of word 5 read at 52 ns that differ from P (a clocked
* write during PD changes nothing).
* A run takes about 45 CPU-s (tt and ss_cold) for 5 cycles; this 6-cycle run (57 ns, 2,380 devices)
* about a fifth more.
* Serves the rows read_access (<= 5 ns), wakeup (<= 100 ns), refused_write and pd_clock (0 bits).
.include cells/bitcell7.spice
.include cells/array.spice
.include cells/rowdec.spice
.include cells/column.spice
.include cells/ctrl.spice
.include cells/bias.spice

VDDS VDD 0 {vdd}
VCK cks 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 4.9n 10n)
RCK cks CLK 300
VEN ens 0 {vdd}
REN ens EN 300
* WE high for the writes at 2 and 12 ns, low from 17 ns, high for the write during PD at 42 ns
VWE wes 0 pwl(0 {vdd} 17n {vdd} 17.1n 0 37n 0 37.1n {vdd} 47n {vdd} 47.1n 0)
RWE wes WE 300
* PD high from 37 ns to 48 ns
VPD pds 0 pwl(0 0 37n 0 37.1n {vdd} 48n {vdd} 48.1n 0)
RPD pds PD 300
* ARMED low for the first cycle (the refused write), high from 7.5 ns
VAR ars 0 pwl(0 0 7.5n 0 7.6n {vdd})
RAR ars ARMED 2k
VER ers 0 0
RER ers ERASE 1k
IBI VDD IBIAS 200n
XMPL IBCMP IBCMP VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* address: 5 until 7 ns, 3 until 17 ns, 5 until 27 ns, 3 until 37 ns, then 5
VA0 as0 0 {vdd}
RA0 as0 A0 300
VA1 as1 0 pwl(0 0 7n 0 7.1n {vdd} 17n {vdd} 17.1n 0 27n 0 27.1n {vdd} 37n {vdd} 37.1n 0)
RA1 as1 A1 300
VA2 as2 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 17n 0 17.1n {vdd} 27n {vdd} 27.1n 0 37n 0 37.1n {vdd})
RA2 as2 A2 300
VA3 as3 0 0
RA3 as3 A3 300
* write data ~P
VD0 ds0 0 0
RD0 ds0 D0 300
VD1 ds1 0 0
RD1 ds1 D1 300
VD2 ds2 0 {vdd}
RD2 ds2 D2 300
VD3 ds3 0 {vdd}
RD3 ds3 D3 300
VD4 ds4 0 {vdd}
RD4 ds4 D4 300
VD5 ds5 0 {vdd}
RD5 ds5 D5 300
VD6 ds6 0 0
RD6 ds6 D6 300
VD7 ds7 0 0
RD7 ds7 D7 300
VD8 ds8 0 0
RD8 ds8 D8 300
VD9 ds9 0 {vdd}
RD9 ds9 D9 300
VD10 ds10 0 0
RD10 ds10 D10 300
VD11 ds11 0 {vdd}
RD11 ds11 D11 300
VD12 ds12 0 {vdd}
RD12 ds12 D12 300
VD13 ds13 0 0
RD13 ds13 D13 300
VD14 ds14 0 {vdd}
RD14 ds14 D14 300
VD15 ds15 0 0
RD15 ds15 D15 300
* the memory core
xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 ERASE VDD VSS array
* the array's wire loads (from its drawn layout's extraction; cells/array.spice says why apart)
xarw WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 ERASE VDD VSS array_wireload
xrow A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS rowdec
xcol0 BL0 BLB0 PRE_N SAE SAE_N WEN D0 Q0 ERASE VDD VSS column
xcol1 BL1 BLB1 PRE_N SAE SAE_N WEN D1 Q1 ERASE VDD VSS column
xcol2 BL2 BLB2 PRE_N SAE SAE_N WEN D2 Q2 ERASE VDD VSS column
xcol3 BL3 BLB3 PRE_N SAE SAE_N WEN D3 Q3 ERASE VDD VSS column
xcol4 BL4 BLB4 PRE_N SAE SAE_N WEN D4 Q4 ERASE VDD VSS column
xcol5 BL5 BLB5 PRE_N SAE SAE_N WEN D5 Q5 ERASE VDD VSS column
xcol6 BL6 BLB6 PRE_N SAE SAE_N WEN D6 Q6 ERASE VDD VSS column
xcol7 BL7 BLB7 PRE_N SAE SAE_N WEN D7 Q7 ERASE VDD VSS column
xcol8 BL8 BLB8 PRE_N SAE SAE_N WEN D8 Q8 ERASE VDD VSS column
xcol9 BL9 BLB9 PRE_N SAE SAE_N WEN D9 Q9 ERASE VDD VSS column
xcol10 BL10 BLB10 PRE_N SAE SAE_N WEN D10 Q10 ERASE VDD VSS column
xcol11 BL11 BLB11 PRE_N SAE SAE_N WEN D11 Q11 ERASE VDD VSS column
xcol12 BL12 BLB12 PRE_N SAE SAE_N WEN D12 Q12 ERASE VDD VSS column
xcol13 BL13 BLB13 PRE_N SAE SAE_N WEN D13 Q13 ERASE VDD VSS column
xcol14 BL14 BLB14 PRE_N SAE SAE_N WEN D14 Q14 ERASE VDD VSS column
xcol15 BL15 BLB15 PRE_N SAE SAE_N WEN D15 Q15 ERASE VDD VSS column
xctrl CLK EN WE PD ARMED WLEN PRE_N SAE SAE_N WEN VDD VSS ctrl
xbias IBIAS IBCMP VSS bias
VSSG VSS 0 0
* pin loads
XCq0 Q0 VSS cparasitic c=10f
XCq1 Q1 VSS cparasitic c=10f
XCq2 Q2 VSS cparasitic c=10f
XCq3 Q3 VSS cparasitic c=10f
XCq4 Q4 VSS cparasitic c=10f
XCq5 Q5 VSS cparasitic c=10f
XCq6 Q6 VSS cparasitic c=10f
XCq7 Q7 VSS cparasitic c=10f
XCq8 Q8 VSS cparasitic c=10f
XCq9 Q9 VSS cparasitic c=10f
XCq10 Q10 VSS cparasitic c=10f
XCq11 Q11 VSS cparasitic c=10f
XCq12 Q12 VSS cparasitic c=10f
XCq13 Q13 VSS cparasitic c=10f
XCq14 Q14 VSS cparasitic c=10f
XCq15 Q15 VSS cparasitic c=10f
* every word holds P (word 3 too, so the read of word 3 shows the write, and word 5, so that its reads
* show the refused writes); the output latches
* start at 0, the PD latch at 'not PD', the bit lines precharged. The run starts from this state (uic,
* other nodes at 0 V): an operating point of 256 latches took 160 s at ss_cold; the first CLK comes at
* 2 ns, after the periphery has settled.
.ic v(xarr.xr0c0.q)={vdd} v(xarr.xr0c0.qb)=0 v(xarr.xr0c1.q)={vdd} v(xarr.xr0c1.qb)=0 v(xarr.xr0c2.q)=0 v(xarr.xr0c2.qb)={vdd} v(xarr.xr0c3.q)=0 v(xarr.xr0c3.qb)={vdd} v(xarr.xr0c4.q)=0 v(xarr.xr0c4.qb)={vdd} v(xarr.xr0c5.q)=0 v(xarr.xr0c5.qb)={vdd} v(xarr.xr0c6.q)={vdd} v(xarr.xr0c6.qb)=0 v(xarr.xr0c7.q)={vdd} v(xarr.xr0c7.qb)=0 v(xarr.xr0c8.q)={vdd} v(xarr.xr0c8.qb)=0 v(xarr.xr0c9.q)=0 v(xarr.xr0c9.qb)={vdd} v(xarr.xr0c10.q)={vdd} v(xarr.xr0c10.qb)=0 v(xarr.xr0c11.q)=0 v(xarr.xr0c11.qb)={vdd} v(xarr.xr0c12.q)=0 v(xarr.xr0c12.qb)={vdd} v(xarr.xr0c13.q)={vdd} v(xarr.xr0c13.qb)=0 v(xarr.xr0c14.q)=0 v(xarr.xr0c14.qb)={vdd} v(xarr.xr0c15.q)={vdd} v(xarr.xr0c15.qb)=0
.ic v(xarr.xr1c0.q)={vdd} v(xarr.xr1c0.qb)=0 v(xarr.xr1c1.q)={vdd} v(xarr.xr1c1.qb)=0 v(xarr.xr1c2.q)=0 v(xarr.xr1c2.qb)={vdd} v(xarr.xr1c3.q)=0 v(xarr.xr1c3.qb)={vdd} v(xarr.xr1c4.q)=0 v(xarr.xr1c4.qb)={vdd} v(xarr.xr1c5.q)=0 v(xarr.xr1c5.qb)={vdd} v(xarr.xr1c6.q)={vdd} v(xarr.xr1c6.qb)=0 v(xarr.xr1c7.q)={vdd} v(xarr.xr1c7.qb)=0 v(xarr.xr1c8.q)={vdd} v(xarr.xr1c8.qb)=0 v(xarr.xr1c9.q)=0 v(xarr.xr1c9.qb)={vdd} v(xarr.xr1c10.q)={vdd} v(xarr.xr1c10.qb)=0 v(xarr.xr1c11.q)=0 v(xarr.xr1c11.qb)={vdd} v(xarr.xr1c12.q)=0 v(xarr.xr1c12.qb)={vdd} v(xarr.xr1c13.q)={vdd} v(xarr.xr1c13.qb)=0 v(xarr.xr1c14.q)=0 v(xarr.xr1c14.qb)={vdd} v(xarr.xr1c15.q)={vdd} v(xarr.xr1c15.qb)=0
.ic v(xarr.xr2c0.q)={vdd} v(xarr.xr2c0.qb)=0 v(xarr.xr2c1.q)={vdd} v(xarr.xr2c1.qb)=0 v(xarr.xr2c2.q)=0 v(xarr.xr2c2.qb)={vdd} v(xarr.xr2c3.q)=0 v(xarr.xr2c3.qb)={vdd} v(xarr.xr2c4.q)=0 v(xarr.xr2c4.qb)={vdd} v(xarr.xr2c5.q)=0 v(xarr.xr2c5.qb)={vdd} v(xarr.xr2c6.q)={vdd} v(xarr.xr2c6.qb)=0 v(xarr.xr2c7.q)={vdd} v(xarr.xr2c7.qb)=0 v(xarr.xr2c8.q)={vdd} v(xarr.xr2c8.qb)=0 v(xarr.xr2c9.q)=0 v(xarr.xr2c9.qb)={vdd} v(xarr.xr2c10.q)={vdd} v(xarr.xr2c10.qb)=0 v(xarr.xr2c11.q)=0 v(xarr.xr2c11.qb)={vdd} v(xarr.xr2c12.q)=0 v(xarr.xr2c12.qb)={vdd} v(xarr.xr2c13.q)={vdd} v(xarr.xr2c13.qb)=0 v(xarr.xr2c14.q)=0 v(xarr.xr2c14.qb)={vdd} v(xarr.xr2c15.q)={vdd} v(xarr.xr2c15.qb)=0
.ic v(xarr.xr3c0.q)={vdd} v(xarr.xr3c0.qb)=0 v(xarr.xr3c1.q)={vdd} v(xarr.xr3c1.qb)=0 v(xarr.xr3c2.q)=0 v(xarr.xr3c2.qb)={vdd} v(xarr.xr3c3.q)=0 v(xarr.xr3c3.qb)={vdd} v(xarr.xr3c4.q)=0 v(xarr.xr3c4.qb)={vdd} v(xarr.xr3c5.q)=0 v(xarr.xr3c5.qb)={vdd} v(xarr.xr3c6.q)={vdd} v(xarr.xr3c6.qb)=0 v(xarr.xr3c7.q)={vdd} v(xarr.xr3c7.qb)=0 v(xarr.xr3c8.q)={vdd} v(xarr.xr3c8.qb)=0 v(xarr.xr3c9.q)=0 v(xarr.xr3c9.qb)={vdd} v(xarr.xr3c10.q)={vdd} v(xarr.xr3c10.qb)=0 v(xarr.xr3c11.q)=0 v(xarr.xr3c11.qb)={vdd} v(xarr.xr3c12.q)=0 v(xarr.xr3c12.qb)={vdd} v(xarr.xr3c13.q)={vdd} v(xarr.xr3c13.qb)=0 v(xarr.xr3c14.q)=0 v(xarr.xr3c14.qb)={vdd} v(xarr.xr3c15.q)={vdd} v(xarr.xr3c15.qb)=0
.ic v(xarr.xr4c0.q)={vdd} v(xarr.xr4c0.qb)=0 v(xarr.xr4c1.q)={vdd} v(xarr.xr4c1.qb)=0 v(xarr.xr4c2.q)=0 v(xarr.xr4c2.qb)={vdd} v(xarr.xr4c3.q)=0 v(xarr.xr4c3.qb)={vdd} v(xarr.xr4c4.q)=0 v(xarr.xr4c4.qb)={vdd} v(xarr.xr4c5.q)=0 v(xarr.xr4c5.qb)={vdd} v(xarr.xr4c6.q)={vdd} v(xarr.xr4c6.qb)=0 v(xarr.xr4c7.q)={vdd} v(xarr.xr4c7.qb)=0 v(xarr.xr4c8.q)={vdd} v(xarr.xr4c8.qb)=0 v(xarr.xr4c9.q)=0 v(xarr.xr4c9.qb)={vdd} v(xarr.xr4c10.q)={vdd} v(xarr.xr4c10.qb)=0 v(xarr.xr4c11.q)=0 v(xarr.xr4c11.qb)={vdd} v(xarr.xr4c12.q)=0 v(xarr.xr4c12.qb)={vdd} v(xarr.xr4c13.q)={vdd} v(xarr.xr4c13.qb)=0 v(xarr.xr4c14.q)=0 v(xarr.xr4c14.qb)={vdd} v(xarr.xr4c15.q)={vdd} v(xarr.xr4c15.qb)=0
.ic v(xarr.xr5c0.q)={vdd} v(xarr.xr5c0.qb)=0 v(xarr.xr5c1.q)={vdd} v(xarr.xr5c1.qb)=0 v(xarr.xr5c2.q)=0 v(xarr.xr5c2.qb)={vdd} v(xarr.xr5c3.q)=0 v(xarr.xr5c3.qb)={vdd} v(xarr.xr5c4.q)=0 v(xarr.xr5c4.qb)={vdd} v(xarr.xr5c5.q)=0 v(xarr.xr5c5.qb)={vdd} v(xarr.xr5c6.q)={vdd} v(xarr.xr5c6.qb)=0 v(xarr.xr5c7.q)={vdd} v(xarr.xr5c7.qb)=0 v(xarr.xr5c8.q)={vdd} v(xarr.xr5c8.qb)=0 v(xarr.xr5c9.q)=0 v(xarr.xr5c9.qb)={vdd} v(xarr.xr5c10.q)={vdd} v(xarr.xr5c10.qb)=0 v(xarr.xr5c11.q)=0 v(xarr.xr5c11.qb)={vdd} v(xarr.xr5c12.q)=0 v(xarr.xr5c12.qb)={vdd} v(xarr.xr5c13.q)={vdd} v(xarr.xr5c13.qb)=0 v(xarr.xr5c14.q)=0 v(xarr.xr5c14.qb)={vdd} v(xarr.xr5c15.q)={vdd} v(xarr.xr5c15.qb)=0
.ic v(xarr.xr6c0.q)={vdd} v(xarr.xr6c0.qb)=0 v(xarr.xr6c1.q)={vdd} v(xarr.xr6c1.qb)=0 v(xarr.xr6c2.q)=0 v(xarr.xr6c2.qb)={vdd} v(xarr.xr6c3.q)=0 v(xarr.xr6c3.qb)={vdd} v(xarr.xr6c4.q)=0 v(xarr.xr6c4.qb)={vdd} v(xarr.xr6c5.q)=0 v(xarr.xr6c5.qb)={vdd} v(xarr.xr6c6.q)={vdd} v(xarr.xr6c6.qb)=0 v(xarr.xr6c7.q)={vdd} v(xarr.xr6c7.qb)=0 v(xarr.xr6c8.q)={vdd} v(xarr.xr6c8.qb)=0 v(xarr.xr6c9.q)=0 v(xarr.xr6c9.qb)={vdd} v(xarr.xr6c10.q)={vdd} v(xarr.xr6c10.qb)=0 v(xarr.xr6c11.q)=0 v(xarr.xr6c11.qb)={vdd} v(xarr.xr6c12.q)=0 v(xarr.xr6c12.qb)={vdd} v(xarr.xr6c13.q)={vdd} v(xarr.xr6c13.qb)=0 v(xarr.xr6c14.q)=0 v(xarr.xr6c14.qb)={vdd} v(xarr.xr6c15.q)={vdd} v(xarr.xr6c15.qb)=0
.ic v(xarr.xr7c0.q)={vdd} v(xarr.xr7c0.qb)=0 v(xarr.xr7c1.q)={vdd} v(xarr.xr7c1.qb)=0 v(xarr.xr7c2.q)=0 v(xarr.xr7c2.qb)={vdd} v(xarr.xr7c3.q)=0 v(xarr.xr7c3.qb)={vdd} v(xarr.xr7c4.q)=0 v(xarr.xr7c4.qb)={vdd} v(xarr.xr7c5.q)=0 v(xarr.xr7c5.qb)={vdd} v(xarr.xr7c6.q)={vdd} v(xarr.xr7c6.qb)=0 v(xarr.xr7c7.q)={vdd} v(xarr.xr7c7.qb)=0 v(xarr.xr7c8.q)={vdd} v(xarr.xr7c8.qb)=0 v(xarr.xr7c9.q)=0 v(xarr.xr7c9.qb)={vdd} v(xarr.xr7c10.q)={vdd} v(xarr.xr7c10.qb)=0 v(xarr.xr7c11.q)=0 v(xarr.xr7c11.qb)={vdd} v(xarr.xr7c12.q)=0 v(xarr.xr7c12.qb)={vdd} v(xarr.xr7c13.q)={vdd} v(xarr.xr7c13.qb)=0 v(xarr.xr7c14.q)=0 v(xarr.xr7c14.qb)={vdd} v(xarr.xr7c15.q)={vdd} v(xarr.xr7c15.qb)=0
.ic v(xarr.xr8c0.q)={vdd} v(xarr.xr8c0.qb)=0 v(xarr.xr8c1.q)={vdd} v(xarr.xr8c1.qb)=0 v(xarr.xr8c2.q)=0 v(xarr.xr8c2.qb)={vdd} v(xarr.xr8c3.q)=0 v(xarr.xr8c3.qb)={vdd} v(xarr.xr8c4.q)=0 v(xarr.xr8c4.qb)={vdd} v(xarr.xr8c5.q)=0 v(xarr.xr8c5.qb)={vdd} v(xarr.xr8c6.q)={vdd} v(xarr.xr8c6.qb)=0 v(xarr.xr8c7.q)={vdd} v(xarr.xr8c7.qb)=0 v(xarr.xr8c8.q)={vdd} v(xarr.xr8c8.qb)=0 v(xarr.xr8c9.q)=0 v(xarr.xr8c9.qb)={vdd} v(xarr.xr8c10.q)={vdd} v(xarr.xr8c10.qb)=0 v(xarr.xr8c11.q)=0 v(xarr.xr8c11.qb)={vdd} v(xarr.xr8c12.q)=0 v(xarr.xr8c12.qb)={vdd} v(xarr.xr8c13.q)={vdd} v(xarr.xr8c13.qb)=0 v(xarr.xr8c14.q)=0 v(xarr.xr8c14.qb)={vdd} v(xarr.xr8c15.q)={vdd} v(xarr.xr8c15.qb)=0
.ic v(xarr.xr9c0.q)={vdd} v(xarr.xr9c0.qb)=0 v(xarr.xr9c1.q)={vdd} v(xarr.xr9c1.qb)=0 v(xarr.xr9c2.q)=0 v(xarr.xr9c2.qb)={vdd} v(xarr.xr9c3.q)=0 v(xarr.xr9c3.qb)={vdd} v(xarr.xr9c4.q)=0 v(xarr.xr9c4.qb)={vdd} v(xarr.xr9c5.q)=0 v(xarr.xr9c5.qb)={vdd} v(xarr.xr9c6.q)={vdd} v(xarr.xr9c6.qb)=0 v(xarr.xr9c7.q)={vdd} v(xarr.xr9c7.qb)=0 v(xarr.xr9c8.q)={vdd} v(xarr.xr9c8.qb)=0 v(xarr.xr9c9.q)=0 v(xarr.xr9c9.qb)={vdd} v(xarr.xr9c10.q)={vdd} v(xarr.xr9c10.qb)=0 v(xarr.xr9c11.q)=0 v(xarr.xr9c11.qb)={vdd} v(xarr.xr9c12.q)=0 v(xarr.xr9c12.qb)={vdd} v(xarr.xr9c13.q)={vdd} v(xarr.xr9c13.qb)=0 v(xarr.xr9c14.q)=0 v(xarr.xr9c14.qb)={vdd} v(xarr.xr9c15.q)={vdd} v(xarr.xr9c15.qb)=0
.ic v(xarr.xr10c0.q)={vdd} v(xarr.xr10c0.qb)=0 v(xarr.xr10c1.q)={vdd} v(xarr.xr10c1.qb)=0 v(xarr.xr10c2.q)=0 v(xarr.xr10c2.qb)={vdd} v(xarr.xr10c3.q)=0 v(xarr.xr10c3.qb)={vdd} v(xarr.xr10c4.q)=0 v(xarr.xr10c4.qb)={vdd} v(xarr.xr10c5.q)=0 v(xarr.xr10c5.qb)={vdd} v(xarr.xr10c6.q)={vdd} v(xarr.xr10c6.qb)=0 v(xarr.xr10c7.q)={vdd} v(xarr.xr10c7.qb)=0 v(xarr.xr10c8.q)={vdd} v(xarr.xr10c8.qb)=0 v(xarr.xr10c9.q)=0 v(xarr.xr10c9.qb)={vdd} v(xarr.xr10c10.q)={vdd} v(xarr.xr10c10.qb)=0 v(xarr.xr10c11.q)=0 v(xarr.xr10c11.qb)={vdd} v(xarr.xr10c12.q)=0 v(xarr.xr10c12.qb)={vdd} v(xarr.xr10c13.q)={vdd} v(xarr.xr10c13.qb)=0 v(xarr.xr10c14.q)=0 v(xarr.xr10c14.qb)={vdd} v(xarr.xr10c15.q)={vdd} v(xarr.xr10c15.qb)=0
.ic v(xarr.xr11c0.q)={vdd} v(xarr.xr11c0.qb)=0 v(xarr.xr11c1.q)={vdd} v(xarr.xr11c1.qb)=0 v(xarr.xr11c2.q)=0 v(xarr.xr11c2.qb)={vdd} v(xarr.xr11c3.q)=0 v(xarr.xr11c3.qb)={vdd} v(xarr.xr11c4.q)=0 v(xarr.xr11c4.qb)={vdd} v(xarr.xr11c5.q)=0 v(xarr.xr11c5.qb)={vdd} v(xarr.xr11c6.q)={vdd} v(xarr.xr11c6.qb)=0 v(xarr.xr11c7.q)={vdd} v(xarr.xr11c7.qb)=0 v(xarr.xr11c8.q)={vdd} v(xarr.xr11c8.qb)=0 v(xarr.xr11c9.q)=0 v(xarr.xr11c9.qb)={vdd} v(xarr.xr11c10.q)={vdd} v(xarr.xr11c10.qb)=0 v(xarr.xr11c11.q)=0 v(xarr.xr11c11.qb)={vdd} v(xarr.xr11c12.q)=0 v(xarr.xr11c12.qb)={vdd} v(xarr.xr11c13.q)={vdd} v(xarr.xr11c13.qb)=0 v(xarr.xr11c14.q)=0 v(xarr.xr11c14.qb)={vdd} v(xarr.xr11c15.q)={vdd} v(xarr.xr11c15.qb)=0
.ic v(xarr.xr12c0.q)={vdd} v(xarr.xr12c0.qb)=0 v(xarr.xr12c1.q)={vdd} v(xarr.xr12c1.qb)=0 v(xarr.xr12c2.q)=0 v(xarr.xr12c2.qb)={vdd} v(xarr.xr12c3.q)=0 v(xarr.xr12c3.qb)={vdd} v(xarr.xr12c4.q)=0 v(xarr.xr12c4.qb)={vdd} v(xarr.xr12c5.q)=0 v(xarr.xr12c5.qb)={vdd} v(xarr.xr12c6.q)={vdd} v(xarr.xr12c6.qb)=0 v(xarr.xr12c7.q)={vdd} v(xarr.xr12c7.qb)=0 v(xarr.xr12c8.q)={vdd} v(xarr.xr12c8.qb)=0 v(xarr.xr12c9.q)=0 v(xarr.xr12c9.qb)={vdd} v(xarr.xr12c10.q)={vdd} v(xarr.xr12c10.qb)=0 v(xarr.xr12c11.q)=0 v(xarr.xr12c11.qb)={vdd} v(xarr.xr12c12.q)=0 v(xarr.xr12c12.qb)={vdd} v(xarr.xr12c13.q)={vdd} v(xarr.xr12c13.qb)=0 v(xarr.xr12c14.q)=0 v(xarr.xr12c14.qb)={vdd} v(xarr.xr12c15.q)={vdd} v(xarr.xr12c15.qb)=0
.ic v(xarr.xr13c0.q)={vdd} v(xarr.xr13c0.qb)=0 v(xarr.xr13c1.q)={vdd} v(xarr.xr13c1.qb)=0 v(xarr.xr13c2.q)=0 v(xarr.xr13c2.qb)={vdd} v(xarr.xr13c3.q)=0 v(xarr.xr13c3.qb)={vdd} v(xarr.xr13c4.q)=0 v(xarr.xr13c4.qb)={vdd} v(xarr.xr13c5.q)=0 v(xarr.xr13c5.qb)={vdd} v(xarr.xr13c6.q)={vdd} v(xarr.xr13c6.qb)=0 v(xarr.xr13c7.q)={vdd} v(xarr.xr13c7.qb)=0 v(xarr.xr13c8.q)={vdd} v(xarr.xr13c8.qb)=0 v(xarr.xr13c9.q)=0 v(xarr.xr13c9.qb)={vdd} v(xarr.xr13c10.q)={vdd} v(xarr.xr13c10.qb)=0 v(xarr.xr13c11.q)=0 v(xarr.xr13c11.qb)={vdd} v(xarr.xr13c12.q)=0 v(xarr.xr13c12.qb)={vdd} v(xarr.xr13c13.q)={vdd} v(xarr.xr13c13.qb)=0 v(xarr.xr13c14.q)=0 v(xarr.xr13c14.qb)={vdd} v(xarr.xr13c15.q)={vdd} v(xarr.xr13c15.qb)=0
.ic v(xarr.xr14c0.q)={vdd} v(xarr.xr14c0.qb)=0 v(xarr.xr14c1.q)={vdd} v(xarr.xr14c1.qb)=0 v(xarr.xr14c2.q)=0 v(xarr.xr14c2.qb)={vdd} v(xarr.xr14c3.q)=0 v(xarr.xr14c3.qb)={vdd} v(xarr.xr14c4.q)=0 v(xarr.xr14c4.qb)={vdd} v(xarr.xr14c5.q)=0 v(xarr.xr14c5.qb)={vdd} v(xarr.xr14c6.q)={vdd} v(xarr.xr14c6.qb)=0 v(xarr.xr14c7.q)={vdd} v(xarr.xr14c7.qb)=0 v(xarr.xr14c8.q)={vdd} v(xarr.xr14c8.qb)=0 v(xarr.xr14c9.q)=0 v(xarr.xr14c9.qb)={vdd} v(xarr.xr14c10.q)={vdd} v(xarr.xr14c10.qb)=0 v(xarr.xr14c11.q)=0 v(xarr.xr14c11.qb)={vdd} v(xarr.xr14c12.q)=0 v(xarr.xr14c12.qb)={vdd} v(xarr.xr14c13.q)={vdd} v(xarr.xr14c13.qb)=0 v(xarr.xr14c14.q)=0 v(xarr.xr14c14.qb)={vdd} v(xarr.xr14c15.q)={vdd} v(xarr.xr14c15.qb)=0
.ic v(xarr.xr15c0.q)={vdd} v(xarr.xr15c0.qb)=0 v(xarr.xr15c1.q)={vdd} v(xarr.xr15c1.qb)=0 v(xarr.xr15c2.q)=0 v(xarr.xr15c2.qb)={vdd} v(xarr.xr15c3.q)=0 v(xarr.xr15c3.qb)={vdd} v(xarr.xr15c4.q)=0 v(xarr.xr15c4.qb)={vdd} v(xarr.xr15c5.q)=0 v(xarr.xr15c5.qb)={vdd} v(xarr.xr15c6.q)={vdd} v(xarr.xr15c6.qb)=0 v(xarr.xr15c7.q)={vdd} v(xarr.xr15c7.qb)=0 v(xarr.xr15c8.q)={vdd} v(xarr.xr15c8.qb)=0 v(xarr.xr15c9.q)=0 v(xarr.xr15c9.qb)={vdd} v(xarr.xr15c10.q)={vdd} v(xarr.xr15c10.qb)=0 v(xarr.xr15c11.q)=0 v(xarr.xr15c11.qb)={vdd} v(xarr.xr15c12.q)=0 v(xarr.xr15c12.qb)={vdd} v(xarr.xr15c13.q)={vdd} v(xarr.xr15c13.qb)=0 v(xarr.xr15c14.q)=0 v(xarr.xr15c14.qb)={vdd} v(xarr.xr15c15.q)={vdd} v(xarr.xr15c15.qb)=0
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
.ic v(xctrl.pdn_l)={vdd} v(xctrl.pdl)=0
.ic v(BL0)={vdd} v(BLB0)={vdd} v(BL1)={vdd} v(BLB1)={vdd} v(BL2)={vdd} v(BLB2)={vdd} v(BL3)={vdd} v(BLB3)={vdd} v(BL4)={vdd} v(BLB4)={vdd} v(BL5)={vdd} v(BLB5)={vdd} v(BL6)={vdd} v(BLB6)={vdd} v(BL7)={vdd} v(BLB7)={vdd} v(BL8)={vdd} v(BLB8)={vdd} v(BL9)={vdd} v(BLB9)={vdd} v(BL10)={vdd} v(BLB10)={vdd} v(BL11)={vdd} v(BLB11)={vdd} v(BL12)={vdd} v(BLB12)={vdd} v(BL13)={vdd} v(BLB13)={vdd} v(BL14)={vdd} v(BLB14)={vdd} v(BL15)={vdd} v(BLB15)={vdd}
.save v(CLK) v(PD) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
.control
tran 0.5n 57n uic
meas tran vh find v(CLK) at=5n
let vhalf = vh/2
meas tran tck when v(CLK)=vhalf rise=4
meas tran tpd when v(PD)=vhalf fall=1
meas tran ta0 when v(Q0)=vhalf fall=1 from=32n to=42n
meas tran tw0 when v(Q0)=vhalf rise=1 from=48n to=57n
meas tran ta1 when v(Q1)=vhalf fall=1 from=32n to=42n
meas tran tw1 when v(Q1)=vhalf rise=1 from=48n to=57n
meas tran ta2 when v(Q2)=vhalf rise=1 from=32n to=42n
meas tran tw2 when v(Q2)=vhalf fall=1 from=48n to=57n
meas tran ta3 when v(Q3)=vhalf rise=1 from=32n to=42n
meas tran tw3 when v(Q3)=vhalf fall=1 from=48n to=57n
meas tran ta4 when v(Q4)=vhalf rise=1 from=32n to=42n
meas tran tw4 when v(Q4)=vhalf fall=1 from=48n to=57n
meas tran ta5 when v(Q5)=vhalf rise=1 from=32n to=42n
meas tran tw5 when v(Q5)=vhalf fall=1 from=48n to=57n
meas tran ta6 when v(Q6)=vhalf fall=1 from=32n to=42n
meas tran tw6 when v(Q6)=vhalf rise=1 from=48n to=57n
meas tran ta7 when v(Q7)=vhalf fall=1 from=32n to=42n
meas tran tw7 when v(Q7)=vhalf rise=1 from=48n to=57n
meas tran ta8 when v(Q8)=vhalf fall=1 from=32n to=42n
meas tran tw8 when v(Q8)=vhalf rise=1 from=48n to=57n
meas tran ta9 when v(Q9)=vhalf rise=1 from=32n to=42n
meas tran tw9 when v(Q9)=vhalf fall=1 from=48n to=57n
meas tran ta10 when v(Q10)=vhalf fall=1 from=32n to=42n
meas tran tw10 when v(Q10)=vhalf rise=1 from=48n to=57n
meas tran ta11 when v(Q11)=vhalf rise=1 from=32n to=42n
meas tran tw11 when v(Q11)=vhalf fall=1 from=48n to=57n
meas tran ta12 when v(Q12)=vhalf rise=1 from=32n to=42n
meas tran tw12 when v(Q12)=vhalf fall=1 from=48n to=57n
meas tran ta13 when v(Q13)=vhalf fall=1 from=32n to=42n
meas tran tw13 when v(Q13)=vhalf rise=1 from=48n to=57n
meas tran ta14 when v(Q14)=vhalf rise=1 from=32n to=42n
meas tran tw14 when v(Q14)=vhalf fall=1 from=48n to=57n
meas tran ta15 when v(Q15)=vhalf fall=1 from=32n to=42n
meas tran tw15 when v(Q15)=vhalf rise=1 from=48n to=57n
let tlast = ta0
let wlast = tw0
if ta1 > tlast
  let tlast = ta1
end
if tw1 > wlast
  let wlast = tw1
end
if ta2 > tlast
  let tlast = ta2
end
if tw2 > wlast
  let wlast = tw2
end
if ta3 > tlast
  let tlast = ta3
end
if tw3 > wlast
  let wlast = tw3
end
if ta4 > tlast
  let tlast = ta4
end
if tw4 > wlast
  let wlast = tw4
end
if ta5 > tlast
  let tlast = ta5
end
if tw5 > wlast
  let wlast = tw5
end
if ta6 > tlast
  let tlast = ta6
end
if tw6 > wlast
  let wlast = tw6
end
if ta7 > tlast
  let tlast = ta7
end
if tw7 > wlast
  let wlast = tw7
end
if ta8 > tlast
  let tlast = ta8
end
if tw8 > wlast
  let wlast = tw8
end
if ta9 > tlast
  let tlast = ta9
end
if tw9 > wlast
  let wlast = tw9
end
if ta10 > tlast
  let tlast = ta10
end
if tw10 > wlast
  let wlast = tw10
end
if ta11 > tlast
  let tlast = ta11
end
if tw11 > wlast
  let wlast = tw11
end
if ta12 > tlast
  let tlast = ta12
end
if tw12 > wlast
  let wlast = tw12
end
if ta13 > tlast
  let tlast = ta13
end
if tw13 > wlast
  let wlast = tw13
end
if ta14 > tlast
  let tlast = ta14
end
if tw14 > wlast
  let wlast = tw14
end
if ta15 > tlast
  let tlast = ta15
end
if tw15 > wlast
  let wlast = tw15
end
let e26 = 0
let e36 = 0
let e46 = 0
let e56 = 0
meas tran s26_0 find v(Q0) at=26n
if s26_0 < vhalf
  let e26 = e26 + 1
end
meas tran s26_1 find v(Q1) at=26n
if s26_1 < vhalf
  let e26 = e26 + 1
end
meas tran s26_2 find v(Q2) at=26n
if s26_2 > vhalf
  let e26 = e26 + 1
end
meas tran s26_3 find v(Q3) at=26n
if s26_3 > vhalf
  let e26 = e26 + 1
end
meas tran s26_4 find v(Q4) at=26n
if s26_4 > vhalf
  let e26 = e26 + 1
end
meas tran s26_5 find v(Q5) at=26n
if s26_5 > vhalf
  let e26 = e26 + 1
end
meas tran s26_6 find v(Q6) at=26n
if s26_6 < vhalf
  let e26 = e26 + 1
end
meas tran s26_7 find v(Q7) at=26n
if s26_7 < vhalf
  let e26 = e26 + 1
end
meas tran s26_8 find v(Q8) at=26n
if s26_8 < vhalf
  let e26 = e26 + 1
end
meas tran s26_9 find v(Q9) at=26n
if s26_9 > vhalf
  let e26 = e26 + 1
end
meas tran s26_10 find v(Q10) at=26n
if s26_10 < vhalf
  let e26 = e26 + 1
end
meas tran s26_11 find v(Q11) at=26n
if s26_11 > vhalf
  let e26 = e26 + 1
end
meas tran s26_12 find v(Q12) at=26n
if s26_12 > vhalf
  let e26 = e26 + 1
end
meas tran s26_13 find v(Q13) at=26n
if s26_13 < vhalf
  let e26 = e26 + 1
end
meas tran s26_14 find v(Q14) at=26n
if s26_14 > vhalf
  let e26 = e26 + 1
end
meas tran s26_15 find v(Q15) at=26n
if s26_15 < vhalf
  let e26 = e26 + 1
end
meas tran s36_0 find v(Q0) at=36n
if s36_0 > vhalf
  let e36 = e36 + 1
end
meas tran s36_1 find v(Q1) at=36n
if s36_1 > vhalf
  let e36 = e36 + 1
end
meas tran s36_2 find v(Q2) at=36n
if s36_2 < vhalf
  let e36 = e36 + 1
end
meas tran s36_3 find v(Q3) at=36n
if s36_3 < vhalf
  let e36 = e36 + 1
end
meas tran s36_4 find v(Q4) at=36n
if s36_4 < vhalf
  let e36 = e36 + 1
end
meas tran s36_5 find v(Q5) at=36n
if s36_5 < vhalf
  let e36 = e36 + 1
end
meas tran s36_6 find v(Q6) at=36n
if s36_6 > vhalf
  let e36 = e36 + 1
end
meas tran s36_7 find v(Q7) at=36n
if s36_7 > vhalf
  let e36 = e36 + 1
end
meas tran s36_8 find v(Q8) at=36n
if s36_8 > vhalf
  let e36 = e36 + 1
end
meas tran s36_9 find v(Q9) at=36n
if s36_9 < vhalf
  let e36 = e36 + 1
end
meas tran s36_10 find v(Q10) at=36n
if s36_10 > vhalf
  let e36 = e36 + 1
end
meas tran s36_11 find v(Q11) at=36n
if s36_11 < vhalf
  let e36 = e36 + 1
end
meas tran s36_12 find v(Q12) at=36n
if s36_12 < vhalf
  let e36 = e36 + 1
end
meas tran s36_13 find v(Q13) at=36n
if s36_13 > vhalf
  let e36 = e36 + 1
end
meas tran s36_14 find v(Q14) at=36n
if s36_14 < vhalf
  let e36 = e36 + 1
end
meas tran s36_15 find v(Q15) at=36n
if s36_15 > vhalf
  let e36 = e36 + 1
end
meas tran s46_0 find v(Q0) at=46n
if s46_0 > vhalf
  let e46 = e46 + 1
end
meas tran s46_1 find v(Q1) at=46n
if s46_1 > vhalf
  let e46 = e46 + 1
end
meas tran s46_2 find v(Q2) at=46n
if s46_2 < vhalf
  let e46 = e46 + 1
end
meas tran s46_3 find v(Q3) at=46n
if s46_3 < vhalf
  let e46 = e46 + 1
end
meas tran s46_4 find v(Q4) at=46n
if s46_4 < vhalf
  let e46 = e46 + 1
end
meas tran s46_5 find v(Q5) at=46n
if s46_5 < vhalf
  let e46 = e46 + 1
end
meas tran s46_6 find v(Q6) at=46n
if s46_6 > vhalf
  let e46 = e46 + 1
end
meas tran s46_7 find v(Q7) at=46n
if s46_7 > vhalf
  let e46 = e46 + 1
end
meas tran s46_8 find v(Q8) at=46n
if s46_8 > vhalf
  let e46 = e46 + 1
end
meas tran s46_9 find v(Q9) at=46n
if s46_9 < vhalf
  let e46 = e46 + 1
end
meas tran s46_10 find v(Q10) at=46n
if s46_10 > vhalf
  let e46 = e46 + 1
end
meas tran s46_11 find v(Q11) at=46n
if s46_11 < vhalf
  let e46 = e46 + 1
end
meas tran s46_12 find v(Q12) at=46n
if s46_12 < vhalf
  let e46 = e46 + 1
end
meas tran s46_13 find v(Q13) at=46n
if s46_13 > vhalf
  let e46 = e46 + 1
end
meas tran s46_14 find v(Q14) at=46n
if s46_14 < vhalf
  let e46 = e46 + 1
end
meas tran s46_15 find v(Q15) at=46n
if s46_15 > vhalf
  let e46 = e46 + 1
end
meas tran s56_0 find v(Q0) at=56n
if s56_0 < vhalf
  let e56 = e56 + 1
end
meas tran s56_1 find v(Q1) at=56n
if s56_1 < vhalf
  let e56 = e56 + 1
end
meas tran s56_2 find v(Q2) at=56n
if s56_2 > vhalf
  let e56 = e56 + 1
end
meas tran s56_3 find v(Q3) at=56n
if s56_3 > vhalf
  let e56 = e56 + 1
end
meas tran s56_4 find v(Q4) at=56n
if s56_4 > vhalf
  let e56 = e56 + 1
end
meas tran s56_5 find v(Q5) at=56n
if s56_5 > vhalf
  let e56 = e56 + 1
end
meas tran s56_6 find v(Q6) at=56n
if s56_6 < vhalf
  let e56 = e56 + 1
end
meas tran s56_7 find v(Q7) at=56n
if s56_7 < vhalf
  let e56 = e56 + 1
end
meas tran s56_8 find v(Q8) at=56n
if s56_8 < vhalf
  let e56 = e56 + 1
end
meas tran s56_9 find v(Q9) at=56n
if s56_9 > vhalf
  let e56 = e56 + 1
end
meas tran s56_10 find v(Q10) at=56n
if s56_10 < vhalf
  let e56 = e56 + 1
end
meas tran s56_11 find v(Q11) at=56n
if s56_11 > vhalf
  let e56 = e56 + 1
end
meas tran s56_12 find v(Q12) at=56n
if s56_12 > vhalf
  let e56 = e56 + 1
end
meas tran s56_13 find v(Q13) at=56n
if s56_13 < vhalf
  let e56 = e56 + 1
end
meas tran s56_14 find v(Q14) at=56n
if s56_14 > vhalf
  let e56 = e56 + 1
end
meas tran s56_15 find v(Q15) at=56n
if s56_15 < vhalf
  let e56 = e56 + 1
end
let tacc = (tlast - tck)*1e9
let twake = (wlast - tpd)*1e9
echo "t_access_ns = $&tacc"
echo "t_wake_ns = $&twake"
let errs = e26 + e36 + e46 + e56
echo "read_errors = $&errs"
echo "refused_write_bits = $&e26"
echo "pd_clock_bits = $&e56"
rusage totcputime
.endc
.end
