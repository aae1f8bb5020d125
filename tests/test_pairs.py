import copy
import re
import subprocess
import tomllib

import pytest
from liberty.parser import parse_liberty

from egris import characterise, config, grids, kit, liberty, paths
from egris.errors import EgrisError

from conftest import FIXTURES, borrowed_tables
from test_liberty import opensta_reads
from test_makefile import dry_run

SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
PAIR = "tt_025C_1v80_lowlv1v20"
NARROW = {"slew": [0.05, 0.06], "load": [0.002, 0.0025], "added_slew": [], "added_load": [], "runs": []}

GOOD = f"""[[pair]]
name = "{PAIR}"
corner = "tt_025C_1v80"
supplies = {{LOWLVPWR = 1.2}}
cells = ["{SHIFTER}"]
"""


def pairs(tmp_path, text):
    path = tmp_path / "pairs.toml"
    path.write_text(text)
    return config.pairs(config.kit_corners(), path)


def build_pair_kit(out_dir, pair, liberty_path=FIXTURES / "sky130_fd_sc_hd__tt_025C_1v80.lib"):
    return kit.build_kit(pair["name"], [SHIFTER], liberty_path=liberty_path,
                         cdl_path=FIXTURES / "sky130_fd_sc_hd.cdl", lef_path=FIXTURES / "sky130_fd_sc_hd.lef",
                         out_dir=out_dir, pair=pair)


# corner definitions

def test_pair_takes_its_base_corner(tmp_path):
    pair = pairs(tmp_path, GOOD)[PAIR]
    assert pair["base"] == "tt_025C_1v80" and pair["supplies"] == {"LOWLVPWR": 1.2}
    assert (pair["process"], pair["vdd"], pair["temp"]) == ("tt", 1.8, 25.0)
    assert config.corner(PAIR)["supplies"] == {"LOWLVPWR": 1.2}


@pytest.mark.parametrize("old, new, words", [
    ("1.2}", "1.3}", "should be named tt_025C_1v80_lowlv1v30"),
    ('corner = "tt_025C_1v80"', 'corner = "nokit_025C_1v80"', "which the kit does not have"),
    ("LOWLVPWR = 1.2", "KAPWR = 1.2", "only LOWLVPWR can be set"),
    ("LOWLVPWR = 1.2", "LOWLVPWR = 1.205", "which the naming cannot carry"),
    (f'cells = ["{SHIFTER}"]\n', "", "needs name, corner, supplies and cells"),
    (f'cells = ["{SHIFTER}"]', "cells = []", "at least one supply and one cell"),
    (f'cells = ["{SHIFTER}"]', f'cells = ["{SHIFTER}"]\nvdd = 1.2', "unknown keys"),
    ("supplies = {LOWLVPWR = 1.2}", 'supplies = {LOWLVPWR = "low"}', "needs name, corner, supplies and cells"),
])
def test_garbled_pair(tmp_path, old, new, words):
    assert old in GOOD
    with pytest.raises(EgrisError, match=words):
        pairs(tmp_path, GOOD.replace(old, new))


# kit facts

def test_pair_kit_sets_only_its_supply(tmp_path):
    pair = config.corner(PAIR)
    data = kit.load_kit(PAIR, build_pair_kit(tmp_path, pair).parent)
    base = dict(kit.load_kit("tt_025C_1v80", kit.build_kit(
        "tt_025C_1v80", [SHIFTER], liberty_path=FIXTURES / "sky130_fd_sc_hd__tt_025C_1v80.lib",
        cdl_path=FIXTURES / "sky130_fd_sc_hd.cdl", lef_path=FIXTURES / "sky130_fd_sc_hd.lef",
        out_dir=tmp_path / "base").parent)["voltage_map"])
    mapped = dict(data["voltage_map"])
    assert mapped["LOWLVPWR"] == 1.2 and base["LOWLVPWR"] == 1.8
    assert {name: volts for name, volts in mapped.items() if name != "LOWLVPWR"} == \
           {name: volts for name, volts in base.items() if name != "LOWLVPWR"}
    assert data["pair"] == {"base": "tt_025C_1v80", "supplies": {"LOWLVPWR": 1.2}}


@pytest.mark.parametrize("volts, words", [(1.19, "outside its input_voltage_range 1.2 to 2.1"),
                                          (2.11, "outside its input_voltage_range 1.2 to 2.1")])
def test_pair_outside_the_input_range(tmp_path, volts, words):
    pair = copy.deepcopy(config.corner(PAIR))
    pair["supplies"] = {"LOWLVPWR": volts}
    with pytest.raises(EgrisError, match=words):
        build_pair_kit(tmp_path, pair)


def test_pair_at_the_ends_of_the_input_range(tmp_path):
    for volts in (1.2, 2.1):
        pair = copy.deepcopy(config.corner(PAIR))
        pair["supplies"] = {"LOWLVPWR": volts}
        build_pair_kit(tmp_path / str(volts), pair)


def test_pair_holds_only_its_cells(tmp_path):
    with pytest.raises(EgrisError, match="the pair holds only"):
        kit.build_kit(PAIR, [SHIFTER, "sky130_fd_sc_hd__lpflow_isobufsrc_1"], out_dir=tmp_path,
                      pair=config.corner(PAIR))


def test_pair_supply_missing_from_the_voltage_map(tmp_path):
    pair = copy.deepcopy(config.corner(PAIR))
    pair["supplies"] = {"LOWLVPWR2": 1.2}
    with pytest.raises(EgrisError, match="which the voltage_map does not have"):
        build_pair_kit(tmp_path, pair)


# operating conditions

def written_library(folder, corner, facts_path):
    facts = kit.load_kit(corner, facts_path.parent)
    tables = borrowed_tables(facts["cells"][SHIFTER], SHIFTER, corner)
    liberty.write_cell(corner, SHIFTER, kit=facts, tables=tables, out_dir=folder / corner)
    return facts, liberty.merge(corner, [SHIFTER], lib_dir=folder / corner, out=folder / f"egris__{corner}.lib")


def output_rail(facts):
    supplies = dict(facts["cells"][SHIFTER]["pg_pins"])
    return supplies[dict(facts["cells"][SHIFTER]["pins"])["X"]["related_power_pin"]]["voltage_name"]


def conditions_of(path):
    library = parse_liberty(path.read_text())
    groups = library.get_groups("operating_conditions")
    assert len(groups) == 1
    return {"name": kit.value(groups[0].args[0], "name"),
            "default": kit.value(library["default_operating_conditions"], "default"),
            "voltage": float(groups[0]["voltage"]),
            "temperature": float(groups[0]["temperature"])}


def assert_conditions_of_the_pair(path, pair, facts):
    assert conditions_of(path) == {"name": pair["name"], "default": pair["name"],
                                   "voltage": dict(facts["voltage_map"])[output_rail(facts)],
                                   "temperature": pair["temp"]}


def test_pair_library_names_its_own_conditions(tmp_path):
    pair = config.corner(PAIR)
    facts, path = written_library(tmp_path, PAIR, build_pair_kit(tmp_path / "kit", pair))
    assert_conditions_of_the_pair(path, pair, facts)
    assert output_rail(facts) == "VPWR" and dict(facts["voltage_map"])["LOWLVPWR"] == pair["supplies"]["LOWLVPWR"]
    liberty.check_header(path, PAIR)

    _, base = written_library(tmp_path, pair["base"], kit.build_kit(
        pair["base"], [SHIFTER], liberty_path=FIXTURES / "sky130_fd_sc_hd__tt_025C_1v80.lib",
        cdl_path=FIXTURES / "sky130_fd_sc_hd.cdl", lef_path=FIXTURES / "sky130_fd_sc_hd.lef",
        out_dir=tmp_path / "kit"))
    assert conditions_of(base)["name"] == pair["base"] != conditions_of(path)["name"]
    assert {key: value for key, value in conditions_of(base).items() if key not in ("name", "default")} == \
           {key: value for key, value in conditions_of(path).items() if key not in ("name", "default")}
    opensta_reads(path)
    script = tmp_path / "both.tcl"
    script.write_text(f"read_liberty {base}\nread_liberty {path}\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert run.returncode == 0 and "Warning" not in run.stdout + run.stderr, run.stdout + run.stderr


def test_pair_conditions_named_after_the_base_fail(tmp_path):
    pair = config.corner(PAIR)
    facts, path = written_library(tmp_path, PAIR, build_pair_kit(tmp_path / "kit", pair))
    text = path.read_text()
    assert text.count(f'"{PAIR}"') == 2
    path.write_text(text.replace(f'"{PAIR}"', f'"{pair["base"]}"'))
    with pytest.raises(AssertionError):
        assert_conditions_of_the_pair(path, pair, facts)
    with pytest.raises(EgrisError, match=f"default_operating_conditions is \\['{pair['base']}'\\], not the corner"):
        liberty.check_header(path, PAIR)


def test_pair_conditions_follow_the_rail_of_the_output(tmp_path):
    pair = copy.deepcopy(config.corner(PAIR))
    pair["supplies"] = {"LOWLVPWR": 1.2, "VPWR": 1.95}
    facts = kit.load_kit(PAIR, build_pair_kit(tmp_path, pair).parent)
    assert facts["header"]["operating_conditions"]["voltage"] == pair["supplies"]["VPWR"]
    attributes = dict(facts["header"]["attributes"])
    assert (attributes["nom_voltage"], attributes["nom_temperature"]) == (pair["supplies"]["VPWR"], pair["temp"])
    assert attributes["default_operating_conditions"] == PAIR


@pytest.mark.parametrize("old, new, words", [
    ("voltage : 1.8000000000;", "voltage : 1.8100000000;", "give 1.81 V and 25 C, but VPWR is 1.8 V"),
    ("temperature : 25.000000000;", "temperature : 25.500000000;", "give 1.8 V and 25.5 C, but VPWR is 1.8 V and "
                                                                   "the pair is at 25 C"),
])
def test_pair_whose_base_conditions_differ_fails(tmp_path, old, new, words):
    text = (FIXTURES / "sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    start = text.index("operating_conditions (")
    assert old in text[start:start + 200]
    changed = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    changed.write_text(text[:start] + text[start:].replace(old, new, 1))
    with pytest.raises(EgrisError, match=words):
        build_pair_kit(tmp_path / "kit", config.corner(PAIR), liberty_path=changed)


def test_pair_whose_output_rail_is_unknown_fails(tmp_path):
    text = (FIXTURES / "sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    start = text.index(f'cell ("{SHIFTER}")')
    old = 'voltage_name : "VPWR";\n        }\n        pin ("A")'
    assert old in text[start:]
    changed = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    changed.write_text(text[:start] + text[start:].replace(old, old.replace('"VPWR"', '"VPWR2"'), 1))
    with pytest.raises(EgrisError, match=r"the outputs take \['VPWR2'\], not one rail of the voltage_map"):
        build_pair_kit(tmp_path / "kit", config.corner(PAIR), liberty_path=changed)


# the written library against the deck that made it

def test_written_voltage_is_the_one_that_drove_the_deck(typical_build, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", typical_build)
    monkeypatch.setattr(grids, "load", lambda cell, corner, path=None: copy.deepcopy(NARROW))
    build_pair_kit(typical_build / "kit", config.corner(PAIR))

    tasks, _ = characterise.session_tasks(SHIFTER, PAIR, [("grid", NARROW["slew"], NARROW["load"])],
                                          grid=NARROW)
    deck = "\n".join(task[0] for task in tasks)
    sources = dict(re.findall(r"^v_(\w+) \w+ 0 (\S+)$", deck, re.M))
    assert sources["LOWLVPWR"] == "1.2" and sources["VPWR"] == "1.8"
    rising = set(re.findall(r"^\s*let edge\[5\] = (\S+)$", deck, re.M))
    assert rising == {"1.2", "0"}
    assert set(re.findall(r"when v\(A\)=(\S+) ", deck)) == {"0.6"}
    assert set(re.findall(r"when v\(X\)=(\S+) ", deck)) >= {"0.9", "0.36", "1.44"}

    temperatures = set(re.findall(r"^\.temp (\S+)$", deck, re.M))
    assert len(temperatures) == 1

    characterise.characterise([SHIFTER], [PAIR])
    path = liberty.write_cell(PAIR, SHIFTER)
    written = parse_liberty(path.read_text())
    assert conditions_of(path) == {"name": PAIR, "default": PAIR, "voltage": float(sources["VPWR"]),
                                   "temperature": float(temperatures.pop())}
    voltages = dict(kit.value(entry, "voltage_map") for entry in written.get_attributes("voltage_map"))
    assert voltages["LOWLVPWR"] == float(sources["LOWLVPWR"])
    assert voltages["VPWR"] == float(sources["VPWR"])
    assert kit.value(written.args[0], "library") == f"egris__{PAIR}"


# the pairs of the lock, as CI builds them

def made_pairs(tmp_path):
    """PAIRS of the Makefile, from the recursive make that make -n pairs prints."""
    for line in dry_run(tmp_path, "pairs").stdout.splitlines():
        found = re.search(r'verify CORNERS="([^"]*)"', line)
        if found:
            return found.group(1).split()
    raise AssertionError("make -n pairs printed no verify line")


def pair_mismatches(locked, defined, configured, made):
    """Each way in which the locked pairs differ from corners/pairs.toml, the pair configuration and make pairs."""
    found = []
    names = [corner["name"] for corner in locked]
    for where, others in (("corners/pairs.toml", list(defined)), ("signoff/egris_lsbuf.toml", list(configured)),
                          ("make pairs", list(made))):
        if sorted(others) != sorted(names) or len(set(others)) != len(others):
            found.append(f"{where} holds {sorted(others)}, the lock {sorted(names)}")
    for corner in locked:
        name = corner["name"]
        if name in defined:
            pair = defined[name]
            given = (pair["process"], pair["vdd"], pair["temp"], pair["supplies"].get("LOWLVPWR"))
            wanted = (corner["process"], corner["vdd"], corner["temp"], corner["params"]["lowlv"])
            if given != wanted:
                found.append(f"{name}: corners/pairs.toml gives {given}, the lock {wanted}")
        if name in configured and configured[name] != [f"build/lib/egris__{name}.lib"]:
            found.append(f"{name}: signoff/egris_lsbuf.toml reads {configured[name]}")
    return found


def real_pairs(tmp_path):
    locked = tomllib.loads((paths.ROOT / "signoff" / "egris_lsbuf.limits.toml").read_text())["corner"]
    defined = {name: corner for name, corner in config.corners().items() if "base" in corner}
    configuration = tomllib.loads((paths.ROOT / "signoff" / "egris_lsbuf.toml").read_text())
    configured = {corner["name"]: corner.get("lib") for corner in configuration["corner"]}
    return locked, defined, configured, made_pairs(tmp_path)


def test_every_locked_pair_is_defined_configured_and_made(tmp_path):
    locked, defined, configured, made = real_pairs(tmp_path)
    assert len(locked) == 5
    assert pair_mismatches(locked, defined, configured, made) == []


def test_a_pair_missing_or_unlike_the_lock_is_found(tmp_path):
    locked, defined, configured, made = real_pairs(tmp_path)
    last = locked[-1]["name"]
    assert pair_mismatches(locked, {k: v for k, v in defined.items() if k != last}, configured, made)[0].startswith(
        "corners/pairs.toml holds")
    assert pair_mismatches(locked, defined, {k: v for k, v in configured.items() if k != last}, made)
    assert pair_mismatches(locked, defined, configured, made[:-1] + made[:1])
    moved = copy.deepcopy(defined)
    moved[last]["supplies"]["LOWLVPWR"] += 0.01
    assert pair_mismatches(locked, moved, configured, made) == [
        f"{last}: corners/pairs.toml gives {(moved[last]['process'], moved[last]['vdd'], moved[last]['temp'], 1.21)}, "
        f"the lock {(locked[-1]['process'], locked[-1]['vdd'], locked[-1]['temp'], 1.2)}"]
    renamed = dict(configured, **{last: ["build/lib/egris__tt_025C_1v80.lib"]})
    assert pair_mismatches(locked, defined, renamed, made) == [
        f"{last}: signoff/egris_lsbuf.toml reads ['build/lib/egris__tt_025C_1v80.lib']"]
