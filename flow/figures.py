import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "clock_to_output_ns", "slew_violations",
                  "capacitance_violations", "unchecked_endpoints", "check_setup_warnings")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class FlowError(Exception):
    pass


def read_figures(path, names):
    """Values of the "name = number" lines of a log, each of the names exactly once."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise FlowError(f"{path}: {match.group(1)} printed twice")
            value = float(match.group(2))
            if not math.isfinite(value) or abs(value) > 1e3:
                raise FlowError(f"{path}: {match.group(1)} = {match.group(2)} is no figure")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return found


def route_violations(metrics_path, report_path):
    """Detailed router's violation count from its metrics, checked against its DRC report."""
    metrics = json.loads(Path(metrics_path).read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{metrics_path}: no {key}")
    listed = Path(report_path).read_text().count("violation type:")
    if listed != metrics[key]:
        raise FlowError(f"{report_path} lists {listed} violations, the metrics {metrics[key]}")
    return int(metrics[key])


def cpu_seconds(path):
    """User and system time from a /usr/bin/time -v record."""
    text = Path(path).read_text()
    times = [re.search(rf"{kind} time \(seconds\): ([\d.]+)", text) for kind in ("User", "System")]
    if not all(times):
        raise FlowError(f"{path}: no user or system time")
    return sum(float(time.group(1)) for time in times)


def collect(work, out):
    logs = Path(work) / "logs/sky130hd/decoder/base"
    reports = Path(work) / "reports/sky130hd/decoder/base"
    figures = {"route_violations": route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")}

    timing = {corner: read_figures(Path(out) / f"timing_{corner}.log", TIMING_FIGURES) for corner in CORNERS}
    for corner in CORNERS:
        for check in ("unchecked_endpoints", "check_setup_warnings"):
            if timing[corner][check]:
                raise FlowError(f"{corner}: {check} = {timing[corner][check]:g}, see check_setup_{corner}.rpt "
                                f"and timing_{corner}.log")
        figures[f"setup_slack_{corner}_ns"] = timing[corner]["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = timing[corner]["hold_slack_ns"]
        figures[f"electrical_violations_{corner}"] = int(timing[corner]["slew_violations"]
                                                         + timing[corner]["capacitance_violations"])
    figures["setup_slack_ns"] = min(timing[corner]["setup_slack_ns"] for corner in CORNERS)
    figures["hold_slack_ns"] = min(timing[corner]["hold_slack_ns"] for corner in CORNERS)
    figures["clock_to_output_ns"] = timing["slow"]["clock_to_output_ns"]

    final = json.loads((logs / "6_report.json").read_text())
    for name, key in (("cell_count", "finish__design__instance__count__stdcell"),
                      ("cell_area_um2", "finish__design__instance__area__stdcell")):
        if key not in final:
            raise FlowError(f"6_report.json: no {key}")
        figures[name] = final[key]

    figures["cpu_seconds"] = cpu_seconds(Path(out) / "flow_time.txt") + \
        sum(cpu_seconds(Path(out) / f"timing_{corner}.time") for corner in CORNERS)
    return figures


def main(argv):
    try:
        figures = collect(*argv[1:3])
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
