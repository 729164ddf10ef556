# ----------------------------------------------------------------------------
# test_loop.py    Known margins for the loop arithmetic
# ----------------------------------------------------------------------------

import math

import pytest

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
