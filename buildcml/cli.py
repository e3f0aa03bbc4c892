# ---------------------------------------------------------------------------
# cli.py                      buildcml command line
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from buildcml.errors import BuildError
from buildcml.stick.parse import StickError
from buildcml.kit import KitError


def _stick(args):
    from buildcml.stick import compile as stick_compile
    for path in args.files:
        stick_compile.build(path, out_dir=args.out)


def _netlist(args):
    from buildcml import netlist
    netlist.write_all(args.cells, out_dir=args.out)


def _lef(args):
    from buildcml import lef
    lef.write_all(args.cells, gds_dir=args.gds, out_dir=args.out, netlist_dir=args.netlists)


def _block(args):
    from buildcml import block, lef
    from buildcml.cells import ring
    gds = block.build(args.name, lef_dir=args.lef, gds_dir=args.gds, netlist_dir=args.netlists)
    out = Path(args.lef) / f"{args.name}.lef"
    lef.write_block(gds, args.name, ring.PORTS, out)
    print(f"wrote {gds}")
    print(f"wrote {out}")


def _lvs(args):
    from buildcml import lvs
    return lvs.run(args.cell, gds_dir=args.gds, netlist_dir=args.netlists)


def _wide_space(args):
    from buildcml import wide_space
    return wide_space.check(args.files)


# ---------------------------------------------------------------------------
# sim
# ---------------------------------------------------------------------------

# the cell with the signoff stage bench, its wiring budget and exchanged joint
STAGE_CELL = "cml_buf_x1"

COLUMN_TITLES = {"schematic": "schematic", "extracted": "extracted", "kpex": "klayout-pex"}


DELAY_ROWS = (
    ("Y rise",            "Y_rise"),
    ("Y fall",            "Y_fall"),
    ("Y_N rise",          "Y_N_rise"),
    ("Y_N fall",          "Y_N_fall"),
    ("differential rise", "diff_rise"),
    ("differential fall", "diff_fall"),
    ("worst single-ended", None),
)

OUTPUT_ROWS = (
    ("swing Y, mV",   "swing_Y_mV"),
    ("swing Y_N, mV", "swing_Y_N_mV"),
    ("power, mW",     "power_mW"),
)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def print_rows(heading, titles, rows):
    print(f"{heading:24s} " + " ".join(f"{title:>11s}" for title in titles))
    for label, values in rows:
        print(f"{label:24s} " + " ".join(f"{value:11.3f}" for value in values))


def print_table(cell, corner, figures, netlist_path, extracted):
    print(f"{cell} stage bench at {corner.name}: VCC {corner.vcc:.3f} V, {corner.temp:g} C")
    print(f"netlist {netlist_path}" if extracted else "schematic only")
    print()
    print(f"{'delay (ps)':24s} {'schematic':>10s} {'extracted':>10s}")
    for fanout in (1, 2):
        for label, key in DELAY_ROWS:
            suffix = f"_{key}_ps" if key else "_ps"
            drawn = figures[f"fo{fanout}_schematic{suffix}"]
            laid = figures.get(f"fo{fanout}{suffix}")
            laid_text = f"{laid:10.3f}" if laid is not None else f"{'':>10s}"
            print(f"FO{fanout} {label:20s} {drawn:10.3f} {laid_text}")
        if extracted:
            print(f"FO{fanout} {'ratio':20s} {'':>10s} {figures[f'fo{fanout}_ratio']:10.3f}")
    print()
    print(f"swing {figures['swing_min_mV']:.1f} to {figures['swing_max_mV']:.1f} mV, "
          f"tail VBC up to {figures['tail_vbc_max_mV']:.1f} mV, VCE down to {figures['tail_vce_min_mV']:.1f} mV")
    print()
    titles = ("schematic", "extracted") if extracted else ("schematic",)
    rows = []
    for fanout in (1, 2):
        for label, key in OUTPUT_ROWS:
            values = [figures[f"fo{fanout}_schematic_{key}"]]
            if extracted:
                values.append(figures[f"fo{fanout}_{key}"])
            rows.append((f"FO{fanout} {label}", values))
    print_rows("output", titles, rows)
    if not extracted:
        return

    print()
    print(f"{'stage path':24s} {'value':>10s}")
    for key, label in (("wiring_Y_fF", "wiring Y, fF"), ("wiring_Y_N_fF", "wiring Y_N, fF"),
                       ("pair_mismatch_pct", "pair mismatch, %"), ("join_um", "joining wire, um"),
                       ("pin_load_ohm", "pin to load, ohm"), ("re_series_ohm", "series with RE, ohm")):
        print(f"{label:24s} {figures[key]:10.3f}")


def pin_net_table(extracted_path):
    from buildcml import parasitics
    netlist = parasitics.read_extracted(extracted_path)
    partners = {"A": "A_N", "A_N": "A", "Y": "Y_N", "Y_N": "Y"}
    print()
    print(f"{'pin net':10s} {'wiring fF':>10s} {'to load ohm':>12s}")
    for pin, partner in partners.items():
        farads = parasitics.wiring_capacitance(netlist, pin, partner=partner)
        load = parasitics.load_path_resistance(netlist, pin)[1] if pin.startswith("Y") else None
        load_text = f"{load:12.3f}" if load is not None else f"{'':>12s}"
        print(f"{pin:10s} {farads * 1e15:10.3f} {load_text}")


def print_gate_table(cell, corner, figures, columns):
    from buildcml import fanout
    from buildcml.cells import function_inputs
    print(f"{cell} gate bench at {corner.name}: VCC {corner.vcc:.3f} V, {corner.temp:g} C")
    for column in columns:
        print(f"{COLUMN_TITLES[column.label]:12s} {column.netlist}")

    titles = [COLUMN_TITLES[column.label] for column in columns]
    for pin in function_inputs(cell):
        held = fanout.held_levels(cell, pin)
        inverting = fanout.sensitised(cell, pin, dict(held))
        levels = ", ".join(f"{other} = {level}" for other, level in held) or "no other input"
        sense = "inverting" if inverting else "non-inverting"
        print()
        print(f"{pin} switched, {levels}, {sense}")
        delays, outputs = [], []
        for number in fanout.FANOUTS:
            for label, key in DELAY_ROWS:
                suffix = f"_{key}_ps" if key else "_ps"
                delays.append((f"FO{number} {label}",
                               [figures[f"{pin}_fo{number}_{column.label}{suffix}"] for column in columns]))
            for label, key in OUTPUT_ROWS:
                outputs.append((f"FO{number} {label}",
                                [figures[f"{pin}_fo{number}_{column.label}_{key}"] for column in columns]))
        print_rows("delay (ps)", titles, delays)
        print()
        print_rows("output", titles, outputs)


def _sim(args):
    from buildcml import benches, fanout, kit

    if args.cell == benches.BUFFER:
        raise BuildError(f"{args.cell} drives a pad, not a copy of itself, so it has no stage bench; "
                         "its figures come from the obuf bench")

    schematic = Path(args.netlists) / f"{args.cell}.spice"
    macro = Path(args.lef) / f"{args.cell}.lef"
    if args.signoff:
        try:
            extracted = Path(os.environ["SIGNOFF_NETLIST"])
            header = fanout.signoff_header(os.environ["SIGNOFF_HEADER"])
            run_root = Path(os.environ["SIGNOFF_DIR"]) / "stage"
        except KeyError as missing:
            raise BuildError(f"--signoff needs {missing.args[0]} in the environment") from None
        if args.cell == STAGE_CELL:
            figures = fanout.stage_bench(args.cell, extracted, schematic, header, macro, kit.tech_lef(), run_root)
        else:
            columns = [fanout.Column("schematic", schematic, wired=False), fanout.Column("extracted", extracted, wired=True)]
            found = fanout.gate_bench(args.cell, columns, schematic, header, macro, kit.tech_lef(), run_root)
            figures = fanout.gate_ratios(args.cell, found)
            figures.update(gate_wiring(args, extracted, macro))
        print_figures(figures)
        return 0

    corner = kit.corner(args.corner)
    if args.temp is not None or args.vcc is not None:
        corner = kit.Corner(f"{corner.name}*", args.vcc if args.vcc is not None else corner.vcc,
                            args.temp if args.temp is not None else corner.temp, corner.hbt, corner.res, corner.cap)
    header = fanout.corner_header(args.corner, temp=corner.temp, vcc=corner.vcc)
    folder = corner.name if corner.name == args.corner else f"{args.corner}_{corner.temp:g}C_{corner.vcc:g}V"
    run_root = Path("build/sim") / args.cell / folder

    if args.cell == STAGE_CELL and args.pex != "klayout-pex":
        if args.pex == "none":
            figures = fanout.schematic_bench(args.cell, schematic, header, run_root, metered=True)
            print_table(args.cell, corner, figures, schematic, extracted=False)
            return 0
        extracted = Path(args.netlist) if args.netlist else fanout.extract(args.cell, args.config, run_root)
        figures = fanout.stage_bench(args.cell, extracted, schematic, header, macro, kit.tech_lef(), run_root,
                                     metered=True)
        print_table(args.cell, corner, figures, extracted, extracted=True)
        pin_net_table(extracted)
        return 0

    # every other case runs the gate bench, the schematic beside the extraction
    columns = [fanout.Column("schematic", schematic, wired=False)]
    if args.pex == "signoff":
        extracted = Path(args.netlist) if args.netlist else fanout.extract(args.cell, args.config, run_root)
        columns.append(fanout.Column("extracted", extracted, wired=True))
    elif args.pex == "klayout-pex":
        from buildcml import kpex
        if args.netlist:
            raise BuildError("--netlist names a signoff extraction; klayout-pex always extracts afresh")
        gds = Path(args.gds) / f"{args.cell}.gds"
        columns.append(fanout.Column("kpex", kpex.extract(args.cell, gds, schematic, run_root / "kpex"), wired=True))
    figures = fanout.gate_bench(args.cell, columns, schematic, header, macro, kit.tech_lef(), run_root)
    print_gate_table(args.cell, corner, figures, columns)
    if args.pex == "signoff":
        print_wiring_table(args.cell, gate_wiring(args, extracted, macro))
    return 0


def gate_wiring(args, extracted, macro):
    from buildcml import fanout, kit
    return fanout.gate_wiring(args.cell, extracted, macro, kit.tech_lef(), Path(args.routes) / args.cell / "routes.json")


def print_wiring_table(cell, figures):
    from buildcml import fanout
    print(f"\n{'stage path':<26} {'wiring fF':>10} {'mismatch %':>11} {'pin-load ohm':>13}")
    for pin in fanout.stage_nodes(cell):
        print(f"{pin + ' from Y':<26} {figures[f'{pin}_stage_wiring_fF']:>10.3f} "
              f"{figures[f'{pin}_pair_mismatch_pct']:>11.2f} {figures[f'{pin}_pin_load_ohm']:>13.2f}")
    print(f"\n{'internal node':<26} {'wiring fF':>10} {'drawn ohm':>11}")
    for pin, nodes in fanout.stage_nodes(cell).items():
        for name in nodes:
            print(f"{pin + ' ' + name:<26} {figures[f'node_{name}_fF']:>10.3f} {figures[f'node_{name}_ohm']:>11.2f}")


# ---------------------------------------------------------------------------
# ring
# ---------------------------------------------------------------------------

def ring_request(args, corner, vb):
    from buildcml import ring
    extracted = Path(args.extracted) if args.extracted else None
    return ring.Request(args.cell, args.stages, args.fanout, corner, vb, args.layout, extracted,
                        Path(args.config), Path(args.gds), Path(args.lef))


def signoff_corner():
    from buildcml import kit
    try:
        name = os.environ["SIGNOFF_CORNER"]
        vcc, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise BuildError(f"--signoff needs {missing.args[0]} in the environment") from None
    except ValueError:
        raise BuildError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    known = kit.corner(name)
    return kit.Corner(name, vcc, temp, known.hbt, known.res, known.cap)


def signoff_files():
    from buildcml import fanout
    try:
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        header = fanout.signoff_header(os.environ["SIGNOFF_HEADER"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BuildError(f"--signoff needs {missing.args[0]} in the environment") from None
    return netlist_path, header, folder


def block_comparison(request, bench, run, folder, point):
    """Beside the block's own stage delay: the Liberty delay at the ring's loads and the gate-delay estimate."""
    from buildcml import fanout, liberty_ring, ring
    from buildcml.cells import ring as layout
    from buildcml.study import tables
    from buildcml.study.estimate import gate_delay
    if not run.result.oscillates:
        return {}
    cells = [layout.STAGE, layout.OUTPUT]
    extracted = fanout.extract_cells(cells, request.config, Path(folder) / "cells")
    netlists = {cell: extracted / f"{cell}.spice" for cell in cells}
    found = liberty_ring.block_figures(run.result.td_f0, bench.netlist, netlists,
                                       liberty_ring.library_path(request.corner.name))
    extraction = tables.extract_all([point], netlists[layout.STAGE], Path(folder) / "estimate")[0]
    found["estimate_td_ps"] = gate_delay(tables.device_inputs(extraction)).total * 1e12
    found["estimate_over_ring"] = found["estimate_td_ps"] / (run.result.td_f0 * 1e12)
    found.update(liberty_ring.joint_figures(run.result.delays))
    return found


def _ring(args):
    from buildcml import kit, ring
    from buildcml.study import npn
    if args.signoff:
        netlist_path, header, folder = signoff_files()
        request = ring_request(args, signoff_corner(), args.vb)
        bench = ring.signoff_bench(request, netlist_path, header, folder / "ring")
        run, _ = ring.simulate(bench, folder / "ring")
        figures = dict(run.figures)
        if args.layout:
            point = npn.signoff_point(request.corner.name, request.corner.temp, os.environ["SIGNOFF_HEADER"])
            figures.update(block_comparison(request, bench, run, folder, point))
        print_figures(figures)
        return 0

    request = ring_request(args, kit.corner(args.corner), args.vb)
    run_dir = Path(args.runs) / request.label
    bench = ring.prepare(request, run_dir)
    run, _ = ring.simulate(bench, run_dir)
    lines = ring.report_lines(request, bench, run)
    if args.layout:
        extra = block_comparison(request, bench, run, run_dir, npn.kit_point(request.corner.name))
        lines += ["", "beside the block's stage delay (Td from f0)",
                  *(f"{name:26s} {value:10.4f}" for name, value in extra.items())]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    (run_dir / "report.txt").write_text(text)
    print(f"\nwrote {run_dir / 'report.txt'}")
    return 0


def _sweep(args):
    from buildcml import kit, ring, sweep
    grid = args.grid or sweep.GRID
    steps = sweep.STEPS if args.steps is None else args.steps
    corner = signoff_corner() if args.signoff else kit.corner(args.corner)
    sweep.check_grid(grid, corner.vcc)

    # VB always comes from a source here, so no cml_bias is extracted
    request = ring_request(args, corner, max(grid))
    if args.signoff:
        netlist_path, header, folder = signoff_files()
        run_dir = folder / "sweep"
        bench = ring.signoff_bench(request, netlist_path, header, run_dir)
    else:
        run_dir = Path(args.runs) / request.base
        bench = ring.prepare(request, run_dir)

    rex = sweep.emitter_resistance(corner.hbt)
    wiring = sweep.extracted_resistance(bench.netlist)
    result = sweep.sweep(sweep.ring_runner(bench, run_dir), grid, steps=steps)
    found = sweep.figures(result, corner, rex, wiring)
    if args.signoff:
        print_figures(found)
        return 0

    title = (f"{ring.BLOCK} at {corner.name}" if args.layout else
             f"{args.cell} ring of {args.stages} stages at FO{args.fanout}, {corner.name}") + \
        f": VCC {corner.vcc:.3f} V, {corner.temp:g} C, netlist {bench.netlist}"
    stop = ring.run_stop(bench.stages, bench.fanout, sweep.SETTLE)
    text = "\n".join(sweep.report_lines(title, result, corner, rex, wiring, found, stop)) + "\n"
    print(text, end="")
    (run_dir / "report.txt").write_text(text)
    print(f"\nwrote {run_dir / 'report.txt'}")
    return 0


# ---------------------------------------------------------------------------
# char and verilog
# ---------------------------------------------------------------------------

def _char(args):
    from buildcml import char
    extracted = Path(args.extracted) if args.extracted else None
    for path in char.characterise(args.cells or char.GATES, args.corners, config=args.config, lef_dir=args.lef,
                                  run_root=args.runs, out_dir=args.out, extracted=extracted):
        print(f"wrote {path}")


def _verilog(args):
    from buildcml import verilog
    for path in verilog.write_all(args.lib, args.out):
        print(f"wrote {path}")


# ---------------------------------------------------------------------------
# bench and post
# ---------------------------------------------------------------------------

def _bench(args):
    from buildcml import benches
    for path in benches.write(args.names, args.out, args.netlists):
        print(f"wrote {path}")


def run_folder(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BuildError("post needs --dir or SIGNOFF_DIR in the environment")
    return Path(folder)


def ambient(args):
    if args.temp is not None:
        return args.temp
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise BuildError("post headroom needs --temp or SIGNOFF_TEMP in the environment")
    try:
        return float(text)
    except ValueError:
        raise BuildError(f"SIGNOFF_TEMP '{text}' is not a number") from None


def _post(args):
    from buildcml import benches, figures
    folder = run_folder(args)
    library = benches.load(args.netlists)
    if args.bench == "headroom":
        expected = [device.label for device in benches.devices(library)]
        records = figures.read_headroom(folder / benches.HEADROOM_FILE, expected)
        found = figures.headroom(records, ambient(args))
        for name, unit in (("vce_max", "V"), ("vbc_max", "V"), ("tj_max", "C")):
            worst = found[name]
            print(f"{name} = {worst.value:.6g}")
            print(f"{name} is set by {worst.cell} {worst.label} ({worst.value:.4g} {unit})")
        return 0

    swings = figures.read_swing(library, folder / benches.SWING_FILE)
    for swing in swings:
        print(f"swing of {swing.cell} {swing.pin}: least {swing.least * 1e3:.1f} mV, "
              f"most {swing.most * 1e3:.1f} mV")
    for name, (value, swing) in figures.swing_figures(swings).items():
        print(f"{name} = {value:.6g}")
        print(f"{name} is set by {swing.cell} {swing.pin}")
    return 0


# ---------------------------------------------------------------------------
# study
# ---------------------------------------------------------------------------

def study_setup(args):
    """Run folder, corners and cml_buf_x1 netlist, from the options or from SIGNOFF_*."""
    from buildcml.study import npn
    if not args.signoff:
        netlist = Path(args.netlist) if args.netlist else Path(args.netlists) / "cml_buf_x1.spice"
        names = args.corners if args.study == "estimate" else ["typ"]
        return Path(args.out) / args.study, [npn.kit_point(name) for name in names], netlist
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]) / args.study
        name = os.environ["SIGNOFF_CORNER"]
        temp = os.environ["SIGNOFF_TEMP"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BuildError(f"--signoff needs {missing.args[0]} in the environment") from None
    try:
        temp = float(temp)
    except ValueError:
        raise BuildError(f"SIGNOFF_TEMP '{temp}' is not a number") from None
    return folder, [npn.signoff_point(name, temp, header)], netlist


def _study(args):
    from buildcml.study import cmos, tables
    if args.stage_delay is not None and not args.stage_delay > 0:
        raise BuildError(f"--stage-delay must be positive, got {args.stage_delay:g} ps")
    stage_delay = args.stage_delay * 1e-12 if args.stage_delay is not None else None
    folder, points, netlist = study_setup(args)

    if args.study == "estimate":
        extractions = tables.extract_all(points, netlist, folder)
        report = tables.estimate_report(extractions, netlist, stage_delay)
        figures = tables.estimate_figures(extractions, stage_delay, prefixed=not args.signoff)
    else:
        context = cmos.run(folder, points[0], netlist)
        report = tables.cmos_report(context, netlist, stage_delay)
        figures = context.figures()

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.txt").write_text(report)
    if args.signoff:
        print_figures(figures)
    else:
        print(report, end="")
        print(f"\nwritten to {folder / 'report.txt'}")

    # the figures stand printed; a second opinion out of step fails the run
    if args.study == "estimate":
        for extraction in extractions:
            if extraction.point.name == "typ":
                tables.second_opinion(extraction)
    else:
        context.check()
    return 0


def _follower(args):
    from buildcml.study import follower
    currents = follower.CURRENTS
    if args.currents:
        bad = [value for value in args.currents if not value > 0]
        if bad:
            raise BuildError(f"--currents must be positive, got {' '.join(f'{value:g}' for value in bad)}")
        currents = tuple(value * 1e-3 for value in args.currents)
    folder = Path(args.out) / "follower"
    rows = follower.run(folder, args.corner, currents, lef_dir=args.lef)
    text = follower.report(rows, args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.txt").write_text(text)
    print(text, end="")
    print(f"\nwritten to {folder / 'report.txt'}")
    return 0


def ring_options(parser, runs):
    """Options that the ring and the sweep share."""
    parser.add_argument("cell")
    parser.add_argument("--stages", type=int, default=17)
    parser.add_argument("--fanout", type=int, default=1)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--layout", action="store_true", help="the extracted cml_ring17 block instead of a netlist ring")
    parser.add_argument("--extracted", help="a folder of extracted netlists to use instead of running signoff extract")
    parser.add_argument("--config", default="signoff/cml.toml")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--runs", default=runs)
    parser.add_argument("--signoff", action="store_true",
                        help="run as a signoff bench: netlist, header and folder from SIGNOFF_* and figures as name = value")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="buildcml", description="CML cell library for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    stick = commands.add_parser("stick", help="compile stick files to GDS")
    stick.add_argument("files", nargs="+")
    stick.add_argument("--out", default="build/gds")
    stick.set_defaults(run=_stick)

    netlist = commands.add_parser("netlist", help="write schematic netlists from the Hdl21 cells")
    netlist.add_argument("cells", nargs="*")
    netlist.add_argument("--out", default="netlists")
    netlist.set_defaults(run=_netlist)

    lef = commands.add_parser("lef", help="write LEF abstracts from GDS")
    lef.add_argument("cells", nargs="*")
    lef.add_argument("--gds", default="build/gds")
    lef.add_argument("--out", default="lef")
    lef.add_argument("--netlists", default="netlists")
    lef.set_defaults(run=_lef)

    block = commands.add_parser("block", help="place, route and merge a block of library cells (cml_ring17)")
    block.add_argument("name")
    block.add_argument("--lef", default="build/lef")
    block.add_argument("--gds", default="build/gds")
    block.add_argument("--netlists", default="build/netlists")
    block.set_defaults(run=_block)

    lvs = commands.add_parser("lvs", help="run the kit's KLayout LVS on one cell")
    lvs.add_argument("cell")
    lvs.add_argument("--gds", default="build/gds")
    lvs.add_argument("--netlists", default="netlists")
    lvs.set_defaults(run=_lvs)

    wide = commands.add_parser("wide-space", help="the kit's wide-line spacing rules, unshielded, on GDS files")
    wide.add_argument("files", nargs="+")
    wide.set_defaults(run=_wide_space)

    sim = commands.add_parser("sim", help="FO1 and FO2 stage bench on the extracted or schematic netlist, "
                                          "each input of a gate in turn")
    sim.add_argument("cell")
    sim.add_argument("--corner", default="typ")
    sim.add_argument("--pex", choices=("signoff", "none", "klayout-pex"), default="signoff")
    sim.add_argument("--netlist", help="an extracted netlist to use instead of running signoff extract")
    sim.add_argument("--config", default="signoff/cml.toml")
    sim.add_argument("--netlists", default="build/netlists")
    sim.add_argument("--lef", default="build/lef")
    sim.add_argument("--gds", default="build/gds", help="layouts for --pex klayout-pex")
    sim.add_argument("--routes", default="build/stick", help="run folders of buildcml stick, for drawn-path resistance")
    sim.add_argument("--temp", type=float, help="ambient temperature in C, instead of the corner's")
    sim.add_argument("--vcc", type=float, help="supply in V, instead of the corner's")
    sim.add_argument("--signoff", action="store_true",
                     help="run as a signoff bench: netlist, header and folder from SIGNOFF_* and figures as name = value")
    sim.set_defaults(run=_sim)

    ring = commands.add_parser("ring", help="ring oscillator of extracted cells: f0, stage delay both ways, power")
    ring_options(ring, "build/ring")
    ring.add_argument("--vb", type=float, help="VB in V from an ideal source, instead of cml_bias")
    ring.set_defaults(run=_ring)

    sweep = commands.add_parser("sweep", help="tail current swept through VB: f against the tail current and the "
                                              "jump to the higher ring mode")
    ring_options(sweep, "build/sweep")
    sweep.add_argument("--grid", type=float, nargs="+", help="VB values in V of the coarse grid")
    sweep.add_argument("--steps", type=int, help="bisection steps on each edge of the normal mode")
    sweep.set_defaults(run=_sweep)

    char = commands.add_parser("char", help="characterise the gates into one Liberty file per corner")
    char.add_argument("cells", nargs="*")
    char.add_argument("--corners", nargs="+", default=["typ", "slow", "fast"])
    char.add_argument("--config", default="signoff/cml.toml")
    char.add_argument("--lef", default="build/lef")
    char.add_argument("--runs", default="build/char")
    char.add_argument("--out", default="build/lib")
    char.add_argument("--extracted", help="a folder of extracted netlists to use instead of running signoff extract")
    char.set_defaults(run=_char)

    verilog = commands.add_parser("verilog", help="write Verilog models with delays from the typical Liberty")
    verilog.add_argument("--lib", default="lib/cml_typ.lib")
    verilog.add_argument("--out", default="verilog")
    verilog.set_defaults(run=_verilog)

    bench = commands.add_parser("bench", help="write the headroom, swing, bias and tap decks")
    bench.add_argument("names", nargs="*")
    bench.add_argument("--out", default="benches")
    bench.add_argument("--netlists", default="build/netlists")
    bench.set_defaults(run=_bench)

    post = commands.add_parser("post", help="figures from a headroom or swing run, as name = value")
    post.add_argument("bench", choices=("headroom", "swing"))
    post.add_argument("--dir", help="the run folder, instead of SIGNOFF_DIR")
    post.add_argument("--temp", type=float, help="ambient temperature in C, instead of SIGNOFF_TEMP")
    post.add_argument("--netlists", default="build/netlists")
    post.set_defaults(run=_post)

    study = commands.add_parser("study", help="gate-delay estimates and CMOS context rings")
    studies = study.add_subparsers(dest="study", required=True)
    estimate = studies.add_parser("estimate", help="the paper's hand estimate and the same fed with npn13G2 figures")
    estimate.add_argument("--corners", nargs="+", default=["typ", "slow", "fast"])
    rings = studies.add_parser("cmos", help="sg13g2_inv_1 and sg13g2_and2_1 rings beside cml_buf_x1")
    for parser_of_study in (estimate, rings):
        parser_of_study.add_argument("--stage-delay", type=float,
                                     help="post-layout FO1 stage delay of cml_buf_x1 at typ, ps, printed beside")
        parser_of_study.add_argument("--netlist", help="a cml_buf_x1 netlist instead of the schematic")
        parser_of_study.add_argument("--netlists", default="build/netlists")
        parser_of_study.add_argument("--out", default="build/study")
        parser_of_study.add_argument("--signoff", action="store_true",
                                     help="run as a signoff bench: corner, netlist and folder from SIGNOFF_* "
                                          "and figures as name = value")
        parser_of_study.set_defaults(run=_study)
    followers = studies.add_parser("follower", help="schematic FO1 delay and power of the gates against follower current")
    followers.add_argument("--corner", default="typ")
    followers.add_argument("--currents", type=float, nargs="+", help="follower currents in mA (default 1.0 1.5 2.0)")
    followers.add_argument("--lef", default="build/lef")
    followers.add_argument("--out", default="build/study")
    followers.set_defaults(run=_follower)

    args = parser.parse_args(argv)
    try:
        status = args.run(args)
    except (BuildError, KitError, StickError) as error:
        print(f"buildcml: {error}", file=sys.stderr)
        return 1
    return int(status or 0)


if __name__ == "__main__":
    sys.exit(main())
