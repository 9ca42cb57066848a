# =============================================================================
# measure.py  frequency, swing and settling of transient runs
# =============================================================================

import math

import numpy as np


class MeasureError(ValueError):
    pass


# ==== input checks ===========================================================

def _finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite: {value!r}")
    return number


def _series(t, v):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"a waveform does not convert to numbers: {error}") from None
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError("time and value must be one-dimensional")
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points and value {v.size}")
    if t.size < 2:
        raise MeasureError(f"a waveform needs at least 2 points, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a waveform holds a NaN or an infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def _interval(t, t_from, t_to):
    start = t[0] if t_from is None else _finite(t_from, "t_from")
    stop = t[-1] if t_to is None else _finite(t_to, "t_to")
    if stop <= start:
        raise MeasureError(f"empty interval: t_from {start:.6g} s, t_to {stop:.6g} s")
    return start, stop


def _window(t, v, t_from, t_to, least=2):
    start, stop = _interval(t, t_from, t_to)
    keep = (t >= start) & (t <= stop)
    count = int(np.count_nonzero(keep))
    if count < least:
        raise MeasureError(f"{count} samples in {start:.6g} s to {stop:.6g} s, "
                           f"at least {least} needed")
    return t[keep], v[keep]


# ==== ngspice wrdata files ===================================================

def _key(name):
    return "".join(name.split()).lower()


def _rows(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not an ASCII wrdata file") from None
    return [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]


def _has_header(fields):
    # a header holds names only, so a garbled data row is never taken for one
    for field in fields:
        try:
            float(field)
        except ValueError:
            continue
        return False
    return True


def _layout(columns, count):
    # one vector gives x y in either layout
    if columns == 2 * count:
        return "pairs"
    if columns == count + 1:
        return "single"
    raise MeasureError(f"{columns} columns for {count} vectors: neither {2 * count} "
                       f"(x y pairs) nor {count + 1} (wr_singlescale)")


def _names(names):
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    for name in names:
        if not isinstance(name, str) or not name.strip():
            raise MeasureError(f"bad vector name {name!r}")
    keys = [_key(name) for name in names]
    if "time" in keys or len(set(keys)) != len(keys):
        raise MeasureError(f"vector names must be unique and not 'time': {names}")
    return names


def _check_header(fields, names, layout, path):
    count = len(names)
    scale = fields[0]
    if layout == "pairs":
        scales = fields[0::2]
        labels = fields[1::2]
        if any(_key(item) != _key(scale) for item in scales):
            raise MeasureError(f"{path}: header scale columns differ: {scales}")
    else:
        labels = fields[1:]
    wanted = [_key(name) for name in names]
    for position, label in enumerate(labels[:count]):
        key = _key(label)
        if key in wanted and wanted.index(key) != position:
            raise MeasureError(f"{path}: header puts {label} in column {position + 1}, "
                               f"names put it in column {wanted.index(key) + 1}")


def _table(path, names):
    names = _names(names)
    rows = _rows(path)
    if not rows:
        raise MeasureError(f"{path} is empty")
    header = None
    if _has_header(rows[0][1]):
        header = rows[0][1]
        rows = rows[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} data rows, at least 2 needed")

    layout = _layout(len(rows[0][1]), len(names))
    width = len(rows[0][1])
    if header is not None:
        if len(header) != width:
            raise MeasureError(f"{path}: header has {len(header)} names for {width} columns")
        _check_header(header, names, layout, path)

    data = np.empty((len(rows), width))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != width:
            raise MeasureError(f"{path} line {number}: {len(fields)} columns, {width} expected")
        for column, field in enumerate(fields):
            try:
                data[index, column] = float(field)
            except ValueError:
                raise MeasureError(f"{path} line {number}: {field!r} is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a NaN or an infinity")
    return layout, data


def wrdata_layout(path, names):
    """'pairs' (x y per vector) or 'single' (set wr_singlescale), checked as read_wrdata does."""
    return _table(path, names)[0]


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {"time": [...], name: [...]} in the order of names."""
    layout, data = _table(path, names)
    names = list(names)
    time = data[:, 0]
    if layout == "pairs":
        for column in range(2, data.shape[1], 2):
            if not np.array_equal(data[:, column], time):
                raise MeasureError(f"{path}: scale column {column + 1} differs from column 1")
        values = [data[:, 2 * k + 1] for k in range(len(names))]
    else:
        values = [data[:, k + 1] for k in range(len(names))]
    if np.any(np.diff(time) <= 0):
        row = int(np.argmax(np.diff(time) <= 0)) + 2
        raise MeasureError(f"{path}: time is not strictly increasing at data row {row}")

    result = {"time": time.tolist()}
    for name, column in zip(names, values):
        result[name] = column.tolist()
    return result


# ==== crossings and frequency ================================================

def crossings(t, v, level=0.0, edge="rise", t_from=None, t_to=None):
    """Linearly interpolated times at which v crosses level on the given edge."""
    t, v = _series(t, v)
    level = _finite(level, "level")
    start, stop = _interval(t, t_from, t_to)
    before, after = v[:-1], v[1:]
    if edge == "rise":
        hit = (before < level) & (after >= level)
    elif edge == "fall":
        hit = (before > level) & (after <= level)
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    index = np.nonzero(hit)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    times = times[(times >= start) & (times <= stop)]
    return times.tolist()


def frequency(t, v, t_from=None, t_to=None, edge="rise"):
    """Hz, over the whole cycles between the first and last zero crossing in the interval."""
    times = crossings(t, v, 0.0, edge, t_from, t_to)
    if len(times) < 3:
        raise MeasureError(f"{len(times)} {edge} crossings in the interval, at least 3 needed")
    return (len(times) - 1) / (times[-1] - times[0])


# ==== swing, envelope and settling ===========================================

def peak_swing(t, v, t_from=None, t_to=None):
    """(max - min) / 2 over the interval."""
    t, v = _series(t, v)
    _, v = _window(t, v, t_from, t_to, least=3)
    return float(v.max() - v.min()) / 2


def envelope(t, v, t_from=None, t_to=None):
    """(t_mid, (max - min) / 2) for each cycle between rising zero crossings."""
    t, v = _series(t, v)
    edges = crossings(t, v, 0.0, "rise", t_from, t_to)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising crossings in the interval, at least 2 needed")

    # each cycle spans its two crossings, where v is zero, and the samples between
    cycles = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = v[np.searchsorted(t, begin, "right"):np.searchsorted(t, end, "left")]
        if inside.size == 0:
            raise MeasureError(f"no samples in the cycle from {begin:.6g} s to {end:.6g} s")
        high = max(0.0, float(inside.max()))
        low = min(0.0, float(inside.min()))
        cycles.append(((begin + end) / 2, (high - low) / 2))
    return cycles


def settling_time(t_env, a_env, t0, tol=0.10, final=None):
    """Seconds after t0 from which the envelope stays within tol x final of final."""
    t, a = _series(t_env, a_env)
    t0 = _finite(t0, "t0")
    tol = _finite(tol, "tol")
    if t.size < 5:
        raise MeasureError(f"an envelope of {t.size} points, at least 5 needed")
    if tol <= 0:
        raise MeasureError(f"tol must be positive, not {tol}")
    if t0 >= t[-1]:
        raise MeasureError(f"t0 {t0:.6g} s is at or after the envelope's end {t[-1]:.6g} s")
    if final is None:
        final = float(a[-max(1, math.ceil(0.1 * a.size)):].mean())
    final = _finite(final, "final")
    if final == 0:
        raise MeasureError("the final value is zero, so the tolerance band is empty")

    band = tol * abs(final)
    outside = np.abs(a - final) > band
    if outside[-1]:
        raise MeasureError(f"the last point {a[-1]:.6g} is outside {final:.6g} +/- {band:.6g}")
    later = np.nonzero(t >= t0)[0]
    misses = later[outside[later]]
    if misses.size == 0:
        # settled from the first point on, which bounds the time from above
        return float(t[later[0]] - t0)

    # interpolate to where the last excursion re-enters the band
    i = int(misses[-1])
    edge = final + math.copysign(band, a[i] - final)
    t_in = t[i] + (edge - a[i]) / (a[i + 1] - a[i]) * (t[i + 1] - t[i])
    return float(t_in - t0)


# ==== figures over corners ===================================================

def worst(figures, sense):
    """(label, value) that is largest ("max"), smallest ("min") or farthest from target."""
    if not isinstance(figures, dict) or not figures:
        raise MeasureError("no figures given")
    if sense == "max":
        score = lambda value: value
    elif sense == "min":
        score = lambda value: -value
    elif isinstance(sense, (tuple, list)) and len(sense) == 2 and sense[0] == "far":
        target = _finite(sense[1], "target")
        score = lambda value: abs(value - target)
    else:
        raise MeasureError(f"sense must be 'max', 'min' or ('far', target), not {sense!r}")

    best = None
    for label, value in figures.items():
        value = _finite(value, f"figure {label}")
        if best is None or score(value) > score(best[1]):
            best = (label, value)
    return best


def pct_error(model, reference):
    """100 x (model - reference) / reference."""
    model = _finite(model, "model")
    reference = _finite(reference, "reference")
    if reference == 0:
        raise MeasureError("the reference is zero")
    return 100 * (model - reference) / reference
