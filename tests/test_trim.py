"""Production trim tests"""

import itertools
import math
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"

# Put the repository first on the path so that a bare pytest run finds the package
sys.path.insert(0, str(REPO))

from trim.pick import (  # noqa: E402
    NOMINAL_SUM,
    TOP_CODE,
    TrimError,
    pick_code,
    predicted_sum,
    read_record,
)

UA = 1e-6


def outputs(*microamps):
    return [value * UA for value in microamps]


def write_record(folder, text):
    path = folder / "record.txt"
    path.write_text(text, encoding="utf-8")
    return path


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "trim.pick", *arguments],
        cwd=REPO,
        capture_output=True,
        text=True,
        check=False,
    )


# Known answers

def test_nominal_gives_mid_code():
    assert pick_code(outputs(40.0, 40.0, 40.0, 40.0)) == 16


def test_low_outputs_by_hand():
    # Sum 144 uA, ideal code 160 * 69 / 144 - 53 = 23.67. Code 24 predicts
    # 144 * 77 / 69 = 160.70 uA and code 23 predicts 144 * 76 / 69 = 158.61 uA.
    currents = outputs(36.0, 36.0, 36.0, 36.0)
    assert pick_code(currents) == 24
    assert predicted_sum(sum(currents), 24) == pytest.approx(160.696e-6, abs=1e-9)


def test_nominal_record():
    currents = read_record(CASES / "trim_nominal.txt")
    assert currents == pytest.approx(outputs(40.0, 40.0, 40.0, 40.0), rel=1e-12)
    assert pick_code(currents) == 16


def test_low_record_out_of_order():
    # Lines come as iout2, iout0, iout3, iout1. Sum 153 uA, ideal code
    # 160 * 69 / 153 - 53 = 19.16, so 19.
    currents = read_record(CASES / "trim_low.txt")
    assert currents == pytest.approx(outputs(38.0, 37.5, 38.5, 39.0), rel=1e-12)
    assert pick_code(currents) == 19


# Order and direction

@pytest.mark.parametrize(
    "currents, expected",
    [
        # Sum 165 uA, ideal code 13.91
        (outputs(41.0, 41.5, 40.5, 42.0), 14),
        # Sum 153 uA, ideal code 19.16
        (outputs(38.0, 37.5, 38.5, 39.0), 19),
    ],
    ids=["above", "below"],
)
def test_every_order_gives_same_code(currents, expected):
    for order in itertools.permutations(currents):
        assert pick_code(list(order)) == expected, order


def test_above_nominal_trims_down_and_below_trims_up():
    assert pick_code(outputs(41.0, 41.5, 40.5, 42.0)) < 16
    assert pick_code(outputs(42.0, 40.5, 41.5, 41.0)) < 16
    assert pick_code(outputs(38.0, 37.5, 38.5, 39.0)) > 16
    assert pick_code(outputs(39.0, 38.5, 37.5, 38.0)) > 16


def test_higher_sum_never_gives_higher_code():
    previous = TOP_CODE
    for step in range(400):
        per_output = 32.7 + step * (52.5 - 32.7) / 399
        code = pick_code(outputs(per_output, per_output, per_output, per_output))
        assert code <= previous, per_output
        previous = code
    assert previous == 0


def test_raising_one_output_never_raises_code():
    base = outputs(39.5, 40.0, 40.0, 40.5)
    for index in range(4):
        previous = pick_code(base)
        for step in range(1, 40):
            raised = list(base)
            raised[index] += step * 0.05 * UA
            code = pick_code(raised)
            assert code <= previous, (index, step)
            previous = code


def test_code_matches_search_over_all_codes():
    for step in range(500):
        per_output = 32.7 + step * (52.5 - 32.7) / 499
        currents = outputs(per_output, per_output * 1.01, per_output * 0.99, per_output)
        measured_sum = sum(currents)
        errors = [abs(predicted_sum(measured_sum, code) - NOMINAL_SUM) for code in range(TOP_CODE + 1)]
        assert pick_code(currents) == errors.index(min(errors)), per_output


# Ends of the range

def test_just_inside_code_0():
    # Sum 210.0 uA, ideal code -0.43
    assert pick_code(outputs(52.5, 52.5, 52.5, 52.5)) == 0


def test_just_outside_code_0():
    # Sum 210.8 uA, ideal code -0.63
    with pytest.raises(TrimError, match="out of reach"):
        pick_code(outputs(52.7, 52.7, 52.7, 52.7))


def test_just_inside_top_code():
    # Sum 130.8 uA, ideal code 31.40
    assert pick_code(outputs(32.7, 32.7, 32.7, 32.7)) == TOP_CODE


def test_just_outside_top_code():
    # Sum 130.4 uA, ideal code 31.66
    with pytest.raises(TrimError, match="out of reach"):
        pick_code(outputs(32.6, 32.6, 32.6, 32.6))


def test_far_out_of_reach():
    with pytest.raises(TrimError, match="out of reach"):
        pick_code(outputs(10.0, 10.0, 10.0, 10.0))
    with pytest.raises(TrimError, match="out of reach"):
        pick_code(outputs(80.0, 80.0, 80.0, 80.0))


# Spread between outputs

def test_spread_just_inside_limit():
    # Spread 3.8 uA on a mean of 40.0 uA
    assert pick_code(outputs(38.1, 41.9, 40.0, 40.0)) == 16


def test_spread_just_outside_limit():
    # Spread 4.2 uA on a mean of 40.0 uA
    with pytest.raises(TrimError, match="broken output"):
        pick_code(outputs(37.9, 42.1, 40.0, 40.0))


# Garbled values

@pytest.mark.parametrize(
    "value, message",
    [
        (math.nan, "not a finite"),
        (math.inf, "not a finite"),
        (-math.inf, "not a finite"),
        (0.0, "not a positive"),
        (-40.0e-6, "not a positive"),
        ("4.0e-05", "not a number"),
        (None, "not a number"),
        (True, "not a number"),
    ],
    ids=["nan", "inf", "minus_inf", "zero", "negative", "text", "none", "bool"],
)
def test_garbled_value_refused(value, message):
    currents = outputs(40.0, 40.0, 40.0, 40.0)
    currents[2] = value
    with pytest.raises(TrimError, match=message):
        pick_code(currents)


@pytest.mark.parametrize("count", [0, 3, 5])
def test_wrong_output_count_refused(count):
    with pytest.raises(TrimError, match="expected 4"):
        pick_code([40.0e-6] * count)


def test_trim_error_is_value_error():
    assert issubclass(TrimError, ValueError)


# Garbled records

@pytest.mark.parametrize(
    "name, message",
    [
        ("nan", "not a number"),
        ("negative", "not a positive"),
        ("text", "not a number"),
        ("missing", "missing iout2"),
        ("repeated", "iout1 is given twice"),
        ("empty", "missing iout0, iout1, iout2, iout3"),
        ("broken", "broken output"),
        ("unparsed", "cannot parse"),
    ],
)
def test_garbled_record_refused(name, message):
    path = CASES / f"trim_garbled_{name}.txt"
    assert path.is_file(), path
    with pytest.raises(TrimError, match=message):
        pick_code(read_record(path))


@pytest.mark.parametrize(
    "text, message",
    [
        ("iout0 = 4e-05\niout1 = 4e-05\niout2 = 4e-05\niout3 = inf\n", "not a number"),
        ("iout0 = 4e-05\niout1 = 4e-05\niout2 = 4e-05\niout3 = 1e999\n", "not a finite"),
        ("iout0 = 4e-05\niout1 = 4e-05\niout2 = 4e-05\niout3 = 40u\n", "not a number"),
        ("iout0 = 4e-05\niout1 = 4e-05\niout2 = 4e-05\niout3 = 0\n", "not a positive"),
        ("iout0 = 4e-05\niout1 = 4e-05\niout2 = 4e-05\niout3 = 4e-05\niout4 = 4e-05\n", "no output iout4"),
        ("iout0 = 4e-05 # trimmed\niout1 = 4e-05\niout2 = 4e-05\niout3 = 4e-05\n", "cannot parse"),
        ("iout0 = 4e-05\niout1 = 4e-05\niout2 = 4e-05\niout3 =\n", "cannot parse"),
        ("# header only\n\n", "missing iout0"),
    ],
    ids=["inf", "overflow", "suffix", "zero", "extra_output", "inline_comment", "no_value", "comments_only"],
)
def test_garbled_text_refused(tmp_path, text, message):
    with pytest.raises(TrimError, match=message):
        pick_code(read_record(write_record(tmp_path, text)))


def test_missing_record_refused(tmp_path):
    with pytest.raises(TrimError, match="cannot read"):
        read_record(tmp_path / "absent.txt")


def test_exponent_forms_accepted(tmp_path):
    text = "\n# code 16\n  iout0 = 4.012e-05\nIOUT1=4.012E-5\niout2 = 0.00004012\niout3 = +40.12e-6\n"
    currents = read_record(write_record(tmp_path, text))
    assert currents == pytest.approx(outputs(40.12, 40.12, 40.12, 40.12), rel=1e-12)


# Command line

def test_cli_nominal():
    result = run_cli(str(CASES / "trim_nominal.txt"))
    assert result.returncode == 0, result.stderr
    assert "code = 16\n" in result.stdout
    assert "predicted sum = 160.000 uA" in result.stdout
    assert result.stderr == ""


def test_cli_low():
    result = run_cli(str(CASES / "trim_low.txt"))
    assert result.returncode == 0, result.stderr
    assert "code = 19\n" in result.stdout
    assert "predicted sum = 159.652 uA" in result.stdout


@pytest.mark.parametrize(
    "name", ["nan", "negative", "text", "missing", "repeated", "empty", "broken", "unparsed"]
)
def test_cli_refuses_garbled(name):
    result = run_cli(str(CASES / f"trim_garbled_{name}.txt"))
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "code =" not in result.stdout


def test_cli_refuses_missing_file(tmp_path):
    result = run_cli(str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_cli_needs_one_record():
    result = run_cli()
    assert result.returncode != 0
    assert "usage" in result.stderr
