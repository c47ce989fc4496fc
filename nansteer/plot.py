import json
import sys
from pathlib import Path

import numpy as np

from nansteer.linearity import endpoint_linearity, levels_by_code
from nansteer.post import sfdr_record
from nansteer.spectrum import sfdr_dbc
from nansteer.stimulus import SFDR_BIN
from nansteer.timing import PERIOD
from nansteer.waveform import clock_edges, read_table

SIZE = (6, 3.2)
CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
TERM_LABELS = {"mismatch": "mismatch", "impedance": "output\nimpedance", "timing": "timing\nskew", "all": "all"}


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def _save(pyplot, picture):
    pyplot.tight_layout()
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    pyplot.savefig(picture, dpi=100)
    pyplot.close("all")
    print(f"figure written to {picture}")


def spectrum(run, picture):
    pyplot = _pyplot()

    samples = sfdr_record(Path(run))
    magnitude = np.abs(np.fft.rfft(samples))
    decibels = 20 * np.log10(np.maximum(magnitude, 1e-12) / magnitude[SFDR_BIN])
    frequency = np.arange(magnitude.size) / (samples.size * PERIOD) / 1e6
    figure = sfdr_dbc(samples, SFDR_BIN)

    axes = pyplot.figure(figsize=SIZE).add_subplot()
    axes.vlines(frequency[1:], -120, decibels[1:], linewidth=1.5)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title(f"128-point record, bin {SFDR_BIN}, SFDR {figure:.1f} dBc")
    axes.grid(alpha=0.3)
    print(f"sfdr_dbc = {figure:.6g}")
    _save(pyplot, picture)


# SWEEP

def sweep(source, picture):
    result = json.loads(Path(source).read_text())
    pyplot = _pyplot()
    figure, (left, right) = pyplot.subplots(1, 2, figsize=SIZE)
    for corner, runs in result["model"].items():
        points = runs["long"]
        frequency = [point["frequency_mhz"] for point in points]
        left.plot(frequency, [point["own_spur_dbc"] for point in points], ".-", markersize=3,
                  color=CORNER_COLOURS[corner], label=f"model {corner}, 4096")
        right.plot(frequency, [point["sfdr_dbc"] for point in points], ".-", markersize=3,
                   color=CORNER_COLOURS[corner], label=f"model {corner}, 4096")
    short = sorted(result["model"]["tt"]["short"], key=lambda point: point["frequency_mhz"])
    transistors = sorted(result["transistors"], key=lambda point: point["frequency_mhz"])
    for axes, figure_name in ((left, "own_spur_dbc"), (right, "sfdr_dbc")):
        axes.plot([point["frequency_mhz"] for point in transistors],
                  [point[f"transistor_{figure_name}"] for point in transistors], "ko", label="transistors tt, 128")
        axes.plot([point["frequency_mhz"] for point in short], [point[figure_name] for point in short], "k^",
                  markerfacecolor="none", label="model tt, 128")

    # ceilings: the SFDR of the codes themselves, on the lowest bin of each record length
    for points, label, side in ((result["model"]["tt"]["long"], "8-bit, 4096", "top"), (short, "8-bit, 128", "bottom")):
        ceiling = points[0]["ceiling_dbc"]
        right.axhline(ceiling, color="grey", linestyle="--", linewidth=1)
        right.text(0.5, ceiling + (0.3 if side == "bottom" else -0.3), f"{label}, {ceiling:.2f}", ha="left", va=side,
                   fontsize=6, color="grey")
    left.set_ylabel("own spur (dBc)")
    right.set_ylabel("SFDR (dBc)")
    for axes in (left, right):
        axes.set_xlabel("tone (MHz)")
        axes.set_xlim(0, 31)
        axes.grid(alpha=0.3)
    left.legend(fontsize=6, loc="best")
    _save(pyplot, picture)


# BUDGET

def budget(source, picture):
    result = json.loads(Path(source).read_text())
    table = result["summary"]
    pyplot = _pyplot()
    figure, (left, right) = pyplot.subplots(1, 2, figsize=SIZE)
    terms = list(TERM_LABELS)
    offsets = np.linspace(-0.2, 0.2, len(table))
    for offset, (corner, rows) in zip(offsets, table.items()):
        for axes, figure_name in ((left, "error_spur_dbc"), (right, "inl_lsb")):
            rows_of = [rows[f"{term}.{figure_name}"] for term in terms]
            typical = np.array([row["typical"] for row in rows_of])
            spread = np.array([[row["typical"] - row["min"] for row in rows_of],
                               [row["max"] - row["typical"] for row in rows_of]])
            axes.errorbar(np.arange(len(terms)) + offset, typical, yerr=spread, fmt="o", markersize=4, capsize=2,
                          color=CORNER_COLOURS[corner], label=corner)
        off_tone = [rows[f"{term}.error_spur_off_tone_dbc"]["typical"] for term in terms]
        left.plot(np.arange(len(terms)) + offset, off_tone, "o", markersize=4, markerfacecolor="none",
                  color=CORNER_COLOURS[corner], label=f"{corner}, off the tone bin")
    left.set_ylabel("error spur (dBc)")
    floor = -100
    left.set_ylim(floor, -45)
    hidden = [(term, rows[f"{term}.error_spur_off_tone_dbc"]["typical"]) for rows in table.values() for term in terms]
    hidden = [(term, value) for term, value in hidden if value < floor]
    if hidden:
        names = sorted({TERM_LABELS[term].replace("\n", " ") for term, _ in hidden})
        values = [value for _, value in hidden]
        left.text(0.02, 0.03, f"{', '.join(names)} off the tone bin:\n{max(values):.0f} to {min(values):.0f} dBc, "
                  "below the axis", fontsize=6, transform=left.transAxes)
    right.set_ylabel("INL (LSB)")
    for axes in (left, right):
        axes.set_xticks(np.arange(len(terms)), [TERM_LABELS[term] for term in terms], fontsize=7)
        axes.grid(alpha=0.3, axis="y")
    left.legend(fontsize=6, loc="upper left", ncol=2)
    left.set_title(f"{result['record']}-point record, bin {result['tone_bin']}", fontsize=8)
    right.set_title("min, median and max of the samples", fontsize=8)
    _save(pyplot, picture)


# STEP AND GLITCH

def waveforms(step_run, glitch_run, picture):
    """vdiff of the step and glitch benches from clock edge 2 on, after the reset pulse has settled."""
    pyplot = _pyplot()
    figure, (left, right) = pyplot.subplots(1, 2, figsize=SIZE)
    for axes, run, name, scale, unit in ((left, step_run, "step", 1, "V"), (right, glitch_run, "glitch", 1e3, "mV")):
        table = read_table(Path(run) / f"{name}.txt", ["time", "vdiff", "clk"])
        edges = clock_edges(table["time"], table["clk"])
        shown = table["time"] >= edges[2]
        time = (table["time"][shown] - edges[0]) * 1e9
        for edge in edges[2:]:
            axes.axvline((edge - edges[0]) * 1e9, color="grey", linewidth=0.5, alpha=0.5)
        axes.plot(time, table["vdiff"][shown] * scale, linewidth=1)
        axes.set_xlabel("time from clock edge 0 (ns)")
        axes.set_ylabel(f"vdiff ({unit})")
        axes.set_title(f"{name} bench, {Path(run).name}", fontsize=8)
        axes.grid(alpha=0.3, axis="y")
    _save(pyplot, picture)


# STATIC LINEARITY

def linearity(static_runs, picture):
    """INL and DNL of the run with the largest INL among the static bench's sample folders."""
    runs = sorted(path.parent for path in Path(static_runs).glob("*/static.txt"))
    if not runs:
        raise ValueError(f"{static_runs}: no run folder with static.txt")
    results = {}
    for run in runs:
        table = read_table(run / "static.txt", ["code", "vdiff"], scale="code", increasing=False)
        results[run] = endpoint_linearity(levels_by_code(table["code"], table["vdiff"]))
    worst = max(results, key=lambda run: results[run].inl_lsb)
    result = results[worst]
    pyplot = _pyplot()
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True)
    codes = np.arange(result.inl.size)
    upper.plot(codes, result.inl, linewidth=1)
    lower.plot(codes[1:], result.dnl, linewidth=1)
    upper.set_ylabel("INL (LSB)")
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"static bench, {worst.name.replace('_', ' ')} of {len(runs)}, "
                    f"INL {result.inl_lsb:.3f} LSB, DNL {result.dnl_lsb:.3f} LSB", fontsize=8)
    for axes in (upper, lower):
        axes.set_xlim(0, 255)
        axes.grid(alpha=0.3)
    print(f"worst sample {worst}: inl_lsb = {result.inl_lsb:.6g}, dnl_lsb = {result.dnl_lsb:.6g}")
    _save(pyplot, picture)


COMMANDS = {"spectrum": (spectrum, "RUN_FOLDER PICTURE.png"), "sweep": (sweep, "SWEEP.json PICTURE.png"),
            "budget": (budget, "BUDGET.json PICTURE.png"),
            "waveforms": (waveforms, "STEP_RUN_FOLDER GLITCH_RUN_FOLDER PICTURE.png"),
            "linearity": (linearity, "STATIC_SAMPLES_FOLDER PICTURE.png")}


def main(arguments):
    if not arguments or arguments[0] not in COMMANDS:
        for name, (_, usage) in COMMANDS.items():
            print(f"usage: python3 -m nansteer.plot {name} {usage}", file=sys.stderr)
        return 2
    command, usage = COMMANDS[arguments[0]]
    if len(arguments) - 1 != len(usage.split()):
        print(f"usage: python3 -m nansteer.plot {arguments[0]} {usage}", file=sys.stderr)
        return 2
    try:
        command(*arguments[1:])
    except (OSError, ValueError, KeyError) as error:
        print(f"plot {arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
