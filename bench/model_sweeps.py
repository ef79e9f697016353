#!/usr/bin/env python3
"""Long sweeps on the ladder model, from the parameters that the model bench extracted at each corner.

    python3 bench/model_sweeps.py RUN_FOLDER > doc/model_sweeps.rst

RUN_FOLDER is the --out folder of `signoff sim signoff/midlad.toml model --corner tt,ss_cold,ff_hot`."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from model import compile_model  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")
TRIM_OFFSET = 0.70
TRIM_SLOPE = 0.04
AMPLITUDES = (10e-6, 25e-6, 50e-6, 75e-6, 100e-6)
THD_FREQS = (0.5e6, 1e6, 2e6, 3e6, 4e6, 5e6, 5.75e6)
PASS_FREQS = [100e3] + [0.25e6 * k for k in range(2, 21)]
MIM_SCALES = (0.885, 1.0, 1.115)


def commit():
    result = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def read_parameters(path):
    values = {}
    for line in open(path):
        name, unit, value = line.split()
        values.setdefault(name, {})[int(unit)] = float(value)
    return values


def write_parameters(path, values):
    with open(path, "w") as out:
        for name, units in values.items():
            for unit, value in units.items():
                out.write("%s %d %.9e\n" % (name, unit, value))


def scaled(values, names, factor):
    copy = {name: dict(units) for name, units in values.items()}
    for name in names:
        for unit in copy[name]:
            copy[name][unit] *= factor
    return copy


class Model:
    def __init__(self, folder):
        self.folder = folder
        self.binary = compile_model(folder)
        self.count = 0

    def run(self, values, *arguments):
        self.count += 1
        path = os.path.join(self.folder, "sweep_%d.txt" % self.count)
        write_parameters(path, values)
        result = subprocess.run([self.binary, "+ladder_parameters=%s" % path] + list(arguments),
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError("model run %s failed: %s" % (" ".join(arguments), result.stdout + result.stderr))
        return result.stdout

    def figure(self, values, name, *arguments):
        text = self.run(values, *arguments)
        found = re.findall(r"^%s = ([-+\d.eE]+)\s*$" % name, text, re.M)
        if len(found) != 1:
            raise RuntimeError("model run printed no %s" % name)
        return float(found[0])

    def edge(self, values):
        return self.figure(values, "model_edge_hz", "+mode=edge", "+f_low=2e6", "+f_high=14e6")

    def response(self, values):
        path = os.path.join(self.folder, "freqs.txt")
        with open(path, "w") as out:
            out.write("".join("%.6g\n" % f for f in PASS_FREQS + [8e6]))
        rows = re.findall(r"^sweep (\S+) (\S+) (\S+)$", self.run(values, "+mode=sweep", "+freqs=%s" % path), re.M)
        if len(rows) != len(PASS_FREQS) + 1:
            raise RuntimeError("sweep printed %d of %d points" % (len(rows), len(PASS_FREQS) + 1))
        gains = [float(row[1]) for row in rows]
        reference = gains[0]
        deviation = max(abs(measure.db(g / reference)) for g in gains[:len(PASS_FREQS)])
        return reference, float(deviation), float(-measure.db(gains[-1] / reference))

    def thd(self, values, freq, amplitude):
        return self.figure(values, "thd_pct", "+mode=thd", "+freq=%g" % freq, "+amplitude=%g" % amplitude)


def table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)), rule]
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule, ""])


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    base = sys.argv[1]
    parameters = {}
    codes = {}
    for corner in CORNERS:
        folder = os.path.join(base, "spec", "model", corner)
        parameters[corner] = read_parameters(os.path.join(folder, "ladder_parameters.txt"))
        log = open(os.path.join(folder, "command.log")).read() if os.path.exists(os.path.join(folder, "command.log")) else ""
        found = re.findall(r"trim_code = (\d+)", log) or re.findall(r"^kept (\d+)$", open(
            os.path.join(folder, "model_trim.txt")).read(), re.M)
        codes[corner] = int(found[-1])
    model = Model(base)
    failures = []

    out = []
    out.append("Long sweeps on the ladder model\n===============================\n")
    out.append("This file is written by bench/model_sweeps.py, the last step of ``make model-sweeps``, from the "
               "parameters that the model bench extracted at each corner in the run folder %s of commit %s. Every "
               "figure below is from the model, none from the transistors, except the transistor edges in the "
               "model bench's own lines.\n" % (base, commit()))

    out.append("Agreement at the corners\n------------------------\n")
    out.append("The model bench's own lines from that run, with the transistor filter's edge beside the model's:\n")
    log = open(base + ".log").read().splitlines() if os.path.exists(base + ".log") else ["(no log of the run)"]
    out.append(".. code-block:: text\n\n" + "\n".join("   " + line for line in log if line.strip()) + "\n")

    out.append("Response over the trim codes\n----------------------------\n")
    out.append("g of every output is scaled from its value at the kept code along the nominal trim line "
               "(0.70 + 0.04 code), the capacitors and the other parameters stay at the corner's. Passband is the "
               "largest deviation from the 100 kHz gain up to 5.0 MHz, on a 0.25 MHz grid.\n")
    rows = []
    for corner in CORNERS:
        for code in range(16):
            factor = (TRIM_OFFSET + TRIM_SLOPE * code) / (TRIM_OFFSET + TRIM_SLOPE * codes[corner])
            values = scaled(parameters[corner], ("g_p", "g_n"), factor)
            kept = "kept" if code == codes[corner] else ""
            try:
                reference, deviation, atten = model.response(values)
                rows.append((corner, code, kept, "%.3f" % (model.edge(values) / 1e6), "%.3f" % deviation,
                             "%.1f" % atten, "%.3f" % (reference / 1e3)))
            except RuntimeError as error:
                failures.append("%s code %d: %s" % (corner, code, str(error).splitlines()[0]))
                rows.append((corner, code, kept, "failed", "", "", ""))
    out.append(table(("corner", "code", "", "edge MHz", "passband dB", "atten 8 MHz dB", "rt kOhm"), rows))

    out.append("Edge over the MIM spread\n------------------------\n")
    out.append("Every ladder capacitor is scaled at the corner's kept code, with g unchanged, as the DC test "
               "cannot see the MIM spread.\n")
    rows = []
    for corner in CORNERS:
        for scale in MIM_SCALES:
            values = scaled(parameters[corner], ("c_z", "c_b"), scale)
            try:
                rows.append((corner, "%.3f" % scale, "%.3f" % (model.edge(values) / 1e6)))
            except RuntimeError as error:
                failures.append("%s C scale %.3f: %s" % (corner, scale, str(error).splitlines()[0]))
                rows.append((corner, "%.3f" % scale, "failed"))
    out.append(table(("corner", "C scale", "edge MHz"), rows))

    out.append("THD against amplitude and frequency\n-----------------------------------\n")
    out.append("THD of vout to the ninth harmonic, from the polynomial of each output's current against z that "
               "the model bench fitted over z +- 0.1 V. Amplitude is the peak input current. Near the edge at full scale the "
               "z nodes swing up to about 0.33 V, where the polynomial is extrapolated, and the input stages' own "
               "distortion is not in the model.\n")
    rows = []
    for corner in CORNERS:
        for freq in THD_FREQS:
            rows.append([corner, "%.2f" % (freq / 1e6)] + ["%.3f" % model.thd(parameters[corner], freq, amplitude)
                                                            for amplitude in AMPLITUDES])
    out.append(table(["corner", "MHz"] + ["%d uA" % round(a * 1e6) for a in AMPLITUDES], rows))
    out.append("Failed runs\n-----------\n")
    out.append("\n".join("- " + line for line in failures) + "\n" if failures else "None.\n")
    print("\n".join(out))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
