# ----------------------------------------------------------------------------
# test_measure.py    Known answers for the measurement code
# ----------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from buntune import measure
from buntune.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


# ---- AC sweeps ----------------------------------------------------------------

@pytest.mark.parametrize("name, f0, q, gain_db", [
    ("bp_8k_q5",  8000.0, 5.0, 40.0),
    ("bp_7k8_q4", 7800.0, 4.0, 20 * math.log10(90)),
    ("bp_8k3_q6", 8300.0, 6.0, 20 * math.log10(110)),
])
def test_known_biquads(name, f0, q, gain_db):
    freq, response = measure.read_ac(CASES / f"{name}.data")
    found_f0, found_gain, found_q = measure.bandpass(freq, response)
    assert found_f0 == pytest.approx(f0, rel=1e-4)
    assert found_gain == pytest.approx(gain_db, abs=0.01)
    assert found_q == pytest.approx(q, rel=2e-3)


def test_phase_sign_of_known_biquad():
    freq, response = measure.read_ac(CASES / "bp_8k_q5.data")
    assert measure.phase_sign(freq, response, 7900.0) == 1
    assert measure.phase_sign(freq, response, 8100.0) == -1


def test_swapped_sign_fails_and_flips_the_phase_sign():
    freq, response = measure.read_ac(CASES / "bp_8k_swapped.data")
    with pytest.raises(MeasureError):
        measure.bandpass(freq, response)
    assert measure.phase_sign(freq, response, 7900.0) == -1


def test_resonance_outside_the_sweep_fails():
    freq, response = measure.read_ac(CASES / "bp_8k_outside.data")
    with pytest.raises(MeasureError):
        measure.bandpass(freq, response)
    with pytest.raises(MeasureError):
        measure.phase_sign(freq, response, 8000.0)


def test_missing_sweep_fails():
    with pytest.raises(MeasureError):
        measure.read_ac(CASES / "empty.data")
    with pytest.raises(MeasureError):
        measure.read_ac(CASES / "no_such_sweep.data")
    with pytest.raises(MeasureError):
        measure.bandpass([], [])


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        measure.read_ac(CASES / "garbled.data")


def test_factor_of_two_in_f0_is_seen():
    freq = np.logspace(3, 5, 301)
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * 16000.0
    response = 100 * (w0 / 5) * s / (s * s + (w0 / 5) * s + w0 * w0)
    f0, _, _ = measure.bandpass(freq, response)
    assert f0 == pytest.approx(16000.0, rel=1e-4)


# ---- Transients -----------------------------------------------------------------

def biquad_square_response(gain, f0=8000.0, q=5.0, vpp=1e-3, periods=60):
    """A chopped square through a bandpass biquad, on uneven time steps."""
    w0 = 2 * math.pi * f0
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.2e-6, 0.6e-6, size=int(periods / f0 / 0.4e-6))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    source = np.where(np.sin(2 * math.pi * f0 * time) >= 0, vpp / 2, -vpp / 2)

    # x1 = bandpass output, x2 = lowpass state; trapezoidal integration
    a = np.array([[-w0 / q, -w0], [w0, 0.0]])
    b = np.array([gain * w0 / q, 0.0])
    state = np.zeros(2)
    output = np.zeros_like(time)
    identity = np.eye(2)
    for k in range(1, time.size):
        h = time[k] - time[k - 1]
        left = identity - h / 2 * a
        right = (identity + h / 2 * a) @ state + h / 2 * b * (source[k] + source[k - 1])
        state = np.linalg.solve(left, right)
        output[k] = state[0]
    return time, source, output


def test_square_through_gain_100_biquad_gives_40_db():
    time, source, output = biquad_square_response(100.0)
    gain = measure.gain_fundamental_db(time, source, output, 8000.0, time[-1] - 2e-3, time[-1])
    assert gain == pytest.approx(40.0, abs=0.1)


def test_square_peak_to_peak_would_read_high():
    time, source, output = biquad_square_response(100.0)
    window = time > time[-1] - 2e-3
    ratio = (output[window].max() - output[window].min()) / (source.max() - source.min())
    assert 20 * math.log10(ratio) > 41.0


def test_fundamental_of_a_sine():
    time = np.sort(np.concatenate([[0.0, 5e-3], np.random.default_rng(3).uniform(0, 5e-3, 20000)]))
    signal = 0.3 * np.sin(2 * math.pi * 8000 * time + 0.4) + 0.1
    value = measure.fundamental(time, signal, 8000.0, 1e-3, 5e-3)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)


def test_fundamental_outside_record_fails():
    time = np.linspace(0, 1e-3, 1000)
    with pytest.raises(MeasureError):
        measure.fundamental(time, np.sin(time), 8000.0, 0.0, 2e-3)


def test_lock_time_from_period_record():
    # frequency settles exponentially from 4 kHz to 8 kHz
    edges = [0.0]
    while edges[-1] < 20e-3:
        t = edges[-1]
        f = 8000.0 - 4000.0 * math.exp(-t / 1.5e-3)
        edges.append(t + 1 / f)
    locked, final = measure.lock_time(edges)
    expected = -1.5e-3 * math.log(0.005 * 8000.0 / 4000.0)
    assert final == pytest.approx(8000.0, rel=1e-4)
    assert locked == pytest.approx(expected, abs=2.5e-4)


def test_lock_time_fails_when_still_moving():
    edges = np.cumsum(1 / np.linspace(4000, 8000, 100))
    with pytest.raises(MeasureError):
        measure.lock_time(edges)


def test_rising_edges_and_frequency():
    time = np.linspace(0, 1e-3, 100001)
    square = np.where(np.sin(2 * math.pi * 8000 * time) > 0, 1.8, 0.0)
    edges = measure.rising_edges(time, square, 0.9)
    assert measure.frequency(edges, 6) == pytest.approx(8000.0, rel=1e-3)


# ---- Worst cases ------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([0.4, -1.2], -1.2),
    ([-1.2, 0.4], -1.2),
    ([1.3, -0.2], 1.3),
    ([-0.2, 1.3], 1.3),
])
def test_worst_in_both_orders(values, expected):
    assert measure.worst(values) == expected


@pytest.mark.parametrize("values", [[52.0, 47.0], [47.0, 52.0]])
def test_lowest_in_both_orders(values):
    assert measure.lowest(values) == 47.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.lowest([float("nan")])


# ---- Loop gain by double injection --------------------------------------------------

def _two_sided_loop(freq):
    """A transconductor g driving its own admittance ya, the cut, and a load yb
    whose voltage it senses: T = g / (ya + yb)."""
    s = 2j * math.pi * np.asarray(freq)
    g, ya, yb = 1e-6, 1e-6 + s * 1e-12, 0.5e-6 + s * 5e-12
    tv = (g + yb) / ya          # -v(driving) / v(load), series voltage source
    ti = (g + ya) / yb          # i(into driving) / i(into load), shunt current
    return tv, ti, g / (ya + yb)


def test_double_injection_gives_the_loaded_loop():
    freq = np.logspace(0, 7, 141)
    tv, ti, exact = _two_sided_loop(freq)
    assert np.allclose(measure.double_injection(tv, ti), exact, rtol=1e-12)
    # the voltage injection alone leaves the load off the driving side
    assert abs(tv[-1] / exact[-1]) > 10


def test_phase_margin_of_two_poles():
    freq = np.logspace(-3, 7, 501)
    s = 2j * math.pi * freq
    loop = 1e4 / ((1 + s / (2 * math.pi * 1.0)) * (1 + s / (2 * math.pi * 1e4)))
    crossover, margin = measure.phase_margin(freq, loop)
    # |T| = 1 where f^2 (1 + f^2/1e8) = 1e8 (f in Hz): f = 7861.5 Hz
    assert crossover == pytest.approx(7861.5, rel=1e-3)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(0.78615)), abs=0.05)


def test_phase_margin_refuses_positive_feedback_and_no_crossover():
    freq = np.logspace(-3, 7, 501)
    s = 2j * math.pi * freq
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, -1e4 / (1 + s / (2 * math.pi)))
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, 1e4 / (1 + s / (2 * math.pi * 1e9)))
