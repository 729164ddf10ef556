# ----------------------------------------------------------------------------
# plots.py    Datasheet figures from a tuned and a system run
# ----------------------------------------------------------------------------

"""python3 doc/plots.py TUNED_RUN_FOLDER SYSTEM_RUN_FOLDER

Writes doc/figures/filter_response.png from the tuned bench's AC sweep and
doc/figures/cold_start.png from the system bench's transient.
"""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from buntune import measure  # noqa: E402

FIGURES = pathlib.Path(__file__).resolve().parent / "figures"


def filter_response(folder):
    freq, response = measure.read_ac(pathlib.Path(folder) / "filter_ac.data")
    f0, gain, q = measure.bandpass(freq, response)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    top.semilogx(freq, 20 * np.log10(np.abs(response)))
    top.set_ylabel("gain (dB)")
    top.set_title(f"Filter at code 8, tt: f0 {f0:.0f} Hz, {gain:.1f} dB, Q {q:.2f}", fontsize=9)
    bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(response))))
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
        axis.axvline(8000, color="grey", linewidth=0.6)
    figure.tight_layout()
    figure.savefig(FIGURES / "filter_response.png", dpi=110)


def cold_start(folder):
    table = measure.read_wrdata(pathlib.Path(folder) / "system.data", 10)
    time, vout, replica, vctrl = table[:, 0], table[:, 1], table[:, 5], table[:, 7]
    edges = measure.rising_edges(time, replica, 0.0)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(5, 5), sharex=True)
    top.plot(1e3 * edges[1:], 1e-3 / np.diff(edges), linewidth=0.8)
    top.set_ylabel("replica (kHz)")
    top.axhline(8, color="grey", linewidth=0.6)
    # the first crossings of the start-up are tens of kHz apart
    top.set_ylim(6, 10)
    middle.plot(1e3 * time, vctrl, linewidth=0.8)
    middle.set_ylabel("vctrl (V)")
    bottom.plot(1e3 * time, 1e3 * vout, linewidth=0.4)
    bottom.set_ylabel("output (mV)")
    bottom.set_xlabel("time (ms)")
    top.set_title("Cold start at tt, 1 mVpp chopped tone", fontsize=9)
    for axis in (top, middle, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(FIGURES / "cold_start.png", dpi=110)


def main():
    FIGURES.mkdir(exist_ok=True)
    filter_response(sys.argv[1])
    cold_start(sys.argv[2])


if __name__ == "__main__":
    main()
