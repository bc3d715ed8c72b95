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

The DAC array and the PMOS mirror (dilstim_core) are drawn. Their mirror row is
judged on the core extracted from its layout with wire resistance and
capacitance, and is marked "extracted". Every whole-channel figure is from the
schematics, with junction areas, estimated wire loads between the blocks, and
the core's schematic, which carries no wire loads of its own because it is the
layout's LVS reference. The real-number model is not built, so no figure comes
from a model. The run that made each figure is named beside it.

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
``signoff run signoff/dilstim.toml`` on the schematic, in its last complete run,
which came before the bridge gained the dump path and the stronger level shifters
(design review cases R12 and R14) and before the cold fs corner was added. They
have not been renewed since. The rows that those changes added are in the
README with the runs that made them. Mismatch rows give the
mean plus or minus three sigma of 20 fixed-seed samples at each corner. The
corners are tt (27 C, vddl 1.8 V), ss_cold (-20 C, vddl 1.62 V, resistors and
capacitors high) and ff_hot (85 C, vddl 1.98 V, low).

.. list-table::
   :header-rows: 1
   :widths: 40 18 18 24

   * - Figure
     - Limit
     - Worst
     - Where
   * - Charge per phase, cathodic (qc_nc)
     - 29.45 to 32.55 nC
     - 31.14 nC
     - tt
   * - Charge per phase, anodic (qa_nc)
     - 27.9 to 34.1 nC
     - 31.16 nC
     - ff_hot
   * - Charge imbalance (Qc - Qa)/Qc, no trim
     - within 1.5 % (stretch 0.75 %)
     - +0.46 %, -0.45 %
     - ss_cold, mismatch
   * - DNL, codes 0 to 31
     - 0.5 LSB (stretch 0.25 LSB)
     - 0.131 LSB
     - ss_cold, mismatch
   * - Current change, electrode 0.7 V from either rail, sink and source
     - 1 %
     - 0.052 %
     - ff_hot, 5.0 V
   * - Settling to 1 % after each phase edge
     - 2 us
     - 1.09 us
     - tt
   * - Settling at code 1
     - 2 us
     - 0.80 us
     - tt
   * - Booster phase margin, codes 1, 2 and 31, both loads
     - at least 55 deg
     - 71.6 deg
     - ff_hot
   * - Active supply, IDLE and CATH, 5.0 V
     - 120 uA
     - 36.9 uA
     - tt
   * - Standby supply, en low, 85 C
     - 1 uA
     - 0.012 uA
     - ff_hot
   * - First pulse after power-up, error 2 us after its edge
     - 1 %
     - 0.019 %
     - ff_hot
   * - Stray charge from power-up to the first start
     - 10 pC
     - 2.1 pC
     - ss_cold
   * - The same two with en tied to vddl
     - 1 %, 10 pC
     - 0.018 %, 2.1 pC
     - ff_hot, ss_cold
   * - Level shifters not flipping, vddh 3.0 and 5.0 V, vddl 1.62 and 1.98 V
     - 0
     - 0
     - every corner
   * - Delay skew between level shifters
     - 25 ns
     - 1.9 ns
     - ss_cold, 3.0 V, vddl 1.98 V
   * - Electrode voltage 1 ms after a 2 us drop of en at the end of CATH
     - 10 mV
     - 0.001 mV
     - ss_cold
   * - Lowest electrode voltage through a pulse after that abort
     - at least 0.7 V
     - 0.854 V
     - ff_hot
   * - Cathodic charge after vddl falls through 1.2 V in CATH
     - 1 nC
     - 0.69 nC
     - ss_cold
   * - Electrode voltage 1 ms after that collapse
     - 10 mV
     - 0.0005 mV
     - ss_cold

The imbalance, DNL and supply rows are the specification's. The rows on
en tied to vddl, the level shifters, the abort, the vddl collapse and code-1
settling are the project's own, from the design review.

Supply
------

The active supply row counts I(vddh) + I(vddl) in IDLE and in CATH, where no
electrode current and no mirror-input copy come from the supplies. WARM and PRE
send the full-scale current into the mirror input for two cycles each, and in
ANOD both the mirror input and the electrode current come from vddh. Averaged
over a whole pulse at tgap = 255 (WARM to the end of SHORT, 463 us) the supply
current at tt and 5.0 V is 175 uA, of which about 67 uA is the
anodic electrode current (supply bench, ``signoff sim signoff/dilstim.toml
supply --corner tt``, schematic).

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
the layout script.

Limits of this release
----------------------

The following are not built yet and stand in ``signoff/pending``: the
real-number model, the sequencer's place-and-route flow, the gate-level
sequencer in the standby and supply benches, and the planted fault in a circuit
figure of the model. The clock-stop case is a listed miss. The gradient rows of
the drawn core stand open because the sign-off command cannot apply a
per-device gradient to its flat netlist, and the same case runs as a project
test.
