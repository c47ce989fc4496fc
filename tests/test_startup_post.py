import numpy as np
import pytest

from test_post import grid, project, run, write  # noqa: F401  (project is a fixture)

RAMP = 100e-9


def write_startup(project, start, tau, final=2e-3):
    time = grid(2e-6, 1e-9)
    avdd = np.minimum(time / RAMP, 1.0) * 1.62
    current = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    write(project / "run" / "startup.txt", {"time": time, "avdd": avdd, "iout": current})


def test_startup_delay_is_from_the_supply(project):
    # avdd reaches 90 % at 90 ns; current starts at 200 ns and is within 1 % after 4.6 tau
    write_startup(project, start=200e-9, tau=20e-9)
    result, figures = run(project, "startup")
    assert result.returncode == 0, result.stderr
    assert figures["delay_ns"] == pytest.approx(200 - 90 + 20 * np.log(100), abs=1.5)
    assert figures["current_ma"] == pytest.approx(2.0, rel=1e-3)


def test_late_start_reads_later(project):
    write_startup(project, start=500e-9, tau=20e-9)
    result, figures = run(project, "startup")
    assert result.returncode == 0, result.stderr
    assert figures["delay_ns"] == pytest.approx(500 - 90 + 20 * np.log(100), abs=1.5)


def test_dead_bias_fails(project):
    write_startup(project, start=3e-6, tau=20e-9)
    result, figures = run(project, "startup")
    assert result.returncode != 0 and not figures


def test_current_still_moving_fails(project):
    # within 1 % of the mean of the last 50 ns, but drifting by 1 % over the last 500 ns
    write_startup(project, start=200e-9, tau=20e-9)
    table = np.loadtxt(project / "run" / "startup.txt", skiprows=1)
    table[:, 2] *= 1 + 0.01 * np.clip((table[:, 0] - 1.5e-6) / 0.5e-6, 0, 1)
    write(project / "run" / "startup.txt", {"time": table[:, 0], "avdd": table[:, 1], "iout": table[:, 2]})
    result, figures = run(project, "startup")
    assert result.returncode != 0 and not figures
    assert "still moving" in result.stderr


def test_missing_column_fails(project):
    time = grid(1e-6, 1e-9)
    write(project / "run" / "startup.txt", {"time": time, "avdd": time})
    result, figures = run(project, "startup")
    assert result.returncode != 0 and not figures
