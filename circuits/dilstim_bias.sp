* dilstim_bias
.subckt dilstim_bias iref vbn vcp vsref vbp en_h en_hb vddh vss

* reference unit under a cascode, vddh-free so iref keeps flowing in standby
* the switch replica is held on by vddh, as a DAC switch is by its bit
xref_casc iref vcn ref_top vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref_sw ref_top vddh ref_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_unit ref_drain iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=28 l=3.6 ad=8.12 as=8.12 pd=56.58 ps=56.58

* vbn filter
* the poly resistor keeps the reference diode loop free of the array's gate load
xvbn_res iref vbn vss sky130_fd_pr__res_high_po w=1 l=15
xvbn_cap vbn vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* vsref replica and ota tail bias
* two W=4 L=2 diodes share the 10 uA of the replica unit, 5 uA each
xbp_diode1 vbp vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp_diode2 vbp vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_casc vbp vcn vsref vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrep_sw vsref en_h rep_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_unit rep_drain vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=28 l=3.6 ad=8.12 as=8.12 pd=56.58 ps=56.58

* vcp generator
* the top device runs in triode with its gate at vcp and sets the main vsd of the mirror,
* the diode below matches the current density and body bias of a mirror cascode unit
xcp_top cp_mid vcp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcp_diode vcp vcp cp_mid vddh sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcp_sw vcp en_h cp_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp_unit cp_drain vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=28 l=3.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
xcp_cap vcp vddh sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* vcn generator, a half copy of the vcp stack into an nmos diode
xcn_top cn_mid vcp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcn_casc vcn vcp cn_mid vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcn_diode vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58

* standby
xsb_vcp vcp en_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb_vbp vbp en_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb_vcn vcn en_hb iref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw_vcn vcn vss 10f
cw_ref_top ref_top vss 5f
cw_ref_drain ref_drain vss 5f
cw_rep_drain rep_drain vss 5f
cw_cp_mid cp_mid vss 5f
cw_cp_drain cp_drain vss 5f
cw_cn_mid cn_mid vss 5f
.ends dilstim_bias
