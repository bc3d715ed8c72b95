compliance: sink and source current with the electrode 0.7 V from either rail, against mid-rail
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

* full-scale code and en on both channels
vhigh high_src 0 {vddl}
rhigh high_src high 1k
vlow low_src 0 0
rlow low_src low 1k

* each phase is reached from the opposite state at 5 us: the sink from the
* anodic state, the source from the cathodic one
vto to_src 0 pwl(0 0 5u 0 5.005u {vddl})
rto to_src to 1k
vfrom from_src 0 pwl(0 {vddl} 5u {vddl} 5.005u 0)
rfrom from_src from 1k

* sink at the three electrode points
xref_sink_low iref_sink_low 0 ref_source
velec_sink_low elec_sink_low 0 {0.7}
xsink_low iref_sink_low elec_sink_low ret high high high high high to from from low high vddh vddh ok_sink_low vbn_sink_low
+ ota_sink_low ota_sink_low vddh vddl 0 dilstim_analog
xref_sink_mid iref_sink_mid 0 ref_source
velec_sink_mid elec_sink_mid 0 {vdd/2}
xsink_mid iref_sink_mid elec_sink_mid ret high high high high high to from from low high vddh vddh ok_sink_mid vbn_sink_mid
+ ota_sink_mid ota_sink_mid vddh vddl 0 dilstim_analog
xref_sink_high iref_sink_high 0 ref_source
velec_sink_high elec_sink_high 0 {vdd-0.7}
xsink_high iref_sink_high elec_sink_high ret high high high high high to from from low high vddh vddh ok_sink_high vbn_sink_high
+ ota_sink_high ota_sink_high vddh vddl 0 dilstim_analog

* source at the three electrode points
xref_source_low iref_source_low 0 ref_source
velec_source_low elec_source_low 0 {0.7}
xsource_low iref_source_low elec_source_low ret high high high high high from to to low high vddh vddh ok_source_low vbn_source_low
+ ota_source_low ota_source_low vddh vddl 0 dilstim_analog
xref_source_mid iref_source_mid 0 ref_source
velec_source_mid elec_source_mid 0 {vdd/2}
xsource_mid iref_source_mid elec_source_mid ret high high high high high from to to low high vddh vddh ok_source_mid vbn_source_mid
+ ota_source_mid ota_source_mid vddh vddl 0 dilstim_analog
xref_source_high iref_source_high 0 ref_source
velec_source_high elec_source_high 0 {vdd-0.7}
xsource_high iref_source_high elec_source_high ret high high high high high from to to low high vddh vddh ok_source_high vbn_source_high
+ ota_source_high ota_source_high vddh vddl 0 dilstim_analog


* KLU: a pulse run at tt took 22 % less time than with the default sparse solver
.options klu
.control
save i(velec_sink_low) i(velec_sink_mid) i(velec_sink_high) i(velec_source_low) i(velec_source_mid) i(velec_source_high)
tran 20n 30u 0 100n
meas tran i_sink_low avg i(velec_sink_low) from=25u to=30u
meas tran i_sink_mid avg i(velec_sink_mid) from=25u to=30u
meas tran i_sink_high avg i(velec_sink_high) from=25u to=30u
meas tran i_source_low avg i(velec_source_low) from=25u to=30u
meas tran i_source_mid avg i(velec_source_mid) from=25u to=30u
meas tran i_source_high avg i(velec_source_high) from=25u to=30u
echo "phase point current" > compliance.dat
echo "0 -1 $&i_sink_low" >> compliance.dat
echo "0 0 $&i_sink_mid" >> compliance.dat
echo "0 1 $&i_sink_high" >> compliance.dat
echo "1 -1 $&i_source_low" >> compliance.dat
echo "1 0 $&i_source_mid" >> compliance.dat
echo "1 1 $&i_source_high" >> compliance.dat
.endc
.end
