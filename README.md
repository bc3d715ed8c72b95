# dilstim

dilstim is one biphasic constant-current stimulator channel for a neural-interface SoC on
SKY130. It drives an electrode from a 3.0 to 5.0 V stimulation rail on g5v0d10v5 devices,
with 1.8 V logic, from -20 to 85 C, at up to 310 uA in 10 uA steps. Its headline figure is
untrimmed charge balance: both phases draw on the same 31-unit NMOS DAC, and the anodic
current is that same sink current folded through a 1:1 wide-swing cascode PMOS mirror, so
the balance depends only on the mirror and on output impedance.

```
 iref -> bias --vbn-----> core: DAC units --vsum--> sink: cascode + OTA booster --nsink--+
           |   --vsref-------------------------------> (OTA reference input)            |
           |   --vcp---> core: PMOS mirror <-- pin <-- bridge S_anin <------------------+
           |                 +-- pout --> bridge S_anout --> elec <-- bridge S_cath <----+
           |                                                elec -- bridge S_short -- ret
 clk start en code tph tgap tsh --> seq (SystemVerilog) --> bridge level shifters (1.8 V to vddh)
```

Every pulse runs cathodic, interphase gap, anodic, then a short of the electrode to the
return. The sequencer counts phase widths, gap and shorting time from a 1 MHz clock. The
datasheet is [doc/datasheet.rst](doc/datasheet.rst), the sizing is argued in
[doc/error_budget.rst](doc/error_budget.rst), the review of the plan is in
[doc/design_review.rst](doc/design_review.rst), and failures met during design are in
[doc/design_notes.rst](doc/design_notes.rst).

## Results

The channel's figures come from `signoff run signoff/dilstim.toml`, and the drawn core's from
`signoff run signoff/core.toml`, as `.ci/run` runs them on a clean clone. The tool leaves each
whole table in `build/signoff/NAME/spec/table.md`. Channel benches run at vddh 3.0 V and
code 31 unless stated, on the schematics with junction areas and estimated wire loads
between the blocks, at tt, ss_cold, ff_hot and fs_cold. The drawn core (DAC array and PMOS
mirror) passes DRC and LVS, and its mirror row is judged on the core extracted with wire
resistance and capacitance. The channel's benches still simulate the core's schematic,
because on the extracted core they took CI past its time; that shortfall stands in
`signoff/pending`. The real-number model is not built, so no figure comes from a model. A
mismatch figure is the mean plus or minus three sigma of 20 fixed-seed samples at each
corner. Figures marked "earlier run" are from the last landed run of the schematic, before
the bridge changes of the design review's cases R12 and R14, and have not been renewed.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| Extracted mirror error, 3 sigma (core_mirror) | within 1.5 % (stretch 0.75 %) | +0.54 % / -0.51 % | tt | extracted (rc), mismatch, core.toml |
| Core DRC (Magic and KLayout) and LVS | 0 errors, match | 0, match (192 devices, 12 ports) | | layout, core.toml |
| Charge imbalance, code 1, no mismatch (imbalance_code1) | within 0.3 % | -0.10 % | fs_cold, 5.0 V | schematic, `signoff sim` of pulse at fs_cold |
| Charge imbalance, 10 us phases (imbalance_short_phase) | within 0.3 % | +0.066 % | fs_cold, 3.0 V | schematic, `signoff sim` of pulse at fs_cold |
| Charge imbalance, full scale, no mismatch | (within 1.5 % with mismatch) | +0.009 % | ss_cold (tt, ff_hot, fs_cold below) | schematic, pulse runs of a clean-clone CI run that was stopped before its end |
| Detector trip above the shifters' limit (trip_margin_corners) | at least 50 mV | 141 mV | sf_cold, 3.0 V | schematic, crossings run |
| Detector trip below 1.62 V (trip_headroom_corners) | at least 100 mV | 225 mV | ss_cold, passives low, 5.0 V | schematic, crossings run |
| Standby at vddh 5.0 V, 85 C (standby_5v) | 1 uA | 0.226 uA | ff, vddl 1.62 V | schematic, crossings run |
| Charge per phase, typical (qc_nc) | 29.45 to 32.55 nC | 31.14 nC | tt | schematic, earlier run |
| Charge imbalance, 3 sigma (imb_pct) | within 1.5 % (stretch 0.75 %) | +0.46 % / -0.45 % | ss_cold | schematic, mismatch, earlier run |
| DNL, 3 sigma (dnl_lsb) | 0.5 LSB (stretch 0.25) | 0.131 LSB | ss_cold | schematic, mismatch, earlier run |
| Compliance, 0.7 V from either rail (err_pct) | 1 % | 0.052 % | ff, 5.0 V | schematic, crossings run |
| Booster phase margin (pm_deg) | 55 deg | 71.6 deg | ff, vddl 1.62 V | schematic, crossings run |
| Active supply, 5.0 V (active_ua) | 120 uA | 36.9 uA | tt | schematic, earlier run |
| First pulse after power-up (wake err_pct) | 1 % | 0.019 % | ff_hot | schematic, earlier run |
| Stray charge at power-up (stray_pc) | 10 pC | 2.1 pC | ss_cold | schematic, earlier run |
| Sequencer bench and reset test | 0 failures, 0 unknown | 0, 0 | Icarus and Verilator | RTL |

The drawn core:

![dilstim_core](doc/dilstim_core.png)

It is 160.6 by 527.7 um, drawn by `layout/dilstim_core.tcl` from the kit's device generators
(`make layout`); the plot comes from `layout/plot_layout.py` (`make layout-plot`).

Not met or not built, and printed by CI from `signoff/pending`: the real-number model and its
agreement row, the sequencer's OpenROAD flow, the gate-level sequencer in the standby and
supply benches, the planted fault in a circuit figure of the model, the channel's benches on
the extracted core, and the clock-stop case, which is a listed miss until an on-time limit
exists. The core's gradient rows stand open because the sign-off command cannot apply a
per-device gradient to its flat netlist; the same case runs as a project test. Four planted
faults are caught: the booster's compensation, the vddl detector's ramp capacitor, the
sequencer's WAKE, and one input and one output unit of the mirror exchanged in the layout
script. Runs outside CI are `make crossings` (doc/crossings.rst), `make brownout-sweep` and
`make edge-mismatch` (doc/design_review.rst).

## Use

Two commands do everything on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the sequencer for d_cosim and runs the pulse bench at tt, printing the charges (qc_nc, qa_nc) and the imbalance (imb_pct) |
| `make check` | CI's checks: the sequencer benches in Icarus and Verilator, the drawn core (`make layout`), the project's own tests (pytest), and `signoff run` on each configuration in `signoff/`, with each configuration's elapsed time |

`.ci/run` installs what it needs, runs `make check` and prints `signoff/pending`.

The project needs these tools on the PATH: ngspice 45 with XSPICE d_cosim and its Icarus
shim, Icarus Verilog, Verilator, Magic and Tcl (tclsh), Python 3 with pytest, and `signoff`, the project's sign-off
command, with the SKY130 kit under `$PDK_ROOT`. A configuration is signed off only when the
last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

## Layout of the sources

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: dilstim_bias, dilstim_dac (typed out by scripts/gen_dac.py), dilstim_mirror, dilstim_core, dilstim_sink, dilstim_bridge (typed out by scripts/gen_bridge.py), and the levels dilstim_analog and dilstim |
| rtl/ | the sequencer dilstim_seq, its clock gate and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench, their fixtures, and measure.py, which reads what the decks write |
| layout/ | the drawn core's Magic script, its plot script, and the gradient step |
| signoff/ | the configurations of the channel and of the drawn core, the locked limits and the pending list |
| runs/ | configurations of the runs outside CI: crossings, brown-out sweep, edge mismatch |
| tests/ | the sequencer testbenches, the tests of the measurements, planted faults (faults/) and test inputs (cases/) |
