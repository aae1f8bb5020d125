from .errors import EgrisError

# fields of an "EGRIS timing" line
T_IN, T_OUT, T_SLEW_A, T_SLEW_B, E_SUPPLY, P_BEGIN, Q_IN, V_BEGIN, V_END, T_STOP, TRIES = range(11)


def delay_ns(raw):
    return (raw[T_OUT] - raw[T_IN]) * 1e9


def transition_ns(raw, derate):
    return abs(raw[T_SLEW_B] - raw[T_SLEW_A]) / derate * 1e9


def leakage_watts(raw):
    """Supply power before the edge, with the state still settled from the operating point."""
    return -raw[P_BEGIN]


def energy_pj(raw, load_pf, out_volts, out_edge):
    """Supply energy in the window less leakage less the charge put on the load.

    The load's share is C times V_supply times the output's measured rise, not C V^2, so
    an output short of its rail does not move the internal energy.
    """
    energy = raw[E_SUPPLY] - leakage_watts(raw) * raw[T_STOP]
    if out_edge == "rise":
        energy -= load_pf * 1e-12 * out_volts * (raw[V_END] - raw[V_BEGIN])
    return energy * 1e12


def capacitance_pf(raw, swing):
    """Charge drawn from the input source over the swing, divided by the swing."""
    if swing == 0:
        raise EgrisError("input swing of zero")
    value = -raw[Q_IN] / swing * 1e12
    if value <= 0:
        raise EgrisError(f"input charge of the wrong sign ({raw[Q_IN]:.4g} C over a {swing:+.3g} V swing)")
    return value
