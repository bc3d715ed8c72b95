output: sink and source current against the electrode voltage, full scale
.include circuits/dilstim_bias.sp
.include circuits/dilstim_dac.sp
.include circuits/dilstim_mirror.sp
.include circuits/dilstim_sink.sp
.include circuits/dilstim_bridge.sp
.include circuits/dilstim_core.sp
.include circuits/dilstim_analog.sp
.include benches/fixture.sp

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

* one electrode for both channels, each through its own meter, ramped slowly from 0.1 V
* to vddh - 0.1 V from 10 us on: at 28 mV/us (vddh 3.0 V) the output capacitance adds
* a few nA at most
velec elec 0 pwl(0 0.1 10u 0.1 110u {vdd - 0.1})
vmeter_sink elec elec_sink 0
vmeter_source elec elec_source 0

xref_sink iref_sink 0 ref_source
xsink iref_sink elec_sink ret high high high high high to from from low high vddh vddh ok_sink vbn_sink
+ ota_sink ota_sink vddh vddl 0 dilstim_analog
xref_source iref_source 0 ref_source
xsource iref_source elec_source ret high high high high high from to to low high vddh vddh ok_source vbn_source
+ ota_source ota_source vddh vddl 0 dilstim_analog


.csparam mid_at = {10u + 100u*(vdd/2 - 0.1)/(vdd - 0.2)}

.options klu
.control
set wr_singlescale
set wr_vecnames
save v(elec) i(vmeter_sink) i(vmeter_source)
tran 50n 110u 10u 200n
* currents into the electrode, anodic positive
let v_elec = v(elec)
let i_sink = -i(vmeter_sink)
let i_source = -i(vmeter_source)
wrdata output.dat v_elec i_sink i_source
meas tran i_sink_mid find i_sink at=$&mid_at
meas tran i_source_mid find i_source at=$&mid_at
let sink_ua = -i_sink_mid*1e6
let source_ua = i_source_mid*1e6
echo "sink_mid_ua = $&sink_ua"
echo "source_mid_ua = $&source_ua"
.endc
.end
