* dilstim_bias
.subckt dilstim_bias iref vbn vcp vsref vbp en_h en_hb vddh vddl vss

* reference unit under a cascode
* this branch has no vddh device, so iref keeps flowing into vss in standby. The switch
* replica is held on by vddh, as a DAC switch is by its bit, and the cascode (20/1, near weak
* inversion) is biased from vcn like the replica's, so the reference unit sees the DAC units' vds
xref_casc iref vcn ref_top vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref_sw ref_top vddh ref_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_unit ref_drain iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=28 l=3.6 ad=8.12 as=8.12 pd=56.58 ps=56.58

* vbn filter
* 5.3 kohm and 2.9 pF keep the array's gate load and switching kicks out of the reference
* diode loop, and settle a kick in about 0.5 us
xvbn_res iref vbn vss sky130_fd_pr__res_high_po w=1 l=15
xvbn_cap vbn vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* vsref replica and ota tail bias
* two W=4 L=2 diodes, the ota tail unit, carry the replica unit's 10 uA at 5 uA each
xbp_diode1 vbp vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp_diode2 vbp vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_casc vbp vcn vsref vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrep_sw vsref en_h rep_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_unit rep_drain vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=28 l=3.6 ad=8.12 as=8.12 pd=56.58 ps=56.58

* vcn generator
* a half copy of the vcp stack feeds 5 uA into the 2.5/4 diode, whose vgs exceeds the
* cascode's by 0.23 to 0.31 V, tracking the unit overdrive over the corners
xcn_top cn_mid vcp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2.75 l=3 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
xcn_casc vcn vcp cn_mid vddh sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcn_diode vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcn_cap vcn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* vcp generator
* the 5.5/3 top device runs in triode with its gate at vcp and sets the mirror's main vsd
* (0.34 V at ss_cold, 0.42 V at ff_hot). The 80/1 diode has the current density and body
* bias of a mirror cascode unit. The 2 pF to vddh absorbs the cascode gate kick when the
* mirror input current starts.
xcp_top cp_mid vcp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=5.5 l=3 ad=1.595 as=1.595 pd=11.58 ps=11.58
xcp_diode vcp vcp cp_mid vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xcp_sw vcp en_h cp_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp_unit cp_drain vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=28 l=3.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
xcp_cap vcp vddh sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* standby
* vcp and vbp go to vddh, which turns off the mirror and the ota tail. vcn is tied to iref,
* so the reference cascode stays on and the pin stays near 1 V with no vddh current.
xsb_vcp vcp en_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb_vbp vbp en_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb_vcn vcn en_hb iref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* without vddh
* every vddh-domain gate is at 0 then, the reference switch's and en_hb too, so the branch
* above is open. vcn cannot be pulled up instead, because the vcn generator's PMOS drains
* clamp it to a diode drop above the 0 V n-well. vddh_gone, on vddl, shunts iref to vss,
* so the pin stays near 0 V whatever the source's compliance. Its P is off once vddh
* passes vddl + |VT|, so it draws nothing with vddh up
xgone_n vddh_gone vddh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgone_p vddh_gone vddh vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgone_clamp iref vddh_gone vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw_vcn vcn vss 10f
cw_vddh_gone vddh_gone vss 5f
cw_ref_top ref_top vss 5f
cw_ref_drain ref_drain vss 5f
cw_rep_drain rep_drain vss 5f
cw_cp_mid cp_mid vss 5f
cw_cp_drain cp_drain vss 5f
cw_cn_mid cn_mid vss 5f
.ends dilstim_bias
