import json
from pathlib import Path

import pytest

from nansteer import blockruns, modelbench, rnm, sweep

ROOT = Path(__file__).resolve().parents[1]


def test_sweep_bins_are_odd_and_span_one_to_thirty_megahertz():
    assert all(tone_bin % 2 == 1 for tone_bin in sweep.BINS)
    assert list(sweep.BINS) == sorted(set(sweep.BINS))
    assert 0.9 < sweep.megahertz(sweep.BINS[0], sweep.RECORD) < 1.1
    assert 29.5 < sweep.megahertz(sweep.BINS[-1], sweep.RECORD) <= 30
    assert 409 in sweep.BINS


def test_record_deck_swaps_only_the_stimulus(tmp_path):
    (tmp_path / "build/stimuli").mkdir(parents=True)
    (tmp_path / "build/stimuli/sfdr_bin13.dsrc").write_text("0 1s 0s 0s 0s 0s 0s 0s 0s\n")
    own = modelbench.record_deck(tmp_path, 7)
    other = modelbench.record_deck(tmp_path, 13)
    changed = [(mine, theirs) for mine, theirs in zip(own, other) if mine != theirs]
    assert len(own) == len(other) and len(changed) == 1
    assert "sfdr.dsrc" in changed[0][0] and "sfdr_bin13.dsrc" in changed[0][1]


def test_record_at_the_top_of_the_band_takes_its_own_settings(tmp_path):
    (tmp_path / "build/stimuli").mkdir(parents=True)
    for tone_bin in (13, 19):
        (tmp_path / f"build/stimuli/sfdr_bin{tone_bin}.dsrc").write_text("0 1s 0s 0s 0s 0s 0s 0s 0s\n")
    middle, top = modelbench.record_deck(tmp_path, 13), modelbench.record_deck(tmp_path, 19)
    changed = [(mine, theirs) for mine, theirs in zip(middle, top) if mine != theirs]
    assert len(middle) == len(top) and len(changed) == 2
    assert "sfdr_bin13.dsrc" in changed[0][0] and "sfdr_bin19.dsrc" in changed[0][1]
    options = changed[1][1].split()
    assert options[0] == ".options" and "xtrtol=3" in options and "reltol=4e-3" in options
    assert "xtrtol=7" in changed[1][0].split()


def test_substitute_once_fails_on_a_missing_or_doubled_line():
    lines = [".options klu reltol=4e-3", "tran 100p 692n"]
    assert blockruns.substitute_once(lines, r"reltol=\S+", "reltol=2e-3")[0] == ".options klu reltol=2e-3"
    with pytest.raises(ValueError, match="on 0 lines"):
        blockruns.substitute_once(lines, r"xtrtol=\S+", "xtrtol=7")
    with pytest.raises(ValueError, match="on 2 lines"):
        blockruns.substitute_once(lines + [".options reltol=1e-3"], r"reltol=\S+", "reltol=2e-3")


def test_record_deck_fails_without_its_stimulus(tmp_path):
    with pytest.raises(ValueError, match="no stimulus for bin 19"):
        modelbench.record_deck(tmp_path, 19)


def test_table_fails_on_missing_runs(tmp_path):
    with pytest.raises(ValueError, match="no run folder"):
        sweep.corner_parameters(tmp_path)
    for corner in sweep.CORNERS:
        folder = tmp_path / f"model_{corner}" / "spec" / "model_cells" / corner / "model_static"
        folder.mkdir(parents=True)
        rnm.write_parameters(folder / "model.params", rnm.ideal_parameters())
    assert set(sweep.corner_parameters(tmp_path)) == set(sweep.CORNERS)
    with pytest.raises(ValueError, match="transistor_bin7: 0"):
        sweep.transistor_points(tmp_path)

    for tone_bin in sweep.TRANSISTOR_BINS:
        folder = tmp_path / f"transistor_bin{tone_bin}" / "spec" / f"sweep_bin{tone_bin}" / "tt"
        folder.mkdir(parents=True)
        (folder / sweep.POINT_FILE).write_text(json.dumps({"tone_bin": 7}))
    with pytest.raises(ValueError, match="holds bin 7, not 13"):
        sweep.transistor_points(tmp_path)
