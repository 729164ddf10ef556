# ----------------------------------------------------------------------------
# spice.py    Block decks of the model bench, run in batch
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
PROBE = re.compile(r"^PROBE (\S+) (\S+)\s*$", re.M)
FAILED = re.compile(r"^\s*(error|fatal)\b|\berror:|singular matrix|timestep too small|"
                    r"no such vector|simulation\(s\) aborted|no convergence", re.I | re.M)


class DeckError(Exception):
    """A block deck that ngspice could not run, or a figure it did not print."""


class Conditions:
    """Process of the run's corner, at a chosen temperature, supply and seed.

    The header that signoff writes holds the corner's models, temperature,
    supply and seed. A copy is written for each set of conditions, so the
    block decks can run at 27 C and 1.8 V on the corner's process, and with
    the kit's mismatch switched on at fixed seeds.
    """

    def __init__(self, temp, vdd, seed=None):
        self.temp = temp
        self.vdd = vdd
        self.seed = seed

    @property
    def label(self):
        mismatch = f"_seed{self.seed}" if self.seed is not None else ""
        return f"t{self.temp:g}_v{self.vdd:g}{mismatch}"

    def header(self, folder):
        text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        text = re.sub(r"^\.temp .*$", f".temp {self.temp}", text, flags=re.M)
        text = re.sub(r"^\.param vdd=.*$", f".param vdd={self.vdd}", text, flags=re.M)
        if self.seed is not None:
            text = re.sub(r"^\.param MC_MM_SWITCH=.*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
            text = re.sub(r"^\.option seed=.*$", f".option seed={self.seed}", text, flags=re.M)
        path = pathlib.Path(folder) / f"header_{self.label}.spice"
        path.write_text(text)
        return path


def run(folder, name, conditions, body, parents=()):
    """Run one block deck and return its PROBE figures and its output.

    body is the deck below the includes, with its own .control block, which
    prints each figure as 'echo PROBE name $&vector'.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    includes = [f".include {conditions.header(folder)}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    includes += [f".include {ROOT / 'design' / f'{parent}.spice'}" for parent in parents]
    deck = folder / f"{name}_{conditions.label}.sp"
    deck.write_text(f"* model bench: {name}, {conditions.label}\n" + "\n".join(includes) + "\n" + body
                    + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=1200)
    output = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(output)
    failure = FAILED.search(output)
    if result.returncode != 0 or failure:
        cause = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise DeckError(f"{deck.name}: {cause}, see {folder / (deck.stem + '.log')}")
    figures = {}
    for key, value in PROBE.findall(output):
        try:
            figures[key] = float(value)
        except ValueError:
            raise DeckError(f"{deck.name}: figure {key} is not a number ({value})") from None
    return figures, output


def need(figures, names, deck):
    """The figures a deck must have printed."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise DeckError(f"{deck}: no figure for {', '.join(missing)}")
    return [figures[name] for name in names]
