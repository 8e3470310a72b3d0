==========================================
KHN Filter Sweeps Outside CI
==========================================

1 Corner crossings
==================

The shortest bench of each block was run once at the crossings of the
specification's ranges that the three sign-off corners leave out. The run
is ``make crossings`` (configuration ``sweeps/crossings.toml``). It was made
first with every block as its schematic and again once the core was drawn,
with khn_core, qfg_resistor and miller_ota as their extraction (capacitance
only) and the other blocks as schematics. The second run found one failure,
at ss_cold_low_passives: the function bench's tuning search missed a
crossing in its first interval and LP read -52 dB (design failures record,
1.20). The search was mended, the run was repeated and no row's limit was
then missed, so no crossing was added as a row.

Both runs predate the signal-referred gate bias, which replaced the
tuning generator by the two gate_bias cells and moved each switch onto its
gate's guard node. The figures of those runs below name vqfg where the
gates then returned. A third run on the guarded design is given at the end
of this section. It predates precharge_driver, and the crossings have not
been run again with it.

The corners of the run are listed below.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ss_cold_low_passives
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_hot_high_passives
     - ff
     - 1.98 V
     - 70 C
     - high

The figures of that run follow, each against the limit of the row that the
bench feeds.

.. list-table:: Crossing results (schematic)
   :header-rows: 1

   * - Figure
     - Limit
     - ff_hot_low
     - ss_cold_low_passives
     - ff_hot_high_passives
   * - f0 at vtune = 0 (Hz)
     - at most 10
     - 0.82
     - 0.35
     - 0.61
   * - f0 at vtune = 0.9 V (kHz)
     - at least 10
     - 35.1
     - 29.6
     - 27.4
   * - LP, BP, HP gain at f0 (dB)
     - -1 to 1
     - 0.35, -0.10, -0.63
     - 0.23, -0.08, -0.50
     - 0.40, -0.09, -0.63
   * - least phase margin of the four loops (deg)
     - at least 60
     - 67.3
     - 65.8
     - 71.4
   * - QFG HD3 / HD2 at 100 mV (%)
     - 2 / 1
     - 1.58 / 0.78
     - 1.01 / 0.41
     - 1.57 / 0.12
   * - cm_buffer output impedance at 1 and 10 kHz (kOhm)
     - at most 5
     - 4.24
     - 3.64
     - 4.17
   * - gates against vqfg before release (mV)
     - -5 to 5
     - within 0.002
     - within 0.002
     - within 0.002

The figures of the run on the extracted core follow, after the mended
search.

.. list-table:: Crossing results (extracted core)
   :header-rows: 1

   * - Figure
     - Limit
     - ff_hot_low
     - ss_cold_low_passives
     - ff_hot_high_passives
   * - f0 at vtune = 0 (Hz)
     - at most 10
     - 0.83
     - 0.37
     - 0.63
   * - f0 at vtune = 0.9 V (kHz)
     - at least 10
     - 33.4
     - 28.0
     - 26.4
   * - LP, BP and HP gain at f0, least and greatest (dB)
     - -1 to 1
     - -0.30, 0.19
     - -0.15, 0.00
     - -0.32, 0.23
   * - least phase margin, four loops and the tuning loop (deg)
     - at least 60
     - 67.1
     - 66.0
     - 71.4
   * - QFG HD3 / HD2 at 100 mV (%)
     - 2 / 1
     - 1.58 / 0.90
     - 1.04 / 0.51
     - 1.57 / 0.27
   * - cm_buffer output impedance at 1 and 10 kHz (kOhm)
     - at most 5
     - 4.24
     - 3.64
     - 4.17
   * - gates against vqfg before release (mV)
     - -5 to 5
     - within 0.002
     - within 0.002
     - within 0.002
   * - gate step at release, vtune = 0.9 V (mV)
     - -0.5 to 0.5
     - +0.06 to +0.12
     - 0.00 to +0.07
     - -0.08 to +0.02

The third run is ``make crossings`` on the guarded design before
precharge_driver (extracted core, loose tolerances as the benches then
had). Its only failure was the tune bench's operating point at vtune = 0 at
ss_cold_low_passives (design failures record, section 1.39), which was
mended and run again. Its figures follow.

.. list-table:: Crossing results with gate_bias (extracted core)
   :header-rows: 1

   * - Figure
     - Limit
     - ff_hot_low
     - ss_cold_low_passives
     - ff_hot_high_passives
   * - f0 at vtune = 0 (Hz)
     - at most 10
     - 0.82
     - 0.087
     - 0.59
   * - f0 at vtune = 0.9 V (kHz)
     - at least 10
     - 18.5
     - 19.9
     - 14.6
   * - LP, BP and HP gain at f0, least and greatest (dB)
     - -1 to 1
     - -0.33, 0.15
     - -0.26, 0.09
     - -0.33, 0.19
   * - least phase margin, amplifier and gate_bias loops (deg)
     - at least 60
     - 62.3
     - 68.4
     - 66.4
   * - QFG HD3 / HD2 at 100 mV (%)
     - 2 / 1
     - 1.58 / 0.37
     - 1.03 / 0.03
     - 1.57 / 0.43
   * - cm_buffer output impedance at 1 and 10 kHz (kOhm)
     - at most 5
     - 4.24
     - 3.64
     - 4.17
   * - gates against their guard nodes before release (mV)
     - -5 to 5
     - within 0.0013
     - within 0.0016
     - within 0.0008
   * - gate step at release, vtune = 0.9 V (mV)
     - -0.5 to 0.5
     - +0.01 to +0.13
     - -0.03 to +0.14
     - -0.06 to +0.02
