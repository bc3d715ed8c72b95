* dilstim_analog
.subckt dilstim_analog iref elec ret bit0 bit1 bit2 bit3 bit4 cath anin anout shrt en vh_ok_h
+ clk_ok_h vddl_ok vbn ota_out casc_gate vddh vddl vss
xbias iref vbn vcp vsref vbp en_h en_hb vddh vddl vss dilstim_bias
xcore vsum vbn b0_h b1_h b2_h b3_h b4_h pin pout vcp vddh vss dilstim_core
xsink vsum nsink vsref vbp ota_out casc_gate en_h en_hb vddh vss dilstim_sink
xbridge bit0 bit1 bit2 bit3 bit4 cath anin anout shrt en vh_ok_h clk_ok_h b0_h b1_h b2_h b3_h
+ b4_h en_h en_hb vddl_ok nsink pin pout elec ret vddh vddl vss dilstim_bridge

* estimated wire loads between blocks
cw_vsum vsum vss 0.5p
cw_nsink nsink vss 0.3p
cw_pin pin vss 0.3p
cw_pout pout vss 0.3p
cw_elec elec vss 1p
cw_vbn vbn vss 0.5p
cw_vcp vcp vss 0.3p
cw_vsref vsref vss 0.1p
cw_vbp vbp vss 0.1p
cw_b0 b0_h vss 0.1p
cw_b1 b1_h vss 0.1p
cw_b2 b2_h vss 0.15p
cw_b3 b3_h vss 0.2p
cw_b4 b4_h vss 0.3p
cw_en en_h vss 0.1p
cw_enb en_hb vss 0.1p
.ends dilstim_analog
