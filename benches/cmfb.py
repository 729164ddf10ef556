# ----------------------------------------------------------------------------
# cmfb.py    Phase margin of the four common-mode loops at the lock
# ----------------------------------------------------------------------------
#
# The whole plant (bias chain, V-to-I, trim mirror at code 8, both comparators,
# 2 pF on each output, inputs at vdd/2 through 50 kohm) is first brought to the
# corner's lock as the tuned bench does: the replica oscillates at the
# reference with vctrl forced. At that vctrl each loop is cut between its cmfb's
# output and every gate that the output drives, and its return ratio is taken
# by Middlebrook's double injection there, so that both sides of the cut carry
# their real load. All four loops stay closed while one is measured.

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from buntune import measure, plant  # noqa: E402
from buntune.session import SimulationError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# loop, control net in buntune_plant, and the (instance, port) pins that the
# net drives; the one pin left on the net must be the cmfb output
CUTS = [
    ("filter_bp", "fctlbp", [("xcore", "fctlbp"), ("xbq", "ctlbpo")], ("xbq", "ctlbp")),
    ("filter_lp", "fctllp", [("xcore", "fctllp")], ("xbq", "ctllp")),
    ("replica_bp", "rctlbp", [("xcore", "rctlbp")], ("xrep", "ctlbp")),
    ("replica_lp", "rctllp", [("xcore", "rctllp")], ("xrep", "ctllp")),
]
SUBCIRCUITS = {"core": "core", "biquad": "biquad", "replica": "replica"}
SWEEP = "ac dec 50 1m 10meg"


def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def ports(name):
    """Port names of a subcircuit of design/, from its .subckt line."""
    for line in logical_lines((ROOT / "design" / f"{SUBCIRCUITS[name]}.spice").read_text()):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise measure.MeasureError(f"no .subckt {name} in design/{SUBCIRCUITS[name]}.spice")


def cut_plant():
    """buntune_plant with each control net split into a driving side (the
    cmfb output, NET) and a load side (NET_o), joined by a 0 V series source
    and fed by a 0 A shunt source for the injections."""
    lines = logical_lines((ROOT / "design" / "buntune.spice").read_text())
    start = next(k for k, line in enumerate(lines) if re.match(r"\.subckt\s+buntune_plant\b", line, re.I))
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    body = [line.split() for line in lines[start + 1:end]]
    instances = {words[0]: words for words in body if words and words[0].lower().startswith("x")}
    for loop, net, loads, driver in CUTS:
        for instance, port in loads:
            words = instances[instance]
            position = 1 + ports(words[-1]).index(port)
            if words[position] != net:
                raise measure.MeasureError(f"{instance} pin {port} is on {words[position]}, not {net}")
            words[position] = f"{net}_o"
        left = []
        for words in body:
            for k, word in enumerate(words[1:], 1):
                if word == net:
                    is_pin = words[0].lower().startswith("x") and k < len(words) - 1
                    left.append((words[0], ports(words[-1])[k - 1] if is_pin else f"node {k}"))
        if left != [driver]:
            raise measure.MeasureError(f"{net} drives {left} after the cut, expected only {driver}")
    sources = []
    for loop, net, _, _ in CUTS:
        sources += [f"vz_{loop} {net}_o {net} dc 0 ac 0", f"iz_{loop} vss {net} dc 0 ac 0"]
    text = [lines[start]] + [" ".join(words) for words in body] + sources + [lines[end]]
    return "* buntune_plant with its four common-mode loops cut for injection (benches/cmfb.py)\n" + \
        "\n".join(text) + "\n"


def loop_gain(die, loop, net):
    """Return ratio of one loop by a voltage and a current injection."""
    source, shunt = f"@v.xdut.vz_{loop}[acmag]", f"@i.xdut.iz_{loop}[acmag]"
    responses = []
    for voltage, current in ((1, 0), (0, 1)):
        die.session.send([f"alter {source} = {voltage}", f"alter {shunt} = {current}", "delete all"])
        text = die.session.send([SWEEP])
        if die.op_setting == plant.OPTRAN_DEFAULT and measure.operating_point_method(text) == "transient":
            raise measure.MeasureError(f"{loop}: the AC analysis fell back to a transient operating point")
        vectors = [f"v(xdut.{net})", f"v(xdut.{net}_o)", f"i(v.xdut.vz_{loop})"]
        table = die.session.table(f"{loop}_{'v' if voltage else 'i'}", vectors, columns_each=3)
        responses.append([table[:, 0]] + [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(3)])
    die.session.send([f"alter {source} = 0", f"alter {shunt} = 0"])
    (freq, driving, load, _), (_, _, _, through) = responses
    tv = -driving / load
    # i(vz) flows from the load side into the driving side; the shunt's 1 A
    # enters the driving side
    ti = (1 + through) / (-through)
    return freq, measure.double_injection(tv, ti)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    top = folder / "buntune_cut.spice"
    top.write_text(cut_plant())
    die = plant.Plant(folder, "cmfb", top=top)
    try:
        volts, freq, peak, points = die.tune()
        print("\n".join(plant.step_lines(points)))
        die.set_conditions(die.temp, die.supply, ramp=False)
        die.operating_point()
        print(f"operating point by {die.op_method}")
        margins = {}
        for loop, net, _, _ in CUTS:
            sweep, gain = loop_gain(die, loop, net)
            crossover, margin = measure.phase_margin(sweep, gain)
            margins[loop] = margin
            print(f"{loop}_crossover_khz = {crossover / 1e3:.2f}")
            print(f"{loop}_margin_deg = {margin:.2f}")
        die.restore_operating_point()
    finally:
        die.close()
    print(f"vctrl_v = {volts:.4f}")
    print(f"phase_margin_deg = {measure.lowest(margins.values()):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, SimulationError) as error:
        print(f"cmfb: {error}")
        sys.exit(1)
