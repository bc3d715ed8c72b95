supply: enabled supply current in IDLE and in CATH, with the gate-level sequencer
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
.include circuits/dilstim_gl.sp
* a bench build of the sequencer with a 32-cycle WAKE, synthesised from the product RTL by
* make gate and not placed. With the product's 1024 cycles the record would need another
* 1 ms at transistor level
.include build/gate/dilstim_seq_wake32.sp
.include benches/fixture.sp
.include benches/fixture_gate.sp

* a 60-cycle CATH: the row averages 30 us of it, from 20 us after its edge
.param code=31 tph=60 tgap=4 tsh=4

vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vret ret_src 0 {vdd/2}
rret ret_src ret 10
xload elec ret randles
xop_short elec ret 0 op_short
xref iref 0 ref_source
xclk clk 0 clock_stepped
* en rises 0.1 us in, so that the operating point finds the sequencer cleared: with en high
* its flip-flops have no defined state there
ven en_src 0 pwl(0 0 0.1u 0 0.11u {vddl})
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
save i(vddh) i(vddl) v(xch.xdut.cath) v(start) v(vddl)
* the record ends a few microseconds after CATH, which is all the row needs: with the
* sequencer at transistor level, a record through the anodic phase and a 255-cycle gap
* ran past the bench's time-out
tran 20n 120u 28u 200n
let i_supply = -(i(vddh) + i(vddl))
let cath = v(xch.xdut.cath)
let start = v(start)
let vddl = v(vddl)
wrdata supply.dat i_supply cath start vddl
.endc
.end
