from .errors import EgrisError

# fields of an "EGRIS timing" line
# E_SUPPLY is the supply energy up to T_SETTLE, where the drawn current last fell through the settling
# threshold, and V_SETTLE is the output there; V_END is the output at the end of the window, T_STOP
T_IN, T_OUT, T_SLEW_A, T_SLEW_B, E_SUPPLY, P_BEGIN, Q_IN, V_BEGIN, V_END, T_STOP, TRIES, V_DEVIATION, \
    T_SETTLE, V_SETTLE = range(14)
FIELDS = 14

# an input edge that should leave the output still fails when the output ends more than this share of its
# swing away from where it began; a bump that returns (coupling, or a static hazard in a mux) is real and kept
STILL_SHARE = 0.1


def delay_ns(raw):
    return (raw[T_OUT] - raw[T_IN]) * 1e9


def transition_ns(raw, derate):
    return abs(raw[T_SLEW_B] - raw[T_SLEW_A]) / derate * 1e9


def leakage_watts(raw):
    """Supply power before the edge, in the state settled from the operating point."""
    return -raw[P_BEGIN]


def energy_pj(raw, load_pf, out_volts, out_edge):
    """Supply energy up to the settling time less the charge put on the load.

    The charge meters already leave out the pre-edge supply current, so leakage is not
    subtracted again here. The load's share is C times V_supply times the output's measured
    rise up to the same time, not C V^2, so an output short of its rail does not move the
    internal energy.
    """
    energy = raw[E_SUPPLY]
    if out_edge == "rise":
        energy -= load_pf * 1e-12 * out_volts * (raw[V_SETTLE] - raw[V_BEGIN])
    return energy * 1e12


def still(raw, swing, where):
    """Fail a point whose output did not come back although its input edge should leave it still."""
    if swing <= 0:
        raise EgrisError(f"{where}: output swing of {swing} V")
    moved = abs(raw[V_END] - raw[V_BEGIN])
    if moved > STILL_SHARE * swing:
        raise EgrisError(f"{where}: the output ended {moved:.3g} V from where it began, more than a tenth of its "
                         f"{swing:.3g} V swing, on an input edge that should leave it still")


def capacitance_pf(raw, swing):
    """Charge drawn from the input source during its own edge, divided by the swing."""
    if swing == 0:
        raise EgrisError("input swing of zero")
    value = -raw[Q_IN] / swing * 1e12
    if value <= 0:
        raise EgrisError(f"input charge of the wrong sign ({raw[Q_IN]:.4g} C over a {swing:+.3g} V swing)")
    return value
