"""Trim code pick"""

import math
import numbers
import re
import sys

BASE_UNITS = 53
UNITS_AT_MID = 69
MID_CODE = 16
TOP_CODE = 31
NOMINAL_OUTPUT = 40.0e-6
OUTPUT_COUNT = 4
NOMINAL_SUM = OUTPUT_COUNT * NOMINAL_OUTPUT
SPREAD_LIMIT = 0.10

NUMBER = r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?"
RECORD_LINE = re.compile(r"\s*iout(\d+)\s*=\s*(\S+)\s*", re.IGNORECASE)


class TrimError(ValueError):
    pass


def predicted_sum(measured_sum, code):
    return measured_sum * (BASE_UNITS + code) / UNITS_AT_MID


def ideal_code(measured_sum):
    return NOMINAL_SUM * UNITS_AT_MID / measured_sum - BASE_UNITS


def check_currents(currents):
    try:
        values = list(currents)
    except TypeError:
        raise TrimError("currents must be a sequence of four values") from None
    if len(values) != OUTPUT_COUNT:
        raise TrimError(f"expected {OUTPUT_COUNT} output currents, got {len(values)}")

    # Reject anything that is not a positive finite number
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise TrimError(f"iout{index}: {value!r} is not a number")
        if not math.isfinite(value):
            raise TrimError(f"iout{index}: {value} is not a finite current")
        if value <= 0.0:
            raise TrimError(f"iout{index}: {value:g} A is not a positive current")
    values = [float(value) for value in values]

    # Reject a broken output
    mean = sum(values) / OUTPUT_COUNT
    spread = max(values) - min(values)
    if spread > SPREAD_LIMIT * mean:
        raise TrimError(
            f"outputs spread by {spread * 1e6:.3f} uA, more than "
            f"{SPREAD_LIMIT:.0%} of their mean {mean * 1e6:.3f} uA (broken output)"
        )
    return values


def pick_code(currents):
    """Return the trim code for four output currents measured at code 16, in amperes."""
    values = check_currents(currents)
    measured_sum = sum(values)

    # Round to the nearest code
    # The predicted error is linear in the code, so the nearest integer to the
    # ideal code has the smallest error. A tie goes to the lower code.
    target = ideal_code(measured_sum)
    code = math.ceil(target - 0.5)

    # Refuse a code out of reach
    if not 0 <= code <= TOP_CODE:
        raise TrimError(
            f"sum {measured_sum * 1e6:.3f} uA needs code {target:.2f}, "
            f"out of reach of codes 0 to {TOP_CODE}"
        )
    return code


def parse_current(text, where):
    if not re.fullmatch(NUMBER, text):
        raise TrimError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise TrimError(f"{where}: {text!r} is not a finite current")
    return value


def read_record(path):
    """Return the four currents of a measurement record, in amperes, iout0 first."""
    try:
        with open(path, encoding="utf-8") as record:
            lines = record.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: cannot read record ({error})") from None

    currents = {}
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue

        # Parse one output line
        match = RECORD_LINE.fullmatch(line)
        if match is None:
            raise TrimError(f"{where}: cannot parse {stripped!r}")
        output = int(match.group(1))
        if not 0 <= output < OUTPUT_COUNT:
            raise TrimError(f"{where}: no output iout{match.group(1)}")
        if output in currents:
            raise TrimError(f"{where}: iout{output} is given twice")
        currents[output] = parse_current(match.group(2), where)

    # Require every output
    missing = [f"iout{output}" for output in range(OUTPUT_COUNT) if output not in currents]
    if missing:
        raise TrimError(f"{path}: missing {', '.join(missing)}")
    return [currents[output] for output in range(OUTPUT_COUNT)]


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m trim.pick RECORD", file=sys.stderr)
        return 2
    path = arguments[0]

    try:
        print(f"reading {path}")
        currents = read_record(path)
        for output, current in enumerate(currents):
            print(f"iout{output} = {current * 1e6:.3f} uA")
        code = pick_code(currents)
    except TrimError as error:
        print(f"trim.pick: error: {error}", file=sys.stderr)
        return 1

    measured_sum = sum(currents)
    print(f"sum at code {MID_CODE} = {measured_sum * 1e6:.3f} uA")
    print(f"code = {code}")
    print(
        f"predicted sum = {predicted_sum(measured_sum, code) * 1e6:.3f} uA "
        f"(nominal {NOMINAL_SUM * 1e6:.1f} uA)"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
