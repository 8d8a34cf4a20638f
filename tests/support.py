import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The scripts import their shared reader as a sibling module, as they do when run.
sys.path.insert(0, str(ROOT / "scripts"))


def load_script(name):
    """The module scripts/NAME.py, loaded without running its main."""
    specification = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def figures(output):
    """The 'name = number' lines of a script's output."""
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, _, text = line.partition(" = ")
            values[name] = float(text)
    return values
