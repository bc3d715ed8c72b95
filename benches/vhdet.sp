vhdet: the vddh detector alone, trip and release, ramps, fall delay and supply current
.include circuits/dilstim_vhdet.sp

* vddh holds v0 until t1, moves to v1 by t2, holds until t3 and moves to v2 by t4
.param v0=0 v1=0 v2=0 t1=1u t2=2u t3=3u t4=4u
* en steps from e0 to e1 at ten
.param e0=0 e1=0 ten=1u
.csparam vdd_level = {vdd}
.csparam vddl_level = {vddl}

vddh vddh 0 pwl(0 {v0} {t1} {v0} {t2} {v1} {t3} {v1} {t4} {v2})
ven en 0 pwl(0 {e0} {ten} {e0} {ten + 10n} {e1})

* the block's own supply current is read through vmeter, apart from the nand's
vmeter vddh vddh_dut 0
xdut en vh_ok_h vddh_dut 0 dilstim_vhdet

* the channel's 3-input nand in the vddh domain, its other inputs high
xnand_n1 nand_out vh_ok_h nand_s1 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_n2 nand_s1 vddh nand_s2 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_n3 nand_s2 vddh 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_p1 nand_out vh_ok_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnand_p2 nand_out vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnand_p3 nand_out vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
cw_out vh_ok_h 0 20f

.control
save v(vddh) v(vh_ok_h) i(vmeter)
let vd = vdd_level
let vl = vddl_level
let rate = 100

* trip and release on one ramp, 3.1 to 2.6 V and back at 0.1 V/ms: both lie within 1.5 mV
* of their values at 0.05 V/ms, while 1 V/ms moves them by up to 7 mV
let tmp = vl
alterparam e0 = $&tmp
let tmp = vl
alterparam e1 = $&tmp
alterparam v0 = 3.1
alterparam v1 = 2.6
alterparam v2 = 3.1
alterparam t1 = 40u
let tmp = 40u + 0.5/rate
alterparam t2 = $&tmp
let tmp = 60u + 0.5/rate
alterparam t3 = $&tmp
let tmp = 60u + 1/rate
alterparam t4 = $&tmp
reset
let tstop = 60u + 1/rate
tran 50n $&tstop 0 500n
let d = v(vh_ok_h) - 0.5*v(vddh)
meas tran t_trip when d=0 td=40u fall=1
meas tran t_release when d=0 rise=last
meas tran v_trip find v(vddh) at=t_trip
meas tran v_release find v(vddh) at=t_release
set trip_keep = $&v_trip
echo "trip_v = $&v_trip"
echo "release_v = $&v_release"
let hyst = (v_release - v_trip)*1000
echo "hyst_mv = $&hyst"

* vddh from 0 to 2.6 V at 3 V/us, 100 V/ms, 10 V/ms and 1 V/ms, en high
alterparam v0 = 0
alterparam v1 = 2.6
alterparam v2 = 2.6
alterparam t1 = 1u
let tmp = 1u + 2.6/3e6
alterparam t2 = $&tmp
alterparam t3 = 50u
alterparam t4 = 60u
reset
tran 2n 60u 0 20n
meas tran fast_max max v(vh_ok_h)
set fast_keep = $&fast_max
let tmp = 1u + 2.6/1e3
alterparam t2 = $&tmp
let tmp = 1u + 2.6/1e3 + 40u
alterparam t3 = $&tmp
let tmp = 1u + 2.6/1e3 + 50u
alterparam t4 = $&tmp
reset
let tstop = 1u + 2.6/1e3 + 50u
tran 100n $&tstop 0 1u
meas tran slow_max max v(vh_ok_h)
set slow_keep = $&slow_max
foreach rise 26u 260u
let tmp = 1u + $rise
alterparam t2 = $&tmp
let tmp = 1u + $rise + 40u
alterparam t3 = $&tmp
let tmp = 1u + $rise + 50u
alterparam t4 = $&tmp
reset
let tstop = 1u + $rise + 50u
let tstep = $rise/200
tran $&tstep $&tstop 0 $&tstep
meas tran mid_max max v(vh_ok_h)
let tmp = max($slow_keep, mid_max)
set slow_keep = $&tmp
end
let ramp_max = max($fast_keep, $slow_keep)
echo "ramp_max_v = $&ramp_max"

* en rises with vddh held just under the trip
alterparam v0 = 2.6
alterparam v1 = 2.6
alterparam v2 = 2.6
alterparam e0 = 0
alterparam ten = 5u
reset
tran 10n 40u 0 50n
meas tran en_max max v(vh_ok_h)
echo "en_max_v = $&en_max"

* en rises with vddh at vdd: time to vh_ok_h high
let tmp = vd
alterparam v0 = $&tmp
let tmp = vd
alterparam v1 = $&tmp
let tmp = vd
alterparam v2 = $&tmp
reset
tran 10n 40u 0 50n
let d = v(vh_ok_h) - 0.5*v(vddh)
meas tran t_ok when d=0 rise=1
let settle = (t_ok - 5u)*1e6
echo "settle_us = $&settle"

* vddh falls from vdd at 1 V/us, once to 1.5 V and once to 2.6 V, just under the trip
let tmp = vl
alterparam e0 = $&tmp
let tmp = vd
alterparam v0 = $&tmp
alterparam v1 = 1.5
alterparam v2 = 1.5
alterparam t1 = 40u
let tmp = 40u + (vd - 1.5)/1e6
alterparam t2 = $&tmp
alterparam t3 = 60u
alterparam t4 = 61u
reset
tran 2n 52u 0 10n
let d = v(vh_ok_h) - 0.5*v(vddh)
meas tran t_low when d=0 fall=1
let fall_deep = (t_low - 40u)*1e6 - (vd - $trip_keep)
set deep_keep = $&fall_deep
alterparam v1 = 2.6
alterparam v2 = 2.6
let tmp = 40u + (vd - 2.6)/1e6
alterparam t2 = $&tmp
reset
tran 2n 52u 0 10n
let d = v(vh_ok_h) - 0.5*v(vddh)
meas tran t_low2 when d=0 fall=1
let fall_sag = (t_low2 - 40u)*1e6 - (vd - $trip_keep)
let fall = max($deep_keep, fall_sag)
echo "fall_deep_us = $deep_keep"
echo "fall_sag_us = $&fall_sag"
echo "fall_us = $&fall"

* supply current at 5.0 V, en high and en low, from a transient
alterparam v0 = 5
alterparam v1 = 5
alterparam v2 = 5
let tmp = vl
alterparam e0 = $&tmp
let tmp = vl
alterparam e1 = $&tmp
reset
tran 50n 40u 0 200n
meas tran i_active avg i(vmeter) from=20u to=40u
let active = i_active*1e6
echo "active_ua = $&active"
alterparam e0 = 0
alterparam e1 = 0
reset
tran 50n 40u 0 200n
meas tran i_standby avg i(vmeter) from=20u to=40u
let standby = i_standby*1e9
echo "standby_na = $&standby"
.endc
.end
