# ==============================================================================
# test_spice.py: voided ngspice runs and .meas results
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/lib"))
import spice  # noqa: E402

STEPPED = """Note: Starting source stepping
Warning: singular matrix:  check nodes n.a#i2 and n.b#i2

Note: Source stepping completed
"""


def test_recovered_operating_point_is_sound():
    assert spice.fatal(STEPPED + "No. of Data Rows : 633\n") is None


def test_stepping_note_after_model_debug_text_is_read():
    text = STEPPED.replace("Note: Source stepping completed\n",
                           "OSDI(debug) n.x1.r1: WARNING: V(i1,c) voltage is greNote: Source stepping completed\n")
    assert spice.fatal(text + "No. of Data Rows : 633\n") is None


def test_dynamic_gmin_stepping_recovers_a_later_operating_point():
    text = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
            "Warning: singular matrix:  check nodes n.x1.m1#GP and n.x2.m1#GP\n\n"
            "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert spice.fatal(text + "No. of Data Rows : 1\n") is None
    unrecovered = "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node n.x1.m1#GP\n"
    assert spice.fatal(unrecovered) == "singular matrix"


def test_stepping_note_before_the_singular_matrix_does_not_count():
    text = "Note: Source stepping completed\nWarning: singular matrix:  check nodes n.a and n.b\n"
    assert spice.fatal(text) == "singular matrix"


def test_singular_matrix_without_recovery_voids_the_run():
    text = "Note: Starting source stepping\nWarning: singular matrix:  check nodes n.a and n.b\n"
    assert spice.fatal(text) == "singular matrix"


def test_singular_matrix_after_the_stepping_voids_the_run():
    text = STEPPED + "Warning: singular matrix:  check nodes n.c and n.d\n"
    assert spice.fatal(text) == "singular matrix"


def test_other_fatal_lines_still_count():
    assert spice.fatal(STEPPED + "doAnalyses: TRAN:  Timestep too small\n").lower() == "timestep too small"
    assert spice.fatal("Error: unknown subckt: x1 foo\n") is not None
    assert spice.fatal(".meas tran clk when v(a)=1 failed!\n measure  clk failed\n") is not None


def test_every_start_failure_voids_the_run():
    for line in ("Transient solution failed -\n", "DC solution failed -\n",
                 "Error: Transient op failed, timestep too small\n",
                 "Error: The operating point could not be simulated successfully.\n",
                 "doAnalyses: TRAN:  Timestep too small; time = 2.04867e-14, timestep = 3.125e-23\n"):
        assert spice.fatal("Note: Starting source stepping\n" + line) is not None, line


def test_a_stepping_fallback_that_succeeds_is_sound():
    text = ("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n"
            "Note: Transient op started\nNote: Transient op finished successfully\n")
    assert spice.fatal(text + "No. of Data Rows : 633\n") is None


def test_opening_adds_the_esd_library_only_where_the_header_lacks_it(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    bare = tmp_path / "bare.spice"
    bare.write_text(".lib cornerMOSlv.lib mos_tt\n")
    with_esd = tmp_path / "esd.spice"
    with_esd.write_text(".include /kit/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_esd.lib\n")
    netlist = tmp_path / "cells.spice"

    lines = spice.opening({"header": bare, "netlist": netlist}, "* title", ["cells/a.spice", "b.spice"])
    assert lines[0] == "* title"
    assert lines[1:3] == [f".include {bare}", f".include {netlist}"]
    assert sum("sg13g2_esd.lib" in line for line in lines) == 1
    assert lines[-2:] == [f".include {spice.ROOT / 'cells/a.spice'}", f".include {spice.ROOT / 'b.spice'}"]

    lines = spice.opening({"header": with_esd, "netlist": netlist}, "* title", [])
    assert not any("sg13g2_esd.lib" in line for line in lines)


def test_opening_fails_on_a_missing_header(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    with pytest.raises(OSError):
        spice.opening({"header": tmp_path / "none.spice", "netlist": tmp_path / "c"}, "* t", [])


# ------------------------------------------------------------------------------
# .meas results
# ------------------------------------------------------------------------------

MEASURED = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 211
vb                  =  3.678764e-01
TR                  =   8.88884e-10
avgb                =  -1.321236e-01 from=  0.000000e+00 to=  1.001000e-09
Total analysis time (seconds) = 0.00168231
"""


def test_measures_read_each_result_with_its_sign():
    found = spice.measures(MEASURED)
    assert found == {"vb": 0.3678764, "tr": 8.88884e-10, "avgb": -0.1321236}


def test_measures_take_a_repeat_of_the_same_run():
    assert spice.measures(MEASURED + MEASURED) == spice.measures(MEASURED)


def test_measures_refuse_garbled_or_contradicting_results():
    for text in ("vb = 3.67e-01x\n", "vb = failed\n", "vb = nan\n", "vb = 1.2.3\n",
                 MEASURED + MEASURED.replace("3.678764e-01", "3.678765e-01")):
        with pytest.raises(spice.SpiceError):
            spice.measures(text)


RC_DECK = """* rc step, measured twice
V1 a 0 pwl(0 0 1p 1)
R1 a b 1k
C1 b 0 1p
.tran 10p 3n
.meas tran vb find v(b) at=1n
.control
set num_threads=1
run
.endc
.end
"""


def test_measures_of_an_ngspice_run_that_prints_them_twice(tmp_path):
    log = spice.run(RC_DECK, tmp_path, "rc")
    assert len(re.findall(r"^vb\s*=", log, re.MULTILINE)) == 2
    assert spice.measures(log)["vb"] == pytest.approx(1 - math.exp(-1), rel=1e-2)
