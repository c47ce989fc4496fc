import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nansteer.stimulus import CARRIES, read_codes

ROOT = Path(__file__).resolve().parents[1]
QUIET = dict(os.environ, OPENBLAS_NUM_THREADS="1")
COUNTS = {"function": 64, "step": 12, "glitch": 12, "sfdr": 136, "power": 16, "sfdr_bin13": 136, "sfdr_bin19": 136,
          "sfdr_bin19_part0": 72, "sfdr_bin19_part1": 72}


@pytest.fixture(scope="module")
def stimuli(tmp_path_factory):
    directory = tmp_path_factory.mktemp("stimuli")
    subprocess.run([sys.executable, "-m", "nansteer.stimulus", str(directory)], cwd=ROOT, env=QUIET, check=True)
    return directory


def dsource(stimuli, name):
    return [line.split() for line in (stimuli / f"{name}.dsrc").read_text().splitlines()]


# CODES

def test_code_counts(stimuli):
    for name, count in COUNTS.items():
        assert len(read_codes(stimuli / f"{name}.codes")) == count, name
    assert sorted(path.stem for path in stimuli.glob("*.codes")) == sorted(COUNTS)


def test_fixed_sequences(stimuli):
    assert read_codes(stimuli / "step.codes") == [0] * 4 + [255] * 4 + [0] * 4
    assert read_codes(stimuli / "glitch.codes") == [127] * 4 + [128] * 4 + [127] * 4
    assert read_codes(stimuli / "power.codes") == [0, 255] * 8


def test_function_codes_hold_carries_both_ways(stimuli):
    codes = read_codes(stimuli / "function.codes")
    assert codes[:2] == [0, 255]
    pairs = set(zip(codes, codes[1:]))
    for carry in CARRIES:
        assert (carry, carry + 1) in pairs and (carry + 1, carry) in pairs
    assert min(codes[2:]) < 8 and max(codes[2:]) > 247
    assert np.histogram(codes, bins=8, range=(0, 256))[0].min() >= 4


@pytest.mark.parametrize("name, tone_bin", [("sfdr", 7), ("sfdr_bin13", 13), ("sfdr_bin19", 19)])
def test_sfdr_codes_are_the_sine_with_lead_in(stimuli, name, tone_bin):
    codes = read_codes(stimuli / f"{name}.codes")
    n = np.arange(-8, 128)
    sine = 127.5 + 127.5 * np.sin(2 * np.pi * tone_bin * n / 128)
    assert codes == list(np.clip(np.rint(sine), 0, 255).astype(int))
    assert codes[:8] == codes[128:]         # the lead-in is the end of the same period
    assert min(codes) == 0 and max(codes) == 255


def test_generator_is_deterministic(stimuli, tmp_path):
    subprocess.run([sys.executable, "-m", "nansteer.stimulus", str(tmp_path)], cwd=ROOT, env=QUIET, check=True)
    for path in stimuli.iterdir():
        assert (tmp_path / path.name).read_text() == path.read_text()


# D_SOURCE FILES

@pytest.mark.parametrize("name", sorted(COUNTS))
def test_dsource_rows(stimuli, name):
    codes = read_codes(stimuli / f"{name}.codes")
    rows = dsource(stimuli, name)
    assert len(rows) == len(codes) + 2
    assert all(len(row) == 10 for row in rows)
    assert all(state in ("0s", "1s") for row in rows for state in row[1:])

    times = [float(row[0]) for row in rows]
    expected = [0.0, 0.5e-9, 2e-9] + [5e-9 + index * 5e-9 + 0.5e-9 for index in range(1, len(codes))]
    assert times == pytest.approx(expected, abs=1e-15)
    assert [row[1] for row in rows] == ["1s", "0s"] + ["1s"] * len(codes)

    values = [int("".join(state[0] for state in row[2:]), 2) for row in rows]
    assert values == [codes[0], codes[0]] + codes


def test_dsource_bit_order(stimuli):
    first, asserted, *_ = dsource(stimuli, "glitch")
    assert asserted == ["5.000000e-10", "0s", "0s", "1s", "1s", "1s", "1s", "1s", "1s", "1s"]
    assert dsource(stimuli, "glitch")[7][2:] == ["1s", "0s", "0s", "0s", "0s", "0s", "0s", "0s"]


def test_stimulus_needs_a_directory():
    result = subprocess.run([sys.executable, "-m", "nansteer.stimulus"], cwd=ROOT, env=QUIET,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "usage" in result.stderr


@pytest.mark.parametrize("text", ["", "12\n3x\n", "12 13\n", "256\n", "-1\n"])
def test_bad_codes_file_fails(tmp_path, text):
    (tmp_path / "bad.codes").write_text(text)
    with pytest.raises(ValueError):
        read_codes(tmp_path / "bad.codes")


def test_band_top_parts_are_the_record_in_halves_with_their_own_lead_in(stimuli):
    whole = read_codes(stimuli / "sfdr_bin19.codes")
    first, second = (read_codes(stimuli / f"sfdr_bin19_part{part}.codes") for part in (0, 1))
    assert first == whole[:72]
    assert second[:8] == whole[64:72]          # the eight codes before sample 64 lead the second half in
    assert first[8:] + second[8:] == whole[8:]
    assert first != second


@pytest.mark.parametrize("part, parts", [(2, 2), (-1, 2), (0, 3)])
def test_record_parts_fail_outside_an_even_split(part, parts):
    from nansteer.stimulus import part_codes
    with pytest.raises(ValueError, match="does not split"):
        part_codes(19, part, parts)
