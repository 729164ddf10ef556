# ----------------------------------------------------------------------------
# ota_gm2.py    Gm spread of 30 ota_gm2 copies in one deck
# ----------------------------------------------------------------------------

import argparse
import os
import re
import statistics
import subprocess
import sys

from run import MODELS, ROOT, SPICEINIT, WORK

# operating point of gmc_bias at 85 nA, tt
BIAS = {"vbn": 0.5007, "vload": 0.8061, "vpc": 0.6385, "vcm": 1.0566}
COPIES = 30


def deck(seed):
    models = "\n".join(f".include {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/{m}"
                       for m in MODELS)
    lines = [f"* ota_gm2 Gm spread, seed {seed}", ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
             models, f".option seed={seed}", ".temp 27", f".include {ROOT}/design/ota_gm2.spice", "",
             "vdd  vdd 0 1.8"]
    lines += [f"v{name} {name} 0 {value}" for name, value in BIAS.items()]
    lines += ["vip inp vcm dc 0 ac 0.5", "vin inn vcm dc 0 ac -0.5"]
    for k in range(COPIES):
        lines += [f"x{k} inp inn op{k} on{k} vload vbn vpc vcm vdd 0 ota_gm2",
                  f"vop{k} op{k} vcm 0", f"von{k} on{k} vcm 0"]
    lines += [".control", "op", "ac lin 1 8k 8k"]
    for k in range(COPIES):
        lines += [f"let g{k} = real(i(vop{k}))", f"let p{k} = imag(i(vop{k})) / real(i(vop{k}))",
                  f"echo GM {k} $&g{k} $&p{k}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("seeds", nargs="*", type=int, default=[1, 2, 3])
    args = parser.parse_args()
    folder = WORK / "ota_gm2"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    pooled = []
    for seed in args.seeds:
        (folder / f"seed_{seed}.sp").write_text(deck(seed))
        run = subprocess.run(["ngspice", "-b", f"seed_{seed}.sp"], cwd=folder,
                             capture_output=True, text=True)
        found = re.findall(r"^GM \d+ (\S+) (\S+)", run.stdout, re.M)
        if run.returncode != 0 or len(found) != COPIES:
            print(f"seed {seed}: ngspice failed, see {folder}")
            return 1
        gm = [abs(float(g)) for g, _ in found]
        phase = [float(p) for _, p in found]
        mean = statistics.mean(gm)
        pooled += [g / mean for g in gm]
        print(f"seed {seed}: Gm mean {mean * 1e9:.2f} nS, sigma {100 * statistics.stdev(gm) / mean:.3f}%, "
              f"phase at 8 kHz {1e3 * statistics.mean(phase):+.3f} mrad")
    print(f"gm_sigma_pct = {100 * statistics.stdev(pooled):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
