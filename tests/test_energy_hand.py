"""Internal energy and pin capacitance at one point against a hand-written deck and a numpy sum."""
import subprocess

import numpy
import pytest

from egris import characterise, jobs, paths

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
SLEW = 0.1       # ns
SMALL = 0.0005   # pF
LARGE = 0.4      # pF

HAND = """* hand deck: {name}
.lib "{models}" tt
.include "{netlist}"
.temp 25
.option gmin=1e-15 method=gear
vkapwr KAPWR 0 1.8
vvpwr VPWR 0 1.8
vvpb VPB 0 1.8
vvnb VNB 0 0
vvgnd VGND 0 0
vin A 0 pwl(0 {start} 50p {start} {end_time} {end})
xdut A KAPWR VGND VNB VPB VPWR Y {cell}
cload Y 0 {load}p
.control
set num_threads=1
tran 1p {stop}n 0 1p
wrdata {name}.txt v(y) i(vkapwr) i(vvpwr) i(vvpb) i(vin)
.endc
.end
"""


def hand_run(folder, name, rising_input, load, stop_ns):
    ramp = SLEW / 0.6e9
    start, end = (0, 1.8) if rising_input else (1.8, 0)
    deck = HAND.format(name=name, models=paths.model_library(), netlist=paths.BUILD / "netlists" / f"{CELL}.spice",
                       start=start, end=end, end_time=50e-12 + ramp, cell=CELL, load=load, stop=stop_ns)
    (folder / f"{name}.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, check=True, capture_output=True)
    data = numpy.loadtxt(folder / f"{name}.txt")
    time = data[:, 0]
    v_out = data[:, 1]
    currents = data[:, 3:10:2]   # kapwr, vpwr, vpb, input
    supplies = currents[:, :3]
    power = -(supplies * 1.8).sum(axis=1)
    energy = numpy.trapezoid(power, time) - power[0] * time[-1]
    input_charge = -numpy.trapezoid(currents[:, 3], time)
    return energy, v_out[-1] - v_out[0], input_charge


@pytest.fixture(scope="module")
def egris_point(typical_build, tmp_path_factory):
    original = paths.BUILD
    paths.BUILD = typical_build
    try:
        grid = {"slew": [SLEW, 1.0], "load": [SMALL, LARGE]}
        task, (kit, meta, _) = characterise.session_task(CELL, "tt_025C_1v80", [("hand", [SLEW], [SMALL, LARGE])],
                                                         grid=grid)
        points = jobs.run_sessions([task], jobs=1)[0]
        arcs, _, capacitance = characterise.assemble(kit, CELL, meta, points, "hand")
        folder = tmp_path_factory.mktemp("hand")
        rise = hand_run(folder, "rise", False, LARGE, 40)
        fall = hand_run(folder, "fall", True, LARGE, 40)
        small = hand_run(folder, "small", True, SMALL, 2)
    finally:
        paths.BUILD = original
    return arcs[0], capacitance["A"], rise, fall, small


def test_rising_output_energy_against_a_hand_sum(egris_point):
    arc, _, rise, _, _ = egris_point
    energy, output_rise, _ = rise
    hand = (energy - LARGE * 1e-12 * 1.8 * output_rise) * 1e12
    assert arc["rise_power"][0][1] == pytest.approx(hand, rel=0.02, abs=0.0005)
    # a swapped edge or a factor of 2 is far outside that
    assert abs(arc["fall_power"][0][1] - hand) > 0.005
    assert abs(2 * arc["rise_power"][0][1] - hand) > 0.005


def test_falling_output_energy_against_a_hand_sum(egris_point):
    arc, _, _, fall, _ = egris_point
    energy, output_rise, _ = fall
    assert output_rise < -1.7
    assert arc["fall_power"][0][1] == pytest.approx(energy * 1e12, rel=0.02, abs=0.0005)


def test_rise_capacitance_against_a_hand_sum(egris_point):
    _, capacitance, _, _, small = egris_point
    _, _, charge = small
    assert capacitance["rise"] == pytest.approx(charge / 1.8 * 1e12, rel=0.02)
