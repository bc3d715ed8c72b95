core: pmos mirror of the core at full scale, fed by the dac through the sink, pout held at mid-rail
.include circuits/dilstim_bias.sp
.include circuits/dilstim_sink.sp
.include circuits/dilstim_dac.sp
.include circuits/dilstim_mirror.sp
.include circuits/dilstim_core.sp

* the mirror has a supply of its own, so its input side's current is the total less pout's
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vcore vddh_core 0 {vdd}

* reference: 10 uA from its own 5 V supply through 100 Mohm, 2 pF pin
vref_supply ref_supply 0 5.0
bref ref_supply iref i = 10u*(1 - exp(-max(v(ref_supply,iref), 0)/0.05))
rref ref_supply iref 100meg
cref iref 0 2p

* enables and every bit on, through 1 kohm
ren vddh en_h 1k
renb en_hb 0 1k
rb0 vddh b0 1k
rb1 vddh b1 1k
rb2 vddh b2 1k
rb3 vddh b3 1k
rb4 vddh b4 1k

xbias iref vbn vcp vsref vbp en_h en_hb vddh vddl 0 dilstim_bias
xsink vsum pin vsref vbp ota ota en_h en_hb vddh 0 dilstim_sink
xcore vsum vbn b0 b1 b2 b3 b4 pin pout vcp vddh_core 0 dilstim_core

* pout through 100 ohm to mid-rail
vmid mid 0 {vdd/2}
rpout pout mid 100

* the extracted core carries about 29,000 wire resistors, which klu solves four times faster
.options klu

.control
op
let i_out = (v(pout) - v(mid))/100
let i_in = -i(vcore) - i_out
let fs_ua = i_in*1e6
let pout_v = v(pout)
let pin_v = v(pin)
let mirror_err_pct = (i_out - i_in)/i_in*100
echo "fs_ua = $&fs_ua"
echo "pin_v = $&pin_v"
echo "pout_v = $&pout_v"
echo "mirror_err_pct = $&mirror_err_pct"
.endc
.end
