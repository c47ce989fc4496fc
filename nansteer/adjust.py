"""Full-scale adjust table and curve from `make adjust`.

    python3 -m nansteer.adjust RUN_FOLDER PNG

RUN_FOLDER holds signoff's folders of the static bench over the mismatch samples and of the
headroom bench, both at tt with iref_dc swept. The static runs give INL and DNL at each iref, the
worst over the samples; the headroom runs at 27 C give the full scale from operating points at
codes 255 and 0. The table goes to standard output and the curve of full scale against iref to PNG.
"""

import re
import sys
from pathlib import Path

FOLDER = re.compile(r"^tt_iref_dc_(?P<iref>[0-9.]+)u(?:_sample_(?P<sample>\d+))?(?P<hot>_temp_125)?$")
FIGURE = re.compile(r"^(?P<name>[a-z_]+) = (?P<value>\S+)$")
NOMINAL_RATIO = 2.0 / 62.75   # mA of full scale per uA of iref, 2 mA at 62.75 uA


def figures(log):
    """name = value lines of a run's log or post log, each name once."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match["name"] in found:
                raise ValueError(f"{log}: {match['name']} printed twice")
            found[match["name"]] = float(match["value"])
    return found


def runs(folder):
    """(iref in uA, sample or None, path) of every tt run under folder. The headroom bench also
    runs each case at 125 C for its hot rows; those runs are left out."""
    found = []
    for path in sorted(Path(folder).iterdir()):
        match = FOLDER.match(path.name)
        if not match:
            raise ValueError(f"{path}: not a tt run with iref_dc set")
        if match["hot"]:
            continue
        found.append((float(match["iref"]), int(match["sample"]) if match["sample"] else None, path))
    if not found:
        raise ValueError(f"{folder}: no runs")
    return found


def linearity(folder, samples):
    """{iref: (worst INL, worst DNL)} over the samples, each iref with all of its samples."""
    table = {}
    for iref, sample, path in runs(folder):
        if sample is None:
            raise ValueError(f"{path}: static run without a sample number")
        values = figures(path / "post.log")
        for name in ("inl_lsb", "dnl_lsb"):
            if name not in values:
                raise ValueError(f"{path}: no {name}")
        table.setdefault(iref, []).append((values["inl_lsb"], values["dnl_lsb"]))
    for iref, rows in table.items():
        if len(rows) != samples:
            raise ValueError(f"iref {iref} uA has {len(rows)} samples, {samples} expected")
    return {iref: (max(row[0] for row in rows), max(row[1] for row in rows)) for iref, rows in table.items()}


def full_scale(folder):
    """{iref: full scale in mA} from the headroom runs."""
    table = {}
    for iref, sample, path in runs(folder):
        if sample is not None:
            raise ValueError(f"{path}: headroom run with a sample number")
        values = figures(path / "run.log")
        if "full_scale_ma" not in values:
            raise ValueError(f"{path}: no full_scale_ma")
        table[iref] = values["full_scale_ma"]
    return table


def report(lines, scale):
    out = ["| iref, uA | full scale, mA | INL, LSB (worst of 12) | DNL, LSB (worst of 12) |", "|---|---|---|---|"]
    for iref in sorted(lines):
        inl, dnl = lines[iref]
        shown = f"{scale[iref]:.4f}" if iref in scale else ""
        out.append(f"| {iref:g} | {shown} | {inl:.3f} | {dnl:.3f} |")
    out += ["", "| iref, uA | full scale, mA | off the line 2 mA x iref / 62.75 uA, % |", "|---|---|---|"]
    for iref in sorted(scale):
        line = NOMINAL_RATIO * iref
        out.append(f"| {iref:g} | {scale[iref]:.4f} | {(scale[iref] / line - 1) * 100:+.2f} |")
    return "\n".join(out)


def plot(scale, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    irefs = sorted(scale)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(irefs, [scale[iref] for iref in irefs], "o-", label="whole circuit, operating points")
    axis.plot([0, 65], [0, NOMINAL_RATIO * 65], "--", color="grey", label="2 mA x iref / 62.75 uA")
    axis.set_xlabel("iref, uA")
    axis.set_ylabel("full scale, mA")
    axis.set_xlim(0, 65)
    axis.set_ylim(0, 2.2)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title("Full scale against iref, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


def main(arguments):
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder, png = Path(arguments[0]), arguments[1]
    try:
        lines = linearity(folder / "static" / "spec" / "static", 12)
        scale = full_scale(folder / "headroom" / "spec" / "headroom")
    except (OSError, ValueError) as error:
        print(f"adjust: {error}", file=sys.stderr)
        return 1
    print(report(lines, scale))
    plot(scale, png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
