clockpause: the clock stops for 5 us in CATH, then runs again for a second pulse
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

* review case R27: the clock's last edge before the pause is 50 us into CATH, and it runs
* again from 108 us. The phase must end within the detector's timeout and not resume, and a
* start at 300 us, after STANDBY, WAKE and IDLE, must give a normal pulse. The trip powers
* the bias down; the product's 1024-cycle WAKE gives it a millisecond to start again, the
* bench build's 32-cycle WAKE and the IDLE after it 190 us. With the start at 150 us the
* bias had 45 us, and the pulse read -0.49 % at tt with 13.5 us of settling
.param code=31 tph=60 tgap=4 tsh=4
.param second=300.37u
.csparam record_end = {second + 160u}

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
xclk_before clk_before 0 clock_source stop=103u
xclk_after clk_after 0 clock_source begin=108u
bclk clk_src 0 v = v(clk_before) + v(clk_after)
rclk clk_src clk 1m
ven en_src 0 {vddl}
ren en_src en 200
cen en 0 100f
vstart start_src 0 pwl(0 0 48.37u 0 48.375u {vddl} 51.37u {vddl} 51.375u 0
+ {second} 0 {second + 5n} {vddl} {second + 3u} {vddl} {second + 3u + 5n} 0)
rstart start_src start 200
cstart start 0 100f

xch iref elec ret_pin clk en start vddh vddl 0 channel code={code} tph={tph} tgap={tgap} tsh={tsh}

.options klu
.control
set wr_singlescale
set wr_vecnames
save i(vmeter) i(vshort) v(clk) v(start) v(vddl) v(xch.xdut.cath) v(xch.xdut.anin) v(xch.xdut.anout)
+ v(xch.xdut.vddl_ok)
* the pin bridges and the sequencer are XSPICE A devices, for which ngspice lowers trtol
* from 7 to 1 for the whole circuit; at 3 the run is faster, and doc/design_notes.rst lists
* what each figure moved
set xtrtol=3
tran 20n $&record_end 38u 250n
let i_load = i(vmeter)
let i_short = i(vshort)
let clk = v(clk)
let start = v(start)
let vddl = v(vddl)
let cath = v(xch.xdut.cath)
let anin = v(xch.xdut.anin)
let anout = v(xch.xdut.anout)
let vddl_ok = v(xch.xdut.vddl_ok)
wrdata clockpause.dat i_load i_short clk start vddl cath anin anout vddl_ok
.endc
.end
