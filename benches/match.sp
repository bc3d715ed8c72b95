dilstim match: mirror ratio and unit currents at full-scale code
.include circuits/dilstim_bias.sp
.include circuits/dilstim_dac.sp
.include circuits/dilstim_mirror.sp
.include circuits/dilstim_core.sp

vddh vddh 0 {vdd}

* reference from its own supply
vref_supply ref_supply 0 5
iref_source ref_supply ref_feed 10u
rref_source ref_supply ref_feed 100meg
cref_source ref_feed 0 2p
viref_meter ref_feed iref 0

* enables and bits through a real source impedance
ven en_drive 0 {vdd}
ren en_drive en_h 1k
venb en_hb_drive 0 0
renb en_hb_drive en_hb 1k
vb0 b0_drive 0 {vdd}
vb1 b1_drive 0 {vdd}
vb2 b2_drive 0 {vdd}
vb3 b3_drive 0 {vdd}
vb4 b4_drive 0 {vdd}
rb0 b0_drive b0 1k
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k
rb3 b3_drive b3 1k
rb4 b4_drive b4 1k

vddl vddl 0 {vddl}
xbias iref vbn vcp vsref vbp en_h en_hb vddh vddl 0 dilstim_bias
xcore vsum vbn b0 b1 b2 b3 b4 pin pout vcp vddh 0 dilstim_core

* ota tail load on vbp, four W=4 L=2 units
xtail1 tail vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 tail vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 tail vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtail tail 0 1.5

* the booster is replaced by a follower of vsref, and the sink current is copied into the mirror
esum sum_drive 0 vsref 0 1
vsum_meter sum_drive vsum 0
fsink pin_sink 0 vsum_meter 1
vpin_meter pin pin_sink 0

vpout pout_drive 0 {vdd-0.7}
vpout_meter pout pout_drive 0

.control
op
let fs = i(vsum_meter)
let fs_ua = fs*1e6
let mirror_err_pct = (i(vpout_meter) - i(vpin_meter))/i(vpin_meter)*100
print fs_ua
print mirror_err_pct
let iref_in = i(viref_meter)
let high = v(vddh)
let mid = v(vddh)/2
set fs_value = $&fs
set iref_value = $&iref_in
set high_value = $&high

alter vpout dc = $&mid
op
let mirror_err_pct = (i(vpout_meter) - i(vpin_meter))/i(vpin_meter)*100
print mirror_err_pct

alter vb4 dc = 0
op
let lower15 = i(vsum_meter)
set lower15_value = $&lower15

alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
op
let unit_err_pct = (i(vsum_meter)/$iref_value - 1)*100
print unit_err_pct

alter vb0 dc = 0
alter vb4 dc = $high_value
op
let mid_dnl_lsb = (i(vsum_meter) - $lower15_value)/($fs_value/31) - 1
print mid_dnl_lsb
.endc

.end
