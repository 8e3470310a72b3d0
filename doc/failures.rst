==========================================
KHN Filter Design Failures
==========================================

1 Record
========

Each design failure met on the way is kept here with its cause and its fix,
in the order in which it was met. None of the figures comes from a model.
Up to 1.14 they are from the schematic; from 1.15 on, each says whether it
came from the schematic or from the extracted layout (capacitance only).
Each names its run: a bench of a sign-off configuration, or a block run of
one cell in a deck outside it.

1.1 bias_mirror diode on a dangling net
---------------------------------------

The gate of the PMOS diode MP0 was labelled with a net name that nothing
else used, so the mirror had no diode and xschem exited with code 10 while
still writing a netlist. The label was corrected, and the Makefile now stops
when xschem fails.

1.2 Bench source read as an unknown element
-------------------------------------------

The precharge source was named pre_src. ngspice takes the first letter as
the element type, so the decks stopped with "Unable to find definition of
model". The source is now vpre.

1.3 Common-mode buffer margin from its closed-loop response
------------------------------------------------------------

The buffer's loop is closed inside its cell, and its loop gain was first
taken as H / (1 - H) from vref to vcm. In block runs of cm_buffer at tt
this read 80 degrees where double injection at the gate of the inverting
input reads 69, because the input
pair's capacitances carry vref forward to the output near crossover. The
stability bench now breaks that gate in a copy of the netlist generated
from the schematic and closes it through a Tian probe.

1.4 miller_ota input pair near triode at ss_cold
------------------------------------------------

With pfet_01v8 loads the mirror's Vsg was about 1.2 V at ss_cold, leaving
0.2 V across the input pair. Its gate-drain capacitance grew and coupled the
diode node, which follows VDD, into the integrator's summing node. The
integrator's VDD-to-output gain at 1 kHz was -48 dB (block run of
miller_ota as an integrator at ss_cold). The three PMOS devices are now
pfet_01v8_lvt, which gives -61 dB at the cost of some offset.

1.5 QFG swing sweep at a fixed bias
-----------------------------------

With vqfg fixed at the tt value for 1 kHz, the qfg_swing bench at ss_cold
found the resistor at 296 MOhm instead of 32 MOhm and HD3 read 2.06 %. The bench now finds vqfg for
32 MOhm at each corner. Trapezoidal integration also left ringing in the
source currents that raised HD3 from 1.3 % to 2.3 %, so the bench uses Gear
integration.

1.6 Transconductor sizes without a model
----------------------------------------

The kit has no nfet_01v8 model beyond L = 20 um, and the ss model stops with
a negative Pclm at W = 0.42 um. The transconductor is four W = 0.5 um,
L = 20 um devices in series.

1.7 Precharge switch length
---------------------------

In block runs of qfg_resistor at tt, with L = 1 um the switch shifted the
gates by -2.4 mV at release, which puts R about 7 % low. L = 0.5 um gives
-0.8 to -1.3 mV over the three corners. A longer switch barely
lowers its leakage.

1.8 Gate drift under a sustained tone
-------------------------------------

After release, a sustained signal is rectified by the leak onto each QFG
gate. The precharge switch's n+/p-well junction and its channel both
conduct far more when the gate dips below vqfg than when it rises above it,
so over minutes to hours the gate settles higher and f0 falls. The rectify
bench finds the settled shift of each gate from its swing in the whole
filter (100 mV peak at f0 = 1 kHz) and from a sweep of the gate leak with
gmin at 1e-18 S. Three attempts are recorded:

1. A complementary dummy pfet (always off, p+ on the gate, n-well on vqfg)
   puts a junction of the opposite sense in parallel. Without it the mean
   gate shift for a 70 mV peak is +27 to +34 mV (leak sweep of the switch
   alone at the three corners, at the 1 kHz bias). With it the rectify bench
   gives f0 -2.0 % at tt and +1.7 % at ff_hot, but -19.8 % at ss_cold. The
   two junctions do not track over temperature, and below about
   vqfg = 0.2 V the switch's channel leak adds to its junction. The dummy is
   kept.
2. A mirror-image nfet with its p-well on the gate did no better at low
   vqfg, and adds a p-well to deep n-well junction on the gate.
3. A thick-oxide switch (nfet_g5v0d10v5) leaks more, not less, at this
   bias: 408 fA against 53 fA at 120 mV below vqfg (leak sweep at tt,
   vqfg = 0.2 V), which leaves a 22 mV shift.

Two further trials, leak sweeps with a 70 mV peak, did not close it. A
stack of two switches cut the shift
at ss_cold only from 13.1 to 10.5 mV, because at vqfg = 0.19 V the n+/p-well
junction still outweighs the dummy's p+/n-well junction fourfold at 0 C,
while the two balance at 27 C and 70 C. Widening the dummy to 2.9 um brings
ss_cold to +4.5 mV but moves ff_hot to -9.6 mV. A leak that is odd in
(gate - vqfg) over vqfg and temperature would need its own bias loop. The
row stays pending at ss_cold.

1.9 f0 moves at release and with level
--------------------------------------

The AC search for vtune sees the gates at vqfg. After release the switch's
charge leaves them about 1 mV low, which raises f0 by about 3 % (copies of
the function deck at tt with the gates probed and the release and tone
varied). The QFG resistor's large-signal resistance also falls with swing:
against a 2 mV peak, by 3 % at 20 mV, 5.3 % at 40 mV and 10 % at 100 mV (the
qfg_swing deck at tt with its amplitude changed, gates released). Four times
the averaging capacitance left this unchanged, so it comes from the units
themselves in the kit's model, not from the gate's own capacitance. In the
function bench the two raise f0 by about 6 % over the AC search, so HP reads
about 1 dB below LP at 1 kHz. Before Q was centred (1.11) HP read -0.94 dB
at ff_hot against the -1 dB limit. The release step is mended by the release
dummies of 1.13. The level dependence is not mended.

1.10 vqfg creeps at vtune = 0
-----------------------------

At vtune = 0 the tuning generator's loop runs on picoamperes, so vqfg is
still rising tens of milliseconds after the supply ramp (12 mV in the 100 us
after release, precharge bench at tt). The gates hold whatever vqfg was at
release. The precharge bench judges the gates just before release and prints
the drift. At the low end of the range precharge must stay high until vqfg
has settled.

1.11 Q 2.5 % low at every corner
--------------------------------

With r_bp = 600 kOhm and r_cm = 300 kOhm, Q read 0.973 to 0.985 at all three
corners in signoff run, from the C_a feedthrough across each QFG resistor
and the buffer's output impedance. A 22.7 kOhm trim piece in r_bp centres Q
at 0.997 to 1.010 and lifts the function bench's worst gain from -0.94 dB to
-0.73 dB.

1.12 miller_ota against its budget
----------------------------------

Block runs of miller_ota alone, outside the sign-off configuration, give a
random offset sigma of 0.66 mV over 100 fixed seeds at tt, against the
0.5 mV of the offset budget, because the pfet_01v8_lvt load (1.4) adds about
0.45 mV to the input pair's 0.47 mV. A longer load lowers it slowly and costs
the summer's phase margin at ff_hot. With the 200 kOhm summing load its DC
gain is 74 to 76 dB, short of the 80 dB aimed at. Neither is a row: the
offset row is met with a 3-sigma figure of 7.5 mV against 20 mV, and Q and
the gains at f0 are met at every corner.

1.13 Release dummies against the leak pair
------------------------------------------

Each gate now has a release dummy, an nfet_01v8 of W = 0.42 um and
L = 0.25 um with its drain and source on the gate, driven by the inverse of
precharge. It takes back the switch's charge at release: the gate step at
vtune = 0.9 V went from -1.2 mV to +0.05 to +0.13 mV at the three corners
(precharge bench, schematic), and the function bench's gains at tt from +0.42 and
-0.61 dB (LP and HP) to +0.16 and -0.27 dB. The dummy's drain and source put
two more n+/p-well junctions on the gate, so the rectification case went
from -2.0 % to -15.0 % at tt. Widening the always-off pfet rebalances the
pair. Rectify bench runs on copies of the project with the pfet's width
changed gave the figures below.

.. list-table:: Rectification against the pfet width (rectify bench, schematic)
   :header-rows: 1

   * - W (um)
     - tt (%)
     - ff_hot (%)
     - ss_cold (%)
   * - 3.0
     - -2.5
     - -0.4
     - -12.7
   * - 3.5
     - -0.6
     - +1.3
     - -10.9
   * - 4.0
     - +1.0
     - +2.8
     - -9.1

W = 3.5 um is used. ss_cold stays outside the 5 % of the row.

1.14 Rectification solve at the ends of its sweep
-------------------------------------------------

The rectify bench stopped with "gate voltage -0.2500 V is outside the leak
sweep" or "the mean leak current does not change sign" for some pfet widths.
Two causes were found. The solve's bracket put the swing's lowest point on
the first voltage of the leak table, and rounding could land it just below.
The bracket now stays 1 nV inside the table. With gmin at 1e-18 S one point
of the DC leak sweep did not converge and ngspice kept it as -0.33 uA, which
swamped the mean. The leak deck now allows 500 iterations a point, and a
sweep point that does not converge voids that sweep. Both cases are tests of
the script. On the extracted core such points came back at ss_cold and then
at tt, at points that moved with every change of the stepping options. The
sweep is now repeated at the next gmin of a fixed list (1e-17, 3e-18, 3e-17
and 1e-18 S) until one run has no failed point, and the run is void if none
has. At ss_cold 1e-16 S moved the leak by under 3 % against 1e-18 S. The
bench prints the gmin that it used (rect_gmin_s).

1.15 vdd shorted to bp through the upper OTA's Cc
-------------------------------------------------

The first drawn core joined each resistor's vdd pin to the upper OTA's vdd
rail with a via stack placed on the rail. The OTA's Cc units lie just under
that rail, so the stack's metal3 touched their bottom plates (bp), and LVS
of the core reported the ports vdd and bp as shorted. vdd now leaves metal3
above the x1 track in the channel, comes down on metal2 and meets the rail
on metal1 from above. A first version of that route kept metal3 1.2 um from
the Cc plates, which broke the MIM spacing rules capm.11 (Magic) and
capm.2b_a (KLayout).

1.16 HD2 null on the extracted resistor
---------------------------------------

With 4 and 11 C_a units, as set on the schematic, the swing sweep on the
extracted resistor gave HD2 of 0.66 % at tt and 1.25 % at ss_cold, against
0.26 and 0.34 % on the schematic. The extraction adds about 5 fF from each
gate to AC ground, mostly top-plate fringe at the edges of the blocks, and
3.6 fF to each C_a unit (below). Copies of the extracted run with units
removed gave, at tt, ss_cold and ff_hot, 0.22, 0.31 and 0.86 % with ten
B-side units and 0.66, 1.23 and 0.27 % with eleven. Ten units are drawn,
with the centre of each block left empty so that the B units' centroid stays
on the A units' one. The qfg_swing bench on the new extraction gives 0.25,
0.30 and 0.91 %.

1.17 Extracted MIM units carry their own overlap
------------------------------------------------

Magic reports the metal4 top plate over the metal3 bottom plate of every
MIM unit as a wiring capacitance (about 84 aF/um^2), beside the MIM device
itself. That adds about 4.8 % to Cc (105 fF from nz to out), about 3.6 fF to
each 5 um C_a unit and about 4 % to C_int. The capm plate lies between the
two, so this is probably counted twice. The figures of the extracted core
include it, and nothing in the design compensates for it.

1.18 Junction of the release dummy on the extraction
----------------------------------------------------

Each release dummy has its drain and source on the same gate net, and the
extraction assigns the node's whole diffusion to one of its terminals: 0.61
um^2 and 7.1 um of n+ junction on each gate where 0.37 um^2 and 4.3 um are
drawn. The rectify bench on the extracted core therefore sees more n+ leak
than the layout has. Its figures moved from -0.6, -10.9 and +1.3 % (tt,
ss_cold, ff_hot on the schematic) to -9.0, -16.1 and -6.4 %, and this excess
n+ is one cause; how much of the move it explains was not separated. The
pfet of the leak pair is left at the width that balances the drawn
junctions.

1.19 Operating point fallback in the stability bench
----------------------------------------------------

In the stability bench on the extracted core at ss_cold, one step of the
bisection for the 10 Hz setting (vtune near its low end) did not converge
by gmin or source stepping, and ngspice used its transient operating point. That step's f0 is only used to steer the search,
which ends at 10.02 Hz, and the margins are taken after it. The case is not
mended.

1.20 Tuning search blind to a crossing in its first interval
------------------------------------------------------------

At the crossing ss_cold_low_passives (make crossings, extracted core) the
function bench read LP at -52 dB. Its AC search for the 1 kHz setting never
found f0: at the first setting (vtune = 0.45 V) f0 was 33.7 Hz, inside the
first interval of the 33.3 Hz to 30 kHz sweep, and ngspice's "meas when"
without a crossing count reports such a crossing as out of interval. The
search then read the sweep's first point as "f0 above the sweep" and walked
down to the sweep's edge. Every search now asks for cross=1, and every bench
that tunes stops when its search ended more than 1 % from the target, as
the overload, retune and stability benches already did.

1.21 VDD rejection lost in the drawn OTA
----------------------------------------

The first full run on the extracted core gave 48.9 dB of VDD rejection at
1 kHz (ff_hot) where the schematic gives 56.3 dB. Copies of the psrr run
with classes of extracted capacitors removed showed the cause: the OTA's
input buses ran beside and over the mirror's nets, with inn (the
integrator's summing node) 5.7 fF from d1 and 3.2 fF from n1, and inp
6.6 fF from n1. d1 follows vdd through the diode, so each fF carries supply
ripple into the integrator. The inputs now run between vss shields in
metal2, the gates are covered by vss planes, a vss poly line separates the
pair's gates from the mirror's, and the pair's contacts are shortened so the
n1, tail and d1 buses cross the inputs where the shields are. Each input
couples 0.13 fF or less to d1 and n1, and the rejection is 55.1 dB at
ff_hot. About 0.9 dB of the remaining gap is the core's own wiring: x1's
metal5 track runs over the vqfg and precharge tracks (1.3 and 0.6 fF).

1.22 First benches of the drawn core
------------------------------------

The core's own row first ran in the whole filter, with tune_generator,
cm_buffer and bias_mirror as schematics. The analog configuration refuses a
row whose deck holds blocks with no layout, so the bench now closes the core
with a summer of the filter's parts and bench sources for vcm, vqfg and the
bias currents. The first planted circuit fault changed only the schematic of
qfg_resistor. Once the resistor was simulated as its extraction the fault
no longer reached the precharge bench, and the run failed on a missing
probe instead of on the row. The fault now patches the schematic and the
layout script alike, as a designer's slip in both views would.

1.23 Model f0 without the core's wiring
---------------------------------------

The first model bench took C_int from the kit's MIM units alone and read
f0 2.9 % high at tt on the extracted core, against 1.6 % low on the
schematic. The extracted core holds 0.24 pF of wiring between x1 and bp
beside its 4.98 pF of units, which lowers the transistors' f0 by 4.6 %. The
bench now sums every capacitor between x1 and bp of the core that it
simulates, so the extraction's wiring is part of C_int.

1.24 Model R0 between grid points
---------------------------------

With ln R0 interpolated on a straight line between the 50 mV points of the
tuning grid, the model read f0 1.6 % low at 1 kHz on the schematic, because
ln R0 bends by about 0.13 a step squared there. A Catmull-Rom cubic through
the four nearest points brings the error to 0.08 % at tt, and to within 1 %
from 10 Hz to 28 kHz.

1.25 Tone amplitude with the common mode in the window
------------------------------------------------------

The model's tone amplitude was a single-bin transform of the raw samples.
When the window fell up to a step short of whole periods, the 0.9 V common
mode leaked into the bin at about 1 % of a 10 mV tone, and an ideal model
of f0 = 1000 Hz read 990 Hz. A test with a window a step short caught it,
and the mean is now taken out before the transform. The same tests caught
an integer division in the crossing search, which put the crossing on the
lower tone whenever both ratios were whole numbers.

1.26 Icarus and a declaration inside a loop
-------------------------------------------

vvp ended in a segmentation fault before its first step while a real
variable was declared inside the body of a for loop in an automatic
function. The declarations now stand at the top of the function.

1.27 Model THD below 100 mV and off f0
--------------------------------------

At tt the model's lp THD matches the transistors near f0 at 100 and
200 mV (0.33 against 0.41 %, 0.83 against 0.85 %) but reads 0.07 % at
50 mV where the transistors give 0.31 %, and 2.5 to 4.5 times low at 500 Hz
and 2 kHz. Below 50 mV the transistors' THD falls about as the amplitude
(0.19 % at 25 mV, 0.09 % at 10 mV), and a 0.2 us step changes it by under
0.3 %, so it is the resistor's even-order term near zero swing and not the
transient's own floor. The swing table, read from a +/-0.3 V triangle on a
50 mV grid and normalised to its slope at +/-50 mV, holds that term 2.5
times too small. It is recorded as a limit of the model in the datasheet,
and the THD row stays on the transistors.

1.28 Anti-series leak on each gate (fourth attempt)
---------------------------------------------------

A leak of two equal devices in anti-series between each gate and vqfg was
tried on a copy of the schematic, sized from the existing junctions' leak
under the 0 C gate swing (71 to 77 mV peak). At ss_cold the junctions give
4.9e-15 S at zero and 1.6e-14 S under the swing, so a -5 % drift needs a
pair of about 3e-13 S small-signal conductance. The candidates failed as
follows (leak sweeps at ss_cold, schematic):

1. Two diode_pw2nd_05v5 back to back on one p-well: ngspice finds the
   common node singular at every gmin, beside fA junctions.
2. An off pfet on a floating n-well: 3e-16 S, a thousand times short, and
   not odd (+8.3e-17 against -1.1e-17 A at +/-0.1 V).
3. An nfet on a floating body with its gate on vss: not odd (-1.95e-14
   against +1.9e-15 A at +/-0.1 V).
4. An nfet with its gate on its own p-well in deep n-well (W = 2 um,
   L = 0.5 um a gate): odd in DC (-4.63e-13 against +4.61e-13 A at
   +/-0.1 V for W/L = 80), but the rectify bench's leak sweep did not
   converge at any gmin of its list (447 of 501 points failed at ss_cold,
   201 at tt), so it gave no figure.

The pair also fails in principle at 1 kHz. Its common node is held by fA
currents, with a time constant of seconds at ss_cold, so it follows the
gate only by capacitive division, and the pair is odd only if that node
carries exactly half of the gate's swing. An AC run of one device gave
0.54 of the swing (0.24 with an estimated 5 fF from the p-well to the deep
n-well), and an estimate with exponential elements gives about 3 mV and
18 mV of rectification for the two, against a budget of 1.7 mV. A DC leak
sweep cannot see this. At ff_hot a pair that dominated the junctions would
need about 7e-10 S, which puts the gate's coupling corner near 90 Hz,
above the 10 Hz end of the tuning range. The row stays pending. The tub
driven by a follower of the gates' mean is the approach left.

The trial also found that the rectify bench cannot run on the schematic
(``--schematic``): its gate probes name the extracted core's flat nets
(xdut.xcore.xr1_g1), which a schematic netlist does not have, so ngspice
stops on the first probe. The schematic figures of 1.13 (-0.6, -10.9 and
+1.3 %) predate the flat probes; the trial's copy, with the probes chosen
from the netlist, gave -0.7, -11.0 and +1.3 %. The sign-off runs the bench
on the extracted core only, where it measures.

1.29 Guard drops of resistor 2 at the OTA's Cc plates
-----------------------------------------------------

The six guard nodes of the core leave on metal4 tracks in the channel above
the OTA column, each dropping to its track on metal3 from its pin under the
tub. Resistor 2's tracks were first placed 0.6 to 2.4 um above the upper
OTA, since only they pass under the x1 stack in the gap. Their drops then
came within 1.0 um of the OTA's Cc plates, which broke capm.11 (Magic) and
capm.2b_a (KLayout). The tracks now lie 1.0 to 2.8 um above the OTA, which
keeps each drop 1.4 um from the plates and every track clear of the x1
stack.

1.30 HD2 null with three tubs
-----------------------------

With the switch, the dummies and their wells on each gate's own guard node,
the qfg_swing bench of signoff/khn_core.toml on the first extraction of the
new cell gave HD2 of 0.58, 0.03 and 1.20 % at tt, ss_cold and ff_hot with
ten B-side C_a units, which missed the 1 % row at ff_hot. Copies of that
run separate two causes, either of which alone moves ff_hot from 0.9 % to
about 1.2 %. With the guard sources held at their DC level and the hold
pull-downs returned to vss instead of the guard nodes, the cell gives 0.25,
0.30 and 0.90 %, as the single tub did (1.16). Holding the switch's gate on
its guard node instead of vss gives 1.16 % at ff_hot, and the guards'
waveform on the junctions with the pull-downs on vss gives 1.19 %. Further
copies with C_a units added or removed gave the figures below.

.. list-table:: HD2 against the C_a counts (qfg_swing, extracted resistor)
   :header-rows: 1

   * - A units
     - B units
     - tt (%)
     - ss_cold (%)
     - ff_hot (%)
   * - 4
     - 9
     - 1.58
     - 1.09
     - 2.10
   * - 4
     - 10
     - 0.58
     - 0.03
     - 1.20
   * - 4
     - 11
     - 0.31
     - 0.91
     - 0.39
   * - 3
     - 9
     - 0.21
     - 0.89
     - 0.57
   * - 2
     - 7
     - 0.05
     - 0.85
     - 0.83

Eleven B-side units are drawn, which fills the centre of each block and
keeps the B units' centroid on that of the A units. The drawn cell gives
0.34, 0.94 and 0.36 %, and 0.33, 0.93 and 0.37 % once the release dummies
are 0.18 um long. From ten to eleven units the ss_cold figure rises and the
ff_hot one falls, and none of the counts tried brings both below 0.8 %.

1.31 Release step on the extracted core
---------------------------------------

The release_step row of signoff/khn.toml missed at every corner on the
extracted core, with a common step of +0.28 to +0.74 mV and gate 3 of
resistor 2 at -0.22 to -0.37 mV. Copies of the precharge deck at tt, run on
the extraction with chosen coupling capacitors moved to vss, separated the
causes. The outlier came from the met4 guard tracks of resistor 2, which ran
beside and over the precharge line for their whole length (1.31 fF from
r2vg3 to precharge). With every coupling of the guard tracks to other nets
moved to vss, the six gates read +0.63 to +0.90 mV. Of that common step,
about 0.3 mV came from precharge_b into the guard nodes and 0.2 mV from
precharge_b into the switch gates (1.3 fF, their met2 lines side by side
across the tubs). Both keep the guard high or the switch on while MH dumps
the switch gate's charge into the guard, which lifts it by some 100 mV for
tens of ns. The remainder, +0.26 to +0.36 mV with every local coupling moved
to vss as well, follows the speed of the switch gate's fall, which the
extracted load on precharge_b slows.

The channel under the resistors was redrawn. Each guard node runs on a met2
track between vss shields, under a vss plane on met4, from the left edge to
one common end, so the six guard nets carry 49.6 to 50.5 fF each and less
than 0.1 fF to one another. The precharge line runs above the tracks and x1
over the plane, and the channel grows from 7.0 to 8.7 um (29,121 to 29,576
um^2). In the cell, precharge stops at the inverter and the vdd line lies
between the switch gate line and precharge_b, which brings the switch
gate's coupling to precharge_b from 1.3 to 0.27 fF. MS is 0.67 um long
instead of 0.5 um, MX 0.15 um (the kit's minimum) instead of 0.18 um, and
MU 0.5 um instead of 0.15 um (1.32). The shorter dummy also lowers qfg_hd2
to 0.33, 0.92 and 0.36 %. The planted fault release_dummy_on_precharge then
tied the dummies' gates to no metal in the layout, and its layout hunk now
draws the precharge line back over the tubs.

The table below gives each gate's step (precharge bench, extracted core).

.. list-table:: Release step before and after the rework (mV)
   :header-rows: 1

   * - Corner
     - Layout
     - r1 g1
     - r1 g2
     - r1 g3
     - r2 g1
     - r2 g2
     - r2 g3
   * - tt
     - before
     - 0.593
     - 0.511
     - 0.496
     - 0.494
     - 0.412
     - -0.310
   * - tt
     - after
     - -0.036
     - 0.045
     - 0.094
     - 0.012
     - 0.027
     - 0.067
   * - ss_cold
     - before
     - 0.409
     - 0.362
     - 0.382
     - 0.320
     - 0.277
     - -0.370
   * - ss_cold
     - after
     - -0.098
     - 0.008
     - 0.083
     - -0.065
     - -0.012
     - 0.060
   * - ff_hot
     - before
     - 0.744
     - 0.653
     - 0.626
     - 0.615
     - 0.536
     - -0.220
   * - ff_hot
     - after
     - -0.077
     - -0.008
     - 0.068
     - -0.027
     - -0.019
     - 0.034

1.32 Pull-up leak into the guard taps
-------------------------------------

In the same precharge runs at ff_hot, every guard node stood 2.2 to 4.9 mV
higher 10 us after release than before it (guard_drift_mv 3.57 mV) and
stayed there, while the released gates kept their level. In hold MU is off
with the supply across it, and its off current flows through MH into the
guard's ladder tap. A DC run of the device alone at ff_hot gives 13 nA for
W = 0.84 um and L = 0.15 um, and about 2 pA, set by the junctions, from
L = 0.3 um up. MU is now 0.5 um long, and the guard drift at ff_hot is
0.05 mV. The longer pull-up adds 0.1 to 0.2 mV to the release step, which
the length of MS takes up.

1.33 DRC of the longer switch and the new channel
-------------------------------------------------

The rework of 1.31 met five DRC failures on the way. An MS of 0.75 um put
its p+ ring on the tub ring's n-well (nwell.5a, 7 in Magic), so the tub's
left edge now follows the drawn MS. A tub sized for the longest MS, with MD
following MX, left a gap of less than 1.27 um between MD's n-well and the
ring (nwell.2a, hvi.5). The tub now follows the drawn MS and MX, and only
the pull-up and the pins right of the last tub stand where an MS of 1 um
and an MX of 0.3 um would put them, so neither length moves a pin. The
core's vdd and precharge drops, 0.07 um off the cell's pins, formed met3
notches at their new landing pads (met3.2) and are now aligned to them.
The via3 pads that tie the met4 plane to the bottom shield were under the
met3 minimum area (met3.6) and are 0.64 by 0.4 um. The plane came within
0.3 um of the x1 stack's met4 pad, where wide met4 needs 0.4 um (met4.5b in
Magic, m4.5ab in KLayout), so the stack sits higher in the gap.

1.34 Leak sweep of rectify_mains with the longer pull-up
--------------------------------------------------------

With MU at 0.5 um, the rectify bench (extracted core) gives f0 shifts of
+0.34, +1.09 and -0.38 % at tt, ss_cold and ff_hot, against +0.25, +1.10
and -7.24 % before, since the guards no longer carry the pull-up's leak.
rectify_mains gives -0.77 % at ff_hot (-5.93 % before), but at tt and
ss_cold the leak sweep of gate 1 fails at every gmin of its list, so the
row is not measured there. Two to seven of its 8241 DC points fail to
converge for any pull-up longer than 0.15 um (0.3, 0.5 and 1 um tried), and
none with 0.15 um. The failures stay at gmin 1e-16 and 3e-16 S and with
node sets on the switch gates, the inner nodes or precharge_b. The pull-up
stays at 0.5 um, and the sweep's convergence is open.

1.35 False operating point with the guard nodes
-----------------------------------------------

With gate_bias in the filter, ngspice's first operating point settled on a
state with bp 0.23 V above vcm and the QFG units' inner nodes out of order
(schematic, tt, precharge high or low). The tuning search then found vtune
for 1 kHz in that state, and a transient from the same operating point ran
at about 4.5 kHz, because it left that state within 200 us. The same
netlist with three zero-volt sources added converged to the proper state,
so the state is a second solution of the DC equations and not a circuit
fault. The fixture and the stability bench now give ngspice a start of
vref on hp, bp and lp (.nodeset), after which the search and the transient
agree (1000 Hz tuned, f0 from the tone within the known 7 % of a released
gate).

1.36 gate_bias loop margin
--------------------------

The first gate_bias (replicas of sixteen QFG units, 0.5 uA followers,
0.2 pF from the replica's drain to its source) had 28 degrees of margin at
vtune = 0.9 V, tt, on the schematic (stability bench). The loop's second
pole is the follower's 1/gm against the replica's 2 pF of gate
capacitance, near 1 MHz, while the crossover sat at 1.7 MHz. 0.8 and
1.8 pF moved the margin to 31 and 38 degrees, because the replica's drain
already carries about 0.5 pF. The mended loop has a stack of eight devices
at W/L = 0.05, which halves I_t at every vtune and puts f0 at vtune = 0.9 V
near 17 kHz, followers of 1 uA from a 0.5 uA input (2 uA a cell), and a
1.8 pF capacitor with about 70 kOhm in series, whose zero sits near the
follower's pole. A 100 kOhm zero left 59 degrees at tt and 150 kOhm 45
degrees, so the resistor is 150 um of res_high_po. The worst margin is
62.6 degrees (ff_hot, vtune = 0.9 V, precharge low) in the sign-off run on
the extracted core.

1.37 Guard kick with a slow precharge edge
------------------------------------------

A 100 us precharge pulse during a 50 mV tone (tracking bench, schematic,
tt) first stored +15 mV on gate 1 when precharge fell in 1 us. While
precharge_b rises slowly, MU and MH conduct together and their current,
with sw_k's own charge, lands on the guard tap (about 250 kOhm) while the
switch is still on, and the gate follows the tap up by 115 mV before the
switch opens. With 1 ns, 10 ns, 100 ns and 300 ns edges the stored error
is 0.6, 1.0, 12 and 13 mV. The bench drives precharge with 1 ns edges, as
every bench does, and the datasheet gives a fall time of 10 ns or less as
an operating rule.


1.38 Leak sweep of rectify_mains, level by level
------------------------------------------------

The leak sweep of 1.34 failed because one start of a guard level's sweep
failed at every gmin of the list. Each guard level is now its own sweep,
marked in the log, and only the levels that failed are swept again at the
next gmin. The list holds nine values from 1e-18 to 1e-16 S. At ss_cold
one level's sweep converged without a warning onto a false state with
6.5 uA into the gate, as if the switch were on, which left the mean leak of
one sign across the table. A level whose sweep holds 1 nA or more is now
treated as failed too. rectify_mains then gave -0.27 % (tt), +0.38 %
(ss_cold) and -0.77 % (ff_hot), and rectify +0.34, +1.13 and -0.38 %
(extracted core).

1.39 Operating point at vtune = 0 in the crossings
--------------------------------------------------

The crossings on the guarded design (``make crossings``, extracted core)
found no f0 at vtune = 0 at ss_cold_low_passives. The tune bench holds
precharge low, so each gate's DC rests on gmin alone there, and the Sparse
solver's operating point failed dynamic gmin, true gmin and source
stepping. The transient fallback settled on a false state with hp at 18 mV
and gate 1 at -0.15 V, which has no crossing in the sweep. Holding
precharge high in that run mended this corner but failed ss_cold the same
way. The tune bench now runs on KLU, which converged at the three sign-off
corners and the three crossings. Its f0 at vtune = 0 is then 0.136, 0.069
and 0.753 Hz (tt, ss_cold, ff_hot) and 0.815, 0.087 and 0.595 Hz
(ff_hot_low, ss_cold_low_passives, ff_hot_high_passives), within 0.1 % of
the Sparse solver where that one converges.

1.40 Figures under charge-true tolerances
-----------------------------------------

Every transient with released gates now runs with reltol = 1e-6,
abstol = 1e-15 and chgtol = 1e-18. The figures that moved are listed below,
each from ``signoff sim signoff/khn.toml BENCH`` on the extracted core
before and after the change (gate_bias, cm_buffer and bias_mirror as
schematics). The CPU times are ngspice's, one thread a run.

.. list-table:: Figures before and after the tight tolerances
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - CPU before and after, tt (s)
   * - function gain_db, lp / bp / hp
     - 0.139 / -0.033 / -0.285 to 0.188 / -0.038 / -0.346
     - 0.144 / -0.028 / -0.271 to 0.166 / -0.030 / -0.301
     - 0.157 / -0.042 / -0.338 to 0.177 / -0.045 / -0.365
     - 16 to 23
   * - thd_pct
     - 0.444 to 0.440
     - 0.749 to 0.744
     - 0.525 to 0.529
     - 23 to 30
   * - overload f0_change_pct
     - +0.007 to -0.002
     - -0.025 to +0.006
     - -0.001 to -0.000
     - 68 to 196
   * - overload f0 before the overload (Hz)
     - 1026.2 to 1031.1
     - 1024.9 to 1027.0
     - 1030.2 to 1031.8
     -
   * - model f0_error_pct / q
     - 0.021 / 1.0082 to 0.021 / 1.0091
     - 0.083 / 1.0088 to 0.083 / 1.0093
     - 0.015 / 1.0089 to 0.014 / 1.0095
     - 184 to 212 (whole bench)
   * - qfg_swing hd2 / hd3 (%)
     - 0.326 / 1.336 to 0.328 / 1.337
     - 0.923 / 1.040 to 0.925 / 1.042
     - 0.365 / 1.575 to 0.364 / 1.576
     - 1 to 1
   * - rectification (%)
     - +0.338 to +0.336
     - +1.134 to +1.078
     - -0.384 to -0.388
     - 16 to 21 (filter run)
   * - rectification_mains (%)
     - -0.270 to -0.270
     - +0.375 to +0.301
     - -0.770 to -0.767
     - 39 to 39 (filter run)
   * - guard_tracking (mV)
     - 1.43 to 1.44
     - 1.11 to 1.11
     - 1.85 to 1.87
     -

The loose tolerance had pulled f0 after release low by 0.2 to 0.5 %. The
tone's f0 after release stays about 3 % above the AC search's 1 kHz with
either tolerance, so that offset is not a simulation artefact. The
precharge, retune, tracking, offset and power benches were tightened in the
same step as they gained cases, and their figures are in the datasheet.

1.41 Model triangles at the tight tolerances
--------------------------------------------

Every triangle of the model bench stopped with "timestep too small" at its
release (100 us) once all three tolerances were tight, while each one
alone ran. The block deck drove capacitive nodes straight from ideal
sources (vref, vtune, precharge, the vcm copies and the OTA input). 1 Ohm
in series still failed. The fixture's impedances (10 kOhm on vref and
vtune, 100 Ohm on precharge) and 100 Ohm after the vcm copies and the OTA
input mended it, and R0 is read against the resistor's own terminal
voltage so that the 100 Ohm does not bias it. The triangles now run after
every operating point and AC run of the bench.

At ss_cold the triangle at vtune = 0.1 V then read about 190 pA of leak
where 1.3 pA is right, with the gates 68 mV above their guards after
release. Its operating point had failed and fallen back to a transient one,
which left the guards at 0.451 V instead of 0.502 V. 500 iterations a gmin
step (itl1 = itl2 = 500) and precharge held high in that operating point
mended it, and the currents at 0.1 V agree with the loose run within 1 %.

1.42 Lone tracking pair at the tight tolerances
-----------------------------------------------

The tracking bench's lone gate_bias and qfg_resistor stopped with
"timestep too small" at the lone pair's precharge fall, on the branch of the
ideal source that copies vtune and later on the precharge and b sources, and
track_error_mv then read 0, which signoff reported as a failed run. Each
ideal source was tied straight to a gate or a held node. Each now drives
through a resistor (10 kOhm on the vtune copy, 100 Ohm on precharge, 10 Ohm
on b and vcm).

1.43 False state at the 10 Hz setting
-------------------------------------

The first retune case from 10 Hz to 1 kHz started from an operating point
at the 10 Hz setting with precharge high. ngspice found a state with hp at
1.298 V (tt), and after the release the gates drifted -1.27 mV/ms from
their guards, so the case failed even with a 1 ms pulse (lp +1.0 dB, hp
-1.5 dB). A quiet release from the 1 kHz operating point drifts 0.001 mV in
5 ms. The case now starts from a supply ramp with precharge held for
3 / f0 of the first setting. The power-up case at 10 Hz stopped at the
precharge fall with a largest step of 1 ms, since ngspice's smallest step is
1e-11 of the largest, and runs with 100 us.

1.44 Shortest precharge pulses
------------------------------

Pulse widths were swept in copies of the retune bench on the extracted
core. From a settled 10 Hz filter to the 1 kHz setting, 50 us failed at
every corner (lp -2.60, -2.89 and -1.65 dB at tt, ss_cold and ff_hot) and
100 us passed within 0.05 dB of 0.5 ms, so the guards settle about five
times faster than the 0.45 ms first estimated. To the 10 kHz setting 10 us
passed. Power-up at the 10 Hz setting needs the most: 1 ms at ff_hot,
10 ms at tt (3 ms gave lp -1.53 dB) and 30 ms at ss_cold (10 ms gave hp
+1.84 dB), because the loop itself must bring the outputs back into range.
The rule is therefore the larger of 0.5 ms and 1 / f0, 3.3 times the
shortest pulse at the worst case. A boost of the followers' sinks during
precharge would shorten only the guard slew, which the 0.5 ms floor already
covers five times over, so it is not built.

1.45 Release step after break before make
-----------------------------------------

With precharge_driver opening each switch before its hold path engages,
MH's dump no longer reaches the gate and MS's own charge is set against
MX's alone. With MS still at 0.67 um the stored step was -0.29 to
-0.41 mV (release_slow, tt, extracted core). A scan gave +0.11 to +0.27 mV
at 0.4 um and -0.07 to +0.07 mV at 0.5 um, so MS is 0.5 um.

1.46 A release order slip that the rows do not see
--------------------------------------------------

Two slips of precharge_driver's order were tried as planted faults. The
dummy rising with the switch's opening gave a release step of +0.08 to
+0.26 mV, and the hold path engaging with the opening gave +0.05 to
+0.20 mV (tt), both within the release_step limit. The order therefore
costs a fraction of the budget and is not what a row can catch. The
planted fault is the dummy's gate taken from the pin's phase, so that the
dummy never turns on in hold (release_slow -1.21 mV at ff_hot).

1.47 Drawing the control lines
------------------------------

MK's drain via1 first sat too close to its gate contact (met1.2) and moved
onto a drain bar. The control pins' via2 pads came too close to the next
lines (met2.2), so the lines are on a 0.48 um pitch with 0.36 by 0.45 um
pads, and a control track's pad came within 0.135 um of the bp track, so
the tracks are 0.45 um apart. The first layout measured 30,032 um^2 against
the goal of 30,000, and a smaller shift of the device rows gave 29,981.
Giving qfg_swing and core_match their own precharge_driver put a schematic
cell into the core's configuration, which signoff refused since the cell
has no layout. Both benches now drive the controls from bench sources with
1 ns edges through 100 Ohm, in the release order.

1.48 Offset at the top of the tuning range
------------------------------------------

The offset bench now prints lp - vref at vtune = 0, 0.45 and 0.9 V from
operating points with precharge high (30 seeds, tt, extracted core). At
0.9 V the mean is -11.8 mV and mean - 3 sigma -18.3 mV, against -0.6 mV at
the 1 kHz setting, because the two vcm-side replicas draw their stacks'
current from vcm through the buffer's output impedance. The figure is
within the offset limit of the specification but 1.7 mV from it, and the
offset row stays at f0 = 1 kHz. The method agrees with transients within
0.1 mV (0.45 V against a 200 ms transient with precharge high, 0.9 V against
a released transient).

1.49 Ideal sources at the release edges
---------------------------------------

Once the branches were merged, the tight tolerances and precharge_driver's
release edges of 1 to 4 ns stopped three block benches with "timestep too
small" at the release, each time on the branch of an ideal source. The
qfg_swing bench stopped on the guard sources, then on the held end b and
on vdd. Every one of its sources now reaches the cell through a resistor
(1 kOhm on the guards, 10 Ohm on vdd and on b), and its HD2 and HD3 are
within 0.005 % of the figures before. The model bench stopped on the
copy of vcm that drives the resistor's input, at the triangle for
vtune = 0.4 V (tt) and at others at the other corners, whatever its series
resistance (100 Ohm to 10 kOhm), the largest step (2 to 100 us), Gear
integration, a ten times larger iteration limit, or a vcm copy frozen to
its DC value. KLU ran every triangle at the three corners, so the triangles
run on KLU. Model f0 error is then 0.007 to 0.098 % and model Q 1.009.

1.50 Leak sweeps of rectify_mains with the release pull-down
------------------------------------------------------------

With the pull-down MK on each switch's gate, the leak sweep of gate 2 at
ss_cold fails at four guard levels (0.365 to 0.400 V) at every gmin of
the list: the operating point at the start of each level falls back to a
transient one. Fifteen gmin values, node sets on the units' inner nodes
and a sweep in the opposite direction all left the same four levels. KLU
converged there but gave false sweeps at tt (a settled shift of -301 mV),
so it was withdrawn. In the clean-clone CI run, with the filter run below
mended, the sweep failed at four levels of gate 3 at ss_cold and stopped
with "transient op failed" at ff_hot, and gave -0.27 % at tt. The row is
listed in the pending list.

At the same time the mains filter run read gate levels of 0.70, 0.58 and
0.47 V at its release at tt, where they should be equal (rectify_mains
37,482 %). The transient's operating point at the 10 Hz setting failed at
the tight tolerances and its fallback left hp about 0.35 V off vref, which
200 us of precharge at f0 = 10 Hz cannot settle. A DC value of the
precharge source equal to its first value and 500 iterations a gmin step
did not mend it. The filter run's transient now runs on KLU, whose
operating point converges there and gives equal gate levels of 0.4195 V at
the release (tt).

1.51 CPU time of the tracking bench
-----------------------------------

The tracking bench carried the swing limits and the refresh runs beside the
guard_tracking figure, 450 to 720 s a corner under the tight tolerances,
and the planted fault ladder_taps_exchanged reran all of it at every
corner. The swing limits and the refresh runs moved to a bench of their
own (swing), whose amplitude loop rises in 50 mV steps to the first
failure and then tries the 25 mV step below it.

1.52 Options lost at reset
--------------------------

The release_slow bench set the tight tolerances once, and its second case
(a 100 us pin fall) followed a ``reset``, which restores the deck's own
options, so that case ran at the default tolerances. It read a common shift
of about -0.18 mV on every gate at ss_cold and ff_hot, which looked like a
slow-edge effect. The option is now set again after the reset, and the
100 us case reads -0.07 to +0.09 mV, within 0.005 mV of the 1 us case at
every corner (``signoff sim signoff/khn.toml release_slow``, extracted
core). The tracking and swing benches set the option after every reset.
