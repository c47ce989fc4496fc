import numpy as np
import pytest

from nansteer import blockruns
from nansteer.blockruns import CELL_CODES, CELLS, HOLD_HIGH, HOLD_LOW, HOLD_MID, SIZES


# CELL RUN

def cell_log(current, conductance, rload=200.0, drop=None):
    """The log lines of a cell run for known cells and a linear load."""
    lines = []
    for held in (HOLD_LOW, HOLD_HIGH):
        for code in CELL_CODES:
            if (held, code) == drop:
                continue
            on = [name for name, _ in CELLS if is_on(name, code)]
            into_p = sum(current[name] + conductance[name] * (HOLD_MID - held) for name in on)
            lines += [f"cell_run {held} {code}", f"vhold_p#branch = {into_p - held / rload:.12e}",
                      "vhold_n#branch = 1.0e-3"]
    lines += ["cell_ac", f"yr = {1 / rload:.12e}", f"yi = {2 * np.pi * blockruns.AC_FREQUENCY * 1.1e-12:.12e}"]
    return "\n".join(lines)


def is_on(name, code):
    if name.startswith("b"):
        return bool(code >> int(name[1:]) & 1)
    return code >> 4 > int(name[1:])


def known_cells():
    current = {name: units * 7.843e-6 * (1 + 0.01 * index) for index, (name, units) in enumerate(CELLS)}
    conductance = {name: units * 2e-9 * (1 + 0.02 * index) for index, (name, units) in enumerate(CELLS)}
    return current, conductance


def test_cell_run_recovers_known_cells():
    current, conductance = known_cells()
    run = blockruns.read_cell_run(cell_log(current, conductance, rload=199.0))
    for name, _ in CELLS:
        assert run.current[name] == pytest.approx(current[name], rel=1e-9)
        assert run.conductance[name] == pytest.approx(conductance[name], rel=1e-6)
    assert run.rload == pytest.approx(199.0, rel=1e-9)
    assert run.cload == pytest.approx(1.1e-12, rel=1e-9)


def test_cell_run_keeps_the_sign_of_the_conductance():
    current, conductance = known_cells()
    negative = {name: -value for name, value in conductance.items()}
    run = blockruns.read_cell_run(cell_log(current, negative))
    assert all(run.conductance[name] < 0 for name, _ in CELLS)


@pytest.mark.parametrize("first, second", [(1.2, 0.8), (0.8, 1.2)])
def test_cell_run_keeps_each_cell_apart(first, second):
    current, conductance = known_cells()
    current["t3"] *= first
    current["t4"] *= second
    run = blockruns.read_cell_run(cell_log(current, conductance))
    assert run.current["t3"] / run.current["t4"] == pytest.approx(current["t3"] / current["t4"], rel=1e-9)


def test_cell_run_with_a_missing_point_fails():
    current, conductance = known_cells()
    with pytest.raises(ValueError, match="missing"):
        blockruns.read_cell_run(cell_log(current, conductance, drop=(HOLD_HIGH, 48)))


def test_cell_run_with_a_garbled_value_fails():
    current, conductance = known_cells()
    text = cell_log(current, conductance).replace("vhold_p#branch = ", "vhold_p#branch = x", 1)
    with pytest.raises(ValueError):
        blockruns.read_cell_run(text)


def test_cell_run_without_current_fails():
    current, conductance = known_cells()
    current["b2"] = -current["b2"]
    with pytest.raises(ValueError, match="b2"):
        blockruns.read_cell_run(cell_log(current, conductance))


# SWITCHING RUN

def climb(side, outputs):
    on_p, on_n = blockruns.OUTPUTS[outputs]
    return on_p - on_n if side == "to_p" else on_n - on_p


def write_switch(path, delays, ramps, slopes, moving=SIZES):
    """A switching run whose cells move as linear ramps, later by slope x climb."""
    time = np.arange(0, blockruns.SWITCH_STOP, 1e-12)
    edges = blockruns.FIRST_EDGE + np.arange(4) * blockruns.PERIOD
    clock = np.where(time % blockruns.PERIOD < blockruns.PERIOD / 2, 1.8, 0.0)
    columns = {"time": time, "clock": clock}
    for outputs in blockruns.OUTPUTS:
        for units in SIZES:
            level = units * 8e-6 if units in moving else 0.0
            shares = []
            for side in ("to_p", "to_n"):
                centre = edges[blockruns.SWITCH_EDGES[side]] + delays[(units, side)] + slopes[(units, side)] * climb(side, outputs)
                shares.append(np.clip((time - centre) / ramps[(units, side)] + 0.5, 0, 1))
            on_p = shares[0] - shares[1]
            columns[f"ip_u{units}_{outputs}"] = level * on_p
            columns[f"in_u{units}_{outputs}"] = level * (1 - on_p)
    names = ["time", "clock"] + blockruns.switch_columns()
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def known_timing():
    delays = {(units, side): 400e-12 + 3e-12 * units + (30e-12 if side == "to_n" else 0.0)
              for units in SIZES for side in ("to_p", "to_n")}
    ramps = {(units, side): 60e-12 + 2e-12 * units + (20e-12 if side == "to_p" else 0.0)
             for units in SIZES for side in ("to_p", "to_n")}
    slopes = {(units, side): (100e-12 if side == "to_p" else -50e-12) * (1 + units / 16)
              for units in SIZES for side in ("to_p", "to_n")}
    return delays, ramps, slopes


def test_switching_run_recovers_known_delays_ramps_and_slopes(tmp_path):
    delays, ramps, slopes = known_timing()
    write_switch(tmp_path / "switch.txt", delays, ramps, slopes)
    run = blockruns.read_switch_run(tmp_path / "switch.txt")
    for key in delays:
        assert run.delay[key] == pytest.approx(delays[key], abs=0.5e-12)
        assert run.ramp[key] == pytest.approx(ramps[key], abs=1e-12)
        assert run.slope[key] == pytest.approx(slopes[key], abs=3e-12)


def test_switching_run_keeps_the_directions_apart(tmp_path):
    delays, ramps, slopes = known_timing()
    write_switch(tmp_path / "switch.txt", delays, ramps, slopes)
    run = blockruns.read_switch_run(tmp_path / "switch.txt")
    assert run.delay[(16, "to_n")] - run.delay[(16, "to_p")] == pytest.approx(30e-12, abs=0.5e-12)
    assert run.slope[(16, "to_p")] > 0 > run.slope[(16, "to_n")]


def test_switching_run_with_a_cell_that_never_moves_fails(tmp_path):
    delays, ramps, slopes = known_timing()
    write_switch(tmp_path / "switch.txt", delays, ramps, slopes, moving=(1, 2, 4, 16))
    with pytest.raises(ValueError, match="8 units"):
        blockruns.read_switch_run(tmp_path / "switch.txt")


def test_switching_run_with_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        blockruns.read_switch_run(tmp_path / "switch.txt")


# DECKS

def test_flatten_inlines_includes_and_fills_the_root(tmp_path):
    (tmp_path / "inner.sp").write_text("* inner title\nr1 a b 1k\n.param path=\"$ROOT/x\"\n")
    (tmp_path / "top.sp").write_text("* top title\n.include inner.sp\nc1 a 0 1p\n.end\n")
    lines = blockruns.flatten(tmp_path / "top.sp", "/project")
    assert lines == ["* inner title", "r1 a b 1k", ".param path=\"/project/x\"", "c1 a 0 1p"]


def test_flatten_with_a_missing_include_fails(tmp_path):
    (tmp_path / "top.sp").write_text("* top\n.include nowhere.sp\n")
    with pytest.raises(OSError):
        blockruns.flatten(tmp_path / "top.sp", "/project")


def test_header_seed_switches_mismatch_on(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.param vdd=1.8\n")
    header = blockruns.Header.read(tmp_path / "header.spice", seed=5)
    assert ".param MC_MM_SWITCH=1" in header.text and ".option seed=5" in header.text
    assert header.params == [".param MC_MM_SWITCH=1", ".param vdd=1.8"]
    untouched = blockruns.Header.read(tmp_path / "header.spice")
    assert ".param MC_MM_SWITCH=0" in untouched.text


def test_header_without_a_seed_line_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.param MC_MM_SWITCH=0\n")
    with pytest.raises(ValueError):
        blockruns.Header.read(tmp_path / "header.spice", seed=5)


# EXTRACTED WIRING

def test_net_capacitance_sums_both_ends(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* array, extracted by Magic\nC1 s_t3 avdd 4.0e-15\nC2 a_t3 s_t3 1.5e-15\nC3 a_t3 avdd 9e-15\n")
    assert blockruns.net_capacitance(netlist, "s_t3") == pytest.approx(5.5e-15)
    assert blockruns.net_capacitance(netlist, "a_t3") == pytest.approx(10.5e-15)


def test_net_capacitance_of_a_lost_net_fails_on_an_extracted_array(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* array, extracted by Magic\nC1 s_t3 avdd 4.0e-15\n")
    with pytest.raises(ValueError, match="a_t3"):
        blockruns.net_capacitance(netlist, "a_t3")


def test_net_capacitance_of_a_schematic_array_is_zero(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* array schematic\nXMs a_t3 vbp avdd avdd sky130_fd_pr__pfet_01v8 W=32 L=2\n")
    assert blockruns.net_capacitance(netlist, "a_t3") == 0
