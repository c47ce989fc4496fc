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
    pattern = re.compile(r"name=(M\w+) L=([\d.]+) W=([\d.]+) nf=(\d+) mult=1 model=(\w+)")
    return [match.groups() for match in pattern.finditer(array_gen.schematic())]


def nets(name):
    return dict(re.findall(rf"name=l{name}([dgsb]) lab=(\w+)", array_gen.schematic()))


def test_array_holds_the_drawn_devices():
    found = devices()
    assert len(found) == 65 + 19 + 38
    sources = [float(w) for name, l, w, nf, model in found if name.startswith("Ms_")]
    cascodes = [(float(w), int(nf)) for name, l, w, nf, model in found if name.startswith("Mc_")]
    assert sum(sources) == 255 * array_gen.UNIT_SOURCE_W and max(sources) == 32
    assert sum(w for w, _ in cascodes) == 255 * array_gen.UNIT_CASCODE_W
    assert cascodes.count((96.0, 4)) == 15 and (48.0, 2) in cascodes and (6.0, 1) in cascodes
    assert max(w / nf for w, nf in cascodes) == array_gen.CASCODE_FINGER_W
    assert sum(name.startswith(("Mp_", "Mn_")) for name, *_ in found) == 38


def test_every_cell_has_one_a_node_and_one_s_node():
    for bit, units in array_gen.CELLS:
        drains = {nets(f"Ms_{bit}_{quarter}")["d"] for quarter in range(max(1, units // 4))}
        assert drains == {f"a_{bit}"}
        assert nets(f"Mc_{bit}") == {"g": "vbc", "s": f"a_{bit}", "d": f"s_{bit}", "b": "avdd"}
        assert nets(f"Mp_{bit}")["s"] == nets(f"Mn_{bit}")["s"] == f"s_{bit}"
    assert "a_t14_0" not in array_gen.schematic()


def test_layout_draws_the_generator_sizes():
    script = (ROOT / "layout" / "array.tcl").read_text()
    value = dict(re.findall(r"^set (switch_w|unit_cascode|cascode_finger) (\S+)", script, re.M))
    assert int(value["switch_w"]) == array_gen.SWITCH_W
    assert float(value["unit_cascode"]) == array_gen.UNIT_CASCODE_W
    assert float(value["cascode_finger"]) == array_gen.CASCODE_FINGER_W
    slots = re.search(r"^set slots \{([^}]*)\}", script, re.M).group(1).split()
    assert sorted(slots) == sorted(bit for bit, _ in array_gen.CELLS)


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
