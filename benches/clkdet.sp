clkdet: missing-clock detector timeout, clear, duty cycles and supply current
.include circuits/dilstim_clkdet.sp

.csparam vddh_level = {vdd}
.csparam vddl_level = {vddl}

* supplies, separate meters for the block and its load
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vload vddh_load 0 {vdd}

* 10 uA reference unit as the channel's
iref 0 vbn 10u
xref vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=28 l=3.6 ad=8.12 as=8.12 pd=56.58 ps=56.58

* clock, one source for each stretch, 9 ns edges
* 1 MHz at 50 % from 1 us, last rising edge at 15 us, held high until 21 us
vclk1 clk clk1 pulse(0 {vddl} 1u 9n 9n 491n 1u 14)
vclk2 clk1 clk2 pulse(0 {vddl} 15u 9n 9n {6u - 9n} 100u 1)
* 50 % again from 21.5 us, last falling edge at 25 us, held low until 31 us
vclk3 clk2 clk3 pulse(0 {vddl} 21.5u 9n 9n 491n 1u 4)
* 30 % duty from 31 us, then 70 % from 51 us, stopped low after 70.7 us
vclk4 clk3 clk4 pulse(0 {vddl} 31u 9n 9n 291n 1u 20)
vclk5 clk4 0 pulse(0 {vddl} 51u 9n 9n 691n 1u 20)

* enable up at 6 us, down at 71.5 us and up again at 75 us with the clock stopped
ven en 0 pwl(0 0 6u 0 6.009u {vddl} 71.5u {vddl} 71.509u 0 75u 0 75.009u {vddl})

xdut clk en clk_ok_h vddh 0 vddl vbn dilstim_clkdet

* one input of the vddh-domain nand3, other inputs high, and its wiring
xnand_n1 nand_out clk_ok_h nand_mid1 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_n2 nand_mid1 vddh_load nand_mid2 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_n3 nand_mid2 vddh_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_p1 nand_out clk_ok_h vddh_load vddh_load sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnand_p2 nand_out vddh_load vddh_load vddh_load sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnand_p3 nand_out vddh_load vddh_load vddh_load sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
cwire clk_ok_h 0 20f

.control
save clk en clk_ok_h i(vddh) i(vddl)
tran 2n 80u 0 5n
let half_high = vddh_level/2
let half_low = vddl_level/2

* timeout with the clock stopped high, then low
meas tran stop_high_s trig v(clk) val=$&half_low rise=1 td=14.9u targ v(clk_ok_h) val=$&half_high fall=1 td=14.9u
meas tran stop_low_s trig v(clk) val=$&half_low fall=1 td=24.9u targ v(clk_ok_h) val=$&half_high fall=1 td=24.9u
let timeout_min = 1e6*stop_high_s
let timeout_max = 1e6*stop_low_s
if stop_low_s < stop_high_s
  let timeout_min = 1e6*stop_low_s
  let timeout_max = 1e6*stop_high_s
end

* first edge after each trip, falling then rising
meas tran clear_fall_s trig v(clk) val=$&half_low fall=1 td=20.9u targ v(clk_ok_h) val=$&half_high rise=1 td=20.9u
meas tran clear_rise_s trig v(clk) val=$&half_low rise=1 td=30.9u targ v(clk_ok_h) val=$&half_high rise=1 td=30.9u
let clear = 1e9*clear_fall_s
if clear_rise_s > clear_fall_s
  let clear = 1e9*clear_rise_s
end

* enable raised with the clock stopped
meas tran enable_s trig v(en) val=$&half_low rise=1 td=74u targ v(clk_ok_h) val=$&half_high fall=1 td=74u
let enable_timeout = 1e6*enable_s

* falls of clk_ok_h over the duty-cycle stretches, and again after each trip while stopped
let below = v(clk_ok_h) lt half_high
let n = length(below)
let fell = (below[1,n-1] - below[0,n-2]) gt 0
let later = time[1,n-1]
let in_duty = fell and (later gt 31.2u) and (later lt 71u)
let in_stops = fell and (((later gt 15.1u) and (later lt 21u)) or ((later gt 25.1u) and (later lt 31u)))
let duty_trips = floor(mean(in_duty)*length(in_duty) + 0.5)
let retrips = floor(mean(in_stops)*length(in_stops) + 0.5) - 2

* clk_ok_h with en low, clock running and then stopped
meas tran ok_standby min v(clk_ok_h) from=1u to=6u
meas tran ok_disabled min v(clk_ok_h) from=71.6u to=75u
let standby_ok = ok_standby/vddh_level
if ok_disabled < ok_standby
  let standby_ok = ok_disabled/vddh_level
end

* supply currents
meas tran high_run avg i(vddh) from=8u to=14u
meas tran high_standby avg i(vddh) from=2u to=6u
meas tran low_standby avg i(vddl) from=2u to=6u
let active = -1e6*high_run
let standby = -1e9*(high_standby + low_standby)

echo "timeout_us = $&timeout_min"
echo "timeout_max_us = $&timeout_max"
echo "clear_ns = $&clear"
echo "enable_timeout_us = $&enable_timeout"
echo "duty_trips = $&duty_trips"
echo "retrips = $&retrips"
echo "standby_ok_ratio = $&standby_ok"
echo "active_ua = $&active"
echo "standby_na = $&standby"
.endc
.end
