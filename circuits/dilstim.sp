* dilstim
.subckt dilstim iref elec ret clk en start code0 code1 code2 code3 code4
+ tph0 tph1 tph2 tph3 tph4 tph5 tph6 tph7 tgap0 tgap1 tgap2 tgap3 tgap4 tgap5 tgap6 tgap7
+ tsh0 tsh1 tsh2 tsh3 tsh4 tsh5 tsh6 tsh7 vddh vddl vss

* pins to logic
apins [%vd(tsh7 vss) %vd(tsh6 vss) %vd(tsh5 vss) %vd(tsh4 vss) %vd(tsh3 vss) %vd(tsh2 vss)
+ %vd(tsh1 vss) %vd(tsh0 vss) %vd(tgap7 vss) %vd(tgap6 vss) %vd(tgap5 vss) %vd(tgap4 vss)
+ %vd(tgap3 vss) %vd(tgap2 vss) %vd(tgap1 vss) %vd(tgap0 vss) %vd(tph7 vss) %vd(tph6 vss)
+ %vd(tph5 vss) %vd(tph4 vss) %vd(tph3 vss) %vd(tph2 vss) %vd(tph1 vss) %vd(tph0 vss)
+ %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) %vd(vddl_ok vss)
+ %vd(start vss) %vd(en vss) %vd(clk vss)]
+ [d_tsh7 d_tsh6 d_tsh5 d_tsh4 d_tsh3 d_tsh2 d_tsh1 d_tsh0 d_tgap7 d_tgap6 d_tgap5
+ d_tgap4 d_tgap3 d_tgap2 d_tgap1 d_tgap0 d_tph7 d_tph6 d_tph5 d_tph4 d_tph3 d_tph2
+ d_tph1 d_tph0 d_code4 d_code3 d_code2 d_code1 d_code0 d_vddl_ok d_start d_en d_clk] dilstim_pin_bridge
* one threshold: a band between two gives X, and Icarus takes 0 to X to 1 as two rising edges
.model dilstim_pin_bridge adc_bridge in_low={0.5*vddl} in_high={0.5*vddl}

* sequencer
aseq [d_tsh7 d_tsh6 d_tsh5 d_tsh4 d_tsh3 d_tsh2 d_tsh1 d_tsh0 d_tgap7 d_tgap6 d_tgap5
+ d_tgap4 d_tgap3 d_tgap2 d_tgap1 d_tgap0 d_tph7 d_tph6 d_tph5 d_tph4 d_tph3 d_tph2
+ d_tph1 d_tph0 d_code4 d_code3 d_code2 d_code1 d_code0 d_vddl_ok d_start d_en d_clk]
+ [d_shrt d_anout d_anin d_cath d_bit4 d_bit3 d_bit2 d_bit1 d_bit0] dilstim_seq_cosim
* the model dilstim_seq_cosim comes from the deck: circuits/dilstim_seq.sp for the product
* sequencer, or a bench build of it

* logic to analog, then kit buffers on vddl
aout [d_shrt d_anout d_anin d_cath d_bit4 d_bit3 d_bit2 d_bit1 d_bit0]
+ [seq_shrt seq_anout seq_anin seq_cath seq_bit4 seq_bit3 seq_bit2 seq_bit1 seq_bit0] dilstim_out_bridge
.model dilstim_out_bridge dac_bridge out_low=0 out_high={vddl}
xbuf_bit0 seq_bit0 vss vss vddl vddl bit0 sky130_fd_sc_hd__buf_2
xbuf_bit1 seq_bit1 vss vss vddl vddl bit1 sky130_fd_sc_hd__buf_2
xbuf_bit2 seq_bit2 vss vss vddl vddl bit2 sky130_fd_sc_hd__buf_2
xbuf_bit3 seq_bit3 vss vss vddl vddl bit3 sky130_fd_sc_hd__buf_2
xbuf_bit4 seq_bit4 vss vss vddl vddl bit4 sky130_fd_sc_hd__buf_2
xbuf_cath seq_cath vss vss vddl vddl cath sky130_fd_sc_hd__buf_2
xbuf_anin seq_anin vss vss vddl vddl anin sky130_fd_sc_hd__buf_2
xbuf_anout seq_anout vss vss vddl vddl anout sky130_fd_sc_hd__buf_2
xbuf_shrt seq_shrt vss vss vddl vddl shrt sky130_fd_sc_hd__buf_2

* estimated wire loads
cw_bit0 bit0 vss 20f
cw_bit1 bit1 vss 20f
cw_bit2 bit2 vss 20f
cw_bit3 bit3 vss 20f
cw_bit4 bit4 vss 20f
cw_cath cath vss 20f
cw_anin anin vss 20f
cw_anout anout vss 20f
cw_shrt shrt vss 20f
cw_vddl_ok vddl_ok vss 10f

* supervision
* the subcircuit dilstim_clock_detector comes from the deck: circuits/dilstim_clock_detector.sp
* for the transistor block, or benches/clock_detector_running.sp, its stand-in for benches
* whose clock runs throughout
xclkdet clk en clk_ok_h vddh vss vddl vbn dilstim_clock_detector
xvhdet en vh_ok_h vddh vss dilstim_vhdet
cw_clk_ok_h clk_ok_h vss 20f
cw_vh_ok_h vh_ok_h vss 20f

xana iref elec ret bit0 bit1 bit2 bit3 bit4 cath anin anout shrt en vh_ok_h clk_ok_h vddl_ok vbn ota
+ ota vddh vddl vss dilstim_analog
.ends dilstim
