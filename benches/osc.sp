FILEK osc bench: start-up, frequency, non-overlap and stopped state of the phases
* Drives: OSC_EN from a kit sg13g2_buf_1 whose input is a PULSE (100 ps edges): on at 50 ns, off at
*   1.65 us. GUARD (VSTORE domain) held low through 10 kOhm. Supply VDD = {vdd} (the corner's).
* Loads: PH1 and PH2 drive the real doubler (its input inverters, with Cfly, switch and Cstore
*   pumping into a 42 MOhm (50 nA) power-down load); PH1 also drives one sg13g2_buf_1 input (the
*   top-up logic's clock).
* Measures (ns, MHz, mV):
*   t_start_ns   from OSC_EN rising through VDD/2 until both phases have made a full-swing rising
*                edge (above 0.9 VDD); the row osc_startup (<= 200 ns)
*   freq_mhz     over 10 periods of PH1 (3rd to 13th rising edge); budget 10 to 20 MHz
*   nonoverlap_ns  smallest gap at VDD/2 between one phase falling and the other rising, over six
*                gaps (cycles 3 to 5); budget 0.3 to 1 ns
*   ph1_stop_mv, ph2_stop_mv  highest level of each phase from 50 ns to 350 ns after OSC_EN falls
*                (both low when stopped)
.include cells/osc.spice
.include cells/doubler.spice
.csparam vsup={vdd}
VDD VDD 0 {vdd}
VSS VSS 0 0
VENS ENS 0 PULSE(0 {vdd} 50n 100p 100p 1.6u 4u)
Xen EN ENS VDD VSS sg13g2_buf_1
VGS GS 0 0
RG GS GUARD 10k
Xo EN PH1 PH2 VDD VSS osc
Xd PH1 PH2 EN GUARD VSTORE VDD VSS doubler
Xl PH1_L PH1 VDD VSS sg13g2_buf_1
RL VSTORE VSS 42meg
* The doubler's tops, gate-pump tops and switch-gate latch have no DC path but off devices: start them
* at a defined state (pump idle, switch open, VSTORE precharged) so the operating point converges.
.ic v(xd.t1)={vdd} v(xd.t2)={vdd} v(xd.g1)={vdd} v(xd.g2)={vdd} v(xd.vp)={vdd}
.ic v(VSTORE)={vdd-0.5} v(xd.swg)={vdd-0.5} v(xd.swb)=0
.save v(EN) v(PH1) v(PH2)
.control
tran 0.1n 2u
let vh = 0.5*vsup
let v9 = 0.9*vsup
meas tran ten when v(EN)=$&vh rise=1
meas tran tp1 when v(PH1)=$&v9 rise=1
meas tran tp2 when v(PH2)=$&v9 rise=1
let tlast = (tp1 + tp2 + abs(tp1 - tp2))/2
let t_start_ns = (tlast - ten)*1e9
meas tran ta when v(PH1)=$&vh rise=3
meas tran tb when v(PH1)=$&vh rise=13
let freq_mhz = 10/(tb - ta)/1e6
meas tran f3 when v(PH1)=$&vh fall=3
meas tran r3 when v(PH2)=$&vh rise=3
meas tran q3 when v(PH2)=$&vh fall=3
meas tran s4 when v(PH1)=$&vh rise=4
meas tran f4 when v(PH1)=$&vh fall=4
meas tran r4 when v(PH2)=$&vh rise=4
meas tran q4 when v(PH2)=$&vh fall=4
meas tran s5 when v(PH1)=$&vh rise=5
meas tran f5 when v(PH1)=$&vh fall=5
meas tran r5 when v(PH2)=$&vh rise=5
meas tran q5 when v(PH2)=$&vh fall=5
meas tran s6 when v(PH1)=$&vh rise=6
let g1 = r3 - f3
let g2 = s4 - q3
let g3 = r4 - f4
let g4 = s5 - q4
let g5 = r5 - f5
let g6 = s6 - q5
let m12 = (g1 + g2 - abs(g1 - g2))/2
let m34 = (g3 + g4 - abs(g3 - g4))/2
let m56 = (g5 + g6 - abs(g5 - g6))/2
let m14 = (m12 + m34 - abs(m12 - m34))/2
let nonoverlap_ns = 1e9*(m14 + m56 - abs(m14 - m56))/2
let gmax12 = (g1 + g2 + abs(g1 - g2))/2
let gmax34 = (g3 + g4 + abs(g3 - g4))/2
let gmax56 = (g5 + g6 + abs(g5 - g6))/2
let gmax14 = (gmax12 + gmax34 + abs(gmax12 - gmax34))/2
let gap_max_ns = 1e9*(gmax14 + gmax56 + abs(gmax14 - gmax56))/2
meas tran toff when v(EN)=$&vh fall=1
let w0 = toff + 50n
let w1 = toff + 350n
meas tran p1s max v(PH1) from=$&w0 to=$&w1
meas tran p2s max v(PH2) from=$&w0 to=$&w1
let ph1_stop_mv = p1s*1000
let ph2_stop_mv = p2s*1000
echo "t_start_ns = $&t_start_ns"
echo "freq_mhz = $&freq_mhz"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "ph1_stop_mv = $&ph1_stop_mv"
echo "ph2_stop_mv = $&ph2_stop_mv"
rusage time
.endc
.end
