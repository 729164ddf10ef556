# ----------------------------------------------------------------------------
# test_logic.py    The search logic against the trimmed bench's timing
# ----------------------------------------------------------------------------

import os
import pathlib
import random
import shutil
import subprocess
import sys

import pytest

from benchload import load

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar_trim.sv"
STREAM_TB = ROOT / "tb" / "sar_trim_stream_tb.sv"
FAULT = ROOT / "tests" / "faults" / "sar_trim_late_window.patch"


trimmed = load("trimmed")
logic_bench = load("logic")

PERIODS = trimmed.PERIODS
STEPS = len(trimmed.BITS)
SEARCH = STEPS * PERIODS


# ---- Stream testbench ---------------------------------------------------------

class Logic:
    """sar_trim in Icarus, fed one decision for each edge after release."""

    def __init__(self, folder):
        self.folder = folder
        self.image = folder / "stream.vvp"
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-Wall", "-I", str(STREAM_TB.parent), "-s", "sar_trim_stream_tb",
             "-o", str(self.image), str(STREAM_TB), str(RTL)], capture_output=True, text=True)
        assert compiled.returncode == 0 and not compiled.stderr.strip(), compiled.stderr
        self.start = None
        self.start = self.find_start()

    def run(self, decisions):
        """Outputs after each edge: {edge: (code, az, done)}."""
        stream = self.folder / "stream.txt"
        stream.write_text("".join(f"{int(bool(level))}\n" for level in decisions))
        result = subprocess.run(
            ["vvp", "-n", str(self.image), f"+stream={stream}", f"+edges={len(decisions)}"],
            capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
        lines = result.stdout.splitlines()
        assert "end" in lines, result.stdout[-2000:]
        outputs = {}
        for line in lines:
            if line.startswith("edge "):
                _, number, _, code, _, az, _, done = line.split()
                outputs[int(number)] = (int(code), az == "1", done == "1")
        assert sorted(outputs) == list(range(1, len(decisions) + 1))
        return outputs

    def find_start(self):
        outputs = self.run([False] * (SEARCH + 12))
        starts = [number for number, (code, az, _) in outputs.items() if code == 8 and az]
        assert starts, "the logic never set code 8 with az"
        return starts[0]

    def search(self, steps, after=4):
        """One search: steps[k][p - 1] is the decision at the edge that ends
        period p of step k. Returns the outputs and each step's bit cleared."""
        decisions = [False] * (self.start + SEARCH + after)
        for step, levels in enumerate(steps):
            for period, level in enumerate(levels, start=1):
                decisions[self.start + step * PERIODS + period - 1] = level
        outputs = self.run(decisions)
        cleared = []
        for step, bit in enumerate(trimmed.BITS):
            code_after = outputs[self.start + (step + 1) * PERIODS][0]
            cleared.append(not (code_after >> bit) & 1)
        return outputs, cleared


@pytest.fixture(scope="module")
def logic(tmp_path_factory):
    return Logic(tmp_path_factory.mktemp("logic"))


def probe(period, pick):
    """Eight of the bench's counted decisions lead, and so does `period`."""
    levels = [False] * PERIODS
    for chosen in pick.sample([p for p in trimmed.DECIDE if p != period], 8):
        levels[chosen - 1] = True
    levels[period - 1] = True
    return levels


@pytest.fixture(scope="module")
def counted(logic):
    """Periods whose decision the logic counts, found by probing each."""
    pick = random.Random(11)
    found = set()
    for first in range(1, PERIODS + 1, STEPS):
        periods = range(first, first + STEPS)
        _, cleared = logic.search([probe(period, pick) for period in periods])
        found |= {period for period, clear in zip(periods, cleared) if clear}
    return found


# ---- Timing against the bench's constants -----------------------------------------

def test_steps_and_autozero_follow_the_bench(logic):
    outputs, _ = logic.search([[False] * PERIODS] * STEPS, after=PERIODS)
    trials = []
    for step in range(STEPS):
        first = logic.start + step * PERIODS
        codes = {outputs[first + k][0] for k in range(PERIODS)}
        assert len(codes) == 1, f"code moves inside step {step}: {codes}"
        trials.append(codes.pop())
        az = [outputs[first + k][1] for k in range(PERIODS)]
        assert az == [True] * trimmed.AUTOZERO + [False] * (PERIODS - trimmed.AUTOZERO)
        assert not any(outputs[first + k][2] for k in range(PERIODS))
    assert trials == [8, 12, 14, 15]
    for number in range(logic.start + SEARCH, max(outputs) + 1):
        assert outputs[number] == (15, False, True)


def test_counted_periods_are_the_bench_window(counted):
    assert counted == set(trimmed.DECIDE)


@pytest.mark.parametrize("seed", [1, 2])
def test_window_probes_with_other_backgrounds(logic, seed):
    pick = random.Random(100 + seed)
    for first in range(1, PERIODS + 1, STEPS):
        periods = list(range(first, first + STEPS))
        _, cleared = logic.search([probe(period, pick) for period in periods])
        assert cleared == [period in trimmed.DECIDE for period in periods], periods


def test_decisions_follow_the_bench_majority(logic):
    pick = random.Random(7)
    ties = 0
    for _ in range(30):
        steps = []
        for _ in range(STEPS):
            leads = pick.choice([7, 8, 8, 9, pick.randint(0, 16)])
            levels = [pick.random() < 0.5 for _ in range(PERIODS)]
            for period, level in zip(trimmed.DECIDE, pick.sample([True] * leads + [False] * (16 - leads), 16)):
                levels[period - 1] = level
            steps.append(levels)
        _, cleared = logic.search(steps)
        for levels, clear in zip(steps, cleared):
            samples = [levels[period - 1] for period in trimmed.DECIDE]
            ties += sum(samples) == 8
            assert clear == trimmed.decide(samples), samples
    assert ties > 10


def test_bench_schedule_is_the_logic_timing(logic, counted):
    # the bench's step 0 starts at the logic's first edge, at edge(0, 0)
    outputs, _ = logic.search([[False] * PERIODS] * STEPS, after=PERIODS)

    def time(number):
        return trimmed.edge(0, 0) + (number - logic.start) * trimmed.T

    changes = [n for n in range(logic.start, max(outputs) + 1) if outputs[n][0] != outputs[n - 1][0]]
    falls = [n for n in range(logic.start + 1, max(outputs) + 1) if outputs[n - 1][1] and not outputs[n][1]]
    for step in range(STEPS):
        start, release, end, samples = trimmed.schedule(step)
        assert time(changes[step]) + trimmed.LOGIC_DELAY == pytest.approx(start, abs=1e-9)
        assert time(falls[step]) + trimmed.LOGIC_DELAY == pytest.approx(release, abs=1e-9)
        assert time(logic.start + (step + 1) * PERIODS) + trimmed.LOGIC_DELAY == pytest.approx(end, abs=1e-9)
        edges = [time(logic.start + step * PERIODS + period) for period in sorted(counted)]
        assert edges == pytest.approx(samples, abs=1e-9)


# ---- The logic bench ------------------------------------------------------------------

def copy_project(folder):
    for name in ("rtl", "tb", "benches"):
        shutil.copytree(ROOT / name, folder / name)


def run_bench(folder, **environment):
    env = dict(os.environ, **environment)
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "benches/logic.py"], cwd=folder, capture_output=True,
                          text=True, timeout=600, env=env)


def test_planted_window_fault_fails_the_bench(tmp_path):
    copy_project(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    assert "period >= 5'(COUNT_FIRST);" in (tmp_path / "rtl" / "sar_trim.sv").read_text()

    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert int(figures["failures"]) > 0
    assert figures["unknown_outputs"] == "0"


def test_compile_error_fails_the_bench(tmp_path):
    copy_project(tmp_path)
    rtl = tmp_path / "rtl" / "sar_trim.sv"
    rtl.write_text(rtl.read_text().replace("assign total", "assign totl", 1))
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout and "unknown_outputs =" not in result.stdout


def test_missing_simulator_fails_the_bench(tmp_path):
    copy_project(tmp_path)
    result = run_bench(tmp_path, PATH=str(tmp_path / "empty"))
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stdout
    assert " = " not in result.stdout


def test_a_bench_that_stops_early_fails(tmp_path):
    copy_project(tmp_path)
    tb = tmp_path / "tb" / "sar_trim_tb.sv"
    tb.write_text(tb.read_text().replace("        checking = 1'b1;\n",
                                         "        checking = 1'b1;\n        $finish;\n", 1))
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


@pytest.mark.parametrize("text", [
    "logic.failures = 0\nlogic.failures = 0\n",
    "logic.failures = -1\n",
    "logic.failures = 3 of 9\n",
    "logic.failures = 0\nWARNING: something\n",
])
def test_unread_output_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures(text)


def test_figures_and_messages_are_read():
    text = ("logic: 3 searches, 1 dies\n"
            "logic: FAIL die 3 at 1.000 us, edge 4 after release: code 0001, expected 0000\n"
            "logic.failures = 2\n"
            "tb/sar_trim_tb.sv:524: $finish called at 7811979166667 (1ps)\n")
    assert logic_bench.figures(text) == {"failures": 2}
