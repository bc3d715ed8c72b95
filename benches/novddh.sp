novddh: vddh held at vh while vddl, en and the clock run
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

* vh is 0 (vddh absent) or 1.5 V (vddh partly up); a row sets it through at = {vh = [...]}
.param vh=0
.csparam logic_supply={vddl}

vddh vddh 0 {vh}
vddl vddl 0 {vddl}
vret ret_src 0 {vh/2}
rret ret_src ret 10
xload elec ret randles
xref iref 0 ref_source
xclk clk 0 clock_source
ven en_src 0 {vddl}
ren en_src en 200
cen en 0 100f
rstart start 0 200
cstart start 0 100f

xch iref elec ret clk en start vddh vddl 0 channel

.options klu
.control
save v(iref) v(xch.xdut.vddl_ok) v(vddl)
tran 20n 40u 0 250n
meas tran ok_max max v(xch.xdut.vddl_ok) from=10u to=40u
meas tran iref_max max v(iref) from=10u to=40u
let ok_frac = ok_max/logic_supply
echo "vddl_ok_frac = $&ok_frac"
echo "iref_v = $&iref_max"
.endc
.end
