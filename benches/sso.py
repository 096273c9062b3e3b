#!/usr/bin/env python3
# ==============================================================================
# sso.py: byte supply noise and push-out from replayed lanes
# ==============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import measure     # noqa: E402
import replay      # noqa: E402
import spice       # noqa: E402
import stimulus    # noqa: E402

UI               = 500e-12
BITS             = 127
LEAD             = 2e-9
TAIL             = 3e-9
STOP             = LEAD + BITS * UI + TAIL

LANES            = 9
SLEW             = (1, 1)       # slew1 slew0, the fastest edges
REPLAY_TOLERANCE = 30e-6        # A, 0.2 % of a low bit's current
RETURN_TOLERANCE = 0.03
BYTE_TOLERANCE   = 0.10

ROOT             = spice.ROOT
LEVELS           = ["cells/driver.spice"]
BENCH_MODELS     = ["benches/package.spice", "benches/channel.spice", "benches/dram.spice"]
RECORDED         = ["v(d0)", "v(pad0)", "i(vmeter_vddq0)", "i(vmeter_vssq0)"]


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

def preamble(corner, title):
    lines = spice.opening(corner, title, LEVELS + BENCH_MODELS)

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


def data_source(corner):
    """PRBS7 after an idle high lead, held at its last bit."""
    bits = measure.prbs7(BITS)
    changes = [(LEAD + k * UI, int(bit)) for k, bit in enumerate(bits)]
    return stimulus.pwl_value(stimulus.levels_pwl(changes, 1, corner["vdd"]))


def lane(k, corner, codes):
    """One driver with its pad, decap, channel and DRAM end. The driver and
    its pad draw through their own meters on the die side of the decap."""
    pull_up, pull_down = codes
    code_nets = [("vdd" if (pull_up >> bit) & 1 else "0") for bit in range(6)]
    code_nets += [("vdd" if (pull_down >> bit) & 1 else "0") for bit in range(6)]
    slew = ["vdd" if level else "0" for level in SLEW]
    lines = stimulus.buffered(f"data{k}", f"d{k}", data_source(corner))
    lines += [
        f"Xdriver{k} d{k} vdd 0 {slew[1]} {slew[0]} " + " ".join(code_nets)
        + f" pad{k} vdd 0 vddq_lane{k} vssq_lane{k} driver",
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
    window = f"from={LEAD:.4e} to={STOP:.4e}"
    pattern = f"from={LEAD:.4e} to={LEAD + BITS * UI:.4e}"
    rails = "par('v(vddq_die)-v(vssq_die)')"
    return [
        f".tran 2p {STOP:.4e} 0 5p",
        f".meas tran {name}_rail_high max {rails} {window}",
        f".meas tran {name}_rail_low min {rails} {window}",
        f".meas tran {name}_return_mean avg i(vreturn) {window}",
        f".meas tran {name}_lane_mean avg i(vmeter_vssq0) {window}",
        f".meas tran {name}_pad_mean avg v(pad0) {pattern}",
    ]


def run(corner, folder, name, body, record=True):
    lines = preamble(corner, f"* {name}: byte switching PRBS7")
    lines += supplies(corner) + body + measurements(name)
    if record:
        lines += [".control", "run"]
        lines += replay.record_lines(f"{name}.data", RECORDED)
        lines += [".endc"]
    lines.append(".end")
    found = spice.measures(spice.run("\n".join(lines) + "\n", folder, name))
    prefix = f"{name}_"
    return {key[len(prefix):]: value for key, value in found.items() if key.startswith(prefix)}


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


def replay_bench(corner, folder, codes):
    """Noise and push-out of one lane with eight replays of its own current."""
    spare_decaps = [f"Xdecap_replay{j} vddq_die vssq_die decap" for j in range(1, LANES)]
    body = lane(0, corner, codes) + spare_decaps + [""]

    quiet = run(corner, folder, "quiet", body)
    quiet_data = folder / "quiet.data"
    time, supply = replay.recorded(quiet_data, "i(vmeter_vddq0)")
    _, ground = replay.recorded(quiet_data, "i(vmeter_vssq0)")

    # Supply current leaves the die VDDQ and ground current enters the die
    # VSSQ, both through board ground, so every lane loads the package.
    sources = replay.replay_source("replay_vddq", "vddq_die", "0", time, supply, LANES - 1,
                                   REPLAY_TOLERANCE)
    sources += replay.replay_source("replay_vssq", "0", "vssq_die", time, ground, LANES - 1,
                                    REPLAY_TOLERANCE)
    noisy = run(corner, folder, "noisy", body + sources + [""])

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
                                         waves["v(pad0)"], pad_level))
    return noise_mv(noisy), replay.pushout(*delays)


def byte_bench(corner, folder, codes):
    """Noise of nine transistor lanes, each with its own decap."""
    body = []
    for k in range(LANES):
        body += lane(k, corner, codes)
    return noise_mv(run(corner, folder, "byte", body, record=False))


def main():
    parser = argparse.ArgumentParser(description="byte supply noise and push-out")
    parser.add_argument("--byte", action="store_true",
                        help="also run nine transistor lanes and compare the noise")
    arguments = parser.parse_args()

    corner = spice.corner()
    folder = corner["dir"]
    try:
        codes = segment_codes(corner, folder)
        noise, push = replay_bench(corner, folder, codes)
        print(f"noise_mv_pp = {noise:.2f}")
        print(f"pushout_ps = {push * 1e12:.2f}")
        if arguments.byte:
            real = byte_bench(corner, folder, codes)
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
