"""Internal energy and pin capacitance at one point against a hand-written deck and a numpy sum."""
import contextlib
import subprocess

import numpy
import pytest

from egris import characterise, jobs, paths

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOLATION = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
SLEW = 0.1       # ns
SMALL = 0.0005   # pF
LARGE = 0.4      # pF, near the largest load of clkinvkapwr_2
ISOLATION_LARGE = 0.08   # pF, near the largest load of isobufsrc_1

# supplies and side inputs of each cell; A is the driven input
BENCH = {
    CELL: {"supplies": ["KAPWR", "VPWR", "VPB"], "grounds": ["VNB", "VGND"], "side": {},
           "ports": "A KAPWR VGND VNB VPB VPWR Y", "output": "Y"},
    ISOLATION: {"supplies": ["VPWR", "VPB"], "grounds": ["VNB", "VGND"], "side": {"SLEEP": 0},
                "ports": "A SLEEP VGND VNB VPB VPWR X", "output": "X"},
}

HAND = """* hand deck: {name}
.lib "{models}" tt
.include "{netlist}"
.temp 25
.option gmin=1e-15 method=gear
{sources}
vin A 0 pwl(0 {start} 50p {start} {end_time} {end})
xdut {ports} {cell}
cload {output} 0 {load}p
.control
set num_threads=1
tran 1p {stop}n 0 1p
wrdata {name}.txt v({output}) {currents} i(vin)
.endc
.end
"""


def hand_run(folder, cell, name, rising_input, load, stop_ns):
    bench = BENCH[cell]
    ramp = SLEW / 0.6e9
    start, end = (0, 1.8) if rising_input else (1.8, 0)
    sources = [f"v{pin} {pin} 0 1.8" for pin in bench["supplies"]]
    sources += [f"v{pin} {pin} 0 0" for pin in bench["grounds"]]
    sources += [f"v{pin} {pin} 0 {1.8 * level}" for pin, level in bench["side"].items()]
    deck = HAND.format(name=name, models=paths.model_library(), netlist=paths.BUILD / "netlists" / f"{cell}.spice",
                       sources="\n".join(sources), start=start, end=end, end_time=50e-12 + ramp,
                       ports=bench["ports"], cell=cell, output=bench["output"], load=load, stop=stop_ns,
                       currents=" ".join(f"i(v{pin})" for pin in bench["supplies"]))
    (folder / f"{name}.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, check=True, capture_output=True)
    data = numpy.loadtxt(folder / f"{name}.txt")
    time = data[:, 0]
    v_out = data[:, 1]
    # wrdata writes a time column before every vector
    currents = data[:, 3::2]
    supplies = currents[:, :len(bench["supplies"])]
    power = -(supplies * 1.8).sum(axis=1)
    energy = numpy.trapezoid(power, time) - power[0] * time[-1]
    # the input's charge over its own edge; the ramp's corners are breakpoints, so both are time points
    edge = (time >= 50e-12 - 1e-15) & (time <= 50e-12 + ramp + 1e-15)
    input_charge = -numpy.trapezoid(currents[edge, -1], time[edge])
    return energy, v_out[-1] - v_out[0], input_charge


@contextlib.contextmanager
def built(build):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(paths, "BUILD", build)
        yield


def egris_tables(cell, large):
    grid = {"slew": [SLEW, 1.0], "load": [SMALL, large]}
    task, (kit, meta, _) = characterise.session_task(cell, "tt_025C_1v80", [("hand", [SLEW], [SMALL, large])],
                                                     grid=grid)
    points = jobs.run_sessions([task], jobs=1)[0]
    return characterise.assemble(kit, cell, meta, points, "hand")


def hand_point(build, folder, cell, large, stop_ns, inverting):
    """A's arc and capacitance from egris, the hand runs of both output edges at the large load, and of
    both input edges at the small one."""
    with built(build):
        arcs, _, capacitance = egris_tables(cell, large)
        rise = hand_run(folder, cell, "rise", not inverting, large, stop_ns)
        fall = hand_run(folder, cell, "fall", inverting, large, stop_ns)
        small = tuple(hand_run(folder, cell, f"small_{edge}", edge == "rise", SMALL, 2) for edge in ("rise", "fall"))
    arc = next(arc for arc in arcs if arc["related_pin"] == "A")
    return arc, capacitance["A"], rise, fall, small


@pytest.fixture(scope="module")
def egris_point(typical_build, tmp_path_factory):
    return hand_point(typical_build, tmp_path_factory.mktemp("hand"), CELL, LARGE, 40, True)


@pytest.fixture(scope="module")
def isolation_point(typical_build, tmp_path_factory):
    return hand_point(typical_build, tmp_path_factory.mktemp("hand_isolation"), ISOLATION, ISOLATION_LARGE, 20, False)


def test_isolation_cell_energy_against_a_hand_sum(isolation_point):
    arc, _, rise, fall, _ = isolation_point
    energy, output_rise, _ = rise
    assert output_rise > 1.7
    hand_rise = (energy - ISOLATION_LARGE * 1e-12 * 1.8 * output_rise) * 1e12
    assert arc["rise_power"][0][1] == pytest.approx(hand_rise, rel=0.02, abs=0.0005)
    assert arc["fall_power"][0][1] == pytest.approx(fall[0] * 1e12, rel=0.02, abs=0.0005)
    # the two edges differ by far more than the tolerance, so a swap cannot pass
    assert abs(arc["rise_power"][0][1] - arc["fall_power"][0][1]) > 0.001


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


def hand_capacitance(small):
    small_rise, small_fall = small
    return small_rise[2] / 1.8 * 1e12, -small_fall[2] / 1.8 * 1e12


def test_rise_and_fall_capacitance_against_a_hand_sum(egris_point):
    _, capacitance, _, _, small = egris_point
    hand_rise, hand_fall = hand_capacitance(small)
    assert capacitance["rise"] == pytest.approx(hand_rise, rel=0.02)
    assert capacitance["fall"] == pytest.approx(hand_fall, rel=0.02)


def test_isolation_cell_capacitance_of_each_edge_against_a_hand_sum(isolation_point):
    _, capacitance, _, _, small = isolation_point
    hand_rise, hand_fall = hand_capacitance(small)
    assert capacitance["rise"] == pytest.approx(hand_rise, rel=0.02)
    assert capacitance["fall"] == pytest.approx(hand_fall, rel=0.02)
    # A's edges differ by more than twice the tolerance, so a swapped edge fails
    assert abs(hand_rise - hand_fall) > 0.04 * hand_rise
