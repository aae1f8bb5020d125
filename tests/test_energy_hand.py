"""Internal energy and pin capacitance at one point against a hand-written deck and a numpy sum."""
import contextlib

import numpy
import pytest

from egris import characterise, config, decks, jobs, kit, measure, paths, sessions

from conftest import FIXTURES

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOLATION = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
PAIR = "tt_025C_1v80_lowlv1v20"
SLEW = 0.1       # ns
SMALL = 0.0005   # pF
LARGE = 0.4      # pF, near the largest load of clkinvkapwr_2
ISOLATION_LARGE = 0.08   # pF, near the largest load of isobufsrc_1
SHIFTER_LARGE = 0.549326   # pF, the largest load of the level shifter's grid
FINE_STEPS = 8000   # steps per window

# supplies, side inputs and A's rail of each cell; A is the driven input, and the level shifter is at its pair
BENCH = {
    CELL: {"supplies": {"KAPWR": 1.8, "VPWR": 1.8, "VPB": 1.8}, "grounds": ["VNB", "VGND"], "side": {}, "rail": 1.8,
           "ports": "A KAPWR VGND VNB VPB VPWR Y", "output": "Y"},
    ISOLATION: {"supplies": {"VPWR": 1.8, "VPB": 1.8}, "grounds": ["VNB", "VGND"], "side": {"SLEEP": 0}, "rail": 1.8,
                "ports": "A SLEEP VGND VNB VPB VPWR X", "output": "X"},
    SHIFTER: {"supplies": {"LOWLVPWR": 1.2, "VPWR": 1.8, "VPB": 1.8}, "grounds": ["VNB", "VGND"], "side": {},
              "rail": 1.2, "ports": "A LOWLVPWR VGND VNB VPB VPWR X", "output": "X"},
}

HAND = """* hand deck: {name}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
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


def read_columns(path, vectors, stop):
    """wrdata's columns of a hand run, which must hold every vector up to the stop time."""
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * vectors:
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not {2 * vectors}")
    if not numpy.isfinite(data).all():
        raise ValueError(f"{path}: a value that is not finite")
    if not numpy.isclose(data[-1, 0], stop, rtol=1e-6, atol=0):
        raise ValueError(f"{path}: ends at {data[-1, 0]:.6g} s, not {stop:.6g} s")
    return data


def hand_run(folder, cell, name, rising_input, load, stop_ns, bench=None, process="tt", temp=25):
    """Energy above the pre-edge draw, output swing and input charge of one hand run, and each supply's energy."""
    bench = bench or BENCH[cell]
    ramp = SLEW / 0.6e9
    rail = bench["rail"]
    start, end = (0, rail) if rising_input else (rail, 0)
    sources = [f"v{pin} {pin} 0 {volts}" for pin, volts in bench["supplies"].items()]
    sources += [f"v{pin} {pin} 0 0" for pin in bench["grounds"]]
    sources += [f"v{pin} {pin} 0 {rail * level}" for pin, level in bench["side"].items()]
    deck = HAND.format(name=name, models=paths.model_library(), netlist=paths.BUILD / "netlists" / f"{cell}.spice",
                       process=process, temp=temp, sources="\n".join(sources), start=start, end=end,
                       end_time=50e-12 + ramp,
                       ports=bench["ports"], cell=cell, output=bench["output"], load=load, stop=stop_ns,
                       currents=" ".join(f"i(v{pin})" for pin in bench["supplies"]))
    (folder / f"{name}.sp").write_text(deck)
    assert sessions.batch(folder, f"{name}.sp").returncode == 0
    data = read_columns(folder / f"{name}.txt", len(bench["supplies"]) + 2, stop_ns * 1e-9)
    time = data[:, 0]
    v_out = data[:, 1]
    # wrdata writes a time column before every vector
    currents = data[:, 3::2]
    supplies = currents[:, :len(bench["supplies"])]
    settle = settle_time(time, (supplies - supplies[0]).sum(axis=1), 50e-12 + ramp)

    # each supply's charge above its pre-edge draw up to the settling time, at its own voltage
    energies = {}
    for column, (pin, volts) in enumerate(bench["supplies"].items()):
        times, current = up_to(time, supplies[:, column], settle)
        energies[pin] = -volts * (numpy.trapezoid(current, times) - current[0] * settle)

    # the input's charge over its own edge; the ramp's corners are breakpoints, so both are time points
    edge = (time >= 50e-12 - 1e-15) & (time <= 50e-12 + ramp + 1e-15)
    input_charge = -numpy.trapezoid(currents[edge, -1], time[edge])
    return sum(energies.values()), numpy.interp(settle, time, v_out) - v_out[0], input_charge, energies


def settle_time(time, drawn, ramp_end):
    """Where the drawn current last falls through the settling threshold, found on the hand run's own samples;
    the end of the input ramp where the current never rose above it."""
    size = numpy.abs(drawn)
    threshold = decks.SETTLE_CURRENT_SHARE * size.max() + decks.SETTLE_CURRENT_FLOOR
    above = numpy.nonzero(size >= threshold)[0]
    if not len(above):
        return ramp_end
    last = above[-1]
    if last == len(time) - 1:
        raise ValueError(f"the drawn current is {size[-1]:.3g} A at the end, over the threshold of {threshold:.3g} A")
    share = (size[last] - threshold) / (size[last] - size[last + 1])
    return time[last] + share * (time[last + 1] - time[last])


def up_to(time, values, stop):
    """Samples up to stop, with the value at stop interpolated."""
    keep = time < stop
    return numpy.append(time[keep], stop), numpy.append(values[keep], numpy.interp(stop, time, values))


@contextlib.contextmanager
def built(build):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(paths, "BUILD", build)
        yield


def egris_tables(cell, large, corner="tt_025C_1v80"):
    """A's tables from one session, and the window of each of A's output edges at the large load."""
    grid = {"slew": [SLEW, 1.0], "load": [SMALL, large]}
    task, (kit, meta, _) = characterise.session_task(cell, corner, [("hand", [SLEW], [SMALL, large])], grid=grid)
    points = jobs.run_sessions([task], jobs=1)[0]
    windows = {entry["out_edge"]: points[("timing", entry["label"], 0, 1)][measure.T_STOP]
               for entry in meta if entry["pin"] == "A" and entry["out_edge"]}
    return characterise.assemble(kit, cell, meta, points, "hand"), windows


def hand_point(build, folder, cell, large, stop_ns, inverting):
    """A's arc and capacitance from egris, the hand runs of both output edges at the large load, and of
    both input edges at the small one."""
    with built(build):
        (arcs, _, capacitance), _ = egris_tables(cell, large)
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
    energy, output_rise, _, _ = rise
    assert output_rise > 1.7
    hand_rise = (energy - ISOLATION_LARGE * 1e-12 * 1.8 * output_rise) * 1e12
    assert arc["rise_power"][0][1] == pytest.approx(hand_rise, rel=0.02, abs=0.0005)
    assert arc["fall_power"][0][1] == pytest.approx(fall[0] * 1e12, rel=0.02, abs=0.0005)
    # the two edges differ by far more than the tolerance, so a swap cannot pass
    assert abs(arc["rise_power"][0][1] - arc["fall_power"][0][1]) > 0.001


def test_rising_output_energy_against_a_hand_sum(egris_point):
    arc, _, rise, _, _ = egris_point
    energy, output_rise, _, _ = rise
    hand = (energy - LARGE * 1e-12 * 1.8 * output_rise) * 1e12
    assert arc["rise_power"][0][1] == pytest.approx(hand, rel=0.02, abs=0.0005)
    # a swapped edge or a factor of 2 is far outside that
    assert abs(arc["fall_power"][0][1] - hand) > 0.005
    assert abs(2 * arc["rise_power"][0][1] - hand) > 0.005


def test_falling_output_energy_against_a_hand_sum(egris_point):
    arc, _, _, fall, _ = egris_point
    energy, output_rise, _, _ = fall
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


@pytest.fixture(scope="module")
def shifter_point(pair_build, tmp_path_factory):
    """A's arc from the project at the characterisation step and at a fine one, and the hand runs of both edges."""
    folder = tmp_path_factory.mktemp("hand_shifter")
    with built(pair_build):
        (arcs, _, _), windows = egris_tables(SHIFTER, SHIFTER_LARGE, PAIR)
        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(decks, "window_steps", lambda cell, kind: FINE_STEPS)
            (fine_arcs, _, _), fine_windows = egris_tables(SHIFTER, SHIFTER_LARGE, PAIR)
        assert fine_windows == windows
        # each hand run is as long as the project's window and sums up to its own settling time
        runs = {edge: hand_run(folder, SHIFTER, edge, edge == "rise", SHIFTER_LARGE, windows[edge] * 1e9)
                for edge in ("rise", "fall")}
    return arcs[0], fine_arcs[0], runs


def shifter_hand_sum(run, edge):
    """Internal energy of one edge in pJ, with LOWLVPWR's share and the shift if its charge were taken at VPWR."""
    energy, swing, _, energies = run
    volts = BENCH[SHIFTER]["supplies"]
    assert abs(swing) > 1.7 and (swing > 0) == (edge == "rise")
    # the load's charge comes from VPWR on the rising output only
    hand = (energy - SHIFTER_LARGE * 1e-12 * volts["VPWR"] * max(swing, 0)) * 1e12
    share = energies["LOWLVPWR"] * 1e12
    return hand, share, share * (volts["VPWR"] / volts["LOWLVPWR"] - 1)


def shifter_tolerance(hand, share, misweighted):
    tolerance = 0.001 * abs(hand)
    # LOWLVPWR left out moves the sum by its share, and counted at VPWR's voltage by half of it
    assert abs(misweighted) > 4 * tolerance
    assert abs(share) > 8 * tolerance
    return tolerance


# a listed miss: at the cell's characterisation step of a sixteen-hundredth of the window the tables are
# 0.38% high on the rise (48.98 against 48.80 fJ) and 0.36% low on the fall (67.00 against 67.24 fJ),
# over the 0.1% that the hand sum holds; the fine step meets it
STEP_MISS = pytest.mark.xfail(strict=True, reason="characterisation step error of 0.36 to 0.38% against a 0.1% "
                                                  "hand-sum bound")


@pytest.mark.parametrize("step", [pytest.param("characterise", marks=STEP_MISS), "fine"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_level_shifter_energy_of_both_supplies_against_a_hand_sum(shifter_point, edge, step):
    arc, fine_arc, runs = shifter_point
    hand, share, misweighted = shifter_hand_sum(runs[edge], edge)
    tolerance = shifter_tolerance(hand, share, misweighted)
    measured = (arc if step == "characterise" else fine_arc)[f"{edge}_power"][0][1]
    assert measured == pytest.approx(hand, rel=0, abs=tolerance)


def test_a_missing_garbled_or_short_hand_output_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_columns(tmp_path / "missing.txt", 2, 1e-9)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 1e-3\n1e-9 1.8 1e-9 nonsense\n")
    with pytest.raises(ValueError):
        read_columns(garbled, 2, 1e-9)
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 1e-3\n5e-10 1.8 5e-10 2e-3\n")
    with pytest.raises(ValueError, match="ends at 5e-10 s"):
        read_columns(short, 2, 1e-9)
    with pytest.raises(ValueError, match="not 6"):
        read_columns(short, 3, 5e-10)


# the level shifter's fall capacitance at ff_n40C_1v95_lowlv1v20, which signoff holds against the charge until A
# settles; the charge that X's fall draws through A after A's own edge has ended is not the design's capacitance

FF_PAIR = "ff_n40C_1v95_lowlv1v20"
FF_BENCH = dict(BENCH[SHIFTER], supplies={"LOWLVPWR": 1.2, "VPWR": 1.95, "VPB": 1.95})


@pytest.fixture(scope="module")
def ff_shifter_point(typical_build, tmp_path_factory):
    kit.build_kit(FF_PAIR, [SHIFTER], liberty_path=FIXTURES / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
                  cdl_path=FIXTURES / "sky130_fd_sc_hd.cdl", lef_path=FIXTURES / "sky130_fd_sc_hd.lef",
                  out_dir=typical_build / "kit", pair=config.corner(FF_PAIR))
    folder = tmp_path_factory.mktemp("hand_ff_shifter")
    with built(typical_build):
        (_, _, capacitance), _ = egris_tables(SHIFTER, SHIFTER_LARGE, FF_PAIR)
        runs = {edge: hand_run(folder, SHIFTER, f"ff_{edge}", edge == "rise", SMALL, 2, bench=FF_BENCH,
                               process="ff", temp=-40) for edge in ("rise", "fall")}
    settled = {}
    for edge in runs:
        data = read_columns(folder / f"ff_{edge}.txt", len(FF_BENCH["supplies"]) + 2, 2e-9)
        settled[edge] = -numpy.trapezoid(data[:, -1], data[:, 0])
    return capacitance["A"], runs, settled


def test_level_shifter_capacitance_at_the_ff_pair_against_a_hand_sum(ff_shifter_point):
    capacitance, runs, _ = ff_shifter_point
    hand_rise = runs["rise"][2] / 1.2 * 1e12
    hand_fall = -runs["fall"][2] / 1.2 * 1e12
    assert capacitance["rise"] == pytest.approx(hand_rise, rel=0.02)
    assert capacitance["fall"] == pytest.approx(hand_fall, rel=0.02)
    # the edges differ by more than twice the tolerance, so a swap fails
    assert abs(hand_rise - hand_fall) > 0.04 * hand_fall


def test_level_shifter_fall_at_the_ff_pair_draws_a_third_more_charge_after_its_edge(ff_shifter_point):
    capacitance, runs, settled = ff_shifter_point
    own = -runs["fall"][2]
    assert -settled["fall"] > 1.3 * own
    assert settled["rise"] == pytest.approx(runs["rise"][2], rel=0.15)
