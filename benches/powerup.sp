powerup: the first 60 us of the wake bench, from zero until en would rise
* vddh first, vddl 20 us later, the level shifters set by .ic to their worst states. The
* stray charge of a power-up flows here; the wake bench counts it on to the first start,
* and this short run is the one the planted detector fault aims at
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
.include circuits/dilstim_seq.sp
.include benches/fixture.sp

.param code=31 tph=10 tgap=4 tsh=4

vddh vddh 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 30u 0 40u {vddl})
vret ret_src 0 pwl(0 0 10u {vdd/2})
rret ret_src ret 10
xload elec load_ret randles
vmeter load_ret ret 0
xref iref 0 ref_source
xclk clk 0 clock_source begin=30u
ven en_src 0 0
ren en_src en 200
cen en 0 100f
vstart start_src 0 0
rstart start_src start 200
cstart start 0 100f

xch iref elec ret clk en start vddh vddl 0 channel code={code} tph={tph} tgap={tgap} tsh={tsh}

* every level-shifter latch in its driving state: y carries the state, x its complement
.ic v(xch.xdut.xana.xbridge.b0_y)={vdd} v(xch.xdut.xana.xbridge.b0_x)=0
.ic v(xch.xdut.xana.xbridge.b1_y)={vdd} v(xch.xdut.xana.xbridge.b1_x)=0
.ic v(xch.xdut.xana.xbridge.b2_y)={vdd} v(xch.xdut.xana.xbridge.b2_x)=0
.ic v(xch.xdut.xana.xbridge.b3_y)={vdd} v(xch.xdut.xana.xbridge.b3_x)=0
.ic v(xch.xdut.xana.xbridge.b4_y)={vdd} v(xch.xdut.xana.xbridge.b4_x)=0
.ic v(xch.xdut.xana.xbridge.cath_y)={vdd} v(xch.xdut.xana.xbridge.cath_x)=0
.ic v(xch.xdut.xana.xbridge.anin_y)={vdd} v(xch.xdut.xana.xbridge.anin_x)=0
.ic v(xch.xdut.xana.xbridge.anout_y)={vdd} v(xch.xdut.xana.xbridge.anout_x)=0
.ic v(xch.xdut.xana.xbridge.en_y)={vdd} v(xch.xdut.xana.xbridge.en_x)=0
.ic v(xch.xdut.xana.xbridge.shrt_y)=0 v(xch.xdut.xana.xbridge.shrt_x)={vdd}


* KLU: a pulse run at tt took 22 % less time than with the default sparse solver
.options klu
.control
set wr_singlescale
set wr_vecnames
save i(vmeter) v(vddl) v(vddh)
* the pin bridges and the sequencer are XSPICE A devices, for which ngspice lowers trtol
* from 7 to 1 for the whole circuit; at 3 the run is faster, and doc/design_notes.rst lists
* what each figure moved
set xtrtol=3
tran 20n 60u 0 250n uic
let i_load = i(vmeter)
let vddl = v(vddl)
let vddh = v(vddh)
wrdata powerup.dat i_load vddl vddh
.endc
.end
