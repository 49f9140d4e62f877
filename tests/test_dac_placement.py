"""Trim DAC placement rules on the drawn GDS"""

import math
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"

sys.path.insert(0, str(REPO / "layout"))
sys.path.insert(0, str(REPO / "tests"))

import trim_dac  # noqa: E402
from gds_trace import Trace, TraceError  # noqa: E402

GROUPS = {"IREF": 53, "D0": 1, "D1": 2, "D2": 4, "D3": 8, "D4": 16}
BITS = ["D1", "D2", "D3", "D4"]
TOLERANCE = 1e-3  # um, on the 5 nm grid


class PlacementError(Exception):
    pass


@dataclass
class Stack:
    net: str  # drain net, or None for a dummy
    x: float
    y: float


def read_case(path):
    """A case: seven plan lines as in the layout script, then 'exchange' and 'expect' lines.

    'exchange R C R C' swaps two slots, rows counted from the plan's top line and columns from
    its left, both from 1. 'expect NET DX DY' is one unit of NET, in pitches from the centre.
    """
    plan, exchanges, expected = [], [], defaultdict(list)
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) == trim_dac.ACTIVE_COLUMNS and all(len(word) == 1 for word in words):
            plan.append(words)
        elif words[0] == "exchange" and len(words) == 5:
            row, column, other_row, other_column = (int(word) - 1 for word in words[1:])
            exchanges.append(((row, column), (other_row, other_column)))
        elif words[0] == "expect" and len(words) == 4:
            expected[words[1]].append((int(words[2]), int(words[3])))
        else:
            raise ValueError(f"{path.name}:{number}: unparsed line: {line}")
    for (row, column), (other_row, other_column) in exchanges:
        plan[row][column], plan[other_row][other_column] = plan[other_row][other_column], plan[row][column]
    return "\n".join(" ".join(words) for words in plan), dict(expected)


def stacks(trace):
    """Every PMOS unit stack: its cascode on VCP to a drain net, over its main device on VGP from VDD."""
    by_piece = defaultdict(list)
    for channel in trace.channels:
        for ident in channel.terminals:
            by_piece[ident].append(channel)

    found = []
    for channel in trace.channels:
        if channel.gate not in ("VCP", "VDD") or len(channel.terminals) != 2:
            continue
        nets = [trace.net(ident) for ident in channel.terminals]
        if channel.gate == "VDD":
            # a dummy's cascode is the channel whose other piece ends the diffusion at the top
            partners = [other for ident in channel.terminals for other in by_piece[ident] if other is not channel]
            if len(partners) != 1 or partners[0].gate != "VDD" or partners[0].box[1] > channel.box[1]:
                continue
            main, drain = partners[0], None
        else:
            drains = [net for net in nets if net in GROUPS]
            if len(drains) != 1:
                raise TraceError(f"a cascode at {channel.centre} has its drain on {nets}")
            drain = drains[0]
            middle = channel.terminals[nets.index(drain) ^ 1]
            mains = [other for other in by_piece[middle] if other is not channel]
            if len(mains) != 1 or mains[0].gate != "VGP":
                raise TraceError(f"the cascode of {drain} at {channel.centre} sits on no main device on VGP")
            main = mains[0]
            sources = {trace.net(ident) for ident in main.terminals if ident != middle}
            if sources != {"VDD"}:
                raise TraceError(f"a main device of {drain} has its source on {sorted(sources)}")
        x0, y0 = min(channel.box[0], main.box[0]), min(channel.box[1], main.box[1])
        x1, y1 = max(channel.box[2], main.box[2]), max(channel.box[3], main.box[3])
        found.append(Stack(drain, (x0 + x1) / 2, (y0 + y1) / 2))
    return found


def draw_and_trace(tmp_path, plan_text=None):
    path = tmp_path / "trim_dac.gds"
    trim_dac.build(path, plan_text)
    return stacks(Trace(path, "trim_dac"))


def centre_of(found):
    xs = [stack.x for stack in found]
    ys = [stack.y for stack in found]
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def check_rules(found):
    """Raise PlacementError with every broken rule; return each group's second moments."""
    problems = []
    centre_x, centre_y = centre_of(found)
    by_net = defaultdict(list)
    for stack in found:
        by_net[stack.net].append(stack)

    for net, count in GROUPS.items():
        if len(by_net[net]) != count:
            problems.append(f"{net} has {len(by_net[net])} unit stacks, not {count}")

    # dummies all round: no active stack on the array's outer rows and columns
    xs = [stack.x for stack in found]
    ys = [stack.y for stack in found]
    edges = [stack for stack in found if stack.net and (
        any(math.isclose(stack.x, value, abs_tol=TOLERANCE) for value in (min(xs), max(xs)))
        or any(math.isclose(stack.y, value, abs_tol=TOLERANCE) for value in (min(ys), max(ys))))]
    if edges:
        problems.append(f"{len(edges)} active stacks sit in the outer ring, where only dummies belong")

    # first moments about the array centre
    for net in GROUPS:
        moment_x = sum(stack.x - centre_x for stack in by_net[net])
        moment_y = sum(stack.y - centre_y for stack in by_net[net])
        if abs(moment_x) > TOLERANCE or abs(moment_y) > TOLERANCE:
            problems.append(f"{net} first moment is ({moment_x:.3f}, {moment_y:.3f}) um, not zero")

    # spread: no two units of one bit side by side in a row
    pitch = min(b - a for a, b in zip(sorted(set(round(x, 3) for x in xs)), sorted(set(round(x, 3) for x in xs))[1:]))
    for net in BITS:
        units = by_net[net]
        pairs = [(a, b) for i, a in enumerate(units) for b in units[i + 1:]
                 if math.isclose(a.y, b.y, abs_tol=TOLERANCE) and math.isclose(abs(a.x - b.x), pitch, abs_tol=TOLERANCE)]
        if pairs:
            problems.append(f"{net} has {len(pairs)} pairs of units side by side")

    if problems:
        raise PlacementError("; ".join(problems))
    return {net: (sum((s.x - centre_x) ** 2 for s in by_net[net]) / len(by_net[net]),
                  sum((s.y - centre_y) ** 2 for s in by_net[net]) / len(by_net[net])) for net in GROUPS}


# Product layout

def test_product_layout(tmp_path):
    print("drawing the product plan and tracing every unit stack from the GDS")
    found = draw_and_trace(tmp_path)
    print(f"traced {sum(1 for s in found if s.net)} active and {sum(1 for s in found if not s.net)} dummy stacks")
    seconds = check_rules(found)
    print("mean square distance from the centre, x and y, um2:",
          {net: (round(x, 1), round(y, 1)) for net, (x, y) in seconds.items()})


# Known answer

def test_known_case(tmp_path):
    plan_text, expected = read_case(CASES / "dac_placement_known.txt")
    found = draw_and_trace(tmp_path, plan_text)
    check_rules(found)

    # the traced bit units sit where the case puts them
    centre_x, centre_y = centre_of(found)
    for net in ["D0"] + BITS:
        traced = sorted((round((s.x - centre_x) / trim_dac.PITCH_X), round((s.y - centre_y) / trim_dac.PITCH_Y))
                        for s in found if s.net == net)
        assert traced == sorted(expected[net]), net
    assert sum(1 for s in found if s.net == "IREF") == GROUPS["IREF"]


# Must fail

def test_exchanged_unit_fails(tmp_path):
    plan_text, _ = read_case(CASES / "dac_placement_exchanged.txt")
    found = draw_and_trace(tmp_path, plan_text)
    with pytest.raises(PlacementError, match="D3 first moment"):
        check_rules(found)


def test_unparsed_case_line(tmp_path):
    case = tmp_path / "broken.txt"
    case.write_text("expect D3 1\n", encoding="utf-8")
    with pytest.raises(ValueError, match="unparsed line"):
        read_case(case)
