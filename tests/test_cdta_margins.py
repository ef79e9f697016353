import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "cdta_margins.py")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import cdta_margins  # noqa: E402


def margin_log(tail_z_lo, tail_ref_lo):
    lines = []
    for device in cdta_margins.OUTPUT_DEVICES:
        lines += ["margin_%s_hi_mv = 300.0" % device, "margin_%s_lo_mv = 250.0" % device]
    lines += ["margin_mirror_p_lo_mv = 104.5", "margin_tail_z_hi_mv = 320.0",
              "margin_tail_z_lo_mv = %s" % tail_z_lo, "margin_tail_ref_hi_mv = 280.0",
              "margin_tail_ref_lo_mv = %s" % tail_ref_lo]
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


@pytest.mark.parametrize("tail_z, tail_ref, expected", [("138.8", "191.9", 138.8), ("191.9", "138.8", 138.8)])
def test_smallest_output_and_tail_margins(tmp_path, tail_z, tail_ref, expected):
    result = run(tmp_path, margin_log(tail_z, tail_ref))
    assert result.returncode == 0
    found = figures(result.stdout)
    assert float(found["sat_margin_mv"]) == pytest.approx(104.5)
    assert float(found["tail_margin_mv"]) == pytest.approx(expected)


def test_missing_or_garbled_margin_fails(tmp_path):
    text = margin_log("138.8", "191.9")
    for broken in (text.replace("margin_tail_ref_lo_mv = 191.9\n", ""),
                   text.replace("margin_fold_load_z_hi_mv = 300.0", "margin_fold_load_z_hi_mv = 1e+30"),
                   text.replace("margin_mirror_n_lo_mv = 250.0", "margin_mirror_n_lo_mv = nan"), ""):
        result = run(tmp_path, broken)
        assert result.returncode != 0
        assert "sat_margin_mv" not in result.stdout
