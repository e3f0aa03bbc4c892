# ---------------------------------------------------------------------------
# schematic.py                Device tables and their Hdl21 modules
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from decimal import Decimal

# Parameter values under these names are lengths in micrometres.
LENGTH_PARAMS = ("w", "l")


# ---------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------

# Terminal and parameter order follow the ihp_hdl21 primitives, so that the
# plain writer and vlsirtools print the same lines.

@dataclass(frozen=True)
class Model:
    name: str
    primitive: str
    terminals: tuple
    defaults: tuple


#                name        primitive   terminals                 parameter defaults
MODELS = {
    "npn13G2":  Model("npn13G2",  "NPN13G2",  ("c", "b", "e", "bn"), (("Nx", 1), ("Ny", 1), ("m", 1))),
    "rppd":     Model("rppd",     "RPPD",     ("p", "n", "b"),       (("w", None), ("l", None), ("m", 1))),
    "rsil":     Model("rsil",     "RSIL",     ("p", "n", "b"),       (("w", None), ("l", None), ("m", 1))),
    "cap_cmim": Model("cap_cmim", "CAP_CMIM", ("p", "n"),            (("w", None), ("l", None), ("m", 1))),
}


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple       # in the model's terminal order
    params: tuple     # (name, value) pairs in the model's order


@dataclass(frozen=True)
class Schematic:
    name: str
    ports: tuple
    devices: tuple

    def inner_nets(self):
        nets = []
        for device in self.devices:
            for net in device.nets:
                if net not in self.ports and net not in nets:
                    nets.append(net)
        return nets


def device(name, model, nets, **params):
    try:
        kind = MODELS[model]
    except KeyError:
        raise ValueError(f"{name}: unknown device model '{model}'") from None
    if len(nets) != len(kind.terminals):
        raise ValueError(f"{name}: {model} has {len(kind.terminals)} terminals, got {len(nets)} nets")

    unknown = set(params) - {key for key, _ in kind.defaults}
    if unknown:
        raise ValueError(f"{name}: {model} has no parameter {', '.join(sorted(unknown))}")

    values = []
    for key, default in kind.defaults:
        value = params.get(key, default)
        if value is None:
            raise ValueError(f"{name}: {model} needs a value for {key}")
        values.append((key, value))
    return Device(name, model, tuple(nets), tuple(values))


def format_value(key, value):
    text = format(Decimal(repr(value)).normalize(), "f")
    return f"{text}u" if key in LENGTH_PARAMS else text


# ---------------------------------------------------------------------------
# Hdl21 module
# ---------------------------------------------------------------------------

def empty_module(table):
    """An Hdl21 module with the ports and inner nets of a device table or a block, and its signals by name."""
    import hdl21 as h

    module = h.Module(name=table.name)
    signals = {}
    for port in table.ports:
        signals[port] = module.add(h.Port(name=port))
    for net in table.inner_nets():
        signals[net] = module.add(h.Signal(name=net))
    return module, signals


def to_module(schematic):
    # Imported here, so that the plain netlist writer still works where
    # hdl21 is not installed.
    from hdl21.prefix import Prefix, Prefixed
    from ihp_hdl21 import primitives

    module, signals = empty_module(schematic)

    # Lengths go in as prefixed values. A bare number is written bare, and
    # the kit models read it in metres.
    for item in schematic.devices:
        kind = MODELS[item.model]
        primitive = getattr(primitives, kind.primitive)
        values = {}
        for key, value in item.params:
            if key in LENGTH_PARAMS:
                value = Prefixed(number=Decimal(repr(value)), prefix=Prefix.MICRO)
            values[key] = value
        connections = {terminal: signals[net] for terminal, net in zip(kind.terminals, item.nets)}
        module.add(primitive(primitive.paramtype(**values))(**connections), name=item.name)

    return module


# ---------------------------------------------------------------------------
# Blocks of library cells
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Part:
    name: str
    cell: str
    nets: tuple       # in the cell's port order


@dataclass(frozen=True)
class Block:
    name: str
    ports: tuple
    parts: tuple

    def inner_nets(self):
        nets = []
        for part in self.parts:
            for net in part.nets:
                if net not in self.ports and net not in nets:
                    nets.append(net)
        return nets


def to_block_module(block, cell_ports):
    """Hdl21 module of a block, each library cell an external module."""
    import hdl21 as h

    externals = {}
    for cell, ports in cell_ports.items():
        externals[cell] = h.ExternalModule(name=cell, port_list=[h.Port(name=port) for port in ports])

    module, signals = empty_module(block)

    for part in block.parts:
        ports = cell_ports[part.cell]
        if len(ports) != len(part.nets):
            raise ValueError(f"{part.name}: {part.cell} has {len(ports)} ports, got {len(part.nets)} nets")
        connections = {port: signals[net] for port, net in zip(ports, part.nets)}
        module.add(externals[part.cell]()(**connections), name=part.name)
    return module
