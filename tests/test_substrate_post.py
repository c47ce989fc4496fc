import numpy as np
import pytest

from test_post import grid, project, run, write  # noqa: F401  (project is a fixture)

SQUARE = 10e-9


def square(time, amplitude):
    return amplitude * (np.floor(time / (SQUARE / 2)) % 2)


def write_substrate(project, ripples, biases=(2e-6, 3e-6), clock_feed=(1e-4, 3e-4), order=(128, 255)):
    time = grid(36e-9, 5e-12)
    feed = np.sin(2 * np.pi * time / 5e-9)
    for code, ripple, bias, quiet in zip(order, ripples, biases, clock_feed):
        base = 0.4 * (code - 127.5) / 127.5 + quiet / 2 * feed
        write(project / "run" / f"substrate_quiet_{code}.txt", {"time": time, "vdiff": base, "avdd_vbp": np.full_like(time, 1.27)})
        write(project / "run" / f"substrate_noisy_{code}.txt", {"time": time, "vdiff": base + square(time, ripple),
                                                                "avdd_vbp": 1.27 + square(time, bias)})


@pytest.mark.parametrize("ripples", [(1e-4, 4e-4), (4e-4, 1e-4)])
def test_substrate_takes_the_worse_code(project, ripples):
    write_substrate(project, ripples)
    result, figures = run(project, "substrate")
    assert result.returncode == 0, result.stderr
    assert figures["ripple_mvpp"] == pytest.approx(0.4, rel=1e-3)
    assert figures["avdd_vbp_mvpp"] == pytest.approx(0.003, rel=1e-3)
    assert figures["quiet_mvpp"] == pytest.approx(0.3, rel=2e-2)


def test_substrate_ripple_is_not_the_quiet_feedthrough(project):
    write_substrate(project, (0.0, 0.0), clock_feed=(5e-4, 5e-4))
    result, figures = run(project, "substrate")
    assert result.returncode == 0, result.stderr
    assert figures["ripple_mvpp"] == pytest.approx(0.0, abs=1e-9)
    assert figures["quiet_mvpp"] == pytest.approx(0.5, rel=2e-2)


def test_substrate_needs_both_codes(project):
    write_substrate(project, (1e-4, 1e-4))
    (project / "run" / "substrate_noisy_255.txt").unlink()
    result, figures = run(project, "substrate")
    assert result.returncode != 0 and not figures


def test_substrate_run_must_cover_the_window(project):
    write_substrate(project, (1e-4, 1e-4))
    path = project / "run" / "substrate_quiet_128.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    result, figures = run(project, "substrate")
    assert result.returncode != 0 and not figures
