import pytest

from egris import measure
from egris.errors import EgrisError


def raw(**values):
    fields = [0.0] * 11
    for name, value in values.items():
        fields[getattr(measure, name.upper())] = value
    return fields


def test_delay_and_transition():
    point = raw(t_in=100e-12, t_out=130e-12, t_slew_a=140e-12, t_slew_b=110e-12)
    assert measure.delay_ns(point) == pytest.approx(0.030)
    assert measure.transition_ns(point, 1.0) == pytest.approx(0.030)
    assert measure.transition_ns(point, 0.5) == pytest.approx(0.060)


def test_energy_takes_the_load_charge_on_a_rising_output_only():
    # 50 fJ from the supplies, 1 pW of leakage over 10 ns, 10 fF charged by 1.8 V at 1.8 V
    point = raw(e_supply=50e-15, p_begin=-1e-12, t_stop=10e-9, v_begin=0.0, v_end=1.8)
    leak = 1e-12 * 10e-9
    assert measure.energy_pj(point, 0.010, 1.8, "rise") == pytest.approx((50e-15 - leak - 0.010e-12 * 1.8 * 1.8) * 1e12)
    assert measure.energy_pj(point, 0.010, 1.8, "fall") == pytest.approx((50e-15 - leak) * 1e12)
    assert measure.energy_pj(point, 0.010, 1.8, None) == pytest.approx((50e-15 - leak) * 1e12)


def test_energy_uses_the_measured_rise():
    # an output 1% short of its rail is charged 1% less
    short = raw(e_supply=50e-15, v_begin=0.0, v_end=1.782)
    full = raw(e_supply=50e-15, v_begin=0.0, v_end=1.8)
    difference = measure.energy_pj(short, 0.010, 1.8, "rise") - measure.energy_pj(full, 0.010, 1.8, "rise")
    assert difference == pytest.approx(0.010 * 1.8 * 0.018)


def test_capacitance_signs():
    assert measure.capacitance_pf(raw(q_in=-9e-15), 1.8) == pytest.approx(0.005)
    assert measure.capacitance_pf(raw(q_in=9e-15), -1.8) == pytest.approx(0.005)
    with pytest.raises(EgrisError):
        measure.capacitance_pf(raw(q_in=9e-15), 1.8)
    with pytest.raises(EgrisError):
        measure.capacitance_pf(raw(q_in=9e-15), 0.0)
