detector: the vddl detector's trip on a falling DC sweep of vddl
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/dilstim_bridge.sp

* review case R12: the trip bench's DC sweep alone, for the rows that judge only the trip
* point (1.62 V less the trip); its shifter sweep, a 94 us transient, is left out. The
* inputs sit low, as they do there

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

* the inputs held low through 200 ohm, each through its own kit buffer on vddl
vin in_src 0 0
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

* loads as in the bridge bench
cb0 b0_h 0 0.16p
cb1 b1_h 0 0.22p
cb2 b2_h 0 0.4p
cb3 b3_h 0 0.7p
cb4 b4_h 0 1.3p
cen en_h 0 0.15p
cenb en_hb 0 0.15p
cok vddl_ok 0 20f

.subckt randles elec ret
rs elec mid 1k
cdl mid ret 100n
rp mid ret 10meg
.ends randles

.control
set wr_singlescale
set wr_vecnames
* the trip found on a 20 mV grid first, then the 2 mV grid from 100 mV above it to 40 mV
* below it: the same points as one 2 mV sweep from 1.7 to 0.5 V around the trip, which a
* fresh operating point reaches alike since the detector holds no state; with no trip on
* the coarse sweep, the fine one covers 1.7 to 0.5 V and the measurement finds none
dc vddl 1.7 0.5 -20m
let coarse_v = v(vddl)
let coarse_off = v(xdut.off_h)
let half = 0.5*v(vddh)[0]
let top = 1.7
let bottom = 0.5
let n = length(coarse_v)
let k = 1
while k < n
  if coarse_off[k] > half
    let top = coarse_v[k - 1] + 0.1
    let bottom = coarse_v[k] - 0.04
    let k = n
  end
  let k = k + 1
end
if top > 1.7
  let top = 1.7
end
if bottom < 0.5
  let bottom = 0.5
end
dc vddl $&top $&bottom -2m
let vddl = v(vddl)
let off_h = v(xdut.off_h)
let vddh = v(vddh)
wrdata detector.dat vddl vddh off_h
.endc
.end
