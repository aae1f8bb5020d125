import itertools
import json
import math
import resource
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed

from . import characterise, config, decks, jobs, kit as kit_stage, logic, paths, sessions
from .errors import EgrisError

CELLS_UNDER_TEST = (
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2",
    "sky130_fd_sc_hd__lpflow_isobufsrc_1",
    "sky130_fd_sc_hd__lpflow_isobufsrc_8",
    "sky130_fd_sc_hd__lpflow_inputiso1p_1",
    "sky130_fd_sc_hd__lpflow_inputiso0n_1",
    "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4",
)
MUX = "sky130_fd_sc_hd__mux2_4"
INVERTER = "sky130_fd_sc_hd__inv_2"
NAND = "sky130_fd_sc_hd__nand2_1"
AND = "sky130_fd_sc_hd__and2_1"
DATA_PIN = "A"
PARTS = ("cut", "mux1", "inv2", "inv3", "mux2", "inv4", "inv5")
ENABLE_NET, LOOP_NET = "en", "loop"
# the cut copy's input port, which takes the enable gate's loop input in place of the last stage
FEEDBACK_PORT = "feedback"

STAGES = 5
# the cheapest step and method tried that holds every gate within 0.2 ps or 0.2% of a 1 ps run
# (scripts/probe_ring_step.py); the trapezoidal rule, which the characterisation decks avoid for its ringing
# supply currents, holds the crossings better than Gear's method at a given step
MAX_STEP = 4e-12
OPTIONS = "method=trap"
DISCARDED = 2
MEASURED = 3
T_ENABLE = 100e-12
ENABLE_RAMP = 20e-12
# the first configuration of each session starts from a guess, set by the slowest ring of the CI sample at tt;
# each later one starts from the period before it
FIRST_GUESS = 3.5e-9
# a run that has not reached its last measured crossing starts again half as long again, at most this often
MAX_EXTENSIONS = 4
# cycles a run is given, on top of the discarded and measured ones, for the start and the guess's error
SPARE_CYCLES = 0.75

# the CI sample: clkinvkapwr_2 with its odd sub-rings, isobufsrc_1 with every single and adjacent pair bypassed
SAMPLE = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2": "odd", "sky130_fd_sc_hd__lpflow_isobufsrc_1": "pairs"}


def _output(kit, cell):
    found = decks.outputs(kit, cell)
    if len(found) != 1:
        raise EgrisError(f"{cell}: one output expected, found {found}")
    return found[0]


def _states(kit, cell):
    output = _output(kit, cell)
    states = logic.sensitising_states(_function(kit, cell, output), DATA_PIN, decks.inputs(kit, cell))
    if not states:
        raise EgrisError(f"{cell}: {DATA_PIN} never moves {output}")
    return states


def inverting(kit, cell):
    """Whether the cell under test inverts from A to its output, read from its Liberty function."""
    states = _states(kit, cell)
    senses = {sense for _, sense in states}
    if len(senses) != 1:
        raise EgrisError(f"{cell}: {DATA_PIN} to {_output(kit, cell)} is not unate")
    return senses == {-1}


def _function(kit, cell, output):
    pins = dict(kit["cells"][cell]["pins"])
    function = pins[output].get("function")
    if not function:
        raise EgrisError(f"{cell}: output {output} has no function")
    return function


def configurations(plan, is_inverting):
    """Bypassed stages of each configuration, all selected first and then by fewer cells selected."""
    every = [frozenset(chosen) for size in range(STAGES + 1)
             for chosen in itertools.combinations(range(1, STAGES + 1), size)]
    if is_inverting:
        # an even count of inverting cells leaves the ring without an odd inversion, so it does not run
        found = [bypassed for bypassed in every if (STAGES - len(bypassed)) % 2 == 1]
        if plan not in ("odd", "full"):
            raise EgrisError(f"an inverting ring runs its odd sub-rings, not the plan {plan!r}")
    elif plan == "pairs":
        singles = [frozenset([stage]) for stage in range(1, STAGES + 1)]
        adjacent = [frozenset([stage, stage % STAGES + 1]) for stage in range(1, STAGES + 1)]
        found = [frozenset()] + singles + adjacent
    elif plan == "full":
        found = every
    else:
        raise EgrisError(f"no ring plan {plan!r} for a non-inverting cell")
    return sorted(found, key=lambda bypassed: (len(bypassed), sorted(bypassed)))


def _instance(name, cell, kit, nets, vdd_net="vpwr"):
    """A subcircuit call with its ports from the kit's CDL order; supplies and side pins by name."""
    ports = []
    for port, _ in kit["cells"][cell]["ports"]:
        if port in nets:
            ports.append(nets[port])
        elif port in ("VPWR", "VPB", "KAPWR", "LOWLVPWR"):
            ports.append(vdd_net)
        elif port in ("VGND", "VNB"):
            ports.append("0")
        else:
            raise EgrisError(f"{cell}: port {port} of {name} is not connected")
    return f"x{name} {' '.join(ports)} {cell}"


def side_levels(kit, cell):
    """Nets of the side inputs of the cell under test, at their non-controlling levels."""
    side, _ = _states(kit, cell)[0]
    return {pin: ("vpwr" if level else "0") for pin, level in side.items()}


def structure(kit, cell):
    """The ring as instances in the deck's order, the enable gate first and then the seven parts of each
    stage: {"name", "cell", "stage", "part", "nets"}, where nets maps each signal pin to its net. The
    deck and the Verilog netlists are both rendered from it, so their instance and net names agree."""
    output = _output(kit, cell)
    sides = side_levels(kit, cell)
    closing = AND if inverting(kit, cell) else NAND
    stage_out = {number: f"in{number + 1}" for number in range(1, STAGES)}
    stage_out[STAGES] = LOOP_NET
    found = [{"name": "gate", "cell": closing, "stage": 0, "part": "gate",
              "nets": {"A": ENABLE_NET, "B": LOOP_NET, _output(kit, closing): "in1"}}]
    for number in range(1, STAGES + 1):
        stage_in, cut = f"in{number}", f"cut{number}"
        nets = {
            "cut": (cell, {DATA_PIN: stage_in, output: cut, **sides}),
            "mux1": (MUX, {"A0": cut, "A1": stage_in, "S": f"sel{number}", "X": f"mux{number}"}),
            "inv2": (INVERTER, {"A": f"mux{number}", "Y": f"buf{number}"}),
            "inv3": (INVERTER, {"A": f"buf{number}", "Y": stage_out[number]}),
            "mux2": (MUX, {"A0": cut, "A1": stage_in, "S": f"selb{number}", "X": f"dummy{number}"}),
            "inv4": (INVERTER, {"A": f"dummy{number}", "Y": f"dummybuf{number}"}),
            "inv5": (INVERTER, {"A": f"dummybuf{number}", "Y": f"open{number}"}),
        }
        for part in PARTS:
            part_cell, part_nets = nets[part]
            found.append({"name": cut if part == "cut" else f"{part}_{number}", "cell": part_cell, "stage": number,
                          "part": part, "nets": part_nets})
    return found


def netlist_text(kit, cell):
    """The ring's circuit as SPICE lines: the enable gate and five stages of the gate delay measurement cell."""
    instances = structure(kit, cell)
    lines = {(item["stage"], item["part"]): _instance(item["name"], item["cell"], kit, item["nets"])
             for item in instances}
    stages = [{"number": number, **{part: lines[number, part] for part in PARTS}}
              for number in range(1, STAGES + 1)]
    return lines[0, "gate"], stages, instances[0]["cell"]


def nodes():
    return [f"{kind}{number}" for number in range(1, STAGES + 1) for kind in ("in", "cut", "mux")]


def render(cell, corner_name, plan, chosen=None, max_step=MAX_STEP, options=OPTIONS, guesses=None):
    """The deck of one session, with the plan's configurations or the chosen ones among them, in plan order.
    guesses gives a first period, in s, to a configuration that should not start from the one before it."""
    kit = kit_stage.load_kit(corner_name)
    corner = config.corner(corner_name)
    vdd = decks.voltages(kit)["VPWR"]
    gate, stages, closing = netlist_text(kit, cell)
    found = configurations(plan, inverting(kit, cell))
    if chosen is not None:
        unknown = [sorted(bypassed) for bypassed in chosen if bypassed not in found]
        if unknown or not chosen:
            raise EgrisError(f"{cell}: the plan {plan!r} has no configuration bypassing {unknown or 'nothing chosen'}")
        found = [bypassed for bypassed in found if bypassed in set(chosen)]
    guesses = guesses or {}
    cells = [cell, MUX, INVERTER, closing]
    context = {
        "cell": cell,
        "corner": corner_name,
        "model_library": str(paths.model_library()),
        "process": corner["process"],
        "temp": decks.number(corner["temp"]),
        "netlists": [str(characterise.netlist_path(name)) for name in cells],
        "gmin": decks.number(decks.GMIN),
        "vdd": decks.number(vdd),
        "vmid": decks.number(vdd / 2),
        "t_enable": decks.number(T_ENABLE),
        "t_enable_end": decks.number(T_ENABLE + ENABLE_RAMP),
        "stages": stages,
        "gate": gate,
        "configurations": [{"bypassed": sorted(bypassed),
                            "guess": decks.number(guesses[bypassed]) if bypassed in guesses else None}
                           for bypassed in found],
        "first_guess": decks.number(FIRST_GUESS),
        "cycles_run": decks.number(DISCARDED + MEASURED + SPARE_CYCLES),
        "max_step": decks.number(max_step),
        "options": options,
        "max_extensions": MAX_EXTENSIONS,
        "first_rise": DISCARDED + 1,
        "last_rise": DISCARDED + MEASURED + 1,
        "measured_rises": list(range(DISCARDED + 1, DISCARDED + MEASURED + 1)),
        "measured": MEASURED,
        "nodes": nodes(),
    }
    deck = decks.TEMPLATES.get_template("ring.sp.j2").render(**context)
    return deck, found, inverting(kit, cell)


def parse(text, found, where, log_path):
    """Periods and crossings of a ring session's log, in ps."""
    ring, crossings = {}, {}
    ended = False
    for line in text.splitlines():
        if not line.startswith("EGRIS "):
            if any(word in line.lower() for word in ("error", "failed!", "singular matrix", "timestep too small")):
                raise EgrisError(f"{where}: {line.strip()}; log {log_path}")
            continue
        fields = line.split()
        kind = fields[1] if len(fields) > 1 else ""
        if kind == "end":
            ended = True
            continue
        try:
            number = int(fields[2])
            if not 0 <= number < len(found):
                raise ValueError
            if kind == "fail":
                raise EgrisError(f"{where}: configuration {number} did not reach its last measured crossing "
                                 f"({' '.join(fields[3:])}); log {log_path}")
            if kind == "ring":
                values = [float(value) for value in fields[3:]]
                if len(values) != 5 or number in ring:
                    raise ValueError
                ring[number] = values
            elif kind == "cross":
                node, edge = fields[3], fields[4]
                times = [float(value) * 1e12 for value in fields[5:]]
                edges = crossings.setdefault(number, {}).setdefault(node, {})
                if node not in nodes() or edge not in ("rise", "fall") or len(times) != MEASURED or edge in edges:
                    raise ValueError
                edges[edge] = times
            else:
                raise ValueError
        except (IndexError, ValueError):
            raise EgrisError(f"{where}: unparsed line {line!r}; log {log_path}") from None
        if not all(math.isfinite(value) for value in (ring.get(number, []) + sum(
                (times for edges in crossings.get(number, {}).values() for times in edges.values()), []))):
            raise EgrisError(f"{where}: a value that is not a number in {line!r}; log {log_path}")
    if not ended:
        raise EgrisError(f"{where}: the session stopped before its end; log {log_path}")
    configurations_out = []
    for number, bypassed in enumerate(found):
        if number not in ring:
            raise EgrisError(f"{where}: configuration {number} printed no period; log {log_path}")
        period, first, last, simulated, tries = ring[number]
        if not 0 < first < last or period <= 0:
            raise EgrisError(f"{where}: configuration {number} printed a period of {period} s over {first} to "
                             f"{last} s; log {log_path}")
        seen = crossings.get(number, {})
        for node in nodes():
            if set(seen.get(node, {})) != {"rise", "fall"}:
                raise EgrisError(f"{where}: configuration {number} printed no {node} crossings; log {log_path}")
        for node, edges in seen.items():
            for times in edges.values():
                if any(later <= earlier for earlier, later in zip(times, times[1:])):
                    raise EgrisError(f"{where}: configuration {number} {node} crossings are not ascending; "
                                     f"log {log_path}")
                if times[0] < first * 1e12 - 1e-6 or times[-1] > last * 1e12 + 1e-6:
                    raise EgrisError(f"{where}: configuration {number} {node} crossings lie outside the measured "
                                     f"cycles; log {log_path}")
        configurations_out.append({
            "bypassed": sorted(bypassed),
            "period_ps": period * 1e12,
            "window_ps": [first * 1e12, last * 1e12],
            "simulated_ns": simulated * 1e9,
            "extensions": int(tries),
            "crossings": seen,
        })
    return configurations_out


def result_path(cell, corner):
    return paths.BUILD / "ring" / cell / f"{corner}.json"


def parts(found, count):
    """The plan cut into count runs of configurations, in plan order, whose sizes differ by one at most."""
    if count < 1:
        raise EgrisError(f"a ring runs in at least one session, not {count}")
    count = min(count, len(found))
    sizes = [len(found) // count + (number < len(found) % count) for number in range(count)]
    starts = list(itertools.accumulate([0] + sizes))
    return [found[start:end] for start, end in zip(starts, starts[1:])]


def sessions_a_ring(rings, workers):
    """Each ring of a run takes an equal share of the workers, one session at least. The CI sample's two
    rings take four each on 8 workers: isobufsrc_1's 11 configurations are fewer than clkinvkapwr_2's 16
    but each runs about a quarter longer, so an equal share comes closer to an equal wall time than one
    by count."""
    return max(1, workers // max(1, rings))


def run_part(task, max_step=MAX_STEP, options=OPTIONS, guesses=None, kind="ring"):
    """Configurations of one ring at one corner in a session of their own; returns them with the session's CPU."""
    cell, corner, plan, chosen, number = task
    where = f"{cell} {corner} ring part {number + 1}"
    deck, found, is_inverting = render(cell, corner, plan, chosen, max_step, options, guesses)
    folder = paths.BUILD / "runs" / f"{kind}-{cell}-{corner}-{number + 1}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "session.sp").write_text(deck)
    log_path = folder / "session.log"

    # a worker runs one ngspice at a time, so the children's count grows by this session's CPU alone
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        result = sessions.batch(folder, "session.sp", log)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise EgrisError(f"{where}: ngspice exited with {result.returncode}; log {log_path}")
    return {"inverting": is_inverting, "cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime,
            "configurations": parse(log_path.read_text(errors="replace"), found, where, log_path)}


def merge(cell, corner, plan, done, expected, name, max_step=MAX_STEP, options=OPTIONS):
    """One stored run from the parts of a ring, holding each expected configuration once, in plan order."""
    senses = {part["inverting"] for part in done}
    if len(senses) != 1:
        raise EgrisError(f"{cell} {corner} ring: its parts disagree on whether the cell inverts")
    is_inverting = senses.pop()
    order = {bypassed: number for number, bypassed in enumerate(expected)}
    found = [entry for part in done for entry in part["configurations"]]
    seen = [order.get(frozenset(entry["bypassed"]), -1) for entry in found]
    if sorted(seen) != list(range(len(order))):
        raise EgrisError(f"{cell} {corner} ring: its parts do not hold each configuration of the plan "
                         f"{plan!r} once")
    return {
        "cell": cell,
        "corner": corner,
        "run": name,
        "plan": plan,
        "inverting": is_inverting,
        "stages": STAGES,
        "max_step_ps": max_step * 1e12,
        "options": options,
        "discarded": DISCARDED,
        "measured": MEASURED,
        "sessions": len(done),
        "cpu_s": round(sum(part["cpu_s"] for part in done), 3),
        "configurations": sorted(found, key=lambda entry: order[frozenset(entry["bypassed"])]),
    }


def run(rings, workers=None):
    """Run (cell, corner, plan) rings in a pool of one worker a core, each ring's configurations cut into
    parts of one session each; a ring is written once every part of it has run."""
    for cell, corner, plan in rings:
        if cell not in CELLS_UNDER_TEST:
            raise EgrisError(f"{cell} is not a cell under test of the ring")
        config.corner(corner)
    workers = workers or jobs.workers()
    plans = {(cell, corner): configurations(plan, inverting(kit_stage.load_kit(corner), cell))
             for cell, corner, plan in rings}
    count = sessions_a_ring(len(plans), workers)
    tasks = [(cell, corner, plan, chosen, number) for cell, corner, plan in rings
             for number, chosen in enumerate(parts(plans[cell, corner], count))]
    # named before any session starts, so a tree changed while the run goes on does not rename it
    names = {corner: characterise.run_name("ring", corner) for _, corner, _ in rings}

    # a ring that fails must not leave an earlier run for check-ring to read
    for cell, corner, _ in rings:
        result_path(cell, corner).unlink(missing_ok=True)

    done, written = {}, []
    with ProcessPoolExecutor(max(1, min(workers, len(tasks)))) as pool:
        futures = {pool.submit(run_part, task): task for task in tasks}
        for future in as_completed(futures):
            try:
                part = future.result()
            except BaseException:
                for other in futures:
                    other.cancel()
                raise
            cell, corner, plan, _, number = futures[future]
            held = done.setdefault((cell, corner), {})
            held[number] = part
            if len(held) < len(parts(plans[cell, corner], count)):
                continue
            stored_run = merge(cell, corner, plan, [held[index] for index in sorted(held)], plans[cell, corner],
                               names[corner])
            path = result_path(cell, corner)
            paths.write_atomic(path, json.dumps(stored_run, indent=1) + "\n")
            print(f"egris: ring {paths.relative(path)} ({len(held)} sessions)", file=sys.stderr, flush=True)
            written.append(path)
    return written


def stored(cells=None, corners=None):
    """Stored ring runs, every one unless cells or corners narrow them; none at all fails."""
    found = sorted((paths.BUILD / "ring").glob("*/*.json"))
    found = [path for path in found if (not cells or path.parent.name in cells)
             and (not corners or path.stem in corners)]
    if not found:
        raise EgrisError(f"{paths.relative(paths.BUILD / 'ring')}: no stored ring run"
                         + (" of the cells and corners named" if cells or corners else ""))
    return found


# verilog netlists

def module_name(cell):
    return "ring_" + cell.removeprefix("sky130_fd_sc_hd__")


def instance_name(item):
    """The deck's element name, which the Verilog netlists and the SDF use as well."""
    return f"x{item['name']}"


def _constant(net, bypassed):
    """The level of a net that the deck ties to a rail or drives from a select source, or None."""
    if net in ("0", "vpwr"):
        return net == "vpwr"
    for kind, bypassing in (("selb", False), ("sel", True)):
        if net.startswith(kind) and net[len(kind):].isdigit():
            return (int(net[len(kind):]) in bypassed) == bypassing
    return None


def verilog_nets(item, bypassed=frozenset()):
    """An instance's pins with the Verilog net or constant on each."""
    found = {}
    for pin, net in item["nets"].items():
        level = _constant(net, bypassed)
        found[pin] = net if level is None else ("1'b1" if level else "1'b0")
    return found


def loop_ends(kit, cell):
    """The last stage's output pin and the enable gate's loop pin, as instance/pin."""
    instances = structure(kit, cell)
    driver = [f"{instance_name(item)}/{pin}" for item in instances for pin, net in item["nets"].items()
              if net == LOOP_NET and pin in decks.outputs(kit, item["cell"])]
    load = [f"{instance_name(item)}/{pin}" for item in instances for pin, net in item["nets"].items()
            if net == LOOP_NET and pin in decks.inputs(kit, item["cell"])]
    if len(driver) != 1 or len(load) != 1:
        raise EgrisError(f"{cell}: the loop net has {len(driver)} drivers and {len(load)} loads, not one of each")
    return driver[0], load[0]


def verilog_text(kit, cell, bypassed=frozenset(), cut=False):
    """A gate-level netlist of the ring in one configuration, the selects held as constants. The cut copy
    takes the enable gate's loop input from the port feedback and drives the port loop from the last stage,
    so that OpenSTA sees no loop."""
    instances = structure(kit, cell)
    if cut:
        gate = instances[0]
        pins = [pin for pin, net in gate["nets"].items() if net == LOOP_NET]
        instances[0] = dict(gate, nets=dict(gate["nets"], **{pin: FEEDBACK_PORT for pin in pins}))
    ports = [ENABLE_NET, FEEDBACK_PORT, LOOP_NET] if cut else [ENABLE_NET]
    wires = []
    for item in instances:
        for net in verilog_nets(item, bypassed).values():
            if not net.startswith("1'b") and net not in ports and net not in wires:
                wires.append(net)

    configuration = ", ".join(str(stage) for stage in sorted(bypassed)) or "none"
    lines = [f"// ring of {cell}, {'cut at the enable gate, ' if cut else ''}stages bypassed: {configuration}",
             "`timescale 1ps/1ps",
             f"module {module_name(cell)} ({', '.join(ports)});",
             f"  input {ENABLE_NET};"]
    if cut:
        lines += [f"  input {FEEDBACK_PORT};", f"  output {LOOP_NET};"]
    lines += [f"  wire {net};" for net in wires] + [""]
    for item in instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in verilog_nets(item, bypassed).items())
        lines.append(f"  {item['cell']} {instance_name(item)} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def held_arcs(kit, cell, bypassed=frozenset()):
    """Arcs that cannot move their output while the ring runs, as (instance, from pin, to pin): the enable
    gate's arc from the enable, which stays high, and each arc whose pin is blocked by a select or side
    input held constant, such as the unselected data input of each mux."""
    found = []
    for item in structure(kit, cell):
        nets = item["nets"]
        held = {pin: level for pin, net in nets.items() if (level := _constant(net, bypassed)) is not None}
        inputs = decks.inputs(kit, item["cell"])
        for output in decks.outputs(kit, item["cell"]):
            function = _function(kit, item["cell"], output)
            for pin in inputs:
                if pin in held:
                    continue
                states = logic.sensitising_states(function, pin, inputs)
                moves = any(all(state[name] == level for name, level in held.items()) for state, _ in states)
                if nets[pin] == ENABLE_NET or not moves:
                    found.append((instance_name(item), pin, output))
    return found
