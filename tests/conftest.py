import functools
import json

import pytest

from egris import config, kit, netlist, paths

FIXTURES = paths.ROOT / "tests" / "fixtures" / "kit"
CELLS = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_isobufsrc_1", "sky130_fd_sc_hd__nand2_1",
         "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"]
PAIR = "tt_025C_1v80_lowlv1v20"


@pytest.fixture(scope="session")
def typical_build(tmp_path_factory):
    """A build folder with the tt kit facts of the fixture cells (from the fixture Liberty) and their netlists."""
    build = tmp_path_factory.mktemp("build")
    kit.build_kit("tt_025C_1v80", CELLS, liberty_path=FIXTURES / "sky130_fd_sc_hd__tt_025C_1v80.lib",
                  cdl_path=FIXTURES / "sky130_fd_sc_hd.cdl", lef_path=FIXTURES / "sky130_fd_sc_hd.lef",
                  out_dir=build / "kit")
    for cell in CELLS:
        netlist.build_netlist(cell, build_dir=build)
    return build


@pytest.fixture(scope="session")
def pair_build(typical_build):
    """The typical build with the kit facts of the level shifter's supply pair beside the tt ones."""
    kit.build_kit(PAIR, ["sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"],
                  liberty_path=FIXTURES / "sky130_fd_sc_hd__tt_025C_1v80.lib",
                  cdl_path=FIXTURES / "sky130_fd_sc_hd.cdl", lef_path=FIXTURES / "sky130_fd_sc_hd.lef",
                  out_dir=typical_build / "kit", pair=config.corner(PAIR))
    return typical_build


@pytest.fixture(scope="session")
def kit_facts(tmp_path_factory):
    """The kit stage's facts of every configured cell at a kit corner, each corner read from the kit once."""
    folder = tmp_path_factory.mktemp("kit")

    @functools.cache
    def built(corner):
        return kit.build_kit(corner, list(config.cells()), out_dir=folder)

    return lambda corner: kit.load_kit(corner, built(corner).parent)


@pytest.fixture
def in_build(typical_build, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", typical_build)
    return typical_build


def borrowed_tables(facts, cell, corner):
    """Made-up tables of the test cases fitted to a cell's kit arcs, inputs and leakage states, for
    tests of what the writer takes from the kit."""
    cases = paths.ROOT / "tests" / "cases"
    if cell == "sky130_fd_sc_hd__mux2_4":
        return dict(json.loads((cases / "tables_tt_mux2_4.json").read_text()), corner=corner)
    source = json.loads((cases / "tables_tt_isobufsrc_1.json").read_text())
    arc = dict(source["arcs"][0], when=None)
    inputs = [pin for pin, info in facts["pins"] if info["direction"] == "input"]
    return {
        "cell": cell,
        "corner": corner,
        "run": source["run"],
        "index_1": source["index_1"],
        "index_2": source["index_2"],
        "arcs": [dict(arc, pin=pin, related_pin=related) for pin, related_pins in facts["axes"].items()
                 for related in related_pins],
        "input_power": [],
        "capacitance": {pin: source["capacitance"]["A"] for pin in inputs},
        "leakage": [{"when": when, "value": source["leakage"][0]["value"]} for when in facts["leakage_when"]],
    }
