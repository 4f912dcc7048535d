FILEK study deck: the secure supply alone through power-up, a solver reproducer (not a sign-off bench)
* What it is for: the solver study of the review of the first landing, RV-2. The whole-circuit run
* stopped at "timestep too small" also with the memory taken out; this deck keeps only the secure
* supply, so that a stop shows in seconds, not minutes. Run by `make study` (outside CI); no row
* reads its figures.
* Blocks: osc, doubler (Cstore inside), erasedrv, cmp, bias, topup_io, as filek_core connects them.
* Driven: VDD from the whole-circuit deck's own supply source (tests/cases/powercycle_supply.sp: 0 to
*   the corner's VDD in 0.5 us) behind 0.5 Ohm (package and grid); IBIAS 200 nA pushed into its pin,
*   scaled with the supply (the bench's bias generator dies with VDD); RST_N a PWL behind 100 Ohm
*   (a microcontroller's output), high at 0.75 us as in the whole-circuit schedule. The top-up
*   logic's two outputs are held by bench sources at the levels the logic gives through power-up
*   (in reset and in the settling burst): OSC_EN_L high (1.2 V, the logic's bridge level) and
*   ARMED_L low, each behind 1 kOhm (a standard-cell output).
* Loads: ERASE 0.5 pF of cmim (the array's erase rail, as the erasedrv bench takes it); ARMED 20 fF
*   (the control block and the pin); CMP_L, PH1_L and RST_L are the buffers' own outputs, unloaded
*   but for their wires (inside topup_io).
* The parameter with_drv (below) takes the erase driver out for a study of the rest (RV-1 redesigns it).
* Printed: t_end_us (the time the run reached; 3 us when it ran through), vstore_v (VSTORE at the
*   end), erase_max_mv (highest ERASE over the run), points (accepted time points).
.include cells/bias.spice
.include cells/topup_io.spice
.include cells/osc.spice
.include cells/doubler.spice
.include cells/erasedrv.spice
.include cells/cmp.spice
.include ../tests/cases/powercycle_supply.sp
.csparam vsup={vdd}
Rsup vsrc VDD 0.5
VSS VSS 0 0
Gib 0 IBIAS vsrc 0 {200n/vdd}
VRS rsts 0 PWL(0 0 0.75u 0 0.7502u {vdd})
Rrst rsts RST_N 100
VOE oes 0 1.2
Roe oes OSC_EN_L 1k
VAR ars 0 0
Rar ars ARMED_L 1k
Xbias IBIAS IBCMP VSS bias
Xio OSC_EN_L ARMED_L RST_N CMP PH1 OSC_EN ARMED RST_L CMP_L PH1_L VDD VSS topup_io
Xosc OSC_EN PH1 PH2 VDD VSS osc
Xdbl PH1 PH2 OSC_EN GUARD VSTORE VDD VSS doubler
* with_drv = 0 leaves the erase driver out (a study of the rest while the driver is redesigned,
* RV-1): GUARD is then held low behind 10 kOhm, as the osc bench holds it
.param with_drv=1
.if (with_drv == 1)
Xdrv VDD VSTORE ERASE GUARD VSS erasedrv
.else
VGS GS 0 0
RG GS GUARD 10k
RE ERASE VSS 1meg
.endif
Xcmp VSTORE IBCMP CMP VDD VSS cmp
XCe ERASE VSS cap_cmim w=18.3u l=18.3u
XCa ARMED VSS cparasitic c=20f
.save v(VDD) v(VSTORE) v(ERASE) v(PH1) v(CMP)
.tran 1n 3u 0 50n
.control
run
let n = length(time)
let t_end_us = time[n-1]*1e6
let vstore_v = v(VSTORE)[n-1]
let erase_max_mv = vecmax(v(ERASE))*1000
let points = n
echo "t_end_us = $&t_end_us"
echo "vstore_v = $&vstore_v"
echo "erase_max_mv = $&erase_max_mv"
echo "points = $&points"
rusage all
.endc
.end
