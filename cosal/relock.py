"""Relock run: start code, code positions, the controller's path and the relock count."""

import numpy as np

from cosal.measure import MeasureError, crossings, edge_times, pair_with_clock

# Controller states, as the status register reports them
LOAD, SAR, TRACK = 2, 3, 5


def position(coarse, fine, carry=8):
    """Index of a code along the tracking path, one per single step.

    A carry up goes from (c, 15) to (c + 1, carry) and a carry down from
    (c + 1, 0) to (c, 15 - carry), so each is one step like any other.
    """
    return (16 - carry) * coarse + fine


def code_at(index, coarse, carry=8):
    """The code at a path index, keeping the coarse code near the one given."""
    span = 16 - carry
    fine = index - span * coarse
    while fine > 15:
        coarse += 1
        fine -= span
    while fine < 0:
        coarse -= 1
        fine += span
    if not 0 <= coarse <= 31:
        raise MeasureError(f"path index {index} lies outside the coarse range")
    return coarse, fine


def start_code(coarse, fine, offset=8):
    """The relock start: the lock code moved by offset fine LSB, the fine code kept in range."""
    if fine >= offset:
        return coarse, fine - offset
    if fine + offset <= 15:
        return coarse, fine + offset
    raise MeasureError(f"no start {offset} LSB from ({coarse}, {fine}) within the fine range")


def decode(bits, threshold):
    """Coarse and fine code from sampled cg (Gray, bit 0 first) and ft (thermometer) levels."""
    cg, ft = bits
    if len(cg) != 5 or len(ft) != 15:
        raise MeasureError(f"need 5 cg and 15 ft levels, got {len(cg)} and {len(ft)}")
    gray = sum(int(level > threshold) << i for i, level in enumerate(cg))
    coarse = 0
    while gray:
        coarse ^= gray
        gray >>= 1
    high = [level > threshold for level in ft]
    fine = int(sum(high))
    if high != [True] * fine + [False] * (15 - fine):
        raise MeasureError(f"ft is not a thermometer code: {''.join(str(int(h)) for h in high)}")
    return coarse, fine


def sample(time, trace, instants):
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasureError("a sampling instant lies outside the trace")
    return np.interp(instants, time, np.asarray(trace, dtype=float))


def mid_cycle(control_rises, moment, period):
    """The middle of the controller cycle that holds moment, four reference periods
    after the controller clock edge that began it.

    The controller moves the codes and raises lock on the same edge, so a code
    read at the rise of lock could be either one. Reading it mid-cycle gives the
    code that edge applied.
    """
    rises = np.asarray(control_rises, dtype=float)
    rises = rises[rises <= moment]
    if rises.size == 0:
        raise MeasureError("no controller clock edge before the moment")
    return rises[-1] + 4 * period


def release_edge(time, control_clock, override, threshold, after):
    """The controller clock edge at which the applied override flag falls."""
    falls = crossings(time, override, threshold, "fall")
    falls = falls[falls > after]
    if falls.size == 0:
        raise MeasureError("the override is never released")
    rises = edge_times(time, control_clock, threshold, "rise")
    rises = rises[rises <= falls[0]]
    if rises.size == 0:
        raise MeasureError("no controller clock edge before the release")
    return rises[-1]


def relock(time, lock, reference, threshold, released):
    """Reference cycles from the release edge to the next rise of lock, and its time.

    Fails if lock is not low at the release or never rises after it.
    """
    if sample(time, lock, [released])[0] > threshold:
        raise MeasureError("lock is high at the release")
    rises = crossings(time, lock, threshold, "rise")
    rises = rises[rises > released]
    if rises.size == 0:
        raise MeasureError("lock never rises after the release")
    edges = np.asarray(reference, dtype=float)
    if edges.size == 0 or edges[-1] < rises[0]:
        raise MeasureError("reference edges end before lock")
    return int(np.count_nonzero((edges > released) & (edges <= rises[0]))), rises[0]


def path(states, codes):
    """Searches and single steps in a sequence of controller cycles.

    states and codes hold one entry a controller cycle. A search is an entry
    into the SAR; a step is a change of code between cycles in tracking.
    Returns (searches, steps, text).
    """
    if len(states) != len(codes) or not states:
        raise MeasureError("states and codes must be equal, non-empty sequences")
    searches = steps = 0
    words = []
    for index, (state, code) in enumerate(zip(states, codes)):
        if state == SAR and (index == 0 or states[index - 1] != SAR):
            searches += 1
            words.append("search")
        if index and state == TRACK and states[index - 1] == TRACK and code != codes[index - 1]:
            steps += 1
            words.append(f"{code[0]},{code[1]}")
    return searches, steps, " ".join(words) or "none"


def error_pct(model, transistor):
    if transistor <= 0:
        raise MeasureError("the transistor relock count must be positive")
    return 100.0 * abs(model - transistor) / transistor


def phase_trace(clock_rises, sampler_rises, period, start):
    """Phase of each sampler rise after start against the clock plus half a period.

    Returns (reference cycles after start, error in seconds) for every
    sampler rise, each paired with the nearest clock rise half a period
    before it.
    """
    clock_rises = np.asarray(clock_rises, dtype=float)
    sampler_rises = np.asarray(sampler_rises, dtype=float)
    sampler_rises = sampler_rises[sampler_rises > start]
    if clock_rises.size < 2 or sampler_rises.size == 0:
        raise MeasureError("no clock or sampler edges after the start")
    paired, error = pair_with_clock(clock_rises, sampler_rises, period)
    cycles = np.ceil((paired - start) / period - 1e-6).astype(int)
    return cycles, error
