# ----------------------------------------------------------------------------
# loop.py    Margins and lock transient of the tuning loop
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from buntune import measure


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


# ============================================================================
# Lock transient
# ============================================================================

@dataclass
class LockTransient:
    """Record of a behavioural acquisition, from the detector's start.

    time, vctrl and frequency are sampled at the end of every step, and
    edges are the VCO's rising edges (s). lock is the start of the first VCO
    period after which every period stays within 0.5% of final, the mean
    frequency over the last 16 periods, as measure.lock_time reads the system
    transient.
    """

    time: np.ndarray
    vctrl: np.ndarray
    frequency: np.ndarray
    edges: np.ndarray
    lock: float
    final: float


def loop_matrices(r, c1, c2, poles=(), pairs=()):
    """State equations dx/dt = A x + B ich of the filter and the tail poles.

    The state is vctrl (on C2), the voltage on C1, then the tail stages in
    turn, the output of the last one driving the VCO. poles are in Hz, pairs
    are (natural frequency in Hz, damping). Returns A, B and the indices of
    the states that are voltages, the VCO's control last.
    """
    size = 2 + len(poles) + 2 * len(pairs)
    a = np.zeros((size, size))
    b = np.zeros(size)

    # C2 dvctrl/dt = ich - (vctrl - vc1)/R
    a[0, 0], a[0, 1] = -1 / (r * c2), 1 / (r * c2)
    b[0] = 1 / c2

    # C1 dvc1/dt = (vctrl - vc1)/R
    a[1, 0], a[1, 1] = 1 / (r * c1), -1 / (r * c1)

    # tail stages, each driven by the one before: dy/dt = wp (u - y)
    voltages = [1, 0]
    row = 2
    for pole in poles:
        wp = 2 * math.pi * pole
        a[row, voltages[-1]], a[row, row] = wp, -wp
        voltages.append(row)
        row += 1
    # A pair's second state is its output's slope over wn, so every entry of
    # A stays near wn and the matrix exponential keeps its precision.
    for natural, damping in pairs:
        wn = 2 * math.pi * natural
        a[row, row + 1] = wn
        a[row + 1, voltages[-1]] = wn
        a[row + 1, row], a[row + 1, row + 1] = -wn, -2 * damping * wn
        voltages.append(row)
        row += 2
    return a, b, voltages


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def lock_transient(vco, preset, ich_up, ich_dn, r, c1, c2, poles=(), pairs=(), fref=8000.0,
                   duration=12e-3, steps=256, vco_phase=0.5, ref_phase=0.5):
    """Acquisition of the loop, cycle by cycle, from the detector's start.

    vco is the VCO frequency (Hz) as a function of its control voltage, which
    is vctrl through the tail poles. vctrl and C1 start at preset. vco_phase
    and ref_phase are the fractions of a period that each clock has run at the
    start, so the defaults place both next edges half a period ahead, as the
    detector's release on the falling VCO edge does. Every reference period is
    cut into `steps` equal steps, and the pump's on-time inside each step is
    taken exactly from the edges, so the charge per period is exact.
    """
    tref = 1 / fref
    h = tref / steps
    a, b, voltages = loop_matrices(r, c1, c2, poles, pairs)
    output = voltages[-1]

    # exact step of the linear part, pump current held over the step
    # The input column is scaled to unit size before the exponential, because
    # h/C2 near 1e6 V/A would otherwise set the number of squarings.
    size = a.shape[0]
    scale = 1 / np.max(np.abs(b * h))
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = a * h
    augmented[:size, size] = b * h * scale
    step = expm(augmented)
    ad, bd = step[:size, :size], step[:size, size] / scale

    # start state: C1 charged to the preset, the tail stages settled
    x = np.zeros(size)
    x[voltages] = preset

    count = int(round(duration / h))
    time = np.arange(1, count + 1) * h
    vctrl = np.empty(count)
    frequency = np.empty(count)
    edges = []
    state = 0                       # +1 up, -1 down, 0 both off
    phase = vco_phase               # VCO cycles
    next_ref = (1 - ref_phase) * tref
    f = vco(x[output])

    for n in range(count):
        start, stop = n * h, (n + 1) * h

        # edges inside this step, reference first at a tie
        events = []
        while next_ref <= stop:
            events.append((next_ref, 0))
            next_ref += tref
        cycle = math.floor(phase) + 1
        while cycle <= phase + f * h:
            edge = start + (cycle - phase) / f
            events.append((edge, 1))
            edges.append(edge)
            cycle += 1
        events.sort()

        # phase-frequency detector and pump on-time
        up_time = down_time = 0.0
        cursor = start
        for when, kind in events:
            if state > 0:
                up_time += when - cursor
            elif state < 0:
                down_time += when - cursor
            cursor = when
            state = min(state + 1, 1) if kind == 0 else max(state - 1, -1)
        if state > 0:
            up_time += stop - cursor
        elif state < 0:
            down_time += stop - cursor
        ich = (ich_up * up_time - ich_dn * down_time) / h

        # filter, tail poles and VCO
        x = ad @ x + bd * ich
        phase += f * h
        f = vco(x[output])
        if not (math.isfinite(f) and f > 0):
            raise LoopError(f"VCO frequency {f!r} Hz at {stop:g} s, control {x[output]:g} V")
        vctrl[n] = x[0]
        frequency[n] = f

    try:
        lock, final = measure.lock_time(edges)
    except measure.MeasureError as error:
        raise LoopError(f"no lock in {duration:g} s: {error}") from None
    return LockTransient(time, vctrl, frequency, np.array(edges), lock, final)

