import re
import sys
from pathlib import Path

import numpy as np
import pytest

from test_post import CODES, COUNTS, LSB, clock, grid, level, project, run, staircase, write  # noqa: F401
from nansteer.timing import edge_time

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))
import array_gen  # noqa: E402


# SCHEMATIC AS DRAWN

def devices():
    pattern = re.compile(r"name=(M\w+) L=([\d.]+) W=([\d.]+) nf=1 mult=1 model=(\w+)")
    return [match.groups() for match in pattern.finditer(array_gen.schematic())]


def test_array_holds_the_drawn_devices():
    found = devices()
    assert len(found) == 168
    sources = [float(w) for name, l, w, model in found if name.startswith("Ms_")]
    cascodes = [float(w) for name, l, w, model in found if name.startswith("Mc_")]
    assert sum(sources) == 255 * array_gen.UNIT_SOURCE_W
    assert sum(cascodes) == 255 * array_gen.UNIT_CASCODE_W
    assert max(sources) == 32 and max(cascodes) == 24
    assert sum(name.startswith(("Mp_", "Mn_")) for name, *_ in found) == 38


def test_every_quarter_has_its_own_node():
    text = array_gen.schematic()
    assert "lab=a_t14_3}" in text and "lab=a_b3_1}" in text and "lab=a_b0_0}" in text
    assert "a_b3_2" not in text and "a_b2_1" not in text


# GLITCH OF THE ARRAY ALONE

def test_array_glitch(project):
    codes = CODES["glitch"]
    time = grid(edge_time(len(codes) + 2), 5e-12)
    vdiff = staircase(time, level(codes), delay=0.5e-9)
    centre = edge_time(5) + 0.2e-9
    vdiff += np.interp(time, [centre - 0.1e-9, centre, centre + 0.1e-9], [0.0, -30e-3, 0.0])
    write(project / "run" / "array_glitch.txt", {"time": time, "vdiff": vdiff, "clk": clock(time, len(codes) + 3)})
    result, figures = run(project, "array_glitch")
    assert result.returncode == 0, result.stderr
    assert figures == {"area_pvs": pytest.approx((30e-3 * 0.1e-9 + LSB * 20e-12 / 4) * 1e12, rel=1e-5), **COUNTS}


def test_array_glitch_needs_its_output(project):
    result, figures = run(project, "array_glitch")
    assert result.returncode != 0 and not figures and "array_glitch.txt" in result.stderr
