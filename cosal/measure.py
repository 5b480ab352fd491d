"""Waveform measurements for the Cosal benches."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform is missing, garbled or does not show what was asked for."""


def _check_trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise MeasureError("time and value must be one-dimensional")
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} points, value has {value.size}")
    if time.size < 2:
        raise MeasureError("a trace needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("trace holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, value


def _check_window(time, start, stop):
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise MeasureError("window bounds must be finite")
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:g} to {stop:g} lies outside the trace "
            f"({time[0]:g} to {time[-1]:g})")
    return start, stop


def read_wrdata(path, vectors=None):
    """Read an ngspice wrdata file into (time, values).

    The file holds time and value pairs (the default), or one time column
    and then values (wr_singlescale), with an optional header line of
    vector names (wr_vecnames). values is a list of arrays in file order.
    Pass vectors, the number of vectors written or their names, to have a
    wrong column count rejected. With names, a header must name the same
    vectors in the same order (case aside).
    """
    expected = None
    if vectors is not None and not isinstance(vectors, int):
        expected = [name.lower() for name in vectors]
        vectors = len(expected)
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasureError(f"{path} is empty")

    # Drop a header line of names
    names = None
    try:
        float(rows[0][0])
    except ValueError:
        names = [name.lower() for name in rows.pop(0)]
    if not rows:
        raise MeasureError(f"{path} has a header and no data")

    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path} has rows of unequal length")
    if width < 2:
        raise MeasureError(f"{path} has a single column, no values")
    if names is not None and len(names) != width:
        raise MeasureError(f"{path} names {len(names)} columns and holds {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a non-numeric value") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or infinite values")

    # Tell time and value pairs from a single time column
    time = data[:, 0]
    if names is not None:
        paired = names.count(names[0]) > 1
    elif vectors is not None:
        paired = width == 2 * vectors
    else:
        paired = width % 2 == 0 and all(
            np.array_equal(data[:, i], time) for i in range(2, width, 2))
    if paired:
        if width % 2:
            raise MeasureError(f"{path} has an odd column count for time and value pairs")
        for i in range(2, width, 2):
            if not np.array_equal(data[:, i], time):
                raise MeasureError(f"{path} column {i + 1} is not the time scale")
        columns = range(1, width, 2)
    else:
        columns = range(1, width)
    if vectors is not None and len(columns) != vectors:
        raise MeasureError(f"{path} holds {len(columns)} vectors, {vectors} expected")
    if expected is not None and names is not None:
        found = [names[column] for column in columns]
        if found != expected:
            raise MeasureError(f"{path} holds {' '.join(found)}, "
                               f"{' '.join(expected)} expected")

    time, _ = _check_trace(time, data[:, 1])
    return time, [data[:, column] for column in columns]


def crossings(time, value, threshold, edge="rise"):
    """Times where value crosses threshold, linearly interpolated.

    edge is "rise", "fall" or "both". Returns a possibly empty array.
    """
    time, value = _check_trace(time, value)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    below = value < threshold
    rising = below[:-1] & ~below[1:]
    falling = ~below[:-1] & below[1:]
    if edge == "rise":
        index = np.nonzero(rising)[0]
    elif edge == "fall":
        index = np.nonzero(falling)[0]
    else:
        index = np.nonzero(rising | falling)[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def edge_times(time, value, threshold, edge="rise", start=None, stop=None):
    """Crossing times inside [start, stop]; raises if there is none."""
    time, value = _check_trace(time, value)
    start, stop = _check_window(time, start, stop)
    found = crossings(time, value, threshold, edge)
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        raise MeasureError(f"no {edge} edge through {threshold:g} from {start:g} to {stop:g}")
    return found


def count_edges(time, value, threshold, edge="rise", start=None, stop=None):
    """Number of crossings inside [start, stop].

    A window without edges counts 0, but a trace that never crosses the
    threshold anywhere raises, because that is a dead node and not a count.
    """
    time, value = _check_trace(time, value)
    start, stop = _check_window(time, start, stop)
    found = crossings(time, value, threshold, "both")
    if found.size == 0:
        raise MeasureError(f"trace never crosses {threshold:g}")
    found = crossings(time, value, threshold, edge)
    return int(np.count_nonzero((found >= start) & (found <= stop)))


def lock_time(time, lock, threshold, release, stop=None, once=False):
    """Time at which lock rises for the last time after release.

    Lock must rise after release and be high at stop (default: end of
    trace), otherwise MeasureError is raised. A lock that drops and comes
    back counts from its last rise, or raises when once is set.
    """
    time, lock = _check_trace(time, lock)
    start, stop = _check_window(time, release, stop)
    if np.interp(stop, time, lock) < threshold:
        raise MeasureError("lock is not asserted at the end of the window")
    rises = crossings(time, lock, threshold, "rise")
    rises = rises[(rises > start) & (rises <= stop)]
    if rises.size == 0:
        raise MeasureError("lock never rises")
    if once and rises.size > 1:
        raise MeasureError(f"lock rises {rises.size} times")
    return float(rises[-1])


def lock_cycles(time, lock, threshold, release, reference_edges, stop=None, once=False):
    """Reference cycles from reset release until lock stays asserted.

    Counts the reference edges from release up to the rise of lock found
    by lock_time, so the edge that sets lock is counted.
    """
    locked_at = lock_time(time, lock, threshold, release, stop, once)
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.ndim != 1 or reference_edges.size == 0:
        raise MeasureError("no reference edges")
    if not np.all(np.isfinite(reference_edges)):
        raise MeasureError("reference edges hold NaN")
    if reference_edges[-1] < locked_at:
        raise MeasureError("reference edges end before lock")
    return int(np.count_nonzero((reference_edges >= release) & (reference_edges <= locked_at)))


def phase_error(clock_rises, sampler_rises, period, start, cycles=32):
    """Phase error of the sampler clock against the clock plus half a period.

    Each sampler rise after start is paired with the clock rise that
    precedes it by about half a period (within a quarter period). The last
    `cycles` pairs give error = t(sampler) - (t(clock) + period / 2).
    Returns (|mean error|, peak |error|).
    """
    clock_rises = np.asarray(clock_rises, dtype=float)
    sampler_rises = np.asarray(sampler_rises, dtype=float)
    for name, array in (("clock", clock_rises), ("sampler", sampler_rises)):
        if array.ndim != 1 or array.size == 0:
            raise MeasureError(f"no {name} edges")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name} edges hold NaN")
        if np.any(np.diff(array) <= 0):
            raise MeasureError(f"{name} edges are not increasing")
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError(f"bad period {period!r}")
    if cycles < 1:
        raise MeasureError("need at least one cycle")

    # Pair each sampler rise with its clock rise
    sampler_rises = sampler_rises[sampler_rises >= start]
    if sampler_rises.size < cycles:
        raise MeasureError(
            f"{sampler_rises.size} sampler edges after {start:g}, {cycles} needed")
    _, error = pair_with_clock(clock_rises, sampler_rises[-cycles:], period)
    return abs(float(np.mean(error))), float(np.max(np.abs(error)))


def fall_error(rises, falls, period):
    """Mean of each fall against half a period after the rise before it.

    Each rise is paired with the first fall after it, which must come
    within the period. Returns the signed mean of t(fall) - t(rise) - period / 2,
    positive for a high time longer than half a period.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    for name, array in (("rising", rises), ("falling", falls)):
        if array.ndim != 1 or array.size == 0:
            raise MeasureError(f"no {name} edges")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name} edges hold NaN")
        if np.any(np.diff(array) <= 0):
            raise MeasureError(f"{name} edges are not increasing")
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError(f"bad period {period!r}")
    index = np.searchsorted(falls, rises, side="right")
    if np.any(index >= falls.size):
        raise MeasureError("a rise has no fall after it")
    high = falls[index] - rises
    if np.any(high >= period):
        raise MeasureError(f"a high time of {float(np.max(high)):g} is a period or longer")
    return float(np.mean(high - period / 2))


def pair_with_clock(clock_rises, sampler_rises, period):
    """Pair each sampler rise with the clock rise nearest half a period before it.

    Returns (paired clock rises, sampler rise less paired rise less half a
    period); raises if any error exceeds a quarter period.
    """
    target = sampler_rises - period / 2
    index = np.clip(np.searchsorted(clock_rises, target), 1, clock_rises.size - 1)
    before, after = clock_rises[index - 1], clock_rises[index]
    paired = np.where(np.abs(target - before) <= np.abs(target - after), before, after)
    error = sampler_rises - (paired + period / 2)
    if np.any(np.abs(error) > period / 4):
        worst = float(np.max(np.abs(error)))
        raise MeasureError(f"a sampler edge lies {worst:g} from its clock edge plus half a period")
    return paired, error


def average_power(time, voltage, current, start=None, stop=None):
    """Mean power delivered by a supply over [start, stop].

    current is the SPICE branch current of the source (into its positive
    terminal), so a source delivering power has negative current.
    """
    time, voltage = _check_trace(time, voltage)
    _, current = _check_trace(time, current)
    start, stop = _check_window(time, start, stop)
    power = -voltage * current

    # Integrate over the window, with its ends interpolated
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    p = np.concatenate(([np.interp(start, time, power)], power[inside],
                        [np.interp(stop, time, power)]))
    return float(np.sum((p[1:] + p[:-1]) * np.diff(t)) / 2 / (stop - start))


def shortest_pulses(time, value, threshold, start=None, stop=None):
    """Shortest complete high and low pulses inside [start, stop].

    Returns (shortest high, shortest low). Raises unless the window holds
    at least one complete pulse of each level.
    """
    time, value = _check_trace(time, value)
    start, stop = _check_window(time, start, stop)
    rises = crossings(time, value, threshold, "rise")
    falls = crossings(time, value, threshold, "fall")
    edges = np.concatenate((rises, falls))
    rising = np.concatenate((np.ones(rises.size, bool), np.zeros(falls.size, bool)))
    order = np.argsort(edges, kind="stable")
    edges, rising = edges[order], rising[order]
    inside = (edges >= start) & (edges <= stop)
    edges, rising = edges[inside], rising[inside]
    if edges.size < 3:
        raise MeasureError("fewer than three edges, no complete high and low pulse")
    widths = np.diff(edges)
    high = widths[rising[:-1]]
    low = widths[~rising[:-1]]
    if high.size == 0 or low.size == 0:
        raise MeasureError("window lacks a complete high or low pulse")
    return float(np.min(high)), float(np.min(low))


def thermometer_code(bits):
    """Lowest tap that reads 0 just above a tap that reads 1, or 32 when none does.

    bits[i] is the TDC output of tap i, as 0 or 1, for the 32 taps.
    """
    bits = list(bits)
    if len(bits) != 32:
        raise MeasureError(f"a TDC word has 32 bits, got {len(bits)}")
    if any(bit not in (0, 1) for bit in bits):
        raise MeasureError("a TDC bit is neither 0 nor 1")
    for i in range(1, 32):
        if bits[i - 1] == 1 and bits[i] == 0:
            return i
    return 32


def nearest_code(delays, target):
    """Index of the delay nearest the target; the lower index wins a tie."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size == 0:
        raise MeasureError("no delays to choose from")
    if not (np.all(np.isfinite(delays)) and math.isfinite(target)):
        raise MeasureError("delays or target hold NaN or infinite values")
    return int(np.argmin(np.abs(delays - target)))


def load_case(time, clock, sampler, threshold, period, start, stop):
    """Edges, pulses and delay moves at the sampler across one code load.

    Each clock rise inside [start, stop] opens a window one period wide,
    centred on the rise plus the delay of the first clock rise (the delay
    before the load). A sound load leaves exactly one sampler rise in every
    window. The delays of those rises give the move at each edge, the total
    move (last delay less the first), and the intermediate figure: how far
    the delay of any edge between the first and the last lies from both of
    them, which is 0 when the whole move happens at one edge. Both are NaN
    when the first or last window holds no single rise.
    """
    time, clock = _check_trace(time, clock)
    _, sampler = _check_trace(time, sampler)
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError(f"bad period {period!r}")
    clock_rises = edge_times(time, clock, threshold, "rise", start, stop)
    if clock_rises.size < 3:
        raise MeasureError(f"{clock_rises.size} clock rises in the load window, 3 needed")
    sampler_rises = crossings(time, sampler, threshold, "rise")
    if sampler_rises.size == 0:
        raise MeasureError("the sampler clock never rises")

    # Take the delay before the load from the rise nearest half a period on
    first = clock_rises[0]
    before = sampler_rises[np.argmin(np.abs(sampler_rises - first - period / 2))] - first
    if abs(before - period / 2) >= period / 2:
        raise MeasureError("no sampler rise within half a period of the first clock rise")
    if first + before - period / 2 < time[0] or clock_rises[-1] + before + period / 2 > time[-1]:
        raise MeasureError("the load window reaches past the trace")

    # Count and time the sampler rises edge by edge
    counts, delays = [], []
    for rise in clock_rises:
        low, high = rise + before - period / 2, rise + before + period / 2
        inside = sampler_rises[(sampler_rises >= low) & (sampler_rises < high)]
        counts.append(int(inside.size))
        delays.append(float(inside[0] - rise) if inside.size == 1 else math.nan)
    delays = np.array(delays)
    single = np.isfinite(delays)
    moves = np.diff(delays[single])

    # Leave the moves undefined when either end has no single rise
    total, intermediate = math.nan, math.nan
    if single[0] and single[-1]:
        total = float(delays[-1] - delays[0])
        middle = delays[1:-1][single[1:-1]]
        intermediate = 0.0
        if middle.size:
            intermediate = float(np.max(np.minimum(np.abs(middle - delays[0]),
                                                   np.abs(middle - delays[-1]))))

    # Walk every pulse from the first rise to the last
    last = delays[-1] if single[-1] else before
    high, low = shortest_pulses(time, sampler, threshold, first + before - period / 4,
                                clock_rises[-1] + last + period / 4)
    return {"edges": int(sum(counts)), "expected": int(clock_rises.size),
            "delays": delays, "moves": moves, "total": total,
            "intermediate": intermediate, "high": high, "low": low}


def worst_of_loads(cases, signs):
    """The worst figures over load cases from load_case.

    Each case also carries its "kind" and its "frequency" (Hz). signs gives,
    for each kind, the sign that its total move must have. Kinds that start
    with "carry" are carries and the rest coarse steps. A case whose move is
    undefined counts only through its edges, which load_case already found
    wrong.
    """
    if not cases:
        raise MeasureError("no load cases")
    if any(case["kind"] not in signs for case in cases):
        raise MeasureError("a load case has a kind with no expected sign")
    measured = [case for case in cases if math.isfinite(case["total"])]
    carries = [case["total"] * signs[case["kind"]] for case in measured
               if case["kind"].startswith("carry")]
    steps = [abs(case["total"]) for case in measured if not case["kind"].startswith("carry")]
    if not (carries and steps):
        raise MeasureError("no carry or no coarse step has a defined move")
    return {
        "edge_count_errors": sum(abs(case["edges"] - case["expected"]) for case in cases),
        "shortest_pulse_ratio": min(min(case["high"], case["low"]) * case["frequency"]
                                    for case in cases),
        "intermediate_delay": max(case["intermediate"] for case in measured),
        "wrong_way_moves": sum(1 for case in measured
                               if case["total"] * signs[case["kind"]] <= 0),
        "carry_move_min": min(carries),
        "step_move_min": min(steps),
        "step_move_max": max(steps),
    }


def chain_times(time, traces, edges, threshold, start):
    """Crossing times of one edge as it passes a chain of nodes.

    traces holds the node waveforms in path order and edges the edge ("rise"
    or "fall") that each node shows. The first node's first crossing after
    start opens the chain, and every later node's time is its first crossing
    after the node before. Raises when a node has no such crossing.
    """
    if len(traces) != len(edges) or not traces:
        raise MeasureError("a chain needs one edge for each of its nodes")
    times = []
    after = start
    for number, (trace, edge) in enumerate(zip(traces, edges)):
        if edge not in ("rise", "fall"):
            raise MeasureError(f"unknown edge {edge!r}")
        found = crossings(time, trace, threshold, edge)
        found = found[found > after]
        if found.size == 0:
            raise MeasureError(f"node {number} of the chain has no {edge} after {after:g}")
        after = float(found[0])
        times.append(after)
    return np.array(times)


def decision_instant(offsets, before, tolerance):
    """The instant that divides inputs taken as changed from those that were not.

    offsets are the times of input edges against the clock edge, and before
    tells for each whether the circuit took it as having changed before its
    instant (a TDC bit read high on a rising tap, a captured new value). The
    instant lies between the latest edge taken and the earliest edge missed.
    An aperture may let those overlap by up to tolerance. Returns
    (instant, width): the middle of that interval and its width, negative
    for an overlap.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0:
        raise MeasureError("no input edges")
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("input edge offsets hold NaN or infinite values")
    flags = list(before)
    if len(flags) != offsets.size:
        raise MeasureError(f"{offsets.size} offsets and {len(flags)} decisions")
    if any(flag not in (0, 1, True, False) for flag in flags):
        raise MeasureError("a decision is neither taken nor missed")
    flags = np.array(flags, dtype=bool)
    if not flags.any():
        raise MeasureError("no input edge was taken, the instant lies after them all")
    if flags.all():
        raise MeasureError("every input edge was taken, the instant lies before them all")
    latest = float(np.max(offsets[flags]))
    earliest = float(np.min(offsets[~flags]))
    if latest - earliest > tolerance:
        raise MeasureError(f"edges taken up to {latest:g} and missed from {earliest:g}, "
                           f"overlapping by more than {tolerance:g}")
    return (latest + earliest) / 2, earliest - latest


def log_figures(text, names):
    """The last value printed as "name = number" for each of names in a log."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name = parts[0].strip()
        if name not in names:
            continue
        try:
            value = float(parts[1])
        except ValueError as error:
            raise MeasureError(f"{name} is printed as {parts[1].strip()!r}") from error
        if not math.isfinite(value):
            raise MeasureError(f"{name} is printed as {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the log prints no {', '.join(missing)}")
    return found
