model_states: sink and source current at two electrode voltages, and the short's resistance
.include circuits/dilstim_bias.sp
.include circuits/dilstim_dac.sp
.include circuits/dilstim_mirror.sp
.include circuits/dilstim_sink.sp
.include circuits/dilstim_bridge.sp
.include circuits/dilstim_core.sp
.include circuits/dilstim_analog.sp
.include benches/fixture.sp

* the electrode swings about 0.62 V either side of mid-rail at full scale into the bench load
.param swing=0.62

vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vret ret_src 0 {vdd/2}
rret ret_src ret 10

vhigh high_src 0 {vddl}
rhigh high_src high 1k
vlow low_src 0 0
rlow low_src low 1k

* each state is reached from the opposite one at 2 us, as the compliance bench does
vto to_src 0 pwl(0 0 2u 0 2.005u {vddl})
rto to_src to 1k
vfrom from_src 0 pwl(0 {vddl} 2u {vddl} 2.005u 0)
rfrom from_src from 1k

* sink and source each held at mid-rail, then moved to their swing at 8 us
xref_sink iref_sink 0 ref_source
velec_sink elec_sink 0 pwl(0 {vdd/2} 8u {vdd/2} 8.05u {vdd/2 - swing})
xsink iref_sink elec_sink ret high high high high high to from from low high vddh vddh ok_sink vbn_sink
+ ota_sink ota_sink vddh vddl 0 dilstim_analog
xref_source iref_source 0 ref_source
velec_source elec_source 0 pwl(0 {vdd/2} 8u {vdd/2} 8.05u {vdd/2 + swing})
xsource iref_source elec_source ret high high high high high from to to low high vddh vddh ok_source vbn_source
+ ota_source ota_source vddh vddl 0 dilstim_analog

* short, DAC off, on a return of its own so that its current does not move ret
vret_short ret_short_src 0 {vdd/2}
rret_short ret_short_src ret_short 10
xref_short iref_short 0 ref_source
velec_short elec_short 0 {vdd/2 + 0.05}
xshort iref_short elec_short ret_short low low low low low low low low to high vddh vddh ok_short vbn_short
+ ota_short ota_short vddh vddl 0 dilstim_analog


.options klu
.control
save i(velec_sink) i(velec_source) i(velec_short) v(elec_sink) v(elec_source) v(elec_short) v(ret_short)
tran 20n 14u 0 100n
meas tran i_sink_mid avg i(velec_sink) from=6u to=8u
meas tran i_sink_swing avg i(velec_sink) from=12u to=14u
meas tran v_sink_mid avg v(elec_sink) from=6u to=8u
meas tran v_sink_swing avg v(elec_sink) from=12u to=14u
meas tran i_source_mid avg i(velec_source) from=6u to=8u
meas tran i_source_swing avg i(velec_source) from=12u to=14u
meas tran v_source_mid avg v(elec_source) from=6u to=8u
meas tran v_source_swing avg v(elec_source) from=12u to=14u
meas tran i_short avg i(velec_short) from=12u to=14u
meas tran v_short avg v(elec_short) from=12u to=14u
meas tran v_ret_short avg v(ret_short) from=12u to=14u
* i_ref is the current into the electrode (anodic positive) at the reference point, mid-rail
* for the sink and the source and ret for the short, where it is zero; di and dv are the
* moves of current and electrode voltage from there. echo prints six digits, so the
* differences are taken here
let di_sink = i_sink_swing - i_sink_mid
let dv_sink = v_sink_swing - v_sink_mid
let di_source = i_source_swing - i_source_mid
let dv_source = v_source_swing - v_source_mid
let dv_short = v_short - v_ret_short
echo "state i_ref di dv v_ref" > model_states.dat
echo "0 $&i_sink_mid $&di_sink $&dv_sink $&v_sink_mid" >> model_states.dat
echo "1 $&i_source_mid $&di_source $&dv_source $&v_source_mid" >> model_states.dat
echo "2 0 $&i_short $&dv_short $&v_ret_short" >> model_states.dat
.endc
.end
