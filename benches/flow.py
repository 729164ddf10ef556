# ----------------------------------------------------------------------------
# flow.py    Slack and route violations of the trim logic's layout
# ----------------------------------------------------------------------------

import json
import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RUN = pathlib.Path("sky130hd") / "sar_trim" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TIME_LIMIT = 20 * 60
AGREEMENT = 0.025                   # ns, between the corner report and the flow's one-session figure
PHYSICAL_ONLY = ("fill_cell", "tap_cell", "endcap_cell")
RECORDS = ("6_finish.rpt", "6_corners.rpt", "5_route_drc.rpt")


class FlowError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) > 1e20:
        raise FlowError(f"{where}: {text!r} is no finite figure")
    return value


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"{path} cannot be read: {error}") from None


def metrics(name):
    path = WORK / "logs" / RUN / name
    try:
        return json.loads(read(path))
    except ValueError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def metric(table, key, where):
    if key not in table:
        raise FlowError(f"{where} has no {key}")
    return number(table[key], f"{where} {key}")


def run_flow():
    """Run the flow script, killing its whole process group on a time-out."""
    with subprocess.Popen(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT,
                          stdout=sys.stderr, start_new_session=True) as flow:
        try:
            status = flow.wait(timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            os.killpg(flow.pid, signal.SIGKILL)
            flow.wait()
            raise FlowError(f"the flow took longer than {TIME_LIMIT} s") from None
    if status != 0:
        raise FlowError(f"the flow exited with status {status}")


def corner_slacks():
    """Worst slack of each corner and check from the flow's corner report."""
    path = WORK / "reports" / RUN / "6_corners.rpt"
    slacks = {}
    for line in read(path).splitlines():
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"{path}: unexpected line {line!r}")
        slacks[fields[0], fields[1]] = number(fields[2], f"{path} {fields[0]} {fields[1]}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    return slacks


def route_violations():
    """Detailed-route violations, counted in the router's metrics and its report."""
    where = "5_2_route.json"
    count = metric(metrics(where), "detailedroute__route__drc_errors", where)
    if count < 0 or count != int(count):
        raise FlowError(f"{where}: {count} is not a count")
    path = WORK / "reports" / RUN / "5_route_drc.rpt"
    listed = len(re.findall(r"^\s*violation type:", read(path), re.MULTILINE))
    if listed != count:
        raise FlowError(f"{path} lists {listed} violations, the metrics {int(count)}")
    return int(count)


def cell_counts(final):
    classes = {key.split(":", 1)[1]: value for key, value in final.items()
               if key.startswith("finish__design__instance__count__class:")}
    if "sequential_cell" not in classes:
        raise FlowError("6_report.json counts no sequential cells")
    cells = sum(number(value, f"6_report.json {name}") for name, value in classes.items()
                if name not in PHYSICAL_ONLY)
    return int(cells), int(number(classes["sequential_cell"], "6_report.json sequential_cell"))


def keep_records():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        for name in RECORDS:
            shutil.copy(WORK / "reports" / RUN / name, folder)


def main():
    start = time.monotonic()
    try:
        run_flow()
        slacks = corner_slacks()
        final = metrics("6_report.json")
        worst = {check: min(slacks[corner, check] for corner in CORNERS) for check in CHECKS}

        # The corner report reads the extraction for each corner and can differ from
        # the flow's own figure by picoseconds. A wider gap means they are not of one layout.
        for check in CHECKS:
            flow_worst = metric(final, f"finish__timing__{check}__ws", "6_report.json")
            if abs(flow_worst - worst[check]) > AGREEMENT:
                raise FlowError(f"{check} slack {worst[check]} of the corners against {flow_worst} of the metrics")

        violations = route_violations()
        cells, flip_flops = cell_counts(final)
        keep_records()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[corner, check]:.4f}")
    print(f"cells = {cells}")
    print(f"flip_flops = {flip_flops}")
    print(f"wall_time_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
