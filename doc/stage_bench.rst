.. ---------------------------------------------------------------------------
.. stage_bench.rst             FO1 and FO2 stage bench
.. ---------------------------------------------------------------------------

===========
Stage bench
===========

The stage bench measures a row cell as it works in an abutted row. The cell
under test is driven by a copy of itself, which an ideal CML edge drives, and
loaded by one (FO1) or two (FO2) copies of itself. In the extracted bench
every copy is the netlist that ``signoff extract`` writes with
``parasitics = "rc"``, and the cells are joined through the wire of an
abutted row. In the schematic bench every copy is the schematic netlist and
the cells are joined directly. ``buildcml sim`` runs both and prints them
side by side, and signoff runs the same code as its ``stage`` bench.

1. Circuit
==========

The bench is built as in the table below. VB comes from a replica of the
tail (a diode-connected npn13G2 over the tail rppd, fed with 1.5 mA from
VCC), so the tail current is 1.5 mA at every corner.

=====================  =====================================================
Part                   Value
=====================  =====================================================
Exchanged joint        a third extracted FO1 run joins every cell Y to A_N
                       and Y_N to A through the longer of those two pin
                       distances, as where a cell is used inverted
Input edge             300 mV from VCC, 10 ps ramps, true input rises at
                       60 ps and falls at 200 ps, run to 340 ps
Time step              0.05 ps, one ngspice thread a run
Joining wire           Metal3 of the technology LEF (0.20 µm, 0.103 Ω/sq,
                       CPERSQDIST and EDGECAPACITANCE), as one pi section,
                       as long as the Manhattan distance between the centres
                       of the output pin and of the next cell's input pin
Loads                  FO1 one copy, FO2 two copies, each behind its own
                       joining wire
=====================  =====================================================

2. Delays and swing
===================

Each node's 50% level is the middle of its own high and low, read in the
20 ps before each input edge. A single-ended delay runs from the crossing of
one input wire to the crossing of the output wire of the same sense (A to Y,
A_N to Y_N), so each stage gives four: Y rise, Y fall, Y_N rise and Y_N fall.
The stage delay is the worst of the four. The differential delays, from the
zero crossing of A − A_N to that of Y − Y_N, are printed beside them. The
swing is each output's high less its low.

3. Figures
==========

The bench prints the figures below. The first six are judged by rows of
``signoff/cml.toml``. The two ratios gate at typ, and the wiring figures are
stretch rows.

=======================  ====================================================  ==============
Figure                   Meaning                                               Limit
=======================  ====================================================  ==============
fo1_ratio                extracted FO1 stage delay over the schematic's        ≤ 1.25 at typ
fo1_exchanged_ratio      the same with every joint exchanged                   ≤ 1.25 at typ
stage_wiring_fF          larger of the two stage nodes: output net, joining    ≤ 3.7 fF
                         wire and the next input net, each net's coupling to
                         its partner counted twice
pair_mismatch_pct        difference of the two stage nodes over the larger     ≤ 10%
pin_load_ohm             wiring resistance from an output pin to its load      ≤ 10 Ω
                         rppd, the larger of the two
re_series_ohm            wiring resistance in series with an RE rsil, both     ≤ 2 Ω
                         ends, the larger of the two
fo1_ps, fo2_ps           extracted stage delay at FO1 and FO2
fo1_schematic_ps         schematic stage delay, and the same at FO2
tail_vbc_max_mV          largest VBC of the tail of the cell under test
tail_vce_min_mV          least VCE of that tail
swing_min_mV             least and largest output swing, extracted FO1
=======================  ====================================================  ==============

Magic attaches every npn13G2 terminal to the label node of its net, and for a
pin net that node is the pin. The pin-to-load resistance is therefore the
resistance in the load path of the simulated cell, and it includes Magic's
own resistance of the rppd head.
