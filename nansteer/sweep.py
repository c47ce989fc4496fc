import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path


from nansteer import blockruns, modelbench, rnm
from nansteer.budget import ceiling_dbc, finite, parameter_files, read_parameters
from nansteer.spectrum import record_figures
from nansteer.stimulus import SFDR_BIN, SFDR_LEAD_IN, SFDR_RECORD, SWEEP_BINS, sine_codes
from nansteer.timing import PERIOD

MODEL_IMAGE = Path("build/model.vvp")
RECORD = 4096
# Odd, so coprime with the record, from 1.03 MHz to 29.93 MHz. 409 is the budget's tone.
BINS = (21, 41, 83, 123, 165, 205, 247, 287, 329, 369, 409, 451, 491, 533, 573, 613)
TRANSISTOR_BINS = (SFDR_BIN, *SWEEP_BINS)
CORNERS = ("tt", "slow", "fast")
WORKERS = 2
POINT_FILE = "sweep_point.json"


def megahertz(tone_bin, record):
    return tone_bin / (record * PERIOD) / 1e6


# TRANSISTOR RECORDS

def bench(tone_bin):
    """The whole circuit's record and the model's at one tone, on the model benches' mismatch sample."""
    if tone_bin not in TRANSISTOR_BINS:
        raise ValueError(f"bin {tone_bin}: stimuli exist for bins {' '.join(map(str, TRANSISTOR_BINS))}")
    corner = modelbench.Corner(seed=blockruns.MODEL_SEED)
    model = modelbench.parameters(corner.cells(), corner.switching())
    figures = modelbench.compare(corner, model, tone_bin, corner.transistor_record(tone_bin))
    point = {"tone_bin": tone_bin, "record": SFDR_RECORD, "frequency_mhz": megahertz(tone_bin, SFDR_RECORD), **figures}
    (corner.directory / POINT_FILE).write_text(json.dumps(point, indent=1) + "\n")
    return figures


# MODEL RECORDS

def _model_point(job):
    parameters, tone_bin, record, workdir, image = job
    codes = sine_codes(tone_bin, record, SFDR_LEAD_IN)
    figures = record_figures(modelbench.model_record(parameters, codes, SFDR_LEAD_IN, workdir, image),
                             codes, SFDR_LEAD_IN, tone_bin)
    return {"tone_bin": tone_bin, "record": record, "frequency_mhz": megahertz(tone_bin, record),
            "ceiling_dbc": ceiling_dbc(record, tone_bin), **figures}


def corner_parameters(root, corners=CORNERS):
    """The parameter file of each corner's model_cells run, one run a corner."""
    found = {}
    for corner in corners:
        files = parameter_files(Path(root) / f"model_{corner}")
        if len(files) != 1:
            raise ValueError(f"model_{corner}: {len(files)} runs, one expected")
        found[corner] = next(iter(files.values()))
    return found


def transistor_points(root):
    points = []
    for tone_bin in TRANSISTOR_BINS:
        files = sorted((Path(root) / f"transistor_bin{tone_bin}").glob(f"**/{POINT_FILE}"))
        if len(files) != 1:
            raise ValueError(f"transistor_bin{tone_bin}: {len(files)} {POINT_FILE} files, one expected")
        point = json.loads(files[0].read_text())
        if point.get("tone_bin") != tone_bin:
            raise ValueError(f"{files[0]}: holds bin {point.get('tone_bin')}, not {tone_bin}")
        points.append({"run": str(files[0].parent), **point})
    return points


def sweep(root, image=MODEL_IMAGE, workers=WORKERS):
    root = Path(root)
    image = rnm.compile_model(image)
    files = corner_parameters(root)
    transistors = transistor_points(root)
    jobs, keys = [], []
    for corner, path in files.items():
        parameters = read_parameters(path)
        for record, bins in ((RECORD, BINS), (SFDR_RECORD, TRANSISTOR_BINS)):
            for tone_bin in bins:
                jobs.append((parameters, tone_bin, record, root / "work" / corner / f"{record}_{tone_bin}", image))
                keys.append((corner, record))
    model = {corner: {"parameters": str(path), "long": [], "short": []} for corner, path in files.items()}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for (corner, record), point in zip(keys, pool.map(_model_point, jobs)):
            model[corner]["long" if record == RECORD else "short"].append(point)
    return {"model": model, "transistors": transistors}


def print_table(result):
    print(f"model, {RECORD}-point records, own spur and SFDR (dBc)")
    print(f"{'bin':>5} {'MHz':>7} {'ceiling':>8}" + "".join(f" {corner + ' own':>10} {corner + ' SFDR':>10}"
                                                          for corner in result["model"]))
    corners = list(result["model"].values())
    for index, point in enumerate(corners[0]["long"]):
        line = f"{point['tone_bin']:5d} {point['frequency_mhz']:7.2f} {point['ceiling_dbc']:8.2f}"
        for corner in corners:
            other = corner["long"][index]
            line += f" {other['own_spur_dbc']:10.1f} {other['sfdr_dbc']:10.2f}"
        print(line)
    print()
    print(f"tt, {SFDR_RECORD}-point records, transistors against the model (dBc)")
    print(f"{'bin':>5} {'MHz':>7} {'ceiling':>8} {'own, tr.':>9} {'own, model':>11} {'SFDR, tr.':>10} {'SFDR, model':>12}")
    short = {point["tone_bin"]: point for point in result["model"]["tt"]["short"]}
    for point in result["transistors"]:
        modelled = short[point["tone_bin"]]
        print(f"{point['tone_bin']:5d} {point['frequency_mhz']:7.2f} {modelled['ceiling_dbc']:8.2f} "
              f"{point['transistor_own_spur_dbc']:9.1f} {point['model_own_spur_dbc']:11.1f} "
              f"{point['transistor_sfdr_dbc']:10.2f} {point['model_sfdr_dbc']:12.2f}")


def main(arguments):
    usage = ("usage: python3 -m nansteer.sweep bench BIN        (a command bench, under signoff)\n"
             "       python3 -m nansteer.sweep table ROOT OUT.json")
    try:
        if len(arguments) == 2 and arguments[0] == "bench":
            figures = bench(int(arguments[1]))
            figures.update(blockruns.run_cost())
            for name, value in figures.items():
                if not math.isfinite(value):
                    raise ValueError(f"{name} came out as {value}")
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            return 0
        if len(arguments) == 3 and arguments[0] == "table":
            result = finite(sweep(arguments[1]))
            Path(arguments[2]).write_text(json.dumps(result, indent=1) + "\n")
            print_table(result)
            usage = os.times()
            print(f"sweep written to {arguments[2]}; model runs took "
                  f"{usage.children_user + usage.children_system:.0f} CPU seconds")
            return 0
    except (OSError, ValueError, RuntimeError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
