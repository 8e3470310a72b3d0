* ==============================================================================
* fixture.spice   Whole filter with bench sources and loads
* ==============================================================================
* The deck that includes this file defines the supply vdd and the sources
* vref_src, vin_src, vtune_src and pre_src. Source impedances and output loads
* follow the datasheet's test conditions.

.include ../netlist/khn_filter.spice

xdut vdd 0 vin vref ibias vtune precharge lp bp hp vcm khn_filter

* ------------------------------------------------------------------------------
* Source impedances
* ------------------------------------------------------------------------------
rvin  vin_src   vin       1k
rvref vref_src  vref      10k
rvt   vtune_src vtune     10k
rpre  pre_src   precharge 100

* Bench current from its own source, so supply power excludes it
ibias 0 ibias {ibias}

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------
clp lp 0 1p
cbp bp 0 1p
chp hp 0 1p

* ------------------------------------------------------------------------------
* Operating-point guess
* ------------------------------------------------------------------------------
* The loop's DC is held only by the QFG resistors, whose gates follow the
* outputs through gate_bias, and ngspice's first operating point can settle
* on a false state with bp some 0.2 V high. Starting the three outputs at the
* reference finds the state that a transient from the supply ramp reaches.
.nodeset v(hp)={vref} v(bp)={vref} v(lp)={vref}
