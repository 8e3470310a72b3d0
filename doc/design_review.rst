==========================================
KHN Filter Design Review Record
==========================================

1 Findings
==========

The plan was reviewed before design work, and a second set of cases came
later from reading the plan and the specification. Each finding is listed
with the case that shows it, its severity, the fix and the row or run of the
sign-off configuration that covers it. Items marked pending are on the
pending list of the sign-off configuration.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - thd bench at every corner, 100 mV peak: the QFG units never leave weak
       inversion, so gate averaging cannot cancel the odd order. With one
       gate per resistor, lp THD was 3 to 7 %.
     - high
     - Each of the three units has its own gate, averaged from its own two
       terminals, so each sees a third of the swing. The weights come from
       the qfg_resistor swing sweep.
     - rows thd, qfg_hd3, qfg_hd2 (bench qfg_swing)
   * - 2
     - function bench from a supply ramp: a pfet precharge switch with its
       well on vqfg cannot turn on, so the gates stay 70 to 200 mV off vqfg.
     - high
     - nfet_01v8 switch in an isolated p-well tied to vqfg, gated by
       precharge.
     - rows function_tt, function, precharge_gate
   * - 3
     - Release of precharge while hp or bp is away from vcm stores the
       signal on the gates and moves f0 and Q.
     - high
     - Release only with vin at vref and the loop settled. The function
       bench applies its tone after release.
     - rows function_tt, function; datasheet operating rules
   * - 4
     - f0_low, f0_high and psrr must hold on the extracted core.
     - high
     - khn_core, qfg_resistor and miller_ota have their layout keys in the
       sign-off configuration of the filter, so every row runs on their
       extraction.
     - every row of the filter's sign-off configuration
   * - 5
     - Offset budget counted vcm once. lp - vref = 2 vos_cm + vos_int2 -
       vos_int1 + 3 vos_sum.
     - medium
     - Budget rebuilt with a systematic term per amplifier.
     - row offset (30 seeds at tt)
   * - 6
     - A unity-gain folded cascode has 9 to 17 kOhm of closed-loop output
       impedance. bp's current through the divider returns into vcm and
       lowers Q by 3 to 4 %.
     - medium
     - cm_buffer output impedance under 5 kOhm up to 10 kHz, divider raised
       to 600 and 300 kOhm.
     - rows q, cm_zout_1k, cm_zout_10k
   * - 7
     - Q budget left out the C_a feedthrough and the OTA bandwidth term.
     - medium
     - Q budget rebuilt with an in-loop GBW of 2 MHz.
     - row q at every corner
   * - 8
     - Integrator offsets shift each QFG's Vsg, so Q spreads under mismatch.
     - medium
     - Integrator offset sigma 0.5 mV, unit gate area of 20 um^2 or more.
     - row q_mismatch (30 seeds at tt)
   * - 9
     - An overload that drives hp to its rail lifts the first gates and
       detunes f0 for seconds.
     - medium
     - precharge is asserted again after an overload, with vin at vref, and
       released 4 ms later.
     - row overload (bench overload), every corner
   * - 10
     - Tuning generator at ss_cold, vtune = 0.9 V: body effect of a follower
       leaves no headroom on the replica leg.
     - medium
     - Follower with its body on its source, C_int of 5 pF so the units
       need half the W/L.
     - rows f0_high, f0_low; bench tune at every corner
   * - 11
     - A sustained tone after release is rectified by the switch junction
       (n+ on the gate, p-well on vqfg). The gate drifts up by about 35 mV
       over seconds and f0 falls by a third. Benches end within
       milliseconds and gmin hides the junction.
     - high
     - A complementary dummy pfet (always off, p+ on the gate, n-well on
       vqfg) puts an equal junction in anti-parallel, so the gate leak is
       odd in (gate - vqfg) and a symmetric swing gives no mean current.
     - row rectification (bench rectify): pending, see section 2

2 Findings after the first build
================================

The first build met every locked row on the schematic. The netlists, the
benches and their waveforms were then read against the plan of the drawn
core and of the model. The findings are listed below with the same columns.

.. list-table:: Findings after the first build
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12.1
     - Swing sweep at tt with 2, 12 and 30 fF from each gate to ground: the
       resistor's HD2 goes from 0.17 % to 0.52 and 1.71 %, so the drawn gate
       net can undo the even-order null.
     - high
     - Each unit's C_a beside it in a common-centroid block, gate nets of
       about 19 um. The counts were found again on the extracted resistor:
       4 A-side and 10 B-side units (11 gave 1.23 % at ss_cold).
     - row qfg_hd2 of the core's configuration (extracted resistor); rows
       qfg_hd2 and thd of the filter
   * - 12.2
     - LVS of the drawn core against estimated loads and one-piece
       capacitors.
     - medium
     - Wire loads carry lvs_ignore=open and the Makefile writes an LVS set
       of leaf netlists; the core's loads are deleted; every MIM is written
       as its drawn unit (C_a as 5 um units, Cc as four 16.5 um units).
     - lvs of the core's configuration
   * - 12.3
     - Probes inside the drawn core name nets that the flat extraction does
       not have.
     - medium
     - The precharge and rectification benches probe xdut.xcore.xr1_g1 and
       the like. ngspice stops on a probe that is not found, which voids the
       run.
     - benches precharge and rectify on the extracted core
   * - 12.4
     - A single supply term in the model, added at hp, reads Q times too
       large at f0.
     - medium
     - The supply enters the model through vcm (cm_buffer's supply gain),
       at each amplifier's output (miller_ota's open-loop supply gain) and
       through vqfg and the released gates into R. The model's VDD
       rejection is within 2 dB of the psrr bench at 100 kHz and 4 to 5 dB
       better at 1 kHz.
     - model bench, every corner; datasheet section 10
   * - 12.5
     - An anti-series leak of ten times the junctions' small-signal leak
       still leaves about -13 % at ss_cold.
     - medium
     - Tried as the fourth attempt, on the schematic: no pair of equal
       devices gives both the conductance and an odd current, and the
       pair's common node follows the gate only by capacitive division at
       1 kHz (design failures record, section 1.28). Not mended.
     - row rectification (pending)
   * - 12.6
     - The tuning generator's loop margin is not shown.
     - medium
     - The stability bench probes the replica's gate at vtune = 0.9 V and at
       the vtune for 10 Hz, with precharge high and low: 74.9 degrees at
       worst (ff_hot, 0.9 V, precharge high).
     - row stability, every corner
   * - 12.7
     - Releasing precharge moves each gate about 1 mV low and f0 about 3 %
       high.
     - medium
     - A release dummy on each gate (half-length nfet on the inverse of
       precharge) and a wider always-off pfet to keep the junction pair
       balanced. The step is -0.10 to +0.07 mV on the extracted core.
     - row release_step (bench precharge), every corner; row function
   * - 12.8
     - A vtune step with precharge low leaves f0 near its old value.
     - medium
     - Operating rule: precharge after every change of vtune. The retune
       bench pulses precharge after the step; without the pulse HP reads
       about 29 dB low at 100 Hz (tt).
     - row retune (bench retune), every corner
   * - 12.9
     - f0 at a fixed vtune moves by a factor of about 1.8 from 0 to 70 C.
     - low
     - No change to the circuit yet. make plots-sim and make model-sweeps
       give the tuning curve at 0, 27 and 70 C from the transistors and
       from the model, not yet run on the present design.
     - make plots-sim and make model-sweeps
   * - 12.10
     - Overload recovery not built; rectification missed at ss_cold.
     - medium
     - Overload: see finding 9. Rectification stays pending with its figures.
     - rows overload and rectification
   * - 13
     - VDD rejection at 1 kHz falls from 56.3 dB (schematic) to 48.9 dB on
       the extracted filter at ff_hot. Removing the extracted capacitors
       from the OTA's inputs to its inner nets restores 56.3 dB: inn, the
       summing node, sees 5.7 fF to the mirror's diode node, which follows
       vdd.
     - medium
     - The OTA's inputs run between vss shields, away from d1, n1 and tail
       (0.13 fF or less to d1 and n1); 55.1 dB at ff_hot.
     - row psrr, every corner
   * - 14
     - Model bench at tt on the extracted core: with C_int taken from the
       kit's MIM units alone, the model's f0 reads 2.9 % high, because the
       core's wiring adds 0.24 pF between x1 and bp.
     - medium
     - C_int is every capacitor between x1 and bp of the core that the
       bench simulates; 0.04 to 0.08 % at the three corners.
     - row model_f0, every corner
   * - 15
     - A slip in the summing network (one r_cm unit shorted, Q about 1.34)
       must reach the model that a chip is simulated with.
     - medium
     - The model bench reads r_in, r_fb, r_lp, r_bp and r_cm from the
       filter's netlist, and the model's Q is held to the specification's
       Q range.
     - row model_q; planted fault r_cm_unit_shorted

3 Findings after the drawn core and the model
=============================================

The drawn core, the model and the datasheet met every locked row on the
extracted core, with the rectification row missed. The netlists, the layout
picture, the model and the datasheet were then read, checks were rerun on
the extracted core, and the plan of the signal-referred gate bias (the
architecture's section 10) was read against them. The findings are listed
below with the same columns.

.. list-table:: Findings after the drawn core and the model
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13.1
     - Rectification row on the extracted core: f0 -9.0 % (tt), -16.1 %
       (ss_cold), -6.4 % (ff_hot) once the gates settle under a 100 mV
       tone at f0 = 1 kHz, after four attempts on a switch that returns to
       vqfg.
     - high
     - Signal-referred gate bias. Each gate's switch, its p-well and deep
       n-well, the release dummy's p-well and the complementary pfet's
       n-well return to a guard node of that gate's own, a ladder tap of
       gate_bias that carries the gate's ideal waveform (taps at 7/9, 4/9
       and 1/9 of the input's swing).
     - rows rectification and rectification_mains (f0 = 10 Hz, 100 mV at
       50 Hz), every corner
   * - 13.2
     - A 100 us precharge pulse during a 50 mV tone at f0 = 1 kHz stored the
       tone: f0 +47.6 % and -32.3 % (released at two phases, tt).
     - high
     - The pulse now sets each gate to its guard node, so only the guard's
       tracking error and the release step are stored.
     - figures refresh_peak_pct and refresh_zero_pct (bench tracking, no
       limit); datasheet section 5
   * - 13.3
     - The switch's source and p-well follow the guard while its gate sits
       at vss, so its channel leak is modulated by the signal and the gate
       settles at about 0.77 of the tracking error.
     - high
     - In hold the switch's gate is pulled onto its own guard node by a
       hold nfet in the same tub (MH), with a pull-up to vdd (MU) during
       precharge. The leak sweep of the rectify bench runs against the
       gate's and the guard's level.
     - rows rectification and rectification_mains
   * - 13.4
     - The guards cannot follow the gates below about 0.07 V, where a
       follower's sink stops.
     - high
     - The largest swing at which every gate stays within 7 mV of its
       guard, at the vtune for 10 kHz, is printed and stated as an
       operating limit (datasheet section 5).
     - figures guard_swing_limit_1k_mv and guard_swing_limit_10k_mv (bench
       swing); see findings 14.3 and 14.7
   * - 13.5
     - A level shifter running class A on I_t lags and rectifies at 20 f0
       and recovers slowly from an overload.
     - medium
     - Each replica is sixteen QFG units at sixteen times I_t. Its
       compensation (1.8 pF with a series 70 kOhm) returns to the
       replica's own source, so the replica's drain carries no signal
       current. The loops are probed at vtune = 0.9 V and at 10 Hz with
       precharge high and low.
     - row stability (sixteen gate_bias loops); row guard_tracking; row
       overload
   * - 13.6
     - Ladders that return to tune_generator's output feed signal current
       into a node held by a 1 uA follower.
     - medium
     - Both ends of each ladder are driven by gate_bias's own matched
       replicas, one on the resistor's input and one on vcm. The replica on
       vcm holds the tuning law, so tune_generator is no longer needed and
       is removed.
     - row guard_tracking; row release_step
   * - 13.7
     - With unit-size replicas the two resistors' guards differ by about
       2.9 mV at 3 sigma.
     - medium
     - Sixteen-unit replicas and eight-device stacks. The row takes each
       guard from its own resistor's input, which is what sets the unit's
       drive.
     - row guard_mismatch (30 seeds at tt); row q_mismatch
   * - 13.8
     - The stretch rejection at 100 kHz has no recorded attempt.
     - medium
     - Not taken up in this step. Listed under the project's own key in the
       pending list with its figure.
     - row psrr_100k (stretch)
   * - 13.9
     - The rectify bench could not run on the schematic, because its probes
       named the extracted core's flat nets.
     - low
     - The probes are chosen from the netlist in use, and a netlist with
       neither form fails.
     - bench rectify with and without ``--schematic``

4 Findings after the signal-referred gate bias
==============================================

The guarded design met every row at the three corners on the extracted
core. Its cells, the extracted gate nets and the plan of the released-gate
step (the architecture's section 12) were then read, and checks were run on
the extracted core: a precharge pulse during a tone, a burst inside the vin
range, the tuning loop's step, f0 against temperature, THD at 200 mV and
the crossings. The findings are listed below with the same columns.

.. list-table:: Findings after the signal-referred gate bias
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14.1
     - Whole filter, tt, f0 = 1 kHz, released, a 2 ms burst of 100 mV at
       10 kHz: every gate of resistor 1 moved -9.9 mV (f0 +14 %) at a 2 us
       step and reltol = 1e-4, under 0.2 mV with reltol = 1e-6,
       abstol = 1e-15 and chgtol = 1e-18. Newton's current residual is
       integrated onto the floating gates.
     - high
     - Every transient with released gates runs with those tolerances
       (function, thd, overload, retune, tracking, precharge, release_slow,
       offset, power, gate_hold, swing, qfg_swing, rectify's filter run and
       the model's triangles). The figures that moved are in the design
       failures record, section 1.40.
     - row gate_hold (0.3 mV, every corner), which fails at -5.5 mV with
       reltol = 1e-4
   * - 14.2
     - A slow precharge fall stores the guard tap's kick: 12 mV for a
       100 ns fall (schematic, tt), because MU and MH conduct together
       while the switch is still on.
     - high
     - precharge_driver, one for the filter: a Schmitt trigger on the pin
       and a sequencer that opens the switches, then turns the release
       dummies on, then engages the hold path, with edges of 1 to 4 ns
       whatever the pin's edge.
     - row release_slow (1 us and 100 us falls, 0.5 mV, every corner); row
       release_step (1 ns)
   * - 14.3
     - Tracking bench at the vtune for 10 kHz: every gate follows its guard
       within 7 mV only up to 150, 100 and 250 mV (tt, ss_cold, ff_hot),
       against a vin range of 0.3 V.
     - medium
     - The swing limits at f0 = 1 kHz and at 10 kHz are printed at every
       corner and the sustained vin range is stated from them. Rectification
       is run once at the limit at f0.
     - figures guard_swing_limit_1k_mv and guard_swing_limit_10k_mv
       (bench swing); ``make rectify-limit``; datasheet section 5
   * - 14.4
     - Datasheet sections 6 to 11 come from the design before the guard
       nodes.
     - medium
     - Made again once the whole filter is drawn, on the whole macro's
       extraction. Until then the datasheet says so where they stand.
     - datasheet, open items
   * - 14.5
     - The crossings had not been run with gate_bias.
     - medium
     - ``make crossings`` on the guarded design with precharge_driver. The
       tune bench's operating point at vtune = 0 failed at
       ss_cold_low_passives and was mended (design failures record,
       section 1.39).
     - the sweeps record, section 1
   * - 14.6
     - The rectify bench wrote its decks from Tcl templates.
     - low
     - Three plain decks under bench (rectify_filter, rectify_leak,
       rectify_beta) with parameters. The Tcl writes a wrapper that sets
       them and keeps the arithmetic.
     - rows rectification and rectification_mains
   * - 14.7
     - No follower can pull a guard below vss, so no sink can give the
       guards a 0.3 V range at ss_cold.
     - high
     - The sustained vin range is the printed hp limit divided by 1.155
       (hp peaks at 1.155 vin near 1.4 f0). A burst beyond it is shown
       harmless by gate_hold.
     - figures of 14.3; row gate_hold
   * - 14.8
     - An upward retune with a 100 us pulse leaves the guards high; at
       vtune = 0 the guards settle with about 1.7 ms (estimates).
     - high
     - The pulse after power-up and after a retune lasts the larger of
       0.5 ms and 1 / f0 at the final f0. The guards were found to settle
       within 0.1 ms after a step from 10 Hz to 1 kHz, so power-up at 10 Hz,
       where the loop itself must settle, sets the rule. No sink boost is
       built.
     - row retune: 1 kHz to 100 Hz, 10 Hz to 1 kHz, 1 kHz to 10 kHz and
       power-up at 10 Hz, 1 dB, every corner
   * - 14.9
     - With break before make, MS's length no longer balances MX's charge:
       -0.29 to -0.41 mV at MS = 0.67 um (release_slow, tt).
     - medium
     - MS is 0.5 um.
     - rows release_step and release_slow, every corner
   * - 14.10
     - The swing limit was a sine at the resistor's input, and its loop kept
       a passing amplitude after a failing one.
     - low
     - The limit is stated on vin through the 1.155 factor. The loop rises
       in 50 mV steps, stops at the first failure and then tries the 25 mV
       step below it.
     - figures of 14.3
   * - 14.11
     - The vcm-side replicas load vcm at the top of the range.
     - low
     - The offset is printed at vtune = 0, 0.45 and 0.9 V from operating
       points with precharge high. At 0.9 V the mean is -11.8 mV and
       mean - 3 sigma -18.3 mV (30 seeds, tt), within 1.7 mV of the offset
       limit. The mirrored return of the stacks' current into vcm is not
       built yet.
     - figures lp_offset_vtune_*_mv (bench offset); the offset row stays
       at f0 = 1 kHz
   * - 14.12
     - The macro's area budget of 65,000 um^2 is tight.
     - low
     - Taken up when the whole filter is drawn.
     - the macro's area goal (not built yet)
   * - 14.13
     - The level shifter's bandwidth budget of 200 f0 was unreachable and
       not needed.
     - low
     - Replaced by the tracking row and the loop margin.
     - rows guard_tracking and stability
   * - 14.14
     - A minimum-length driver leaks more than 10 nA at ff_hot.
     - low
     - Every logic device of precharge_driver has L = 0.5 um and its
       Schmitt stack and delay stages L = 1 um: 0.04 to 0.08 nA.
     - rows precharge_static and precharge_static_tt
   * - 14.15
     - Datasheet section 6 gave the earlier design's tuning law: 27.9 kHz
       at vtune = 0.9 V (plot_tuning, extracted core, tt) against 17.5 kHz
       in the sign-off run.
     - medium
     - Table, plots and temperature factors withdrawn, end points in
       section 4.
     - datasheet, open items
