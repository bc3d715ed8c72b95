collapse: vddl falls to zero 50 us into CATH and stays down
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

.param code=31 tph=100 tgap=4 tsh=4

vddh vddh 0 {vdd}
vddl vddl 0 pwl(0 {vddl} 103u {vddl} 108u 0)
vret ret_src 0 {vdd/2}
rret ret_src ret 10
* the channel's ret lead carries the short's current, which returns charge already delivered
vshort ret_pin ret 0
xload elec load_ret randles
xop_short elec ret 0 op_short
vmeter load_ret ret 0
xref iref 0 ref_source
* the clock comes from the logic domain and collapses with vddl
xclk clk vddl 0 clock_on_supply
ven en_src 0 {vddl}
ren en_src en 200
cen en 0 100f
vstart start_src 0 pwl(0 0 48.37u 0 48.375u {vddl} 51.37u {vddl} 51.375u 0)
rstart start_src start 200
cstart start 0 100f

xch iref elec ret_pin clk en start vddh vddl 0 channel code={code} tph={tph} tgap={tgap} tsh={tsh}


* KLU: a pulse run at tt took 22 % less time than with the default sparse solver
.options klu
.control
set wr_singlescale
set wr_vecnames
save i(vmeter) i(vshort) v(elec) v(ret) v(vddl)
* trtol stays at the 1 that ngspice sets for XSPICE A devices: the late charge is read from
* the step at which the pin bridges see the detector, and 3 moved it by 41 pC at tt
tran 50n 1158u 38u 200n
let i_load = i(vmeter)
let i_short = i(vshort)
let elec_ret = v(elec) - v(ret)
let vddl = v(vddl)
wrdata collapse.dat i_load i_short elec_ret vddl
.endc
.end
