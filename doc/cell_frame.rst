.. ---------------------------------------------------------------------------
.. cell_frame.rst              CMLSite cell frame in numbers
.. ---------------------------------------------------------------------------

==========
Cell frame
==========

Every row cell of buildcml sits on one site, CMLSite, and is built from the
same frame: a VEE rail along the bottom edge, a VCC rail along the top edge,
the bias rail VB near VEE, a row of ptap1 ties under VEE and Metal2 signal pins.
Rows are flipped in turn, so two rows share each rail. The numbers below are
held in ``buildcml/frame.py``, which the stick compiler and the LEF writer
read. All figures are in micrometres, with y = 0 at the VEE edge of an
unflipped cell. The frame was changed from the starting plan while the first
two cells were drawn, and again when cml_buf_x1 was redrawn to its stage-path
budget (pin rows and device pitch). Both changes were reviewed as recorded in
``doc/design_review.rst``, sections 5 and 9.

1. Site
=======

The site is five CoreSite rows tall, so kit cells and CML cells can share a
floorplan grid.

=====================  ===========  ======================================
Item                   Value        Note
=====================  ===========  ======================================
Site                   CMLSite      ``lef/cml_site.lef``, SYMMETRY Y
Site width             0.48         cell widths are whole multiples
Cell height            18.90        45 Metal1 tracks, 5 CoreSite rows
Drawing grid           0.005
=====================  ===========  ======================================

2. Supply rails
===============

Both rails are centred on the cell edge and drawn over the full cell width,
on three layers. Metal1 receives the devices, TopMetal1 carries the row
current and Metal5 is the landing strip of the rail stacks.

==============  =========  ===========================  =========================
Layer           Width      VEE (y)                      VCC (y)
==============  =========  ===========================  =========================
Metal1          2.40       -1.20 to 1.20                17.70 to 20.10
Metal5          1.46       -0.73 to 0.73                18.17 to 19.63
TopMetal1       2.40       -1.20 to 1.20                17.70 to 20.10
==============  =========  ===========================  =========================

The TopMetal1 rail is 2.40 wide because a TopVia1 cut needs 0.42 of
TopMetal1 around it and must lie wholly inside its own cell (section 3). The
Metal1 rail is as wide because a shared rail collects the returns of two
mirrored rows. A nodal solve of ten abutted pairs of mirrored cml_buf_x1,
with the stacks of section 3 and the technology LEF's via resistance, puts
2.07 mA into the Metal1 rail next to a return, against 2.40 mA allowed at
1 mA/um.

3. Rail stacks
==============

A rail stack joins Metal1 to TopMetal1. It holds four cuts each of Via1 to
Via4, on Metal2 to Metal4 pads 1.73 long and 0.20 tall, and two TopVia1 cuts
on the Metal5 strip. Every pad and cut of a stack lies wholly inside its own
cell: the pads span 0.11 to 0.31 from the edge and the TopVia1 cuts 0.21 to
0.63. A flipped cell across the shared edge therefore keeps the Metal
spacing (0.21) and the TopVia1 spacing (0.42) whatever its stacks' positions.
A stack centre keeps 1.165 from a side edge, which puts a TopVia1 cut at
least 0.535 from it.

The stack ratings and resistance follow from the technology LEF, as in the
table below.

==========================  ===========================  ================
Quantity                    Value                        Source
==========================  ===========================  ================
Via1 to Via4                0.4 mA and 20 ohm a cut      technology LEF
TopVia1                     1.4 mA and 4 ohm a cut       technology LEF
Stack rating                1.6 mA
Stack resistance            22 ohm (4 x 20/4 + 4/2)
==========================  ===========================  ================

A cell places one stack on each rail for every 0.4 mA that it draws from
that rail, and one at every x where a resistor returns its current into the
rail. cml_buf_x1 draws 1.5 mA and has four stacks on each rail, one of them
under each load and one under the tail resistor. Holding every cell near the
same current per stack keeps the stack drop (8 to 11 mV on a fully loaded
shared rail, by the nodal solve above) common to the gates and to their bias
cell. The OpenROAD platform's RC file gives 2 ohm a via cut, so the LEF figure
is the worse of the two.

4. Current in the cell
======================

Every net that carries the tail current is held to the same ratings as the
rails: 1 mA per micrometre of Metal1, 2 mA on Metal2 to Metal5, 0.4 mA per
Via1 to Via4 cut and 1.4 mA per TopVia1 cut. The stick file states the
current of each such net, and the compiler refuses a narrower wire or a
smaller cut array. In cml_buf_x1 every path of the 1.5 mA tail current runs
on Metal1 1.50 wide or Metal2 0.80 wide, through arrays of four cuts, and the
resistor heads are covered by Metal1 1.50 wide.

5. Bias rail
============

VB runs on Metal3, 1.26 wide and centred at y = 3.41, over the full width of
every row cell. The centre lines up with the base bar of a tail npn13G2 whose
emitter sits at y = 4.55, the lowest row of devices that clears the ptap1
ties. A tail base reaches VB through one Via1 and Via2 stack.

6. Substrate ties
=================

Each row cell places ptap1 ties (Activ 0.20 to 1.20) under its VEE rail, at
most 10.0 apart and at most 5.0 from each side edge. The ties lie wholly
inside the cell so that a flipped row's ties stay 0.40 away in Activ and 0.34
in pSD. An npn13G2 above a tie keeps its substrate ring at or above y = 1.42.
A cell that needs the room for a row of resistors may draw its ties 0.50
tall (Activ 0.20 to 0.70), as cml_aoi21 does, because an rppd keeps its pSD
0.31 from the tie's. The stick compiler refuses a cell whose ties break
these numbers, a signal pin off the pin grid and a cap_cmim plate outside its
window (section 8).

7. Signal pins
==============

Signal pins are Metal2 rectangles 0.20 wide and 1.26 tall, centred on the
0.48 grid at x = 0.24 + 0.48 k, and labelled on Metal2 in the top cell.
Inputs sit on the left edge track and outputs on the right edge track, and
the further inputs of a gate take the next tracks inward. The pins of a
level-1 pair sit in two rows, as in the table below, so that an output meets
the input it drives in the next abutted cell across 1.44 and the stage path
needs no route of its own. In a flipped row the rows are mirrored with the
cell. A joint that exchanges a pair (a cell used inverted) runs 10.13 between
the rows and crosses itself.

=====================  ============  ======================================
Item                   Value         Note
=====================  ============  ======================================
Input track            x = 0.72      first track inside the 0.155 keep-out
Output track           x = W − 0.72  W is the cell width
True pin row           y = 14.50     A, B, Y
Complement pin row     y = 5.81      A_N, B_N, Y_N
Joining wire           1.44          output pin to the next cell's input,
                                     a Metal3 bridge with a Via2 onto each
                                     pin, never under 0.48
=====================  ============  ======================================

A via onto a pin uses a 0.29 wide pad, so that a pad on one track keeps 0.235
from the pin on the next. Two such pads on neighbouring tracks are only 0.19
apart on Metal2, so the vias of neighbouring input pins are staggered along
the pins.

7a. Device pitch
================

Neighbouring npn13G2 may share their substrate ring, which the kit's DRC and
LVS accept. Columns of Nx = 1 devices are then 5.60 apart, and an R0 device
sits 5.56 above an M0 device. A device of larger Nx grows 1.85 for each
further emitter towards +x, so its column pitch on that side is
5.60 + 1.85 (Nx − 1). Any closer puts one ring inside the other device's TRANS
opening, and two R0 devices stacked 5.56 apart break Act.b. Two R0 devices
stacked 6.01 apart share their ring exactly, as cml_bias does. The
resistors keep the kit's spacings to the devices: an rppd SalBlock 0.90 from
any TRANS and every EXTBlock 0.31 from pSD. An rppd SalBlock keeps 0.21 from
a side edge (half of Sal.b), which the 0.155 keep-out of section 8 does not
cover, so that a resistor in a flipped neighbour never comes closer.

7b. Block tracks
================

A block of this library reads ``block/make_tracks.tcl`` in place of the
platform's track file, because ``make_tracks`` adds to a layer's grid rather
than replacing it. The file keeps the platform's lines for every layer but
Metal2, whose tracks are made at x offset 0.24 and pitch 0.48, so that every
signal pin sits on a track. Track offsets count from the die corner while
rows snap to site multiples, so the die's lower-left corner sits at a
multiple of 0.48. ``block/route.tcl`` checks both after the tracks are made
and stops on a die corner off the 0.48 grid or a signal pin off the Metal2
tracks. ``tests/test_lef.py`` holds every signal pin of every committed LEF
on that grid.

=========  ==========  ==========  ======================================
Layer      x offset    x pitch     Source
=========  ==========  ==========  ======================================
Metal1     0.00        0.48        platform
Metal2     0.24        0.48        pin grid of this library
Metal3     0.00        0.48        platform
Metal4     0.00        0.42        platform
Metal5     0.00        3.48        platform
TopMetal1  1.46        2.28        platform
TopMetal2  2.00        4.00        platform
=========  ==========  ==========  ======================================

8. Keep-outs
============

Shapes keep half their layer's spacing from the side edges: 0.155 on Metal1
to Metal5 (half the pSD spacing, the widest of the lower layers), 0.82 on
TopMetal1 and 1.00 on TopMetal2. A cap_cmim keeps its TopMetal1 plate at
least 1.64 from the TopMetal1 rails, that is between y = 2.84 and y = 16.06,
and its Metal5 and TopMetal1 plates are listed as obstructions in LEF.

9. Power straps
===============

The rails are fed from vertical TopMetal2 straps over cml_tap columns, and
VB is joined by Metal4 straps. cml_tap is 18 sites (8.64) wide and carries
one supply strap, 6.0 wide and centred on the cell. The straps of VEE and VCC
alternate from one tap column to the next, so each supply has a strap every
second column. Where a 6.0 strap crosses a 2.40 rail there is room for three
TopVia2 cuts in one row, which carry 30 mA at 10 mA a cut. The tap's Metal4
pad at x = 4.32 (1.00 wide, over the VB rail with four Via3 cuts) is the
landing of the VB strap. The cell holds no TopMetal2 and no TopVia2 itself,
so that an arbitrary flipped neighbour never meets them at the shared edge.
The block's power grid draws the straps and their cuts.

The strap pitch follows from the current and the drop budget. The design
current is 0.15 mA per micrometre of row (2.4 times that of cml_buf_x1,
which draws 1.5 mA over 24.0), so a shared rail carries 0.30 mA/um. A rail
segment between two straps of its supply is fed from both ends. The figures
are listed below.

==============================================  =================  ===================
Quantity                                        Value              Limit
==============================================  =================  ===================
TopMetal1 sheet resistance                      0.021 ohm/sq       technology LEF
Rail resistance (2.40 wide)                     8.75 mohm/um
Pitch of one supply's straps P                  96.0               tap columns at 48.0
Largest rail current, 0.30 mA/um x P/2          14.4 mA            36 mA (15 mA/um)
Current into one crossing, 0.30 mA/um x P       28.8 mA            30 mA (3 TopVia2)
TopMetal1 drop at mid-segment, j R P^2 / 8      3.0 mV
Metal1 to TopMetal1 stack drop                  10.5 mV            common to gate and bias
VB drop, 10 x1 gates each side of a bias        0.93 mV
Rows on one strap, fed from both ends           13                 96 mA (16 mA/um)
==============================================  =================  ===================

The VB figure uses a Metal3 rail of 0.082 ohm/um, 24.0 per gate and a base
current of 8.6 uA at the slow corner. VB is joined only between the two rows
that share a VEE rail, and each such pair of rows has its own cml_bias
cells, because bias followers in parallel on rows with different VEE would
let the highest set VB for all. These are hand figures for the frame. The
row's resistor-ladder bench, which is not built yet, replaces them with the
drawn cells' currents (pending row ``buildcml:bench:rail_drop``), and the
routed block applies the strap rules (pending row ``cml:routed``).
