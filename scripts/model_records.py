#!/usr/bin/env python3
"""Model records over corners, temperatures and trim codes"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "bias_distributor.osdi"

CORNERS = ("tt", "ss_cold", "ff_hot")
TEMP_START, TEMP_STOP, TEMP_STEP = -40, 125, 1
CODES = range(32)
REFERENCE_TEMP = 27.0
VDD = 1.8
V_OUT = 0.9
NUMBER = r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?"
PARAMETER = re.compile(rf"^parameter (\w+) ({NUMBER})$")
PICKED = re.compile(r"^picked code (\d+) ")
INTEGER_PARAMETERS = ("base_units", "mid_units")

DECK = """\
* Bias distributor model records, {corner}
VDD vdd 0 {vdd}
VREF vref 0 1.2
VPD pd 0 0
VRANGE range 0 0
{trim}
NDUT vdd 0 vref range pd t0 t1 t2 t3 t4 out0 out1 out2 out3 bias_distributor_model
{model}

* outputs held at the model's mid voltage
VM0 out0 0 {vout}
VM1 out1 0 {vout}
VM2 out2 0 {vout}
VM3 out3 0 {vout}

.control
pre_osdi {osdi}
let high = {vdd}
{sweeps}
.endc
.end
"""


def fail(message):
    sys.exit(f"model_records: {message}")


def read_parameters(run, corner):
    """Model parameters that the model bench took from the block runs of one corner."""
    log = run / "spec" / "model" / f"{corner}_temp_27_vdd_1.8" / "command.log"
    if not log.is_file():
        fail(f"{log} is missing; run the sign-off first")
    parameters = {}
    for line in log.read_text(encoding="utf-8").splitlines():
        match = PARAMETER.match(line.strip())
        if match:
            parameters[match.group(1)] = float(match.group(2))
    if "i16_27" not in parameters or "tc1" not in parameters:
        fail(f"{log} holds no model parameters")
    return parameters


def read_trimmed_code(run, corner):
    log = run / "spec" / "trim" / f"{corner}_temp_27_vdd_1.8" / "command.log"
    if not log.is_file():
        fail(f"{log} is missing; run the sign-off first")
    for line in log.read_text(encoding="utf-8").splitlines():
        match = PICKED.match(line.strip())
        if match:
            return int(match.group(1))
    fail(f"{log} names no picked code")


def model_card(parameters):
    items = []
    for name, value in parameters.items():
        items.append(f"{name}={int(value)}" if name in INTEGER_PARAMETERS else f"{name}={value:.9e}")
    return ".model bias_distributor_model bias_distributor " + " ".join(items)


def sweeps():
    """One temperature sweep for each range and code, written to its own file."""
    lines = []
    for range_bit in (0, 1):
        for code in CODES:
            lines.append(f"alter vrange dc = {'high' if range_bit else '0'}")
            lines += [f"alter vt{bit} dc = {'high' if code >> bit & 1 else '0'}" for bit in range(5)]
            lines.append(f"dc temp {TEMP_START} {TEMP_STOP} {TEMP_STEP}")
            lines.append(f"wrdata sweep_{range_bit}_{code}.txt i(vm0) i(vm1) i(vm2) i(vm3)")
            lines.append("destroy all")
    return "\n".join(lines)


def run_corner(folder, corner, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    trim = "\n".join(f"VT{bit} t{bit} 0 0" for bit in range(5))
    deck = folder / "records.sp"
    deck.write_text(DECK.format(corner=corner, vout=V_OUT, vdd=VDD, trim=trim, model=model_card(parameters),
                                osdi=OSDI, sweeps=sweeps()), encoding="utf-8")
    log = folder / "records.log"
    with open(log, "w", encoding="utf-8") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env={**os.environ, "SPICE_ASYNCHRONOUS": "0"})
    text = log.read_text(encoding="utf-8", errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        fail(f"ngspice failed at {corner}, see {log}")

    # Read every sweep back
    records = {}
    for range_bit in (0, 1):
        for code in CODES:
            path = folder / f"sweep_{range_bit}_{code}.txt"
            if not path.is_file():
                fail(f"{path} was not written")
            for row in path.read_text().split("\n"):
                values = row.split()
                if not values:
                    continue
                if len(values) != 8:
                    fail(f"cannot read {row!r} in {path}")
                temp = round(float(values[0]), 6)
                currents = [-float(values[index]) for index in (1, 3, 5, 7)]
                records[(temp, range_bit, code)] = currents
    expected = 2 * len(CODES) * ((TEMP_STOP - TEMP_START) // TEMP_STEP + 1)
    if len(records) != expected:
        fail(f"{corner}: {len(records)} model points read, {expected} expected")
    return records


def mean(values):
    return sum(values) / len(values)


def write_table(path, run_name, results):
    """Trim table at 27 C and trimmed drift, as reStructuredText."""
    lines = [
        ".. Generated by scripts/model_records.py from the parameters that the model bench took",
        f".. in {run_name}; edit the script, not this file.",
        "",
        ".. list-table:: Model output current against trim code at 27 C, 1.8 V, outputs at 0.9 V",
        "   :header-rows: 1",
        "",
        "   * - Code",
    ]
    for corner in CORNERS:
        lines.append(f"     - {corner}, 10 uA range (uA)")
        lines.append(f"     - {corner}, 40 uA range (uA)")
    for code in CODES:
        lines.append(f"   * - {code}")
        for corner in CORNERS:
            records = results[corner]["records"]
            for range_bit in (0, 1):
                lines.append(f"     - {1e6 * mean(records[(REFERENCE_TEMP, range_bit, code)]):.3f}")
    lines += [
        "",
        ".. list-table:: Model drift of the current trimmed at 27 C, against its 27 C value",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Code",
        "     - Range",
        "     - -40 C (%)",
        "     - 125 C (%)",
        "     - Worst over -40 to 125 C (%)",
    ]
    for corner in CORNERS:
        records, code = results[corner]["records"], results[corner]["code"]
        for range_bit in (0, 1):
            reference = mean(records[(REFERENCE_TEMP, range_bit, code)])
            drift = {temp: 100 * (mean(records[(temp, r, c)]) / reference - 1)
                     for (temp, r, c) in records if (r, c) == (range_bit, code)}
            worst = max(drift.values(), key=abs)
            lines += [f"   * - {corner}", f"     - {code}", f"     - {'40' if range_bit else '10'} uA",
                      f"     - {drift[float(TEMP_START)]:+.2f}", f"     - {drift[float(TEMP_STOP)]:+.2f}",
                      f"     - {worst:+.2f}"]
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")


def plot_drift(path, run_name, results):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        records, code = results[corner]["records"], results[corner]["code"]
        for range_bit, style in ((0, "-"), (1, "--")):
            temps = sorted(temp for (temp, r, c) in records if (r, c) == (range_bit, code))
            reference = mean(records[(REFERENCE_TEMP, range_bit, code)])
            drift = [100 * (mean(records[(temp, range_bit, code)]) / reference - 1) for temp in temps]
            label = f"{corner}, code {code}, {'40' if range_bit else '10'} uA"
            axis.plot(temps, drift, style, label=label)
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Change from 27 C (%)")
    axis.set_title(f"Trimmed output drift, model ({run_name})", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="sign-off run folder, for example build/signoff/bias_distributor")
    parser.add_argument("--name", required=True, help="name of that run, for the captions")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "model_records")
    parser.add_argument("--output", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    if shutil.which("ngspice") is None:
        fail("ngspice not found")
    if not OSDI.is_file():
        fail(f"{OSDI} is missing, run make model")

    # Run the model at every corner
    results = {}
    for corner in CORNERS:
        parameters = read_parameters(arguments.run, corner)
        code = read_trimmed_code(arguments.run, corner)
        print(f"model_records: {corner}, trimmed code {code}, {2 * len(CODES)} temperature sweeps")
        records = run_corner(arguments.work / corner, corner, parameters)
        results[corner] = {"records": records, "code": code}

    # Write the table and the drift plot
    arguments.output.mkdir(parents=True, exist_ok=True)
    write_table(arguments.output / "model_records.rst", arguments.name, results)
    plot_drift(arguments.output / "model_drift.png", arguments.name, results)
    print(f"model_records: wrote {arguments.output / 'model_records.rst'} and {arguments.output / 'model_drift.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
