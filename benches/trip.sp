trip: each level shifter's lowest working vddl against the vddl detector's trip point
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/dilstim_bridge.sp

* review case R12. vddl falls from vtop to vbottom over tramp (8 mV/us) while every input
* toggles each half period, with the detector's outputs held released; measure.py trip finds,
* for each shifter, the lowest vddl at which it still flipped both ways within the half
* period. A DC sweep of vddl then finds the vddl at which the free detector trips
.param vtop=1.15 vbottom=0.45 tramp=87.5u half=1u
.csparam vddh_level = {vdd}

* supplies and return electrode
vddh vddh 0 {vdd}
vddl vddl 0 pwl(0 {vtop} 4u {vtop} {4u + tramp} {vbottom})
vret ret_src 0 {vdd/2}
rret ret_src ret 10
xload elec ret randles

* mirror and sink stand-ins at their usual levels
rpin vddh pin 10k
rpout vddh pout 10k
rnsink nsink 0 10k

* one source at the level of vddl, 5 ns edges through 200 ohm, each input through its own
* kit buffer on vddl
vsquare square 0 pulse(0 1 {half} 5n 5n {half - 5n} {2*half})
bin in_src 0 v = v(vddl)*v(square)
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

* for the shifter sweep the detector's outputs (nets of the flattened bridge) are held
* released through 1 ohm, which the DC sweep lifts to 1 Tohm; measure.py checks the hold
voff_lo off_lo 0 0
voff_hi off_hi 0 {vdd}
rhold_h xdut.off_h off_lo 1
rhold_hb xdut.off_hb off_hi 1

.subckt randles elec ret
rs elec mid 1k
cdl mid ret 100n
rp mid ret 10meg
.ends randles

.control
set wr_singlescale
set wr_vecnames
save v(square) v(vddl) v(vddh) v(xdut.off_h) v(vddl_ok) b0_h b1_h b2_h b3_h b4_h en_h en_hb
+ xdut.cath_h xdut.anin_h xdut.anout_hb xdut.shrt_h xdut.shrt_hb
tran 10n 93.5u 0 500n
let b0 = v(b0_h)
let b1 = v(b1_h)
let b2 = v(b2_h)
let b3 = v(b3_h)
let b4 = v(b4_h)
let cath = v(xdut.cath_h)
let anin = v(xdut.anin_h)
let anout_b = v(xdut.anout_hb)
let shrt = v(xdut.shrt_h)
let shrt_b = v(xdut.shrt_hb)
let en = v(en_h)
let en_b = v(en_hb)
let input = v(square)
let vddl = v(vddl)
let vddh = v(vddh)
let off_h = v(xdut.off_h)
wrdata shifters.dat input vddl vddh off_h b0 b1 b2 b3 b4 cath anin anout_b shrt shrt_b en en_b

* detector alone: its outputs free, vddl swept down slowly in DC
alter rhold_h = 1e12
alter rhold_hb = 1e12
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
