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
 vddl detector, vddh detector, clock detector --> ready_h --> shifters forced off, vddl_ok clears seq
```

Every pulse runs cathodic, interphase gap, anodic, then a short of the electrode to the
return. The sequencer counts phase widths, gap and shorting time from a 1 MHz clock. The
datasheet is [doc/datasheet.rst](doc/datasheet.rst), the sizing is argued in
[doc/error_budget.rst](doc/error_budget.rst), the review of the plan is in
[doc/design_review.rst](doc/design_review.rst), and failures met during design are in
[doc/design_notes.rst](doc/design_notes.rst).

## Results

The channel's figures come from `signoff run signoff/dilstim.toml`, and the drawn core's from
`signoff run signoff/core.toml`, in one clean-clone `.ci/run` of commit 771fbc0 (2700 s on
8 cores: dilstim.toml 2406 s, core.toml 95 s). The tool leaves each whole table in
`build/signoff/NAME/spec/table.md`. Channel benches run at vddh 3.0 V and code 31 unless
stated, at tt, ss_cold, ff_hot and fs_cold. "Extracted (c)" marks a figure of the whole
channel with the drawn core (DAC array and PMOS mirror) extracted from its layout with
capacitance, and the other blocks (bias, sink, bridge, kit buffers) as schematics with
junction areas and estimated wire loads; signoff's table calls these "met on the
schematic" because those other blocks have no layout. "Extracted (rc)" marks the core alone
extracted with wire resistance and capacitance. In the standby and supply benches the
sequencer is the kit's cells at transistor level (the flow's routed netlist in standby, a
synthesised build in supply). "Model" marks a figure of the real-number model, "RTL" and
"routed netlist" the sequencer's logic simulations. A mismatch figure is the mean plus or minus three sigma of 20
fixed-seed samples at each corner.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| Charge imbalance, 3 sigma (imbalance) | within 1.5 % (stretch 0.75 %) | +0.57 % / -0.59 % | ss_cold | extracted (c), mismatch |
| DNL, 3 sigma (dnl) | 0.5 LSB (stretch 0.25) | 0.143 LSB | ss_cold | extracted (c), mismatch |
| Extracted mirror error, 3 sigma (core_mirror) | within 1.5 % (stretch 0.75 %) | +0.55 % / -0.52 % | tt | extracted (rc), mismatch, core.toml |
| Core DRC (Magic and KLayout) and LVS | 0 errors, match | 0, match (192 devices, 12 ports) | | layout, core.toml |
| Charge per phase, typical (function_typical) | 29.45 to 32.55 nC | 31.19 nC | tt | extracted (c) |
| Anodic charge per phase (function) | 27.9 to 34.1 nC | 30.99 to 31.30 nC | fs_cold, ff_hot | extracted (c) |
| Charge imbalance, code 1, no mismatch (imbalance_code1) | within 0.3 % | -0.122 % | ff_hot, 5.0 V | extracted (c) |
| Charge imbalance, 10 us phases (imbalance_short_phase) | within 0.3 % | +0.081 % | ss_cold, 3.0 V | extracted (c) |
| Settling after each phase edge (settling, settling_code1) | 2 us | 0.073 us, 0.140 us at code 1 | fs_cold, fs_cold 5.0 V | extracted (c) |
| Compliance, 0.7 V from either rail (compliance) | 1 % | 0.052 % | ff_hot, 5.0 V | extracted (c) |
| Booster phase margin (booster_pm) | 55 deg | 69.6 deg | ff_hot | extracted (c) |
| Active supply, 5.0 V (active_current) | 120 uA | 46.8 uA | tt | extracted (c), synthesised sequencer and detectors at transistor level |
| Standby, 85 C (standby_current, standby_5v) | 1 uA | 0.172 uA; 0.340 uA at 5.0 V | ff_hot | extracted (c), routed sequencer and detectors at transistor level |
| First pulse after power-up (startup) | 1 % | 0.022 % | ff_hot | extracted (c) |
| Stray charge at power-up (startup_stray) | 10 pC | 2.26 pC | fs_cold | extracted (c) |
| The same two with en tied to vddl (startup_tied, startup_tied_stray) | 1 %, 10 pC | 0.020 %, 2.26 pC | ff_hot, fs_cold | extracted (c) |
| Electrode 1 ms after an abort (abort_residual) | 10 mV | 0.0009 mV | fs_cold | extracted (c) |
| Lowest electrode voltage in the pulse after an abort (abort_restart) | at least 0.7 V | 0.850 V | ff_hot | extracted (c) |
| Charge from the sources after vddl collapses in CATH, 3.0 and 5.0 V (collapse_charge) | 1000 pC | 691 pC | ss_cold, 3.0 V | extracted (c) |
| Charge from the sources after vddl sags and holds at 1.1 or 1.3 V, or falls in 50 ns to 0.6 V (brownout_charge, brownout_fast_charge) | 1000 pC | 2.23 pC, 0.017 pC | ss_cold | extracted (c) |
| Detector trip above the shifters' limit, 3 sigma (trip_margin, trip_margin_low_vddh) | at least 50 mV | 104 mV; 53.3 mV at vddh 2.73 V | fs_cold | schematic, mismatch |
| Detector trip below 1.62 V, 3 sigma (trip_headroom) | at least 100 mV | 172 mV | fs_cold, 5.0 V | schematic, mismatch |
| Level shifters not flipping, skew (bridge_flip, bridge_skew) | 0, 25 ns | 0, 1.88 ns | ss_cold | schematic |
| Mirror ratio at vddh - 0.7 V and mid-rail (mirror_ratio) | within 0.05 % | -0.024 % | ss_cold | extracted (c) |
| Charge from the sources after the clock stops 50 us into CATH or ANOD, 3.0 and 5.0 V (clock_stop) | 1 nC | 0.61 nC | fs_cold, 5.0 V | extracted (c), transistor clock detector |
| Clock paused 5 us in CATH, and the next pulse (clock_pause_charge, clock_pause_restart) | 1 nC, within 0.3 % | 0.56 nC, -0.218 % | ss_cold | extracted (c), transistor clock detector |
| Clock detector timeout (clock_timeout, clock_timeout_max) | 1.2 to 2.4 us | 1.52 to 1.89 us | ff_hot, ss_cold | schematic |
| vddh detector trip and release, 3 sigma (vddh_trip_mismatch, vddh_release_mismatch) | 2.7 to 2.9 V | 2.730 V, 2.869 V | ff_hot, ss_cold | schematic, mismatch |
| vddh late or failing in CATH: charge, then 1 ms later (vddh_late_charge, vddh_dropout_charge, vddh_dropout_cut, residuals) | 10 pC, 10 pC, 1000 pC, 10 mV | 2.17 pC, 0.073 pC, 822 pC, 0.0004 mV | fs_cold, ff_hot, ss_cold | extracted (c) |
| vddl_ok and v(iref) without vddh (ready_without_vddh, iref_without_vddh) | 0.1 vddl, 1.5 V | 5.6e-9 vddl, 0.024 V | ff_hot, fs_cold | extracted (c), transistor detectors |
| Sequencer bench and reset test (sequencer_bench, sequencer_reset) | 0 failures, 0 unknown | 0, 0 | Icarus and Verilator | RTL and routed netlist |
| Routed sequencer: violations, setup and hold slack (flow_violations, flow_setup_slack, flow_hold_slack) | 0, at least 0 ns | 0; 499.06 ns; 0.122 ns | ss_n40C_1v60, ff_100C_1v95 | routed netlist |
| Model against transistors, worse phase's charge (model_agreement) | 1 % | 0.028 % | fs_cold | model against extracted (c) |

Outside CI, on the channel with the extracted core (c): `make edge-mismatch` read -1.30 to
+1.47 % imbalance at code 1 and -1.06 to +1.23 % at code 4 (ss_cold, 20 samples), and `make
brownout-sweep` read at most 2.02 pC and 0.0145 mV over vddl held at 1.0 to 1.4 V (ss_cold and
fs_cold, 3.0 and 5.0 V); doc/design_review.rst records both (commit 7662b62). `make crossings` ran the blocks'
shortest benches at the other crossings on the schematics (doc/crossings.rst). The model's
records, also outside CI, are model figures: `make model-codes` on the parameters of the CI run
of d6713c6 put the worst imbalance over every code and corner at +0.546 % (code 1, ss_cold)
with the mirror 3 sigma (0.54 %) low, and `make model-train` on the same commit left at most
7.4e-40 uV on Cdl before each of 1,000 pulses at 100 Hz (doc/datasheet.rst).

![pulse](doc/plot_pulse.png)

The pulse into the bench load at tt, extracted (c), and the model with the parameters that
the model bench measured at tt (`make datasheet-plots` on the CI run of d6713c6).

The drawn core:

![dilstim_core](doc/dilstim_core.png)

It is 160.6 by 527.7 um, drawn by `layout/dilstim_core.tcl` from the kit's device generators
(`make layout`); the plot comes from `layout/plot_layout.py` (`make layout-plot`).

Not met, and printed by CI from `signoff/pending`: the booster's small-step overshoot (a
project check). The drawn core is signed on its own rc extraction (`layout/extract.py`:
Magic's extraction of the flattened layout with wire resistance, each transistor named by its
unit), so the gradient step reads the signed netlist: under the rows' threshold gradient the
mirror's error moves by 0.0020 to 0.0022 % (core_gradient_mirror, limit 0.01 %) and bits 2 to 4
stay within 0.0059 LSB (core_gradient_dac, limit 0.01 LSB, 0.0056 LSB of it from the wiring
alone) at tt, ss_cold and ff_hot, extracted (rc), in the core's run of the clean-clone
`.ci/run` of commit c65e0ae (SIGNOFF PASS in 103 s). Seven planted
faults are caught: the booster's compensation, the force path's polarity, the clock detector's
timer, the vddh detector's trim, the bias reference's length (which also moves the model's unit
current), the sequencer's WAKE, and one input and one output unit of the mirror exchanged in
the layout script. The faults stage of the same CI run read 22.3 deg, 768 pC, 0.31 us,
2.952 V, 26.18 nC and 992 failed checks, and the exchanged mirror units read -0.10 to -0.12 %
on core_gradient_mirror in the core's run of c65e0ae (doc/design_review.rst).
Benches whose clock runs throughout and is not under test hold a stand-in for the clock
detector (doc/design_notes.rst); the clock benches hold the transistor block.

## Use

Two commands do everything on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the sequencer for d_cosim and runs the pulse bench at tt, printing the charges (qc_nc, qa_nc) and the imbalance (imb_pct) |
| `make check` | CI's checks: the sequencer's OpenROAD flow (`make flow`), the sequencer benches around the model in Icarus and Verilator and on the routed netlist in Icarus (`make seq-test`), the routed netlist as SPICE (`make gate`), the drawn core (`make layout`), the project's own tests (pytest), and `signoff run` on each configuration in `signoff/`, with each configuration's elapsed time |

`.ci/run` installs what it needs (pytest in a virtual environment under build/venv, which sees
the system's packages and comes first on its PATH), runs `make check` and prints
`signoff/pending`.

The project needs these tools on the PATH: ngspice 45 with XSPICE d_cosim and its Icarus
shim, Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD with the OpenROAD flow
scripts under `$FLOW_HOME`, Magic and Tcl (tclsh), Python 3 with pytest, and `signoff`, the
project's sign-off command, with the SKY130 kit under `$PDK_ROOT`. The datasheet's plots
(`make datasheet-plots`, outside CI) install matplotlib in a virtual environment under build/. A configuration is signed off only when the
last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

## Layout of the sources

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: dilstim_bias, dilstim_dac (typed out by scripts/gen_dac.py), dilstim_mirror, dilstim_core, dilstim_sink, dilstim_bridge (typed out by scripts/gen_bridge.py), the clock detector dilstim_clkdet (with dilstim_clock_detector, its slot in the channel), the vddh detector dilstim_vhdet (typed out by scripts/gen_vhdet.py), and the levels dilstim_analog, dilstim (sequencer co-simulated) and dilstim_gl (sequencer as kit cells, typed out of the flow's netlist into build/gate by scripts/gen_seq_spice.py) |
| rtl/ | the sequencer dilstim_seq, its clock gate and its d_cosim wrapper |
| model/ | the real-number model dilstim_model with its Randles load, its pulse and train benches, the typical parameters, and records.py for the records outside CI |
| flow/ | the sequencer's OpenROAD flow: its configuration, constraints, timing script and the flow bench |
| benches/ | ngspice decks, one a bench, their fixtures, and measure.py, which reads what the decks write |
| layout/ | the drawn core's Magic script, its own rc extraction (extract.py), its plot script, and the gradient step |
| signoff/ | the configurations of the channel and of the drawn core, the locked limits and the pending list |
| runs/ | configurations of the runs outside CI: crossings, brown-out sweep, edge mismatch, the datasheet's output curves, the model records |
| tests/ | the sequencer testbenches, the tests of the measurements, planted faults (faults/) and test inputs (cases/) |
