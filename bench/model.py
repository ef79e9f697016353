#!/usr/bin/env python3
"""model bench: the tester's trim at 27 C, the block runs that give the ladder model its parameters at the corner and
the kept code, the model's band edge, and the transistor filter's edge at the same corner and code."""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
import model_params as mp  # noqa: E402
from midlad_bench import (A_Z, ROOT, X_LEVEL_RATIO, BenchError, echoed, environment, figure, fixture,  # noqa: E402
                          read_lines, read_wrdata, run_ngspice, trim)

PASS_START = 50e3
PASS_STOP = 8.5e6
PASS_POINTS = 846
PHASE_FREQ = 5e6
CZ_FREQ = 6e6
OUT_FREQ = 6e6
EDGE_BRACKET = (4.5e6, 7.5e6)
STEP_NS = 2.0
Z_SPAN = 0.15
X_SPAN = 0.05
# every dc point of these units takes gmin stepping under the header's hspice mode, so the sweeps are coarse;
# 5 mV keeps 41 points in the fit of the output shape
DC_STEP = 5e-3

# one unit with its own bias at the code, as the ladder loads it (x through its test_mux gates into p inputs),
# a copy with both outputs held at the p level, and the output stage into the adc's sampling network
UNIT_DECK = """
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
xbias iref vss trim0 trim1 trim2 trim3 ig1 ig2 ig3 ig4 ig5 ig6 ig7 ii1 ii2 ii3 ii4 ii5 ii6 ii7 igo iamp hold vdd vss bias
xld1 ig1 ig1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld6 ig6 ig6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld7 ig7 ig7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldi1 ii1 ii1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldi6 ii6 ii6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldi7 ii7 ii7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loaded unit: z forced for dc, free on 15 pF for ac (rforce raised, lhold keeps the dc level)
iin_p vss pa dc 0 ac 0
iin_n vss na dc 0 ac 0
xa pa na za xpa xna ig4 ii4 vdd vss cdta
xma xpa xna xpla xnla za pa na force dump pre tpad vss vss vss vdd vss test_mux
vforce_lvl force 0 {A_Z*vdd}
vdump dump 0 {X_LEVEL_RATIO*vdd}
vpre pre 0 {A_Z*vdd}
vtpad tpad 0 {X_LEVEL_RATIO*vdd}
vmz zc za 0
xcz zc vss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
vforce zf 0 {A_Z*vdd} ac 0
rforce zf zc 1e-3
lhold zf zc 1e9
vmxp xpla pl1 0
vmxn xnla pl2 0
xl1 pl1 nl1 zl1 nl1 pl1 ig3 ii3 vdd vss cdta
xczl1 zl1 vss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xl2 pl2 nl2 zl2 nl2 pl2 ig5 ii5 vdd vss cdta
xczl2 zl2 vss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6

* unit with its outputs held at the p level, z following the loaded unit's
xb pb nb zb xpb xnb ig2 ii2 vdd vss cdta
ezb zb 0 za 0 1
vxpb xpb 0 {X_LEVEL_RATIO*vdd}
vxnb xnb 0 {X_LEVEL_RATIO*vdd}

* output stage, its input at the z level, into the adc network with the switch on
vino ino 0 {A_Z*vdd} ac 0
xout ino out igo iamp vss vdd vss iv_out
vadc vdda 0 {vdd}
vclk clk 0 {vdd}
xadc out clk vdda vss adc_model
"""


def unit_body(env, code):
    body = UNIT_DECK.replace("{A_Z*vdd}", "%.6g" % (A_Z * env["vdd"]))
    body = body.replace("{X_LEVEL_RATIO*vdd}", "%.6g" % (X_LEVEL_RATIO * env["vdd"]))
    for bit in range(4):
        body = body.replace("vt%d trim%d 0 0" % (bit, bit),
                            "vt%d trim%d 0 %.6g" % (bit, bit, env["vdd"] * ((code >> bit) & 1)))
    return ".include %s/bench/adc_model.spice\n%s" % (ROOT, body)


def echo_lines(expressions):
    lines = []
    for name, expression in expressions.items():
        lines += ["let %s = %s" % (name, expression), "echo \"%s = $&%s\"" % (name, name)]
    return lines


def unit_runs(env, code):
    """The block runs at the corner: dc transfer of z, output conductances, transadmittance and z capacitance at
    their frequencies, and the output stage's gain."""
    vdd = env["vdd"]
    folder = env["SIGNOFF_DIR"]
    body = unit_body(env, code)
    level = A_Z * vdd
    control = "\n".join([
        "dc vforce %.6g %.6g %.6g" % (level - Z_SPAN, level + Z_SPAN + DC_STEP / 2, DC_STEP),
        "wrdata unit_dc.txt v(za) i(vmxp) i(vmxn) v(xpa) v(xna) i(vmz) i(vxpb) i(vxnb)",
    ])
    run_ngspice(env, "model_unit_dc", body, control)
    dc = read_wrdata(os.path.join(folder, "unit_dc.txt"), 16)
    vz = dc[:, 1]
    v_zero = mp.zero_crossing(vz, dc[:, 3], "x+ of the loaded unit")

    x_level = X_LEVEL_RATIO * vdd
    control = "\n".join([
        "alter vforce dc = %.9g" % v_zero,
        "alter vino dc = %.9g" % v_zero,
        "dc vxpb %.6g %.6g %.6g" % (x_level - X_SPAN, x_level + X_SPAN + DC_STEP / 2, DC_STEP),
        "wrdata unit_go_p.txt i(vxpb)",
        "destroy all",
        "dc vxnb %.6g %.6g %.6g" % (x_level - X_SPAN, x_level + X_SPAN + DC_STEP / 2, DC_STEP),
        "wrdata unit_go_n.txt i(vxnb)",
        "destroy all",
        "dc vino %.6g %.6g %.6g" % (v_zero - 0.03, v_zero + 0.03 + DC_STEP / 2, DC_STEP),
        "wrdata unit_out_dc.txt v(out)",
        "destroy all",
        "alter rforce 1e15",
        "alter iin_p acmag = 1",
        "ac lin 1 %.6g %.6g" % (PHASE_FREQ, PHASE_FREQ),
    ] + echo_lines(dict(vz_re="real(v(za))", vz_im="imag(v(za))", xp_re="real(i(vmxp))", xp_im="imag(i(vmxp))",
                        xn_re="real(i(vmxn))", xn_im="imag(i(vmxn))")) + [
        "destroy all",
        "alter iin_p acmag = 0",
        "alter rforce 1e-3",
        "alter vforce acmag = 1",
        "ac lin 1 %.6g %.6g" % (CZ_FREQ, CZ_FREQ),
    ] + echo_lines(dict(cz_im="imag(i(vmz))")) + [
        "destroy all",
        "alter vforce acmag = 0",
        "alter vino acmag = 1",
        "ac lin 1 %.6g %.6g" % (OUT_FREQ, OUT_FREQ),
    ] + echo_lines(dict(out_re="real(v(out))", out_im="imag(v(out))", in_im="imag(i(vino))")))
    log = run_ngspice(env, "model_unit", body, control)

    values = {}
    g_p, k2_p, k3_p = mp.output_shape(vz, dc[:, 13], v_zero, +1, "x+ held")
    g_n, k2_n, k3_n = mp.output_shape(vz, dc[:, 15], v_zero, -1, "x- held")
    read_span = np.abs(vz - v_zero) <= 0.054
    g_loaded = mp.slope(vz[read_span], dc[read_span, 3], "x+ loaded")
    g_z = mp.slope(vz[read_span], dc[read_span, 11], "z node")
    r_path = mp.slope(dc[:, 3], dc[:, 7], "x+ path")
    go_p = read_wrdata(os.path.join(folder, "unit_go_p.txt"), 2)
    go_n = read_wrdata(os.path.join(folder, "unit_go_n.txt"), 2)
    # current out of the unit falls as the held x level rises
    g_o_p = -mp.slope(go_p[:, 0], go_p[:, 1], "x+ output conductance")
    g_o_n = -mp.slope(go_n[:, 0], go_n[:, 1], "x- output conductance")
    out_dc = read_wrdata(os.path.join(folder, "unit_out_dc.txt"), 2)
    a_out = mp.slope(out_dc[:, 0], out_dc[:, 1], "output stage")
    vout_rest = float(np.interp(v_zero, out_dc[:, 0], out_dc[:, 1]))

    # the unit's z node at 5 MHz has a real part that differs from its dc g_z; it is folded into the pole, so that the
    # model's integrator x / iin has the unit's own phase error (the cdta bench's) with g_z and the measured C
    v_ac = complex(echoed(log, "vz_re"), echoed(log, "vz_im"))
    z_node = complex(g_z, (1 / v_ac).imag)
    y_p = complex(echoed(log, "xp_re"), echoed(log, "xp_im")) * z_node
    y_n = -complex(echoed(log, "xn_re"), echoed(log, "xn_im")) * z_node
    cz = echoed(log, "cz_im") / (2 * math.pi * CZ_FREQ)
    h_out = complex(echoed(log, "out_re"), echoed(log, "out_im"))
    c_out = -echoed(log, "in_im") / (2 * math.pi * OUT_FREQ)

    values.update(g_p=g_p, k2_p=k2_p, k3_p=k3_p, g_n=g_n, k2_n=k2_n, k3_n=k3_n, g_o=0.5 * (g_o_p + g_o_n),
                  r_path=r_path, g_z=g_z, tau_p=mp.pole_delay(y_p, PHASE_FREQ, "x+"),
                  tau_n=mp.pole_delay(y_n, PHASE_FREQ, "x-"), vz0=v_zero, a_out=a_out,
                  tau_out=mp.pole_delay(h_out / a_out, OUT_FREQ, "output stage", 45.0), vout_rest=vout_rest)
    checks = dict(g_loaded=g_loaded, g_o_p=g_o_p, g_o_n=g_o_n, y_p=y_p, y_n=y_n, h_out=h_out,
                  cz=cz, c_out=c_out)
    return values, checks


def capacitor_runs(env):
    """Every capacitor on a z node of the top level and of the drawn core's schematic, each measured alone at
    the corner."""
    top = open(os.path.join(ROOT, "circuit", "midlad.spice")).read()
    ladder = top[top.index(".subckt midlad"):top.index(".ends midlad")]
    core = open(os.path.join(ROOT, "circuit", "cdta_l1.spice")).read()
    nodes = ["z%d" % k for k in range(1, 8)]
    found = mp.capacitor_lines(ladder, nodes)
    found += [(name, "z2", "vss", rest) for name, a, b, rest in mp.capacitor_lines(core, ["z"])
              if (a, b) == ("z", "vss")]
    if not found:
        raise BenchError("no capacitors found on the z nodes")
    lines = [".include %s/circuit/midlad.spice" % ROOT]
    for k, (name, _, _, rest) in enumerate(found):
        lines += ["vcap%d tcap%d 0 dc 0 ac 1" % (k, k), "%s_%d tcap%d 0 %s" % (name, k, k, rest)]
    control = ["ac lin 1 1e6 1e6"] + ["let c%d = -imag(i(vcap%d))/(2*pi*1e6)" % (k, k) for k in range(len(found))]
    control += ["echo \"cap %d = $&c%d\"" % (k, k) for k in range(len(found))]
    log = run_ngspice(env, "model_caps", "\n".join(lines), "\n".join(control))
    measured = []
    for k, (name, a, b, _) in enumerate(found):
        hit = re.findall(r"^cap %d = ([-+\d.eE]+)\s*$" % k, log, re.M)
        if len(hit) != 1:
            raise BenchError("capacitor %s was not measured" % name)
        measured.append((a, b, float(hit[0])))
    return measured


def compile_model(folder):
    """The model with its frequency testbench, built by Verilator in folder/model_obj; returns the binary."""
    folder = os.path.abspath(folder)
    build = os.path.join(folder, "model_obj")
    shutil.rmtree(build, ignore_errors=True)
    compile_log = os.path.join(folder, "model_build.log")
    with open(compile_log, "w") as out:
        result = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-j", "1", "--top-module",
                                 "model_tb", "-Mdir", build, "-o", "model_tb",
                                 os.path.join(ROOT, "model", "ladder.sv"), os.path.join(ROOT, "bench", "model_tb.sv")],
                                cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError("verilator failed on the model, see %s" % compile_log)
    return os.path.join(build, "model_tb")


def model_edge(env, parameters):
    folder = env["SIGNOFF_DIR"]
    path = os.path.join(folder, "ladder_parameters.txt")
    with open(path, "w") as out:
        out.write(mp.parameter_file(parameters))
    binary = compile_model(folder)
    result = subprocess.run([binary, "+ladder_parameters=%s" % path, "+mode=edge",
                             "+f_low=%g" % EDGE_BRACKET[0], "+f_high=%g" % EDGE_BRACKET[1]],
                            cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model_run.log"), "w") as out:
        out.write(result.stdout + result.stderr)
    found = re.findall(r"^model_edge_hz = ([-+\d.eE]+)\s*$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        raise BenchError("the model run gave no edge (exit %d):\n%s" % (result.returncode, result.stdout[-800:]
                                                                        + result.stderr[-800:]))
    return float(found[0])


def transistor_edge(env, code, nodeset):
    # the same sequence as the filter bench: a read at the corner's temperature, then its operating point
    control = read_lines(env, code, env["temp"]) + [
        "op",
        "destroy all",
        "ac lin %d %.6g %.6g" % (PASS_POINTS, PASS_START, PASS_STOP),
        "let rt = abs(v(vout))",
        "wrdata ac_pass.txt rt"]
    run_ngspice(env, "model_filter", fixture(env), "\n".join(control), nodeset, klu=True)
    data = read_wrdata(os.path.join(env["SIGNOFF_DIR"], "ac_pass.txt"), 2)
    return measure.band_edge(data[:, 0], measure.db(data[:, 1]))


def main():
    env = environment()
    kept, _, _, nodeset = trim(env, "model", fixture(env))
    values, checks = unit_runs(env, kept)
    c_z, c_b = mp.ladder_capacitors(capacitor_runs(env))
    c_z = [c + checks["cz"] for c in c_z]
    c_z[-1] += checks["c_out"]
    parameters = dict(vdd=env["vdd"], step_ns=STEP_NS, **values)
    parameters.update(c_z=c_z, c_b=c_b)
    edge_model = model_edge(env, parameters)
    edge = transistor_edge(env, kept, nodeset)

    figure("edge_err_pct", abs(edge_model - edge) / edge * 100)
    figure("model_edge_mhz", edge_model / 1e6)
    figure("edge_mhz", edge / 1e6)
    figure("trim_code", kept)
    figure("g_p_uS", values["g_p"] * 1e6)
    figure("g_n_uS", values["g_n"] * 1e6)
    figure("g_loaded_uS", checks["g_loaded"] * 1e6)
    figure("share_pct", 100 / (1 + values["g_o"] * values["r_path"]))
    figure("g_o_p_uS", checks["g_o_p"] * 1e6)
    figure("g_o_n_uS", checks["g_o_n"] * 1e6)
    figure("r_path_ohm", values["r_path"])
    figure("rz_Mohm", 1e-6 / values["g_z"] if values["g_z"] > 0 else float("inf"))
    figure("tau_p_ps", values["tau_p"] * 1e12)
    figure("tau_n_ps", values["tau_n"] * 1e12)
    figure("g_ac_p_ratio", abs(checks["y_p"]) / (values["g_p"] / (1 + values["g_o"] * values["r_path"])))
    figure("g_ac_n_ratio", abs(checks["y_n"]) / (values["g_n"] / (1 + values["g_o"] * values["r_path"])))
    figure("k2_p_per_v", values["k2_p"])
    figure("k3_p_per_v2", values["k3_p"])
    figure("vz0_v", values["vz0"])
    figure("cz_pf", checks["cz"] * 1e12)
    figure("c_out_pf", checks["c_out"] * 1e12)
    for k, value in enumerate(c_z):
        figure("c_z%d_pf" % (k + 1), value * 1e12)
    for k, value in enumerate(c_b):
        figure("c_b%d_pf" % (k + 1), value * 1e12)
    figure("a_out", values["a_out"])
    figure("out_6m_ratio", abs(checks["h_out"]) / values["a_out"])
    figure("tau_out_ns", values["tau_out"] * 1e9)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, mp.ParameterError) as error:
        sys.stderr.write("model: %s\n" % error)
        sys.exit(1)
