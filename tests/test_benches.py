# ----------------------------------------------------------------------------
# test_benches.py    Decisions made inside the command benches
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

from buntune.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trimmed = load("trimmed")


def test_majority_of_sixteen_samples():
    assert trimmed.decide([True] * 9 + [False] * 7)
    assert not trimmed.decide([False] * 9 + [True] * 7)
    assert not trimmed.decide([True, False] * 8)


def test_wrong_sample_count_fails():
    with pytest.raises(MeasureError):
        trimmed.decide([True] * 15)
    with pytest.raises(MeasureError):
        trimmed.decide([True] * 8)


def test_equal_trim_ratios_pass():
    trimmed.same_die(1.001234, 1.001234)
    trimmed.same_die(1.000167, 1.000157)


@pytest.mark.parametrize("first, second", [(1.0012, 0.9987), (0.9987, 1.0012)])
def test_unequal_trim_ratios_fail_in_both_orders(first, second):
    with pytest.raises(MeasureError):
        trimmed.same_die(first, second)


def test_decision_samples_leave_the_autozero():
    # two flip-flops delay each sample, so every counted sample is taken after
    # az falls and reaches the logic before the step ends
    assert min(trimmed.DECIDE) > trimmed.AUTOZERO
    assert max(trimmed.DECIDE) + 2 <= trimmed.PERIODS
    assert len(trimmed.DECIDE) == 16
    assert trimmed.PERIODS == 28
