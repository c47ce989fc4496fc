import numpy as np

from nansteer.timing import FIRST_EDGE, PERIOD, SETTLED_SPAN, output_window

EDGE_SPACING_TOLERANCE = 0.1 * PERIOD


# READING

def read_table(path, names, scale="time", increasing=True):
    """Named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The scale is looked up by name and otherwise taken from the first column, because
    ngspice names it after the analysis rather than after the bench.
    """
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0]
    if any(_is_number(field) for field in header):
        raise ValueError(f"{path}: first line holds numbers, not column names")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column name in {' '.join(header)}")

    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = numeric_rows(path, rows, 2, len(header))

    columns = {}
    for name in names:
        if name in header:
            columns[name] = data[:, header.index(name)]
        elif name == scale:
            columns[name] = data[:, 0]
        else:
            raise ValueError(f"{path}: no column '{name}' (columns: {' '.join(header)})")
    if increasing and scale in columns and np.any(np.diff(columns[scale]) < 0):
        raise ValueError(f"{path}: {scale} column is not in increasing order")
    return columns


def numeric_rows(path, rows, first_line, width):
    """Split lines as an array of floats: every row holds width fields, and every value is finite."""
    for number, row in enumerate(rows, start=first_line):
        if len(row) != width:
            raise ValueError(f"{path}: line {number} has {len(row)} fields, {width} expected")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric field ({error})") from None
    if not np.all(np.isfinite(data)):
        line = first_line + int(np.argwhere(~np.isfinite(data))[0][0])
        raise ValueError(f"{path}: NaN or infinite value on line {line}")
    return data


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# CROSSINGS AND EDGES

def midpoint(values):
    low, high = float(np.min(values)), float(np.max(values))
    if not high > low:
        raise ValueError("column never moves, so it has no 50 % level")
    return (low + high) / 2


def crossings(time, values, threshold, direction=0):
    """Interpolated times where values cross threshold: rising (+1), falling (-1) or both (0)."""
    below = values < threshold
    rising = below[:-1] & ~below[1:]
    falling = ~below[:-1] & below[1:]
    if direction > 0:
        found = rising
    elif direction < 0:
        found = falling
    else:
        found = rising | falling
    index = np.nonzero(found)[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_edges(time, clock):
    """Rising 50 % crossings of the bench clock, checked against the nominal grid.

    A lost or doubled edge would shift every later window by a period, so the spacing
    and the position of edge 0 are checked rather than trusted.
    """
    edges = crossings(time, clock, midpoint(clock), +1)
    if len(edges) == 0:
        raise ValueError("clock has no rising edge")
    if abs(edges[0] - FIRST_EDGE) > PERIOD / 2:
        raise ValueError(f"first clock edge at {edges[0] * 1e9:.3f} ns, expected near {FIRST_EDGE * 1e9:.3f} ns")
    spacing = np.diff(edges)
    bad = np.nonzero(np.abs(spacing - PERIOD) > EDGE_SPACING_TOLERANCE)[0]
    if len(bad):
        where = edges[bad[0]] * 1e9
        raise ValueError(f"clock edge missing or extra after {where:.3f} ns (spacing {spacing[bad[0]] * 1e9:.3f} ns)")
    return edges


def edge(edges, index):
    if index < 0 or index >= len(edges):
        raise ValueError(f"record has {len(edges)} clock edges, edge {index} needed")
    return float(edges[index])


# WINDOWS

def window_mean(time, values, start, stop):
    if not stop > start:
        raise ValueError("empty window")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record")
    points, samples = window_points(time, values, start, stop)
    return float(np.trapezoid(samples, points) / (stop - start))


def window_points(time, values, start, stop):
    """Points of the record inside [start, stop], with both ends interpolated in."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return points, samples


def output_mean(time, values, edges, index):
    """Mean over the whole output window of the code at this index."""
    opening, closing = output_window(index)
    return window_mean(time, values, edge(edges, opening), edge(edges, closing))


def settled(time, values, edges, index):
    """Settled value of the code at this index, from the end of its output window."""
    closing = edge(edges, output_window(index)[1])
    return window_mean(time, values, closing - SETTLED_SPAN, closing)
