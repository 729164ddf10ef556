# ----------------------------------------------------------------------------
# trimmed.py    Four-step search at 27 C and 1.8 V, f0 at the corner
# ----------------------------------------------------------------------------

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from buntune import measure, plant  # noqa: E402
from buntune.session import SimulationError  # noqa: E402

SEARCH_TEMP = 27.0
SEARCH_VDD = 1.8
# The logic counts its synchronizer's output in periods 13 to 28. Two flip-flops
# delay each sample, so those are the comparator's decisions at the reference
# edges of periods 11 to 26, and the code changes only at a step's end.
PERIODS = 28             # reference periods per step
AUTOZERO = 10            # az high in periods 1 to 10 of each step
DECIDE = range(11, 27)   # comparator samples counted by the majority
BITS = (3, 2, 1, 0)
T = plant.TREF
EDGE = 1e-6              # reference edge time
# The deck's reference rises at T/2 + kT. Step 0 starts at the first of these
# edges, and each sample is read where that edge crosses mid-rail. refbuf,
# which clocks the logic's first flip-flop, crosses within 0.1 us of it.
FIRST_EDGE = T / 2 + EDGE / 2
# Code and az follow the clock edge by nanoseconds in the logic. The bench
# stops at the end of the reference's rise, where the pulse source sets a time
# point, so each change lands on the time step after it.
LOGIC_DELAY = EDGE / 2


def decide(samples):
    """Majority of the samples: True where the output leads (clear the bit).

    A tie keeps the bit.
    """
    if len(samples) != len(DECIDE):
        raise measure.MeasureError(f"{len(samples)} samples, expected {len(DECIDE)}")
    return sum(samples) > len(samples) / 2


def same_die(first, second, tolerance=1e-4):
    """The trim ratio at code 8 read in two parts of one run must be equal.

    Two operating points of one die agree to about 1e-5 (the solver's
    tolerance); two dies differ by the ratio's mismatch, sigma about 0.15%.
    """
    if abs(first / second - 1) > tolerance:
        raise measure.MeasureError(
            f"trim ratio at code 8 differs between parts of the run ({first:.6f}, {second:.6f}): "
            "two dies were simulated")


def edge(step, period):
    """Mid-rail crossing of the reference edge that ends a period of a step.

    Period 0 is the edge that starts the step, at which the logic sets the
    step's code and raises az.
    """
    return FIRST_EDGE + (step * PERIODS + period) * T


def schedule(step):
    """Times of one step: code and az set, az cleared, step end, samples."""
    start = edge(step, 0) + LOGIC_DELAY
    release = edge(step, AUTOZERO) + LOGIC_DELAY
    end = edge(step, PERIODS) + LOGIC_DELAY
    return start, release, end, [edge(step, period) for period in DECIDE]


def search(die, volts):
    """The successive-approximation search, one continuous transient.

    The reference pin is held low so that the phase detector rests; the tone
    keeps the phase it has against the reference. Code and az change just after
    the edges at which the logic changes them, and lead is read at the edges at
    which the logic samples it. The operating point is taken with step 0's code
    and az, which the logic sets at the first edge.
    """
    die.set_vctrl(volts)
    die.set_tone(True)
    code = 0
    die.set_code(8, test_mode=True)
    die.set_pins(az=1)
    die.start(schedule(0)[1], edge(len(BITS), 0) + T / 2)
    for step, bit in enumerate(BITS):
        trial = code | (1 << bit)
        _, release, end, instants = schedule(step)
        if step:
            die.set_code(trial, test_mode=True)
            die.set_pins(az=1)
            die.resume(release)
        die.set_pins(az=0)
        die.resume(end)

        time, (lead,) = die.record("search", ["v(lead)"])
        samples = [bool(np.interp(instant, time, lead) > die.supply / 2) for instant in instants]
        leads = decide(samples)
        print(f"step {step}: code {trial:2d}, {sum(samples)} of {len(samples)} samples lead, "
              f"bit {bit} {'cleared' if leads else 'kept'}")
        if not leads:
            code = trial
    die.set_tone(False)
    return code


def main():
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    die = plant.Plant(os.environ["SIGNOFF_DIR"], "trimmed")
    try:
        die.set_conditions(SEARCH_TEMP, SEARCH_VDD)
        die.set_code(8, test_mode=False)
        ratio_search = die.trim_ratio()
        die.set_reference(False)
        volts, freq, peak, _ = die.find_vctrl(0.9)
        print(f"search conditions: vctrl {volts:.4f} V, replica {freq:.2f} Hz, {peak * 1e3:.1f} mV peak")

        die.set_conditions(SEARCH_TEMP, SEARCH_VDD, ramp=False)
        code = search(die, volts)
        nearest = {}
        for candidate in sorted({max(code - 1, 0), code, min(code + 1, 15)}):
            die.set_code(candidate, test_mode=False)
            nearest[candidate] = die.filter_ac()[0]
        best = min(nearest, key=lambda c: abs(nearest[c] - plant.FREF))

        die.set_conditions(temp, vdd)
        die.set_code(code, test_mode=False)
        volts, freq, peak, _ = die.find_vctrl(volts)
        f0, gain, q = die.filter_ac()
        print(f"AC operating point at the corner by {die.op_method}")

        # the ratio moves with itot, so both readings are taken at the deck's 0.9 V
        die.set_conditions(SEARCH_TEMP, SEARCH_VDD)
        die.set_code(8, test_mode=False)
        die.set_vctrl(0.9)
        ratio_measure = die.trim_ratio()
    finally:
        die.close()

    print(f"code = {code}")
    print(f"code_nearest = {best}")
    print(f"trim_ratio_search = {ratio_search:.6f}")
    print(f"trim_ratio_measure = {ratio_measure:.6f}")
    print(f"vctrl_v = {volts:.4f}")
    same_die(ratio_search, ratio_measure)
    print(f"f0_error_pct = {100 * (f0 / plant.FREF - 1):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, SimulationError) as error:
        print(f"trimmed: {error}")
        sys.exit(1)
