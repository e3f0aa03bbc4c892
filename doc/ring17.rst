.. ---------------------------------------------------------------------------
.. ring17.rst                  cml_ring17 ring oscillator block
.. ---------------------------------------------------------------------------

==================================
cml_ring17 ring oscillator block
==================================

cml_ring17 is the 17-stage ring oscillator of the first release, built as
the ring of *InP HBT Ring Oscillator with 2.0ps/stage Gate Delay* (section
III): 17 stages of cml_buf_x1 in two abutted rows, with cml_obuf on the last
stage and the bias node VB brought out to a pin instead of an on-chip bias
generator. It is a block of the library's own cells. The project's placer
fixes every position, OpenROAD's detailed router draws the signal wires and
KLayout merges the routed DEF with the cells' GDS. signoff judges it as a
block cell (``row = false``): drc, lvs, pex and lef, and the ring bench in
place of logic.

1. Floor plan
=============

The two rows share the VEE rail, because VB may be joined only between rows
that share VEE (*Cell frame*, section 9). The upper row is upright
and the lower row is turned by 180°, so that its stages run from right to
left. The slots are listed below from left to right.

=====  ==============================================================  ========
Row    Slots                                                           Width
=====  ==============================================================  ========
Upper  cml_obuf (mirrored, inputs on its right), stages 1 to 9, tap    258.24
Lower  empty 86.40, stages 17 to 14, two taps, stages 13 to 10, tap    258.24
=====  ==============================================================  ========

The lower row is aligned on the right, so stage 10 stands under stage 9 and
its tap under the upper row's tap, and stage 17 stands 0.96 µm to the right
of stage 1. The block is 258.24 × 40.20 µm (10,381 µm²), its outline taking
in the half VCC rails at the top and bottom.

A loop of 17 cells on a grid of two rows cannot close with joints between
neighbours alone, because every such loop is even. Eight stages fill nine
columns of the lower row, so two taps fill the gap in its middle, and the
joint from stage 13 to stage 14 crosses them. That joint is the ring's one
long joint. No other stage drives across a tap or across cml_obuf.

2. Joints
=========

cml_buf_x1 does not invert, so an odd number of joints is exchanged (Y to
the next A_N, Y_N to the next A). The joints are the following.

============  =========================  =====================================
Joint         Kind                       Route
============  =========================  =====================================
the other 14  abutted, straight          a bridge of 1.44 µm between the
                                         output and input pins
9 to 10       row crossing, exchanged    both legs 20.31 µm down the
                                         shared column
13 to 14      across two taps,           17.28 µm across the taps and
              exchanged                  8.69 µm between the pin rows
17 to 1       row crossing, exchanged    20.31 µm up, and 0.96 µm across;
                                         cml_obuf's inputs on the same nets
============  =========================  =====================================

The row crossings are exchanged because a straight pair between an upright
and a turned row that share VEE has legs of 11.62 and 29.00 µm, while an
exchanged pair has two equal legs (design review FC-2). The third exchanged joint sits on the
long joint, so that the ring has three slower stages rather than four. The
ring bench measures each stage and reports the abutted stages' median and
the three stages that drive a wired joint apart, because around the loop
the stage delays always add up to half a period.

3. Supplies and pins
====================

The cells' own rails carry the row current. Straps over them are listed
below. Each TopMetal2 strap is 6.0 µm wide over the block's whole height,
with a row of three TopVia2 cuts on every rail of its own net that runs
under the whole strap.

===========  ===========  ================================================
Net          Layer        Place
===========  ===========  ================================================
VCC          TopMetal2    over the right-hand tap column, on the lower
                          and the upper VCC rail
VCC          TopMetal2    over cml_obuf, 12 µm right of its centre, on the
                          upper VCC rail
VEE          TopMetal2    over each of the two taps in the lower row, on the
                          shared VEE rail
VEE          TopMetal2    over cml_obuf, 12 µm left of its centre
VB           Metal4       1.0 µm wide on the landings of the two right-hand
                          taps, joining the VB rails of both rows, which lie
                          6.82 µm apart about the shared VEE rail
===========  ===========  ================================================

The block's pins are the straps (VCC and VEE on TopMetal2, VB on Metal4)
and cml_obuf's two outputs, Y and Y_N, on its own Metal2 pins inside the
block. The LEF abstract obstructs every layer but for a channel from each
pin to the nearest edge of the block.

4. Build
========

``buildcml block cml_ring17`` builds the block from the cells' GDS and LEF
and the ring's schematic netlist, in ``build/block/cml_ring17/``. The steps
are the following.

==========  =============================================================
Step        Work
==========  =============================================================
Netlist     ``buildcml netlist`` writes the schematic from
            ``buildcml/cells/ring.py``: 17 cml_buf_x1 and one cml_obuf as
            subcircuit instances, with the stage nets s1, s1_n to s17,
            s17_n
Place       ``buildcml/place.py`` abuts the slots of section 1 and writes
            ``placed.def`` with every component FIXED, the signal nets and
            a Metal4 blockage under the VB strap
Route       ``block/route.tcl`` in OpenROAD makes the tracks (the
            platform's, with Metal2 at offset 0.24 µm and pitch 0.48 µm on
            the pin grid), routes globally and in detail on Metal2 to
            Metal4 with one thread, and writes ``routed.def``; the build
            fails unless the detailed router reports no violation and
            every signal net has a wire
Merge       ``buildcml/merge.py`` reads the routed DEF with the platform's
            layer map, puts each cell's own GDS in place of its abstract,
            keeping same-named PCell variants of different cells apart,
            draws the straps and the pin labels, and writes
            ``build/gds/cml_ring17.gds``
LEF         ``lef/cml_ring17.lef``, CLASS BLOCK
==========  =============================================================

5. Checks
=========

signoff judges cml_ring17 as a block cell. The checks and the bench that
stands in for logic are the following.

==================  =========================================================
Check               What it holds
==================  =========================================================
drc                 no violation of the kit's KLayout deck on the merged GDS
lvs                 the flattened layout against the schematic of section 4,
                    with the cells' own subcircuits (212 devices, 5 ports)
pex                 the netlist with wiring R and C that the ring bench runs
lef                 size, pins on their own nets, all metal under a PIN or
                    OBS
ring17 bench        ring_oscillates, ring_methods_agree and obuf_swing of
                    the specification; the project's liberty_ring row and
                    stretch rows for the pair mismatch, the stage delays, the
                    power and the gate-delay estimate
==================  =========================================================

6. Results
==========

The table below gives the ring bench at each corner, from ``signoff sim
signoff/cml.toml ring17`` on commit 2a51c8b (``buildcml ring cml_buf_x1
--layout --signoff``, VB from an extracted cml_bias). The delay of a stage
runs from the previous stage's output crossing to its own, each node at its
own 50% level.

============================================  ==========  ==========  ==========
Figure                                        typ         slow        fast
============================================  ==========  ==========  ==========
f0                                            9.775 GHz   7.637 GHz   12.058 GHz
Td from f0 = 1/(2·17·f0)                      3.009 ps    3.851 ps    2.439 ps
Td measured, mean of the 17 stages            3.009 ps    3.851 ps    2.439 ps
Median of the 14 stages on abutted joints     2.836 ps    3.678 ps    2.282 ps
Stage 9, row crossing                         3.666 ps    4.551 ps    3.055 ps
Stage 13, joint across the taps               3.323 ps    4.186 ps    2.737 ps
Stage 17, row crossing and cml_obuf           4.341 ps    5.371 ps    3.637 ps
Liberty delay at each stage's loads, mean     2.996 ps    3.852 ps    2.388 ps
Gap of the Liberty delay (row: at most 10%)   0.41%       0.01%       2.08%
Stage swing                                   270–284 mV  252–261 mV  289–306 mV
cml_obuf swing into the outside 50 Ω          0.202 V     0.181 V     0.222 V
Block power, cml_obuf included                133.9 mW    120.0 mW    153.7 mW
Gate-delay estimate from npn13G2 figures      1.483 ps    1.959 ps    1.202 ps
============================================  ==========  ==========  ==========

The wiring on a stage net outside the cells is 0.90 fF on average and
5.90 fF at most, and the largest difference between the two nets of a pair
is 9.5%, on stage 13's nets, whose exchanged legs cross in the turned row
(stretch row, at most 10%). The Liberty delay is that of cml_buf_x1's A to
Y and Y_N tables, at each stage's input pin capacitance plus its route
capacitance, with the input transition taken as the fixed point of the
transition tables. The estimate is the formula of *InP HBT Ring Oscillator
with 2.0ps/stage Gate Delay* (section IV) with the npn13G2 figures of
*Gate-delay estimate and CMOS context rings*. It leaves out the emitter
degeneration, the loads and the wiring, and comes out at about half of the
measured stage delay.
