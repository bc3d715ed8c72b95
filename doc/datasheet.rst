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
between the blocks. The core's mirror row is judged on the core alone extracted
with wire resistance and capacitance ("extracted (rc)"). The level-shifter and
detector rows come from the bridge's schematic alone. The real-number model is
not built, so no figure comes from a model. The run that made each figure is
named beside it.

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
     - 10 uA reference current sunk by the channel, also in standby
   * - clk
     - input
     - vddl
     - 1 MHz clock, which must run whenever en is high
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

The sequencer is cleared asynchronously whenever en is low or the vddl detector
reports vddl low (it trips at 0.88 to 1.11 V with vddh at 3.0 V and 1.21 to
1.44 V at 5.0 V, while the level shifters keep flipping down to 0.58 to 0.97 V),
so every power-up passes through STANDBY and WAKE,
also with en tied to vddl. WAKE keeps the electrode shorted for more than five
time constants of the short with the bench load (1 kohm and 100 nF, about
100 us) before a start is taken, so an aborted pulse leaves no charge for the
next. The bias is powered down in STANDBY and has WAKE to start.

The level shifters hold their state when both of their inputs are low. The vddl
detector, in the vddh domain, forces the DAC, the cathodic and anodic switches
and the bias off and the short on while vddl is low, whether vddh comes up
first or vddl collapses during a phase.

clk must run while en is high. A clock that stops during a phase leaves that
phase running (about 64 nC flow in the clockstop bench before it ends). An
on-time limit in the vddh domain is not designed yet.

Performance
-----------

Figures are at vddh 3.0 V, code 31 and 100 us phases unless stated, from
``signoff run signoff/dilstim.toml`` in the clean-clone ``.ci/run`` of commit
cccd6fa (1906 s on 8 cores). Mismatch rows give the mean plus or minus three
sigma of 20 fixed-seed samples at each corner. The corners are tt (27 C, vddl
1.8 V), ss_cold (-20 C, vddl 1.62 V, resistors and capacitors high), ff_hot
(85 C, vddl 1.98 V, low) and fs_cold (fs, -20 C, vddl 1.62 V, high).

Whole channel, extracted (c):

.. list-table::
   :header-rows: 1
   :widths: 40 18 18 24

   * - Figure
     - Limit
     - Worst
     - Where
   * - Charge per phase, cathodic (function_typical)
     - 29.45 to 32.55 nC
     - 31.19 nC
     - tt
   * - Charge per phase, anodic (function)
     - 27.9 to 34.1 nC
     - 30.99 to 31.30 nC
     - fs_cold, ff_hot
   * - Charge imbalance (Qc - Qa)/Qc, no trim (imbalance)
     - within 1.5 % (stretch 0.75 %)
     - +0.61 %, -0.51 %
     - ss_cold, mismatch
   * - DNL, codes 0 to 31 (dnl)
     - 0.5 LSB (stretch 0.25 LSB)
     - 0.201 LSB
     - ss_cold, mismatch
   * - Current change, electrode 0.7 V from either rail, sink and source (compliance)
     - 1 %
     - 0.052 %
     - ff_hot, 5.0 V
   * - Settling to 1 % after each phase edge (settling)
     - 2 us
     - 0.071 us
     - fs_cold
   * - Settling at code 1, 3.0 and 5.0 V (settling_code1)
     - 2 us
     - 0.143 us
     - ff_hot, 5.0 V
   * - Imbalance at code 1, 3.0 and 5.0 V, no mismatch (imbalance_code1)
     - within 0.3 %
     - -0.122 %
     - ff_hot, 5.0 V
   * - Imbalance with 10 us phases, 3.0 and 5.0 V, no mismatch (imbalance_short_phase)
     - within 0.3 %
     - +0.081 %
     - ss_cold, 3.0 V
   * - Mirror output against input, output at vddh - 0.7 V and mid-rail (mirror_ratio)
     - within 0.05 %
     - -0.024 %
     - ss_cold
   * - Booster phase margin, codes 1, 2 and 31, both loads (booster_pm)
     - at least 55 deg
     - 69.6 deg
     - ff_hot
   * - Active supply, IDLE and CATH, 5.0 V (active_current)
     - 120 uA
     - 36.9 uA
     - tt
   * - Standby supply, en low, 85 C (standby_current)
     - 1 uA
     - 0.014 uA
     - fs_cold
   * - Standby supply, en low, 85 C, 5.0 V (standby_5v)
     - 1 uA
     - 0.192 uA
     - fs_cold
   * - First pulse after power-up, error 2 us after its edge (startup)
     - 1 %
     - 0.019 %
     - ff_hot
   * - Stray charge from power-up to the first start (startup_stray)
     - 10 pC
     - 2.27 pC
     - fs_cold
   * - The same two with en tied to vddl (startup_tied, startup_tied_stray)
     - 1 %, 10 pC
     - 0.019 %, 2.27 pC
     - ff_hot, fs_cold
   * - Electrode voltage 1 ms after a 2 us drop of en at the end of CATH (abort_residual)
     - 10 mV
     - 0.0009 mV
     - fs_cold
   * - Lowest electrode voltage through a pulse after that abort (abort_restart)
     - at least 0.7 V
     - 0.851 V
     - ff_hot
   * - Cathodic charge after vddl collapses 50 us into CATH (collapse_charge)
     - 1 nC
     - 0.69 nC
     - ss_cold
   * - Electrode voltage 1 ms after that collapse (collapse_residual)
     - 10 mV
     - 0.0005 mV
     - ss_cold
   * - Cathodic charge after the phase end with vddl held at 1.1 or 1.3 V (brownout_charge)
     - 1000 pC
     - 2.04 pC
     - ss_cold, 3.0 V, 1.1 V
   * - Electrode voltage 1 ms after that phase end (brownout_residual)
     - 10 mV
     - 0.103 mV
     - fs_cold, 3.0 V, 1.3 V
   * - Charge after the clock stops 50 us into CATH (clock_stop), listed miss
     - 1 nC
     - 64.2 nC, missed
     - ff_hot

Bridge alone, schematic:

.. list-table::
   :header-rows: 1
   :widths: 40 18 18 24

   * - Figure
     - Limit
     - Worst
     - Where
   * - Level shifters not flipping, vddh 3.0 and 5.0 V, vddl 1.62 and 1.98 V (bridge_flip)
     - 0
     - 0
     - every corner
   * - Delay skew between level shifters (bridge_skew)
     - 25 ns
     - 1.88 ns
     - ss_cold, 3.0 V, vddl 1.62 V
   * - Detector trip above the shifters' lowest working vddl, 3.0 V, mean - 3 sigma (trip_margin)
     - at least 50 mV
     - 104 mV
     - fs_cold
   * - 1.62 V less the detector trip, 5.0 V, mean - 3 sigma (trip_headroom)
     - at least 100 mV
     - 172 mV
     - fs_cold
   * - The same two without mismatch, 3.0 and 5.0 V (trip_margin_corners, trip_headroom_corners)
     - 50 mV, 100 mV
     - 133 mV, 183 mV
     - fs_cold

The drawn core alone, extracted (rc), from ``signoff run signoff/core.toml`` in
the same CI run: the mirror error (I(pout) - I(pin))/I(pin) at full scale is
+0.54 % / -0.51 % at tt (limit 1.5 %, stretch 0.75 %, core_mirror).

The pulse, supply, brownout, collapse and clockstop benches run a bench build
of the sequencer with a 32-cycle WAKE (benches/seq_wake32.sp), with the
electrode held on ret at the operating point as the product's STANDBY short
holds it; the wake, wake_tied and abort benches run the product's 1024 cycles
(doc/design_notes.rst, "Pulse run time and the WAKE").

The imbalance, DNL, compliance, settling, booster, supply, standby and start-up
rows are the specification's. The rows on en tied to vddl, the level shifters,
the detector's trip, the abort, the vddl collapse and brown-out, code-1 and
short-phase imbalance, code-1 settling, standby at 5.0 V and the mirror ratio
are the project's own, from the design review.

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
extracted (c): pulse_avg_ua 176.8).

The logic's share of vddl is not simulated: the sequencer runs as Verilog in
d_cosim, and only its kit output buffers, the input inverters of the level
shifters and the detector's vddl inverter draw current. The share comes from
the gate-level netlist once the flow exists.

In standby the reference keeps flowing into iref from its own supply, through a
path to vss that draws nothing from vddh. The datasheet's standby figure
excludes it, and the system is expected to switch the reference off.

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
matches its schematic in LVS (``signoff run signoff/core.toml``). Both mirror sides
reach vddh through the same feed and row straps, 1.76 ohm each as estimated by
the layout script. The channel's benches simulate the core extracted with
capacitance only (432 transistors, 144 of them dummies): with wire resistance a
pulse run took ten times as long (doc/design_notes.rst).

Limits of this release
----------------------

The following are not built yet and stand in ``signoff/pending``: the
real-number model, the sequencer's place-and-route flow, the gate-level
sequencer in the standby and supply benches, and the planted fault in a circuit
figure of the model. The clock-stop case is a listed miss. The gradient rows of
the drawn core stand open because the sign-off command cannot apply a
per-device gradient to its flat netlist, and the same case runs as a project
test.
