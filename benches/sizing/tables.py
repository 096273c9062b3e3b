#!/usr/bin/env python3
# ==============================================================================
# tables.py: sizing tables from the gmid and invdelay runs
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

DECKS = {
    "gmid":     ("benches/sizing/gmid.sp",      "gmid.dat"),
    "invdelay": ("benches/sizing/inv_delay.sp", "inv_delay.dat"),
}

GMID_GRID     = np.arange(4.0, 24.0 + 0.5, 1.0)
DEVICES       = ("nmos", "pmos")
LENGTHS_NM    = (130, 200, 350, 500, 1000)
WIDTH_UM      = 5.0
PMOS_SOURCE_V = 1.2

INVERTER_WIDTHS = {"w0p5": 0.5, "w1": 1.0, "w2": 2.0, "w4": 4.0}
INVERTER_LOADS  = ("fo1", "fo2", "fo4", "fo8", "c5", "c20", "c50")
KIT_INVERTER    = ("sg13g2_inv_1", 0.74, "fo4")


class TableError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run folder and corner
# ------------------------------------------------------------------------------

def run_folder(log_text, bench, corner):
    """The folder of one run, from the 'runs in' line that signoff sim prints."""
    found = re.findall(r"runs in (\S+?)\.?$", log_text, re.MULTILINE)
    if not found:
        raise TableError("no 'runs in' line in the signoff output")
    return Path(found[-1]) / bench / corner


def read_corner(folder):
    """Corner name, supply and temperature from the title of signoff's deck."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise TableError(f"{deck} is missing")
    first = deck.read_text(errors="replace").splitlines()[:1]
    match = re.match(r"\*\s*run at (\w+), ([-+0-9.eE]+) V, ([-+0-9.eE]+) C", first[0] if first else "")
    if not match:
        raise TableError(f"{deck} does not start with a corner line")
    return match.group(1), float(match.group(2)), float(match.group(3))


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path} holds fewer than two rows")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}:{number}: a field is not a number") from None

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise TableError(f"{path}: a value is not finite")
    return {name: table[:, i] for i, name in enumerate(names)}


def column(data, name):
    if name not in data:
        raise TableError(f"vector {name} was not written")
    return data[name]


# ------------------------------------------------------------------------------
# gm/ID table
# ------------------------------------------------------------------------------

def device_sweep(data, device, length_nm):
    """One device's sweep against |Vgs|, ordered from weak to strong inversion."""
    gate = column(data, "gate")

    def quantity(name):
        return np.abs(column(data, f"@n.x{device}{length_nm}.nsg13_lv_{device}[{name}]"))

    vgs = gate if device == "nmos" else PMOS_SOURCE_V - gate
    order = np.argsort(vgs)
    sweep = {
        "vgs":   vgs,
        "id":    quantity("ids"),
        "gm":    quantity("gm"),
        "gds":   quantity("gds"),
        "cgg":   quantity("cgg") + quantity("cgsol") + quantity("cgdol"),
        "vdsat": quantity("vdss"),
    }
    return {key: value[order] for key, value in sweep.items()}


def gmid_points(sweep, grid=GMID_GRID):
    """Rows of one device at the gm/ID values of grid that the sweep reaches.

    Only the branch above the gm/ID peak is used, because leakage bends gm/ID
    down again at the bottom of the sweep and would give a second crossing.
    """
    if np.any(sweep["id"] <= 0):
        raise TableError("a drain current is zero")
    gm_id = sweep["gm"] / sweep["id"]
    peak = int(np.argmax(gm_id))
    strong = slice(peak, None)
    branch = gm_id[strong]
    if len(branch) < 2 or np.any(np.diff(branch) >= 0):
        raise TableError("gm/ID does not fall steadily above its peak")

    # np.interp wants a rising abscissa
    rising = branch[::-1]
    vgs = sweep["vgs"][strong][::-1]
    log_id = np.log(sweep["id"][strong][::-1])

    points = []
    for target in grid:
        if target < rising[0] or target > rising[-1]:
            continue
        at_vgs = float(np.interp(target, rising, vgs))

        def at(name):
            return float(np.interp(at_vgs, sweep["vgs"], sweep[name]))

        drain = math.exp(float(np.interp(target, rising, log_id)))
        points.append({
            "gm_id":  float(target),
            "id":     drain,
            "vgs":    at_vgs,
            "vdsat":  at("vdsat"),
            "gm_gds": at("gm") / at("gds"),
            "ft":     at("gm") / (2 * math.pi * at("cgg")),
            "cgg":    at("cgg"),
        })
    return points


def gmid_rows(data):
    rows = []
    for device in DEVICES:
        for length_nm in LENGTHS_NM:
            points = gmid_points(device_sweep(data, device, length_nm))
            if not points:
                raise TableError(f"{device} at L = {length_nm} nm reaches no gm/ID of the grid")
            for point in points:
                rows.append([
                    device,
                    f"{length_nm / 1000:g}",
                    f"{point['gm_id']:g}",
                    f"{point['id'] / WIDTH_UM:.4e}",
                    f"{point['vgs']:.4f}",
                    f"{point['vdsat']:.4f}",
                    f"{point['gm_gds']:.2f}",
                    f"{point['ft'] / 1e9:.2f}",
                    f"{point['cgg'] * 1e15 / WIDTH_UM:.4f}",
                ])
    return rows


GMID_COLUMNS = ["device", "l_um", "gm_id", "id_w", "vgs", "vdsat", "gm_gds", "ft_ghz", "cgg_ff_um"]


# ------------------------------------------------------------------------------
# Inverter delay table
# ------------------------------------------------------------------------------

def crossing(time, wave, level, rising, after=0.0):
    """First time after 'after' at which wave passes level in the given sense."""
    above = wave >= level
    passes = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    for i in np.flatnonzero(passes):
        fraction = (level - wave[i]) / (wave[i + 1] - wave[i])
        at = float(time[i] + fraction * (time[i + 1] - time[i]))
        if at >= after:
            return at
    sense = "rising" if rising else "falling"
    raise TableError(f"no {sense} crossing of {level:g} V after {after:g} s")


def inverter_timing(time, wave_in, wave_out, vdd):
    """Delays and 20 to 80 % output slews of one inverting stage, in seconds.

    The input rises first, so the output falls first.
    """
    half = 0.5 * vdd
    in_rise = crossing(time, wave_in, half, rising=True)
    out_fall = crossing(time, wave_out, half, rising=False, after=in_rise)
    in_fall = crossing(time, wave_in, half, rising=False, after=in_rise)
    out_rise = crossing(time, wave_out, half, rising=True, after=in_fall)
    if out_fall > in_fall:
        raise TableError("the output had not fallen when the input fell")

    fall_80 = crossing(time, wave_out, 0.8 * vdd, rising=False, after=in_rise)
    fall_20 = crossing(time, wave_out, 0.2 * vdd, rising=False, after=fall_80)
    rise_20 = crossing(time, wave_out, 0.2 * vdd, rising=True, after=in_fall)
    rise_80 = crossing(time, wave_out, 0.8 * vdd, rising=True, after=rise_20)
    return {
        "tpd_rise":  out_rise - in_fall,
        "tpd_fall":  out_fall - in_rise,
        "slew_rise": rise_80 - rise_20,
        "slew_fall": fall_20 - fall_80,
    }


def timing_row(cell, width_um, load, timing):
    return [
        cell,
        f"{width_um:g}",
        load,
        f"{timing['tpd_rise'] * 1e12:.2f}",
        f"{timing['tpd_fall'] * 1e12:.2f}",
        f"{timing['slew_rise'] * 1e12:.2f}",
        f"{timing['slew_fall'] * 1e12:.2f}",
    ]


def inverter_rows(data, vdd):
    time = column(data, "time")
    rows = []
    for tag, width_um in INVERTER_WIDTHS.items():
        for load in INVERTER_LOADS:
            case = f"{tag}_{load}"
            timing = inverter_timing(time, column(data, f"in_{case}"), column(data, f"out_{case}"), vdd)
            label = load if load.startswith("fo") else f"{load[1:]}ff"
            rows.append(timing_row("lv_inverter", width_um, label, timing))

    cell, width_um, load = KIT_INVERTER
    timing = inverter_timing(time, column(data, "kit_in"), column(data, "kit_out"), vdd)
    rows.append(timing_row(cell, width_um, load, timing))
    return rows


INVERTER_COLUMNS = ["cell", "wn_um", "load", "tpd_rise_ps", "tpd_fall_ps", "slew_rise_ps", "slew_fall_ps"]


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write_csv(path, comment, columns, rows):
    lines = [f"# {comment}"]
    lines += [",".join(str(value) for value in row) for row in [columns] + rows]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def build(bench, corner, log_path, csv_path):
    deck, data_name = DECKS[bench]
    log_path = Path(log_path)
    if not log_path.is_file():
        raise TableError(f"{log_path} is missing")
    folder = run_folder(log_path.read_text(errors="replace"), bench, corner)

    name, vdd, temp = read_corner(folder)
    if name != corner:
        raise TableError(f"{folder} was run at {name}, not {corner}")
    data = read_wrdata(folder / data_name)

    if bench == "gmid":
        columns, rows = GMID_COLUMNS, gmid_rows(data)
    else:
        columns, rows = INVERTER_COLUMNS, inverter_rows(data, vdd)
    comment = f"Generated by `make tables` from {deck} at {corner} ({vdd:g} V, {temp:g} C). Do not edit."
    write_csv(csv_path, comment, columns, rows)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizing table from one signoff run.")
    parser.add_argument("bench", choices=sorted(DECKS))
    parser.add_argument("corner")
    parser.add_argument("log", help="what signoff sim printed for the run")
    parser.add_argument("csv")
    args = parser.parse_args(argv)
    try:
        build(args.bench, args.corner, args.log, args.csv)
    except TableError as error:
        print(f"tables.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
