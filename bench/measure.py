"""Figures taken from simulated waveforms: band edge, passband, attenuation, stopband, THD, wake time, g read, trim
step, phase margin, noise by device group, supply current by device."""

import math
import re

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(x, y, name="waveform"):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape[: 1] or len(x) < 3:
        raise MeasureError("%s: need matching samples, got %s and %s" % (name, x.shape, y.shape))
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("%s: samples are not finite" % name)
    if np.any(np.diff(x) <= 0):
        raise MeasureError("%s: abscissa is not increasing" % name)
    return x, y


def db(values):
    return 20.0 * np.log10(np.abs(values))


def gain_at(freq, mag_db, f):
    freq, mag_db = _checked(freq, mag_db, "gain")
    if f < freq[0] or f > freq[-1]:
        raise MeasureError("gain: %g Hz lies outside the sweep" % f)
    return float(np.interp(math.log10(f), np.log10(freq), mag_db))


def band_edge(freq, mag_db, f_ref=100e3, drop_db=3.0):
    """First frequency above f_ref where the gain falls drop_db below its value at f_ref."""
    freq, mag_db = _checked(freq, mag_db, "edge")
    reference = gain_at(freq, mag_db, f_ref)
    level = reference - drop_db
    start = np.searchsorted(freq, f_ref)
    for i in range(max(start, 1), len(freq)):
        if mag_db[i] < level <= mag_db[i - 1]:
            x0, x1 = math.log10(freq[i - 1]), math.log10(freq[i])
            t = (mag_db[i - 1] - level) / (mag_db[i - 1] - mag_db[i])
            return 10 ** (x0 + t * (x1 - x0))
    raise MeasureError("edge: gain never falls %.1f dB below its %g Hz value" % (drop_db, f_ref))


def passband_deviation(freq, mag_db, f_ref=100e3, f_stop=5.0e6):
    """Largest deviation, either sign, from the gain at f_ref over f_ref to f_stop."""
    freq, mag_db = _checked(freq, mag_db, "passband")
    if f_stop > freq[-1] or f_ref < freq[0]:
        raise MeasureError("passband: sweep does not cover %g to %g Hz" % (f_ref, f_stop))
    reference = gain_at(freq, mag_db, f_ref)
    inside = (freq >= f_ref) & (freq <= f_stop)
    values = np.append(mag_db[inside], gain_at(freq, mag_db, f_stop)) - reference
    return float(np.max(np.abs(values)))


def attenuation(freq, mag_db, f, f_ref=100e3):
    """Loss at f against the gain at f_ref, positive when the gain is lower."""
    return gain_at(freq, mag_db, f_ref) - gain_at(freq, mag_db, f)


def stopband_minimum(freq, mag_db, f_low=8e6, f_high=100e6, f_ref=100e3):
    """Least attenuation against the gain at f_ref over f_low to f_high, the worst point of the stopband."""
    freq, mag_db = _checked(freq, mag_db, "stopband")
    if f_low < freq[0] or f_high > freq[-1]:
        raise MeasureError("stopband: sweep does not cover %g to %g Hz" % (f_low, f_high))
    inside = (freq >= f_low) & (freq <= f_high)
    gains = np.append(mag_db[inside], [gain_at(freq, mag_db, f_low), gain_at(freq, mag_db, f_high)])
    return gain_at(freq, mag_db, f_ref) - float(np.max(gains))


def joined_sweeps(*sweeps):
    """One sweep from several (freq, values) pieces in order, a point shared by two pieces kept once."""
    freq, values = [], []
    for piece_freq, piece_values in sweeps:
        piece_freq, piece_values = _checked(piece_freq, piece_values, "sweep")
        if freq and piece_freq[0] <= freq[-1][-1]:
            if not math.isclose(piece_freq[0], freq[-1][-1], rel_tol=1e-9):
                raise MeasureError("sweep: pieces overlap at %g Hz" % piece_freq[0])
            piece_freq, piece_values = piece_freq[1:], piece_values[1:]
        freq.append(piece_freq)
        values.append(piece_values)
    if not freq:
        raise MeasureError("sweep: no pieces")
    return np.concatenate(freq), np.concatenate(values)


def harmonic_lines(time, signal, f0, periods, count=9):
    """Complex peak amplitudes of f0 and its multiples up to count f0 (index 0 the fundamental), from the last whole
    periods of a transient resampled onto a uniform grid."""
    time, signal = _checked(time, signal, "harmonic lines")
    if periods < 1 or count < 1:
        raise MeasureError("harmonic lines: need at least one period and one harmonic")
    span = periods / f0
    if time[-1] - time[0] < span * 0.999:
        raise MeasureError("harmonic lines: record of %g s is shorter than %d periods" % (time[-1] - time[0], periods))
    points = 64 * periods
    if periods * count >= points // 2:
        raise MeasureError("harmonic lines: harmonic %d lies above the grid's Nyquist frequency" % count)
    grid = time[-1] - span + np.arange(points) * span / points
    samples = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(samples - np.mean(samples)) / points * 2
    return spectrum[periods * np.arange(1, count + 1)]


def thd(time, signal, f0, periods, harmonics=9, parts=False):
    """THD in percent of the fundamental, over harmonics 2 to harmonics. With parts, also a dict of each
    harmonic's level in percent of the fundamental, keyed by its order."""
    lines = np.abs(harmonic_lines(time, signal, f0, periods, harmonics))
    if not lines[0] > 0:
        raise MeasureError("thd: no fundamental")
    levels = {order: 100.0 * lines[order - 1] / lines[0] for order in range(2, harmonics + 1)}
    total = math.sqrt(sum(level * level for level in levels.values()))
    return (total, levels) if parts else total


def settle_time(time, signal, start, target, tolerance):
    """Time after start from which the signal stays within tolerance of target until the record ends."""
    time, signal = _checked(time, signal, "settle")
    if start < time[0] or start >= time[-1]:
        raise MeasureError("settle: start %g lies outside the record" % start)
    outside = np.abs(signal - target) > tolerance
    after = time >= start
    if outside[-1]:
        raise MeasureError("settle: the signal is still outside the band at the end of the record")
    late = np.nonzero(outside & after)[0]
    if len(late) == 0:
        return 0.0
    last = late[-1]
    # interpolate the crossing back into the band
    t0, t1 = time[last], time[last + 1]
    e0 = abs(signal[last] - target) - tolerance
    e1 = abs(signal[last + 1] - target) - tolerance
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return max(crossing - start, 0.0)


def read_g(i_low, i_high, v_low, v_high):
    """Transconductance from two forced levels and the pad currents read at them."""
    dv = v_high - v_low
    if dv <= 0:
        raise MeasureError("read: forced levels are not increasing")
    for value in (i_low, i_high):
        if value is None or not math.isfinite(value):
            raise MeasureError("read: a pad current is missing")
    return (i_high - i_low) / dv


def trim_step(g_read, code, g_target, code_min=0, code_max=15, slope=0.04, offset=0.70):
    """Code implied by a read at a known code, on the nominal line g = k (offset + slope code)."""
    if g_read <= 0 or not math.isfinite(g_read):
        raise MeasureError("trim: read g of %r is not positive" % g_read)
    scale = g_read / (offset + slope * code)
    wanted = (g_target / scale - offset) / slope
    return int(min(max(round(wanted), code_min), code_max))


def nearest_code(reads, g_target):
    """Of (code, g) reads, the code whose g lies nearest the target; ties go to the lower code."""
    if not reads:
        raise MeasureError("trim: no reads")
    return min(reads, key=lambda item: (abs(item[1] - g_target), item[0]))[0]


def loop_margin(freq, loop_gain, min_gain_db=20.0):
    """(phase margin in degrees, unity frequency, gain in dB at the first point) of the loop gain T(f) of a
    negative feedback loop.

    The margin is read at the first falling crossing of |T| = 1, interpolated on a log frequency scale, with the
    phase unwrapped from the first point. T must be a return ratio, near 0 degrees at the low end of the sweep."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop_gain.shape or len(freq) < 3:
        raise MeasureError("margin: need matching samples, got %s and %s" % (freq.shape, loop_gain.shape))
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("margin: samples are not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("margin: frequencies are not positive and increasing")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("margin: loop gain is zero at a point")
    low_db = 20.0 * math.log10(magnitude[0])
    if low_db < min_gain_db:
        raise MeasureError("margin: %.1f dB at %g Hz, under the %.0f dB needed" % (low_db, freq[0], min_gain_db))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) >= 90.0:
        raise MeasureError("margin: phase %.0f deg at %g Hz, not a negative feedback loop" % (phase[0], freq[0]))
    below = np.flatnonzero(magnitude <= 1.0)
    if not len(below):
        raise MeasureError("margin: loop gain never crosses unity")
    i = below[0]
    t = math.log(magnitude[i - 1]) / (math.log(magnitude[i - 1]) - math.log(magnitude[i]))
    unity = math.exp(math.log(freq[i - 1]) + t * (math.log(freq[i]) - math.log(freq[i - 1])))
    return float(180.0 + phase[i - 1] + t * (phase[i] - phase[i - 1])), unity, low_db


def worst(values, key=max):
    """The worst of several figures, refusing an empty or non-finite set."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError("worst: missing or non-finite figures")
    return key(values)


NOISE_SOURCES = re.compile(r"^onoise_total[._](\S+) = (\S+)\s*$", re.M)
UNIT_BLOCKS = ((re.compile(r"^x[1-7]$"), "cdta"), (re.compile(r"^xm[1-7]$"), "test_mux"),
               (re.compile(r"^xout$"), "iv_out"), (re.compile(r"^xbias$"), "bias"),
               (re.compile(r"^xlevel$"), "test_level"))
# elements inside the kit's device subcircuits: the bsim4 instance, and the head and body of a poly resistor
KIT_INTERNALS = re.compile(r"^(msky130_\w+|rhead|rbody)$")


def noise_group(device):
    """Block and device path of a noise source with the ladder state dropped, so that the seven units add up.

    m.xdut.x3.xinput_p.xsource.msky130_fd_pr__pfet_01v8 becomes cdta.xinput_p.xsource, and a bench element
    such as rsrc becomes bench.rsrc."""
    if not device or not re.match(r"^[\w.]+$", device):
        raise MeasureError("noise: cannot group %r" % device)
    if "." not in device:
        return "bench." + device
    parts = device.split(".")[1:]
    if parts and KIT_INTERNALS.match(parts[-1]):
        parts = parts[:-1]
    if not parts or not all(parts):
        raise MeasureError("noise: cannot group %r" % device)
    if parts[0] != "xdut":
        return "bench." + ".".join(parts)
    if len(parts) < 2:
        raise MeasureError("noise: cannot group %r" % device)
    block = parts[1]
    for pattern, name in UNIT_BLOCKS:
        if pattern.match(block):
            block = name
    return ".".join([block] + parts[2:])


def noise_contributors(log_text):
    """(group, V rms) of every device group from ngspice's per-device noise listing, largest first.

    A device's total is the entry that others extend with a source suffix (.id and .1overf of a MOSFET,
    _thermal of a resistor); the groups add in power."""
    entries = {}
    for line in log_text.splitlines():
        if not line.startswith(("onoise_total_", "onoise_total.")):
            continue
        found = NOISE_SOURCES.match(line)
        if not found:
            raise MeasureError("noise: cannot read %r" % line)
        name, text = found.groups()
        try:
            entries[name] = float(text)
        except ValueError:
            raise MeasureError("noise: %s reads %r" % (name, text))
    if not entries:
        raise MeasureError("noise: no per-device noise in the listing")
    extended = set()
    for name in entries:
        for separator in ("_", "."):
            head = name.rsplit(separator, 1)[0]
            if head != name and head in entries:
                extended.add(head)
    if not extended:
        raise MeasureError("noise: no device totals in the listing")
    groups = {}
    for name in sorted(extended):
        value = entries[name]
        if not math.isfinite(value) or value < 0:
            raise MeasureError("noise: %s is %r" % (name, value))
        key = noise_group(name)
        groups[key] = groups.get(key, 0.0) + value ** 2
    return sorted(((key, math.sqrt(power)) for key, power in groups.items()), key=lambda item: (-item[1], item[0]))


MARGIN_LINE = re.compile(r"^margin_(\w+)_(hi|lo)_mv = (\S+)\s*$")


def saturation_margins(log_text, devices):
    """(device, end, mV) of the smallest saturation margin among the named devices, from the cdta bench's
    margin_DEVICE_hi_mv and margin_DEVICE_lo_mv lines; each named device must give both ends."""
    found = {}
    for line in log_text.splitlines():
        if not line.startswith("margin_"):
            continue
        match = MARGIN_LINE.match(line)
        if not match:
            raise MeasureError("margin: cannot read %r" % line)
        device, end, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError("margin: %s at the %s end reads %r" % (device, end, text))
        if not math.isfinite(value) or abs(value) > 1e6:
            raise MeasureError("margin: %s at the %s end is %r" % (device, end, value))
        found[(device, end)] = value
    if not devices:
        raise MeasureError("margin: no devices named")
    missing = [(d, e) for d in devices for e in ("hi", "lo") if (d, e) not in found]
    if missing:
        raise MeasureError("margin: no figure for %s" % ", ".join("%s at the %s end" % item for item in missing))
    return min(((d, e, found[(d, e)]) for d in devices for e in ("hi", "lo")), key=lambda item: (item[2], item[0], item[1]))


KIT_DEVICE = "sky130_fd_pr__"


def _logical_lines(text):
    """Netlist lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def supply_split(text, supply="vdd"):
    """The netlist with a 0 V source between the supply and each kit device that touches it, and
    {subckt: [device]} of the devices so split.

    The source vsupply_DEVICE carries the device's whole supply current (drain or source and body), positive
    when drawn from the supply."""
    out = []
    devices = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if len(words) < 2 or current is not None:
                raise MeasureError("supply: cannot read %r" % line)
            current = words[1].lower()
            devices.setdefault(current, [])
        elif head == ".ends":
            current = None
        elif head.startswith("x") and current is not None:
            model = [k for k, word in enumerate(words) if word.lower().startswith(KIT_DEVICE)]
            if model:
                terminals = [supply_node(words[0]) if word.lower() == supply else word for word in words[1:model[0]]]
                if terminals != words[1:model[0]]:
                    out.append("vsupply_%s %s %s 0" % (head, supply, supply_node(words[0])))
                    devices[current].append(head)
                    line = " ".join([words[0]] + terminals + words[model[0]:])
        out.append(line)
    if current is not None:
        raise MeasureError("supply: subcircuit %s has no .ends" % current)
    if not any(devices.values()):
        raise MeasureError("supply: no device touches %s" % supply)
    return "\n".join(out) + "\n", devices


def supply_node(device):
    return "supply_%s" % device.lower()


def subcircuit_children(texts):
    """{subckt: [(instance, cell)]} of the subcircuit instances, kit devices left out, in the netlists texts."""
    children = {}
    for text in texts:
        current = None
        for line in _logical_lines(text):
            words = [word for word in line.split("$")[0].split() if "=" not in word]
            head = words[0].lower() if words else ""
            if head == ".subckt" and len(words) > 1:
                current = words[1].lower()
                children.setdefault(current, [])
            elif head == ".ends":
                current = None
            elif head.startswith("x") and current is not None and len(words) > 2:
                model = words[-1].lower()
                if not model.startswith(KIT_DEVICE):
                    children[current].append((head, model))
    return children


def supply_sources(texts, top, prefix, devices):
    """(path, source) of every split device below instance prefix of subckt top, with texts the netlists that
    define the subcircuits. path is the instance path (x3.xinput_p.xsource), source the ngspice name of its
    0 V source (v.xdut.x3.xinput_p.vsupply_xsource)."""
    children = subcircuit_children(texts)
    if top not in children:
        raise MeasureError("supply: subcircuit %s is not defined" % top)
    found = []

    def walk(name, path, depth):
        if depth > 20:
            raise MeasureError("supply: subcircuit %s nests too deep" % name)
        for device in devices.get(name, []):
            found.append((".".join(path[1:] + [device]), "v.%s.vsupply_%s" % (".".join(path), device)))
        for instance, child in children[name]:
            if child not in children:
                raise MeasureError("supply: %s in %s is not defined" % (child, name))
            walk(child, path + [instance], depth + 1)

    walk(top, [prefix], 0)
    if not found:
        raise MeasureError("supply: no split device below %s" % top)
    return found


SUPPLY_LINE = re.compile(r"^supply (\S+) (\S+)\s*$")


def supply_currents(log_text, paths):
    """{path: A} from the bench's "supply PATH VALUE" lines; every path must appear once with a finite value."""
    found = {}
    for line in log_text.splitlines():
        if not line.startswith("supply "):
            continue
        match = SUPPLY_LINE.match(line)
        if not match:
            raise MeasureError("supply: cannot read %r" % line)
        path, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError("supply: %s reads %r" % (path, text))
        if not math.isfinite(value) or path in found:
            raise MeasureError("supply: %s is %r or repeated" % (path, text))
        found[path] = value
    missing = [path for path in paths if path not in found]
    if missing:
        raise MeasureError("supply: no current for %s" % ", ".join(missing[:5]))
    return {path: found[path] for path in paths}


def largest_paths(currents, depth=None):
    """(group, A) largest first, the groups being the paths cut to their first depth parts, or whole."""
    if not currents:
        raise MeasureError("supply: no currents")
    groups = {}
    for path, value in currents.items():
        if not math.isfinite(value):
            raise MeasureError("supply: %s is %r" % (path, value))
        key = ".".join(path.split(".")[:depth]) if depth else path
        groups[key] = groups.get(key, 0.0) + value
    return sorted(groups.items(), key=lambda item: (-item[1], item[0]))


def instances(text, parent, cell):
    """Names of the instances of subcircuit cell inside subcircuit parent, in netlist order."""
    names = [name for name, child in subcircuit_children([text]).get(parent, []) if child == cell]
    if not names:
        raise MeasureError("instances: no %s in %s" % (cell, parent))
    return names


def input_probes(text, cell="cdta", inner="cdta_input"):
    """The netlist with the p and n inputs of subcircuit cell broken between gate and drive, and the sides found.

    Each input xinput_SIDE of cell ties its gate to drive_SIDE. The gate gets a node gate_SIDE of its own, with
    vinj_SIDE (0 V, plus on the gate) and iinj_SIDE (0 A into the gate) between the two nodes."""
    lines = _logical_lines(text)
    ports = None
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == inner:
            ports = [word.lower() for word in words[2:] if "=" not in word]
    if ports is None or "gate" not in ports or "drive" not in ports:
        raise MeasureError("probes: no subcircuit %s with gate and drive pins" % inner)
    gate, drive = ports.index("gate") + 1, ports.index("drive") + 1

    out = []
    sides = []
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            current = words[1].lower() if len(words) > 1 else None
        elif head == ".ends":
            current = None
        elif current == cell and head.startswith("x") and words[-1].lower() == inner:
            found = re.match(r"^xinput_([pn])$", head)
            side = found.group(1) if found else None
            if (side is None or side in sides or len(words) != len(ports) + 2
                    or words[gate].lower() != "drive_" + side or words[drive].lower() != "drive_" + side):
                raise MeasureError("probes: unexpected input %r in %s" % (line, cell))
            sides.append(side)
            words[gate] = "gate_" + side
            out += [" ".join(words),
                    "vinj_%s gate_%s drive_%s dc 0 ac 0" % (side, side, side),
                    "iinj_%s 0 gate_%s dc 0 ac 0" % (side, side)]
            continue
        out.append(line)
    if sorted(sides) != ["n", "p"]:
        raise MeasureError("probes: %s holds inputs %s, expected p and n" % (cell, sides or "none"))
    return "\n".join(out) + "\n", sides
