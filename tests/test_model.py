# ----------------------------------------------------------------------------
# test_model.py    The model's equations on known inputs
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from buntune import loop, model  # noqa: E402
from benches.model import run  # noqa: E402

GM = 0.6e-6
C = 12e-12
IDEAL_UNITS = (71.5 / 80, 0.5 / 80, 1 / 80, 2 / 80, 4 / 80, 8 / 80)


def ideal(gm=GM, g1=0.0, g2=0.0, phase=0.0):
    """Two integrators in a loop: gm2 into lp, gm3 back into bp inverted."""
    return model.Resonator(c1=C, g1=g1, c2=C, g2=g2, gm_bl=-gm * complex(math.cos(phase), -math.sin(phase)),
                           gm_lb=gm * complex(math.cos(phase), -math.sin(phase)))


# ---- Resonator --------------------------------------------------------------------

def test_resonator_f0_is_gm_over_c():
    assert ideal().f0() == pytest.approx(GM / (2 * math.pi * C), rel=1e-9)


def test_damped_resonator_keeps_f0_and_q():
    q = 5.0
    f0 = GM / (2 * math.pi * C)
    resonator = ideal(g1=2 * math.pi * f0 * C / q)
    assert resonator.f0() == pytest.approx(f0, rel=1e-9)
    # envelope decays at w0/2Q
    assert resonator.envelope_rate() == pytest.approx(2 * math.pi * f0 / (2 * q), rel=1e-9)
    # 90 degrees from the tone at the -3 dB point's half bandwidth is 45 degrees
    upper = f0 * (math.sqrt(1 + 1 / (4 * q * q)) + 1 / (2 * q))
    assert math.degrees(resonator.phase(upper)) == pytest.approx(-45.0, abs=1e-6)


def test_oscillation_needs_negative_bp_conductance_for_lp_loss():
    g2 = 5e-9
    frequency, g1 = ideal(g2=g2).oscillation()
    # (g1 + jwC)(g2 + jwC) = -gm^2 gives g1 = -g2 and w^2 C^2 = gm^2 + g1 g2
    assert g1 == pytest.approx(-g2, rel=1e-6)
    assert frequency == pytest.approx(math.sqrt(GM ** 2 - g2 ** 2) / (2 * math.pi * C), rel=1e-9)


def test_scaling_every_conductance_scales_f0():
    resonator = ideal(g1=1e-7, g2=2e-9, phase=0.01)
    assert resonator.scaled(current=1.1).f0() == pytest.approx(1.1 * resonator.f0(), rel=1e-9)


def test_admittances_give_back_the_parameters():
    resonator = ideal(g1=1e-7, g2=2e-9, phase=0.01)
    matrices = []
    for freq in (6500.0, 9500.0):
        w = 2 * math.pi * freq
        y = 0.5 * np.array([[complex(resonator.g1, w * C), resonator.gm_bl],
                            [resonator.gm_lb, complex(resonator.g2, w * C)]])
        matrices.append((freq, y))
    back = model.Resonator.from_admittances(matrices)
    assert back.c1 == pytest.approx(C) and back.g1 == pytest.approx(1e-7)
    assert back.gm_lb == pytest.approx(resonator.gm_lb)


# ---- Large signal ----------------------------------------------------------------------

def test_describing_conductance_of_a_cubic():
    volts = np.linspace(-0.2, 0.2, 401)
    k = 3e-6
    current = GM * volts - k * volts ** 3
    for amplitude in (0.02, 0.06, 0.1):
        expected = GM - 0.75 * k * amplitude ** 2
        assert model.describing_conductance(volts, current, amplitude) == pytest.approx(expected, rel=1e-4)


def test_describing_conductance_refuses_amplitude_beyond_curve():
    volts = np.linspace(-0.1, 0.1, 21)
    with pytest.raises(model.ModelError):
        model.describing_conductance(volts, volts, 0.12)


def test_replica_amplitude_of_a_cubic_conductance():
    volts = np.linspace(-0.2, 0.2, 801)
    g0, k = 40e-9, 10e-6
    nonlinear = (volts, -g0 * volts + k * volts ** 3)
    transfer = (volts, GM * volts)
    g2 = 2e-9
    replica = model.Replica(ideal(g1=-g0 + 5e-9, g2=g2), transfer, nonlinear)
    # net g1 = 5 nS - g0 + 3/4 k A^2 must reach -g2
    expected = math.sqrt(4 * (g0 - 5e-9 - g2) / (3 * k))
    frequency, amplitude = replica.frequency()
    assert amplitude == pytest.approx(expected, rel=1e-3)
    assert frequency == pytest.approx(math.sqrt(GM ** 2 - g2 ** 2) / (2 * math.pi * C), rel=1e-6)


# ---- Trim --------------------------------------------------------------------------------

def test_trim_ratio_of_ideal_units():
    assert model.trim_ratio(IDEAL_UNITS, 8, False) == pytest.approx(1.0)
    assert model.trim_ratio(IDEAL_UNITS, 0, False) == pytest.approx(0.9)
    assert model.trim_ratio(IDEAL_UNITS, 15, True) == pytest.approx(86.5 / 80)


def test_trim_fit_recovers_uneven_units():
    units = np.array(IDEAL_UNITS) * np.array([1.0, 1.02, 0.97, 1.01, 0.995, 1.003])
    ratios = {(code, test): model.trim_ratio(units, code, test) for code in range(16) for test in (False, True)}
    fitted, residual = model.fit_trim_units(ratios)
    assert np.allclose(fitted, units, rtol=1e-9) and residual < 1e-12


# ---- Search ------------------------------------------------------------------------------

def ideal_search(untrimmed, offset=0.0, noise=0.0, seed=1):
    """A die whose filter sits `untrimmed` above the replica at code 8, searched without noise."""
    condition = model.Condition(ratio=1 + untrimmed, replica_hz=model.FREF, itot=100e-9, alpha_filter=1.0,
                                alpha_replica=1.0, trim=IDEAL_UNITS)
    # the test-mode ratio is taken at code 8 with the half-unit out
    half_out = model.trim_ratio(IDEAL_UNITS, 8, True) / model.trim_ratio(IDEAL_UNITS, 8, False)
    searched = model.Condition(ratio=(1 + untrimmed) * half_out, replica_hz=model.FREF, itot=100e-9,
                               alpha_filter=1.0, alpha_replica=1.0, trim=IDEAL_UNITS)
    q = 5.0
    f0 = GM / (2 * math.pi * C)
    mode = model.TestMode(ideal(g1=2 * math.pi * f0 * C / q), 0.0, 0.05)
    decision = model.Decision(offset=offset, delay=0.0, noise=noise, correlation=0.5)

    def response(code):
        return mode.response(searched.filter_hz(code, True, IDEAL_UNITS))
    return model.search(response, decision, np.random.default_rng(seed)), condition


def test_search_finds_the_nearest_code():
    # +3%: code 6 gives +0.43%, code 5 -0.86%, so the half-unit puts the search on 6
    code, condition = ideal_search(0.03)
    assert code == 6
    errors = [abs(condition.filter_hz(c, False, IDEAL_UNITS) / model.FREF - 1) for c in range(16)]
    assert code == int(np.argmin(errors))


def test_search_of_a_die_on_target_keeps_code_eight():
    assert ideal_search(0.0)[0] == 8


def test_search_offset_moves_the_code_down():
    # a positive offset reads as a lead, so bits are cleared that should stay
    assert ideal_search(0.03, offset=0.02)[0] < 6


def test_search_outside_the_range_ends_at_the_rail():
    assert ideal_search(0.2)[0] == 0
    assert ideal_search(-0.2)[0] == 15


def test_test_mode_phase_leads_when_f0_is_high():
    mode = model.TestMode(ideal(g1=1e-7), 0.0, 0.05)
    phase_high, _ = mode.response(1.01 * model.FREF)
    phase_low, _ = mode.response(0.99 * model.FREF)
    assert phase_high > 0 > phase_low


# ---- Dies ----------------------------------------------------------------------------------

def test_lock_current_follows_the_replica():
    condition = model.Condition(ratio=1.0, replica_hz=7600.0, itot=100e-9, alpha_filter=0.9,
                                alpha_replica=0.9, trim=IDEAL_UNITS)
    assert condition.lock_current() == pytest.approx(100e-9 * (8000 / 7600) ** (1 / 0.9))
    # with equal slopes the filter does not care where the replica locks
    assert condition.filter_hz(8, False, IDEAL_UNITS, replica_shift=0.05) == pytest.approx(model.FREF)


def test_population_has_the_seeds_covariance():
    rng = np.random.default_rng(3)
    seeds = rng.multivariate_normal([0, 0], [[1e-4, 5e-5], [5e-5, 1e-4]], size=30)
    draws = model.population(20000, 5, seeds)
    assert np.allclose(np.cov(draws, rowvar=False), np.cov(seeds, rowvar=False), rtol=0.05, atol=2e-6)


def test_vctrl_outside_the_curve_is_infinite():
    curve = (np.array([0.3, 1.4]), np.array([50e-9, 200e-9]))
    assert model.vctrl_for(100e-9, curve) == pytest.approx(0.3 + 1.1 / 3)
    assert model.vctrl_for(300e-9, curve) == math.inf


# ---- Loop ---------------------------------------------------------------------------------

def test_margin_of_a_loop_with_known_margin():
    # C1 large and C2 small: above the zero the filter is R alone, so the loop
    # crosses at Ich Kosc R / 2pi with 90 degrees less the detector's delay
    blocks = {"ich_up": 2.5e-9, "ich_dn": 2.5e-9, "r_ohm": 70e6, "c1_f": 1e-9, "c2_f": 1e-17,
              "pole_hz": 1e9, "pair_hz": 1e9, "pair_damping": 1.0}
    crossover, margin = run.margin(blocks, 15e3)
    expected_crossover = 2.5e-9 * 15e3 * 70e6 / (2 * math.pi)
    zero = 1 / (2 * math.pi * 70e6 * 1e-9)
    expected = math.degrees(math.atan(expected_crossover / zero)) - 360 * expected_crossover / (2 * model.FREF)
    assert crossover == pytest.approx(expected_crossover, rel=1e-3)
    assert margin == pytest.approx(expected, abs=0.05)


def test_vco_of_the_vtoi_curve():
    curve = (np.linspace(0.3, 1.4, 12), np.linspace(50e-9, 160e-9, 12))
    frequency = run.vco(curve, 100e-9, 1.0)
    assert frequency(0.8) == pytest.approx(model.FREF)
    assert run.kosc(frequency, 0.8) == pytest.approx(model.FREF * 100e-9 / 100e-9, rel=1e-6)
