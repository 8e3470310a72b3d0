# osstar KHN filter

osstar is a second-order Kerwin-Huelsman-Newcomb state-variable filter on
SKY130 for the biopotential channel of a wearable sensing chip. It gives
low-pass, band-pass and high-pass outputs with Q = 1. One tuning voltage
(0 to 0.9 V) sets f0 from below 10 Hz to above 10 kHz through
quasi-floating-gate (QFG) MOS resistors, three pfet_01v8 units in series in
weak inversion, each with its own capacitively averaged gate. Every
amplifier and the tuning are referred to a buffered common mode (vcm), not
to VDD. Each QFG gate's switch and junctions return to a guard node that
carries the gate's own ideal waveform, so a sustained signal does not move
the stored gate voltage. The precharge pin drives a Schmitt trigger and a
sequencer that open the switches before the release dummies and the hold
path engage, so any pin edge from 1 ns to 100 us releases the gates alike.

## 1 Block diagram

The summing amplifier and the two integrators form the state-variable loop.
The integrators and their QFG resistors are the core (khn_core).

```
  Summer                               Integrators (khn_core)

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
  precharge --> precharge_driver --> close_b, open_pulse, dummy and hold of
                                     every QFG gate's switch, dummy and hold path
```

## 2 Results

The table below comes from `signoff run signoff/khn.toml` in the
clean-clone CI run of commit 7758f86, on the drawn core: khn_core, with its
two qfg_resistor and two miller_ota cells, and the summer's miller_ota are
their Magic extraction (capacitance only), and the summing resistors, the
two gate_bias cells, precharge_driver, cm_buffer and bias_mirror are their
schematics with estimated wire loads. The corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C, passives high) and ff_hot (1.98 V, 70 C, passives
low). Offset and the mismatch rows are 30 fixed-seed samples at tt. Every
transient with released gates runs with reltol = 1e-6, abstol = 1e-15 and
chgtol = 1e-18.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| f0 at vtune = 0 (Hz) | at most 10 | 0.14 | 0.07 | 0.75 | met |
| f0 at vtune = 0.9 V (kHz) | at least 10 | 17.5 | 15.7 | 18.5 | met |
| Q at 100 Hz, 1 kHz, 10 kHz | 0.9 to 1.1 | 1.001 to 1.010 | 1.002 to 1.012 | 0.999 to 1.009 | met |
| VDD rejection at 1 kHz (dB) | at least 40 | 56.2 | 56.5 | 55.3 | met |
| lp THD, 100 mV at 1 kHz (%) | at most 1 | 0.44 | 0.74 | 0.53 | met |
| input noise, 1 Hz to 1 kHz (uV) | at most 150 | 42.7 | 40.0 | 46.6 | met |
| lp offset, mean and 3 sigma (mV) | -20 to 20 | -7.2 to 6.0 | | | met |
| supply power (uW) | at most 300 | 195 | | | met |
| LP, BP, HP gain at f0 from a supply ramp (dB) | -1 to 1 | 0.20, -0.04, -0.35 | 0.19, -0.03, -0.32 | 0.18, -0.05, -0.36 | met |
| least phase margin of the loops (deg) | at least 60 | 67.9 | 72.0 | 62.6 | met |
| model against transistors, f0 (%) | at most 5 | 0.02 | 0.10 | 0.01 | met |
| VDD rejection at 100 kHz (dB), stretch | at least 30 | 27.5 | 27.0 | 27.7 | missed |
| f0 at vtune = 0 (Hz), stretch | at most 1 | 0.14 | 0.07 | 0.75 | met |

The project adds rows of its own for the cases that the design reviews
found. They come from the same run.

| Project row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Q at 1 kHz, mean and 3 sigma | 0.9 to 1.1 | 0.967 to 1.039 | | | met |
| QFG resistor HD3, HD2 at 100 mV (%) | 2, 1 | 1.34, 0.33 | 1.05, 0.92 | 1.58, 0.37 | met |
| QFG gates against their guard nodes before release (mV) | -5 to 5 | within 0.001 | within 0.002 | within 0.001 | met |
| gate step at release, 1 ns pin fall, vtune = 0.9 V (mV) | -0.5 to 0.5 | -0.10 to 0.02 | -0.15 to 0.00 | -0.10 to 0.03 | met |
| gate step at release, 1 us and 100 us pin falls (mV) | -0.5 to 0.5 | -0.07 to 0.07 | -0.07 to 0.07 | -0.06 to 0.09 | met |
| precharge_driver static current (nA) | at most 10 at tt, 100 | 0.05 | 0.04 | 0.08 | met |
| precharge input hysteresis (V) | at least 0.2 | 0.69 | 0.66 | 0.74 | met |
| releases for a 100 us fall with 10 mV ripple | exactly 1 | 1 | 1 | 1 | met |
| cm_buffer output impedance, 1 and 10 kHz (kOhm) | at most 5 | 3.83 | 3.64 | 4.17 | met |
| gate change over a 0.3 V burst at 10 kHz, against no burst (mV) | -0.3 to 0.3 | -0.02 to 0.04 | -0.02 to 0.12 | -0.04 to 0.04 | met |
| f0 change after an overload and a precharge pulse (%) | -5 to 5 | within 0.004 | within 0.004 | within 0.004 | met |
| LP, BP, HP gain after a retune or power-up with the stated pulse (dB) | -1 to 1 | -0.40 to 0.38 | -0.42 to 0.34 | -0.39 to 0.42 | met |
| guard nodes, resistor 1 against 2, mean and 3 sigma (mV) | -1 to 1 | -0.70 to 0.65 | | | met |
| each gate less its guard, 100 mV at f0 / 10, f0, 20 f0 (mV) | at most 7 | 1.43 | 1.10 | 1.86 | met |
| f0 once the gates settle under a 100 mV tone at 1 kHz (%) | -5 to 5 | +0.34 | +1.10 | -0.39 | met |
| f0 once the gates settle under a 100 mV tone at 50 Hz, f0 = 10 Hz (%) | -5 to 5 | -0.27 | not measured | not measured | open |
| Q of the real-number model at 1 kHz | 0.9 to 1.1 | 1.009 | 1.009 | 1.009 | met |

The least phase margin covers the summer, both integrators, the
common-mode buffer and the sixteen replica loops of the two gate_bias cells
(62.6 degrees at worst, ff_hot, vtune = 0.9 V, precharge low). The loops inside the core are broken
in a probed copy of the core's schematic, with the extracted miller_ota and
qfg_resistor cells inside it. The f0 figures at vtune = 0 are bounded by
ngspice's gmin (1e-12 S across every junction), so they are upper bounds.
The rectification row at f0 = 10 Hz is open: since the release pull-down
was added to each switch's gate, its leak sweep does not converge at
ss_cold and ff_hot (signoff/pending, design failures record 1.50).

The swing bench prints the largest hp amplitude at which every gate follows
its guard within 7 mV, and the refresh figures, with no row, so the
sign-off run does not run it. `make sim` runs it at tt, and `signoff sim
signoff/khn.toml swing --corner tt,ss_cold,ff_hot` at every corner. Its
figures are in the datasheet, section 5.

The drawn cells are checked by `signoff run signoff/khn_core.toml`, which
ended in SIGNOFF PASS: zero DRC errors in Magic and KLayout and an LVS match
for each cell, and one row on each cell alone at the three corners.

| Cell | Size | Row on the cell's extraction | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| khn_core | 29,981 um^2 | integrator 1 against 2, unity-gain frequency (%) | -2 to 2 | 0.22 | 0.20 | 0.25 |
| qfg_resistor | 3,487 um^2 | HD2 at 100 mV (%) | at most 1 | 0.33 | 0.92 | 0.37 |
| miller_ota | 2,625 um^2 | phase margin into 5 pF (deg) | at least 60 | 72.2 | 80.7 | 61.3 |

The core measures 29,981 um^2 against its goal of 30,000 um^2. The layout
below is made by `make plots` from build/gds/khn_core.gds: the two QFG
resistors over the OTA column on the left, the common-centroid C_int array
with its dummy ring on the right, all inside one p+ guard ring. Each QFG
gate's switch group sits in a deep n-well tub of its own on that gate's
guard node, the six guard nodes reach the core's left edge on metal2 tracks
between vss shields, and the four precharge controls on met1 tracks of
their own. The picture predates the tubs and the controls and is made
again by `make plots`.

![khn_core layout](doc/khn_core_layout.png)

The real-number model (model/khn_model.sv, run in Icarus Verilog) takes
its parameters from block simulations that the model bench makes at each
corner, and its f0 agrees with the transistors' within 0.1 %. Its
precharge stores each guard node's value. Five planted faults are caught:
the release dummies gated from the opening pulse (row release_step), the
dummy control of precharge_driver taken from the pin's phase (row
release_slow), a C_int unit wired to the wrong integrator (LVS of the
core), one r_cm unit shorted, which the model's Q row shows, and two
ladder taps of gate_bias exchanged (row guard_tracking).

Each QFG gate returns through its switch and junctions to a guard node of
its own, a tap of a 1 MOhm ladder in gate_bias between two matched
replicas of the tuning law (one on the resistor's input, one on vcm). A
sustained tone therefore leaves the gates where precharge put them, and a
precharge pulse with a signal present stores only the guard's tracking
error (refresh figures of the swing bench, datasheet section 5). Every
transient with released gates runs with reltol = 1e-6, abstol = 1e-15 and
chgtol = 1e-18, so that ngspice's current residual does not charge the
floating gates; the gate_hold row shows it, and fails at -5.5 mV with
reltol = 1e-4. The operating rules, the sustained vin range against the
guards' swing limits, the offset against vtune and the precharge input's
characteristics are in the datasheet, doc/datasheet.rst, with the pins,
the characteristics at each corner, the THD map and the model. Its tuning
table is not yet made on the present design, and its sections 7 to 11
still come from the design before the guard nodes. The design records are
in doc/failures.rst, doc/design_review.rst and doc/sweeps.rst. The open
items are in `signoff/pending`.

There is no logic in this design yet, so it has no OpenROAD flow and no
logic bench.

`signoff run --release` was last run on both configurations at commit
0b8d4c3, before the guard nodes. It was not run again on this tree, so no
release verdict is recorded for it.

## 3 Use

The main job runs every bench of the filter at typical and prints its
figures and the table of rows:

    make sim

It exits non-zero while a row is missed at typical.

The project's tests and the sign-off of every configuration in `signoff/`:

    make check

Both need `signoff`, the project's sign-off command, on the PATH, with
ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog and the sky130A kit
under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending
list. `.ci/run` builds the netlists and the layout from source, runs both
commands' checks and prints the pending list. On this machine's 8 cores the
clean-clone run of commit 7758f86 from an empty HOME took 1946 s
(32.4 minutes), over the aim of 30 minutes: the tight tolerances of the
released-gate transients cost about twice the CPU time of the benches that
carry them. In that run signoff/khn.toml ended in SIGNOFF OPEN, with only
the rectification row at f0 = 10 Hz failing (on the pending list) and its
four planted faults caught, and signoff/khn_core.toml in SIGNOFF PASS; the
project's tests gave 111 passed, 0 failed. The release_slow figures above
come from a later run of that bench alone (``signoff sim signoff/khn.toml
release_slow``), after its 100 us case was found to run at the default
tolerances (design failures record 1.52).

The datasheet's plots are made outside CI, from runs whose tables stay in
build: `make plots-sim` (responses and noise), `make model-sweeps` (the
model's THD map) and `make plots` (the layout). The same targets also make
the tuning curves of the transistors and of the model at three
temperatures, which the datasheet leaves out until they are made on the
present design. The gnuplot targets install Debian's gnuplot-nox when it
is missing, and fail plainly when they cannot.

## 4 Repository

The project is laid out by view, one block a file.

| Folder | Contents |
|---|---|
| xschem | leaf schematics: miller_ota, qfg_resistor, precharge_driver, gate_bias, cm_buffer, bias_mirror |
| netlist | khn_core.spice and khn_filter.spice, the levels above the leaves |
| layout | Magic scripts of the drawn cells: qfg_resistor, miller_ota and khn_core |
| bench | one ngspice deck for each bench, and the shared fixture and tuning search |
| scripts | Tcl: phase margin from loop gains, the probed copy of the netlist, the rectification solve; the layout picture (KLayout, Python) |
| signoff | khn.toml, the locked khn.limits.toml, khn_core.toml and pending |
| sweeps | crossings.toml, the corner crossings run outside CI (`make crossings`), and plots.toml, the runs behind the datasheet's plots (`make plots-sim`, `make model-sweeps`) |
| model | real-number model, its testbench, its characterisation bench and its sweeps |
| doc | datasheet, design review record, design failures, sweeps, plots |
| tests | the project's own tests, their cases and the planted faults |
