.. ---------------------------------------------------------------------------
.. obuf.rst                    cml_obuf output buffer datasheet
.. ---------------------------------------------------------------------------

======================
cml_obuf output buffer
======================

cml_obuf takes a CML pair off chip into a 50 Ω instrument, as the buffer of
*InP HBT Ring Oscillator with 2.0ps/stage Gate Delay* (section III) does: two
emitter-follower stages and a differential pair. The pair switches 8 mA
into on-chip 50 Ω rppd loads, so an outside 50 Ω in parallel with each load
sees 8 mA × 25 Ω = 200 mV. The followers take the input down two VBE, so
the pair sits at level 3, and each of its collectors reaches its load
through a common-base device at level 2 and one at level 1. Y follows A.

The pair is not degenerated. It takes the full gate swing and switches
fully, its 25 Ω load sets the bandwidth, and an emitter resistor would take
I·RE off the tail's VBC margin at the cold corner.

1. Circuit
==========

The devices are listed below, and where a row names two devices the nets
are those of the first. Sizes come from ``buildcml/cells/obuf.py``
(``ObufParams``: tail_current 8 mA, load_resistance 50 Ω), and the follower
pull-downs from the same sizing as the gates' followers.

=========  ===============================  ==================  =========================================
Device     Kind and size                    Nets                Role
=========  ===============================  ==================  =========================================
qfa, qfan  npn13G2 Nx = 1                   VCC, A, fa          first followers, 1.0 mA
rfa, rfan  rppd 0.84 × 9.23 µm, 2.92 kΩ     fa, VEE             their pull-downs
qsa, qsan  npn13G2 Nx = 3                   d, fa, sa           second followers, 1.0 mA
rsa, rsan  rppd 0.84 × 6.365 µm, 2.04 kΩ    sa, VEE             their pull-downs
qdf        npn13G2 Nx = 4, diode            VCC, d              feeds the second followers' collectors
qa, qan    npn13G2 Nx = 6                   c2, sa, t           pair, level 3
qc2, qc2n  npn13G2 Nx = 6                   c1, vc2, c2         common-base devices, level 2
qc1, qc1n  npn13G2 Nx = 6                   Y_N, vc1, c1        common-base devices, level 1
rla, rlb   rppd 6.67 × 1.015 µm, 50 Ω       VCC, Y_N            loads
qt         npn13G2 Nx = 10                  t, VB, te           tail
rt         rppd 6.67 × 0.585 µm, 33.3 Ω     te, VEE             tail resistor
rb1        rppd 0.50 × 1.285 µm, 800 Ω      VCC, vc1            level-1 bases 0.20 V under VCC
r12        rppd 0.50 × 5.80 µm, 3.12 kΩ     vc1, vc2            their current, into the level-2 string
rb2        rppd 1.00 × 0.505 µm, 200 Ω      VCC, vm             top of the level-2 diode 0.10 V under VCC
qdb        npn13G2 Nx = 2, diode            vm, vc2             level-2 bases
rv2        rppd 0.63 × 9.415 µm, 3.96 kΩ    vc2, VEE            pull-down of both strings, 0.75 mA
cb         cap_cmim 8.11 × 8.11 µm, 100 fF  VCC, vc2            holds the level-2 bases
=========  ===============================  ==================  =========================================

Four choices set the margins of section 5. The level-2 bases hang one diode
under a node 0.10 V under VCC, instead of one diode under the level-1
bases, which puts the pair's collector 0.1 V higher and splits the forward
VBC between the pair and the level-2 device. A common-base device that turns
on draws its base charge from vc2. In a run of the schematic without cb, at
the fast models, 0 °C and 4.029 V, that pulled vc2 down by 0.16 V for a few
picoseconds and took the pair to 0.40 V of VBC, so cb holds vc2 to VCC. The
tail runs at 0.8 mA an emitter, because its thermal resistance falls with
Nx and it carries the most power of any device at the fast models, 100 °C
and 4.029 V. At that density its VBE lies under that of the x1 tail that
cml_bias is set for, and rt is sized for V_RT plus the ideal-diode part of
that difference, 16 mV. The whole difference is 36.5, 37.9 and 42.0 mV at
0, 27 and 100 °C (operating points of diode-connected devices at the typ
models, Nx = 1 at 1.5 mA against Nx = 10 at 8 mA), because the Nx = 1
reference also drops its emitter resistance. The tail therefore runs over
8 mA in the schematic (8.15 mA at typ), and the 2.7 Ω that the extraction
finds at the head of rt brings it to 7.74 mA. The second followers and the
diode that feeds them carry more emitters than their DC current needs,
because they charge the pair's bases on every edge and their peak VCE·IC
sets their junction temperature.

2. Levels
=========

The levels at typ (3.950 V, 27 °C) are those of the operating point of the
schematic, driven by a cml_buf_x1 and with each output behind a DC block at
its balanced level.

=====================  ==========================  =================================
Node                   Level, below VCC            Note
=====================  ==========================  =================================
A, A_N                 0 / 0.28 V                  CML level 1, from the driver
fa, fan                0.88 / 1.16 V               level 2
sa, san                1.71 / 1.98 V               level 3, the pair's bases
d                      0.85 V                      collectors of qsa and qsan
vc1                    0.20 V                      level-1 bases
vm                     0.11 V                      top of qdb
vc2                    0.93 V                      level-2 bases
c1, c1n                1.09 V on, 0.83 V off       level-1 emitters
c2, c2n                1.83 V on, 1.56 V off       level-2 emitters, pair collectors
t                      2.61 V (1.34 V over VEE)    tail collector
te                     0.27 V over VEE             tail emitter, V_RT
Y, Y_N                 0.10 / 0.30 V               behind the DC block at 0.20 V
=====================  ==========================  =================================

The off side of the pair leaves its common-base emitters floating, and they
rise by about 0.27 V over the on side's. Behind a real DC block, after a
long dwell at one level, the on-chip load carries the whole tail current and
the low output falls to 0.40 V under VCC, which is why the level-1 bases sit
0.20 V under VCC.

3. Ports and layout
===================

The cell is 178 sites wide, 85.44 × 18.90 µm (1614.8 µm²), on the CMLSite
frame of *Cell frame*. The two output columns (load, level-1 and
level-2 device) mirror each other about the pair's axis at x = 54.24 µm,
with the pair over the tail and the level-2 diode, and the followers, the
feed diode and cb at the left. Each rail carries 32 stacks for 12.75 mA,
with one at every return into a rail. The ports are listed below.

========  =========  =========  ==========================================  ========================
Pin       Direction  Layer      Place                                       Level
========  =========  =========  ==========================================  ========================
A, A_N    input      Metal2     left edge track x = 0.72, y = 14.50 / 5.81  CML, from a gate
Y         output     Metal2     x = 28.56, y = 14.50, over its load plate   VCC − 0.1 to VCC − 0.3 V
Y_N       output     Metal2     x = 79.92, y = 14.50, over its load plate   VCC − 0.1 to VCC − 0.3 V
VB        supply     Metal3     bias rail, y = 3.41                         from cml_bias
VCC, VEE  supply     Metal1,    top and bottom rails
                     TopMetal1
========  =========  =========  ==========================================  ========================

The output pins sit inside the cell, each on the Metal1 plate that joins
its load to its level-1 collector, rather than on the right edge track. A
pin on the edge would leave one output about 50 µm of route longer than the
other, and the halves would no longer match. The cell drives a pad, not an
abutted neighbour, so a router brings both pins out, and the Metal3 and
higher layers over each pin are kept free for it. A and A_N take the
left edge track as in cml_buf_x1, so a cml_buf_x1 drives them by
abutment, and each reaches its follower over about 11.5 µm of Metal3.

The wiring figures of the netlist that ``signoff extract`` writes with
``parasitics = "rc"`` are the following.

==============================================  ==============
Figure                                          Value
==============================================  ==============
Wiring from Y and Y_N to their loads            2.41 / 2.41 Ω
Wiring capacitance on Y and Y_N                 4.48 / 4.46 fF
Wiring capacitance on A and A_N                 2.11 / 1.85 fF
Input pin capacitance at typ (Liberty)          4.07 / 3.55 fF
==============================================  ==============

Magic gives no resistance to a wire that touches an npn13G2, so the 8 mA
paths are each one wide plate or a short run of Metal3 4 µm wide with
twenty cuts a level: load to level-1 collector on Metal1, level-1 emitter to
level-2 collector through Metal2 and Metal1 plates over the column, level-2
emitter to the pair's collector on Metal3, the pair's emitters to the tail
collector and the tail emitter to rt through Metal2 and Metal1 plates.

4. Outside load
===============

The outputs are meant for a 50 Ω instrument behind a DC block, or for a
50 Ω load returned to VCC through a bias tee. A 50 Ω load straight from the
pad to ground must not be connected. It divides the output to about 2 V,
forward-biases the base-collector junction of the level-1 common-base
devices and draws far more than the tail current. On the schematic at typ,
with the input high, the outputs sat at 1.97 and 1.83 V, the cell drew
89.5 mA from VCC and the level-1 devices reached 0.78 and 0.92 V of VBC.

The headroom and obuf benches load each output with a grounded 50 Ω behind
an ideal DC block. The block is a voltage source. Before the transient, the
bench takes both inputs of the buffer's driver to their mid level, opens
the outside loads and runs an operating point, and sets each block to the
output's level there. The transient then starts from the first vector with
the blocks at that level. This tracks the corner, supply, temperature and
extraction of every run, where a large capacitor would ring for the first
picoseconds with the trapezoidal method and would hold the levels of
whatever vector came first.

5. Headroom
===========

The headroom bench (*Headroom, swing and bias benches*) holds the 13 npn13G2
of cml_obuf, in both supply copies, to the vce_max, vbc_max and tj_max rows
at every corner, temperature and supply of the grid. The worst over
cml_obuf's devices at each condition follows, on the extracted netlists from
the records of ``signoff run signoff/cml.toml`` in the working copy of this
cell's landing, and on the schematics from the same generated deck run by
``benches.schematic_deck``. The worst was always in the copy at the full
supply.

=========================  ==================  ==================  ==================
Condition                  Largest VCE         Largest VBC         Hottest junction
=========================  ==================  ==================  ==================
typ, 0 °C, 3.871 V         1.212 V, qfan       0.278 V, qc2        18.6 °C, qc1
typ, 0 °C, 4.029 V         1.235 V, qfan       0.285 V, qc2        20.3 °C, qc1
typ, 100 °C, 3.871 V       1.191 V, qt         0.274 V, qc2        117.2 °C, qc1
typ, 100 °C, 4.029 V       1.320 V, qt         0.280 V, qc2        118.5 °C, qc1
slow, 0 °C, 3.871 V        1.208 V, qfan       0.281 V, qc2        16.9 °C, qc1
slow, 0 °C, 4.029 V        1.231 V, qfan       0.289 V, qc2        18.4 °C, qc1
slow, 100 °C, 3.871 V      1.166 V, qt         0.279 V, qc2        115.6 °C, qc1
slow, 100 °C, 4.029 V      1.295 V, qt         0.286 V, qc2        116.9 °C, qc1
fast, 0 °C, 3.871 V        1.216 V, qfan       0.275 V, qc2        20.8 °C, qc1
fast, 0 °C, 4.029 V        1.239 V, qfan       0.281 V, qc2        22.4 °C, qc1
fast, 100 °C, 3.871 V      1.210 V, qt         0.270 V, qc2        119.0 °C, qc1
fast, 100 °C, 4.029 V      1.340 V, qt         0.275 V, qc2        120.4 °C, qc1
=========================  ==================  ==================  ==================

The schematic gives the worst of each at the fast models, 100 °C and
4.029 V: 1.337 V on qt, 0.273 V on qa and 120.8 °C on qc1. The limits are
1.40 V, 0.40 V and 125 °C. The tail's VCE is the narrowest margin, 60 mV,
and the largest VCE of the library. It is VCC less three VBE and V_RT, and
the three VBE are smallest at the fast models and 100 °C.

6. Swing and power
==================

The obuf bench (*Headroom, swing and bias benches*, section 4) gives the
figures below, from ``signoff sim signoff/cml.toml obuf --corner CORNER`` on
the extracted netlists and with ``--schematic`` on the schematics, in the
working copy of this cell's landing. The swing is that into the outside 50
Ω, and the power is that of cml_obuf alone, its bias cell left out.

======  ==========================  ==========================  ===============  ===============
Corner  Swing Y / Y_N, extracted    Swing Y / Y_N, schematic    Tail current     Power
======  ==========================  ==========================  ===============  ===============
typ     195.9 / 197.2 mV            202.1 / 202.2 mV            7.74 (8.15) mA   49.6 (51.4) mW
slow    188.1 / 189.1 mV            193.5 / 193.5 mV            7.26 (7.62) mA   44.9 (46.4) mW
fast    210.6 / 212.0 mV            217.7 / 217.7 mV            8.61 (9.10) mA   56.6 (58.8) mW
======  ==========================  ==========================  ===============  ===============

The tail current and power are extracted, with the schematic's in
parentheses. The extraction puts 2.7 Ω in series with rt at the head of the
resistor, which takes 5% off the tail current and with it off the swing.
The specification's obuf_swing row (at least 0.15 V into an outside 50 Ω)
is judged on the ring bench, where cml_obuf sits on the last stage. The DC
block holds 0.200 V under VCC at typ, 0.201 V at slow and 0.206 V at fast.

7. Timing
=========

cml_obuf is characterised with the gates (*Characterisation*).
Its outputs swing 0.40 V into the on-chip loads alone, which is the
Liberty's pseudo-ground VL at VCC − 0.405 V at typ, while its inputs come
from a gate. The inputs therefore take their own pseudo-ground VLI, which
is the pseudo-ground of cml_buf_x1 at that corner, and the tables drive
and time them between VLI and VCC. The delay from A to Y at typ, 5 ps and
8 fF, is 7.0 ps rising and 9.0 ps falling. The outside 50 Ω is not part of
the Liberty loads.
