dnl: sink current at every code, cathodic state, electrode held at mid-rail
.include circuits/dilstim_bias.sp
.include circuits/dilstim_dac.sp
.include circuits/dilstim_mirror.sp
.include circuits/dilstim_sink.sp
.include circuits/dilstim_bridge.sp
.include circuits/dilstim_core.sp
.include circuits/dilstim_analog.sp
.include benches/fixture.sp

vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vret ret_src 0 {vdd/2}
rret ret_src ret 10
velec elec 0 {vdd/2}
xref iref 0 ref_source

* code bits from one swept source: a DC sweep of vcode over 0 to 31 starts each code
* from the last one's solution, where 32 separate operating points each started afresh
vcode code 0 0
bb0 b0_src 0 v = {vddl}*(floor(v(code) + 0.01) - 2*floor(v(code)/2 + 0.01))
bb1 b1_src 0 v = {vddl}*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
bb2 b2_src 0 v = {vddl}*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
bb3 b3_src 0 v = {vddl}*(floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))
bb4 b4_src 0 v = {vddl}*floor(v(code)/16 + 0.01)
rb0 b0_src bit0 1k
rb1 b1_src bit1 1k
rb2 b2_src bit2 1k
rb3 b3_src bit3 1k
rb4 b4_src bit4 1k
vhigh high_src 0 {vddl}
rhigh high_src high 1k
vlow low_src 0 0
rlow low_src low 1k

xdut iref elec ret bit0 bit1 bit2 bit3 bit4 high low low low high vddh vddh ok vbn ota ota vddh vddl 0 dilstim_analog


* KLU: a pulse run at tt took 22 % less time than with the default sparse solver
.options klu
.control
dc vcode 0 31 1
let code_step = v(code)
let i_sink = -i(velec)
let k = 0
echo "code i_sink" > dnl.dat
while k < 32
  let ck = code_step[k]
  let ik = i_sink[k]
  echo "$&ck $&ik" >> dnl.dat
  let k = k + 1
end
.endc
.end
