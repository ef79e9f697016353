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

    def run_read(env, name, body, code, temp, nodeset=None):
        asked.append(code)
        assert temp == 27
        return scale * 1.03 * bench.G0 * (0.70 + 0.04 * code)

    monkeypatch.setattr(bench, "run_read", run_read)
    return asked


def test_trim_search_finds_the_nearest_code(monkeypatch, tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path)}
    for scale, expected in ((1.0, 7), (0.85, 11), (1.2, 3), (0.60, 15)):
        asked = fake_reads(monkeypatch, scale)
        reads = bench.search(env, "t", "", None)
        kept = bench.measure.nearest_code(reads, bench.G_AIM)
        best = min(range(16), key=lambda c: abs(scale * 1.03 * bench.G0 * (0.70 + 0.04 * c) - bench.G_AIM))
        assert kept == best == expected
        assert asked[0] == 7 and len(asked) <= 3


def test_trim_search_steps_both_ways(monkeypatch, tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path)}
    asked = fake_reads(monkeypatch, 0.97)
    bench.search(env, "t", "", None)
    assert asked[1] > 7
    asked = fake_reads(monkeypatch, 1.03)
    bench.search(env, "t", "", None)
    assert asked[1] < 7


def store_env(tmp_path, bench_name, corner="tt", header="* tt\n.param MC_MM_SWITCH=0\n"):
    """A run folder spec/BENCH/CORNER with its own header and netlist, as signoff lays them out."""
    folder = tmp_path / "spec" / bench_name / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text("* The cells of bench %s\n.subckt a p\n.ends\n" % bench_name)
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice")}


def fake_chip(monkeypatch):
    """Reads on the nominal line and an operating point that writes a nodeset, counting the searches."""
    asked = fake_reads(monkeypatch, 0.85)
    points = []

    def operating_point(env, name, body, nodeset):
        points.append(name)
        open(nodeset, "w").write(".nodeset v(a)=1\n")

    monkeypatch.setattr(bench, "operating_point", operating_point)
    monkeypatch.setattr(bench, "SHARED_INPUTS", ("circuit/midlad.spice",))
    return asked, points


def test_benches_of_one_chip_share_its_trim(monkeypatch, tmp_path):
    asked, points = fake_chip(monkeypatch)
    first = bench.trim(store_env(tmp_path, "filter"), "filter", "body")
    second = bench.trim(store_env(tmp_path, "thd"), "thd", "body")
    assert points == ["filter_op"] and len(asked) == 3
    assert first == second and first[0] == 11
    record = (tmp_path / "spec" / "thd" / "tt" / "thd_trim.txt").read_text()
    assert "kept 11" in record and "from run filter/tt" in record


def test_another_corner_or_body_trims_again(monkeypatch, tmp_path):
    asked, points = fake_chip(monkeypatch)
    bench.trim(store_env(tmp_path, "filter"), "filter", "body")
    bench.trim(store_env(tmp_path, "thd", "ss_cold", "* ss_cold\n.param MC_MM_SWITCH=0\n"), "thd", "body")
    bench.trim(store_env(tmp_path, "wakeup"), "wakeup", "body with an isolated unit")
    assert points == ["filter_op", "thd_op", "wakeup_op"] and len(asked) == 9


def test_a_garbled_trim_record_fails(monkeypatch, tmp_path):
    fake_chip(monkeypatch)
    bench.trim(store_env(tmp_path, "filter"), "filter", "body")
    record = next((tmp_path / "spec" / "chip_trim").glob("*.trim"))
    record.write_text(record.read_text().replace("code 11", "code eleven"))
    with pytest.raises(bench.BenchError):
        bench.trim(store_env(tmp_path, "thd"), "thd", "body")


def test_nodeset_lines_from_an_op():
    text = "a.x#branch_1_0 = -1.3e-06\nvout = 8.1e-01\n" + "".join("xdut.n%d = 0.5\n" % k for k in range(120))
    lines = bench.nodeset_lines(text + "trim2 = 1.62\nxdut.xbias.bit0 = 0\ntp3 = 0\n", "op")
    assert lines[0] == ".nodeset v(vout)=8.1e-01" and len(lines) == 121
    for broken in (text + "garbled line\n", text.replace("vout = 8.1e-01", "vout = nan"), "vout = 1\n"):
        with pytest.raises(bench.BenchError):
            bench.nodeset_lines(broken, "op")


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


def test_amplifier_deck_takes_its_cells_from_the_netlist():
    import stability
    text = open(stability.AMPLIFIER_DECK).read()
    body = stability.amplifier_body(text, {"bias", "iv_out", "cdta", "test_mux", "test_level"})
    includes = [line for line in body.splitlines() if line.startswith(".include")]
    assert includes == [".include %s" % os.path.join(bench.ROOT, "circuit", "midlad.spice")]
    assert body.splitlines()[0] != text.splitlines()[0]
    assert len(body.splitlines()) == len(text.splitlines()) - 6
    assert 'echo "pm_amp_min_deg = $pm_amp_min_deg"' in body and "pm_min_deg" not in body
