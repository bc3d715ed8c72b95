Design review
=============

The plan of the channel was reviewed before design work by reviewers who had
only the requirements and the plan, each working concrete cases through it by
hand. A second reading of the plan added cases S1 to S4. Every case that held is
listed below with its fix and the bench or row that covers it. Rows named in
the last column are in ``signoff/dilstim.toml`` or its locked limits; a row
that is not met yet, or a part that is not built, stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The cross-coupled level shifters hold their state when both inputs are
       low. With vddh up before vddl, or vddl collapsing 50 us into CATH, the
       latches keep or power up in a driving state and 16 to 120 nC flow with
       no anodic phase.
     - high
     - A vddl detector in the vddh domain forces en_h, the bit switches,
       cath_h, anin_h and anout_h low and the short on while vddl is below
       about 1.2 V.
     - wake bench with vddl 20 us after vddh and the latches set by ``.ic``
       to their driving states (row startup_stray); its first 60 us as the
       powerup bench (row powerup_stray, 1.06 to 1.58 pC over the corners),
       which catches the planted fault force_polarity (582 to 768 pC); collapse
       bench (rows collapse_charge and collapse_residual, vddh 3.0 and
       5.0 V).
   * - R2
     - CI time. Stepping DNL codes by alterparam needs a reset for each code,
       and every reset parses the kit's models again. The pulse bench runs 63
       times.
     - high
     - The dnl bench changes its code sources with alter and runs one
       operating point per code in one parse. Faults aim at rows without
       mismatch samples on short benches.
     - dnl bench; the CI log records each configuration's elapsed time; one
       pulse run's time at ss_cold with mismatch is in the design notes.
   * - R3
     - Budgets written with gm/I of 6 /V for the mirror and 11 /V for the
       units miss the stretch rows once the real overdrives are used.
     - medium
     - Mirror main devices of 6000 um2 a side, DAC units of 100 um2, gm/I
       taken at the worst corner (see the error budget).
     - match bench with seeds 1 to 300 at tt and ss_cold in plain ngspice,
       outside CI: the mirror's sigma is 0.161 % and 0.174 %, 0.95 of gm/I
       times the kit's constant over sqrt(WL), and the unit's 1.27 % and
       1.44 %, 1.02 of it. The dnl bench with 300 samples at tt and ss_cold,
       outside CI, reads 0.122 and 0.139 LSB at three sigma (see the error
       budget).
   * - R4
     - Breaking the booster loop with an inductor or one injection moves the
       cascode gate's capacitance off the OTA output and reads a false margin.
     - medium
     - Tian's two-injection method through a 0 V source at the junction of
       ota_out and casc_gate.
     - booster bench (row booster_pm). Outside CI at tt, code 31, the
       overshoot of a 2 mV step on vsref (3.3 %) gives 67 degrees by the
       second-order relation against the bench's 82 degrees, so the 5 degree
       agreement holds only for loops degraded to 64 and 51 degrees. The
       closed-loop AC margin agrees within 2.3 to 2.9 degrees in all three.
       The difference is listed as a miss in the pending list.
   * - R5
     - The loop's second pole follows the cascode's gm, which is 11 to 18
       times lower at code 1 than at code 31.
     - medium
     - The booster is compensated at code 1.
     - booster bench at codes 1, 2 and 31 with both loads on every corner,
       which catches the planted fault of a compensation capacitor a tenth of
       its side; row settling_code1.
   * - R6
     - WARM and GAP drew 310 uA from vddh through the mirror input, which
       neither exclusion of the supply row covers.
     - medium
     - DAC off in GAP except a 2-cycle PRE before ANOD, WARM cut to 2 cycles;
       active_ua is the larger of the CATH and IDLE averages.
     - supply bench (row active_current); the sequencer bench checks that
       bit_on is low in GAP outside PRE.
   * - R7
     - In standby the reference still arrives at iref. Grounding it through
       the bias hides 10 uA, and opening the path drives the pin above the
       5.5 V gate rating.
     - medium
     - Standby keeps a path from iref to vss that draws nothing from vddh and
       cuts every vddh branch.
     - standby bench at 85 C on every corner, printing v(iref), i(iref),
       I(vddh) and I(vddl) (row standby_current).
   * - R8
     - At ss, -20 C, 5.0 V and vddl 1.62 V a shifter needs a pull-down to
       pull-up ratio of 7 to 11 to flip, and no bench switched one there.
     - medium
     - Shifters sized at that corner with twice the least ratio. The
       compliance bench reaches each phase by a transient from the opposite
       state.
     - bridge bench at vddh 3.0 and 5.0 V and vddl 1.62 and 1.98 V on every
       corner (rows bridge_flip and bridge_skew).
   * - R9
     - After en drops for 2 us at the end of CATH, a timed short leaves about
       28 nC on the electrode.
     - medium
     - The short stays closed whenever no phase runs, and a start during
       SHORT is ignored.
     - abort bench (row abort_residual).
   * - R10
     - If clk stops 50 us into CATH, the registered outputs hold the phase and
       about 120 nC flows.
     - medium
     - A missing-clock detector ends the phase within its timeout (R18 and
       R26 to R28 below).
     - clockstop bench (row clock_stop, at most 0.61 nC).
   * - R11
     - Gating the clock with the en input makes the flow's report_checks from
       that input never end.
     - medium
     - SKIP_REPORT_METRICS = 1 in flow/config.mk, with slack from the flow
       script's own timing runs at the slow and the fast corner with a 5 %
       derate (flow/sta.tcl).
     - flow bench (rows flow_violations, flow_setup_slack and
       flow_hold_slack), whose run of the whole flow ends in about two
       minutes.
   * - R13
     - code and tph were read again during a pulse. With tph changed from
       100 to 60 during CATH and code from 31 to 8 in the gap, the phases
       ran 3100 against 480 unit-cycles, 84.5 % imbalance.
     - medium
     - The sequencer holds code and tph from the accepted start edge and
       uses them for both phases.
     - sequencer bench (row sequencer_bench): words changed during CATH and
       during GAP, and the next pulse takes the new words. The bench fails
       450 checks on the sequencer without the held words.
   * - R15
     - The standby figure leaves out the logic, which runs as RTL and draws
       nothing from vddl. The synthesised sequencer is estimated at 0.36 uA
       at 85 C, and the analog part draws 0.15 to 0.19 uA at vddh 5.0 V.
     - medium
     - Standby is judged at vddh 3.0 and 5.0 V with the flow's routed
       netlist as kit cells at transistor level in the standby bench, and the
       supply bench runs a synthesised build of the same RTL the same way.
       The benches drive the gate-level sequencer's clock with breakpoints on
       every edge (design notes, "The smooth clock at transistor level").
     - rows standby_current and standby_5v on the gate-level standby bench
       (at most 0.171 uA at 3.0 V and 0.337 uA at 5.0 V, both at ff_hot, 85 C, in the CI run of d6713c6); row active_current on the gate-level supply bench.
   * - R16
     - The DAC placement was point-symmetric only. Bit 4 carried second
       moments of y² +4 and xy -3 pitch², so a quadratic gradient moved the
       step from code 15 to code 16 by about 0.086 LSB per mV/pitch² at
       ss_cold.
     - low
     - Bits 2, 3 and 4 have zero first moments and second moments
       proportional to their counts. The LSB keeps a centre slot. Bit 1
       cannot then be point-symmetric (see the error budget).
     - scripts/gen_dac.py checks the moments of every bit of four or more
       units, and its tests fail on a point-symmetric-only table, on two
       exchanged units and on an LSB off the centre; row core_gradient_dac
       of signoff/core.toml (bits 2 to 4 within 0.01 LSB under the rows'
       gradient at tt, ss_cold and ff_hot).
   * - R12
     - vddl held between about 1.0 and 1.25 V was above the vddl detector's
       release but too low for the level shifters' 3.2/0.5 pull-downs. At
       ss -20 C with vddl held at 1.15 V from 50 us into CATH, cath_h stayed
       high after the logic ended CATH and 109 nC flowed with no anodic
       phase. The collapse bench crossed the band in 0.3 us and missed it.
     - high
     - The shifters were made to flip below the detector's trip instead of
       moving the trip: latch pull-downs of 6.4/0.5 against cross-coupled
       loads of 0.42/4, and input inverters of 1.8 V devices on vddl. They
       flip down to vddl 0.58 to 0.97 V over the corners, at vddh 3.0 and
       5.0 V alike, while the detector trips at 0.88 to 1.11 V (vddh 3.0 V)
       and 1.21 to 1.44 V (vddh 5.0 V).
     - trip bench (row trip_margin with 20 mismatch samples at ss_cold and
       fs_cold, trip_margin_corners at every corner, both supply ends) and
       its DC sweep alone as the detector bench (row trip_headroom with 20
       samples at ss_cold and fs_cold, trip_headroom_corners at every
       corner, both supply ends); brownout
       bench with vddl held at 1.1 and 1.3 V at ss_cold and fs_cold, vddh
       3.0 and 5.0 V (rows brownout_charge and brownout_residual); the hold
       levels 1.0 to 1.4 V in 0.05 V steps by ``make brownout-sweep``,
       outside CI; sf and fs at 85 C in the crossings. ``make
       brownout-sweep`` ran its 36 points on the extracted core (capacitance
       only, 21 minutes on 8 cores): at most 2.02 pC after the phase end
       (ss_cold, 3.0 V, 1.1 V) and at most 0.0145 mV residual (ss_cold,
       5.0 V, 1.4 V), all met; the detector tripped at 22 of the 36 points.
       The old bridge read 32.4 nC at ss_cold, 3.0 V, 1.15 V. In the CI run
       of 771fbc0, with 20 mismatch samples, the trip margin at 3.0 V is at
       least 104.3 mV and the headroom at 5.0 V at least 172.2 mV, both at
       fs_cold, mean less three sigma; without mismatch the margin is at
       least 141 mV at sf_cold in the crossings (doc/crossings.rst).
   * - R14
     - pout and the output cascodes' sources sat at vddh while S_anout was
       open and dumped about 8 pC into the electrode when it closed (12 pC at
       vddh 5.0 V): -0.8 to -1.0 % imbalance at code 1 without mismatch.
     - medium
     - In PRE the mirror output runs into ret through S_dump, so pout waits
       near the electrode's voltage. S_dump is released by a delayed copy of
       anout_hb, so S_anout closes before the dump opens. The dump is armed
       by S_cath's gate and cleared by the short, so it does not run in WARM,
       where a mirror output that stops at the cathodic edge would kick the
       bias.
     - rows imbalance_code1 (code 1, tph 100) and imbalance_short_phase
       (code 31, tph 10), no mismatch, every corner, vddh 3.0 and 5.0 V,
       within 0.3 %; ``make edge-mismatch`` outside CI (codes 1 and 4, 20
       samples at ss_cold). On the extracted core (capacitance only, ``JOBS=8
       make edge-mismatch``, 793 s): -1.30 to +1.47 % at code 1 and -1.06 to
       +1.23 % at code 4, mean plus or minus three sigma, both within 1.5 %,
       code 1 with 0.03 % to spare. An earlier run on the core's schematic
       read -1.07 to +1.18 % and -0.87 to +0.99 %.
   * - S1
     - With en tied to vddl, en is never low while the logic has supply, so
       the asynchronous clear never acts. The registers can power up in ANOD
       and drive 79 nC before any start, and WAKE is skipped. A vddl dip with
       en high does the same.
     - high
     - The sequencer is cleared whenever en is low or the bridge's vddl_ok is
       low, so every power-up passes through STANDBY and WAKE.
     - wake_tied bench (rows startup_tied and startup_tied_stray); the
       sequencer bench's vddl_ok cases.
   * - S2
     - After an abort, a 16-cycle WAKE lets a start through about 20 us into a
       short whose time constant is 100 us or more. The next CATH ends below
       the 0.7 V compliance limit and repeated aborts build the offset up.
     - high
     - WAKE lasts 1024 cycles with the short closed, at least five time
       constants of the short.
     - abort bench with a second start (row abort_restart); the sequencer
       bench's abort case, which catches the planted fault of a 16-cycle WAKE.
   * - S3
     - Imbalance and DNL are held to their limits only on the schematic. A
       drawn mirror with 3 ohm more source wiring on one side adds 0.85 % and
       still passes DRC, LVS and every schematic row.
     - high
     - A configuration of kind analog judges the drawn core's mirror with
       wire resistance. The channel's benches, imbalance and DNL among them,
       run with the drawn core extracted with capacitance
       (``parasitics = "c"`` in signoff/dilstim.toml); with wire resistance
       they took CI past its time (see the design notes).
     - signoff/core.toml: DRC in Magic and KLayout, LVS, and row core_mirror
       on the core extracted with wire resistance, 20 samples at each corner;
       rows imbalance and dnl in signoff/dilstim.toml on the core extracted
       with capacitance.
   * - S4
     - start was neither edge nor level, with no minimum width. A level
       reading gives a second pulse for a long strobe, and plain sampling
       loses a strobe shorter than a clock cycle.
     - medium
     - One pulse for each rising edge of start after its two-flop
       synchroniser; start must be high and low for at least two clock cycles
       each.
     - sequencer bench: a strobe held for 50 cycles gives one pulse, and a
       2-cycle strobe is caught.

Supply and clock supervision
----------------------------

The review of the drawn core (R17 to R20) and the review of the supervision
plan that answered it (R23 to R28) found the cases below. Figures are from the
clean-clone ``.ci/run`` of commit 771fbc0 unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R17
     - With vddh absent or late while vddl, en and clk run, vddl_ok (an
       inverter on vddl driven from the vddh domain, where every node sits at
       0 V) read high: the sequencer left STANDBY on vddl alone and took a
       start, the cathodic current peaked at 677 uA as vddh arrived, and the
       pulse read -6.9 %. The reference's only path to vss ran through a
       switch gated by vddh, so iref rose to its source's supply.
     - high
     - ready_h, active high in the vddh domain, is the NAND of the vddl
       detector, a vddh detector and a missing-clock detector, inverted; it
       forces the shifters and, through a non-inverting copy on vddl
       (vddl_ok), clears the sequencer. A vddl-side inverter driven by vddh
       shunts iref to vss while vddh is absent (R25).
     - vddh_late bench: vddl, en and the clock from zero, a start at 48 us,
       vddh and ret from 55 to 65 us (rows vddh_late_charge, 1.52 to 2.17 pC, and
       vddh_late_residual); vddh_dropout bench: vddh and ret fall out 50 us
       into CATH for 20 us (rows vddh_dropout_charge, at most 0.073 pC,
       vddh_dropout_cut, 210 to 822 pC, the most at ss_cold, 5.0 V, and vddh_dropout_residual); every
       corner, vddh 3.0 and 5.0 V.
   * - R18
     - A planned on-time limit must allow the longest phase, 255 us, while
       clock_stop allows 3.2 us at 311 uA after the last edge; the row also
       counted the short's wanted return of the charge delivered before the
       stop.
     - medium
     - dilstim_clkdet, a missing-clock detector in the vddh domain: two
       ramps, each reset by one clock level, into a threshold stack near its
       zero-temperature-coefficient point. It times out in 1.52 us (ff_hot) to 1.89 us (ss_cold) and
       forces the switches and clears the sequencer through ready_h.
     - clockstop bench, the clock stopped 50 us into CATH and into ANOD, every
       corner, vddh 3.0 and 5.0 V (row clock_stop, 0.40 to 0.61 nC, the most at fs_cold, 5.0 V, stopped in CATH; row
       clock_stop_early, no clear while the clock runs); the planted fault
       clkdet_timer_capacitor.
   * - R20
     - brownout_charge could not fail wherever the detector tripped: its
       window ran from the phase end to the next rise of the logic's shrt,
       which the clear raises on the same edge. A switch left on behind the
       closed short reads only a few millivolts on the electrode.
     - medium
     - brownout_charge counts the cathodic charge of the channel's sources
       (electrode current plus the ret lead's) from the logic's phase end to
       the end of the record; collapse runs at vddh 5.0 V too; a fast sag to
       0.6 V, below every shifter's limit, leaves the turn-off to the force
       path alone (row brownout_fast_charge).
     - brownout and collapse benches; outside CI, the brownout bench at
       ss_cold, 5.0 V, vddl falling in 50 ns to 0.6 V (``signoff sim
       signoff/dilstim.toml brownout --corner ss_cold --at vdd=5.0 --at
       vhold=0.6 --at sag=50n`` on a copy of b249335 with the nine pull-down
       force devices of the shifters deleted from circuits/dilstim_bridge.sp,
       its data read by benches/measure.py of 771fbc0) read 321.7 nC against
       the 1000 pC limit, with the electrode 3.73 mV from ret after 1 ms,
       under the 10 mV residual limit; the same case without the slip read
       0 pC.
   * - R23
     - A vddl_ok pulled down by a device gated from the vddh domain reads
       high with vddh at 0, exactly as before; during a slow vddh ramp the
       vddl detector's off_hb follows vddh from about 1 V.
     - high
     - ready_h is active high and reads 0 while vddh is absent or ramping;
       vddl_ok copies it on vddl, its first inverter's threshold above 1 V.
     - novddh bench: vddl_ok below 0.1 vddl with vddh at 0 and at 1.5 V (row
       ready_without_vddh, at most 5.6e-9 of vddl); the vddh_late bench.
   * - R24
     - "vddh too low to drive the switches" trips far too low: a full-scale
       phase needs 2.64 V for its 0.7 V compliance, and the vddl detector's
       margin over the shifters falls under 50 mV at 2.67 V.
     - medium
     - dilstim_vhdet, a vddh detector from a divider of like resistor units
       and a 1 to 96 PNP comparator network, which trips at 2.771 to 2.788 V over the corners and
       releases 24 to 30 mV higher.
     - vhdet bench, every corner (rows vddh_trip and vddh_release) and 20
       mismatch samples at ss_cold and ff_hot (vddh_trip_mismatch and
       vddh_release_mismatch, mean plus or minus three sigma, trip at least 2.730 V at ff_hot, release at most 2.869 V at ss_cold);
       trip_margin at vddh 2.73 V, the detector's lowest trip (row
       trip_margin_low_vddh, 53.3 mV at fs_cold; 85.0 mV without mismatch; trip_margin_corners); lowvddh
       bench, a full-scale pulse 30 mV above the trip that a copy of the
       detector finds in the same run (rows low_vddh_function and
       low_vddh_imbalance, 30.99 to 31.30 nC and +0.005 to +0.012 %); the planted fault vhdet_trim_digit.
   * - R25
     - Rewiring the reference unit's series switch alone leaves iref without
       a DC path: the reference cascode's gate bias and its standby tie need
       vddh too.
     - medium
     - vddh_gone, an inverter on vddl driven by vddh, shunts iref to vss
       through an NMOS while vddh is absent. A pull-up of vcn from vddl was
       tried and failed: the vcn generator's PMOS drains clamp vcn a diode
       drop above the 0 V n-well (doc/design_notes.rst).
     - novddh bench with vddh at 0, vddl and en up (row iref_without_vddh,
       0.020 to 0.024 V).
   * - R26
     - Counting charge by the running phase's sign fails a correct circuit
       when the clock stops in ANOD, because the short's return of the net
       cathodic charge has the anodic sign; ending the window on the logic's
       shrt makes the row blind to a switch left on.
     - medium
     - The clockstop bench meters the ret lead, and the row counts the
       electrode current plus the ret lead's current, by magnitude, from the
       last clock edge to the end of the record.
     - clockstop bench, CATH and ANOD, every corner, vddh 3.0 and 5.0 V (row
       clock_stop).
   * - R27
     - An enable from en_h, which the force path drives low, would reset the
       timer and release the channel every few microseconds while the clock
       is stopped; a gated clock input would never see the clock return.
     - medium
     - The detector's enable is the en pin on the vddl side, its clock input is
       gated by that pin only, and only a clock edge clears a trip.
     - clockpause bench: the clock stopped for 5 us in CATH and running again,
       a second pulse after WAKE (rows clock_pause_charge, 0.54 to 0.56 nC, and
       clock_pause_restart, -0.12 to -0.22 %); clkdet bench (row
       clock_detector_retrips, no release while the clock is stopped).
   * - R28
     - Every bench clock had 50 % duty, so a detector timing out at 0.55 us
       would pass every row and clear the channel on every cycle of a 70 %
       duty clock.
     - low
     - A timeout of 1.2 to 2.4 us at every corner and both vddh ends, with
       resets on both edges.
     - clkdet bench (rows clock_timeout and clock_timeout_max, every corner,
       vddh 3.0 and 5.0 V; clock_detector_duty, 1 MHz at 30 and 70 % duty);
       duty bench, a full-scale pulse through the transistor detector at 30
       and 70 % duty (row clock_duty, +0.066 to +0.068 % at ff_hot).

Sign-off, CI and documents
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - The gradient rows core_gradient_mirror and core_gradient_dac stood as
       'tool:' rows in signoff/pending: the gradient step ran its own
       hierarchical extraction and never read $SIGNOFF_NETLIST, whose flat
       devices carry no place, and its stand-in test ran at tt only.
     - medium
     - The core is signed on its own rc extraction (layout/extract.py,
       ``extracted`` in signoff/core.toml): Magic's extraction of the
       flattened layout with wire resistance, the sign-off command's recipe,
       with each transistor named X<unit>__f<finger> from the place that
       Magic's .sim file gives it. The gradient step reads $SIGNOFF_NETLIST;
       the stand-in test and the 'tool:' rows are gone. Labels on the units'
       own nodes and a hierarchical extraction with resistance were tried
       first and could not serve the mirror (design notes, "Gradient step and
       the flat netlist").
     - ``signoff run signoff/core.toml`` in the clean-clone ``.ci/run`` of
       c65e0ae, SIGNOFF PASS in 103 s (the same figures as a run of 8b10c45
       outside CI):
       core_gradient_mirror 0.0020 to 0.0022 % and core_gradient_dac 0.0052 to
       0.0059 LSB at tt, ss_cold and ff_hot (extracted (rc)); core_mirror
       +0.553 % / -0.519 % as before; the fault layout_exchanged_units fails
       core_gradient_mirror at -0.103 to -0.122 %. tests/test_extract.py covers
       the naming step (known places, fingers from the left, units in either
       order, a .sim file out of order or of other sizes, a unit without a
       device, garbled input).
   * - R21
     - .ci/run installed pytest with pip into whichever python3 came first on
       the PATH. A system's own python3 that is externally managed refuses
       pip, and CI stopped before any test.
     - low
     - .ci/run makes a virtual environment under build/venv, which sees the
       system's packages, installs pytest there and puts it first on its PATH,
       so make, the tests and the commands that signoff starts all use it.
     - the clean-clone ``.ci/run`` of commit 5b0e3de with an empty HOME and a
       PATH of /usr/local/bin:/usr/bin:/bin, where python3 is the system's
       externally managed 3.13: 179 tests passed, core.toml OPEN in 87 s, dilstim.toml PASS in 2427 s, 2698 s in all;
       and the same run of c65e0ae: 203 tests passed, core.toml PASS in
       103 s, dilstim.toml PASS in 3205 s, 3494 s in all.
   * - R22
     - The documents contradicted the runs: the review table's S3 said the
       channel's imbalance and DNL on the extracted core were not done, the
       trip margin was given as 109 mV at sf_cold where the rows run at
       ss_cold and fs_cold, and the pending reason gave clock_stop as 63.9 nC.
     - low
     - S3 names the rows on the extracted core, the trip margin is given as
       the CI run reads it (104.3 mV at fs_cold), and clock_stop, now met, has
       left signoff/pending.
     - read against the table of the CI run of 771fbc0 (doc/datasheet.rst,
       README.md, this table and signoff/pending).

Planted faults
--------------

Each planted fault is a patch under tests/faults/ that ``signoff run`` applies
to a copy of the project; the row named must then fail. Figures with the
fault are from the faults stage of the clean-clone CI run of commit 771fbc0.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Patch
     - Slip
     - Caught by, figure with the fault
   * - sink_compensation_decimal
     - booster compensation capacitor 2.5 um a side in place of 25 um
     - booster_pm, 22.3 deg at ff_hot (16 of 24 runs under 55 deg)
   * - force_polarity
     - the level shifters' pull-down force devices gated from ready_h in
       place of force_h
     - powerup_stray, 582 to 768 pC over the corners
   * - clkdet_timer_capacitor
     - the clock detector's two timing capacitors 4.4 um a side in place of
       13.8 um
     - clock_timeout, 0.31 to 0.35 us at every corner and both vddh ends
   * - vhdet_trim_digit
     - the vddh detector's trim resistor 136 um long in place of 36 um
     - vddh_trip, 2.943 to 2.952 V over the corners
   * - bias_reference_length
     - the bias reference unit 3 um long where the DAC units are 3.6 um
     - function_typical, 26.18 nC at tt; it also moves the model's unit
       current (model.i_unit_ua) from 10.063 to 8.448 uA at tt, while the
       model still agrees with the transistors within 0.019 % (``signoff
       sim signoff/dilstim.toml model --corner tt`` on a copy of d6713c6
       with the patch applied, outside CI)
   * - seq_short_wake
     - WAKE cut to 16 cycles
     - sequencer_bench, 992 failed checks
   * - layout_exchanged_units (core.toml)
     - one input and one output unit of the mirror exchanged in the layout
       script
     - core_gradient_mirror, -0.103 to -0.122 % at tt, ss_cold and ff_hot
       (the fault stage of ``signoff run signoff/core.toml`` in the CI run of
       c65e0ae)

The planted fault detector_ramp_capacitor, the vddl detector's ramp capacitor
left out, is no longer caught. While en is low the vddh detector reads low, so
ready_h forces the shifters from the first volts of vddh whatever the vddl
detector's node does: ``signoff sim signoff/dilstim.toml powerup --corner tt``
on a copy of 3441c98 with that patch read 1.30 pC against the 10 pC of
powerup_stray, where it had read 71 to 173 pC. force_polarity takes its place.

The model_agreement row was run once outside CI against a slip in the model
itself: model/dilstim_model.sv summing i_bit[k] for k below 4 only, so bit 4
never counts. ``signoff sim signoff/dilstim.toml model --corner tt`` on a copy
of 3792c83 with that edit read 15.095 nC from the model against 31.188 nC from
the transistors, err_pct 51.6 % against the 1 % limit, so the row fails. The
charges are taken over the model's own phases, which the slip does not move.
