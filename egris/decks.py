import math

import jinja2

from . import config, logic, paths
from .errors import EgrisError

GMIN = 1e-15
LEAKAGE_ABSTOL = 1e-16
T0 = 20e-12
WINDOW_MARGIN = 100e-12
INTRINSIC_CAP = 5e-15
SETTLE_SHARE = 1e-3
SETTLE_CURRENT_SHARE = 1e-3
SETTLE_CURRENT_FLOOR = 1e-9
MAX_EXTENSIONS = 4

# verification finds each window and runs its settling tail at half the characterisation's step count,
# then runs the input edge and the output edge again at its own step, to half an output edge past the
# edge's far threshold, where the internal stages of isobufsrc_8 and mux2_4 have settled enough that
# the first run's tail moves no energy by a tenth of the bound
WINDOW_RUN_DIVISOR = 2
FINE_TAIL = 0.5

# the first run, at its coarser step, draws an output edge a few per cent longer than the finer run does (4% at
# the median of the edge-cut points of the CI corners, 39% at most, in a probe of the decks of b269a45), so the
# finer run cuts its step with a tenth to spare, checks the count on its own edge and runs again where it falls short
EDGE_SPARE = 1.1
EDGE_RUNS = 2

# verification steps four times finer than characterisation, so a step error is not shared
STEPS_PER_WINDOW = {"characterise": 400, "verify": 1600}
# least steps across the output's own edge (between the slew thresholds); twice as many in verification,
# where 80 moved a slow select edge of mux2_4 by 0.05 ps against 40 and cost half as much again
STEPS_PER_EDGE = {"characterise": 20, "verify": 40}

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(paths.ROOT / "templates")),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


def number(value):
    return f"{value:.9g}"


def _pin_table(cell_kit):
    return {name: info for name, info in cell_kit["pins"]}


def voltages(kit):
    return {name: float(volts) for name, volts in kit["voltage_map"]}


def supplies(kit, cell):
    cell_kit = kit["cells"][cell]
    volts = voltages(kit)
    out = []
    for name, info in cell_kit["pg_pins"]:
        voltage_name = info.get("voltage_name", name)
        if voltage_name not in volts:
            raise EgrisError(f"{cell}: supply {name} has no voltage_map entry {voltage_name} at {kit['corner']}")
        out.append({"name": name, "volts": volts[voltage_name], "pg_type": info.get("pg_type", "")})
    return out


def rail(kit, cell, pin):
    """Voltage of the pin's related power supply."""
    info = _pin_table(kit["cells"][cell])[pin]
    power = info.get("related_power_pin")
    for supply in supplies(kit, cell):
        if supply["name"] == power:
            return supply["volts"]
    raise EgrisError(f"{cell}: pin {pin} has no related power supply among its pg_pins")


def inputs(kit, cell):
    return [name for name, info in kit["cells"][cell]["pins"] if info["direction"] == "input"]


def outputs(kit, cell):
    return [name for name, info in kit["cells"][cell]["pins"] if info["direction"] == "output"]


def arcs(kit, cell):
    """Every timing arc with its sensitising states: (output, related pin, [(state, sense)])."""
    cell_kit = kit["cells"][cell]
    pins = _pin_table(cell_kit)
    found = []
    for output in outputs(kit, cell):
        function = pins[output].get("function")
        if not function:
            raise EgrisError(f"{cell}: output {output} has no function")
        tree = logic.parse(function)
        for pin in inputs(kit, cell):
            if pin not in logic.names(tree):
                continue
            states = logic.sensitising_states(function, pin, inputs(kit, cell))
            if states:
                found.append((output, pin, states))
    return found


def _thresholds(kit):
    values = kit["header"]["thresholds"]
    try:
        return {key: float(value) for key, value in values.items()}
    except (TypeError, ValueError):
        raise EgrisError(f"{kit['corner']}: garbled thresholds in the kit header") from None


def ramp_per_slew(kit, edge):
    """Full-swing ramp time per unit of table slew for an input edge."""
    limits = _thresholds(kit)
    lower = limits[f"slew_lower_threshold_pct_{edge}"]
    upper = limits[f"slew_upper_threshold_pct_{edge}"]
    derate = limits["slew_derate_from_library"]
    if not 0 <= lower < upper <= 100 or derate <= 0:
        raise EgrisError(f"{kit['corner']}: slew thresholds {lower:g} to {upper:g}% with derate {derate:g} "
                         f"give no {edge} ramp")
    return derate * 100.0 / (upper - lower)


def block(kit, cell, label, output, pin, side, in_edge, out_edge, slews_ns, loads_pf, drive_kohm):
    limits = _thresholds(kit)
    v_in = rail(kit, cell, pin)
    v_out = rail(kit, cell, output)
    drawing = [s for s in supplies(kit, cell) if s["volts"] > 0]
    low, high = (0.0, v_in) if in_edge == "rise" else (v_in, 0.0)
    entry = {
        "label": label,
        "pin": pin,
        "side": {name: number(rail(kit, cell, name) * level) for name, level in side.items()},
        "in_edge": in_edge,
        "out_edge": out_edge or "rise",
        "still": out_edge is None,
        "slews": [number(value * 1e-9) for value in slews_ns],
        "loads": [number(value * 1e-12) for value in loads_pf],
        "ramp_per_slew": number(ramp_per_slew(kit, in_edge)),
        "v_from": number(low),
        "v_to": number(high),
        "v_mid_in": number(v_in * limits[f"input_threshold_pct_{in_edge}"] / 100.0),
        "settle_ohm": number(drive_kohm * 1e3 * math.log(1.0 / SETTLE_SHARE)),
        "slow_tail": "0",
        "drawing": [{"name": s["name"], "volts": number(s["volts"])} for s in drawing],
    }
    if out_edge is None:
        entry.update(out_rail=number(0.0), v_mid_out="0", v_slew_first="0", v_slew_second="0")
    else:
        lower = v_out * limits[f"slew_lower_threshold_pct_{out_edge}"] / 100.0
        upper = v_out * limits[f"slew_upper_threshold_pct_{out_edge}"] / 100.0
        first, second = (lower, upper) if out_edge == "rise" else (upper, lower)
        entry.update(
            out_rail=number(v_out if out_edge == "rise" else 0.0),
            v_mid_out=number(v_out * limits[f"output_threshold_pct_{out_edge}"] / 100.0),
            v_slew_first=number(first),
            v_slew_second=number(second),
        )
    return entry


def render(kit, corner, cell, netlist, timing, leakage, kind="characterise", leakage_method="transient"):
    cell_kit = kit["cells"][cell]
    outs = outputs(kit, cell)
    if len(outs) != 1:
        raise EgrisError(f"{cell}: one output expected, found {outs}")
    context = {
        "kind": kind,
        "cell": cell,
        "corner": corner["name"],
        "model_library": str(paths.model_library()),
        "process": corner["process"],
        "temp": number(corner["temp"]),
        "netlist": str(netlist),
        "gmin": number(GMIN),
        "supplies": [{"name": s["name"], "volts": number(s["volts"])} for s in supplies(kit, cell)],
        "inputs": inputs(kit, cell),
        "meters": [s["name"] for s in supplies(kit, cell) if s["volts"] > 0] + inputs(kit, cell),
        "ports": [name for name, _ in cell_kit["ports"]],
        "output": outs[0],
        "timing": timing,
        "t0": number(T0),
        "window_margin": number(WINDOW_MARGIN),
        "intrinsic_cap": number(INTRINSIC_CAP),
        "split": kind == "verify",
        "steps_per_window": window_steps(cell, kind),
        "characterise_steps": window_steps(cell, "characterise"),
        "window_run_steps": window_steps(cell, "characterise") // WINDOW_RUN_DIVISOR,
        "fine_tail": number(FINE_TAIL),
        "steps_per_edge": STEPS_PER_EDGE[kind],
        "edge_spare": number(EDGE_SPARE),
        "edge_runs": EDGE_RUNS,
        "settle_current_share": number(SETTLE_CURRENT_SHARE),
        "settle_current_floor": number(SETTLE_CURRENT_FLOOR),
        "max_extensions": MAX_EXTENSIONS,
        "leakage": leakage,
        "leakage_method": leakage_method,
        "leakage_abstol": number(LEAKAGE_ABSTOL),
        "leakage_load": number(1e-15),
        "leakage_step": number(1e-9),
        "leakage_drive": number(10e-9),
        "leakage_stop": number(200e-9),
        "leakage_from": number(100e-9),
    }
    # settle_volts is per block, since rails differ between pins
    text = TEMPLATES.get_template("session.sp.j2").render(**context, settle_volts=_settle_volts(kit, cell, outs[0]))
    return text


def window_steps(cell, kind):
    """Least steps across a point's window; cells.toml can raise the characterisation's count for a
    cell, and verification keeps the same ratio to it."""
    steps = config.cell(cell).get("steps_per_window", STEPS_PER_WINDOW["characterise"])
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < STEPS_PER_WINDOW["characterise"]:
        raise EgrisError(f"cells.toml: {cell} steps_per_window = {steps!r} is not a whole number of at least "
                         f"{STEPS_PER_WINDOW['characterise']}")
    return steps * STEPS_PER_WINDOW[kind] // STEPS_PER_WINDOW["characterise"]


def _settle_volts(kit, cell, output):
    return number(rail(kit, cell, output) * SETTLE_SHARE)
