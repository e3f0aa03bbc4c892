.. ---------------------------------------------------------------------------
.. ring.rst                    ring oscillator bench and mode sweep
.. ---------------------------------------------------------------------------

=====================================
Ring oscillator bench and mode sweep
=====================================

``buildcml ring`` closes N copies of a buffer cell into a ring and measures
its stage delay two ways: from the oscillation frequency, Td = 1/(2·N·f0)
as in *InP HBT Ring Oscillator with 2.0ps/stage Gate Delay* (section III),
and directly from the 50% crossings of consecutive stages. Every copy is the
netlist that ``signoff extract`` writes (wiring R and C), and the copies are
joined by the wire of an abutted row, as in the FO1 stage bench.
``buildcml sweep`` runs the same ring with the tail current set through VB
and looks for the jump from the normal mode to the higher-order mode that
the paper describes. With ``--layout`` both commands take the extracted
cml_ring17 block instead of a netlist ring.

1. Circuit
==========

The netlist ring is built as in the table below. cml_buf_x1 does not invert
(Y = A), so one joint of the ring is exchanged to make the loop inverting.

==================  =======================================================
Part                Value
==================  =======================================================
Stages              N copies of the cell (``--stages``, 17 by default);
                    stage k drives nets s{k} (Y) and s{k}_n (Y_N)
Joints              Y to the next A and Y_N to the next A_N through the
                    Metal3 pi section of the FO1 bench, as long as the
                    longer of the two pin-to-pin distances
Exchanged joint     the last stage drives stage 1 Y to A_N and Y_N to A,
                    through the longer exchanged wire of the stage bench
Dummy loads         F − 1 copies of the cell on every stage output
                    (``--fanout F``), each behind its own straight joining
                    wire, with their outputs open
Supplies            one VCC source for the ring stages, one for the dummy
                    loads and one for the bias cells, so that the ring
                    supply meters the ring alone
VB                  one extracted cml_bias for every 20 gates, ring and
                    dummies counted, all on one VB net; or an ideal source
                    with ``--vb``
==================  =======================================================

2. Start-up and run
===================

The ring starts from rest. Every supply, and VB when it comes from a source,
rises linearly from 0 to its value in 100 ps. The ring then grows out of the
small difference between the two nodes of each extracted pair, so no
initial condition is set. The run settings are the following.

==================  =======================================================
Setting             Value
==================  =======================================================
Settling time       800 ps before the measurement window opens
Run length          800 ps + 6 periods of a ring whose stages take
                    4 ps × F each (1616 ps at FO1 and 2432 ps at FO2 for
                    17 stages)
Time step           at most 0.25 ps, trapezoidal, KLU solver, one ngspice
                    thread
==================  =======================================================

In the six runs of section 5 the period settled within the second period,
by 320 ps. The settling time leaves room for a start with several edges in
the ring, which kept three edges for up to 520 ps in the mode sweep
(section 7) before they merged. The self-heating of each npn13G2 settles
with a time constant of about 5 ns in the model, so the period still
lengthens by less than 0.01% per period in the window.

The step was checked once against a finer one. The typ FO1 ring of section
5 run at 0.1 ps gave f0 = 10.465 GHz against 10.451 GHz at 0.25 ps (0.13%),
at 2.3 times the cost (``ring.simulate`` with ``step=0.1e-12`` on commit
a52e62e, 82 core-seconds).

3. Measurement
==============

The measurement reads the Y and Y_N waveforms of every stage and the ring
supply between the settling time and the end of the run.

A ring oscillates when all of the following hold. Otherwise it reports
oscillates = 0 with its swing and power, and never a period or a delay.

=======================================================  ==================
Condition                                                Limit
=======================================================  ==================
Peak-to-peak swing of every stage node                   ≥ 20 mV
Whole periods of every stage's differential voltage      ≥ 1
Differential amplitude of the last whole period against  ≥ 98%
the first, every stage
=======================================================  ==================

A ring that passes these tests but holds fewer than five whole periods in
the window, whose stages disagree on the period by more than 0.5%, or
whose loop phase lies more than 0.05 half-turns from an odd number, has not
settled. That is a failure of the run, never a pass or a zero.

The period is the mean over all stages of the time between the first and
the last rising zero crossing of the differential voltage, divided by the
whole periods between them. The direct delay of stage k runs from a 50%
crossing of stage k − 1 to the next crossing of stage k, single-ended, each
node at its own 50% level (the middle of its highest and lowest value in
the window). A crossing is paired with the next crossing of the following
stage whatever its sense, so that the exchanged joint needs no special
case. Every node gives the same number of crossings, as many rising as
falling, and Y and Y_N are averaged. The differential delay, from zero
crossing to zero crossing of Y − Y_N, is printed beside it as a
cross-check. The gap is the size of the difference between the two stage
delays, over Td from f0.

Note that in a settled ring in the normal mode the delays around the loop
add up to half a period, so the two methods agree to the accuracy of the
crossing interpolation whatever the stage delays are. The gap therefore
shows which mode the ring runs in. The loop phase 2·N·Td·f0 is 1 half-turn
in the normal mode and 3 in the next mode, where the gap is 200%.

The swing is the peak-to-peak value of each node over the whole periods.
The power per stage is the mean power of the ring supply over the whole
periods, divided by N.

4. Figures
==========

``buildcml ring`` prints the figures below as a table and writes the same
table to ``report.txt`` in its run folder,
``build/ring/CELL_N_foF_CORNER``. With ``--signoff`` it prints them as
``name = value`` for a signoff bench, taking the netlist, header and folder
from the ``SIGNOFF_*`` variables and extracting cml_bias beside the netlist
when the netlist lacks it.

===================  =======================================================
Figure               Meaning
===================  =======================================================
oscillates           1 or 0, by the conditions of section 3
f0_ghz               oscillation frequency
td_f0_ps             1/(2·N·f0)
td_direct_ps         mean direct single-ended stage delay
td_diff_ps           mean differential stage delay
method_gap_pct       gap of the two stage delays, percent of td_f0_ps
mode                 loop phase rounded to an odd number of half-turns
td_stage_min_ps      least and largest direct delay of one stage
td_stage_max_ps
growth_pct           change of the differential amplitude over the window
swing_min_mV         least and largest peak-to-peak swing of a stage node
swing_max_mV
power_per_stage_mW   ring supply power over N (netlist ring)
power_mW             block supply power, cml_obuf included (``--layout``)
obuf_swing           least peak-to-peak swing into an outside 50 Ω, in V
                     (``--layout``)
===================  =======================================================

5. Results
==========

The table below gives the 17-stage ring of cml_buf_x1 at the three corners,
with VB from cml_bias. Each line comes from ``buildcml ring cml_buf_x1
--stages 17 --fanout F --corner C`` on commit f6de412. The swing is the
range over the 34 stage nodes.

======  ====  =======  =========  =========  =======  =========  =============
Corner  FO    f0,      Td from    Td         Gap, %   Power per  Swing, mV
              GHz      f0, ps     measured,           stage, mW
                                  ps
======  ====  =======  =========  =========  =======  =========  =============
typ     1     10.451   2.814      2.814      0.002    5.45       297.0–300.8
typ     2     6.863    4.285      4.285      0.001    5.46       286.6–289.4
slow    1     8.126    3.620      3.620      0.002    4.85       274.2–276.9
slow    2     5.314    5.535      5.535      0.003    4.87       268.6–270.9
fast    1     12.943   2.272      2.272      0.001    6.32       320.4–325.7
fast    2     8.521    3.452      3.452      0.002    6.32       307.1–310.3
======  ====  =======  =========  =========  =======  =========  =============

Every run oscillated in the normal mode, and the differential delay agreed
with the single-ended one to 0.001 ps. The stage after the exchanged joint
and the stage that drives it are the slowest, because the exchanged wire
is longer. At typ FO1 stage 17 takes 2.913 ps and stage 1 2.851 ps against
2.803 to 2.809 ps for the others.

One run costs the following core-seconds (user and system time from
``/usr/bin/time -v``, signoff extract included), on the 8-core machine
with other work running beside it.

======  =========  =========
Corner  FO1        FO2
======  =========  =========
typ     36 s       128 s
slow    38 s       129 s
fast    39 s       135 s
======  =========  =========

6. cml_ring17
=============

``buildcml ring cml_buf_x1 --layout`` runs the extracted cml_ring17 block,
whose floor plan and build are given in *cml_ring17 ring oscillator block*.
It is a subcircuit with ports Y, Y_N, VB, VCC and VEE whose inner nets s1,
s1_n to s17, s17_n are the stage outputs, probed as ``v(xring.s1)``. Y and
Y_N are the outputs of cml_obuf. Each reaches a grounded 50 Ω through an
ideal DC block, a source held at the output's level in a separate
operating-point run of the block with no outside load, and ramped with the
supplies. VB comes from one cml_bias or from ``--vb``. The block reports its
whole supply power (power_mW), cml_obuf included, and obuf_swing, the least
peak-to-peak swing of the two outside loads.

Beside the ring's own figures the block run prints the following. Around
the loop the stage delays add up to half a period whatever each one is, so
the delays of the stages that drive the three wired joints (9, 13 and 17)
are printed apart from the median of the others.

=======================  ==================================================
Figure                   Meaning
=======================  ==================================================
td_abutted_median_ps     median delay of the stages on abutted joints
td_stage9_ps and so on   delay of each stage that drives a wired joint
liberty_td_ps            mean Liberty delay of cml_buf_x1 over the stages,
                         each at its next input pin's capacitance plus its
                         route capacitance, at the fixed point of the
                         transition tables
liberty_gap_pct          its gap from td_f0_ps, held to 10%
route_mean_fF            route capacitance of a stage net outside the
route_max_fF             cells, mean and largest
pair_mismatch_pct        largest difference between the two nets of a
pair_mismatch_stage      stage pair, and its stage
estimate_td_ps           the gate-delay formula on npn13G2 figures at the
                         same corner
=======================  ==================================================

The figures at the three corners are given in *cml_ring17 ring oscillator
block*, section 6.

7. Mode sweep
=============

``buildcml sweep CELL`` sets VB from an ideal source, with steady supplies,
and starts the ring from 1 and from 3 transitions. The start is set by
initial conditions on the stage nodes (VCC and VCC − 0.3 V) without uic, so
that every piece of an extracted net follows its main node in the initial
operating point. The transitions sit at the exchanged joint and after
stages round(i·N/3). The tail current is the mean collector current of
stage 1's tail device over the window.

Each run settles for 600 ps, runs to the length of section 2 (1416 ps for
17 stages at FO1) at a step of at most 0.5 ps, and is measured as in
section 3. It is then in the normal mode (mode 1), a higher mode (3 or
more), still, or unsettled. A coarse grid of VB runs from both starts in
parallel on three workers. For each start the edge of the normal mode is
the first pair of grid points, going down in VB from the first normal
point, whose lower point is not normal. Four bisection steps then halve
that interval, both starts side by side, and the lower point's state tells
a jump (a higher mode) from the end of oscillation.

===================  =======================================================
Setting              Value
===================  =======================================================
Grid                 VB 0.88, 0.94, 1.00, 1.06, 1.12 and 1.18 V
Bisection            4 steps on each start's edge (3.75 mV of VB)
Runs                 12 on the grid and 8 in the bisection
===================  =======================================================

The bound of *A 204.8GHz Static Divide-by-8 Frequency Divider in 250nm InP
HBT* (chart 3), ΔV > 6 (kT/q + Rex·Ic), is evaluated at the threshold
current, or where no jump appears at the lowest current of the normal
mode. Ic is the measured tail current and kT/q is taken at the ambient
temperature. Rex is the drawn RE (20 Ω) plus the device's own emitter
resistance in the kit's model (7.13 Ω × 4/Nx × vbic_re, 28.52 Ω at typ,
at the model's nominal 27 °C). A second bound adds the extracted wiring in
series with each RE.

The sweep of cml_buf_x1 (17 stages, FO1, typ) gave the table below, from
``buildcml sweep cml_buf_x1 --corner typ`` on commit a52e62e. Both starts
gave the same frequency within 0.4% at every grid point.

=======  ==========  ==========  ==========  ================================
VB       Tail        f0          Swing       State, from 1 / from 3
                                             transitions
=======  ==========  ==========  ==========  ================================
1.180 V  1.581 mA    10.554 GHz  340.8 mV    normal / normal
1.120 V  1.313 mA    10.330 GHz  280.3 mV    normal / normal
1.060 V  1.049 mA    10.000 GHz  219.3 mV    normal / normal
1.000 V  0.791 mA    9.501 GHz   157.6 mV    normal / normal
0.940 V  0.543 mA    8.681 GHz   90.3 mV     normal / normal
0.910 V  0.426 mA    8.051 GHz   38.2 mV     normal / normal
0.906 V  0.412 mA    7.989 GHz   32.8 mV     unsettled / normal
0.903 V  0.398 mA                            still / still
0.880 V  0.316 mA                            still / still
=======  ==========  ==========  ==========  ================================

The frequency and swing in the table are those of the start from 1
transition, except at 0.906 V, where that start had not settled and the
start from 3 transitions gives them.

No jump to a higher mode was seen. The ring stays in the normal mode from
1.58 mA down to 0.41 mA, where the swing has fallen to 33 mV, and stops
below 0.40 mA. The start from 3 transitions keeps three edges only for a
while before they merge into the normal mode, for about 100 ps at 0.54 mA,
270 ps at 0.79 mA, 460 ps at 1.31 mA and 520 ps at 1.58 mA, so the higher
mode lives longer at high current and no higher mode holds at low current.
At the edge of the normal mode (0.426 mA from 1 transition) the bound is
279 mV with Rex = 48.52 Ω and 302 mV with the 8.95 Ω of wiring added,
against a measured swing of 38 mV there.

The whole sweep took 271 core-seconds (``/usr/bin/time -v``, signoff
extract included) and 114 s of wall time on the 8-core machine. Near the
edge a 0.5 ps step moves f0 little: at VB = 1.12 V the start from 1
transition gave 10.330 GHz at 0.5 ps and 10.341 GHz at 0.25 ps (0.10%).

The same sweep on the extracted cml_ring17 (``buildcml sweep cml_buf_x1
--layout --corner typ`` on commit 2a51c8b, VB from a source) gave the table
below, and the sweep bench of the sign-off run gives the same edge.

========  ==========  ==========  ==========  ================================
VB        Tail        f0          Swing       State, from 1 / from 3
                                              transitions
========  ==========  ==========  ==========  ================================
1.180 V   1.489 mA    9.889 GHz   310.4 mV    normal / unsettled
1.120 V   1.236 mA    9.658 GHz   255.3 mV    normal / unsettled
1.060 V   0.987 mA    9.325 GHz   199.8 mV    normal / normal
1.000 V   0.743 mA    8.830 GHz   141.1 mV    normal / normal
0.940 V   0.510 mA    8.025 GHz   75.9 mV     normal / normal
0.925 V   0.454 mA    7.739 GHz   53.8 mV     normal / normal
0.9175 V  0.427 mA    7.583 GHz   38.2 mV     normal / normal
0.9137 V  0.413 mA    7.507 GHz   26.8 mV     normal / normal
0.910 V   0.400 mA                            still / still
0.880 V   0.296 mA                            still / still
========  ==========  ==========  ==========  ================================

No jump appeared on the block either. From three transitions at the two
highest currents the edges had not merged or settled within the run, and
below them they merged into the normal mode. The bound at the edge of the
normal mode (0.413 mA) is 276 mV, or 298 mV with the extracted wiring in
series with each RE, against a measured swing of 27 mV there. On two cores
the sweep bench took 287 s and 536 core-seconds.

Not run: the sweep at the slow and fast corners and at FO2.

8. Checks of the measurement
============================

``tests/test_ring.py`` and ``tests/test_sweep.py`` hold the following
second opinions and limit cases.

=============================  ==============================================
Figure                         Compared with
=============================  ==============================================
f0                             ngspice's own ``meas`` of five periods of
                               v(s1) − v(s1_n) in the same run of the typ
                               FO1 ring, within 0.2%
Td measured, Td from f0        synthetic rings of known stage delays, equal
                               and unequal, the slow stage at three places
                               and the delays in both orders, within 0.01%
Power per stage                the tail collector current of stage 1 times
                               VCC, within 2%
obuf_swing                     a fifth of the stage swing, on a stand-in
                               block whose output buffer is a cml_buf_x1
                               (200 Ω on chip beside the outside 50 Ω),
                               within 15%
Swing bound                    a hand value, 446.3 mV at 1 mA and 27 °C, and
                               the kit's model file for 7.13 Ω and vbic_re
=============================  ==============================================

The limit cases are a swing just under and over 20 mV, a decay just past
and short of 2%, a period spread just either side of 0.5%, a loop phase
just either side of 0.05 half-turns from an odd number, a window one period
short, a ring in the next mode, a flat and a decaying ring, and missing,
garbled, short and incomplete tables, each of which must fail or report 0. The sweep
is tested on made-up rings: a jump found by bisection to the grid step over
16, the grid in three orders, hysteresis between the starts, a higher mode
above the normal one, no jump, an unsettled point, and a failed run, which
fails the sweep.
