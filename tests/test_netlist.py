import pytest

from egris import netlist, paths
from egris.errors import EgrisError
from egris.kit import cdl_subckts

INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOLATION = "sky130_fd_sc_hd__lpflow_isobufsrc_1"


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
