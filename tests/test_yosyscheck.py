import pytest

from egris import paths, yosyscheck
from egris.errors import EgrisError

ROOT = paths.ROOT
TYPICAL = ROOT / "lib" / "egris__tt_025C_1v80.lib"
PAIR = ROOT / "lib" / "egris__tt_025C_1v80_lowlv1v20.lib"
NAND = "sky130_fd_sc_hd__nand2_1"
ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_1"


def committed_model(cell):
    return ROOT / "verilog" / f"{cell}.v"


# log and netlist readers

def test_warnings_and_errors_are_found_in_a_log():
    assert yosyscheck.warnings("3. Executing ABC pass.\nRemoved 0 unused cells.\n") == []
    assert yosyscheck.warnings("Warning: Identifier `\\y' is implicitly declared.\n") == [
        "Warning: Identifier `\\y' is implicitly declared."]
    assert yosyscheck.warnings("ERROR: Module `x' not found!\n") == ["ERROR: Module `x' not found!"]
    assert yosyscheck.warnings("ABC: Warnings: genlib library reader cannot detect the buffer gate.\n") == [
        "ABC: Warnings: genlib library reader cannot detect the buffer gate."]


def test_mapped_cells_are_counted():
    text = (f"module t(a, y);\n  {NAND} _1_ (\n    .A(a),\n    .B(a),\n    .Y(y)\n  );\n"
            f"  {NAND} _2_ (.A(a), .B(a), .Y(y));\n  sky130_fd_sc_hd__inv_2 _3_ (.A(a), .Y(y));\nendmodule\n")
    assert yosyscheck.mapped_cells(text) == {NAND: 2, "sky130_fd_sc_hd__inv_2": 1}


def test_the_low_power_cells_are_kept_out():
    cells = [NAND, ISO, "sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__mux2_4"]
    assert yosyscheck.excluded(cells) == ["sky130_fd_sc_hd__lpflow_clkinvkapwr_2", ISO]


@pytest.mark.parametrize("counts, words", [
    ({}, "holds no library cell"),
    ({NAND: 3, "sky130_fd_sc_hd__xor2_1": 1}, "uses sky130_fd_sc_hd__xor2_1, which the library lacks"),
    ({NAND: 3, ISO: 1}, f"uses {ISO}, which synthesis must not use"),
])
def test_a_mapped_netlist_that_is_not_clean_fails(counts, words):
    with pytest.raises(EgrisError, match=words):
        yosyscheck.judge_mapped(counts, [NAND, ISO], [ISO], "lib")


def test_a_clean_mapped_netlist_passes():
    yosyscheck.judge_mapped({NAND: 3}, [NAND, ISO], [ISO], "lib")


def test_a_yosys_warning_fails(tmp_path):
    (tmp_path / "loose.v").write_text("module loose(input a, output b);\n  assign y = a;\n  assign b = a;\nendmodule\n")
    with pytest.raises(EgrisError, match="implicitly declared"):
        yosyscheck.yosys("read_verilog loose.v\n", tmp_path, "loose")


def test_a_yosys_error_fails(tmp_path):
    with pytest.raises(EgrisError, match="yosys exited with"):
        yosyscheck.yosys("read_verilog missing.v\n", tmp_path, "missing")


# runs on the committed samples

def test_the_small_design_maps_onto_the_typical_sample_and_is_proved_equal(tmp_path):
    counts = yosyscheck.check_library(TYPICAL, tmp_path, models=committed_model)
    assert counts and not set(counts) & set(yosyscheck.excluded(yosyscheck.library_cells(TYPICAL)))


def test_a_wrong_model_fails_the_proof(tmp_path):
    models = tmp_path / "models"
    models.mkdir()

    # each model as written, except nand2_1, which is made an and
    def model(cell):
        path = models / f"{cell}.v"
        if not path.is_file():
            text = committed_model(cell).read_text()
            if cell == NAND:
                text = yosyscheck.re.sub(r"assign\s+Y\s*=.*;", "assign Y = A & B;", text)
                assert "assign Y = A & B;" in text
            path.write_text(text)
        return path

    with pytest.raises(EgrisError, match="equiv"):
        yosyscheck.check_library(TYPICAL, tmp_path / "run", models=model)


def test_a_missing_model_fails(tmp_path):
    with pytest.raises(EgrisError, match="no Verilog model"):
        yosyscheck.check_library(TYPICAL, tmp_path, models=lambda cell: tmp_path / "none" / f"{cell}.v")


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(EgrisError, match="not found"):
        yosyscheck.check_library(tmp_path / "none.lib", tmp_path)
    with pytest.raises(EgrisError, match="not found"):
        yosyscheck.check_shifter(tmp_path / "none.lib", tmp_path)


def test_the_shifter_design_reads_with_the_pair_sample(tmp_path):
    assert yosyscheck.check_shifter(PAIR, tmp_path) == {yosyscheck.SHIFTER: 1}


def test_a_library_without_the_shifter_fails(tmp_path):
    library = tmp_path / "one.lib"
    library.write_text('library (one) {\n  cell ("sky130_fd_sc_hd__inv_2") {\n    area : 1;\n  }\n}\n')
    with pytest.raises(EgrisError, match="no sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"):
        yosyscheck.check_shifter(library, tmp_path / "run")


def test_the_check_fails_without_a_buffer(tmp_path, monkeypatch):
    keep_out = yosyscheck.excluded
    monkeypatch.setattr(yosyscheck, "excluded", lambda cells: keep_out(cells) + ["sky130_fd_sc_hd__buf_2"])
    with pytest.raises(EgrisError, match="cannot detect the buffer gate"):
        yosyscheck.check_library(TYPICAL, tmp_path, models=committed_model)
