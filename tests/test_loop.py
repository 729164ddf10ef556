# ----------------------------------------------------------------------------
# test_loop.py    Known margins, transients and fits of the loop
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches.model import loop_blocks
from benches.model.spice import DeckError
from buntune import loop
from buntune.loop import Loop, LoopError


def centred(ratio, fref=1e12, **extra):
    """A loop that crosses unity exactly between its zero and its C2 pole.

    With b = 1 + C1/C2 the margin is then atan(sqrt(b)) - atan(1/sqrt(b)),
    and a reference far above the loop makes the sampling delay vanish.
    """
    r, c1 = 50e6, 20e-12
    c2 = c1 / (ratio - 1)
    base = Loop(ich=1.0, kosc=1.0, r=r, c1=c1, c2=c2, fref=fref, **extra)
    fc = math.sqrt(base.zero_hz * base.pole_hz)
    base.ich = 1.0 / loop.magnitude(base, fc)
    return base, fc


# ---- Lead-lag alone ---------------------------------------------------------

@pytest.mark.parametrize("ratio", [11.0, 21.0, 31.0])
def test_centred_lead_lag(ratio):
    case, fc = centred(ratio)
    found_fc, margin = loop.phase_margin(case)
    expected = math.degrees(math.atan(math.sqrt(ratio)) - math.atan(1 / math.sqrt(ratio)))
    assert found_fc == pytest.approx(fc, rel=1e-6)
    assert margin == pytest.approx(expected, abs=1e-6)


def test_c1_over_c2_of_20_gives_65_degrees():
    case, _ = centred(21.0)
    assert loop.phase_margin(case)[1] == pytest.approx(65.38, abs=0.01)


# ---- Sampling delay and poles -----------------------------------------------

def test_half_period_delay_costs_180_fc_over_fref():
    ideal, fc = centred(21.0)
    sampled, _ = centred(21.0, fref=8000.0)
    margin = loop.phase_margin(sampled)[1]
    assert margin == pytest.approx(loop.phase_margin(ideal)[1] - 180 * fc / 8000.0, abs=1e-6)


def test_a_pole_at_the_crossover_costs_45_degrees_at_that_frequency():
    case, fc = centred(21.0)
    without = loop.phase_deg(case, fc)
    case.poles = [fc]
    assert loop.phase_deg(case, fc) == pytest.approx(without - 45.0, abs=1e-9)
    assert loop.magnitude(case, fc) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_pair_at_its_natural_frequency_costs_90_degrees():
    case, fc = centred(21.0)
    without = loop.phase_deg(case, fc)
    case.pairs = [(fc, 0.3)]
    assert loop.phase_deg(case, fc) == pytest.approx(without - 90.0, abs=1e-9)
    assert loop.magnitude(case, fc) == pytest.approx(1 / 0.6, rel=1e-9)


def test_poles_lower_the_margin_in_order():
    margins = []
    for pole in (50e3, 10e3, 5e3):
        case, _ = centred(21.0, fref=8000.0)
        case.poles = [pole]
        margins.append(loop.phase_margin(case)[1])
    assert margins[0] > margins[1] > margins[2]


def test_gain_margin_of_a_delayed_loop():
    case, fc = centred(21.0, fref=8000.0)
    f180, margin = loop.gain_margin(case)
    assert f180 > fc
    assert loop.phase_deg(case, f180) == pytest.approx(-180.0, abs=1e-6)
    assert margin == pytest.approx(-20 * math.log10(loop.magnitude(case, f180)), abs=1e-9)
    assert margin > 0


# ---- Bad inputs ---------------------------------------------------------------

@pytest.mark.parametrize("name, value", [("ich", 0.0), ("r", -50e6), ("c2", float("nan"))])
def test_bad_values_fail(name, value):
    case, _ = centred(21.0)
    setattr(case, name, value)
    with pytest.raises(LoopError):
        loop.phase_margin(case)


def test_bad_pole_fails():
    case, _ = centred(21.0)
    case.poles = [0.0]
    with pytest.raises(LoopError):
        loop.phase_margin(case)


def test_loop_that_never_crosses_fails():
    case, _ = centred(21.0)
    case.ich = 1e-30
    with pytest.raises(LoopError):
        loop.phase_margin(case)


# ---- Lock transient -------------------------------------------------------------

FREF = 8000.0
ICH = 2.5e-9
KOSC = 15.9e3
PRESET = 0.9


def second_order(c1, damping):
    """Series resistor for a damping, and the natural frequency (rad/s).

    With the detector's gain Ich/2pi (A/rad), the VCO's 2pi K_osc (rad/s/V)
    and Z = (1 + sRC1)/(sC1) once C2 is negligible, the closed loop has
    wn^2 = Ich K_osc / C1 and 2 zeta wn = wn^2 R C1.
    """
    wn = math.sqrt(ICH * KOSC / c1)
    return 2 * damping / (wn * c1), wn


def linear_vco(offset):
    return lambda v: FREF + KOSC * (v - PRESET) + offset


def test_frequency_step_follows_the_second_order_response():
    c1, c2, damping, step = 80e-12, 20e-15, 0.5, 0.03 * FREF
    r, wn = second_order(c1, damping)
    duration = 12 / (damping * wn)
    result = loop.lock_transient(linear_vco(-step), PRESET, ICH, ICH, r, c1, c2, fref=FREF,
                                 duration=duration, vco_phase=0.0, ref_phase=0.0)

    # VCO frequency error for a step: s / (s^2 + 2 zeta wn s + wn^2)
    wd = wn * math.sqrt(1 - damping ** 2)

    def error(t):
        return step * np.exp(-damping * wn * t) * (
            np.cos(wd * t) - damping / math.sqrt(1 - damping ** 2) * np.sin(wd * t))

    middle = (result.edges[1:] + result.edges[:-1]) / 2
    measured = 1 / np.diff(result.edges)
    assert np.max(np.abs(measured - (FREF - error(middle)))) < 0.04 * step

    # the sampled loop reads its error up to a period late
    grid = np.linspace(0, duration, 200001)
    expected_lock = grid[np.nonzero(np.abs(error(grid)) > 0.005 * FREF)[0][-1]]
    assert abs(result.lock - expected_lock) < 2 / FREF
    assert result.final == pytest.approx(FREF, rel=1e-5)


def test_a_loop_that_starts_locked_stays_locked():
    r, _ = second_order(20e-12, 0.7)
    result = loop.lock_transient(linear_vco(0.0), PRESET, ICH, 1.05 * ICH, r, 20e-12, 0.5e-12,
                                 poles=[6e3], pairs=[(5.5e3, 0.37)], fref=FREF, duration=4e-3,
                                 vco_phase=0.0, ref_phase=0.0)
    assert np.max(np.abs(result.vctrl - PRESET)) < 1e-9
    assert np.max(np.abs(result.frequency / FREF - 1)) < 1e-9
    assert result.lock == pytest.approx(result.edges[0])


def test_a_slipping_start_locks_with_unequal_currents():
    r, _ = second_order(20e-12, 0.8)
    result = loop.lock_transient(linear_vco(-0.4 * FREF), PRESET, ICH, 1.1 * ICH, r, 20e-12, 0.5e-12,
                                 poles=[6e3], pairs=[(5.5e3, 0.37)], fref=FREF, duration=20e-3)
    assert result.final == pytest.approx(FREF, rel=1e-3)
    assert result.lock < 15e-3
    assert result.vctrl[-1] == pytest.approx(PRESET + 0.4 * FREF / KOSC, abs=5e-3)


def test_a_loop_that_never_settles_fails():
    with pytest.raises(LoopError):
        loop.lock_transient(linear_vco(-0.4 * FREF), PRESET, ICH, ICH, 70e6, 20e-12, 0.5e-12,
                            fref=FREF, duration=1e-3)


# ---- Block fits -------------------------------------------------------------------

FREQUENCY = np.logspace(1, math.log10(8e3), 60)


@pytest.mark.parametrize("pole, pair, damping", [(9e3, 4.9e3, 0.41), (6.3e3, 5.7e3, 0.37), (7e3, 6e3, 1.5)])
def test_tail_fit_recovers_a_known_transfer(pole, pair, damping):
    transfer = loop_blocks.tail_model(FREQUENCY, 0.11, pole, pair, damping)
    fit = loop_blocks.fit_tail(FREQUENCY, transfer)
    assert fit["gain"] == pytest.approx(0.11, rel=1e-6)
    if damping < 1:
        assert fit["pole_hz"] == pytest.approx(pole, rel=1e-4)
        assert fit["pair_hz"] == pytest.approx(pair, rel=1e-4)
        assert fit["pair_damping"] == pytest.approx(damping, rel=1e-4)
    model = loop_blocks.tail_model(FREQUENCY, fit["gain"], fit["pole_hz"], fit["pair_hz"], fit["pair_damping"])
    loop_blocks.check_fit(FREQUENCY, transfer, model, (10.0, 8e3), "synthetic")
    assert np.max(np.abs(model / transfer - 1)) < 1e-6


def test_tail_fit_check_catches_a_delay():
    transfer = loop_blocks.tail_model(FREQUENCY, 1.0, 8e3, 5e3, 0.4) * np.exp(-2j * np.pi * FREQUENCY * 20e-6)
    fit = loop_blocks.fit_tail(FREQUENCY, transfer)
    model = loop_blocks.tail_model(FREQUENCY, fit["gain"], fit["pole_hz"], fit["pair_hz"], fit["pair_damping"])
    with pytest.raises(DeckError):
        loop_blocks.check_fit(FREQUENCY, transfer, model, (10.0, 8e3), "synthetic")


def test_filter_fit_recovers_r_c1_and_c2():
    frequency = np.logspace(0, 4, 41)
    admittance = loop_blocks.filter_admittance(frequency, 70e6, 20e-12, 0.52e-12)
    r, c1, c2 = loop_blocks.fit_filter(frequency, admittance)
    assert r == pytest.approx(70e6, rel=1e-6)
    assert c1 == pytest.approx(20e-12, rel=1e-6)
    assert c2 == pytest.approx(0.52e-12, rel=1e-6)


def test_tail_states_give_the_pole_and_pair():
    a, _, voltages = loop.loop_matrices(70e6, 20e-12, 0.5e-12, poles=[6.3e3], pairs=[(5.7e3, 0.37)])
    tail = a[2:, 2:]
    drive = a[2:, 0]
    output = np.zeros(tail.shape[0])
    output[voltages[-1] - 2] = 1.0
    for f in (100.0, 1e3, 5.7e3, 20e3):
        response = output @ np.linalg.solve(2j * np.pi * f * np.eye(tail.shape[0]) - tail, drive)
        assert response == pytest.approx(loop_blocks.tail_model(f, 1.0, 6.3e3, 5.7e3, 0.37), rel=1e-9)
