* bias: FILEK's bias from the IBIAS pin (sg13_lv).
* IBIAS (200 nA pushed into the pin) flows into a diode-connected NMOS of four fingers; one matched
* finger mirrors a quarter of it: IBCMP, a drain that sinks the comparator's 50 nA.
* Ports (in order): IBIAS (in, 200 nA into the pin), IBCMP (out, mirror drain sinking 50 nA, compliant
*   down to 0.3 V), VSS.
* Budget (the plan, section Blocks): what it turns off in PD restarts inside the wake budget. It turns
*   nothing off: IBCMP stays alive in PD (the comparator runs), and the diode carries the pin's 200 nA
*   in every mode. The sense amplifiers take no bias: they are clocked latches whose tail is SAE's switch
*   (a mirror-fed tail would need about 20 uA a column, 100x the pin current, to latch within 1 ns).
* Sizes: 2 um long for output resistance and matching at 50 nA (weak inversion, Vdsat about 0.1 V);
*   fingers 0.5 um wide, the same in diode and mirror, so the 1:4 ratio is a finger count.
.subckt bias IBIAS IBCMP VSS
XMN1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=4 ad=0.34p as=0.34p pd=4.68u ps=4.68u $ diode, 4 fingers of 0.5/2
XMN2 IBCMP IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ mirror, 1 finger: 50 nA
* the IBIAS node runs about 50 um to the pin: 8 fF of wire
XCw1 IBIAS VSS cparasitic c=8f
.ends bias
