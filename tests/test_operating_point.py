# ----------------------------------------------------------------------------
# test_operating_point.py    Checked operating points before AC
# ----------------------------------------------------------------------------

import pathlib

import pytest

from buntune import measure, plant
from buntune.measure import MeasureError
from buntune.session import Session

CASES = pathlib.Path(__file__).parent / "cases"

HEADER = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nUsing SPARSE 1.3 as Direct Linear Solver\n"


# ---- Convergence read from ngspice's messages ---------------------------------

@pytest.mark.parametrize("lines, method", [
    ("", "newton"),
    ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
     "Note: True gmin stepping completed\n", "gmin"),
    ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
     "Note: Starting source stepping\nNote: Source stepping completed\n", "source"),
    ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
     "Note: Transient op started\nNote: Transient op finished successfully\n", "transient"),
])
def test_convergence_method(lines, method):
    assert measure.operating_point_method(HEADER + lines + "No. of Data Rows : 1\n") == method


@pytest.mark.parametrize("lines", [
    "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n",
    "Warning: source stepping failed\nNote: Transient op started\n"
    "Error: Transient op failed, timestep too small\n",
    "Note: Transient op started\n",
])
def test_failed_operating_point_fails(lines):
    with pytest.raises(MeasureError):
        measure.operating_point_method(HEADER + lines)


# ---- State check ------------------------------------------------------------------

def test_common_mode_inside_the_band_passes():
    measure.check_common_mode({"bp": (0.91, 0.93), "lp": (0.88, 0.90)}, 0.90, 0.05)


@pytest.mark.parametrize("pair", [(0.90, 0.70), (0.70, 0.90), (1.10, 1.02)])
def test_common_mode_off_its_reference_fails(pair):
    with pytest.raises(MeasureError):
        measure.check_common_mode({"bp": (0.90, 0.90), "lp": pair}, 0.90, 0.05)


@pytest.mark.parametrize("numerator, denominator", [(80e-9, 88e-9), (88e-9, 80e-9), (0.0, 80e-9)])
def test_trim_ratio_off_its_code_fails(numerator, denominator):
    with pytest.raises(MeasureError):
        measure.check_ratio("ratio", numerator, denominator, 1.0, 0.03)


def test_trim_ratio_at_its_code_passes():
    assert measure.check_ratio("ratio", 79e-9, 80e-9, 79 / 80, 0.03) == pytest.approx(79 / 80)


# ---- The plant's method on a live ngspice session ------------------------------------

def probe(tmp_path, clamped, code=8):
    text = (CASES / "op_filter.sp").read_text()
    if not clamped:
        text = text.replace("dclamp outp clamp dmod", "* no clamp")
    deck = tmp_path / "op_filter.sp"
    deck.write_text(text)
    die = plant.Plant.__new__(plant.Plant)
    die.session = Session(deck, tmp_path, tmp_path / "op_filter.log")
    die.temp, die.supply, die.ramp = 27.0, 1.8, False
    die.reference, die.tone, die.vctrl = True, False, 0.9
    die.pins = {pin: 0.0 for pin in plant.PINS}
    die.pins.update({f"trim{k}": (code >> k) & 1 for k in range(4)})
    die.diodes = [["@rbf[i]"], ["@rbr[i]"]]
    return die


def test_working_filter_state_passes(tmp_path):
    die = probe(tmp_path, clamped=False)
    try:
        assert die.operating_point() == "newton"
    finally:
        die.close()


def test_dead_filter_state_fails_with_its_cause(tmp_path):
    die = probe(tmp_path, clamped=True)
    try:
        with pytest.raises(MeasureError, match="filter bp node common mode"):
            die.operating_point()
    finally:
        die.close()


def test_bias_state_off_the_code_fails(tmp_path):
    # equal currents in filter and replica while the code asks for 76/80
    die = probe(tmp_path, clamped=False, code=4)
    try:
        with pytest.raises(MeasureError, match="trim mirror ratio"):
            die.operating_point()
    finally:
        die.close()


# ---- The control search's first step ----------------------------------------------

@pytest.mark.parametrize("freq, expected", [
    (7997.57, 5e-3),           # close to the reference: the least step, upward
    (8907.68, -907.68 / 13e3),  # sized from K_osc, downward
    (7000.0, 0.0769230769),    # 1000 Hz / 13 kHz/V, under the largest step
    (9500.0, -0.1),            # clipped at the largest step
])
def test_first_step_of_the_control_search(freq, expected):
    assert plant.first_step(freq, 0.1) == pytest.approx(expected)


def test_search_passes_an_older_reading_moved_by_drift():
    # trimmed bench at 27 C and 1.8 V on the ss process (clean-clone run of
    # 01906a2): the first reading, taken while the replica's amplitude still
    # grew, lies 40 uV past the secant's point; the secant stands
    points = [(0.9, 7997.570, 0.0674), (0.905, 8065.220, 0.0702), (0.9001796, 8002.842, 0.0709)]
    secant = 0.9001796 + (8000 - 8002.842) * (0.9001796 - 0.905) / (8002.842 - 8065.220)
    assert plant.next_vctrl(points, 0.1) == pytest.approx(secant)
    assert secant < 0.9


def test_search_interpolates_where_the_secant_overshoots():
    # the V-to-I flattening: a shallow secant throws the step 25 mV past the bracket
    points = [(0.9, 7700.0, 0.06), (1.0, 8100.0, 0.06), (0.975, 8080.0, 0.06)]
    assert plant.next_vctrl(points, 0.1) == pytest.approx(0.9 + 300 * 0.075 / 380)
