# ==============================================================================
# test_lane_run.py: the lane's retry of decks that fail at their start
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402
import spice  # noqa: E402

FIRST = "doAnalyses: TRAN:  Timestep too small; time = 2.04867e-14, timestep = 3.125e-23: trouble with node \"pd2\""
OP = ("Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
      "Error: Transient op failed, timestep too small\n"
      "Error: The operating point could not be simulated successfully.\n")
LATE = "doAnalyses: TRAN:  Timestep too small; time = 3.1e-09, timestep = 1e-21: trouble with node \"dq\""


def test_start_failure_told_from_a_later_one():
    assert lane.start_failure("Note: Source stepping completed\n" + FIRST)
    assert not lane.start_failure(LATE)
    assert not lane.start_failure("Transient analysis time = 5.8\n")


def test_operating_point_failure_is_a_start_failure():
    assert lane.start_failure(OP)
    assert not lane.start_failure(OP.replace("could not", "could"))
    assert not lane.start_failure("Note: Source stepping completed\n" + LATE)


def test_first_step_bound():
    assert lane.start_failure(FIRST.replace("2.04867e-14", "9e-13"))
    assert not lane.start_failure(FIRST.replace("2.04867e-14", "1.1e-12"))


def test_garbled_time_fails():
    with pytest.raises(ValueError):
        lane.start_failure(FIRST.replace("2.04867e-14", "2.0e-1e4"))


class Runs:
    """Stand-in for spice.run that fails the first call with a given log."""

    def __init__(self, log):
        self.log, self.decks = log, []

    def __call__(self, deck, folder, name):
        self.decks.append(deck)
        if len(self.decks) == 1:
            (Path(folder) / f"{name}.log").write_text(self.log)
            raise spice.SpiceError(f"{name}: Timestep too small")
        return "ok"


DECK = "title\n.include x\n.option method=gear\n\nV1 a 0 1\n.end\n"


def test_retry_adds_shunts_after_the_options(tmp_path, monkeypatch):
    runs = Runs(FIRST)
    monkeypatch.setattr(spice, "run", runs)
    monkeypatch.setattr(lane, "RETRIED", [])
    assert lane.run_deck(DECK, tmp_path, "read_a") == "ok"
    assert runs.decks[1].split("\n")[3] == lane.SHUNTS
    assert lane.SHUNTS not in runs.decks[0]
    assert lane.RETRIED == ["read_a"]


def test_operating_point_failure_is_retried(tmp_path, monkeypatch):
    runs = Runs(OP)
    monkeypatch.setattr(spice, "run", runs)
    monkeypatch.setattr(lane, "RETRIED", [])
    assert lane.run_deck(DECK, tmp_path, "read_b") == "ok"
    assert lane.SHUNTS in runs.decks[1] and lane.RETRIED == ["read_b"]


def test_later_failure_is_not_retried(tmp_path, monkeypatch):
    runs = Runs(LATE)
    monkeypatch.setattr(spice, "run", runs)
    monkeypatch.setattr(lane, "RETRIED", [])
    with pytest.raises(spice.SpiceError):
        lane.run_deck(DECK, tmp_path, "read_a")
    assert len(runs.decks) == 1 and lane.RETRIED == []


def test_missing_log_fails(tmp_path, monkeypatch):
    def failing(deck, folder, name):
        raise spice.SpiceError(f"{name}: exit 1")
    monkeypatch.setattr(spice, "run", failing)
    with pytest.raises(FileNotFoundError):
        lane.run_deck(DECK, tmp_path, "read_a")
