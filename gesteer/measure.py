"""Bench measurements."""
import math
import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
# a line of plain numbers, each as NUMBER reads it
_PLAIN = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
NUMBER_ROW = re.compile(rf"\s*{_PLAIN}(?:\s+{_PLAIN})*\s*")
NOT_FINITE = {"nan", "+nan", "-nan", "inf", "+inf", "-inf", "infinity", "+infinity", "-infinity"}

# wrdata prints times to nine digits, so a step may read up to this fraction over its bound
STEP_SLACK = 1e-3
STEPS_A_PERIOD = 200
LIMIT_NAMES = ("vce_max", "vbe_max", "vbc_max")


class MeasureError(ValueError):
    pass


def _number(text: str, where: str) -> float:
    """A plain finite number, or MeasureError naming WHERE."""
    if text.lower() in NOT_FINITE:
        raise MeasureError(f"{where}: {text!r} is nan or inf")
    if not NUMBER.fullmatch(text):
        raise MeasureError(f"{where}: {text!r} is not a number")
    return float(text)


# ------------------------------------------------------------------ ngspice output

def read_wrdata(path, names) -> dict:
    """{scale: array, name: array} from a `wrdata` file written with wr_singlescale and
    wr_vecnames; the scale is keyed by its header name in lower case, each NAME as given."""
    names = [names] if isinstance(names, str) else list(names)
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read: {error}") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    # A file cut short by a crash ends without a line end.
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not text.endswith("\n"):
        raise MeasureError(f"{path}:{lines[-1][0]}: last line is cut short (no line end)")

    # read the header
    number, line = lines[0]
    header = [word.lower() for word in line.split()]
    if NUMBER.fullmatch(header[0]) or header[0] in NOT_FINITE:
        raise MeasureError(f"{path}:{number}: no header of vector names (set wr_vecnames)")
    for k, word in enumerate(header):
        if word in header[:k]:
            raise MeasureError(f"{path}:{number}: the header names {word} twice "
                               "(set wr_singlescale)")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}:{number}: no {', '.join(missing)} in the header "
                           f"({' '.join(header)})")

    # read the rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header has "
                               f"{len(header)}")
        # Match the whole row first, because a field at a time is slow on long records, and
        # read a row that fails field by field to name the bad one.
        if NUMBER_ROW.fullmatch(line):
            rows.append([float(field) for field in fields])
        else:
            rows.append([_number(field, f"{path}:{number}: {name}")
                         for field, name in zip(fields, header)])
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows of data, at least 2 are needed")
    data = np.array(rows)

    # check that the scale increases
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        k = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}:{lines[k + 1][0]}: {header[0]} {data[k, 0]:.9g} does not "
                           f"increase past {data[k - 1, 0]:.9g}")

    out = {header[0]: data[:, 0]}
    for name in names:
        out[name] = data[:, header.index(name.lower())]
    return out


def read_prints(text: str, names) -> dict:
    """{name: value} of ngspice's `name = value` lines (print, echo, meas); text after the
    value (at=, targ=, trig=) is ignored."""
    names = [names] if isinstance(names, str) else list(names)
    wanted = {name.lower(): name for name in names}
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"\s*([^\s=]+)\s*=\s*(\S*)", line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        value = _number(match.group(2), f"output line {number}: {name}")
        if name in found and found[name][0] != value:
            raise MeasureError(f"output line {number}: {name} = {value:g}, but line "
                               f"{found[name][1]} printed {found[name][0]:g}")
        found.setdefault(name, (value, number))
    missing = [name for name in wanted.values() if name not in found]
    if missing:
        raise MeasureError(f"the output prints no {', '.join(missing)}")
    return {name: found[name][0] for name in wanted.values()}


# ------------------------------------------------------------------ waveforms

def _waveforms(what: str, t, *signals):
    """t and SIGNALS as float arrays: one dimension, equal lengths, finite, t increasing."""
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(v, dtype=float) for v in signals]
    for k, array in enumerate([t, *arrays]):
        if array.ndim != 1:
            raise MeasureError(f"{what}: waveform {k} is not one-dimensional")
        if len(array) != len(t):
            raise MeasureError(f"{what}: t has {len(t)} samples, waveform {k} has "
                               f"{len(array)}")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{what}: waveform {k} holds nan or inf at sample "
                               f"{int(np.argmin(np.isfinite(array)))}")
    if len(t) < 2:
        raise MeasureError(f"{what}: {len(t)} samples, at least 2 are needed")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{what}: t does not increase at sample "
                           f"{int(np.argmax(np.diff(t) <= 0)) + 1}")
    return (t, *arrays)


def crossings(t, v, level=0.0) -> list:
    """[(time, +1 rising | -1 falling)] where V crosses LEVEL, linearly interpolated."""
    t, v = _waveforms("crossings", t, v)
    offset = v - level

    # pair each sample off the level with the next one off it
    off = np.flatnonzero(offset != 0)
    signs = np.sign(offset[off])
    out = []
    for k in np.flatnonzero(signs[1:] != signs[:-1]):
        before, after = off[k], off[k + 1]
        if after == before + 1:
            share = offset[before] / (offset[before] - offset[after])
            time = t[before] + (t[after] - t[before]) * share
        else:
            # Samples exactly at the level make one crossing, placed mid-way along them.
            time = 0.5 * (t[before + 1] + t[after - 1])
        out.append((float(time), int(signs[k + 1])))
    return out


def _responses(what, t, vin, vout, level, invert, after):
    """[(input time, input sense, delay or None)] of every input crossing at or after AFTER:
    the first output crossing of the matching sense, if it comes before the next input one."""
    t, vin, vout = _waveforms(what, t, vin, vout)
    inputs = crossings(t, vin, level)
    outputs = crossings(t, vout, level)
    out = []
    for k, (time, sense) in enumerate(inputs):
        if time < after:
            continue
        limit = inputs[k + 1][0] if k + 1 < len(inputs) else math.inf
        want = -sense if invert else sense
        answer = next((o for o, s in outputs if s == want and o >= time), None)
        out.append((time, sense, answer - time if answer is not None and answer < limit
                    else None))
    return out


def _edge(sense: int) -> str:
    return "rising" if sense > 0 else "falling"


def edge_delays(t, vin, vout, level=0.0, invert=False, after=0.0) -> list:
    """[(input sense, delay)] of every input crossing at or after AFTER."""
    responses = _responses("edge_delays", t, vin, vout, level, invert, after)
    if not responses:
        raise MeasureError(f"edge_delays: the input does not cross {level:g} at or after "
                           f"{after:g} s")
    for time, sense, delay in responses:
        if delay is None:
            want = -sense if invert else sense
            raise MeasureError(f"edge_delays: the {_edge(sense)} input crossing at {time:.6g} s "
                               f"has no {_edge(want)} output crossing before the next input "
                               "crossing")
    return [(sense, delay) for _, sense, delay in responses]


def full_swing(t, vin, vout, vsw, after, frac=0.8, invert=False) -> bool:
    """True when every input crossing after AFTER has its output crossing (edge_delays'
    rule) and the output reaches +-FRAC x VSW between consecutive output crossings."""
    if not vsw > 0 or not 0 < frac <= 1:
        raise MeasureError(f"full_swing: vsw {vsw} must be positive and frac {frac} in (0, 1]")
    responses = _responses("full_swing", t, vin, vout, 0.0, invert, after)
    if len(responses) < 2:
        raise MeasureError(f"full_swing: the input crosses {len(responses)} times after "
                           f"{after:g} s, at least 2 are needed")
    if any(delay is None for _, _, delay in responses):
        return False

    # check every whole half-cycle of the output
    t = np.asarray(t, dtype=float)
    vout = np.asarray(vout, dtype=float)
    edges = [(time, sense) for time, sense in crossings(t, vout) if time >= after]
    for (start, sense), (end, _) in zip(edges, edges[1:]):
        inside = vout[(t > start) & (t < end)]
        peak = sense * inside if len(inside) else np.zeros(1)
        if peak.max() < frac * vsw:
            return False
    return True


def _latch_cycles(what, t, clock, data, out, after, by_fall):
    """[(rise time, wanted sense, delay or None, right)] for every rising clock crossing at or
    after AFTER. Q must take D's sign at the rise: by one output crossing of that sense before
    the next rise (before the clock falls when BY_FALL), or by none when it already has it."""
    t, clock, data, out = _waveforms(what, t, clock, data, out)
    clocks = crossings(t, clock)
    outs = crossings(t, out)
    cycles = []
    for k, (time, sense) in enumerate(clocks):
        if sense < 0 or time < after:
            continue
        later = clocks[k + 1:]
        rise = next((c for c, s in later if s > 0), math.inf)
        fall = next((c for c, s in later if s < 0), math.inf)
        end = min(rise, fall) if by_fall else rise
        want = 1 if np.interp(time, t, data) > 0 else -1
        was = 1 if np.interp(time, t, out) > 0 else -1
        found = [(o, s) for o, s in outs if time <= o < rise]
        if want == was:
            cycles.append((time, want, None, not found))
        else:
            right = len(found) == 1 and found[0][1] == want and found[0][0] < end
            cycles.append((time, want, found[0][0] - time if right else None, right))
    if not cycles:
        raise MeasureError(f"{what}: the clock does not rise at or after {after:g} s")
    return cycles


def latch_delays(t, clock, data, out, after=0.0) -> list:
    """[(output sense, delay)] of every rising clock crossing at or after AFTER that changes
    the output; each must cross once to D's sign before the clock falls, and no other output
    crossing may come before the next rise."""
    cycles = _latch_cycles("latch_delays", t, clock, data, out, after, by_fall=True)
    for time, want, delay, right in cycles:
        if not right:
            raise MeasureError(f"latch_delays: after the clock rise at {time:.6g} s the output "
                               f"does not turn {_edge(want)} exactly once while transparent, "
                               "or moves while holding")
    found = [(want, delay) for _, want, delay, _ in cycles if delay is not None]
    if not found:
        raise MeasureError(f"latch_delays: no clock rise after {after:g} s changes the output")
    return found


def latch_full_swing(t, clock, data, out, vsw, after, frac=0.8) -> bool:
    """True when the output takes D's sign after every rising clock crossing from AFTER, by
    one crossing before the next rise, and reaches +-FRAC x VSW between its crossings. D must
    change every cycle, so that the output toggles every cycle."""
    if not vsw > 0 or not 0 < frac <= 1:
        raise MeasureError(f"latch_full_swing: vsw {vsw} must be positive and frac {frac} in "
                           "(0, 1]")
    cycles = _latch_cycles("latch_full_swing", t, clock, data, out, after, by_fall=False)
    if len(cycles) < 2:
        raise MeasureError(f"latch_full_swing: the clock rises {len(cycles)} times after "
                           f"{after:g} s, at least 2 are needed")
    wants = [want for _, want, _, _ in cycles]
    if any(a == b for a, b in zip(wants, wants[1:])):
        raise MeasureError("latch_full_swing: the data does not change every clock cycle")
    if not all(right for *_, right in cycles):
        return False

    # check every whole half-cycle of the output
    t = np.asarray(t, dtype=float)
    out = np.asarray(out, dtype=float)
    edges = [(time, sense) for time, sense in crossings(t, out) if time >= after]
    for (start, sense), (end, _) in zip(edges, edges[1:]):
        inside = out[(t > start) & (t < end)]
        peak = sense * inside if len(inside) else np.zeros(1)
        if peak.max() < frac * vsw:
            return False
    return True


def ripple_pct(t, i, period, after) -> float:
    """100 x (max - min) / mean of I over the most whole periods from AFTER."""
    values, mean = _whole_periods("ripple_pct", t, i, period, after)
    return float(100 * (values.max() - values.min()) / mean)


def mean_current(t, i, period, after) -> float:
    """The time-weighted mean of I over the most whole periods from AFTER."""
    return _whole_periods("mean_current", t, i, period, after)[1]


def _whole_periods(what, t, i, period, after):
    """The samples of I in the window of whole periods, its ends interpolated, and their
    time-weighted mean, which must be positive."""
    t, i = _waveforms(what, t, i)
    if not period > 0:
        raise MeasureError(f"{what}: period {period} is not positive")
    if not t[0] <= after < t[-1]:
        raise MeasureError(f"{what}: start {after:g} s is outside the record "
                           f"{t[0]:g}..{t[-1]:g} s")

    # count whole periods
    # Allow 1e-9 of a period, so that a record that ends on its last period keeps it.
    count = math.floor((t[-1] - after) / period + 1e-9)
    if count < 1:
        raise MeasureError(f"{what}: the record ends {t[-1] - after:.6g} s after {after:g} s, "
                           f"short of one period ({period:.6g} s)")
    end = min(after + count * period, t[-1])

    # check the time steps that touch the window
    first = int(np.searchsorted(t, after, side="right")) - 1
    last = int(np.searchsorted(t, end, side="left"))
    step = float(np.max(np.diff(t[first:last + 1])))
    if step > period / STEPS_A_PERIOD * (1 + STEP_SLACK):
        raise MeasureError(f"{what}: a time step of {step:.6g} s inside the window "
                           f"{after:g}..{end:g} s exceeds period/{STEPS_A_PERIOD} "
                           f"({period / STEPS_A_PERIOD:.6g} s)")

    # interpolate the window's ends
    inside = (t > after) & (t < end)
    times = np.concatenate([[after], t[inside], [end]])
    values = np.concatenate([[np.interp(after, t, i)], i[inside], [np.interp(end, t, i)]])
    mean = float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (end - after))
    if not mean > 0:
        raise MeasureError(f"{what}: mean current {mean:.6g} over {after:g}..{end:g} s is "
                           "not positive (pass the supply current as a positive number)")
    return values, mean


# ------------------------------------------------------------------ device limits

def hbt_limits(model_lib_path, subckt="npn13G2") -> dict:
    """vce_max, vbe_max and vbc_max of the model inside `.subckt SUBCKT` of a kit model file."""
    path = Path(model_lib_path)
    try:
        # The kit's model file holds a non-UTF-8 degree sign in its comments.
        lines = path.read_text(encoding="latin-1").splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read: {error}") from None

    # find the subcircuit by its whole name
    starts = [number for number, line in enumerate(lines, 1)
              if [word.lower() for word in line.split()[:2]] == [".subckt", subckt.lower()]]
    if not starts:
        raise MeasureError(f"{path}: no .subckt {subckt}")
    if len(starts) > 1:
        raise MeasureError(f"{path}: .subckt {subckt} is defined at lines "
                           f"{', '.join(map(str, starts))}")
    start = starts[0]

    # collect the limits up to its .ends
    found = {}
    for number, line in enumerate(lines[start:], start + 1):
        words = [word.lower() for word in line.split()]
        if words[:1] == [".ends"]:
            if len(words) > 1 and words[1] != subckt.lower():
                raise MeasureError(f"{path}:{number}: .subckt {subckt} (line {start}) ends "
                                   f"with .ends {words[1]}")
            break
        if line.lstrip().startswith("*"):
            continue
        body = re.split(r";|\s\$", line)[0]
        for match in re.finditer(r"(?<![\w.])(\w+)\s*=\s*(\S*)", body):
            name = match.group(1).lower()
            if name not in LIMIT_NAMES:
                continue
            if name in found:
                raise MeasureError(f"{path}:{number}: {name} of {subckt} is given twice "
                                   f"(lines {found[name][1]} and {number})")
            value = _number(match.group(2).strip("'{}"), f"{path}:{number}: {name}")
            if not value > 0:
                raise MeasureError(f"{path}:{number}: {name} = {value:g} is not positive")
            found[name] = (value, number)
    else:
        raise MeasureError(f"{path}: .subckt {subckt} (line {start}) has no .ends")

    missing = [name for name in LIMIT_NAMES if name not in found]
    if missing:
        raise MeasureError(f"{path}: .subckt {subckt} (line {start}) gives no "
                           f"{', '.join(missing)}")
    return {name: found[name][0] for name in LIMIT_NAMES}


def _terminals(what: str, *voltages):
    """Terminal voltages as equal-length float arrays, scalars broadcast."""
    try:
        arrays = np.broadcast_arrays(*(np.atleast_1d(np.asarray(v, dtype=float))
                                       for v in voltages))
    except ValueError as error:
        raise MeasureError(f"{what}: terminal waveforms differ in length: {error}") from None
    for k, array in enumerate(arrays):
        if array.size == 0:
            raise MeasureError(f"{what}: terminal {k} has no samples")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{what}: terminal {k} holds nan or inf")
    return arrays


def hbt_ratio(vc, vb, ve, limits) -> tuple:
    """(worst ratio, "vce" | "vbe" | "vbc") of an HBT's terminal voltages against LIMITS."""
    vc, vb, ve = _terminals("hbt_ratio", vc, vb, ve)
    for name in LIMIT_NAMES:
        if not isinstance(limits.get(name), (int, float)) or not limits[name] > 0:
            raise MeasureError(f"hbt_ratio: limit {name} is {limits.get(name)!r}, "
                               "not a positive number")

    # count reverse junction voltages only where positive
    ratios = [
        ("vce", float(np.max(vc - ve)) / limits["vce_max"]),
        ("vbe", max(0.0, float(np.max(ve - vb))) / limits["vbe_max"]),
        ("vbc", max(0.0, float(np.max(vc - vb))) / limits["vbc_max"]),
    ]
    what, ratio = max(ratios, key=lambda item: item[1])
    return ratio, what


def mos_ratio(vd, vg, vs, limit=1.65) -> float:
    """Worst of |Vgs|, |Vgd| and |Vds| over time, against LIMIT."""
    vd, vg, vs = _terminals("mos_ratio", vd, vg, vs)
    if not limit > 0:
        raise MeasureError(f"mos_ratio: limit {limit} is not positive")
    worst = max(np.max(np.abs(vg - vs)), np.max(np.abs(vg - vd)), np.max(np.abs(vd - vs)))
    return float(worst) / limit


def worst(named) -> tuple:
    """(device, ratio, what) of the greatest ratio in {device: (ratio, what)}."""
    if not named:
        raise MeasureError("worst: no devices")
    for device, entry in named.items():
        if (not isinstance(entry, tuple) or len(entry) != 2
                or not isinstance(entry[0], (int, float)) or not math.isfinite(entry[0])):
            raise MeasureError(f"worst: {device} has {entry!r}, not (ratio, what)")
    device = max(named, key=lambda name: named[name][0])
    ratio, what = named[device]
    return device, ratio, what


# ------------------------------------------------------------------ search

def bisect_max(passes, lo, hi, steps=6) -> tuple:
    """(highest passing probe, [(probe, passed)]) from STEPS probes between LO, taken to
    pass, and HI, taken to fail; neither end is probed."""
    if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi):
        raise MeasureError(f"bisect_max: bracket {lo:g}..{hi:g} is not increasing")
    if not isinstance(steps, int) or steps < 1:
        raise MeasureError(f"bisect_max: steps {steps!r} must be a positive whole number")

    # probe the middle of the bracket
    bracket = (lo, hi)
    probes = []
    for _ in range(steps):
        middle = (lo + hi) / 2
        passed = passes(middle)
        if not isinstance(passed, (bool, np.bool_)):
            raise MeasureError(f"bisect_max: the probe at {middle:g} returned {passed!r}, "
                               "not True or False")
        probes.append((middle, bool(passed)))
        if passed:
            lo = middle
        else:
            hi = middle

    # refuse an answer at either end of the bracket
    results = ", ".join(f"{probe:g} {'pass' if ok else 'fail'}" for probe, ok in probes)
    if not any(ok for _, ok in probes):
        raise MeasureError(f"bisect_max: every probe failed, the answer lies below the "
                           f"bracket {bracket[0]:g}..{bracket[1]:g} ({results})")
    if all(ok for _, ok in probes):
        raise MeasureError(f"bisect_max: every probe passed, the answer lies above the "
                           f"bracket {bracket[0]:g}..{bracket[1]:g} ({results})")
    return max(probe for probe, ok in probes if ok), probes
