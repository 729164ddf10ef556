# ----------------------------------------------------------------------------
# test_benches.py    Decisions made inside the command benches
# ----------------------------------------------------------------------------

import pytest

from benchload import load
from buntune.measure import MeasureError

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
    # every counted sample comes a period or more after az falls, and two
    # flip-flops still deliver the last one before the step ends
    assert len(trimmed.DECIDE) == 16
    assert trimmed.PERIODS == 28
    period = trimmed.T
    assert 0 < trimmed.LOGIC_DELAY <= trimmed.EDGE
    assert trimmed.FIRST_EDGE == pytest.approx(period / 2 + trimmed.EDGE / 2)
    for step in range(len(trimmed.BITS)):
        start, release, end, samples = trimmed.schedule(step)
        assert release - start == pytest.approx(trimmed.AUTOZERO * period)
        assert end - start == pytest.approx(trimmed.PERIODS * period)
        assert len(samples) == 16
        assert samples[0] - release >= period - trimmed.LOGIC_DELAY - 1e-12
        assert end - samples[-1] >= 2 * period

        # changes just after a reference edge, samples on one
        for instant in [start - trimmed.LOGIC_DELAY, release - trimmed.LOGIC_DELAY,
                        end - trimmed.LOGIC_DELAY] + samples:
            edges = (instant - trimmed.FIRST_EDGE) / period
            assert edges == pytest.approx(round(edges), abs=1e-9)


# ---- Common-mode loop cuts ------------------------------------------------------------

cmfb = load("cmfb")


def test_each_cut_leaves_the_cmfb_output_alone_on_its_net():
    text = cmfb.cut_plant()
    lines = [line.split() for line in text.splitlines()]
    for loop, net, loads, driver in cmfb.CUTS:
        on_net = [words[0] for words in lines if net in words[1:]]
        assert sorted(on_net) == sorted([driver[0], f"vz_{loop}", f"iz_{loop}"])
        on_load = [words[0] for words in lines if f"{net}_o" in words[1:]]
        assert sorted(on_load) == sorted([name for name, _ in loads] + [f"vz_{loop}"])


def test_a_cut_net_with_another_connection_fails(tmp_path, monkeypatch):
    design = tmp_path / "design"
    design.mkdir()
    for path in (cmfb.ROOT / "design").glob("*.spice"):
        (design / path.name).write_text(path.read_text())
    top = design / "buntune.spice"
    top.write_text(top.read_text().replace(".ends buntune_plant", "cextra fctllp vss 1f\n.ends buntune_plant", 1))
    monkeypatch.setattr(cmfb, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="fctllp"):
        cmfb.cut_plant()
