# ----------------------------------------------------------------------------
# tuning.py    Replica frequency over the pump's vctrl range
# ----------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from buntune import measure, plant  # noqa: E402
from buntune.session import SimulationError  # noqa: E402

START_VCTRL = 0.85                            # mid-range, where the replica starts from the supply ramp
STEPS = [1.0, 1.125, 1.4, 0.7, 0.575, 0.3]    # read in this order after the start
LOW, HIGH = 0.3, 1.4                          # the charge pump's output range
SETTLE_PERIODS = 2
READ_PERIODS = 4
SETTLE_MIN = 0.2e-3                           # the trim mirror's gate line and gmc_bias settle in about 0.15 ms
FLOOR_HZ = 1500.0                             # lowest frequency assumed when a window is sized
LENGTH = 20e-3                                # transient length that the resumed steps cannot pass


def label(volts):
    text = f"{volts:.3f}".rstrip("0")
    return (text + "0" if text.endswith(".") else text).replace(".", "p")


def estimate(readings, volts):
    """Frequency expected at volts, from the two nearest readings, kept low on purpose."""
    (v1, f1), (v2, f2) = sorted(readings.items(), key=lambda item: abs(item[0] - volts))[:2]
    slope = (f2 - f1) / (v2 - v1)
    return max(0.8 * (f1 + slope * (volts - v1)), FLOOR_HZ)


def segments(readings):
    """K_osc of each segment between neighbouring readings, in Hz per volt."""
    points = sorted(readings)
    if len(points) < 2:
        raise measure.MeasureError("fewer than two readings, no K_osc")
    return [(low, high, (readings[high] - readings[low]) / (high - low)) for low, high in zip(points, points[1:])]


def read(die, volts, expected):
    """Step vctrl, let the replica settle, and read its frequency over a few periods."""
    die.set_vctrl(volts)
    die.resume(die.now + max(SETTLE_MIN, SETTLE_PERIODS / expected))
    start = die.now
    die.resume(start + READ_PERIODS / expected)
    peak, freq = die.oscillation(start, die.now)

    # a window sized on a high estimate holds too few periods, so it is lengthened once
    if freq * (die.now - start) < READ_PERIODS - 0.5:
        die.resume(start + (READ_PERIODS + 0.5) / freq)
        peak, freq = die.oscillation(start, die.now)
    return peak, freq


def main():
    die = plant.Plant(os.environ["SIGNOFF_DIR"], "tuning")
    readings = {}
    try:
        die.set_code(8, test_mode=False)
        die.set_reference(False)

        # ---- Start at mid-range ----------------------------------------------------------
        die.set_vctrl(START_VCTRL)
        die.start(plant.REPLICA_START, LENGTH)
        peak, freq = die.oscillation(die.now - plant.READ, die.now)
        readings[START_VCTRL] = freq
        print(f"vctrl {START_VCTRL:.3f} V: replica {freq:.1f} Hz, {peak * 1e3:.1f} mV peak, {die.now * 1e3:.2f} ms")

        # ---- Steps over the range --------------------------------------------------------
        for volts in STEPS:
            expected = estimate(readings, volts) if len(readings) > 1 else 0.8 * freq
            peak, freq = read(die, volts, expected)
            readings[volts] = freq
            print(f"vctrl {volts:.3f} V: replica {freq:.1f} Hz, {peak * 1e3:.1f} mV peak, {die.now * 1e3:.2f} ms")
    finally:
        die.close()

    # ---- Figures -------------------------------------------------------------------------
    print(f"f_low_hz = {readings[LOW]:.1f}")
    print(f"f_high_hz = {readings[HIGH]:.1f}")
    for volts in sorted(readings):
        print(f"f_{label(volts)}_hz = {readings[volts]:.1f}")
    slopes = segments(readings)
    for low, high, kosc in slopes:
        print(f"kosc_{label(low)}_{label(high)}_khz_per_v = {kosc / 1e3:.2f}")
    print(f"kosc_max_khz_per_v = {max(kosc for _, _, kosc in slopes) / 1e3:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, SimulationError) as error:
        print(f"tuning: {error}")
        sys.exit(1)
