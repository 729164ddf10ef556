# ----------------------------------------------------------------------------
# logic.py    Trim search logic in Icarus, bench and reset test
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar_trim.sv"
TESTBENCHES = {
    "failures": ("sar_trim_tb", ROOT / "tb" / "sar_trim_tb.sv"),
    "unknown_outputs": ("sar_trim_reset_tb", ROOT / "tb" / "sar_trim_reset_tb.sv"),
}
TIMEOUT = 300            # s for each compile or run; both take seconds
FIGURE = re.compile(r"logic\.(\w+) = (\d+)")
MESSAGE = re.compile(r"logic: [^=]*")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class BenchError(Exception):
    """The logic could not be compiled, run or read."""


def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not end within {TIMEOUT} s") from None
    return result


def simulate(top, testbench, folder):
    """Compile and run one testbench, return what it printed."""
    image = folder / f"{top}.vvp"
    # Icarus warnings fail the bench too: an implicit net or a truncated
    # constant in either file would otherwise pass silently.
    compiled = run(["iverilog", "-g2012", "-Wall", "-I", str(testbench.parent), "-s", top, "-o", str(image),
                    str(testbench), str(RTL)], folder)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or (compiled.stdout + compiled.stderr).strip():
        raise BenchError(f"iverilog on {testbench.name}: {(compiled.stdout + compiled.stderr).strip()[:2000]}")

    simulated = run(["vvp", "-n", str(image)], folder)
    text = simulated.stdout + simulated.stderr
    (folder / f"{top}.log").write_text(text)
    if simulated.returncode != 0:
        raise BenchError(f"vvp on {top} exited with {simulated.returncode}: {text.strip()[-2000:]}")
    return text


def figures(text):
    """The figures that a testbench printed; any line of another form fails."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or MESSAGE.fullmatch(line) or FINISH.fullmatch(line):
            continue
        match = FIGURE.fullmatch(line)
        if not match:
            raise BenchError(f"unparsed line: {line}")
        if match.group(1) in found:
            raise BenchError(f"logic.{match.group(1)} printed twice")
        found[match.group(1)] = int(match.group(2))
    return found


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")

    results = {}
    for figure, (top, testbench) in TESTBENCHES.items():
        text = simulate(top, testbench, folder)
        found = figures(text)
        if list(found) != [figure]:
            raise BenchError(f"{top} printed {sorted(found) or 'no figure'}, expected logic.{figure}")
        results[figure] = found[figure]
        for line in text.splitlines():
            if MESSAGE.fullmatch(line.strip()):
                print(line.strip())

    for figure, value in results.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic: {error}")
        sys.exit(1)
