standby: en low with the clock running, supply current and the reference pin
.include circuits/dilstim_bias.sp
.include circuits/dilstim_dac.sp
.include circuits/dilstim_mirror.sp
.include circuits/dilstim_sink.sp
.include circuits/dilstim_bridge.sp
.include circuits/dilstim_core.sp
.include circuits/dilstim_clkdet.sp
.include circuits/dilstim_clock_detector.sp
.include circuits/dilstim_vhdet.sp
.include circuits/dilstim_analog.sp
.include circuits/dilstim_gl.sp
* the product sequencer, typed out of the flow's routed netlist by make gate
.include build/gate/dilstim_seq.sp
.include benches/fixture.sp
.include benches/fixture_gate.sp

vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vret ret_src 0 {vdd/2}
rret ret_src ret 10
xload elec ret randles
xref iref_src 0 ref_source
viref iref_src iref 0
xclk clk 0 clock_stepped
ren en 0 200
cen en 0 100f
rstart start 0 200
cstart start 0 100f

xch iref elec ret clk en start vddh vddl 0 channel


* KLU: a pulse run at tt took 22 % less time than with the default sparse solver
.options klu
.control
* a failed operating point would fall back to a transient one, so the current is read from a transient
save i(vddh) i(vddl) i(viref) v(iref)
tran 20n 40u 0 100n
meas tran i_high avg i(vddh) from=20u to=40u
meas tran i_low avg i(vddl) from=20u to=40u
meas tran i_ref avg i(viref) from=20u to=40u
meas tran v_ref max v(iref) from=0 to=40u
let standby = -(i_high + i_low)*1e6
let high_ua = -i_high*1e6
let low_ua = -i_low*1e6
let ref_ua = i_ref*1e6
echo "standby_ua = $&standby"
echo "i_vddh_ua = $&high_ua"
echo "i_vddl_ua = $&low_ua"
echo "i_iref_ua = $&ref_ua"
echo "v_iref_max = $&v_ref"
.endc
.end
