#!/usr/bin/env python3
"""noise bench: trim at 27 C, then .noise at vout to 5.75 MHz, an estimate that ngspice's small-signal noise gives."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from midlad_bench import (BenchError, echoed, environment, figure, fixture, kept_lines,  # noqa: E402
                          run_ngspice, trim)

FULL_SCALE_RMS = 0.28


def main():
    env = environment()
    body = fixture(env)
    kept, _, _, nodeset = trim(env, "noise", body)
    control = kept_lines(env, kept) + ["option temp=%g" % env["temp"],
               "noise v(vout) iin dec 20 1k 5.75meg 1",
               "setplot noise2",
               "print all"]
    log = run_ngspice(env, "noise", body, "\n".join(control), nodeset)
    noise = echoed(log, "onoise_total")
    if noise <= 0:
        raise BenchError("integrated noise of %g V is not positive" % noise)
    figure("noise_uv", noise * 1e6)
    figure("snr_db", 20 * math.log10(FULL_SCALE_RMS / noise))

    # largest device groups, the seven units of a block added in power
    for rank, (group, value) in enumerate(measure.noise_contributors(log)[:3], 1):
        print("contributor %d: %s %.1f uV rms" % (rank, group, value * 1e6))
        figure("noise_top%d_uv" % rank, value * 1e6)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        sys.stderr.write("noise: %s\n" % error)
        sys.exit(1)
