* the channel's missing-clock detector: the transistor block. A deck includes this file or
* benches/clock_detector_running.sp, the stand-in for benches whose clock runs throughout
.subckt dilstim_clock_detector clk en clk_ok_h vddh vss vddl vbn
xdet clk en clk_ok_h vddh vss vddl vbn dilstim_clkdet
.ends dilstim_clock_detector
