* dilstim_sink
.subckt dilstim_sink vsum nsink vsref vbp ota_out casc_gate en_h en_hb vddh vss

* regulated cascode
* W/L 400/2 needs about 0.15 V of overdrive at 310 uA, so nsink can fall to 0.65 V at ss_cold,
* and the long channel keeps the regulated output resistance above 100 Mohm
* The bulk is tied to vsum, in an isolated p-well, so that its impact-ionization current
* (1.2 uA at 3.7 V across it, 310 uA, ss_cold) returns through the DAC and is regulated out.
xcasc nsink casc_gate vsum vsum sky130_fd_pr__nfet_g5v0d10v5 w=400 l=2
+ ad=116 as=116 pd=800.58 ps=800.58

* booster tail, two bias units of 5 uA each
xtail1 tail vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, bulk at vddh for the larger threshold
* the narrow long pair lifts the tail to vsum + 1.55 V or more, which leaves the output device
* 0.65 V of vsd at the cascode gate's highest point (nsink at 0.65 V). Longer or wider pairs
* couple more of the tail swing into vsref and slow the recovery after the DAC switches on.
xinp mirror vsref tail vddh sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn ota_out vsum tail vddh sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load
* long for output resistance, with its pole near 20 MHz, seven times the crossover
xload1 mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 ota_out mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation, sized at code 1
xcomp ota_out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* standby park
* minimum size, it only holds the gate against leakage. en_h has no load in this cell
* because the bias cuts the tail by pulling vbp to vddh.
xpark ota_out en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw_tail tail vss 20f
cw_mirror mirror vss 15f
cw_out ota_out vss 20f

* estimated junction of the isolated p-well to its deep n-well at vddh
cw_well vsum vddh 0.2p
.ends dilstim_sink
