# ----------------------------------------------------------------------------
# run.py    Test-mode run of the whole circuit at tt
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches" / "testmode"))

import post  # noqa: E402

DECK = ROOT / "benches" / "testmode" / "testmode.sp"
LOGIC = ROOT / "build" / "testmode" / "sar_trim.vvp"
CORNER = {"process": "tt", "temp": 27.0, "vdd": 1.8}
LEAVES = ["ota_gm1", "core", "ota_gm4", "cmfb", "ngl_pair", "gmc_bias", "comparator", "pfd",
          "chargepump", "loopfilter", "vtoi", "trim_mirror", "bias"]
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]
ERRORS = re.compile(r"^\s*(error|fatal)\b|\berror:|singular matrix|timestep too small|"
                    r"simulation\(s\) aborted|unable to open|mismatched xspice", re.IGNORECASE)


def set_parameter(text, name, value):
    pattern = re.compile(rf"^(\.param\s+{name}\s*=\s*)\S+", re.MULTILINE)
    if not pattern.search(text):
        raise SystemExit(f"testmode: no .param {name} in {DECK.name}")
    return pattern.sub(lambda match: match.group(1) + value, text, count=1)


def write_inputs(folder, wait, steps):
    """Header, schematic netlist and deck, as signoff writes them for a run."""
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not kit.exists():
        raise SystemExit(f"testmode: no model library at {kit}")
    header = folder / "header.spice"
    header.write_text(f".lib {kit} {CORNER['process']}\n.temp {CORNER['temp']:g}\n"
                      f".param vdd={CORNER['vdd']:g}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {ROOT / 'design' / f'{leaf}.spice'}\n" for leaf in LEAVES))
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    title, body = DECK.read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    if wait is not None:
        body = set_parameter(body, "wait", wait)
    if steps is not None:
        body = set_parameter(body, "steps", str(steps))
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return deck, header, netlist


def simulate(folder, deck):
    log = folder / "run.log"
    start = os.times()
    with open(log, "w") as handle:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    finish = os.times()
    cpu = (finish.children_user + finish.children_system) - (start.children_user + start.children_system)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if result.returncode != 0 or problems:
        print(f"testmode: ngspice exited {result.returncode}; see {log}")
        for line in problems[:10]:
            print(f"  {line}")
        return None
    if not (folder / "testmode.data").exists():
        print(f"testmode: ngspice wrote no testmode.data; see {log}")
        return None
    return cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    # Both options are development settings: a run with either is written to
    # build/testmode/dev and never stands as the test-mode result.
    parser.add_argument("--wait", help="time at which test_en rises, e.g. 7m")
    parser.add_argument("--steps", type=int, choices=range(1, 5), help="stop after this many steps")
    args = parser.parse_args()

    development = args.wait is not None or args.steps is not None
    folder = ROOT / "build" / "testmode" / ("dev" if development else "run")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.data"):
        old.unlink()
    if not LOGIC.exists():
        print(f"testmode: {LOGIC} is missing; make builds it")
        return 1

    deck, header, netlist = write_inputs(folder, args.wait, args.steps)
    if development:
        print(f"DEVELOPMENT SETTING (wait {args.wait or 'as deck'}, steps {args.steps or 4}): "
              "not the test-mode result")
    print(f"schematic netlist (every leaf from design/), tt, 27 C, 1.8 V; runs in {folder}")
    started = time.time()
    cpu = simulate(folder, deck)
    if cpu is None:
        return 1
    print(f"transient: {cpu / 60:.1f} CPU minutes, {(time.time() - started) / 60:.1f} minutes wall")
    return post.report(folder, header, netlist, CORNER, full=not development)


if __name__ == "__main__":
    sys.exit(main())
