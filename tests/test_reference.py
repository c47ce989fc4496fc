import json
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nansteer import modelbench, reference
from nansteer.spectrum import own_spur_dbc, record_figures, second_spur_dbc
from nansteer.stimulus import SFDR_LEAD_IN, SFDR_RECORD, sine_codes
from nansteer.timing import PERIOD, edge_time

BIN = 19
CODES = np.array(sine_codes(BIN, SFDR_RECORD, SFDR_LEAD_IN))
DELAY = 0.0         # the output moves as its window opens, so each mean is its own level
RAMP = 20e-12
LOG = "Total iterations = 151234\nTransient iterations = 150000\nTransient timepoints = 47000\ncpu_seconds = 212.5\n"


@pytest.fixture
def root(tmp_path):
    (tmp_path / "build/stimuli").mkdir(parents=True)
    (tmp_path / "build/stimuli/sfdr_bin19.dsrc").write_text("0 1s 0s 0s 0s 0s 0s 0s 0s\n")
    return tmp_path


# SYNTHETIC RECORD
# Piecewise-linear clock and output, written at their corners only, so the window means are exact.

def record_folder(folder, levels, log=LOG):
    corners, values, clock_corners, clock_values = [0.0], [levels[0]], [0.0], [0.0]
    for index in range(len(levels) + 2):
        rise = edge_time(index)
        clock_corners += [rise - 25e-12, rise + 25e-12, rise + PERIOD / 2 - 25e-12, rise + PERIOD / 2 + 25e-12]
        clock_values += [0.0, 1.8, 1.8, 0.0]
    for index in range(1, len(levels)):
        move = edge_time(index + 1) + DELAY
        corners += [move, move + RAMP]
        values += [levels[index - 1], levels[index]]
    stop = edge_time(len(levels) + 2)
    time = np.unique(np.concatenate([corners, clock_corners, [stop]]))
    vdiff = np.interp(time, corners + [stop], values + [levels[-1]])
    clock = np.interp(time, clock_corners, clock_values)
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "sfdr.txt", np.column_stack([time, vdiff, clock]), fmt="%.12e", header="time vdiff clk",
               comments=" ")
    (folder / "sfdr.log").write_text(log)
    return folder


def levels(third=4e-4, fifth=1e-4):
    """Output levels with a third and a fifth harmonic of the given size against a 0.4 V tone."""
    scaled = (CODES - 127.5) / 127.5
    phase = np.arcsin(np.clip(scaled, -1, 1))
    return 0.4 * scaled + 0.4 * third * np.sin(3 * phase) + 0.4 * fifth * np.sin(5 * phase)


def expected_samples(values):
    share = (DELAY + RAMP / 2) / PERIOD     # each window holds the previous level this long
    return (1 - share) * values[SFDR_LEAD_IN:] + share * values[SFDR_LEAD_IN - 1:-1]


# DECKS

def test_reference_deck_takes_its_tolerance_and_bound_from_the_sfdr_bench(root):
    record = modelbench.record_deck(root, BIN)
    deck = reference.reference_deck(root, "50p")
    changed = [(mine, theirs) for mine, theirs in zip(record, deck) if mine != theirs]
    assert len(record) == len(deck)
    assert {line for line in deck if line.startswith(".options")} == {".options klu reltol=1e-3 vntol=1e-5 xtrtol=7"}
    assert [line for line in deck if line.startswith("tran ")] == ["tran 50p 692n"]
    assert any("sfdr_bin19.dsrc" in line for line in deck)
    assert all(mine.startswith((".options", "tran ")) for mine, _ in changed)


def test_reference_deck_bounds_differ_in_the_tran_line_alone(root):
    slow, fine = reference.reference_deck(root, "100p"), reference.reference_deck(root, "50p")
    assert [(a, b) for a, b in zip(slow, fine) if a != b] == [("tran 100p 692n", "tran 50p 692n")]


def test_reference_deck_fails_without_its_stimulus(tmp_path):
    with pytest.raises(ValueError, match="no stimulus for bin 19"):
        reference.reference_deck(tmp_path, "100p")


# FIGURES

def test_figures_of_a_known_record(tmp_path):
    values = levels()
    found = reference.figures(record_folder(tmp_path / "run", values))
    samples = expected_samples(values)
    codes = CODES[SFDR_LEAD_IN - 1:]
    assert found["own_spur_dbc"] == pytest.approx(own_spur_dbc(samples, codes, BIN), abs=1e-6)
    assert found["second_spur_dbc"] == pytest.approx(second_spur_dbc(samples, codes, BIN), abs=1e-6)
    assert found["sfdr_dbc"] == pytest.approx(record_figures(samples, CODES, SFDR_LEAD_IN, BIN)["sfdr_dbc"], abs=1e-6)
    assert found["own_spur_dbc"] == pytest.approx(-67.96, abs=0.3)        # third harmonic, 4e-4 of the tone
    assert found["second_spur_dbc"] == pytest.approx(-80.0, abs=0.5)      # fifth harmonic, 1e-4
    assert (found["iterations"], found["time_points"], found["cpu_seconds"]) == (151234, 47000, 212.5)


def test_own_spur_follows_the_third_harmonic(tmp_path):
    single = reference.figures(record_folder(tmp_path / "single", levels(third=4e-4)))
    double = reference.figures(record_folder(tmp_path / "double", levels(third=8e-4)))
    assert double["own_spur_dbc"] - single["own_spur_dbc"] == pytest.approx(20 * np.log10(2), abs=0.05)
    assert double["second_spur_dbc"] == pytest.approx(single["second_spur_dbc"], abs=0.05)


@pytest.mark.parametrize("log", [
    LOG.replace("cpu_seconds = 212.5\n", ""),
    LOG + "cpu_seconds = 3.0\n",
    LOG.replace("Total iterations = 151234\n", ""),
])
def test_figures_fail_on_a_log_without_its_counts(tmp_path, log):
    with pytest.raises(ValueError):
        reference.figures(record_folder(tmp_path / "run", levels(), log=log))


def test_figures_of_a_record_in_parts_add_their_counts(tmp_path):
    values = levels()
    whole = reference.figures(record_folder(tmp_path / "whole", values))
    for part in range(2):   # each part holds its 64 samples after the 8 that lead it in
        record_folder(tmp_path / "row" / f"sfdr_part{part}", values[64 * part:64 * part + 72],
                      log=LOG.replace("212.5", f"{100 + part}.5"))
    found = reference.figures(tmp_path / "row", reference.ROW_PARTS)
    for name in ("own_spur_dbc", "second_spur_dbc", "sfdr_dbc"):
        assert found[name] == pytest.approx(whole[name], abs=1e-9), name
    assert (found["iterations"], found["time_points"], found["cpu_seconds"]) == (2 * 151234, 2 * 47000, 202.0)


def test_figures_fail_without_a_record(tmp_path):
    folder = record_folder(tmp_path / "run", levels())
    (folder / "sfdr.txt").unlink()
    with pytest.raises(OSError):
        reference.figures(folder)


# TABLE

def write_points(root, spurs):
    for (corner, name), spur in spurs.items():
        folder = Path(root) / corner / name
        folder.mkdir(parents=True, exist_ok=True)
        figures = {"own_spur_dbc": spur, "second_spur_dbc": spur - 9, "sfdr_dbc": 57.5, "iterations": 150000,
                   "time_points": 45000, "cpu_seconds": 200.0}
        if name == "row":
            figures.update(bench_iterations=160000, bench_cpu_seconds=230.0)
        point = {"corner": corner, "run": name, "folder": str(folder), "figures": figures}
        (folder / reference.POINT_FILE).write_text(json.dumps(point))


def complete_set():
    spurs = {}
    for offset, corner in enumerate(reference.CORNERS):
        spurs[(corner, "row")] = -59.0 - offset
        spurs[(corner, "reference_100p")] = -60.4 - offset
        spurs[(corner, "reference_50p")] = -60.2 - offset
    return spurs


def test_summary_gives_the_distance_from_the_mean_reference(tmp_path):
    write_points(tmp_path, complete_set())
    rows = reference.summary(reference.read_points(tmp_path))
    assert [row["corner"] for row in rows] == list(reference.CORNERS)
    for row in rows:
        assert row["bounds_apart_db"] == pytest.approx(0.2)
        assert row["distance_db"] == pytest.approx(1.3)        # row 1.3 dB above the reference


@pytest.mark.parametrize("damage, run", [("missing", "reference_50p"), ("nan", "reference_50p"),
                                         ("relabelled", "reference_50p"), ("cpu_seconds", "reference_50p"),
                                         ("bench_cpu_seconds", "row")])
def test_table_fails_on_a_missing_or_garbled_run(tmp_path, damage, run):
    write_points(tmp_path, complete_set())
    path = tmp_path / "slow" / run / reference.POINT_FILE
    point = json.loads(path.read_text())
    if damage == "missing":
        path.unlink()
    elif damage == "nan":
        point["figures"]["own_spur_dbc"] = float("nan")
    elif damage == "relabelled":
        point["run"] = "reference_100p"
    else:
        del point["figures"][damage]
    if path.exists():
        path.write_text(json.dumps(point))
    with pytest.raises(ValueError):
        reference.read_points(tmp_path)
    assert reference.main(["table", str(tmp_path)]) == 1


def test_table_prints_every_run(tmp_path, capsys):
    write_points(tmp_path, complete_set())
    assert reference.main(["table", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for name in ("row", "reference_100p", "reference_50p"):
        assert [line.split()[0] for line in out.splitlines() if line.split()[1:2] == [name]] == list(reference.CORNERS)
    assert "+1.30" in out


def test_unknown_command_or_corner_fails():
    assert reference.main(["corner", "typical", "out"]) == 2
    assert reference.main([]) == 2


# REFERENCE RUN

def test_reference_run_names_the_row_run_by_absolute_paths(root, monkeypatch):
    row = root / "out" / "row" / "spec" / "model" / "tt"
    row.mkdir(parents=True)
    (row / "header.spice").write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n")
    (row / "cells.spice").write_text("* array, extracted by Magic\n")
    decks = {}
    monkeypatch.setattr(reference.blockruns, "simulate", lambda folder, name, text: decks.setdefault(name, text))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    reference.reference_run(root, Path(os.path.relpath(row)), root / "reference", "50p")
    text = decks["sfdr"]
    assert f".include {row / 'cells.spice'}" in text.splitlines()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=1" in text
    assert reference.os.environ["SPICE_USERINIT_DIR"] == str(root / "out" / "row" / "spice")


# ROW RUN

def test_bench_cost_reads_the_model_bench_totals(tmp_path):
    (tmp_path / "command.log").write_text("transistor_own_spur_dbc = -60.3\ncpu_seconds = 241.7\niterations = 146906\n")
    assert reference.bench_cost(tmp_path) == {"bench_iterations": 146906, "bench_cpu_seconds": 241.7}
    (tmp_path / "command.log").write_text("cpu_seconds = 241.7\n")
    with pytest.raises(ValueError):
        reference.bench_cost(tmp_path)


def fake_signoff(status, netlist=None, parts=reference.ROW_PARTS):
    def run(command, stdout, stderr):
        folder = Path(command[command.index("--out") + 1])
        if netlist is not None:
            bench = folder / "spec" / "model" / command[command.index("--corner") + 1]
            for part in parts:
                (bench / part).mkdir(parents=True)
                (bench / part / "sfdr.txt").write_text("time vdiff clk\n")
            (bench / "cells.spice").write_text(netlist)
        return subprocess.CompletedProcess(command, status)
    return run


def test_row_run_accepts_a_missed_row_with_its_record(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", fake_signoff(1, "* The cells of bench model\n* array, extracted by Magic\n"))
    assert reference.row_run("slow", tmp_path / "row") == tmp_path / "row" / "spec" / "model" / "slow"


@pytest.mark.parametrize("status, netlist, parts", [
    (1, None, reference.ROW_PARTS),
    (2, "* array, extracted by Magic\n", reference.ROW_PARTS),
    (0, "* array\n", reference.ROW_PARTS),
    (1, "* array, extracted by Magic\n", reference.ROW_PARTS[:1]),     # a part of the record is missing
    (1, "* array, extracted by Magic\n", ("sfdr",)),                    # a whole record, not the bench's parts
])
def test_row_run_fails_without_a_record_or_on_the_schematic_array(tmp_path, monkeypatch, status, netlist, parts):
    monkeypatch.setattr(subprocess, "run", fake_signoff(status, netlist, parts))
    with pytest.raises((RuntimeError, ValueError)):
        reference.row_run("tt", tmp_path / "row")
