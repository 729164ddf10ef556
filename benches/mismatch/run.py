# ----------------------------------------------------------------------------
# run.py    Filter-to-replica f0 mismatch over fixed seeds
# ----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import statistics
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
WORK = ROOT / "build" / "mismatch"
CELLS = ["ota_gm1", "ota_gm2", "ota_gm4", "cmfb", "ngl_pair", "gmc_bias", "trim_mirror",
         "core", "biquad", "replica"]
MODELS = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice",
    "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/tt.spice",
    "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
OTAS = ["xcore.xfgm2", "xcore.xfgm3", "xcore.xrgm2", "xcore.xrgm3"]
NODES = {"fbp": ("outp", "outn", "fvcm"), "flp": ("flpp", "flpn", "fvcm"),
         "rbp": ("rbp_p", "rbp_n", "rvcm"), "rlp": ("rlpp", "rlpn", "rvcm")}

# ---- Deck ---------------------------------------------------------------------
DECK = """* mismatch: filter and replica resonators from itot, seed {seed}
.param MC_MM_SWITCH={switch}
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
{models}
.option seed={seed}
.temp 27
{cells}

* supply, itot and code 8
vdd    vdd   0  1.8
vfeed  feed  0  1.8
iitot  feed  itot  {itot}
vtrim3 trim3 0  1.8
vtrim2 trim2 0  0
vtrim1 trim1 0  0
vtrim0 trim0 0  0
vcode3 code3 0  0
vcode2 code2 0  0
vcode1 code1 0  0
vcode0 code0 0  0
vtest  test_en 0 0

* trim outputs through current sense sources
xtrim  itot ibf_t ibr_t trim3 trim2 trim1 trim0 code3 code2 code1 code0 test_en vdd 0 trim_mirror
vibf   ibf_t ibf  0
vibr   ibr_t ibr  0

* resonators as in the plant, filter input held at half the supply
xcore  outp outn flpp flpn fctlbp fctllp fvbn fvpc fvcm
+      rbp_p rbp_n rlpp rlpn rctlbp rctllp rvbn rvpc rvcm vdd 0 core
xbq    inp inn outp outn ibf flpp flpn fctlbp fctlbp fctllp fvbn fvpc fvcm vdd 0 biquad
xrep   rbp_p rbp_n ibr rlpp rlpn rctlbp rctllp rvbn rvpc rvcm vdd 0 replica
vcmin  cmin  0  0.9
rinp   cmin  inp  50k
rinn   cmin  inn  50k
cloadp outp  0  2p
cloadn outn  0  2p

* differential test currents into the bp nodes
iff    outn  outp  dc 0 ac 1n
ifr    rbp_n rbp_p dc 0 ac 1n

.control
op
{probes}
ac lin {points} {fstart} {fstop}
let yf = 1 / (v(outp) - v(outn))
let yr = 1 / (v(rbp_p) - v(rbp_n))
let bf = imag(yf)
let br = imag(yr)
let f = frequency
wrdata {data} bf br
.endc
.end
"""


def tails(cells_dir):
    """ota_gm2 devices that sink the source and midpoint currents from vbn."""
    found = []
    for line in (cells_dir / "ota_gm2.spice").read_text().splitlines():
        field = line.split()
        if len(field) > 4 and field[0].startswith("x") and field[2] == "vbn" \
                and field[1] in ("sa", "sb", "m"):
            found.append(field[0])
    return found


def deck(seed, switch, itot, data, cells_dir):
    models = "\n".join(f".include {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/{m}"
                       for m in MODELS)
    cells = "\n".join(f".include {cells_dir}/{c}.spice" for c in CELLS)
    probes = ["echo PROBE ibf $&i(vibf)", "echo PROBE ibr $&i(vibr)"]
    for ota in OTAS:
        for tail in tails(cells_dir):
            name = f"{ota}.{tail}".replace(".", "_")
            probes.append(f"echo PROBE {name} $&@m.{ota}.{tail}.msky130_fd_pr__nfet_01v8[id]")
    for name, (p, n, ref) in NODES.items():
        probes.append(f"let cm_{name} = (v({p}) + v({n})) / 2 - v({ref})")
        probes.append(f"echo PROBE cm_{name} $&cm_{name}")
    return DECK.format(seed=seed, switch=switch, itot=itot, models=models, cells=cells,
                       probes="\n".join(probes), data=data, points=901,
                       fstart="5.5k", fstop="10k")


def crossing(freq, value):
    """Frequency where the bp admittance's imaginary part turns positive."""
    for k in range(1, len(freq)):
        if value[k - 1] < 0 <= value[k]:
            span = value[k] - value[k - 1]
            return freq[k - 1] + (freq[k] - freq[k - 1]) * (-value[k - 1]) / span
    raise RuntimeError("no resonance between 5.5 and 10 kHz")


def sample(seed, switch, itot, cells_dir):
    folder = WORK / cells_dir.name / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    data = folder / "admittance.txt"
    (folder / "run.sp").write_text(deck(seed, switch, itot, data, cells_dir))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not data.exists():
        raise RuntimeError(f"seed {seed}: ngspice failed, see {folder / 'run.log'}")
    probes = dict(re.findall(r"^PROBE (\S+) (\S+)", run.stdout, re.M))
    rows = [[float(x) for x in line.split()] for line in data.read_text().splitlines() if line.strip()]
    freq = [r[0] for r in rows]
    f_filter = crossing(freq, [r[1] for r in rows])
    f_replica = crossing(freq, [r[3] for r in rows])
    tail = {}
    for ota in OTAS:
        tail[ota] = sum(float(probes[f"{ota}.{t}".replace(".", "_")]) for t in tails(cells_dir))
    ibf, ibr = abs(float(probes["ibf"])), abs(float(probes["ibr"]))
    tails_f = math.sqrt(tail[OTAS[0]] * tail[OTAS[1]])
    tails_r = math.sqrt(tail[OTAS[2]] * tail[OTAS[3]])
    return {
        "f_filter": f_filter, "f_replica": f_replica,
        "ratio": math.log(f_filter / f_replica),
        "trim": math.log(ibf / ibr),
        "bias": math.log(tails_f / tails_r) - math.log(ibf / ibr),
        "cm_mv": [1e3 * float(probes[f"cm_{n}"]) for n in NODES],
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--itot", default="85n")
    parser.add_argument("--cells", default=str(ROOT / "design"),
                        help="folder of the block netlists, for comparing versions")
    args = parser.parse_args()
    cells_dir = pathlib.Path(args.cells).resolve()

    nominal = sample(0, 0, args.itot, cells_dir)
    print(f"nominal: filter {nominal['f_filter']:.2f} Hz, replica {nominal['f_replica']:.2f} Hz, "
          f"ratio {100 * nominal['ratio']:+.4f}%")
    results = []
    for seed in range(1, args.samples + 1):
        r = sample(seed, 1, args.itot, cells_dir)
        results.append(r)
        print(f"seed {seed:2d}: filter {r['f_filter']:8.2f} Hz  replica {r['f_replica']:8.2f} Hz  "
              f"ratio {100 * r['ratio']:+.3f}%  trim {100 * r['trim']:+.3f}%  "
              f"bias {100 * r['bias']:+.3f}%  cm " + " ".join(f"{x:+.2f}" for x in r["cm_mv"]) + " mV",
              flush=True)

    def sigma(key):
        return 100 * statistics.stdev(r[key] for r in results)

    # What the tail currents leave is split by a least-squares fit on the four
    # loops' common-mode offsets, since Gm follows the node common mode.
    rest = np.array([r["ratio"] - r["trim"] - r["bias"] for r in results])
    offsets = np.array([r["cm_mv"] + [1.0] for r in results])
    slope = np.linalg.lstsq(offsets, rest, rcond=None)[0]
    common_mode = offsets @ slope
    mean = 100 * statistics.mean(r["ratio"] for r in results)
    print(f"f0_ratio_sigma_pct = {sigma('ratio'):.4f}")
    print(f"f0_ratio_mean_pct = {mean:.4f}")
    print(f"trim_sigma_pct = {sigma('trim'):.4f}")
    print(f"bias_and_tails_sigma_pct = {sigma('bias'):.4f}")
    print(f"common_mode_sigma_pct = {100 * np.std(common_mode, ddof=1):.4f}")
    print(f"gm_per_current_and_caps_sigma_pct = {100 * np.std(rest - common_mode, ddof=1):.4f}")
    print("common_mode_slope_pct_per_mv = " + " ".join(
        f"{name}:{100 * k:+.3f}" for name, k in zip(NODES, slope[:4])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
