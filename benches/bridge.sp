bridge: every level shifter flipped both ways, flip count and delay skew
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/dilstim_bridge.sp

.csparam vddh_level = {vdd}
.csparam vddl_level = {vddl}

* supplies and return electrode
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vret ret_src 0 {vdd/2}
rret ret_src ret 10
xload elec ret randles

* mirror and sink stand-ins at their usual levels
rpin vddh pin 10k
rpout vddh pout 10k
rnsink nsink 0 10k

* one 200 ohm source with 5 ns edges, each input through its own kit buffer
vin in_src 0 pwl(0 0 1u 0 1.005u {vddl} 3u {vddl} 3.005u 0)
rin in_src in 200
cin in 0 100f
xbuf0 in 0 0 vddl vddl bit0 sky130_fd_sc_hd__buf_2
xbuf1 in 0 0 vddl vddl bit1 sky130_fd_sc_hd__buf_2
xbuf2 in 0 0 vddl vddl bit2 sky130_fd_sc_hd__buf_2
xbuf3 in 0 0 vddl vddl bit3 sky130_fd_sc_hd__buf_2
xbuf4 in 0 0 vddl vddl bit4 sky130_fd_sc_hd__buf_2
xbufc in 0 0 vddl vddl cath sky130_fd_sc_hd__buf_2
xbufi in 0 0 vddl vddl anin sky130_fd_sc_hd__buf_2
xbufo in 0 0 vddl vddl anout sky130_fd_sc_hd__buf_2
xbufs in 0 0 vddl vddl shrt sky130_fd_sc_hd__buf_2
xbufe in 0 0 vddl vddl en sky130_fd_sc_hd__buf_2

xdut bit0 bit1 bit2 bit3 bit4 cath anin anout shrt en vddh vddh b0_h b1_h b2_h b3_h b4_h
+ en_h en_hb vddl_ok nsink pin pout elec ret vddh vddl 0 dilstim_bridge

* dac bit switch gates, 1 pF per 16 units, with their wiring
cb0 b0_h 0 0.16p
cb1 b1_h 0 0.22p
cb2 b2_h 0 0.4p
cb3 b3_h 0 0.7p
cb4 b4_h 0 1.3p

* bias and sink power-down gates with their wiring
cen en_h 0 0.15p
cenb en_hb 0 0.15p
cok vddl_ok 0 20f

.subckt randles elec ret
rs elec mid 1k
cdl mid ret 100n
rp mid ret 10meg
.ends randles

.control
save bit0 bit1 bit2 bit3 bit4 cath anin anout shrt en b0_h b1_h b2_h b3_h b4_h en_h en_hb
+ xdut.cath_h xdut.anin_h xdut.anout_hb xdut.shrt_h xdut.shrt_hb
tran 0.2n 5u 0 1n

* input, output, 1 where the output follows the input, shifter number
set inputs = ( bit0 bit1 bit2 bit3 bit4 cath anin anout shrt shrt en en )
set outputs = ( b0_h b1_h b2_h b3_h b4_h xdut.cath_h xdut.anin_h xdut.anout_hb xdut.shrt_h xdut.shrt_hb en_h en_hb )
set follows = ( 1 1 1 1 1 1 1 0 1 0 1 0 )
set shifter = ( 1 2 3 4 5 6 7 8 9 9 10 10 )

let count = 12
let missed = vector(10)*0
let rise_delays = vector(count)*0
let fall_delays = vector(count)*0
let half_high = vddh_level/2
let half_low = vddl_level/2

* each output within 10% of its far rail before the next edge
let k = 1
while k <= count
  set input = $inputs[$&k]
  set output = $outputs[$&k]
  set follow = $follows[$&k]
  set number = $shifter[$&k]
  meas tran after_rise$&k find v($output) at=2.9u
  meas tran after_fall$&k find v($output) at=4.9u
  if $follow = 1
    let high_state = after_rise$&k
    let low_state = after_fall$&k
  else
    let high_state = after_fall$&k
    let low_state = after_rise$&k
  end
  if high_state < 0.9*vddh_level
    let missed[$number - 1] = 1
  end
  if low_state > 0.1*vddh_level
    let missed[$number - 1] = 1
  end
  let k = k + 1
end
let unflipped = mean(missed)*length(missed)
echo "unflipped = $&unflipped"

* delays 50% to 50%, input rise and input fall apart
* a shifter that did not flip has no delay, so the skew is then left unmeasured
if unflipped > 0
  echo "skew not measured: a shifter did not flip"
  quit
end
let k = 1
while k <= count
  set input = $inputs[$&k]
  set output = $outputs[$&k]
  set follow = $follows[$&k]
  if $follow = 1
    meas tran rise_delay$&k trig v($input) val=$&half_low rise=1 targ v($output) val=$&half_high rise=1
    meas tran fall_delay$&k trig v($input) val=$&half_low fall=1 targ v($output) val=$&half_high fall=1
  else
    meas tran rise_delay$&k trig v($input) val=$&half_low rise=1 targ v($output) val=$&half_high fall=1
    meas tran fall_delay$&k trig v($input) val=$&half_low fall=1 targ v($output) val=$&half_high rise=1
  end
  let rise_delays[k - 1] = rise_delay$&k*1e9
  let fall_delays[k - 1] = fall_delay$&k*1e9
  let k = k + 1
end
let rise_skew = vecmax(rise_delays) - vecmin(rise_delays)
let fall_skew = vecmax(fall_delays) - vecmin(fall_delays)
let skew = (rise_skew + fall_skew + abs(rise_skew - fall_skew))/2
let rise_max = vecmax(rise_delays)
let fall_max = vecmax(fall_delays)
echo "rise_max_ns = $&rise_max"
echo "fall_max_ns = $&fall_max"
echo "skew_ns = $&skew"
.endc
.end
