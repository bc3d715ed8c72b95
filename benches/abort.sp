abort: en low for 2 us at the end of CATH, then a second pulse after WAKE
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
.include circuits/dilstim_seq.sp
.include benches/fixture.sp

.param code=31 tph=100 tgap=4 tsh=4

vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vret ret_src 0 {vdd/2}
rret ret_src ret 10
xload elec load_ret randles
vmeter load_ret ret 0
xref iref 0 ref_source
xclk clk 0 clock_source
ven en_src 0 pwl(0 {vddl} 1143u {vddl} 1143.005u 0 1145u 0 1145.005u {vddl})
ren en_src en 200
cen en 0 100f
vstart start_src 0 pwl(0 0 1040.37u 0 1040.375u {vddl} 1043.37u {vddl} 1043.375u 0
+ 2200.37u 0 2200.375u {vddl} 2203.37u {vddl} 2203.375u 0)
rstart start_src start 200
cstart start 0 100f

xch iref elec ret clk en start vddh vddl 0 channel code={code} tph={tph} tgap={tgap} tsh={tsh}


* KLU: a pulse run at tt took 22 % less time than with the default sparse solver
.options klu
.control
set wr_singlescale
set wr_vecnames
save v(elec) v(ret) v(en) v(vddl)
* the pin bridges and the sequencer are XSPICE A devices, for which ngspice lowers trtol
* from 7 to 1 for the whole circuit; at 3 the run is faster, and doc/design_notes.rst lists
* what each figure moved
set xtrtol=3
tran 50n 2450u 1030u 200n
let elec = v(elec)
let elec_ret = v(elec) - v(ret)
let en = v(en)
let vddl = v(vddl)
wrdata abort.dat elec elec_ret en vddl
.endc
.end
