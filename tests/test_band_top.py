import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nansteer import modelbench
from nansteer.stimulus import part_codes, sine_codes
from nansteer.timing import PERIOD, edge_time

ROOT = Path(__file__).resolve().parents[1]
QUIET = dict(os.environ, OPENBLAS_NUM_THREADS="1")
RAMP = 20e-12
DELAY = 100e-12
LSB = 0.8 / 255


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    root = tmp_path_factory.mktemp("project")
    subprocess.run([sys.executable, "-m", "nansteer.stimulus", str(root / "build/stimuli")], cwd=ROOT, env=QUIET,
                   check=True)
    return root


# DECKS

def test_part_deck_takes_the_part_stimulus_and_ends_earlier(project):
    whole = modelbench.record_deck(project, 19, settled=False)
    for part in (0, 1):
        deck = modelbench.part_deck(project, 19, part)
        changed = [(mine, theirs) for mine, theirs in zip(whole, deck) if mine != theirs]
        assert len(deck) == len(whole) and len(changed) == 2
        assert "sfdr_bin19.dsrc" in changed[0][0] and f"sfdr_bin19_part{part}.dsrc" in changed[0][1]
        # 8 lead-in and 64 record samples, with the whole deck's 12 ns after its last sample
        assert changed[1] == ("tran 100p 692n", "tran 100p 372n")
    # the sfdr deck's own options, not the settled record's
    options = [line for line in deck if line.startswith(".options")]
    assert options == [line for line in modelbench.record_deck(project, 7) if line.startswith(".options")]
    assert "xtrtol=7" in options[0].split()
    assert options != [line for line in modelbench.record_deck(project, 19) if line.startswith(".options")]


def test_part_deck_fails_without_its_stimulus(project, tmp_path):
    (tmp_path / "build/stimuli").mkdir(parents=True)
    (tmp_path / "build/stimuli/sfdr_bin19.dsrc").write_text((project / "build/stimuli/sfdr_bin19.dsrc").read_text())
    with pytest.raises(ValueError, match="no stimulus for part 1 of bin 19"):
        modelbench.part_deck(tmp_path, 19, 1)


# STITCHED RECORD

def level(code):
    return (np.asarray(code) - 127.5) * LSB


def write_part(folder, codes, cut=0.0):
    """An sfdr.txt whose output takes each code's level one edge after it is launched, and its clock."""
    folder.mkdir(parents=True, exist_ok=True)
    count = len(codes)
    time = np.arange(int(round((edge_time(count + 2) - cut) / 10e-12)) + 1) * 10e-12
    levels = level(codes) + 4e-2 * level(codes) ** 3 / 0.4 ** 2
    points, values = [0.0], [levels[0]]
    for index in range(1, count):
        move = edge_time(index + 1) + DELAY
        points += [move, move + RAMP]
        values += [levels[index - 1], levels[index]]
    clock_points, clock_values = [0.0], [0.0]
    for index in range(count + 3):
        rise = edge_time(index)
        clock_points += [rise - 25e-12, rise + 25e-12, rise + PERIOD / 2 - 25e-12, rise + PERIOD / 2 + 25e-12]
        clock_values += [0.0, 1.8, 1.8, 0.0]
    table = np.column_stack([time, np.interp(time, points, values), np.interp(time, clock_points, clock_values)])
    np.savetxt(folder / "sfdr.txt", table, fmt="%.10e", header="time vdiff clk", comments=" ")
    return levels


def expected(levels):
    share = (DELAY + RAMP / 2) / PERIOD      # each window holds the previous level for the delay and half the ramp
    return (1 - share) * levels[8:] + share * levels[7:-1]


def test_band_top_record_joins_the_parts_in_order(tmp_path):
    folders = [tmp_path / f"sfdr_part{part}" for part in (0, 1)]
    levels = [write_part(folder, part_codes(19, part)) for part, folder in zip((0, 1), folders)]
    record = modelbench.band_top_record(folders)
    assert len(record) == 128
    assert record == pytest.approx(np.concatenate([expected(part) for part in levels]), abs=1e-9)
    whole = level(sine_codes(19, 128, 8))
    assert record == pytest.approx(expected(whole + 4e-2 * whole ** 3 / 0.4 ** 2), abs=1e-9)
    swapped = modelbench.band_top_record(folders[::-1])
    assert not np.allclose(swapped, record)
    assert swapped[:64] == pytest.approx(record[64:], abs=1e-12)


def test_band_top_record_fails_on_a_missing_or_short_part(tmp_path):
    folders = [tmp_path / f"sfdr_part{part}" for part in (0, 1)]
    write_part(folders[0], part_codes(19, 0))
    with pytest.raises(ValueError, match="1 parts"):
        modelbench.band_top_record(folders[:1])
    with pytest.raises(OSError):
        modelbench.band_top_record(folders)
    write_part(folders[1], part_codes(19, 1), cut=8e-9)      # the run stopped before the last window closed
    with pytest.raises(ValueError):
        modelbench.band_top_record(folders)
