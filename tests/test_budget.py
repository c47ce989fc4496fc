import dataclasses
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nansteer import budget, rnm
from nansteer.stimulus import sine_codes

ROOT = Path(__file__).resolve().parents[1]
I_LSB = rnm.I_LSB
RECORD, TONE_BIN, LEAD_IN = 128, 7, 8
FIRST_ON = 96       # first code with t5 on outp


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return rnm.compile_model(tmp_path_factory.mktemp("model") / "model.vvp")


@pytest.fixture
def short_budget(image, tmp_path):
    def run(parameters):
        return budget.budget(parameters, tmp_path, image=image, record=RECORD, tone_bin=TONE_BIN, lead_in=LEAD_IN)
    return run


def one_cell_error(error, cload=1e-18):
    """t5 off by error (A). A vanishing C leaves each record mean a two-tap mix of the levels."""
    parameters = dataclasses.replace(rnm.ideal_parameters(), cload=cload)
    return parameters.with_cell("t5", current=16 * I_LSB + error)


def expected_error_spur(error, parameters):
    """The variant less the ideal is 2 R error (on - code / 255) and the ideal is R unit (2 code - 255),
    each seen through the same mix of this and the previous level."""
    codes = np.array(sine_codes(TONE_BIN, RECORD, LEAD_IN)[LEAD_IN:], dtype=float)
    share = parameters.cells[0].delay_to_p / parameters.period
    bins = np.arange(RECORD // 2 + 1)
    mix = (1 - share) + share * np.exp(-2j * np.pi * bins / RECORD)
    difference = np.fft.rfft((codes >= FIRST_ON) - codes / 255) * mix
    tone = np.fft.rfft(codes)[TONE_BIN] * mix[TONE_BIN]
    unit = I_LSB + error / 255
    return 20 * np.log10(np.max(np.abs(2 * error * difference[1:])) / abs(unit * 2 * tone))


def varied():
    cells = []
    for k, cell in enumerate(rnm.ideal_parameters().cells):
        cells.append(rnm.Cell(cell.name, cell.units, cell.current * (1 + 0.01 * math.sin(3 * k)),
                              cell.units * 5e-9 * (1 + 0.3 * math.cos(k)),
                              0.45e-9 + 10e-12 * math.sin(5 * k), 150e-12 + 20e-12 * math.cos(2 * k),
                              0.47e-9 + 12e-12 * math.cos(7 * k), 170e-12 + 15e-12 * math.sin(k),
                              50e-12 * (1 + 0.2 * math.sin(k)), 60e-12 * (1 + 0.2 * math.cos(k))))
    return dataclasses.replace(rnm.ideal_parameters(), cells=tuple(cells))


# PARAMETER FILE

def test_slopes_read_back(tmp_path):
    parameters = varied()
    cells = tuple(dataclasses.replace(cell, slope_to_p=1e-11 * index, slope_to_n=-2e-11 * index)
                  for index, cell in enumerate(parameters.cells))
    parameters = dataclasses.replace(parameters, cells=cells)
    rnm.write_parameters(tmp_path / "model.params", parameters)
    assert budget.read_parameters(tmp_path / "model.params") == parameters


def test_parameter_file_reads_back(tmp_path):
    parameters = varied()
    rnm.write_parameters(tmp_path / "model.params", parameters)
    assert budget.read_parameters(tmp_path / "model.params") == parameters


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no parameter file"):
        budget.read_parameters(tmp_path / "model.params")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("cell t7 ")], "missing t7"),
    (lambda lines: [line for line in lines if not line.startswith("rload")], "missing rload"),
    (lambda lines: lines + [lines[1]], "given twice"),
    (lambda lines: lines + ["gain 2"], "unknown key"),
    (lambda lines: [line.replace("cell b2 4", "cell b2 5") for line in lines], "units"),
    (lambda lines: [line.replace("latency 1", "latency 1.5") for line in lines], "whole number"),
    (lambda lines: [line.replace("v0 0.2", "v0 volts") for line in lines], "not a number"),
    (lambda lines: [line.replace("v0 0.2", "v0 nan") for line in lines], "not finite"),
    (lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("cell t3 ") else line for line in lines], "six numbers"),
    (lambda lines: [line for line in lines if not line.startswith("swing t9 ")], "missing swing t9"),
    (lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("swing b1 ") else line for line in lines], "two slopes"),
])
def test_garbled_parameter_file_fails(tmp_path, edit, message):
    path = tmp_path / "model.params"
    rnm.write_parameters(path, rnm.ideal_parameters())
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(ValueError, match=message):
        budget.read_parameters(path)


# VARIANTS

def test_variants_split_the_terms():
    parameters = varied()
    unit = sum(cell.current for cell in parameters.cells) / 255
    delay = np.mean([[cell.delay_to_p, cell.delay_to_n] for cell in parameters.cells])
    ramp = np.mean([[cell.ramp_to_p, cell.ramp_to_n] for cell in parameters.cells])
    found = budget.variants(parameters)
    assert list(found) == list(budget.VARIANTS)
    assert found["all"] == parameters
    for name, variant in found.items():
        assert (variant.rload, variant.cload, variant.v0) == (parameters.rload, parameters.cload, parameters.v0)
        for cell, own in zip(variant.cells, parameters.cells):
            assert cell.current == pytest.approx(own.current if name in ("mismatch", "all") else cell.units * unit,
                                                 rel=1e-12)
            assert cell.conductance == (own.conductance if name in ("impedance", "all") else 0.0)
            timing = (cell.delay_to_p, cell.ramp_to_p, cell.delay_to_n, cell.ramp_to_n)
            slopes = (cell.slope_to_p, cell.slope_to_n)
            if name in ("timing", "all"):
                assert timing == (own.delay_to_p, own.ramp_to_p, own.delay_to_n, own.ramp_to_n)
                assert slopes == (own.slope_to_p, own.slope_to_n)
            else:
                assert timing == pytest.approx((delay, ramp, delay, ramp), rel=1e-12)
                assert slopes == (0.0, 0.0)


# KNOWN ANSWERS

def test_one_cell_error_gives_its_inl_and_error_spur(short_budget):
    error = 0.3 * I_LSB
    parameters = one_cell_error(error)
    results = short_budget(parameters)
    worst = 0.3 * max(255 - FIRST_ON, FIRST_ON - 1) / 255.3
    assert results["mismatch"]["inl_lsb"] == pytest.approx(worst, rel=1e-6)
    assert results["all"]["inl_lsb"] == pytest.approx(worst, rel=1e-6)
    assert results["ideal"]["inl_lsb"] < 1e-9
    assert results["mismatch"]["error_spur_dbc"] == pytest.approx(expected_error_spur(error, parameters), abs=1e-4)


def test_doubling_the_error_adds_six_db(short_budget):
    once = short_budget(one_cell_error(0.3 * I_LSB, cload=1.3e-12))["mismatch"]["error_spur_dbc"]
    twice = short_budget(one_cell_error(0.6 * I_LSB, cload=1.3e-12))["mismatch"]["error_spur_dbc"]
    # the ideal unit grows by error / 255 as well, which takes 0.01 dB off
    assert twice - once == pytest.approx(20 * math.log10(2), abs=0.02)


def test_record_equal_to_ideal_gives_minus_infinity():
    record = np.sin(2 * np.pi * TONE_BIN * np.arange(RECORD) / RECORD)
    assert budget.error_spur_dbc(record, record, TONE_BIN) == -math.inf


def test_terms_show_only_under_their_own_variant(short_budget):
    conductance_only = rnm.ideal_parameters()
    conductance_only = dataclasses.replace(conductance_only, cells=tuple(
        dataclasses.replace(cell, conductance=cell.units * 1e-6) for cell in conductance_only.cells))
    results = short_budget(conductance_only)
    assert results["impedance"]["error_spur_dbc"] > -80
    assert results["impedance"]["inl_lsb"] > 1e-3
    # the load conductance lowers the gain, which lands on the tone itself
    assert results["impedance"]["error_spur_bin"] == TONE_BIN
    assert results["impedance"]["error_spur_off_tone_dbc"] < results["impedance"]["error_spur_dbc"] - 20
    for term in ("mismatch", "timing"):
        assert results[term]["error_spur_dbc"] < -200
        assert results[term]["inl_lsb"] < 1e-9
    assert results["all"]["error_spur_dbc"] == pytest.approx(results["impedance"]["error_spur_dbc"], abs=1e-6)

    skewed = rnm.ideal_parameters().with_cell("t7", delay_to_p=0.52e-9, ramp_to_n=130e-12)
    results = short_budget(skewed)
    assert results["timing"]["error_spur_dbc"] > -100
    assert results["timing"]["inl_lsb"] < 1e-9
    for term in ("mismatch", "impedance"):
        assert results[term]["error_spur_dbc"] < -200


# RUN FOLDERS

def test_budget_command_fails_on_a_missing_or_garbled_file(tmp_path):
    command = [sys.executable, "-m", "nansteer.budget", str(tmp_path / "runs"), str(tmp_path / "budget.json")]
    missing = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode == 1 and "no run folder" in missing.stderr

    for corner in budget.CORNERS:
        folder = tmp_path / "runs" / corner / "spec" / "model_mc" / f"{corner}_sample_1" / "model_static"
        folder.mkdir(parents=True)
        rnm.write_parameters(folder / "model.params", rnm.ideal_parameters())
    (folder / "model.params").write_text("period 5e-9\n")
    garbled = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert garbled.returncode == 1 and "missing" in garbled.stderr
    assert not (tmp_path / "budget.json").exists()


def test_json_holds_no_infinity():
    assert json.dumps(budget.finite({"a": {"b": -math.inf, "c": 1.0}})) == '{"a": {"b": null, "c": 1.0}}'
    with pytest.raises(ValueError):
        budget.finite({"a": math.nan})
