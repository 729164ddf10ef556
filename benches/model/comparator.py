# ----------------------------------------------------------------------------
# comparator.py    Test comparator delay for the model bench
# ----------------------------------------------------------------------------

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent))

from benches.model.spice import Conditions, DeckError, run  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
DECK = ROOT / "benches" / "blocks" / "comparator_test.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def test_delay(folder, conditions):
    """Mean of the rising and falling decision delays of the test path (s).

    The block's own testbench is run as it stands, below the run's header.
    """
    lines = DECK.read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    _, output = run(folder, "comparator_test", Conditions(conditions.temp, conditions.vdd), body)
    figures = {}
    for key, value in FIGURE.findall(output):
        try:
            figures[key] = float(value)
        except ValueError:
            raise DeckError(f"comparator_test: {key} is not a number ({value})") from None
    missing = [key for key in ("delay_rise_ns", "delay_fall_ns") if key not in figures]
    if missing:
        raise DeckError(f"comparator_test: no figure for {', '.join(missing)}")
    return 0.5e-9 * (figures["delay_rise_ns"] + figures["delay_fall_ns"])
