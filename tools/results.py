import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def rows(config):
    """Rows in the order of the configuration and its included limits."""
    text = tomllib.loads(config.read_text())
    limits = tomllib.loads(Path(text["include"]).read_text())
    return limits.get("spec", []) + text.get("spec", [])


def worst(row, values):
    pick = min if "min" in row and "max" not in row else max
    return pick(values)


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"≥ {row['min']:g}" if "min" in row else f"≤ {row['max']:g}"


def row_values(folder):
    """Every judged value of the run: {row: {corner: [values over samples]}}."""
    found = defaultdict(lambda: defaultdict(list))
    with open(folder / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            corner, _, rest = record["where"].partition(" ")
            found[record["row"]][corner].append(float(record["value"]))
    return found


def row_table(config, folder):
    found = row_values(folder)

    lines = ["| Row | Limit | Unit | tt | slow | fast | Bench |", "|---|---|---|---|---|---|---|"]
    for row in rows(config):
        if row.get("stretch"):
            continue
        cells = []
        for corner in CORNERS:
            values = found[row["name"]].get(corner)
            cells.append(f"{worst(row, values):.4g}" if values else "")
        if not any(cells):
            cells = ["not built", "", ""]
        bench = row["figure"].split(".")[0]
        lines.append(f"| {row['name']} | {limit(row)} | {row.get('unit', '')} | {' | '.join(cells)} | {bench} |")
    return "\n".join(lines)


SOURCES = {"model": "model", "model_cells": "model", "model_mc": "model", "logic": "RTL in Icarus",
           "flow": "decoder's flow, routed", "array_glitch": "extracted array alone"}
WHOLE_CIRCUIT = "transistors, extracted array"


def datasheet_table(config, folder, run_name):
    """Min, typical and max of every row over corners and samples. Typical is the tt figure, or the
    median over the samples at tt."""
    found = row_values(folder)

    lines = ["| Row | Min | Typ | Max | Limit | Unit | Source |", "|---|---|---|---|---|---|---|"]
    for row in rows(config):
        values = [value for corner in found[row["name"]].values() for value in corner]
        if not values:
            continue
        typical = found[row["name"]].get("tt")
        typical = f"{sorted(typical)[len(typical) // 2]:.4g}" if typical else ""
        bench, figure = row["figure"].split(".")
        source = WHOLE_CIRCUIT if figure.startswith("transistor_") else SOURCES.get(bench, WHOLE_CIRCUIT)
        bound = limit(row) + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {row['name']} | {min(values):.4g} | {typical} | {max(values):.4g} | {bound} | "
                     f"{row.get('unit', '')} | {source} |")
    lines.append(f"\nAll figures from {run_name}.")
    return "\n".join(lines)


def printed(folder):
    """Every figure printed by every run: {bench: {run: {name: value}}}."""
    figures = defaultdict(dict)
    for run in sorted((folder / "spec").glob("*/*/")):
        values = {}
        for log in ("run.log", "post.log", "command.log"):
            path = run / log
            if path.exists():
                for line in path.read_text(errors="replace").splitlines():
                    match = FIGURE.match(line)
                    if match:
                        values[match.group(1).lower()] = float(match.group(2))
        figures[run.parent.name][run.name] = values
    return figures


COST = ("cpu_seconds", "iterations", "time_points")
NO_SIMULATOR = {"flow": "OpenROAD"}   # CPU seconds only, since no ngspice run counts its work


def cpu_table(figures):
    """CPU time and simulator counts of every bench that simulates, summed over its runs."""
    lines = ["| Bench | Runs | Iterations | Time points | CPU seconds | Longest run, s | Its iterations |",
             "|---|---|---|---|---|---|---|"]
    totals = dict.fromkeys(COST, 0.0)
    for bench, runs in sorted(figures.items()):
        costed = [values for values in runs.values() if "cpu_seconds" in values]
        if not costed:
            continue
        if bench in NO_SIMULATOR:
            if len(costed) != len(runs):
                raise SystemExit(f"{bench}: {len(runs) - len(costed)} of {len(runs)} runs printed no cpu_seconds")
            seconds = sum(values["cpu_seconds"] for values in costed)
            lines.append(f"| {bench} ({NO_SIMULATOR[bench]}, not in the sums) | {len(costed)} | | | {seconds:.0f} | | |")
            continue
        for name in COST:
            missing = [run for run, values in runs.items() if name not in values]
            if missing:
                raise SystemExit(f"{bench}: {len(missing)} of {len(runs)} runs printed no {name}")
        sums = {name: sum(values[name] for values in costed) for name in COST}
        longest = max(costed, key=lambda values: values["cpu_seconds"])
        for name in COST:
            totals[name] += sums[name]
        lines.append(f"| {bench} | {len(costed)} | {sums['iterations']:.0f} | {sums['time_points']:.0f} | "
                     f"{sums['cpu_seconds']:.0f} | {longest['cpu_seconds']:.0f} | {longest['iterations']:.0f} |")
    lines.append(f"| all runs of the spec check | | {totals['iterations']:.0f} | {totals['time_points']:.0f} | "
                 f"{totals['cpu_seconds']:.0f} | | |")
    return "\n".join(lines)


def main(arguments):
    folder = Path(arguments[0] if arguments else "build/signoff/nansteer")
    config = Path("signoff") / f"{folder.name}.toml"
    if not (folder / "spec" / "values.csv").exists():
        raise SystemExit(f"{folder}: no spec/values.csv, so no whole run to read")
    if not config.exists():
        raise SystemExit(f"{folder}: no configuration {config} of that name")
    figures = printed(folder)
    print(row_table(config, folder))
    print()
    print(datasheet_table(config, folder, f"the run in {folder}"))
    print()
    print(cpu_table(figures))
    print()
    for bench, runs in sorted(figures.items()):
        for run, values in runs.items():
            print(bench, run, " ".join(f"{name}={value:.4g}" for name, value in values.items()))


if __name__ == "__main__":
    main(sys.argv[1:])
