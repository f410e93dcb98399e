#------------------------------------------------------------------------------
# waves.py  waveform readers and edge measurements for benches
#------------------------------------------------------------------------------
"""Small readers for ngspice output: VCD of digital nodes, wrdata tables,
binary raw files, edge times and frequency by straight-line fit."""

import math
import struct


class WaveError(Exception):
    pass


# ---- VCD of XSPICE event nodes

def read_vcd(path):
    """Return {name: [(time_s, value_char), ...]} for every 1-bit wire."""
    try:
        text = open(path).read()
    except OSError as error:
        raise WaveError(f"no VCD at {path}: {error}")
    if "$enddefinitions" not in text:
        raise WaveError(f"{path} has no $enddefinitions")
    header, body = text.split("$enddefinitions", 1)
    scale = None
    codes = {}
    words = header.split()
    index = 0
    while index < len(words):
        word = words[index]
        if word == "$timescale":
            end = words.index("$end", index)
            scale = _timescale("".join(words[index + 1:end]))
            index = end
        elif word == "$var":
            # identifier codes are printable characters, '$' among them
            fields = words[index + 1:index + 6]
            if len(fields) < 5 or fields[4] != "$end" or fields[1] != "1":
                raise WaveError(f"unexpected VCD variable: {' '.join(fields)}")
            codes[fields[2]] = fields[3]
            index += 5
        index += 1
    if scale is None:
        raise WaveError(f"{path} has no timescale")
    if not codes:
        raise WaveError(f"{path} declares no variables")
    changes = {name: [] for name in codes.values()}
    now = None
    for line in body.splitlines():
        line = line.strip()
        if not line or line.startswith("$") or line == "end":
            continue
        if line[0] == "#":
            try:
                now = int(line[1:]) * scale
            except ValueError:
                raise WaveError(f"bad time line in {path}: {line}")
            continue
        value, code = line[0], line[1:]
        if value not in "01xXzZuU" or code not in codes:
            raise WaveError(f"unparsed VCD line in {path}: {line}")
        changes[codes[code]].append((0.0 if now is None else now, value.lower()))
    return changes


def _timescale(text):
    text = text.replace(" ", "")
    units = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
    for unit in ("fs", "ps", "ns", "us", "ms", "s"):
        if text.endswith(unit):
            number = text[: -len(unit)] or "1"
            return float(number) * units[unit]
    raise WaveError(f"unknown timescale {text!r}")


def value_at(changes, time):
    """Value of one wire just before `time` ('0', '1' or 'x')."""
    value = "x"
    for when, new in changes:
        if when >= time:
            break
        value = new
    return value


def bus_at(wires, names, time):
    """Unsigned integer of a bus (names MSB first) just before `time`."""
    number = 0
    for name in names:
        bit = value_at(wires[name], time)
        if bit not in "01":
            raise WaveError(f"{name} is {bit} at {time:.4g} s")
        number = number * 2 + int(bit)
    return number


def rising_times(changes):
    return [when for (when, value), (_, before) in zip(changes[1:], changes[:-1])
            if value == "1" and before == "0"]


# ---- analog tables (ngspice wrdata)

def read_table(path, columns=2):
    """Rows of floats from an ngspice wrdata file."""
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise WaveError(f"no table at {path}: {error}")
    with handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise WaveError(f"unparsed line in {path}: {line.strip()}")
            if len(values) < columns:
                raise WaveError(f"short line in {path}: {line.strip()}")
            rows.append(values)
    if not rows:
        raise WaveError(f"{path} is empty")
    return rows


def crossings(times, values, level, rising=True):
    """Linearly interpolated times where the signal crosses `level`."""
    if len(times) != len(values) or len(times) < 2:
        raise WaveError("crossings need two equal-length series")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def fitted_frequency(edges):
    """Frequency from a least-squares straight line through edge times."""
    count = len(edges)
    if count < 3:
        raise WaveError(f"only {count} edges to fit")
    mean_index = (count - 1) / 2
    mean_time = sum(edges) / count
    numerator = sum((index - mean_index) * (time - mean_time) for index, time in enumerate(edges))
    denominator = sum((index - mean_index) ** 2 for index in range(count))
    period = numerator / denominator
    if not period > 0 or math.isnan(period):
        raise WaveError("edge times do not increase")
    return 1.0 / period


def edges_between(edges, start, stop):
    """Edge times within [start, stop)."""
    if not stop > start:
        raise WaveError(f"empty window {start:.4g} to {stop:.4g} s")
    return [time for time in edges if start <= time < stop]


# ---- binary raw files (ngspice write)

def read_raw_last(path):
    """{vector name: value} at the last point of a real binary raw file.

    Node voltages are keyed by the bare node name, so v(xa.ph0) and xa.ph0
    both come back as xa.ph0."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise WaveError(f"no raw file at {path}: {error}")
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise WaveError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    reading = False
    for line in header:
        if reading:
            words = line.split()
            if len(words) < 3:
                raise WaveError(f"unparsed variable line in {path}: {line}")
            names.append(words[1])
            continue
        if line.startswith("Variables:"):
            reading = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise WaveError(f"{path} holds complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise WaveError(f"{path} gives no variable or point count")
    if count != len(names) or count == 0 or points == 0:
        raise WaveError(f"{path} lists {len(names)} of {count} variables and {points} points")
    body = data[marker + len(b"Binary:\n"):]
    row = 8 * count
    if len(body) != row * points:
        raise WaveError(f"{path} holds {len(body)} data bytes, expected {row * points}")
    values = struct.unpack(f"<{count}d", body[-row:])
    last = {}
    for name, value in zip(names, values):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        last[name] = value
    return last
