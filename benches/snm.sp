FILEK read static noise margin of bitcell7 (butterfly, Seevinck's series noise sources)
* What is driven: two bitcell7_half instances (one cell, loop opened) with WL at VDD, both bit lines
* at VDD (the worst read case: precharged lines, access devices on) and ERASE at 0 V, through 10 Ohm
* from {vdd} (a DC bench: no edges). The loop is closed through two equal series noise sources, VN1
* and EN2, a copy of VN1 (one voltage, opposite sense), as in Seevinck, List and Lohstroh, "Static-noise margin analysis
* of MOS SRAM cells" (IEEE JSSC 22(5), 1987), section II: the largest noise voltage that leaves the
* cell bistable equals the side of the largest square in the butterfly.
* What loads it: the cell's own erase device (a kit NMOS as in bitcell7, 0.8/0.13 um, gate at 0 V)
* across q and qb. A run takes about 0.3 s.
* Measured: a DC sweep of the noise voltage from +0.6 V to -0.6 V starts in the state q=0 and flips
* where the first lobe closes; the sweep back flips where the second closes. read_snm_mv is the
* smaller of the two magnitudes, in mV. Serves the row read_snm (mean - 3 sigma >= 100 mV).
.include cells/bitcell7.spice

VDDS vdds 0 {vdd}
RDD vdds vddc 10
VBL bls 0 {vdd}
RBL bls bl 10
RBLB bls blb 10
RWL vdds wl 10
VER ers 0 0
RER ers erase 10
* noise sources: ina = qb + vn pushes q down, inb = q - vn pushes qb up, for vn > 0
VN1 ina qb dc 0
* the second source copies the first (a bench stimulus, not part of the cell)
EN2 q inb ina qb 1
xa ina q bl wl vddc 0 bitcell7_half
xb inb qb blb wl vddc 0 bitcell7_half
XME q erase qb 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

.control
* down: starts with q low (forced by vn = +0.6 V), flips to q high where the first lobe closes
dc VN1 0.6 -0.6 -1m
let dq = v(q)-v(qb)
meas dc vflip1 when dq=0 cross=1
let snm1 = -vflip1*1000
* up: starts with q high, flips back where the second lobe closes
dc VN1 -0.6 0.6 1m
let dq = v(q)-v(qb)
meas dc vflip2 when dq=0 cross=1
let snm2 = vflip2*1000
* snm1 was made in the first sweep's plot
let snm1 = dc1.snm1
let read_snm = snm1
if snm2 < snm1
  let read_snm = snm2
end
echo "snm_q0_mv = $&snm1"
echo "snm_q1_mv = $&snm2"
echo "read_snm_mv = $&read_snm"
.endc
.end
