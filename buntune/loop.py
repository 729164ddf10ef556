# ----------------------------------------------------------------------------
# loop.py    Phase margin of the charge-pump tuning loop
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field


class LoopError(Exception):
    """A loop description that can't give a margin."""


@dataclass
class Loop:
    """Charge-pump loop with a lead-lag filter and the poles behind vctrl.

    ich is the pump current (A), kosc the VCO gain (Hz/V), r the series
    resistor (ohm), c1 the series capacitor and c2 the shunt capacitor (F).
    poles are real poles (Hz) and pairs are (natural frequency in Hz, damping)
    between vctrl and the replica's tails. The detector samples once a
    reference period, taken as a delay of half a period.
    """

    ich: float
    kosc: float
    r: float
    c1: float
    c2: float
    poles: list = field(default_factory=list)
    pairs: list = field(default_factory=list)
    fref: float = 8000.0

    def check(self):
        for name in ("ich", "kosc", "r", "c1", "c2", "fref"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LoopError(f"{name} must be a positive number, got {value!r}")
        for pole in self.poles:
            if not (math.isfinite(pole) and pole > 0):
                raise LoopError(f"pole {pole!r} Hz is not a positive frequency")
        for natural, damping in self.pairs:
            if not (math.isfinite(natural) and natural > 0 and math.isfinite(damping) and damping > 0):
                raise LoopError(f"pair ({natural!r}, {damping!r}) is not a damped pole pair")

    @property
    def zero_hz(self):
        return 1 / (2 * math.pi * self.r * self.c1)

    @property
    def pole_hz(self):
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        return 1 / (2 * math.pi * self.r * series)


# ---- Open-loop gain ---------------------------------------------------------

def magnitude(loop, f):
    """Open-loop gain at f (Hz), phase-detector input to VCO phase."""
    w = 2 * math.pi * f
    filter_gain = abs(complex(1, w * loop.r * loop.c1)) / (
        w * (loop.c1 + loop.c2) * abs(complex(1, f / loop.pole_hz)))
    tail = 1.0
    for pole in loop.poles:
        tail /= abs(complex(1, f / pole))
    for natural, damping in loop.pairs:
        x = f / natural
        tail /= abs(complex(1 - x * x, 2 * damping * x))
    return loop.ich * loop.kosc * filter_gain * tail / w


def phase_deg(loop, f):
    """Open-loop phase at f (Hz), summed term by term so it never wraps."""
    phase = -180.0
    phase += math.degrees(math.atan(f / loop.zero_hz))
    phase -= math.degrees(math.atan(f / loop.pole_hz))
    for pole in loop.poles:
        phase -= math.degrees(math.atan(f / pole))
    for natural, damping in loop.pairs:
        x = f / natural
        phase -= math.degrees(math.atan2(2 * damping * x, 1 - x * x))
    phase -= 360.0 * f / (2 * loop.fref)
    return phase


# ---- Margins ----------------------------------------------------------------

def _bisect(function, low, high):
    """Root of a function that changes sign once between low and high (log scale)."""
    value_low = function(low)
    if value_low == 0:
        return low
    if (value_low > 0) == (function(high) > 0):
        raise LoopError(f"no crossing between {low:g} and {high:g} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = function(middle)
        if (value > 0) == (value_low > 0):
            low, value_low = middle, value
        else:
            high = middle
    return math.sqrt(low * high)


def crossover_hz(loop, low=1.0, high=1e6):
    loop.check()
    return _bisect(lambda f: math.log(magnitude(loop, f)), low, high)


def phase_margin(loop):
    """Unity-gain frequency (Hz) and phase margin (degrees)."""
    fc = crossover_hz(loop)
    return fc, 180.0 + phase_deg(loop, fc)


def gain_margin(loop):
    """Frequency (Hz) where the phase reaches -180 degrees above the crossover, and the margin (dB)."""
    fc = crossover_hz(loop)
    f180 = _bisect(lambda f: phase_deg(loop, f) + 180.0, fc, 1e6)
    return f180, -20 * math.log10(magnitude(loop, f180))
