FILEK active: active current at the typical corner, reads and writes alternating at 20 MHz
* Serves the row active_current (i_active_ua <= 150 uA at tt).
* Driven: the bench host (benches/powercycle_host.sv, schedule 1, run with the top-up logic in one
* Icarus simulation: benches/powercycle_cosim.sv) stands for the microcontroller and the supply switch,
* as in the powercycle bench: the supply's bridge ramps the source 0 to the corner's VDD in 0.5 us,
* then 0.5 Ohm of package and grid; every digital input through macro_pins.sp (dac_bridges with
* 200 ps edges at the corner's VDD, each behind 100 Ohm); IBIAS 200 nA into its pin from a source that
* follows the supply. Loads: 10 fF on each Q and on ARMED.
* Sequence: power-up; RST_N high 100 ns after VDD reaches 1.08 V; the host waits for ARMED (time-out
* 10 us after VDD reached 1.08 V); then 32 accesses at 20 MHz (50 ns cycle, inputs set 10 ns before
* CLK rises, CLK high 25 ns): a write of key word k to word k, then a read of word k, for k = 0..15, so
* that the bit lines, sense amplifiers and Q all switch.
* Measured: i_active_ua, the mean current from the supply (through a 0 V ammeter at the source) over
* the 32 access cycles, from the first CLK rise to one cycle after the 32nd, plus the 200 nA of IBIAS,
* in uA; armed_v, ARMED at the first CLK rise (the writes need it).
* Stop time 12.5 us: the host's last access ends by 12.13 us even when the wait for ARMED times out.

.include cells/filek_top.spice

.param t_stop=12.5u
.csparam vddc={vdd}

* ---- the bench host and the top-up logic, in one Icarus simulation (macro_pins.sp instantiates it)
.model bench_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/active_cosim.vvp"]

* ---- the supply: the switch's bridge ramps the source linearly, a 0 V ammeter, 0.5 Ohm of package and grid
asup [sup_d] [vsw] supply
.model supply dac_bridge out_low=0 out_high={vdd} t_rise=0.5u t_fall=1u
Vmeas vsw vsrc 0
Rsup vsrc VDD 0.5
Gib 0 IBIAS vsrc 0 {200n/vdd}

* ---- the pins' drivers and loads, and the macro
.include macro_pins.sp

* ---- solver: KLU and trtol 7, as the powercycle deck (the design failures, item 86); the pump pacer in
* macro_pins.sp keeps the step short while the oscillator runs (item 88). The configuration's .option
* line applies too.
.options klu
.tran 1n {t_stop} 0 20n

.control
set xtrtol=7
save v(ARMED) v(CLK) i(Vmeas)
run
let half = vddc/2
meas tran tfirst when v(CLK)=half rise=1
meas tran tlast when v(CLK)=half rise=32
let tend = tlast + 50n
meas tran iacc avg i(Vmeas) from=$&tfirst to=$&tend
meas tran varm find v(ARMED) at=$&tfirst
let i_active_ua = iacc*1e6 + 0.2
let armed_v = varm
echo "i_active_ua = $&i_active_ua"
echo "armed_v = $&armed_v"
rusage totcputime
.endc
.end
