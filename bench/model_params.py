"""Parameters of the ladder model from block runs: g and the shape of each output against z, the output
conductance, the z-node pole, the z-node capacitors and the output stage."""

import math
import re

import numpy as np

# fit range of the output shape: the 2 MHz full-scale swing of z
SHAPE_SPAN = 0.1
UNITS = 7


class ParameterError(ValueError):
    pass


def _samples(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 5:
        raise ParameterError("%s: need matching sweeps of five points or more, got %s and %s" % (name, x.shape, y.shape))
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ParameterError("%s: samples are not finite" % name)
    if np.any(np.diff(x) <= 0):
        raise ParameterError("%s: sweep is not increasing" % name)
    return x, y


def zero_crossing(v, i, name="zero crossing"):
    """The z level where an output current that rises with z passes through zero."""
    v, i = _samples(v, i, name)
    for k in range(1, len(v)):
        if i[k - 1] < 0.0 <= i[k]:
            return float(v[k - 1] + (v[k] - v[k - 1]) * -i[k - 1] / (i[k] - i[k - 1]))
    raise ParameterError("%s: the current never rises through zero" % name)


def output_shape(v, i, v_zero, sign, name="output"):
    """g, k2 and k3 of i = i(v_zero) + sign g (x + k2 x^2 + k3 x^3), x = v - v_zero, fitted over the full-scale swing.

    sign is +1 for x+ and -1 for x-; an output whose slope has the other sign fails, since the ladder's loops would
    then close with the wrong polarity."""
    v, i = _samples(v, i, name)
    x = v - v_zero
    inside = np.abs(x) <= SHAPE_SPAN + 1e-9
    if np.count_nonzero(inside) < 7 or x[inside][0] > -0.9 * SHAPE_SPAN or x[inside][-1] < 0.9 * SHAPE_SPAN:
        raise ParameterError("%s: the sweep does not cover z +- %g V about %g V" % (name, SHAPE_SPAN, v_zero))
    c3, c2, c1, _ = np.polyfit(x[inside], i[inside], 3)
    g = sign * c1
    if not g > 0.0:
        raise ParameterError("%s: the slope against z is %.4g A/V, the wrong sign for this output" % (name, c1))
    return float(g), float(c2 / c1), float(c3 / c1)


def slope(x, y, name="slope"):
    """Least-squares slope of y against x."""
    x, y = _samples(x, y, name)
    return float(np.polyfit(x, y, 1)[0])


def pole_delay(y_complex, freq, name="pole", limit_deg=10.0):
    """tau of y = |y| / (1 + j w tau), a pole that carries the excess phase of a transfer; negative for a lead."""
    if not (np.isfinite(y_complex.real) and np.isfinite(y_complex.imag)) or y_complex == 0:
        raise ParameterError("%s: transadmittance is not finite" % name)
    angle = math.atan2(y_complex.imag, y_complex.real)
    if abs(angle) > math.radians(limit_deg):
        raise ParameterError("%s: phase %.2f deg is beyond the %g deg that one pole is taken for"
                             % (name, math.degrees(angle), limit_deg))
    return -math.tan(angle) / (2.0 * math.pi * freq)


def capacitor_lines(text, nodes):
    """(name, node, other node, instance text) of every capacitor in a netlist that touches one of nodes."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or line.startswith(("*", ".")):
            continue
        kit = words[0].lower().startswith("x") and words[3] == "sky130_fd_pr__cap_mim_m3_1"
        plain = words[0].lower().startswith("c") and len(words) == 4
        if (kit or plain) and (words[1] in nodes or words[2] in nodes):
            found.append((words[0], words[1], words[2], " ".join(words[3:])))
    return found


def ladder_capacitors(measured, ground="vss"):
    """c_z (z node to ground) for S1 to S7 and c_b for the bridges z1-z3, z3-z5, z5-z7, from
    measured = [(node, other node, farad)] with nodes named z1 to z7."""
    c_z = [0.0] * UNITS
    c_b = [0.0] * 3
    for node, other, farad in measured:
        if not (math.isfinite(farad) and farad > 0.0):
            raise ParameterError("capacitor %s-%s: %r F is not a capacitance" % (node, other, farad))
        ends = sorted(n for n in (node, other) if n != ground)
        index = [_state(n) for n in ends]
        if len(index) == 1:
            c_z[index[0] - 1] += farad
        elif len(index) == 2 and index[1] - index[0] == 2 and index[0] % 2 == 1:
            c_b[(index[0] - 1) // 2] += farad
        else:
            raise ParameterError("capacitor %s-%s is neither grounded nor a bridge of the ladder" % (node, other))
    for k, value in enumerate(c_z):
        if value <= 0.0:
            raise ParameterError("z%d has no integrating capacitor" % (k + 1))
    for k, value in enumerate(c_b):
        if value <= 0.0:
            raise ParameterError("bridge %d has no capacitor" % (k + 1))
    return c_z, c_b


def _state(node):
    match = re.fullmatch(r"z([1-7])", node)
    if not match:
        raise ParameterError("%s is not a z node of the ladder" % node)
    return int(match.group(1))


def parameter_file(values):
    """The model's parameter file: values maps a name to one number (all units) or a list of seven or three."""
    lines = []
    for name, value in values.items():
        if isinstance(value, (list, tuple)):
            for k, item in enumerate(value):
                lines.append("%s %d %.9e" % (name, k + 1, _finite(name, item)))
        else:
            lines.append("%s 0 %.9e" % (name, _finite(name, value)))
    return "\n".join(lines) + "\n"


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError("%s is not finite" % name)
    return value
