.. ---------------------------------------------------------------------------
.. ci_budget.rst               measured CI time on two cores
.. ---------------------------------------------------------------------------

=========
CI budget
=========

CI runs ``bash .ci/run`` on a fresh clone with an empty HOME and must end
within 60 minutes on a machine of two cores. Each step of ``make check``
prints its own time, and ``.ci/run`` prints the time of the environments.

1. Measured run
===============

The times below come from one run of ``.ci/run`` on a fresh clone of commit
7fb2d1c, started as ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``
on an Intel Xeon at 2.00 GHz, so that the run saw two cores. pip had no cache,
because HOME was empty. The planned minutes are those of *buildcml
architecture*, section 11.

=====================================================  ==========  ========
Step                                                   Measured    Planned
=====================================================  ==========  ========
Environments (``.venv`` and ``.venv-pex``)             100 s       5 min
Library: netlists, five stick compiles, LEF, decks     31 s        3 min
Models: ``buildcml char`` and ``buildcml verilog``     279 s       12 min
Unit tests (449 passed, 1 expected failure)            187 s       2 min
``signoff run``, whole                                 1859 s      20 min
Ring and studies                                       not built   8 min
Routed block                                           not built   5 min
Total                                                  40 min 56 s
=====================================================  ==========  ========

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

2. Margin
=========

The measured run leaves about 19 minutes of the hour for the ring, its
studies and the routed block, which the plan gives 13 minutes. Each will be
timed the same way when it lands. The characterisation and signoff's arcs
and logic checks grow with each cell and corner, so a gate added later is
timed against this margin. The headroom bench keeps its 0.5 ps step: on the
schematics at the fast models, 0 °C and 4.029 V, a 0.5 ps step read the
largest VCE 1.6 mV under a 0.2 ps run and a 1 ps step 11 mV under. The
characterisation steps at 0.25 ps. The A1 table of cml_aoi21 at the slow
corner, run once at 0.1 ps and once at 0.25 ps with ``buildcml.char``
before commit 92fc33e, moved by at most 0.025 ps (0.5%) in any delay or
transition, and the coarser run took half the time.
