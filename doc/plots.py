# ----------------------------------------------------------------------------
# plots.py    Datasheet figures from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

import matplotlib
import matplotlib.ticker
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from buntune import measure  # noqa: E402

FIGURES = pathlib.Path(__file__).resolve().parent / "figures"
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "ss_hot": "tab:orange"}
SIZE = (5, 4)
DPI = 110

REFERENCE_HZ = 8000.0
PUMP_RANGE = (0.3, 1.4)
TRIMMED_LIMIT = 1.5
TRIMMED_STRETCH = 1.0
RESPONSE_SPAN = (4e3, 16e3)

TUNING_LINE = re.compile(r"^vctrl (\d+\.\d+) V: replica (\d+\.\d+) Hz")
MODEL_COLUMNS = ["die", "untrimmed_pct", "trimmed_pct", "code", "vctrl_v"]


class InputError(Exception):
    """An input file that is missing or can't be read."""


# ---- Readers ------------------------------------------------------------------

def require(path):
    if not path.is_file():
        raise InputError(f"{path}: missing")
    return path


def unreadable(path, error):
    text = str(error)
    return InputError(text if text.startswith(str(path)) else f"{path}: {text}")


def require_all(paths):
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise InputError("missing " + ", ".join(missing))
    return paths


def read_tuning(path):
    readings = []
    for line in require(path).read_text().splitlines():
        match = TUNING_LINE.match(line)
        if match:
            readings.append((float(match.group(1)), float(match.group(2))))
    if len(readings) < 2:
        raise InputError(f"{path}: fewer than two 'vctrl X V: replica Y Hz' lines")
    readings.sort()
    return np.array([volts for volts, _ in readings]), np.array([hertz for _, hertz in readings])


def read_model_dies(path):
    lines = [line.strip() for line in require(path).read_text().splitlines() if line.strip()]
    if not lines or [word.strip() for word in lines[0].split(",")] != MODEL_COLUMNS:
        raise InputError(f"{path}: header is not {','.join(MODEL_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split(",")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise InputError(f"{path}:{number}: unparsed line: {line[:60]}")
        if len(values) != len(MODEL_COLUMNS):
            raise InputError(f"{path}:{number}: {len(values)} columns, expected {len(MODEL_COLUMNS)}")
        rows.append(values)
    if not rows:
        raise InputError(f"{path}: no dies")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise InputError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(MODEL_COLUMNS)}


# ---- Figures ------------------------------------------------------------------

def filter_response(runs, figures):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    lines = []
    paths = require_all([runs / "tuned" / corner / "filter_ac.data" for corner in CORNERS])
    for corner, path in zip(CORNERS, paths):
        try:
            freq, response = measure.read_ac(path)
            f0, gain, q = measure.bandpass(freq, response)
        except measure.MeasureError as error:
            raise unreadable(path, error)
        print(f"filter_response {corner}: f0 {f0:.1f} Hz, {gain:.2f} dB, Q {q:.3f}")

        # phase taken to the branch that holds 0 deg at the peak, so every corner reads alike
        phase = np.unwrap(np.angle(response))
        peak = int(np.argmax(np.abs(response)))
        phase -= 2 * np.pi * round(phase[peak] / (2 * np.pi))

        top.semilogx(freq, 20 * np.log10(np.abs(response)), color=COLOURS[corner], linewidth=0.8)
        lines += bottom.semilogx(freq, np.degrees(phase), color=COLOURS[corner], linewidth=0.8,
                                 label=f"{corner}: {f0:.0f} Hz, {gain:.2f} dB, Q {q:.2f}")

    top.set_ylabel("gain (dB)")
    top.set_title("Filter at code 8, tuned", fontsize=9)
    bottom.legend(handles=lines, fontsize=6, loc="lower left")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(*RESPONSE_SPAN)
    bottom.set_xticks([4e3, 6e3, 8e3, 10e3, 12e3, 16e3], ["4k", "6k", "8k", "10k", "12k", "16k"])
    bottom.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
        axis.axvline(REFERENCE_HZ, color="grey", linewidth=0.6)
    save(figure, figures / "filter_response.png")


def cold_start(runs, figures):
    path = require(runs / "system" / "tt" / "system.data")
    try:
        table = measure.read_wrdata(path, 10)
        time, replica, vctrl = table[:, 0], table[:, 5], table[:, 7]
        edges = measure.rising_edges(time, replica, 0.0)
    except measure.MeasureError as error:
        raise unreadable(path, error)
    if len(edges) < 3:
        raise InputError(f"{path}: fewer than three replica edges")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(1e3 * edges[1:], 1e-3 / np.diff(edges), linewidth=0.8)
    top.axhline(REFERENCE_HZ / 1e3, color="grey", linewidth=0.6)
    top.set_ylabel("replica (kHz)")
    # the first crossings of the start-up are tens of kHz apart
    top.set_ylim(6, 10)
    top.set_title("Cold start at tt, 1 mVpp chopped tone", fontsize=9)
    bottom.plot(1e3 * time, vctrl, linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ms)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    save(figure, figures / "cold_start.png")


def tuning_range(runs, figures):
    paths = require_all([runs / "tuning" / corner / "command.log" for corner in CORNERS])
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, path in zip(CORNERS, paths):
        volts, hertz = read_tuning(path)
        axis.plot(volts, hertz / 1e3, marker="o", markersize=3, linewidth=0.8,
                  color=COLOURS[corner], label=corner)

    axis.axvspan(*PUMP_RANGE, color="grey", alpha=0.12, label="pump range")
    axis.set_xlim(PUMP_RANGE[0] - 0.15, PUMP_RANGE[1] + 0.15)
    axis.axhline(REFERENCE_HZ / 1e3, color="grey", linewidth=0.6)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("replica (kHz)")
    axis.set_title("Replica frequency against vctrl, code 8", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    save(figure, figures / "tuning_range.png")


def model_spread(runs, figures):
    paths = require_all([runs / "model" / corner / "model_dies.csv" for corner in CORNERS])
    dies = {corner: read_model_dies(path) for corner, path in zip(CORNERS, paths)}

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE)
    for axis, column in ((top, "untrimmed_pct"), (bottom, "trimmed_pct")):
        values = np.concatenate([dies[corner][column] for corner in CORNERS])
        bins = np.linspace(values.min(), values.max(), 31) if np.ptp(values) > 0 else 30
        for corner in CORNERS:
            axis.hist(dies[corner][column], bins=bins, histtype="step", color=COLOURS[corner], label=corner)
        axis.set_ylabel("dies")
        axis.grid(True, linewidth=0.3)
    for sign in (-1, 1):
        limit = bottom.axvline(sign * TRIMMED_LIMIT, color="grey", linewidth=0.8, label="limit")
        stretch = bottom.axvline(sign * TRIMMED_STRETCH, color="grey", linewidth=0.6, linestyle="--", label="stretch")
    bottom.legend(handles=[limit, stretch], fontsize=7)

    count = len(dies[CORNERS[0]]["die"])
    top.set_title(f"Model f0 error, {count} dies a corner", fontsize=9)
    top.set_xlabel("before trim, code 8 (%)")
    bottom.set_xlabel("after trim (%)")
    top.legend(fontsize=7)
    save(figure, figures / "model_spread.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ---- Main ---------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Datasheet figures from a sign-off run's spec folder")
    parser.add_argument("runs", type=pathlib.Path, help="spec folder holding BENCH/CORNER runs")
    parser.add_argument("--figures", type=pathlib.Path, default=FIGURES, help="output folder")
    arguments = parser.parse_args()
    if not arguments.runs.is_dir():
        print(f"plots: {arguments.runs}: no such folder")
        return 1
    arguments.figures.mkdir(parents=True, exist_ok=True)

    # Every figure is attempted, so one run names all of its missing inputs, and any failure fails the run.
    failures = 0
    for plot in (filter_response, cold_start, tuning_range, model_spread):
        try:
            plot(arguments.runs, arguments.figures)
        except InputError as error:
            print(f"plots: {plot.__name__}: {error}")
            plt.close("all")
            failures += 1
    if failures:
        print(f"plots: {failures} figure(s) not made")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
