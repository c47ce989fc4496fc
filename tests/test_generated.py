import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_array_schematic_is_its_generator_output():
    typed = subprocess.run([sys.executable, "xschem/array_gen.py"], cwd=ROOT, capture_output=True, text=True, check=True)
    assert typed.stdout == (ROOT / "xschem/array.sch").read_text()


def test_array_has_every_unit():
    sys.path.insert(0, str(ROOT / "xschem"))
    import array_gen
    assert sum(units for _, units in array_gen.CELLS) == 255
    assert [units for _, units in array_gen.CELLS[:4]] == [1, 2, 4, 8]


def test_probe_sizes_follow_the_generator():
    sys.path.insert(0, str(ROOT / "xschem"))
    import array_gen
    params = dict(line.split()[1].split("=") for line in array_gen.size_params().splitlines()[1:])
    assert float(params["quarter_source_w"]) == 4 * array_gen.UNIT_SOURCE_W == 32
    assert float(params["cascode_finger_w"]) == 4 * array_gen.UNIT_CASCODE_W == 24
    assert (float(params["switch_w"]), float(params["switch_l"])) == (array_gen.SWITCH_W, 0.35)
