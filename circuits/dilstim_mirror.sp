* dilstim_mirror
.subckt dilstim_mirror pin pout vcp vddh
* main units W/L 80/4.7, 16 a side (6016 um2): 0.22 V overdrive at ss_cold and 310 uA, so
* the main vsd of 0.38 V fits the 3.0 V compliance stack, and gm/I is 8.3 /V
* cascode units W/L 160/1 run near weak inversion and saturate at about 0.15 V. Their width
* keeps the output resistance near 5 Mohm with 0.23 to 0.32 V across them at vddh - 0.7 V.
* A longer cascode picks up excess drain current at 5.0 V in the kit's 1 to 2 um bin.
* slots follow the 4 by 8 second-order central-symmetric pattern, row 0 at the bottom:
*   ABBAABBA / BAABBAAB / BAABBAAB / ABBAABBA (A input, B output)

* input main
xma_r0c0 xa pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xma_r0c3 xa pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xma_r0c4 xa pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xma_r0c7 xa pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xma_r1c1 xa pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xma_r1c2 xa pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xma_r1c5 xa pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xma_r1c6 xa pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xma_r2c1 xa pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xma_r2c2 xa pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xma_r2c5 xa pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xma_r2c6 xa pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xma_r3c0 xa pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xma_r3c3 xa pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xma_r3c4 xa pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xma_r3c7 xa pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58

* output main
xmb_r0c1 xb pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb_r0c2 xb pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb_r0c5 xb pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb_r0c6 xb pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb_r1c0 xb pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb_r1c3 xb pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb_r1c4 xb pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb_r1c7 xb pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb_r2c0 xb pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb_r2c3 xb pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb_r2c4 xb pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb_r2c7 xb pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb_r3c1 xb pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb_r3c2 xb pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb_r3c5 xb pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb_r3c6 xb pin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58

* input cascode
xca_r0c0 pin vcp xa vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xca_r0c3 pin vcp xa vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xca_r0c4 pin vcp xa vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xca_r0c7 pin vcp xa vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xca_r1c1 pin vcp xa vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xca_r1c2 pin vcp xa vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xca_r1c5 pin vcp xa vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xca_r1c6 pin vcp xa vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xca_r2c1 pin vcp xa vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xca_r2c2 pin vcp xa vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xca_r2c5 pin vcp xa vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xca_r2c6 pin vcp xa vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xca_r3c0 pin vcp xa vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xca_r3c3 pin vcp xa vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xca_r3c4 pin vcp xa vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xca_r3c7 pin vcp xa vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* output cascode
xcb_r0c1 pout vcp xb vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb_r0c2 pout vcp xb vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb_r0c5 pout vcp xb vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb_r0c6 pout vcp xb vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb_r1c0 pout vcp xb vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb_r1c3 pout vcp xb vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb_r1c4 pout vcp xb vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb_r1c7 pout vcp xb vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb_r2c0 pout vcp xb vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb_r2c3 pout vcp xb vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb_r2c4 pout vcp xb vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb_r2c7 pout vcp xb vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb_r3c1 pout vcp xb vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb_r3c2 pout vcp xb vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb_r3c5 pout vcp xb vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb_r3c6 pout vcp xb vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* main dummy ring, off
xmd_rm1cm1 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_rm1c0 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_rm1c1 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_rm1c2 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_rm1c3 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_rm1c4 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_rm1c5 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_rm1c6 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_rm1c7 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_rm1c8 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_r0cm1 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_r0c8 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_r1cm1 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_r1c8 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_r2cm1 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_r2c8 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_r3cm1 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_r3c8 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_r4cm1 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_r4c0 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_r4c1 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_r4c2 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_r4c3 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_r4c4 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_r4c5 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_r4c6 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_r4c7 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmd_r4c8 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4.7 ad=23.2 as=23.2 pd=160.58 ps=160.58

* cascode row-end dummies, off
xcd_r0cm1 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcd_r0c8 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcd_r1cm1 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcd_r1c8 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcd_r2cm1 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcd_r2c8 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcd_r3cm1 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcd_r3c8 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

.ends dilstim_mirror
