# ==============================================================================
# cores.py: ngspice runs a bench may start at once
# ==============================================================================

import os

CORNERS = 3


def given():
    """Cores this process may run on (taskset and cgroup limits included)."""
    return len(os.sched_getaffinity(0))


def share(limit=None):
    """Runs a bench starts at once, never fewer than one and at most limit.

    signoff runs one job a core, and a bench's three corners go side by side,
    so each corner takes the given cores over the jobs beside it.
    """
    cores = given()
    if cores < 1:
        raise RuntimeError("no cores are given to this process")
    if limit is not None and limit < 1:
        raise ValueError(f"a limit of {limit} runs leaves no room for one")
    runs = max(1, cores // min(cores, CORNERS))
    return runs if limit is None else min(runs, limit)
