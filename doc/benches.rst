.. ---------------------------------------------------------------------------
.. benches.rst                 headroom, swing and bias benches
.. ---------------------------------------------------------------------------

=================================
Headroom, swing and bias benches
=================================

Three benches hold the gates, cml_obuf and the bias cell to the
specification's rows on device headroom, output swing and tail bias, and a
fourth records the figures of cml_obuf into an outside 50 Ω. Their decks
are generated from the schematic netlists by ``buildcml bench`` and
committed under ``benches/``. signoff runs them on the netlists that
``signoff extract`` writes (wiring R and C), with its own models,
temperature and supply, and the committed decks are held equal to rebuilt
ones by a ``[[rebuilt]]`` entry. ``buildcml post`` turns what the headroom
and swing runs wrote into the figures that signoff judges, with the cell and
device that set each.

1. Circuit
==========

The headroom and swing benches share one circuit. Each gate is driven and
loaded as it would be in a row, and all tails take VB from one cml_bias, so
that the levels, edges and bias are the library's own at each corner and
supply. The headroom bench adds cml_obuf, driven like a gate and loaded as
an instrument loads it.

====================  ======================================================
Part                  Value
====================  ======================================================
Gates under test      cml_buf_x1, cml_and2, cml_aoi21, and in the headroom
                      bench cml_obuf
Input drive           each input pair through its own cml_buf_x1, which an
                      ideal 300 mV source with 10 ps ramps drives
Output load           each output pair into one cml_buf_x1; each output of
                      cml_obuf into a grounded 50 Ω behind an ideal DC
                      block (*cml_obuf output buffer*, section 4)
Bias                  one cml_bias feeds VB of every cell, its own devices
                      under test too
Vectors               every input vector in Gray order and back to the
                      first, so each input switches both ways; 150 ps each
Run                   transient to 1.35 ns, 0.5 ps step, one ngspice thread
Supplies              headroom only: a second copy of the whole circuit
                      runs 21 mV under the first, the stack drop of about
                      10.5 mV on each rail of a loaded shared row
====================  ======================================================

The copy at the full supply sets the largest VCE, and the copy 21 mV low
raises the forward VBC of the tails. Devices of the second copy carry the
suffix ``_r`` (``xaoi21_r.qa1``).

2. Headroom
===========

For every npn13G2 of the five cells the deck records the largest VCE, the
largest forward VBC and the largest VCE·IC over the run, each device by its
schematic name. The junction temperature is the ambient plus that power
times the model's rth, 3.26e3·(4/Nx)^0.9 K/W. The figures are the worst of
each over all devices, printed with the cell and device that set them.

=============  ===============================  ======  =====================
Figure         Meaning                          Limit   Conditions
=============  ===============================  ======  =====================
vce_max        largest VCE of any npn13G2       1.40 V  each corner at 0 and
                                                        100 °C, 3.871 and
                                                        4.029 V
vbc_max        largest forward VBC              0.40 V  same
tj_max         hottest junction                 125 °C  same
=============  ===============================  ======  =====================

Two nodes of the series-gated gates float when their path is off: the
emitter of a common-base device and the common node of a pair with no
current. They drift towards VCC − 0.4 V over nanoseconds. cml_aoi21 holds
the emitter of its level-1 common-base device with the bleed rk (5 kΩ to the
level diode), because without it the level-2 device qa1 reached 1.54 V when
A2 rose after a long low. The tails of cml_and2 and cml_aoi21 carry an
80 Ω resistor under the stack, which keeps their junctions under 125 °C at
the fast corner, 100 °C and 4.029 V.

3. Swing
========

The levels of each gate output are read 5 ps before each vector ends. For
each output the least swing is its lowest high level less its highest low
level, and the most swing is its highest high less its lowest low. A high
level at or under a low level fails the run, because the gate's logic is
then wrong. The figures are the least and the most over every output of the
three gates.

4. Output buffer
================

The obuf bench (``benches/obuf.sp``) runs cml_obuf alone on its own supply,
driven and loaded as in the headroom bench, through the four vectors of a
one-input cell at each corner. It prints the swing into the outside 50 Ω of
each output (the level 5 ps before the end of the second high vector less
that before the end of the second low one), the tail current and the power
from the buffer's supply, each the mean over the last three vectors, and
the drop of the DC block's level under VCC. The project's rows
obuf_cell_swing_y and obuf_cell_swing_y_n hold each swing to at least
150 mV at every corner, the bound of the specification's obuf_swing row,
which the ring bench judges on cml_ring17. *cml_obuf output buffer* lists
the figures.

5. Bias
=======

A cml_buf_x1 replica with its input held high takes VB from cml_bias. The
bench prints V_RT (the replica's tail emitter), VB and the replica's tail
current at the operating point.

6. Checks of the benches
========================

Each figure is compared once with a hand calculation in
``tests/test_benches.py``, on the schematics at typ. The tail VCE of
cml_buf_x1 is held to VCC − 3 VBE − I·RE − V_RT (0.97 V with VBE 0.90 V),
the junction rise of that tail to the model's own thermal node within 3%,
the swing of cml_buf_x1 to the bias bench's tail current times 200 Ω
within 4%, and V_RT to VB − VBE within 15 mV. The VBE values behind the
follower and bias sizes (0.88 V at 1.0 mA, 0.90 V at 1.5 mA) are simulated
again in ``tests/test_gates.py``. ``tests/test_obuf.py`` holds the obuf
bench's swing on each output to the tail current times 25 Ω within 3%, the
block's drop to half the tail current times 50 Ω within 3% (and both blocks
to one level), and the power to VCC times the tail, follower and string
currents within 8%, on the schematic at typ.

7. Results
==========

The figures below are those of ``signoff run signoff/cml.toml`` on the
extracted netlists of the layouts in ``cells/`` (wiring R and C), in the CI
run of commit 4f1ce7e. The headroom rows run at each corner's models at 0
and 100 °C and at 3.871 and 4.029 V, both copies of the circuit together.
The worst of each cell over those twelve runs is the following.

=============  ==================================  ==================================  ===================================
Cell           Largest VCE                         Largest forward VBC                 Hottest junction
=============  ==================================  ==================================  ===================================
cml_buf_x1     1.190 V, qt, fast 100 °C 4.029 V    0.337 V, qa, fast 100 °C 4.029 V    123.3 °C, qt, fast 100 °C 4.029 V
cml_and2       1.244 V, qfb, fast 0 °C 4.029 V     0.343 V, qc1, fast 100 °C 4.029 V   121.0 °C, qt, fast 100 °C 4.029 V
cml_aoi21      1.264 V, qa2n, fast 0 °C 4.029 V    0.396 V, qc1, fast 100 °C 4.029 V   121.3 °C, qt, fast 100 °C 4.029 V
cml_bias       1.174 V, qo, fast 100 °C 4.029 V    0.182 V, qo, slow 0 °C 3.871 V      121.8 °C, qo, fast 100 °C 4.029 V
=============  ==================================  ==================================  ===================================

cml_obuf came later, and its figures are those of *cml_obuf output buffer*
(section 5), from its own landing. Its tail sets the largest VCE of the
library, 1.340 V at the fast models, 100 °C and 4.029 V.

The limits are 1.40 V, 0.40 V and 125 °C. The forward VBC of cml_aoi21's
qc1 is the narrowest margin. It is the depth of Y under VCC, which reaches
0.33 V settled at the fast models, 100 °C and 4.029 V, where the tail carries
about 1.8 mA, and 0.07 V more when the first step after the long dwell
returns the current from qc1 to the B pair and the charge of the B pair's
floating common node passes through qb into Y.

The swing and bias figures at the three corners are the following. The
tail current is that of the replica's tail, which follows the rppd sheet
resistance of RT.

======  ============  ===========================  ======  ======  ===========
Corner  Swing, least  Swing, most                  V_RT    VB      Tail
======  ============  ===========================  ======  ======  ===========
typ     272.7 mV      287.7 mV (cml_buf_x1 Y_N)    0.244   1.141   1.41 mA
slow    256.5 mV      275.3 mV (cml_buf_x1 Y_N)    0.237   1.091   1.30 mA
fast    291.4 mV      306.7 mV (cml_buf_x1 Y_N)    0.260   1.167   1.60 mA
======  ============  ===========================  ======  ======  ===========

The least swing is set by cml_aoi21 Y_N at every corner. Its outputs carry
the bleed current of the B pair in some vectors, which takes 5 to 10 mV off
one level. The rows are 0.25 to 0.36 V for the swing and 0.23 to 0.27 V for
V_RT.
