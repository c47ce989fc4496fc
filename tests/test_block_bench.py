import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("block_bench", Path(__file__).parents[1] / "tools" / "block_bench.py")
block_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(block_bench)

DECK = """bench
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/netlist/cell.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8 vlow_v=0.15
.end
"""


def test_slow_corner_deck(tmp_path):
    deck = block_bench.corner_deck(DECK, "slow", tmp_path, "/kits")
    assert ".lib /kits/sky130A/libs.tech/combined/sky130.lib.spice ss\n" in deck
    assert ".temp -40\n" in deck
    assert ".param vsup=1.62 vlow_v=0.15\n" in deck
    assert f".include {tmp_path}/build/netlist/cell.spice\n" in deck
    assert ".include /kits/sky130A/libs.ref/" in deck


def test_fast_corner_deck(tmp_path):
    deck = block_bench.corner_deck(DECK, "fast", tmp_path, "/kits")
    assert " ff\n" in deck and ".temp 125\n" in deck and "vsup=1.98 " in deck


def test_root_include_is_copied_in(tmp_path):
    (tmp_path / "part.sp").write_text('.model m d_cosim(sim_args=["$ROOT/build/image"])\n')
    deck = block_bench.corner_deck(DECK.replace(".end", ".include $ROOT/part.sp\n.end"), "tt", tmp_path, "/kits")
    assert f'sim_args=["{tmp_path}/build/image"]' in deck
    assert "$ROOT" not in deck


def test_deck_without_corner_lines_fails(tmp_path):
    with pytest.raises(ValueError):
        block_bench.corner_deck(DECK.replace(".temp 27\n", ""), "tt", tmp_path, "/kits")


def test_figures_after_results_mark():
    log = "t_rise = 5e-09\nRESULTS\ntpd_ps = 185.8\nhold_ok = 1\n"
    assert block_bench.figures(log) == {"tpd_ps": 185.8, "hold_ok": 1.0}


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        block_bench.figures("RESULTS\ntpd_ps = nonsense\n")


@pytest.mark.parametrize("found, bad", [
    ({"hold_ok": 1.0, "logic_ok": 0.0}, ["logic_ok"]),
    ({"hold_ok": 0.0, "logic_ok": 1.0}, ["hold_ok"]),
    ({"frontend_errors": 2.0}, ["frontend_errors"]),
    ({"frontend_errors": 0.0, "hold_ok": 1.0}, []),
])
def test_failures(found, bad):
    assert block_bench.failures(found) == bad
