class SizingError(ValueError):
    def __init__(self, rule, message):
        super().__init__(f"{rule}: {message}")
        self.rule = rule


def cgd(capacitance, slew, tail, share):
    """DR1: the gate's Cgd current in a supply step stays within a share of the charge tail."""
    current = capacitance * slew
    if current > share * tail:
        raise SizingError("cgd", f"Cgd of {capacitance * 1e12:.3f} pF draws {current * 1e9:.1f} nA at "
                          f"{slew * 1e-6:.2f} V/us, more than {share:.2f} of the {tail * 1e9:.1f} nA tail")


def headroom(vds, needed, where):
    if vds < needed:
        raise SizingError("headroom", f"{where} keeps {vds * 1e3:.1f} mV, below {needed * 1e3:.1f} mV")


def budget(current, limit, where):
    if current > limit:
        raise SizingError("budget", f"predicted quiescent current {current * 1e6:.3f} uA at {where} "
                          f"exceeds budget.quiescent_max {limit * 1e6:.3f} uA")


def startup_pull(ratio, minimum, where):
    """In the dead state each start-up pull must beat the leakage that opposes it."""
    if ratio < minimum:
        raise SizingError("start-up", f"dead-state pull on {where} is {ratio:.3g} times the opposing "
                          f"leakage, below {minimum:g}")


def startup_running(current, limit, where):
    """The start-up path must stay weak beside the ladder once the ladder runs."""
    if current > limit:
        raise SizingError("start-up", f"start-up path still passes {current * 1e9:.2f} nA at {where} "
                          f"with the ladder running, above {limit * 1e9:.1f} nA")


def gm_over_gate(value, minimum, where):
    """Charge loop at light load: the comparator must move its gate fast enough for the ripple target."""
    if value < minimum:
        raise SizingError("gm/C_gate", f"{where} gives {value:.4g} /s, below {minimum:.4g} /s")


def phase_margin(margin, minimum, where):
    if margin < minimum:
        raise SizingError("phase margin", f"{where} keeps {margin:.1f} degrees, below {minimum:.1f}")


def rest_level(value, low, high, where):
    """A comparator output at rest lies between low and high (volts)."""
    if not low <= value <= high:
        raise SizingError("rest level", f"{where} rests at {value:.3f} V, outside {low:.3f} V to {high:.3f} V")


def leakage(current, limit, where):
    if current > limit:
        raise SizingError("leakage", f"{where} passes {current * 1e9:.3g} nA at rest, above {limit * 1e9:.3g} nA")


def peaking(value, limit, where):
    """The closed loop from VSET to the servo tap may peak by at most limit dB."""
    if value > limit:
        raise SizingError("peaking", f"{where} peaks by {value:.3f} dB, above {limit:.3f} dB")


def tap_step(value, limit, where):
    """A supply step at the sizing's slew may move a threshold tap by at most limit volts."""
    if value > limit:
        raise SizingError("tap step", f"{where} moves {value * 1e3:.3f} mV, above {limit * 1e3:.3f} mV")
