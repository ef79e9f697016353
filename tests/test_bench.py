import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench"))

import midlad_bench as bench  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return open(os.path.join(CASES, name)).read()


def test_read_line():
    # (52.5224 + 11.372) uA over 0.06 of 1.8 V
    code, g = bench.parse_read(case("read_log.txt"), 1.8)
    assert code == 7
    assert g == pytest.approx(0.000591614, rel=1e-5)


def test_missing_garbled_or_doubled_reads_fail():
    log = case("read_log.txt")
    for broken in (log.replace("ilo -1.1372E-05", "ilo nan"), log.replace("read code 7", "read code seven"),
                   log.replace("zhi 1.316", ""), log + log.splitlines()[2] + "\n", "no read here\n"):
        with pytest.raises(bench.BenchError):
            bench.parse_read(broken, 1.8)


def fake_reads(monkeypatch, scale):
    """A chip whose g follows the nominal trim line exactly, scale times the nominal g0."""
    asked = []

    def run_read(env, name, body, code, temp):
        asked.append(code)
        assert temp == 27
        return scale * 1.03 * bench.G0 * (0.70 + 0.04 * code)

    monkeypatch.setattr(bench, "run_read", run_read)
    return asked


def test_trim_search_finds_the_nearest_code(monkeypatch, tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path)}
    for scale, expected in ((1.0, 7), (0.85, 11), (1.2, 3), (0.60, 15)):
        asked = fake_reads(monkeypatch, scale)
        kept, g, reads = bench.trim(env, "t", "")
        best = min(range(16), key=lambda c: abs(scale * 1.03 * bench.G0 * (0.70 + 0.04 * c) - bench.G_AIM))
        assert kept == best == expected
        assert asked[0] == 7 and len(asked) <= 3
        assert g == pytest.approx(dict(reads)[kept])


def test_trim_search_steps_both_ways(monkeypatch, tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path)}
    asked = fake_reads(monkeypatch, 0.97)
    bench.trim(env, "t", "")
    assert asked[1] > 7
    asked = fake_reads(monkeypatch, 1.03)
    bench.trim(env, "t", "")
    assert asked[1] < 7


def test_echoed_figure():
    assert bench.echoed("g_hot = 6.4E-04\n", "g_hot") == pytest.approx(6.4e-4)
    with pytest.raises(bench.BenchError):
        bench.echoed("g_hot = \n", "g_hot")


def test_mim_ratio_from_the_parameter_file(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(case("header_cap_high.spice").replace("PARAMS", os.path.join(CASES,
                                                                                   "parameters_cap_test.spice")))
    assert bench.mim_ratio({"SIGNOFF_HEADER": str(header)}) == pytest.approx(1.115, abs=1e-4)


def test_mim_ratio_without_a_parameter_file_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nothing here\n")
    with pytest.raises(bench.BenchError):
        bench.mim_ratio({"SIGNOFF_HEADER": str(header)})


def test_frame_is_msb_first():
    assert bench.frame_bits(4, 1) == [1, 0, 0, 0, 1]
    assert bench.frame_bits(4, 2) == [1, 0, 0, 1, 0]
    assert bench.frame_bits(3, 2) == [0, 1, 1, 1, 0]


def test_serial_waveform_clocks_each_bit_once():
    frames, end = bench.read_schedule()
    en, clock, data = bench.serial_pwl(frames, end)
    rises = [t for (t, level), (_, before) in zip(clock[1:], clock[:-1]) if level == 1 and before == 0]
    assert len(rises) == 10
    # data is steady at each rising clock edge and equals the frame bits in order
    def level_at(points, t):
        value = points[0][1]
        for time, level in points:
            if time <= t:
                value = level
        return value
    bits = [level_at(data, t) for t in rises]
    assert bits == bench.frame_bits(4, 1) + bench.frame_bits(4, 2)
    assert level_at(en, rises[0]) == 1 and level_at(en, end + 1e-6) == 0


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()
