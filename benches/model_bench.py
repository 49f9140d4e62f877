"""Verilog-A model against the transistors"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from dc_points import (  # noqa: E402
    LIVE,
    LIVE_WINDOW,
    LOAD,
    NUMBER,
    OUTPUT_COUNT,
    TOP,
    TRIM_BITS,
    VREF,
    PointError,
    environment,
    run_ngspice,
    seed_vectors,
    settle_block,
)
from trim.pick import BASE_UNITS, MID_CODE, TOP_CODE, UNITS_AT_MID  # noqa: E402

OSDI = ROOT / "build" / "model" / "bias_distributor.osdi"

V_MID = 0.9
V_LOW = 0.55
HEADROOM = 0.2
TEMPS = (-40.0, 27.0, 125.0)

# Read I_R from a copy of the R_SET string driven from VR, because the loop's own resistor has
# no ammeter. The copy is typed from the schematic of vi_stage, because an extracted cell renumbers
# its devices. The drawn string is held to the schematic's current by the configuration of vi_stage.
RSET_PREFIX = "xrset"
VI_SCHEMATIC = ROOT / "ip" / "vi_stage.spice"

# seed nodes that the V-to-I stage run lacks
VI_ABSENT = ("vgn", "vcns", "xrs.")

# mirror half of mirror_array, the load of the DAC run
HALF = "sky130_fd_pr__nfet_01v8 w=10 l=10 ad=3 as=3 pd=20.6 ps=20.6"

FIELD = re.compile(rf"(\w+)=({NUMBER})")
PRINTED = re.compile(rf"(\S+) = ({NUMBER})")
SEEDED = re.compile(r"\.nodeset v\(xdut\.([\w.]+)\)=")

HEAD = """\
* Bias distributor model bench, {title}
.include "{header}"
.include "{netlist}"
{body}
.control
let high = {vdd}
set numdgt = 10
{points}
.endc
.end
"""

# V-to-I stage with its OTA, cascode bias and enables, no DAC or mirror
VI_STAGE = """\
VDD vdd 0 {vdd}
VREFS vrefs 0 1.2
RREF vrefs vref 10k
VEN en 0 {vdd}
VENB enb 0 0
XOTA vdd 0 vr vref vgp vgp vcp vcn2 vbn vbp enb ota_fc
XVI vdd 0 vgp vcp vr vbn en enb vi_stage
XCB vdd 0 vgp vcp vcn vcn2 vbn vbp en enb cascode_bias

* copy of R_SET driven from VR
ESET rsetin 0 vr 0 1
VMSET rsetin rset_vr 0
{rset}
"""

WHOLE = """\
VDD vdd 0 {vdd}
VREFS vrefs 0 1.2
RREF vrefs vref 10k
RPD pd 0 1k
VRANGE ranges 0 0
RRANGE ranges range 1k
{trim_pins}
{dut}
"""

LOADS = """\
* ADC bias-mirror loads through ammeters
.include "{load}"
"""

FORCED = """\
* outputs held by sources
""" + "".join(f"VM{output} out{output} 0 {V_MID}\n" for output in range(OUTPUT_COUNT))


class BenchError(Exception):
    pass


def rset_string():
    """Copy the R_SET segments and the diode of vi_stage from its schematic onto their own nodes."""
    text = VI_SCHEMATIC.read_text(encoding="utf-8", errors="replace")
    inside, copies = False, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "vi_stage"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith(RSET_PREFIX):
            # Take every word up to the device name as a node, because the string ends in a MOSFET.
            count = next((index for index, word in enumerate(words) if word.lower().startswith("sky130_")), None)
            if count is None:
                raise BenchError(f"no device name in the R_SET line {line.strip()}")
            nodes = ["0" if node.upper() == "VSS" else f"rset_{node.lower()}" for node in words[1:count]]
            copies.append(" ".join([f"XCOPY{words[0][1:]}"] + nodes + words[count:]))
    if not copies:
        raise BenchError("no R_SET segment found in vi_stage")
    return "\n".join(copies)


def live_seed(prefix, absent=()):
    """Return the live-state seeds for bias nodes under prefix ("xdut." or ""), less absent nodes.

    absent names nodes (vgn) or whole instances (xrs.) that a block run lacks.
    """
    lines = []
    for line in LIVE.read_text(encoding="utf-8").splitlines():
        node = SEEDED.match(line)
        if node and any(node.group(1) == name or node.group(1).startswith(name) and name.endswith(".")
                        for name in absent):
            continue
        lines.append(line.replace("v(xdut.", f"v({prefix}"))
    return "\n".join(lines) + "\n"


def echo(name, fields):
    """Print a point line and then its solved fields at full precision."""
    literal = [(key, value) for key, value in fields if value[:2] not in ("v(", "i(")]
    solved = [(key, value) for key, value in fields if value[:2] in ("v(", "i(")]
    items = [f"{key}={value}" for key, value in literal]
    items.append("read=" + ",".join(f"{key}:{value}" for key, value in solved))
    return f'echo "{name} ' + " ".join(items) + '"\nprint ' + " ".join(value for _, value in solved)


def level(bit_set):
    return "high" if bit_set else "0"


def run_deck(name, title, body, points, vdd):
    folder = Path(environment("SIGNOFF_DIR"))
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    text = HEAD.format(
        title=title,
        header=environment("SIGNOFF_HEADER"),
        netlist=environment("SIGNOFF_NETLIST"),
        body=body,
        vdd=vdd,
        points="\n\n".join(points),
    )
    deck.write_text(text, encoding="utf-8")
    print(f"running {name} ({len(points)} points)")
    return parse(run_ngspice(deck, log), len(points), log)


def parse(text, count, log):
    """Return the points of a log as a list of (name, {field: value})."""
    found, waiting, transient = [], [], False
    for line in text.splitlines():
        if "transient op" in line.lower():
            transient = True
            continue
        if line.startswith("point_"):
            if waiting:
                raise BenchError(f"{log}: {found[-1][0]} lacks {waiting[0][1]}")
            name, _, rest = line.strip().partition(" ")
            fields = {}
            for item in rest.split():
                if item.startswith("read="):
                    waiting = [tuple(pair.split(":", 1)) for pair in item[5:].split(",") if pair]
                    continue
                match = FIELD.fullmatch(item)
                if match is None:
                    raise BenchError(f"cannot parse {item!r} in {log}")
                fields[match.group(1)] = float(match.group(2))
            fields["transient"] = float(transient)
            found.append((name, fields))
            transient = False
            continue

        # Take the printed values in the order asked
        match = PRINTED.fullmatch(line.strip())
        if waiting and match and match.group(1) == waiting[0][1].lower():
            found[-1][1][waiting.pop(0)[0]] = float(match.group(2))
    if waiting:
        raise BenchError(f"{log}: {found[-1][0]} lacks {waiting[0][1]}")
    if len(found) != count:
        raise BenchError(f"{log}: {len(found)} points printed, {count} expected")
    return found


def check_vr(fields, where):
    if abs(fields["vr"] - VREF) > LIVE_WINDOW:
        raise BenchError(f"{where}: VR is {fields['vr']:.4f} V, off the live state")


# Block runs

def v_to_i(vdd):
    """I_R at each temperature from the V-to-I stage alone."""
    body = VI_STAGE.format(vdd=vdd, rset=rset_string()) + live_seed("", VI_ABSENT)
    body += ".save v(vr) i(vmset)\n"
    points = [
        "\n".join([f"option temp = {temp:g}", "op",
                   echo("point_vi", [("temp", f"{temp:g}"), ("vr", "v(vr)"), ("ir", "i(vmset)")]),
                   "destroy all"])
        for temp in TEMPS
    ]
    current = {}
    for _, fields in run_deck("model_vi", "V-to-I stage", body, points, vdd):
        check_vr(fields, f"V-to-I stage at {fields['temp']:g} C")
        current[fields["temp"]] = fields["ir"]
    return current


def dac_ratio(vdd, temp):
    """I_REF over I_R at code 16, the DAC driving a mirror-half diode."""
    bits = "".join(
        f"VB{bit} b{bit} 0 {vdd if MID_CODE >> bit & 1 else 0}\n"
        f"VBB{bit} bb{bit} 0 {0 if MID_CODE >> bit & 1 else vdd}\n"
        for bit in range(TRIM_BITS)
    )
    body = VI_STAGE.format(vdd=vdd, rset=rset_string()) + bits
    body += "XDAC vdd 0 vgp vcp iref b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 enb trim_dac\n"
    body += f"VMD iref vgn 0\nXMD vgn vgn 0 0 {HALF}\n"
    body += live_seed("", ("vcns", "xrs.")) + ".save v(vr) i(vmset) i(vmd)\n"
    point = "\n".join([f"option temp = {temp:g}", "op",
                       echo("point_dac", [("vr", "v(vr)"), ("ir", "i(vmset)"), ("iref", "i(vmd)")])])
    (_, fields), = run_deck("model_dac", "trim DAC at code 16", body, [point], vdd)
    check_vr(fields, "DAC run")
    return fields["iref"] / fields["ir"], fields["iref"]


def array(vdd, temp, reference):
    """Unit gain, range ratio and output resistance of the mirror array."""
    body = VI_STAGE.format(vdd=vdd, rset=rset_string())
    body += f"VRNG rng 0 0\nVRNGB rngb 0 {vdd}\n"
    body += "XRS vdd 0 vgp vcp vcns rng rngb range_switch\n"
    body += f"IREF vdd iref {reference:.9e}\n"
    body += "XMA 0 iref vcn vcns out0 out1 out2 out3 mirror_array\n"
    body += FORCED + live_seed("", ("vgn",)) + ".save v(vr) " + " ".join(f"i(vm{output})" for output in range(OUTPUT_COUNT)) + "\n"
    points = []
    for range_bit in (0, 1):
        for vout in (V_LOW, V_MID, vdd - HEADROOM):
            lines = [f"option temp = {temp:g}",
                     f"alter vrng dc = {vdd if range_bit else 0}",
                     f"alter vrngb dc = {0 if range_bit else vdd}"]
            lines += [f"alter vm{output} dc = {vout:g}" for output in range(OUTPUT_COUNT)]
            lines += ["op", echo("point_array", [("range", str(range_bit)), ("vout", f"{vout:g}"), ("vr", "v(vr)")]
                                 + [(f"i{output}", f"i(vm{output})") for output in range(OUTPUT_COUNT)]),
                      "destroy all"]
            points.append("\n".join(lines))

    sink = {}
    for _, fields in run_deck("model_array", "mirror array", body, points, vdd):
        check_vr(fields, "array run")
        mean = -sum(fields[f"i{output}"] for output in range(OUTPUT_COUNT)) / OUTPUT_COUNT
        sink[(int(fields["range"]), round(fields["vout"], 6))] = mean

    def at(range_bit, vout):
        return sink[(range_bit, round(vout, 6))]

    r_out = {}
    for range_bit in (0, 1):
        slope = at(range_bit, vdd - HEADROOM) - at(range_bit, V_LOW)
        if slope <= 0:
            raise BenchError(f"array run: output current falls with voltage in range {range_bit}")
        r_out[range_bit] = (vdd - HEADROOM - V_LOW) / slope
    return at(0, V_MID) / reference, at(1, V_MID) / at(0, V_MID), r_out


# Whole circuit and model

def whole_points(points, vdd, model, tag):
    """Solve (temp, range, code, vout) points, with loads when vout is None.

    On the transistors each (temp, range, vout) is seeded by a start-up when it first comes, and a
    point that still falls back to ngspice's transient op is solved again from a start-up at its own
    state; one that falls back even then fails the bench, because a transient-op point can be
    accepted with KCL broken.
    """
    currents = whole_run(points, vdd, model, tag, every=False)
    if model:
        return [measured for measured, _ in currents]
    retry = [index for index, (_, transient) in enumerate(currents) if transient]
    if retry:
        print(f"note: {len(retry)} points of {tag} fell back to a transient op; solving them from their own start-up")
        again = whole_run([points[index] for index in retry], vdd, model, f"{tag}_retry", every=True)
        for index, solved in zip(retry, again):
            if solved[1]:
                raise BenchError(f"{tag} at {points[index][:3]} falls back to a transient op from its own start-up")
            currents[index] = solved
    return [measured for measured, _ in currents]


def whole_run(points, vdd, model, tag, every):
    trim_pins = "\n".join(f"VT{bit} t{bit}s 0 0\nRT{bit} t{bit}s t{bit} 1k" for bit in range(TRIM_BITS))
    if model:
        dut = f"NDUT vdd 0 vref range pd t0 t1 t2 t3 t4 out0 out1 out2 out3 bias_distributor_model\n{model}"
    else:
        dut = f'.include "{TOP}"\nXDUT vdd 0 vref range pd t0 t1 t2 t3 t4 out0 out1 out2 out3 bias_distributor'
    loaded = points[0][3] is None
    if any((point[3] is None) != loaded for point in points):
        raise BenchError("a run mixes loaded and forced outputs")
    body = WHOLE.format(vdd=vdd, trim_pins=trim_pins, dut=dut)
    body += LOADS.format(load=LOAD) if loaded else FORCED
    if not model:
        body += f'.include "{LIVE}"\n'
    saved = [f"i(vm{output})" for output in range(OUTPUT_COUNT)] + ([] if model else ["v(xdut.vr)"])
    body += ".save " + " ".join(saved) + "\n"
    if not model:
        body += ".save " + " ".join(seed_vectors()) + "\n"

    blocks, seeded = [], set()
    for temp, range_bit, code, vout in points:
        lines = [f"option temp = {temp:g}", f"alter vrange dc = {level(range_bit)}"]
        lines += [f"alter vt{bit} dc = {level(code >> bit & 1)}" for bit in range(TRIM_BITS)]
        if vout is not None:
            lines += [f"alter vm{output} dc = {vout:g}" for output in range(OUTPUT_COUNT)]
        state = lines
        if not model and (every or (temp, range_bit, vout) not in seeded):
            seeded.add((temp, range_bit, vout))
            lines = state + [settle_block()] + state
        fields = [("temp", f"{temp:g}"), ("range", str(range_bit)), ("code", str(code))]
        fields += [(f"i{output}", f"i(vm{output})") for output in range(OUTPUT_COUNT)]
        if not model:
            fields.append(("vr", "v(xdut.vr)"))
        lines += ["op", echo("point_whole", fields), "destroy all"]
        blocks.append("\n".join(lines))

    kind = "model" if model else "transistors"
    name = f"model_{kind}_{tag}"
    found = run_deck(name, f"whole circuit, {kind}", body, blocks, vdd)
    currents = []
    for point, (_, fields) in zip(points, found):
        if (fields["temp"], fields["range"], fields["code"]) != (point[0], point[1], point[2]):
            raise BenchError(f"{name}: point {point} printed out of order")
        if not model:
            check_vr(fields, f"{name} at {point}")
        sign = 1 if loaded else -1
        measured = [sign * fields[f"i{output}"] for output in range(OUTPUT_COUNT)]
        currents.append((measured, bool(fields["transient"])))
    return currents


def worst_error(points, vdd, model, tag):
    transistors = whole_points(points, vdd, None, tag)
    modelled = whole_points(points, vdd, model, tag)
    worst, where = 0.0, None
    for point, measured, predicted in zip(points, transistors, modelled):
        for output in range(OUTPUT_COUNT):
            if measured[output] <= 0:
                raise BenchError(f"output {output} sinks no current at {point}")
            error = 100 * abs(predicted[output] / measured[output] - 1)
            if error >= worst:
                worst, where = error, (point, output)
    return worst, where


def quadratic(current, reference):
    """Return tc1 and tc2 of I(T) = I(ref) (1 + tc1 dt + tc2 dt^2) through three temperatures."""
    cold, hot = (temp - reference for temp in (TEMPS[0], TEMPS[2]))
    y_cold = current[TEMPS[0]] / current[reference] - 1
    y_hot = current[TEMPS[2]] / current[reference] - 1
    determinant = cold * hot * hot - hot * cold * cold
    tc1 = (y_cold * hot * hot - y_hot * cold * cold) / determinant
    tc2 = (cold * y_hot - hot * y_cold) / determinant
    return tc1, tc2


def figures():
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    if temp != TEMPS[1]:
        raise BenchError(f"the bench runs at {TEMPS[1]:g} C, not {temp:g} C")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing, run make model")
    print(f"process {environment('SIGNOFF_PROCESS')}, {temp:g} C, {vdd:g} V")

    # Extract the parameters from the block runs
    current = v_to_i(vdd)
    tc1, tc2 = quadratic(current, temp)
    ratio, reference = dac_ratio(vdd, temp)
    gain, range_ratio, r_out = array(vdd, temp, reference)
    parameters = {
        "i16_27": current[temp] * ratio * gain,
        "tnom_c": temp,
        "base_units": BASE_UNITS,
        "mid_units": UNITS_AT_MID,
        "tc1": tc1,
        "tc2": tc2,
        "range_ratio": range_ratio,
        "r_out_lo": r_out[0],
        "r_out_hi": r_out[1],
        "v_out_mid": V_MID,
    }
    print(f"I_R {current[temp]:.6e} A, DAC ratio at code {MID_CODE} {ratio:.6f}, unit gain {gain:.6f}")
    for key, value in parameters.items():
        print(f"parameter {key} {value:.6e}")
    model = ".model bias_distributor_model bias_distributor " + " ".join(
        f"{key}={value}" if isinstance(value, int) else f"{key}={value:.9e}" for key, value in parameters.items()
    )

    # Compare every code in both ranges
    codes = [(temp, range_bit, code, None) for range_bit in (0, 1) for code in range(TOP_CODE + 1)]
    error, where = worst_error(codes, vdd, model, "codes")
    print(f"worst code point {where[0][:3]}, output {where[1]}")

    # Compare at the temperature ends and the compliance window at code 16
    ends = [(end, range_bit, MID_CODE, None) for end in (TEMPS[0], TEMPS[2]) for range_bit in (0, 1)]
    error_temp, where_temp = worst_error(ends, vdd, model, "ends")
    print(f"worst temperature point {where_temp[0][:3]}, output {where_temp[1]}")
    window = [(temp, range_bit, MID_CODE, vout) for vout in (V_LOW, vdd - HEADROOM) for range_bit in (0, 1)]
    error_window, where_window = worst_error(window, vdd, model, "window")
    print(f"worst compliance point {where_window[0]}, output {where_window[1]}")

    return {
        "error_pct": error,
        "temp_error_pct": error_temp,
        "compliance_error_pct": error_window,
        "dac_ratio": ratio,
        "unit_gain": gain,
        "range_ratio": range_ratio,
    }


def main():
    try:
        results = figures()
    except (BenchError, PointError, OSError, ValueError, KeyError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
