# osstar KHN filter

osstar is a second-order Kerwin-Huelsman-Newcomb state-variable filter on
SKY130 for the biopotential channel of a wearable sensing chip. It gives
low-pass, band-pass and high-pass outputs with Q = 1. One tuning voltage
(0 to 0.9 V) sets f0 from below 10 Hz to above 10 kHz through
quasi-floating-gate (QFG) MOS resistors, three pfet_01v8 units in series in
weak inversion, each with its own capacitively averaged gate. Every
amplifier and the tuning are referred to a buffered common mode (vcm), not
to VDD.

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

  vref  --> cm_buffer      --> vcm    every (+) input, r_cm, tuning replica
  vtune --> tune_generator --> vqfg   QFG gates through the precharge switches
  ibias --> bias_mirror    --> 1 uA to each amplifier and to the tuning
```

## 2 Results

The table below comes from `signoff run signoff/khn.toml`, every block as
its schematic (no layout is drawn yet), at tt (1.8 V, 27 C), ss_cold
(1.62 V, 0 C, passives high) and ff_hot (1.98 V, 70 C, passives low).
Offset and Q under mismatch are 30 fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| f0 at vtune = 0 (Hz) | at most 10 | 0.33 | 0.27 | 0.78 | met |
| f0 at vtune = 0.9 V (kHz) | at least 10 | 29.3 | 23.1 | 35.1 | met |
| Q at 100 Hz, 1 kHz, 10 kHz | 0.9 to 1.1 | 0.999 to 1.008 | 1.000 to 1.010 | 0.997 to 1.005 | met |
| VDD rejection at 1 kHz (dB) | at least 40 | 59.5 | 59.7 | 58.7 | met |
| lp THD, 100 mV at 1 kHz (%) | at most 1 | 0.39 | 0.38 | 0.72 | met |
| input noise, 1 Hz to 1 kHz (uV) | at most 150 | 43.1 | 40.3 | 47.3 | met |
| lp offset, mean and 3 sigma (mV) | -20 to 20 | -7.1 to 7.5 | | | met |
| supply power (uW) | at most 300 | 186 | | | met |
| LP, BP, HP gain at f0 from a supply ramp (dB) | -1 to 1 | 0.42, -0.10, -0.61 | 0.22, -0.05, -0.39 | 0.42, -0.12, -0.73 | met |
| least phase margin of the four loops (deg) | at least 60 | 68.8 | 69.1 | 67.3 | met |
| model against transistors, f0 (%) | at most 5 | | | | not built |
| VDD rejection at 100 kHz (dB), stretch | at least 30 | 28.2 | 27.8 | 28.4 | missed |
| f0 at vtune = 0 (Hz), stretch | at most 1 | 0.33 | 0.27 | 0.78 | met |

The project adds rows of its own for the cases that the design review found.
They come from the same run.

| Project row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Q at 1 kHz, mean and 3 sigma | 0.9 to 1.1 | 0.954 to 1.048 | | | met |
| QFG resistor HD3, HD2 at 100 mV (%) | 2, 1 | 1.33, 0.17 | 1.03, 0.34 | 1.57, 0.78 | met |
| QFG gates against vqfg before release (mV) | -5 to 5 | within 0.002 | within 0.002 | within 0.002 | met |
| cm_buffer output impedance, 1 and 10 kHz (kOhm) | at most 5 | 3.83 | 3.64 | 4.17 | met |
| f0 once the gates settle under a 100 mV tone (%) | -5 to 5 | -2.0 | -19.8 | +1.7 | missed at ss_cold |

The f0 figures at vtune = 0 are bounded by ngspice's gmin (1e-12 S across
every junction), so they are upper bounds. The open items are listed in
`signoff/pending`.

## 3 Use

The main job runs every bench of the filter at typical and prints its
figures:

    make sim

The project's tests and the sign-off of every configuration in `signoff/`:

    make check

Both need `signoff`, the project's sign-off command, on the PATH, with
ngspice, xschem and the sky130A kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

## 4 Repository

The project is laid out by view, one block a file.

| Folder | Contents |
|---|---|
| xschem | leaf schematics: miller_ota, qfg_resistor, tune_generator, cm_buffer, bias_mirror |
| netlist | khn_core.spice and khn_filter.spice, the levels above the leaves |
| bench | one ngspice deck for each bench, and the shared fixture and tuning search |
| scripts | Tcl: phase margin from loop gains, the probed copy of the netlist |
| signoff | khn.toml, the locked khn.limits.toml, and pending |
| doc | design review record and design failures |
| tests | the project's own tests, their cases and fixtures |
