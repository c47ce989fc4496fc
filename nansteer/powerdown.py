"""Power-down measurements: pd's edges, the standby current, the wake time and the lowest output.

The powerdown bench starts in power-down, lets pd fall, runs the converter at code 255 and lets pd
rise again to the end of the record.
"""

import numpy as np

from nansteer.transient import last_exit
from nansteer.waveform import crossings, midpoint, window_mean

STANDBY_WINDOW = 1e-6          # the standby current is the mean over the last microsecond of power-down
FINAL_WINDOW = (15e-9, 5e-9)   # full scale is the mean from 15 to 5 ns before pd rises
SETTLED_SPAN = 300e-9          # the output must stay in its band this long before that window
WAKE_TOLERANCE = 0.5           # LSB


def pd_edges(time, pd):
    """Times of pd's one fall and then one rise at its 50 % level."""
    level = midpoint(pd)
    falls, rises = crossings(time, pd, level, -1), crossings(time, pd, level, +1)
    if len(falls) != 1 or len(rises) != 1:
        raise ValueError(f"pd has {len(falls)} falls and {len(rises)} rises, one of each expected")
    if not rises[0] > falls[0]:
        raise ValueError("pd rises before it falls")
    return float(falls[0]), float(rises[0])


def standby_current(time, supply, ground, rise):
    """Mean over the record's last microsecond, which must lie after pd rises, of what the supplies
    deliver and of what the grounds return, the larger of the two."""
    stop = float(time[-1])
    start = stop - STANDBY_WINDOW
    if not start > rise:
        raise ValueError(f"power-down lasts {(stop - rise) * 1e9:.0f} ns, under the standby window")
    return max(window_mean(time, supply, start, stop), window_mean(time, ground, start, stop))


def full_scale(time, vdiff, rise):
    """Output at code 255 after the wake: the mean from 15 to 5 ns before pd rises, clear of its edge."""
    early, late = FINAL_WINDOW
    return window_mean(time, vdiff, rise - early, rise - late)


def wake_time(time, vdiff, final, fall, rise):
    """Time from pd's fall to the output's last exit from final +- 0.5 LSB.

    vdiff spans two full scales from code 0 to code 255, so an LSB is 2 final / 255. The output
    must lie outside the band when pd falls, since power-down puts it at zero, and inside it for
    the 300 ns before the window of its final value, or the wake is undecided.
    """
    if not final > 0:
        raise ValueError(f"full scale after the wake is {final:g}, not above zero")
    tolerance = WAKE_TOLERANCE * 2 * final / 255
    end = rise - FINAL_WINDOW[0]
    span = (time >= fall) & (time <= end)
    points, samples = time[span], vdiff[span]
    if len(points) < 2:
        raise ValueError("no record between pd's fall and its rise")
    exit_time = last_exit(points, samples, final, tolerance,
                          "output already within 0.5 LSB of full scale when pd falls",
                          "output not within 0.5 LSB of full scale before pd rises")
    if exit_time > end - SETTLED_SPAN:
        raise ValueError(f"output settles only {(end - exit_time) * 1e9:.0f} ns before pd rises, "
                         f"under {SETTLED_SPAN * 1e9:.0f} ns")
    return float(exit_time - fall)


def lowest_output(outp, outn):
    """Lowest voltage on either output over the record."""
    return float(min(np.min(outp), np.min(outn)))
