# ==============================================================================
# test_sso.py: sso window, pattern and reference crossing
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import sso      # noqa: E402

NS = 1e-9
VDD = 1.2


def source_wave(text):
    """Times and values of a data source's PWL text."""
    body = text.split("pwl(time,", 1)[1].replace("\n+", " ").replace(")", " ")
    numbers = [float(word) for word in body.replace(",", " ").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def meas_span(lines, name):
    line = next(line for line in lines if f" x_{name} " in line)
    found = re.search(r"from=(\S+) to=(\S+)", line)
    return float(found.group(1)), float(found.group(2))


# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

def test_rails_are_measured_from_10_ns_to_the_stop():
    lines = sso.measurements("x")
    for name in ("rail_high", "rail_low", "return_mean", "lane_mean"):
        start, stop = meas_span(lines, name)
        assert start == pytest.approx(10 * NS, abs=1e-15)
        assert stop == pytest.approx(sso.STOP, abs=1e-15)


def test_pad_mean_spans_one_period_from_the_window():
    start, stop = meas_span(sso.measurements("x"), "pad_mean")
    assert start == pytest.approx(10 * NS, abs=1e-15)
    assert stop - start == pytest.approx(127 * sso.UI, abs=1e-15)
    first = round((start - sso.LEAD) / sso.UI)
    assert np.count_nonzero(sso.data_bits()[first:first + 127]) == 64


def test_stop_leaves_the_tail_after_the_last_bit():
    assert sso.STOP == pytest.approx(sso.LEAD + (16 + 140) * sso.UI + sso.TAIL, abs=1e-15)


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def test_first_measured_bit_starts_at_the_window():
    assert sso.LEAD + sso.LEAD_IN * sso.UI == pytest.approx(sso.WINDOW_START, abs=1e-15)
    assert len(sso.measured_bits()) == 127 + 13


def test_lead_in_is_the_same_sequence():
    bits = sso.data_bits()
    assert np.array_equal(bits, measure.prbs7(len(bits)))
    assert np.array_equal(sso.measured_bits(), bits[sso.LEAD_IN:])


def test_window_holds_a_whole_period():
    text = "".join(map(str, sso.measured_bits()))
    states = {text[k:k + 7] for k in range(127)}
    assert len(states) == 127 and "0000000" not in states


def test_window_holds_seven_ones_then_six_zeros():
    text = "".join(map(str, sso.measured_bits()))
    found = text.find("0" + "1" * 7 + "0" * 6 + "1")
    assert found >= 0
    assert "1" * 8 not in text and "0" * 7 not in text


def test_source_plays_the_stretch_at_its_time():
    # From seed 0x7F the seven ones are bits 120 to 126, so they start at
    # 62 ns and the six zeros run from 65.5 to 68.5 ns.
    times, values = source_wave(sso.data_source({"vdd": VDD}))
    level = lambda at: np.interp(at, times, values)
    assert level(61.9 * NS) == pytest.approx(0)
    for at in (62.1, 63.0, 65.4):
        assert level(at * NS) == pytest.approx(VDD)
    for at in (65.6, 67.0, 68.4):
        assert level(at * NS) == pytest.approx(0)
    assert level(68.6 * NS) == pytest.approx(VDD)


def test_source_changes_before_the_window_are_the_lead_in():
    times, values = source_wave(sso.data_source({"vdd": VDD}))
    early = times[(times > 0) & (times < sso.WINDOW_START)]
    assert early.min() == pytest.approx(sso.LEAD, abs=1e-15)
    assert values[0] == pytest.approx(VDD)


# ------------------------------------------------------------------------------
# Reference crossing
# ------------------------------------------------------------------------------

def device_lines(text):
    return [line for line in text.splitlines() if re.match(r"X\w+ ", line)]


def test_plain_predriver_swaps_only_the_averaging_pair():
    cell = (ROOT / "cells/predriver.spice").read_text()
    plain = sso.plain_predriver(cell)
    before = [line for line in device_lines(cell) if line.split()[0] not in sso.AVERAGING_PAIR]
    after = device_lines(plain)
    assert after.count("XCROSS d_true avg vddq vssq crossing_plain") == 1
    assert [line for line in after if not line.startswith("XCROSS")] == before
    assert re.search(r"^\.subckt predriver_plain ", plain, re.M)
    assert re.search(r"^\.ends predriver_plain$", plain, re.M)
    assert "cross_b" not in plain


def test_plain_driver_instances_the_plain_predriver():
    plain = sso.plain_driver((ROOT / "cells/driver.spice").read_text())
    assert re.search(r"^XPRE .* predriver_plain$", plain, re.M)
    assert re.search(r"^\.subckt driver_plain ", plain, re.M)
    assert re.search(r"^\.ends driver_plain$", plain, re.M)


def test_plain_crossing_keeps_the_drive_on_avg():
    def width(text, kind):
        total = 0.0
        for line in device_lines(text):
            words = line.split()
            if words[1] == "avg" and kind in words[5]:
                values = dict(word.split("=") for word in words[6:])
                total += float(values["w"].rstrip("u")) * float(values.get("m", 1))
        return total

    cell = (ROOT / "cells/predriver.spice").read_text()
    averaging = "\n".join(line for line in cell.splitlines()
                          if line.split()[:1] and line.split()[0] in sso.AVERAGING_PAIR)
    reference = (ROOT / sso.PLAIN_CROSSING).read_text()
    for kind in ("pmos", "nmos"):
        assert width(averaging, kind) > 0
        assert width(reference, kind) == pytest.approx(width(averaging, kind))


def test_averaging_design_is_the_cell():
    design = sso.crossing_design("averaging", "/nonexistent")
    assert design == {"levels": sso.LEVELS, "driver": "driver"}


def test_plain_design_writes_its_levels(tmp_path):
    design = sso.crossing_design("plain", tmp_path)
    assert design["driver"] == "driver_plain"
    assert design["levels"][0] == sso.PLAIN_CROSSING
    text = Path(design["levels"][1]).read_text()
    assert ".subckt predriver_plain " in text and ".subckt driver_plain " in text


def test_missing_pair_device_raises():
    cell = (ROOT / "cells/predriver.spice").read_text()
    broken = "\n".join(line for line in cell.splitlines() if not line.startswith("XMCN "))
    with pytest.raises(sso.BenchError):
        sso.plain_predriver(broken)


def test_leftover_cross_b_load_raises():
    cell = (ROOT / "cells/predriver.spice").read_text()
    extra = "XMLOAD spare cross_b vssq vssq sg13_lv_nmos w=1u l=0.13u\n.ends predriver"
    with pytest.raises(sso.BenchError):
        sso.plain_predriver(cell.replace(".ends predriver", extra))


def test_missing_end_raises():
    cell = (ROOT / "cells/predriver.spice").read_text()
    with pytest.raises(sso.BenchError):
        sso.plain_predriver(cell.replace(".ends predriver", ""))


def test_driver_without_predriver_raises():
    text = (ROOT / "cells/driver.spice").read_text()
    with pytest.raises(sso.BenchError):
        sso.plain_driver(re.sub(r"^XPRE .*$", "", text, flags=re.M))
