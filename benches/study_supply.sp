FILEK study deck: the secure supply alone through power-up, a solver reproducer (not a sign-off bench)
* What it is for: the solver study of the review of the first landing, RV-2. The whole-circuit run
* stopped at "timestep too small" also with the memory taken out; this deck keeps only the secure
* supply, so that a stop shows in seconds, not minutes. Run by `make study` (outside CI); no row
* reads its figures.
* Blocks: osc, doubler (Cstore inside), erasedrv, cmp, bias, topup_io, as filek_core connects them.
* Driven: VDD from a PWL source (0 to the corner's VDD in 0.5 us, a vertex every 2 ns) behind 0.5 Ohm (package and grid); IBIAS 200 nA pushed into its pin,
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
* the supply: 0 to the corner's VDD in 0.5 us, then held; a vertex every 2 ns (each a breakpoint, as
* the whole-circuit decks' ramp ticker gives on their ramps)
Vsup vsrc 0 PWL(0 0 2n {vdd*0.004} 4n {vdd*0.008} 6n {vdd*0.012} 8n {vdd*0.016} 10n {vdd*0.020} 
+ 12n {vdd*0.024} 14n {vdd*0.028} 16n {vdd*0.032} 18n {vdd*0.036} 20n {vdd*0.040} 
+ 22n {vdd*0.044} 24n {vdd*0.048} 26n {vdd*0.052} 28n {vdd*0.056} 30n {vdd*0.060} 
+ 32n {vdd*0.064} 34n {vdd*0.068} 36n {vdd*0.072} 38n {vdd*0.076} 40n {vdd*0.080} 
+ 42n {vdd*0.084} 44n {vdd*0.088} 46n {vdd*0.092} 48n {vdd*0.096} 50n {vdd*0.100} 
+ 52n {vdd*0.104} 54n {vdd*0.108} 56n {vdd*0.112} 58n {vdd*0.116} 60n {vdd*0.120} 
+ 62n {vdd*0.124} 64n {vdd*0.128} 66n {vdd*0.132} 68n {vdd*0.136} 70n {vdd*0.140} 
+ 72n {vdd*0.144} 74n {vdd*0.148} 76n {vdd*0.152} 78n {vdd*0.156} 80n {vdd*0.160} 
+ 82n {vdd*0.164} 84n {vdd*0.168} 86n {vdd*0.172} 88n {vdd*0.176} 90n {vdd*0.180} 
+ 92n {vdd*0.184} 94n {vdd*0.188} 96n {vdd*0.192} 98n {vdd*0.196} 100n {vdd*0.200} 
+ 102n {vdd*0.204} 104n {vdd*0.208} 106n {vdd*0.212} 108n {vdd*0.216} 110n {vdd*0.220} 
+ 112n {vdd*0.224} 114n {vdd*0.228} 116n {vdd*0.232} 118n {vdd*0.236} 120n {vdd*0.240} 
+ 122n {vdd*0.244} 124n {vdd*0.248} 126n {vdd*0.252} 128n {vdd*0.256} 130n {vdd*0.260} 
+ 132n {vdd*0.264} 134n {vdd*0.268} 136n {vdd*0.272} 138n {vdd*0.276} 140n {vdd*0.280} 
+ 142n {vdd*0.284} 144n {vdd*0.288} 146n {vdd*0.292} 148n {vdd*0.296} 150n {vdd*0.300} 
+ 152n {vdd*0.304} 154n {vdd*0.308} 156n {vdd*0.312} 158n {vdd*0.316} 160n {vdd*0.320} 
+ 162n {vdd*0.324} 164n {vdd*0.328} 166n {vdd*0.332} 168n {vdd*0.336} 170n {vdd*0.340} 
+ 172n {vdd*0.344} 174n {vdd*0.348} 176n {vdd*0.352} 178n {vdd*0.356} 180n {vdd*0.360} 
+ 182n {vdd*0.364} 184n {vdd*0.368} 186n {vdd*0.372} 188n {vdd*0.376} 190n {vdd*0.380} 
+ 192n {vdd*0.384} 194n {vdd*0.388} 196n {vdd*0.392} 198n {vdd*0.396} 200n {vdd*0.400} 
+ 202n {vdd*0.404} 204n {vdd*0.408} 206n {vdd*0.412} 208n {vdd*0.416} 210n {vdd*0.420} 
+ 212n {vdd*0.424} 214n {vdd*0.428} 216n {vdd*0.432} 218n {vdd*0.436} 220n {vdd*0.440} 
+ 222n {vdd*0.444} 224n {vdd*0.448} 226n {vdd*0.452} 228n {vdd*0.456} 230n {vdd*0.460} 
+ 232n {vdd*0.464} 234n {vdd*0.468} 236n {vdd*0.472} 238n {vdd*0.476} 240n {vdd*0.480} 
+ 242n {vdd*0.484} 244n {vdd*0.488} 246n {vdd*0.492} 248n {vdd*0.496} 250n {vdd*0.500} 
+ 252n {vdd*0.504} 254n {vdd*0.508} 256n {vdd*0.512} 258n {vdd*0.516} 260n {vdd*0.520} 
+ 262n {vdd*0.524} 264n {vdd*0.528} 266n {vdd*0.532} 268n {vdd*0.536} 270n {vdd*0.540} 
+ 272n {vdd*0.544} 274n {vdd*0.548} 276n {vdd*0.552} 278n {vdd*0.556} 280n {vdd*0.560} 
+ 282n {vdd*0.564} 284n {vdd*0.568} 286n {vdd*0.572} 288n {vdd*0.576} 290n {vdd*0.580} 
+ 292n {vdd*0.584} 294n {vdd*0.588} 296n {vdd*0.592} 298n {vdd*0.596} 300n {vdd*0.600} 
+ 302n {vdd*0.604} 304n {vdd*0.608} 306n {vdd*0.612} 308n {vdd*0.616} 310n {vdd*0.620} 
+ 312n {vdd*0.624} 314n {vdd*0.628} 316n {vdd*0.632} 318n {vdd*0.636} 320n {vdd*0.640} 
+ 322n {vdd*0.644} 324n {vdd*0.648} 326n {vdd*0.652} 328n {vdd*0.656} 330n {vdd*0.660} 
+ 332n {vdd*0.664} 334n {vdd*0.668} 336n {vdd*0.672} 338n {vdd*0.676} 340n {vdd*0.680} 
+ 342n {vdd*0.684} 344n {vdd*0.688} 346n {vdd*0.692} 348n {vdd*0.696} 350n {vdd*0.700} 
+ 352n {vdd*0.704} 354n {vdd*0.708} 356n {vdd*0.712} 358n {vdd*0.716} 360n {vdd*0.720} 
+ 362n {vdd*0.724} 364n {vdd*0.728} 366n {vdd*0.732} 368n {vdd*0.736} 370n {vdd*0.740} 
+ 372n {vdd*0.744} 374n {vdd*0.748} 376n {vdd*0.752} 378n {vdd*0.756} 380n {vdd*0.760} 
+ 382n {vdd*0.764} 384n {vdd*0.768} 386n {vdd*0.772} 388n {vdd*0.776} 390n {vdd*0.780} 
+ 392n {vdd*0.784} 394n {vdd*0.788} 396n {vdd*0.792} 398n {vdd*0.796} 400n {vdd*0.800} 
+ 402n {vdd*0.804} 404n {vdd*0.808} 406n {vdd*0.812} 408n {vdd*0.816} 410n {vdd*0.820} 
+ 412n {vdd*0.824} 414n {vdd*0.828} 416n {vdd*0.832} 418n {vdd*0.836} 420n {vdd*0.840} 
+ 422n {vdd*0.844} 424n {vdd*0.848} 426n {vdd*0.852} 428n {vdd*0.856} 430n {vdd*0.860} 
+ 432n {vdd*0.864} 434n {vdd*0.868} 436n {vdd*0.872} 438n {vdd*0.876} 440n {vdd*0.880} 
+ 442n {vdd*0.884} 444n {vdd*0.888} 446n {vdd*0.892} 448n {vdd*0.896} 450n {vdd*0.900} 
+ 452n {vdd*0.904} 454n {vdd*0.908} 456n {vdd*0.912} 458n {vdd*0.916} 460n {vdd*0.920} 
+ 462n {vdd*0.924} 464n {vdd*0.928} 466n {vdd*0.932} 468n {vdd*0.936} 470n {vdd*0.940} 
+ 472n {vdd*0.944} 474n {vdd*0.948} 476n {vdd*0.952} 478n {vdd*0.956} 480n {vdd*0.960} 
+ 482n {vdd*0.964} 484n {vdd*0.968} 486n {vdd*0.972} 488n {vdd*0.976} 490n {vdd*0.980} 
+ 492n {vdd*0.984} 494n {vdd*0.988} 496n {vdd*0.992} 498n {vdd*0.996} 500n {vdd*1.000})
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
