"""Known misses (tests/known_misses.yaml): each listed test case stays in the suite as an
expected failure (xfail, strict: a listed case that passes fails the run, so the list is
kept true). A listed case that the suite does not hold is an error, never ignored."""
from __future__ import annotations

import os
import sys

# one thread for the numerical libraries, set before any of them loads (as the Makefile does):
# the sizing's optimisation gives the committed sizing with one thread and, measured on this
# machine with 8 threads, does not converge
for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from covast import unmet  # noqa: E402

MISSES = unmet.load_known_misses(unmet.DEFAULT_MISSES)


def pytest_collection_modifyitems(config, items):
    by_id = {it.nodeid: it for it in items}
    files = {it.nodeid.split("::", 1)[0] for it in items}
    absent = [m["test"] for m in MISSES if not (REPO / m["test"].split("::", 1)[0]).is_file()]
    for m in MISSES:
        it = by_id.get(m["test"])
        if it is None:
            if m["test"].split("::", 1)[0] in files:
                absent.append(m["test"])
            continue
        it.add_marker(pytest.mark.xfail(strict=True, reason=f"known miss (tests/known_misses.yaml): {m['why']}"))
    if absent:
        raise pytest.UsageError(f"tests/known_misses.yaml lists test cases the suite does not hold: {absent}")
