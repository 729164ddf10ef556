# ----------------------------------------------------------------------------
# test_kick.py    The tuned bench fails without the start-up kick
# ----------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "no_kick.patch"


def test_tuned_bench_without_kick_fails_its_amplitude_check(tmp_path):
    copy = tmp_path / "buntune"
    for folder in ("design", "benches", "buntune", "signoff", "layout"):
        shutil.copytree(ROOT / folder, copy / folder)
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True)

    # the benches simulate the extracted core, so the copy draws its own
    subprocess.run(["make", "layout"], cwd=copy, check=True, capture_output=True)
    assert "rbp_p vss" in (copy / "design" / "replica.spice").read_text()

    result = subprocess.run(
        ["signoff", "sim", "signoff/buntune.toml", "tuned", "--corner", "tt"],
        cwd=copy, capture_output=True, text=True, timeout=1800)
    output = result.stdout + result.stderr
    assert "replica amplitude" in output and "below 30 mV" in output, output[-2000:]
    assert "f0_error_pct=" not in output
