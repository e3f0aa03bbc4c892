# ---------------------------------------------------------------------------
# tables.py                   study reports and signoff figures
# ---------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from buildcml import kit
from buildcml.study import cmos, gap, npn, require_agreement
from buildcml.study.estimate import PAPER, PAPER_PRINTED, DelayInputs, gate_delay

# at most three ngspice runs at a time
WORKERS = 3

# each device figure, its unit and the method of its second opinion
#  field              label                 scale  figure   second opinion
METHODS = (
    ("emitter_base",    "Cbe depletion, fF",  1e15, "cbe_fF",  "model card junction at the internal VBE"),
    ("collector_base",  "Ccb, fF",            1e15, "ccb_fF",  "-Im(y12)/w at 1 GHz"),
    ("base_resistance", "Rbb, ohm",           1.0,  "rbb_ohm", "Re(z11 - z12) at 10 GHz"),
    ("transit_time",    "tau_b + tau_c, ps",  1e12, "tau_ps",  "Im[(y11 + y12)/(y21 - y12)]/w at 10 GHz, "
                                                               "less the same without tf"),
)


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------

def device_inputs(extraction):
    figures = extraction.figures
    return DelayInputs(
        swing=npn.SWING,
        collector_current=npn.CURRENT,
        base_resistance=figures.base_resistance,
        collector_base=figures.collector_base,
        emitter_base=figures.emitter_base,
        transit_time=figures.transit_time,
    )


def extract_all(points, netlist, run_root):
    run_root = Path(run_root)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(npn.extract, point, netlist, run_root / point.name) for point in points]
        return [future.result() for future in futures]


def second_opinion(extraction):
    """Gap of each second-opinion figure from the product figure; refused beyond the agreement."""
    return {key: require_agreement(f"{extraction.point.name} {label}", getattr(extraction.second, key),
                                   getattr(extraction.figures, key))
            for key, label, _, _, _ in METHODS}


def estimate_figures(extractions, stage_delay=None, prefixed=True):
    """Figures as name = value, each prefixed with its corner unless one corner runs alone."""
    found = {"paper_td_ps": gate_delay(PAPER).total * 1e12}
    for extraction in extractions:
        prefix = f"{extraction.point.name}_" if prefixed else ""
        found[f"{prefix}vce_V"] = extraction.working.vce
        for key, _, scale, short, _ in METHODS:
            found[f"{prefix}{short}"] = getattr(extraction.figures, key) * scale
        found[f"{prefix}td_ps"] = gate_delay(device_inputs(extraction)).total * 1e12
        if extraction.point.name != "typ":
            continue
        for key, _, scale, short, _ in METHODS:
            found[f"{prefix}second_{short}"] = getattr(extraction.second, key) * scale
        if stage_delay is not None:
            found["stage_delay_ps"] = stage_delay * 1e12
            found["td_over_stage"] = found[f"{prefix}td_ps"] / found["stage_delay_ps"]
    return found


def row(label, values, width=10, digits=3):
    cells = [f"{value:{width}.{digits}f}" if value is not None else f"{'':>{width}s}" for value in values]
    return f"{label:28s}" + "".join(cells)


def estimate_report(extractions, netlist, stage_delay=None):
    inputs = [PAPER] + [device_inputs(extraction) for extraction in extractions]
    terms = [gate_delay(item) for item in inputs]
    lines = [
        "Gate delay of InP HBT Ring Oscillator with 2.0ps/stage Gate Delay, section IV",
        "Td = (dV/Ic + Rbb)(Ccb + Cbe) + Rbb (tau_b + tau_c)(Ic/dV)",
        "",
        "Paper: 1 x 5 um2 InP HBT of Table 1. npn13G2: Nx = 1 at the x1 bias point, with VCE that of",
        f"the conducting pair device of cml_buf_x1 in {netlist}, kit models with self-heating.",
        "",
        f"{'':28s}{'paper':>10s}" + "".join(f"{extraction.point.name:>10s}" for extraction in extractions),
        row("ambient, C", [None] + [extraction.point.temp for extraction in extractions], digits=0),
        row("VCE, V", [None] + [extraction.working.vce for extraction in extractions]),
        row("self-heating, K", [None] + [extraction.heating for extraction in extractions], digits=1),
        row("Ic, mA", [item.collector_current * 1e3 for item in inputs]),
        row("dV, mV", [item.swing * 1e3 for item in inputs], digits=1),
        row("Cbe depletion, fF", [item.emitter_base * 1e15 for item in inputs]),
        row("Ccb, fF", [item.collector_base * 1e15 for item in inputs]),
        row("Rbb, ohm", [item.base_resistance for item in inputs], digits=2),
        row("tau_b + tau_c, ps", [item.transit_time * 1e12 for item in inputs], digits=4),
        row("(dV/Ic)(Ccb + Cbe), ps", [term.swing_charging * 1e12 for term in terms]),
        row("Rbb (Ccb + Cbe), ps", [term.base_charging * 1e12 for term in terms]),
        row("Rbb tau Ic/dV, ps", [term.stored_charge * 1e12 for term in terms]),
        row("Td, ps", [term.total * 1e12 for term in terms]),
        "",
        f"The paper prints {PAPER_PRINTED * 1e12:.2f} ps.",
    ]

    for extraction in extractions:
        if extraction.point.name != "typ":
            continue
        lines += ["", "Second opinion at typ (operating point, then the other method):"]
        for key, label, scale, _, method in METHODS:
            product, second = getattr(extraction.figures, key), getattr(extraction.second, key)
            lines.append(f"{label:28s}{product * scale:#10.4g}{second * scale:#10.4g}"
                         f"{gap(second, product):+9.1%}  {method}")
        if stage_delay is not None:
            estimate = gate_delay(device_inputs(extraction)).total
            lines += ["", f"Post-layout FO1 stage delay at typ {stage_delay * 1e12:.3f} ps (given), "
                          f"estimate {estimate * 1e12:.3f} ps, ratio {estimate / stage_delay:.3f}, not gated"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# CMOS context
# ---------------------------------------------------------------------------

def cmos_report(context, netlist, stage_delay=None):
    found = context.figures()
    delay = f"FO1 stage delay {stage_delay * 1e12:.3f} ps (given), " if stage_delay is not None else ""
    lines = [
        f"CMOS context rings: sg13g2_stdcell at {cmos.CORNER}, {context.supply:.3f} V "
        f"(nom_voltage of {kit.stdcell_liberty().name}), {cmos.TEMPERATURE} C",
        f"CML beside them: cml_buf_x1 at {context.point.name}, {delay}"
        f"{found['cml_power_mW']:.3f} mW ({netlist}, inputs held, no load)",
        "",
        f"{'Ring':34s}{'f0, MHz':>10s}{'Td f0, ps':>11s}{'Td meas, ps':>13s}{'P/stage, uW':>13s}",
    ]
    for key, title in (("inv", f"{cmos.STAGES} x sg13g2_inv_1"),
                       ("and2", f"{cmos.STAGES} x sg13g2_and2_1 + sg13g2_inv_1")):
        if not found[f"{key}_oscillates"]:
            lines.append(f"{title:34s}{0.0:10.1f}   does not oscillate")
            continue
        lines.append(f"{title:34s}{found[f'{key}_f0_MHz']:10.1f}{found[f'{key}_td_f0_ps']:11.2f}"
                     f"{found[f'{key}_td_measured_ps']:13.2f}{found[f'{key}_power_uW']:13.3f}")
    if "and2_inv_td_ps" in found:
        lines.append(f"{'  its closing sg13g2_inv_1':34s}{'':10s}{'':11s}{found['and2_inv_td_ps']:13.2f}"
                     f"{context.gate.power['vinv'] * 1e6:13.3f}")
        lines += [
            "",
            "The and2 delay from f0 is (T/2 - T_inv)/17, with T_inv measured in the same ring.",
            f"Second simulation, sg13g2_inv_1 between two of its own: {found['chain_td_ps']:.2f} ps "
            f"({gap(found['chain_td_ps'], found['inv_td_measured_ps']):+.1%}), "
            f"{found['chain_power_uW']:.3f} uW at the ring's f0 "
            f"({gap(found['chain_power_uW'], found['inv_power_uW']):+.1%}).",
        ]
    return "\n".join(lines) + "\n"
