import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from nansteer import blockruns, modelbench, simlog
from nansteer.spectrum import record_figures
from nansteer.post import report, sfdr_record
from nansteer.stimulus import SFDR_LEAD_IN, SFDR_RECORD, sine_codes
from nansteer.timing import FIRST_EDGE, PERIOD
from nansteer.waveform import crossings, midpoint, read_table

TONE_BIN = 19
CORNERS = ("tt", "slow")
UNARY = [f"t{index}" for index in range(15)]
BINARY = [f"b{index}" for index in range(4)]
SWITCH_SOURCES = [f"s_{cell}" for cell in UNARY + BINARY]
OUTPUTS = ["outp", "outn"]
LOAD_DROP = 0.3                # V, load return below agnd in the triode copy
OUTPUT_LIMIT = 0.5             # V, top of the output range, where the budget reads the switch margin
DRIVER_PULL_UP = 12.0          # um, M15 and M17 in the fast-edge copy (2 drawn)
PRE_DRIVER_PULL_UP = 4.0       # um, M11 and M13 (1.5 drawn)
PRE_DRIVER_PULL_DOWN = 1.0     # um, M12 and M14 (0.75 drawn)
WATCHED_GATES = ["gp_t7", "gn_t7"]
POINT_FILE = "switchpath.json"

MECHANISMS = {
    "baseline": "none, the extracted array as drawn",
    "s_node": "s-node wiring capacitance",
    "triode": "switch triode",
    "gate_edge": "slow off-going gate edge",
    "delay_spread": "cell-to-cell wiring spread",
    "output_cap": "output capacitance",
    "rails": "vlow and vhigh rails",
    "mismatch": "device mismatch",
}
BUDGETS = {
    "s_node": "s node at most 20 fF a unary cell, equal within 10 %",
    "triode": "on switch at least 100 mV out of triode at outp = 0.50 V",
    "gate_edge": "off-going edge at most 150 ps at slow",
    "delay_spread": "delay spread at most 5 ps",
}


# NETLIST TEXT

def _subcircuit(lines, name):
    """Index of the first line inside a subcircuit and of its .ends line."""
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise ValueError(f"netlist defines subcircuit {name} {len(starts)} times, once expected")
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].split()
        if words[:1] == [".ends"]:
            return starts[0] + 1, index
        if words[:1] == [".subckt"]:
            break
    raise ValueError(f"subcircuit {name} has no .ends")


def capacitors(text, subckt="array"):
    """(line index, net, net, farads) of every capacitor of one subcircuit."""
    lines = text.splitlines()
    first, last = _subcircuit(lines, subckt)
    found = []
    for index in range(first, last):
        words = lines[index].split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4 or lines[index + 1].startswith("+"):
            raise ValueError(f"{subckt}: unreadable capacitor line '{lines[index].strip()}'")
        try:
            value = float(words[3])
        except ValueError:
            raise ValueError(f"{subckt}: unreadable capacitor value in '{lines[index].strip()}'") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{subckt}: capacitor {words[0]} of {value} F")
        found.append((index, words[1], words[2], value))
    return found


def net_totals(text, nets, subckt="array"):
    """Total capacitance on each net. A net that no capacitor touches is an error."""
    totals = {net: 0.0 for net in nets}
    touched = set()
    for _, first, second, value in capacitors(text, subckt):
        for net in {first, second} & set(totals):
            totals[net] += value
            touched.add(net)
    missing = [net for net in nets if net not in touched]
    if missing:
        raise ValueError(f"{subckt}: no capacitor on {' '.join(missing)}")
    return totals


def remove_capacitors(text, nets, subckt="array"):
    """The netlist without the capacitors that touch any of the nets."""
    net_totals(text, nets, subckt)
    nets = set(nets)
    dropped = {index for index, first, second, _ in capacitors(text, subckt) if {first, second} & nets}
    return "\n".join(line for index, line in enumerate(text.splitlines()) if index not in dropped) + "\n"


def equalize_capacitors(text, groups, subckt="array"):
    """Gives every net of a group the mean total capacitance of its group.

    A capacitor between two of the nets keeps its value, since it can't scale with both ends. Each
    net's capacitors to every other net scale by one factor, so the net keeps the mix of neighbours
    that its wiring gives it.
    """
    nets = set().union(*groups)
    if sum(len(group) for group in groups) != len(nets):
        raise ValueError("a net is named twice in the groups")
    totals = net_totals(text, sorted(nets), subckt)
    found = capacitors(text, subckt)
    shared = {net: 0.0 for net in nets}
    own = {net: 0.0 for net in nets}
    for _, first, second, value in found:
        inside = {first, second} & nets
        if len(inside) == 2:
            shared[first] += value
            shared[second] += value
        elif inside:
            own[inside.pop()] += value

    factor = {}
    for group in groups:
        mean = sum(totals[net] for net in group) / len(group)
        for net in group:
            if own[net] <= 0 or mean <= shared[net]:
                raise ValueError(f"{subckt}: {net} can't reach the mean of {mean:.4e} F by scaling "
                                 f"(shared {shared[net]:.4e} F, own {own[net]:.4e} F)")
            factor[net] = (mean - shared[net]) / own[net]

    lines = text.splitlines()
    for index, first, second, value in found:
        inside = {first, second} & nets
        if len(inside) == 1:
            name = lines[index].split()[0]
            lines[index] = f"{name} {first} {second} {value * factor[inside.pop()]:.6e}"
    return "\n".join(lines) + "\n"


def resize(text, subckt, device, width):
    """A MOSFET of a subcircuit at a new width, with its junction areas and perimeters to match."""
    lines = text.splitlines()
    first, last = _subcircuit(lines, subckt)
    found = [index for index in range(first, last) if lines[index].split()[:1] == [device]]
    if len(found) != 1:
        raise ValueError(f"{subckt}: device {device} found {len(found)} times, once expected")
    end = found[0] + 1
    while end < last and lines[end].startswith("+"):
        end += 1
    joined = " ".join([lines[found[0]]] + [line[1:] for line in lines[found[0] + 1:end]])
    area, perimeter = width * 0.29, 2 * (width + 0.29)
    values = {"w": width, "ad": area, "as": area, "pd": perimeter, "ps": perimeter}
    for key, value in values.items():
        joined, count = re.subn(rf"(?<=\s){key}=\S+", f"{key}={value:.6g}", joined, flags=re.I)
        if count != 1:
            raise ValueError(f"{subckt}: device {device} has {count} '{key}=' entries, one expected")
    return "\n".join(lines[:found[0]] + [joined] + lines[end:]) + "\n"


def set_mismatch(header, on):
    text, count = re.subn(r"^\.param MC_MM_SWITCH=\S+", f".param MC_MM_SWITCH={int(on)}", header, flags=re.M)
    if count != 1:
        raise ValueError(f"header sets MC_MM_SWITCH {count} times, once expected")
    return text


def mismatch_switch(header):
    found = re.findall(r"^\.param MC_MM_SWITCH=(\S+)", header, flags=re.M)
    if len(found) != 1:
        raise ValueError(f"header sets MC_MM_SWITCH {len(found)} times, once expected")
    return float(found[0]) != 0


# DECK LINES

def replace_line(lines, old, new):
    """Deck lines with the one line that reads old (word for word) replaced by the lines new."""
    found = [index for index, line in enumerate(lines) if line.split() == old.split()]
    if len(found) != 1:
        raise ValueError(f"deck holds '{old}' {len(found)} times, once expected")
    return lines[:found[0]] + list(new) + lines[found[0] + 1:]


def lower_load_return(lines, drop=LOAD_DROP):
    return replace_line(lines, "xload outp outn agnd avdd load",
                        ["xload outp outn load_return avdd load", f"vload_return load_return agnd dc {-drop:g}"])


def remove_output_load(lines):
    for name in ("cloadp outp agnd 1p", "cloadn outn agnd 1p"):
        lines = replace_line(lines, name, [])
    return lines


def ideal_rails(lines, vlow, vhigh):
    """vlow and vhigh held by sources to ground, with the vlow buffer left on nets of its own.

    Sources referred to vssl stopped the record at its first step (timestep too small at 2e-18 s),
    while sources to ground ran.
    """
    if not 0 < vlow < vhigh:
        raise ValueError(f"rail levels {vlow} V and {vhigh} V are not a low and a high level")
    return replace_line(lines, "xvlow ivlow vlow vddl vssl avdd vhigh vlow_buffer",
                        ["xvlow ivlow vlow_unused vddl vssl avdd vhigh_unused vlow_buffer",
                         f"vvlow_ideal vlow 0 dc {vlow:.5f}", f"vvhigh_ideal vhigh 0 dc {vhigh:.5f}"])


def faster_off_edge(text):
    """The latch driver with its off-going edge sped up and its crossing level kept.

    A wider pull-up alone loads the pre-driver and lifts the gate crossing from 0.13 V to 0.3 V at
    tt, which would briefly turn both switches off. The pre-driver is widened with it to hold the
    crossing, so the copy changes the edge and not the overlap.
    """
    for device, width in (("XM15", DRIVER_PULL_UP), ("XM17", DRIVER_PULL_UP),
                          ("XM11", PRE_DRIVER_PULL_UP), ("XM13", PRE_DRIVER_PULL_UP),
                          ("XM12", PRE_DRIVER_PULL_DOWN), ("XM14", PRE_DRIVER_PULL_DOWN)):
        text = resize(text, "latch_driver", device, width)
    return text


def unary_groups():
    return [[f"{kind}_{cell}" for cell in UNARY] for kind in ("s", "gp", "gn")]


def spread_of(totals):
    """Mean and relative spread, (largest - smallest) / mean, of a set of totals."""
    values = list(totals.values())
    if not values:
        raise ValueError("no totals to compare")
    mean = sum(values) / len(values)
    if not mean > 0:
        raise ValueError("totals have no positive mean")
    return mean, (max(values) - min(values)) / mean


# RECORD DECK

def instrument(lines, gates=WATCHED_GATES):
    """The record deck with the watched gates written out."""
    lines = replace_line(lines, ".save v(outp) v(outn) v(clk)",
                         [".save v(outp) v(outn) v(clk) " + " ".join(f"v(xdut.xcore.{gate})" for gate in gates)])
    return replace_line(lines, "wrdata sfdr.txt vdiff clk",
                        ["wrdata sfdr.txt vdiff clk", *[f"let {gate} = v(xdut.xcore.{gate})" for gate in gates],
                         "wrdata gates.txt " + " ".join(gates)])


WORK_COUNTS = tuple(simlog.COUNTS)


def work_counts(log_text):
    """ngspice's counts of the record's work and the CPU seconds that the deck printed, from its log."""
    seconds = re.findall(r"^cpu_seconds = ([0-9.]+)\s*$", log_text, flags=re.M)
    if len(seconds) != 1:
        raise ValueError(f"log holds 'cpu_seconds' {len(seconds)} times, once expected")
    return {**simlog.counts(log_text), "record_cpu_seconds": float(seconds[0])}


def gate_edges(path, gates=WATCHED_GATES, start=FIRST_EDGE + SFDR_LEAD_IN * PERIOD):
    """Median and slowest 10 to 90 % rise and fall of the watched gates, in s."""
    table = read_table(path, ["time", *gates])
    keep = table["time"] >= start
    time = table["time"][keep]
    spans = {+1: [], -1: []}
    for gate in gates:
        values = table[gate][keep]
        low, high = float(np.min(values)), float(np.max(values))
        if not high - low > 0.5:
            raise ValueError(f"{path}: {gate} swings {high - low:.3f} V, it never switched")
        for direction, (first, second) in ((+1, (0.1, 0.9)), (-1, (0.9, 0.1))):
            starts = crossings(time, values, low + first * (high - low), direction)
            for stop in crossings(time, values, low + second * (high - low), direction):
                earlier = starts[starts < stop]
                if earlier.size:
                    spans[direction].append(stop - earlier[-1])
    for direction, found in spans.items():
        if len(found) < 8:
            raise ValueError(f"{path}: {len(found)} {'rising' if direction > 0 else 'falling'} gate edges, 8 needed")
    return {"gate_rise_ps": float(np.median(spans[+1])) * 1e12, "gate_rise_worst_ps": float(max(spans[+1])) * 1e12,
            "gate_fall_ps": float(np.median(spans[-1])) * 1e12, "gate_fall_worst_ps": float(max(spans[-1])) * 1e12}


# HEADROOM

HEADROOM_FIGURES = ("switch_margin_mv", "outp_v", "vlow_v", "vhigh_v")


def headroom(run, root, edit):
    """The headroom bench's operating point at code 255, on the same copies as the record."""
    lines = edit(blockruns.flatten(blockruns.BENCHES / "headroom.sp", root))
    log = (run("headroom", lines) / "headroom.log").read_text()
    found = {}
    for name in HEADROOM_FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", log, flags=re.M)
        if len(values) != 1:
            raise ValueError(f"headroom: '{name}' printed {len(values)} times, once expected")
        found[name] = float(values[0])
    return found


# DELAY SPREAD
# A latch driver, source, cascode and switch pair for every unary cell, outputs held level, each
# with its own cell's extracted s-node and gate capacitance lumped to avdd, as in the model's
# switching run. Without mismatch the replicas differ only by that wiring.

def spread_deck(netlist, root):
    body = blockruns.driver_fixture(root)
    for cell in UNARY:
        body += blockruns.replica(netlist, cell, cell, (blockruns.HOLD_MID, blockruns.HOLD_MID))
    body += blockruns.idle_latches(len(UNARY))

    currents = [f"vout{side}_{cell}#branch" for cell in UNARY for side in "pn"]
    body += [
        ".options klu",
        ".save v(clk) " + " ".join(currents),
        ".control", "set num_threads=1",
        f"tran 2p {blockruns.SWITCH_STOP:.4e} 0 5p",
        "let clock = v(clk)",
        *[f"let i{side}_{cell} = vout{side}_{cell}#branch" for cell in UNARY for side in "pn"],
        "set wr_singlescale", "set wr_vecnames",
        "wrdata spread.txt clock " + " ".join(f"i{side}_{cell}" for cell in UNARY for side in "pn"),
        f"shell sh {root}/tools/cpu_seconds.sh", "rusage totiter traniter tranpoints", ".endc",
    ]
    return body


def read_spread(path):
    """Delay of each unary cell to each side, and the spread of the delays, in s."""
    columns = [f"i{side}_{cell}" for cell in UNARY for side in "pn"]
    table = read_table(path, ["time", "clock", *columns])
    time = table["time"]
    edges = crossings(time, table["clock"], midpoint(table["clock"]), +1)
    delays = {}
    for side, index in blockruns.SWITCH_EDGES.items():
        if index >= len(edges):
            raise ValueError(f"spread run: clock edge {index} missing")
        for cell in UNARY:
            difference = table[f"ip_{cell}"] - table[f"in_{cell}"]
            if side == "to_n":
                difference = -difference
            delays[(cell, side)] = blockruns._move(time, difference, edges[index], 16, f"{cell}, edge {index}")[0]
    worst = max(max(delays[(cell, side)] for cell in UNARY) - min(delays[(cell, side)] for cell in UNARY)
                for side in blockruns.SWITCH_EDGES)
    return delays, worst


# BENCH

def _header(text):
    return blockruns.Header(text, [line for line in text.splitlines() if line.startswith(".param")])


def bench(mechanism):
    """The bin-19 record of the whole circuit with one mechanism taken out of copies of its netlists."""
    if mechanism not in MECHANISMS:
        raise ValueError(f"unknown mechanism {mechanism}; one of {' '.join(MECHANISMS)}")
    corner = modelbench.Corner(seed=None)
    name = os.environ.get("SIGNOFF_CORNER", "")
    if not name:
        raise ValueError("SIGNOFF_CORNER is not set")
    root, folder = corner.root, corner.directory
    netlist = Path(corner.netlist).read_text()
    if "* array, extracted by Magic" not in netlist.splitlines()[:3]:
        raise ValueError(f"{corner.netlist}: the array is not the extracted one")
    header = corner.header.text
    edits = []

    if mechanism == "s_node":
        netlist = remove_capacitors(netlist, SWITCH_SOURCES)
    elif mechanism == "delay_spread":
        netlist = equalize_capacitors(netlist, unary_groups())
    elif mechanism == "output_cap":
        netlist = remove_capacitors(netlist, OUTPUTS)
        edits.append(remove_output_load)
    elif mechanism == "triode":
        edits.append(lower_load_return)
    elif mechanism == "gate_edge":
        netlist = faster_off_edge(netlist)
    elif mechanism == "mismatch":
        header = set_mismatch(header, not mismatch_switch(header))

    cells = folder / "cells.spice"
    cells.write_text(netlist)
    deck_header = _header(header)

    def edited(lines):
        for edit in edits:
            lines = edit(lines)
        return lines

    def run(deck, body):
        title = f"Nansteer switching path, {mechanism} copy: {deck}"
        return blockruns.simulate(folder / deck, deck, blockruns.deck(title, deck_header, cells, body))

    # HEADROOM
    # The margin is referred to the top of the output range as if the s node stood still. It moves by
    # under 2 % of the drain: outputs 0.3 V lower gave 295 mV more margin at tt and 296 mV at slow.
    figures = {"mismatch_on": float(mismatch_switch(header))}
    figures.update(headroom(run, root, edited))
    top = OUTPUT_LIMIT - (LOAD_DROP if mechanism == "triode" else 0)
    figures["switch_margin_at_top_mv"] = figures["switch_margin_mv"] - (top - figures["outp_v"]) * 1e3

    # The rails copy holds vlow and vhigh at the levels that the drawn buffer gives at code 255.
    if mechanism == "rails":
        levels = figures["vlow_v"], figures["vhigh_v"]
        edits.append(lambda lines: ideal_rails(lines, *levels))

    # WIRING
    if mechanism == "s_node":
        figures.update(s_node_mean_ff=0.0, s_node_spread_pct=0.0)
    else:
        mean, spread = spread_of(net_totals(netlist, [f"s_{cell}" for cell in UNARY]))
        figures.update(s_node_mean_ff=mean * 1e15, s_node_spread_pct=spread * 100)
    if mechanism in ("baseline", "delay_spread"):
        figures["delay_spread_ps"] = read_spread(run("spread", spread_deck(cells, root)) / "spread.txt")[1] * 1e12

    # RECORD
    record = run("sfdr", instrument(edited(modelbench.record_deck(root, TONE_BIN))))
    codes = sine_codes(TONE_BIN, SFDR_RECORD, SFDR_LEAD_IN)
    figures.update(record_figures(sfdr_record(record), codes, SFDR_LEAD_IN, TONE_BIN))
    figures.update(gate_edges(record / "gates.txt"))
    figures.update(work_counts((record / "sfdr.log").read_text()))
    figures["cpu_seconds"] = blockruns.cpu_of_children()

    for key, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{key} came out as {value}")
    point = {"mechanism": mechanism, "corner": name, "tone_bin": TONE_BIN, "figures": figures}
    (folder / POINT_FILE).write_text(json.dumps(point, indent=1) + "\n")
    return figures


# TABLE

NEEDED = ("own_spur_dbc", "sfdr_dbc", "gate_rise_ps", "gate_fall_ps", "switch_margin_mv",
          "switch_margin_at_top_mv", "s_node_mean_ff",
          "s_node_spread_pct", *WORK_COUNTS, "record_cpu_seconds", "cpu_seconds", "mismatch_on")


def read_points(root, mechanisms=tuple(MECHANISMS), corners=CORNERS):
    points = {}
    for mechanism in mechanisms:
        for corner in corners:
            folder = Path(root) / f"{mechanism}_{corner}"
            files = sorted(folder.glob(f"spec/switchpath_{mechanism}/{corner}/{POINT_FILE}"))
            if len(files) != 1:
                raise ValueError(f"{folder}: {len(files)} {POINT_FILE} files, one expected")
            point = json.loads(files[0].read_text())
            if (point.get("mechanism"), point.get("corner"), point.get("tone_bin")) != (mechanism, corner, TONE_BIN):
                raise ValueError(f"{files[0]}: holds {point.get('mechanism')} at {point.get('corner')}, "
                                 f"bin {point.get('tone_bin')}")
            needed = NEEDED + (("delay_spread_ps",) if mechanism in ("baseline", "delay_spread") else ())
            for key in needed:
                value = point.get("figures", {}).get(key)
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ValueError(f"{files[0]}: figure {key} is missing or not finite")
            points[(mechanism, corner)] = {"run": str(files[0].parent), **point}
    return points


def ranking(points, corners=CORNERS):
    """Each mechanism's improvement of the own spur, largest mean over the corners first.

    A mechanism that the baseline lacks (mismatch, where the header draws none) is run the other way
    round, added to the baseline, and its improvement is what taking it out again would give.
    """
    rows = []
    for mechanism in sorted({mechanism for mechanism, _ in points} - {"baseline"}):
        spurs, gains, added = {}, {}, False
        for corner in corners:
            base = points[("baseline", corner)]["figures"]
            run = points[(mechanism, corner)]["figures"]
            added = run["mismatch_on"] > base["mismatch_on"]
            spurs[corner] = run["own_spur_dbc"]
            gains[corner] = run["own_spur_dbc"] - base["own_spur_dbc"] if added else base["own_spur_dbc"] - run["own_spur_dbc"]
        rows.append({"mechanism": mechanism, "added": added, "own_spur_dbc": spurs, "improvement_db": gains,
                     "mean_improvement_db": sum(gains.values()) / len(gains)})
    return sorted(rows, key=lambda row: row["mean_improvement_db"], reverse=True)


def budget_figures(points):
    """What the baseline gives against each line of the budget."""
    def at(mechanism, corner, key):
        return points[(mechanism, corner)]["figures"][key]

    return {
        "s_node": f"{at('baseline', 'tt', 's_node_mean_ff'):.1f} fF mean, {at('baseline', 'tt', 's_node_spread_pct'):.0f} % spread",
        "triode": (f"{at('baseline', 'tt', 'switch_margin_at_top_mv'):.0f} / "
                   f"{at('baseline', 'slow', 'switch_margin_at_top_mv'):.0f} mV at the top of the range; copy "
                   f"{at('triode', 'tt', 'switch_margin_at_top_mv'):.0f} / {at('triode', 'slow', 'switch_margin_at_top_mv'):.0f} mV"),
        "gate_edge": (f"{at('baseline', 'slow', 'gate_rise_ps'):.0f} ps at slow; "
                      f"copy {at('gate_edge', 'slow', 'gate_rise_ps'):.0f} ps"),
        "delay_spread": (f"{at('baseline', 'tt', 'delay_spread_ps'):.1f} / {at('baseline', 'slow', 'delay_spread_ps'):.1f} ps; "
                         f"copy {at('delay_spread', 'tt', 'delay_spread_ps'):.1f} / {at('delay_spread', 'slow', 'delay_spread_ps'):.1f} ps"),
    }


def table(root):
    points = read_points(root)
    return {"tone_bin": TONE_BIN, "frequency_mhz": TONE_BIN / (SFDR_RECORD * PERIOD) / 1e6,
            "ranking": ranking(points), "budget": BUDGETS, "measured": budget_figures(points),
            "runs": [points[key] for key in sorted(points)]}


def print_table(result, corners=CORNERS):
    runs = {(run["mechanism"], run["corner"]): run for run in result["runs"]}
    print(f"Own spur at {result['frequency_mhz']:.2f} MHz (bin {result['tone_bin']}), dBc, each mechanism removed alone")
    print(f"{'mechanism removed':<32}" + "".join(f" {corner + ' own':>10} {corner + ' gain':>10}" for corner in corners))
    print(f"{'none (baseline)':<32}" + "".join(
        f" {runs[('baseline', corner)]['figures']['own_spur_dbc']:10.1f} {'':>10}" for corner in corners))
    for row in result["ranking"]:
        label = MECHANISMS[row["mechanism"]] + (" (added)" if row["added"] else "")
        print(f"{label:<32}" + "".join(f" {row['own_spur_dbc'][corner]:10.1f} {row['improvement_db'][corner]:+10.1f}"
                                       for corner in corners))
    print()
    print("Budget, and the baseline (tt / slow) against it")
    for mechanism, budget in result["budget"].items():
        print(f"  {budget}: {result['measured'][mechanism]}")
    print()
    print(f"{'run':<70} {'own, dBc':>9} {'CPU s':>7} {'iterations':>10} {'time points':>11}")
    for mechanism in MECHANISMS:
        for corner in corners:
            run = runs[(mechanism, corner)]
            figures = run["figures"]
            print(f"{run['run']:<70} {figures['own_spur_dbc']:9.2f} {figures['cpu_seconds']:7.0f} "
                  f"{figures['iterations']:10.0f} {figures['time_points']:11.0f}")
    total = sum(run["figures"]["cpu_seconds"] for run in result["runs"])
    print(f"switchpath: {len(result['runs'])} runs, {total:.0f} CPU seconds of simulation")


def main(arguments):
    usage = ("usage: python3 -m nansteer.switchpath bench MECHANISM   (a command bench, under signoff)\n"
             "       python3 -m nansteer.switchpath table ROOT OUT.json")
    try:
        if len(arguments) == 2 and arguments[0] == "bench":
            return report(f"switchpath {arguments[1]}", bench(arguments[1]))
        if len(arguments) == 3 and arguments[0] == "table":
            result = table(arguments[1])
            Path(arguments[2]).write_text(json.dumps(result, indent=1) + "\n")
            print_table(result)
            return 0
    except (OSError, ValueError, RuntimeError) as error:
        print(f"switchpath: {error}", file=sys.stderr)
        return 1
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
