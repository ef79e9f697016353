#!/usr/bin/env python3
"""filter bench: trim through the test mode at 27 C, then AC and a g read at the corner's temperature."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from midlad_bench import (A_Z, EDGE_PROTOTYPE, FORCE_STEP, G0, X_LEVEL_RATIO, BenchError, echoed, environment,  # noqa: E402
                          figure, fixture, kept_lines, mim_ratio, mismatch_sample, parse_read, read_lines,
                          read_wrdata, run_ngspice, trim)

# the passband and edge are swept linearly, since 40 points a decade read a sharp elliptic edge up to 1.4 % low;
# 10 kHz steps land exactly on 100 kHz, 5.0 MHz and 8 MHz
PASS_START = 50e3
PASS_STOP = 8.5e6
PASS_POINTS = 846
STOP_PER_DECADE = 40
STOP_STOP = 100e6


def isolated_unit(env):
    """One cdta with its own bias at the same code, z forced, x+ held at the pad level."""
    vdd = env["vdd"]
    loads = "\n".join("xld%d igi%d igi%d vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
                      % (k, k, k) for k in (1, 2, 3, 5, 6, 7))
    return "\n".join([
        "* isolated cdta at the same code for the read check",
        "xisob iref_iso vss trim0 trim1 trim2 trim3 igi1 igi2 igi3 igi4 igi5 igi6 igi7 iii1 iii2 iii3 iii4 iii5 iii6"
        " iii7 igoi iampi holdi vdd vss bias",
        "iref_iso vdd iref_iso 10u",
        "xisoc piso niso ziso xpiso xniso igi4 iii4 vdd vss cdta",
        "vziso ziso 0 %.6g" % (A_Z * vdd),
        "vxpiso xpiso 0 %.6g" % (X_LEVEL_RATIO * vdd),
        "vxniso xniso 0 %.6g" % (X_LEVEL_RATIO * vdd),
        "* other outputs of the isolated bias into diodes like the cdta's",
        loads,
        "xldo igoi igoi vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xlda iampi iampi vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "".join("xldi%d iii%d iii%d vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
                % (k, k, k) for k in (1, 2, 3, 5, 6, 7)),
    ])


def isolated_deck(env, code):
    """The isolated unit alone, its bias's trim pins at the code: a corner has no mismatch, so the unit is the same
    as in the chip's deck, and the tight dc sweep solves some 90 nodes instead of the whole chip."""
    vdd = env["vdd"]
    pins = ["vtrim%d trim%d 0 %.6g" % (bit, bit, vdd * ((code >> bit) & 1)) for bit in range(4)]
    return "\n".join(["vdd vdd 0 {vdd}", "vss vss 0 0"] + pins + [isolated_unit(env)])


def main():
    env = environment()
    vdd = env["vdd"]
    dv = FORCE_STEP * vdd
    # the read check sets the read against an isolated unit at the same code, in a deck of its own; in a mismatch
    # sample that unit would draw its own mismatch and not S4's, so the check runs on the corners only (row
    # read_error); a sample's chip deck still carries the unit, so that each sample draws the same mismatch as before
    sample = mismatch_sample(env)
    body = fixture(env, extra=isolated_unit(env)) if sample else fixture(env)
    kept, g27, _, nodeset = trim(env, "filter", body)

    if sample:
        # at 27 C the read at the kept code is the search's own read of that code, in the same deck
        control = kept_lines(env, kept) + ["option temp=27"]
    else:
        # the read at temperature comes first, since it is the run's only analysis that needs the controller
        control = read_lines(env, kept, env["temp"])
    control += [
        "op",
        "let tmp = 1000*(v(vout) - %.6g)" % (vdd / 2),
        "echo \"vout_mid_mv = $&tmp\"",
        "destroy all",
        "ac lin %d %.6g %.6g" % (PASS_POINTS, PASS_START, PASS_STOP),
        "let rt = abs(v(vout))",
        "wrdata ac_pass.txt rt",
        "destroy all",
        "ac dec %d %.6g %.6g" % (STOP_PER_DECADE, PASS_STOP, STOP_STOP),
        "let rt = abs(v(vout))",
        "wrdata ac_stop.txt rt",
        "destroy all"]
    log = run_ngspice(env, "filter", body, "\n".join(control), nodeset, klu=True)
    if sample:
        g_hot = g27
    else:
        hot_code, g_hot = parse_read(log, vdd)
        if hot_code != kept:
            raise BenchError("the read at temperature ran at code %d, not %d" % (hot_code, kept))
        iso_control = [
            "option temp=27",
            # g_iso is the difference of two dc solutions, which the default tolerance left 0.3 % apart between runs
            "option reltol=1e-6 abstol=1e-15",
            "dc vziso %.6g %.6g %.6g" % ((A_Z - FORCE_STEP / 2) * vdd, (A_Z + FORCE_STEP / 2) * vdd + dv / 10, dv),
            "let tmp = (i(vxpiso)[1] - i(vxpiso)[0])/%.9g" % dv,
            "echo \"g_iso = $&tmp\""]
        g_iso = echoed(run_ngspice(env, "filter_iso", isolated_deck(env, kept), "\n".join(iso_control)), "g_iso")

    pieces = [read_wrdata(os.path.join(env["SIGNOFF_DIR"], name), 2) for name in ("ac_pass.txt", "ac_stop.txt")]
    freq, rt = measure.joined_sweeps(*((piece[:, 0], piece[:, 1]) for piece in pieces))
    mag_db = measure.db(rt)
    edge = measure.band_edge(freq, mag_db)
    ratio = mim_ratio(env)
    predicted = EDGE_PROTOTYPE * (g27 / G0) / ratio
    predicted_hot = EDGE_PROTOTYPE * (g_hot / G0) / ratio

    figure("edge_mhz", edge / 1e6)
    figure("passband_dev_db", measure.passband_deviation(freq, mag_db))
    figure("atten_8m_db", measure.attenuation(freq, mag_db, 8e6))
    figure("stopband_min_db", measure.stopband_minimum(freq, mag_db))
    figure("edge_pred_err_pct", abs(predicted - edge) / edge * 100)
    figure("edge_pred_hot_err_pct", abs(predicted_hot - edge) / edge * 100)
    figure("rt_dc_kohm", measure.gain_at(freq, rt, 100e3) / 1e3)
    figure("trim_code", kept)
    figure("g_uS", g27 * 1e6)
    figure("g_hot_uS", g_hot * 1e6)
    if not sample:
        figure("read_err_pct", (g27 - g_iso) / g_iso * 100)
    figure("vout_mid_mv", echoed(log, "vout_mid_mv"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        sys.stderr.write("filter: %s\n" % error)
        sys.exit(1)
