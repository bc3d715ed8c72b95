gradient core: mirror ratio and dac bit currents of the extracted core under a threshold gradient
.include gradient_header.spice
.include gradient_netlist.spice

vddh vddh 0 {vdd}

* vbn from one unit at 10 uA, outside the gradient
iref vddh vbn 10u
xref vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=28 l=3.6 ad=8.12 as=8.12 pd=56.58 ps=56.58

* vcp from the bias network's generator, 10 uA
xcp_top cp_mid vcp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=5.5 l=3 ad=1.595 as=1.595 pd=11.58 ps=11.58
xcp_diode vcp vcp cp_mid vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
icp vcp 0 10u

* mirror input at full scale, output at mid-rail
ipin pin 0 310u
vpout pout 0 {vdd/2}

* summing node held where the booster holds it
vsum vsum 0 0.27
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0

xcore vsum vbn b0 b1 b2 b3 b4 pin pout vcp vddh 0 dilstim_core

.control
let high = 0
let mirror_err = 0
op
let high = v(vddh)
let mirror_err = (-i(vpout) - 310u)/310u*100
set mirror_value = $&mirror_err
set high_value = $&high

* one bit at a time
alter vb2 dc = $high_value
op
let i_bit2 = -i(vsum)
set bit2_value = $&i_bit2
alter vb2 dc = 0
alter vb3 dc = $high_value
op
let i_bit3 = -i(vsum)
set bit3_value = $&i_bit3
alter vb3 dc = 0
alter vb4 dc = $high_value
op
let i_bit4 = -i(vsum)
let unit = ($bit2_value + $bit3_value + i_bit4)/28
let err2 = abs($bit2_value - 4*unit)/unit
let err3 = abs($bit3_value - 8*unit)/unit
let err4 = abs(i_bit4 - 16*unit)/unit
let worst23 = (err2 + err3 + abs(err2 - err3))/2
let dac_err = (worst23 + err4 + abs(worst23 - err4))/2
echo "gradient_dac_err_lsb = $&dac_err"

* the same netlist without the gradient gives the mirror's own error
alterparam gradient_scale = 0
reset
op
let plain = (-i(vpout) - 310u)/310u*100
let mirror_shift = $mirror_value - plain
echo "gradient_mirror_err_pct = $&mirror_shift"
.endc
.end
