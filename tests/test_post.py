import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nansteer.stimulus import bench_codes
from nansteer.timing import PERIOD, edge_time

ROOT = Path(__file__).resolve().parents[1]
QUIET = {"PYTHONPATH": str(ROOT), "OPENBLAS_NUM_THREADS": "1"}   # numpy's thread pool costs more than it saves here
RAMP = 20e-12
DELAY = 100e-12                  # output moves this long after its clock edge
LSB = 0.8 / 255
FULL_SCALE = 1.98e-3
CODES = bench_codes()


# SYNTHETIC BENCH OUTPUT

def grid(stop, step):
    return np.arange(int(round(stop / step)) + 1) * step


def clock(time, count, high=0.0):
    points, levels = [0.0], [0.0]
    for index in range(count):
        rise = edge_time(index) + high
        points += [rise - 25e-12, rise + 25e-12, rise + PERIOD / 2 - 25e-12, rise + PERIOD / 2 + 25e-12]
        levels += [0.0, 1.8, 1.8, 0.0]
    return np.interp(time, points, levels)


def staircase(time, values, delay=DELAY, late=0.0):
    """Value k from edge k+1 plus delay, with a short linear ramp between values."""
    points, levels = [0.0], [values[0]]
    for index in range(1, len(values)):
        move = edge_time(index + 1) + delay + late
        points += [move, move + RAMP]
        levels += [values[index - 1], values[index]]
    return np.interp(time, points, levels)


def settling(time, values, tau):
    output = np.full_like(time, values[0])
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        move = edge_time(index + 1) + DELAY
        after = time >= move
        initial = np.interp(move, time, output)
        output[after] = values[index] + (initial - values[index]) * np.exp(-(time[after] - move) / tau[index])
    return output


def level(code):
    return (np.asarray(code) - 127.5) * LSB


def write(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.10e",
               header=" ".join(names), comments=" ")


COUNTS_LOG = "Total iterations = 5120\nTransient iterations = 5000\nTransient timepoints = 2048\n"


COUNTS = {"iterations": 5120, "time_points": 2048}


def run(project, bench, environment=None):
    env = dict(os.environ, **QUIET, SIGNOFF_DIR=str(project / "run"))
    env.update(environment or {})
    env = {name: value for name, value in env.items() if value is not None}
    result = subprocess.run([sys.executable, "-m", "nansteer.post", bench], cwd=project, env=env,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


@pytest.fixture
def project(tmp_path):
    subprocess.run([sys.executable, "-m", "nansteer.stimulus", "build/stimuli"], cwd=tmp_path, check=True,
                   env=dict(os.environ, **QUIET))
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "run.log").write_text(COUNTS_LOG)
    return tmp_path


# FUNCTION

def function_columns():
    codes = np.array(CODES["function"])
    time = grid(edge_time(len(codes) + 2), 20e-12)
    error = np.where(np.arange(len(codes)) == 20, 0.3, 0.0)      # index 20 is 0.3 LSB high
    columns = {"time": time, "vdiff": staircase(time, level(codes) + error * LSB)}
    columns["ip"] = staircase(time, FULL_SCALE * codes / 255)
    columns["in"] = staircase(time, FULL_SCALE * (255 - codes) / 255)
    columns["clk"] = clock(time, len(codes) + 3)
    return columns


def latch_columns(time, codes, hold):
    """Latch clock, and latch inputs that change this long after the latch clock falls."""
    codes = np.asarray(codes)
    columns = {"ck": clock(time, len(codes) + 3, high=0.1e-9)}
    bits = {f"t{bit}": (codes >> 4) > bit for bit in range(15)}
    bits.update({f"b{bit}": (codes >> bit) & 1 for bit in range(4)})
    for name, values in bits.items():
        columns[name] = staircase(time, 1.8 * np.asarray(values, dtype=float), delay=0.0,
                                  late=0.1e-9 + PERIOD / 2 + hold - PERIOD - RAMP / 2)
    return columns


def test_function(project):
    write(project / "run" / "function.txt", function_columns())
    result, figures = run(project, "function")
    assert result.returncode == 0, result.stderr
    assert figures["full_scale_ma"] == pytest.approx(1.98, rel=1e-6)
    assert figures["code_error_lsb"] == pytest.approx(0.3, rel=1e-4)
    assert "hold_margin_ps" not in figures


def test_function_needs_both_currents(project):
    columns = function_columns()
    del columns["in"]
    write(project / "run" / "function.txt", columns)
    result, figures = run(project, "function")
    assert result.returncode != 0 and not figures and "in" in result.stderr


# STATIC

def write_static(project, log):
    order = np.random.default_rng(5).permutation(256)
    levels = level(np.arange(256))
    levels[77] += 0.25 * LSB
    write(project / "run" / "static.txt", {"code": order * 1.0, "vdiff": levels[order]})
    if log is None:
        (project / "run" / "run.log").unlink()
    else:
        (project / "run" / "run.log").write_text(log)


def test_static(project):
    write_static(project, "Circuit: static\nNo. of Data Rows : 256\n" + COUNTS_LOG)
    result, figures = run(project, "static")
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"inl_lsb": 0.25, "dnl_lsb": 0.25, **COUNTS}, rel=1e-5)


@pytest.mark.parametrize("log", [None, "Note: Starting dynamic gmin stepping\nWarning: TRANSIENT OP started\n",
                                 "doAnalyses: TRAN:  Timestep too small\n", "Error: singular matrix\n"])
def test_static_fails_on_a_bad_or_missing_log(project, log):
    write_static(project, log)
    result, figures = run(project, "static")
    assert result.returncode != 0 and not figures and result.stderr


# STEP

def step_columns(taus=(0.3e-9, 0.4e-9)):
    codes = CODES["step"]
    time = grid(edge_time(len(codes) + 2), 5e-12)
    tau = {4: taus[0], 8: taus[1]}
    return {"time": time, "vdiff": settling(time, level(codes), tau), "clk": clock(time, len(codes) + 3)}


@pytest.mark.parametrize("taus", [(0.3e-9, 0.4e-9), (0.4e-9, 0.3e-9)])
def test_step(project, taus):
    write(project / "run" / "step.txt", step_columns(taus))
    result, figures = run(project, "step")
    assert result.returncode == 0, result.stderr
    assert figures["settle_ns"] == pytest.approx(0.1 + 0.4 * np.log(510), abs=1e-3)


# GLITCH

def glitch_columns(hold=400e-12):
    codes = CODES["glitch"]
    time = grid(edge_time(len(codes) + 2), 5e-12)
    columns = {"time": time, "vdiff": staircase(time, level(codes), delay=0.5e-9), "clk": clock(time, len(codes) + 3)}
    columns.update(latch_columns(time, codes, hold=hold))
    return columns


def test_glitch(project):
    codes = CODES["glitch"]
    time = grid(edge_time(len(codes) + 2), 5e-12)
    vdiff = staircase(time, level(codes), delay=0.5e-9)
    for index, height in ((4, -30e-3), (8, 12e-3)):             # 127 to 128 first dips, then the other way
        centre = edge_time(index + 1) + 0.2e-9
        vdiff += np.interp(time, [centre - 0.1e-9, centre, centre + 0.1e-9], [0.0, height, 0.0])
    columns = {"time": time, "vdiff": vdiff, "clk": clock(time, len(codes) + 3)}
    columns.update(latch_columns(time, codes, hold=400e-12))
    write(project / "run" / "glitch.txt", columns)
    result, figures = run(project, "glitch")
    assert result.returncode == 0, result.stderr
    assert figures["area_pvs"] == pytest.approx((30e-3 * 0.1e-9 + LSB * RAMP / 4) * 1e12, rel=1e-5)
    assert figures["hold_margin_ps"] == pytest.approx(400, abs=0.01)
    assert figures["setup_margin_ps"] == pytest.approx(PERIOD / 2 * 1e12 - 400, abs=0.01)


@pytest.mark.parametrize("missing", ["ck", "b3"])    # the latch clock, and the last latch input
def test_glitch_needs_the_latch_clock_and_every_input(project, missing):
    columns = glitch_columns()
    del columns[missing]
    write(project / "run" / "glitch.txt", columns)
    result, figures = run(project, "glitch")
    assert result.returncode != 0 and not figures and missing in result.stderr


def test_glitch_late_data_gives_negative_setup(project):
    # inputs change 200 ps after the latch has opened again
    write(project / "run" / "glitch.txt", glitch_columns(hold=PERIOD / 2 + 200e-12))
    result, figures = run(project, "glitch")
    assert result.returncode == 0, result.stderr
    assert figures["setup_margin_ps"] == pytest.approx(-200, abs=0.01)


# SFDR

def test_sfdr(project):
    codes = np.array(CODES["sfdr"])
    levels = level(codes) + 4e-2 * level(codes) ** 3 / 0.4 ** 2    # third harmonic near -40 dBc
    time = grid(edge_time(len(codes) + 2), 10e-12)
    write(project / "run" / "sfdr.txt", {"time": time, "vdiff": staircase(time, levels),
                                         "clk": clock(time, len(codes) + 3)})
    result, figures = run(project, "sfdr")
    assert result.returncode == 0, result.stderr

    # each window holds the previous level for the delay and half the ramp
    share = (DELAY + RAMP / 2) / PERIOD
    samples = (1 - share) * levels[8:136] + share * levels[7:135]
    spectrum = np.abs(np.fft.fft(samples))[:65]
    spur = max(np.delete(spectrum[1:], 6))
    assert figures["sfdr_dbc"] == pytest.approx(20 * np.log10(spectrum[7] / spur), abs=1e-4)
    assert 30 < figures["sfdr_dbc"] < 50


# FAILURES

def truncate(path):
    text = path.read_text()
    path.write_text(text[: len(text) // 2])


def garble(path):
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def nan(path):
    lines = path.read_text().splitlines()
    fields = lines[200].split()
    fields[1] = "nan"
    lines[200] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def cut_row(path):
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:2])
    path.write_text("\n".join(lines) + "\n")


def flat_clock(path):
    columns = step_columns()
    columns["clk"] = np.zeros_like(columns["time"])
    write(path, columns)


def drop_column(path):
    columns = step_columns()
    del columns["vdiff"]
    write(path, columns)


@pytest.mark.parametrize("damage", [Path.unlink, truncate, garble, nan, cut_row, flat_clock, drop_column])
def test_damaged_step_file_fails(project, damage):
    path = project / "run" / "step.txt"
    write(path, step_columns())
    damage(path)
    result, figures = run(project, "step")
    assert result.returncode != 0 and not figures and result.stderr.startswith("post step:")


def test_missing_codes_fail(project):
    write(project / "run" / "step.txt", step_columns())
    (project / "build" / "stimuli" / "step.codes").unlink()
    result, figures = run(project, "step")
    assert result.returncode != 0 and not figures


def test_unset_run_folder_fails(project):
    write(project / "run" / "step.txt", step_columns())
    result, figures = run(project, "step", {"SIGNOFF_DIR": None})
    assert result.returncode != 0 and not figures and "SIGNOFF_DIR" in result.stderr


def test_unknown_bench_fails(project):
    result, figures = run(project, "nobench")
    assert result.returncode != 0 and not figures and "usage" in result.stderr


def test_glitch_hold_margin_ignores_the_reset_before_edge_0(project):
    columns = glitch_columns()
    time = columns["time"]
    columns["ck"] = np.where(time < 2.5e-9, 1.8, columns["ck"])       # clock starts high, as in the bench
    # t10 is low at both codes, so this pulse is the only change it makes
    columns["t10"] = np.where((time > 0.7e-9) & (time < 2.0e-9), 1.8, columns["t10"])
    write(project / "run" / "glitch.txt", columns)
    result, figures = run(project, "glitch")
    assert result.returncode == 0, result.stderr
    assert figures["hold_margin_ps"] == pytest.approx(400, abs=2)
