==========================================
KHN Filter Sweeps Outside CI
==========================================

1 Corner crossings
==================

The shortest bench of each block was run once at the crossings of the
specification's ranges that the three sign-off corners leave out. The run
is ``make crossings`` (configuration ``sweeps/crossings.toml``), every block
as its schematic. No block stopped working and no row's limit was missed,
so no crossing was added as a row.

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
