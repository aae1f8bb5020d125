import copy
import itertools
import json
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from egris import cli, config, kit, liberty, logic, paths, verilog
from egris.errors import EgrisError

from conftest import borrowed_tables

CASES = paths.ROOT / "tests" / "cases"
SAMPLE = paths.ROOT / "verilog"
TT, SS, FF = "tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"
PAIR = "tt_025C_1v80_lowlv1v20"
# the corners of make verilog: the three CI corners and the supply pairs of corners/pairs.toml
PAIRS = [name for name, corner in config.corners().items() if "base" in corner]
CI_CORNERS = [TT, SS, FF, *PAIRS]
CELLS = list(config.cells())
INV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
MUX = "sky130_fd_sc_hd__mux2_4"
SENSES = {"+=>": "positive_unate", "-=>": "negative_unate", "=>": "non_unate"}
PATH = re.compile(r"^    (?:if \((?P<condition>[^()]*)\) )?\((?P<related>\w+) (?P<arrow>[+-]?=>) (?P<pin>\w+)\) = "
                  r"\((?P<rise>\d+), (?P<fall>\d+)\);$", re.M)


def paths_of(path):
    """{(related pin, output, condition): (arrow, rise, fall)} of the written specify paths."""
    found = {}
    for match in PATH.finditer(path.read_text()):
        key = (match["related"], match["pin"], match["condition"])
        assert key not in found, f"{path.name}: {key} is written twice"
        # written in whole ps, read back in ns
        found[key] = (match["arrow"], int(match["rise"]) / verilog.STEPS_PER_NS,
                      int(match["fall"]) / verilog.STEPS_PER_NS)
    return found


def icarus(folder, *arguments):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    return subprocess.run(["iverilog", *arguments], cwd=folder, capture_output=True, text=True, timeout=120)


def port_list(path, folder, *defines):
    """(direction, name) of the module's ports in order, as Icarus elaborates them."""
    out = folder / f"{path.stem}{''.join(defines)}.vvp"
    run = icarus(folder, *defines, "-o", str(out), str(path))
    assert run.returncode == 0 and not run.stderr, run.stderr
    return [(direction.lower(), name) for direction, name in
            re.findall(r'\.port_info \d+ /(\w+) 1 "(\w+)"', out.read_text())]


# choice of a delay

def choose(value, *ranges):
    return verilog.choose_delay(value, list(ranges), "cell arc A to X rise")


@pytest.mark.parametrize("order", [1, -1])
def test_overlapping_ranges_clip_into_their_intersection(order):
    ranges = [("tt", 0.1, 0.5), ("ss", 0.3, 0.9)][::order]
    assert [choose(value, *ranges) for value in (0.2, 0.4, 0.7)] == [300, 400, 500]


@pytest.mark.parametrize("order", [1, -1])
def test_touching_ranges_give_their_shared_value(order):
    ranges = [("ff", 0.1, 0.3), ("ss", 0.3, 0.6)][::order]
    assert choose(0.05, *ranges) == choose(0.45, *ranges) == 300


@pytest.mark.parametrize("order", [1, -1])
def test_ranges_one_step_apart_fail_with_the_arc_and_both_bounds(order):
    ranges = [("ff", 0.1, 0.3), ("ss", 0.301, 0.6)][::order]
    with pytest.raises(EgrisError, match=r"^cell arc A to X rise: the corners share no range; the largest least "
                                         r"value is 0\.301 ns at ss and the smallest greatest value 0\.3 ns at ff$"):
        choose(0.2, *ranges)


def test_the_bounds_come_from_different_corners_in_any_order():
    ranges = [("tt", 0.1, 0.8), ("ss", 0.2, 0.9), ("ff", 0.05, 0.6)]
    for order in itertools.permutations(ranges):
        assert [choose(value, *order) for value in (0.1, 0.45, 0.7)] == [200, 450, 600]


def test_rounding_stays_inside_the_intersection():
    # plain rounding would give 0.200 and 0.300, just outside
    assert choose(0.1, ("tt", 0.2004, 0.5)) == 201
    assert choose(0.9, ("tt", 0.1, 0.2996)) == 299
    assert choose(0.25049, ("tt", 0.1, 0.5)) == 250


def test_an_intersection_without_a_positive_whole_step_fails():
    with pytest.raises(EgrisError, match=r"share only 0\.2004 to 0\.2009 ns \(tt to tt\), which holds no positive"):
        choose(0.2, ("tt", 0.2004, 0.2009))
    with pytest.raises(EgrisError, match="which holds no positive whole step of 1 ps"):
        choose(0.0, ("tt", -0.5, 0.0004))
    assert choose(-0.1, ("tt", -0.5, 0.2)) == 1


def test_middle_of_an_axis():
    assert verilog.middle([1, 2, 3, 4, 5, 6, 7]) == 4
    assert verilog.middle([1, 2, 3, 4]) == 2
    assert verilog.middle([5]) == 5


# the writer at made-up corners

def scaled(tables, corner, factor):
    data = dict(copy.deepcopy(tables), corner=corner)
    for arc in data["arcs"]:
        for kind in liberty.DELAY_TABLES:
            arc[kind] = [[value * factor for value in row] for row in arc[kind]]
    return data


@pytest.fixture
def three_corners(typical_build):
    """The fixture kit facts of tt relabelled for ss and ff, with the tt test tables doubled at ss and
    halved at ff."""
    facts = kit.load_kit(TT, typical_build / "kit")
    tables = json.loads((CASES / "tables_tt_isobufsrc_1.json").read_text())
    kits = {corner: dict(copy.deepcopy(facts), corner=corner) for corner in (TT, SS, FF)}
    return kits, {TT: tables, SS: scaled(tables, SS, 2.0), FF: scaled(tables, FF, 0.5)}


def test_a_delay_is_the_table_value_at_the_kits_middle_point(in_build, tmp_path):
    # the kit's axes of isobufsrc_1 A to X at tt have 7 slews and 7 loads, whose middle entries are
    # 0.122474 ns and 0.00641901 pF; the test table has slews 0.01, 0.13, 1.5 and loads 0.0005, 0.0046,
    # 0.019, 0.083, and its cell_rise is 0.051738 and 0.12829 at 0.01 ns, 0.094669 and 0.17215 at 0.13 ns,
    # for 0.0046 and 0.019 pF
    slew_fraction = (0.122474 - 0.01) / (0.13 - 0.01)
    load_fraction = (0.00641901 - 0.0046) / (0.019 - 0.0046)
    light = 0.051738 + slew_fraction * (0.094669 - 0.051738)
    heavy = 0.12829 + slew_fraction * (0.17215 - 0.12829)
    value = light + load_fraction * (heavy - light)
    assert (slew_fraction, load_fraction, light, heavy, value) == pytest.approx(
        (0.9372833, 0.1263201, 0.0919765, 0.1693992, 0.1017566), abs=1e-7)

    path = verilog.write_cell(ISO, [TT], tables={TT: CASES / "tables_tt_isobufsrc_1.json"}, out_dir=tmp_path)
    arrow, rise, _ = paths_of(path)[("A", "X", None)]
    assert (arrow, rise) == ("+=>", 0.102)


@pytest.mark.parametrize("corners, rise", [([FF, TT, SS], 0.060), ([SS, TT, FF], 0.204)],
                         ids=["fastest first", "fastest last"])
def test_the_first_corner_states_the_point_and_every_corner_bounds_it(three_corners, tmp_path, corners, rise):
    kits, tables = three_corners
    path = verilog.write_cell(ISO, corners, kits=kits, tables=tables, out_dir=tmp_path)
    first_line = path.read_text().splitlines()[0]
    assert first_line == f"// generated by egris verilog from the tables of {ISO} at {', '.join(corners)}"

    # A to X rise is 0.1017566 ns at tt's point, so 0.0508783 at ff, below the least ss value 2 x 0.029913,
    # and 0.2035131 at ss, inside the intersection 0.059826 to 0.51875
    written = paths_of(path)
    assert written[("A", "X", None)][1] == rise
    for arc in tables[TT]["arcs"]:
        for position, kind in ((1, "cell_rise"), (2, "cell_fall")):
            ranges = [verilog.table_range(entry[kind]) for corner in corners for entry in tables[corner]["arcs"]
                      if entry["related_pin"] == arc["related_pin"]]
            delay = written[(arc["related_pin"], "X", None)][position]
            assert max(low for low, _ in ranges) <= delay <= min(high for _, high in ranges)


def test_corners_sharing_no_range_fail_with_the_cell_arc_and_bounds(three_corners, tmp_path):
    kits, tables = three_corners
    # A to X fall at ff is set to tt's table scaled so that its greatest value lies one step below tt's least
    least, greatest = verilog.table_range(tables[TT]["arcs"][0]["cell_fall"])
    assert (least, greatest) == (0.024485, 0.88153)
    factor = (least - 0.001) / greatest
    tables[FF]["arcs"][0]["cell_fall"] = [[value * factor for value in row]
                                          for row in tables[TT]["arcs"][0]["cell_fall"]]
    with pytest.raises(EgrisError, match=rf"^{ISO} arc A to X fall: the corners share no range; the largest least "
                                         rf"value is 0\.024485 ns at {TT} and the smallest greatest value 0\.023485 ns "
                                         rf"at {FF}$"):
        verilog.write_cell(ISO, [TT, FF], kits=kits, tables=tables, out_dir=tmp_path)
    assert not list(tmp_path.iterdir())

    # scaled to end at 0.025 ns instead, it shares 0.024485 to 0.025 ns with tt, which holds one whole step
    tables[FF]["arcs"][0]["cell_fall"] = [[value * 0.025 / greatest for value in row]
                                          for row in tables[TT]["arcs"][0]["cell_fall"]]
    path = verilog.write_cell(ISO, [TT, FF], kits=kits, tables=tables, out_dir=tmp_path)
    assert paths_of(path)[("A", "X", None)][2] == 0.025


# corners that hold a cell

def test_a_supply_pair_holds_only_the_cells_it_lists():
    assert verilog.held_corners(ISO, CI_CORNERS) == [TT, SS, FF]
    assert verilog.held_corners(SHIFTER, CI_CORNERS) == CI_CORNERS and len(PAIRS) == 5
    assert verilog.held_corners(SHIFTER, [PAIR, TT]) == [PAIR, TT]


@pytest.mark.parametrize("corners, match", [
    ([PAIR], f"{ISO}: none of the corners {PAIR} holds the cell"),
    ([TT, "tt_025C_9v99"], "unknown corner tt_025C_9v99"),
    ([TT, SS, TT], f"corner {TT} is given twice"),
])
def test_corners_that_hold_nothing_or_are_unknown_fail(corners, match):
    with pytest.raises(EgrisError, match=re.escape(match)):
        verilog.held_corners(ISO, corners)


def test_a_cell_is_judged_over_the_corners_that_hold_it(pair_build, monkeypatch, tmp_path):
    # a build of its own, because other tests store tables in the shared one
    build = tmp_path / "build"
    shutil.copytree(pair_build / "kit", build / "kit")
    monkeypatch.setattr(paths, "BUILD", build)
    kits = {corner: kit.load_kit(corner, build / "kit") for corner in (TT, PAIR)}
    tables = {corner: borrowed_tables(kits[corner]["cells"][SHIFTER], SHIFTER, corner) for corner in (TT, PAIR)}

    # the pair holds the level shifter, so both corners bound it; it holds no isobufsrc_1, whose pair
    # tables are never looked for
    shifter = verilog.write_cell(SHIFTER, [TT, PAIR], kits=kits, tables=tables, out_dir=tmp_path)
    assert shifter.read_text().splitlines()[0].endswith(f" at {TT}, {PAIR}")
    iso = verilog.write_cell(ISO, [TT, PAIR], kits=kits, tables={TT: CASES / "tables_tt_isobufsrc_1.json"},
                             out_dir=tmp_path)
    assert iso.read_text().splitlines()[0].endswith(f"{ISO} at {TT}")

    # a corner that holds the cell must have its tables
    with pytest.raises(EgrisError, match=rf"tables/{PAIR}/{SHIFTER}\.json: tables of {SHIFTER} at {PAIR} not found"):
        verilog.write_cell(SHIFTER, [TT, PAIR], kits=kits, tables={TT: tables[TT]}, out_dir=tmp_path)


# missing and garbled tables

@pytest.fixture
def stored_build(typical_build, tmp_path, monkeypatch):
    """A build folder with the fixture's tt kit facts and the test tables of two cells."""
    build = tmp_path / "build"
    shutil.copytree(typical_build / "kit", build / "kit")
    (build / "tables" / TT).mkdir(parents=True)
    for cell, name in ((ISO, "tables_tt_isobufsrc_1.json"), (INV, "tables_tt_clkinvkapwr_2.json")):
        shutil.copy(CASES / name, build / "tables" / TT / f"{cell}.json")
    monkeypatch.setattr(paths, "BUILD", build)
    return build


def truncated(text):
    return text[:len(text) // 2]


def short_row(text):
    data = json.loads(text)
    data["arcs"][0]["cell_rise"][1] = data["arcs"][0]["cell_rise"][1][:-1]
    return json.dumps(data)


def text_value(text):
    data = json.loads(text)
    data["arcs"][1]["cell_fall"][0][0] = "0.1"
    return json.dumps(data)


def no_arcs(text):
    data = json.loads(text)
    del data["arcs"]
    return json.dumps(data)


@pytest.mark.parametrize("garble, match", [
    (None, r"tables of .* not found"),
    (truncated, "is not valid JSON"),
    (short_row, r"arc A to X cell_rise row 1: needs 4 values"),
    (text_value, r"arc SLEEP to X cell_fall row 0: '0\.1' is not a finite number"),
    (no_arcs, r"missing or malformed entry \(KeyError: 'arcs'\)"),
], ids=["missing", "truncated", "short row", "text value", "no arcs"])
def test_a_missing_or_garbled_table_file_fails_and_leaves_no_model(stored_build, garble, match, capsys):
    written, failed = verilog.write([ISO, INV], [TT])
    assert not failed and [path.name for path in written] == [f"{ISO}.v", f"{INV}.v"]

    table = stored_build / "tables" / TT / f"{ISO}.json"
    if garble is None:
        table.unlink()
    else:
        table.write_text(garble(table.read_text()))
    written, failed = verilog.write([ISO, INV], [TT])
    assert [path.name for path in written] == [f"{INV}.v"]
    assert [cell for cell, _ in failed] == [ISO]
    assert re.search(match, failed[0][1]), failed[0][1]
    assert not verilog.verilog_path(ISO).exists()

    assert cli.main(["verilog", "--corners", TT, "--cells", ISO, INV]) == 2
    out, err = capsys.readouterr()
    assert out.strip() == str(stored_build / "verilog" / f"{INV}.v")
    assert "egris: error: 1 of 2 cells have no Verilog model" in err and str(table) in err


# every cell of the configuration

@pytest.fixture(scope="module")
def every_cell(tmp_path_factory, kit_facts):
    """Each configured cell's model and Liberty at tt, from the kit stage's facts and the made-up tables
    of the test cases."""
    folder = tmp_path_factory.mktemp("verilog")
    facts = kit_facts(TT)
    written = {}
    for cell in CELLS:
        tables = borrowed_tables(facts["cells"][cell], cell, TT)
        model = verilog.write_cell(cell, [TT], kits={TT: facts}, tables={TT: tables}, out_dir=folder / "verilog")
        written[cell] = model, liberty.write_cell(TT, cell, kit=facts, tables=tables, out_dir=folder / "lib")
    return folder, facts, written


BENCH = """\
`timescale 1ns/1ps
module bench;
  reg {inputs};
  wire {outputs};
  integer state;
  {cell} dut ({connections});
  initial begin
    for (state = 0; state < {count}; state = state + 1) begin
{assignments}
      #20 $display("STATE{formats}", {shown});
    end
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("cell", CELLS)
def test_the_function_equals_liberty_on_every_input_state(every_cell, cell):
    folder, facts, written = every_cell
    pins = facts["cells"][cell]["pins"]
    inputs = [name for name, info in pins if info["direction"] == "input"]
    outputs = [(name, info["function"]) for name, info in pins if info["direction"] == "output"]
    names = inputs + [name for name, _ in outputs]
    bench = BENCH.format(
        inputs=", ".join(inputs), outputs=", ".join(name for name, _ in outputs), cell=cell, count=2 ** len(inputs),
        connections=", ".join(f".{name}({name})" for name in names),
        assignments="\n".join(f"      {name} = state[{position}];" for position, name in enumerate(inputs)),
        formats=" %b" * len(names), shown=", ".join(names))
    (folder / f"bench_{cell}.v").write_text(bench)
    compiled = icarus(folder, "-gspecify", "-o", f"bench_{cell}.vvp", f"bench_{cell}.v", str(written[cell][0]))
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", f"bench_{cell}.vvp"], cwd=folder, capture_output=True, text=True, timeout=120)
    rows = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("STATE ")]

    assert len(rows) == 2 ** len(inputs)
    seen = set()
    for row in rows:
        state = {name: level == "1" for name, level in zip(inputs, row)}
        seen.add(tuple(state.values()))
        for (name, function), level in zip(outputs, row[len(inputs):]):
            assert level == str(int(logic.evaluate(logic.parse(function), state))), f"{cell} {name} at {row}"
    assert len(seen) == 2 ** len(inputs)


@pytest.mark.parametrize("cell", CELLS)
def test_ports_follow_the_kit_and_supplies_are_only_the_pg_pins(every_cell, cell, tmp_path):
    folder, facts, written = every_cell
    path = written[cell][0]
    ports = facts["cells"][cell]["ports"]
    supplies = [name for name, _ in facts["cells"][cell]["pg_pins"]]
    directions = {name: info["direction"] for name, info in facts["cells"][cell]["pins"]}

    powered = port_list(path, tmp_path, "-DUSE_POWER_PINS")
    plain = port_list(path, tmp_path)
    assert [name for _, name in powered] == [name for name, _ in ports]
    assert [name for _, name in plain] == [name for name, _ in ports if name not in supplies]
    assert {name for _, name in powered} - {name for _, name in plain} == set(supplies)
    assert all(direction == directions.get(name, "input") for direction, name in powered)

    # a supply is named nowhere but in the USE_POWER_PINS branches
    powered = False
    for line in path.read_text().splitlines():
        if line == "`ifdef USE_POWER_PINS":
            powered = True
        elif line in ("`else", "`endif"):
            powered = False
        elif not powered:
            assert not set(re.findall(r"\w+", line)) & set(supplies), line


@pytest.mark.parametrize("cell", CELLS)
def test_one_path_per_liberty_arc_with_its_sense_and_sdf_cond(every_cell, cell):
    _, _, written = every_cell
    path, lib = written[cell]
    group = parse_liberty(lib.read_text()).get_group("cell", cell)
    arcs = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            condition = timing["sdf_cond"].value if "sdf_cond" in timing else None
            arcs[(timing["related_pin"].value, pin.args[0].value, condition)] = timing["timing_sense"].value
    assert {key: SENSES[arrow] for key, (arrow, _, _) in paths_of(path).items()} == arcs
    text = path.read_text()
    assert text.count("=> ") == len(arcs)


def test_the_select_paths_of_mux2_4_carry_their_sdf_cond(every_cell):
    _, _, written = every_cell
    path, lib = written[MUX]
    group = parse_liberty(lib.read_text()).get_group("cell", MUX)
    conditions = {timing["sdf_cond"].value: timing["timing_sense"].value
                  for timing in group.get_group("pin", "X").get_groups("timing") if timing["related_pin"].value == "S"}
    assert conditions == {"A0 == 1'b0 && A1 == 1'b1": "positive_unate", "A0 == 1'b1 && A1 == 1'b0": "negative_unate"}
    select = {key[2]: arrow for key, (arrow, _, _) in paths_of(path).items() if key[0] == "S"}
    assert select == {"A0 == 1'b0 && A1 == 1'b1": "+=>", "A0 == 1'b1 && A1 == 1'b0": "-=>"}
    assert "    if (A0 == 1'b1 && A1 == 1'b0) (S -=> X) = (" in path.read_text()


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]], ids=["signal ports", "power pins"])
def test_icarus_compiles_every_written_and_committed_model_with_specify(every_cell, defines, tmp_path):
    _, _, written = every_cell
    files = [model for model, _ in written.values()] + sorted(SAMPLE.glob("*.v"))
    assert len(files) > len(CELLS)
    for path in files:
        run = icarus(tmp_path, "-gspecify", *defines, "-o", str(tmp_path / "model.vvp"), str(path))
        assert run.returncode == 0 and not run.stderr, f"{path}: {run.stderr}"


def test_a_function_that_differs_from_its_verilog_fails(monkeypatch):
    assert verilog.proved_expression("(A0&!S) | (A1&S)", ["A0", "A1", "S"], "mux") == "(A0 & ~S) | (A1 & S)"
    assert verilog.proved_expression("!(A^B) + 0", ["A", "B"], "cell") == "~(A ^ B) | 1'b0"
    monkeypatch.setitem(verilog.OPERATORS, "xor", "&")
    with pytest.raises(EgrisError, match=r"^cell: the Verilog expression '~\(A & B\)' differs from the function"):
        verilog.proved_expression("!(A^B)", ["A", "B"], "cell")


# the committed sample

def test_sample_agrees_with_a_build_from_the_typical_tables(tmp_path):
    """Every line of each committed model but its corner list and delays equals a fresh build at tt from
    build/, and each delay lies within its tt table's range. The delays at every CI corner are held equal
    to build/verilog by signoff's rebuilt check, since the tests run before make ci writes ss and ff."""
    tables = paths.BUILD / "tables"
    assert tables.is_dir(), f"{tables} is missing; make lib writes the typical tables that this test reads"
    committed = sorted(SAMPLE.glob("*.v"))
    assert sorted(path.stem for path in committed) == sorted(CELLS)

    for path in committed:
        cell = path.stem
        held = verilog.held_corners(cell, CI_CORNERS)
        fresh = verilog.write_cell(cell, [TT], out_dir=tmp_path)
        old, new = path.read_text().splitlines(), fresh.read_text().splitlines()
        assert old[0] == f"// generated by egris verilog from the tables of {cell} at {', '.join(held)}"
        assert [PATH.sub("", line) for line in old[1:]] == [PATH.sub("", line) for line in new[1:]], cell
        assert {key: arrow for key, (arrow, _, _) in paths_of(path).items()} == \
            {key: arrow for key, (arrow, _, _) in paths_of(fresh).items()}

        typical = liberty.cell_tables(TT, cell)
        inputs = typical[2]["inputs"]
        for arc in typical[3]["arcs"]:
            condition = logic.sdf_condition(arc["when"], inputs) if arc["when"] is not None else None
            _, rise, fall = paths_of(path)[(arc["related_pin"], arc["pin"], condition)]
            for delay, kind in ((rise, "cell_rise"), (fall, "cell_fall")):
                low, high = verilog.table_range(arc[kind])
                assert low - 1e-9 <= delay <= high + 1e-9, f"{cell} {arc['related_pin']} {kind}: {delay} ns"
