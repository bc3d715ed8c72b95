* dilstim_core
.subckt dilstim_core vsum vbn b0 b1 b2 b3 b4 pin pout vcp vddh vss
xdac vsum vbn b0 b1 b2 b3 b4 vss dilstim_dac
xmirror pin pout vcp vddh dilstim_mirror
.ends dilstim_core
