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
b52fde5, started as ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``
on an Intel Xeon at 2.00 GHz, so that the run saw two cores. pip had no cache,
because HOME was empty. The planned minutes are those of *buildcml
architecture*, section 11.

=====================================================  ========  ========
Step                                                   Measured  Planned
=====================================================  ========  ========
Environments (``.venv`` and ``.venv-pex``)             88 s      5 min
Library: netlists, two stick compiles, LEF             11 s      3 min
Unit tests (301 passed, 1 expected failure)            94 s      2 min
``signoff run``, whole                                 130 s     20 min
Extraction and characterisation                        not built 12 min
Ring and studies                                       not built 8 min
Routed block                                           not built 5 min
Total                                                  5 min 23 s
=====================================================  ========  ========

Within ``signoff run`` the checks run in parallel. The stage bench (FO1 and
FO2 extracted and schematic, and FO1 and FO2 with exchanged joints, at three
corners) took 107 s, drc 97 s, abutment 80 s and the two planted faults 10 s.
Of the unit tests, the stage bench tests extract cml_buf_x1, run the bench
once at typ and one signoff pex check, and the stick, LEF and LVS tests hold
ten stick compiles and two runs of the kit's LVS.

2. Margin
=========

The measured run leaves about 54 minutes of the hour for the parts that are
not built. The plan gives them 25 minutes, and each will be timed the same
way when it lands.
