import os
import re
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "bench"))

import thd_trace  # noqa: E402
from midlad_bench import BenchError  # noqa: E402


def test_own_part_is_what_the_drive_does_not_explain():
    drive = np.array([0.1, 0.002j, 0.0005], dtype=complex)
    added = np.array([0, 3e-6, -1e-6j], dtype=complex)
    output = 650e-6 * drive + added
    own = thd_trace.own_part(output, drive)
    assert abs(own[0]) < 1e-15
    assert own[1] == pytest.approx(3e-6)
    assert own[2] == pytest.approx(-1e-6j)


def extracted_copy(drop=None):
    """The drawn core's schematic written out finger by finger, as the extraction writes it, with every other
    finger's drain and source swapped."""
    lines = [".subckt cdta_l1 p n z xp xn ig ii vdd vss"]
    schematic = open(os.path.join(ROOT, "circuit", "cdta_l1.spice")).read()
    index = 0
    for line in schematic.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].startswith("x") or not fields[5].endswith(("fet_01v8", "fet_01v8_lvt")):
            continue
        if fields[0] == drop:
            continue
        found = re.search(r"\bm=(\d+)", line)
        for finger in range(int(found.group(1)) if found else 1):
            drain, source = (fields[1], fields[3]) if finger % 2 == 0 else (fields[3], fields[1])
            lines.append("X%d %s %s %s %s %s w=1 l=1" % (index, drain, fields[2], source, fields[4], fields[5]))
            index += 1
    return "\n".join(lines + [".ends"]) + "\n"


def test_drawn_fingers_are_counted():
    fingers = thd_trace.drawn_fingers(extracted_copy())
    assert set(fingers) == set(thd_trace.UNIT_DEVICES)
    assert fingers["tail"][1] == 40
    assert fingers["pair_z"][1] == 8
    assert fingers["input_p_common_gate"][1:] == (7, "p")
    assert fingers["mirror_out"][2] == "n"
    assert fingers["pair_z"][2] == "nl"


def test_drawn_fingers_missing_a_device_fail():
    with pytest.raises(BenchError):
        thd_trace.drawn_fingers(extracted_copy(drop="xpair_ref"))
    with pytest.raises(BenchError):
        thd_trace.drawn_fingers("* no core here\n")
