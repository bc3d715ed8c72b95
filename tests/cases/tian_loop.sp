tian_loop: a gm stage into two admittances with a 1 MHz pole in the return path, loop known in closed form
* ota_out drives casc_gate through the probe; T = gm H / (Ya + Yb), H = 1/(1 + s/(2 pi 1 MHz))
g1 ota_out 0 hin 0 {gm}
ra ota_out 0 100k
ca ota_out 0 10p
rb casc_gate 0 50k
cb casc_gate 0 20p
e1 hx 0 casc_gate 0 1
rh hx hin 1k
ch hin 0 {1/(2*3.14159265*1e6*1k)}
vprobe casc_gate ota_out dc 0 ac 1
iprobe 0 ota_out dc 0 ac 0
.param gm=1m
.control
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 50 1k 1g
set voltage_run = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1k 1g
* the return-ratio lines of benches/booster.sp are put here by tests/test_tian.py
let s = 2*pi*frequency*j(1)
let exact = 1m/(1 + s/(2*pi*1e6)) / (1/100k + s*10p + 1/50k + s*20p)
let exact_mag = mag(exact)
let exact_phase = 180 + cph(exact)*180/pi
meas ac pm_exact find exact_phase when exact_mag=1 fall=1
let tv_mag = mag(tv)
let tv_phase = 180 + cph(tv)*180/pi
meas ac pm_voltage_only find tv_phase when tv_mag=1 fall=1
.endc
.end
