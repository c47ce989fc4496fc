import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from nansteer import blockruns, modelbench, simlog
from nansteer.post import sfdr_record
from nansteer.spectrum import record_figures, second_spur_dbc
from nansteer.stimulus import BAND_TOP_BIN, SFDR_LEAD_IN, SFDR_RECORD, sine_codes

CORNERS = ("tt", "slow", "fast")
CONFIGURATION = "signoff/nansteer.toml"
RELTOL = "1e-3"
BOUNDS = ("100p", "50p")          # step bounds of the two reference records
AGREEMENT_DB = 0.3                # the two reference records must agree this closely
POINT_FILE = "record.json"
FIGURES = ("own_spur_dbc", "second_spur_dbc", "sfdr_dbc", "iterations", "time_points", "cpu_seconds")
BENCH_FIGURES = ("bench_iterations", "bench_cpu_seconds")
ROW_PARTS = modelbench.PART_FOLDERS   # the model bench's record, in order


# DECKS

def reference_deck(root, bound):
    """The bin-19 record with the sfdr bench's own options at reltol 1e-3 and its own tran line with the
    given step bound.

    Both lines come from the sfdr bench rather than from the row's record, so the reference keeps its
    meaning whatever settings the row's deck takes.
    """
    bench = blockruns.flatten(blockruns.BENCHES / "sfdr.sp", root)
    options = blockruns.substitute_once([single_line(bench, r"^\.options\s")], r"reltol=\S+", f"reltol={RELTOL}")[0]
    analysis = blockruns.substitute_once([single_line(bench, r"^tran\s")], r"^tran \S+", f"tran {bound}")[0]

    lines = modelbench.record_deck(root, BAND_TOP_BIN)
    lines = blockruns.substitute_once(lines, r"^\.options\s.*$", lambda match: options)
    return blockruns.substitute_once(lines, r"^tran\s.*$", lambda match: analysis)


def single_line(lines, pattern):
    found = [line for line in lines if re.search(pattern, line, flags=re.I)]
    if len(found) != 1:
        raise ValueError(f"sfdr deck matches '{pattern}' on {len(found)} lines, once expected")
    return found[0]


# RUNS

def row_run(corner, folder):
    """The model bench at one corner through signoff, whose record is the row's own."""
    folder = Path(folder)
    with open(f"{folder}.log", "w") as log:
        status = subprocess.run(["signoff", "sim", CONFIGURATION, "model", "--corner", corner, "--out", str(folder)],
                                stdout=log, stderr=subprocess.STDOUT).returncode
    # signoff exits 1 when a row misses, which is a result, so the files decide whether the run stood
    bench = folder / "spec" / "model" / corner
    if status > 1 or not all((bench / part / "sfdr.txt").is_file() for part in ROW_PARTS):
        raise RuntimeError(f"model bench at {corner} failed (exit {status}), see {folder}.log")
    netlist = bench / "cells.spice"
    if "* array, extracted by Magic" not in netlist.read_text().splitlines()[:3]:
        raise ValueError(f"{netlist}: the array is not the extracted one")
    return bench


def reference_run(root, row, folder, bound):
    """A reference record on the row run's header, netlist and simulator set-up, so the two differ in
    their deck settings alone."""
    row = Path(row).resolve()      # ngspice runs in the record's own folder
    os.environ["SPICE_USERINIT_DIR"] = str(row.parents[2] / "spice")
    header = blockruns.Header.read(row / "header.spice", seed=blockruns.MODEL_SEED)
    text = blockruns.deck(f"Nansteer reference record, step bound {bound}", header, row / "cells.spice",
                          reference_deck(root, bound))
    return blockruns.simulate(folder, "sfdr", text)


# FIGURES

def figures(record, parts=None):
    """Own spur, second spur, SFDR and the simulator's counts of one record: a record folder, or the
    folders of the model bench's parts in order, whose counts add up."""
    folders = [Path(record)] if parts is None else [Path(record) / part for part in parts]
    samples = sfdr_record(folders[0]) if parts is None else modelbench.band_top_record(folders)
    codes = sine_codes(BAND_TOP_BIN, SFDR_RECORD, SFDR_LEAD_IN)
    found = record_figures(samples, codes, SFDR_LEAD_IN, BAND_TOP_BIN)
    found["second_spur_dbc"] = second_spur_dbc(samples, codes[SFDR_LEAD_IN - 1:SFDR_LEAD_IN + SFDR_RECORD],
                                               BAND_TOP_BIN)
    found["cpu_seconds"] = 0.0
    for folder in folders:
        log = (folder / "sfdr.log").read_text()
        for name, value in simlog.counts(log).items():
            found[name] = found.get(name, 0) + value
        seconds = re.findall(r"^cpu_seconds = ([0-9.]+)\s*$", log, flags=re.M)
        if len(seconds) != 1:
            raise ValueError(f"{folder}/sfdr.log holds 'cpu_seconds' {len(seconds)} times, once expected")
        found["cpu_seconds"] += float(seconds[0])
    return found


def bench_cost(bench):
    """Iterations and CPU seconds of the whole model bench, block runs included, as it printed them."""
    text = (Path(bench) / "command.log").read_text()
    found = {}
    for name in ("iterations", "cpu_seconds"):
        values = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.M)
        if len(values) != 1:
            raise ValueError(f"{bench}/command.log holds '{name}' {len(values)} times, once expected")
        found[f"bench_{name}"] = float(values[0])
    return found


def write_point(folder, corner, kind, record, extra=None, parts=None):
    point = {"corner": corner, "run": kind, "folder": str(record),
             "figures": {**figures(record, parts), **(extra or {})}}
    (Path(folder) / POINT_FILE).write_text(json.dumps(point, indent=1) + "\n")


def run_corner(root, corner, out):
    """The row's record and the two reference records at one corner, one after the other."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    row = row_run(corner, out / "row")
    write_point(out / "row", corner, "row", row, bench_cost(row), parts=ROW_PARTS)
    for bound in BOUNDS:
        folder = reference_run(root, row, out / f"reference_{bound}", bound)
        write_point(folder, corner, f"reference_{bound}", folder)


# TABLE

def run_names():
    return ["row"] + [f"reference_{bound}" for bound in BOUNDS]


def read_points(root, corners=CORNERS):
    points = {}
    for corner in corners:
        for name in run_names():
            path = Path(root) / corner / name / POINT_FILE
            if not path.is_file():
                raise ValueError(f"{path}: missing, so the {name} run at {corner} did not finish")
            point = json.loads(path.read_text())
            if (point.get("corner"), point.get("run")) != (corner, name):
                raise ValueError(f"{path}: holds {point.get('run')} at {point.get('corner')}")
            for key in FIGURES + (BENCH_FIGURES if name == "row" else ()):
                value = point.get("figures", {}).get(key)
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ValueError(f"{path}: figure {key} is missing or not finite")
            points[(corner, name)] = point
    return points


def summary(points, corners=CORNERS):
    """For each corner, the reference's own spur (mean of the two bounds), how far apart the bounds
    lie, and how far the row's record lies from the reference."""
    rows = []
    for corner in corners:
        references = [points[(corner, f"reference_{bound}")]["figures"]["own_spur_dbc"] for bound in BOUNDS]
        reference = sum(references) / len(references)
        row = points[(corner, "row")]["figures"]["own_spur_dbc"]
        rows.append({"corner": corner, "references_dbc": references, "reference_dbc": reference,
                     "bounds_apart_db": max(references) - min(references), "row_dbc": row,
                     "distance_db": row - reference})
    return rows


def print_table(points, corners=CORNERS):
    print(f"{'corner':<7} {'run':<16} {'own, dBc':>9} {'second, dBc':>12} {'SFDR, dBc':>10} {'iterations':>11} "
          f"{'time points':>12} {'CPU s':>7}  folder")
    for corner in corners:
        for name in run_names():
            point = points[(corner, name)]
            values = point["figures"]
            print(f"{corner:<7} {name:<16} {values['own_spur_dbc']:9.2f} {values['second_spur_dbc']:12.2f} "
                  f"{values['sfdr_dbc']:10.2f} {values['iterations']:11.0f} {values['time_points']:12.0f} "
                  f"{values['cpu_seconds']:7.0f}  {point['folder']}")
    print()
    for corner in corners:
        values = points[(corner, "row")]["figures"]
        print(f"model bench at {corner}, block runs and record: {values['bench_iterations']:.0f} iterations, "
              f"{values['bench_cpu_seconds']:.0f} CPU seconds")
    print()
    print(f"{'corner':<7} " + " ".join(f"{'reference ' + bound:>15}" for bound in BOUNDS)
          + f" {'bounds apart':>13} {'row deck':>9} {'distance':>9}")
    for row in summary(points, corners):
        flag = "" if row["bounds_apart_db"] <= AGREEMENT_DB else f"  (bounds more than {AGREEMENT_DB} dB apart)"
        print(f"{row['corner']:<7} " + " ".join(f"{value:15.2f}" for value in row["references_dbc"])
              + f" {row['bounds_apart_db']:13.2f} {row['row_dbc']:9.2f} {row['distance_db']:+9.2f}{flag}")


def main(arguments):
    usage = ("usage: python3 -m nansteer.reference corner CORNER OUT   (row and reference records at one corner)\n"
             "       python3 -m nansteer.reference table ROOT")
    try:
        if len(arguments) == 3 and arguments[0] == "corner" and arguments[1] in CORNERS:
            run_corner(Path.cwd(), arguments[1], arguments[2])
            return 0
        if len(arguments) == 2 and arguments[0] == "table":
            print_table(read_points(arguments[1]))
            return 0
    except (OSError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
