pulse: one biphasic pulse into the randles load, tph 100, tgap 4, tsh 4
.include circuits/dilstim_bias.sp
.include circuits/dilstim_dac.sp
.include circuits/dilstim_mirror.sp
.include circuits/dilstim_sink.sp
.include circuits/dilstim_bridge.sp
.include circuits/dilstim_core.sp
.include circuits/dilstim_analog.sp
.include circuits/dilstim.sp
.include benches/fixture.sp

.param code=31 tph=100 tgap=4 tsh=4

* supplies and return electrode
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vret ret_src 0 {vdd/2}
rret ret_src ret 10
xload elec load_ret randles
vmeter load_ret ret 0

* reference, clock, en and start, each through 200 ohm
xref iref 0 ref_source
xclk clk 0 clock_source
ven en_src 0 {vddl}
ren en_src en 200
cen en 0 100f
vstart start_src 0 pwl(0 0 1040.37u 0 1040.375u {vddl} 1043.37u {vddl} 1043.375u 0)
rstart start_src start 200
cstart start 0 100f

* a time point just after each clock edge where a phase can begin or end, so that the
* pin bridge resolves those edges within a nanosecond and not within a time step
vmark mark 0 pwl(0 0 1041.251u 0 1042.251u 1 1043.251u 0 1044.251u 1 1045.251u 0
+ 1046.251u 1 1047.251u 0 1048.251u 1 1049.251u 0 1050.251u 1 1051.251u 0 1052.251u 1
+ 1053.251u 0 1054.251u 1 1141.251u 0 1142.251u 1 1143.251u 0 1144.251u 1 1145.251u 0
+ 1146.251u 1 1147.251u 0 1148.251u 1 1149.251u 0 1150.251u 1 1151.251u 0 1152.251u 1
+ 1153.251u 0 1154.251u 1 1245.251u 0 1246.251u 1 1247.251u 0 1248.251u 1 1249.251u 0
+ 1250.251u 1 1251.251u 0 1252.251u 1 1253.251u 0 1254.251u 1)
rmark mark 0 1meg

xch iref elec ret clk en start vddh vddl 0 channel code={code} tph={tph} tgap={tgap} tsh={tsh}

.control
set wr_singlescale
set wr_vecnames
save i(vmeter) v(xch.xdut.cath) v(xch.xdut.anin) v(xch.xdut.anout) v(vddl)
tran 20n 1290u 1030u 100n
let i_load = i(vmeter)
let cath = v(xch.xdut.cath)
let anin = v(xch.xdut.anin)
let anout = v(xch.xdut.anout)
let vddl = v(vddl)
wrdata pulse.dat i_load cath anin anout vddl
.endc
.end
