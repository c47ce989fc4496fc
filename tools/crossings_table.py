"""Tables of the crossings note from the folders of one `make crossings` run.

    python3 tools/crossings_table.py [build/crossings]

Prints the results table (every row of the converter's configuration that a crossing run judged,
worst over the runs of each case, misses in bold) and the run-time table (CPU seconds, iterations
and time points that the decks printed, summed by bench), both as reStructuredText list-tables.
"""

import csv
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results import limit, printed, rows, worst  # noqa: E402

CASES = ["slow_cold_high", "fast_hot_low", "fast_passives_high", "slow_passives_low",
         "split_avdd_low", "split_avdd_high", "slow_hot_low"]


def judged(folder):
    """{row: {case: [values]}} from the values.csv of every run folder."""
    found = defaultdict(lambda: defaultdict(list))
    files = sorted(Path(folder).glob("*/*/spec/values.csv"))
    if not files:
        raise SystemExit(f"{folder}: no run folders with spec/values.csv")
    for path in files:
        with open(path) as handle:
            for record in csv.DictReader(handle):
                case = record["where"].split(" ")[0]
                if case not in CASES:
                    raise SystemExit(f"{path}: case {case} is not a crossing")
                found[record["row"]][case].append(float(record["value"]))
    return found


def missed(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def results_table(config, folder):
    found = judged(folder)
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 19 10 10 9 9 9 9 9 9 9", "",
             "   * - Row", "     - Limit"] + [f"     - {number}" for number in range(1, 8)] + ["     - Bench"]
    for row in rows(config):
        if row["name"] not in found or row.get("stretch"):
            continue
        lines.append(f"   * - {row['name']}, {row.get('unit', '')}".rstrip(", "))
        lines.append(f"     - {limit(row)}")
        for case in CASES:
            values = found[row["name"]].get(case)
            if not values:
                lines.append("     -")
                continue
            value = worst(row, values)
            text = f"{value:.4g}"
            lines.append(f"     - **{text}**" if missed(row, value) else f"     - {text}")
        lines.append(f"     - {row['figure'].split('.')[0]}")
    return "\n".join(lines)


def cost_table(folder):
    sums = defaultdict(lambda: defaultdict(float))
    runs = defaultdict(int)
    for case_bench in sorted(Path(folder).glob("*/*/")):
        for bench, printed_runs in printed(case_bench).items():
            for run, values in printed_runs.items():
                for name in ("cpu_seconds", "iterations", "time_points"):
                    if name not in values:
                        raise SystemExit(f"{case_bench} {run}: no {name}")
                    sums[bench][name] += values[name]
                runs[bench] += 1
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 20 10 16 18 18", "",
             "   * - Bench", "     - Runs", "     - CPU seconds", "     - Iterations", "     - Time points"]
    total = defaultdict(float)
    for bench in sorted(sums, key=lambda name: -sums[name]["cpu_seconds"]):
        lines += [f"   * - {bench}", f"     - {runs[bench]}", f"     - {sums[bench]['cpu_seconds']:.1f}",
                  f"     - {sums[bench]['iterations']:,.0f}".replace(",", " "),
                  f"     - {sums[bench]['time_points']:,.0f}".replace(",", " ")]
        for name, value in sums[bench].items():
            total[name] += value
    lines += ["   * - all", f"     - {sum(runs.values())}", f"     - {total['cpu_seconds']:.1f}",
              f"     - {total['iterations']:,.0f}".replace(",", " "), f"     - {total['time_points']:,.0f}".replace(",", " ")]
    return "\n".join(lines)


def main(arguments):
    folder = Path(arguments[0] if arguments else "build/crossings")
    print(results_table(Path("signoff/nansteer.toml"), folder))
    print()
    print(cost_table(folder))


if __name__ == "__main__":
    main(sys.argv[1:])
