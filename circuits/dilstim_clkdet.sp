* dilstim_clkdet
.subckt dilstim_clkdet clk en clk_ok_h vddh vss vddl vbn

* clock gating on vddl
* ramp_high runs while clk and en are high, ramp_low while clk is low and en high. Each
* is held at vss through the other half-cycle, so every edge starts a ramp from zero.
* en low holds both ramps, and the gates keep a running clock off every other node.
* L 0.5 keeps the 1.8 V devices' leakage under 0.2 nA at ff_hot
xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_inv_p en_b en vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_nand_n1 reset_high clk high_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_nand_n2 high_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_nand_p1 reset_high clk vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_nand_p2 reset_high en vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_nor_n1 run_low clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_nor_n2 run_low en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_nor_p1 low_mid en_b vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_nor_p2 run_low clk low_mid vddl sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_inv_n reset_low run_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_inv_p reset_low run_low vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable shifter
* sized as the bridge's shifters, with en_h driving only the two standby pull-ups
xen_m1 en_x en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
xen_m2 en_h en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
xen_p1 en_x en_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p2 en_h en_x vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias
* two 8/20 units on vbn sink 1.01 to 1.12 uA over the corners and move under 1 % as
* their drain goes from 1.5 to 3.5 V. They run high where the MIM capacitor does
xbias_unit1 bias_drain vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_unit2 bias_drain vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_switch bias_p en bias_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* every PMOS unit on bias_p is 2/8, which carries 5 % more at ff_hot with 4.7 V across
* it than as a diode. A 1/4 unit carries 42 % more and a 0.42/20 unit 11 %, which
* would shorten the timeout at vddh 5.0 V. Units of 2/20 load bias_p enough that the
* first ramp after en starts late (0.8 us with half this bias current)
xbias_diode1 bias_p bias_p vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_diode2 bias_p bias_p vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_off bias_p en_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timers
* one unit, about 0.5 uA, into 0.4 pF reaches the 2.1 V trip in 1.7 us. The MIM
* capacitor's corner spread of 11.5 % either way is the largest term, and its size
* puts the geometric middle of ff_hot (cap low) and ss_cold (cap high) at 1.7 us
* the 4/0.5 reset takes a tripped ramp from vddh below the trip within 8 ns with its
* gate at vddl 1.62 V
xhigh_source ramp_high bias_p vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_cap ramp_high vss sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xhigh_reset ramp_high reset_high vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlow_source ramp_low bias_p vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_cap ramp_low vss sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xlow_reset ramp_low reset_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold
* each ramp drives a 0.42/1 over 0.42/20 stack against two units (about 1 uA). At this
* current density the stack's vgs is near its zero-temperature-coefficient point and
* trips at 2.10 to 2.21 V over the corners and both vddh ends, where a wide device
* near VT would trip anywhere from 0.78 to 1.03 V. A clearing ramp's fall couples
* sense below vss through the stack's gate area, and the short device on the sense
* side takes 5 ns off a clear
xhigh_sense1 sense ramp_high high_sense_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_sense2 high_sense_mid ramp_high vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_sense1 sense ramp_low low_sense_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_sense2 low_sense_mid ramp_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_load1 sense bias_p vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_load2 sense bias_p vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_off sense en_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output
* a tripped ramp holds sense low until the next edge resets it, so a stopped clock
* gives one fall and no release. The first inverter switches low (N 2/0.5 against
* P 0.42/1) to see the load's slow lift of sense soon after a clearing edge
xout_inv1_n trip sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_inv1_p trip sense vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_inv2_n clk_ok_h trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_inv2_p clk_ok_h trip vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* estimated wire loads
cw_ramp_high ramp_high vss 5f
cw_ramp_low ramp_low vss 5f
cw_sense sense vss 2f
cw_trip trip vss 2f
cw_bias_p bias_p vss 5f
cw_en_h en_h vss 2f
.ends dilstim_clkdet
