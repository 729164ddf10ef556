# ----------------------------------------------------------------------------
# model.py    Tuned f0, trim search and loop from block parameters
# ----------------------------------------------------------------------------

import cmath
import math
from dataclasses import dataclass, replace

import numpy as np

FREF = 8000.0
TREF = 1 / FREF
PERIODS_DECIDED = 16          # comparator samples counted by the majority
BITS = (3, 2, 1, 0)
PUMP_RANGE = (0.3, 1.4)       # vctrl that the charge pump can hold


class ModelError(Exception):
    """Block parameters that give no answer."""


def _bisect(function, low, high, iterations=200):
    value_low = function(low)
    if (value_low > 0) == (function(high) > 0):
        raise ModelError(f"no root between {low:g} and {high:g}")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        value = function(middle)
        if (value > 0) == (value_low > 0):
            low, value_low = middle, value
        else:
            high = middle
    return 0.5 * (low + high)


# ============================================================================
# Resonator
# ============================================================================

@dataclass(frozen=True)
class Resonator:
    """The gm2/gm3 resonator as two nodes, in per-side units.

    c1, g1 are the capacitance and conductance of bp to ground, c2, g2 those of
    lp. gm_lb is gm2 (bp drives lp) and gm_bl is gm3 (lp drives bp), both
    complex so that their excess phase is kept. In these units the differential
    port admittance of the pair of nodes is half of

        Y = [[g1 + jwc1, gm_bl], [gm_lb, g2 + jwc2]]
    """

    c1: float
    g1: float
    c2: float
    g2: float
    gm_bl: complex
    gm_lb: complex

    @classmethod
    def from_admittances(cls, matrices):
        """Mean parameters of port admittance matrices [(freq, Y), ...]."""
        rows = []
        for freq, y in matrices:
            w = 2 * math.pi * freq
            rows.append((2 * y[0, 0].imag / w, 2 * y[0, 0].real, 2 * y[1, 1].imag / w, 2 * y[1, 1].real,
                         2 * y[0, 1], 2 * y[1, 0]))
        mean = [sum(column) / len(rows) for column in zip(*rows)]
        return cls(*(float(value.real) if k < 4 else complex(value) for k, value in enumerate(mean)))

    def scaled(self, current=1.0, gm2=1.0, gm3=1.0):
        """Every conductance times current; gm2 and gm3 also times their compression."""
        return replace(self, g1=self.g1 * current, g2=self.g2 * current,
                       gm_lb=self.gm_lb * current * gm2, gm_bl=self.gm_bl * current * gm3)

    def with_g1(self, g1):
        return replace(self, g1=g1)

    @property
    def gm(self):
        """Geometric mean of |gm2| and |gm3|."""
        return math.sqrt(abs(self.gm_lb) * abs(self.gm_bl))

    def admittance(self, f):
        """bp admittance with lp folded in: Y_bb - Y_bl Y_lb / Y_ll."""
        w = 2 * math.pi * f
        return complex(self.g1, w * self.c1) - self.gm_bl * self.gm_lb / complex(self.g2, w * self.c2)

    def f0(self):
        """Centre frequency: bp's phase against an injected current crosses zero."""
        return _bisect(lambda f: self.admittance(f).imag, 1e3, 64e3)

    def phase(self, f):
        """Phase of the bp voltage against the injected current (rad)."""
        return -cmath.phase(self.admittance(f))

    def envelope_rate(self):
        """Decay rate (1/s) of the envelope, from the poles of det Y = 0."""
        return (self.c1 * self.g2 + self.c2 * self.g1) / (2 * self.c1 * self.c2)

    def oscillation(self):
        """Frequency at which the resonator oscillates, and the g1 that holds it there.

        det Y = 0 with g1 free: (g1 + jwc1)(g2 + jwc2) = gm_bl gm_lb. The
        imaginary part fixes w, the real part the net bp conductance that the
        nonlinear conductance settles at.
        """
        product = self.gm_bl * self.gm_lb

        def folded(f):
            w = 2 * math.pi * f
            return product / complex(self.g2, w * self.c2)

        f = _bisect(lambda f: folded(f).imag - 2 * math.pi * f * self.c1, 1e3, 64e3)
        return f, folded(f).real

    def lp_gain(self, f):
        """|v_lp / v_bp| at f."""
        return abs(self.gm_lb / complex(self.g2, 2 * math.pi * f * self.c2))


# ============================================================================
# Large-signal conductances
# ============================================================================

def describing_conductance(volts, current, amplitude, points=512):
    """Fundamental current over amplitude for a sine of the given peak on a DC curve.

    The curve is centred on its zero-current voltage, so an input offset does
    not read as compression.
    """
    order = np.argsort(volts)
    volts, current = np.asarray(volts)[order], np.asarray(current)[order]
    centre = float(np.interp(0.0, current, volts)) if np.all(np.diff(current) > 0) else 0.0
    rest = float(np.interp(centre, volts, current))
    if amplitude + abs(centre) > min(-volts[0], volts[-1]) + abs(centre) + 1e-12:
        raise ModelError(f"amplitude {amplitude * 1e3:.1f} mV beyond the swept curve")
    theta = np.linspace(0, 2 * math.pi, points, endpoint=False)
    swing = centre + amplitude * np.sin(theta)
    fundamental = 2 * np.mean((np.interp(swing, volts, current) - rest) * np.sin(theta))
    return fundamental / amplitude


def compression(volts, current, amplitude, small=2e-3):
    """Describing-function Gm at amplitude against the small-signal Gm."""
    return describing_conductance(volts, current, amplitude) / describing_conductance(volts, current, small)


@dataclass(frozen=True)
class Replica:
    """The replica resonator with its nonlinear conductance on bp.

    transfer is gm2's DC curve (bp volts, lp current) and nonlinear the DC
    curve of the gm4 copy and cross-coupled pair together (bp volts, per-side
    current). gm3 is the same cell at the same bias and takes gm2's curve.
    """

    resonator: Resonator
    transfer: tuple
    nonlinear: tuple

    def state(self, amplitude):
        """The resonator at a bp amplitude, with gm2 and gm3 compressed."""
        gm2 = compression(*self.transfer, amplitude)
        gm3 = compression(*self.transfer, amplitude * self.resonator.lp_gain(FREF))
        return self.resonator.scaled(gm2=gm2, gm3=gm3)

    def bp_conductance(self, amplitude):
        """Net bp conductance at amplitude: small-signal g1 plus the nonlinear part's change."""
        curve = self.nonlinear
        return (self.resonator.g1 + describing_conductance(*curve, amplitude)
                - describing_conductance(*curve, 2e-3))

    def amplitude(self, low=5e-3):
        """bp peak at which the net conductance holds the oscillation."""
        reach = min(-min(self.transfer[0]), max(self.transfer[0]), -min(self.nonlinear[0]), max(self.nonlinear[0]))
        high = 0.95 * reach / max(1.0, self.resonator.lp_gain(FREF))

        def excess(amplitude):
            return self.bp_conductance(amplitude) - self.state(amplitude).oscillation()[1]
        if excess(low) > 0:
            raise ModelError("the replica's net bp conductance is positive at 5 mV: it does not start")
        if excess(high) < 0:
            raise ModelError(f"the replica's amplitude exceeds the {high * 1e3:.0f} mV that the curves reach")
        return _bisect(excess, low, high, iterations=60)

    def frequency(self):
        """Oscillation frequency and bp amplitude."""
        amplitude = self.amplitude()
        return self.state(amplitude).oscillation()[0], amplitude


# ============================================================================
# Trim mirror
# ============================================================================

UNITS = ("fixed", "half", "bit0", "bit1", "bit2", "bit3")


def trim_terms(code, test_mode):
    """Which groups carry current: the split unit's second half only in normal mode."""
    return np.array([1.0, 0.0 if test_mode else 1.0] + [float((code >> k) & 1) for k in range(4)])


def trim_ratio(units, code, test_mode):
    """ibf/ibr from the groups' currents, each in replica units."""
    return float(trim_terms(code, test_mode) @ np.asarray(units))


def fit_trim_units(ratios):
    """Group currents from measured ratios {(code, test_mode): ibf/ibr} by least squares."""
    keys = sorted(ratios)
    terms = np.array([trim_terms(code, test) for code, test in keys])
    values = np.array([ratios[key] for key in keys])
    units, *_ = np.linalg.lstsq(terms, values, rcond=None)
    residual = float(np.max(np.abs(terms @ units - values)))
    return units, residual


# ============================================================================
# Search decision
# ============================================================================

@dataclass(frozen=True)
class Decision:
    """The test comparator's sampling of the filter output at the reference edge.

    offset is the comparator's input offset, delay its decision delay, noise
    the filter's rms output noise and correlation that of the noise between
    samples one reference period apart.
    """

    offset: float
    delay: float
    noise: float
    correlation: float

    def samples(self, phase, amplitude, rng):
        """Leading decisions of sixteen, for an output of the given peak and phase (rad)."""
        signal = amplitude * math.sin(phase - 2 * math.pi * FREF * self.delay)
        drive = math.sqrt(1 - self.correlation ** 2)
        noise = rng.standard_normal() * self.noise
        leads = 0
        for _ in range(PERIODS_DECIDED):
            leads += signal + self.offset + noise > 0
            noise = self.correlation * noise + drive * self.noise * rng.standard_normal()
        return leads

    def leads(self, phase, amplitude, rng):
        """Majority: more than half of the samples lead. A tie keeps the bit."""
        return self.samples(phase, amplitude, rng) > PERIODS_DECIDED / 2


def search(response_of_code, decision, rng):
    """Successive approximation from the top bit: a lead clears the bit under test.

    response_of_code gives the output's phase and peak for a trial code.
    """
    code = 0
    for bit in BITS:
        trial = code | (1 << bit)
        if not decision.leads(*response_of_code(trial), rng):
            code = trial
    return code


# ============================================================================
# Dies
# ============================================================================

@dataclass(frozen=True)
class Condition:
    """Nominal block parameters of one process at one temperature and supply.

    ratio is the filter's f0 over the replica's oscillation at the bench's
    itot, with the trim mirror at code 8 in the given mode. alpha_filter and
    alpha_replica are the slopes of ln f against ln itot, and trim the nominal
    group currents at that condition.
    """

    ratio: float
    replica_hz: float
    itot: float
    alpha_filter: float
    alpha_replica: float
    trim: tuple

    def lock_current(self, replica_shift=0.0):
        """itot at which the replica, moved by exp(replica_shift), oscillates at FREF."""
        return self.itot * (FREF / (self.replica_hz * math.exp(replica_shift))) ** (1 / self.alpha_replica)

    def filter_hz(self, code, test_mode, units, shift=0.0, replica_shift=0.0):
        """Filter f0 with the replica locked, for a die given by its trim units and shifts.

        shift is the die's ln(f_filter/f_replica) away from nominal at equal
        currents, and replica_shift its ln f_replica.
        """
        trim = trim_ratio(units, code, test_mode) / trim_ratio(self.trim, 8, test_mode)
        current = self.lock_current(replica_shift) / self.itot
        return (FREF * self.ratio * math.exp(shift) * trim ** self.alpha_filter
                * current ** (self.alpha_filter - self.alpha_replica))


class TestMode:
    """The filter in test mode at the search condition, as the comparator sees it.

    resonator is the filter's test-mode resonator with gm2 and gm3 compressed at
    the tone's amplitude, input_phase the phase of gm1 and the input network,
    and amplitude the tone's peak at bp for the resonator as it stands. A die
    whose f0 differs is the same resonator with every conductance scaled, gm1
    with them, so its response at FREF is this one's at FREF over the scale.
    """

    def __init__(self, resonator, input_phase, amplitude):
        self.resonator = resonator
        self.input_phase = input_phase
        self.amplitude = amplitude
        self.f0 = resonator.f0()
        self.reference = abs(resonator.admittance(FREF))

    def response(self, f0):
        """Phase (rad) and peak of the output against the tone, for a filter at f0."""
        scale = f0 / self.f0
        admittance = self.resonator.admittance(FREF / scale)
        return self.input_phase + self.resonator.phase(FREF / scale), self.amplitude * self.reference / abs(admittance)


def population(count, seed, spreads):
    """Zero-mean Gaussian draws with the covariance of the seeds' deviations.

    spreads is a (seeds x parameters) array of deviations from the nominal die.
    """
    rng = np.random.default_rng(seed)
    deviations = np.asarray(spreads)
    covariance = np.cov(deviations, rowvar=False)
    return rng.multivariate_normal(np.zeros(deviations.shape[1]), covariance, size=count,
                                   method="eigh")


def vctrl_for(itot, curve):
    """vctrl at which the V-to-I gives itot, from its DC curve (vctrl, itot)."""
    vctrl, current = (np.asarray(values) for values in curve)
    if not np.all(np.diff(current) > 0):
        raise ModelError("the V-to-I's itot does not rise with vctrl over the sweep")
    if not current[0] <= itot <= current[-1]:
        return float("-inf") if itot < current[0] else float("inf")
    return float(np.interp(itot, current, vctrl))
