vddh_late: vddl, en and the clock up from zero, a start, and vddh with ret only later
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

* review case R17: the start at 48 us comes while vddh is still at 0, and vddh and ret ramp
* in from 55 to 65 us. The channel must ignore the start, run no phase once vddh arrives,
* and leave the electrode at ret
.param code=31 tph=100 tgap=4 tsh=4

vddh vddh 0 pwl(0 0 55u 0 65u {vdd})
vddl vddl 0 pwl(0 0 10u {vddl})
vret ret_src 0 pwl(0 0 55u 0 65u {vdd/2})
rret ret_src ret 10
* the channel's ret lead carries the short's current
vshort ret_pin ret 0
xload elec load_ret randles
vmeter load_ret ret 0
xref iref 0 ref_source
* the clock and en come from the logic supply and rise with it
xclk clk vddl 0 clock_on_supply
ren vddl en 200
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
tran 50n 1100u 0 250n uic
let i_load = i(vmeter)
let i_short = i(vshort)
let elec_ret = v(elec) - v(ret)
let vddh = v(vddh)
let vddl = v(vddl)
let vddl_ok = v(xch.xdut.vddl_ok)
let cath = v(xch.xdut.cath)
wrdata vddh_late.dat i_load i_short elec_ret vddh vddl vddl_ok cath
.endc
.end
