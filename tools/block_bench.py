#!/usr/bin/env python3
"""Runs a block testbench at one of the locked corners and collects what it prints after RESULTS."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nansteer import simlog     # noqa: E402, the project's modules sit beside tools/
from nansteer.blockruns import local_cosim     # noqa: E402

LIMITS = ROOT / "signoff" / "nansteer.limits.toml"
CORNERS = {corner["name"]: (corner["process"], corner["temp"], corner["vdd"])
           for corner in tomllib.loads(LIMITS.read_text())["corner"]}
LIBRARY = re.compile(r"^\.lib (\S+)/sky130A/libs\.tech/combined/sky130\.lib\.spice tt$", re.M)
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)$")


def corner_deck(text, corner, root, pdk_root):
    process, temp, supply = CORNERS[corner]
    replacements = [
        (LIBRARY, f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {process}"),
        (re.compile(r"^\.temp 27$", re.M), f".temp {temp}"),
        (re.compile(r"^(\.param (?:vsup|vddd)=)1\.8\b", re.M), rf"\g<1>{supply}"),
    ]
    for pattern, value in replacements:
        text, count = pattern.subn(value, text)
        if count != 1:
            raise ValueError(f"the deck has no single line for {pattern.pattern}")
    text = text.replace("/opt/pdk/", f"{pdk_root}/").replace("../../build/", f"{root}/build/")

    # ngspice doesn't expand $ROOT, so a project file included through it is copied in whole
    def inline(match):
        return (root / match.group(1)).read_text().replace("$ROOT", str(root))
    text = re.sub(r"^\.include \$ROOT/(\S+)$", inline, text, flags=re.M)
    return text.replace("$ROOT", str(root))


def figures(log):
    """Every "name = number" line after the deck's RESULTS mark, or in the whole log if it has none."""
    found = {}
    lines = log.splitlines()
    if "RESULTS" in lines:
        lines = lines[len(lines) - lines[::-1].index("RESULTS"):]
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"unparsed figure line: {line.strip()}")
    return found


def simulator_output(log):
    """The log without the figures that the deck prints, whose names (frontend_errors) the failure list
    would take for the simulator's own words."""
    return "\n".join(line for line in log.splitlines() if not FIGURE.match(line.strip()))


def failures(found):
    flags = {name: value for name, value in found.items() if name.endswith("_ok")}
    bad = [name for name, value in flags.items() if value != 1]
    bad += [name for name, value in found.items() if name.endswith("_errors") and value != 0]
    return bad


def main(arguments):
    deck, corner, folder = Path(arguments[0]), arguments[1], Path(arguments[2])
    root = Path.cwd()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder.mkdir(parents=True, exist_ok=True)
    run = folder / f"{deck.stem}.sp"
    run.write_text(local_cosim(corner_deck(deck.read_text(), corner, root, pdk_root), folder))
    result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    failure = simlog.failure(simulator_output(log))
    if result.returncode != 0 or failure:
        reason = f"reported '{failure}'" if failure else f"exited {result.returncode}"
        print(f"{deck.stem} {corner}: ngspice {reason}, see {folder / (deck.stem + '.log')}")
        return 1
    found = figures(log)
    if not found:
        print(f"{deck.stem} {corner}: no figures in the log")
        return 1
    summary = " ".join(f"{name}={value:.4g}" for name, value in found.items())
    (folder / f"{deck.stem}.txt").write_text(summary + "\n")
    print(f"{deck.stem} {corner}: {summary}")
    bad = failures(found)
    if bad:
        print(f"{deck.stem} {corner}: failed {', '.join(bad)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
