# ----------------------------------------------------------------------------
# measure.py    Figures from ngspice sweeps and transients
# ----------------------------------------------------------------------------

import math
import re

import numpy as np


class MeasureError(Exception):
    """A sweep or record that can't give the figure asked for."""


# ---- Reading ngspice output -------------------------------------------------

def read_wrdata(path, columns):
    """Read an ngspice wrdata file holding `columns` vectors.

    wrdata writes a scale column before every vector, so a file of n vectors
    has 2n columns (3n for complex ones, handled by the caller through
    `columns`). Every line must parse and the column count must match.
    """
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                text = line.strip()
                if not text or text.startswith("#"):
                    continue
                try:
                    values = [float(word) for word in text.split()]
                except ValueError:
                    raise MeasureError(f"{path}:{number}: unparsed line: {text[:60]}")
                if len(values) != columns:
                    raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
                rows.append(values)
    except OSError as error:
        raise MeasureError(f"{path}: {error}")
    if not rows:
        raise MeasureError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return table


def operating_point_method(log):
    """How ngspice reached an operating point, from the lines it printed.

    Returns "newton", "gmin" or "source" for a converged DC solution and
    "transient" where every DC method failed and ngspice settled for the end
    of a short transient, which need not be a state of the circuit at all.
    """
    if re.search(r"transient op failed", log, re.IGNORECASE):
        raise MeasureError("operating point not found: the transient operating point failed too")
    if "Transient op started" in log:
        if "Transient op finished successfully" not in log:
            raise MeasureError("operating point not found: the transient operating point did not finish")
        return "transient"
    if re.search(r"source stepping completed", log, re.IGNORECASE):
        return "source"
    if re.search(r"gmin stepping completed", log, re.IGNORECASE):
        return "gmin"
    if re.search(r"stepping failed", log, re.IGNORECASE):
        raise MeasureError("operating point not found: gmin and source stepping failed")
    return "newton"


def check_common_mode(levels, reference, band):
    """Every node pair's common mode within `band` of `reference`.

    `levels` maps a name to the two voltages of a differential node.
    """
    for name, (plus, minus) in levels.items():
        common = 0.5 * (plus + minus)
        if not math.isfinite(common) or abs(common - reference) > band:
            raise MeasureError(f"{name} common mode at {common:.3f} V, "
                               f"{(common - reference) * 1e3:+.0f} mV from its {reference:.3f} V reference")


def check_ratio(name, numerator, denominator, expected, band):
    """numerator/denominator within `band` (relative) of `expected`."""
    if not (denominator > 0 and numerator > 0):
        raise MeasureError(f"{name}: no current ({numerator:.3g}, {denominator:.3g})")
    ratio = numerator / denominator
    if abs(ratio / expected - 1) > band:
        raise MeasureError(f"{name} {ratio:.4f} against {expected:.4f} for the code")
    return ratio


def read_ac(path):
    """Frequency and complex response from `wrdata` of one complex vector."""
    table = read_ac_columns(path, 1)
    return table[0], table[1]


def read_ac_columns(path, vectors):
    """Frequency and `vectors` complex responses from one wrdata file."""
    table = read_wrdata(path, 3 * vectors)
    freq = table[:, 0]
    responses = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(vectors)]
    return [freq] + responses


# ---- AC sweeps --------------------------------------------------------------

def _check_sweep(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.size < 5 or response.size != freq.size:
        raise MeasureError("sweep missing or too short")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("sweep frequencies not increasing")
    if not np.all(np.isfinite(response)):
        raise MeasureError("sweep holds a value that is not finite")
    return freq, response


def phase_at(freq, response, f):
    """Phase in radians of `response` at frequency f, interpolated in log f."""
    freq, response = _check_sweep(freq, response)
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f} Hz lies outside the sweep")
    phase = np.unwrap(np.angle(response))
    return float(np.interp(math.log(f), np.log(freq), phase))


def phase_sign(freq, response, f):
    """+1 where the response leads at f (its f0 lies above f), -1 where it lags."""
    phase = phase_at(freq, response, f)
    wrapped = math.atan2(math.sin(phase), math.cos(phase))
    if wrapped == 0.0:
        raise MeasureError(f"phase exactly zero at {f} Hz, no sign")
    return 1 if wrapped > 0 else -1


def bandpass(freq, response):
    """f0, gain at f0 (dB) and Q of a bandpass response.

    f0 is where the phase falls through zero near the magnitude peak, as the
    phase-sign trim sees it. Q is f0 over the -3 dB bandwidth.
    """
    freq, response = _check_sweep(freq, response)
    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == freq.size - 1:
        raise MeasureError("magnitude peak at the edge of the sweep")
    phase = np.unwrap(np.angle(response))
    phase = phase - 2 * math.pi * round(phase[peak] / (2 * math.pi))

    logf = np.log(freq)
    crossings = [k for k in range(freq.size - 1) if phase[k] > 0 >= phase[k + 1]]
    if not crossings:
        raise MeasureError("phase does not fall through zero: wrong sign or no resonance in the sweep")
    k = min(crossings, key=lambda index: abs(index - peak))
    fraction = phase[k] / (phase[k] - phase[k + 1])
    f0 = math.exp(logf[k] + fraction * (logf[k + 1] - logf[k]))
    gain = float(np.interp(math.log(f0), logf, magnitude))

    half = gain / math.sqrt(2)
    low = _crossing(logf[: peak + 1][::-1], magnitude[: peak + 1][::-1], half)
    high = _crossing(logf[peak:], magnitude[peak:], half)
    q = f0 / (math.exp(high) - math.exp(low))
    return f0, 20 * math.log10(gain), q


def _crossing(logf, magnitude, level):
    for k in range(len(magnitude) - 1):
        if magnitude[k] >= level > magnitude[k + 1]:
            fraction = (magnitude[k] - level) / (magnitude[k] - magnitude[k + 1])
            return logf[k] + fraction * (logf[k + 1] - logf[k])
    raise MeasureError("the -3 dB points do not both lie in the sweep")


def double_injection(tv, ti):
    """Loop gain from Middlebrook's voltage and current injections at one cut.

    tv = -v(driving side) / v(load side), with a series voltage source in the
    cut; ti = i(into the driving side) / i(into the load side), with a shunt
    current source at the cut. Each alone is wrong by the ratio of the two
    sides' impedances; together they give the return ratio T with both sides
    loaded as in the closed loop (Middlebrook, Measurement of loop gain in
    feedback systems, 1975):

        T = (tv ti - 1) / (tv + ti + 2)

    T is positive at low frequency for negative feedback.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError("voltage and current injections of unequal length")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("double injection: tv + ti + 2 is zero")
    return (tv * ti - 1) / denominator


def phase_margin(freq, loop):
    """Crossover frequency and phase margin (degrees) of a return ratio.

    The crossover is the last fall of |T| through 1, and the phase is unwrapped
    from the lowest frequency, where T must be real and positive.
    """
    freq, loop = _check_sweep(freq, loop)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below 1 at the lowest frequency")
    if abs(np.angle(loop[0])) > math.pi / 4:
        raise MeasureError(f"loop gain at {freq[0]:g} Hz is not positive (phase "
                           f"{math.degrees(np.angle(loop[0])):.1f} deg): not negative feedback")
    falls = [k for k in range(freq.size - 1) if magnitude[k] >= 1 > magnitude[k + 1]]
    if not falls:
        raise MeasureError("loop gain does not cross 1 in the sweep")
    k = falls[-1]
    logf = np.log(freq)
    fraction = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    crossover = math.exp(logf[k] + fraction * (logf[k + 1] - logf[k]))
    phase = np.unwrap(np.angle(loop))
    return crossover, 180 + math.degrees(float(np.interp(math.log(crossover), logf, phase)))


# ---- Transients ---------------------------------------------------------------

def fundamental(time, signal, f, start, stop):
    """Complex amplitude (peak) of the component at f over whole periods.

    The record is resampled on a uniform grid first, because ngspice's time
    steps are uneven. The window is cut to a whole number of periods that ends
    at `stop`.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 10 or signal.size != time.size:
        raise MeasureError("transient record missing or too short")
    periods = math.floor((stop - start) * f + 1e-9)
    if periods < 1:
        raise MeasureError("window shorter than one period")
    start = stop - periods / f
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window outside the record")
    points = periods * 400
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    values = np.interp(grid, time, signal)
    return 2 * np.mean(values * np.exp(-2j * math.pi * f * grid))


def gain_fundamental_db(time, vin, vout, f, start, stop):
    """Gain in dB from input to output, on the fundamental at f."""
    source = fundamental(time, vin, f, start, stop)
    result = fundamental(time, vout, f, start, stop)
    if abs(source) == 0:
        raise MeasureError("no input at the fundamental")
    return 20 * math.log10(abs(result) / abs(source))


def rising_edges(time, signal, level):
    """Times at which signal rises through level, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or signal.size != time.size:
        raise MeasureError("record missing")
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def lock_time(edges, band=0.005, settle=16):
    """Lock time and final frequency from a record of rising-edge times.

    The final frequency is the mean over the last `settle` periods. Lock is
    the start of the first period after which every period's frequency stays
    within `band` of the final one.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < settle + 2:
        raise MeasureError("too few periods in the record")
    frequency = 1.0 / np.diff(edges)
    final = (settle) / (edges[-1] - edges[-1 - settle])
    outside = np.nonzero(np.abs(frequency / final - 1) > band)[0]
    if outside.size == 0:
        return float(edges[0]), float(final)
    last = int(outside[-1])
    if last >= frequency.size - settle:
        raise MeasureError("frequency still outside the band in the last periods")
    return float(edges[last + 1]), float(final)


def amplitude(time, signal, start, stop):
    """Half the peak-to-peak of signal between start and stop."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasureError("too few points in the window")
    part = signal[window]
    return float((part.max() - part.min()) / 2)


def frequency(edges, periods):
    """Mean frequency over the last `periods` periods of an edge record."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < periods + 1:
        raise MeasureError("too few periods in the record")
    return periods / (edges[-1] - edges[-1 - periods])


# ---- Worst cases ----------------------------------------------------------------

def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    return max(values, key=abs)


def lowest(values):
    """The least value (worst phase margin)."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    return min(values)


def average(time, signal):
    """Time average of signal over its record (trapezoidal)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or signal.size != time.size or time[-1] <= time[0]:
        raise MeasureError("record missing")
    return float(np.trapezoid(signal, time) / (time[-1] - time[0]))
