#!/usr/bin/env python3
"""thd bench: trim at 27 C, then 100 uA peak at 2 MHz and full scale at 5.75 MHz at the corner's temperature.

With the argument code_up (bench thd_code) it runs the 2 MHz case alone, with the trim code one above the kept one.
The two are benches of their own so that their transients run side by side: at tt the three took 45 min in one run."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from midlad_bench import (BenchError, clock_lines, environment, figure, fixture, input_lines,  # noqa: E402
                          kept_lines, read_wrdata, run_ngspice, trim)

# the ladder's highest pole rings down for 6 us (about nine time constants), then whole periods are kept
SETTLE = 6e-6
CASES = (("thd_pct", 2e6, 8), ("thd_5m75_pct", 5.75e6, 23))
CODE_UP_CASE = ("thd_code_up_pct", 2e6, 8)


def case_lines(env, name, freq, periods):
    stop = SETTLE + periods / freq
    return clock_lines(env, True) + input_lines(100e-6, freq) + [
        "tran 1n %.9g %.9g 2n" % (stop, SETTLE - 0.2e-6),
        "wrdata %s.txt v(vout)" % name,
        "destroy all"]


def main(argv):
    if argv not in ([], ["code_up"]):
        raise BenchError("usage: thd.py [code_up]")
    env = environment()
    body = fixture(env)
    kept, _, _, nodeset = trim(env, "thd", body)
    if argv == ["code_up"]:
        # the trim may keep either of two neighbouring codes, so the code above the kept one is run as well
        code = min(kept + 1, 15)
        cases = [CODE_UP_CASE]
        print("thd_code_up_code = %d" % code)
    else:
        code = kept
        cases = list(CASES)
    control = kept_lines(env, code) + ["option temp=%g" % env["temp"]]
    for case in cases:
        control += case_lines(env, *case)
    run_ngspice(env, "thd", body, "\n".join(control), nodeset, klu=True)
    for name, freq, periods in cases:
        data = read_wrdata(os.path.join(env["SIGNOFF_DIR"], name + ".txt"), 2)
        total, levels = measure.thd(data[:, 0], data[:, 1], freq, periods, parts=True)
        figure(name, total)
        if name == "thd_pct":
            figure("h2_pct", levels[2])
            figure("h3_pct", levels[3])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, measure.MeasureError) as error:
        sys.stderr.write("thd: %s\n" % error)
        sys.exit(1)
