FILEK active: active current at the typical corner, reads and writes alternating at 20 MHz
* Serves the row active_current (i_active_ua <= 150 uA at tt).
* Driven: VDD from a PWL source behind 0.5 Ohm, ramped to vdd in t_up = 1 us; every digital input from the
* stimulus file tests/cases/active.vec (written by benches/powercycle_vec.py from this deck's schedule)
* through XSPICE dac_bridges with 200 ps edges at the corner's VDD, each behind 100 Ohm; IBIAS 200 nA
* pushed into its pin. Loads: 10 fF on each Q and on ARMED.
* Sequence: power-up, RST_N high at t_rst, arming (the pump runs, then stops); from t_act, 32 accesses:
* a write of new data to word k, then a read of word k, for k = 0..15.
* Measured: i_active_ua, the mean current from the VDD source over the 32 accesses (1.6 us) plus the
* 200 nA of IBIAS, in uA; armed_v, ARMED at the start of the accesses (the writes need it); i_idle_ua,
* the mean VDD current over the 0.5 us before them (pump stopped, no access), for comparison.

.include cells/filek_top.spice

.param t_up=1u t_rst=1.2u t_act=6u
* the source, ramped in 2 ns segments (tests/cases/active_supply.sp, written by benches/powercycle_vec.py)
.include ../tests/cases/active_supply.sp
Rsup vsrc VDD 0.5
Iib 0 IBIAS 200n

asrc [clk_d en_d we_d a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d
+ d11_d d12_d d13_d d14_d d15_d pd_d rstn_d] stim
.model stim d_source input_file="$ROOT/tests/cases/active.vec"
.include macro_pins.sp

.tran 1n 7.7u 0 20n
.save v(ARMED) i(Vsup)
.meas tran iacc avg i(Vsup) from=6u to=7.6u
.meas tran iidle avg i(Vsup) from=5.5u to=6u
.meas tran armed_v find v(ARMED) at=6u
.meas tran i_active_ua param='-iacc*1e6 + 0.2'
.meas tran i_idle_ua param='-iidle*1e6'
.end
