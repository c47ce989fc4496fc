import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("figures", Path(__file__).parents[1] / "flow" / "figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)

TIMING = """setup_slack_ns = {setup}
hold_slack_ns = 0.48
clock_to_output_ns = 1.41
slew_violations = 0
capacitance_violations = 0
unchecked_endpoints = {unchecked}
check_setup_warnings = 0
"""
TIME = "\tUser time (seconds): 60.5\n\tSystem time (seconds): 12.0\n"


def flow_run(root, drc_errors=0, listed=0, fast_setup="1.68", unchecked="0"):
    work, out = root / "work", root / "out"
    logs, reports = work / "logs/sky130hd/decoder/base", work / "reports/sky130hd/decoder/base"
    for folder in (logs, reports, out):
        folder.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc_errors}))
    (reports / "5_route_drc.rpt").write_text("  violation type: Short\n" * listed)
    (logs / "6_report.json").write_text(json.dumps({"finish__design__instance__count__stdcell": 90,
                                                    "finish__design__instance__area__stdcell": 773.2}))
    (out / "timing_slow.log").write_text(TIMING.format(setup="0.47", unchecked="0"))
    (out / "timing_fast.log").write_text(TIMING.format(setup=fast_setup, unchecked=unchecked))
    for name in ("flow_time.txt", "timing_slow.time", "timing_fast.time"):
        (out / name).write_text(TIME)
    return work, out


def test_worst_corner_and_slow_clock_to_output(tmp_path):
    found = figures.collect(*flow_run(tmp_path, fast_setup="-0.02"))
    assert found["setup_slack_ns"] == -0.02 and found["setup_slack_slow_ns"] == 0.47
    assert found["hold_slack_ns"] == 0.48 and found["clock_to_output_ns"] == 1.41
    assert found["route_violations"] == 0 and found["cpu_seconds"] == pytest.approx(3 * 72.5)


def test_unchecked_endpoint_fails(tmp_path):
    with pytest.raises(figures.FlowError, match="unchecked_endpoints"):
        figures.collect(*flow_run(tmp_path, unchecked="1"))


def test_missing_figure_fails(tmp_path):
    work, out = flow_run(tmp_path)
    (out / "timing_fast.log").write_text("setup_slack_ns = 1.68\n")
    with pytest.raises(figures.FlowError, match="no hold_slack_ns"):
        figures.collect(work, out)


def test_unbounded_slack_is_no_figure(tmp_path):
    with pytest.raises(figures.FlowError, match="is no figure"):
        figures.collect(*flow_run(tmp_path, fast_setup="1e+30"))


def test_router_report_must_agree_with_its_metrics(tmp_path):
    assert figures.collect(*flow_run(tmp_path / "agree", drc_errors=2, listed=2))["route_violations"] == 2
    with pytest.raises(figures.FlowError, match="lists 0 violations"):
        figures.collect(*flow_run(tmp_path / "disagree", drc_errors=2, listed=0))


def test_main_prints_nothing_on_failure(tmp_path, capsys):
    work, out = flow_run(tmp_path)
    (out / "flow_time.txt").unlink()
    assert figures.main(["figures.py", str(work), str(out)]) == 1
    assert capsys.readouterr().out == ""
