#!/usr/bin/env python3
# gm/ID table lookup

import argparse
import csv
import math
import re
import sys
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE_DIR = ROOT / "build" / "gmid"
CORNERS = ("tt", "ss", "ff")
NARROW_WIDTH = 1.0
SI_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6,
               "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class TableMissingError(FileNotFoundError):
    pass


def device_name(device):
    match = re.fullmatch(r"(?:sky130_fd_pr__)?([np]fet)(?:_01v8)?", device.strip().lower())
    if not match:
        raise ValueError(f"unknown device '{device}', use nfet or pfet")
    return match.group(1)


def table_path(device, corner, table_dir=None):
    return Path(table_dir or TABLE_DIR) / f"{device_name(device)}_01v8_{corner}.csv"


@lru_cache(maxsize=None)
def _read_table(path, modified):
    curves = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        for row in reader:
            key = (float(row["l_um"]), float(row["vds_v"]))
            curves.setdefault(key, []).append((
                float(row["vgs_v"]), float(row["id_w_a_per_um"]), float(row["gm_id_per_v"]),
                float(row["gm_gds"]), float(row["cgg_w_f_per_um"]), float(row["ft_hz"])))
    for points in curves.values():
        points.sort()
    return curves


def load_table(device, corner, table_dir=None):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner '{corner}', use one of {', '.join(CORNERS)}")
    path = table_path(device, corner, table_dir)
    if not path.exists():
        raise TableMissingError(f"gm/ID table {path} not found, run python3 gmid/sweep.py first")
    curves = _read_table(path, path.stat().st_mtime_ns)
    if not curves:
        raise ValueError(f"gm/ID table {path} is empty, run python3 gmid/sweep.py again")
    return curves


def select_curve(curves, l, vds):
    for (length, drain), points in curves.items():
        if math.isclose(length, l, rel_tol=1e-6) and math.isclose(drain, vds, rel_tol=1e-6):
            return points
    lengths = sorted({length for length, _ in curves})
    drains = sorted({drain for _, drain in curves})
    raise ValueError(f"no curve for L = {l:g} um and VDS = {vds:g} V, the table holds "
                     f"L in {', '.join(f'{value:g}' for value in lengths)} um and "
                     f"VDS in {', '.join(f'{value:g}' for value in drains)} V")


def interpolate(lower, upper, target):
    fraction = (target - lower[2]) / (upper[2] - lower[2]) if upper[2] != lower[2] else 0.0

    def linear(index):
        return lower[index] + fraction * (upper[index] - lower[index])

    def geometric(index):
        return math.exp(math.log(lower[index])
                        + fraction * (math.log(upper[index]) - math.log(lower[index])))

    return {"vgs": linear(0), "id_w": geometric(1), "gm_id": target,
            "gm_gds": linear(3), "cgg_w": linear(4), "ft": geometric(5)}


def crossings(points, target):
    solutions = []
    for lower, upper in zip(points, points[1:]):
        if lower[2] == upper[2]:
            continue
        if min(lower[2], upper[2]) <= target <= max(lower[2], upper[2]):
            solution = interpolate(lower, upper, target)
            step = upper[0] - lower[0]

            # Merge solutions that meet at a shared table point
            if solutions and solution["vgs"] - solutions[-1]["vgs"] < 0.5 * step:
                continue
            solutions.append(solution)
    return solutions


def lookup(device, corner, l, vds, gmid, drain_current=None, table_dir=None):
    device = device_name(device)
    points = select_curve(load_table(device, corner, table_dir), l, vds)

    # Keep the curve from the weak-inversion peak upward in VGS
    peak = max(range(len(points)), key=lambda index: points[index][2])
    branch = points[peak:]
    highest = points[peak][2]
    lowest = min(point[2] for point in branch)

    if isinstance(gmid, str) and gmid.strip().lower() == "max":
        point = points[peak]
        solutions = [{"vgs": point[0], "id_w": point[1], "gm_id": point[2],
                      "gm_gds": point[3], "cgg_w": point[4], "ft": point[5]}]
    else:
        target = float(gmid)
        if not lowest <= target <= highest:
            raise ValueError(f"gm/ID {target:g} /V is outside the table range "
                             f"{lowest:.3g} to {highest:.3g} /V for {device} {corner} "
                             f"L = {l:g} um VDS = {vds:g} V")
        solutions = crossings(branch, target)
        if not solutions:
            raise ValueError(f"gm/ID {target:g} /V not found on the {device} {corner} curve")

    # Take the crossing nearest strong inversion when the curve is not monotonic
    result = dict(solutions[-1])
    result.update({"device": device, "corner": corner, "l_um": l, "vds_v": vds,
                   "gm_id_max": highest, "gm_id_min": lowest,
                   "alternatives": [{"vgs": other["vgs"], "id_w": other["id_w"]}
                                    for other in solutions[:-1]]})
    if drain_current is not None:
        result["drain_current"] = drain_current
        result["w_um"] = drain_current / result["id_w"]
    return result


def parse_value(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*(meg|[fpnuµmkg])?a?\s*",
                         text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"cannot read the value '{text}'")
    value = float(match.group(1))
    return value * SI_PREFIXES.get(match.group(2), 1.0)


def engineering(value, unit, digits=4):
    if value == 0 or not math.isfinite(value):
        return f"{value:g} {unit}"
    prefixes = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"),
                (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a"))
    for scale, prefix in prefixes:
        if abs(value) >= scale:
            return f"{value / scale:.{digits}g} {prefix}{unit}"
    return f"{value:.{digits}g} {unit}"


def report(result):
    lines = [f"{result['device']}_01v8 {result['corner']}, L = {result['l_um']:g} um, "
             f"VDS = {result['vds_v']:g} V, gm/ID = {result['gm_id']:.4g} /V",
             f"  ID/W    {engineering(result['id_w'], 'A/um')}",
             f"  |VGS|   {result['vgs']:.4f} V",
             f"  gm/gds  {result['gm_gds']:.4g}",
             f"  Cgg/W   {engineering(result['cgg_w'], 'F/um')}",
             f"  fT      {engineering(result['ft'], 'Hz')}"]
    if "w_um" in result:
        lines.append(f"  W       {result['w_um']:.4g} um for ID = "
                     f"{engineering(result['drain_current'], 'A')}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(
        description="Look up a device operating point in the gm/ID tables.")
    parser.add_argument("device", help="nfet or pfet")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--l", type=float, required=True, help="channel length in um")
    parser.add_argument("--vds", type=float, required=True, help="|VDS| in V")
    parser.add_argument("--gmid", required=True, help="gm/ID in 1/V, or max for the plateau")
    parser.add_argument("--id", type=parse_value, dest="drain_current",
                        help="drain current (5u, 40e-6) to size W for")
    parser.add_argument("--table-dir", type=Path, default=TABLE_DIR)
    arguments = parser.parse_args()

    try:
        result = lookup(arguments.device, arguments.corner, arguments.l, arguments.vds,
                        arguments.gmid, arguments.drain_current, arguments.table_dir)
    except TableMissingError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    except ValueError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    print(report(result))
    if arguments.gmid.strip().lower() == "max":
        print(f"  weak-inversion plateau gm/ID = {result['gm_id_max']:.4g} /V, "
              f"table range {result['gm_id_min']:.3g} to {result['gm_id_max']:.4g} /V")
    if result["alternatives"]:
        others = ", ".join(f"|VGS| = {other['vgs']:.3f} V with ID/W = "
                           f"{engineering(other['id_w'], 'A/um')}"
                           for other in result["alternatives"])
        print(f"warning: gm/ID is not monotonic in VGS here, so the point nearest strong "
              f"inversion is shown; the curve also crosses at {others}", file=sys.stderr)
    if "w_um" in result and result["w_um"] < NARROW_WIDTH:
        print(f"warning: W below {NARROW_WIDTH:g} um, where narrow-width effects not in the "
              f"W = 10 um table matter", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
