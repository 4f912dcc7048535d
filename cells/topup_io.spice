* topup_io: the kit standard cells between the top-up logic and the analog blocks.
* The logic (rtl/topup.sv) runs in the whole-circuit decks through ngspice's d_cosim; its bridges meet
* the analog blocks only through these buffers, so the oscillator, the doubler and the control see real
* edges and the comparator and oscillator see a real standard-cell input load. In silicon the
* synthesised logic drives these same nets from sg13g2 cells of the same sizes.
* Ports (all VDD domain):
*   OSC_EN_L  in   logic's oscillator enable (from the logic)
*   ARMED_L   in   logic's ARMED (from the logic)
*   RST_N     in   the macro's reset pin
*   CMP       in   comparator output (one buffer input is the comparator's whole load)
*   PH1       in   oscillator phase 1 (one buffer input, the logic's clock load)
*   OSC_EN    out  to osc and doubler
*   ARMED     out  to ctrl (write lockout) and the ARMED pin
*   RST_L     out  reset into the logic
*   CMP_L     out  comparator into the logic
*   PH1_L     out  clock into the logic
*   VDD VSS
* Budget: none of its own; it loads PH1 and CMP with one buf_1 input each (about 2 fF).
.subckt topup_io OSC_EN_L ARMED_L RST_N CMP PH1 OSC_EN ARMED RST_L CMP_L PH1_L VDD VSS
* buf_2 for OSC_EN: it fans out to the oscillator's enable and the doubler's switch control.
Xosc OSC_EN OSC_EN_L VDD VSS sg13g2_buf_2
* buf_4 for ARMED: it drives the control block and the macro's output pin (about 20 fF).
Xarm ARMED ARMED_L VDD VSS sg13g2_buf_4
* buf_1 on each input into the logic: the smallest cell, the lightest load on the analog outputs.
Xrst RST_L RST_N VDD VSS sg13g2_buf_1
Xcmp CMP_L CMP VDD VSS sg13g2_buf_1
Xph1 PH1_L PH1 VDD VSS sg13g2_buf_1
* estimated wires: 20 um of Metal2 from the logic to each analog block, about 3 fF each
XCw1 OSC_EN VSS cparasitic c=3f
XCw2 ARMED VSS cparasitic c=3f
XCw3 CMP_L VSS cparasitic c=2f
XCw4 PH1_L VSS cparasitic c=2f
.ends topup_io
