* bitcell7: FILEK's 7-transistor bit cell (sg13_lv).
* A 6T SRAM cell plus one NMOS erase device between its storage nodes q and qb, gate on ERASE:
* when the secure supply raises ERASE after power loss, the device shorts q to qb and the cell forgets
* its bit (the security-SRAM erase, after Yu Kai et al., "Security strategy of powered-off SRAM for
* resisting physical attack to data remanence").
* Ports (VDD domain; ERASE is the internal erase rail, 0 V in use, up to 1.32 V while erasing):
*   BL BLB  bit lines        WL  word line        ERASE  erase rail (gate of the erase device)
*   VDD VSS supplies
* Budget (the plan, section Blocks): read SNM mean-3sigma >= 100 mV at every corner, erase device off;
* |q-qb| < 50 mV in <= 50 ns once ERASE is up at ss_cold; and (the interface contract) equalised with
* VDD held at 1.0 V and ERASE at 1.0 V at every corner with mismatch.
* Sizing: at the equalised point q = qb = Vm (about 0.45 V at VDD 1.0 V) the erase device has
* Vgs = ERASE - Vm and a body bias of Vm, while the pull-downs have Vgs = Vm: the erase device starts
* a body effect (about 80 mV) behind, in moderate inversion, so every 10x of W/L in its favour buys only
* about 65 mV of ERASE at -40 C. Hence a wide, minimum-length erase device against long, narrow latch
* devices (low loop gain at Vm, and larger area for matching), and a very weak pull-up (lower Vm).
* Junction areas: width times a 0.34 um contacted diffusion.
.subckt bitcell7 BL BLB WL ERASE VDD VSS
* pull-downs: W/L 0.75, 4x the access device's 0.19 (read beta ratio for SNM); long for matching and
* for a low loop gain at Vm against the erase device
XMN1 q  qb VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN2 qb q  VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* pull-ups: minimum width, 0.6 um long: weaker than the access device so a write flips the cell at
* sf_cold, and lowers Vm for the erase device; longer (0.8 um) cost 35 mV of SNM at fs_hot
XMP1 q  qb VDD VDD sg13_lv_pmos w=0.15u l=0.6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP2 qb q  VDD VDD sg13_lv_pmos w=0.15u l=0.6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* access devices: W/L 0.19 so the bit line disturbs the low node little on a read (SNM); still a few
* uA of read current, a 100 mV split on a 16-cell bit line in well under a ns
XMA1 BL  WL q  VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMA2 BLB WL qb VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* erase device: W/L 6, 8x a pull-down; equalises down to ERASE 0.975 V at ss_cold and sf_cold with
* mismatch (1.0 um wide bought no lower level); wider loads the ERASE rail (0.5 pF for 256 cells)
XME  q  ERASE qb VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
.ends bitcell7

* bitcell7_half: one half of bitcell7 with its feedback loop opened, for the read static noise margin
* bench only (Seevinck's series noise sources go between the two halves). Same devices and sizes as
* one side of bitcell7: keep the two in step. The bench places the erase device across the two
* outputs. Ports: IN (gate of the inverter), OUT (its storage node), BL, WL, VDD, VSS.
.subckt bitcell7_half IN OUT BL WL VDD VSS
XMN OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP OUT IN VDD VDD sg13_lv_pmos w=0.15u l=0.6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMA BL WL OUT VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends bitcell7_half
