"""Trim search and trimmed drift"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dc_points import OUTPUT_COUNT, PointError, environment, key, solve  # noqa: E402
from trim.pick import (  # noqa: E402
    BASE_UNITS,
    MID_CODE,
    TOP_CODE,
    UNITS_AT_MID,
    TrimError,
    pick_code,
    read_record,
)

NOMINAL = {0: 10.0e-6, 1: 40.0e-6}
PICK_TEMP = 27.0
DRIFT_TEMPS = (-40.0, 125.0)


def mean(values):
    return sum(values) / len(values)


def worst_error(currents, range_bit):
    return 100 * max(abs(current / NOMINAL[range_bit] - 1) for current in currents)


def pick(points, temp):
    measured = points[key(temp, 1, MID_CODE)].currents

    # Write the code-16 record for the production routine
    record = Path(environment("SIGNOFF_DIR")) / "trim_record.txt"
    lines = [f"# IOUT at code {MID_CODE}, 40 uA range, {temp:g} C"]
    lines += [f"iout{output} = {current:.6e}" for output, current in enumerate(measured)]
    record.write_text("\n".join(lines) + "\n", encoding="utf-8")

    code = pick_code(read_record(record))
    print(f"picked code {code} from {record}")
    return code


def trim_figures():
    temp = float(environment("SIGNOFF_TEMP"))
    print(f"solving codes 0 to {TOP_CODE} in both ranges at {temp:g} C")
    wanted = [(temp, range_bit, code) for range_bit in (0, 1) for code in range(TOP_CODE + 1)]
    points = solve(wanted, "trim_points")
    code = pick(points, temp)

    def current(range_bit, at):
        return points[key(temp, range_bit, at)].currents

    # Span and DAC shape on the mean of the four outputs
    spans_down, spans_up, dac_errors = [], [], []
    for range_bit in (0, 1):
        middle = mean(current(range_bit, MID_CODE))
        spans_down.append(100 * (1 - mean(current(range_bit, 0)) / middle))
        spans_up.append(100 * (mean(current(range_bit, TOP_CODE)) / middle - 1))
        for at in range(TOP_CODE + 1):
            ratio = mean(current(range_bit, at)) / middle
            dac_errors.append(abs(ratio - (BASE_UNITS + at) / UNITS_AT_MID) * UNITS_AT_MID)

    return {
        "error_lo_pct": worst_error(current(0, code), 0),
        "error_hi_pct": worst_error(current(1, code), 1),
        "span_down_pct": min(spans_down),
        "span_up_pct": min(spans_up),
        "untrimmed_pct": max(worst_error(current(range_bit, MID_CODE), range_bit) for range_bit in (0, 1)),
        "code": code,
        "dac_error_lsb": max(dac_errors),
    }


def drift_figures():
    print(f"solving code {MID_CODE} in the 40 uA range at {PICK_TEMP:g} C")
    points = solve([(PICK_TEMP, 1, MID_CODE)], "drift_pick")
    code = pick(points, PICK_TEMP)

    print(f"solving code {code} in both ranges at {PICK_TEMP:g}, -40 and 125 C")
    temps = (PICK_TEMP,) + DRIFT_TEMPS
    points = solve([(temp, range_bit, code) for temp in temps for range_bit in (0, 1)], "drift_points")

    def shift(temp, range_bit, output):
        reference = points[key(PICK_TEMP, range_bit, code)].currents[output]
        return 100 * (points[key(temp, range_bit, code)].currents[output] / reference - 1)

    moves = [
        abs(shift(temp, range_bit, output))
        for temp in DRIFT_TEMPS
        for range_bit in (0, 1)
        for output in range(OUTPUT_COUNT)
    ]
    return {
        "code": code,
        "trimmed_pct": max(moves),
        "drift_cold_pct": shift(DRIFT_TEMPS[0], 1, 0),
        "drift_hot_pct": shift(DRIFT_TEMPS[1], 1, 0),
    }


def main(arguments):
    parser = argparse.ArgumentParser(description="Trim search on DC operating points")
    parser.add_argument("--drift", action="store_true", help="trimmed drift over -40 to 125 C")
    options = parser.parse_args(arguments)

    try:
        figures = drift_figures() if options.drift else trim_figures()
    except (PointError, TrimError, OSError, ValueError) as error:
        print(f"trim_search: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
