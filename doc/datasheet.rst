dilstim datasheet
=================

dilstim is a biphasic constant-current stimulator channel on SKY130. A 5-bit
binary-weighted NMOS DAC of 31 units (10 uA each, 310 uA full scale) sinks the
stimulus current through a regulated cascode boosted by a PMOS-input OTA. In the
cathodic phase the sink pulls the electrode directly. In the anodic phase the
same sink current is folded through a 1:1 wide-swing cascode PMOS mirror and
sourced into the electrode. Both phases use the very same DAC units, so the DAC's
mismatch drops out of the charge balance and only the mirror's ratio and the two
output impedances remain. The channel needs no trim.

The analog blocks run from vddh (3.0 to 5.0 V) on g5v0d10v5 devices. The
sequencer runs from vddl (1.8 V +/- 10 %) and reaches the electrode switches and
the DAC's unit switches through cross-coupled level shifters.

The DAC array and the PMOS mirror (dilstim_core) are drawn. Every whole-channel
figure below is from the channel with that core extracted from its layout with
capacitance ("extracted (c)"), and the other blocks (bias, sink, bridge and the
kit's output buffers) as schematics with junction areas and estimated wire loads
between the blocks. In the standby and supply benches the sequencer is the kit's
cells at transistor level: the flow's routed netlist in standby, a synthesised
build in supply. The core's mirror row is judged on the core alone extracted
with wire resistance and capacitance ("extracted (rc)"). The level-shifter and
vddl detector rows come from the bridge's schematic alone, and the clock and
vddh detectors' own rows from their schematics alone. Figures marked "model"
come from the real-number model, "RTL" and "routed netlist" from logic
simulation of the sequencer. The run that made each figure is named beside it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vddh, vddl, vss
     - supply
     - 3.0 to 5.0 V, 1.62 to 1.98 V, 0
     - stimulation rail, logic supply, ground
   * - iref
     - input
     - about 1 V
     - 10 uA reference current sunk by the channel, also in standby, and
       shunted to vss while vddh is absent
   * - clk
     - input
     - vddl
     - 1 MHz clock, which must run whenever en is high; a clock that stops
       ends the pulse
   * - en
     - input
     - vddl
     - enable; low is standby and clears the sequencer
   * - start
     - input
     - vddl
     - start strobe, asynchronous to clk; one pulse for each rising edge
   * - code[4:0]
     - input
     - vddl, static
     - amplitude, 10 uA per LSB
   * - tph[7:0], tgap[7:0], tsh[7:0]
     - input
     - vddl, static
     - phase width, interphase gap and shortest short, in clock cycles
   * - elec
     - output
     - 0.7 V to vddh - 0.7 V
     - electrode
   * - ret
     - input
     - vddh/2
     - return electrode, target of the short; also takes the mirror output
       (up to 310 uA) for the 2 cycles of PRE, while elec is open

Operation
---------

Every output of the sequencer is registered. code and tph are held from the
accepted start edge and serve both phases, so a host that rewrites them during a
pulse cannot unbalance it. tgap and tsh are loaded into the down-counter when
their state begins.

.. list-table::
   :header-rows: 1

   * - State
     - DAC
     - Electrode
     - Cycles
   * - STANDBY
     - off
     - shorted to ret
     - while en or the vddl detector is low
   * - WAKE
     - off
     - shorted to ret
     - 1024 after the clear is released; starts are ignored
   * - IDLE
     - off
     - shorted to ret
     - until a start
   * - WARM
     - code, into the mirror input
     - open
     - 2
   * - CATH
     - code, from the electrode
     - sunk
     - tph
   * - GAP
     - off
     - open
     - tgap - 2, none when tgap is 2 or less
   * - PRE
     - code, into the mirror input
     - open
     - 2
   * - ANOD
     - code, through the mirror
     - sourced
     - tph
   * - SHORT
     - off
     - shorted to ret
     - tsh; starts are ignored

start is synchronised by two flip-flops, and one pulse follows each rising
edge seen in IDLE. start must be high and low for at least two clock cycles
each. A rising edge in any other state is ignored and not remembered, so a
strobe held longer than a pulse gives one pulse. A start with tph = 0 is
ignored. The interphase gap is at least 2 cycles, because PRE settles the
mirror before the anodic phase. From en rising to IDLE takes 1027 cycles, and
the shortest short between two pulses is tsh + 1 cycles.

Three detectors in the vddh domain supervise the channel. The vddl detector
reports vddl too low for the level shifters; it trips at 0.88 to 1.11 V with
vddh at 3.0 V and 1.21 to 1.44 V at 5.0 V, while the shifters keep flipping down
to 0.58 to 0.97 V. The vddh detector reports vddh too low for a full-scale
phase's compliance; it trips at 2.771 to 2.788 V over the corners (2.730 V at
ff_hot at three sigma of mismatch) and releases 24 to 30 mV higher. The
missing-clock detector reports a clock that has not changed for
1.52 to 1.89 us while en is high; both clock edges reset it, and only a clock edge
clears it. Their combination, ready_h, is active high, so it reads low whenever
vddh is absent. While it is low, the DAC, the cathodic and anodic switches and
the bias are forced off and the short on, whatever the level shifters held, and
the sequencer is cleared through vddl_ok, a copy of ready_h on vddl. The
sequencer is also cleared whenever en is low. Every clear is released
synchronously, so every power-up, vddh dropout and clock pause passes through
STANDBY and WAKE, also with en tied to vddl. WAKE keeps the electrode shorted
for more than five time constants of the short with the bench load (1 kohm and
100 nF, about 100 us) before a start is taken, so an aborted pulse leaves no
charge for the next. The bias is powered down in STANDBY and has WAKE to start.

A stopped clock ends the phase within the detector's timeout and the force
path's delay: at most 0.61 nC flows from the channel's sources after the last
edge. The slowest clock that never trips the detector has its edges at most 1.52 us
apart, the shortest timeout over the corners (ff_hot): about 330 kHz at 50 %
duty and 460 kHz at 30 or 70 %, with no margin for jitter (clkdet bench,
schematic).
The vddh and missing-clock detectors draw nothing but leakage while en is low,
and the vddh detector then reads low, so the switches are held in standby's
state by force as well as by the logic.
While vddh is absent the reference pin is shunted to vss; with vddh partly up
(1.5 V) the shunt is off and the pin rises to the reference source's own
compliance, so that source must stay at or below 5.5 V, the gate rating of the
devices on iref.

Performance
-----------

Figures are at vddh 3.0 V, code 31 and 100 us phases unless stated, from
``signoff run signoff/dilstim.toml`` in the clean-clone ``.ci/run`` of commit
771fbc0 (2700 s on 8 cores: dilstim.toml 2406 s, core.toml 95 s). Mismatch
rows give the mean plus or minus three sigma of 20 fixed-seed samples at each
corner. The corners are tt (27 C, vddl 1.8 V), ss_cold
(-20 C, vddl 1.62 V, resistors and capacitors high), ff_hot (85 C, vddl
1.98 V, low) and fs_cold (fs, -20 C, vddl 1.62 V, high); the standby rows run
each corner at 85 C. The Source column says what was simulated: "extracted
(c)" is the channel with the drawn core extracted with capacitance, the other
blocks as schematics. Benches whose clock runs throughout and is not under test
hold a stand-in for the missing-clock detector, its bias branch at transistor
level and its output reading good ("clock detector stand-in"), because the
transistor block's switching made a pulse run 3.6 times as long; the clock
benches hold the transistor block.

Whole channel:

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 14 18

   * - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - Charge per phase, cathodic (function_typical)
     - 29.45 to 32.55 nC
     - 31.19 nC
     - tt
     - extracted (c), clock detector stand-in
   * - Charge per phase, anodic (function)
     - 27.9 to 34.1 nC
     - 30.99 to 31.30 nC
     - fs_cold, ff_hot
     - extracted (c), clock detector stand-in
   * - Charge imbalance (Qc - Qa)/Qc, no trim (imbalance)
     - within 1.5 % (stretch 0.75 %)
     - +0.57 %, -0.59 %
     - ss_cold
     - extracted (c), clock detector stand-in, mismatch
   * - DNL, codes 0 to 31 (dnl)
     - 0.5 LSB (stretch 0.25 LSB)
     - 0.143 LSB
     - ss_cold
     - extracted (c), mismatch
   * - Current change, electrode 0.7 V from either rail, sink and source (compliance)
     - 1 %
     - 0.052 %
     - ff_hot, 5.0 V
     - extracted (c)
   * - Settling to 1 % after each phase edge (settling)
     - 2 us
     - 0.073 us
     - fs_cold
     - extracted (c), clock detector stand-in
   * - Settling at code 1, 3.0 and 5.0 V (settling_code1)
     - 2 us
     - 0.140 us
     - fs_cold, 5.0 V
     - extracted (c), clock detector stand-in
   * - Imbalance at code 1, 3.0 and 5.0 V, no mismatch (imbalance_code1)
     - within 0.3 %
     - -0.122 %
     - ff_hot, 5.0 V
     - extracted (c), clock detector stand-in
   * - Imbalance with 10 us phases, 3.0 and 5.0 V, no mismatch (imbalance_short_phase)
     - within 0.3 %
     - +0.081 %
     - ss_cold, 3.0 V
     - extracted (c), clock detector stand-in
   * - Mirror output against input, output at vddh - 0.7 V and mid-rail (mirror_ratio)
     - within 0.05 %
     - -0.024 %
     - ss_cold
     - extracted (c)
   * - Booster phase margin, codes 1, 2 and 31, both loads (booster_pm)
     - at least 55 deg
     - 69.6 deg
     - ff_hot
     - extracted (c)
   * - Active supply, IDLE and CATH, 5.0 V (active_current)
     - 120 uA
     - 46.8 uA
     - tt
     - extracted (c), synthesised sequencer and clock detector at transistor level
   * - Standby supply, en low, 85 C (standby_current)
     - 1 uA
     - 0.172 uA
     - ff_hot
     - extracted (c), routed sequencer and clock detector at transistor level
   * - Standby supply, en low, 85 C, 5.0 V (standby_5v)
     - 1 uA
     - 0.340 uA
     - ff_hot, 5.0 V
     - extracted (c), routed sequencer and clock detector at transistor level
   * - First pulse after power-up, error 2 us after its edge (startup)
     - 1 %
     - 0.022 %
     - ff_hot
     - extracted (c), clock detector stand-in
   * - Stray charge from power-up to the first start (startup_stray)
     - 10 pC
     - 2.26 pC
     - fs_cold
     - extracted (c), clock detector stand-in
   * - The first 60 us of that power-up (powerup_stray)
     - 10 pC
     - 1.58 pC
     - fs_cold
     - extracted (c), transistor clock detector
   * - The same two with en tied to vddl (startup_tied, startup_tied_stray)
     - 1 %, 10 pC
     - 0.020 %, 2.26 pC
     - ff_hot, fs_cold
     - extracted (c), clock detector stand-in
   * - Electrode voltage 1 ms after a 2 us drop of en at the end of CATH (abort_residual)
     - 10 mV
     - 0.0009 mV
     - fs_cold
     - extracted (c), clock detector stand-in
   * - Lowest electrode voltage through a pulse after that abort (abort_restart)
     - at least 0.7 V
     - 0.850 V
     - ff_hot
     - extracted (c), clock detector stand-in
   * - Cathodic charge from the sources after vddl collapses 50 us into CATH, 3.0 and 5.0 V (collapse_charge)
     - 1 nC
     - 0.69 nC
     - ss_cold, 3.0 V
     - extracted (c), clock detector stand-in
   * - Electrode voltage 1 ms after that collapse (collapse_residual)
     - 10 mV
     - 0.0005 mV
     - ss_cold, 3.0 V
     - extracted (c), clock detector stand-in
   * - Cathodic charge from the sources after the phase end with vddl held at 1.1 or 1.3 V (brownout_charge)
     - 1000 pC
     - 2.23 pC
     - ss_cold, 3.0 V, 1.1 V
     - extracted (c), clock detector stand-in
   * - The same with vddl falling in 50 ns to 0.6 V (brownout_fast_charge)
     - 1000 pC
     - 0.017 pC
     - ss_cold, 5.0 V
     - extracted (c), clock detector stand-in
   * - Electrode voltage 1 ms after that phase end (brownout_residual)
     - 10 mV
     - 0.098 mV
     - fs_cold, 3.0 V, 1.3 V
     - extracted (c), clock detector stand-in
   * - Charge from the sources after the clock's last edge, 50 us into CATH or ANOD, 3.0 and 5.0 V (clock_stop)
     - 1 nC
     - 0.61 nC
     - fs_cold, 5.0 V, CATH
     - extracted (c), transistor clock detector
   * - Clears while the clock still runs, in that bench (clock_stop_early)
     - 0
     - 0
     - every corner
     - extracted (c), transistor clock detector
   * - Cathodic charge from the sources through a 5 us clock pause in CATH (clock_pause_charge)
     - 1 nC
     - 0.56 nC
     - ss_cold
     - extracted (c), transistor clock detector
   * - Imbalance of the pulse after that pause and WAKE, 60 us phases (clock_pause_restart)
     - within 0.3 %
     - -0.218 %
     - ss_cold
     - extracted (c), transistor clock detector
   * - Imbalance with a 30 % and a 70 % duty clock, 10 us phases (clock_duty)
     - within 0.3 %
     - +0.068 %
     - ff_hot, 30 %
     - extracted (c), transistor clock detector
   * - Charge through the electrode with vddh and ret late, a start before them (vddh_late_charge)
     - 10 pC
     - 2.17 pC
     - fs_cold, 5.0 V
     - extracted (c), clock detector stand-in
   * - Electrode voltage 1 ms after the late vddh arrived (vddh_late_residual)
     - 10 mV
     - 0.000003 mV
     - fs_cold, 3.0 V
     - extracted (c), clock detector stand-in
   * - Charge from the sources once vddh is back from a dropout in CATH (vddh_dropout_charge)
     - 10 pC
     - 0.073 pC
     - ff_hot, 3.0 V
     - extracted (c), clock detector stand-in
   * - Cathodic charge from the sources from the start of that dropout (vddh_dropout_cut)
     - 1000 pC
     - 822 pC
     - ss_cold, 5.0 V
     - extracted (c), clock detector stand-in
   * - Electrode voltage 1 ms after vddh is back (vddh_dropout_residual)
     - 10 mV
     - 0.0004 mV
     - fs_cold, 3.0 V
     - extracted (c), clock detector stand-in
   * - Anodic charge, vddh 30 mV above the vddh detector's trip (low_vddh_function)
     - 27.9 to 34.1 nC
     - 30.99 to 31.30 nC
     - fs_cold, ff_hot
     - extracted (c), clock detector stand-in
   * - Imbalance, vddh 30 mV above that trip, no mismatch (low_vddh_imbalance)
     - within 1.5 %
     - +0.012 %
     - ss_cold
     - extracted (c), clock detector stand-in
   * - vddl_ok with vddh at 0 and 1.5 V, vddl, en and clock up (ready_without_vddh)
     - 0.1 vddl
     - 5.6e-9 vddl
     - ff_hot, 1.5 V
     - extracted (c), transistor clock detector
   * - v(iref) with vddh at 0, vddl and en up (iref_without_vddh)
     - 1.5 V
     - 0.024 V
     - fs_cold
     - extracted (c), transistor clock detector
   * - Model against transistors, worse phase's charge (model_agreement)
     - 1 %
     - 0.028 %
     - fs_cold
     - model against extracted (c), clock detector stand-in

Bridge alone:

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 14 18

   * - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - Level shifters not flipping, vddh 3.0 and 5.0 V, vddl 1.62 and 1.98 V (bridge_flip)
     - 0
     - 0
     - every corner
     - schematic
   * - Delay skew between level shifters (bridge_skew)
     - 25 ns
     - 1.88 ns
     - ss_cold, 3.0 V, vddl 1.62 V
     - schematic
   * - Detector trip above the shifters' lowest working vddl, 3.0 V, mean - 3 sigma (trip_margin)
     - at least 50 mV
     - 104 mV
     - fs_cold
     - schematic, mismatch
   * - The same at vddh 2.73 V, the vddh detector's lowest trip (trip_margin_low_vddh)
     - at least 50 mV
     - 53.3 mV
     - fs_cold
     - schematic, mismatch
   * - 1.62 V less the detector trip, 5.0 V, mean - 3 sigma (trip_headroom)
     - at least 100 mV
     - 172 mV
     - fs_cold
     - schematic, mismatch
   * - The same three without mismatch, 2.73, 3.0 and 5.0 V (trip_margin_corners, trip_headroom_corners)
     - 50 mV, 100 mV
     - 85.0 mV at 2.73 V, 183 mV
     - fs_cold
     - schematic

Supervision blocks alone:

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 14 18

   * - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - Clock detector timeout, clock stopped high and low, 3.0 and 5.0 V (clock_timeout, clock_timeout_max)
     - 1.2 to 2.4 us
     - 1.52 to 1.89 us
     - ff_hot, ss_cold
     - schematic
   * - Trips with a 1 MHz clock at 30 % and 70 % duty (clock_detector_duty)
     - 0
     - 0
     - every corner
     - schematic
   * - Releases while the clock stays stopped (clock_detector_retrips)
     - 0
     - 0
     - every corner
     - schematic
   * - vddh detector trip, vddh falling at 0.1 V/ms (vddh_trip)
     - 2.7 to 2.9 V
     - 2.771 to 2.788 V
     - ff_hot, ss_cold
     - schematic
   * - vddh detector release, vddh rising (vddh_release)
     - 2.7 to 2.9 V
     - 2.796 to 2.817 V
     - ff_hot, ss_cold
     - schematic
   * - The trip and the release, mean +/- 3 sigma (vddh_trip_mismatch, vddh_release_mismatch)
     - 2.7 to 2.9 V
     - 2.730 V, 2.869 V
     - ff_hot, ss_cold
     - schematic, mismatch
   * - Highest vh_ok_h on a vddh ramp to 2.6 V at 3 V/us and 1 V/ms (vddh_ramp)
     - 0.3 V
     - 0.147 V
     - ss_cold
     - schematic
   * - vddh through the trip at 1 V/us to vh_ok_h low (vddh_detector_delay)
     - 1 us
     - 0.77 us
     - ss_cold
     - schematic

Sequencer logic (the flow's slack at its own slow and fast corners):

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 14 18

   * - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - Failed checks of the sequencer bench around the model (sequencer_bench)
     - 0
     - 0
     - Icarus, Verilator
     - RTL and routed netlist
   * - Outputs unknown after reset (sequencer_reset)
     - 0
     - 0
     - Icarus
     - RTL and routed netlist
   * - Detailed-route and antenna violations (flow_violations)
     - 0
     - 0
     - final route
     - routed netlist
   * - Setup slack (flow_setup_slack)
     - at least 0
     - 499.06 ns
     - ss_n40C_1v60
     - routed netlist
   * - Hold slack (flow_hold_slack)
     - at least 0
     - 0.122 ns
     - ff_100C_1v95
     - routed netlist

The drawn core alone, extracted (rc), from ``signoff run signoff/core.toml`` in
the same CI run: the mirror error (I(pout) - I(pin))/I(pin) at full scale is
+0.54 % / -0.51 % at tt (limit 1.5 %, stretch 0.75 %, core_mirror). Under a
threshold gradient of 5 mV per 100 um along x and y and 5 mV at 100 um in x²,
y² and xy, with no mismatch, the mirror's error moves by 0.0020 to 0.0022 %
(limit 0.01 %, core_gradient_mirror) and bits 2 to 4 stay within 0.0052 to
0.0059 LSB of their share (limit 0.01 LSB, core_gradient_dac; 0.0056 LSB with
no gradient, from the wiring) at tt, ss_cold and ff_hot, extracted (rc), from
``signoff run signoff/core.toml`` in the clean-clone ``.ci/run`` of commit
c65e0ae.

The pulse, duty, lowvddh, brownout, collapse, clockstop, clockpause, vddh_late
and vddh_dropout benches run a bench build of the sequencer with a 32-cycle WAKE
(benches/seq_wake32.sp), and the supply bench
the same build synthesised as kit cells (``make gate``), with the
electrode held on ret at the operating point as the product's STANDBY short
holds it; the wake, wake_tied and abort benches run the product's 1024 cycles
(doc/design_notes.rst, "Pulse run time and the WAKE").

The imbalance, DNL, compliance, settling, booster, supply, standby, start-up,
model-agreement, sequencer and flow rows are the specification's. The rows on en
tied to vddl, the level shifters, the detector's trip, the abort, the vddl
collapse and brown-out, code-1 and short-phase imbalance, code-1 settling,
standby at 5.0 V, the mirror ratio and the supervision (the clock and vddh
detectors, the clock stop and pause, the duty cycles, a late or failing vddh,
vddl_ok and iref without vddh) are the project's own, from the design review.

Supply
------

The active supply row counts I(vddh) + I(vddl) in IDLE and in CATH, where no
electrode current and no mirror-input copy come from the supplies. WARM and PRE
send the full-scale current into the mirror input for two cycles each, and in
ANOD both the mirror input and the electrode current come from vddh. Averaged
over a whole pulse at tgap = 255 (WARM to the end of SHORT, 463 us) the supply
current at tt and 5.0 V is 177 uA, of which about 67 uA is the
anodic electrode current (supply bench, ``signoff sim signoff/dilstim.toml
supply --corner tt`` on the benches of commit 0fc6719 before their KLU option,
with the sequencer co-simulated as RTL, extracted (c): pulse_avg_ua 176.8).
The supply bench of this release ends its record after CATH and no longer
prints the pulse average.

In the supply and standby benches the sequencer is the kit's cells at
transistor level, so both count the logic's leakage and switching current. In
standby the clock keeps running; the clock gate holds the sequencer's own clock
still, and what the logic draws from vddl is the leakage of its cells and the
clock's input cells switching. In the CI run named under Performance the
standby bench drew 0.012 to 0.159 uA from vddl over the corners at 85 C (most
at ff_hot), and the supply bench 46.8 uA in all at tt and 5.0 V. The supply
bench holds the transistor clock and vddh detectors too: before them it read
37.6 uA (CI run of d6713c6). The vddh detector draws 5 to 9 uA from vddh with en
high (vhdet bench at 5.0 V, most at ff_hot) and the clock detector about 2 uA;
with en low both draw only leakage, 1.7 nA and 1.8 nA at most (ff_hot, 5.0 V).

In standby the reference keeps flowing into iref from its own supply, through a
path to vss that draws nothing from vddh. The datasheet's standby figure
excludes it, and the system is expected to switch the reference off.

Real-number model
-----------------

model/dilstim_model.sv is a SystemVerilog model of the channel for chip
simulations in Icarus Verilog and Verilator. It holds the product sequencer
(rtl/dilstim_seq.sv) and turns its outputs into the channel seen from the
electrode, a Norton source ``i = i_norton - g_norton (v_elec - v_norton)``:

.. list-table::
   :header-rows: 1

   * - State
     - i_norton
     - g_norton
     - v_norton
   * - CATH
     - -(sum of i_bit[k] over the bits on)
     - g_sink
     - vddh/2
   * - ANOD
     - mirror_ratio times the same sum
     - g_source
     - vddh/2
   * - short (STANDBY, WAKE, IDLE, SHORT)
     - 0
     - 1/r_short
     - v_ret
   * - otherwise (WARM, GAP, PRE)
     - 0
     - 0
     - (none: the electrode is open)

The model has no supply or clock supervision. Its vddl_ok input stands for
ready_h, and a chip simulation that stops the clock or drops a supply must drive
it low.

model/dilstim_randles.sv is the bench load (Rs 1 kohm, Cdl 100 nF, Rp
10 Mohm) driven by that source. Between two changes of the source it
integrates the voltage on Cdl and the delivered charge in closed form, so a
long train carries its charge residue without a time-step error.

The ten parameters (vddh, i_bit0 to i_bit4, mirror_ratio, g_sink, g_source,
r_short) are read from a file of ``name value`` lines given by
``+params=FILE``; without it the model reads model/dilstim_typical.params.
A missing, repeated, unknown, negative or unparsed parameter stops the
simulation. The model bench (``benches/model.py``, one run a corner in
``signoff run signoff/dilstim.toml``) measures them on the channel's signed
cells at each corner: the unit currents from the dnl deck's operating points,
and the mirror ratio, the two output conductances and the short's resistance
from benches/model_states.sp. It writes them to params.txt in its run folder,
runs the model through one full-scale pulse in Icarus, runs the transistor
pulse deck at the same corner, and prints err_pct, the worse phase's charge
difference (row model_agreement, at most 1 %).

.. list-table::
   :header-rows: 1

   * - Corner
     - err_pct (model_agreement, at most 1 %)
     - Unit current (uA)
     - Mirror ratio - 1 (%)
     - g_sink (nS)
     - g_source (nS)
     - r_short (ohm)
   * - tt
     - 0.022
     - 10.063
     - -0.0035
     - 34.8
     - 90.8
     - 38.9
   * - ss_cold
     - 0.022
     - 10.021
     - -0.0074
     - 34.7
     - 83.9
     - 47.9
   * - ff_hot
     - 0.018
     - 10.100
     - -0.0048
     - 56.9
     - 102.9
     - 35.3
   * - fs_cold
     - 0.027
     - 10.002
     - -0.0032
     - 37.4
     - 91.0
     - 47.9

From the model bench in the CI run named under Performance; the unit current
is the sum of the five bits' currents over 31. The model's figures are the
model's, the comparison is against the transistor pulse with the core
extracted (c).

The same model runs in Verilator in ``make check``: the sequencer bench
(tests/seq/dilstim_seq_tb.sv) runs around it in both simulators.

Two records run outside CI, on the model only; their figures are model
figures:

* ``make model-codes PARAMS_DIR=build/signoff/dilstim/spec/model`` runs one
  pulse at every code 1 to 31 at each corner, with the mirror ratio as
  measured and moved by plus and minus the mirror's 3 sigma error (0.54 %,
  row core_mirror at tt, extracted (rc)), from the parameters of the CI run
  named under Performance. On d6713c6 (372 runs, 2.0 s): the nominal
  imbalance is +0.0014 to +0.0064 % over every code and corner, and the worst
  is +0.546 % at code 1, ss_cold, with the mirror 3 sigma low, against the
  1.5 % limit. The record is model/records.py's table, build/records/
  model_codes.md.
* ``make model-train`` runs 1,000 full-scale pulses at 100 Hz (tph 100, tgap
  4, tsh 4) into the bench load in Verilator, with the typical parameters
  (model/dilstim_typical.params) and the mirror ratio moved by plus and minus
  0.54 %. Run on commit d6713c6: the short returns the electrode to
  ret between pulses, so the voltage on Cdl before each start is at most
  7.4e-40 uV in either run, zero within the arithmetic; right after the last anodic phase Cdl holds +1.708 mV
  (+3 sigma) and -1.661 mV (-3 sigma), the imbalance of one pulse, which the
  short then removes. Each run took about 2.4 s.

Sequencer logic
---------------

rtl/dilstim_seq.sv is synthesisable SystemVerilog; its clock is gated by the
kit's clock-gate cell (sky130_fd_sc_hd__dlclkp_1) with en, so the logic holds
still in STANDBY. flow/run.sh takes it through the kit's stock OpenROAD flow on
sky130_fd_sc_hd (``make flow``): a 1 us clock with 0.1 ns uncertainty and a
5 % derate on cell and wire delays (flow/constraint.sdc), the slow corner
ss_n40C_1v60 and the fast corner ff_100C_1v95 (the kit has no library above
1.95 V, which stands in for vddl's 1.98 V), and SKIP_REPORT_METRICS = 1,
because the stock metrics' report_checks from en does not return (design
review R11). flow/sta.tcl times the routed netlist at both corners, and the
flow bench prints its violations and slack (Performance, sequencer logic).
The routed netlist holds 345 cells, 46 of them flip-flops, in 3516 um2 of
cells at 40 % utilisation (the flow's route log in the CI run named under
Performance). The flow does not use the hold cell dlygate4sd3_1, whose slow
model is invalid (doc/design_notes.rst, "A hold cell with an invalid slow
model").

The self-checking sequencer bench (tests/seq/dilstim_seq_tb.sv) runs around
the real-number model and checks the phase widths, the gap and the short in
clock cycles and the charge of each phase, in Icarus and Verilator; the reset
test in Icarus fails on any unknown output. ``make seq-test`` runs both on the
RTL and, in Icarus, on the routed netlist with the kit's cell models
(scripts/seq_gate.sh). In the CI run named under Performance, Icarus ran
17,634 checks on the RTL and the same on the routed netlist and Verilator
17,631, with no failure, and no output was unknown after reset (rows
sequencer_bench and sequencer_reset, RTL and routed netlist).

``make gate`` types the routed netlist out as one SPICE subcircuit of the
kit's cells (scripts/gen_seq_spice.py), and the standby bench runs it at
transistor level in place of the co-simulated RTL (circuits/dilstim_gl.sp).
The supply bench runs a bench build of the same RTL with a 32-cycle WAKE,
synthesised by ``make gate`` and not placed, so it has none of the flow's
buffers and hold cells.

Curves
------

The plots come from ``scripts/plot_datasheet.py`` (``make datasheet-plots``)
on the folders of the CI run named under Performance and of ``make
datasheet-data`` run on the same build (clean clone of d6713c6); the
layout plot comes from ``make layout-plot``.

.. image:: plot_pulse.png

The biphasic pulse into the bench load at tt and 3.0 V, code 31: the
transistor pulse (extracted (c)) and the model with the parameters measured at
the same corner, from the model bench's tt run.

.. image:: plot_dnl.png

Sink current against code and its DNL at tt, extracted (c): the dnl bench's
operating points without mismatch (from the model bench) and its 20 mismatch
samples.

.. image:: plot_imbalance_code.png

Imbalance against code from the model (``make model-codes``), with the band of
the mirror's 3 sigma error (0.54 %, the extracted core's core_mirror row at
tt), and the transistor pulses without mismatch at codes 1 and 31, extracted
(c).

.. image:: plot_output.png

Sink and source current at full scale against the electrode voltage at tt,
ss_cold and ff_hot, vddh 3.0 and 5.0 V, extracted (c) (benches/output.sp, a
slow ramp of the electrode, run by ``make datasheet-data`` and not by CI). The
thin lines mark 0.7 V from either rail. Below about 0.5 V the sink leaves
saturation, and its booster recovers with some ringing as the ramp climbs.

.. image:: plot_histogram.png

Imbalance of the pulse bench's 20 mismatch samples at tt, ss_cold and ff_hot
(the corners where the imbalance row draws samples), code 31, extracted (c).

Layout
------

The drawn core, dilstim_core, holds the PMOS mirror above the DAC array in
160.6 by 527.7 um (85,003 um2, from the core configuration's LVS). The mirror's
main devices (80/4.7, two fingers) and cascodes (160/1, four fingers) are 16
units a side in the 4 by 8 second-order central-symmetric pattern inside dummy
units. The DAC's 31 units and spare (28/3.6, two fingers) follow the placement of
scripts/gen_dac.py inside a ring of dummies. layout/dilstim_core.tcl draws it from
the kit's device generators and wires it, and ``make layout`` writes it to
build/layout/.

.. image:: dilstim_core.png
   :width: 160px

In signoff/core.toml it passes Magic's and KLayout's DRC with no error and
matches its schematic in LVS (``signoff run signoff/core.toml``). The netlist
signed there is the core's own rc extraction (layout/extract.py, ``make
layout``): Magic's extraction of the flattened layout with wire resistance, with
each transistor named by the unit it belongs to. Both mirror sides
reach vddh through the same feed and row straps, 1.76 ohm each as estimated by
the layout script. The channel's benches simulate the core extracted with
capacitance only (432 transistors, 144 of them dummies): with wire resistance a
pulse run took ten times as long (doc/design_notes.rst).

Limits of this release
----------------------

The booster's small-step overshoot does not agree with its phase margin within
5 degrees at tt (a project check, listed in ``signoff/pending``). ngspice has no periodic noise analysis, and
this datasheet gives no noise figure.
