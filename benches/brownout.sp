brownout: vddl sags to vhold 50 us into CATH and stays there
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

* vhold spans the band between the vddl detector's trip and the shifters' limits (review
* case R12); a row sets it through at = {vhold = [...]}. A sag of 5 us lets the logic's
* clear turn the switches off while the shifters still flip. A fast sag to below every
* shifter's limit leaves that to the force path alone (review case R20)
.param code=31 tph=100 tgap=4 tsh=4 vhold=1.15 sag=5u

vddh vddh 0 {vdd}
vddl vddl 0 pwl(0 {vddl} 103u {vddl} {103u + sag} {vhold})
vret ret_src 0 {vdd/2}
rret ret_src ret 10
* the channel's ret lead carries the short's current, which returns charge already delivered
vshort ret_pin ret 0
xload elec load_ret randles
xop_short elec ret 0 op_short
vmeter load_ret ret 0
xref iref 0 ref_source
xclk clk 0 clock_source
* en from the same sagging logic supply
ren vddl en 200
cen en 0 100f
vstart start_src 0 pwl(0 0 48.37u 0 48.375u {vddl} 51.37u {vddl} 51.375u 0)
rstart start_src start 200
cstart start 0 100f

* a time point just after each clock edge where the cathodic phase ends by its count, so
* that its end, and the charge after it, is resolved within a nanosecond, as in the pulse bench
vmark mark 0 pwl(0 0 149.251u 0 150.251u 1 151.251u 0 152.251u 1 153.251u 0
+ 154.251u 1 155.251u 0 156.251u 1 157.251u 0 158.251u 1 159.251u 0 160.251u 1
+ 161.251u 0 162.251u 1)
rmark mark 0 1meg

xch iref elec ret_pin clk en start vddh vddl 0 channel code={code} tph={tph} tgap={tgap} tsh={tsh}


* KLU: a pulse run at tt took 22 % less time than with the default sparse solver
.options klu
.control
set wr_singlescale
set wr_vecnames
save i(vmeter) i(vshort) v(elec) v(ret) v(vddl) v(xch.xdut.cath) v(xch.xdut.vddl_ok)
* the pin bridges and the sequencer are XSPICE A devices, for which ngspice lowers trtol
* from 7 to 1 for the whole circuit; at 3 the run is faster, and doc/design_notes.rst lists
* what each figure moved
set xtrtol=3
tran 50n 1158u 38u 200n
let i_load = i(vmeter)
let i_short = i(vshort)
let elec_ret = v(elec) - v(ret)
let vddl = v(vddl)
let cath = v(xch.xdut.cath)
let vddl_ok = v(xch.xdut.vddl_ok)
wrdata brownout.dat i_load i_short elec_ret vddl cath vddl_ok
.endc
.end
