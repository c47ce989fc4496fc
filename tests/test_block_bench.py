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


# RUNS ON A STAND-IN SIMULATOR
CLEAN_LOG = "Circuit: bench\nNo. of Data Rows : 100\nRESULTS\ntpd_ps = 185.8\nhold_ok = 1\n"
ECHO_DECK = DECK.replace(".end\n", ".control\necho bridge delay $&bridge_delay off by $&delay_error, bridge edge $&edge\n"
                         "echo RESULTS\necho frontend_errors = $&errors\n.endc\n.end\n")
ECHO_LOG = "No. of Data Rows : 232\nbridge delay 6.34217E-11 off by 2.42167E-12 bridge edge 8E-11\nRESULTS\nfrontend_errors = 0\n"


def run_with_log(tmp_path, monkeypatch, log, status=0, deck_text=DECK):
    deck = tmp_path / "bench_tb.sp"
    deck.write_text(deck_text)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(block_bench.subprocess, "run",
                        lambda command, **options: block_bench.subprocess.CompletedProcess(command, status, log, ""))
    return block_bench.main([str(deck), "tt", str(tmp_path / "run")])


def test_clean_log_passes(tmp_path, monkeypatch):
    assert run_with_log(tmp_path, monkeypatch, CLEAN_LOG) == 0
    assert (tmp_path / "run" / "bench_tb.txt").read_text() == "tpd_ps=185.8 hold_ok=1\n"


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small",
                                  "Error: measure  t_cross  when(WHEN) : out of interval",
                                  "Instance: adec   Message: d_cosim failed to load simulation binary ivlng."])
def test_simulator_failure_fails(tmp_path, monkeypatch, capsys, line):
    assert run_with_log(tmp_path, monkeypatch, CLEAN_LOG.replace("RESULTS\n", f"{line}\nRESULTS\n")) == 1
    assert f"reported '{line.lower()}'" in capsys.readouterr().out
    assert not (tmp_path / "run" / "bench_tb.txt").exists()


def test_simulator_exit_status_fails(tmp_path, monkeypatch, capsys):
    assert run_with_log(tmp_path, monkeypatch, CLEAN_LOG, status=1) == 1
    assert "exited 1" in capsys.readouterr().out


def test_deck_figures_are_not_failures():
    assert block_bench.simulator_output(ECHO_LOG) == (
        "No. of Data Rows : 232\nbridge delay 6.34217E-11 off by 2.42167E-12 bridge edge 8E-11\nRESULTS")


def test_echo_deck_passes(tmp_path, monkeypatch):
    assert run_with_log(tmp_path, monkeypatch, ECHO_LOG, deck_text=ECHO_DECK) == 0


def test_echo_deck_with_simulator_error_fails(tmp_path, monkeypatch):
    log = "Error: measure  bridge_delay  when(WHEN) : out of interval\n" + ECHO_LOG
    assert run_with_log(tmp_path, monkeypatch, log, deck_text=ECHO_DECK) == 1
