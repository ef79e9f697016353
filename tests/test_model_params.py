import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import model_params as mp  # noqa: E402
from model import compile_model  # noqa: E402
from model_params import ParameterError  # noqa: E402

VZ = np.arange(1.10, 1.4001, 0.002)
V_ZERO = 1.2571


def output(g, k2, k3, sign=+1, offset=0.0):
    x = VZ - V_ZERO
    return offset + sign * g * (x + k2 * x ** 2 + k3 * x ** 3)


# shape of the outputs

def test_known_shape_of_x_plus():
    g, k2, k3 = mp.output_shape(VZ, output(677e-6, 0.05, -1.7), V_ZERO, +1)
    assert g == pytest.approx(677e-6, rel=1e-9)
    assert k2 == pytest.approx(0.05, abs=1e-9)
    assert k3 == pytest.approx(-1.7, rel=1e-9)


def test_known_shape_of_x_minus():
    g, k2, k3 = mp.output_shape(VZ, output(650e-6, -0.2, 0.8, sign=-1), V_ZERO, -1)
    assert g == pytest.approx(650e-6, rel=1e-9)
    assert k2 == pytest.approx(-0.2, abs=1e-9)
    assert k3 == pytest.approx(0.8, rel=1e-9)


def test_swapped_sign_fails():
    with pytest.raises(ParameterError, match="wrong sign"):
        mp.output_shape(VZ, output(650e-6, 0.0, 0.0, sign=-1), V_ZERO, +1)
    with pytest.raises(ParameterError, match="wrong sign"):
        mp.output_shape(VZ, output(650e-6, 0.0, 0.0), V_ZERO, -1)


def test_sweep_short_of_the_full_scale_fails():
    inside = np.abs(VZ - V_ZERO) < 0.05
    with pytest.raises(ParameterError, match="does not cover"):
        mp.output_shape(VZ[inside], output(650e-6, 0.0, 0.0)[inside], V_ZERO, +1)


def test_garbled_sweep_fails():
    current = output(650e-6, 0.0, 0.0)
    current[40] = float("nan")
    with pytest.raises(ParameterError, match="not finite"):
        mp.output_shape(VZ, current, V_ZERO, +1)
    with pytest.raises(ParameterError, match="matching"):
        mp.output_shape(VZ, current[:-3], V_ZERO, +1)
    with pytest.raises(ParameterError, match="not increasing"):
        mp.output_shape(VZ[::-1], output(650e-6, 0.0, 0.0), V_ZERO, +1)


def test_zero_crossing():
    assert mp.zero_crossing(VZ, output(650e-6, 0.1, 0.0)) == pytest.approx(V_ZERO, abs=1e-6)
    with pytest.raises(ParameterError, match="never rises"):
        mp.zero_crossing(VZ, output(650e-6, 0.0, 0.0, sign=-1))


# z-node pole

def test_known_pole():
    freq = 5e6
    tau = 40e-12
    y = 650e-6 / (1 + 2j * math.pi * freq * tau)
    assert mp.pole_delay(y, freq) == pytest.approx(tau, rel=1e-9)
    assert mp.pole_delay(650e-6 * (1 + 2j * math.pi * freq * tau), freq) == pytest.approx(-tau, rel=1e-3)


def test_pole_beyond_its_limit_fails():
    with pytest.raises(ParameterError, match="beyond"):
        mp.pole_delay(-650e-6 + 0j, 5e6)
    with pytest.raises(ParameterError, match="not finite"):
        mp.pole_delay(complex(float("nan"), 0.0), 5e6)


# capacitors of the top level

TOP = """
xc1 z1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb1 z1 z3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm1 xp1 xn1 p2 iin z1 iin n1 force dump pre tpad sel1 hold pd vdd vss test_mux
cw_z1 z1 vss 60f
cw_x1 xp1 vss 20f
"""


def test_capacitor_lines_keep_the_z_nodes():
    names = [line[0] for line in mp.capacitor_lines(TOP, ["z1", "z3"])]
    assert names == ["xc1", "xcb1", "cw_z1"]


def ladder(extra=()):
    measured = [("z%d" % k, "vss", 10e-12) for k in range(1, 8)]
    measured += [("z1", "z3", 11e-12), ("z3", "z5", 2.5e-12), ("z7", "z5", 20e-12)] + list(extra)
    return measured


def test_known_ladder_capacitors():
    c_z, c_b = mp.ladder_capacitors(ladder([("z1", "vss", 60e-15)]))
    assert c_z[0] == pytest.approx(10.06e-12)
    assert c_z[1:] == pytest.approx([10e-12] * 6)
    assert c_b == pytest.approx([11e-12, 2.5e-12, 20e-12])


def test_capacitor_off_the_ladder_fails():
    with pytest.raises(ParameterError, match="neither grounded nor a bridge"):
        mp.ladder_capacitors(ladder([("z2", "z4", 1e-12)]))
    with pytest.raises(ParameterError, match="not a z node"):
        mp.ladder_capacitors(ladder([("xp1", "vss", 1e-12)]))
    with pytest.raises(ParameterError, match="not a capacitance"):
        mp.ladder_capacitors(ladder([("z1", "vss", float("nan"))]))


def test_missing_capacitor_fails():
    with pytest.raises(ParameterError, match="z4 has no"):
        mp.ladder_capacitors([item for item in ladder() if item[0] != "z4"])


def test_parameter_file():
    text = mp.parameter_file({"g_p": 6.5e-4, "c_b": [1e-12, 2e-12, 3e-12]})
    assert text.splitlines() == ["g_p 0 6.500000000e-04", "c_b 1 1.000000000e-12", "c_b 2 2.000000000e-12",
                                 "c_b 3 3.000000000e-12"]
    with pytest.raises(ParameterError):
        mp.parameter_file({"g_p": float("inf")})


# the model itself, nominal: the prototype's edge, 1.0330 times 5.75 MHz

def test_nominal_model_edge(tmp_path):
    binary = compile_model(str(tmp_path))
    result = subprocess.run([binary, "+mode=edge", "+f_low=5.5e6", "+f_high=6.5e6"],
                            check=True, capture_output=True, text=True)
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(values["model_edge_hz"]) == pytest.approx(1.0330 * 5.75e6, rel=5e-4)
    assert float(values["model_rt_ohm"]) == pytest.approx(4000, rel=1e-3)
