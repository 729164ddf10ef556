# ----------------------------------------------------------------------------
# system_post.py    Lock time, gain and current of the cold start
# ----------------------------------------------------------------------------

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from buntune import measure  # noqa: E402

FREF = 8000.0
WINDOW = 2e-3           # gain and current are taken over the last 2 ms
LOCK_BAND = 0.005       # lock: every period within 0.5% of the final frequency
REF_BAND = 0.001        # the final frequency must equal the reference within 0.1%
AMPLITUDE_MIN = 0.030   # half the designed replica amplitude, checked before any frequency


def crossing(time, signal, level, rising, start=0.0):
    """First time after start where signal crosses level in the given direction, or None."""
    above = signal >= level
    steps = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > start))[0]
    return time[steps[0] + 1] if len(steps) else None


def start_up(folder, vdd):
    """End of the comparator's hold, first VCO edge after it, and the detector's start (ms)."""
    table = measure.read_wrdata(folder / "start.data", 6)
    time, vco, hold, run = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    hold_end = crossing(time, hold, vdd / 2, False, start=200e-6)
    if hold_end is None:
        return None, None, None
    clock = crossing(time, vco, vdd / 2, True, start=hold_end)
    release = crossing(time, run, vdd / 2, True, start=hold_end)
    return hold_end, clock, release


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    table = measure.read_wrdata(folder / "system.data", 10)
    time = table[:, 0]
    vout, vin, replica, vctrl, isup = (table[:, k] for k in (1, 3, 5, 7, 9))
    stop = time[-1]

    peak = measure.amplitude(time, replica, stop - WINDOW, stop)
    if peak < AMPLITUDE_MIN:
        print(f"replica amplitude {peak * 1e3:.1f} mV peak below {AMPLITUDE_MIN * 1e3:.0f} mV, "
              "so no frequency is read")
        return 1
    print(f"replica_peak_mv = {peak * 1e3:.2f}")

    # the replica's sine gives cleaner crossings than the clock's slow edges
    edges = measure.rising_edges(time, replica, 0.0)
    locked, final = measure.lock_time(edges, band=LOCK_BAND)
    vco_error = 100 * (final / FREF - 1)
    gain = measure.gain_fundamental_db(time, vin, vout, FREF, stop - WINDOW, stop)
    window = time >= stop - WINDOW
    idd = measure.average(time[window], isup[window])

    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    for name, value in zip(("hold_end_ms", "clock_start_ms", "detector_start_ms"), start_up(folder, vdd)):
        if value is not None:
            print(f"{name} = {value * 1e3:.3f}")
    print(f"vco_error_pct = {vco_error:.4f}")
    print(f"vctrl_v = {vctrl[-1]:.4f}")
    print(f"gain_db = {gain:.3f}")
    print(f"idd_ua = {idd * 1e6:.4f}")
    if abs(vco_error) > 100 * REF_BAND:
        print(f"not locked: the final VCO frequency is {final:.1f} Hz, "
              f"{vco_error:+.3f}% from the reference, so no lock time is printed")
        return 1
    if locked > stop - WINDOW:
        print("locked only inside the measurement window, so no lock time is printed")
        return 1
    print(f"lock_time_ms = {locked * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"system: {error}")
        sys.exit(1)
