"""Shared parts of the Midlad command benches: the fixture around the chip, the tester's trim search, ngspice runs.

Every read of the trim search is a run of its own, because the controller's d_cosim instance does not
answer its inputs in a second analysis of one ngspice process. All runs of a bench share one netlist, so a
mismatch sample (the seed in the header) gets the same draw in each. Within a run, sources are changed with
alter and never by reset, because every reset re-expands the kit's models (about 18 s for the whole chip).

A corner's chip is trimmed once in a signoff run: the first bench to reach it finds its operating point and runs
the search, and the benches after it take both from the run's chip_trim folder (trim)."""

import fcntl
import hashlib
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import measure  # noqa: E402

G0 = 650e-6
G_AIM = 1.01 * G0


def ladder_scale():
    """The scale of the drawn ladder's capacitors against the synthesised ones, from circuit/midlad.spice."""
    with open(os.path.join(ROOT, "circuit", "midlad.spice")) as handle:
        found = re.search(r"^\.param ladder_scale = ([0-9.]+)$", handle.read(), re.M)
    if not found:
        raise RuntimeError("circuit/midlad.spice: no .param ladder_scale line")
    return float(found.group(1))


# the prototype's -3 dB edge at g0 (circuit/ladder_synth.py) on the drawn capacitors
EDGE_PROTOTYPE = 5.940e6 / ladder_scale()
A_Z = 0.70
FORCE_STEP = 0.06
# the p-input and x level of the cdta as a ratio of the supply: the input's source impedance returns there, since
# the preceding stage's output rests at the p level
X_LEVEL_RATIO = 0.85
# the tester holds tpad at the supply, above the pad bus that the chip regulates
TESTER_RATIO = 1.0

# serial timing of the tester: sclk 10 MHz, 1 us wait after each frame
SCLK_PERIOD = 100e-9
EDGE = 1e-9
T_START = 0.3e-6
T_SETTLE = 1.0e-6
T_WINDOW = 0.3e-6


class BenchError(RuntimeError):
    pass


def environment():
    env = {}
    for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        value = os.environ.get(key)
        if not value:
            raise BenchError("%s is not set" % key)
        env[key] = value
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["temp"] = float(env["SIGNOFF_TEMP"])
    return env


def frame_bits(state, mode):
    return [(state >> 2) & 1, (state >> 1) & 1, state & 1, (mode >> 1) & 1, mode & 1]


def serial_pwl(frames, end):
    """PWL points (time, logic level) for test_en, sclk and sdata carrying frames = [(start, state, mode)]."""
    en = [(0.0, 0)]
    clock = [(0.0, 0)]
    data = [(0.0, 0)]
    for start, state, mode in frames:
        if en[-1][1] == 0:
            en += [(start - 50e-9, 0), (start - 50e-9 + EDGE, 1)]
        for k, bit in enumerate(frame_bits(state, mode)):
            t = start + k * SCLK_PERIOD
            if data[-1][1] != bit:
                data += [(t, data[-1][1]), (t + EDGE, bit)]
            rise = t + SCLK_PERIOD / 2
            clock += [(rise, 0), (rise + EDGE, 1), (rise + SCLK_PERIOD / 2 - EDGE, 1), (rise + SCLK_PERIOD / 2, 0)]
    if end is not None:
        en += [(end, 1), (end + EDGE, 0)]
    return en, clock, data


def pwl_values(points, high):
    """Flat time-value list of a PWL with logic 1 at the level high."""
    cleaned = []
    for t, level in points:
        if cleaned and t <= cleaned[-1][0]:
            t = cleaned[-1][0] + 1e-12
        cleaned.append((t, level))
    return " ".join("%.12g %.6g" % (t, high if level else 0.0) for t, level in cleaned)


def read_schedule():
    """Frame times of one g read: force low, then force high, each followed by its wait."""
    first = T_START
    second = first + 5 * SCLK_PERIOD + T_SETTLE
    end = second + 5 * SCLK_PERIOD + T_SETTLE
    return [(first, 4, 1), (second, 4, 2)], end


def fixture(env, extra=""):
    """The chip, its sources with their impedances, and the ADC's sampling network on vout, all idle.

    The trim pins, test pins, input, power-down and ADC clock are changed by the control lines below."""
    return "\n".join([
        ".option noinit",
        ".include %s/circuit/midlad.spice" % ROOT,
        ".include %s/bench/adc_model.spice" % ROOT,
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "xdut iin iref pd trim0 trim1 trim2 trim3 test_en sclk sdata tpad vout vdd vss midlad",
        "* video current from the preceding stage, 200 kOhm and 0.3 pF source, its resistance returned to the p level",
        "iin vss iin dc 0 ac 1 sin(0 0 2meg)",
        "vsrc src_rest 0 {%.4f*vdd}" % X_LEVEL_RATIO,
        "rsrc iin src_rest 200k",
        "csrc iin vss 0.3p",
        "* 10 uA reference from a bench pmos mirror on its own supply, so it has a compliance",
        "vrefs vddr 0 {vdd}",
        "irefb refg 0 10u",
        "xrefd refg refg vddr vddr sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xrefm iref refg vddr vddr sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "* static pins through 1 kOhm",
        "vtrim0 tp0 0 0", "rtrim0 tp0 trim0 1k",
        "vtrim1 tp1 0 0", "rtrim1 tp1 trim1 1k",
        "vtrim2 tp2 0 0", "rtrim2 tp2 trim2 1k",
        "vtrim3 tp3 0 0", "rtrim3 tp3 trim3 1k",
        "vpd pdp 0 pwl(%s)" % pwl_values(pd_points(0.5, 0.6), 0.0), "rpd pdp pd 1k",
        "* tester: serial pins through 1 kOhm, tpad held through 100 Ohm",
        "vtp tpx 0 {%.4f*vdd}" % TESTER_RATIO, "rtp tpad tpx 100",
 ] + ["%s %s 0 pwl(%s)" % (name, node, pwl_values(points, 0.0)) for name, node, points in
           zip(("ven", "vsclk", "vsdata"), ("enp", "sclkp", "sdatap"), serial_pwl(*read_schedule()))] + [
        "ren enp test_en 1k",
        "rsclk sclkp sclk 1k",
        "rsdata sdatap sdata 1k",
        "* adc sampling clock through 100 Ohm, held on until clocked",
        "vclk clkp 0 pulse({vdd} {vdd} 5n 0.5n 0.5n 18.0n 37.037n)", "rclk clkp clk 100",
        "* the adc's own supply, kept out of the chip's supply current",
        "vadc vdda 0 {vdd}",
        "xadc vout clk vdda vss adc_model",
        extra])


def code_lines(env, variable):
    """Drive the trim pins with the code held in shell variable variable."""
    lines = []
    for bit in range(4):
        lines += ["let tmp = %.6g*(floor($%s/%d) - 2*floor($%s/%d))" % (env["vdd"], variable, 2 ** bit, variable,
                                                                      2 ** (bit + 1)),
                  "alter vtrim%d dc = $&tmp" % bit]
    return lines


def test_pins_lines(env, active=True):
    """Load the tester's read frames on the serial pins, or hold the pins low.

    The idle waveform keeps the frames' time points at zero, because alter keeps the number of points
    that a PWL source was given first."""
    frames, end = read_schedule()
    waves = zip(("ven", "vsclk", "vsdata"), serial_pwl(frames, end))
    high = env["vdd"] if active else 0.0
    return ["alter @%s[pwl] = [ %s ]" % (name, pwl_values(points, high)) for name, points in waves]


def pd_points(high, low):
    """Power-down pin high from time high to time low, six points as the source was first given."""
    return [(0.0, 0), (high, 0), (high + 1e-9, 1), (low, 1), (low + 1e-9, 0), (1.0, 0)]


def pd_lines(env, high, low):
    return ["alter @vpd[pwl] = [ %s ]" % pwl_values(pd_points(high, low), env["vdd"])]


def input_lines(amplitude, freq):
    return ["alter @iin[sin] = [ 0 %.6g %.6g ]" % (amplitude, freq)]


def clock_lines(env, running):
    vdd = env["vdd"]
    low = 0.0 if running else vdd
    return ["alter @vclk[pulse] = [ %.6g %.6g 5n 0.5n 0.5n 18.0n 37.037n ]" % (low, vdd)]


def read_lines(env, code, temp):
    """One g read with the trim code and temperature given: force low, then force high."""
    frames, end = read_schedule()
    lines = ["option temp=%g" % temp] + kept_lines(env, code) + test_pins_lines(env, True)
    lines += [
        "tran 2n %.9g 0 10n" % (end + 0.05e-6),
        "meas tran ilo avg i(vtp) from=%.9g to=%.9g" % (frames[1][0] - T_WINDOW, frames[1][0] - 20e-9),
        "meas tran ihi avg i(vtp) from=%.9g to=%.9g" % (end - T_WINDOW, end - 20e-9),
        "meas tran zlo avg v(xdut.z4) from=%.9g to=%.9g" % (frames[1][0] - T_WINDOW, frames[1][0] - 20e-9),
        "meas tran zhi avg v(xdut.z4) from=%.9g to=%.9g" % (end - T_WINDOW, end - 20e-9),
        "echo \"read code $code ilo $&ilo ihi $&ihi zlo $&zlo zhi $&zhi\"",
        "destroy all",
    ]
    return lines + test_pins_lines(env, False)


def parse_read(log_text, vdd):
    """The (code, g) of the one read line that a run printed, g from the pad currents at the two forced levels."""
    number = r"([-+\d.eE]+)"
    found = re.findall(r"^read code %s ilo %s ihi %s zlo %s zhi %s\s*$" % ((number,) * 5), log_text, re.M)
    if len(found) != 1:
        raise BenchError("read: expected one read line in the log, found %d" % len(found))
    values = [float(v) for v in found[0]]
    if not all(math.isfinite(v) for v in values):
        raise BenchError("read: a value is not finite: %r" % (values,))
    force_low = (A_Z - FORCE_STEP / 2) * vdd
    force_high = (A_Z + FORCE_STEP / 2) * vdd
    return int(round(values[0])), measure.read_g(values[1], values[2], force_low, force_high)


def run_read(env, name, body, code, temp, nodeset=None):
    log = run_ngspice(env, name, body, "\n".join(read_lines(env, code, temp)), nodeset, klu=True)
    read_code, g = parse_read(log, env["vdd"])
    if read_code != code:
        raise BenchError("read: asked for code %d, the log shows %d" % (code, read_code))
    return g


def shared_store(env):
    """The folder that the runs of one signoff run share, beside the benches' folders: a corner's trim and its
    operating point are found there once and taken by every bench that simulates the same chip."""
    return os.path.normpath(os.path.join(env["SIGNOFF_DIR"], os.pardir, os.pardir, "chip_trim"))


def chip_key(env, body):
    """A hash of everything that a read of the chip depends on: the header (corner, seed, mismatch), the cells'
    netlist without its comment lines, which name the bench, the deck's body, the files that the body includes, the
    controller's library and the bench code that writes and reads the reads."""
    digest = hashlib.sha256()
    digest.update(open(env["SIGNOFF_HEADER"], "rb").read())
    cells = [line for line in open(env["SIGNOFF_NETLIST"]).read().splitlines() if not line.startswith("*")]
    digest.update("\n".join(cells).encode())
    digest.update(body.encode())
    for name in SHARED_INPUTS:
        path = os.path.join(ROOT, name)
        if not os.path.isfile(path):
            raise BenchError("%s is missing" % path)
        digest.update(name.encode())
        digest.update(open(path, "rb").read())
    return digest.hexdigest()[:20]


SHARED_INPUTS = ("circuit/midlad.spice", "circuit/ladder_values.spice", "circuit/test_ctrl_cosim.inc",
                 "bench/adc_model.spice", "build/rtl/test_ctrl_cosim.so", "bench/midlad_bench.py", "bench/measure.py")


def operating_point(env, name, body, nodeset):
    """The chip's operating point at code 7 and 27 C, written as .nodeset lines.

    The whole chip fails gmin and source stepping, and ngspice's transient op then takes about half of a read's
    analysis time. From these nodesets a later run's direct Newton iteration converges at once; the 40 us transient
    op stays behind it as the fallback."""
    nodes = os.path.join(env["SIGNOFF_DIR"], name + "_nodes.txt")
    control = ["option temp=27", "set code = 7"] + code_lines(env, "code") + [
        "op", "print all > %s" % os.path.basename(nodes)]
    run_ngspice(env, name, body, "\n".join(control), klu=True)
    try:
        text = open(nodes).read()
    except OSError as error:
        raise BenchError("the operating point wrote no node voltages: %s" % error)
    lines = nodeset_lines(text, nodes)
    with open(nodeset + ".part", "w") as out:
        out.write("* operating point of the chip at code 7 and 27 C, from run %s\n" % name)
        out.write("\n".join(lines) + "\n")
    os.replace(nodeset + ".part", nodeset)


# the trim pins and the bias blocks, whose levels follow the code: held at code 7's levels, they stopped the direct
# Newton iteration at code 10 (ss_cold), while the rest of the chip converges from code 7's levels at any code
CODE_NODES = re.compile(r"^(tp\d|trim\d|xdut\.xbias\..*|xisob\..*)$")


def nodeset_lines(text, source):
    """.nodeset lines from the output of print all after an op; every line must parse."""
    lines = []
    for line in text.splitlines():
        found = re.match(r"^\s*(\S+)\s*=\s*([-+\d.eE]+|nan|inf)\s*$", line, re.I)
        if not found:
            if line.strip():
                raise BenchError("%s: unparsed line %r" % (source, line))
            continue
        node, value = found.groups()
        # branch currents and device-internal vectors carry a '#'; every other vector of an op is a node voltage
        if "#" in node or CODE_NODES.match(node):
            continue
        if not math.isfinite(float(value)):
            raise BenchError("%s: node %s is %s" % (source, node, value))
        lines.append(".nodeset v(%s)=%s" % (node, value))
    if len(lines) < 100:
        raise BenchError("%s: only %d node voltages" % (source, len(lines)))
    return lines


def search(env, name, body, nodeset):
    """The tester's read-step-read search at 27 C: read at code 7, go to the code that the read implies on the
    nominal trim line, step once more toward the aim, and keep the code whose read lies nearest the aim."""
    reads = []
    code = 7
    reads.append((code, run_read(env, "%s_read_a" % name, body, code, 27, nodeset)))
    code = measure.trim_step(reads[-1][1], code, G_AIM)
    if code == 7:
        code = 6 if reads[-1][1] > G_AIM else 8
    reads.append((code, run_read(env, "%s_read_b" % name, body, code, 27, nodeset)))
    code = code - 1 if reads[-1][1] > G_AIM else code + 1
    code = min(max(code, 0), 15)
    if code not in dict(reads):
        reads.append((code, run_read(env, "%s_read_c" % name, body, code, 27, nodeset)))
    return reads


def trim(env, name, body):
    """The kept code, its read, all reads and the chip's nodeset file, for the chip of this deck body at this corner.

    The first bench of a signoff run to reach a corner's chip finds its operating point and runs the search; every
    other bench with the same chip (chip_key) waits on the lock and takes both. The record in the bench's folder
    names the run that measured them."""
    store = shared_store(env)
    os.makedirs(store, exist_ok=True)
    entry = os.path.join(store, chip_key(env, body))
    record = entry + ".trim"
    nodeset = entry + ".nodeset.spice"
    with open(entry + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.isfile(record) and os.path.isfile(nodeset):
            reads, origin = read_trim_record(record)
        else:
            operating_point(env, "%s_op" % name, body, nodeset)
            reads = search(env, name, body, nodeset)
            origin = os.path.relpath(env["SIGNOFF_DIR"], os.path.dirname(store))
            with open(record + ".part", "w") as out:
                out.write("".join("code %d g %.12e\n" % item for item in reads) + "run %s\n" % origin)
            os.replace(record + ".part", record)
            # the benches that take the record read it back, so this one does too
            reads, origin = read_trim_record(record)
    kept = measure.nearest_code(reads, G_AIM)
    with open(os.path.join(env["SIGNOFF_DIR"], "%s_trim.txt" % name), "w") as out:
        out.write("".join("code %d g %.6e\n" % item for item in reads) + "kept %d\n" % kept)
        out.write("reads and operating point from run %s\n" % origin)
    return kept, dict(reads)[kept], reads, nodeset


def read_trim_record(path):
    reads, origin = [], None
    for line in open(path).read().splitlines():
        found = re.match(r"^code (\d+) g ([-+\d.eE]+)$", line)
        if found:
            reads.append((int(found.group(1)), float(found.group(2))))
        elif line.startswith("run "):
            origin = line[4:]
        else:
            raise BenchError("%s: unparsed line %r" % (path, line))
    if not reads or origin is None:
        raise BenchError("%s holds no reads or no run" % path)
    return reads, origin


def kept_lines(env, code):
    return ["set code = %d" % code] + code_lines(env, "code")


def run_ngspice(env, name, deck_body, control, nodeset=None, klu=False):
    """Run one deck in the bench's folder and return its log.

    klu picks ngspice's KLU solver, for the chip's transient and ac runs. Against the default solver, a read ran
    35 % faster, the thd case 12 % faster and a sample's ac sweeps 40 % faster, with figures within the solver's
    tolerance. The power bench's split netlist and the stability deck ran slower with KLU (design notes, Run time of
    CI on the machine that runs it)."""
    folder = env["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)
    lines = ["%s deck" % name, ".include %s" % env["SIGNOFF_HEADER"], ".include %s" % env["SIGNOFF_NETLIST"],
             ".include test_ctrl_cosim.inc", deck_body]
    if nodeset is not None:
        lines.append(".include %s" % nodeset)
    # the whole chip's operating point can fail gmin and source stepping, and ngspice's transient op then runs
    # 10 us by default, which leaves the 1.9 us reference nodes of the units a few mV short; 40 us settles them
    lines += [".control", "set num_threads=1", "set ngbehavior=hsa", "optran 1 1 1 100n 40u 0"]
    if klu:
        lines.append("option klu")
    lines += [control, ".endc", ".end"]
    # the controller's cosimulation model names the project root, which a deck written here must fill in;
    # ngspice lowers the case of the line, so the library is linked into the run folder by a lower-case name
    library = os.path.join(ROOT, "build", "rtl", "test_ctrl_cosim.so")
    if not os.path.isfile(library):
        raise BenchError("%s is missing: run make rtl" % library)
    link = os.path.join(folder, "test_ctrl_cosim.so")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(library, link)
    binding = open(os.path.join(ROOT, "circuit", "test_ctrl_cosim.inc")).read()
    binding = binding.replace("$ROOT/build/rtl/test_ctrl_cosim.so", "./test_ctrl_cosim.so")
    with open(os.path.join(folder, "test_ctrl_cosim.inc"), "w") as out:
        out.write(binding)
    return run_deck(env, name, "\n".join(lines) + "\n")


def run_deck(env, name, text):
    """Write a whole deck in the bench's folder, run it there and return its log."""
    folder = env["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as out:
        out.write(text)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                env=dict(os.environ, ROOT=ROOT))
    text = open(log).read()
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", text, re.M):
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError("ngspice %s failed (exit %d):\n%s" % (name, result.returncode, tail))
    return text


def echoed(log_text, name):
    match = re.findall(r"^%s = ([-+\d.eE]+)\s*$" % re.escape(name), log_text, re.M)
    if not match:
        raise BenchError("%s was not printed by the run" % name)
    return float(match[-1])


def mismatch_sample(env):
    """True in a run of the fixed-seed mismatch set: its header switches the kit's mismatch on."""
    header = open(env["SIGNOFF_HEADER"]).read()
    found = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*([01])\s*$", header, re.M)
    if not found:
        raise BenchError("the header sets no MC_MM_SWITCH")
    return found.group(1) == "1"


def mim_ratio(env):
    """C_corner / C_nom of a large cap_mim_m3_1 plate, from the kit parameter file that the header loads."""
    header = open(env["SIGNOFF_HEADER"]).read()
    found = re.search(r"^\.include\s+(\S*parameters_cap_\w+\.spice)", header, re.M)
    if not found:
        raise BenchError("the header names no MIM parameter file")
    text = open(found.group(1)).read()
    values = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        hit = re.search(r"\.param\s+%s\s*=\s*\{([-\d.e+]+)\+corner_factor\*([-\d.e+]+)\}" % key, text)
        if not hit:
            raise BenchError("%s not found in %s" % (key, found.group(1)))
        values[key] = (float(hit.group(1)), float(hit.group(1)) + float(hit.group(2)))
    side = 100.0
    nominal = values["sw_cap_mim_ca"][0] * (side + values["sw_cap_mim_dw"][0] * 1e6) ** 2
    corner = values["sw_cap_mim_ca"][1] * (side + values["sw_cap_mim_dw"][1] * 1e6) ** 2
    return corner / nominal


def read_wrdata(path, columns):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError("cannot read %s: %s" % (path, error))
    if data.ndim != 2 or data.shape[1] < columns:
        raise BenchError("%s has %s columns, expected %d" % (path, data.shape, columns))
    return data


def figure(name, value, unit_digits=6):
    if value is None or not math.isfinite(value):
        raise BenchError("figure %s is not finite" % name)
    print("%s = %.*g" % (name, unit_digits, value))
