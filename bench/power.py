#!/usr/bin/env python3
"""power bench: trim at 27 C, then supply current idle with the ADC clocked, and in power-down with its largest
paths."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from midlad_bench import (ROOT, BenchError, clock_lines, echoed, environment, figure, fixture,  # noqa: E402
                          kept_lines, mismatch_sample, pd_lines, run_ngspice, trim)

PD_HIGH = 3e-6
STOP = 8e-6
LISTED = 10
# the split devices must carry the chip's power-down current to within this share
UNACCOUNTED = 0.01


def split_netlist(env):
    """A copy of the run's netlist with a 0 V source on the supply pin of every kit device, and the sources'
    instance paths below the chip."""
    text = open(env["SIGNOFF_NETLIST"]).read()
    split, devices = measure.supply_split(text)
    path = os.path.join(env["SIGNOFF_DIR"], "supply_split.spice")
    with open(path, "w") as out:
        out.write(split)
    texts = [text] + [open(os.path.join(ROOT, "circuit", name)).read()
                      for name in ("midlad.spice", "test_ctrl_cosim.inc")]
    return path, measure.supply_sources(texts, "midlad", "xdut", devices)


def main():
    env = environment()
    os.makedirs(env["SIGNOFF_DIR"], exist_ok=True)
    # the corners draw no mismatch, so the split netlist is the same chip as the one that the other benches trim: the
    # trim and operating point are taken on the run's own netlist, and the split netlist keeps all of its nodes
    if mismatch_sample(env):
        raise BenchError("the power bench trims the unsplit netlist, which needs a corner without mismatch")
    body = fixture(env)
    kept, _, _, nodeset = trim(env, "power", body)
    netlist, sources = split_netlist(env)
    env = dict(env, SIGNOFF_NETLIST=netlist)
    window = "from=%.9g to=%.9g" % (STOP - 2e-6, STOP - 10e-9)
    control = (kept_lines(env, kept) + ["option temp=%g" % env["temp"]] + pd_lines(env, PD_HIGH, 1.0)
               + clock_lines(env, True) + [
               "tran 2n %.9g 0 5n" % STOP,
               "meas tran idd_on avg i(vdd) from=%.9g to=%.9g" % (PD_HIGH - 1e-6, PD_HIGH - 10e-9),
               "meas tran idd_pd avg i(vdd) %s" % window,
               "echo \"idd_on = $&idd_on\"",
               "echo \"idd_pd = $&idd_pd\""])
    for k, (path, source) in enumerate(sources):
        control += ["meas tran supply%d avg i(%s) %s > /dev/null" % (k, source, window),
                    "echo \"supply %s $&supply%d\"" % (path, k)]
    log = run_ngspice(env, "power", body, "\n".join(control), nodeset)

    # i(vdd) is the current into the source's positive node, so the supply current is its negative
    pd_current = -echoed(log, "idd_pd")
    currents = measure.supply_currents(log, [path for path, _ in sources])
    accounted = sum(currents.values())
    if abs(accounted - pd_current) > UNACCOUNTED * abs(pd_current):
        raise BenchError("the devices carry %.4g uA in power-down against %.4g uA from the supply"
                         % (accounted * 1e6, pd_current * 1e6))
    figure("power_mw", -echoed(log, "idd_on") * env["vdd"] * 1e3)
    figure("pd_current_ua", pd_current * 1e6)

    print("power-down current by block")
    for name, value in measure.largest_paths(currents, depth=1):
        print("  %-40s %9.4f uA" % (name, value * 1e6))
    print("largest power-down paths")
    for name, value in measure.largest_paths(currents)[:LISTED]:
        print("  %-40s %9.4f uA" % (name, value * 1e6))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        sys.stderr.write("power: %s\n" % error)
        sys.exit(1)
