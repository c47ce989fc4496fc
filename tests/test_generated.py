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
