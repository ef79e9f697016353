import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQ = np.logspace(4, 8, 801)


def lowpass_db(fc, order=1):
    return measure.db(1 / (1 + 1j * FREQ / fc) ** order)


def test_edge_of_first_order_lowpass():
    assert measure.band_edge(FREQ, lowpass_db(2e6)) == pytest.approx(2e6, rel=2e-3)


def test_edge_uses_the_reference_gain():
    shifted = lowpass_db(2e6) + 12.0
    assert measure.band_edge(FREQ, shifted) == pytest.approx(2e6, rel=2e-3)


def test_edge_refuses_a_rising_response():
    with pytest.raises(MeasureError):
        measure.band_edge(FREQ, -lowpass_db(2e6))


def test_passband_takes_either_sign():
    bump = 0.2 * np.exp(-((np.log10(FREQ) - np.log10(3e6)) / 0.05) ** 2)
    assert measure.passband_deviation(FREQ, bump) == pytest.approx(0.2, abs=0.005)
    assert measure.passband_deviation(FREQ, -1.25 * bump) == pytest.approx(0.25, abs=0.005)


def test_passband_ends_at_its_stop_frequency():
    dip = np.where(FREQ > 6e6, -3.0, 0.0)
    assert measure.passband_deviation(FREQ, dip, f_stop=5e6) == pytest.approx(0.0, abs=1e-9)


def test_attenuation_is_positive_for_a_loss():
    # 40.09 dB at 10 MHz less the 0.09 dB already lost at the 100 kHz reference
    assert measure.attenuation(FREQ, lowpass_db(1e6, 2), 10e6) == pytest.approx(40.0, abs=0.02)


def test_gain_outside_sweep_fails():
    with pytest.raises(MeasureError):
        measure.gain_at(FREQ, lowpass_db(1e6), 1e9)


def test_garbled_sweeps_fail():
    with pytest.raises(MeasureError):
        measure.band_edge(FREQ[::-1], lowpass_db(1e6))
    with pytest.raises(MeasureError):
        measure.band_edge(FREQ, np.where(FREQ > 1e7, np.nan, lowpass_db(1e6)))
    with pytest.raises(MeasureError):
        measure.passband_deviation(FREQ[:2], lowpass_db(1e6)[:2])


def sine_record(f0, amplitudes, periods=8, settle=3):
    time = np.linspace(0, (periods + settle) / f0, 4000)
    signal = 0.9 + sum(a * np.sin(2 * np.pi * f0 * (k + 1) * time + 0.3 * k) for k, a in enumerate(amplitudes))
    return time, signal


def test_thd_of_known_harmonics():
    time, signal = sine_record(2e6, [0.4, 0.0, 0.004])
    assert measure.thd(time, signal, 2e6, 8) == pytest.approx(1.0, rel=0.02)
    time, signal = sine_record(2e6, [0.4, 0.008, 0.004])
    assert measure.thd(time, signal, 2e6, 8) == pytest.approx(math.sqrt(5), rel=0.02)


def test_thd_ignores_an_off_harmonic_tone():
    time, signal = sine_record(2e6, [0.4])
    signal = signal + 0.01 * np.sin(2 * np.pi * 27e6 * time)
    assert measure.thd(time, signal, 2e6, 8) < 0.05


def test_thd_refuses_a_short_record():
    time, signal = sine_record(2e6, [0.4], periods=2, settle=0)
    with pytest.raises(MeasureError):
        measure.thd(time, signal, 2e6, 8)


def test_thd_parts_keep_their_orders():
    time, signal = sine_record(2e6, [0.4, 0.008, 0.002])
    total, levels = measure.thd(time, signal, 2e6, 8, parts=True)
    assert levels[2] == pytest.approx(2.0, rel=0.02)
    assert levels[3] == pytest.approx(0.5, rel=0.02)
    assert levels[4] < 0.01
    assert total == pytest.approx(math.sqrt(4.25), rel=0.02)
    _, swapped = measure.thd(*sine_record(2e6, [0.4, 0.002, 0.008]), 2e6, 8, parts=True)
    assert swapped[2] == pytest.approx(0.5, rel=0.02)
    assert swapped[3] == pytest.approx(2.0, rel=0.02)


def test_harmonic_lines_give_amplitude_and_phase():
    time, signal = sine_record(2e6, [0.4, 0.008])
    lines = measure.harmonic_lines(time, signal, 2e6, 8, 3)
    assert abs(lines[0]) == pytest.approx(0.4, rel=0.01)
    assert abs(lines[1]) == pytest.approx(0.008, rel=0.01)
    # sin(w t + 0.3) has the phase 0.3 - pi/2 against a cosine
    assert np.angle(lines[1]) == pytest.approx(0.3 - math.pi / 2, abs=0.02)


def test_thd_parts_refuse_short_or_garbled_records():
    time, signal = sine_record(2e6, [0.4, 0.008], periods=2, settle=0)
    with pytest.raises(MeasureError):
        measure.thd(time, signal, 2e6, 8, parts=True)
    time, signal = sine_record(2e6, [0.4, 0.008])
    with pytest.raises(MeasureError):
        measure.thd(time, np.where(time > 2e-6, np.nan, signal), 2e6, 8, parts=True)
    with pytest.raises(MeasureError):
        measure.thd(time[::-1], signal, 2e6, 8, parts=True)
    with pytest.raises(MeasureError):
        measure.thd(time, signal[:-1], 2e6, 8, parts=True)
    with pytest.raises(MeasureError):
        measure.thd(time, signal, 2e6, 8, harmonics=40, parts=True)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 20e-6, 20001)
    start = 5e-6
    signal = np.where(time < start, 0.0, 0.9 * (1 - np.exp(-(time - start) / 1e-6)))
    assert measure.settle_time(time, signal, start, 0.9, 0.009) == pytest.approx(1e-6 * math.log(100), rel=0.01)


def test_settle_time_counts_a_late_excursion():
    time = np.linspace(0, 10e-6, 10001)
    signal = np.full_like(time, 0.9)
    signal[(time > 3e-6) & (time < 3.5e-6)] = 1.0
    assert measure.settle_time(time, signal, 1e-6, 0.9, 0.009) == pytest.approx(2.5e-6, abs=2e-9)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.zeros_like(time), 1e-6, 0.9, 0.009)


def test_read_g_sign_and_order():
    assert measure.read_g(10e-6, 80.2e-6, 0.846, 0.954) == pytest.approx(650e-6, rel=1e-3)
    assert measure.read_g(80.2e-6, 10e-6, 0.846, 0.954) == pytest.approx(-650e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.read_g(10e-6, 80e-6, 0.954, 0.846)
    with pytest.raises(MeasureError):
        measure.read_g(None, 80e-6, 0.846, 0.954)


def test_trim_step_moves_toward_the_aim():
    aim = 656.5e-6
    assert measure.trim_step(0.9 * aim, 7, aim) > 7
    assert measure.trim_step(1.1 * aim, 7, aim) < 7
    assert measure.trim_step(aim * 0.98 / 0.98, 7, aim) == 7
    assert measure.trim_step(0.2 * aim, 7, aim) == 15
    with pytest.raises(MeasureError):
        measure.trim_step(-1e-6, 7, aim)


def test_nearest_code_in_both_orders():
    reads = [(6, 640e-6), (7, 661e-6), (8, 690e-6)]
    assert measure.nearest_code(reads, 656.5e-6) == 7
    assert measure.nearest_code(list(reversed(reads)), 656.5e-6) == 7
    assert measure.nearest_code([(3, 600e-6), (4, 700e-6)], 690e-6) == 4
    assert measure.nearest_code([(4, 700e-6), (3, 600e-6)], 610e-6) == 3
    with pytest.raises(MeasureError):
        measure.nearest_code([], 656.5e-6)


def two_poles(freq, gain, f1, f2):
    s = 1j * freq
    return gain / ((1 + s / f1) * (1 + s / f2))


def two_pole_answer(gain, f1, f2):
    """Unity frequency and phase margin of two_poles, from |T|^2 = 1 as a quadratic in f^2."""
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / f1) + math.atan(unity / f2))


def test_loop_margin_of_two_poles():
    freq = np.logspace(3, 10, 2001)
    unity, margin = two_pole_answer(1000, 1e4, 10e6)
    # 7.86 MHz and 51.8 degrees
    found = measure.loop_margin(freq, two_poles(freq, 1000, 1e4, 10e6))
    assert found[0] == pytest.approx(margin, abs=0.05)
    assert found[1] == pytest.approx(unity, rel=1e-3)
    assert found[2] == pytest.approx(20 * math.log10(abs(two_poles(freq[0], 1000, 1e4, 10e6))), abs=1e-9)


def test_loop_margin_on_the_bench_grid():
    # 40 points a decade from 1 MHz, with the 35 dB and the first pole of the chip's input loops
    freq = np.logspace(6, 10, 161)
    # the crossing lies halfway between two points of the grid
    unity, margin = two_pole_answer(56, 4.7e6, 110e6)
    found = measure.loop_margin(freq, two_poles(freq, 56, 4.7e6, 110e6))
    assert unity == pytest.approx(153.3e6, rel=1e-3) and margin == pytest.approx(37.4, abs=0.05)
    assert found[0] == pytest.approx(margin, abs=0.05)
    assert found[1] == pytest.approx(unity, rel=1e-3)


def test_loop_margin_takes_the_first_falling_crossing():
    freq = np.logspace(3, 10, 2001)
    loop = two_poles(freq, 1000, 1e4, 10e6)
    # a resonance far above the first crossing lifts |T| over unity again
    peaked = loop * (1 + 3e4 * np.exp(-((np.log10(freq) - 9) / 0.05) ** 2))
    assert np.abs(peaked).max() > 1 and np.abs(peaked[freq > 5e8]).max() > 1
    assert measure.loop_margin(freq, peaked)[0] == pytest.approx(measure.loop_margin(freq, loop)[0], abs=1e-6)


def test_loop_margin_through_a_noisy_low_end():
    freq = np.logspace(3, 10, 2001)
    loop = two_poles(freq, 1000, 1e4, 10e6)
    rng = np.random.default_rng(5)
    noise = 0.3 * (rng.standard_normal(len(freq)) + 1j * rng.standard_normal(len(freq))) / math.sqrt(2)
    noisy = loop * np.where(freq < 1e5, 1 + noise, 1)
    unity, margin = two_pole_answer(1000, 1e4, 10e6)
    found = measure.loop_margin(freq, noisy)
    assert found[0] == pytest.approx(margin, abs=0.05)
    assert found[1] == pytest.approx(unity, rel=1e-3)


def test_loop_margin_fails_without_a_crossing_or_loop_gain():
    freq = np.logspace(3, 6, 100)
    with pytest.raises(MeasureError):
        measure.loop_margin(freq, np.full(100, 10.0 + 0j))
    with pytest.raises(MeasureError):
        measure.loop_margin(freq, np.full(100, 0.1 + 0j))
    # 14 dB of loop gain, which crosses but is too little to read
    with pytest.raises(MeasureError):
        measure.loop_margin(freq, two_poles(freq, 5, 1e4, 1e5))
    # positive feedback, the sign of T swapped
    with pytest.raises(MeasureError):
        measure.loop_margin(freq, -two_poles(freq, 1000, 1e4, 1e5))


def test_loop_margin_refuses_garbled_samples():
    freq = np.logspace(3, 10, 2001)
    loop = two_poles(freq, 1000, 1e4, 10e6)
    for bad_freq, bad_loop in ((freq, np.where(freq > 1e7, np.nan, loop)),
                               (freq, np.where(freq > 1e5, np.inf + 0j, loop)),
                               (freq[::-1], loop), (freq[:-1], loop), (freq[:2], loop[:2]),
                               (np.where(freq > 1e6, np.nan, freq), loop), (freq, np.where(freq > 1e9, 0, loop))):
        with pytest.raises(MeasureError):
            measure.loop_margin(bad_freq, bad_loop)


def test_worst_in_both_orders():
    assert measure.worst([0.2, 0.31]) == 0.31
    assert measure.worst([0.31, 0.2]) == 0.31
    assert measure.worst([52.0, 61.0], key=min) == 52.0
    assert measure.worst([61.0, 52.0], key=min) == 52.0
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])


def bench_grid():
    passband = np.linspace(50e3, 8.5e6, 846)
    stopband = np.logspace(np.log10(8.5e6), 8, int(round(40 * np.log10(100e6 / 8.5e6))) + 1)
    return passband, stopband


def elliptic_db(freq):
    from scipy import signal
    zeros, poles, gain = signal.ellip(7, 0.1, 50, 2 * np.pi * 5.75e6, analog=True, output="zpk")
    _, response = signal.freqs_zpk(zeros, poles, gain, worN=2 * np.pi * freq)
    return measure.db(response)


def test_edge_of_an_elliptic_lowpass_on_the_bench_grid():
    from scipy import optimize
    passband, stopband = bench_grid()
    freq, mag_db = measure.joined_sweeps((passband, elliptic_db(passband)), (stopband, elliptic_db(stopband)))
    reference = elliptic_db(np.array([100e3]))[0]
    exact = optimize.brentq(lambda f: elliptic_db(np.array([f]))[0] - reference + 3.0, 5.8e6, 6.5e6)
    assert measure.band_edge(freq, mag_db) == pytest.approx(exact, rel=2e-3)


def test_stopband_minimum_picks_the_highest_lobe_in_both_orders():
    freq = np.logspace(4, 8.5, 1801)
    floor = np.where(freq < 7e6, 0.0, -60.0)

    def lobe(f0, height):
        return height * np.exp(-((np.log10(freq) - np.log10(f0)) / 0.02) ** 2)

    assert measure.stopband_minimum(freq, floor + lobe(10e6, 10) + lobe(40e6, 16)) == pytest.approx(44.0, abs=0.1)
    assert measure.stopband_minimum(freq, floor + lobe(10e6, 16) + lobe(40e6, 10)) == pytest.approx(44.0, abs=0.1)
    assert measure.stopband_minimum(freq, floor + lobe(10e6, 10) + lobe(40e6, 5)) == pytest.approx(50.0, abs=0.1)
    assert measure.stopband_minimum(freq, floor + lobe(10e6, 5) + lobe(40e6, 10)) == pytest.approx(50.0, abs=0.1)


def test_stopband_minimum_against_the_passband_gain():
    freq = np.logspace(4, 8.5, 901)
    response = measure.db(1 / (1 + 1j * freq / 1e6) ** 2) + 12.0
    # second order at 1 MHz loses 40 dB a decade, 36.1 dB at 8 MHz, whatever the passband gain
    assert measure.stopband_minimum(freq, response) == pytest.approx(36.1, abs=0.1)


def test_stopband_minimum_refuses_a_short_sweep():
    with pytest.raises(MeasureError):
        measure.stopband_minimum(FREQ[FREQ < 50e6], lowpass_db(1e6)[FREQ < 50e6])


def test_joined_sweeps_keep_a_shared_point_once():
    freq, values = measure.joined_sweeps((np.array([1.0, 2.0, 3.0]), np.array([1.0, 2.0, 3.0])),
                                         (np.array([3.0, 4.0, 5.0]), np.array([3.0, 4.0, 5.0])))
    assert list(freq) == [1.0, 2.0, 3.0, 4.0, 5.0]
    assert list(values) == [1.0, 2.0, 3.0, 4.0, 5.0]


def test_joined_sweeps_refuse_overlap_and_garbage():
    with pytest.raises(MeasureError):
        measure.joined_sweeps((np.array([1.0, 2.0, 3.0]), np.ones(3)), (np.array([2.5, 4.0, 5.0]), np.ones(3)))
    with pytest.raises(MeasureError):
        measure.joined_sweeps((np.array([1.0, 2.0, 3.0]), np.array([1.0, np.nan, 3.0])))
    with pytest.raises(MeasureError):
        measure.joined_sweeps()


NOISE_LISTING = """
onoise_total = 5.000000e-04
onoise_total.m.xdut.x1.xload.msky130_fd_pr__pfet_01v8 = 3.000000e-04
onoise_total.m.xdut.x1.xload.msky130_fd_pr__pfet_01v8.id = 1.000000e-04
onoise_total.m.xdut.x1.xload.msky130_fd_pr__pfet_01v8.1overf = 2.828427e-04
onoise_total.m.xdut.x5.xload.msky130_fd_pr__pfet_01v8 = 4.000000e-04
onoise_total.m.xdut.x5.xload.msky130_fd_pr__pfet_01v8.id = 4.000000e-04
onoise_total_r.xdut.xout.xrf.rbody = 1.000000e-04
onoise_total_r.xdut.xout.xrf.rbody_thermal = 1.000000e-04
onoise_total_r.xdut.xout.xrf.rhead = 6.633250e-05
onoise_total_r.xdut.xout.xrf.rhead_thermal = 6.633250e-05
onoise_total_rsrc = 2.000000e-05
onoise_total_rsrc_thermal = 2.000000e-05
onoise_total.m.xdut.xm4.xseries_p.msky130_fd_pr__pfet_01v8 = 5.000000e-05
onoise_total.m.xdut.xm4.xseries_p.msky130_fd_pr__pfet_01v8.id = 5.000000e-05
"""


def test_noise_contributors_add_the_units_in_power():
    groups = measure.noise_contributors(NOISE_LISTING)
    assert [name for name, _ in groups[:3]] == ["cdta.xload", "iv_out.xrf", "test_mux.xseries_p"]
    assert groups[0][1] == pytest.approx(5e-4, rel=1e-6)
    assert groups[1][1] == pytest.approx(1.2e-4, rel=1e-6)
    assert groups[2][1] == pytest.approx(5e-5, rel=1e-6)
    assert groups[3] == ("bench.rsrc", pytest.approx(2e-5, rel=1e-6))


def test_noise_contributors_add_up_to_the_total():
    total = math.sqrt(sum(value ** 2 for _, value in measure.noise_contributors(NOISE_LISTING)))
    assert total == pytest.approx(math.sqrt(5e-4 ** 2 + 1.2e-4 ** 2 + 5e-5 ** 2 + 2e-5 ** 2), rel=1e-6)


def test_noise_contributors_do_not_depend_on_listing_order():
    lines = NOISE_LISTING.strip().splitlines()
    assert measure.noise_contributors("\n".join(reversed(lines))) == measure.noise_contributors(NOISE_LISTING)


def test_noise_contributors_refuse_a_missing_or_garbled_listing():
    with pytest.raises(MeasureError):
        measure.noise_contributors("onoise_total = 5e-4\n")
    with pytest.raises(MeasureError):
        measure.noise_contributors(NOISE_LISTING.replace("rbody = 1.000000e-04\n", "rbody = nan\n"))
    with pytest.raises(MeasureError):
        measure.noise_contributors(NOISE_LISTING.replace("rbody = 1.000000e-04\n", "rbody = 1.0e-04 V\n"))
    with pytest.raises(MeasureError):
        measure.noise_group("m.")
    with pytest.raises(MeasureError):
        measure.noise_group("m.xdut")


MARGINS = """margin_pair_z_hi_mv = 412.5
margin_pair_z_lo_mv = 388.0
margin_load_p_hi_mv = 96.25
margin_load_p_lo_mv = 143.0
margin_tail_hi_mv = 70.0
margin_tail_lo_mv = 31.5
"""


def test_saturation_margins_pick_the_smallest_in_both_orders():
    assert measure.saturation_margins(MARGINS, ("pair_z", "load_p")) == ("load_p", "hi", 96.25)
    reversed_lines = "\n".join(reversed(MARGINS.splitlines()))
    assert measure.saturation_margins(reversed_lines, ("load_p", "pair_z")) == ("load_p", "hi", 96.25)
    assert measure.saturation_margins(MARGINS, ("tail",)) == ("tail", "lo", 31.5)


def test_saturation_margins_refuse_missing_and_garbled_figures():
    with pytest.raises(MeasureError):
        measure.saturation_margins(MARGINS, ("pair_z", "load_n"))
    with pytest.raises(MeasureError):
        measure.saturation_margins(MARGINS.replace("96.25", "1e+30"), ("load_p",))
    with pytest.raises(MeasureError):
        measure.saturation_margins(MARGINS.replace("= 96.25", "= nan"), ("load_p",))
    with pytest.raises(MeasureError):
        measure.saturation_margins(MARGINS + "margin_load_p_hi_mv = \n", ("load_p",))
    with pytest.raises(MeasureError):
        measure.saturation_margins("", ("load_p",))


SUPPLY_NETLIST = """.subckt leaf a b vdd vss
xtop vdd a vss sky130_fd_pr__res_high_po w=0.35 l=200
xload b a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vdd in a comment
xsink b a vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends leaf
.subckt block a vdd vss
xone a one vdd vss leaf
xtwo a two vdd vss leaf
xbias one vdd
+ vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends block
"""
SUPPLY_TOP = """.subckt chip a vdd vss
xa a vdd vss block
xb a vdd vss leaf
xc a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends chip
"""


def test_supply_split_puts_a_source_on_each_supply_pin():
    split, devices = measure.supply_split(SUPPLY_NETLIST)
    assert devices == {"leaf": ["xtop", "xload"], "block": ["xbias"]}
    lines = split.splitlines()
    assert "vsupply_xtop vdd supply_xtop 0" in lines
    assert "xtop supply_xtop a vss sky130_fd_pr__res_high_po w=0.35 l=200" in lines
    assert any(line.startswith("xload b a supply_xload supply_xload sky130_fd_pr__pfet_01v8") for line in lines)
    assert any(line.startswith("xsink b a vss vss sky130_fd_pr__nfet_01v8") for line in lines)
    assert "xbias one supply_xbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1" in lines


def test_supply_sources_follow_the_hierarchy():
    _, devices = measure.supply_split(SUPPLY_NETLIST)
    sources = measure.supply_sources([SUPPLY_NETLIST, SUPPLY_TOP], "chip", "xdut", devices)
    assert sorted(sources) == sorted([
        ("xa.xone.xtop", "v.xdut.xa.xone.vsupply_xtop"), ("xa.xone.xload", "v.xdut.xa.xone.vsupply_xload"),
        ("xa.xtwo.xtop", "v.xdut.xa.xtwo.vsupply_xtop"), ("xa.xtwo.xload", "v.xdut.xa.xtwo.vsupply_xload"),
        ("xa.xbias", "v.xdut.xa.vsupply_xbias"),
        ("xb.xtop", "v.xdut.xb.vsupply_xtop"), ("xb.xload", "v.xdut.xb.vsupply_xload")])


def test_supply_split_and_sources_refuse_broken_netlists():
    with pytest.raises(MeasureError):
        measure.supply_split(SUPPLY_NETLIST.replace(".ends block\n", ""))
    with pytest.raises(MeasureError):
        measure.supply_split(SUPPLY_NETLIST.replace("vdd", "vcc"))
    _, devices = measure.supply_split(SUPPLY_NETLIST)
    with pytest.raises(MeasureError):
        measure.supply_sources([SUPPLY_NETLIST], "chip", "xdut", devices)
    with pytest.raises(MeasureError):
        measure.supply_sources([SUPPLY_NETLIST, SUPPLY_TOP.replace("block", "blok")], "chip", "xdut", devices)


SUPPLY_LOG = """supply x1.xdivider1 6.1e-07
supply x2.xdivider1 6.0e-07
supply xlevel.xcore.xpre_top1 1.5e-06
supply x1.xload_p 2.0e-08
"""
SUPPLY_PATHS = ["x1.xdivider1", "x2.xdivider1", "xlevel.xcore.xpre_top1", "x1.xload_p"]


def test_supply_currents_largest_first_in_both_orders():
    currents = measure.supply_currents(SUPPLY_LOG, SUPPLY_PATHS)
    assert measure.largest_paths(currents)[0] == ("xlevel.xcore.xpre_top1", pytest.approx(1.5e-6))
    assert [name for name, _ in measure.largest_paths(currents)] == [
        "xlevel.xcore.xpre_top1", "x1.xdivider1", "x2.xdivider1", "x1.xload_p"]
    reversed_log = "\n".join(reversed(SUPPLY_LOG.splitlines()))
    assert measure.largest_paths(measure.supply_currents(reversed_log, SUPPLY_PATHS)) == \
        measure.largest_paths(currents)


def test_supply_currents_add_up_by_block():
    blocks = measure.largest_paths(measure.supply_currents(SUPPLY_LOG, SUPPLY_PATHS), depth=1)
    assert blocks == [("xlevel", pytest.approx(1.5e-6)), ("x1", pytest.approx(6.3e-7)), ("x2", pytest.approx(6.0e-7))]


def test_supply_currents_refuse_missing_and_garbled_lines():
    with pytest.raises(MeasureError):
        measure.supply_currents(SUPPLY_LOG, SUPPLY_PATHS + ["x3.xdivider1"])
    with pytest.raises(MeasureError):
        measure.supply_currents(SUPPLY_LOG.replace("6.0e-07", "nan"), SUPPLY_PATHS)
    with pytest.raises(MeasureError):
        measure.supply_currents(SUPPLY_LOG.replace("6.0e-07", "6.0e-07 A"), SUPPLY_PATHS)
    with pytest.raises(MeasureError):
        measure.supply_currents(SUPPLY_LOG.replace("6.0e-07", ""), SUPPLY_PATHS)
    with pytest.raises(MeasureError):
        measure.supply_currents(SUPPLY_LOG + "supply x1.xdivider1 6.1e-07\n", SUPPLY_PATHS)
    with pytest.raises(MeasureError):
        measure.largest_paths({})


PROBE_NETLIST = """.subckt cdta_input in out gate drive level bias_p vdd vss
xcommon_gate out gate in in sky130_fd_pr__pfet_01v8 w=10 l=0.18
.ends cdta_input
.subckt cdta p n z xp xn ig ii vdd vss
xinput_p p z drive_p drive_p level bias_p vdd vss cdta_input
xinput_n n mirror drive_n
+ drive_n level bias_p vdd vss cdta_input
xmirror_in mirror_source mirror vss vss sky130_fd_pr__nfet_01v8 w=14 l=1
.ends cdta
.subckt cdta_l1 p n z xp xn ig ii vdd vss
xinput_p_common_gate z drive_p p p sky130_fd_pr__pfet_01v8 w=10 l=0.18
.ends cdta_l1
"""
PROBE_TOP = """.subckt midlad iin vdd vss
x1 iin n1 z1 xp1 xn1 ig1 ii1 vdd vss cdta
x2 p2 n2 z2 xp2 xn2 ig2 ii2 vdd vss cdta_l1
x3 p3 n3 z3 xp3 xn3 ig3 ii3
+ vdd vss cdta
xlevel a b test_level
.ends midlad
x9 p9 n9 z9 xp9 xn9 ig9 ii9 vdd vss cdta
"""


def test_input_probes_break_both_inputs_of_the_unit():
    probed, sides = measure.input_probes(PROBE_NETLIST)
    assert sides == ["p", "n"]
    lines = probed.splitlines()
    for side, head in (("p", "xinput_p p z"), ("n", "xinput_n n mirror")):
        assert "%s gate_%s drive_%s level bias_p vdd vss cdta_input" % (head, side, side) in lines
        assert "vinj_%s gate_%s drive_%s dc 0 ac 0" % (side, side, side) in lines
        assert "iinj_%s 0 gate_%s dc 0 ac 0" % (side, side) in lines
    assert "xinput_p_common_gate z drive_p p p sky130_fd_pr__pfet_01v8 w=10 l=0.18" in lines
    assert len(lines) == len(PROBE_NETLIST.splitlines()) - 1 + 4


def test_input_probes_refuse_other_netlists():
    broken = (PROBE_NETLIST.replace("xinput_n n mirror drive_n\n+ drive_n", "xinput_n n mirror gate_n drive_n"),
              PROBE_NETLIST.replace("xinput_p p z drive_p drive_p level bias_p vdd vss cdta_input\n", ""),
              PROBE_NETLIST.replace("xinput_p p z drive_p drive_p", "xinput_q p z drive_q drive_q"),
              PROBE_NETLIST.replace("xinput_n n mirror drive_n", "xinput_p n mirror drive_p"),
              PROBE_NETLIST.replace(".subckt cdta p", ".subckt cdta_x p"),
              PROBE_NETLIST.replace("in out gate drive", "in out g d"),
              PROBE_NETLIST.replace("bias_p vdd vss cdta_input\nxinput_n", "bias_p vdd vss extra cdta_input\nxinput_n"),
              "")
    for text in broken:
        with pytest.raises(MeasureError):
            measure.input_probes(text)


def test_instances_of_the_units_in_the_top_level():
    assert measure.instances(PROBE_TOP, "midlad", "cdta") == ["x1", "x3"]
    assert measure.instances(PROBE_TOP, "midlad", "cdta_l1") == ["x2"]
    with pytest.raises(MeasureError):
        measure.instances(PROBE_TOP, "midlad", "cdta_l3")
    with pytest.raises(MeasureError):
        measure.instances(PROBE_TOP, "chip", "cdta")
