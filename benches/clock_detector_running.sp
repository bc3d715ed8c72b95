* stand-in for the missing-clock detector in benches whose clock runs from start to end
* and is not under test. The block's 1 MHz switching made a pulse run 3.6 times as long
* (15,460 time points against 2,722 at tt): at the trtol of 1 that the XSPICE devices
* set, each clock edge costs about 28 points. The stand-in keeps the block's bias branch,
* so vbn and vddh carry the same load, and its clock pin's gate capacitance, and reads
* good as the block does while the clock runs or en is low. The clkdet, clockstop,
* clockpause, duty, novddh, standby and supply benches hold the transistor block
.subckt dilstim_clock_detector clk en clk_ok_h vddh vss vddl vbn
xbias_unit1 bias_drain vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_unit2 bias_drain vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_switch bias_p en bias_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_diode1 bias_p bias_p vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_diode2 bias_p bias_p vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
cclk clk vss 20f
bok clk_ok_h vss v = v(vddh, vss)
.ends dilstim_clock_detector
