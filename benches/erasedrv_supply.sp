FILEK erasedrv supply-only check: the secure supply without the memory, power-up, pumping, cut, restore
* What it is: the review of the first landing (RV-1) found that a supply-only copy of the macro
*   stopped at 0.42 us ("timestep too small") with the first landing's erase driver; this deck is that
*   check for the erase driver's second design. Run at tt; it prints how far it got.
* Blocks (as filek_core connects them, memory left out): bias, osc, doubler (with Cstore), erasedrv,
*   cmp. The top-up logic and its kit buffers are replaced by OSC_EN, a bench PWL behind 100 Ohm with
*   1 ns edges that enables the pump from 0.2 us to 3.2 us (VSTORE is armed at about 3 us at tt);
*   RST_N is not needed.
* Drives: VDD = PWL 0 -> {vdd} in 0.5 us, held to 35 us, cut to 0 in 1 us (35 to 36 us), held at 0
*   for 2 us, restored to {vdd} in 1 us (38 to 39 us), held to 40 us, through 0.5 Ohm (the hold lets
*   the driver's reference settle: it takes several us after power-up, see vg_cut_v); IBIAS = 200 nA into
*   the bias pin from a bench current source behind 10 kOhm of rppd to the pin.
* Loads: ERASE = 0.43 pF of cmim (the array's erase gates and rail wire, without the cells); VDD
*   2 pF of wire load for the rest of the macro; CMP one kit-sized hv inverter stand-in is not needed
*   (CMP drives the logic's buffer, left out): 5 fF of wire.
* Measures: t_end_us (the time reached; 40 when it runs through), vstore_armed_v (VSTORE at 35 us,
*   before the cut), vg_cut_v (the detector's reference VG at 35 us, V) and vg_5us_v (at 5 us),
*   vtrip_v (VDD at the trip), erase_v (ERASE at 37.9 us, erasing), rail_idle_mv (highest ERASE from
*   0 to 35 us and from 39.5 us on), points (accepted time points); the CPU time is in the log.
* Run with: signoff sim signoff/try.toml erasedrv_supply --corner tt --samples 0 --out build/w_sup
*   (a configuration that lists this deck as a bench), or with plain ngspice -b from the repository
*   root after a header of .lib/.option/.temp/.param lines copied from a signoff run folder's run.sp.
.include cells/bias.spice
.include cells/osc.spice
.include cells/doubler.spice
.include cells/erasedrv.spice
.include cells/cmp.spice
VDDS VDDS 0 PWL(0 0 0.5u {vdd} 35u {vdd} 36u 0 38u 0 39u {vdd})
RDD VDDS VDD 0.5
XCdd VDD VSS cparasitic c=2p
VSS VSS 0 0
VEN ENS 0 PWL(0 0 0.2u 0 0.201u {vdd} 3.2u {vdd} 3.201u 0)
REN ENS OSC_EN 100
IB VDD IBS 200n
XRIB IBS IBIAS VSS rppd w=0.5u l=19u
Xbias IBIAS IBCMP VSS bias
Xosc OSC_EN PH1 PH2 VDD VSS osc
Xdbl PH1 PH2 OSC_EN GUARD VSTORE VDD VSS doubler
Xdrv VDD VSTORE ERASE GUARD VSS erasedrv
Xcmp VSTORE IBCMP CMP VDD VSS cmp
XCe ERASE VSS cap_cmim w=17u l=17u
XCcmp CMP VSS cparasitic c=5f
.ic v(VDD)=0 v(VSTORE)=0 v(ERASE)=0
.save v(VDD) v(VSTORE) v(ERASE) v(GUARD) v(CMP) v(xdrv.t) v(xdrv.vg)
.control
tran 1n 40u
let tv = time
let t_end_us = tv[length(tv)-1]*1e6
let points = length(tv)
echo "t_end_us = $&t_end_us"
echo "points = $&points"
meas tran vsa find v(VSTORE) at=35u
let vstore_armed_v = vsa
echo "vstore_armed_v = $&vstore_armed_v"
meas tran vgc find v(xdrv.vg) at=35u
let vg_cut_v = vgc
echo "vg_cut_v = $&vg_cut_v"
meas tran vg5 find v(xdrv.vg) at=5u
let vg_5us_v = vg5
echo "vg_5us_v = $&vg_5us_v"
meas tran vtr find v(VDD) when v(xdrv.t)=0.9 rise=1 from=35u
let vtrip_v = vtr
echo "vtrip_v = $&vtrip_v"
meas tran ev find v(ERASE) at=37.9u
let erase_v = ev
echo "erase_v = $&erase_v"
meas tran ri1 max v(ERASE) from=0 to=35u
meas tran ri2 max v(ERASE) from=39.5u to=40u
let rail_idle_mv = 1000*ri1
if ri2 > ri1
  let rail_idle_mv = 1000*ri2
end
echo "rail_idle_mv = $&rail_idle_mv"
rusage cputime
.endc
.end
