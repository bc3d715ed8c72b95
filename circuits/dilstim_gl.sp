* dilstim with the gate-level sequencer: the same channel as circuits/dilstim.sp, with the
* sequencer as kit cells at transistor level in place of its co-simulated RTL, so that a
* bench counts the logic's leakage and switching current
.subckt dilstim iref elec ret clk en start code0 code1 code2 code3 code4
+ tph0 tph1 tph2 tph3 tph4 tph5 tph6 tph7 tgap0 tgap1 tgap2 tgap3 tgap4 tgap5 tgap6 tgap7
+ tsh0 tsh1 tsh2 tsh3 tsh4 tsh5 tsh6 tsh7 vddh vddl vss

* sequencer as kit cells on vddl; its routed netlist ends in the flow's output buffers
xseq clk en start vddl_ok code4 code3 code2 code1 code0
+ tph7 tph6 tph5 tph4 tph3 tph2 tph1 tph0 tgap7 tgap6 tgap5 tgap4 tgap3 tgap2 tgap1 tgap0
+ tsh7 tsh6 tsh5 tsh4 tsh3 tsh2 tsh1 tsh0 bit4 bit3 bit2 bit1 bit0 cath anin anout shrt
+ vddl vss dilstim_seq
* the subcircuit dilstim_seq comes from the deck: build/gate/dilstim_seq.sp, which make gate
* types out of the flow's routed netlist with its ports in this order, or a bench build of
* the same sequencer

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
