# ----------------------------------------------------------------------------
# tuned.py    Untrimmed f0 error, gain and Q at code 8
# ----------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from buntune import measure, plant  # noqa: E402
from buntune.session import SimulationError  # noqa: E402


def main():
    die = plant.Plant(os.environ["SIGNOFF_DIR"], "tuned")
    try:
        volts, freq, peak, points = die.tune()
        print("\n".join(plant.step_lines(points)))
        f0, gain, q = die.filter_ac()
        print(f"AC operating point by {die.op_method}")
    finally:
        die.close()
    print(f"vctrl_v = {volts:.4f}")
    print(f"replica_peak_mv = {peak * 1e3:.2f}")
    print(f"f0_error_pct = {100 * (f0 / plant.FREF - 1):.4f}")
    print(f"gain_db = {gain:.3f}")
    print(f"q = {q:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, SimulationError) as error:
        print(f"tuned: {error}")
        sys.exit(1)
