# ----------------------------------------------------------------------------
# post.py    Timeline, code and AC-nearest code of a test-mode run
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from buntune import measure, plant  # noqa: E402
from buntune.session import SimulationError  # noqa: E402

FREF = plant.FREF
TREF = plant.TREF
VECTORS = ["vout", "replica", "vctrl", "refbuf", "lead", "az", "test_en",
           "code3", "code2", "code1", "code0", "done"]
LOCK_BAND = 0.005        # every period within 0.5% of the final frequency
REF_BAND = 0.001         # final frequency within 0.1% of the reference
HELD = 2e-3              # vctrl is averaged over the last 2 ms before test_en
PERIODS = 28
AUTOZERO = 10
# sar_trim counts the samples that its synchronizer delivers at edges 13 to 28
# of a step, which are the comparator's outputs at edges 11 to 26.
COUNTED = range(11, 27)
RAIL = 0.3               # a logic pin is read as a level only beyond 30% of vdd from mid-rail


class RunError(Exception):
    """The record does not show the sequence that the search needs."""


def read(folder):
    table = measure.read_wrdata(folder / "testmode.data", 2 * len(VECTORS))
    record = {name: table[:, 2 * k + 1] for k, name in enumerate(VECTORS)}
    record["time"] = table[:, 0]
    return record


def crossings(time, signal, level, rising=True):
    if rising:
        return measure.rising_edges(time, signal, level)
    return measure.rising_edges(time, -signal, -level)


def level(record, name, instant, vdd):
    value = float(np.interp(instant, record["time"], record[name]))
    if abs(value - vdd / 2) < RAIL * vdd:
        raise RunError(f"{name} at {value:.3f} V at {instant * 1e3:.4f} ms, between the logic levels")
    return value > vdd / 2


def code_at(record, instant, vdd):
    return sum(int(level(record, f"code{bit}", instant, vdd)) << bit for bit in range(4))


def lock(record, wait):
    """Lock time, final replica frequency and held vctrl, all before test_en."""
    time = record["time"]
    before = time < wait
    edges = measure.rising_edges(time[before], record["replica"][before], 0.0)
    locked, final = measure.lock_time(edges, band=LOCK_BAND)
    held = (time > wait - HELD) & before
    vctrl = measure.average(time[held], record["vctrl"][held])
    return locked, final, vctrl


def steps(record, wait, vdd):
    """Each step's trial code, its counted samples, and the code after done."""
    time = record["time"]
    clock = crossings(time, record["refbuf"], vdd / 2)
    clock = clock[clock > wait]
    az_rise = crossings(time, record["az"], vdd / 2)
    az_rise = az_rise[az_rise > wait]
    az_fall = crossings(time, record["az"], vdd / 2, rising=False)
    done_rise = crossings(time, record["done"], vdd / 2)
    done_rise = done_rise[done_rise > wait]
    if not len(az_rise):
        raise RunError("az never rose after test_en, so the logic did not start")

    # every logic pin must sit at a level half a period after each clock edge
    for edge in clock[clock < time[-1] - TREF]:
        for name in ("code3", "code2", "code1", "code0", "done", "az"):
            level(record, name, edge + TREF / 2, vdd)

    results = []
    for rise in az_rise:
        # az is set on the clock edge that starts the step
        first = int(np.searchsorted(clock, rise)) - 1
        if first < 0 or rise - clock[first] > 1e-6:
            raise RunError(f"az rose at {rise * 1e3:.4f} ms, away from any clock edge")
        trial = code_at(record, clock[first] + TREF / 2, vdd)
        falls = az_fall[az_fall > rise]
        autozero = (falls[0] - rise) / TREF if len(falls) else float("nan")
        counted = [first + period for period in COUNTED]
        if counted[-1] >= len(clock):
            results.append({"start": clock[first], "trial": trial, "autozero": autozero,
                            "samples": None})
            continue
        samples = [bool(np.interp(clock[k], time, record["lead"]) > vdd / 2) for k in counted]
        results.append({"start": clock[first], "trial": trial, "autozero": autozero,
                        "samples": samples})
    done = float(done_rise[0]) if len(done_rise) else None
    final = code_at(record, done + TREF / 2, vdd) if done is not None else None
    if done is not None and not level(record, "done", time[-1], vdd):
        raise RunError("done fell again before the end of the run")
    if done is not None and code_at(record, time[-1], vdd) != final:
        raise RunError("the code changed after done")
    return results, done, final


def nearest(folder, header, netlist, corner, vctrl, code):
    """Normal-mode filter f0 from AC at the held vctrl, for codes around the one found.

    f0 rises with the code, so codes are added on the side of 8 kHz until the
    set brackets it.
    """
    os.environ.update({"SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"]),
                       "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)})
    die = plant.Plant(folder, "nearest")
    f0 = {}
    try:
        die.set_conditions(corner["temp"], corner["vdd"], ramp=False)
        die.set_vctrl(vctrl)

        def at(candidate):
            die.set_code(candidate, test_mode=False)
            f0[candidate] = die.filter_ac()[0]
            print(f"code {candidate:2d}: f0 {f0[candidate]:.2f} Hz ({100 * (f0[candidate] / FREF - 1):+.3f}%)")

        at(code)
        step = -1 if f0[code] > FREF else 1
        candidate = code + step
        while 0 <= candidate <= 15:
            at(candidate)
            if (f0[candidate] > FREF) != (f0[code] > FREF):
                break
            candidate += step
    finally:
        die.close()
    return f0


def report(folder, header, netlist, corner, full):
    folder = pathlib.Path(folder)
    vdd = corner["vdd"]
    try:
        log = (folder / "run.log").read_text(errors="replace")
        found = re.search(r"^twait = (\S+)", log, re.MULTILINE)
        if not found:
            raise RunError("run.log gives no test_en time")
        wait = float(found.group(1))
        record = read(folder)

        locked, final, vctrl = lock(record, wait)
        error = 100 * (final / FREF - 1)
        print(f"lock_time_ms = {locked * 1e3:.3f}")
        print(f"vco_error_pct = {error:.4f}  (last 16 periods before test_en)")
        print(f"vctrl_v = {vctrl:.4f}  (mean over the last {HELD * 1e3:.0f} ms before test_en)")
        if abs(error) > 100 * REF_BAND:
            raise RunError(f"the loop is {error:+.3f}% off the reference when test_en rises")

        rises = crossings(record["time"], record["test_en"], vdd / 2)
        if not len(rises):
            raise RunError("test_en never rose")
        print(f"test_en_ms = {rises[0] * 1e3:.3f}")

        results, done, code = steps(record, wait, vdd)
        for number, step in enumerate(results):
            line = (f"step {number}: starts {step['start'] * 1e3:.3f} ms, code {step['trial']:2d}, "
                    f"az high {step['autozero']:.2f} periods")
            if step["samples"] is None:
                line += ", run ends before its samples"
            else:
                leads = sum(step["samples"])
                line += f", {leads} of {len(step['samples'])} samples lead"
            print(line)

        search = (record["time"] > rises[0]) & (record["time"] < (done or record["time"][-1]))
        drift = measure.average(record["time"][search], record["vctrl"][search]) - vctrl
        print(f"vctrl_search_shift_mv = {drift * 1e3:.2f}")

        if done is None:
            raise RunError(f"done never rose; {len(results)} steps seen")
        print(f"done_ms = {done * 1e3:.3f}")
        if len(results) != 4:
            raise RunError(f"{len(results)} steps before done, expected 4")

        # the logic's own decisions against the majority of the samples read here
        expected = 0
        for number, step in enumerate(results):
            bit = 3 - number
            if step["trial"] != expected | (1 << bit):
                raise RunError(f"step {number} tried code {step['trial']}, expected {expected | (1 << bit)}")
            if sum(step["samples"]) <= len(step["samples"]) / 2:
                expected |= 1 << bit
        if expected != code:
            raise RunError(f"the logic held code {code}, the samples read here give {expected}")
        print(f"code = {code}")
        if not full:
            print("development run: no AC-nearest code")
            return 0

        f0 = nearest(folder, header, netlist, corner, vctrl, code)
        best = min(f0, key=lambda candidate: abs(f0[candidate] - FREF))
        print(f"code_nearest = {best}")
        print(f"f0_error_pct = {100 * (f0[code] / FREF - 1):.4f}  (code {code}, normal mode, AC at vctrl_v)")
        if best != code:
            print(f"f0_error_nearest_pct = {100 * (f0[best] / FREF - 1):.4f}  (code {best})")
        return 0
    except (RunError, measure.MeasureError, SimulationError) as error:
        print(f"testmode: {error}")
        return 1


if __name__ == "__main__":
    # post.py FOLDER reads a finished run again, taking the header and netlist it left
    run = pathlib.Path(sys.argv[1])
    sys.exit(report(run, run / "header.spice", run / "cells.spice",
                    {"process": "tt", "temp": 27.0, "vdd": 1.8}, full=run.name == "run"))
