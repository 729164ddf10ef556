# ----------------------------------------------------------------------------
# test_noise.py    The noise deck's method on a known resistor
# ----------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "noise.sp"

BOLTZMANN = 1.380649e-23
KELVIN = 27.0 + 273.15
EXPECTED_NV = math.sqrt(4 * BOLTZMANN * KELVIN * 50e3) * 1e9

# 50 kohm at 27 C: sqrt(4 k T R) = 28.79 nV/rtHz at the output and, at unit gain, at the input
NETWORK = """* known network: 50 kohm in the positive leg, unit gain
vcm    srcn  0     0
vdiff  srcp  srcn  dc 0 ac 1
rleg   srcp  outp  50k
vshort outn  srcn  0
cout   outp  0     1f
.control
set num_threads=1
"""


def method_lines(text):
    """The deck's lines from the noise-method marker to .endc."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("* ---- Noise method"))
    end = next(i for i in range(start, len(lines)) if lines[i].strip() == ".endc")
    return "\n".join(lines[start:end + 1])


def run_method(method, folder):
    deck = folder / "known.sp"
    deck.write_text("* noise method on a known network\n" + NETWORK + method + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=120, stdin=subprocess.DEVNULL)
    figures = dict(re.findall(r"^(\w+_noise_nv) = ([-+0-9.eE]+)\s*$", result.stdout, re.M))
    if result.returncode != 0 or set(figures) != {"input_noise_nv", "output_noise_nv"}:
        raise RuntimeError("noise method did not print both densities:\n" + result.stdout[-2000:]
                           + result.stderr[-2000:])
    return {name: float(value) for name, value in figures.items()}


def close_to_known(value):
    return abs(value / EXPECTED_NV - 1) < 0.01


def test_method_reads_the_known_resistor(tmp_path):
    figures = run_method(method_lines(DECK.read_text()), tmp_path)
    assert close_to_known(figures["output_noise_nv"]), figures
    assert close_to_known(figures["input_noise_nv"]), figures


# Each variant below is a deliberate test bug, written into a copy of the method
# only: it shows that the check above rejects a method off by a factor of 2, one
# that squares the density and one that takes its root.
WRONG_METHODS = {
    "factor_of_2": ("inoise_spectrum * 1e9", "2 * inoise_spectrum * 1e9"),
    "squared": ("inoise_spectrum * 1e9", "inoise_spectrum^2 * 1e9"),
    "root": ("inoise_spectrum * 1e9", "sqrt(inoise_spectrum) * 1e9"),
}


@pytest.mark.parametrize("variant", sorted(WRONG_METHODS))
def test_wrong_method_is_rejected(tmp_path, variant):
    old, new = WRONG_METHODS[variant]
    method = method_lines(DECK.read_text())
    assert old in method
    figures = run_method(method.replace(old, new, 1), tmp_path)
    assert not close_to_known(figures["input_noise_nv"]), figures
