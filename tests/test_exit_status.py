import pytest

from egris import cli, coverage, icarus, paths, pending, powercheck, sdf, timedpath, upfcheck, yosyscheck
from egris.errors import EgrisError

TT = "tt_025C_1v80"
PAIR = "tt_025C_1v80_lowlv1v20"
SS_PAIR = "ss_100C_1v60_lowlv1v20"
ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


@pytest.fixture(autouse=True)
def empty_build(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    yield tmp_path / "build"
    assert not (tmp_path / "build").exists()


def returns(value):
    return lambda *arguments, **keywords: value


def fails(*arguments, **keywords):
    raise EgrisError("the stage failed")


def fails_at(pair):
    def check(library, folder):
        if folder.name == pair:
            raise EgrisError(f"{pair} failed")
    return check


def unreachable(*arguments, **keywords):
    raise AssertionError("the stage ran after its input was refused")


def stub(monkeypatch, stages):
    for name, function in stages.items():
        monkeypatch.setattr(f"egris.{name}", function)


# egris subcommands
# characterise, liberty, check-header, verify and ring have their exit status tested beside their stages.

WRITTEN = returns(paths.ROOT / "build" / "written")

SUBCOMMANDS = [
    pytest.param(["kit", "--corner", TT, "--cells", ISO], {"kit.build_kit": WRITTEN}, {"kit.build_kit": fails},
                 id="kit"),
    pytest.param(["kit", "--corner", PAIR], {"kit.build_kit": WRITTEN}, {"kit.build_kit": fails}, id="kit at a pair"),
    pytest.param(["kit-corners"], {"kit.kit_corners": WRITTEN}, {"kit.kit_corners": fails}, id="kit-corners"),
    pytest.param(["netlist", "--cell", ISO], {"netlist.build_netlist": WRITTEN}, {"netlist.build_netlist": fails},
                 id="netlist"),
    pytest.param(["grid-init", "--cell", ISO, "--corner", TT],
                 {"kit.load_kit": returns({}), "grids.from_kit": returns({}), "grids.save": WRITTEN},
                 {"kit.load_kit": fails}, id="grid-init"),
    pytest.param(["refine", "--cell", ISO, "--corner", TT], {"refine.refine": returns(None)}, {"refine.refine": fails},
                 id="refine"),
    pytest.param(["merge", "--corner", TT], {"liberty.merge": WRITTEN}, {"liberty.merge": fails}, id="merge"),
    pytest.param(["verilog", "--corners", TT, "--cells", ISO],
                 {"verilog.write": returns(([paths.ROOT / "build" / "written"], []))},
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


# module entry points
# the statuses not given here are tested beside each module's own stage.

STORED = returns([paths.ROOT / "build" / "ring" / CLKINV / f"{TT}.json"])
POWER = {"opensta": {"total": 5.0e-6}, "ngspice": 5.0e-6, "error": 0.0, "pass": True}

MAINS = [
    pytest.param(coverage, ["--corners", TT], {"coverage.write": WRITTEN}, 0, "", id="coverage"),
    pytest.param(icarus, [], {"icarus.check": unreachable}, 2, "build/ring: no stored ring run",
                 id="icarus without a stored ring"),
    pytest.param(icarus, [], {"ring.stored": STORED, "icarus.check": fails}, 1, "the stage failed",
                 id="icarus with a ring that fails"),
    pytest.param(powercheck, ["--corner", TT, "--cell", ISO, "--lib", "egris.lib"],
                 {"powercheck.check": returns(POWER)}, 0, "", id="powercheck"),
    pytest.param(sdf, [], {"ring.stored": STORED, "sdf.write_ring": fails}, 1, "the stage failed",
                 id="sdf with a ring that fails"),
    pytest.param(timedpath, ["--corners", PAIR, "--pairs", TT], {"timedpath.check": unreachable}, 2,
                 f"runs at kit corners, and {PAIR} is a supply pair", id="timedpath with corners and pairs swapped"),
    pytest.param(upfcheck, ["--corners", TT, "--pairs", PAIR], {"upfcheck.run": returns({"found": {}, "seconds": 0.1})},
                 0, "", id="upfcheck"),
    pytest.param(yosyscheck, ["--corners", TT, "--pairs", PAIR],
                 {"yosyscheck.check_library": returns({ISO: 1}), "yosyscheck.check_shifter": returns(None)}, 0, "",
                 id="yosyscheck"),
    pytest.param(yosyscheck, ["--corners", TT, "--pairs", PAIR],
                 {"yosyscheck.check_library": fails, "yosyscheck.check_shifter": returns(None)}, 1, "the stage failed",
                 id="yosyscheck with a library that fails"),
    pytest.param(yosyscheck, ["--corners", TT, "--pairs", PAIR],
                 {"yosyscheck.check_library": returns({ISO: 1}), "yosyscheck.check_shifter": fails}, 1,
                 "the stage failed", id="yosyscheck with a shifter that fails"),
    pytest.param(yosyscheck, ["--corners", TT, "--pairs", PAIR, SS_PAIR],
                 {"yosyscheck.check_library": returns({ISO: 1}), "yosyscheck.check_shifter": fails_at(SS_PAIR)}, 1,
                 f"{SS_PAIR} failed", id="yosyscheck with the second of two pairs failing"),
    pytest.param(yosyscheck, ["--corners", TT, "--pairs", SS_PAIR, PAIR],
                 {"yosyscheck.check_library": returns({ISO: 1}), "yosyscheck.check_shifter": fails_at(SS_PAIR)}, 1,
                 f"{SS_PAIR} failed", id="yosyscheck with the first of two pairs failing"),
]


@pytest.mark.parametrize("module, argv, stages, status, words", MAINS)
def test_a_module_entry_point_returns_its_status(monkeypatch, capsys, module, argv, stages, status, words):
    stub(monkeypatch, stages)
    code = module.main(argv)
    err = capsys.readouterr().err
    assert code == status, err
    assert words in err if words else err == ""


@pytest.mark.parametrize("text, status, words", [
    ("plan:datasheet  the datasheet per cell is not built yet\n", 0, ""),
    (None, 1, "signoff/pending is missing"),
    ("plan:datasheet\n", 1, "a row needs a key NAME:CHECK[:ITEM] and a reason"),
    (f"egris:reference:{TT}  not built yet\n", 1, "names an accuracy check"),
], ids=["good", "missing", "garbled", "accuracy check"])
def test_the_pending_list_check_returns_its_status(tmp_path, monkeypatch, capsys, text, status, words):
    monkeypatch.setattr(paths, "ROOT", tmp_path)
    if text is not None:
        (tmp_path / "signoff").mkdir()
        (tmp_path / "signoff" / "pending").write_text(text)
    code = pending.main()
    err = capsys.readouterr().err
    assert code == status, err
    assert words in err if words else err == ""
