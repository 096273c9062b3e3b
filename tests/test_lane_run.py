# ==============================================================================
# test_lane_run.py: how the lane starts its decks
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import floating  # noqa: E402
import lane      # noqa: E402
import spice     # noqa: E402

TIED = "* tied\n.option method=gear\nV1 a 0 1\nR1 a b 1k\nC1 b 0 1f\n.end\n"
FLOATING = TIED.replace("C1 b 0 1f", "C1 b island 1f\nC2 island 0 1f")
FIRST = "doAnalyses: TRAN:  Timestep too small; time = 2.04867e-14, timestep = 3.125e-23: trouble with node \"pd2\""


class Runs:
    """Stand-in for spice.run that records each deck and fails with a log."""

    def __init__(self, log=None):
        self.log, self.decks = log, []

    def __call__(self, deck, folder, name):
        self.decks.append(deck)
        if self.log:
            raise spice.SpiceError(f"{name}: {spice.fatal(self.log)}")
        return "ok"


def test_a_tied_deck_runs_once_as_written(tmp_path, monkeypatch):
    runs = Runs()
    monkeypatch.setattr(spice, "run", runs)
    assert lane.run_deck(TIED, tmp_path, "read_a") == "ok"
    assert runs.decks == [TIED]


def test_a_floating_net_fails_before_ngspice(tmp_path, monkeypatch):
    runs = Runs()
    monkeypatch.setattr(spice, "run", runs)
    with pytest.raises(floating.FloatingError, match="island"):
        lane.run_deck(FLOATING, tmp_path, "read_a")
    assert runs.decks == []


@pytest.mark.parametrize("log", [
    FIRST,
    "Error: The operating point could not be simulated successfully.\n",
    "Transient solution failed -\n",
])
def test_a_deck_that_cannot_start_fails_without_retry(tmp_path, monkeypatch, log):
    runs = Runs(log)
    monkeypatch.setattr(spice, "run", runs)
    with pytest.raises(spice.SpiceError):
        lane.run_deck(TIED, tmp_path, "read_a")
    assert runs.decks == [TIED]
    assert not hasattr(lane, "RETRIED")


def test_lane_read_fails_on_a_floating_net(tmp_path, monkeypatch):
    """The whole read part of the lane, with its codes and record deck
    stood in, stops on the floating net and starts no ngspice run."""
    runs = Runs()
    monkeypatch.setattr(spice, "run", runs)
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "25"),
                        ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "cells.spice")), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    codes = {"pu": 21, "pd": 20, "vref": 36, "trim": 7, "rx_delay": 72, "rx_offset": 2,
             "channel_s": 0.62e-9, "strobe_s": 1.84e-9}
    monkeypatch.setattr(lane, "model_codes", lambda corner, folder: (dict(codes), {}, None, None))
    monkeypatch.setattr(lane, "tx_delay_code", lambda corner, folder, codes, dly: 19)
    monkeypatch.setattr(lane, "read_record_deck", lambda *arguments: FLOATING)
    with pytest.raises(spice.SpiceError, match="island"):
        lane.main("read")
    assert runs.decks == []


def test_tx_delay_runs_are_checked_too(tmp_path, monkeypatch):
    runs = Runs()
    monkeypatch.setattr(spice, "run", runs)

    def phase(corner, folder, codes, ui, half_rate, run):
        return run(FLOATING, folder, "dq_phase")

    monkeypatch.setattr(lane, "write_dq_phase", phase)
    monkeypatch.setattr(lane, "write_strobe_delay", lambda corner, folder, codes, code, half_rate, run: 0.0)
    with pytest.raises(floating.FloatingError, match="dq_phase"):
        lane.tx_delay_code({}, tmp_path, {}, None)
    assert runs.decks == []
