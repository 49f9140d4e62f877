"""DC operating points of the bias distributor"""

import os
import re
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "ip" / "bias_distributor.spice"
LOAD = ROOT / "benches" / "output_loads.spice"
LIVE = ROOT / "benches" / "live_state.spice"

VREF = 1.2
LIVE_WINDOW = 0.010
OUTPUT_COUNT = 4
TRIM_BITS = 5

NUMBER = r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?"
POINT_LINE = re.compile(
    rf"point temp=({NUMBER}) range=([01]) code=(\d+) vr=({NUMBER})"
    + "".join(rf" i{output}=({NUMBER})" for output in range(OUTPUT_COUNT))
)
TEMP_LINE = re.compile(rf"Doing analysis at TEMP = ({NUMBER}) and TNOM = {NUMBER}")
SETTLED_LINE = "settled"
ERROR_LINE = re.compile(r"\s*error\b", re.IGNORECASE)

Point = namedtuple("Point", "vr currents transient")

DECK = """\
* Bias distributor DC points
.include "{header}"
.include "{netlist}"
.include "{top}"

* supply, reference and pins through their source resistance
VDD vdd 0 {{vdd}}
VREFS vrefs 0 1.2
RREF vrefs vref 10k
RPD pd 0 1k
VRANGE ranges 0 0
RRANGE ranges range 1k
{trim_pins}
XDUT vdd 0 vref range pd t0 t1 t2 t3 t4 out0 out1 out2 out3 bias_distributor

* ADC bias-mirror loads through ammeters
.include "{load}"

* seed of the DC points
.include "{live}"

.save v(xdut.vr) i(vm0) i(vm1) i(vm2) i(vm3)
.save {seeds}

.control
let high = @vdd[dc]
{points}
.endc
.end
"""


# Nodes of live_state.spice, each seeded through the parameter seed_NODE
SEED_NODES = {
    "": ("vgp", "vcp", "vbp", "vr", "vbn", "vcn", "vcn2", "vgn", "vcns"),
    "xota.": ("f1", "f2", "nb1", "np1", "o1", "tail", "s1", "s2"),
    "xrs.": ("nsw", "nr1", "ys"),
    "xvi.": ("rd",),
}
# 10 us from zero covers the start-up at every corner; 200 ns steps are enough for a seed
SETTLE_TRAN = "tran 200n 10u uic"


class PointError(Exception):
    pass


def seed_vectors(prefix="xdut."):
    return [f"v({prefix}{inner}{node})" for inner, nodes in SEED_NODES.items() for node in nodes]


def settle_block(prefix="xdut."):
    """Start up from zero with the present sources and seed Newton with the state reached."""
    lines = ["* start-up from zero, whose end state seeds Newton", SETTLE_TRAN]
    for inner, nodes in SEED_NODES.items():
        vector = f"v({prefix}{inner}$node)"
        lines.append(f"foreach node {' '.join(nodes)}")
        lines.append(f"  let seed = {vector}[length({vector}) - 1]")
        lines.append("  alterparam seed_$node = $&seed")
        lines.append("end")
    # reset takes the new seeds and drops every alter and the temperature option
    lines.append("reset")
    lines.append(f'echo "{SETTLED_LINE}"')
    return "\n".join(lines)


def key(temp, range_bit, code):
    return (float(f"{temp:g}"), int(range_bit), int(code))


def state_lines(temp, range_bit, code):
    lines = [f"option temp = {temp:g}", f"alter vrange dc = {'high' if range_bit else '0'}"]
    for bit in range(TRIM_BITS):
        level = "high" if code >> bit & 1 else "0"
        lines.append(f"alter vt{bit} dc = {level}")
    return lines


def point_block(temp, range_bit, code, settle=False):
    """Solve one point; with settle, first seed Newton from a start-up at the point's own state."""
    lines = [f"* temp {temp:g} range {range_bit} code {code}"]
    if settle:
        lines += state_lines(temp, range_bit, code) + [settle_block()]
    lines += state_lines(temp, range_bit, code)
    lines.append("op")
    lines.append(
        f'echo "point temp={temp:g} range={range_bit} code={code} vr=$&v(xdut.vr)'
        + "".join(f" i{output}=$&i(vm{output})" for output in range(OUTPUT_COUNT))
        + '"'
    )
    lines.append("destroy all")
    return "\n".join(lines)


def settled_blocks(points, every=False):
    """Point blocks, each (temp, range) seeded by a start-up when it first comes, or every point."""
    blocks, seeded = [], set()
    for temp, range_bit, code in points:
        settle = every or (temp, range_bit) not in seeded
        seeded.add((temp, range_bit))
        blocks.append(point_block(temp, range_bit, code, settle))
    return blocks


def write_deck(path, points, header, netlist, every=False):
    trim_pins = "\n".join(
        f"VT{bit} t{bit}s 0 0\nRT{bit} t{bit}s t{bit} 1k" for bit in range(TRIM_BITS)
    )
    text = DECK.format(
        header=header,
        netlist=netlist,
        top=TOP,
        load=LOAD,
        live=LIVE,
        trim_pins=trim_pins,
        seeds=" ".join(seed_vectors()),
        points="\n\n".join(settled_blocks(points, every)),
    )
    Path(path).write_text(text, encoding="utf-8")


def parse_points(text, expected):
    """Return {(temp, range, code): Point} for exactly the expected points of an ngspice log."""
    wanted = {key(*point) for point in expected}
    points = {}
    temps = []
    transient = False

    for number, line in enumerate(text.splitlines(), start=1):
        match = TEMP_LINE.search(line)
        if match:
            temps.append(float(match.group(1)))
            continue
        if "transient op" in line.lower():
            transient = True
            continue
        if line.strip() == SETTLED_LINE:
            # The start-up transient and the reset before the point are not its analysis
            temps = []
            transient = False
            continue
        if not line.startswith("point"):
            continue

        # Parse one point line
        match = POINT_LINE.fullmatch(line.strip())
        if match is None:
            raise PointError(f"line {number}: cannot parse {line.strip()!r}")
        temp, range_bit, code, vr = match.group(1, 2, 3, 4)
        name = key(float(temp), range_bit, code)
        if name not in wanted:
            raise PointError(f"line {number}: point {name} was not asked for")
        if name in points:
            raise PointError(f"line {number}: point {name} is given twice")

        # Require exactly one analysis at the point's temperature
        if len(temps) != 1:
            raise PointError(f"line {number}: point {name} follows {len(temps)} analyses, not one")
        if abs(temps[0] - name[0]) > 1e-6:
            raise PointError(f"line {number}: point {name} ran at {temps[0]:g} C")

        currents = tuple(float(match.group(5 + output)) for output in range(OUTPUT_COUNT))
        points[name] = Point(float(vr), currents, transient)
        temps = []
        transient = False

    missing = sorted(wanted - points.keys())
    if missing:
        raise PointError(f"{len(missing)} points missing, first {missing[0]}")
    return points


def check_live(points):
    dead = [name for name, point in points.items() if abs(point.vr - VREF) > LIVE_WINDOW]
    if dead:
        worst = points[dead[0]].vr
        raise PointError(
            f"{len(dead)} points off the live state, first {dead[0]} with VR {worst:.4f} V"
        )


def run_ngspice(deck, log):
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            raise PointError(f"{tool} not found")

    # Line-buffer stdout so that the solver notes on stderr stay next to their point
    with open(log, "w", encoding="utf-8") as output:
        result = subprocess.run(
            ["stdbuf", "-oL", "ngspice", "-b", str(deck)],
            cwd=Path(deck).parent,
            stdout=output,
            stderr=subprocess.STDOUT,
            check=False,
        )
    text = Path(log).read_text(encoding="utf-8", errors="replace")
    if result.returncode != 0:
        raise PointError(f"ngspice exited with {result.returncode}, see {log}")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise PointError(f"ngspice: {errors[0]} (see {log})")
    return text


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise PointError(f"{name} is not set")
    return value


def solve_once(points, name, every=False):
    folder = Path(environment("SIGNOFF_DIR"))
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    write_deck(deck, points, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), every)
    return parse_points(run_ngspice(deck, log), points)


def solve(points, name):
    """Solve the operating points (temp, range, code), each (temp, range) seeded by a start-up.

    A point that still falls back to ngspice's transient op is solved again from a start-up at its
    own state, and one that falls back even then is refused, because a transient-op point can be
    accepted with KCL broken.
    """
    solved = solve_once(points, name)
    retry = [point for point in points if solved[key(*point)].transient]
    if retry:
        print(f"note: {len(retry)} points fell back to a transient op; solving them from their own start-up")
        solved.update(solve_once(retry, f"{name}_retry", every=True))

    # Refuse a point that falls back even from its own start-up
    still = [name for name, point in sorted(solved.items()) if point.transient]
    if still:
        raise PointError(
            f"{len(still)} points fall back to a transient op from their own start-up, first {still[0]}"
        )
    check_live(solved)
    return solved
