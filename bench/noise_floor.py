"""Thermal noise floor of the ladder at vout, for the design notes (Noise floor of the ladder).

Each of the fourteen unit outputs is taken as a white noise current of F * 4kT * g0 (F = 1 is the noise of a
resistor of 1/g0) into the node that it feeds, and the ladder's states as ideal integrators on the capacitors of
circuit/ladder_values.spice. The density at z7 is integrated from 1 kHz to the passband edge and carried to vout
by iv_out's r_f g_o. Prints the floor at F = 1, each state's share, and the F that 60 dB would allow.

    python3 bench/noise_floor.py
"""
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
K_B = 1.380649e-23
TEMP = 300.15          # 27 C, the noise bench's tt temperature
R_F_G_O = 5.25         # iv_out: r_f g_o, vout over z7
FULL_SCALE_RMS = 0.28  # the noise bench's full scale at vout
F_EDGE = 5.75e6


def ladder_values():
    text = (ROOT / "circuit/ladder_values.spice").read_text()
    values = {name: float(num) * 1e-12 for name, num in re.findall(r"\.param (\w+) = ([0-9.eE+-]+)p", text)}
    g0 = float(re.search(r"g0 = ([0-9.]+) uA/V", text).group(1)) * 1e-6
    return values, g0


def state_matrices(v, g0):
    """C dz/dt = -G z + i: z1, z3, z5, z7 the shunt nodes, z2, z4, z6 the simulated inductors."""
    c = np.zeros((7, 7))
    for i, name in enumerate(["c1_nom", "cl1_nom", "c3_nom", "cl2_nom", "c5_nom", "cl3_nom", "c7_nom"]):
        c[i, i] += v[name]
    for (i, j), name in zip([(0, 2), (2, 4), (4, 6)], ["cb1_nom", "cb2_nom", "cb3_nom"]):
        c[i, i] += v[name]
        c[j, j] += v[name]
        c[i, j] -= v[name]
        c[j, i] -= v[name]
    g = np.zeros((7, 7))
    g[0, 0] = g[0, 1] = g0          # p1: iin - g z1 (own x-, the source termination) - g z2
    for i in range(1, 6):           # p(k): +g z(k-1) from x+, -g z(k+1) from x-
        g[i, i - 1] = -g0
        g[i, i + 1] = g0
    g[6, 5] = -g0                   # p7 from x+6, n7 from the own x+7, the load termination
    g[6, 6] = g0
    return c, g


def main():
    v, g0 = ladder_values()
    c, g = state_matrices(v, g0)
    freqs = np.linspace(1e3, F_EDGE, 20000)
    df = freqs[1] - freqs[0]
    power = np.zeros(7)
    for f in freqs:
        m = np.linalg.inv(2j * np.pi * f * c + g)
        power += np.abs(m[6, :]) ** 2 * 2 * 4 * K_B * TEMP * g0 * df   # two outputs feed each state
    share = np.sqrt(power) * R_F_G_O
    total = np.sqrt(power.sum()) * R_F_G_O
    dc = np.linalg.solve(g, np.eye(7)[0])[6]
    print(f"g0 {g0 * 1e6:.0f} uA/V, z7 over iin at dc {dc:.1f} ohm")
    for i, s in enumerate(share):
        print(f"state z{i + 1}: {s * 1e6:.1f} uV rms at vout")
    print(f"floor at F = 1: {total * 1e6:.1f} uV rms at vout, SNR {20 * np.log10(FULL_SCALE_RMS / total):.1f} dB")
    print(f"F for 60 dB: {(FULL_SCALE_RMS / 1e3 / total) ** 2:.2f}")


if __name__ == "__main__":
    main()
