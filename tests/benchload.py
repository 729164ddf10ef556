# ----------------------------------------------------------------------------
# benchload.py    Loads a command bench of benches/ as a module for the tests
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
