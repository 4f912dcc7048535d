* ctrl: FILEK's access timing (sg13_lv): clock pulse, word-line pulse, precharge, sense enable,
* power-down gating and the write lockout.
* An access starts on CLK rising: cg = CLK and not PD (PD latched while CLK is low, so PD moving while
* CLK is high makes no runt pulse); a delay chain on cg gives the sense tap ts and the pulse end te_n.
*   WLEN  = cg . te_n . EN           (word-line pulse, 3.5 ns at ss_cold)
*   PRE_N = WLEN, buffered           (precharge off, PMOS gates high, while the pulse runs)
*   SAE   = WLEN . ts . not WE       (read only: latch when the bit lines have split)
*   WEN   = WLEN . WE . ARMED        (write only, and only once ARMED: the write lockout)
* EN, WE, A and D are sampled by the pulse: set up before CLK rises, held until the pulse ends.
* Ports (in order, all VDD domain): CLK EN WE PD ARMED (inputs), WLEN PRE_N SAE SAE_N WEN (outputs),
*   VDD VSS.
* Budget (the plan, section Blocks): access <= 4 ns at ss_cold; wake <= 50 ns (PD only gates the clock:
*   nothing restarts, the first CLK after PD falls makes a normal access).
* Loads: WLEN 4 NAND3 inputs in rowdec and 40 um of wire (10 fF); PRE_N 48 precharge gates (50 fF) and
*   100 um of wire (15 fF); SAE 16 tail switches (60 fF) plus wire; SAE_N 32 set-pair gates (35 fF);
*   WEN 32 write-stack gates (45 fF) plus wire.
.subckt ctrl CLK EN WE PD ARMED WLEN PRE_N SAE SAE_N WEN VDD VSS
* clock input: ckb and ck for the PD latch and the gate
XMNc1 ckb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ CLK input, one inverter load at the pin
XMPc1 ckb CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNc2 ck ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPc2 ck ckb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
* PD latch, transparent while CLK is low (clocked inverter in, clocked inverter feedback)
XMNl1 pdn_l PD xl1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ clocked inverter: passes not PD while CLK low
XMNl2 xl1 ckb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPl1 pdn_l ck yl1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMPl2 yl1 PD VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNl3 pdl pdn_l VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ latch loop inverter
XMPl3 pdl pdn_l VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNl4 pdn_l pdl xl4 VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ feedback clocked inverter: weak, on while CLK high
XMNl5 xl4 ck VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPl4 pdn_l ckb yl4 VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPl5 yl4 pdl VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* gated clock: cg = ck . pdn_l
XMNg1 cgn ck xg1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ NAND2
XMNg2 xg1 pdn_l VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPg1 cgn ck VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMPg2 cgn pdn_l VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNg3 cg cgn VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPg3 cg cgn VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
* delay chain: long-channel inverters (0.6 um), about 0.2 ns a stage at ss_cold; tap ts after
* stage 6 (sense), te_n after stage 13 (pulse end)
XMNd1 d1 cg VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ delay stage
XMPd1 d1 cg VDD VDD sg13_lv_pmos w=0.45u l=0.6u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNd2 d2 d1 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPd2 d2 d1 VDD VDD sg13_lv_pmos w=0.45u l=0.6u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNd3 d3 d2 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPd3 d3 d2 VDD VDD sg13_lv_pmos w=0.45u l=0.6u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNd4 d4 d3 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPd4 d4 d3 VDD VDD sg13_lv_pmos w=0.45u l=0.6u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNd5 d5 d4 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPd5 d5 d4 VDD VDD sg13_lv_pmos w=0.45u l=0.6u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNd6 d6 d5 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPd6 d6 d5 VDD VDD sg13_lv_pmos w=0.45u l=0.6u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNd7 d7 d6 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPd7 d7 d6 VDD VDD sg13_lv_pmos w=0.45u l=0.6u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNd8 d8 d7 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPd8 d8 d7 VDD VDD sg13_lv_pmos w=0.45u l=0.6u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNd9 d9 d8 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPd9 d9 d8 VDD VDD sg13_lv_pmos w=0.45u l=0.6u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNd10 d10 d9 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPd10 d10 d9 VDD VDD sg13_lv_pmos w=0.45u l=0.6u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNd11 d11 d10 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPd11 d11 d10 VDD VDD sg13_lv_pmos w=0.45u l=0.6u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNd12 d12 d11 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPd12 d12 d11 VDD VDD sg13_lv_pmos w=0.45u l=0.6u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNd13 d13 d12 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPd13 d13 d12 VDD VDD sg13_lv_pmos w=0.45u l=0.6u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
* word-line pulse WLEN = cg . te_n . EN
XMNp1 pn cg xp1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ NAND3, cg on top (the edge that starts an access)
XMNp2 xp1 d13 xp2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMNp3 xp2 EN VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMPp1 pn cg VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPp2 pn d13 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPp3 pn EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNp4 WLEN pn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ WLEN driver: 4 NAND3 inputs (5 fF) and 10 fF of wire
XMPp4 WLEN pn VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNp5 PRE_N pn VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ PRE_N driver: 65 fF in about 0.15 ns
XMPp5 PRE_N pn VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* sense enable SAE = WLEN . d6 . not WE
XMNs0 rd WE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ read = not WE
XMPs0 rd WE VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNs1 san d6 xs1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ NAND3, the tap on top (last to arrive)
XMNs2 xs1 WLEN xs2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMNs3 xs2 rd VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMPs1 san d6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPs2 san WLEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPs3 san rd VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNs4 SAE san VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ SAE driver: 16 tail switches, 75 fF
XMPs4 SAE san VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMNs5 SAE_N SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ SAE_N driver: 32 set-pair gates, 45 fF
XMPs5 SAE_N SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* write enable WEN = WLEN . WE . ARMED (the write lockout)
XMNw1 wn WLEN xw1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ NAND3
XMNw2 xw1 WE xw2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMNw3 xw2 ARMED VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMPw1 wn WLEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPw2 wn WE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPw3 wn ARMED VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNw4 WEN wn VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ WEN driver: 32 write-stack gates, 55 fF
XMPw4 WEN wn VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* estimated wire loads on the long control nets (the columns span about 60 um)
XCw1 PRE_N VSS cparasitic c=15f
XCw2 SAE VSS cparasitic c=15f
XCw3 SAE_N VSS cparasitic c=15f
XCw4 WEN VSS cparasitic c=15f
XCw5 WLEN VSS cparasitic c=10f
.ends ctrl
