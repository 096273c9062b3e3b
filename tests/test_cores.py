# ==============================================================================
# test_cores.py: ngspice runs a bench starts against the given cores
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/lib"))
import cores  # noqa: E402


def give(monkeypatch, count):
    monkeypatch.setattr(cores.os, "sched_getaffinity", lambda pid: set(range(count)))


@pytest.mark.parametrize("count, runs", [(1, 1), (2, 1), (3, 1), (4, 1), (6, 2), (8, 2), (16, 5)])
def test_runs_follow_the_given_cores(monkeypatch, count, runs):
    give(monkeypatch, count)
    assert cores.given() == count
    assert cores.share() == runs


def test_affinity_not_the_machine_counts(monkeypatch):
    monkeypatch.setattr(cores.os, "cpu_count", lambda: 64)
    give(monkeypatch, 2)
    assert cores.share() == 1


@pytest.mark.parametrize("count, limit, runs", [(8, 1, 1), (8, 4, 2), (16, 4, 4), (2, 2, 1)])
def test_limit_caps_the_runs(monkeypatch, count, limit, runs):
    give(monkeypatch, count)
    assert cores.share(limit) == runs


def test_no_cores_fails(monkeypatch):
    give(monkeypatch, 0)
    with pytest.raises(RuntimeError):
        cores.share()


@pytest.mark.parametrize("limit", [0, -2])
def test_limit_below_one_fails(monkeypatch, limit):
    give(monkeypatch, 8)
    with pytest.raises(ValueError):
        cores.share(limit)


def test_this_process():
    assert cores.share() >= 1
