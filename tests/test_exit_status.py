import pytest

from egris import cli, paths
from egris.errors import EgrisError

TT = "tt_025C_1v80"
ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_1"


@pytest.fixture(autouse=True)
def empty_build(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    yield tmp_path / "build"
    assert not (tmp_path / "build").exists()


def returns(value):
    return lambda *arguments, **keywords: value


def fails(*arguments, **keywords):
    raise EgrisError("the stage failed")


def stub(monkeypatch, stages):
    for name, function in stages.items():
        monkeypatch.setattr(f"egris.{name}", function)


# egris subcommands
# characterise, liberty, check-header, verify and ring have their exit status tested beside their stages.

WRITTEN = returns(paths.ROOT / "build" / "written")

SUBCOMMANDS = [
    pytest.param(["kit", "--corner", TT, "--cells", ISO], {"kit.build_kit": WRITTEN}, {"kit.build_kit": fails},
                 id="kit"),
    pytest.param(["kit", "--corner", "tt_025C_1v80_lowlv1v20"], {"kit.build_kit": WRITTEN}, {"kit.build_kit": fails},
                 id="kit at a pair"),
    pytest.param(["kit-corners"], {"kit.kit_corners": WRITTEN}, {"kit.kit_corners": fails}, id="kit-corners"),
    pytest.param(["netlist", "--cell", ISO], {"netlist.build_netlist": WRITTEN}, {"netlist.build_netlist": fails},
                 id="netlist"),
    pytest.param(["grid-init", "--cell", ISO, "--corner", TT],
                 {"kit.load_kit": returns({}), "grids.from_kit": returns({}), "grids.save": WRITTEN},
                 {"kit.load_kit": fails}, id="grid-init"),
    pytest.param(["refine", "--cell", ISO, "--corner", TT], {"refine.refine": returns(None)}, {"refine.refine": fails},
                 id="refine"),
    pytest.param(["merge", "--corner", TT], {"liberty.merge": WRITTEN}, {"liberty.merge": fails}, id="merge"),
    pytest.param(["verilog", "--corners", TT, "--cells", ISO], {"verilog.write": returns(([paths.ROOT / "written"], []))},
                 {"verilog.write": returns(([], [(ISO, "no tables")]))}, id="verilog"),
]


@pytest.mark.parametrize("argv, success, failure", SUBCOMMANDS)
def test_a_subcommand_returns_0_when_its_stage_succeeds(monkeypatch, capsys, argv, success, failure):
    stub(monkeypatch, success)
    assert cli.main(argv) == 0, capsys.readouterr().err


@pytest.mark.parametrize("argv, success, failure", SUBCOMMANDS)
def test_a_subcommand_returns_2_when_its_stage_fails(monkeypatch, capsys, argv, success, failure):
    stub(monkeypatch, {**success, **failure})
    assert cli.main(argv) == 2
    assert capsys.readouterr().err.startswith("egris: error: ")
