#!/usr/bin/env python3
"""Trace of the thd bench's 2 MHz case, run by hand on the run folder of a thd bench run (outside CI):

    python3 bench/thd_trace.py RUN_FOLDER [--code N] [--tables-only]

RUN_FOLDER holds the bench's header.spice, cells.spice and thd_trim.txt. The transient is the bench's own, at the
kept code unless --code is given, with the current, v_ds and v_dsat of every signal device saved. A second run
takes the small-signal transfer from a current into each p input to vout at the harmonics, at the same code.
The decks, logs and tables are written to RUN_FOLDER/trace_codeN."""

import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from midlad_bench import (ROOT, BenchError, clock_lines, fixture, input_lines, kept_lines,  # noqa: E402
                          read_wrdata, run_ngspice)
from thd import SETTLE  # noqa: E402

FREQ = 2e6
PERIODS = 8
AMPLITUDE = 100e-6
UNITS = range(1, 8)
HARMONICS = 5

# signal devices of a unit, by their names in circuit/cdta_l1.spice
UNIT_DEVICES = (
    "pair_z", "pair_ref", "tail", "load_p", "load_n",
    "replica_tail", "replica_pair_z", "replica_pair_ref", "replica_cascode", "replica_load",
    "mirror_in", "mirror_out", "mirror_cascode_in", "mirror_cascode_out",
    "input_p_source", "input_p_common_gate", "input_p_sense", "input_p_diode", "input_p_gain", "input_p_load",
    "input_n_source", "input_n_common_gate", "input_n_sense", "input_n_diode", "input_n_gain", "input_n_load",
)
IV_OUT_DEVICES = ("ta", "tb", "ga", "gb", "ba", "bb", "na", "nb", "a1", "a2", "a3", "a4", "a5", "a6", "a7")
PARAMETERS = ("id", "vds", "vdsat")

# where each output of a unit goes (test_mux's xpl and xnl in circuit/midlad.spice)
XP_TO = {1: "p2", 2: "p3", 3: "p4", 4: "p5", 5: "p6", 6: "p7", 7: "n7"}
XN_TO = {1: "p1", 2: "p1", 3: "p2", 4: "p3", 5: "p4", 6: "p5", 7: "p6"}
# the bench's source on p1 (iin): 200 kOhm, 0.3 pF and the 40 fF wire
SOURCE_R = 200e3
SOURCE_C = 0.34e-12

KIT = {"n": "sky130_fd_pr__nfet_01v8", "nl": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8"}
# injection points of the transfer run, where the outputs land; an input stage's own part lands on its z, whose
# transfer to vout is that of its p within 1 % at tt, so the p transfer stands in for it
INJECTIONS = {"p1": "iin", "n7": "xdut.n7"}
INJECTIONS.update({"p%d" % unit: "xdut.p%d" % unit for unit in UNITS if unit > 1})


def folder_environment(folder):
    header = os.path.join(folder, "header.spice")
    text = open(header).read()
    corner = re.match(r"\*\s*(\w+)", text)
    vdd = re.search(r"^\.param vdd=([\d.eE+-]+)", text, re.M)
    temp = re.search(r"^\.temp ([\d.eE+-]+)", text, re.M)
    if not (corner and vdd and temp):
        raise BenchError("%s gives no corner, vdd or temperature" % header)
    return {"SIGNOFF_CORNER": corner.group(1), "SIGNOFF_HEADER": header,
            "SIGNOFF_NETLIST": os.path.join(folder, "cells.spice"),
            "vdd": float(vdd.group(1)), "temp": float(temp.group(1))}


def kept_code(folder):
    path = os.path.join(folder, "thd_trim.txt")
    found = re.findall(r"^kept (\d+)$", open(path).read(), re.M)
    if len(found) != 1:
        raise BenchError("%s holds no single kept code" % path)
    return int(found[0])


def subcircuit_devices(text, name):
    """(instance, drain, gate, source, kind, m) of the kit fets of one subcircuit."""
    body = re.search(r"^\.subckt %s .*?^\.ends" % name, text, re.M | re.S | re.I)
    if not body:
        raise BenchError("subcircuit %s not found" % name)
    devices = []
    for line in body.group(0).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[5] not in KIT.values():
            continue
        m = re.search(r"\bm=(\d+)", line)
        kind = {model: key for key, model in KIT.items()}[fields[5]]
        devices.append((fields[0].lower(), fields[1], fields[2], fields[3], kind, int(m.group(1)) if m else 1))
    return devices


def drawn_fingers(netlist_text):
    """For each signal device of the drawn core, one extracted finger and the finger count. ngspice gives a
    finger's drain current in the direction of its channel current whichever end the extraction calls the
    drain, so only v_ds changes sign with the finger's orientation, and the tables use |v_ds|."""
    schematic = subcircuit_devices(open(os.path.join(ROOT, "circuit", "cdta_l1.spice")).read(), "cdta_l1")
    extracted = subcircuit_devices(netlist_text, "cdta_l1")
    fingers = {}
    for name, drain, gate, source, kind, m in schematic:
        role = name[1:]
        if role not in UNIT_DEVICES:
            continue
        match = [device for device in extracted if device[4] == kind and device[2] == gate
                 and {device[1], device[3]} == {drain, source}]
        if len(match) != m:
            raise BenchError("cdta_l1: %s has %d fingers in the extraction, %d in the schematic"
                             % (role, len(match), m))
        same = [device for device in match if device[1] == drain]
        fingers[role] = ((same or match)[0][0], len(match), kind)
    missing = set(UNIT_DEVICES) - set(fingers)
    if missing:
        raise BenchError("cdta_l1: no device for %s" % ", ".join(sorted(missing)))
    return fingers


def device_paths(netlist_text):
    """label -> (ngspice device, finger count) for every traced device."""
    paths = {}
    drawn = drawn_fingers(netlist_text)
    for unit in UNITS:
        for role in UNIT_DEVICES:
            if unit == 2:
                instance, count, kind = drawn[role]
                paths["s2.%s" % role] = ("m.xdut.x2.%s.m%s" % (instance, KIT[kind]), count)
                continue
            kind = drawn[role][2]
            if role.startswith("input_"):
                side, rest = role[len("input_"):].split("_", 1)
                instance = "xinput_%s.x%s" % (side, rest)
            else:
                instance = "x" + role
            paths["s%d.%s" % (unit, role)] = ("m.xdut.x%d.%s.m%s" % (unit, instance, KIT[kind]), 1)
    for name in IV_OUT_DEVICES:
        kind = "p" if name in ("ba", "bb", "a3", "a4", "a6") else "n"
        paths["iv_out.%s" % name] = ("m.xdut.xout.xcore.x%s.m%s" % (name, KIT[kind]), 1)
    return paths


def nodes():
    names = ["vout", "iin", "xdut.xout.xcore.level"]
    for unit in UNITS:
        names += ["xdut.z%d" % unit, "xdut.x%d.ref" % unit, "xdut.x%d.tail" % unit]
    return names


def control(env, code, paths):
    vectors = ["v(%s)" % node for node in nodes()]
    for device, _ in paths.values():
        vectors += ["@%s[%s]" % (device, parameter) for parameter in PARAMETERS]
    lines = kept_lines(env, code) + ["option temp=%g" % env["temp"]]
    lines += clock_lines(env, True) + input_lines(AMPLITUDE, FREQ)
    chunks = [vectors[start:start + 40] for start in range(0, len(vectors), 40)]
    lines += ["save %s" % " ".join(chunk) for chunk in chunks]
    lines += ["tran 1n %.9g %.9g 2n" % (SETTLE + PERIODS / FREQ, SETTLE - 0.2e-6)]
    lines += ["wrdata trace_%d.txt %s" % (index, " ".join(chunk)) for index, chunk in enumerate(chunks)]
    return lines


def injection_lines():
    return ["iinject_%s 0 %s dc 0 ac 0" % (name, node) for name, node in INJECTIONS.items()]


def transfer_control(env, code):
    """Small-signal transfer from a current into each injection point to vout, and to z7, at the harmonics."""
    lines = kept_lines(env, code) + ["option temp=%g" % env["temp"]]
    stop = FREQ * HARMONICS
    for name in INJECTIONS:
        lines += ["alter @iinject_%s[acmag] = 1" % name,
                  "ac lin %d %.9g %.9g" % (HARMONICS - 1, 2 * FREQ, stop),
                  "let out_re = real(v(vout))", "let out_im = imag(v(vout))",
                  "let z7_re = real(v(xdut.z7))", "let z7_im = imag(v(xdut.z7))",
                  "wrdata transfer_%s.txt out_re out_im z7_re z7_im" % name,
                  "destroy all",
                  "alter @iinject_%s[acmag] = 0" % name]
    return lines


def read_transfers(folder):
    """name -> (complex vout per A, complex z7 per A) at harmonics 2 to HARMONICS."""
    transfers = {}
    for name in INJECTIONS:
        data = read_wrdata(os.path.join(folder, "transfer_%s.txt" % name), 8)
        if len(data) != HARMONICS - 1 or not np.allclose(data[:, 0], FREQ * np.arange(2, HARMONICS + 1), rtol=1e-6):
            raise BenchError("transfer_%s.txt does not hold the harmonics of %g Hz" % (name, FREQ))
        transfers[name] = (data[:, 1] + 1j * data[:, 3], data[:, 5] + 1j * data[:, 7])
    return transfers


def read_vectors(folder):
    """Time and every vector that the trace deck's wrdata lines wrote."""
    deck = open(os.path.join(folder, "thd_trace.sp")).read()
    files = re.findall(r"^wrdata (trace_\d+\.txt) (.+)$", deck, re.M)
    if not files:
        raise BenchError("%s/thd_trace.sp writes no trace files" % folder)
    waves = {}
    time = None
    for name, vectors in files:
        chunk = vectors.split()
        data = read_wrdata(os.path.join(folder, name), 2 * len(chunk))
        if time is None:
            time = data[:, 0]
        elif len(data) != len(time) or not np.allclose(data[:, 0], time):
            raise BenchError("%s has another time grid" % name)
        for column, vector in enumerate(chunk):
            waves[vector] = data[:, 2 * column + 1]
    # with this many vectors saved, ngspice writes some breakpoints twice
    keep = np.concatenate([[True], np.diff(time) > 0])
    return time[keep], {name: wave[keep] for name, wave in waves.items()}


def lines_of(time, wave):
    return measure.harmonic_lines(time, wave, FREQ, PERIODS, HARMONICS)


def percent(lines, order):
    return 100.0 * abs(lines[order - 1]) / abs(lines[0])


def whole_periods(time, wave):
    keep = time >= time[-1] - PERIODS / FREQ - 1e-12
    return wave[keep]


def device_table(time, waves, paths):
    rows = []
    for label, (device, scale) in paths.items():
        current = whole_periods(time, scale * waves["@%s[id]" % device])
        vds = whole_periods(time, waves["@%s[vds]" % device])
        vdsat = whole_periods(time, waves["@%s[vdsat]" % device])
        margin = np.abs(vds) - np.abs(vdsat)
        mean = float(np.mean(current))
        high, low = float(np.max(current)), float(np.min(current))
        lines = lines_of(time, scale * waves["@%s[id]" % device])
        swing = abs(lines[0])
        rows.append({"device": label, "mean_ua": 1e6 * mean, "min_ua": 1e6 * low, "max_ua": 1e6 * high,
                     "swing_ua": 1e6 * swing,
                     "h2_pct": percent(lines, 2) if swing > 1e-9 else float("nan"),
                     "h3_pct": percent(lines, 3) if swing > 1e-9 else float("nan"),
                     "margin_min_mv": 1e3 * float(np.min(margin)), "margin_mean_mv": 1e3 * float(np.mean(margin)),
                     "vds_min_mv": 1e3 * float(np.min(np.abs(vds))), "vdsat_mv": 1e3 * float(np.mean(np.abs(vdsat)))})
    return rows


def own_part(output, drive):
    """Harmonics of output that its linear response to drive, scaled at the fundamental, does not explain."""
    return output - output[0] / drive[0] * drive


def block_table(time, waves, paths, transfers):
    """Harmonics of each unit's z, output currents and p input current, the part that each block adds, and those
    parts carried to vout through the small-signal transfers."""
    line = {}
    for node in nodes():
        line[node] = lines_of(time, waves["v(%s)" % node])
    current = {}
    for label, (device, scale) in paths.items():
        current[label] = lines_of(time, scale * waves["@%s[id]" % device])
    # a series gate's drain current reads as its magnitude whichever way it flows, so each output's current is
    # taken as its load's less its pair device's, without the small currents of the x node's capacitance
    for unit in UNITS:
        current["xp%d" % unit] = current["s%d.load_p" % unit] - current["s%d.pair_ref" % unit]
        current["xn%d" % unit] = current["s%d.load_n" % unit] - current["s%d.pair_z" % unit]

    # the bench's source into p1, less its resistor and capacitance, in phasors
    omega = 2 * math.pi * FREQ * np.arange(1, HARMONICS + 1)
    source = np.zeros(HARMONICS, dtype=complex)
    source[0] = -1j * AMPLITUDE
    source -= line["iin"] / SOURCE_R + 1j * omega * SOURCE_C * line["iin"]
    into = {name: np.zeros(HARMONICS, dtype=complex) for name in INJECTIONS}
    into["p1"] = into["p1"] + source
    for unit in UNITS:
        into[XP_TO[unit]] = into[XP_TO[unit]] + current["xp%d" % unit]
        into[XN_TO[unit]] = into[XN_TO[unit]] + current["xn%d" % unit]

    vout = line["vout"]
    drive_out = line["xdut.z7"] - line["xdut.xout.xcore.level"]
    rows = []
    total = np.zeros(HARMONICS - 1, dtype=complex)
    outputs = np.zeros(HARMONICS - 1, dtype=complex)
    inputs = np.zeros(HARMONICS - 1, dtype=complex)
    for unit in UNITS:
        z = line["xdut.z%d" % unit]
        drive = z - line["xdut.x%d.ref" % unit]
        xp, xn = current["xp%d" % unit], current["xn%d" % unit]
        gate = current["s%d.input_p_common_gate" % unit]
        own_xp, own_xn = own_part(xp, drive), own_part(xn, drive)
        own_in = own_part(gate, into["p%d" % unit])
        at_out = (own_xp[1:] * transfers[XP_TO[unit]][0] + own_xn[1:] * transfers[XN_TO[unit]][0])
        at_in = own_in[1:] * transfers["p%d" % unit][0]
        if unit == 7:
            # the n input's current leaves z7 through the mirror
            mirror = current["s7.mirror_cascode_out"]
            at_in = at_in - own_part(mirror, into["n7"])[1:] * transfers["p7"][0]
        total += at_out + at_in
        outputs += at_out
        inputs += at_in
        # the outputs split into the pair's differential current and the common-mode current that the loads
        # leave over from half the tail
        pair_difference = own_part((current["s%d.pair_z" % unit] - current["s%d.pair_ref" % unit]) / 2, drive)
        tail = own_part(current["s%d.tail" % unit], drive)
        loads = own_part((current["s%d.load_p" % unit] + current["s%d.load_n" % unit]) / 2, drive)
        common = loads - tail / 2
        # a square-law pair's g follows the root of its tail current, so a tail current that follows z at the
        # fundamental puts H2 on the differential current
        tail_mean = float(np.mean(whole_periods(time, paths["s%d.tail" % unit][1]
                                                * waves["@%s[id]" % paths["s%d.tail" % unit][0]])))
        difference = (current["s%d.pair_z" % unit] - current["s%d.pair_ref" % unit]) / 2
        from_tail = difference[0] * current["s%d.tail" % unit][0] / (4 * tail_mean)
        entry = {"block": "S%d" % unit, "z_mv": 1e3 * abs(z[0]), "xp_ua": 1e6 * abs(xp[0]),
                 "xn_ua": 1e6 * abs(xn[0]), "p_ua": 1e6 * abs(gate[0])}
        for order in (2, 3):
            entry["z_h%d" % order] = percent(z, order)
            entry["xp_h%d" % order] = percent(xp, order)
            entry["p_h%d" % order] = percent(gate, order)
            entry["gm_xp_h%d" % order] = 100 * abs(own_xp[order - 1]) / abs(xp[0])
            entry["gm_xn_h%d" % order] = 100 * abs(own_xn[order - 1]) / abs(xn[0])
            entry["in_p_h%d" % order] = 100 * abs(own_in[order - 1]) / abs(gate[0])
            entry["gm_h%d_na" % order] = 1e9 * max(abs(own_xp[order - 1]), abs(own_xn[order - 1]))
            entry["difference_h%d_na" % order] = 1e9 * abs(pair_difference[order - 1])
            entry["tail_h%d_na" % order] = 1e9 * abs(tail[order - 1])
            entry["loads_h%d_na" % order] = 1e9 * abs(loads[order - 1])
            entry["common_h%d_na" % order] = 1e9 * abs(common[order - 1])
            entry["in_p_h%d_na" % order] = 1e9 * abs(own_in[order - 1])
            entry["out_at_vout_h%d" % order] = 100 * abs(at_out[order - 2]) / abs(vout[0])
            entry["in_at_vout_h%d" % order] = 100 * abs(at_in[order - 2]) / abs(vout[0])
        entry["tail_ua"] = 1e6 * abs(current["s%d.tail" % unit][0])
        tail_node = line["xdut.x%d.tail" % unit]
        entry["tail_node_mv"] = 1e3 * abs(tail_node[0])
        entry["tail_gds_us"] = 1e6 * abs(current["s%d.tail" % unit][0] / tail_node[0])
        entry["tail_vds_mv"] = 1e3 * float(np.mean(np.abs(whole_periods(
            time, waves["@%s[vds]" % paths["s%d.tail" % unit][0]]))))
        entry["tail_mean_ua"] = 1e6 * tail_mean
        entry["from_tail_h2_na"] = 1e9 * abs(from_tail)
        entry["from_tail_deg"] = math.degrees(np.angle(pair_difference[1] / from_tail))
        rows.append(entry)

    # iv_out's gain at each harmonic from the transfer run, vout over z7 for a current into p7
    gain = transfers["p7"][0] / transfers["p7"][1]
    own_out = vout[1:] - gain * drive_out[1:]
    total += own_out
    out = {"block": "iv_out", "vout_mv": 1e3 * abs(vout[0]), "gain": abs(vout[0] / drive_out[0])}
    for order in (2, 3, 5):
        out["vout_h%d" % order] = percent(vout, order)
        out["z7_h%d" % order] = percent(drive_out, order)
        out["iv_out_h%d" % order] = 100 * abs(own_out[order - 2]) / abs(vout[0])
        out["sum_h%d" % order] = 100 * abs(total[order - 2]) / abs(vout[0])
        out["outputs_h%d" % order] = 100 * abs(outputs[order - 2]) / abs(vout[0])
        out["inputs_h%d" % order] = 100 * abs(inputs[order - 2]) / abs(vout[0])
        out["rest_h%d" % order] = 100 * abs(vout[order - 1] - total[order - 2]) / abs(vout[0])
    return rows, out


def format_table(headings, rows):
    widths = [max(len(h), *(len(r[i]) for r in rows)) for i, h in enumerate(headings)]
    rule = "  ".join("=" * w for w in widths)
    text = [rule, "  ".join(h.ljust(w) for h, w in zip(headings, widths)), rule]
    text += ["  ".join(c.ljust(w) for c, w in zip(r, widths)) for r in rows]
    return "\n".join(text + [rule])


def report(env, code, devices, blocks, output):
    text = ["corner %s, code %d, %g uA peak at %g MHz, last %d periods" % (env["SIGNOFF_CORNER"], code,
                                                                          AMPLITUDE * 1e6, FREQ / 1e6, PERIODS)]
    text.append("\nparts of vout's harmonics, in % of vout's fundamental: each block's own part carried to vout by "
                "the small-signal transfer at the harmonic, and their sum as phasors")
    rows = []
    for entry in blocks:
        rows.append(["%s outputs" % entry["block"], "%.3f" % entry["out_at_vout_h2"], "%.3f" % entry["out_at_vout_h3"]])
        rows.append(["%s input" % entry["block"], "%.3f" % entry["in_at_vout_h2"], "%.3f" % entry["in_at_vout_h3"]])
    for label, key in (("outputs of all units", "outputs_h%d"), ("inputs of all units", "inputs_h%d"),
                       ("iv_out", "iv_out_h%d"), ("sum of the parts", "sum_h%d"), ("vout", "vout_h%d"),
                       ("vout less the sum", "rest_h%d"), ("z7 less iv_out's level", "z7_h%d")):
        rows.append([label, "%.3f" % output[key % 2], "%.3f" % output[key % 3]])
    text.append(format_table(["part", "H2", "H3"], rows))
    text.append("vout %.1f mV peak, %.3f V/V from z7, H5 %.3f %%" % (output["vout_mv"], output["gain"],
                                                                   output["vout_h5"]))

    text.append("\nunits: fundamentals (peak), harmonics of z and x+ in % of their fundamentals, and each block's "
                "own part, the transconductor's (larger of x+ and x-, against z less ref) and the p input's "
                "(against the currents into p), in % of that signal's fundamental and in nA peak")
    headings = ["unit", "z mV", "x+ uA", "p uA", "z H2", "z H3", "x+ H2", "x+ H3", "gm H2", "gm H3", "gm H2 nA",
                "gm H3 nA", "in H2 nA", "in H3 nA"]
    rows = []
    for entry in blocks:
        rows.append([entry["block"], "%.1f" % entry["z_mv"], "%.1f" % entry["xp_ua"], "%.1f" % entry["p_ua"],
                     "%.3f" % entry["z_h2"], "%.3f" % entry["z_h3"], "%.3f" % entry["xp_h2"],
                     "%.3f" % entry["xp_h3"], "%.3f" % max(entry["gm_xp_h2"], entry["gm_xn_h2"]),
                     "%.3f" % max(entry["gm_xp_h3"], entry["gm_xn_h3"]), "%.0f" % entry["gm_h2_na"],
                     "%.0f" % entry["gm_h3_na"], "%.0f" % entry["in_p_h2_na"], "%.0f" % entry["in_p_h3_na"]])
    text.append(format_table(headings, rows))

    text.append("\ntransconductor's own parts in nA peak: the pair's differential current, the tail's current, the "
                "loads' mean current and the outputs' common-mode current (loads' mean less half the tail)")
    headings = ["unit"] + ["%s H%d" % (name, order) for order in (2, 3)
                           for name in ("pair diff.", "tail", "loads", "common mode")]
    rows = [[entry["block"]] + ["%.0f" % entry["%s_h%d_na" % (name, order)] for order in (2, 3)
                                for name in ("difference", "tail", "loads", "common")] for entry in blocks]
    text.append(format_table(headings, rows))

    text.append("\ntail: fundamental of its node (peak), mean v_ds, fundamental of its current over that of its node; "
                "H2 of the pair's differential current against the part that the tail current's fundamental gives "
                "through g (the tail current's fundamental over its mean, times a quarter of the differential current)")
    headings = ["unit", "node mV", "vds mV", "gds uS", "tail uA", "tail mean uA", "pair diff. H2 nA",
                "from the tail nA", "angle between, deg"]
    rows = [[entry["block"], "%.1f" % entry["tail_node_mv"], "%.0f" % entry["tail_vds_mv"],
             "%.0f" % entry["tail_gds_us"], "%.2f" % entry["tail_ua"], "%.1f" % entry["tail_mean_ua"],
             "%.0f" % entry["difference_h2_na"], "%.0f" % entry["from_tail_h2_na"], "%.0f" % entry["from_tail_deg"]]
            for entry in blocks]
    text.append(format_table(headings, rows))

    text.append("\ndevices: drain current (uA, mean, least, most, fundamental peak, H2 and H3 in %), least and mean "
                "|v_ds| - |v_dsat| (mV), least |v_ds| and mean |v_dsat| (mV); S2 from one extracted finger times "
                "the finger count")
    headings = ["device", "mean", "least", "most", "peak", "H2", "H3", "margin least", "margin mean", "vds least",
                "vdsat"]
    rows = [[r["device"], "%.1f" % r["mean_ua"], "%.1f" % r["min_ua"], "%.1f" % r["max_ua"], "%.1f" % r["swing_ua"],
             "%.2f" % r["h2_pct"], "%.2f" % r["h3_pct"], "%.0f" % r["margin_min_mv"], "%.0f" % r["margin_mean_mv"],
             "%.0f" % r["vds_min_mv"], "%.0f" % r["vdsat_mv"]] for r in devices]
    text.append(format_table(headings, rows))
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("--code", type=int)
    parser.add_argument("--tables-only", action="store_true", help="read the waveforms of an earlier trace")
    arguments = parser.parse_args()
    folder = os.path.abspath(arguments.folder)
    env = folder_environment(folder)
    code = kept_code(folder) if arguments.code is None else arguments.code
    if not 0 <= code <= 15:
        raise BenchError("code %d lies outside 0 to 15" % code)
    env["SIGNOFF_DIR"] = os.path.join(folder, "trace_code%d" % code)
    paths = device_paths(open(env["SIGNOFF_NETLIST"]).read())
    if not arguments.tables_only:
        run_ngspice(env, "thd_trace", fixture(env), "\n".join(control(env, code, paths)))
        run_ngspice(env, "thd_transfer", fixture(env, "\n".join(injection_lines())),
                    "\n".join(transfer_control(env, code)))
    time, waves = read_vectors(env["SIGNOFF_DIR"])
    transfers = read_transfers(env["SIGNOFF_DIR"])
    devices = device_table(time, waves, paths)
    blocks, output = block_table(time, waves, paths, transfers)
    text = report(env, code, devices, blocks, output)
    with open(os.path.join(env["SIGNOFF_DIR"], "thd_trace.txt"), "w") as out:
        out.write(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, OSError) as error:
        sys.stderr.write("thd_trace: %s\n" % error)
        sys.exit(1)
