Design notes
============

Each note records a failure met while the channel was designed, with its cause
and its fix. Figures are from schematic simulations unless a note says
otherwise.

Sequencer and co-simulation
---------------------------

Clock counted twice
   With pin bridges that report unknown between 30 % and 70 % of vddl, Icarus
   took every clock edge through 0, X and 1 as two rising edges, and a tph of
   100 gave a 50 us phase. The pin bridges now have one threshold at half of
   vddl.

A 33-bit port lost its top bit
   The Icarus shim of d_cosim carries at most 32 bits in one port, so the top
   bit of tsh stayed at z and the counter went to X on entering SHORT. The
   first pulse of a bench still passed, and only a second start showed the
   fault. The wrapper now gives the clock a port of its own.

Time reversal reported by the shim
   A rejected time step made the shim print a time-reversal error, which voids
   a run, whenever the step went back by more than the Verilog precision of
   1 ps. The precision is now 1 ns, the same as the unit.

Vector order
   d_cosim maps each vector's nodes MSB first. A palindromic test code hid a
   reversed order, so the top-level tests use words that are not palindromes.

Clear never fired in Icarus
   A variable initialised in its declaration gives no event at time zero, so
   the asynchronous clear did not act and the outputs stayed X. The testbench
   now drops en after 100 ns, and the reset test starts from X inputs.

Simulator limits in the testbench
   Icarus failed on a string-queue task argument, and Verilator refused a
   computed delay and a width mismatch between ``$time`` and an integer. The
   checks use fixed arguments, literal delays and a cycle counter.

Run time
   A pulse source for the clock sets four breakpoints a cycle. Over the
   1024-cycle WAKE this made a pulse run take 3.9 minutes on one thread. The
   benches' clock is now a smooth expression with 9 ns edges, and a pulse run
   takes about one minute at tt. The pin bridge then saw the clock edges up to
   75 ns late, which put 0.08 % of timing error into the imbalance. The pulse
   bench adds a time point 1 ns after each clock edge where a phase can begin
   or end, and both phases read 100.000 us.

CI time
   The clean-clone ``.ci/run`` of commit 0fc6719 took 2521 s on 8 cores:
   signoff/dilstim.toml 2333 s (its rows 2039 s, then the three planted faults
   293 s) and signoff/core.toml 115 s. With eight runs sharing the cores, a
   pulse run took a median of 64 s (80 runs), dnl 30 s (60 runs), trip 30 s
   (88 runs), wake and wake_tied 217 and 228 s, brownout 193 s and abort
   416 s. The run before it (commit 7662b62: 128-cycle WAKE, no KLU, 40 us
   record, trip ramp at 4 mV/us, collapse with a free-running clock) spent
   3199 s on the rows alone and failed settling_code1 at ff_hot (below). The
   dnl bench's DC sweep came after the 0fc6719 run. CI is still above the
   30-minute aim. The detector fault reran the 1.2 ms wake bench at every
   corner in the faults stage, which runs after the rows on four of the eight
   cores; it now aims at the powerup bench, the wake bench's first 60 us
   (about 15 s a run), whose row powerup_stray reads 1.07 to 1.60 pC and 73 to
   126 pC with the fault. The 40 mismatch samples of trip_headroom used only
   the trip bench's DC sweep but ran its whole transient; they now run the
   detector bench, that DC sweep alone (about 14 s a run against 30 s), which
   reads the same trip points (fs_cold, 5.0 V: 182.79 mV in both). The
   clean-clone ``.ci/run`` of commit d149a39, with both benches, took 2339 s:
   dilstim.toml 2138 s (rows 2085 s, faults 52 s) and core.toml 125 s, with
   trip_headroom at 172 mV (fs_cold) and powerup_stray at 1.60 pC as before.
   That is still above the 30-minute aim; the pulse bench's 80 runs (about
   64 s each with eight sharing the cores), dnl, trip, abort and brownout
   carry most of it, and abort and wake keep the product's 1024-cycle WAKE
   because their rows depend on it. With trtol 3 in the XSPICE benches but
   pulse and collapse, and the detector's trip found in two passes (both
   below), the clean-clone ``.ci/run`` of commit cccd6fa took 1906 s (31.8 min):
   dilstim.toml 1709 s (rows 1666 s, faults 43 s) and core.toml 124 s.
   Summed over the runs of each bench with eight sharing the cores, pulse
   took 5235 s (80 runs), dnl 1685 s (60), abort 1162 s (4), brownout 1098 s
   (8), trip 859 s (48), wake and wake_tied 570 and 566 s (4 each),
   compliance 477 s (8), collapse 331 s (4) and detector 319 s (48). The
   pulse bench is now two fifths of the 12,959 s; at trtol 3 its 80 runs had taken
   3521 s in the run of 49559fd. With the model bench, the flow and the
   gate-level sequencer in the standby and supply benches, the clean-clone
   ``.ci/run`` of commit d6713c6 took 1825 s (30.4 min): the flow 89 s before
   the configurations, dilstim.toml 1624 s (faults 34 s) and core.toml 64 s.
   The gate-level supply run took 1194 s and the eight gate-level standby runs
   2374 s in all (from their logs' times, eight runs sharing the cores).

Bridge
------

Detector lagged a fast vddh ramp
   The detector's pull-up is a stack of eight weak PMOS devices, which could
   not follow a 10 us vddh ramp. With every latch powered up driving, 220 uA
   flowed for about 5 us and the wake bench read 180 pC against 10 pC. A MIM
   capacitor from vddh to the detector node now holds it up through the ramp.
   At 200 fF it also slowed the detector when vddl collapses, and 1.2 nC
   flowed after vddl fell through 1.2 V at ss_cold. At 50 fF the wake bench
   reads 2.1 pC and the collapse bench 0.69 nC at ss_cold.

Detector pull-up drew microamperes
   A long PMOS pull-up with its gate at vss drew microamperes even at the
   longest modelled length. The pull-up is a PMOS stack gated by vddl.

Detector too slow with a long stack
   A 24-device stack met 0.1 uA at 5.0 V but loaded the detector node with its
   own gate capacitance and released the switches about 2 us after vddl had
   gone. Eight devices and a low-threshold first inverter are used, at about
   0.2 uA from vddh at 5.0 V.

No model for long devices
   g5v0d10v5 devices longer than 20.2 um have no model bin ("could not find a
   valid modelname"). Long devices are series stacks of L = 20 um.

Shifters stopped flipping above the detector's trip
   With N 3.2/0.5 pull-downs against P 1/0.5 loads, the level shifters stopped
   flipping at vddl 1.24 to 1.27 V, above the vddl detector's trip, so a vddl held
   in between left a phase running. The latches now use N 6.4/0.5 against
   cross-coupled P 0.42/4 and flip down to vddl 0.58 to 0.97 V at vddh 3.0 and
   5.0 V alike (trip bench).

Input inverters on vddl
   A thick-oxide PMOS in the shifters' input inverter (threshold magnitude 1.05 V at sf -20 C)
   could not lift its output below vddl 0.92 V. The input inverters are 1.8 V
   devices. Their PMOS is 0.25 um long, because at 0.15 um it leaked 57 nA at ff
   85 C.

Dump path in WARM
   The pout dump to ret first ran in WARM as well as in PRE. A mirror output that
   stops conducting at the cathodic edge kicks vcp and vsref, and the cathodic
   current then settled in 1.3 us instead of 0.1 us. The dump is armed by S_cath's
   gate and cleared by the short, so it runs in PRE only.

Anodic edge charge
   With S_anout open the mirror output had nowhere to go, so pout and the output
   cascodes' sources rose to vddh, and closing S_anout moved about 8 pC into the
   electrode (12 pC at 5.0 V), -0.8 to -1.2 % of a code-1 phase. S_dump now carries
   the mirror output to ret in PRE, so pout waits within 0.2 V of ret, where elec
   sits at the anodic edge, and the edge term is about -0.15 pC.

Make before break at 5.0 V
   With pout at mid-rail, S_anout conducts only near the bottom of its gate swing.
   Delay inverters of L 2 released the dump only 1.0 to 1.4 ns after S_anout began
   to conduct at 5.0 V, and S_anout's gate coupling on the current probe had hidden
   this. L 3 gives 2.2 to 3.5 ns.

Sink
----

Low regulated output resistance
   A 100/0.5 cascode with a 20/2 input pair gave 25 to 45 Mohm, because the
   pair had too little drain voltage above saturation and the DAC's own output
   resistance is only about 11 kohm at 310 uA. The cascode is 400/2, the pair
   10/4 and the loads 4/8.

Impact ionisation in the cascode
   With more than about 2.5 V across it, the cascode's impact-ionisation
   current (1.2 uA at 3.7 V, ss_cold) bypassed the regulation and the output
   resistance fell to 0.3 Mohm. The cascode's bulk is tied to vsum in an
   isolated p-well, so that current returns through the DAC.

Margin lost with the bulk at the source
   Without body effect the loop gain rose, and the well added capacitance on
   vsum, so the margin at code 1 fell to 63 degrees at ff_hot. The
   compensation capacitor grew from 20 by 20 um to 25 by 25 um.

No model for wide devices
   A pfet of W = 1400 um has no model bin. Every device is kept at 1000 um or
   less, split into units.

Bias, DAC and mirror
--------------------

Mirror main devices short of headroom
   The triode top device of the vcp generator (8/3) was too strong and left
   0.29 V across the main devices at ss_cold. At 5.5/3 they have 0.38 V.

Standby current through vsref
   A pull-down on vsref conducted 20 uA in standby through the replica
   cascode, whose gate is tied to iref there, from vbp, which is pulled to
   vddh. The pull-down was removed and vsref floats in standby.

Mirror output resistance
   80/1 cascodes gave 2.1 to 3.6 Mohm at the compliance end. They are now
   160/1.

Extra mirror current at 5.0 V
   Cascodes of 1.2 to 2 um length fall in a model bin that adds up to 10 %
   drain current at vddh 5.0 V with the output at 1.5 V. The cascodes are
   1 um long.

Bias kick at the mirror's turn-on
   The 310 uA step into the mirror input pulled vcp down by 0.29 V and pushed
   vsref up by 0.14 V. 1 pF on vcn and 2 pF from vcp to vddh hold both within
   0.085 V, settled within 1 us.

Drawn core
----------

Resistance extraction too heavy to simulate
   The first drawn core carried long via arrays along every strap. Magic keeps a
   node for every contact and via cut, so its resistance extraction gave 41,545
   resistors, and one operating point had not finished after 20 minutes. The via
   arrays were cut to a few cuts a stripe and the tap contacts to short segments,
   which left 29,487 resistors and an operating point of 65 s with KLU. The core
   bench sets ``.options klu``, which solved it about four times faster than the
   default sparse solver.

One cell a device
   The gradient step gives every transistor its own gate offset, so it needs to
   know which unit each finger belongs to. The kit's generator gives every finger
   its own gate contact, so each unit is drawn as a cell of its own with a metal
   bar joining its gate contacts, every instance carries the schematic's name,
   and the layout script writes each unit's centre to the units file.

Whole-channel benches slowed by the fingers
   With every unit drawn in narrow fingers (cascodes 16 of 10 um, main devices
   4 of 20 um, DAC units 2 of 14 um) the extracted core held 1,038 transistors
   against 192 in the schematic. One pulse run at tt (two transients, code 31 and
   code 1, one thread each, on a loaded machine) took 8.1 CPU minutes on the
   schematic, 18.4 with the core extracted with capacitance only and 18.8 with
   resistance and capacitance. Wire resistance cost only 2 % there, but the
   finger count more than doubled every whole-channel run. The units were
   redrawn with fewer, wider fingers (main devices 2 of 40 um, cascodes 4 of
   40 um), which left 432 transistors and 8,330 wire resistors, and one
   operating point of the core bench fell from 26 to 29 s to 4 to 5 s. A DAC unit
   of one 28 um finger was tried and dropped: Magic's resistance extraction puts
   about 50 ohm of diffusion between each terminal of a single finger and its
   contacts, and with the wiring the full scale fell from 310.5 to 305.1 uA.

Wire resistance in the channel's benches
   The dnl bench solves 32 operating points of the whole channel. With the
   redrawn core extracted with wire resistance, one dnl run at tt had used 3.2
   CPU minutes and was still running, while the whole dnl command with the core
   extracted with capacitance only took 1.2 CPU minutes, extraction included.
   With the 128-cycle WAKE build of the time and 250 ns steps (below), five pulse runs at tt
   (``signoff sim signoff/dilstim.toml pulse --corner tt --samples 0 -j 8`` on
   an otherwise idle machine) took 45 s on the schematic core (3.2 CPU minutes),
   91 s with the core extracted with capacitance only (5.7 CPU minutes) and
   882 s with resistance and capacitance (58 CPU minutes), ten times the
   capacitance-only run. signoff/dilstim.toml therefore simulates the extracted
   core with capacitance only (``parasitics = "c"``), and signoff/core.toml
   judges the drawn mirror with its wire resistance (row core_mirror). The
   figures of the three runs agree: full-scale imbalance 0.0049, 0.0051 and
   0.0053 %, code 1 at 5.0 V -0.107, -0.106 and -0.107 %.

Pulse run time and the WAKE
   One pulse run at tt took 128 s alone on one thread: 17,340 accepted time
   points and 81,049 Newton iterations, with 92 s of it spent loading the
   device models. Of the 1.3 ms transient, the first 1.04 ms were the
   sequencer's 1024-cycle WAKE, in which only the clock moves, and the step
   limit of 100 ns set most of its time points. The sequencer's WAKE length is
   now a parameter of the RTL (1024 in the product and the flow). The benches
   that start from a discharged electrode and judge what follows the first
   start (pulse, supply, brownout, collapse, clockstop) include
   benches/seq_wake32.sp, a build with a 32-cycle WAKE; the wake, wake_tied
   and abort benches, whose rows depend on the WAKE, keep the product build. The
   pulse bench's step limit went from 100 to 250 ns, still two steps in each
   half clock period, and its record ends 22 us after the anodic phase instead
   of 40 us. Run by hand on the tt pulse deck, code 31, schematic core: full
   WAKE and 100 ns, 128 s and imbalance 0.00525 %; a 64-cycle WAKE and 100 ns,
   57 s and 0.00517 %; a 64-cycle WAKE and 250 ns, 29 s and 0.00472 %. A
   400 ns limit was tried and ran slower, 90 s against 72 s for five runs.
   KLU (``.options klu``) cut a pulse run on the extracted core from 75 to 58 s
   and a dnl run from 33 to 29 s, with the same figures to 0.0005 %.

Electrode not settled after a short WAKE
   With the 128-cycle build, CI's settling_code1 read 3.65 and 4.00 us at
   ff_hot, code 1 (limit 2 us), and the code-1 imbalance there moved by
   -0.08 %. d_cosim gives 0 on every output until its first event, so at the
   operating point every electrode switch is open and the pins' leakage, about
   0.34 nA at ff_hot, charges the load's 100 nF through its 10 Mohm to
   -3.4 mV. The short closes at the first clock edge and bleeds that charge off
   with a time constant of about 100 us, so 0.8 uA still flowed through the
   load when the pulse began; the product's 1024-cycle WAKE lets it decay ten
   time constants. The fixture's op_short now holds the electrode on ret
   through 100 ohm at the operating point and for the first microsecond, as
   the product's STANDBY short holds it from power-up. At ff_hot, code 1,
   3.0 V the 32-cycle build with op_short reads imbalance -0.0500 % and
   settling 0.111 us, and the product build with its 1024-cycle WAKE, run by
   hand on the same deck, -0.0494 % and 0.140 us.

Other bench records shortened
   The trip bench ramps vddl at 8 mV/us instead of 4, which halves its run;
   a shifter's limit is read at the input edge two half periods before its
   first failure, so the limit reads up to 16 mV high and the margin low. At
   tt, 3.0 V the margin read 199 mV against 211 mV before. The collapse bench
   takes its clock from vddl (fixture subcircuit clock_on_supply), so that the
   clock dies with the logic's supply instead of running into a collapsed
   chip for a millisecond; a collapse run at tt fell from 272 to 60 s and
   read 291.3 pC, as before. wake and wake_tied step at most 250 ns instead of
   100 ns; at tt the wake bench read 0.0173 % and 1.85 pC, as the 100 ns runs
   did (0.0176 %, 1.85 pC).

Time-step tolerance with XSPICE devices
   With any XSPICE A device in a circuit, ngspice lowers trtol, the factor by
   which it trusts its truncation-error estimate, from 7 to 1 for the whole
   circuit. The channel's A devices are the pin bridges and the sequencer's
   d_cosim, which have no integration error of their own. A pulse run took
   6.1 Newton iterations a time point, and at trtol 1 a run at tt, code 31
   took 41 s with 2332 accepted points, at 3 35 s with 1753 and at 7 31 s with
   1502 (three runs at once). At 7 the wake bench's first-pulse error moved
   from 0.0170 to 0.178 % and the pulse bench's settling from 0.068 to
   0.434 us, so 3 was tried. Run at tt (ss_cold for brownout) against the
   clean-clone CI run of d149a39, with about as many runs sharing the cores,
   the charges and currents kept their values to within 0.2 %, and the small
   figures moved as follows: imbalance 0.00504 to 0.00512 % (code 31),
   -0.0326 to -0.0328 % and -0.1044 to -0.1038 % (code 1), 0.0761 to
   0.0764 % and -0.0012 to -0.0023 % (tph 10); settling 0.068 to 0.048 us
   and 0.458 to 0.412 us; wake 0.0170 to 0.0150 % and 1.848 to 1.844 pC,
   wake_tied 0.0166 to 0.0152 %; abort 0.000698 mV and 0.8553 to 0.8549 V;
   powerup 1.305 to 1.302 pC; supply 176.86 to 177.00 uA; clockstop 64.03 to
   64.01 nC; brownout 2.016 to 2.039 pC and 1.044 to 1.040 pC late, its
   residuals 0.002 to 0.045 mV against a 10 mV limit (numerical residue, tens
   of microvolts at most). The wake run took 137 s against 211 s, wake_tied
   133 against 217 s and abort 258 against 411 s. In CI the brownout residual
   read up to 0.103 mV (fs_cold, 3.0 V, 1.3 V), where ``make brownout-sweep``
   at trtol 1 had read at most 0.0145 mV over all its points.

   The clean-clone CI run of 49559fd, with trtol 3 in every XSPICE bench but
   collapse, took 1732 s and failed settling_code1: 94.9 us at ff_hot, code 1,
   5.0 V. At code 1 the load current alternates from one time step to the
   next through the whole anodic phase, and in some runs the cathodic one:
   trapezoidal ringing, which keeps its point-to-point pattern at step limits
   of 100, 200 and 250 ns, so it is numerical. At trtol 1 it is 0.47 % peak to
   peak at tt, 3.0 V and 1.08 % at 5.0 V; at 3 it reached 3.86 % at ff_hot,
   5.0 V, wider than the 1 % settling band. The charges integrate it out
   (imbalance -0.122 % there, as at trtol 1). ngspice's trapezoidal damping
   (``.options xmu``) removed it on the tt, code 1, 5.0 V deck but ran slower:
   55 s at trtol 1 undamped, 69 s at trtol 3 with xmu 0.49 (still 0.74 %),
   129 s at trtol 3 and 171 s at trtol 1 with xmu 0.45 (four runs at once),
   so it is not used. No code-31 record of that run
   alternates by more than 0.2 % where the current is above 1 uA (pulse,
   wake, wake_tied, brownout, clockstop). The pulse bench is back at trtol 1;
   wake, wake_tied, abort, brownout, clockstop, powerup and supply keep 3.
   The collapse bench keeps trtol 1: its late charge, the full-scale current
   times the time until the switches open, is read at the step where the pin
   bridges see the detector, and at 2 and 3 it read 328 and 332 pC against
   291 pC (limit 1000 pC), for 10 s saved a run.

Detector sweep in two passes
   The detector and trip benches swept vddl from 1.7 to 0.5 V in 2 mV steps,
   601 operating points that took 11 to 14 s a run alone. The detector is a
   chain of inverters with no state, so a fresh operating point anywhere in
   the sweep reads as the sweep does: the benches now find the trip on a
   20 mV grid and then run the 2 mV grid from 100 mV above it to 40 mV below,
   61 and 81 points, 142 in all. At tt, 3.0 and 5.0 V, the detector read 0.997 and
   1.327 V and the trip bench margins of 199.02 and 529.02 mV, as before, and
   a detector run took 3 to 5 s.

Gradient step and the flat netlist
   The flat netlist that the sign-off command extracts and simulates numbers its
   devices afresh and keeps no device positions, so per-device threshold offsets
   could not be written into it. The gradient step extracted the same layout again
   in Magic with its hierarchy kept and wrote the offsets there; the sign-off
   command refuses a command bench that does not read its own netlist, so the
   gradient rows stood open, with a project test at tt only in their place.
   Three routes were tried. Labels on each unit's own node: the DAC's drain
   nodes, one a unit, kept their labels by name in the flat rc netlist, but the
   mirror's units share every net (vddh, pin, xa or xb, vcp, pin or pout), and
   their labels merged into those nets' names. Magic's hierarchical extraction
   with resistance: it keeps the instances, but joins each subcell to its net's
   main node, so the wire resistors hang off the net and carry no current.
   Magic's rc extraction of the flattened layout, as the sign-off command runs
   it, with ``ext2sim`` beside ``ext2spice``: the .sim file lists the
   transistors in the netlist's order with the same terminal nodes and gives
   each one's place. layout/extract.py takes that route and names each
   transistor X<unit>__f<finger> by the nearest unit centre, and
   signoff/core.toml signs that netlist (``extracted``); its LVS matches, and it
   holds the same 37,178 resistors as the command's own rc extraction before
   the command reduces it (to 8,330 resistors and 12.8 pF of wiring; the own
   netlist holds 19.2 pF). The gradient step now reads
   $SIGNOFF_NETLIST at tt, ss_cold and ff_hot, core_mirror reads
   +0.553 % / -0.519 % as before, and the core's run took 175 s in place of
   about 95 s, the core bench solving the unreduced network.

Model, flow and gate-level logic
--------------------------------

Output conductance lost in six digits
   ngspice's ``echo`` prints six significant digits. The sink's output
   conductance of about 35 nS moves a 312 uA current by about 35 nA over 1 V,
   which six digits of the current resolve only to about 1 nA, a few per cent
   of the conductance. benches/model_states.sp takes the differences of current
   and electrode voltage inside ngspice and prints those.

Flow settings not read again
   The stock flow's make keeps its results when only the design's config.mk
   changes, so a changed setting (the derate, a corner) left old results in
   place. flow/run.sh starts every run from an empty build/flow.

Timing reports from en never end (design review R11)
   en gates the clock through the kit's clock-gate cell, and the stock flow's
   report_checks from that input did not return. The flow runs with
   SKIP_REPORT_METRICS = 1, and flow/sta.tcl times the routed netlist itself at
   the slow and the fast corner with a 5 % derate.

Hold cells on the host words
   Hold repair put delay cells on the paths from code, tph, tgap and tsh, which
   the host writes well before a start and which are read only from an
   accepted start on. The cells only added delay and leakage. The host words
   have no hold check (flow/constraint.sdc), and the fast corner's hold slack
   stands on the paths inside the sequencer.

A hold cell with an invalid slow model
   The first CI run with the routed sequencer in the standby bench read
   0.80 uA at ss_cold, 85 C (0.95 uA at 5.0 V), against 0.046 uA at tt and
   0.17 uA at ff_hot, all of it static and from vddl. One operating point of
   each of the netlist's cell types, inputs low, at the standby bench's
   corners put 779 nA of the 782 nA at ss in the two dlygate4sd3_1 hold cells,
   whose 0.42/0.5 hvt PMOS falls in a bin of the kit's ss model that ngspice's
   own parameter check rejects (Dsub negative, Pclm not positive; signoff runs
   ngspice with that check off). No other cell of the library has that
   device. The flow no longer uses dlygate4sd3_1 (flow/config.mk), and hold
   repair takes other delay cells. The same operating points on
   the new routed netlist sum to 3.4 nA at ss, 6.3 nA at tt and 43 nA at
   ff_hot (by hand in plain ngspice, outside CI), and with ngspice's parameter
   check on, the ss models of every cell type of the new netlist pass it.

Race in the gate-level bench
   With the kit's functional cell models at zero delay, registers behind the
   clock tree's buffers took their new data in the same time step as their
   clock. The cells switch 0.1 ns after their inputs (``UNIT_DELAY``), so the
   clock tree no longer races, and an asynchronous clear has reached the
   outputs when the bench looks 1 ns after it.

The smooth clock at transistor level
   The benches' clock is a smooth expression with 9 ns edges, and ngspice
   steps across it with the bench's step limit (100 ns in standby, 200 ns in
   supply). On the gate-level sequencer, whose registers and clock gate see
   that clock, the supply bench's first run read 34 rising edges of cath in a
   one-pulse record, and the standby bench read I(vddl) = 0.971 uA at ff_hot,
   85 C, against 0.162 uA with the clock below (``signoff sim
   signoff/dilstim.toml standby --corner ff_hot`` on a copy of the bench with
   the smooth clock). A time step that lands inside an edge likely stands for
   up to 100 ns of crossover current. The gate-level benches drive the clock
   from benches/fixture_gate.sp, the same edges drawn as a PWL with eight
   segments an edge, whose corners are breakpoints. A 12 us run of the standby
   bench with 0.2 ns steps, to bound the error of the eight segments, did not
   finish within its 30-minute time-out, so that error is not measured.

Supply bench past its time-out
   With the sequencer at transistor level, the supply bench's 528 us record
   (one pulse with a 255-cycle gap, for a pulse average) did not finish
   within its 30-minute time-out at tt. The same bench with a 4-cycle gap and
   a 272 us record took 28 minutes, and ending the record after CATH (160 us),
   which is all that the active_current row reads, 17.8 minutes, both runs
   sharing the cores with two other simulations; both read 37.635 uA. The
   pulse average is no longer a figure of the bench.
   With the clock and vddh detectors at transistor level in the bench as
   well, the CI run of d64d8fe stopped the 160 us record at its 30-minute
   time-out, eight runs sharing the cores, and active_current gave no value.
   CATH was then cut from 100 to 60 cycles and the record to 120 us (the row
   averages 30 us of CATH), and the time-out raised to 60 minutes. The
   shortened run took 18.8 minutes beside one other run and read 46.802 uA,
   as the 160 us record had in the CI run of 771fbc0 (``signoff sim
   signoff/dilstim.toml supply --corner tt --at vdd=5.0``, outside CI), and
   18.3 minutes in the CI run of c65e0ae, eight runs sharing the cores.

Output curve as a DC sweep
   The datasheet's output curve was first a DC sweep of the electrode
   voltage, whose operating point failed to converge. benches/output.sp
   reaches each phase state from the opposite one as the compliance bench
   does and ramps the electrode slowly in a transient instead (28 mV/us at
   3.0 V, where the output capacitance adds a few nA at most).

Power gating of the sequencer not kept
   A first gate-level standby run of a synthesised (not routed) sequencer read
   0.95 uA from vddl at ff_hot, 85 C, with the smooth clock, and the kit's
   Liberty at ff_100C_1v95 sums the routed netlist's 345 cells to 4.0 uW of
   leakage, 2.0 uA at 1.95 V. Together with 0.18 uA from vddh at 5.0 V that
   was over the 1 uA standby limit, so a switched rail for the sequencer was
   drawn: two 20/0.15 hvt PMOS headers off while en is low, a clamp, a
   40 by 40 um MIM decoupling capacitor, and isolation gates on vddl that hold
   the outputs as in STANDBY. With it the standby bench read 1.38 nA from vddl
   at ff_hot. With the stepped clock, the same bench with the rail left on
   read 0.162 uA from vddl and 0.340 uA in all at 5.0 V, so the earlier
   figure came from the smooth clock, and the 1 uA row holds without the
   gating. The switched rail, with its droop of 0.165 V at a clock edge and a
   rail-good path that every power-up must pass, was left out; the sequencer
   runs on vddl.

Supervision
-----------

vddl_ok read high without vddh (design review R17, R23)
   vddl_ok came from an inverter on vddl whose gate was the vddl detector's
   off_h. Without vddh every node of that domain sits at 0 V, so off_h read
   "vddl good", the sequencer left STANDBY on vddl alone and accepted a start.
   The force path now takes ready_h, a NAND of the vddl detector's off_hb, the
   vddh detector's vh_ok_h and the clock detector's clk_ok_h followed by an
   inverter, which is active high and reads 0 whenever vddh is absent. vddl_ok is
   a non-inverting copy on vddl whose first inverter has a weak N (0.42/1)
   against a wide P (2/0.5), so a ready_h left floating on a partly powered
   vddh reads low.

The vddh detector's trip and the vddl detector below it
   The vddh detector trips at 2.771 to 2.788 V over the corners and releases
   24 to 30 mV higher; with 20 mismatch samples its trip is at least 2.730 V
   (ff_hot) and its release at most 2.869 V (ss_cold), mean plus or minus three
   sigma (vhdet bench, CI run of 771fbc0). With vddh at 2.73 V, the lowest vddh
   on which the channel runs, the vddl detector trips at 0.879 V (ff_hot),
   0.947 V (tt), 1.007 V (ss_cold) and 1.059 V (fs_cold), 85 to 233 mV above
   the highest vddl at which a level shifter stops flipping, and 53.3 mV at
   fs_cold as mean less three sigma of 20 samples (trip bench, rows
   trip_margin_corners and trip_margin_low_vddh). At 2.7 V the same margin read
   48.7 mV in the CI run of 2a332e2, under the 50 mV row, which is why the row runs at the detector's
   lowest trip and not at the bottom of its window.

vcn could not be pulled up without vddh (R25)
   The first fix for the reference gave the reference unit a second series
   switch gated from vddl and tied vcn to iref through an NMOS gated from vddl.
   v(iref) still rose to 4.95 V at tt. The NMOS passes at most vddl less its
   threshold, and vcn is clamped a diode drop above the 0 V n-well by the
   drains of the vcn generator's PMOS, so the reference cascode stayed off.
   dilstim_bias now shunts iref to vss through an NMOS whose gate, vddh_gone,
   is an inverter on vddl driven by vddh; it reads 0.02 V at tt. Its P turns off
   once vddh passes vddl plus its threshold, so it draws nothing with vddh up.
   With vddh partly up (1.5 V) the shunt is off and v(iref) rises to the
   source's 5 V compliance, within the 5.5 V gate rating of the devices on
   iref.

A start-up state that reads "vddh good"
   A bandgap with a degenerate state would read "vddh good" while it has not
   started. The vddh detector compares the two branch tops of a resistor and
   PNP network fed from a divider of vddh (1 and 96 vertical PNPs), which has
   no state other than the one wanted. Its comparator can report good only once
   the comparator's mirror carries current and vbp is an NMOS threshold up, that
   is with vddh above 1.9 to 2.2 V: without that lock the larger pair read good
   near 0.9 V on a 1 V/ms ramp at ff_hot (0.92 V on vh_ok_h), where the PNPs
   barely conduct and x1 and x2 nearly meet. A 0.8 pF filter, charged from a
   1/6 device, holds back the rising edge by 3 to 12 us, so a wrong good of up
   to 2 us while the core settles after en rises or on a 3 V/us ramp never
   reaches the output; a falling edge passes at once.

Trip spread by the comparator's offset
   The first vddh detector (1 and 8 PNPs, a 20/10 pair on 1/8 loads) met 2.78 to
   2.80 V at the corners, but x2 - x1 moved only 33 mV for each volt of vddh,
   so every millivolt of input offset moved the trip by 30 mV: 30 mismatch
   samples at tt spread it from 2.641 to 2.942 V (sigma 79 mV), and a die
   tripping above 3.0 V would never run at the lowest rail. Loads of 2/16 gave
   59 mV but let vh_ok_h reach 1.4 to 1.9 V on slow ramps. The detector now has
   1 and 96 PNPs (118 mV of delta VBE, 61 mV per volt at the comparator), a pair
   of two 40/6 a side and loads of two 4/16 in series, and sigma is 15.0 to
   15.6 mV with 20 samples at each corner. On the way, 1 and 24 of the large
   W3p40 PNPs with doubled core resistors spread the trip from 2.63 to 2.93 V
   over the corners and let the slower core read good on a fast ramp; a weaker
   second stage to flip earlier moved the trip to 2.84 V at ff_hot or never read
   good, because only 0.22 V separates c2 from the tail there.

Missing-clock detector's threshold
   The first timer charged a capacitor towards the threshold of a wide NMOS,
   and its timeout spread from 1.06 to 2.71 us over the corners: that threshold
   moved from 0.78 to 1.03 V with temperature, in the same direction as the MIM
   capacitor's corner. Each ramp now drives a 0.42/1 over 0.42/20 NMOS stack
   against 1 uA, near its zero-temperature-coefficient point, which trips at
   2.10 to 2.21 V; the capacitor's corner spread of 11.5 % either way is left as
   the largest term. PMOS current sources of 1/4 carried 42 % more at ff_hot with
   4.5 V across them and shortened the timeout at vddh 5.0 V to 1.06 us; the
   sources are 2/8. A bias of 0.5 uA took 0.8 us to settle after en, so a trip
   with no clock came 2.5 to 2.9 us after en; 1 uA and shorter devices bring it
   within 0.12 us of the timeout. The first clear after a trip took 41 to 66 ns,
   because a falling ramp pulled the sense node about 0.7 V below vss through
   the stack's gate area and a 0.5 uA load had to lift it; a 1 uA load, the
   short device on the sense side and a low-switching first inverter bring it
   to 18 to 30 ns.

The clock detector's cost in simulation
   Every clock edge resets one of the detector's two ramps, and at the trtol of
   1 that ngspice sets for XSPICE devices each edge cost about 28 time points
   (about 15 at trtol 3). A 100 us pulse run at tt took 214 s with the
   transistor detector against 59 s with it disabled (15,460 time points
   against 2,722), which would have doubled CI's time. Benches whose clock runs
   throughout and is not under test (pulse, wake, wake_tied, abort, brownout,
   collapse, vddh_late, vddh_dropout, lowvddh and the model bench's pulse) hold
   benches/clock_detector_running.sp: the block's bias branch at transistor
   level, so vbn and vddh carry the same load, its clock pin's capacitance, and
   clk_ok_h reading good. The clkdet, clockstop, clockpause, duty, novddh,
   powerup, standby and supply benches hold the transistor block.

Bias restart after a clock trip
   A trip forces en_h low, which powers the bias down. A second start 45 us
   after the clock returned (the bench build's 32-cycle WAKE) read -0.49 %
   imbalance at tt with 13.5 us of settling. The product's 1024-cycle WAKE gives
   the bias a millisecond; the clockpause bench starts its second pulse at
   300 us, 190 us after the clock returned, and read -0.037 %.

The vddl detector's ramp capacitor no longer matters at power-up
   With en low the vddh detector reads "vddh low", so ready_h forces the
   shifters from the first volts of vddh whatever the vddl detector's node does.
   The planted fault that left the vddl detector's ramp capacitor out read
   1.30 pC at tt in the powerup bench, against 10 pC, where it had read 73 to
   173 pC (``signoff sim signoff/dilstim.toml powerup --corner tt`` on a copy
   with tests/faults' former patch applied, outside CI). The planted fault for
   powerup_stray is now tests/faults/force_polarity.patch, which gates the
   shifters' force devices from ready_h in place of force_h (660 pC at tt).

CI time with the supervision
   The clean-clone ``.ci/run`` of commit 771fbc0 took 2700 s (45 min) on 8
   cores against 1825 s before the supervision: dilstim.toml 2406 s and
   core.toml 95 s. The benches of dilstim.toml took about 19,100 s of run time
   in all (from each run's files), of which the clock benches on the
   transistor detector took clockstop 3178 s (16 runs, up to 687 s at ss_cold
   and fs_cold with vddh 5.0 V), clockpause 615 s and duty 305 s, and the other
   new benches about 3,900 s (vhdet, vddh_late, vddh_dropout, novddh, lowvddh,
   the added trip, brownout and collapse runs). The plan's 30 minutes is not
   held. The cases that cost most are the ones the review asked for at every
   corner and both vddh ends; the clock benches cannot take a larger trtol
   (see above), and the duty, clockpause and vddh mismatch rows already run at
   their binding corners only. The clean-clone ``.ci/run`` of c65e0ae, with
   the core signed on its own unreduced rc extraction and the shortened supply
   bench, took 3494 s (58 min): dilstim.toml 3205 s, core.toml 103 s, with an
   empty HOME and a PATH of /usr/local/bin:/usr/bin:/bin. dilstim.toml had
   taken 2270 to 2406 s in the runs of 771fbc0 and 2e84c73, with the longer
   supply record; how much of the difference is load on the machine was not
   measured.

Mismatch rows moved with no change to their blocks
   With no change to the DAC, the sink or the mirror, the imbalance row went
   from +0.61 / -0.51 % to +0.57 / -0.59 % and the DNL row from 0.201 to
   0.143 LSB (ss_cold, 20 samples) once the supervision's devices were in the
   netlist. The likely cause, not checked device by device, is that the kit's
   mismatch draws of a fixed-seed sample are taken in netlist order, so the
   added devices gave every sample a different draw; the change is within the
   spread of a 20-sample estimate of three sigma.

A second analysis cannot reuse the co-simulated sequencer
   The lowvddh bench first found the vddh detector's trip with a DC sweep of a
   copy of the detector before its transient. ngspice then stopped the
   transient with "This VVP simulation has already run and can not be reused":
   the d_cosim instance runs once a deck. The copy now finds the trip on a
   7.5 mV/us fall inside the same transient, and a track-and-hold keeps the
   supply where it tripped.

The match bench lost its bias pin
   dilstim_bias gained a vddl pin for the shunt of iref. The first CI run read
   no value for mirror_ratio, because benches/match.sp still instantiated the
   bias with the old pins; it now feeds vddl.

Ringing of the closed short counted as charge
   The first CI run of the supervision read 4.94 nC of late cathodic charge in
   the brownout bench at fs_cold, 3.0 V, vddl held at 1.3 V, where the pulse
   had ended by its count. The current in the channel's ret lead alternated
   between about +12 and -12 uA from one solver step to the next through the
   millisecond after the pulse, with the short closed: trapezoidal ringing of
   that stiff loop at trtol 3. The same case on the channel of commit 3f9c58b,
   before the supervision, with a meter added in its ret lead, alternates the
   same way (+12.2, -11.9 and +11.8 uA at 300, 350 and 399 us). Counting each
   point of the sources' current by its sign rectified it. The benches'
   charges of the sources are now the net charge of each microsecond from the
   signed integral, counted by sign or by magnitude bin by bin, and the data
   of that run read 1.07 pC.

The clock detector misses edges at trtol 7
   With the clockstop bench at ngspice's own trtol of 7 the steps crossed clock
   edges, the transistor detector tripped 5 and 8 times while the clock still
   ran, and the bench read 0.00003 nC after the stop, a pass. The bench keeps
   trtol 3, and its row clock_stop_early counts clears of the sequencer before
   the clock's last edge.

Simulation traps
----------------

* An ideal source holding the mirror output in a transient made its current
  alternate between time steps. The block bench holds it through 150 ohm.
* ngspice ``let`` vectors made after an analysis are lost at the next one. A
  loop's vectors are made before the first analysis, or carried in ``set``
  variables.
* The kit's mismatch draws follow the order of the included files, so a
  change of include order changes each seed's samples slightly.
* A ``.param`` named ``ln`` collides with ngspice's logarithm function.
* The collapse bench first counted every charge after vddl fell, which took
  in the short's wanted return of the charge delivered before the collapse
  (18 nC). It counts cathodic charge only.
* At code 1 the switch of the DAC into the mirror input at the end of the gap
  couples a 0.26 uA spike of a few nanoseconds into the open electrode, which
  read as settling of the cathodic edge (2.01 us). The cathodic edge is judged
  up to 50 ns before PRE, and a current still unsettled there fails the run.
* The pulse deck's breakpoints and start time were written for tph 100. At tph 10
  the clock edges were resolved within a time step, and the phases measured
  10.008 and 9.988 us, about 0.2 % of imbalance. The marks now follow tph, tgap
  and tsh, one source an edge.
* A failed ``.meas`` keeps its old value. The bridge bench computes no skew
  when any shifter did not flip.

Open shortfalls
---------------

These block targets of the budgets are missed by small margins. None is a row of
the specification, and each is covered by a row that is met.

* The sink's regulated output resistance is 83 Mohm at nsink 0.7 V at the fs
  crossing at 85 C, against the budget's 100 Mohm (every main corner gives at
  least 130 Mohm). An input pair of 12/8 reaches 109 Mohm but slows the idle
  step at ss_cold from 1.1 to 1.75 us. The compliance row reads 0.05 % at worst.
* The mirror's output resistance is 3.7 Mohm at ff_hot and 4.8 Mohm at tt with
  its output at vddh - 0.7 V, against the budget's 5 Mohm, because its output
  cascode has only 0.23 V there. The simulated change of ratio is 0.03 %, within
  the budget's 0.05 % bound.
* The vddl detector draws 0.18 to 0.26 uA from vddh at 5.0 V with vddl up,
  against 0.1 uA, and releases at about 1.0 V with vddh at 3.0 V. The standby
  row reads 0.012 uA at 85 C and 3.0 V.
* vsref spans 0.229 V (ss_cold) to 0.309 V (ff_hot), slightly outside the
  planned 0.25 to 0.30 V. The cascode keeps 0.34 V across it at the compliance
  point.
* At tt, code 31, the overshoot of a small step on vsref does not agree with
  the booster bench's margin within 5 degrees; the pending list holds the
  figures.
