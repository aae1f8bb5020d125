import copy
import re

import pytest
from liberty.parser import parse_liberty

from egris import characterise, config, grids, kit, liberty, paths
from egris.errors import EgrisError

from conftest import FIXTURES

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


def build_pair_kit(out_dir, pair):
    return kit.build_kit(pair["name"], [SHIFTER], liberty_path=FIXTURES / "sky130_fd_sc_hd__tt_025C_1v80.lib",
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

    characterise.characterise([SHIFTER], [PAIR])
    written = parse_liberty(liberty.write_cell(PAIR, SHIFTER).read_text())
    voltages = dict(kit.value(entry, "voltage_map") for entry in written.get_attributes("voltage_map"))
    assert voltages["LOWLVPWR"] == float(sources["LOWLVPWR"])
    assert voltages["VPWR"] == float(sources["VPWR"])
    assert kit.value(written.args[0], "library") == f"egris__{PAIR}"
