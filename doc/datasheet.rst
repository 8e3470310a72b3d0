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
tuning are referred to a buffered common mode (vcm) instead of to VDD. The
precharge pin drives a Schmitt trigger and a sequencer (precharge_driver)
that opens every switch, then turns on the release dummies, then engages
the switches' hold path, with edges of a few nanoseconds whatever the
pin's edge.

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
  precharge --> precharge_driver --> close_b, open_pulse, dummy, hold of every
                                     QFG gate's switch, release dummy and hold path

The figures below name the run that made each of them and say whether it
comes from the extracted core, the schematic or the real-number model. In
the sign-off configuration signoff/khn.toml, khn_core with its two
qfg_resistor and two miller_ota cells and the summer's miller_ota are their
Magic extraction (capacitance only), and the summing resistors, the two
gate_bias cells, precharge_driver, cm_buffer and bias_mirror are schematics
with estimated wire loads. "Extracted core" below means this mix. Every
transient in which the QFG gates are released runs with reltol = 1e-6,
abstol = 1e-15 and chgtol = 1e-18, so that ngspice's current residual does
not charge the floating gates (design failures record, section 1.40).

Sections 4, 5, 12, 13, 14 and 15 come from the sign-off run of the design
with guard nodes and precharge_driver. The responses, distortion, noise
and supply-rejection figures of sections 7 to 10 and the model table of
section 11 come from runs of the earlier design, whose gates returned to
vqfg through tune_generator. They are made again on the whole macro's
extraction once the filter is drawn.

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
     - ties every QFG gate to its own guard node while high; Schmitt input,
       any edge from 1 ns to 100 us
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
     - 100 Ohm, edges of 1 ns (falls of 1 us and 100 us in the release_slow
       bench)
   * - load on lp, bp and hp
     - 1 pF each

The sign-off corners are tt (1.8 V, 27 C, typical passives), ss_cold
(1.62 V, 0 C, slow transistors, high resistance and capacitance) and ff_hot
(1.98 V, 70 C, fast transistors, low resistance and capacitance).

4 Electrical characteristics
============================

The table below comes from ``signoff run signoff/khn.toml`` on the extracted
core (the run of the merged tree before the clean-clone CI run), f0 tuned to
1 kHz by vtune unless stated. Offset and Q under mismatch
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
     - 1.002 to 1.012
     - 0.999 to 1.009
   * - VDD to lp rejection at 1 kHz (dB)
     - at least 40
     - 56.2
     - 56.5
     - 55.3
   * - VDD to lp rejection at 100 kHz (dB), stretch
     - at least 30
     - 27.5
     - 27.0
     - 27.7
   * - lp THD, 100 mV peak at 1 kHz (%)
     - at most 1
     - 0.44
     - 0.74
     - 0.53
   * - input noise, 1 Hz to 1 kHz (uV rms)
     - at most 150
     - 42.7
     - 40.0
     - 46.6
   * - lp offset from vref, mean and 3 sigma (mV)
     - -20 to 20
     - -7.2 to 6.0
     -
     -
   * - supply power, bias current excluded (uW)
     - at most 300
     - 195
     -
     -
   * - lp, bp, hp gain at f0 after a supply ramp (dB)
     - -1 to 1
     - 0.20, -0.04, -0.35
     - 0.19, -0.03, -0.32
     - 0.18, -0.05, -0.36
   * - least phase margin of the amplifier and gate_bias loops (deg)
     - at least 60
     - 67.9
     - 72.0
     - 62.6

The f0 figures at vtune = 0 are bounded by ngspice's gmin (1e-12 S across
every junction), so they are upper bounds on the silicon's. The noise is
from ngspice .noise, and the 1 kOhm source adds 0.13 uV of it.

5 Operating rules
=================

Each QFG gate stores the voltage of its guard node at the instant the
switches open, so f0 is set at that instant. While precharge is high the
gates follow their guards and the loop settles at the new f0, so each rule
below is a pulse long enough for the loop to settle. The pulses are
verified at the three corners on the extracted core, for f0 from 10 Hz to
10 kHz.

.. list-table:: Operating rules
   :header-rows: 1

   * - Event
     - Rule
     - Shown by
   * - power-up
     - precharge high once vdd is up, for the larger of 0.5 ms and 1 / f0 at
       f0 (0.1 s at 10 Hz, 10 ms at 100 Hz, 1 ms at 1 kHz, 0.5 ms at
       10 kHz)
     - retune bench, power-up at the 10 Hz setting with 0.1 s; function
       bench at 1 kHz
   * - change of vtune
     - precharge high after every change, for the same width at the new f0
     - retune bench: 1 kHz to 100 Hz with 10 ms, 10 Hz to 1 kHz with 1 ms,
       1 kHz to 10 kHz with 0.5 ms
   * - overload
     - vin back inside its range, then precharge high for 4 ms at
       f0 = 1 kHz; the loop's settling scales as 1 / f0
     - overload bench at f0 = 1 kHz
   * - release
     - any precharge fall from 1 ns to 100 us; a signal may be present
     - rows release_step (1 ns) and release_slow (1 us, 100 us)

The shortest pulses that passed are given in the design failures record,
section 1.44. Power-up at the 10 Hz setting needs the most, 30 ms at
ss_cold, because the loop must bring its outputs back into range, so the
rule carries a margin of 3.3 there and of 10 or more elsewhere. The guards
themselves settle within 0.1 ms after a retune. Below 10 Hz the rule is not
verified.

The pin drives a Schmitt trigger, and the controls of the switches reach
the gates in the order switch open, release dummy on, hold path on, each
1 to 4 ns after the one before, whatever the pin's edge. The stored error
is therefore the same for a fall of 1 ns, 1 us or 100 us, and a slow edge
with supply noise gives one release (section 14).

Each gate's switch and junctions return to its own guard node, so under a
sustained 100 mV tone the gates settle within about 1 mV of where precharge
left them. f0 then moves by +0.34 % (tt), +1.10 % (ss_cold) and -0.39 %
(ff_hot) for a tone at f0 = 1 kHz (rectify bench). At f0 = 10 Hz under a
50 Hz tone it moved by -0.27 % (tt), +0.30 % (ss_cold) and -0.77 % (ff_hot)
before the release pull-down was added. With it the figure is -0.27 % at
tt, and the leak sweep does not converge at ss_cold and ff_hot, so the row
is open (section 15).
A 100 us precharge pulse during a 50 mV tone at f0 = 1 kHz stores only the
guards' tracking error and the release step: f0 moves by -0.39 % and
-0.91 % at tt (swing bench, ``signoff sim signoff/khn.toml swing --corner
tt``, extracted core) when the pulse ends at the tone's peak and at its
zero crossing. Before precharge_driver the same runs gave -0.72 and -0.85 %
at ss_cold and -0.39 and -1.11 % at ff_hot. A refresh with a signal present
is therefore possible.

The guards follow their gates only while the replica on the resistor's
input stays above its follower's sink, and no follower can pull a guard
below vss. The table gives the largest hp amplitude at which every gate
stays within 7 mV of its guard (swing bench, amplitude in steps of 50 mV
to the first failure, then the 25 mV step below it) and the sustained vin range that
follows, that limit divided by 1.155, since hp peaks at 1.155 times vin
near 1.4 f0. The tt column comes from the swing bench on the present
design, and the ss_cold and ff_hot columns from the same loop in steps of
25 mV before precharge_driver was added, which gave the tt column too.

.. list-table:: Swing limits and sustained vin range (mV peak)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - hp limit at f0 = 1 kHz
     - 250
     - 175
     - 350
   * - sustained vin range at f0 = 1 kHz
     - 216
     - 152
     - 303
   * - hp limit at f0 = 10 kHz
     - 175
     - 100
     - 250
   * - sustained vin range at f0 = 10 kHz
     - 152
     - 87
     - 216
   * - f0 shift with a tone at the 1 kHz limit, gates settled (%)
     - +1.57
     - +2.96
     - -2.96

The last line comes from ``make rectify-limit``, the rectification bench
run once at each corner with the tone at that corner's limit, before
precharge_driver was added. A burst
beyond the range, up to the full 0.3 V, leaves the gates where they were
once it ends: each gate's mean after a 2 ms burst of 0.3 V at 10 kHz
differs from a run without the burst by 0.13 mV at most (row gate_hold).
After an overload, precharge is pulsed as the table above states.

6 Tuning
========

vtune sets f0 through the two gate_bias cells. In each, a stack of long
nfet_01v8 devices turns vtune into a subthreshold current, and two replicas
of the QFG unit carry sixteen times that current, one on the resistor's
input and one on vcm. Each replica's gate, one source-gate voltage of a
unit at that current below its source, is an end of the ladder whose taps
are the guard nodes, and precharge copies each guard onto its gate. The
tuning table of the present design is not yet made. Its end points, f0 at
vtune = 0 and at 0.9 V at each corner, are in section 4.

7 Responses
===========

The responses at tt with f0 tuned to 1 kHz come from ``signoff sim
sweeps/plots.toml plot_response`` on the extracted core (the earlier
design's run, search ended at 999.2 Hz, vtune = 0.5689 V). hp peaks at
+1.12 dB near 1.41 kHz, lp at +1.22 dB near 708 Hz, and bp is -0.04 dB at
1 kHz. At 100 kHz bp and lp level off at -35 and -71 dB, above the ideal
slopes, through the summing network's and the integrators' feedthrough.

.. image:: response.png

8 Distortion
============

The THD map is lp THD of the real-number model at tt (the earlier
design's run of ``make model-sweeps``, model characterised by ``signoff sim
sweeps/plots.toml model --corner tt_27c``) for tones of 25 to 200 mV
peak, with f0 at the transistors' 1 kHz setting. The transistors were run
at five of its points.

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
thd_points --corner tt_27c`` (the earlier design's run, tuned to 999.2 Hz
at vtune = 0.5689 V). The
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

The core measures 29,981 um^2 against a goal of 30,000 um^2. The two QFG
resistors sit over the OTA column on the left and
the common-centroid C_int array with its dummy ring on the right, all
inside one p+ guard ring. ``signoff run signoff/khn_core.toml`` finds zero
DRC errors in Magic and KLayout and an LVS match for khn_core,
qfg_resistor and miller_ota. The picture is made by ``make plots`` from
build/gds/khn_core.gds. Each resistor's four controls from precharge_driver
(close_b, open_pulse, dummy, hold) run on met2 lines of their own inside
the cell and on met1 tracks of their own in the core's channel, and reach
the core's left edge as pins. Their extracted coupling to any gate net is
0.07 fF at most (dummy, through MX's own contact).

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
     - -7.2 to 6.0
     - offset bench, extracted core
   * - Q at f0 = 1 kHz
     - 0.9 to 1.1
     - 0.967 to 1.039
     - q_mismatch bench, extracted core
   * - integrator 1 against 2, unity-gain frequency (%)
     - -2 to 2
     - 0.22 (tt), 0.20 (ss_cold), 0.25 (ff_hot)
     - core_match bench of signoff/khn_core.toml, extracted core, no
       mismatch samples
   * - each guard node from its own resistor's input, resistor 1 against 2 (mV)
     - -1 to 1
     - -0.70 to 0.65
     - guard_mismatch bench, gate 1's guards; gates 2 and 3 carry more of
       the integrators' offsets (sigma 0.49 and 0.75 mV, extracted core) and are
       printed, not judged

The offset row is judged at the vtune for f0 = 1 kHz. The offset bench also
prints lp - vref from operating points with precharge high at three
settings of vtune, in the same 30 samples. At vtune = 0.9 V the two
vcm-side replicas of gate_bias draw their stacks' current from vcm through
the buffer's output impedance, and the offset comes within 1.7 mV of the
limit there.

.. list-table:: lp offset from vref against vtune, tt, 30 samples (mV)
   :header-rows: 1

   * - vtune
     - mean
     - mean -3 sigma to mean +3 sigma
   * - 0
     - 0.03
     - -6.44 to 6.50
   * - 0.45 V
     - -0.01
     - -6.47 to 6.46
   * - 0.9 V
     - -11.80
     - -18.32 to -5.28

14 Precharge input
==================

precharge_driver is one cell for the filter, between the precharge pin and
the core. A Schmitt trigger with 1 um channels in its input stack takes the
pin, and a chain of long-channel stages makes four controls for all six
QFG gates: close_b (the switches' pull-ups), open_pulse (a pull-down that
opens each switch with its gate charge going to vss), dummy (the release
dummies) and hold (each switch's gate held on its own guard node). At the
pin's fall they switch in the order close_b and open_pulse, dummy, then
hold as open_pulse ends. At its rise hold and dummy fall before close_b
closes the switches. Every device that is off in either state has a
channel of 0.5 um or longer. The figures come from the precharge_driver
bench (schematic, loaded by the two resistors' control lines) and the
release_slow bench (extracted core).

.. list-table:: Precharge input
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - falling and rising thresholds (V)
     -
     - 0.485 / 1.174
     - 0.423 / 1.078
     - 0.539 / 1.281
   * - hysteresis (V)
     - at least 0.2
     - 0.689
     - 0.655
     - 0.742
   * - static current, pin high and low (nA)
     - at most 10 at tt, 100 elsewhere
     - 0.039 / 0.051
     - 0.032 / 0.043
     - 0.067 / 0.080
   * - edges of the controls, 10 to 90 % (ns)
     -
     - 0.8 to 2.4
     - 1.0 to 3.6
     - 0.8 to 1.8
   * - dummy after open_pulse, hold after dummy (ns)
     -
     - 1.8, 2.0
     - 2.6, 2.7
     - 1.4, 1.7
   * - releases for a 100 us fall with 10 mV of supply ripple
     - exactly 1
     - 1
     - 1
     - 1
   * - gate step, pin fall of 1 us (mV)
     - -0.5 to 0.5
     - -0.07 to +0.07
     - -0.07 to +0.07
     - -0.06 to +0.09
   * - gate step, pin fall of 100 us (mV)
     - -0.5 to 0.5
     - -0.07 to +0.07
     - -0.07 to +0.07
     - -0.06 to +0.09

The supply power with precharge high equals that in hold to five digits
(195 uW at tt, power bench), since the driver draws current only on an
edge.

15 Open items
=============

The items below are not met or not built yet. Each is listed in
signoff/pending.

.. list-table:: Open items
   :header-rows: 1

   * - Item
     - Figure
     - Status
   * - VDD rejection at 100 kHz, 30 dB (stretch)
     - 27.0 dB at worst (ss_cold), extracted core
     - missed, gates nothing, no attempt recorded yet
   * - datasheet sections 6 to 11 on the present design
     - no tuning table; sections 7 to 11 from the design before the guard
       nodes
     - made again on the whole macro's extraction
   * - the whole filter drawn as one macro
     - the summer, summing resistors, gate_bias, precharge_driver,
       cm_buffer and bias_mirror are schematics
     - not built yet
   * - f0 under a 100 mV tone at 50 Hz, f0 = 10 Hz (rectification_mains)
     - -0.27 % at tt; the leak sweep does not converge at ss_cold and ff_hot
     - not measured at two corners (design failures record, section 1.50)
   * - corner crossings with precharge_driver
     - crossings met before precharge_driver was added
     - not run again
   * - precharge sequencer (logic, its bench, flow and planted fault)
     - every pulse is issued by the system
     - not built yet
