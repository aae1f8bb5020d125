"""Leakage of the level shifter's two latch states from the project's session against operating points."""
import copy
import json
import re

import pytest

from egris import characterise, grids, kit, paths, sessions, verify

from test_pairs import NARROW

CELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
BUILT_TABLES = paths.BUILD / "tables"
PAIR = "tt_025C_1v80_lowlv1v20"

# LOWLVPWR of each corner; A's level in state A is LOWLVPWR
LOW = {"tt_025C_1v80": 1.8, PAIR: 1.2}

# cross1 and net72 of the latch in each state
LATCH = {"A": (1.8, 0.0), "!A": (0.0, 1.8)}

HAND = """* hand leakage: {name}
.lib "{models}" tt
.include "{netlist}"
.temp 25
* gmin below the project's 1e-15: ngspice's default of 1e-12 adds about 35 pW at 1.8 V, and 1e-15 about 0.04 pW
.option gmin=1e-18 abstol=1e-16
{sources}
vin A 0 {level}
xdut A LOWLVPWR VGND VNB VPB VPWR X {cell}
cload X 0 1f
.nodeset v(xdut.cross1)={cross1} v(xdut.net72)={net72}
.control
set num_threads=1
op
{currents}
let cross1 = v(xdut.cross1)
let net72 = v(xdut.net72)
echo "HAND nodes $&cross1 $&net72"
.endc
.end
"""

LINE = re.compile(r"HAND (current (\S+)|nodes) (.*)")


def read_log(text, supplies):
    """Supply currents and latch nodes of a hand log; an error, a warning or a missing line fails."""
    currents, nodes = {}, None
    for line in text.splitlines():
        if re.search(r"error|warning", line, re.I):
            raise ValueError(f"ngspice: {line.strip()}")
        if not line.startswith("HAND"):
            continue
        found = LINE.fullmatch(line.strip())
        if not found:
            raise ValueError(f"unparsed line {line!r}")
        values = [float(field) for field in found.group(3).split()]
        if found.group(2):
            if len(values) != 1 or found.group(2) in currents:
                raise ValueError(f"unparsed line {line!r}")
            currents[found.group(2)] = values[0]
        else:
            if len(values) != 2 or nodes is not None:
                raise ValueError(f"unparsed line {line!r}")
            nodes = tuple(values)
    if set(currents) != set(supplies):
        raise ValueError(f"log holds currents of {sorted(currents)}, not of {sorted(supplies)}")
    if nodes is None:
        raise ValueError("log holds no nodes")
    return currents, nodes


def hand_leakage(folder, name, low, level, latch):
    """Leakage in pW summed over every supply, and cross1 and net72, of an op with the latch nodeset."""
    volts = {"LOWLVPWR": low, "VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}
    deck = HAND.format(name=name, models=paths.model_library(), netlist=characterise.netlist_path(CELL), cell=CELL,
                       sources="\n".join(f"v{pin} {pin} 0 {value}" for pin, value in volts.items()),
                       level=level, cross1=latch[0], net72=latch[1],
                       currents="\n".join(f'let current_{pin} = i(v{pin})\necho "HAND current {pin} $&current_{pin}"'
                                          for pin in volts))
    (folder / f"{name}.sp").write_text(deck)
    result = sessions.batch(folder, f"{name}.sp")
    assert result.returncode == 0, result.stdout
    currents, nodes = read_log(result.stdout, volts)
    return -sum(volts[pin] * currents[pin] for pin in volts) * 1e12, nodes


def project_leakage(corner):
    """The states that characterise plans and their leakage in pW from the project's tables, those of make lib at tt
    and at the pair those of a characterisation on the narrow grid of test_pairs, which finds that session in the
    cache."""
    states = characterise.leakage_states(kit.load_kit(corner), CELL)
    if corner == "tt_025C_1v80":
        path = BUILT_TABLES / corner / f"{CELL}.json"
        assert path.is_file(), f"{path} is not built (make lib)"
    else:
        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(grids, "load", lambda cell, corner, path=None: copy.deepcopy(NARROW))
            [path] = characterise.characterise([CELL], [corner])
    values = json.loads(path.read_text())["leakage"]
    return states, {value["when"]: value["value"] * 1e3 for value in values}


def bound(picowatts):
    return verify.allowed("leakage", picowatts * 1e-3) * 1e3


@pytest.fixture(scope="module", params=list(LOW))
def measured(request, pair_build, tmp_path_factory):
    corner = request.param
    low = LOW[corner]
    folder = tmp_path_factory.mktemp(f"leakage_{corner}")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(paths, "BUILD", pair_build)
        states, project = project_leakage(corner)
        hand = {}
        for when, latch in LATCH.items():
            level = low if when == "A" else 0.0
            opposite = LATCH["!A" if when == "A" else "A"]
            name = "high" if when == "A" else "low"
            hand[when] = {"set": hand_leakage(folder, f"set_{name}", low, level, latch),
                          "opposite": hand_leakage(folder, f"opposite_{name}", low, level, opposite)}
    return corner, states, project, hand


def test_each_state_is_driven_into_from_the_other_level(measured):
    corner, states, _, _ = measured
    assert sorted(state["when"] for state in states) == ["!A", "A"]
    for state in states:
        level = LOW[corner] if state["when"] == "A" else 0.0
        assert float(state["levels"]["A"]) == pytest.approx(level)
        assert float(state["from"]["A"]) == pytest.approx(LOW[corner] - level)


def test_the_two_states_differ_by_far_more_than_the_bound(measured):
    _, _, project, _ = measured
    assert abs(project["A"] - project["!A"]) > 4 * bound(max(project.values()))


@pytest.mark.parametrize("when", list(LATCH))
def test_each_state_equals_an_operating_point_with_the_latch_set(measured, when):
    _, _, project, hand = measured
    watts, nodes = hand[when]["set"]
    assert nodes == pytest.approx(LATCH[when], abs=0.01)
    assert project[when] == pytest.approx(watts, rel=0, abs=bound(watts))


@pytest.mark.parametrize("when", list(LATCH))
def test_a_driven_input_overrides_a_nodeset_of_the_other_state(measured, when):
    # with A at its level the op lands in the state that A sets from either nodeset, so the operating
    # point alone would not have left the latch in the wrong state at these corners
    _, _, _, hand = measured
    watts, nodes = hand[when]["opposite"]
    assert nodes == pytest.approx(LATCH[when], abs=0.01)
    assert watts == pytest.approx(hand[when]["set"][0], rel=0.001)


def test_the_latch_holds_either_state_when_neither_pull_down_is_on(pair_build, tmp_path):
    # with LOWLVPWR and A at 0 V both pull-downs of the latch are off, and the nodeset picks the state
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(paths, "BUILD", pair_build)
        high, high_nodes = hand_leakage(tmp_path, "off_high", 0.0, 0.0, LATCH["A"])
        low, low_nodes = hand_leakage(tmp_path, "off_low", 0.0, 0.0, LATCH["!A"])
    assert high_nodes[0] > 1.7 and high_nodes[1] < 0.5
    assert low_nodes[0] < 0.5 and low_nodes[1] > 1.7
    assert abs(high - low) > 4 * bound(max(high, low))


def test_a_missing_or_garbled_hand_log_fails():
    good = "HAND current VPWR -1e-12\nHAND current VPB 0\nHAND nodes 1.8 0\n"
    assert read_log(good, ["VPWR", "VPB"]) == ({"VPWR": -1e-12, "VPB": 0.0}, (1.8, 0.0))
    with pytest.raises(ValueError, match="currents of"):
        read_log("", ["VPWR", "VPB"])
    with pytest.raises(ValueError, match="no nodes"):
        read_log(good.replace("HAND nodes 1.8 0\n", ""), ["VPWR", "VPB"])
    with pytest.raises(ValueError, match="currents of"):
        read_log(good.replace("VPWR -1e-12", "VPW -1e-12"), ["VPWR", "VPB"])
    with pytest.raises(ValueError, match="unparsed"):
        read_log(good.replace(" -1e-12", ""), ["VPWR", "VPB"])
    with pytest.raises(ValueError):
        read_log(good.replace("-1e-12", "nonsense"), ["VPWR", "VPB"])
    with pytest.raises(ValueError, match="non-existent node"):
        read_log("Warning : Nodeset on non-existent node - xdut.cross2, ignored\n" + good, ["VPWR", "VPB"])
