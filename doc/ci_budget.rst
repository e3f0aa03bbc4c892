.. ---------------------------------------------------------------------------
.. ci_budget.rst               measured CI time on two cores
.. ---------------------------------------------------------------------------

=========
CI budget
=========

CI runs ``bash .ci/run`` on a fresh clone with an empty HOME and must end
within 60 minutes. The machine that runs it has eight cores today and may
have two, so each run is counted in core-seconds (user plus system time) as
well as in wall time. Each step of ``make check`` prints its own time, and
``.ci/run`` prints the time of the environments.

1. Run with the wide-line spacing check
=======================================

The times below come from two runs of ``.ci/run`` on fresh clones of
commit a9d64d8, which adds ``make wide-space`` after the library step and
solves the characteriser's operating points at reltol 1e-4. Both were
started as ``HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c CORES
bash .ci/run`` at the same time on an AMD EPYC host, one on cores 6 and 7
and one on cores 0 to 5. Both exited 0 with ``SIGNOFF OPEN``. The same
steps took less than half the time of section 2 on this host, so these runs
are not compared step by step with the earlier sections.

=====================================================  ==========  ==========
Step                                                   2 cores     6 cores
=====================================================  ==========  ==========
Environments (``.venv`` and ``.venv-pex``)             49 s        49 s
Library, with cml_ring17 placed, routed and merged     22 s        22 s
``make wide-space``, seven layouts                     0 s         0 s
Models: ``buildcml char`` and ``buildcml verilog``     177 s       76 s
Unit tests (809 passed, 2 expected failures)           131 s       127 s
``signoff run``, whole                                 1306 s      480 s
Total                                                  28 min 5 s  12 min 33 s
Core-seconds (user plus system)                        3,118       2,832
=====================================================  ==========  ==========

The step timer counts whole seconds, and the wide-line spacing check of all
seven layouts took 0.55 s in a separate run. Within the two-core ``signoff
run`` the spec group took 1175 s, the logic check 480 s, the arcs check
452 s and the four planted faults 131 s, side by side.

2. Run on two cores with the redrawn gates
==========================================

The times below come from one run of ``.ci/run`` on a fresh clone of commit
5ef645a (cml_and2 redrawn, the gate bench with its internal nodes), started
as ``HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 6,7 bash
.ci/run`` on an Intel Xeon at 2.00 GHz, so that the run saw two cores, while
other work ran on the other six. It exited 0 after 58 min 42 s and 6,199
core-seconds, 78 s under the bound. The redraw of cml_aoi21 that followed
changes no bench and no run count.

=====================================================  ==========
Step                                                   2 cores
=====================================================  ==========
Environments (``.venv`` and ``.venv-pex``)             130 s
Library, with cml_ring17 placed, routed and merged     46 s
Models: ``buildcml char`` and ``buildcml verilog``     482 s
Unit tests (773 passed, 2 expected failures)           233 s
``signoff run``, whole                                 2631 s
Total                                                  58 min 42 s
=====================================================  ==========

Within ``signoff run`` the spec group took 2380 s, the arcs check 1286 s,
the logic check 1050 s, the four planted faults 249 s and pex 206 s, side
by side. The two cores were 88% busy over the run. The slow-corner leakage
decks of the arcs check reach their operating point only by true gmin
stepping; one of them timed out at ten minutes in an earlier CI run, so the
configuration sets ``patience = 3``.

3. Run with cml_obuf and cml_ring17
===================================

The times below come from one run of ``.ci/run`` on a fresh clone of commit
f55544a, started as ``HOME=$(mktemp -d) CI=true /usr/bin/time -v bash
.ci/run`` on all eight cores. The whole run took 23 min 47 s and 6,810
core-seconds.

=====================================================  ==========
Step                                                   8 cores
=====================================================  ==========
Environments (``.venv`` and ``.venv-pex``)             99 s
Library, with cml_ring17 placed, routed and merged     39 s
Models: ``buildcml char`` and ``buildcml verilog``     123 s
Unit tests (718 passed, 2 expected failures)           228 s
``signoff run``, whole                                 938 s
Total                                                  23 min 47 s
=====================================================  ==========

Within ``signoff run`` the spec group took 744 s, the arcs check 486 s, the
logic check 477 s and pex 209 s, side by side. The headroom bench is the
largest part of the spec group: its twelve runs took 155 to 596 s each on
the loaded machine, because each run now holds cml_obuf and its DC blocks
beside the three gates and cml_bias in two copies. The four planted faults
took 191 s and abutment of the six row cells 114 s.

4. Ring and studies on two cores
================================

Each new bench was run alone with ``taskset -c 0,1 signoff sim
signoff/cml.toml BENCH`` on commit 2a51c8b, whose cells and benches are
those of f55544a. signoff's extraction of the cells that a bench needs is
included.

==========  ==============================  ==========  =============
Bench       Runs                            Wall        Core-seconds
==========  ==============================  ==========  =============
ring17      three corners                   167 s       251
sweep       typ, 20 ring runs               287 s       536
estimate    three corners                   11 s        15
cmos        one (no corner bears on it)     45 s        52
obuf        three corners                   13 s        18
==========  ==============================  ==========  =============

Placing, routing and merging cml_ring17 (``buildcml block cml_ring17``)
takes about 5 s of one core.

5. Projection to two cores
==========================

The five-cell run of *buildcml architecture*, section 11, kept two cores
89% busy (4,480 core-seconds in 42 minutes under ``taskset -c 0,1``). At
that packing the 6,810 core-seconds of section 3 need about 64 minutes on
two cores, over the 60-minute bound. That landing was not run whole on two
cores. The headroom bench's growth with cml_obuf (about 1,560 core-seconds
more) is the largest part of the rise, and the mode sweep the next. The
whole run of section 2 packed the two cores a little better (88%) and took
fewer core-seconds on two cores than the eight-core run of section 3, and so
ended within the bound.

6. Earlier run on two cores
===========================

The times below come from one run of ``.ci/run`` on a fresh clone of commit
7fb2d1c, started as ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``
on an Intel Xeon at 2.00 GHz, so that the run saw two cores. pip had no cache,
because HOME was empty. The planned minutes are those of *buildcml
architecture*, section 11.

=====================================================  ===========  ========
Step                                                   Measured     Planned
=====================================================  ===========  ========
Environments (``.venv`` and ``.venv-pex``)             100 s        5 min
Library: netlists, five stick compiles, LEF, decks     31 s         3 min
Models: ``buildcml char`` and ``buildcml verilog``     279 s        12 min
Unit tests (449 passed, 1 expected failure)            187 s        2 min
``signoff run``, whole                                 1859 s       20 min
Ring and studies                                       not built    8 min
Routed block                                           not built    5 min
Total                                                  40 min 56 s
=====================================================  ===========  ========

The models step runs ``signoff extract`` on the three gates and cml_bias,
then nine operating-point runs and 24 table runs, two at a time. The table
runs cover three gates at three corners with eight held states, each of 16
points with two transients.

Within ``signoff run`` the spec group took 1670 s, the arcs check 812 s and
the logic check 584 s, and the three ran side by side, so their times
overlap. The spec group now holds the gate benches stage_and2 and
stage_aoi21 beside the headroom bench, whose twelve runs of four gates'
worth of extracted cells in two copies are still its largest part. The four planted faults took 188 s, abutment of the five cells
80 s, pex 71 s and drc 35 s. Of the unit tests, the klayout-pex comparison
runs both extractions of cml_buf_x1 through the gate bench (about 40 s),
the bench tests run the bias, swing and a tail check on the schematics at
typ (about 15 s), and the LVS tests run the kit's deck on four cells.

A run of commit cfc1483, which lacks only one unit test and a docstring of
7fb2d1c, took 15 min 1 s on all eight cores, with the models step at 108 s
and ``signoff run`` at 551 s.

7. Margin
=========

On the Intel Xeon host of section 2 the whole run on two cores ended 78 s
under the bound. On the AMD EPYC host of section 1 it ended after 28 min
5 s. The host that CI runs on is not known here, so the smaller margin is
the one that counts. What section 1 adds was not timed on the Xeon host: the
wide-line spacing check (under a second), 36 unit tests (about 6 s on the
EPYC host) and the operating-point decks at the tighter tolerance. The
routed block is still to come. The characterisation and signoff's arcs
and logic checks grow with each cell and corner, so a gate added later is
timed against this margin. The headroom bench keeps its 0.5 ps step: on the
schematics at the fast models, 0 °C and 4.029 V, a 0.5 ps step read the
largest VCE 1.6 mV under a 0.2 ps run and a 1 ps step 11 mV under. The
characterisation steps at 0.25 ps. The A1 table of cml_aoi21 at the slow
corner, run once at 0.1 ps and once at 0.25 ps with ``buildcml.char``
before commit 92fc33e, moved by at most 0.025 ps (0.5%) in any delay or
transition, and the coarser run took half the time.
