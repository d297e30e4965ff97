import math
from dataclasses import dataclass

FREF = 250e6
TREF = 1 / FREF


class TermError(ValueError):
    pass


def checked(**values):
    for name, value in values.items():
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TermError(f"{name} is {value!r}, not a finite number")
    return values


def positive(**values):
    for name, value in checked(**values).items():
        if not value > 0:
            raise TermError(f"{name} is {value!r}, not positive")


# PHASE TERMS (rad)

def leakage_phase(leak, current):
    """2*pi*Ileak/I"""
    checked(leak=leak)
    positive(current=current)
    return 2 * math.pi * leak / current


def mismatch_phase(on_time, mismatch, period=TREF):
    """2*pi*(ton/Tref)*(di/I)"""
    checked(on_time=on_time, mismatch=mismatch)
    positive(period=period)
    if on_time < 0:
        raise TermError(f"the on-time is {on_time!r}, negative")
    return 2 * math.pi * (on_time / period) * mismatch


# TIMING EQUIVALENTS (s)

def leakage_time(leak, current, period=TREF):
    """Tref*Ileak/I"""
    positive(period=period)
    return leakage_phase(leak, current) * period / (2 * math.pi)


def mismatch_time(on_time, mismatch, period=TREF):
    """ton*di/I"""
    return mismatch_phase(on_time, mismatch, period) * period / (2 * math.pi)


# TAIL TERMS
# A pulse of a few tens of picoseconds moves more charge than the DC current over its on-time.
# The source node of each output mirror swings to its rail while the switch is on and empties
# into the output for hundreds of picoseconds after it opens, and the output current never
# settles within the pulse. Each switch is therefore measured on the held pump as the charge of
# one pulse, less its leakage, at two widths.

@dataclass(frozen=True)
class PulseCharge:
    widths: tuple      # two pulse widths, shorter first (s)
    charges: tuple     # charge of one pulse at each width, less the leakage (C)

    def __post_init__(self):
        if len(self.widths) != 2 or len(self.charges) != 2:
            raise TermError(f"{len(self.widths)} widths and {len(self.charges)} charges, "
                            "two of each needed")
        checked(short=self.widths[0], long=self.widths[1], short_charge=self.charges[0],
                long_charge=self.charges[1])
        positive(short=self.widths[0])
        if not self.widths[1] > self.widths[0]:
            raise TermError(f"the widths {self.widths[0]!r} and {self.widths[1]!r} s do not rise")
        if not self.charges[1] > self.charges[0]:
            raise TermError("the pulse charge does not grow with the pulse width")

    @property
    def slope(self):
        """g = dQ/dt, the charge per second of on-time (A)"""
        return (self.charges[1] - self.charges[0]) / (self.widths[1] - self.widths[0])

    def at(self, width):
        """Q(t) = Q(t1) + g*(t - t1)"""
        checked(width=width)
        return self.charges[0] + self.slope * (width - self.widths[0])


def tail_charge(pulse, current, on_time):
    """Qtail = Q(ton) - I*ton"""
    positive(current=current, on_time=on_time)
    return pulse.at(on_time) - current * on_time


def tail_time(up_tail, down_tail, current):
    """(Qtail,up - Qtail,dn)/I"""
    checked(up_tail=up_tail, down_tail=down_tail)
    positive(current=current)
    return (up_tail - down_tail) / current


def charge_gain(up_pulse, down_pulse, current):
    """g/I, with g = (gup + gdn)/2 the mean charge per second of on-time of the two switches"""
    positive(current=current)
    return (up_pulse.slope + down_pulse.slope) / 2 / current


# BALANCE

@dataclass(frozen=True)
class Prediction:
    leakage: float      # Tref*Ileak/I (s)
    mismatch: float     # ton*di/I (s)
    tail: float = 0.0   # (Qtail,up - Qtail,dn)/I (s)
    gain: float = 1.0   # g/I

    def __post_init__(self):
        checked(leakage=self.leakage, mismatch=self.mismatch, tail=self.tail)
        positive(gain=self.gain)

    @property
    def on_difference(self):
        """UP less DN on-time at which the net charge of a reference cycle is zero."""
        return -(self.leakage + self.mismatch + self.tail) / self.gain


def predict(leak, up, down, on_time, period=TREF):
    """The terms at one balance.

    leak flows into the pump output (it raises VCTRL, as UP does). up and down are the
    magnitudes of the two pump currents, and on_time is the mean of the UP and DN on-times.
    With I the mean current and di = up - down, the charge Iup*tup - Idn*tdn + Ileak*Tref
    is I*(tup - tdn) + di*ton + Ileak*Tref exactly, so tup - tdn = -(Tref*Ileak + ton*di)/I.
    """
    positive(up=up, down=down)
    current = (up + down) / 2
    return Prediction(leakage_time(leak, current, period),
                      mismatch_time(on_time, (up - down) / current, period))


def predict_tails(leak, up, down, on_time, up_pulse, down_pulse, period=TREF, gain=False):
    """The terms at one balance with each switch's tail charge from its pulse charge at ton.

    Without gain the tails are taken as fixed charges, so a second of on-time still moves I of
    charge and tup - tdn = -(Tref*Ileak + ton*di + Qtail,up - Qtail,dn)/I. With gain each
    switch's charge near ton is Q(t) = Q(ton) + g*(t - ton), so the balance
    Qup(ton + dt/2) - Qdn(ton - dt/2) + Ileak*Tref = 0 gives
    tup - tdn = -(Tref*Ileak + ton*di + Qtail,up - Qtail,dn)/g.
    """
    terms = predict(leak, up, down, on_time, period)
    current = (up + down) / 2
    tail = tail_time(tail_charge(up_pulse, up, on_time), tail_charge(down_pulse, down, on_time),
                     current)
    ratio = charge_gain(up_pulse, down_pulse, current) if gain else 1.0
    return Prediction(terms.leakage, terms.mismatch, tail, ratio)


def largest_error(errors):
    """Key and value of the largest |error| in a mapping; the first one on a tie."""
    if not errors:
        raise TermError("no errors to compare")
    for key, value in errors.items():
        checked(**{str(key): value})
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]
