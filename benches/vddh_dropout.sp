vddh_dropout: vddh and ret fall out 50 us into CATH and come back
.include circuits/dilstim_bias.sp
.include circuits/dilstim_dac.sp
.include circuits/dilstim_mirror.sp
.include circuits/dilstim_sink.sp
.include circuits/dilstim_bridge.sp
.include circuits/dilstim_core.sp
.include benches/clock_detector_running.sp
.include circuits/dilstim_vhdet.sp
.include circuits/dilstim_analog.sp
.include circuits/dilstim.sp
.include benches/seq_wake32.sp
.include benches/fixture.sp

* vddh falls to 0 from 103 to 108 us, stays out for 10 us and is back at 123 us, with vddl,
* en and the clock running throughout. The phase must end as vddh passes the vddh
* detector's trip, and nothing may run once vddh is back
.param code=31 tph=100 tgap=4 tsh=4

vddh vddh 0 pwl(0 {vdd} 103u {vdd} 108u 0 118u 0 123u {vdd})
vddl vddl 0 {vddl}
vret ret_src 0 pwl(0 {vdd/2} 103u {vdd/2} 108u 0 118u 0 123u {vdd/2})
rret ret_src ret 10
* the channel's ret lead carries the short's current, which returns charge already delivered
vshort ret_pin ret 0
xload elec load_ret randles
xop_short elec ret 0 op_short
vmeter load_ret ret 0
xref iref 0 ref_source
xclk clk 0 clock_source
ven en_src 0 {vddl}
ren en_src en 200
cen en 0 100f
vstart start_src 0 pwl(0 0 48.37u 0 48.375u {vddl} 51.37u {vddl} 51.375u 0)
rstart start_src start 200
cstart start 0 100f

xch iref elec ret_pin clk en start vddh vddl 0 channel code={code} tph={tph} tgap={tgap} tsh={tsh}

.options klu
.control
set wr_singlescale
set wr_vecnames
save i(vmeter) i(vshort) v(elec) v(ret) v(vddh) v(vddl) v(xch.xdut.vddl_ok) v(xch.xdut.cath)
set xtrtol=3
tran 50n 1158u 38u 250n
let i_load = i(vmeter)
let i_short = i(vshort)
let elec_ret = v(elec) - v(ret)
let vddh = v(vddh)
let vddl = v(vddl)
let vddl_ok = v(xch.xdut.vddl_ok)
let cath = v(xch.xdut.cath)
wrdata vddh_dropout.dat i_load i_short elec_ret vddh vddl vddl_ok cath
.endc
.end
