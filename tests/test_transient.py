import numpy as np
import pytest

from nansteer.timing import PERIOD, edge_time
from nansteer.transient import glitch_area, hold_margin, holds, settling_time, setup_margin
from nansteer.waveform import clock_edges

STEP = 5e-12
RAMP = 50e-12
LSB = 0.8 / 255


def grid(stop):
    return np.arange(int(round(stop / STEP)) + 1) * STEP


def clock(time, count, high=0.0, width=PERIOD / 2):
    points, levels = [0.0], [0.0]
    for index in range(count):
        rise = edge_time(index) + high
        points += [rise - RAMP / 2, rise + RAMP / 2, rise + width - RAMP / 2, rise + width + RAMP / 2]
        levels += [0.0, 1.8, 1.8, 0.0]
    return np.interp(time, points, levels)


def level(code):
    return (code - 127.5) * LSB


def first_order(time, codes, delay, taus, late=()):
    """Output that leaves for each new code at edge k+1 plus delay, with its own time constant."""
    output = np.full_like(time, level(codes[0]))
    for start, _ in holds(codes):
        move = edge_time(start + 1 + (1 if start in late else 0)) + delay
        after = time >= move
        initial = np.interp(move, time, output)
        target = level(codes[start])
        output[after] = target + (initial - target) * np.exp(-(time[after] - move) / taus[start])
    return output


# SETTLING

STEP_CODES = [0] * 4 + [255] * 4 + [0] * 4


def settle(taus, delay=0.2e-9, late=()):
    time = grid(72e-9)
    edges = clock_edges(time, clock(time, 14))
    return settling_time(time, first_order(time, STEP_CODES, delay, taus, late), edges, STEP_CODES)


def test_exponential_settling_time():
    assert settle({4: 0.3e-9, 8: 0.3e-9}) == pytest.approx(0.2e-9 + 0.3e-9 * np.log(510), abs=0.1e-12)


@pytest.mark.parametrize("taus", [{4: 0.5e-9, 8: 0.3e-9}, {4: 0.3e-9, 8: 0.5e-9}])
def test_slower_direction_is_worst(taus):
    assert settle(taus) == pytest.approx(0.2e-9 + 0.5e-9 * np.log(510), abs=0.1e-12)


def test_late_step_counts_from_its_own_edge():
    expected = PERIOD + 0.2e-9 + 0.3e-9 * np.log(510)
    assert settle({4: 0.3e-9, 8: 0.3e-9}, late=(8,)) == pytest.approx(expected, abs=0.1e-12)


def test_step_a_clock_early_fails():
    with pytest.raises(ValueError, match="a clock before"):
        settle({4: 0.3e-9, 8: 0.3e-9}, delay=0.2e-9 - PERIOD)


def test_step_that_never_settles_fails():
    time = grid(72e-9)
    edges = clock_edges(time, clock(time, 14))
    output = first_order(time, STEP_CODES, 0.2e-9, {4: 0.3e-9, 8: 0.3e-9})
    output += np.where(time > 50e-9, 3 * LSB * np.cos(2 * np.pi * time / 0.5e-9), 0)
    with pytest.raises(ValueError, match="never settles"):
        settling_time(time, output, edges, STEP_CODES)


def test_record_too_short_fails():
    time = grid(72e-9)
    edges = clock_edges(time, clock(time, 13))
    with pytest.raises(ValueError, match="edge 13 needed"):
        settling_time(time, first_order(time, STEP_CODES, 0.2e-9, {4: 0.3e-9, 8: 0.3e-9}), edges, STEP_CODES)


# GLITCH

GLITCH_CODES = [127] * 4 + [128] * 4 + [127] * 4
HALF_RAMP = 20e-12


def glitch_wave(time, bumps, move=1e-9, extra=()):
    """Ramp at move after edge k+1, and a triangle of height bumps[k] away from the new code before it."""
    points, levels = [0.0], [level(127)]
    triangles = list(extra)
    for start, _ in holds(GLITCH_CODES):
        opening = edge_time(start + 1)
        old, new = level(GLITCH_CODES[start - 1]), level(GLITCH_CODES[start])
        points += [opening + move - HALF_RAMP, opening + move + HALF_RAMP]
        levels += [old, new]
        triangles.append((opening + 400e-12, -np.sign(new - old) * bumps[start]))
    output = np.interp(time, points, levels)
    for centre, height in triangles:
        output += np.interp(time, [centre - 200e-12, centre, centre + 200e-12], [0.0, height, 0.0])
    return output


def area(bumps, **options):
    time = grid(72e-9)
    edges = clock_edges(time, clock(time, 14))
    return glitch_area(time, glitch_wave(time, bumps, **options), edges, GLITCH_CODES)


def expected(height):
    return height * 200e-12 + LSB * HALF_RAMP / 2


@pytest.mark.parametrize("bumps", [{4: 20e-3, 8: 10e-3}, {4: 10e-3, 8: 20e-3}])
def test_triangular_glitch_area_worst_of_both(bumps):
    assert area(bumps) == pytest.approx(expected(20e-3), rel=1e-6)


def test_ramp_alone_is_its_two_triangles():
    assert area({4: 0.0, 8: 0.0}) == pytest.approx(LSB * HALF_RAMP / 2, rel=1e-6)


def test_disturbance_outside_the_window_is_not_counted():
    outside = [(edge_time(5) - 3e-9, 50e-3), (edge_time(6) + 1e-9, 50e-3)]
    assert area({4: 20e-3, 8: 10e-3}, extra=outside) == pytest.approx(expected(20e-3), rel=1e-6)


def test_glitch_a_clock_early_fails():
    with pytest.raises(ValueError, match="a clock before"):
        area({4: 20e-3, 8: 10e-3}, move=1e-9 - PERIOD)


def test_glitch_that_never_crosses_fails():
    with pytest.raises(ValueError, match="never crosses"):
        area({4: 20e-3, 8: 10e-3}, move=PERIOD + 1e-9)


# HOLD MARGIN

def latch_inputs(time, changes):
    columns = [1e-3 * np.sin(2 * np.pi * time / 3.1e-9 + bit) for bit in range(19)]   # quiet rails
    for bit, when in changes:
        columns[bit] = columns[bit] + np.interp(time, [when - RAMP / 2, when + RAMP / 2], [0.0, 1.8])
    return columns


def margin(changes):
    time = grid(60e-9)
    latch_clock = clock(time, 11, high=0.1e-9)
    return hold_margin(time, latch_clock, latch_inputs(time, changes))


def fall(index):
    return edge_time(index) + 0.1e-9 + PERIOD / 2


@pytest.mark.parametrize("changes", [[(3, fall(2) + 300e-12), (17, fall(5) + 150e-12)],
                                     [(3, fall(2) + 150e-12), (17, fall(5) + 300e-12)]])
def test_hold_margin_is_the_least(changes):
    assert margin(changes) == pytest.approx(150e-12, abs=0.1e-12)


def test_only_first_change_after_a_fall_counts():
    assert margin([(0, fall(3) + 400e-12), (9, fall(3) + 250e-12)]) == pytest.approx(250e-12, abs=0.1e-12)


@pytest.mark.parametrize("changes", [[(7, fall(4) - 200e-12), (2, fall(6) + 300e-12)],
                                     [(2, fall(2) + 300e-12), (7, fall(4) - 200e-12)]])
def test_change_while_latch_open_is_negative(changes):
    assert margin(changes) == pytest.approx(-200e-12, abs=0.1e-12)


def test_change_just_after_latch_opens_is_negative():
    opened = edge_time(6) + 0.1e-9
    assert margin([(5, opened + 0.2e-9)]) == pytest.approx(opened + 0.2e-9 - fall(6), abs=0.1e-12)


def test_no_input_change_fails():
    with pytest.raises(ValueError, match="no latch input"):
        margin([])


# SETUP MARGIN

def setup(changes):
    time = grid(60e-9)
    latch_clock = clock(time, 11, high=0.1e-9)
    return setup_margin(time, latch_clock, latch_inputs(time, changes))


def opening(index):
    return edge_time(index) + 0.1e-9


@pytest.mark.parametrize("changes", [[(3, opening(3) - 400e-12), (17, opening(6) - 250e-12)],
                                     [(3, opening(3) - 250e-12), (17, opening(6) - 400e-12)]])
def test_setup_margin_is_the_least(changes):
    assert setup(changes) == pytest.approx(250e-12, abs=0.1e-12)


def test_only_last_change_before_an_opening_counts():
    assert setup([(0, opening(4) - 900e-12), (9, opening(4) - 300e-12)]) == pytest.approx(300e-12, abs=0.1e-12)


@pytest.mark.parametrize("changes", [[(7, opening(5) + 200e-12), (2, opening(8) - 300e-12)],
                                     [(2, opening(3) - 300e-12), (7, opening(5) + 200e-12)]])
def test_data_after_the_latch_opens_is_negative(changes):
    assert setup(changes) == pytest.approx(-200e-12, abs=0.1e-12)


def test_setup_without_input_change_fails():
    with pytest.raises(ValueError, match="no latch input"):
        setup([])


def test_setup_without_latch_clock_fails():
    time = grid(60e-9)
    with pytest.raises(ValueError, match="never moves"):
        setup_margin(time, np.zeros_like(time), latch_inputs(time, [(3, 20e-9)]))
