.. ---------------------------------------------------------------------------
.. gates.rst                   cml_and2 and cml_aoi21 series gates
.. ---------------------------------------------------------------------------

=======================
cml_and2 and cml_aoi21
=======================

The two series gates stack the degenerated, zero-peaked pair of cml_buf_x1
in levels. cml_and2 (Y = A·B) has two levels and cml_aoi21
(Y = !(A1·A2 + B)) has three. A level-1 input is taken at the CML level. A
level-2 input reaches its pair through an emitter follower, one VBE lower,
and a level-3 input through a follower and a shift diode, two VBE lower.
Each follower and shift diode runs into an rppd pull-down to VEE. No
collector skips a level: a lower device reaches the loads through one
common-base device at each level above it, with its base at VCC (level 1)
or on a level diode one VBE under VCC (level 2). Every gate has three VBE
drops between VCC and its tail collector, padded with a diode in cml_and2.

1. Levels
=========

The input of each level and the devices on its path are listed below.

=========  =====  =====  ===========================================  ============
Cell       Input  Level  Path to the pair                             Pair's tail
=========  =====  =====  ===========================================  ============
cml_and2   A      1      pin                                          t1
cml_and2   B      2      follower qfb / qfbn to b2 / b2n              t2
cml_aoi21  B      1      pin                                          t1
cml_aoi21  A1     2      follower qfa1 / qfa1n to a1s / a1sn          t2
cml_aoi21  A2     3      follower to fa2 / fa2n, shift diode to       t3
                         a2s / a2sn
=========  =====  =====  ===========================================  ============

2. Follower current
===================

A falling follower output is pulled down by its rppd alone, so the follower
current sets how fast that node can fall, at a cost of VCC times the
current for each follower. ``buildcml study follower`` runs the schematic
gate bench of both gates at typ with every follower and shift diode at 1.0,
1.5 and 2.0 mA (the pull-downs resized, the level diode of cml_aoi21 kept at
1.0 mA). The FO1 delay of each lower-level input and the power of the gate
are given below, from that command on commit 6b65bfe.

=========  =====  ==========  ==========  ==========  ==========
Cell       Input  Follower    FO1 delay   FO2 delay   Power
=========  =====  ==========  ==========  ==========  ==========
cml_and2   B      1.0 mA      4.146 ps    4.488 ps    13.87 mW
cml_and2   B      1.5 mA      4.078 ps    4.423 ps    17.76 mW
cml_and2   B      2.0 mA      4.047 ps    4.398 ps    21.62 mW
cml_aoi21  A1     1.0 mA      4.158 ps    4.465 ps    25.81 mW
cml_aoi21  A1     1.5 mA      4.094 ps    4.406 ps    33.50 mW
cml_aoi21  A1     2.0 mA      4.069 ps    4.387 ps    41.05 mW
cml_aoi21  A2     1.0 mA      6.805 ps    7.119 ps    25.81 mW
cml_aoi21  A2     1.5 mA      6.651 ps    6.969 ps    33.50 mW
cml_aoi21  A2     2.0 mA      6.570 ps    6.899 ps    41.05 mW
=========  =====  ==========  ==========  ==========  ==========

Doubling the current gains at most 3.5% of delay (A2, 0.24 ps) for 59% more
power on cml_aoi21 and 56% on cml_and2, and the level-1 inputs do not move.
The same held on the extracted cml_and2 of commit 6b65bfe with only its two
pull-downs resized, in a scratch run of ``buildcml sim cml_and2 --netlist``
on an edited copy of the extraction that is not kept in the project: B took
6.360, 6.245 and 6.180 ps at 1.0, 1.5 and 2.0 mA, so the wiring on b2 and
b2n is not slew-bound either. The followers therefore stay at 1.0 mA, the
plan's figure, and the headroom bench runs them at that current (section 6).

3. Layout
=========

Both cells keep the frame of the cell frame document: two rows of npn13G2
on a 5.60 µm column pitch with shared substrate rings, resistors in the band
over the VEE ties, and Metal2 pins on the pin grid. The redraw of
``cells/cml_and2.stick`` and ``cells/cml_aoi21.stick`` kept the device
columns and the widths and changed the wiring. Their sizes are given
below.

=========  ======  ==============  ==========  =============  ===============
Cell       Sites   Size (µm)       Area        Supply, typ    Swing, typ FO1
=========  ======  ==============  ==========  =============  ===============
cml_and2   68      32.64 × 18.90   616.9 µm²   3.45 mA        293.3 mV
cml_aoi21  109     52.32 × 18.90   988.9 µm²   6.45 mA        283.7 mV
=========  ======  ==============  ==========  =============  ===============

The supply current is the extracted FO1 power of the gate bench over
3.95 V. In cml_and2 the four degeneration rsil sit at the top of the slot
under qc1 beside their pairs, so t1 is a 5.6 µm Metal1 run from the
collector of qb, and each peaking capacitor sits over its own pair between
the two emitters. A and A_N cross the cell on Metal5 9.9 µm apart, beyond
the extraction's 8 µm coupling range, which took their coupling from 0.69
to 0.08 fF. Each follower sits in the row of the level-2 device that it
drives and reaches its base through one four-cut Via1. In cml_aoi21 every
follower, shift-diode and common node is tapped with multi-cut vias, the
t2 track runs 1.8 µm under the t1 track because the two swing in opposite
senses, vc2 runs on a narrow Metal4 line off the Metal3 channel, and no
peaking-capacitor plate covers the t1 or t2 track.

cml_aoi21 cannot be narrower in this frame. Its 16 npn13G2 need eight
columns at 5.60 µm, the resistor band under the lower row is full, and the
two 9.46 µm bleeds rk and rk1 stand in the strip beside the level-1 column.

4. Stage path at typ
====================

Each input's FO1 delay, extracted with the joining wire over the
schematic's, is given below, from ``buildcml sim CELL`` on commit 747910b.
The budget of the cell frame is 1.25 on every input, and no input meets it.

=========  =====  ===========  ===========  =======  ===========  ============
Cell       Input  Schematic    Extracted    Ratio    FO2          Before the
                  FO1          FO1                   extracted    redraw
=========  =====  ===========  ===========  =======  ===========  ============
cml_and2   A      2.554 ps     3.346 ps     1.310    5.176 ps     1.357
cml_and2   B      4.146 ps     6.086 ps     1.468    6.707 ps     1.534
cml_aoi21  B      2.562 ps     3.856 ps     1.505    5.300 ps     1.566
cml_aoi21  A1     4.158 ps     6.691 ps     1.609    7.415 ps     1.668
cml_aoi21  A2     6.805 ps     11.251 ps    1.653    11.708 ps    1.750
=========  =====  ===========  ===========  =======  ===========  ============

The figures before the redraw come from the layouts of commit 6b65bfe,
whose joining wire did not yet count its two Via2. The wiring of each
input's stage node and of the internal nodes on its path are given below,
from the same runs. The wiring is the extracted capacitance of the output
net, the joining wire and the next input net, partner coupling counted
twice (budget 3.7 fF), and the internal nodes carry the extracted
capacitance (coupling counted once) and the drawn resistance (budget 10 Ω).

=========  =====  ===========  ==========  ===========
Cell       Input  Stage node   Pair        Pin to load
                  wiring       mismatch
=========  =====  ===========  ==========  ===========
cml_and2   A      6.75 fF      11.6%       7.90 Ω
cml_and2   B      4.72 fF      15.7%       7.90 Ω
cml_aoi21  B      8.80 fF      14.5%       7.93 Ω
cml_aoi21  A1     7.91 fF      12.7%       7.93 Ω
cml_aoi21  A2     5.60 fF      12.6%       7.93 Ω
=========  =====  ===========  ==========  ===========

=========  ======  ===========  ===========
Cell       Node    Wiring       Drawn path
=========  ======  ===========  ===========
cml_and2   t1      2.23 fF      0.41 Ω
cml_and2   b2      3.91 fF      7.93 Ω
cml_and2   b2n     3.72 fF      7.88 Ω
cml_and2   t2      6.79 fF      2.11 Ω
cml_and2   c1      2.35 fF      3.31 Ω
cml_aoi21  t1      6.46 fF      5.13 Ω
cml_aoi21  a1s     4.35 fF      6.24 Ω
cml_aoi21  a1sn    4.38 fF      10.00 Ω
cml_aoi21  t2      5.97 fF      5.13 Ω
cml_aoi21  c1      3.83 fF      4.53 Ω
cml_aoi21  fa2     2.45 fF      3.62 Ω
cml_aoi21  fa2n    2.46 fF      3.62 Ω
cml_aoi21  a2s     3.26 fF      6.06 Ω
cml_aoi21  a2sn    4.29 fF      5.95 Ω
cml_aoi21  t3      5.89 fF      10.87 Ω
cml_aoi21  c2      2.81 fF      2.82 Ω
=========  ======  ===========  ===========

t3 of cml_aoi21, the level-3 pair's common node into rc, is over the 10 Ω
of int_node_r: it runs 15.3 µm on Metal3 between two four-cut Via2 and two
four-cut Via1. Six-cut Via2 arrays bring it to 9.25 Ω but break M2.b and
M3.b, so it stays as drawn. a1sn lies on the limit.

5. Where the delay goes
=======================

Two kinds of run locate the added delay. In the first, 2 fF was added to
one node of the schematic at a time and the schematic gate bench rerun at
typ. That run was made with a scratch script on commit ff2a160 and is not
kept in the project. The largest sensitivities, in ps of FO1 delay per fF,
are given below.

=========  =====  ============================================================
Cell       Input  Node and sensitivity
=========  =====  ============================================================
cml_and2   A      Y_N 0.078, A_N 0.077, A 0.055, Y 0.048, t1 0.009
cml_and2   B      t1 0.123, B_N 0.090, Y_N 0.089, b2n 0.065, B 0.060,
                  c1 0.027, b2 0.017, t2 0.010
cml_aoi21  B      Y 0.110, Y_N 0.104, t1 −0.068
cml_aoi21  A1     Y_N 0.102, t1 0.083, c1 0.064, a1sn 0.062, t2 0.035, a1s 0.034
cml_aoi21  A2     c2 0.134, t2 0.127, Y_N 0.111, a2sn 0.101, t1 0.084, c1 0.065,
                  fa2n 0.064, a2s 0.040, fa2 0.029, t3 0.024
=========  =====  ============================================================

A pin node stands for the same node in every copy of the cell, so it counts
on both the input and the output side of the cell under test. The common
nodes that a lower level's current enters (t1 of cml_and2 for B, t2 and c2
of cml_aoi21 for A2) cost more per femtofarad than a stage node, because
the step of the lower pair's current must charge them before the level
above switches. In the second kind of run, the wiring capacitors of a group
of nets were taken out of the extraction and the extracted gate bench
rerun, with scratch scripts on the redrawn layouts (commits 94451dc and
b803fad). In cml_and2, taking out t1, ea and ean brought B from 6.09 to
5.12 ps, which would meet the budget alone, and taking out A and A_N
brought A from 3.33 to 2.86 ps. In cml_aoi21, B and B_N alone cost 0.61 ps
of B's 1.38 ps, 0.24 of its ratio, because these two nets cross one cell
width wherever the pins sit. At the narrowest eight-column width (46.56 µm)
they would still cost about 0.54 ps. A2 loses 1.32 ps to the four level-2
and level-3 emitter nodes with their cap plates (14.5 fF) and 1.14 ps to
the follower and shift-diode outputs.

The emitter nodes of a pair carry the peaking capacitor's bottom plate, the
degeneration heads and the emitter straps, about 3 to 4 fF each even when
routed ideally, and a lower level's current step charges both nodes of the
upper pair in common mode. The level-1 input of a wide gate crosses the
whole cell. Neither can be removed by wiring in the present topology and
frame, so delay_ratio_and2 and delay_ratio_aoi21 stay in the pending list
with the figures above.

6. Headroom
===========

The headroom bench of the benches document holds every npn13G2 of the
gates, cml_buf_x1, cml_bias and cml_obuf on their extracted netlists over
the twelve cases of three model corners, 0 and 100 °C and both supply
limits. Its worst figures after the redraw are given below, from the
signoff run of commit fe225a4, and each is set at the fast models, 100 °C
and 4.029 V.

=================  ==========  ========  ===========================
Row                Worst       Limit     Device
=================  ==========  ========  ===========================
vce_max            1.341 V     1.40 V    cml_obuf qt
vbc_max            0.387 V     0.40 V    cml_aoi21 qc1
tj_max             123.3 °C    125 °C    cml_buf_x1 qt
=================  ==========  ========  ===========================

Before the redraw, in the signoff run of commit c356572, vbc_max read
0.391 V.
