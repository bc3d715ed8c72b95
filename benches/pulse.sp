pulse: one biphasic pulse into the randles load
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

* supplies and return electrode
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vret ret_src 0 {vdd/2}
rret ret_src ret 10
xload elec load_ret randles
xop_short elec ret 0 op_short
vmeter load_ret ret 0

* reference, clock, en and start, each through 200 ohm
xref iref 0 ref_source
xclk clk 0 clock_source
ven en_src 0 {vddl}
ren en_src en 200
cen en 0 100f
vstart start_src 0 pwl(0 0 {start_at} 0 {start_at + 5n} {vddl} {start_at + 3u} {vddl} {start_at + 3u + 5n} 0)
rstart start_src start 200
cstart start 0 100f

* phase edges: start rises 0.12 us after a clock edge and is sampled on the next two,
* so WARM begins on the third, and every later edge follows from tph, tgap and tsh
.param start_at = 48.37u
.param warm_at = {start_at + 2.88u}
.param cath_at = {warm_at + 2u}
.param gap_at = {cath_at + tph*1u}
.param pre_at = {gap_at + max(tgap - 2, 0)*1u}
.param anod_at = {pre_at + 2u}
.param short_at = {anod_at + tph*1u}
.param idle_at = {short_at + tsh*1u}
.csparam stop_at = {short_at + 22u}

* a time point 1 ns after each phase edge, so that the pin bridge resolves the clock
* there within a nanosecond and not within a time step. one source an edge, because
* edges coincide when tgap is 2 or less or tsh is 0
vmark_warm mark_warm 0 pwl(0 0 {warm_at + 1n} 1)
vmark_cath mark_cath 0 pwl(0 0 {cath_at + 1n} 1)
vmark_gap mark_gap 0 pwl(0 0 {gap_at + 1n} 1)
vmark_pre mark_pre 0 pwl(0 0 {pre_at + 1n} 1)
vmark_anod mark_anod 0 pwl(0 0 {anod_at + 1n} 1)
vmark_short mark_short 0 pwl(0 0 {short_at + 1n} 1)
vmark_idle mark_idle 0 pwl(0 0 {idle_at + 1n} 1)
rmark_warm mark_warm 0 1meg
rmark_cath mark_cath 0 1meg
rmark_gap mark_gap 0 1meg
rmark_pre mark_pre 0 1meg
rmark_anod mark_anod 0 1meg
rmark_short mark_short 0 1meg
rmark_idle mark_idle 0 1meg

xch iref elec ret clk en start vddh vddl 0 channel code={code} tph={tph} tgap={tgap} tsh={tsh}


* KLU: a pulse run at tt took 22 % less time than with the default sparse solver
.options klu
.control
set wr_singlescale
set wr_vecnames
save i(vmeter) v(xch.xdut.cath) v(xch.xdut.anin) v(xch.xdut.anout) v(vddl)
* trtol stays at the 1 that ngspice sets for XSPICE A devices: at code 1 the load current
* alternates from one time step to the next (trapezoidal ringing, about 1 % peak to peak at
* tt), and at 3 it grew to 3.9 % at ff_hot, 5.0 V and broke the settling figure
tran 20n $&stop_at 38u 250n
let i_load = i(vmeter)
let cath = v(xch.xdut.cath)
let anin = v(xch.xdut.anin)
let anout = v(xch.xdut.anout)
let vddl = v(vddl)
wrdata pulse.dat i_load cath anin anout vddl
.endc
.end
