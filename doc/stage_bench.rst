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
Joining wire           a Metal3 bridge with a Via2 onto each pin, as one pi
                       section, as long as the Manhattan distance between
                       the centres of the output pin and of the next cell's
                       input pin and never under 0.48 µm; its capacitance
                       is the technology LEF's for a 0.20 µm wire
                       (CPERSQDIST and EDGECAPACITANCE), its resistance the
                       typical one of the kit's Magic extraction rules
                       (0.088 Ω/sq on Metal3, 9 Ω for each Via2 cut)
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

4. Gate bench
=============

``buildcml sim`` runs cml_and2 and cml_aoi21 in the same chain as the
buffer: a driver, the cell under test and one (FO1) or two (FO2) loads, all
copies of the gate. Each input pair is switched in turn. The driver takes
the ideal edge on that pair, its Y and Y_N drive the same pair of the cell
under test, and the outputs of the cell under test drive the same pair of
the loads. In the extracted column each joint is the Metal3 pi section of
section 1, as long as the distance from Y to the switched input pin of the
next cell. The schematic column joins the cells directly.

The other inputs are held by ideal sources at VCC (1) or VCC − 300 mV (0),
the complement pin at the other level. The bench takes the first setting,
counting up from all inputs low, at which the switched input moves Y, and
refuses any setting at which it would not, by the functions in
``buildcml.cells.FUNCTIONS``. The settings are given in the table below.

=========  ========  ===============  ==============
Cell       Switched  Held             Sense
=========  ========  ===============  ==============
cml_and2   A         B = 1            non-inverting
cml_and2   B         A = 1            non-inverting
cml_aoi21  A1        A2 = 1, B = 0    inverting
cml_aoi21  A2        A1 = 1, B = 0    inverting
cml_aoi21  B         A1 = 0, A2 = 0   inverting
=========  ========  ===============  ==============

An inverting stage still drives the true pin of the next stage from Y. The
stimulus then starts high, so that the true input of the cell under test
rises first as in the buffer, and the delays run from a rising input to a
falling output of the same sense (A1 to Y, A1_N to Y_N).

The cell under test is fed from its own VCC source, and its power is VCC
times the time average of that source's current over the whole run. It
counts the load resistors, the tail and any level-shift followers of the
cell. For every switched input and fanout the bench prints the four
single-ended delays, the two differential delays, the worst single-ended
delay, the swing of Y and of Y_N and the power. cml_buf_x1 keeps its stage
table and prints the swing and power rows below it. The ``--signoff`` figures
of the buffer are unchanged, and no power is measured there.

The figures at the three corners are given in the table below, from the
extracted column, with the schematic's worst FO1 delay for comparison. They
come from ``buildcml sim CELL --corner CORNER`` on commit 747910b, with the
layouts redrawn to the stage-path budget. The swing is the smaller of Y and
Y_N at FO1, and the power is that at FO1.

=========  =====  ======  ==========  ========  ========  ========  ========
Cell       Input  Corner  Schematic   FO1       FO2       Swing     Power
                          FO1
=========  =====  ======  ==========  ========  ========  ========  ========
cml_and2   A      typ     2.55 ps     3.35 ps   5.18 ps   293 mV    13.6 mW
cml_and2   B      typ     4.15 ps     6.09 ps   6.71 ps   293 mV    13.6 mW
cml_aoi21  A1     typ     4.16 ps     6.69 ps   7.42 ps   284 mV    25.5 mW
cml_aoi21  A2     typ     6.80 ps     11.25 ps  11.71 ps  284 mV    25.5 mW
cml_aoi21  B      typ     2.56 ps     3.86 ps   5.30 ps   288 mV    25.5 mW
cml_and2   A      slow    3.26 ps     4.18 ps   6.29 ps   307 mV    12.5 mW
cml_and2   B      slow    5.34 ps     7.34 ps   8.08 ps   307 mV    12.5 mW
cml_aoi21  A1     slow    5.53 ps     8.44 ps   9.35 ps   295 mV    22.9 mW
cml_aoi21  A2     slow    8.66 ps     13.53 ps  14.11 ps  294 mV    22.9 mW
cml_aoi21  B      slow    3.22 ps     4.77 ps   6.41 ps   301 mV    23.0 mW
cml_and2   A      fast    2.08 ps     2.79 ps   4.39 ps   275 mV    15.0 mW
cml_and2   B      fast    3.32 ps     5.30 ps   5.83 ps   275 mV    15.0 mW
cml_aoi21  A1     fast    3.23 ps     5.47 ps   6.08 ps   267 mV    28.8 mW
cml_aoi21  A2     fast    5.43 ps     9.52 ps   9.90 ps   266 mV    28.8 mW
cml_aoi21  B      fast    2.04 ps     3.29 ps   4.47 ps   270 mV    28.7 mW
=========  =====  ======  ==========  ========  ========  ========  ========

At typ cml_buf_x1 takes 5.74 mW extracted and 5.93 mW in the schematic. The
8.8 Ω of wiring in series with the extracted tail resistor lowers the tail
current, while VB comes from the replica of the drawn tail.

The A2 input of cml_aoi21 is the slowest path of the library. Its extracted
FO1 delay is 1.65 times the schematic's. On the layout before the redraw it
was 1.75 times, and klayout-pex, which extracts no resistance, found 1.63
times on that layout (section 5), so most of the added delay comes from
wiring capacitance on that path. The cml_and2 and cml_aoi21 document
locates it node by node.

signoff runs the gate bench as the ``stage_and2`` and ``stage_aoi21``
benches at typ (``buildcml sim CELL --signoff``), and holds the worst FO1
delay ratio over the inputs of each gate to the budget of 1.25 in the rows
delay_ratio_and2 and delay_ratio_aoi21. Both miss after the redraw (1.468
and 1.653) and stand in ``signoff/pending`` with their figures.

4a. Stage-path wiring of the gates
==================================

For every input the gate bench prints the wiring figures of section 3 for
the joint from Y and Y_N to that input's pair (stage_wiring_fF,
pair_mismatch_pct, pin_load_ohm, prefixed with the input), and the worst
over the inputs without a prefix, which the stretch rows stage_wiring_and2,
pair_mismatch_and2, pin_load_and2 and their cml_aoi21 twins judge at typ.

The stage path of a lower-level input also runs through internal nodes of
the cell, listed in the table below: follower outputs, shift-diode outputs
and the common nodes between levels that its current passes. For each node
the bench prints the wiring capacitance of the extraction (coupling counted
once) as ``node_NAME_fF`` and the drawn wiring resistance as
``node_NAME_ohm``.

=========  =====  ================================================
Cell       Input  Internal nodes on its stage path
=========  =====  ================================================
cml_and2   A      t1
cml_and2   B      b2, b2n, t2, t1, c1
cml_aoi21  B      t1
cml_aoi21  A1     a1s, a1sn, t2, t1, c1
cml_aoi21  A2     fa2, fa2n, a2s, a2sn, t3, t2, c2, t1, c1
=========  =====  ================================================

Every one of these nodes touches an npn13G2, to which signoff's extraction
gives no resistance, so the resistance is taken from the drawing. The stick
drawer writes the centre line, layer and width of every wire, the cut count
of every via level and the box of every device terminal into
``build/stick/CELL/routes.json``. ``buildcml/routes.py`` splits each wire
where another wire, a via or a terminal lands on it, gives each piece its
layer's sheet resistance over its width and each via level one cut's
resistance over its cut count, and solves the network. The values are the
typical ones of the kit's Magic extraction rules, which signoff's RC
extraction applies (0.110 Ω/sq on Metal1, 0.088 Ω/sq on Metal2 to Metal5,
9 Ω for a Via1 to Via4 cut). The technology LEF gives the high corner
(0.135 Ω/sq, 0.103 Ω/sq and 20 Ω). A device terminal counts as ideal
metal. A node's figure is the largest resistance between two of its device
terminals. The worst per input is ``INPUT_int_node_r_ohm``, the worst of the
cell ``int_node_r_ohm``, which the stretch rows int_node_r_and2 and
int_node_r_aoi21 hold to 10 Ω at typ. ``tests/test_routes.py`` checks the
solver against a hand calculation (10 µm of Metal2 at 0.5 µm and a
two-cut Via1, 1.76 Ω + 4.5 Ω).

5. klayout-pex comparison
=========================

``buildcml sim CELL --pex klayout-pex`` extracts the cell with klayout-pex
and runs the gate bench on that netlist beside the schematic. The result is
a second opinion on the signoff extraction only. The Liberty views and
sign-off use ``signoff extract``.

klayout-pex 0.6.12 runs from ``.venv-pex`` in ``build/sim/CELL/CORNER/kpex``
with ``PDK_ROOT`` and ``PDK=ihp-sg13g2`` set, as follows.

.. code-block:: none

   kpex extract --pdk ihp-sg13g2 --cell CELL
                --gds build/sim/CELL/CORNER/kpex/CELL.gds
                --2.5D --mode CC --blackbox true
                --cache-lvs false --threads 1
                --out-dir build/sim/CELL/CORNER/kpex
                --out-netlist build/sim/CELL/CORNER/kpex/CELL.kpex.spice

The 2.5D engine extracts the capacitance of every net to ground (VEE) and
to its neighbours. It refuses ``--mode RC`` on these cells, because its
SG13G2 technology has no layer for the HBT emitter window (EmWind), so the
netlist holds no wiring resistance. ``--blackbox true`` keeps the MIM
capacitor as a cap_cmim device. Without it the engine counts the MIM plate
as 20.5 fF of wiring. The engine reads the SG13G2 layer stack and LVS deck
that ship with klayout-pex. Neither can be pointed at the files of the kit
under ``PDK_ROOT``.

klayout-pex is given a flat copy of the layout with its Metal5 merged,
``build/sim/CELL/CORNER/kpex/CELL.gds``. Its MIM extractor drops a cap_cmim
whose bottom plate is more than one Metal5 polygon, and two of the three
plates of cml_aoi21 carry a Via4 landing pad as a second polygon.

The netlist is rewritten as one ``.subckt CELL`` in the port order of the
schematic, with the kit's npn13G2 (Nx), rppd and rsil (w, l, b) and
cap_cmim (w, l). A layout cell that klayout-pex writes as a subcircuit
named after its device is flattened into the cell. le and we of the npn13G2
are dropped, because the model scales with Nx alone, and postsim stays 0,
so the rppd model keeps its head resistance. The count of each device must
equal that of the schematic, and a netlist with no capacitance is refused.

``tests/test_sim_pex.py`` runs both extractions of cml_buf_x1 at typ through
the gate bench on one core and holds the klayout-pex delay within a factor
of 2 of the signoff one. The figures below are from that test on commit
47d1a75, which took 34 s on one core.

==========  =========  ============  ======
Fanout      signoff    klayout-pex   Ratio
==========  =========  ============  ======
FO1         3.015 ps   3.020 ps      1.002
FO2         4.122 ps   3.964 ps      0.962
==========  =========  ============  ======

The two agree within 4%. klayout-pex has no pin-to-load or RE series
resistance, so its output swing equals the schematic's (297.7 mV at FO1
against 296.7 mV extracted), and its extra delay comes from capacitance
alone. The gates compare as in the table below, worst FO1 delay at typ,
from ``buildcml sim CELL --pex klayout-pex`` on the same commit. These are
the gate layouts before their redraw to the stage-path budget, and
klayout-pex was not run on the redrawn ones.

=========  =====  =========  ============
Cell       Input  signoff    klayout-pex
=========  =====  =========  ============
cml_and2   A      3.46 ps    3.38 ps
cml_and2   B      6.36 ps    6.33 ps
cml_aoi21  A1     6.93 ps    6.50 ps
cml_aoi21  A2     11.91 ps   11.11 ps
cml_aoi21  B      4.01 ps    3.88 ps
=========  =====  =========  ============
