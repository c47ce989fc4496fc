import dataclasses
import math

import numpy as np
import pytest

from nansteer import rnm
from nansteer.linearity import endpoint_linearity
from nansteer.timing import PERIOD, SETTLED_SPAN, edge_time
from nansteer.waveform import window_mean

I_LSB = rnm.I_LSB
R = 200.0
C = 1.3e-12
TAU = R * C
DELAY = 0.5e-9
RAMP = 100e-12
CODES = np.arange(256)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return rnm.compile_model(tmp_path_factory.mktemp("model") / "model.vvp")


@pytest.fixture
def model(image, tmp_path):
    def run(parameters, codes, mode, step=None):
        return rnm.run(parameters, codes, mode, tmp_path, step=step, image=image)
    return run


def ideal_levels():
    return R * I_LSB * (2 * CODES - 255)


def closed_form(parameters, code):
    """R sum_on (I + g V0) / (1 + R sum_on g) on each side, and vdiff."""
    levels = {}
    for side in (True, False):
        source = load = 0.0
        for cell in parameters.cells:
            number = int(cell.name[1:])
            on = bool(code >> number & 1) if cell.name.startswith("b") else code >> 4 > number
            if on == side:
                source += cell.current + cell.conductance * parameters.v0
                load += cell.conductance
        levels[side] = parameters.rload * source / (1 + parameters.rload * load)
    return levels[True] - levels[False]


def varied_parameters():
    """Every cell a little off in current, conductance, delay and ramp, by a fixed pattern."""
    cells = []
    for k, cell in enumerate(rnm.ideal_parameters().cells):
        cells.append(rnm.Cell(cell.name, cell.units,
                              cell.current * (1 + 0.01 * math.sin(3 * k)),
                              cell.units * 5e-9 * (1 + 0.3 * math.cos(k)),
                              0.45e-9 + 10e-12 * math.sin(5 * k), 150e-12 + 20e-12 * math.cos(2 * k),
                              0.47e-9 + 12e-12 * math.cos(7 * k), 170e-12 + 15e-12 * math.sin(k)))
    return dataclasses.replace(rnm.ideal_parameters(), cells=tuple(cells))


def with_conductance(per_unit):
    parameters = rnm.ideal_parameters()
    cells = tuple(dataclasses.replace(cell, conductance=per_unit * cell.units) for cell in parameters.cells)
    return dataclasses.replace(parameters, cells=cells)


# STATIC LEVELS

def test_ideal_static_levels_are_exact(model):
    levels = model(rnm.ideal_parameters(), None, "static")
    assert np.array_equal(levels.code, CODES)
    assert levels.vdiff == pytest.approx(ideal_levels(), rel=1e-9, abs=0)
    linearity = endpoint_linearity(levels.vdiff)
    assert linearity.inl_lsb < 1e-9
    assert linearity.dnl_lsb < 1e-9


@pytest.mark.parametrize("name, first_on", [("t5", 96), ("t10", 176)])
@pytest.mark.parametrize("error", [0.3, -0.3])
def test_one_cell_current_error(model, name, first_on, error):
    parameters = rnm.ideal_parameters().with_cell(name, current=(16 + error) * I_LSB)
    vdiff = model(parameters, None, "static").vdiff

    # The extra current adds to vdiff while the cell is on outp and takes from it while on outn.
    on = CODES >= first_on
    shift = np.where(on, error, -error) * R * I_LSB
    assert vdiff - ideal_levels() == pytest.approx(shift, abs=1e-9 * R * I_LSB)

    # The endpoint line is 255 + error unit steps high, so the cell's step is off by error.
    linearity = endpoint_linearity(vdiff)
    worst = abs(error) * max(255 - first_on, first_on - 1) / (255 + error)
    assert linearity.inl_lsb == pytest.approx(worst, rel=1e-9, abs=0)
    assert linearity.inl[first_on] == pytest.approx(error * (255 - first_on) / (255 + error), rel=1e-9, abs=0)
    assert linearity.dnl[first_on - 1] == pytest.approx((1 + error) * 255 / (255 + error) - 1, rel=1e-9, abs=0)


@pytest.mark.parametrize("sign", [1, -1])
def test_output_conductance_closed_form(model, sign):
    parameters = with_conductance(sign * 1e-7)
    vdiff = model(parameters, None, "static").vdiff
    expected = np.array([closed_form(parameters, code) for code in CODES])
    assert vdiff == pytest.approx(expected, rel=1e-9, abs=0)

    # To first order g pulls each node toward v0 by R g (v0 - V) for each unit on that side.
    error = vdiff - ideal_levels()
    vp = R * I_LSB * CODES
    vn = R * I_LSB * (255 - CODES)
    first_order = sign * 1e-7 * R * (CODES * (0.2 - vp) - (255 - CODES) * (0.2 - vn))
    assert np.abs(error).max() > 100 * R * I_LSB * 1e-3
    assert error == pytest.approx(first_order, rel=0.02, abs=1e-3 * R * I_LSB)


def test_output_conductance_error_flips_with_g(model):
    plus = model(with_conductance(1e-7), None, "static").vdiff - ideal_levels()
    minus = model(with_conductance(-1e-7), None, "static").vdiff - ideal_levels()
    moved = np.abs(plus) > 1e-3 * R * I_LSB
    assert moved.sum() > 200
    assert np.all(np.sign(plus[moved]) == -np.sign(minus[moved]))


def test_settled_record_reaches_closed_form(model):
    """Each code held for two periods, so the second window ends settled to far below 1e-12 V."""
    parameters = varied_parameters()
    codes = [code for code in [0, 255, 17, 200, 128, 127, 96, 95] for _ in range(2)]
    record = model(parameters, codes, "record")
    expected = np.array([closed_form(parameters, code) for code in codes[1::2]])
    assert record.settled[1::2] == pytest.approx(expected, abs=1e-12)


# GLITCH FROM SKEW

def skewed(on_late=0.0, off_late=0.0):
    """b0 and b1 both of two units. Code 1 to 2 turns b1 on and b0 off, late by the given skews."""
    parameters = rnm.ideal_parameters().with_cell("b0", current=2 * I_LSB)
    parameters = parameters.with_cell("b1", delay_to_p=DELAY + on_late)
    return parameters.with_cell("b0", delay_to_n=DELAY + off_late)


GLITCH_CODES = [1] * 3 + [2] * 3 + [1] * 3


def glitch_area(model, parameters):
    """Integral of vdiff less its settled level over the whole record, in V s."""
    record = model(parameters, GLITCH_CODES, "record")
    level = closed_form(parameters, 1)
    assert closed_form(parameters, 2) == pytest.approx(level, rel=1e-12, abs=0)
    return float(np.sum(record.mean - level) * PERIOD)


@pytest.mark.parametrize("skew", [20e-12, 40e-12])
def test_late_turn_on_dips(model, skew):
    # both cells on outn for the skew
    assert glitch_area(model, skewed(on_late=skew)) == pytest.approx(-2 * 2 * I_LSB * R * skew, rel=1e-6, abs=0)


@pytest.mark.parametrize("skew", [20e-12, 40e-12])
def test_late_turn_off_peaks(model, skew):
    # both cells on outp for the skew
    assert glitch_area(model, skewed(off_late=skew)) == pytest.approx(2 * 2 * I_LSB * R * skew, rel=1e-6, abs=0)


def test_no_skew_no_glitch(model):
    assert abs(glitch_area(model, skewed())) < 1e-6 * 2 * 2 * I_LSB * R * 20e-12


# CONDUCTANCE STEP

def test_conductance_moves_at_the_ramp_centre(model):
    """With C tiny each node follows J/G, so the window mean of code 16 after code 0 is a sum of pieces.

    Only t0 moves, n to p, and its conductance g is large enough that G changes by 2 %.
    """
    g = 1e-4
    parameters = dataclasses.replace(rnm.ideal_parameters(), cload=1e-21).with_cell("t0", conductance=g)
    record = model(parameters, [0, 0, 16, 16], "record")

    moving = 16 * I_LSB + g * 0.2
    total = 255 * I_LSB + g * 0.2
    before = DELAY - RAMP / 2
    after = PERIOD - DELAY - RAMP / 2
    half = RAMP / 2
    with_g, without_g = 1 / R + g, 1 / R
    outp = half * (moving / 4) / without_g + half * (3 * moving / 4) / with_g + after * moving / with_g
    outn = (before * total / with_g + half * (total - moving / 4) / with_g
            + half * (total - 3 * moving / 4) / without_g + after * (total - moving) / without_g)
    assert record.mean[2] == pytest.approx((outp - outn) / PERIOD, rel=1e-9, abs=0)
    assert record.mean[1] == pytest.approx(-total / with_g, rel=1e-9, abs=0)
    assert record.mean[3] == pytest.approx(moving / with_g - (total - moving) / without_g, rel=1e-9, abs=0)


# RC RESPONSE

def test_full_scale_step_follows_rc(model):
    record = model(rnm.ideal_parameters(), [0] * 3 + [255] * 3, "wave", step=10e-12)

    # The code at index 3 reaches the cells at edge 4, and J ramps over RAMP around DELAY.
    opening = edge_time(4) + DELAY - RAMP / 2
    closing = opening + RAMP
    full_scale = 255 * R * I_LSB
    slope = 2 * full_scale / R / RAMP

    def sample(time_point):
        index = int(np.argmin(np.abs(record.time - time_point)))
        assert abs(record.time[index] - time_point) < 1e-15
        return record.vdiff[index]

    def in_ramp(elapsed):
        return -full_scale + R * slope * (elapsed - TAU * (1 - math.exp(-elapsed / TAU)))

    assert sample(opening) == pytest.approx(-full_scale, abs=1e-9)
    assert sample(opening + RAMP / 2) == pytest.approx(in_ramp(RAMP / 2), abs=1e-9)
    at_closing = in_ramp(RAMP)
    assert sample(closing) == pytest.approx(at_closing, abs=1e-9)
    for taus in (1, 2, 4):
        expected = full_scale + (at_closing - full_scale) * math.exp(-taus)
        assert sample(closing + taus * TAU) == pytest.approx(expected, abs=1e-9)


# RECORD AGAINST WAVE

def test_record_means_match_the_wave(model):
    codes = [0, 255, 17, 200, 128, 127, 128, 64, 192, 0, 255, 15, 16]
    record = model(varied_parameters(), codes, "wave", step=1e-12)
    assert np.array_equal(record.index, np.arange(len(codes)))
    assert record.time[-1] == edge_time(len(codes) + 1)
    for index in range(len(codes)):
        opening, closing = edge_time(index + 1), edge_time(index + 2)
        mean = window_mean(record.time, record.vdiff, opening, closing)
        settled = window_mean(record.time, record.vdiff, closing - SETTLED_SPAN, closing)
        assert record.mean[index] == pytest.approx(mean, rel=1e-6, abs=0)
        assert record.settled[index] == pytest.approx(settled, rel=1e-6, abs=0)


def test_latency_moves_the_wave_and_the_windows(model):
    codes = [0, 255, 17, 200, 128]
    one = model(varied_parameters(), codes, "wave", step=10e-12)
    two = model(dataclasses.replace(varied_parameters(), latency=2), codes, "wave", step=10e-12)
    assert two.mean == pytest.approx(one.mean, rel=1e-9, abs=0)
    assert two.settled == pytest.approx(one.settled, rel=1e-9, abs=0)
    shift = int(round(PERIOD / 10e-12))
    assert two.time.size == one.time.size + shift
    assert two.vdiff[shift:] == pytest.approx(one.vdiff, rel=1e-9, abs=1e-12)


def test_long_record_settles_on_every_code(model):
    codes = np.random.default_rng(11).integers(0, 256, 4096 + 8)
    record = model(rnm.ideal_parameters(), codes, "record")
    assert np.array_equal(record.index, np.arange(codes.size))
    # 3.95 ns of settling after the ramp, exp(-3.95 / 0.26) of a full-scale step at most
    assert record.settled == pytest.approx(R * I_LSB * (2 * codes - 255), abs=1e-6)


# BROKEN INPUTS

@pytest.fixture
def files(tmp_path):
    parameters_path = tmp_path / "good.params"
    codes_path = tmp_path / "good.codes"
    rnm.write_parameters(parameters_path, rnm.ideal_parameters())
    rnm.write_codes(codes_path, [0, 255, 0])
    return parameters_path, codes_path


def replace(old, new):
    def edit(text):
        assert old in text
        return text.replace(old, new, 1)
    return edit


def drop_line(start):
    def edit(text):
        lines = text.splitlines(keepends=True)
        kept = [line for line in lines if not line.startswith(start)]
        assert len(kept) == len(lines) - 1
        return "".join(kept)
    return edit


def repeat_line(start):
    def edit(text):
        line = next(line for line in text.splitlines(keepends=True) if line.startswith(start))
        return text + line
    return edit


BROKEN_PARAMETERS = {
    "missing cell": drop_line("cell t3 "),
    "repeated cell": repeat_line("cell t3 "),
    "unknown cell": replace("cell t14 ", "cell t15 "),
    "missing key": drop_line("cload "),
    "repeated key": repeat_line("v0 "),
    "unknown key": replace("latency 1\n", "latency 1\nskew 2e-11\n"),
    "extra field": replace("latency 1\n", "latency 1 2\n"),
    "garbled number": replace("7.843e-06", "7.8.43e-06"),
    "number with a tail": replace("cload 1.3e-12", "cload 1.3e-12F"),
    "word for a number": replace("rload 200.0", "rload two"),
    "zero rload": replace("rload 200.0", "rload 0"),
    "negative cload": replace("cload 1.3e-12", "cload -1.3e-12"),
    "zero ramp": replace(" 5e-10 1e-10\n", " 5e-10 0.0\n"),
    "wrong units": replace("cell b3 8 ", "cell b3 16 "),
    "latency not whole": replace("latency 1\n", "latency 1.5\n"),
    "ramp past the next edge": replace(" 0.0 5e-10 1e-10 ", " 0.0 4.99e-09 1e-10 "),
    "missing swing": drop_line("swing t7 "),
    "repeated swing": repeat_line("swing b1 "),
    "swing of no cell": replace("swing t14 ", "swing t15 "),
    "short swing": replace("swing b2 0.0 0.0", "swing b2 0.0"),
}


# VOLTAGE-DEPENDENT DELAY

def with_slope(name, slope_to_p, slope_to_n):
    parameters = rnm.ideal_parameters(delay=DELAY, ramp=RAMP, rload=R, cload=C)
    cells = tuple(dataclasses.replace(cell, slope_to_p=slope_to_p, slope_to_n=slope_to_n) if cell.name == name
                  else cell for cell in parameters.cells)
    return dataclasses.replace(parameters, cells=cells)


def b0_mean_shift(model, slope_to_p, slope_to_n, codes):
    """Window mean of the second code, with b0's slopes less without them."""
    plain = model(with_slope("b0", 0.0, 0.0), codes, "record").mean[1]
    sloped = model(with_slope("b0", slope_to_p, slope_to_n), codes, "record").mean[1]
    return sloped - plain


@pytest.mark.parametrize("slope", [100e-12, 200e-12])
def test_climbing_cell_arrives_late(model, slope):
    # 254 to 255 turns b0 towards outp while vdiff sits at the settled level of 254
    climb = R * I_LSB * (2 * 254 - 255)
    shift = b0_mean_shift(model, slope, 0.0, [254, 255, 255])
    assert shift == pytest.approx(-2 * I_LSB * R * slope * climb / PERIOD, rel=1e-6, abs=0)


def test_falling_cell_arrives_early(model):
    # 255 to 254 turns b0 towards outn, which sits below outp, so it climbs a negative voltage and
    # vdiff falls early, which lowers the window mean
    climb = -R * I_LSB * 255
    shift = b0_mean_shift(model, 0.0, 150e-12, [255, 254, 254])
    assert shift == pytest.approx(2 * I_LSB * R * 150e-12 * climb / PERIOD, rel=1e-6, abs=0)
    assert shift < 0


def test_slope_of_the_other_direction_does_nothing(model):
    assert b0_mean_shift(model, 0.0, 300e-12, [254, 255, 255]) == pytest.approx(0.0, abs=1e-15)


def test_slope_that_leaves_the_period_fails(model):
    with pytest.raises(RuntimeError):
        model(with_slope("b0", 20e-9, 0.0), [254, 255, 255], "record")


@pytest.mark.parametrize("case", BROKEN_PARAMETERS)
def test_broken_parameter_file_fails(image, files, tmp_path, case):
    parameters_path, codes_path = files
    broken = tmp_path / "broken.params"
    broken.write_text(BROKEN_PARAMETERS[case](parameters_path.read_text()))
    with pytest.raises(RuntimeError, match="model run failed"):
        rnm.simulate(image, broken, codes_path, tmp_path / "out", "record", count=3)


def test_good_files_run(image, files, tmp_path):
    record = rnm.simulate(image, *files, tmp_path / "out", "record", count=3)
    assert record.mean[0] == pytest.approx(-255 * R * I_LSB, rel=1e-12, abs=0)
    assert record.settled[1] == pytest.approx(255 * R * I_LSB, rel=1e-6, abs=0)


def test_missing_parameter_file_fails(image, files, tmp_path):
    with pytest.raises(RuntimeError, match="cannot open parameter file"):
        rnm.simulate(image, tmp_path / "none.params", files[1], tmp_path / "out", "record", count=3)


def test_missing_code_file_fails(image, files, tmp_path):
    with pytest.raises(RuntimeError, match="cannot open code file"):
        rnm.simulate(image, files[0], tmp_path / "none.codes", tmp_path / "out", "record", count=3)


@pytest.mark.parametrize("text", ["0\n256\n", "0\n12.5\n", "0\n1 2\n", "# nothing\n"])
def test_broken_code_file_fails(image, files, tmp_path, text):
    codes_path = tmp_path / "broken.codes"
    codes_path.write_text(text)
    with pytest.raises(RuntimeError, match="model run failed"):
        rnm.simulate(image, files[0], codes_path, tmp_path / "out", "record", count=2)


def test_short_output_fails(image, files, tmp_path):
    with pytest.raises(ValueError, match="3 lines, 4 expected"):
        rnm.simulate(image, *files, tmp_path / "out", "record", count=4)


@pytest.mark.parametrize("text, message", [("0 1.0 1.0\n1 nan 1.0\n", "NaN"),
                                           ("0 1.0 1.0\n1 1.0\n", "fields"),
                                           ("0 1.0 1.0\n2 1.0 1.0\n", "first column")])
def test_garbled_output_fails(tmp_path, text, message):
    path = tmp_path / "model.out"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        rnm.read_record(path, 2)


def test_missing_compiler_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="iverilog not found"):
        rnm.compile_model(tmp_path / "model.vvp")


def test_writer_refuses_a_missing_cell(tmp_path):
    parameters = rnm.ideal_parameters()
    with pytest.raises(ValueError, match="exactly once"):
        rnm.write_parameters(tmp_path / "p", dataclasses.replace(parameters, cells=parameters.cells[:-1]))


def test_writer_takes_a_dict(tmp_path):
    parameters = rnm.ideal_parameters()
    values = {field.name: getattr(parameters, field.name) for field in dataclasses.fields(parameters)}
    values["cells"] = {cell.name: dataclasses.astuple(cell)[1:] for cell in parameters.cells}
    rnm.write_parameters(tmp_path / "from_dict", values)
    rnm.write_parameters(tmp_path / "from_dataclass", parameters)
    assert (tmp_path / "from_dict").read_text() == (tmp_path / "from_dataclass").read_text()
