import pytest

from egris import measure
from egris.errors import EgrisError


def raw(**values):
    fields = [0.0] * measure.FIELDS
    for name, value in values.items():
        fields[getattr(measure, name.upper())] = value
    return fields


def test_delay_and_transition():
    point = raw(t_in=100e-12, t_out=130e-12, t_slew_a=140e-12, t_slew_b=110e-12)
    assert measure.delay_ns(point) == pytest.approx(0.030)
    assert measure.transition_ns(point, 1.0) == pytest.approx(0.030)
    assert measure.transition_ns(point, 0.5) == pytest.approx(0.060)


def test_energy_takes_the_load_charge_on_a_rising_output_only():
    # 50 fJ from the meters, 10 fF charged by 1.8 V at 1.8 V
    point = raw(e_supply=50e-15, p_begin=-1e-6, t_stop=10e-9, v_begin=0.0, v_settle=1.8, v_end=1.8)
    assert measure.energy_pj(point, 0.010, 1.8, "rise") == pytest.approx((50e-15 - 0.010e-12 * 1.8 * 1.8) * 1e12)
    assert measure.energy_pj(point, 0.010, 1.8, "fall") == pytest.approx(50e-15 * 1e12)
    assert measure.energy_pj(point, 0.010, 1.8, None) == pytest.approx(50e-15 * 1e12)


def test_leakage_before_the_edge_is_not_subtracted_again():
    # the meters already leave out the pre-edge draw; 1 uA over 10 ns would take 18 fJ off
    quiet = raw(e_supply=16.2e-15, p_begin=0.0, t_stop=10e-9)
    leaking = raw(e_supply=16.2e-15, p_begin=-1.8e-6, t_stop=10e-9)
    assert measure.energy_pj(leaking, 0.0, 1.8, "fall") == measure.energy_pj(quiet, 0.0, 1.8, "fall")
    assert measure.leakage_watts(leaking) == pytest.approx(1.8e-6)


@pytest.mark.parametrize("begin, end, fails", [(1.8, 1.621, False), (1.8, 1.619, True),
                                               (0.0, 0.179, False), (0.0, 0.181, True)])
def test_an_output_that_does_not_come_back_on_a_still_edge_fails(begin, end, fails):
    point = raw(v_begin=begin, v_end=end, v_deviation=abs(end - begin))
    if fails:
        with pytest.raises(EgrisError, match=f"ended {abs(end - begin):.3g} V from where it began"):
            measure.still(point, 1.8, "cell A rise")
    else:
        measure.still(point, 1.8, "cell A rise")


def test_a_bump_that_comes_back_is_still():
    # nand2_1 A rising at 0.01 ns with B low lifts Y by 0.22 V through the gate-drain capacitance
    measure.still(raw(v_begin=1.8, v_end=1.8, v_deviation=0.9), 1.8, "cell A rise")


def test_still_check_needs_a_swing():
    with pytest.raises(EgrisError, match="swing"):
        measure.still(raw(), 0.0, "cell A rise")


def test_energy_uses_the_measured_rise():
    # an output 1% short of its rail is charged 1% less
    short = raw(e_supply=50e-15, v_begin=0.0, v_settle=1.782, v_end=1.8)
    full = raw(e_supply=50e-15, v_begin=0.0, v_settle=1.8, v_end=1.8)
    difference = measure.energy_pj(short, 0.010, 1.8, "rise") - measure.energy_pj(full, 0.010, 1.8, "rise")
    assert difference == pytest.approx(0.010 * 1.8 * 0.018)


@pytest.mark.parametrize("settle, end", [(1.782, 1.8), (1.8, 1.782)])
def test_energy_takes_the_output_where_the_supply_energy_ends(settle, end):
    # the supply energy runs to the settling time, so the load's charge is taken there and not at the window's end
    point = raw(e_supply=50e-15, v_begin=0.0, v_settle=settle, v_end=end)
    assert measure.energy_pj(point, 0.010, 1.8, "rise") == pytest.approx((50e-15 - 0.010e-12 * 1.8 * settle) * 1e12)


def test_capacitance_signs():
    assert measure.capacitance_pf(raw(q_in=-9e-15), 1.8) == pytest.approx(0.005)
    assert measure.capacitance_pf(raw(q_in=9e-15), -1.8) == pytest.approx(0.005)
    with pytest.raises(EgrisError):
        measure.capacitance_pf(raw(q_in=9e-15), 1.8)
    with pytest.raises(EgrisError):
        measure.capacitance_pf(raw(q_in=9e-15), 0.0)
