"""Reading the project's test case files: a `# key = value` header, then data columns."""
import ast
import importlib.util
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases"


def load(name: str) -> tuple[dict, np.ndarray]:
    """A case file: its `# key = value` header and its data columns."""
    meta = {}
    for line in (CASES / name).read_text().splitlines():
        if not line.startswith("#"):
            break
        if " = " in line:
            key, value = line[1:].split(" = ", 1)
            meta[key.strip()] = ast.literal_eval(value.strip())
    return meta, np.loadtxt(CASES / name, ndmin=2)


def make_cases(script: str, out: Path) -> None:
    """Run a case generator in tests/cases (its main(folder)) into out."""
    spec = importlib.util.spec_from_file_location(Path(script).stem, CASES / script)
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    gen.main(out)
