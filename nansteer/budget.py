import dataclasses
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from nansteer import rnm
from nansteer.modelbench import model_record
from nansteer.spectrum import record_figures
from nansteer.linearity import endpoint_linearity
from nansteer.spectrum import sfdr_dbc
from nansteer.stimulus import SFDR_LEAD_IN, sine_codes

MODEL_IMAGE = Path("build/model.vvp")
RECORD = 4096
TONE_BIN = 409
VARIANTS = ("ideal", "mismatch", "impedance", "timing", "all")
TERMS = VARIANTS[1:]
CORNERS = ("tt", "slow", "fast")
SCALARS = {"period": float, "first_edge": float, "latency": int, "rload": float, "cload": float, "v0": float}
WORKERS = 2


# PARAMETER FILE

def read_parameters(path):
    """A parameter file as nansteer.rnm writes it, read strictly: every key and cell exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no parameter file")
    scalars, cells, slopes = {}, {}, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}: line {number}"
        if words[0] == "cell":
            if len(words) != 9:
                raise ValueError(f"{where}: a cell line holds name, units and six numbers")
            name = words[1]
            if name not in rnm.CELL_UNITS:
                raise ValueError(f"{where}: no cell named {name!r}")
            if name in cells:
                raise ValueError(f"{where}: cell {name} given twice")
            units = _number(words[2], where)
            if units != rnm.CELL_UNITS[name]:
                raise ValueError(f"{where}: cell {name} has {rnm.CELL_UNITS[name]} units, not {words[2]}")
            cells[name] = rnm.Cell(name, rnm.CELL_UNITS[name], *(_number(word, where) for word in words[3:]))
        elif words[0] == "swing":
            if len(words) != 4:
                raise ValueError(f"{where}: a swing line holds name and two slopes")
            if words[1] not in rnm.CELL_UNITS:
                raise ValueError(f"{where}: no cell named {words[1]!r}")
            if words[1] in slopes:
                raise ValueError(f"{where}: swing of cell {words[1]} given twice")
            slopes[words[1]] = (_number(words[2], where), _number(words[3], where))
        elif words[0] in SCALARS:
            if len(words) != 2:
                raise ValueError(f"{where}: {words[0]} takes one value")
            if words[0] in scalars:
                raise ValueError(f"{where}: {words[0]} given twice")
            value = _number(words[1], where)
            if SCALARS[words[0]] is int:
                if value != int(value):
                    raise ValueError(f"{where}: {words[0]} is not a whole number")
                value = int(value)
            scalars[words[0]] = value
        else:
            raise ValueError(f"{where}: unknown key {words[0]!r}")

    missing = [key for key in SCALARS if key not in scalars] + [name for name in rnm.CELL_UNITS if name not in cells]
    missing += [f"swing {name}" for name in rnm.CELL_UNITS if name not in slopes]
    if missing:
        raise ValueError(f"{path}: missing {' '.join(missing)}")
    cells = tuple(dataclasses.replace(cells[name], slope_to_p=slopes[name][0], slope_to_n=slopes[name][1])
                  for name in rnm.CELL_UNITS)
    return rnm.Parameters(cells=cells, **scalars)


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ValueError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {word!r} is not finite")
    return value


# VARIANTS

def variants(parameters):
    """The parameters with one error term at a time, beside the ideal converter of the same full scale."""
    parameters = rnm.as_parameters(parameters)
    unit = sum(cell.current for cell in parameters.cells) / (rnm.LEVELS - 1)
    delay = float(np.mean([[cell.delay_to_p, cell.delay_to_n] for cell in parameters.cells]))
    ramp = float(np.mean([[cell.ramp_to_p, cell.ramp_to_n] for cell in parameters.cells]))

    def variant(current, conductance, timing):
        cells = []
        for cell in parameters.cells:
            moves = ((cell.delay_to_p, cell.ramp_to_p, cell.delay_to_n, cell.ramp_to_n, cell.slope_to_p, cell.slope_to_n)
                     if timing else (delay, ramp, delay, ramp, 0.0, 0.0))
            cells.append(rnm.Cell(cell.name, cell.units, cell.current if current else cell.units * unit,
                                  cell.conductance if conductance else 0.0, *moves))
        return rnm.Parameters(parameters.period, parameters.first_edge, parameters.latency, parameters.rload,
                              parameters.cload, parameters.v0, tuple(cells))

    return {"ideal": variant(False, False, False), "mismatch": variant(True, False, False),
            "impedance": variant(False, True, False), "timing": variant(False, False, True), "all": parameters}


# FIGURES

def error_spur(record, ideal_record, tone_bin, off_tone=False):
    """Largest bin of the record less the ideal record, in dB against the ideal record's tone, and
    that bin. off_tone leaves the tone's own bin out, where a gain or phase error of the variant lands.

    A record equal to the ideal one, bit for bit, has no error at all and gives minus infinity.
    """
    record = np.asarray(record, dtype=float)
    ideal_record = np.asarray(ideal_record, dtype=float)
    if record.shape != ideal_record.shape or record.ndim != 1:
        raise ValueError("record and ideal record differ in length")
    if not (np.all(np.isfinite(record)) and np.all(np.isfinite(ideal_record))):
        raise ValueError("sample is NaN or infinite")
    top = record.size // 2
    if not 1 <= tone_bin <= top:
        raise ValueError(f"tone bin {tone_bin} outside 1 to {top}")
    tone = np.abs(np.fft.rfft(ideal_record))[tone_bin]
    if not tone > 0:
        raise ValueError("tone bin of the ideal record is empty")
    magnitude = np.abs(np.fft.rfft(record - ideal_record))
    magnitude[0] = -1
    if off_tone:
        magnitude[tone_bin] = -1
    largest = int(np.argmax(magnitude[:top + 1]))
    if magnitude[largest] == 0:
        return -math.inf, largest
    return float(20 * np.log10(magnitude[largest] / tone)), largest


def error_spur_dbc(record, ideal_record, tone_bin, off_tone=False):
    return error_spur(record, ideal_record, tone_bin, off_tone)[0]


def ceiling_dbc(record=RECORD, tone_bin=TONE_BIN, lead_in=SFDR_LEAD_IN):
    """SFDR of the codes themselves, which no converter of 8 bits beats on that record."""
    codes = sine_codes(tone_bin, record, lead_in)[lead_in:]
    return sfdr_dbc(np.asarray(codes, dtype=float), tone_bin)


def budget(parameters, workdir, image=MODEL_IMAGE, record=RECORD, tone_bin=TONE_BIN, lead_in=SFDR_LEAD_IN):
    """INL, DNL, SFDR, own spur and error spur of each variant of one parameter set."""
    workdir = Path(workdir)
    codes = sine_codes(tone_bin, record, lead_in)
    results, records = {}, {}
    for name, variant in variants(parameters).items():
        folder = workdir / name
        levels = rnm.run(variant, None, "static", folder, image=image).vdiff
        linearity = endpoint_linearity(levels)
        records[name] = model_record(variant, codes, lead_in, folder, image)
        results[name] = {"inl_lsb": linearity.inl_lsb, "dnl_lsb": linearity.dnl_lsb,
                         **record_figures(records[name], codes, lead_in, tone_bin)}
    for name in TERMS:
        spur, where = error_spur(records[name], records["ideal"], tone_bin)
        off_tone, off_where = error_spur(records[name], records["ideal"], tone_bin, off_tone=True)
        results[name].update(error_spur_dbc=spur, error_spur_bin=where, error_spur_off_tone_dbc=off_tone,
                             error_spur_off_tone_bin=off_where)
    return results


# RUN FOLDERS

def parameter_files(folder):
    """Each run's parameter file under a signoff sim output folder, by run name."""
    folder = Path(folder)
    found = {path.parent.parent.name: path for path in sorted(folder.glob("**/model_static/model.params"))}
    if not found:
        raise ValueError(f"{folder}: no run folder with model_static/model.params")
    return found


def _one(job):
    corner, run, path, workdir, image = job
    return corner, run, str(path), budget(read_parameters(path), workdir, image)


def corner_budgets(root, corners=CORNERS, image=MODEL_IMAGE, workers=WORKERS, samples=None):
    root = Path(root)
    image = rnm.compile_model(image)
    jobs = []
    for corner in corners:
        files = parameter_files(root / corner)
        if samples is not None and len(files) != samples:
            raise ValueError(f"{root / corner}: {len(files)} runs with a parameter file, {samples} expected")
        jobs += [(corner, run, path, root / "work" / corner / run, image) for run, path in files.items()]
    results = {corner: {} for corner in corners}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for corner, run, path, figures in pool.map(_one, jobs):
            results[corner][run] = {"parameters": path, **figures}
    return results


def summary(results):
    """Minimum, median and maximum over the samples of each corner."""
    table = {}
    for corner, runs in results.items():
        rows = {}
        for variant in VARIANTS:
            for figure in ("inl_lsb", "dnl_lsb", "error_spur_dbc", "error_spur_off_tone_dbc", "sfdr_dbc",
                           "own_spur_dbc"):
                values = [run[variant][figure] for run in runs.values() if figure in run[variant]]
                if values:
                    rows[f"{variant}.{figure}"] = {"min": min(values), "typical": float(np.median(values)),
                                                   "max": max(values), "samples": len(values)}
        table[corner] = rows
    return table


def print_table(table, ceiling):
    print(f"{'corner':6} {'term':10} {'INL (LSB)':>29}   {'error spur (dBc)':>26}   {'off the tone bin (dBc)':>26}")
    print(f"{'':17} {'min':>9} {'typ':>9} {'max':>9}   {'min':>8} {'typ':>8} {'max':>8}   {'min':>8} {'typ':>8} {'max':>8}")
    for corner, rows in table.items():
        for term in TERMS:
            inl, spur, off = (rows[f"{term}.{figure}"] for figure in ("inl_lsb", "error_spur_dbc",
                                                                      "error_spur_off_tone_dbc"))
            print(f"{corner:6} {term:10} {inl['min']:9.3g} {inl['typical']:9.3g} {inl['max']:9.3g}   "
                  f"{spur['min']:8.1f} {spur['typical']:8.1f} {spur['max']:8.1f}   "
                  f"{off['min']:8.1f} {off['typical']:8.1f} {off['max']:8.1f}")
    print()
    print(f"{'corner':6} {'SFDR of all (dBc)':>29} {'ceiling':>8} {'ideal':>7}   {'own spur of all (dBc)':>29}")
    print(f"{'':6} {'min':>9} {'typ':>9} {'max':>9} {'':8} {'':7}   {'min':>9} {'typ':>9} {'max':>9}")
    for corner, rows in table.items():
        sfdr, own, ideal = rows["all.sfdr_dbc"], rows["all.own_spur_dbc"], rows["ideal.sfdr_dbc"]
        print(f"{corner:6} {sfdr['min']:9.2f} {sfdr['typical']:9.2f} {sfdr['max']:9.2f} {ceiling:8.2f} "
              f"{ideal['typical']:7.2f}   {own['min']:9.1f} {own['typical']:9.1f} {own['max']:9.1f}")


def finite(value):
    """JSON has no infinity, so an error spur of minus infinity is written as null."""
    if isinstance(value, dict):
        return {key: finite(item) for key, item in value.items()}
    if isinstance(value, float) and not math.isfinite(value):
        if value == -math.inf:
            return None
        raise ValueError(f"figure came out as {value}")
    return value


def main(arguments):
    samples = None
    if len(arguments) == 4 and arguments[2] == "--samples" and arguments[3].isdigit():
        samples = int(arguments[3])
        arguments = arguments[:2]
    if len(arguments) != 2:
        print("usage: python3 -m nansteer.budget RUN_ROOT OUT.json [--samples N]   (RUN_ROOT holds tt/, slow/ and fast/)",
              file=sys.stderr)
        return 2
    root, out = Path(arguments[0]), Path(arguments[1])
    try:
        results = corner_budgets(root, samples=samples)
        table = summary(results)
        ceiling = ceiling_dbc()
        document = finite({"record": RECORD, "tone_bin": TONE_BIN, "lead_in": SFDR_LEAD_IN, "ceiling_dbc": ceiling,
                           "summary": table, "runs": results})
    except (OSError, ValueError, RuntimeError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    out.write_text(json.dumps(document, indent=1) + "\n")
    print_table(table, ceiling)
    usage = os.times()
    print(f"budget written to {out}; model runs took {usage.children_user + usage.children_system:.0f} CPU seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
