.. ---------------------------------------------------------------------------
.. characterisation.rst        Liberty and Verilog views of the gates
.. ---------------------------------------------------------------------------

==================
Characterisation
==================

``buildcml char`` characterises cml_buf_x1, cml_and2, cml_aoi21 and
cml_obuf in ngspice on the netlists that ``signoff extract`` writes, the
ones with wiring R and C that signoff itself simulates, and writes one
Liberty file per corner to ``lib/``. ``buildcml verilog`` then writes the
Verilog models of ``verilog/`` with delays read from the typical Liberty.
Both are committed, and signoff's ``[[rebuilt]]`` entries hold them equal
to the ones that CI builds. signoff's logic, liberty and arcs checks judge
them against fresh
ngspice runs at every corner.

1. Corners and levels
=====================

The three corners are those of the specification.

======  ===================  =======  ===========  ============  ===========
Corner  Models (hbt, res,    VCC      Ambient      File          Pseudo-
        cap)                                                     ground
======  ===================  =======  ===========  ============  ===========
typ     typ                  3.950 V  27 °C        cml_typ.lib   VCC − 0.289
slow    wcs                  3.871 V  100 °C       cml_slow.lib  VCC − 0.282
fast    bcs                  4.029 V  0 °C         cml_fast.lib  VCC − 0.306
======  ===================  =======  ===========  ============  ===========

A CML signal never reaches VEE, so each gate's pins take VCC as their
related power pin and a pseudo-ground as their related ground pin. The
pseudo-ground of a gate is its own low output level at that corner, the mean
over every input vector of the lower output of the pair, taken from DC
operating points with the inputs driven 300 mV apart. Liberty states it as a
voltage_map entry ``VL_<cell>`` and a pg_pin ``VL`` of type internal_ground,
so that the 50% thresholds of the library sit at the middle of each gate's
own swing. The pseudo-grounds above are those of cml_buf_x1, and the other
two gates lie within 6 mV of it.

cml_obuf swings 0.40 V into its on-chip loads when nothing outside is
connected, so its own pseudo-ground lies about 0.405 V under VCC at typ. Its
inputs come from a gate, so they take a second pg_pin ``VLI`` of type
internal_ground, with a voltage_map entry ``VLI_cml_obuf`` equal to the
pseudo-ground of cml_buf_x1 at that corner. ``buildcml char`` drives the
inputs of cml_obuf between that level and VCC, reads their 50% points and
pin capacitance on that swing, and reads its outputs on its own. VB is a pg_pin of type internal_power,
since the LEF treats it as a rail, and its voltage_map entry is the VB that
cml_bias sets at that corner.

2. Tables
=========

Each arc has a 4 by 4 table of input transition and load. The transition
is the 20% to 80% time of a straight ramp, and the load is a capacitor from
each output of the pair to VEE.

===================  =====================================================
Index                Values
===================  =====================================================
Input transition     2, 5, 10, 20 ps
Load on each output  2, 8, 20, 50 fF (one cml_buf_x1 input is about 9.5 fF)
===================  =====================================================

Every input pair is switched with the other inputs held in each state in
which it moves the output (one state for each input of cml_buf_x1 and
cml_and2 and for A1 and A2 of cml_aoi21, three for B of cml_aoi21). One
ngspice process, on one thread, runs the 16 points of one such table. Each
point is two transients, one in which the true input rises and one in which
it falls, both wires of the pair moving together between the pseudo-ground
and VCC, and both outputs are measured in each. Every transient starts from
the operating point of the state before its edge. An earlier version of
``buildcml char``, never committed, ran the falling edge of each point 160
ps after the rising one. signoff's arcs check, run on its tables in the
working copy, found the Y_N fall of A2 on cml_aoi21 up to 1.7 ps faster
than its own run after a dwell of about 2 ns. Every delay of the committed
tables lies within 0.8 ps of signoff's (section 6), so the delay depends on
how long the state before the edge was held. Which
nodes are slow to settle was not isolated. A table entry is the slowest of
the held states, which is what signoff holds a table to. The run folders are
``build/char/CORNER/CELL/ARC``, one to a worker, and the number of workers
is the number of cores that the process may use.

The cell under test takes VB from a cml_bias on a supply of its own, so the
static power of a gate leaves out the bias cell, which serves a whole row.

3. Measurement
==============

A delay runs from the input's 50% point to the output's 50% point, both
single-ended at the middle between the pseudo-ground and VCC, which are the
points that signoff simulates again. A transition runs between 20% and 80%
of the edge as it was made, from the level settled before the input moved
to the level settled at the end of the run. The levels of a gate move a few
mV with the path that carries its current. In the operating points that
``buildcml char`` runs on cml_aoi21 (the layout is that of commit 1f3e1cb)
the high output sits 6 to 8 mV under VCC while B is 0 and about 1 mV under
it while B is 1, at typ, slow and fast. The same earlier version took the
thresholds from the pseudo-ground, and signoff's arcs check on its tables
found three transitions of cml_aoi21 at the slow corner and 50 fF 11% over
its own, which are read on the edges as made. Beside each single-ended delay the delay between the zero
crossings of the input and output differences is recorded in
``lib/cml_CORNER.crossing.csv``, one row for each input, output edge and
kind, with the 16 points in index order.

============================  ===============================================
Liberty entry                 Source
============================  ===============================================
cell_rise, cell_fall          single-ended delay, slowest held state
rise_transition,              20% to 80% of the edge as made, slowest held
fall_transition               state
rise_capacitance,             charge delivered by the input source over the
fall_capacitance              edge, above its settled base current, over the
                              swing, at 2 ps and 2 fF
capacitance                   mean of the two
cell_leakage_power            static power from VCC and the input sources,
                              mean over every input vector
max_capacitance               50 fF, the largest load of the tables
============================  ===============================================

The Liberty carries no internal_power. A CML gate draws its tail and
follower currents whatever its inputs do, and the static power stands for
its power here. The energy of an edge above that was not characterised, so
signoff's energy check has nothing to compare.

4. Verilog
==========

Each model decodes every input pair through the user primitive
buildcml_pair, which reads 1 for (1, 0), 0 for (0, 1) and x for the two
states in which the wires agree, and the outputs follow the Liberty function
of the decoded levels. The primitive has a file of its own,
``verilog/buildcml_udp.v``, as the kit keeps its primitives apart, so that
Yosys, which reads no primitive, can read every cell file with
``read_verilog -lib``. A simulator takes both files. The ``specify`` delays
are the typical tables read at a 5 ps input transition with one cml_buf_x1
input (its pin A capacitance) as the load, for each arc of the Liberty. The
paths carry no polarity operator, which Yosys does not read, and rise and
fall follow the output either way. The supply pins VB, VCC and VEE appear
only under ``USE_POWER_PINS``. cml_bias and cml_tap have models with the
supply pins only.

5. Sign-off
===========

signoff's logic check drives the pairs between VCC − 0.29 V and VCC at
every corner, reads an output below VCC − 0.2 V as 0 and above VCC − 0.1 V
as 1, and takes VB from a cml_bias on its own supply, as the
characterisation does. Its input drive stays 0.29 V at every corner, while
the tables drive each gate's own swing at each corner (0.276 to 0.306 V in
the committed Liberty), so the two differ by up to 16 mV of drive. cml_bias and cml_tap have no logic, so the
bias bench (the bias_v_rt row) and the tap bench (the tap_rails_apart row,
at most 1 nA between the rails) stand in for them. The planted fault
``aoi21_a1_b`` exchanges A1 with B in the stick file of cml_aoi21 and must
fail the logic check.

6. Agreement with signoff
=========================

The figures below come from signoff's arcs check in the ``.ci/run`` of
commit 7fb2d1c on two cores, which passed 765 items of 765 over the three
gates at the three corners, with the Liberty that is committed. Delays and transitions are held to 5% or 2 ps,
pin capacitance and static power to a factor of 1.35.

=====================  =======  ===============  ===============================
Figure                 Items    Median error     Largest error
=====================  =======  ===============  ===============================
Delay                  360      0.048 ps         −0.79 ps (−5.8%), cml_aoi21 A2
                                                 to Y fall, slow, 20 ps and 2 fF
Transition             360      0.072 ps         +0.49 ps (+4.7%), cml_and2 B to
                                                 Y_N fall, slow, 20 ps and 20 fF
=====================  =======  ===============  ===============================

Ten delays and thirteen transitions lie more than 5% from signoff's, all of
them within the 2 ps floor. The pin capacitances of the level-1 inputs (A of
cml_buf_x1 and cml_and2, B of cml_aoi21, and their partners) come out 9% to
12% over the largest value that signoff measured at typ (9.48 against
8.48 fF on A of cml_buf_x1), and 33% over at slow (10.6 against 8.02 fF),
near the factor of 1.35 that the check allows. The other inputs, which
drive followers, agree within 5%. These inputs draw base current only
after they rise. signoff integrates the input current less its final value
over its whole run, so the time before the edge, at the lower base current,
counts against the charge. Two runs of a rising A alone on cml_buf_x1 at
slow, outside signoff, show it. With signoff's drive, a 50 ps edge starting
at 82 ps and the charge taken over the whole 2.2 ns, they gave 7.93 fF. With
the drive of the tables, a 10 ps edge and the charge taken over the 180 ps
from the start of the edge, as the tables take it, they gave 10.59 fF. The static power agrees within 0.3% at typ
(5.554 mW for cml_buf_x1, 13.45 mW for cml_and2, 25.29 mW for cml_aoi21).

cml_obuf came later. In the run of ``signoff run signoff/cml.toml`` in the
working copy of its landing, the arcs check passed all 822 items of the four
cells. The 48 delays and transitions of cml_obuf at the three corners agree
as in the table below, its pin capacitance within 5% (4.07 against 4.01 fF
on A at typ) and its static power within 0.2% (49.6 mW at typ).

=====================  =======  ===============  ===============================
Figure                 Items    Median error     Largest error
=====================  =======  ===============  ===============================
Delay                  24       0.040 ps         −0.110 ps (−0.8%), A to Y_N
                                                 fall, slow
Transition             24       0.048 ps         −0.157 ps (−4.7%), A to Y_N
                                                 fall, fast
=====================  =======  ===============  ===============================
