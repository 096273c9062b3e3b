#!/usr/bin/env python3
# ==============================================================================
# sso.py: byte supply noise and push-out from replayed lanes
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import measure     # noqa: E402
import replay      # noqa: E402
import spice       # noqa: E402
import stimulus    # noqa: E402

UI               = 500e-12
PERIOD           = 127
STRETCH          = 13           # seven ones then six zeros
LEAD             = 2e-9
WINDOW_START     = 10e-9
LEAD_IN          = round((WINDOW_START - LEAD) / UI)
BITS             = LEAD_IN + PERIOD + STRETCH
TAIL             = 3e-9
STOP             = LEAD + BITS * UI + TAIL

# The non-quasi-static decaps kick the rails at the first time point and the
# package rings for about 10 ns, so nothing is measured before WINDOW_START.
# The bits before it are a lead-in of the same PRBS7. The window holds a whole
# period and 13 bits more, so the seven ones and the six zeros after them
# (62 to 68.5 ns) fall inside it with their ring-out.

LANES            = 9
SLEW             = (1, 1)       # slew1 slew0, the fastest edges
REPLAY_TOLERANCE = 30e-6        # A, 0.2 % of a low bit's current
RETURN_TOLERANCE = 0.03
BYTE_TOLERANCE   = 0.10

ROOT             = spice.ROOT
LEVELS           = ["cells/driver.spice"]
BENCH_MODELS     = ["benches/package.spice", "benches/channel.spice", "benches/dram.spice"]
RECORDED         = ["v(d0)", "v(pad0)", "i(vmeter_vddq0)", "i(vmeter_vssq0)"]

PLAIN_CROSSING   = "benches/reference/crossing_plain.spice"
AVERAGING_PAIR   = ["XMAP", "XMAN", "XMBP", "XMBN", "XMCP", "XMCN"]


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

def preamble(corner, title, levels=LEVELS):
    lines = spice.opening(corner, title, levels + BENCH_MODELS)

    # The direct operating point of nine lanes met a singular matrix that gmin
    # stepping then solved, so the sso decks go to gmin stepping at once.
    lines += [".option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 noopiter", ""]
    return lines


def supplies(corner):
    return [
        f"Vvdd    vdd         0  {corner['vdd']}",
        f"Vvddq   vddq_board  0  {corner['vddq']}",
        "Vreturn vssq_board  0  0",
        "Xpackage vddq_board vssq_board vddq_die vssq_die package",
        f"Vdram   vddq_dram   0  {corner['vddq']}",
        "",
    ]


def data_bits():
    return measure.prbs7(BITS)


def measured_bits():
    """The bits that start inside the window."""
    return data_bits()[LEAD_IN:]


def data_source(corner):
    """PRBS7 after an idle high lead, held at its last bit."""
    changes = [(LEAD + k * UI, int(bit)) for k, bit in enumerate(data_bits())]
    return stimulus.pwl_value(stimulus.levels_pwl(changes, 1, corner["vdd"]))


def lane(k, corner, codes, driver="driver"):
    """One driver with its pad, decap, channel and DRAM end. The driver and
    its pad draw through their own meters on the die side of the decap."""
    pull_up, pull_down = codes
    code_nets = [("vdd" if (pull_up >> bit) & 1 else "0") for bit in range(6)]
    code_nets += [("vdd" if (pull_down >> bit) & 1 else "0") for bit in range(6)]
    slew = ["vdd" if level else "0" for level in SLEW]
    lines = stimulus.buffered(f"data{k}", f"d{k}", data_source(corner))
    lines += [
        f"Xdriver{k} d{k} vdd 0 {slew[1]} {slew[0]} " + " ".join(code_nets)
        + f" pad{k} vdd 0 vddq_lane{k} vssq_lane{k} {driver}",
        f"Xpad{k} pad{k} vddq_lane{k} vssq_lane{k} pad_esd",
        f"Vmeter_vddq{k} vddq_die vddq_lane{k} 0",
        f"Vmeter_vssq{k} vssq_lane{k} vssq_die 0",
        f"Xdecap{k} vddq_die vssq_die decap",
        f"Xchannel{k} pad{k} far{k} channel",
        f"Xdram{k} far{k} vddq_dram dram_pin",
        "",
    ]
    return lines


def measurements(name):
    window = f"from={WINDOW_START:.4e} to={STOP:.4e}"
    pattern = f"from={WINDOW_START:.4e} to={WINDOW_START + PERIOD * UI:.4e}"
    rails = "par('v(vddq_die)-v(vssq_die)')"
    return [
        f".tran 2p {STOP:.4e} 0 5p",
        f".meas tran {name}_rail_high max {rails} {window}",
        f".meas tran {name}_rail_low min {rails} {window}",
        f".meas tran {name}_return_mean avg i(vreturn) {window}",
        f".meas tran {name}_lane_mean avg i(vmeter_vssq0) {window}",
        f".meas tran {name}_pad_mean avg v(pad0) {pattern}",
    ]


def run(corner, folder, name, body, design, record=True):
    lines = preamble(corner, f"* {name}: byte switching PRBS7", design["levels"])
    lines += supplies(corner) + body + measurements(name)
    if record:
        lines += [".control", "run"]
        lines += replay.record_lines(f"{name}.data", RECORDED)
        lines += ["quit", ".endc"]
    lines.append(".end")
    found = spice.measures(spice.run("\n".join(lines) + "\n", folder, name))
    prefix = f"{name}_"
    return {key[len(prefix):]: value for key, value in found.items() if key.startswith(prefix)}


# ------------------------------------------------------------------------------
# Reference single-path crossing
# ------------------------------------------------------------------------------

def rename_subckt(text, old, new):
    text, opened = re.subn(rf"^\.subckt {old} ", f".subckt {new} ", text, flags=re.M)
    text, closed = re.subn(rf"^\.ends {old}[ \t]*$", f".ends {new}", text, flags=re.M)
    if opened != 1 or closed != 1:
        raise BenchError(f"subcircuit {old} found {opened} times, its end {closed} times")
    return text


def plain_predriver(text):
    """The pre-driver with its averaging pair swapped for crossing_plain."""
    kept = []
    removed = []
    for line in text.splitlines():
        name = line.split(maxsplit=1)[0] if line.strip() else ""
        if name in AVERAGING_PAIR:
            removed.append(name)
            if len(removed) == 1:
                kept.append("XCROSS d_true avg vddq vssq crossing_plain")
            continue
        kept.append(line)
    if sorted(removed) != sorted(AVERAGING_PAIR):
        raise BenchError(f"averaging pair devices found: {' '.join(removed) or 'none'}")
    netlist = [line for line in kept if not line.lstrip().startswith("*")]
    if any(re.search(r"\bcross_b\b", line) for line in netlist):
        raise BenchError("cross_b is still driven or loaded without the averaging pair")
    text = "\n".join(kept) + "\n"
    return rename_subckt(text, "predriver", "predriver_plain")


def plain_driver(text):
    """The driver level around predriver_plain."""
    text, count = re.subn(r"^(XPRE\b.*) predriver[ \t]*$", r"\1 predriver_plain", text, flags=re.M)
    if count != 1:
        raise BenchError(f"driver level instances predriver {count} times")
    return rename_subckt(text, "driver", "driver_plain")


def crossing_design(crossing, folder):
    """Levels to include and the driver to instance for one crossing."""
    if crossing == "averaging":
        return {"levels": LEVELS, "driver": "driver"}

    # Derived from the schematics at each run, so the slew steps, gate drive
    # and segments stay those of the design.
    text = plain_predriver((ROOT / "cells/predriver.spice").read_text())
    text += plain_driver((ROOT / "cells/driver.spice").read_text())
    path = Path(folder) / "plain_levels.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return {"levels": [PLAIN_CROSSING, str(path)], "driver": "driver_plain"}


# ------------------------------------------------------------------------------
# Segment codes
# ------------------------------------------------------------------------------

def segment_codes(corner, folder):
    """The codes nearest 240 ohm, from the segment DC sweep at this corner."""
    deck = (ROOT / "benches/segsweep.sp").read_text().splitlines()
    text = "\n".join(preamble(corner, "* segment sweep") + deck[1:]) + "\n"
    found = spice.measures(spice.run(text, folder, "segsweep"))
    try:
        return int(round(found["pu_code_240"])), int(round(found["pd_code_240"]))
    except KeyError as missing:
        raise BenchError(f"segment sweep printed no {missing}") from None


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def noise_mv(found):
    return 1e3 * (found["rail_high"] - found["rail_low"])


def replay_bench(corner, folder, codes, design):
    """Noise and push-out of one lane with eight replays of its own current."""
    spare_decaps = [f"Xdecap_replay{j} vddq_die vssq_die decap" for j in range(1, LANES)]
    body = lane(0, corner, codes, design["driver"]) + spare_decaps + [""]

    quiet = run(corner, folder, "quiet", body, design)
    quiet_data = folder / "quiet.data"
    time, supply = replay.recorded(quiet_data, "i(vmeter_vddq0)")
    _, ground = replay.recorded(quiet_data, "i(vmeter_vssq0)")

    # Supply current leaves the die VDDQ and ground current enters the die
    # VSSQ, both through board ground, so every lane loads the package.
    sources = replay.replay_source("replay_vddq", "vddq_die", "0", time, supply, LANES - 1,
                                   REPLAY_TOLERANCE)
    sources += replay.replay_source("replay_vssq", "0", "vssq_die", time, ground, LANES - 1,
                                    REPLAY_TOLERANCE)
    noisy = run(corner, folder, "noisy", body + sources + [""], design)

    expected = LANES * quiet["lane_mean"]
    if not expected > 0:
        raise BenchError(f"lane VSSQ current {quiet['lane_mean']:.4e} A is not positive")
    share = noisy["return_mean"] / expected
    if abs(share - 1) > RETURN_TOLERANCE:
        raise BenchError(f"package VSSQ current is {share:.3f} times nine lanes, "
                         f"outside {RETURN_TOLERANCE:.0%}")

    # PRBS7 holds 64 ones and 63 zeros, so the quiet pad's mean is its mid
    # level to about one percent of the swing, and ringing leaves it alone.
    pad_level = quiet["pad_mean"]
    delays = []
    for name in ("quiet", "noisy"):
        waves = measure.read_wrdata(folder / f"{name}.data")
        delays.append(replay.edge_delays(waves["time"], waves["v(d0)"], 0.5 * corner["vdd"],
                                         waves["v(pad0)"], pad_level, WINDOW_START))
    return noise_mv(noisy), replay.pushout(*delays)


def byte_bench(corner, folder, codes, design):
    """Noise of nine transistor lanes, each with its own decap."""
    body = []
    for k in range(LANES):
        body += lane(k, corner, codes, design["driver"])
    return noise_mv(run(corner, folder, "byte", body, design, record=False))


def main():
    parser = argparse.ArgumentParser(description="byte supply noise and push-out")
    parser.add_argument("--byte", action="store_true",
                        help="also run nine transistor lanes and compare the noise")
    parser.add_argument("--crossing", choices=["averaging", "plain"], default="averaging",
                        help="the design's averaging crossing, or the single-path reference")
    arguments = parser.parse_args()

    corner = spice.corner()
    folder = corner["dir"]
    try:
        design = crossing_design(arguments.crossing, folder)
        codes = segment_codes(corner, folder)
        noise, push = replay_bench(corner, folder, codes, design)
        print(f"noise_mv_pp = {noise:.2f}")
        print(f"pushout_ps = {push * 1e12:.2f}")
        if arguments.byte:
            real = byte_bench(corner, folder, codes, design)
            error = 100 * (noise - real) / real
            print(f"byte_noise_mv_pp = {real:.2f}")
            print(f"replay_error_pct = {error:.2f}")
            if abs(error) > 100 * BYTE_TOLERANCE:
                raise BenchError(f"replay noise is {error:.1f} % off nine lanes")
    except (spice.SpiceError, replay.ReplayError, BenchError, ValueError) as failure:
        print(f"sso: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
