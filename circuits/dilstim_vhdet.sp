* dilstim_vhdet
.subckt dilstim_vhdet en vh_ok_h vddh vss

* en into the vddh domain
* the pull-up stack is gated by en itself: strongly on in standby, and in the
* subthreshold or weakly on while en is high (0.3 uA at 5.0 V, ff_hot), so no vddl is needed
xen_n en_hb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p1 en_s1 en vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p2 en_s2 en en_s1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p3 en_s3 en en_s2 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p4 en_hb en en_s3 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_inv_n en_h en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_inv_p en_h en_hb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias
* two 0.42/20 in series, gated by en, set the unit current without the external reference
xbias_n1 vbp en bias_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_n2 bias_s1 en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_p vbp vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divider and bandgap core
* every resistor is a 60 kohm unit of 0.35 um high_po (x2 is the top of r1).
* The branch tops x1 and x2 cross where I*r1 = VT*ln(8), a PTAT current, so the trip is
* (1 + rtop/rbot)*(VBE + r2*I) + 2*rtop*I: a bandgap voltage scaled by resistor ratios.
* Without en every branch is open, and there is no state other than the one wanted
xcore_sw core_top en_hb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* trims the trip by 1.3 mV per um
xcore_trim core_top rtop0 vss sky130_fd_pr__res_high_po_0p35 l=47
* rtop, 20 units
xrtop1 rtop0 rtop1 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop2 rtop1 rtop2 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop3 rtop2 rtop3 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop4 rtop3 rtop4 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop5 rtop4 rtop5 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop6 rtop5 rtop6 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop7 rtop6 rtop7 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop8 rtop7 rtop8 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop9 rtop8 rtop9 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop10 rtop9 rtop10 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop11 rtop10 rtop11 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop12 rtop11 rtop12 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop13 rtop12 rtop13 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop14 rtop13 rtop14 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop15 rtop14 rtop15 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop16 rtop15 rtop16 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop17 rtop16 rtop17 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop18 rtop17 rtop18 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop19 rtop18 rtop19 vss sky130_fd_pr__res_high_po_0p35 l=53
xrtop20 rtop19 tap vss sky130_fd_pr__res_high_po_0p35 l=53
* rbot, 16 units
xrbot1 tap rbot1 vss sky130_fd_pr__res_high_po_0p35 l=53
xrbot2 rbot1 rbot2 vss sky130_fd_pr__res_high_po_0p35 l=53
xrbot3 rbot2 rbot3 vss sky130_fd_pr__res_high_po_0p35 l=53
xrbot4 rbot3 rbot4 vss sky130_fd_pr__res_high_po_0p35 l=53
xrbot5 rbot4 rbot5 vss sky130_fd_pr__res_high_po_0p35 l=53
xrbot6 rbot5 rbot6 vss sky130_fd_pr__res_high_po_0p35 l=53
xrbot7 rbot6 rbot7 vss sky130_fd_pr__res_high_po_0p35 l=53
xrbot8 rbot7 rbot8 vss sky130_fd_pr__res_high_po_0p35 l=53
xrbot9 rbot8 rbot9 vss sky130_fd_pr__res_high_po_0p35 l=53
xrbot10 rbot9 rbot10 vss sky130_fd_pr__res_high_po_0p35 l=53
xrbot11 rbot10 rbot11 vss sky130_fd_pr__res_high_po_0p35 l=53
xrbot12 rbot11 rbot12 vss sky130_fd_pr__res_high_po_0p35 l=53
xrbot13 rbot12 rbot13 vss sky130_fd_pr__res_high_po_0p35 l=53
xrbot14 rbot13 rbot14 vss sky130_fd_pr__res_high_po_0p35 l=53
xrbot15 rbot14 rbot15 vss sky130_fd_pr__res_high_po_0p35 l=53
xrbot16 rbot15 hys vss sky130_fd_pr__res_high_po_0p35 l=53
* shorted while bad, which lifts the release by 24 to 29 mV over the trip
xhys_r hys vss vss sky130_fd_pr__res_high_po_0p35 l=20
xhys_sw hys bad vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* r2, 9 units each, and r1, 3 units
xr2a1 tap r2a1 vss sky130_fd_pr__res_high_po_0p35 l=53
xr2a2 r2a1 r2a2 vss sky130_fd_pr__res_high_po_0p35 l=53
xr2a3 r2a2 r2a3 vss sky130_fd_pr__res_high_po_0p35 l=53
xr2a4 r2a3 r2a4 vss sky130_fd_pr__res_high_po_0p35 l=53
xr2a5 r2a4 r2a5 vss sky130_fd_pr__res_high_po_0p35 l=53
xr2a6 r2a5 r2a6 vss sky130_fd_pr__res_high_po_0p35 l=53
xr2a7 r2a6 r2a7 vss sky130_fd_pr__res_high_po_0p35 l=53
xr2a8 r2a7 r2a8 vss sky130_fd_pr__res_high_po_0p35 l=53
xr2a9 r2a8 x1 vss sky130_fd_pr__res_high_po_0p35 l=53
xr2b1 tap r2b1 vss sky130_fd_pr__res_high_po_0p35 l=53
xr2b2 r2b1 r2b2 vss sky130_fd_pr__res_high_po_0p35 l=53
xr2b3 r2b2 r2b3 vss sky130_fd_pr__res_high_po_0p35 l=53
xr2b4 r2b3 r2b4 vss sky130_fd_pr__res_high_po_0p35 l=53
xr2b5 r2b4 r2b5 vss sky130_fd_pr__res_high_po_0p35 l=53
xr2b6 r2b5 r2b6 vss sky130_fd_pr__res_high_po_0p35 l=53
xr2b7 r2b6 r2b7 vss sky130_fd_pr__res_high_po_0p35 l=53
xr2b8 r2b7 r2b8 vss sky130_fd_pr__res_high_po_0p35 l=53
xr2b9 r2b8 x2 vss sky130_fd_pr__res_high_po_0p35 l=53
xr11 x2 r11 vss sky130_fd_pr__res_high_po_0p35 l=53
xr12 r11 r12 vss sky130_fd_pr__res_high_po_0p35 l=53
xr13 r12 e2 vss sky130_fd_pr__res_high_po_0p35 l=53
* 1 and 8 vertical pnp, collector and base at vss
xq1 vss vss x1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_1 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_2 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_3 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_4 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_5 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_6 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_7 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_8 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68

* comparator
* x2 - x1 changes by 33 mV for each volt of vddh, so 1 mV of input offset moves the trip
* by 30 mV. The pair is large and in weak inversion, the loads long and in moderate inversion.
* Larger loads slowed the mirror diode, so c1 ran ahead of c2 and read good on 10 to 30 V/ms
* ramps at ff_hot
xcmp_tail tail vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_in1 c1 x1 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcmp_in2 c2 x2 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcmp_ld2 c2 c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmp_ld1 c1 c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* n2 at the loads' current density, so c3 flips with c1 at c2
xcmp_n2 c3 c1 n2_src vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* c3 can fall only once the mirror diode conducts: at low vddh c1 may float high
xcmp_n2_en n2_src c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_p2 c3 vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* standby: c1 low and c3 high, so the next wake starts from bad
xcmp_rst c1 en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmp_set c3 en_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decision and rising-edge filter
* 0.8 pF charged by one unit delays the rise of vh_ok_h by a few us, so a brief good
* during a ramp or at the rise of en never reaches the output; bad empties it at once
xinv1_n good c3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_p good c3 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_n bad good vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_p bad good vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflt_p filt vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflt_n filt bad vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflt_rst filt en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflt_c filt vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xinv3_n filt_b filt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3_p filt_b filt vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output, forced low by en_hb
xout_n1 vh_ok_h filt_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n2 vh_ok_h en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p1 out_mid en_hb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xout_p2 vh_ok_h filt_b out_mid vddh sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* estimated wire loads
cw_x1 x1 vss 2f
cw_x2 x2 vss 2f
cw_tail tail vss 2f
cw_c1 c1 vss 2f
cw_c2 c2 vss 2f
cw_c3 c3 vss 2f
cw_good good vss 2f
cw_bad bad vss 5f
cw_filt_b filt_b vss 2f
cw_en_hb en_hb vss 5f
cw_en_h en_h vss 2f
cw_vbp vbp vss 5f
.ends dilstim_vhdet
