#!/usr/bin/env python3
"""wakeup bench: trim at 27 C, settle, power down for 3 us, release, time vout back to its value before power-down.

vout_mid_mv is the rest level of vout before power-down against VDD/2."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from midlad_bench import (BenchError, echoed, environment, figure, fixture, kept_lines, pd_lines,  # noqa: E402
                          read_wrdata, run_ngspice, trim)

PD_HIGH = 4e-6
PD_LOW = 7e-6
STOP = 12e-6


def main():
    env = environment()
    body = fixture(env)
    kept, _, _, nodeset = trim(env, "wakeup", body)
    control = kept_lines(env, kept) + ["option temp=%g" % env["temp"]] + pd_lines(env, PD_HIGH, PD_LOW) + [
               "tran 2n %.9g 0 5n" % STOP,
               "meas tran vout_before avg v(vout) from=%.9g to=%.9g" % (PD_HIGH - 0.5e-6, PD_HIGH - 10e-9),
               "meas tran idd_before avg i(vdd) from=%.9g to=%.9g" % (PD_HIGH - 0.5e-6, PD_HIGH - 10e-9),
               "meas tran idd_after avg i(vdd) from=%.9g to=%.9g" % (STOP - 0.5e-6, STOP - 10e-9),
               "echo \"vout_before = $&vout_before\"",
               "let tmp = idd_after/idd_before",
               "echo \"bias_ratio = $&tmp\"",
               "wrdata wake.txt v(vout)"]
    log = run_ngspice(env, "wakeup", body, "\n".join(control), nodeset, klu=True)
    before = echoed(log, "vout_before")
    data = read_wrdata(os.path.join(env["SIGNOFF_DIR"], "wake.txt"), 2)
    wake = measure.settle_time(data[:, 0], data[:, 1], PD_LOW, before, 0.01 * abs(before))
    figure("wake_us", wake * 1e6)
    figure("bias_ratio", echoed(log, "bias_ratio"))
    figure("vout_mid_mv", (before - env["vdd"] / 2) * 1e3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        sys.stderr.write("wakeup: %s\n" % error)
        sys.exit(1)
