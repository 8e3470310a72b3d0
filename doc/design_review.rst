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
     - Once drawn, khn_core gets its layout key in khn.toml and every row
       runs on the extracted core.
     - pending until the core is drawn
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
     - precharge is asserted again after an overload.
     - pending (overload recovery case)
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
     - row rectification (bench rectify): met at tt and ff_hot, pending at
       ss_cold (f0 -19.8 %)
