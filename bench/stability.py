#!/usr/bin/env python3
"""stability bench: the amplifier loops of bench/stability.spice, then the regulated input loops of every schematic
cdta unit in the trimmed chip at the corner's temperature, each broken at its gate by double injection."""

import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from midlad_bench import (ROOT, BenchError, echoed, environment, figure, fixture, kept_lines,  # noqa: E402
                          read_wrdata, run_deck, run_ngspice, trim)

AMPLIFIER_DECK = os.path.join(ROOT, "bench", "stability.spice")
AMPLIFIER_FIGURES = ("pm_tia_deg", "pm_pad_deg", "pm_dump_deg", "pm_amp_min_deg", "unity_mhz", "unity_pad_mhz",
                     "unity_dump_mhz", "dc_loop_db", "dc_pad_db", "dc_dump_db")
AMPLIFIER_FAILED = re.compile(r"^stability testbench: .*$", re.M)

# at 20 points a decade the n loops read 0.7 degrees high, and 40 cost little, since each sweep's time goes
# mostly to the operating point that ac solves again
SWEEP = "ac dec 40 1meg 10g"
SWEEP_POINTS = 161


def amplifier_body(text, cells):
    """The deck's body without its title line and without the includes of the cells that the run's netlist
    holds; every other include gets an absolute path, since the deck runs in the bench's folder."""
    lines = []
    for line in text.splitlines()[1:]:
        found = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if found and not os.path.isabs(found.group(1)):
            name = os.path.splitext(os.path.basename(found.group(1)))[0]
            if found.group(1).startswith("circuit/") and name in cells:
                continue
            line = ".include %s" % os.path.join(ROOT, found.group(1))
        lines.append(line)
    return "\n".join(lines) + "\n"


def amplifier_loops(env):
    netlist = open(env["SIGNOFF_NETLIST"]).read()
    cells = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I)}
    body = amplifier_body(open(AMPLIFIER_DECK).read(), cells)
    deck = "stability amplifier loops\n.include %s\n.include %s\n%s" % (env["SIGNOFF_HEADER"],
                                                                       env["SIGNOFF_NETLIST"], body)
    # the deck keeps ngspice's default solver, since it ran 2.4 times slower with KLU
    log = run_deck(env, "amplifiers", deck)
    failed = AMPLIFIER_FAILED.search(log)
    if failed:
        raise BenchError("the amplifier deck printed %r" % failed.group(0))
    return {name: echoed(log, name) for name in AMPLIFIER_FIGURES}


def probed_netlist(env):
    text = open(env["SIGNOFF_NETLIST"]).read()
    probed, sides = measure.input_probes(text)
    path = os.path.join(env["SIGNOFF_DIR"], "input_probes.spice")
    with open(path, "w") as out:
        out.write(probed)
    return path, sides


def loop_lines(unit, side, data):
    """Voltage injection, then current injection, at one input's gate, and its loop gain written to data."""
    inner = "xdut.%s" % unit
    voltage = "v.%s.vinj_%s" % (inner, side)
    current = "i.%s.iinj_%s" % (inner, side)
    return [
        "alter @%s[acmag] = 1" % voltage,
        SWEEP,
        "let tv = -v(%s.drive_%s)/v(%s.gate_%s)" % (inner, side, inner, side),
        "set voltage_run = $curplot",
        "alter @%s[acmag] = 0" % voltage,
        "alter @%s[acmag] = 1" % current,
        SWEEP,
        "let ti = i(%s)/(1 - i(%s))" % (voltage, voltage),
        "let loop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)",
        "alter @%s[acmag] = 0" % current,
        "wrdata %s loop" % data,
        "destroy all"]


def input_loops(env):
    """(unit, side, margin, unity, gain at the sweep's start) of every input loop of the chip's cdta units."""
    body = fixture(env)
    kept, _, _, nodeset = trim(env, "stability", body)
    netlist, sides = probed_netlist(env)
    units = measure.instances(open(os.path.join(ROOT, "circuit", "midlad.spice")).read(), "midlad", "cdta")
    loops = [(unit, side) for unit in units for side in sides]

    # the fixture's input source carries ac 1, which must be off while a loop is driven
    control = kept_lines(env, kept) + ["option temp=%g" % env["temp"], "alter iin acmag=0", "op"]
    for unit, side in loops:
        control += loop_lines(unit, side, "loop_%s%s.txt" % (unit, side))
    start = time.monotonic()
    run_ngspice(dict(env, SIGNOFF_NETLIST=netlist), "input_loops", body, "\n".join(control), nodeset, klu=True)
    print("input loops: %d loops at code %d, %d ac runs in %.0f s" % (len(loops), kept, 2 * len(loops),
                                                                     time.monotonic() - start))

    results = []
    for unit, side in loops:
        data = read_wrdata(os.path.join(env["SIGNOFF_DIR"], "loop_%s%s.txt" % (unit, side)), 3)
        if len(data) != SWEEP_POINTS:
            raise BenchError("loop %s.%s: %d points, expected %d" % (unit, side, len(data), SWEEP_POINTS))
        margin, unity, gain = measure.loop_margin(data[:, 0], data[:, 1] + 1j * data[:, 2])
        results.append((unit, side, margin, unity, gain))
    return results


def main():
    env = environment()
    os.makedirs(env["SIGNOFF_DIR"], exist_ok=True)
    amplifiers = amplifier_loops(env)
    inputs = input_loops(env)

    for name in AMPLIFIER_FIGURES:
        figure(name, amplifiers[name])

    print("input loop   gain at 1 MHz    unity     margin")
    for unit, side, margin, unity, gain in inputs:
        print("  %s.%s      %6.1f dB   %7.1f MHz  %6.1f deg" % (unit, side, gain, unity / 1e6, margin))
    for unit, side, margin, unity, _ in inputs:
        figure("pm_input_%s%s_deg" % (unit, side), margin)
        figure("unity_input_%s%s_mhz" % (unit, side), unity / 1e6)
    input_margins = [margin for _, _, margin, _, _ in inputs]
    figure("pm_input_min_deg", measure.worst(input_margins, key=min))
    amplifier_margins = [amplifiers[name] for name in ("pm_tia_deg", "pm_pad_deg", "pm_dump_deg")]
    figure("pm_min_deg", measure.worst(amplifier_margins + input_margins, key=min))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        sys.stderr.write("stability: %s\n" % error)
        sys.exit(1)
