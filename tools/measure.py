import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """Missing, empty, garbled or non-finite input, or too little of it to measure."""


def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} holds something that is not a number") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be a flat list of numbers")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is {number}")
    return number


def _waveform(time, value):
    time, value = _vector(time, "time"), _vector(value, "the signal")
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} points and the signal {value.size}")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, value


# crossings and frequency

def crossings(time, value, level, edge="rise"):
    """Times at which the signal passes the level, linearly interpolated."""
    time, value = _waveform(time, value)
    level = _number(level, "the level")
    if edge == "rise":
        found = (value[:-1] < level) & (value[1:] >= level)
    elif edge == "fall":
        found = (value[:-1] > level) & (value[1:] <= level)
    else:
        raise MeasureError(f"edge is 'rise' or 'fall', not {edge!r}")
    index = np.nonzero(found)[0]
    before, after = value[index], value[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def periods(time, value, level, edge="rise", start=None):
    """Periods between successive crossings at or after start."""
    found = crossings(time, value, level, edge)
    if start is not None:
        found = found[found >= _number(start, "the start time")]
    if found.size < 2:
        raise MeasureError(f"{found.size} {edge} crossing(s) of {level:g}, so not one whole period")
    return np.diff(found)


def frequency(time, value, level, edge="rise", start=None, count=6):
    """Frequency over at most count periods from the first crossing at or after start."""
    if int(count) < 1:
        raise MeasureError("at least one period must be counted")
    found = crossings(time, value, level, edge)
    if start is not None:
        found = found[found >= _number(start, "the start time")]
    if found.size < 2:
        raise MeasureError(f"{found.size} {edge} crossing(s) of {level:g}, so not one whole period")
    used = min(int(count), found.size - 1)
    return used / (found[used] - found[0])


# temperature and supply

def box_drift(temperatures, frequencies, nominal=None, reference=27.0):
    """Box-method drift in ppm/C: (fmax - fmin) / f(reference) / temperature span.

    Without a nominal frequency, f(reference) is interpolated from the points.
    """
    temperatures, frequencies = _vector(temperatures, "temperatures"), _vector(frequencies, "frequencies")
    if temperatures.size != frequencies.size:
        raise MeasureError(f"{temperatures.size} temperatures against {frequencies.size} frequencies")
    if np.any(frequencies <= 0):
        raise MeasureError("a frequency is zero or negative")
    if np.unique(temperatures).size != temperatures.size or temperatures.size < 2:
        raise MeasureError("box drift needs at least two distinct temperatures")
    order = np.argsort(temperatures)
    temperatures, frequencies = temperatures[order], frequencies[order]
    if nominal is None:
        reference = _number(reference, "the reference temperature")
        if not temperatures[0] <= reference <= temperatures[-1]:
            raise MeasureError(f"{reference:g} C lies outside the measured {temperatures[0]:g} to {temperatures[-1]:g} C")
        nominal = np.interp(reference, temperatures, frequencies)
    nominal = _number(nominal, "the nominal frequency")
    if nominal <= 0:
        raise MeasureError("the nominal frequency is zero or negative")
    span = temperatures[-1] - temperatures[0]
    return (frequencies.max() - frequencies.min()) / nominal / span * 1e6


def supply_slope(low, nominal, high, volts_low=1.62, volts_high=1.98):
    """Supply sensitivity in %/V: |f(high) - f(low)| / f(nominal) / voltage span."""
    low, nominal, high = (_number(value, name) for value, name in
                          ((low, "f at the low supply"), (nominal, "f at the nominal supply"), (high, "f at the high supply")))
    if min(low, nominal, high) <= 0:
        raise MeasureError("a frequency is zero or negative")
    span = _number(volts_high, "the high supply") - _number(volts_low, "the low supply")
    if span <= 0:
        raise MeasureError("the high supply must lie above the low one")
    return abs(high - low) / nominal / span * 100


# resistor strings

def largest_step(resistances):
    """Largest step between neighbouring codes, in percent of the smaller of the two totals."""
    resistances = _vector(resistances, "the resistances")
    if resistances.size < 2:
        raise MeasureError("a step needs at least two resistances")
    if np.any(resistances <= 0):
        raise MeasureError("a resistance is zero or negative")
    steps = np.abs(np.diff(resistances)) / np.minimum(resistances[:-1], resistances[1:])
    return float(steps.max() * 100)


# ngspice output

_FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_ERROR = re.compile(r"^\s*(?:error\b|fatal\b)", re.I)
_SCALAR = re.compile(r"^\s*([A-Za-z_][^\s=]*)\s*=\s*(\S+)")


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path} is empty")
    return text


def _float(token, where):
    if re.fullmatch(r"[-+]?(nan|inf(inity)?)", token, re.I):
        raise MeasureError(f"{where}: {token!r} is not finite")
    if not re.fullmatch(_FLOAT, token):
        raise MeasureError(f"{where}: {token!r} is not a number")
    return float(token)


SCALE_ORDERS = ("rising", "monotonic", "any")


def parse_wrdata(text, names=None, order="rising"):
    """Columns of ngspice wrdata output as {name: array}, the scale under "time" and under its own name.

    Both layouts are read: a scale column before every vector, or one scale
    (wr_singlescale). Without a header line (wr_vecnames) the names must be given.
    The scale must rise strictly, or with order="monotonic" rise or fall strictly
    (a falling dc sweep), or with order="any" merely be finite.
    """
    if order not in SCALE_ORDERS:
        raise MeasureError(f"order is one of {', '.join(SCALE_ORDERS)}, not {order!r}")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError("the wrdata output is empty")
    header = lines[0].split()
    if re.fullmatch(_FLOAT, header[0]):
        header = None
    else:
        lines = lines[1:]
    rows = []
    for number, line in enumerate(lines, 2 if header else 1):
        rows.append([_float(token, f"wrdata line {number}") for token in line.split()])
    if not rows:
        raise MeasureError("the wrdata output has a header and no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError("the wrdata rows differ in length, so the output is cut or garbled")
    table = np.array(rows)

    if header is not None:
        if len(header) != width:
            raise MeasureError(f"the wrdata header names {len(header)} columns and the rows hold {width}")
        scales = [index for index, name in enumerate(header) if name == header[0]]
        if scales == [0]:
            columns = {name: table[:, index] for index, name in enumerate(header[1:], 1)}
        elif scales == list(range(0, width, 2)):
            columns = {name: table[:, index] for index, name in enumerate(header) if index % 2}
        else:
            raise MeasureError("the wrdata header is neither one scale nor a scale before each vector")
        vectors = header[1:] if scales == [0] else header[1::2]
        if len(set(vectors)) != len(vectors):
            raise MeasureError("the wrdata header repeats a vector name")
        if names is not None and (missing := [name for name in names if name not in columns]):
            raise MeasureError(f"the wrdata output lacks {', '.join(missing)}")
        scale = table[:, 0]
        paired = scales != [0]
    else:
        if names is None:
            raise MeasureError("the wrdata output has no header, so the vector names must be given")
        names = list(names)
        if width == 2 * len(names):
            columns, paired = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}, True
        elif width == len(names) + 1:
            if width % 2 == 0 and width > 2 and np.all(table[:, 0::2] == table[:, :1]):
                raise MeasureError(f"{width} wrdata columns look like a scale before each vector, not {len(names)} vectors")
            columns, paired = {name: table[:, index + 1] for index, name in enumerate(names)}, False
        else:
            raise MeasureError(f"{width} wrdata columns do not fit {len(names)} vectors")
        scale = table[:, 0]
    if paired and not np.all(table[:, 0::2] == scale[:, None]):
        raise MeasureError("the scale columns of the wrdata output disagree")
    steps = np.diff(scale)
    if order == "rising" and np.any(steps <= 0):
        raise MeasureError("the wrdata scale is not strictly increasing")
    if order == "monotonic" and not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the wrdata scale neither rises nor falls strictly")
    named = {header[0]: scale} if header is not None else {}
    return {**named, "time": scale, **columns}


def read_wrdata(path, names=None, order="rising"):
    return parse_wrdata(_read(path), names, order)


def parse_print(text, names=None):
    """Values printed by ngspice: "name = value" lines as floats, print tables as arrays.

    An error line, a value that is not a finite number, or a name asked for
    and missing raises MeasureError.
    """
    if not text.strip():
        raise MeasureError("the ngspice output is empty")
    found, bad, table, columns = {}, {}, {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if _ERROR.match(line):
            raise MeasureError(f"ngspice reported: {line.strip()}")
        words = line.split()
        if not words or line.startswith("\f") or set(line.strip()) == {"-"}:
            continue
        if words[0] == "Index":
            columns = words[1:]
            continue
        if columns is not None and re.fullmatch(r"\d+", words[0]):
            if len(words) != len(columns) + 1:
                raise MeasureError(f"line {number} holds {len(words) - 1} values under {len(columns)} columns")
            index = int(words[0])
            for name, token in zip(columns, words[1:]):
                table.setdefault(name, {}).setdefault(index, _float(token, f"line {number}"))
            continue
        if scalar := _SCALAR.match(line):
            name, token = scalar.groups()
            try:
                found[name] = _float(token, f"line {number}")
            except MeasureError as error:
                bad[name] = str(error)

    for name, points in table.items():
        if sorted(points) != list(range(len(points))):
            raise MeasureError(f"the printed table of {name} misses rows")
        found.setdefault(name, np.array([points[index] for index in range(len(points))]))
    asked = list(bad) if names is None else [name for name in names if name in bad]
    if asked:
        raise MeasureError(bad[asked[0]])
    if names is not None and (missing := [name for name in names if name not in found]):
        raise MeasureError(f"nothing was printed for {', '.join(missing)}")
    if not found:
        raise MeasureError("the ngspice output holds no printed value")
    return found


def read_print(path, names=None):
    return parse_print(_read(path), names)
