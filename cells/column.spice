* column: one column of FILEK's core: precharge, write driver, latch sense amplifier, output latch.
* Ports (in order, all VDD domain):
*   BL BLB  the column's bit lines (to the array)
*   PRE_N   precharge, active low (low while no access pulse runs)
*   SAE     sense enable, high for the latch phase of a read; SAE_N its complement
*   WEN     write enable, high during a write pulse (already gated by ARMED in ctrl)
*   D       write data in;  Q  read data out (held until the next read)
*   ERASE   erase rail: its NMOS shorts the output latch so no key bit survives power loss
*   VDD VSS
* Budget (the plan, section Blocks): bit-line split >= 100 mV before SAE; latch <= 1 ns.
* The sense amplifier is a cross-coupled latch directly on the bit lines (no isolation): SAE switches
* its tail, the lower line is pulled to 0 and the cell's own data is restored through the open word
* line. The output latch is set through PMOS pairs gated by the discharged line and SAE_N, so it only
* changes in the latch phase of a read. In power-down the precharge is off (ctrl) and only the
* sense amplifier's pull-up pair, a keeper, holds the higher line of each column at VDD: a header that
* released the pair too (on only while SAE_N is low) left its source node floating between reads,
* and the whole circuit stopped at the sense phase of a read at ss_cold and sf_cold (docs/failures.md,
* item 100), so it is not taken (review of the first landing, RV-5: the array's leakage stays
* pending). No bias current: SAE's switch is the tail (a mirror-fed tail
* would need about 20 uA a column to latch in 1 ns, see the bias block's header).
.subckt column BL BLB PRE_N SAE SAE_N WEN D Q ERASE VDD VSS
* precharge and equalise: 16 cells' lines (about 12 fF) to VDD well inside the 20 MHz half period
XMP1 BL PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ precharge BL
XMP2 BLB PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ precharge BLB
XMP3 BL PRE_N BLB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ equaliser
* write driver: two-high NMOS stacks pull the line opposite the data to 0 against the precharge-off
* lines and the cell's weak 0.15/0.6 pull-up
XMN1 dn D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ data inverter
XMP4 dn D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ data inverter
XMN2 BL WEN wa VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ D=0 pulls BL low: 0.8 um stack, BL to 0 in 0.3 ns
XMN3 wa dn VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ D=0 pulls BL low
XMN4 BLB WEN wb VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ D=1 pulls BLB low
XMN5 wb D VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ D=1 pulls BLB low
* latch sense amplifier on the bit lines: NMOS pair 1.0/0.25 for a mismatch offset well under the
* 100 mV split; its tail switch discharges the lower line (12 fF) in about 0.3 ns at ss_cold
XMN6 BL BLB st VSS sg13_lv_nmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ SA pair
XMN7 BLB BL st VSS sg13_lv_nmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ SA pair
XMN8 st SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ SA tail switch, shared by both sides
XMP5 BL BLB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ SA pull-up pair: holds the high line at VDD
XMP6 BLB BL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ SA pull-up pair
* output latch (lq = data, lqb): weak long-L inverters, overwritten by the set pairs in SAE
XMN9 lq lqb VSS VSS sg13_lv_nmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak latch: set pairs win by 4x
XMP7 lq lqb VDD VDD sg13_lv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak latch
XMN10 lqb lq VSS VSS sg13_lv_nmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak latch
XMP8 lqb lq VDD VDD sg13_lv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak latch
* set pairs: BLB low (cell holds 1) pulls lq up; BL low pulls lqb up; only while SAE_N is low
XMP9 sa SAE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ set lq: gated by SAE_N
XMP10 lq BLB sa VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ set lq when BLB falls
XMP11 sb SAE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ set lqb: gated by SAE_N
XMP12 lqb BL sb VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ set lqb when BL falls
* erase device of the output latch: 4x the latch's NMOS, shorts lq to lqb when ERASE rises
XMN11 lq ERASE lqb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ erase: beats the 0.15/0.4 latch
* output buffer: drives Q's pin load (about 10 fF) in about 0.1 ns
XMN12 Q lqb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ Q driver
XMP13 Q lqb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ Q driver
* estimated wire loads: internal set and latch nets are short (a few um)
.ends column
