booster loop gain of dilstim_analog by Tian's two-injection probe between ota_out and casc_gate
.include circuits/dilstim_bias.sp
.include circuits/dilstim_dac.sp
.include circuits/dilstim_mirror.sp
.include circuits/dilstim_sink.sp
.include circuits/dilstim_bridge.sp
.include circuits/dilstim_core.sp
.include circuits/dilstim_analog.sp
.include benches/fixture.sp

.param vdd=3.0 vddl=1.8
.csparam logic_high={vddl}

xana iref elec ret bit0 bit1 bit2 bit3 bit4 cath anin anout shrt en vddh vddh vddl_ok vbn
+ ota_out casc_gate vddh vddl 0 dilstim_analog

* supplies
vvddh vddh 0 {vdd}
vvddl vddl 0 {vddl}

* control pins, changed by alter below
vbit0 s_bit0 0 dc 0
vbit1 s_bit1 0 dc 0
vbit2 s_bit2 0 dc 0
vbit3 s_bit3 0 dc 0
vbit4 s_bit4 0 dc 0
vcath s_cath 0 dc 0
vanin s_anin 0 dc 0
vanout s_anout 0 dc 0
vshrt s_shrt 0 dc 0
ven s_en 0 dc {vddl}
rbit0 s_bit0 bit0 1k
rbit1 s_bit1 bit1 1k
rbit2 s_bit2 bit2 1k
rbit3 s_bit3 bit3 1k
rbit4 s_bit4 bit4 1k
rcath s_cath cath 1k
ranin s_anin anin 1k
ranout s_anout anout 1k
rshrt s_shrt shrt 1k
ren s_en en 1k
cvddl_ok vddl_ok 0 10f

* reference from its own supply
xref iref 0 ref_source

* Randles load, return at mid-rail
* The inductor carries the phase current at the operating point, as the charging capacitor
* does mid-phase, and is negligible against the capacitor above 100 Hz. Without it the
* 10 Mohm leg alone would take the sink out of compliance.
vret s_ret 0 {vdd/2}
rret s_ret ret 10
rseries elec randles 1k
cdl randles ret 100n
rleak randles ret 10meg
ldc randles ret 100

* loop probe: voltage injection in series, current injection at the junction
vprobe casc_gate ota_out dc 0 ac 1
iprobe 0 ota_out dc 0 ac 0

.control
save v(ota_out) v(casc_gate) i(vprobe)

foreach state 1 2
  if $state = 1
    set load = cathodic
    alter vcath dc = $&logic_high
    alter vanin dc = 0
  else
    set load = mirror
    alter vcath dc = 0
    alter vanin dc = $&logic_high
  end

  foreach code 1 2 31
    let rest = $code
    foreach bit 0 1 2 3 4
      let level = (rest - 2*floor(rest/2))*logic_high
      alter vbit$bit dc = $&level
      let rest = floor(rest/2)
    end

    alter vprobe acmag = 1
    alter iprobe acmag = 0
    ac dec 40 10 1g
    set voltage_run = $curplot

    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 40 10 1g

    * tian begin: tv from the voltage run, ti from the current run, combined as the return ratio
    let tv = -{$voltage_run}.v(ota_out)/{$voltage_run}.v(casc_gate)
    let ifwd = -i(vprobe)
    let ti = (1 - ifwd)/ifwd
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_mag = mag(loop)
    let loop_phase = 180 + cph(loop)*180/pi
    meas ac ugf_hz when loop_mag=1 fall=1
    meas ac pm_deg find loop_phase when loop_mag=1 fall=1
    * tian end
    let ugf_mhz = ugf_hz/1e6
    echo "$load load, code $code"
    echo "ugf_mhz = $&ugf_mhz"
  end
end
.endc

.end
