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
       powerup bench (row powerup_stray, 1.07 to 1.60 pC over the corners),
       which catches the planted fault of a detector without its ramp
       capacitor (73 pC at ss_cold, 126 pC at tt); collapse bench (rows
       collapse_charge and collapse_residual).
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
     - clk must run while en is high, as the datasheet states. An on-time
       limit in the vddh domain is not designed yet.
     - clockstop bench (row clock_stop), a listed miss.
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
       exchanged units and on an LSB off the centre; the gradient step's
       core case (bits 2 to 4 within 0.01 LSB under the test gradient).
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
       The old bridge read 32.4 nC at ss_cold, 3.0 V, 1.15 V. With 20 mismatch samples the trip margin at 3.0 V is at least
       109 mV (sf_cold) and the headroom at 5.0 V at least 172 mV (fs_cold),
       mean less three sigma.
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

Planted faults
--------------

Each planted fault is a patch under tests/faults/ that ``signoff run`` applies
to a copy of the project; the row named must then fail. Figures with the
fault are from the faults stage of the clean-clone CI run of commit d6713c6.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Patch
     - Slip
     - Caught by, figure with the fault
   * - sink_compensation_decimal
     - booster compensation capacitor 2.5 um a side in place of 25 um
     - booster_pm, 22.3 deg at ff_hot (16 of 24 runs under 55 deg)
   * - detector_ramp_capacitor
     - the vddl detector's ramp capacitor left out
     - powerup_stray, 71 to 173 pC over the corners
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
     - the gradient step's core case in tests/test_gradient.py, the test fails with "mirror error under the gradient"

The model_agreement row was run once outside CI against a slip in the model
itself: model/dilstim_model.sv summing i_bit[k] for k below 4 only, so bit 4
never counts. ``signoff sim signoff/dilstim.toml model --corner tt`` on a copy
of 3792c83 with that edit read 15.095 nC from the model against 31.188 nC from
the transistors, err_pct 51.6 % against the 1 % limit, so the row fails. The
charges are taken over the model's own phases, which the slip does not move.
