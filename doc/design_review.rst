.. ---------------------------------------------------------------------------
.. design_review.rst           design review findings and fixes
.. ---------------------------------------------------------------------------

=======================
buildcml design review
=======================

---------
1. Design
---------

The plan of the library, *buildcml architecture*, was reviewed before any
design work began. The reviewers had no part in the plan and were given only
the requirements and the plan. Concrete cases were worked through the design at
the worst corner and with real loads, covering headroom, range, stability and
start-up, most of them as short ngspice runs on the kit's models. Each fault
below was shown with its own failing case, and the plan was fixed afterwards.

-----------
2. Findings
-----------

cml_buf_x1, cml_and2, cml_aoi21, cml_bias, cml_tap and cml_obuf are drawn,
cml_ring17 is placed and routed from them, and the headroom, swing, bias,
obuf and ring benches run on their extracted netlists. The covers
that are still open stand in the pending list under the key given in the
last column. The specification rows are judged by ``signoff run``, and the
benches are the project's own. Section numbers in the fix column refer to *buildcml
architecture*.

The findings, their fixes and the check that covers each are the following.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A collector skips a level. The level-2 B_N device of cml_and2 has its
       collector on Y and holds 1.78 V when off (typ, 27 °C) and 1.85 V (wcs,
       0 °C). The level-3 device of cml_aoi21 that is wired to Y holds 2.6 to
       2.7 V, and its base current reverses. The limit is 1.40 V and the
       model's vce_max is 1.6 V.
     - high
     - No collector skips a level. A common-base device is placed at every
       level that a path would otherwise skip (section 2).
     - vce_max row on cml_and2 and cml_aoi21 (headroom bench)
   * - DR-2
     - In cml_obuf the pair's base sits two VBE below VCC after the two
       followers. The second follower then holds up to 2.10 V and the pair
       2.4 to 2.8 V.
     - high
     - The pair is placed at level 3 under common-base devices at levels 1
       and 2. The second follower takes its collector current from a diode
       node one VBE below VCC (section 2.4).
     - vce_max row on cml_obuf (headroom bench; 1.340 V at most, qt,
       extracted)
   * - DR-3
     - The follower of cml_bias sits at VB (about 1.15 V) with its collector
       on VCC and holds 2.6 to 3.0 V. A tail-current sweep through the bias
       cell drives it further, beyond the model's range.
     - high
     - The collectors of the follower and the reference are fed through two
       diode drops (section 2.2). cml_ring17 brings VB out to a pin, and the
       sweep drives that pin from a source (section 9).
     - vce_max row on cml_bias (headroom bench) and the mode sweep bench,
       which drives the VB pin of the extracted cml_ring17 from a source
   * - DR-4
     - The headroom table used the wrong formula. Only one RE lies in the
       collector path of a three-level tail, and followers at 0.3 to 0.5 mA
       have a lower VBE. At bcs, 125 °C and 4.02 V the three-level tail
       reaches 1.42 to 1.46 V against 1.40 V.
     - medium
     - VCC was set to 3.80 V ±3%, the ambient range to 0 to 100 °C and the
       followers to 1.0 mA, and the headroom table was simulated again
       (sections 2 and 2.1). DR2-1 later moved VCC to 3.95 V ±2%.
     - vce_max and vbc_max rows at 0 and 100 °C and at 3.871 and 4.029 V
       (headroom bench)
   * - DR-5
     - A row holding the absolute tail current to ±10% cannot pass. The
       sheet resistance of rppd alone spans ±10% over the res corners, and an
       RT of 5 µm width runs 13.6% high at the fast corner.
     - medium
     - The bias row judges V_RT at 0.25 V instead, and the datasheet states
       the absolute current. The swing rows gate the result (sections 2.2
       and 8).
     - bias_v_rt, swing_min and swing_max rows (bias and swing benches)
   * - DR-6
     - A ring of 17 sg13g2_and2_1 latches instead of oscillating, because an
       AND stage does not invert.
     - high
     - The ring is closed through one sg13g2_inv_1, and the and2 stage delay
       is taken as (T/2 − T_inv)/17 (section 9).
     - CMOS context ring bench (``cmos``), which closes the and2 ring
       through one inverter
   * - DR-7
     - At the default 1.5 mA, cml_obuf gives 37.5 mV into the 25 Ω formed by
       its own load and the outside 50 Ω, against the 150 mV row.
     - medium
     - cml_obuf runs 8 mA with Nx = 6, which gives 200 mV (section 2.4).
     - obuf_swing row on the ring bench and the cell's own swing rows on the
       obuf bench
   * - DR-8
     - VB is not joined between rows. Flipped rows never bring their VB
       rails together and the detailed router leaves special nets alone.
       The second row of cml_ring17 would float.
     - medium
     - Metal4 straps over the cml_tap columns join the VB rails of all rows,
       and VB is a secondary net of the PDN (sections 4, 9 and 10).
     - ring_oscillates row on the two-row cml_ring17, whose VB rails a
       Metal4 strap joins, and its LVS
   * - DR-9
     - A rail of 1.26 µm on Metal1 and Metal3 carries about 2.9 mA within
       the kit's current density, against 12 mA at a tap of cml_ring17. Its
       36 mV drop comes straight off V_RT and leaves 11% less tail current at
       the row end. The extraction in signoff gives npn13G2 wiring no
       resistance, so no sign-off run would show the drop.
     - high
     - The rails carry their current on TopMetal1, 2.0 µm in the plan and
       2.40 µm after the frame review of section 5 (36 mA). The strap pitch
       is set by current density and drop, and the VEE and VB drops share a
       budget of 5 mV (sections 2.2 and 4).
     - strap pitch worked out in the cell frame document, section Power
       straps, and the resistor-ladder rail and bias drop bench (pending:
       ``buildcml:bench:rail_drop``)
   * - DR-10
     - With one Liberty pseudo-ground at VCC − 0.15 V, the delays of the
       _fast and _slow buffers miss the differential crossing by 2.1 to
       2.7 ps, beyond 5% or 2 ps.
     - high
     - Each variant has its own pseudo-ground at its own swing per corner,
       and delays are measured at the single-ended 50% points that signoff
       re-simulates. The FO1 delay of cml_buf_x1 must also lie within 10% of
       the stage delay of the ring (section 7).
     - arcs check in signoff and the project's liberty_ring row, which
       compares the Liberty delay of every stage of cml_ring17 at its pin and
       route capacitance with the ring's stage delay
   * - DR-11
     - The CI budget was an estimate. With measured step times (2.8 s per
       stick compile, 18 s of DRC per cell and 4.5 s per simulated ns of the
       ring) a whole run takes 43 to 65 minutes on 2 cores, against the
       60 minute limit.
     - medium
     - Every budget line is timed under ``taskset -c 0,1`` at the first
       landing. Each arc table runs in one ngspice process, and the mode
       sweep bisects the jump after a coarse grid (section 11).
     - measured budget table in the CI budget document (not pending)
   * - DR-12
     - The VB budget assumed the typical β. At the slow corner β is 175 and
       a tail draws 8.6 µA. Twenty gates on each side of a bias cell then
       drop 7.2 mV along VB.
     - medium
     - One cml_bias is placed for every 20 x1 gates on a 1.26 µm VB rail,
       and the VB drop shares the 5 mV budget with the VEE drop
       (section 2.2).
     - strap pitch worked out in the cell frame document, section Power
       straps, and the resistor-ladder rail and bias drop bench (pending:
       ``buildcml:bench:rail_drop``)
   * - DR-13
     - At an ambient of 125 °C, self-heating adds 15 to 22 K and takes the
       junctions past the model's 125 °C.
     - medium
     - Corner temperatures are ambient and the slow corner runs at 100 °C.
       The tj_max row holds every junction at 125 °C or less (sections 2
       and 8).
     - tj_max row (headroom bench)

-----------------------------------
3. Numbers changed during the fixes
-----------------------------------

Two values moved while the fixes were worked through. A cml_obuf tail of
6 mA gives exactly 150 mV into 25 Ω, and at the wcs resistor corner the tail
current falls with RT while the outside 50 Ω stays where it is. With no margin
left at that corner, the buffer runs 8 mA instead. A window of ±5% on V_RT
could not absorb the 3% that the VCC tolerance moves it and the further 3% or
so that comes from the different self-heating of the reference and of a hot
tail. V_RT is therefore held to ±8%, and the swing rows still gate the result.

The values that were adopted are the following.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Quantity
     - First fix
     - Adopted
     - Row
   * - cml_obuf tail current
     - 6 mA
     - 8 mA
     - obuf_swing (≥ 0.15 V)
   * - V_RT window
     - 0.25 V ±5%
     - 0.25 V ±8%
     - bias_v_rt (0.23 to 0.27 V)

--------------------------------------------
4. Cases from a second reading of the plan
--------------------------------------------

The two cases below were found by reading the plan and the specification,
without simulation, and each is kept here with the cell it concerns. Case 2
was then shown in simulation on the drawn buffer. Case 1 needs cml_obuf,
which is not drawn, and was not simulated.

.. list-table::
   :header-rows: 1
   :widths: 14 36 8 24 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Status
   * - Case 1, cml_obuf into a grounded 50 Ω instrument
     - VCC is +3.95 V and VEE is 0 V, and the return of the outside 50 Ω load
       was not stated. A normal instrument is grounded. The on-chip 50 Ω and
       the instrument would divide the output to about 1.9 V. The level-1
       common-base device, with its base at VCC, then forward-biases its
       base-collector junction and clamps the output near 2.9 V. About 58 mA
       flows into the instrument, and some 40 mA of it passes through that
       junction. A bench with the load returned to VCC hides this.
     - high
     - cml_obuf is specified to drive a grounded 50 Ω instrument only through
       a DC block (a series capacitor), and the instrument then sees the AC
       swing. The datasheet states this. The obuf_swing and headroom benches
       load cml_obuf with a grounded 50 Ω behind a DC block.
     - Built. The cml_obuf datasheet states the rule, and the headroom, obuf
       and ring benches load each output with a grounded 50 Ω behind an
       ideal DC block held at the output's balanced operating point. A
       schematic run with a grounded 50 Ω straight on the pad (typ) gave
       outputs at 1.97 and 1.83 V, 89.5 mA from VCC and a level-1 forward
       VBC of 0.78 and 0.92 V.
   * - Case 2, output level of cml_ls
     - Every gate input takes the CML level (VCC to VCC − 0.30 V), because
       the level-2 and level-3 followers are inside the cells. The output of
       the emitter-follower level shifter cml_ls sits one VBE lower, and no
       cell is defined to receive it. In a routed block cml_ls would drive an
       ordinary input. With cml_buf_x1 as the receiver, its pair drops by
       about 0.89 V and its tail (0.81 V of VCE at typ) saturates. The tail
       current collapses and the output stops switching. The block is judged
       on DRC and LVS only, so this would ship.
     - high
     - cml_ls gets a defined output level and a defined set of receiving
       pins, which are inputs that take a level-2 signal directly without an
       in-cell follower. The datasheet names these pins, and a bench
       simulates cml_ls driving one of them. The routed block connects cml_ls
       only to such pins.
     - Not built yet, because cml_ls is not drawn. The rule is part of the
       description of cml_ls, and the case stands in the pending list as
       ``buildcml:case:ls_output_level``. The failure itself was shown on the
       schematic of cml_buf_x1 in one ngspice operating point at typ, with
       VB at 1.15 V: with its inputs 0.89 V below the CML level, the tail VCE
       falls from 0.815 V to 0.099 V, the tail current from 1.48 mA to
       1.02 mA and the output difference from 295 mV to 192 mV.

--------------------------------
5. Review of the changed frame
--------------------------------

Drawing cml_buf_x1 and cml_tap changed the cell frame of *buildcml
architecture*, section 4. The TopMetal1 rail was widened from 2.0 to 2.40 µm
with a Metal5 strip and rail stacks wholly inside each cell, VB moved from
y = 2.73 to 3.41 µm above a row of ptap1 ties, and cml_tap and a strap pitch of
96 µm were set. The changed plan was reviewed before further work by one
reviewer who had no part in it and was given only the requirements and the
changed plan. The reviewer worked the cases with a nodal solve of one strap
period, an ngspice run of a one-level gate at wcs and 0 °C, and the npn13G2
PCell drawn in KLayout. The faults and what was done are listed below, and
``doc/cell_frame.rst`` holds the resulting numbers.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FR-1
     - Only one TopVia2 fits where a 2.0 µm strap crosses a 2.40 µm rail. At
       the design current of 0.30 mA/µm on a shared rail and a 96 µm pitch it
       carries 26 to 29 mA against a rating of 10 mA, and drops 58 mV.
     - high
     - Straps are 6.0 µm wide, so that three TopVia2 cuts (30 mA) fit at each
       crossing. A tap column carries one strap, VEE and VCC alternating, so
       each supply keeps a 96 µm pitch with taps every 48 µm.
     - cell frame document, section Power straps. The routed block draws the
       straps (pending: ``cml:routed``).
   * - FR-2
     - With 44 Ω stacks of two cuts, cml_buf_x1 loses 33 mV on each rail.
       The tail VBC rises 0.86 mV per mV of supply lost, so its 0.36 V at
       wcs and 0 °C becomes 0.42 to 0.51 V against 0.40 V. The headroom bench
       runs on ideal rails and cannot see it.
     - high
     - Stacks hold four cuts a level and two TopVia1 cuts (22 Ω), one per
       0.4 mA on each rail and one at each resistor return. A nodal solve of
       a fully loaded shared rail gives 10.5 mV per rail, which takes the
       tail VBC to about 0.38 V. The headroom bench must run at VCC less
       twice the rail drop.
     - headroom bench, whose second copy runs 21 mV under the supply of the
       first (vbc_max row)
   * - FR-3
     - VB strapped across all rows joins bias followers that sit on rows
       with different VEE. In a four-row block the shared rails sit 13 to
       32 mV above the outer ones, and the highest follower sets VB, so the
       outer tails see a V_RT error of 5 to 13%.
     - medium
     - VB is joined only between the two rows that share a VEE rail, and each
       such pair has its own cml_bias cells.
     - cell frame document, section Power straps (pending: ``cml:routed``,
       ``buildcml:bench:rail_drop``)
   * - FR-4
     - The kit's technology LEF sets TopMetal2 horizontal, and OpenROAD's
       power grid generator takes a stripe's direction from its layer, so it
       cannot draw the vertical TopMetal2 straps. It also cuts TopVia2 only
       onto its own shapes.
     - medium
     - The routed block declares the TopMetal1 rails as follow-pins and draws
       the straps and their cuts with a script on the database, or uses a
       project copy of the technology LEF with the two directions exchanged,
       named in the README.
     - not built yet (pending: ``cml:routed``)
   * - FR-5
     - The 5 mV bias budget left out the stacks. A cell's Metal1 sits its
       current per stack times the stack resistance above TopMetal1, which
       differs between cells with different currents per stack, and nothing
       bounded the current per stack of cml_bias.
     - medium
     - Every cell places one stack per 0.4 mA, so the current per stack is
       0.3 to 0.4 mA and the stack drop is common to a gate and its bias cell
       within about 2 mV. The ladder bench must include the stacks.
     - resistor-ladder bench (pending: ``buildcml:bench:rail_drop``)
   * - FR-6
     - Two mirrored cml_buf_x1 in one column return 3 mA into the shared
       Metal1 rail at one x. A 1.26 µm rail is rated 1.26 mA, and the solve
       gives 1.98 mA.
     - medium
     - The Metal1 rail is 2.40 µm wide, and a stack sits at every resistor
       return. The solve with the new stacks gives 2.07 mA against 2.40 mA.
       Inside the cell, every path of the tail current is held to the
       technology LEF's ratings by the stick compiler.
     - stick compiler current check (``tests/test_stick.py``) and the
       ladder bench (pending: ``buildcml:bench:rail_drop``)
   * - FR-7
     - A 2.0 µm TopMetal2 strap is rated 32 mA, and a six-row block fed from
       both ends draws 43 mA from each end.
     - low
     - The 6.0 µm strap is rated 96 mA, which serves 13 rows fed from both
       ends. The cell frame document states the limit.
     - cell frame document, section Power straps (pending: ``cml:routed``)
   * - FR-8
     - A stack pad at the 0.155 µm side keep-out puts its TopVia1 0.355 µm
       from the cell edge, short of the 0.42 µm of TopMetal1 enclosure that
       a lone cell needs.
     - low
     - Already held: a stack centre keeps 1.165 µm from a side edge, which
       puts a TopVia1 cut at least 0.535 µm from it.
     - reader test of stacks past the edge limit (``tests/test_stick.py``)
       and signoff's drc check

--------------------------------
6. Review of the first layout
--------------------------------

The first drawing of cml_buf_x1 was compared with its schematic in a
17-stage ring of the netlist that ``signoff extract`` writes. Two faults of
the layout and of the extraction setting were shown, and both changed the
plan (*buildcml architecture*, sections 4 and 7).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FL-1
     - The layout costs 40% of the stage delay. The ring of the C-only
       extracted buffer runs at 3.105 ps a stage against 2.217 ps for the
       schematic. Both output wires cross the 24.0 µm cell side by side on
       Metal3 to pins at the right edge (Y_N 3.50 fF, Y 2.67 fF, 1.2 fF of it
       between the two), and A_N crosses back (1.86 fF against 0.96 fF on A).
     - high
     - Every cell is held to a delay ratio: the FO1 delay of the extracted
       cell with the wire that joins it to the next cell, over the
       schematic's, at most 1.25 at typ. The wiring of the whole stage path
       is printed beside it.
     - the stage bench and its ``delay_ratio`` row in ``signoff/cml.toml``,
       and the comparison with the Elmore estimate in
       ``tests/test_fanout.py``
   * - FL-2
     - The C-only extraction hides the resistance in the load path. With
       ``parasitics = "rc"`` signoff shows about 35 Ω between each output pin
       and its load resistor and about 9 Ω in series with each 20 Ω RE. A
       ring of that netlist swings 373 mV, over the 0.36 V swing_max row,
       where the C-only netlist swings 315 mV.
     - high
     - The library is extracted with ``parasitics = "rc"``. The budget holds
       the pin-to-load resistance to 10 Ω and the resistance in series with
       each RE to 2 Ω.
     - the ``pin_load`` and ``re_series`` rows of the stage bench, and the
       swing rows (pending: ``cml:spec:swing_min``, ``cml:spec:swing_max``)

-------------------------------------------------
7. Review of the changes after the first layout
-------------------------------------------------

One reviewer who had no part in the plan read the requirements and the plan
as changed after the first layout, and worked the cases below with the kit's
models. All four were fixed in the plan before the buffer was redrawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR2-1
     - Every tail saturates at an input crossing. While both bases of a pair
       sit at mid-swing the emitter node falls by about 0.12 V, and the tail
       collector follows through the pad diodes. On the cml_buf_x1 schematic
       at wcs, 0 °C and 3.686 V the settled tail VBC is 0.34 V but peaks at
       0.45 to 0.50 V against the 0.40 V row.
     - high
     - VCC is 3.95 V ±2% (3.871 to 4.029 V). The locked corners and
       conditions moved with the supply and no limit changed.
     - ``buildcml sim cml_buf_x1 --pex none --corner slow --temp 0
       --vcc 3.871`` prints the tail VBC peak over the FO1 run (section 8),
       and the vbc_max row judges every cell (headroom bench)
   * - DR2-2
     - Behind a DC block the on-chip 50 Ω of cml_obuf carries the whole
       8 mA, so the low output sits 0.40 V below VCC, where the base of the
       level-1 common-base device sits. Its VBC reaches 0.40 V (0.43 V at
       V_RT = 0.27 V). A large blocking capacitor rings to 0.58 V in the
       first picoseconds, and one charged at a static vector holds that
       vector's levels.
     - high
     - The level-1 common-base bases sit about 0.2 V below VCC, and the
       bench's DC block is a source set to the operating-point voltage with
       the inputs balanced.
     - vbc_max row on cml_obuf (headroom bench; 0.289 V at most on the
       extracted netlist, qc2) and the obuf_swing row on the ring bench
   * - DR2-3
     - The first capacitance budget (2.0 fF on an output and 1.5 fF on an
       input) gives 2.747 ps in the schematic ring, a ratio of 1.24 against
       the 1.15 it was meant to hold.
     - medium
     - The budget is one figure for the whole stage node, 3.7 fF, set from
       about 0.15 ps a femtofarad, and the ratio row is 1.25.
     - the ``stage_wiring`` and ``delay_ratio`` rows of the stage bench
   * - DR2-4
     - In an abutted row the path from one collector to the next base is one
       cell width (24.0 µm for the first buffer) wherever the pins sit, so a
       pin moved inside only moves wire into the route. 24 µm of Metal3 adds
       2.2 to 4.4 fF a node, and a cell that meets a budget on its own
       wiring shows a Liberty delay 12% to 21% below the routed ring.
     - medium
     - The FO1 bench joins the cells through the pin-to-pin Metal3 wire of
       the abutted row, taken from the cell's LEF and the technology LEF.
       The Liberty delay will be compared with the ring at the pin
       capacitance plus the ring's route capacitance.
     - ``tests/test_fanout.py`` (joining wire against a hand value) and the
       Liberty against ring comparison (pending:
       ``buildcml:bench:liberty_ring``)

-----------------------------------
8. Supply check on the buffer
-----------------------------------

The fix of DR2-1 was checked on the cml_buf_x1 schematic with the FO1 stage
bench (driver, cell and load, VB from a 1.5 mA replica, 10 ps input edges).
The tail VBC and VCE below are the largest and least over the whole run, so
they include every input crossing. The runs were made with
``buildcml sim cml_buf_x1 --pex none`` and the corner and supply given in the
table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Case
     - Tail VBC, largest
     - Tail VCE, least
     - Swing
   * - wcs, 0 °C, 3.871 V (``--corner slow --temp 0 --vcc 3.871``)
     - 0.306 V
     - 0.638 V
     - 317 mV
   * - wcs, 0 °C, 3.686 V, the old low end (``--vcc 3.686``)
     - 0.487 V
     - 0.458 V
     - 315 mV
   * - typ, 27 °C, 3.950 V (``--corner typ``)
     - 0.048 V
     - 0.854 V
     - 298 mV

At the new low end the tail keeps 0.09 V to the 0.40 V row, and at the old one
it breaks the row by 0.09 V.

---------------------------------------------
9. Review of the pin rows and device pitch
---------------------------------------------

Redrawing cml_buf_x1 to its stage-path budget changed the cell frame of
*buildcml architecture*, section 4. The input and output pins moved to the
edge tracks in two rows (true pins at y = 14.50 µm, complements at 5.81 µm),
and neighbouring npn13G2 share their substrate ring (columns 5.60 µm apart, an
R0 device 5.56 µm above an M0 device). One reviewer who had no part in the
plan read the requirements and the changed plan and worked the cases below
with a five-stage ngspice chain of the degenerated stage, the technology
LEF's wire capacitance and the kit's KLayout DRC and LVS decks on test
layouts. The faults and what was done are the following.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC-1
     - A joint that exchanges a pair (cml_and2 used as the NAND, cml_buf_x1
       as the inverter) runs each leg 8.69 µm between the rows and crosses
       the other leg, so inversion is no longer free in a row. The
       reviewer's chain went from a ratio of 1.228 to 1.277. The FO1 bench
       with its straight joint never sees it.
     - medium
     - The stage bench runs a third case with every joint exchanged, and a
       ``delay_ratio_exchanged`` row gates it at typ. cml_buf_x1 gives 1.324
       there. Pins 1.6 µm apart were tried and gave 1.294 exchanged but 1.256
       straight, over the straight row, and wider spacings lay between, so
       the rows were kept and the miss stands pending.
     - the ``delay_ratio_exchanged`` row (pending:
       ``cml:spec:delay_ratio_exchanged``) and ``tests/test_fanout.py``
       (exchanged deck)
   * - FC-2
     - A pair joined true to true between an unflipped row and the flipped
       row beside it has legs of 8.80 and 26.18 µm (across a shared top
       rail), 17.4 µm or 1.6 fF apart. One leg's 50% delay grows by 0.24 to
       0.27 ps at typ and wcs. cml_ring17 crosses rows twice.
     - medium
     - Pairs that change row are joined exchanged, which gives equal legs,
       and the logic absorbs the inversion. The block generator must report
       the leg difference of every such net.
     - pending: ``buildcml:case:row_crossing_pairs``, ``cml:routed``,
       ``buildcml:cell:cml_ring17``
   * - FC-3
     - A stage that drives across a cml_tap (18 sites) stretches its joint
       from 1.44 to 10.08 µm, 0.79 fF more, which takes the reviewer's chain
       from 1.228 to 1.276. Any tap, fill or bias cell wider than 8 sites
       does the same.
     - low
     - The routed block and cml_ring17 keep such cells off stage paths, or
       the widest crossing is added to the bench.
     - pending: ``buildcml:case:stage_across_tap``
   * - FC-4
     - The pitch holds only for Nx = 1. The PCell grows 1.85 µm towards +x
       for each further emitter, and an Nx = 2 column with an Nx = 1 column
       5.60 µm to its right breaks CntB.g2 and CntB.h1. The pair shares its
       ring cleanly at 7.45 µm. cml_obuf (Nx = 6) and an x2 buffer are hit.
     - low
     - The cell frame states the pitch as 5.60 + 1.85 (Nx − 1) µm on the
       side the device grows towards.
     - cell frame document, section Device pitch, and signoff's drc check on
       every drawn cell
   * - FC-5
     - A cell at every stretch limit (3.7 fF a node and 10 Ω pin to load)
       gives 1.256 in the reviewer's chain, so it can meet every wiring row
       and miss the ratio row.
     - low
     - No change. The ratio row gates, and the wiring rows are stretch rows
       that show where the delay goes. Their limits are those of the plan.
     - the ``delay_ratio`` row

The reviewer also found sound: the 1.44 µm joint for every cell width on the
0.48 µm grid, with 0.05 to 0.09 fF more for a gate's inner inputs; the rows in
a flipped row (4.40 and 13.09 µm from the row edge), which still meet at
1.44 µm and leave two Metal3 tracks per pin clear of VB by 1.3 µm; the kit's
DRC and LVS of Nx = 1 devices at the 5.60 µm and 5.56 µm (R0 over M0) pitches
in a 2 × 2 grid, where two R0 devices stacked 5.56 µm apart break Act.b; and
the shared ring's heating, about 1 K from a neighbour at 5.6 µm against the
model's own 11.35 kK/W. Not checked: the pin access of three-input gates, a
routed block, and the ratio at corners other than typ (at bcs a node of
3.7 fF alone gives 1.275).

------------------------------------------------
10. Review of the gates, the tail and the bias
------------------------------------------------

The series-gated gates and the bias cell changed the plan in four ways.
cml_and2 and cml_aoi21 carry an 80 Ω rppd under each tail collector, whose
drop does not fall with temperature, because the stack of three VBE drops
alone took their tails to a junction temperature of 125.5 and 126.1 °C at
the fast corner, 100 °C and 4.029 V. cml_aoi21 holds the emitter of its
level-1 common-base device with a 5 kΩ bleed (rk) to its level diode,
because that node floats towards VCC − 0.38 V while A2 is low and the
level-2 device under it then reached a VCE of 1.54 V. A common-base base held
0.25 V under VCC was tried instead and rejected, because it took qa1's VBC to
0.47 V and qc2's VCE to 1.43 V. cml_bias takes VB from a VCC-referenced
divider plus one VBE of a reference npn13G2 at the tail's current density,
with a follower whose collector is fed through one diode and a resistor.

One reviewer who had no part in the design read the requirements and the
changed plan with the schematic netlists. It stepped every ordered pair of
input vectors of both gates after a long dwell, at the fast and slow models
at 0 and 100 °C, and ran the bias cell's operating point over the whole
supply and temperature grid, its start-up from a supply ramp and its output
impedance. The faults and what was done are the following.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - GB-1
     - While A1·A2 steers the tail of cml_aoi21 through qa1 and qc1, the
       common node t1 of the B pair carries no current and floats to
       VCC − 0.58 V. When the current returns to the B pair (110 to 001 at
       the fast models, 100 °C and 4.029 V), t1 falls 0.32 V and the charge
       passes through qb into Y, which undershoots to VCC − 0.41 V. qb then
       holds a forward VBC of 0.413 V and qc1 0.412 V. The bench of the plan
       changed one input at a time, 150 ps apart, and could not reach this
       state.
     - medium
     - A second 5 kΩ bleed (rk1) holds t1 at the level diode, which cost
       three sites (cml_aoi21 is 109 wide). The headroom bench now starts
       each gate from its operating point on a vector (a long dwell) and
       first flips every input at once: 110 to 001 for cml_aoi21, 10 to 01
       for cml_and2.
     - vbc_max row, 0.396 V on the extracted netlists (cml_aoi21 qc1, fast
       models, 100 °C, 4.029 V); the other ordered pairs after a long dwell
       are not in the bench (pending: ``buildcml:case:dwell_pairs``)
   * - GB-2
     - V_RT of cml_bias leaves 0.23 to 0.27 V inside the supply and
       temperature range: 0.282 V at the fast models, 100 °C and 4.029 V, and
       0.222 V at the slow models, 0 °C and 3.871 V. It rises 0.12 V for
       each volt of VCC and with temperature, because the reference chain's
       current into the divider follows VCC − 2 VBE and the tails run hotter
       than the reference. At the fast, hot corner the tail carries 1.84 mA.
     - medium
     - No change to the bias topology. The specification holds V_RT at the
       three corners, where it passes (0.237 to 0.260 V extracted). The
       grid's effects are judged where they matter, by the tj_max and
       vbc_max rows at every corner, temperature and supply. The divider was
       set 4 mV lower, which takes the fast, hot tail current down by about
       2% and leaves the slow corner 7 mV inside the row. A flatter
       reference (a divider of 40 Ω Thevenin resistance) lowers the fast,
       hot V_RT by about 6 mV more for 3.3 mA and, by the stack rule of
       the frame, a cell about twice as wide, which was not taken.
     - bias_v_rt row at the corners; tj_max and vbc_max rows over the grid

The headroom bench first ran on extracted netlists of an earlier cml_aoi21
with its level-1 pair at the left edge and its outputs 45 µm away on the
right. Magic attaches each npn13G2 terminal at its net's label, which is the
pin, so the extracted netlist put the 89 Ω of each output run in series with
the load. The swing rose to 0.43 V and the forward VBC to 0.53 V. The output
stage was moved beside the output pins, where the pin to load resistance is
7.8 Ω as in cml_buf_x1, and B and B_N now cross the cell on Metal5.

The reviewer also found sound: the logic of both gates for every vector at
every corner, temperature and supply; VCE at most 1.276 V over every step;
rk, which takes qa1 from 1.476 V to 1.107 V; rc, which takes the tails from
125.6 °C to 122.7 °C; and the start-up of cml_bias, whose supply sweep has a
single solution and whose 1 ns supply ramp settles, with a VB output
impedance of 39 Ω that peaks at 68 Ω near 28 GHz and does not ring on a
50 mV supply step. Not checked by the reviewer: typ models in the step runs,
a slow supply ramp, and any layout parasitics.

------------------------------------------------------------
11. Review of the output buffer and the ring's floor plan
------------------------------------------------------------

cml_obuf, as drawn, departs from *buildcml architecture*, section 2.4, in
four ways. The level-2 common-base bases hang one diode under a node 0.10 V
below VCC instead of one diode under the level-1 bases, a 100 fF cap_cmim
holds them to VCC, the tail is Nx = 10 (0.8 mA an emitter) instead of
Nx = 6, and the output pins sit inside the cell over their load plates. The
floor plan of cml_ring17 (section 9) was fixed at the same time: two rows,
three exchanged joints, one long joint across two taps, and the supply and
VB straps. These changes were made while the cells were drawn. One reviewer
who had no part in them read the requirements and the changed plan
afterwards, built cml_obuf from its device table with the kit's models, and
ran a 17-stage stand-in ring with the plan's joints. The faults and what was
done are the following.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - OR-1
     - The row that holds the ring's two stage delays within 10% cannot
       fail in the normal mode. An edge goes round the loop in half a
       period, so the mean of the measured stage delays equals
       1/(2·17·f0) whatever each stage takes. In the reviewer's ring the two
       agreed to the last digit at every corner, while the stage that drives
       cml_obuf and the 17-to-1 crossing took 3.08 ps and the abutted stages
       a median of 2.19 ps, so the reported mean lay 5 to 7% over an
       abutted stage.
     - medium
     - The ring bench reports the median delay of the stages that drive an
       abutted joint and the delay of each stage that drives a wired joint
       (9, 13 and 17) apart. The Liberty comparison is made stage by stage,
       each at its own pin and route capacitance, so that it compares like
       with like. The specification's row is kept as it is; it tells a
       higher mode (a gap of 200%) from the normal one.
     - figures td_abutted_median_ps and td_stage9_ps to td_stage17_ps of
       the ring bench, the liberty_ring row, and
       ``tests/test_liberty_ring.py`` (the split in both orders)
   * - OR-2
     - cml_obuf's tail VBE lies about 38 mV under that of the x1 tail that
       VB is set for (36.5, 37.9 and 42.0 mV at 0, 27 and 100 °C), not
       16 mV, because the Nx = 1 reference also drops its emitter
       resistance. rt was sized for 16 mV, so the schematic's tail runs
       over 8 mA.
     - low
     - rt is kept. The extracted rt carries 2.7 Ω more at its head, which
       brings the tail to 7.74 mA at typ (8.15 mA in the schematic), and the
       swing into the outside 50 Ω is 188 mV at the slow corner. The cml_obuf
       datasheet and the generator's comment state the offset as measured.
     - the obuf bench (tail_ma) and the cell's swing rows
       obuf_cell_swing_y and obuf_cell_swing_y_n (at least 150 mV)
   * - OR-3
     - With the DC-block sources at their final level from the first
       instant while VCC ramps from 0, each output is pulled down through
       its 50 Ω and qc1n reaches a VCE of 1.87 V at 86 ps.
     - low
     - No change. The ring bench ramps each DC-block source with the
       supplies over the same 100 ps, and the obuf and headroom benches
       start from an operating point with steady supplies, so the case of
       the review does not arise in them.
     - ``tests/test_ring.py`` (the block source is a ramp from 0)
   * - OR-4
     - The long joint is about 26 µm a leg, not 19 µm: 17.28 µm across the
       taps and 8.69 µm between the pin rows, because it is exchanged.
     - low
     - The cml_ring17 document gives the leg as drawn, and the bench
       measures the stage that drives it.
     - td_stage13_ps of the ring bench and ring_pair_mismatch

After the review the rows of cml_ring17 were turned over so that they share
the VEE rail rather than VCC, because the cell frame joins VB only between
rows that share VEE (FR-3). The row crossings grew from 17.49 to 20.31 µm a
leg, the VB strap shrank to 6.82 µm between the rails, and the reviewer's
cases above do not depend on which rail the rows share.

The reviewer also found sound: cml_obuf's headroom over 48 operating points
(3 model corners, 0 and 100 °C, 3.871 and 4.029 V, both ends of the bias
range, outputs open or loaded), with at most 1.354 V of VCE (qt), 0.266 V of
forward VBC (qc1, outputs open) and 118.5 °C (qt), and the same maxima in
transients at 5 GHz; at least 0.197 V into the outside 50 Ω at the weakest
corner; an overshoot of about 24 mV that settles within 20 ps; start-up of a
symmetric schematic ring from a supply ramp; the floor plan's widths,
polarity and pin grid; the resistor and capacitor values against the kit's
models within 1%; and, by hand, a VEE drop of about 6.4 mV at stage 17 and
a VCC drop of about 3 mV. Not checked by the reviewer: the drawn cml_bias
and cml_buf_x1 (stand-ins built from section 2 were used), any layout or
extraction, heat shared between devices, pad loading, mismatch, and the
ring at fanout 2.

12. Third round: gate budget, tracks, variants and CI cost
----------------------------------------------------------

The plan gained a per-input stage-path budget for the gates, a track file
for blocks, variants built from one source and a CI budget counted in
core-seconds. A review of the changed plan against the requirements, made
by reading with small calculations and no flow, found five faults and a
lesser one. Each is given below with the fix in the plan and the test or run
that covers it in the project. Three of them concern
parts that are not built yet, and they stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR3-1
     - With about 30 logic cells on 2 cores, the fixed part of a run and
       150 core-seconds a cell of the project's own benches come to
       6,900 core-seconds, against about 6,400 usable in an hour, before
       any of signoff's. The plan's 200 core-seconds of signoff a cell
       matched the 120-minute cut-off of a run, not the 60-minute bound.
     - high
     - The 2-core miss stands in the pending list from the landing whose
       projection passes 60 minutes; a whole run is held to 12,800
       core-seconds; signoff's share is taken from a measured run.
     - the two-core run of the CI budget document (58 min 42 s and 6,199
       core-seconds on commit 5ef645a, 78 s under the bound); the cut of
       the project's share to 150 core-seconds a cell is not built yet
   * - DR3-2
     - A 250 Ω _slow variant swings 0.375 V, and every conducting level-1
       device and level-1 common-base device has its base at VCC and its
       collector at the low output, so its VBC is the swing: 0.42 V with
       10 Ω of pin-to-load wiring, over the 0.40 V of vbc_max, where the
       nominal cml_aoi21 already reaches 0.396 V.
     - high
     - The _slow load is the largest RL that the headroom bench passes on
       that cell, at most 230 Ω; a cell that cannot take more than the
       nominal swing keeps its _slow variant pending until its common-base
       bases are lowered through design review.
     - not covered yet: no variant is drawn (pending row
       buildcml:cell:variants); vbc_max will judge each variant
   * - DR3-3
     - The platform makes Metal2 and Metal4 tracks at 0.42 µm and
       ``make_tracks`` adds to a layer's grid, so a block that adds Metal2
       tracks at 0.24/0.48 µm gets tracks 0.06 µm apart, and track offsets
       count from the die corner while rows snap to 0.48 µm.
     - medium
     - A block reads the library's own track file in place of the
       platform's, with the die corner on a multiple of 0.48 µm, and checks
       every pin centre against the Metal2 tracks after they are made.
     - ``block/make_tracks.tcl`` and the check in ``block/route.tcl``
       (cml_ring17: 72 signal pins on tracks; a Metal2 offset of 0
       stops the flow at s17/A), ``tests/test_lef.py`` (every committed
       LEF on the grid, a pin 0.01 µm off either way fails), signoff's drc
       of cml_ring17
   * - DR3-4
     - ``buildcml stick`` takes a stick file, a variant has none of its
       own, and the drawer runs in KLayout's Python, which has no Hdl21, so
       cml_aoi21_fast would get no GDS and every drawn check would fail.
     - medium
     - ``buildcml stick FILE --variant NAME`` evaluates the generator in
       ``.venv`` and hands the sizes to the drawer as a file in its run
       folder; the other commands take variant names.
     - not covered yet: variants and the option are not built (pending row
       buildcml:cell:variants)
   * - DR3-5
     - Follower outputs, shift-diode outputs and the common nodes between
       levels touch an npn13G2, so signoff's extraction gives them no
       resistance, and a redraw could meet the delay ratio with a follower
       far from its pair on a long narrow run: 35 Ω into a 10 fF base adds
       about 0.35 ps.
     - medium
     - The gate bench computes each internal node's wiring resistance from
       the drawn path, and the stretch row int_node_r holds it to 10 Ω.
     - the gate bench's node figures, the rows int_node_r_and2 (7.93 Ω,
       met) and int_node_r_aoi21 (10.87 Ω on t3, in the pending list),
       ``tests/test_routes.py`` (a hand calculation, a node at 10.01 Ω, the
       worst pair of terminals in both orders, open and garbled drawings)
   * - DR3-6
     - With every pin 0.24 µm or more inside its cell, the FO1 bench's nil
       joining wire between an output and the next input cannot occur.
     - low
     - The joining wire is a Metal3 bridge of at least 0.48 µm with a Via2
       at each end, and the bench counts both.
     - ``tests/test_parasitics.py`` (pins 0.24 µm apart take 0.48 µm) and
       ``tests/test_fanout.py`` (the two Via2 at 9 Ω a cut, by hand), and
       every stage and gate bench run

The review also found sound: a mirrored cell keeps its pins on the grid;
rows snap to site multiples, so pins sit at 0.24 µm modulo 0.48 µm when the
die starts at 0; the nearest pins of two abutted cells leave 0.28 µm
against the 0.21 µm spacing rule; and 3.7 fF at 0.15 ps a femtofarad is the
0.25 allowance of a 2.2 ps stage.

Both gates were redrawn after this review with the internal-node figures in
view. Every internal node but t3 of cml_aoi21 came within 10 Ω, and no
input came within the 1.25 of the delay ratio: cml_and2 reached 1.310 and
1.468, cml_aoi21 1.505, 1.610 and 1.654 (the cml_and2 and cml_aoi21
document, sections 4 and 5).
