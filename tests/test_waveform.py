import numpy as np
import pytest

from nansteer.timing import PERIOD, edge_time
from nansteer.waveform import clock_edges, crossings, output_mean, read_table, settled, window_mean

STEP = 5e-12
RAMP = 50e-12


def clock(time, count, delay=0.0, skip=()):
    points, levels = [0.0], [0.0]
    for index in range(count):
        if index in skip:
            continue
        rise = edge_time(index) + delay
        points += [rise - RAMP / 2, rise + RAMP / 2, rise + PERIOD / 2 - RAMP / 2, rise + PERIOD / 2 + RAMP / 2]
        levels += [0.0, 1.8, 1.8, 0.0]
    return np.interp(time, points, levels)


def grid(stop):
    return np.arange(int(round(stop / STEP)) + 1) * STEP


def write(path, header, rows):
    path.write_text(header + "\n" + "".join(" ".join(row) + "\n" for row in rows))
    return path


# READING

GOOD_ROWS = [["0.0", "0.1", "1.8"], ["1e-9", "0.2", "0.0"], ["2e-9", "0.3", "1.8"]]


def test_columns_by_name_in_any_order(tmp_path):
    path = write(tmp_path / "a.txt", " time clk vdiff", [[t, c, v] for t, v, c in GOOD_ROWS])
    table = read_table(path, ["time", "vdiff", "clk"])
    assert table["vdiff"] == pytest.approx([0.1, 0.2, 0.3])
    assert table["clk"] == pytest.approx([1.8, 0.0, 1.8])
    assert table["time"] == pytest.approx([0.0, 1e-9, 2e-9])


def test_first_column_is_time_whatever_its_name(tmp_path):
    path = write(tmp_path / "a.txt", "scale vdiff clk", GOOD_ROWS)
    assert read_table(path, ["time", "vdiff"])["time"] == pytest.approx([0.0, 1e-9, 2e-9])


@pytest.mark.parametrize("header, rows", [
    ("time vdiff", [row[:2] for row in GOOD_ROWS]),                     # missing column
    ("time vdiff clk", [GOOD_ROWS[0], ["1e-9", "0.2x", "0.0"], GOOD_ROWS[2]]),   # non-numeric field
    ("time vdiff clk", GOOD_ROWS + [["3e-9", "0.4"]]),                 # truncated last row
    ("time vdiff clk", [GOOD_ROWS[0], ["1e-9", "nan", "0.0"], GOOD_ROWS[2]]),
    ("time vdiff clk", GOOD_ROWS[:1]),                                 # too few rows
    ("0.0 0.1 1.8", GOOD_ROWS),                                        # no header
    ("time vdiff vdiff clk", [row + ["0"] for row in GOOD_ROWS]),
    ("time vdiff clk", [GOOD_ROWS[1], GOOD_ROWS[0], GOOD_ROWS[2]]),    # time runs back
])
def test_garbled_file_fails(tmp_path, header, rows):
    path = write(tmp_path / "a.txt", header, rows)
    with pytest.raises(ValueError):
        read_table(path, ["time", "vdiff", "clk"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_table(tmp_path / "none.txt", ["time"])


def test_empty_file_fails(tmp_path):
    (tmp_path / "a.txt").write_text("\n")
    with pytest.raises(ValueError):
        read_table(tmp_path / "a.txt", ["time"])


# EDGES

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, values, 0.25, +1) == pytest.approx([0.25])
    assert crossings(time, values, 0.25, -1) == pytest.approx([2.75])
    assert crossings(time, values, 0.25) == pytest.approx([0.25, 2.75])


def test_clock_edges_at_midswing():
    time = grid(60e-9)
    edges = clock_edges(time, clock(time, 11, delay=130e-12))
    assert len(edges) == 11
    assert edges == pytest.approx([edge_time(index) + 130e-12 for index in range(11)], abs=1e-15)


@pytest.mark.parametrize("skip", [(0,), (4,)])
def test_missing_clock_edge_fails(skip):
    time = grid(60e-9)
    with pytest.raises(ValueError):
        clock_edges(time, clock(time, 11, skip=skip))


def test_flat_clock_fails():
    time = grid(20e-9)
    with pytest.raises(ValueError):
        clock_edges(time, np.zeros_like(time))


def test_clock_starting_a_period_early_fails():
    time = grid(30e-9)
    with pytest.raises(ValueError):
        clock_edges(time, clock(time, 6, delay=RAMP - PERIOD))


# WINDOWS

def test_window_mean_of_a_ramp_is_its_middle():
    time = grid(10e-9)
    ramp = time * 1e9
    assert window_mean(time, ramp, 2.0013e-9, 3.5e-9) == pytest.approx((2.0013 + 3.5) / 2)
    with pytest.raises(ValueError):
        window_mean(time, ramp, 9e-9, 11e-9)


def test_output_of_code_k_is_read_between_edges_k_plus_1_and_k_plus_2():
    time = grid(40e-9)
    edges = clock_edges(time, clock(time, 7))
    codes = [3, 9, 4, 8, 1]
    delay = 100e-12
    points, levels = [0.0], [codes[0]]
    for index, code in enumerate(codes[1:], start=1):
        move = edge_time(index + 1) + delay
        points += [move, move + RAMP]
        levels += [levels[-1], code]
    output = np.interp(time, points, levels)

    assert [settled(time, output, edges, index) for index in range(len(codes))] == pytest.approx(codes)
    previous = [codes[0]] + codes[:-1]
    expected = [(old * delay + (old + new) / 2 * RAMP + new * (PERIOD - delay - RAMP)) / PERIOD
                for old, new in zip(previous, codes)]
    assert [output_mean(time, output, edges, index) for index in range(len(codes))] == pytest.approx(expected)
    with pytest.raises(ValueError):
        settled(time, output, edges, len(codes) + 1)
