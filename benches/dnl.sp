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

* code bits, changed by alter between operating points
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
vb3 b3_src 0 0
vb4 b4_src 0 0
rb0 b0_src bit0 1k
rb1 b1_src bit1 1k
rb2 b2_src bit2 1k
rb3 b3_src bit3 1k
rb4 b4_src bit4 1k
vhigh high_src 0 {vddl}
rhigh high_src high 1k
vlow low_src 0 0
rlow low_src low 1k
vlogic logic 0 {vddl}

xdut iref elec ret bit0 bit1 bit2 bit3 bit4 high low low low high ok ota ota vddh vddl 0 dilstim_analog


* KLU: a pulse run at tt took 22 % less time than with the default sparse solver
.options klu
.control
* the kit's models are parsed once: the codes are stepped by alter, never by reset.
* the loop's vectors are made before the first analysis so that they stay in the const plot
let code = 0
let logic_level = 0
let i_sink = 0
op
let logic_level = v(logic)
echo "code i_sink" > dnl.dat
while code < 32
  alter vb0 dc = logic_level * (code - 2*floor(code/2))
  alter vb1 dc = logic_level * (floor(code/2) - 2*floor(code/4))
  alter vb2 dc = logic_level * (floor(code/4) - 2*floor(code/8))
  alter vb3 dc = logic_level * (floor(code/8) - 2*floor(code/16))
  alter vb4 dc = logic_level * floor(code/16)
  op
  let i_sink = -i(velec)
  echo "$&code $&i_sink" >> dnl.dat
  let code = code + 1
end
.endc
.end
