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
4f1ce7e, started as ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``
on an Intel Xeon at 2.00 GHz, so that the run saw two cores. pip had no cache,
because HOME was empty. The planned minutes are those of *buildcml
architecture*, section 11.

=====================================================  ==========  ========
Step                                                   Measured    Planned
=====================================================  ==========  ========
Environments (``.venv`` and ``.venv-pex``)             100 s       5 min
Library: netlists, five stick compiles, LEF, decks     29 s        3 min
Unit tests (362 passed, 1 expected failure)            139 s       2 min
``signoff run``, whole                                 1310 s      20 min
Extraction and characterisation                        not built   12 min
Ring and studies                                       not built   8 min
Routed block                                           not built   5 min
Total                                                  26 min 18 s
=====================================================  ==========  ========

Within ``signoff run`` the spec group took 1091 s. Most of it is the
headroom bench, twelve runs (three corners at 0 and 100 °C and at 3.871 and
4.029 V) of four gates' worth of extracted cells in two copies, each run
about 2 minutes of one core, beside three swing runs, three bias runs and the
stage bench. The three planted faults took 192 s, abutment of the five cells
60 s, pex 35 s and drc 22 s. Of the unit tests, the bench tests run the bias,
swing and a tail check on the schematics at typ (about 15 s), and the LVS
tests run the kit's deck on four cells.

2. Margin
=========

The measured run leaves about 34 minutes of the hour for the parts that are
not built. The plan gives them 25 minutes, and each will be timed the same
way when it lands. The headroom bench is the largest step so far. On the
schematics at the fast models, 0 °C and 4.029 V, a 0.5 ps step read the
largest VCE 1.6 mV under a 0.2 ps run and a 1 ps step 11 mV under, so the
bench keeps 0.5 ps.
