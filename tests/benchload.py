# ---------------------------------------------------------------------------
# tests/benchload.py : benches loaded as modules, shared test constants
# ---------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent.parent / "benches"

PS = 1e-12
NS = 1e-9
GHZ = 1e9
VDD = 0.7


def bench(name):
    """A bench loaded from benches/ under its own name, so drift shares ring."""
    if name in sys.modules:
        return sys.modules[name]
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module



def pulses(time, rises, width=0.1 * NS, edge=20 * PS, high=VDD):
    """Rising edges centred on the given times, each high for width."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high),
                   (rise + width - edge / 2, high), (rise + width + edge / 2, 0.0)]
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])
