# ---------------------------------------------------------------------------
# kpex.py                     klayout-pex extraction for comparison
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db

from buildcml import kit, netlist, parasitics
from buildcml.errors import BuildError
from buildcml.layers import ROUTING

ROOT = Path(__file__).resolve().parent.parent
TIME_LIMIT = 600

# The 2.5D engine refuses --mode RC on these cells, because its SG13G2
# technology has no layer for the HBT emitter window (EmWind). The cells are
# therefore extracted for capacitance alone, and the kit's device models keep
# their own head and contact resistance (postsim left at 0).
OPTIONS = ("--2.5D", "--mode", "CC", "--blackbox", "true", "--cache-lvs", "false", "--threads", "1")


class KpexError(BuildError):
    pass


# ---------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------

# model       terminals  parameters kept
DEVICES = {
    "npn13g2":  (4, ("Nx", "m")),
    "rppd":     (3, ("w", "l", "b", "m")),
    "rsil":     (3, ("w", "l", "b", "m")),
    "cap_cmim": (2, ("w", "l", "m")),
}
MODEL_NAMES = {"npn13g2": "npn13G2", "rppd": "rppd", "rsil": "rsil", "cap_cmim": "cap_cmim"}

def number(text, where):
    try:
        return parasitics.number(text)
    except ValueError as error:
        raise KpexError(f"{where}: {error}") from None


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def statements(path):
    """(line number, statement) of a SPICE file, continuations joined, comments and blanks dropped."""
    try:
        return netlist.numbered_statements(Path(path).read_text())
    except BuildError as error:
        raise KpexError(f"{path}: {error}") from None


def read_subckts(path):
    """Every .SUBCKT of the file: name -> (ports, [(line number, statement)])."""
    subckts = {}
    current = None
    for line, statement in statements(path):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise KpexError(f"{path}:{line}: .SUBCKT inside .SUBCKT {current}")
            if len(words) < 2:
                raise KpexError(f"{path}:{line}: .SUBCKT without a name")
            current = words[1]
            subckts[current] = (tuple(words[2:]), [])
        elif keyword == ".ends":
            if current is None:
                raise KpexError(f"{path}:{line}: .ENDS without .SUBCKT")
            current = None
        elif keyword == ".end":
            break
        elif current is None:
            raise KpexError(f"{path}:{line}: statement outside a .SUBCKT: {statement}")
        else:
            subckts[current][1].append((line, statement))
    if current is not None:
        raise KpexError(f"{path}: .SUBCKT {current} has no .ENDS")
    return subckts


def net_name(name):
    """A node name that ngspice reads: klayout-pex writes internal nets as \\$12."""
    return name.replace("\\", "").replace("$", "n").replace("!", "")


def flatten(path, subckts, name, nets, prefix, devices, parasitics, depth=0):
    """Devices and parasitics of one subcircuit, its calls of local subcircuits expanded."""
    if depth > 8:
        raise KpexError(f"{path}: subcircuits nest deeper than 8 levels at {name}")
    ports, body = subckts[name]

    def node(word):
        return nets[word] if word in nets else f"{prefix}{net_name(word)}"

    for line, statement in body:
        words = statement.split()
        where = f"{path}:{line}"
        kind = words[0][0].lower()
        if kind in "cr":
            if len(words) != 4:
                raise KpexError(f"{where}: expected NAME NODE NODE VALUE, got: {statement}")
            parasitics.append((kind, node(words[1]), node(words[2]), number(words[3], where)))
            continue
        if kind != "x":
            raise KpexError(f"{where}: unexpected statement: {statement}")

        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if not positional:
            raise KpexError(f"{where}: instance without a model: {statement}")
        model, terminals = positional[-1], [node(word) for word in positional[:-1]]

        # klayout-pex may name a cell of the layout after the device in it, so
        # a call without parameters of a local subcircuit is expanded, while
        # a line with parameters is the kit device itself.
        if model in subckts and not parameters:
            inner_ports = subckts[model][0]
            if len(inner_ports) != len(terminals):
                raise KpexError(f"{where}: {model} takes {len(inner_ports)} nets, given {len(terminals)}")
            inner = f"{prefix}{net_name(words[0])}_"
            flatten(path, subckts, model, dict(zip(inner_ports, terminals)), inner, devices, parasitics, depth + 1)
            continue

        device = DEVICES.get(model.lower())
        if device is None:
            raise KpexError(f"{where}: {model} is no kit device of the cell: {statement}")
        count, kept = device
        if len(terminals) != count:
            raise KpexError(f"{where}: {model} takes {count} nets, given {len(terminals)}")
        values = {key.lower(): value for key, value in parameters.items()}
        settings = [(key, number(values[key.lower()], where)) for key in kept if key.lower() in values]
        devices.append((MODEL_NAMES[model.lower()], tuple(terminals), tuple(settings)))


def read_netlist(path, cell):
    """Ports, kit devices and parasitics of the cell in a klayout-pex netlist."""
    path = Path(path)
    if not path.is_file():
        raise KpexError(f"{path}: no klayout-pex netlist")
    subckts = read_subckts(path)
    if cell not in subckts:
        found = ", ".join(subckts) or "none"
        raise KpexError(f"{path}: no .SUBCKT {cell} (found {found})")
    ports = subckts[cell][0]
    devices, parasitics = [], []
    flatten(path, subckts, cell, {port: port for port in ports}, "", devices, parasitics)
    return ports, devices, parasitics


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def schematic_devices(schematic):
    subckt = netlist.read_subckt(Path(schematic).read_text())
    return subckt.ports, Counter(MODEL_NAMES.get(instance.model.lower(), instance.model)
                                 for instance in subckt.instances)


def convert(raw, cell, schematic, out):
    """The klayout-pex netlist as one .subckt with the schematic's port order."""
    ports, devices, parasitics = read_netlist(raw, cell)
    order, expected = schematic_devices(schematic)

    missing = [port for port in order if port not in ports]
    extra = [port for port in ports if port not in order]
    if missing or extra:
        raise KpexError(f"{raw}: ports {' '.join(ports)} differ from the schematic's {' '.join(order)}")
    found = Counter(model for model, _, _ in devices)
    if found != expected:
        listed = ", ".join(f"{model} {found[model]}/{expected[model]}" for model in sorted(set(found) | set(expected)))
        raise KpexError(f"{raw}: devices differ from the schematic (extracted/schematic: {listed})")
    if not any(kind == "c" for kind, _, _, _ in parasitics):
        raise KpexError(f"{raw}: no parasitic capacitance")

    lines = [f"* {cell}, extracted by klayout-pex from {raw}", f".subckt {cell} {' '.join(order)}"]
    for index, (model, terminals, settings) in enumerate(devices):
        text = " ".join(f"{key}={value:.6g}" for key, value in settings)
        lines.append(f"X{index} {' '.join(terminals)} {model} {text}".rstrip())
    for index, (kind, start, end, value) in enumerate(parasitics):
        if start == end:
            continue
        lines.append(f"{kind.upper()}{index} {start} {end} {value:.6g}")
    lines.append(f".ends {cell}")

    out = Path(out)
    out.write_text("\n".join(lines) + "\n")
    return out


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

def merged_layout(gds, cell, out):
    """A flat copy of the layout with its Metal5 merged."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise KpexError(f"{gds}: no cell {cell}")

    # The MIM extractor of klayout-pex drops a cap_cmim whose bottom plate is
    # more than one Metal5 polygon, as where a Via4 landing pad lies on the
    # plate, so the plate and its pads are merged into one shape first.
    top.flatten(-1, True)
    shapes = top.shapes(layout.layer(*ROUTING["Metal5"][0]))
    region = db.Region(shapes).merged()
    shapes.clear()
    shapes.insert(region)

    layout.write(str(out))
    return Path(out)


def executable():
    path = ROOT / ".venv-pex" / "bin" / "kpex"
    if not path.is_file():
        raise KpexError(f"klayout-pex is not installed at {path}: run make pex-venv")
    return path


def extract(cell, gds, schematic, run_dir):
    """Extract the cell from its GDS with klayout-pex and return a netlist for ngspice."""
    gds = Path(gds)
    if not gds.is_file():
        raise KpexError(f"{gds}: no layout")
    folder = Path(run_dir)
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / f"{cell}.kpex.spice"
    raw.unlink(missing_ok=True)

    kit_dir = kit.kit_dir()
    flat = merged_layout(gds, cell, folder / f"{cell}.gds")
    command = [str(executable()), "extract", "--pdk", kit.KIT_NAME, "--gds", str(flat.resolve()), "--cell", cell,
               *OPTIONS, "--out-dir", str(folder.resolve()), "--out-netlist", str(raw.resolve())]
    environment = dict(os.environ, PDK_ROOT=str(kit_dir.parent), PDK=kit.KIT_NAME)
    log = folder / "kpex.log"
    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise KpexError(f"klayout-pex ran past {TIME_LIMIT} s on {cell}") from None
    log.write_text(" ".join(command) + "\n\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not raw.is_file():
        detail = (done.stdout + done.stderr).strip()[-2000:]
        raise KpexError(f"klayout-pex failed on {cell} (exit {done.returncode}), log {log}:\n{detail}")
    return convert(raw, cell, schematic, folder / f"{cell}.spice")
