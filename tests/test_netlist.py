import json
import re
import subprocess

import pytest

from egris import netlist, paths
from egris.errors import EgrisError
from egris.kit import cdl_subckts

INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOLATION = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
CASES = paths.ROOT / "tests" / "cases"


def kit_spice(cell):
    return netlist.spice_subckt(paths.kit_spice().read_text(), cell, paths.kit_spice())


def kit_cdl(cell):
    text = paths.kit_cdl().read_text()
    start = text.index(f".SUBCKT {cell} ")
    return text[start:text.index(".ENDS", start)] + f".ENDS {cell}\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def changed(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def fails(tmp_path, cell, match, **sources):
    with pytest.raises(EgrisError, match=match) as error:
        netlist.build_netlist(cell, build_dir=tmp_path / "build", **sources)
    assert not (tmp_path / "build" / "netlists").exists()
    return str(error.value)


@pytest.mark.parametrize("cell", [INVERTER, ISOLATION])
def test_kit_netlist_matches(tmp_path, cell):
    out = netlist.build_netlist(cell, build_dir=tmp_path)
    assert out == tmp_path / "netlists" / f"{cell}.spice"
    text = out.read_text()
    assert text.startswith(f".subckt {cell} ") and text.endswith("\n.ends\n")
    assert text in paths.kit_spice().read_text()
    assert "Final result: Circuits match uniquely." in (tmp_path / "netgen" / cell / "lvs.log").read_text()


def test_parallel_devices_against_multiplier(tmp_path):
    # three parallel pfets in the SPICE against m=3 in the CDL
    assert kit_spice(INVERTER).count("sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u") == 3
    assert " m=3 w=1.0 l=0.15 " in kit_cdl(INVERTER)
    cdl = write(tmp_path, "kit.cdl", changed(kit_cdl(INVERTER), " m=3 w=1.0", " m=2 w=1.0"))
    message = fails(tmp_path, INVERTER, "does not match the kit CDL", cdl_path=cdl)
    assert "lvs.log" in message


@pytest.mark.parametrize("cell", [INVERTER, ISOLATION])
def test_length_doubled(tmp_path, cell):
    spice = write(tmp_path, "cell.spice", changed(kit_spice(cell), "l=150000u", "l=300000u"))
    message = fails(tmp_path, cell, "does not match the kit CDL", spice_path=spice)
    assert str(tmp_path / "build" / "netgen" / cell / "lvs.log") in message
    assert "property errors" in (tmp_path / "build" / "netgen" / cell / "lvs.log").read_text()


def test_width_just_off(tmp_path):
    spice = write(tmp_path, "cell.spice", changed(kit_spice(ISOLATION), "w=650000u", "w=650001u"))
    fails(tmp_path, ISOLATION, "does not match the kit CDL", spice_path=spice)


def test_nets_swapped(tmp_path):
    text = changed(kit_spice(ISOLATION), "X3 a_74_47# A VGND", "X3 A a_74_47# VGND")
    spice = write(tmp_path, "cell.spice", text)
    fails(tmp_path, ISOLATION, "does not match the kit CDL", spice_path=spice)


def test_inverter_nets_swapped(tmp_path):
    text = changed(kit_spice(INVERTER), "X3 VGND A Y VNB", "X3 VGND Y A VNB")
    spice = write(tmp_path, "cell.spice", text)
    fails(tmp_path, INVERTER, "does not match the kit CDL", spice_path=spice)


def test_report_with_a_bad_net_under_a_passing_log(tmp_path):
    # the log and report of a matching run, given net A from the report of the X3 swap in test_nets_swapped
    log = CASES / "netgen_log_isobufsrc_1_match.txt"
    report = CASES / "netgen_report_isobufsrc_1_one_bad_net.json"
    finished = subprocess.CompletedProcess(["netgen"], 0)
    assert log.read_text().splitlines()[-2] == "Final result: Circuits match uniquely."
    with pytest.raises(EgrisError, match=re.escape(f"netlist {ISOLATION} does not match the kit CDL; see {log}") + "$"):
        netlist.check_match(tmp_path, ISOLATION, finished, log, report)

    data = json.loads(report.read_text())
    assert [len(side) for group in data[-1]["badnets"] for side in group] == [1, 1]
    data[-1]["badnets"] = []
    clean = write(tmp_path, "lvs.json", json.dumps(data))
    netlist.check_match(tmp_path, ISOLATION, finished, log, clean)


@pytest.mark.parametrize("field, entry", [
    ("badelements", [[["XMI4", "sky130_fd_pr__nfet_01v8"]], []]),
    ("properties", [[["XMI4", "l", 0.15]], [["XMI4", "l", 0.3]]]),
])
def test_report_with_a_bad_element_or_property_under_a_passing_log(tmp_path, field, entry):
    # the clean report of the case above, given one entry of another kind of mismatch
    log = CASES / "netgen_log_isobufsrc_1_match.txt"
    data = json.loads((CASES / "netgen_report_isobufsrc_1_one_bad_net.json").read_text())
    data[-1]["badnets"] = []
    data[-1][field] = entry
    report = write(tmp_path, "lvs.json", json.dumps(data))
    finished = subprocess.CompletedProcess(["netgen"], 0)
    with pytest.raises(EgrisError, match="does not match the kit CDL"):
        netlist.check_match(tmp_path, ISOLATION, finished, log, report)


def test_port_order(tmp_path):
    header = f".subckt {ISOLATION} A SLEEP VGND VNB VPB VPWR X"
    spice = write(tmp_path, "cell.spice", changed(kit_spice(ISOLATION), header, header.replace("A SLEEP", "SLEEP A")))
    fails(tmp_path, ISOLATION, "port order", spice_path=spice)


def test_cell_missing_from_spice(tmp_path):
    spice = write(tmp_path, "cell.spice", kit_spice(INVERTER))
    fails(tmp_path, ISOLATION, "expected one .subckt", spice_path=spice)


def test_cdl_missing_file(tmp_path):
    fails(tmp_path, INVERTER, "nokit.*not found", cdl_path=tmp_path / "nokit" / "sky130_fd_sc_hd.cdl")


def test_cdl_line_not_a_transistor(tmp_path):
    text = changed(kit_cdl(INVERTER), "MMIN0 ", "R1 Y VGND 1k\nMMIN0 ")
    fails(tmp_path, INVERTER, "not a transistor", cdl_path=write(tmp_path, "kit.cdl", text))


def test_cdl_mult(tmp_path):
    text = changed(kit_cdl(INVERTER), "m=2 w=0.42 l=0.15 mult=1", "m=2 w=0.42 l=0.15 mult=2")
    fails(tmp_path, INVERTER, "mult other than 1", cdl_path=write(tmp_path, "kit.cdl", text))


def test_cdl_unknown_parameter(tmp_path):
    text = changed(kit_cdl(INVERTER), "m=2 w=0.42 l=0.15", "m=2 w=0.42 l=0.15 nf=2")
    fails(tmp_path, INVERTER, "no other parameter than m", cdl_path=write(tmp_path, "kit.cdl", text))


def test_cdl_rewrite():
    lines = cdl_subckts(kit_cdl(INVERTER), "kit")[INVERTER]
    assert netlist.cdl_as_calls(lines, INVERTER, "kit").splitlines()[1:] == [
        "XMMIN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.42 l=0.15",
        "XMMIP0 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt m=3 w=1.0 l=0.15",
        f".ends {INVERTER}"]


def test_netgen_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    fails(tmp_path, INVERTER, "netgen is not on PATH")


def test_netgen_silent(tmp_path, monkeypatch):
    # a passing log from an earlier run must not count for a netgen that writes nothing
    netlist.build_netlist(INVERTER, build_dir=tmp_path / "earlier")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = write(bin_dir, "netgen", "#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_dir))
    earlier = tmp_path / "earlier" / "netgen" / INVERTER
    (tmp_path / "build" / "netgen").mkdir(parents=True)
    (tmp_path / "build" / "netgen" / INVERTER).mkdir()
    for name in ("lvs.log", "lvs.json"):
        (tmp_path / "build" / "netgen" / INVERTER / name).write_text((earlier / name).read_text())
    fails(tmp_path, INVERTER, "netgen stopped")


def test_netgen_fails(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = write(bin_dir, "netgen", "#!/bin/sh\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_dir))
    fails(tmp_path, INVERTER, r"exit 3")


def test_cdl_netlist_unknown_source(tmp_path, monkeypatch):
    monkeypatch.setattr(netlist.config, "cell", lambda name: {"name": name, "drive_kohm": 8, "netlist": "gds"})
    fails(tmp_path, INVERTER, "names netlist 'gds', not spice or cdl")


LEVEL_SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"

CONVERTED = [
    f".SUBCKT {LEVEL_SHIFTER} A LOWLVPWR VGND VNB VPB VPWR X",
    "XMI2 net72 cross1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.79 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
    "XMI3 cross1 net72 VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.79 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
    "XMI20 Ab A LOWLVPWR LOWLVPWR sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
    "XMI24 X net60 VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=4 w=1.0 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
    "XMI28 net60 cross1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.79 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
    "XMI5 cross1 Ab VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
    "XMI4 net72 A VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
    "XMI23 Ab A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
    "XMI25 X net60 VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
    "XMI29 net60 cross1 VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
    f".ends {LEVEL_SHIFTER}"]

DROPPED = ("topography=", "area=", "perim=")


def converted_with(monkeypatch, change):
    # the kit CDL is the reference as well, so a fault goes into its conversion alone
    convert = netlist.cdl_as_calls

    def faulty(lines, cell, where, **options):
        text = convert(lines, cell, where, **options)
        return change(text) if cell == LEVEL_SHIFTER else text

    monkeypatch.setattr(netlist, "cdl_as_calls", faulty)


def device_changed(text, name, old, new):
    line = next(line for line in text.splitlines() if line.startswith(f"{name} "))
    return changed(text, line, changed(line, old, new))


def matched_netlist(tmp_path):
    return (tmp_path / "build" / "netgen" / LEVEL_SHIFTER / "netlist.spice").read_text()


def test_level_shifter_from_cdl(tmp_path):
    out = netlist.build_netlist(LEVEL_SHIFTER, build_dir=tmp_path)
    assert out == tmp_path / "netlists" / f"{LEVEL_SHIFTER}.spice"
    text = out.read_text()
    assert text.splitlines() == CONVERTED and text.endswith("\n")
    assert all(key in kit_cdl(LEVEL_SHIFTER) for key in DROPPED)
    assert not any(key in text for key in DROPPED)
    log = (tmp_path / "netgen" / LEVEL_SHIFTER / "lvs.log").read_text()
    assert "Final result: Circuits match uniquely." in log
    assert "property errors" not in log.lower()


def test_level_shifter_input_pair_length_doubled(tmp_path, monkeypatch):
    def doubled(text):
        for name in ("XMI4", "XMI5"):
            text = device_changed(text, name, " l=0.15", " l=0.3")
        return text

    converted_with(monkeypatch, doubled)
    message = fails(tmp_path, LEVEL_SHIFTER, "does not match the kit CDL")
    log = tmp_path / "build" / "netgen" / LEVEL_SHIFTER / "lvs.log"
    assert str(log) in message
    assert "property errors" in log.read_text()
    assert "MMI4 net72 A VGND VNB nfet_01v8 m=4 w=0.65 l=0.3" in matched_netlist(tmp_path)
    assert "MMI5 cross1 Ab VGND VNB nfet_01v8 m=4 w=0.65 l=0.3" in matched_netlist(tmp_path)


def test_level_shifter_width_just_off(tmp_path, monkeypatch):
    converted_with(monkeypatch, lambda text: device_changed(text, "XMI25", " w=0.65 ", " w=0.651 "))
    fails(tmp_path, LEVEL_SHIFTER, "does not match the kit CDL")
    assert "property errors" in (tmp_path / "build" / "netgen" / LEVEL_SHIFTER / "lvs.log").read_text()


@pytest.mark.parametrize("old, new", [(" sa=0.265 ", " sa=5.0 "), (" sd=0.28", " sd=0.29"), (" mult=1 ", " mult=2 ")])
def test_level_shifter_stress_parameter_changed(tmp_path, monkeypatch, old, new):
    # the models read sa, sb, sd and mult, so the match holds them to the CDL as well
    converted_with(monkeypatch, lambda text: device_changed(text, "XMI4", old, new))
    message = fails(tmp_path, LEVEL_SHIFTER, "does not match the kit CDL")
    assert "Property errors were found" in message


def test_level_shifter_nets_swapped(tmp_path, monkeypatch):
    converted_with(monkeypatch, lambda text: changed(text, "XMI29 net60 cross1 VGND", "XMI29 cross1 net60 VGND"))
    fails(tmp_path, LEVEL_SHIFTER, "does not match the kit CDL")


def test_level_shifter_device_missing(tmp_path, monkeypatch):
    def dropped(text):
        line = next(line for line in text.splitlines() if line.startswith("XMI29 "))
        return changed(text, line + "\n", "")

    converted_with(monkeypatch, dropped)
    fails(tmp_path, LEVEL_SHIFTER, "does not match the kit CDL")
    assert "XMI29" not in matched_netlist(tmp_path) and "MMI29" not in matched_netlist(tmp_path)


GARBLED = ["XMI4 net72 A VGND",
           "XMI4 net72 A VGND VNB nfet_01v8 m=4 w=0.65 l=0.15",
           "XMI4 net72 A VGND sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15",
           "MMI4 net72 A VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15",
           "+ l=0.15"]


@pytest.mark.parametrize("line", GARBLED)
def test_garbled_call(line):
    text = "\n".join(CONVERTED[:7] + [line] + CONVERTED[8:]) + "\n"
    with pytest.raises(EgrisError, match=re.escape(f"converted: {LEVEL_SHIFTER} has a line that is not a "
                                                   f"transistor call: {line!r}")):
        netlist.calls_as_devices(text, LEVEL_SHIFTER, "converted")


def test_garbled_call_stops_the_build(tmp_path, monkeypatch):
    converted_with(monkeypatch,
                   lambda text: changed(text, "XMI4 net72 A VGND VNB sky130_fd_pr__nfet_01v8", "XMI4 net72 A VGND"))
    fails(tmp_path, LEVEL_SHIFTER, "not a transistor call: 'XMI4 net72 A VGND m=4 w=0.65 l=0.15 mult=1 ")
    assert not (tmp_path / "build" / "netgen").exists()
