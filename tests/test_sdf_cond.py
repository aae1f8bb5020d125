import shutil
import subprocess
from pathlib import Path

from liberty.parser import parse_liberty

from egris import liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MUX = "sky130_fd_sc_hd__mux2_4"

# the specify block gives 1 ns everywhere, so an annotated 0.321 ns can only come from the SDF
MODEL = """\
`timescale 1ns/1ps
module mux (input A0, input A1, input S, output X);
  assign X = S ? A1 : A0;
  specify
    (A0 => X) = (1.0, 1.0);
    (A1 => X) = (1.0, 1.0);
{conditional}
  endspecify
endmodule

module bench;
  reg A0 = 0, A1 = 0, S = 0;
  wire X;
  real start;
  mux dut (.A0(A0), .A1(A1), .S(S), .X(X));
  initial begin
    $sdf_annotate("cell.sdf", bench);
    #10 start = $realtime;
    A0 = 1;
    @(X) $display("A0 to X %0.3f", $realtime - start);
    $finish;
  end
endmodule
"""

SDF = """\
(DELAYFILE
(SDFVERSION "3.0")
(DESIGN "bench")
(TIMESCALE 1ns)
(CELL (CELLTYPE "mux") (INSTANCE dut)
 (DELAY (ABSOLUTE
{conditional}
  (IOPATH A0 X (0.321:0.321:0.321) (0.321:0.321:0.321))
 ))
)
)
"""


def text(value):
    return value.value if hasattr(value, "value") else value


def select_conditions(tmp_path):
    path = liberty.write_cell("tt_025C_1v80", MUX, kit=CASES / "kit_tt_mux2.json",
                              tables=CASES / "tables_tt_mux2_4.json", out_dir=tmp_path)
    cell = parse_liberty(path.read_text()).get_group("cell", MUX)
    return {text(timing["when"]): text(timing["sdf_cond"])
            for timing in cell.get_group("pin", "X").get_groups("timing") if text(timing["related_pin"]) == "S"}


def icarus(folder, specify_conditions, sdf_conditions):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    conditional = "\n".join(f"    if ({condition}) (S => X) = (1.0, 1.0);" for condition in specify_conditions)
    (folder / "bench.v").write_text(MODEL.format(conditional=conditional))
    entries = "\n".join(f"  (COND {condition} (IOPATH S X (0.2:0.2:0.2) (0.2:0.2:0.2)))" for condition in sdf_conditions)
    (folder / "cell.sdf").write_text(SDF.format(conditional=entries))
    subprocess.run(["iverilog", "-gspecify", "-o", "bench.vvp", "bench.v"], cwd=folder, check=True,
                   capture_output=True, text=True, timeout=60)
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_select_conditions_are_verilog_that_icarus_reads(tmp_path):
    conditions = select_conditions(tmp_path)
    assert conditions == {"A0&!A1": "A0 == 1'b1 && A1 == 1'b0", "!A0&A1": "A0 == 1'b0 && A1 == 1'b1"}

    # Icarus parses COND and leaves its delay alone, but the rest of the file must still be annotated
    out = icarus(tmp_path, conditions.values(), conditions.values())
    assert "SDF ERROR" not in out
    assert "A0 to X 0.321" in out


def test_a_liberty_condition_in_the_sdf_stops_icarus(tmp_path):
    conditions = select_conditions(tmp_path)
    out = icarus(tmp_path, conditions.values(), conditions.keys())
    assert "SDF ERROR" in out
    assert "A0 to X 1.000" in out
