supply: enabled supply current in IDLE and in CATH, and the average over a pulse with tgap 255
.include circuits/dilstim_bias.sp
.include circuits/dilstim_dac.sp
.include circuits/dilstim_mirror.sp
.include circuits/dilstim_sink.sp
.include circuits/dilstim_bridge.sp
.include circuits/dilstim_core.sp
.include circuits/dilstim_analog.sp
.include circuits/dilstim.sp
.include benches/seq_wake32.sp
.include benches/fixture.sp

.param code=31 tph=100 tgap=255 tsh=4

vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vret ret_src 0 {vdd/2}
rret ret_src ret 10
xload elec ret randles
xop_short elec ret 0 op_short
xref iref 0 ref_source
xclk clk 0 clock_source
ven en_src 0 {vddl}
ren en_src en 200
cen en 0 100f
vstart start_src 0 pwl(0 0 48.37u 0 48.375u {vddl} 51.37u {vddl} 51.375u 0)
rstart start_src start 200
cstart start 0 100f

xch iref elec ret clk en start vddh vddl 0 channel code={code} tph={tph} tgap={tgap} tsh={tsh}


* KLU: a pulse run at tt took 22 % less time than with the default sparse solver
.options klu
.control
set wr_singlescale
set wr_vecnames
save i(vddh) i(vddl) v(xch.xdut.cath) v(xch.xdut.anout) v(start) v(vddl)
* the pin bridges and the sequencer are XSPICE A devices, for which ngspice lowers trtol
* from 7 to 1 for the whole circuit; at 3 the run is faster, and doc/design_notes.rst lists
* what each figure moved
set xtrtol=3
tran 20n 528u 28u 200n
let i_supply = -(i(vddh) + i(vddl))
let cath = v(xch.xdut.cath)
let anout = v(xch.xdut.anout)
let start = v(start)
let vddl = v(vddl)
wrdata supply.dat i_supply cath anout start vddl
.endc
.end
