<!--
# ---------------------------------------------------------------------------
# README.md                   buildcml library datasheet
# ---------------------------------------------------------------------------
-->

# buildcml

buildcml is a current-mode logic (CML) cell library for IHP SG13G2, built on
the npn13G2 SiGe HBT. Every gate uses the emitter-degenerated, zero-peaked
differential stage of *InP HBT Ring Oscillator with 2.0ps/stage Gate Delay*
(section III): a switching pair with an rsil resistor on each emitter, a
cap_cmim across the two emitters and rppd loads to VCC, over a tail npn13G2
whose emitter resistor sets the current from the bias rail VB. The cells are
written in Python. Each cell is an Hdl21 module, which writes the schematic
netlist, and a text stick file, which the project compiles into layout with
the kit's own PCells. The two are independent descriptions of one circuit,
and LVS compares them.

## 1. Electrical design point

The supply and levels below hold for every cell.

| Quantity             | Value                         |
|----------------------|-------------------------------|
| VCC                  | 3.95 V ±2% (3.871 to 4.029 V) |
| VEE                  | 0 V (substrate)               |
| Logic swing          | 300 mV single-ended (I·RL)    |
| Tail current, x1     | 1.5 mA                        |
| RL, RE, CP           | 200 Ω rppd, 20 Ω rsil, 20 fF cap_cmim |
| Tail emitter drop    | 0.25 V over an rppd RT        |
| Ambient temperature  | 0 to 100 °C                   |

## 2. Cells

The cells drawn so far are listed below. Areas are those that `signoff run`
reports for the layouts in `cells/`. The other cells of the first release and
of the core are listed in `signoff/pending` until they are drawn.

| Cell        | Function                      | Width × height (µm) | Area (µm²) | Devices |
|-------------|-------------------------------|---------------------|------------|---------|
| cml_buf_x1  | Y = A, Y_N = !A (buffer and inverter) | 18.24 × 18.90 | 344.7 | 5 npn13G2, 3 rppd, 2 rsil, 1 cap_cmim |
| cml_and2    | Y = A·B, Y_N is the NAND      | 32.64 × 18.90       | 616.9      | 9 npn13G2, 6 rppd, 4 rsil, 2 cap_cmim |
| cml_aoi21   | Y = !(A1·A2 + B)              | 52.32 × 18.90       | 988.9      | 16 npn13G2, 11 rppd, 6 rsil, 3 cap_cmim |
| cml_bias    | drives VB                     | 20.16 × 18.90       | 381.0      | 4 npn13G2, 5 rppd |
| cml_tap     | ptap1 tie to VEE, strap landing | 8.64 × 18.90      | 163.3      | none    |
| cml_obuf    | Y = A, 50 Ω output buffer     | 85.44 × 18.90       | 1614.8     | 13 npn13G2, 11 rppd, 1 cap_cmim |
| cml_ring17  | 17-stage ring oscillator block with cml_obuf | 258.24 × 40.20 | 10381 | 17 cml_buf_x1, 1 cml_obuf, 4 cml_tap |

The gates take level-1 inputs (A of cml_and2, B of cml_aoi21) straight on a
degenerated pair, and the other inputs through in-cell emitter followers at
1.0 mA, with a shift diode for level 3 (A2 of cml_aoi21). Every gate has
three VBE drops between VCC and its tail, and cml_and2 and cml_aoi21 add an
80 Ω resistor under the stack. cml_bias sets VB so that a tail's emitter sits
0.25 V above VEE, and one is placed for every 20 x1 gates of a row. The
headroom, swing and bias benches are described in `doc/benches.rst`, and
the gates' layouts, stage paths and follower current in `doc/gates.rst`.

cml_obuf drives a 50 Ω instrument off chip with 8 mA into on-chip 50 Ω
loads, about 200 mV into the instrument. The instrument must be connected
behind a DC block or through a bias tee to VCC, never as a 50 Ω straight to
ground. Its datasheet is `doc/obuf.rst`.

cml_ring17 is a block of the library's own cells: 17 cml_buf_x1 in two rows
that share VEE, cml_obuf on the last stage and VB on a pin, placed by the
project and routed by OpenROAD. Its floor plan and build are given in
`doc/ring17.rst`, and its bench in `doc/ring.rst`.

Pins follow the kit's names with an _N partner for each pair, as in the table
below.

| Pin       | Direction | Layer   | Note                                 |
|-----------|-----------|---------|--------------------------------------|
| A, A_N    | input     | Metal2  | CML level, VCC to VCC − 0.3 V; left edge track, A at y = 14.50 µm, A_N at 5.81 µm |
| B, A1, A2 and partners | input | Metal2 | CML level, same rows; the level-1 input takes the edge track (A of cml_and2, B of cml_aoi21) and the others the next tracks inward (x = 1.20 and 1.68 µm) |
| Y, Y_N    | output    | Metal2  | Y follows A; right edge track, Y at y = 14.50 µm, Y_N at 5.81 µm; in cml_obuf both at y = 14.50 µm inside the cell, over their loads |
| VB        | supply    | Metal3  | bias rail, 1.26 µm at y = 3.41 µm    |
| VCC       | supply    | Metal1, TopMetal1 | top rail                   |
| VEE       | supply    | Metal1, TopMetal1 | bottom rail, substrate     |

The stage-path figures of cml_buf_x1 follow. They come from `buildcml sim
cml_buf_x1` at typ (3.950 V, 27 °C) on commit 747910b, the code of the
`stage` bench of `signoff run signoff/cml.toml`, on the netlist that
`signoff extract` writes with wiring R and C; the exchanged ratio comes from
that bench in the signoff run of the same commit. The joining wire counts its
Metal3 bridge and two Via2, and the bench is described in
`doc/stage_bench.rst`.

| Figure                                   | cml_buf_x1 | Budget   |
|------------------------------------------|------------|----------|
| FO1 stage delay, extracted / schematic   | 3.022 / 2.427 ps | |
| FO1 delay ratio                          | 1.245      | ≤ 1.25   |
| FO1 delay ratio, every joint exchanged   | 1.326      | ≤ 1.25, not met |
| FO2 stage delay, extracted / schematic   | 3.896 / 3.890 ps | |
| Wiring on a stage node, Y / Y_N          | 3.690 / 3.688 fF | ≤ 3.7 fF |
| Difference between the two nodes         | 0.07%      | ≤ 10%    |
| Pin to load resistor, Y / Y_N            | 7.78 / 7.77 Ω | ≤ 10 Ω |
| In series with RE, worse of the two      | 9.13 Ω     | ≤ 2 Ω, not met |
| Output swing, FO1                        | 297 to 299 mV |       |

The cell frame is given in `doc/cell_frame.rst`, the stick file format in
`doc/stick.rst`, the stage bench in `doc/stage_bench.rst`, the output buffer
in `doc/obuf.rst`, the series gates and their stage paths in
`doc/gates.rst`, the ring bench and mode sweep in `doc/ring.rst`, the
Liberty and Verilog views in `doc/characterisation.rst`, the gate-delay
estimate and CMOS context rings in `doc/studies.rst`, the design review in
`doc/design_review.rst` and the known issues in `doc/known_issues.rst`.

Blocks use the gates through the views below. Each gate pin takes VCC as its
related power pin and a pseudo-ground at the gate's own low level as its
related ground pin, so the Liberty thresholds sit at the middle of the swing.
The inputs of cml_obuf take the pseudo-ground of cml_buf_x1, which drives
them.

| View                 | Files                          | Made by                               |
|----------------------|--------------------------------|---------------------------------------|
| Liberty, typ         | `lib/cml_typ.lib`              | `buildcml char`, 3.950 V, 27 °C       |
| Liberty, slow        | `lib/cml_slow.lib`             | `buildcml char`, wcs, 3.871 V, 100 °C |
| Liberty, fast        | `lib/cml_fast.lib`             | `buildcml char`, bcs, 4.029 V, 0 °C   |
| Differential delays  | `lib/cml_CORNER.crossing.csv`  | `buildcml char`, beside the single-ended ones |
| Verilog              | `verilog/CELL.v`, `verilog/buildcml_udp.v` | `buildcml verilog`, delays from the typical Liberty |
| LEF                  | `lef/CELL.lef`, `lef/cml_site.lef` | `buildcml lef`                   |

## 3. Set-up and use

The project needs the tools of the `chip` machine: KLayout, ngspice, Magic,
Netgen, OpenROAD and the IHP SG13G2 kit under `$PDK_ROOT`, and the layer map
of the ihp-sg13g2 platform of OpenROAD-flow-scripts under `$FLOW_HOME`
(`/opt/orfs/flow` when unset), which the merge of cml_ring17 reads. It also
needs the sign-off command `signoff`, which is installed on that machine and is the
project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

Three commands build and check the library.

| Command        | Result                                                        |
|----------------|---------------------------------------------------------------|
| `make library` | sets up `.venv`, writes every netlist, GDS and LEF under `build/`, cml_ring17 included |
| `make models`  | characterises the gates into `build/lib/` and writes the Verilog models into `build/verilog/`, after `make library` |
| `make check`   | builds the library, runs `make wide-space` on it, builds its models, runs the unit tests, then the whole `signoff run signoff/cml.toml` |

`make views` copies the rebuilt netlists, LEF, bench decks, Liberty and
Verilog over the committed ones in `netlists/`, `lef/`, `benches/`, `lib/`
and `verilog/`, which `signoff run` holds equal to the rebuilt views.

The `buildcml` command holds the steps.

| Command                                   | Result                                        |
|-------------------------------------------|-----------------------------------------------|
| `buildcml stick cells/cml_buf_x1.stick`   | `build/gds/cml_buf_x1.gds` through `klayout -zz` |
| `buildcml block cml_ring17`               | `build/gds/cml_ring17.gds` and `build/lef/cml_ring17.lef`: fixed placement, OpenROAD detailed routing and the cells' GDS merged in |
| `buildcml netlist cml_buf_x1`             | `netlists/cml_buf_x1.spice` from the Hdl21 module |
| `buildcml lef cml_buf_x1`                 | `lef/cml_buf_x1.lef` and `lef/cml_site.lef` from the GDS |
| `buildcml lvs cml_buf_x1`                 | the kit's KLayout LVS on the GDS against the netlist, a design aid |
| `buildcml wide-space build/gds/cml_and2.gds` | the kit's wide-line spacing rules (M1.e, M1.f, M2.e to M5.f, TM2.bR) without shielding; exits 1 on any fault, and `make wide-space` runs it on every cell and cml_ring17 |
| `buildcml sim cml_buf_x1 --corner typ`    | FO1 and FO2 stage bench on the netlist of `signoff extract`, against the schematic; a gate runs each input in turn and prints its stage wiring and the extracted capacitance and drawn resistance of its internal nodes, and `--pex klayout-pex` compares a klayout-pex extraction |
| `buildcml bench`                          | `benches/headroom.sp`, `swing.sp`, `bias.sp`, `tap.sp` and `obuf.sp` from the schematic netlists |
| `buildcml char`                           | `build/lib/cml_CORNER.lib` at typ, slow and fast, from ngspice on the netlists of `signoff extract` |
| `buildcml verilog`                        | `verilog/CELL.v` with `specify` delays from `lib/cml_typ.lib` |
| `buildcml post headroom`                  | vce_max, vbc_max and tj_max from a headroom run, with the device that sets each |
| `buildcml study estimate --stage-delay 3.015` | the paper's gate-delay estimate from its own inputs and from npn13G2 figures at typ, slow and fast, beside the given stage delay |
| `buildcml study cmos`                     | 17-stage rings of sg13g2_inv_1 and of sg13g2_and2_1 closed through one sg13g2_inv_1, beside cml_buf_x1 |
| `buildcml study follower`                 | schematic FO1 and FO2 delay and power of cml_and2 and cml_aoi21 with the followers at 1.0, 1.5 and 2.0 mA |
| `buildcml ring cml_buf_x1 --stages 17 --fanout 2` | ring of extracted cells from rest: f0, Td = 1/(2nf0) beside the measured stage delay, their gap, power per stage and swing; `--layout` takes the extracted cml_ring17 |
| `buildcml sweep cml_buf_x1`               | tail current swept through VB, the ring started from 1 and 3 transitions: f against tail current, the edge of the normal mode by bisection, the jump to a higher mode if any and the 6(kT/q + Rex·Ic) bound |

In Python, `from buildcml.cells import cml_buf_x1` gives a function that
returns the Hdl21 module. Its keywords are `tail_current`, `load_resistance`,
`degeneration_resistance` and `peaking_capacitance`, in SI units.

## 4. Packages

`.ci/run` installs two Python environments: `.venv` (Python 3.11) with the
package, hdl21 7.0.0, ihp-hdl21 7.0.0, gdstk 1.0.2, klayout 0.30.12, numpy and
pytest, and `.venv-pex` (Python 3.12) with klayout-pex. Every package named
in the specification was served. gdstk is installed as the stand-by for
klayout.db, and no step uses it yet because klayout.db served every step.
ihp-hdl21 writes resistor and capacitor sizes as bare numbers, which the kit's
models read as metres, so the cells pass them to Hdl21 as micro-prefixed
values.

## 5. Tests

Unit tests use pytest and run in `make check`. Inputs written by the project
are in `tests/cases/`, files taken from elsewhere in `tests/fixtures/`, and
the planted faults of the specification in `tests/faults/`.
