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

Each figure comes from `signoff run signoff/dilstim.toml` as `.ci/run` runs it on a clean
clone. Every bench runs on the schematic with junction areas and estimated wire loads, at
vddh 3.0 V and code 31 unless stated, and the tool leaves the whole table in
`build/signoff/dilstim/spec/table.md`. Nothing is drawn yet, so no figure is extracted, and
the real-number model is not built, so no figure comes from a model. A mismatch figure is
the mean plus or minus three sigma of 20 fixed-seed samples at each corner.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| Charge per phase, typical (qc_nc) | 29.45 to 32.55 nC | 31.14 nC | tt | schematic |
| Charge imbalance, 3 sigma (imb_pct) | within 1.5 % (stretch 0.75 %) | +0.46 % / -0.45 % | ss_cold | schematic, mismatch |
| DNL, 3 sigma (dnl_lsb) | 0.5 LSB (stretch 0.25) | 0.131 LSB | ss_cold | schematic, mismatch |
| Compliance, 0.7 V from either rail (err_pct) | 1 % | 0.052 % | ff_hot, 5.0 V | schematic |
| Settling 2 us after each phase edge (settle_us) | 2 us | 1.09 us (0.80 us at code 1) | tt | schematic |
| Booster phase margin (pm_deg) | 55 deg | 71.6 deg | ff_hot | schematic |
| Active supply, 5.0 V (active_ua) | 120 uA | 36.9 uA | tt | schematic |
| Standby, en low, 85 C (standby_ua) | 1 uA | 0.012 uA | ff_hot | schematic |
| First pulse after power-up (wake err_pct) | 1 % | 0.019 % | ff_hot | schematic |
| Stray charge at power-up (stray_pc) | 10 pC | 2.1 pC | ss_cold | schematic |
| Sequencer bench and reset test | 0 failures, 0 unknown | 0, 0 | Icarus and Verilator | RTL |

Not met or not built, and printed by CI from `signoff/pending`: the real-number model and its
agreement row, the sequencer's OpenROAD flow, the drawn core with its gradient step and its
configuration of kind analog, the planted faults in the layout and in a circuit figure of the
model, and the clock-stop case, which is a listed miss until an on-time limit exists. Three
planted faults, in the booster's compensation, in the vddl detector and in the sequencer's
WAKE, are caught by the run.

## Use

Two commands do everything on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the sequencer for d_cosim and runs the pulse bench at tt, printing the charges (qc_nc, qa_nc) and the imbalance (imb_pct) |
| `make check` | CI's checks: the sequencer benches in Icarus and Verilator, the project's own tests (pytest), and `signoff run` on each configuration in `signoff/`, with each configuration's elapsed time |

`.ci/run` installs what it needs, runs `make check` and prints `signoff/pending`.

The project needs these tools on the PATH: ngspice 45 with XSPICE d_cosim and its Icarus
shim, Icarus Verilog, Verilator, Python 3 with pytest, and `signoff`, the project's sign-off
command, with the SKY130 kit under `$PDK_ROOT`. A configuration is signed off only when the
last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

## Layout of the sources

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: dilstim_bias, dilstim_dac (typed out by scripts/gen_dac.py), dilstim_mirror, dilstim_core, dilstim_sink, dilstim_bridge (typed out by scripts/gen_bridge.py), and the levels dilstim_analog and dilstim |
| rtl/ | the sequencer dilstim_seq, its clock gate and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench, their fixtures, and measure.py, which reads what the decks write |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | the sequencer testbenches, the tests of the measurements, planted faults (faults/) and test inputs (cases/) |
