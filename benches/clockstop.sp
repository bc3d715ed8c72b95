clockstop: the clock stops 50 us into CATH or ANOD with en high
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
.include circuits/dilstim.sp
.include benches/seq_wake32.sp
.include benches/fixture.sp

.param code=31 tph=60 tgap=4 tsh=4
* the clock's last edge, 50 us into CATH (103) or ANOD (167); a row sets it through
* at = {stop_us = [...]}
.param stop_us=103
* 40 us after the stop shows any source left on; the short's return is not counted
.csparam record_end = {stop_us*1u + 40u}

vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vret ret_src 0 {vdd/2}
rret ret_src ret 10
* the channel's ret lead carries the short's current, which returns charge already delivered
vshort ret_pin ret 0
xload elec load_ret randles
xop_short elec ret 0 op_short
vmeter load_ret ret 0
xref iref 0 ref_source
xclk clk 0 clock_source stop={stop_us*1u}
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
save i(vmeter) i(vshort) v(clk) v(vddl) v(xch.xdut.vddl_ok) v(xch.xdut.cath) v(xch.xdut.anout)
* the pin bridges and the sequencer are XSPICE A devices, for which ngspice lowers trtol
* from 7 to 1 for the whole circuit; at 3 the run is faster, and doc/design_notes.rst lists
* what each figure moved
set xtrtol=3
tran 50n $&record_end 38u 200n
let i_load = i(vmeter)
let i_short = i(vshort)
let clk = v(clk)
let vddl = v(vddl)
let vddl_ok = v(xch.xdut.vddl_ok)
let cath = v(xch.xdut.cath)
let anout = v(xch.xdut.anout)
wrdata clockstop.dat i_load i_short clk vddl vddl_ok cath anout
.endc
.end
