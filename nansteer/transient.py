import numpy as np

from nansteer.waveform import crossings, edge, midpoint, settled, window_points
from nansteer.timing import output_window

SETTLING_TOLERANCE = 0.5   # LSB


# CODE CHANGES

def holds(codes):
    """(index of a code change, index of the last code of its hold) for every change."""
    codes = [int(code) for code in codes]
    starts = [index for index in range(1, len(codes)) if codes[index] != codes[index - 1]]
    if not starts:
        raise ValueError("code sequence never changes")
    ends = [start - 1 for start in starts[1:]] + [len(codes) - 1]
    return list(zip(starts, ends))


def _levels(time, values, edges, codes, start, end):
    """Settled values before and after a change, with a check that the output did not lead its clock.

    An output that moves a clock early leaves the last sample before the change at the new
    level, and then initial and final would both be read wrongly without any error.
    """
    initial = settled(time, values, edges, start - 1)
    final = settled(time, values, edges, end)
    if start >= 2 and codes[start - 2] == codes[start - 1]:
        earlier = settled(time, values, edges, start - 2)
        if abs(initial - earlier) > abs(final - initial) / 2:
            raise ValueError(f"output moved toward code {codes[start]} a clock before its edge")
    if final == initial:
        raise ValueError(f"output does not move for the change to code {codes[start]}")
    return initial, final


# SETTLING

def settling_time(time, values, edges, codes):
    """Worst time from the clock edge of a code change to the last exit from final +- 0.5 LSB.

    The final value is the settled value at the end of the hold. The output must still be
    outside the band at the edge, because a step that moved a clock early would otherwise
    read as settled at once.
    """
    times = []
    for start, end in holds(codes):
        initial, final = _levels(time, values, edges, codes, start, end)
        lsb = abs(final - initial) / abs(codes[start] - codes[start - 1])
        tolerance = SETTLING_TOLERANCE * lsb
        opening = edge(edges, output_window(start)[0])
        closing = edge(edges, output_window(end)[1])
        points, samples = window_points(time, values, opening, closing)

        exit_time = last_exit(points, samples, final, tolerance,
                              f"output already within 0.5 LSB of code {codes[start]} at its clock edge",
                              f"output never settles to 0.5 LSB of code {codes[start]} within its hold")
        times.append(exit_time - opening)
    return float(max(times))


def last_exit(points, samples, final, tolerance, settled_at_start, never_settled):
    """Interpolated time of the samples' last exit from final +- tolerance.

    The samples must start outside the band and end inside it; otherwise the ValueError carries
    the matching message.
    """
    outside = np.nonzero(np.abs(samples - final) > tolerance)[0]
    if len(outside) == 0 or outside[0] != 0:
        raise ValueError(settled_at_start)
    last = outside[-1]
    if last == len(samples) - 1:
        raise ValueError(never_settled)
    bound = final + np.sign(samples[last] - final) * tolerance
    fraction = (bound - samples[last]) / (samples[last + 1] - samples[last])
    return float(points[last] + fraction * (points[last + 1] - points[last]))


# GLITCH

def glitch_area(time, values, edges, codes):
    """Worst integral of |v - ideal step| over the output window of a code change, in V s.

    The ideal step moves from the settled initial to the settled final value at the first
    50 % crossing after the edge.
    """
    areas = []
    for start, end in holds(codes):
        initial, final = _levels(time, values, edges, codes, start, end)
        opening, closing = (edge(edges, index) for index in output_window(start))
        points, samples = window_points(time, values, opening, closing)

        middle = (initial + final) / 2
        direction = 1 if final > initial else -1
        if direction * (samples[0] - middle) >= 0:
            raise ValueError(f"output already past 50 % of the step to code {codes[start]} at its clock edge")
        found = crossings(points, samples, middle, direction)
        if len(found) == 0:
            raise ValueError(f"output never crosses 50 % of the step to code {codes[start]} within the window")
        step = found[0]

        before = points < step
        head_time = np.append(points[before], step)
        head = np.append(samples[before], middle)
        tail_time = np.insert(points[~before], 0, step)
        tail = np.insert(samples[~before], 0, middle)
        area = np.trapezoid(np.abs(head - initial), head_time) + np.trapezoid(np.abs(tail - final), tail_time)
        areas.append(area)
    return float(max(areas))


# LATCH TIMING

def latch_events(time, latch_clock, inputs):
    """Falls and rises of the latch clock, and every latch-input crossing, in time order.

    Inputs are judged at the latch clock's own 50 % level, because a column that never
    switches would otherwise cross a threshold placed in its noise.
    """
    threshold = midpoint(latch_clock)
    falls = crossings(time, latch_clock, threshold, -1)
    rises = crossings(time, latch_clock, threshold, +1)
    if len(falls) == 0:
        raise ValueError("latch clock never falls")
    changes = np.sort(np.concatenate([crossings(time, column, threshold) for column in inputs]))
    if len(changes) == 0:
        raise ValueError("no latch input ever changes")
    return falls, rises, changes


def hold_margin(time, latch_clock, inputs):
    """Least time from a latch clock fall to the first latch-input change that follows it.

    Inputs may change only while the latch clock is low. Every input crossing is assigned to
    the fall inside its own clock period (between two rising edges), so a change while the
    latch is still open comes out as a negative margin.
    """
    falls, rises, changes = latch_events(time, latch_clock, inputs)
    margins = []
    for fall in falls:
        opened = rises[rises < fall].max(initial=time[0])
        reopened = rises[rises > fall].min(initial=time[-1])
        period = changes[(changes > opened) & (changes <= reopened)]
        if len(period):
            margins.append(period[0] - fall)
    if not margins:
        raise ValueError("no latch input changes within a latch clock period")
    return float(min(margins))


def setup_margin(time, latch_clock, inputs):
    """Least time from the last latch-input change to the latch clock rise that follows it.

    Each input crossing is assigned to the closed phase that it follows (between two falling
    edges), so data that arrives after the latch has opened comes out as a negative margin.
    Crossings before the first fall belong to no closed phase and are left out.
    """
    falls, rises, changes = latch_events(time, latch_clock, inputs)
    margins = []
    for fall in falls:
        closed_until = falls[falls > fall].min(initial=time[-1])
        opening = rises[(rises > fall) & (rises <= closed_until)]
        period = changes[(changes > fall) & (changes <= closed_until)]
        if len(period) and len(opening):
            margins.append(opening[0] - period[-1])
    if not margins:
        raise ValueError("no latch input changes between a latch clock fall and the next opening")
    return float(min(margins))
