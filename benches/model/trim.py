# ----------------------------------------------------------------------------
# trim.py    Trim mirror group currents for the model bench
# ----------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent))

from buntune import model  # noqa: E402
from benches.model import resonator  # noqa: E402
from benches.model.spice import Conditions, DeckError, need, run  # noqa: E402

OUTPUT_LEVEL = 0.5           # gmc_bias diode input, both outputs
FIT_RESIDUAL = 2e-4          # group sums against every code's ratio

DECK = resonator.SUPPLY_AND_PINS + """
xtrim  itot ibf ibr trim3 trim2 trim1 trim0 code3 code2 code1 code0 test_en vdd 0 trim_mirror
vibf   ibf   0  {level}
vibr   ibr   0  {level}
"""


def _code_lines(tag, code, test_mode, vdd):
    pins = "code" if test_mode else "trim"
    lines = [f"alter vtest dc = {vdd if test_mode else 0}"]
    lines += [f"alter v{prefix}{k} dc = {vdd if (prefix == pins and (code >> k) & 1) else 0}"
              for prefix in ("trim", "code") for k in range(4)]
    return lines + ["op", "let ratio = i(vibf) / i(vibr)", f"echo PROBE {tag} $&ratio"]


def trim_units(folder, conditions_list, itot, seed=None):
    """Group currents of one die at each condition, in replica units.

    Every code is read in both modes, and the six groups are fitted to the 32
    ratios. A residual above FIT_RESIDUAL means the groups do not add up.
    """
    name = f"trim_seed{seed}" if seed is not None else "trim_nominal"
    lines = []
    for index, (temp, vdd) in enumerate(conditions_list):
        lines += [f"option temp={temp}", f"alter vdd dc = {vdd}", f"alter vfeed dc = {vdd}"]
        for test_mode in (False, True):
            for code in range(16):
                lines += _code_lines(f"c{index}_{int(test_mode)}_{code}", code, test_mode, vdd)
    body = DECK.format(vdd=1.8, itot=itot, level=OUTPUT_LEVEL) + "\n.control\n" + "\n".join(lines) + "\n.endc\n"
    figures, _ = run(folder, name, Conditions(*conditions_list[0], seed=seed), body)

    results = []
    for index in range(len(conditions_list)):
        keys = [(code, bool(test)) for test in (0, 1) for code in range(16)]
        values = need(figures, [f"c{index}_{int(test)}_{code}" for code, test in keys], name)
        units, residual = model.fit_trim_units(dict(zip(keys, values)))
        if residual > FIT_RESIDUAL:
            raise DeckError(f"{name}: trim groups miss a code's ratio by {residual:.2e}")
        results.append(tuple(float(unit) for unit in units))
    return results
