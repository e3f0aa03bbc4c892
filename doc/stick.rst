.. ---------------------------------------------------------------------------
.. stick.rst                   stick file format
.. ---------------------------------------------------------------------------

==================
Stick file format
==================

A stick file (``cells/NAME.stick``) describes one row cell on the CMLSite
frame of ``doc/cell_frame.rst``. Devices are placed by the origin of their
SG13_dev PCell, and every device terminal is given a net. Wires are written
as centre lines made of horizontal and vertical segments, and via stacks and
signal pins are placed at points. The file also names the rail nets, the x
positions of the rail stacks, the DC current of every net that carries the
tail current and, in a tap cell, the landing of the bias strap. The rails, the bias rail, the boundary and the pin labels are drawn by
the compiler.

The compiler is run as ``buildcml stick cells/NAME.stick``. The reader
(``buildcml/stick/parse.py``) checks the file and writes ``spec.json`` into
the run folder ``build/stick/NAME/``. The drawer (``buildcml/stick/draw.py``)
then runs in ``klayout -zz`` with ``KLAYOUT_PATH`` set to the kit's KLayout
folder under ``PDK_ROOT`` (``/opt/pdk`` when unset), places the PCells, draws
the cell and checks it. Only a cell that passes every check is written, to
``build/gds/NAME.gds``. The run folder also keeps the klayout output in
``klayout.out``.

All coordinates are in micrometres, with x = 0 at the left edge and y = 0 on
the centre line of the bottom rail. The cell is 18.90 tall.

Lines from an earlier drawing of ``cells/cml_buf_x1.stick`` are shown below,
with one load resistor, one switching transistor and the wiring of its input
pin.

.. code-block:: text

    cell   cml_buf_x1
    width  50
    rails  VCC VEE
    bias   VB
    stack  VCC  5.00 10.225 15.45 20.70
    stack  VEE  3.00 9.00 15.00 20.925

    current  VCC  1.5
    current  Y_N  1.5

    npn    qa    x=5.00   y=11.66  Nx=1  c=Y_N  b=A    e=ea
    rppd   rla   x=4.375  y=16.36  w=1.25 l=0.695  a=Y_N  b=VCC

    wire   VCC   M1  w=1.50  @rla.b  y=18.90
    wire   Y_N   M1  w=1.50  @rla.a  @qa.c

    wire   A     M1  @qa.b   x=0.72
    via    A     M1  M2  0.72,10.52
    pin    A     0.72,10.52

The file holds one statement a line. Words are separated by blanks, and
``#`` starts a comment that runs to the end of the line. A name starts with a
letter or an underscore and continues with letters, digits and underscores.
A number is written with digits and an optional minus sign and decimal part
(``2``, ``-0.5``, ``4.375``), and it must lie on the 0.005 grid. Statements
may come in any order, except that ``column`` applies only to the devices
after it.

1. cell
=======

The ``cell`` statement names the cell. It is given exactly once, and the file
must be named after the cell.

========  ==============================================
Field     Meaning
========  ==============================================
NAME      cell name, also the GDS top cell
========  ==============================================

2. width
========

The ``width`` statement gives the cell width in sites of 0.48.

========  ==============================================
Field     Meaning
========  ==============================================
SITES     whole number from 1 (cml_buf_x1: 38, so 18.24)
========  ==============================================

3. rails
========

The ``rails`` statement names the nets of the two supply rails.

========  ==============================================
Field     Meaning
========  ==============================================
TOP       net of the rail at y = 18.90 (VCC)
BOTTOM    net of the rail at y = 0 (VEE)
========  ==============================================

4. bias
=======

The ``bias`` statement names the net of the bias rail.

========  ==============================================
Field     Meaning
========  ==============================================
NET       net of the Metal3 rail at y = 3.41 (VB)
========  ==============================================

5. stack
========

The ``stack`` statement places the stacks of one rail. The statement may be
repeated, and each rail needs at least one stack.

========  ==============================================
Field     Meaning
========  ==============================================
NET       the rail, one of the nets of ``rails``
X ...     stack centres, one or more
========  ==============================================

A stack centre must keep 1.165 from each side edge (0.30 of clearance plus
half the 1.73 pad), and two stacks of one rail must be at least 1.97 apart.
The cell frame asks for one stack per 0.4 mA that the cell draws from the
rail, and one at every x where a resistor returns its current into the rail.

5a. current
===========

The ``current`` statement gives the largest DC current of a net in mA. Every
wire and via of that net is then held to the current ratings of the kit's
technology LEF (1 mA per micrometre of Metal1, 2 mA on Metal2 to Metal5,
15 mA on TopMetal1, 0.4 mA per Via1 to Via4 cut, 1.4 mA per TopVia1 cut).
A net without the statement is a signal net that carries base currents only,
and it is held to nothing. A wire or via that carries less than its net, such
as the base tie of a diode or the pin tap of an output, states its own
current with ``i=``.

========  ==============================================
Field     Meaning
========  ==============================================
NET       net of the current
MA        largest DC current, positive, in mA
========  ==============================================

6. column
=========

The ``column`` statement sets the x position of the devices that follow it
and give no ``x`` of their own. It stays in force until the next ``column``.

========  ==============================================
Field     Meaning
========  ==============================================
X         default device x
========  ==============================================

7. Devices
==========

A device line starts with the device kind and a device name, followed by
``key=value`` words. The kinds are listed in the table below. Every terminal
must be given a net, and every size key is required.

======  ========  ===============  ===========  =============================
Kind    PCell     Terminals        Size keys    Limits
======  ========  ===============  ===========  =============================
npn     npn13G2   c, b, e          Nx           whole number, 1 to 10
rppd    rppd      a, b             w, l         positive, on grid
rsil    rsil      a, b             w, l         positive, on grid
cmim    cmim      plus, minus      w, l         positive, on grid
ptap    ptap1     t                w, l         positive, on grid
======  ========  ===============  ===========  =============================

The placement keys are the same for every kind.

========  ======================================================
Key       Meaning
========  ======================================================
x         x of the PCell origin (from ``column`` when left out)
y         y of the PCell origin, required
rot       R0 (default), R90, R180, R270, M0 or M90
========  ======================================================

The orientations follow KLayout. R90 to R270 rotate counterclockwise about
the origin, M0 mirrors about the x axis and M90 about the y axis. The origin
must lie inside the cell outline. The sizes w and l are passed to the PCell
in micrometres, and a device name may be used once.

8. wire
=======

The ``wire`` statement draws a run of segments on one layer.

========  ======================================================
Field     Meaning
========  ======================================================
NET       net of the wire
LAYER     routing layer, in full or in short
w=W       width, optional (layer default when left out)
i=MA      the wire's own current, optional (the net's when left out)
POINT...  two or more points (section 12), the first X,Y or a terminal
========  ======================================================

The routing layers and their wire widths are listed below. A width under
the layer's minimum is refused.

=========  ======  =============  =============
Layer      Short   Default width  Minimum width
=========  ======  =============  =============
Metal1     M1      0.24           0.16
Metal2     M2      0.24           0.20
Metal3     M3      0.24           0.20
Metal4     M4      0.24           0.20
Metal5     M5      0.24           0.20
TopMetal1  TM1     1.64           1.64
TopMetal2  TM2     2.00           2.00
=========  ======  =============  =============

Each segment is drawn as a rectangle of the wire width, centred on the line.
It is extended by half the width past every bend, so consecutive segments
join with square corners, and it ends flush with the wire's first and last
points. A wide wire can therefore end on the centre of a terminal without
reaching past it. Every point is snapped to the 0.005 grid. A wire narrower
than its current needs is refused.

9. via
======

The ``via`` statement places a via stack between two routing layers, with
one cut array on every level in between.

==========  ====================================================
Field       Meaning
==========  ====================================================
NET         net of the stack
LOWER       one end layer
UPPER       the other end layer (the order does not matter)
POINT       centre, X,Y or a terminal
cols=N      cuts across, from 1 (default 1)
rows=N      cuts up, from 1 (default 1)
i=MA        the stack's own current, optional
==========  ====================================================

The cols and rows set the Via1 to Via4 arrays. TopVia1 and TopVia2 take a
single row of as many cuts as the current needs. A stack with fewer cuts on
a level than its current needs is refused.

The cut arrays are centred on the point and drawn at the array spacing of
the table below, so an array of any size needs no further rule check. Each
cut array is enclosed by a metal pad on the layers below and above it. The
pads on the end layers are left at the enclosure, or grown to the layer's
minimum width, because a wire, pin or terminal meets them there. Inner pads are stretched along y to the layer's
minimum area.

=========  ======================  =====  =====  ===============  ===============
Cut        Layers                  Size   Space  Enclosure below  Enclosure above
=========  ======================  =====  =====  ===============  ===============
Via1       Metal1 to Metal2        0.19   0.29   0.05             0.05
Via2       Metal2 to Metal3        0.19   0.29   0.05             0.05
Via3       Metal3 to Metal4        0.19   0.29   0.05             0.05
Via4       Metal4 to Metal5        0.19   0.29   0.05             0.05
TopVia1    Metal5 to TopMetal1     0.42   0.42   0.10             0.42
TopVia2    TopMetal1 to TopMetal2  0.90   1.06   0.50             0.50
=========  ======================  =====  =====  ===============  ===============

10. pin
=======

The ``pin`` statement places the signal pin of a net. A net can have one pin.

========  ======================================================
Field     Meaning
========  ======================================================
NET       net of the pin, also the label text
LAYER     routing layer, optional (default Metal2)
POINT     pin centre, X,Y or a terminal
========  ======================================================

The pin is a rectangle 0.20 wide and 1.26 tall, centred on the point. It is
drawn on the layer's drawing and pin purposes, and the net name is placed as
a label (size 0.2) on the layer's text purpose at the point.

11. strap
=========

The ``strap`` statement places the landing of a vertical Metal4 bias strap,
as used in cml_tap.

========  ======================================================
Field     Meaning
========  ======================================================
NET       the bias net
LAYER     M4 or Metal4
X         centre of the landing
========  ======================================================

The landing is a Metal4 pad 1.00 wide over the full height of the bias rail,
joined to the rail by two by two Via3 cuts. It carries a Metal4 pin and a
label with the net name.

12. Points
==========

A point in a wire, via or pin is written in one of the forms below.

======================  =================================================
Form                    Point
======================  =================================================
``X,Y``                 the given position
``x=X``                 x = X at the y of the previous point (wires only)
``y=Y``                 y = Y at the x of the previous point (wires only)
``@DEVICE.TERMINAL``    on the named terminal, which must be on the same net
======================  =================================================

A terminal reached from a previous point keeps the wire's line where the
terminal allows. When the previous y lies at least 0.1 inside the top and
bottom of the terminal, the wire stays at that y and ends at the terminal's
centre x. Otherwise, when the previous x lies at least 0.1 inside the left
and right of the terminal, the wire stays at that x and ends at the
terminal's centre y. In every other case, and for a terminal that starts a
wire or places a via or pin, the point is the terminal's centre.

When a wire point names a terminal on another layer than the wire, a via
stack is placed there from the terminal's layer to the wire's layer. Its
Via1 to Via4 arrays hold as many cuts as the wire's current needs (two
across, and as many rows as needed). This is normally where a wire starts
or ends.

13. Drawn by the compiler
=========================

The following shapes are added to every cell without a statement of their
own. Their numbers are given in ``doc/cell_frame.rst``.

===========================  ==================================================
Shape                        Drawn as
===========================  ==================================================
Supply rails                 Metal1 2.40, Metal5 1.46 and TopMetal1 2.40 wide,
                             over the full width at y = 0 and y = 18.90
Rail pins                    Metal1 and TopMetal1 pin shapes over each rail,
                             labelled with the rail net at mid-width
Rail stacks                  at every ``stack`` x of a rail, Metal2 to
                             Metal4 pads with four cuts each of Via1 to Via4,
                             and two TopVia1 cuts
Bias rail                    Metal3, 1.26 wide at y = 3.41 over the full
                             width, with a Metal3 pin and label
Boundary                     prBoundary (189/4) from (0, 0) to (width, 18.90)
Signal pins and labels       from ``pin`` and ``strap`` (sections 10 and 11)
Terminal via stacks          where a wire point names a terminal on another
                             layer (section 12)
===========================  ==================================================

A ptap1 tie is flattened into the cell, and its Substrate marker and
``sub!`` label are removed. The kit's LVS then reads the tie as a plain
connection to VEE, which is the substrate here.

14. Device origins
==================

The position of a device is that of its PCell origin, which lies as given
in the table below for R0. The terminal shape is the PCell's pin rectangle
for npn13G2, rppd and rsil, and its metal for cmim and ptap1.

========  =========================================  ============================
PCell     Origin                                     Terminals
========  =========================================  ============================
npn13G2   centre of the emitter (of the first        b lower Metal1 bar, c upper
          emitter when Nx > 1, the others following  Metal1 bar, e Metal2 over
          at 1.85 in +x)                             the emitter
rppd      lower-left corner of the resistor body     a lower Metal1 head,
                                                     b upper Metal1 head
rsil      lower-left corner of the resistor body     a lower Metal1 head,
                                                     b upper Metal1 head
cmim      lower-left corner of the MIM               plus TopMetal1 plate,
                                                     minus Metal5 plate
ptap1     lower-left corner of its Activ             t Metal1
========  =========================================  ============================

For example, the rppd of w = 1.25 and l = 0.695 has its body from the origin
to (1.25, 0.695) and its heads below and above it, so rla at x = 4.375 has
both heads centred on x = 5.00, the x of qa.

15. Checks
==========

Every error in the file's text is reported as ``FILE:LINE: message``, and
no GDS is written when any check fails. A statement that is missing is
reported on the line after the last. The reader's checks are listed below.

===============================  ==============================================
Check                            Message
===============================  ==============================================
Unknown statement or kind        ``unknown statement 'nmos'``
Word without ``=``               ``expected key=value, found 'e'``
Unknown or repeated key          ``unknown key 'k', expected one of ...``,
                                 ``key 'w' given twice``
Malformed point                  ``point 'P' must be X,Y, x=X, y=Y or
                                 @DEVICE.TERMINAL``
Unknown layer                    ``unknown layer 'M9'``
Not a number                     ``y 'abc' is not a number``
Off-grid number                  ``x 1.2345 is off the 0.005 um grid``
Nx outside 1 to 10               ``Nx = 11 is outside the kit's range 1 to 10``
Missing statement                ``no 'cell' statement``, ``no 'stack'
                                 statement for rail VCC``
Device defined twice             ``device 'qa' defined twice (first on line 12)``
Unknown device                   ``unknown device 'qz'``
Unknown terminal                 ``device qa has no terminal 'x'``
Terminal on another net          ``qa.c is on net Y, not A``
Net of no device or rail         ``net 'Z' is on no device terminal or rail``
Two pins on one net              ``net 'A' has more than one pin``
Stack off a rail                 ``stack on Y, which is no rail``
Stack near a side edge           ``stack at x = 1.16 is too near the cell
                                 edge``
Stacks too close                 ``stacks at x = 3.0 and 4.965 are too close``
Current not positive or twice    ``current '0' must be a positive number of
                                 mA``, ``current of net 'Y' given twice``
Device origin outside the cell   ``qa lies outside the cell width 9.60 um``
Strap off the bias net           ``a Metal4 strap lands on the bias rail, not
                                 on VCC``
Pin off the pin grid             ``pin x = 1.25 is off the pin grid (0.24 +
                                 0.48 k)``
No tie, or a tie out of place    ``no ptap tie under the bottom rail``, ``a
                                 ptap tie must sit at y = 0.2 without
                                 rotation``
Ties too far apart               ``ptap ties 10.005 um apart, more than 10.0``,
                                 ``the first ptap tie starts 5.005 um from the
                                 left edge, more than 5.0``
===============================  ==============================================

The drawer's checks follow, and they are made on the shapes that the cell
draws together with the device terminals.

===============================  ==============================================
Check                            Message
===============================  ==============================================
Short on one layer               ``VEE shorts to VCC (line 11) on Metal2 at
                                 (4.000, 10.000)``
Wire on inner device metal       ``Y on Metal1 touches inner metal of qa``
Wiring near a side edge          ``Y on Metal2 comes within 0.155 um of the
                                 cell's side``
Diagonal segment                 ``segment (4.0, 8.0) to (6.0, 12.0) is neither
                                 horizontal nor vertical``
Wire under minimum width         ``width 0.1 is under the Metal2 minimum 0.2``
Cap plate near a rail            ``cp: TopMetal1 plate spans y = 2.835 to
                                 5.355, outside 2.84 to 16.06``
Wire too narrow for its current  ``Metal1 wire of Y is 1.2 um wide for 1.5 mA,
                                 needs 1.50 um``
Too few cuts for the current     ``Via1 of Y has 3 cuts for 1.5 mA, needs 4``
===============================  ==============================================

Shapes of two nets on one layer are a short when they overlap or touch.
A short is reported on the line of the later shape, and the message names
the line of the earlier one. The side-edge rule keeps Metal1 to Metal5 shapes 0.155 from
both side edges, TopMetal1 shapes 0.82 and TopMetal2 shapes 1.00 (half their
spacing), except shapes of the rail and bias nets that reach an edge.
Spacing and the other design rules are not checked here.

A few errors concern the file as a whole and carry no line number. They
are a file that cannot be read (``FILE: cannot read: No such file or
directory``), a file named after another cell (``FILE: cell 'NAME' must be
in a file named NAME.stick``) and a klayout run that fails or takes more
than 600 s. Bytes that are not UTF-8 text are reported with the line that
holds them.
