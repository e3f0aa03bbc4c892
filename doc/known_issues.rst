.. ---------------------------------------------------------------------------
.. known_issues.rst            faults that signoff does not show
.. ---------------------------------------------------------------------------

============
Known issues
============

This document holds the faults against the kit's rules or the project's own
limits that ``signoff run`` does not report. Each is named as in the report
that found it. A fault that is not mended stays here with its figure, and
not in ``signoff/pending``.

1. Wide-line spacing
====================

signoff's drc and abutment checks run the kit's KLayout deck. Its wide-line
spacing rules (M1.e and M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR)
separate a metal from its own wide part, the part that survives an opening
by half the rule's width, in KLayout's default shielded mode. In that mode
the deck reports nothing where a 1.50 µm Metal1 line runs 0.20 µm beside the
VEE rail over 2.11 µm, which M1.e forbids, and the same separation with
shielding off reports it. The edge of the wide shape, which lies on the edge
of its own wide part, is the likely shield. A line that runs closer than the
rule beside a rail or beside the wide metal of a device therefore passes
signoff.

``buildcml wide-space`` runs the same rules with shielding off. It takes
the space, width and run of each rule from the kit's own rule table
(``sg13g2_tech_default.json``) and the kit's layers, leaves the inductor
marker out of the wide TopMetal2 as the kit does, and counts an edge pair
once when both of its lines are wide. ``make check`` runs it on every cell
and on cml_ring17 before the models are built, and a fault stops CI. Its
tests put a case on each side of the space of every rule, of the width of
M1.e and M2.e and of the run of M1.e, and apply two planted patches in
``tests/faults/`` that it must find: the VCC drop of cml_and2 lowered
towards the VEE rail (two M1.e) and the a1s riser of cml_aoi21 moved
towards qa1 and qc1 (two M2.e).

The table below gives the reading of each item of the report that first
showed these faults. The reading is that of ``buildcml wide-space`` on the
GDS of commit 747910b and on the arrays that ``signoff run`` built from it
(``drc/checked.gds`` and ``abutment/placed.gds``).

==============================  =========================================
Item                            Reading
==============================  =========================================
cml:abutment:rows_18.9um/M1.e   no fault
cml:abutment:rows_18.9um/M2.e   no fault
cml:drc:cml_and2/M1.e           no fault
cml:drc:cml_aoi21/M2.e          no fault
cml:drc:cml_buf_x1/M1.e         no fault
cml:drc:cml_ring17/M1.e         no fault
==============================  =========================================

The abutment array is built inside signoff, so junctions between row cells
other than those of cml_ring17 are not checked by ``make check``. They were
read from that array once, in the run named above, and not in CI.
