==========================================
osstar KHN Filter Datasheet
==========================================

1 Description
=============

osstar is a second-order Kerwin-Huelsman-Newcomb state-variable filter on
SKY130 for the biopotential channel of a wearable sensing chip. It gives
low-pass (lp), band-pass (bp) and high-pass (hp) outputs at Q = 1. One
tuning voltage between 0 and 0.9 V sets the natural frequency f0 from below
10 Hz to above 10 kHz. Each integrator's resistor is a quasi-floating-gate
(QFG) MOS resistor: three pfet_01v8 units in series in weak inversion, each
with its own gate averaged from its two terminals through cap_mim_m3_1
units. Each gate is tied to a guard node of its own while precharge is high
and holds its charge once it is released. The guard node carries the gate's
ideal waveform (a tap of a ladder between two replicas of the tuning law),
and the switch and every junction on the gate return to it, so a sustained
signal does not move the stored gate voltage. Every amplifier and the
tuning are referred to a buffered common mode (vcm) instead of to VDD.

The summing amplifier and two inverting integrators form the loop. The
integrators and their QFG resistors are the drawn core (khn_core).

::

  vin --r_in 200k--+                   hp --QFG_1--+-- x1 --(-)
  hp  --r_fb 200k--+-- sn --(-)                    |          A_int1 --+-- bp
  lp  --r_lp 200k--+          A_sum --- hp         +--C_int 5 pF-------+
                                                        vcm --(+)
  bp  --r_bp 623k--+-- sp --(+)
  vcm --r_cm 300k--+                   bp --QFG_2--+-- x2 --(-)
                                                   |          A_int2 --+-- lp
                                                   +--C_int 5 pF-------+
                                                        vcm --(+)

  vref  --> cm_buffer      --> vcm    every (+) input, r_cm, gate_bias replicas
  vtune --> gate_bias (x2) --> guard nodes of the three gates of each QFG
            hp or bp            resistor, which precharge copies onto the gates
  ibias --> bias_mirror    --> 1 uA to each amplifier, 0.5 uA to each gate_bias

The figures below name the run that made each of them and say whether it
comes from the extracted core, the schematic or the real-number model. In
the sign-off configuration signoff/khn.toml, khn_core with its two
qfg_resistor and two miller_ota cells and the summer's miller_ota are their
Magic extraction (capacitance only), and the summing resistors, the two
gate_bias cells, cm_buffer and bias_mirror are schematics with estimated
wire loads. "Extracted core" below means this mix.

Sections 4, 5, 12, 13 and 14 come from the sign-off run of the design with
guard nodes. The tuning table and plots of section 6, the responses,
distortion, noise and supply-rejection figures of sections 7 to 10, and the
model table of section 11 come from runs of the earlier design, whose gates
returned to vqfg through tune_generator, and have not been made again yet.

2 Pins
======

The top cell khn_filter has the following pins.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - analog supply and ground
   * - vin
     - input
     - vref +/- 0.3 V
     - signal, loaded by r_in = 200 kOhm
   * - vref
     - input
     - 0.9 V
     - reference of the common mode, high impedance
   * - ibias
     - input
     - 1 uA sunk
     - bias current
   * - vtune
     - input
     - 0 to 0.9 V
     - tuning voltage, high impedance
   * - precharge
     - input
     - 0 or vdd
     - ties every QFG gate to its own guard node while high; edges of 10 ns
       or less
   * - lp, bp, hp
     - output
     - vcm +/- 0.3 V
     - low-pass, band-pass and high-pass outputs
   * - vcm
     - output
     - 0.9 V
     - buffered common mode

3 Operating conditions
======================

The characteristics hold under the conditions below, which are also the
test conditions of every bench.

.. list-table:: Operating conditions
   :header-rows: 1

   * - Parameter
     - Value
   * - supply vdd
     - 1.62 to 1.98 V
   * - temperature
     - 0 to 70 C
   * - vref
     - 0.9 V through 10 kOhm
   * - ibias
     - 1 uA
   * - vin source impedance
     - 1 kOhm
   * - vtune source impedance
     - 10 kOhm
   * - precharge source impedance
     - 100 Ohm, edges of 1 ns
   * - load on lp, bp and hp
     - 1 pF each

The sign-off corners are tt (1.8 V, 27 C, typical passives), ss_cold
(1.62 V, 0 C, slow transistors, high resistance and capacitance) and ff_hot
(1.98 V, 70 C, fast transistors, low resistance and capacitance).

4 Electrical characteristics
============================

The table below comes from ``signoff run signoff/khn.toml`` on the extracted
core, f0 tuned to 1 kHz by vtune unless stated. Offset and Q under mismatch
are 30 fixed-seed samples at tt.

.. list-table:: Electrical characteristics, extracted core
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - f0 at vtune = 0 (Hz)
     - at most 10
     - 0.14
     - 0.07
     - 0.75
   * - f0 at vtune = 0.9 V (kHz)
     - at least 10
     - 17.5
     - 15.7
     - 18.5
   * - Q at 100 Hz, 1 kHz, 10 kHz
     - 0.9 to 1.1
     - 1.001 to 1.010
     - 1.001 to 1.012
     - 1.000 to 1.009
   * - VDD to lp rejection at 1 kHz (dB)
     - at least 40
     - 56.5
     - 56.9
     - 55.6
   * - VDD to lp rejection at 100 kHz (dB), stretch
     - at least 30
     - 27.5
     - 27.0
     - 27.7
   * - lp THD, 100 mV peak at 1 kHz (%)
     - at most 1
     - 0.44
     - 0.75
     - 0.52
   * - input noise, 1 Hz to 1 kHz (uV rms)
     - at most 150
     - 42.7
     - 40.0
     - 46.6
   * - lp offset from vref, mean and 3 sigma (mV)
     - -20 to 20
     - -7.0 to 5.9
     -
     -
   * - supply power, bias current excluded (uW)
     - at most 300
     - 195
     -
     -
   * - lp, bp, hp gain at f0 after a supply ramp (dB)
     - -1 to 1
     - 0.14, -0.03, -0.29
     - 0.14, -0.03, -0.27
     - 0.16, -0.04, -0.34
   * - least phase margin of the amplifier and gate_bias loops (deg)
     - at least 60
     - 67.9
     - 71.4
     - 62.6

The f0 figures at vtune = 0 are bounded by ngspice's gmin (1e-12 S across
every junction), so they are upper bounds on the silicon's. The noise is
from ngspice .noise, and the 1 kOhm source adds 0.13 uV of it.

5 Operating rules
=================

Each QFG gate stores the averaged voltage of its unit's terminals at the
instant precharge falls, so f0 is set at that instant and the rules below
follow.

.. list-table:: Operating rules
   :header-rows: 1

   * - Event
     - Rule
     - Shown by
   * - power-up
     - precharge high for at least 100 us once vdd is up
     - function bench, rows function_tt and function
   * - change of vtune
     - precharge high after every change, at least 20 ms at 100 Hz and
       covering the guard nodes' own settling (about 1 ms)
     - retune bench: gains at 100 Hz within 0.39 dB with the pulse, HP about
       29 dB low without it (tt)
   * - overload
     - vin back at vref, then precharge high for 4 ms at f0 = 1 kHz
     - overload bench: f0 within 0.12 % with the pulse, -30 % (tt), -84 %
       (ss_cold) and -14 % (ff_hot) without it
   * - release
     - precharge falls within 10 ns; a signal may be present (see below)
     - precharge bench, row release_step: each gate steps -0.10 to +0.09 mV

Each gate's switch and junctions return to its own guard node, so under a
sustained 100 mV tone the gates settle within about 1 mV of where precharge
left them. f0 then moves by +0.34 % (tt), +1.13 % (ss_cold) and -0.38 %
(ff_hot) for a tone at f0 = 1 kHz, and by -0.27 % (tt), +0.38 % (ss_cold)
and -0.77 % (ff_hot) at f0 = 10 Hz under a 50 Hz tone (rectify benches). A
100 us precharge pulse during a 50 mV tone at f0 = 1 kHz stores only the
guards' tracking error and the release step: f0 moves by -0.76 % and
-1.20 % (tt), -0.77 and -0.88 % (ss_cold) and -0.60 and -1.32 % (ff_hot)
when the pulse ends at the tone's peak and at its zero crossing (tracking
bench). A refresh with a signal present is therefore possible, as long as
precharge falls within 10 ns: with a 100 ns fall the stored error grows to
about 12 mV at tt, because the switch's hold drive then lifts the guard tap
while the switch is still on (design failures record, section 1.37).

The guards follow their gates only while the replica on the resistor's
input stays above its follower's sink. At the vtune for 10 kHz the largest
sine at which every gate stays within 7 mV of its guard is 150 mV (tt),
100 mV (ss_cold) and 250 mV (ff_hot) peak (tracking bench). Above it the
rectification figures above do not apply. After an overload, precharge is
pulsed for 4 ms as before; the guards recover with the replicas, whose
wait is covered by that pulse at f0 = 1 kHz (overload bench).

6 Tuning
========

f0 at a fixed vtune follows the subthreshold transconductor current of the
tuning generator, so it rises with temperature at low vtune and falls a
little above 0.75 V, where the QFG units leave weak inversion. The table
compares the transistors (``signoff sim sweeps/plots.toml plot_tuning``,
extracted core, typical process) with the real-number model characterised
at the same corner (``make model-sweeps``).

.. list-table:: f0 (Hz) against vtune at typical process
   :header-rows: 1

   * - vtune (V)
     - 0 C, transistors
     - 0 C, model
     - 27 C, transistors
     - 27 C, model
     - 70 C, transistors
     - 70 C, model
   * - 0
     - 0.316
     - 0.271
     - 0.351
     - 0.304
     - 0.849
     - 0.558
   * - 0.2
     - 0.376
     - 0.333
     - 0.525
     - 0.484
     - 1.54
     - 1.24
   * - 0.3
     - 1.13
     - 1.09
     - 2.59
     - 2.53
     - 8.31
     - 8.02
   * - 0.4
     - 13.7
     - 13.5
     - 27.9
     - 27.7
     - 66.7
     - 66.6
   * - 0.5
     - 171
     - 171
     - 264
     - 264
     - 444
     - 444
   * - 0.6
     - 1384
     - 1384
     - 1681
     - 1680
     - 2092
     - 2092
   * - 0.7
     - 5986
     - 5985
     - 6224
     - 6221
     - 6412
     - 6408
   * - 0.8
     - 15625
     - 15618
     - 15007
     - 14997
     - 14015
     - 14001
   * - 0.9
     - 30285
     - 30231
     - 27906
     - 27838
     - 24704
     - 24632

Above 10 Hz the model is within 1 % of the transistors. Below it the
resistor's R0 exceeds 10 GOhm, where ngspice's gmin and the resistor's own
feedthrough capacitance bear on the transistors' AC figure and the model's
swing table is read from a triangle capped at 0.2 s, so the two part by up
to 35 %. From 0 to 70 C f0 moves by a factor of 1.8 near 1 kHz, 2.6 at
vtune = 0.5 V and 0.8 at 0.9 V. A system that sets f0 open loop from a
tuning word needs a temperature term.

.. image:: tuning.png

.. image:: model_tuning.png

7 Responses
===========

The responses at tt with f0 tuned to 1 kHz come from ``signoff sim
sweeps/plots.toml plot_response`` on the extracted core (search ended at
999.2 Hz, vtune = 0.5689 V). hp peaks at +1.12 dB near 1.41 kHz, lp at
+1.22 dB near 708 Hz, and bp is -0.04 dB at 1 kHz. At 100 kHz bp and lp
level off at -35 and -71 dB, above the ideal slopes, through the
summing network's and the integrators' feedthrough.

.. image:: response.png

8 Distortion
============

The THD map is lp THD of the real-number model at tt (``make
model-sweeps``, model characterised by ``signoff sim sweeps/plots.toml
model --corner tt_27c``) for tones of 25 to 200 mV peak, with f0 at the
transistors' 1 kHz setting. The transistors were run at five of its points.

.. list-table:: lp THD (%), f0 = 1 kHz, tt
   :header-rows: 1

   * - Tone
     - model
     - transistors, extracted core
   * - 50 mV, 1 kHz
     - 0.067
     - 0.305
   * - 100 mV, 500 Hz
     - 0.101
     - 0.459
   * - 100 mV, 1 kHz
     - 0.333
     - 0.408
   * - 100 mV, 2 kHz
     - 0.119
     - 0.293
   * - 200 mV, 1 kHz
     - 0.832
     - 0.848

The transistor column comes from ``signoff sim sweeps/plots.toml
thd_points --corner tt_27c`` (tuned to 999.2 Hz at vtune = 0.5689 V). The
model agrees near f0 at 100 and 200 mV. Below 100 mV and off f0 it reads
2.5 to 5 times low. The transistors' THD at 1 kHz falls about as the
amplitude below 50 mV (0.19 % at 25 mV and 0.09 % at 10 mV, the same deck
with those amplitudes, where a 0.2 us step moved the 100 mV figure by
0.25 %), so it is a second-order term of the resistor near zero swing. The
model's swing table is read from a +/-0.3 V triangle on a 50 mV grid and
holds that term too small. The map is therefore a lower bound on the
transistors' THD below 100 mV and off f0, and the THD row of section 4
stands on the transistors alone.

.. image:: model_thd.png

9 Noise
=======

The input-referred noise density at tt with f0 = 1 kHz comes from ngspice
.noise on the extracted core (``signoff sim sweeps/plots.toml plot_noise``).
It is referred through lp, so it rises above f0 where the low-pass gain
falls. At 1 kHz it is 1.2 uV/sqrt(Hz), 1.5 uV/sqrt(Hz) at 100 Hz and
3.3 uV/sqrt(Hz) at 10 Hz. Integrated from 1 Hz to 1 kHz it is the 42.7 uV
of section 4.

.. image:: noise.png

10 Supply rejection
===================

The table compares VDD to lp rejection of the transistors (psrr bench of
``signoff run signoff/khn.toml``, extracted core) with the model's, from
the model bench of the same configuration, both with f0 = 1 kHz and a
ripple on vdd alone.

.. list-table:: VDD to lp rejection (dB)
   :header-rows: 1

   * - Frequency
     - tt, transistors
     - tt, model
     - ss_cold, transistors
     - ss_cold, model
     - ff_hot, transistors
     - ff_hot, model
   * - 1 kHz
     - 56.0
     - 60.4
     - 56.6
     - 61.4
     - 55.1
     - 59.3
   * - 100 kHz
     - 27.6
     - 27.6
     - 27.1
     - 29.0
     - 27.8
     - 26.4

In the model the supply enters where it does in the circuit: through vcm
(the buffer's supply gain), at each amplifier's own output (its open-loop
supply gain, which the loop around it divides down) and through the gate level into
the resistors, never as one term at hp. At 100 kHz the model is within 2 dB of the
transistors at each corner. At 1 kHz it reads 4 to 5 dB better, because the
drawn OTA's input coupling to its mirror nodes (design failures record,
section 1.21) is not in the model's single-pole amplifier.

11 Real-number model
====================

model/khn_model.sv is the filter in synthesisable-style SystemVerilog with
real ports, stepped once a clock at a fixed step. Its parameters are
written by model/characterise.tcl (the model bench) into khn_params.svh in
the bench's run folder, from block simulations at the same corner.

.. list-table:: Model ports
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - clk
     - logic
     - one step of T_STEP seconds a rising edge
   * - precharge
     - logic
     - each gate follows its guard node while high and holds once low
   * - vin, vref, vdd, vtune
     - real, V
     - the filter's inputs
   * - hp, bp, lp, vcm
     - real, V
     - the filter's outputs

The parameters and the blocks that give them are listed below.

.. list-table:: Model parameters
   :header-rows: 1

   * - Parameter
     - Block run
   * - vq(vtune), R0(vtune), C_ft(vtune)
     - gate_bias driving one extracted qfg_resistor (gate level cq - vcm), op and AC at 1 kHz with
       b at vcm, vtune from 0 to 0.9 V in 50 mV steps
   * - R(v) / R0 at each 0.1 V of vtune
     - the same resistor after a release, two periods of a +/-0.3 V triangle,
       rising and falling branches averaged
   * - A0, GBW, offset, open-loop supply gain
     - extracted miller_ota, loop closed at DC only, biased from bias_mirror
   * - vcm offset and supply gain
     - cm_buffer
   * - gate level and released gate supply gains, guard weights W_1 to W_3
     - gate_bias and the resistor's gates, AC from vdd, and a 0.1 V step at
       the resistor's input for the weights
   * - r_in, r_fb, r_lp, r_bp, r_cm
     - the summing network read from khn_filter
   * - C_int
     - every capacitor between x1 and bp of the simulated core, which adds
       0.24 pF of wiring to the 4.98 pF of MIM units on the extracted core

Its agreement with the transistors comes from the model bench of
``signoff run signoff/khn.toml``: the transistors' vtune for f0 = 1 kHz is
found by the AC search of the whole filter, the model is run in Icarus at
that vtune with 10 mV tones, and its f0 is where its |hp| = |lp|.

.. list-table:: Model against transistors at f0 = 1 kHz
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - f0 error (%)
     - at most 5
     - 0.08
     - 0.07
     - 0.04
   * - model Q
     - 0.9 to 1.1
     - 1.010
     - 1.010
     - 1.009
   * - model lp THD, 100 mV at 1 kHz (%)
     -
     - 0.33
     - 0.35
     - 0.47

The transistors' THD at the same point is 0.41, 0.35 and 0.79 % (section
4), so the model reads low at ff_hot, where the extracted resistor's HD2 is
largest. The model leaves out the gates' leak, so it shows neither the drift of
section 5 nor the level-dependent f0 of a released gate under large
swings. Its amplifiers have one pole. Its first integrator uses the
summer's output of the step before, which raises its Q by about 0.3 % at a
thousand steps a period.

12 Layout
=========

The core measures 29,576 um^2 against a goal of 30,000 um^2. The two QFG resistors sit over the OTA column on the left and
the common-centroid C_int array with its dummy ring on the right, all
inside one p+ guard ring. ``signoff run signoff/khn_core.toml`` finds zero
DRC errors in Magic and KLayout and an LVS match for khn_core,
qfg_resistor and miller_ota. The picture is made by ``make plots`` from
build/gds/khn_core.gds.

.. image:: khn_core_layout.png

13 Mismatch
===========

The mismatch figures are 30 fixed-seed samples at tt.

.. list-table:: Mismatch, tt
   :header-rows: 1

   * - Figure
     - Limit
     - mean -3 sigma to mean +3 sigma
     - Run
   * - lp offset from vref (mV)
     - -20 to 20
     - -7.0 to 5.9
     - offset bench, extracted core
   * - Q at f0 = 1 kHz
     - 0.9 to 1.1
     - 0.966 to 1.032
     - q_mismatch bench, extracted core
   * - integrator 1 against 2, unity-gain frequency (%)
     - -2 to 2
     - 0.22 (tt), 0.20 (ss_cold), 0.25 (ff_hot)
     - core_match bench of signoff/khn_core.toml, extracted core, no
       mismatch samples
   * - each guard node from its own resistor's input, resistor 1 against 2 (mV)
     - -1 to 1
     - -0.83 to 0.85
     - guard_mismatch bench, gate 1's guards; gates 2 and 3 carry more of
       the integrators' offsets (sigma 0.49 and 0.75 mV, extracted core) and are
       printed, not judged

14 Open items
=============

The item below is not met. It is listed in signoff/pending with its figure.

.. list-table:: Open items
   :header-rows: 1

   * - Item
     - Figure
     - Status
   * - VDD rejection at 100 kHz, 30 dB (stretch)
     - 27.0 dB at worst (ss_cold), extracted core
     - missed, gates nothing, no attempt recorded yet
