import importlib.util
import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nansteer import simlog
from nansteer.rnm import CELL_UNITS
from nansteer.timing import FIRST_EDGE, PERIOD
from nansteer.waveform import crossings, midpoint, read_table

BENCHES = Path("benches")
_GENERATOR = importlib.util.spec_from_file_location("array_gen", Path(__file__).parents[1] / "xschem" / "array_gen.py")
ARRAY = importlib.util.module_from_spec(_GENERATOR)
_GENERATOR.loader.exec_module(ARRAY)     # the array's sizes, from the generator of its schematic
CELLS = list(CELL_UNITS.items())
SIZES = (1, 2, 4, 8, 16)
EXTRACTED_MARK = "extracted by Magic"
GATE_WIRE = 12e-15                                     # core.sp's estimate from driver to switch gate
HOLD_LOW, HOLD_HIGH, HOLD_MID = 0.1, 0.3, 0.2          # V on the held outputs
MODEL_SEED = 1                                         # the one mismatch sample that the model benches read
AC_FREQUENCY = 100e6

RUN_COUNTS = {name: 0 for name in simlog.COUNTS}    # summed over every deck that simulate ran
_COUNTING = threading.Lock()                         # the model bench runs decks side by side

# Codes of the cell run: all off, each binary cell alone, then the thermometer one cell at a time.
CELL_CODES = [0, 1, 2, 4, 8] + [16 * count for count in range(1, 16)]


# DECKS

def substitute_once(lines, pattern, replacement):
    """Deck lines with the one line that matches pattern (a regular expression) substituted."""
    found = [index for index, line in enumerate(lines) if re.search(pattern, line)]
    if len(found) != 1:
        raise ValueError(f"deck matches '{pattern}' on {len(found)} lines, once expected")
    lines = list(lines)
    lines[found[0]] = re.sub(pattern, replacement, lines[found[0]])
    return lines


def flatten(path, root, top=True):
    """Lines of a bench file with its includes inlined and $ROOT filled in, as signoff runs it."""
    path = Path(path)
    lines = []
    for number, line in enumerate(path.read_text().splitlines()):
        if top and number == 0:
            continue
        found = re.match(r'\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.IGNORECASE)
        if found:
            lines += flatten(path.parent / found.group(1), root, top=False)
        elif top and line.strip().lower() == ".end":
            continue
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


@dataclass
class Header:
    text: str
    params: list

    @classmethod
    def read(cls, path, seed=None):
        """The corner's header. With a seed, mismatch is switched on and drawn from that seed."""
        text = Path(path).read_text()
        if seed is not None:
            text, switched = re.subn(r"^\.param MC_MM_SWITCH=\S+", ".param MC_MM_SWITCH=1", text, flags=re.M)
            text, seeded = re.subn(r"^\.option seed=\S+", f".option seed={seed}", text, flags=re.M)
            if switched != 1 or seeded != 1:
                raise ValueError(f"{path}: header has no single mismatch switch and seed to set")
        params = [line for line in text.splitlines() if line.startswith(".param")]
        if not params:
            raise ValueError(f"{path}: header sets no parameters")
        return cls(text, params)


def deck(title, header, netlist, body):
    """A deck in signoff's order: header, cells, the bench, then the corner's parameters again,
    because the bench fixture sets its own defaults for the supplies."""
    return "\n".join([f"* {title}", header.text, f".include {netlist}", *body, *header.params, ".end", ""])


COSIM_IMAGE = re.compile(r'(sim_args=\[")([^"]+)("\])')


def local_cosim(text, directory):
    """The deck with each co-simulation image copied into its run folder under a lower-case name.
    ngspice lowercases the deck, so an image whose path holds a capital would not load, and d_cosim
    then only warns that the decoder has no ports. signoff copies the image for its own decks."""
    def local(match):
        image = Path(match.group(2))
        if not image.is_file():
            raise ValueError(f"{image}: no co-simulation image; run make")
        copy = Path(directory) / f"cosim_{image.stem.lower()}"
        shutil.copyfile(image, copy)
        return f"{match.group(1)}./{copy.name}{match.group(3)}"
    return COSIM_IMAGE.sub(local, text)


def simulate(directory, name, text, timeout=None):
    """Runs one deck in its own folder and returns the folder. Any simulator failure raises."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / f"{name}.sp").write_text(local_cosim(text, directory))
    with open(directory / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout).returncode
    output = (directory / f"{name}.log").read_text()
    if status != 0:
        raise RuntimeError(f"{name}: ngspice exited {status}, see {directory / name}.log")
    found = simlog.failure(output)
    if found:
        raise RuntimeError(f"{name}: simulator reported '{found}'")
    with _COUNTING:
        for count, value in simlog.counts(output).items():
            RUN_COUNTS[count] += value
    return directory


# CELL RUN
# The whole circuit with its latches transparent and both outputs held by sources. The deck is
# built from the same fixture as the whole-circuit benches, so the converter's devices are drawn in
# the same order and a seed gives the array the same mismatch as in the sfdr record.

def cell_deck(header, netlist, root):
    body = []
    for name in ("fixture.sp", "iref_sink.sp", "held_code.sp"):
        body += flatten(BENCHES / name, root, top=False)
    body += [
        "vclk clk_s 0 {vddd}",
        "xclkbuf clk_s vssd vssd vddd vddd clk sky130_fd_sc_hd__buf_4",
        f"vhold_p outp 0 dc {HOLD_MID} ac 1",
        f"vhold_n outn 0 dc {HOLD_MID} ac 0",
        # Each code flips latches, as in the static bench, so gmin stepping starts at once.
        ".options klu reltol=1e-5 noopiter",
        ".save vhold_p#branch vhold_n#branch",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
    ]
    for held in (HOLD_LOW, HOLD_HIGH):
        body.append(f"alter vhold_p dc = {held}")
        for code in CELL_CODES:
            body += [f"alter vcode dc = {code}", "op", f'echo "cell_run {held} {code}"',
                     "print vhold_p#branch vhold_n#branch"]
    body += [f"alter vhold_p dc = {HOLD_MID}", "alter vcode dc = 0", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
             "let yr = real(-vhold_p#branch)", "let yi = imag(-vhold_p#branch)", 'echo "cell_ac"', "print yr yi",
             "shell sh $ROOT/tools/cpu_seconds.sh".replace("$ROOT", str(root)), "rusage totiter traniter tranpoints", ".endc"]
    return body


@dataclass
class CellRun:
    current: dict        # A at HOLD_MID, by cell name
    conductance: dict    # S
    rload: float
    cload: float


def _printed(lines, index, names):
    """Values of the print lines 'name = value' that follow a marker line, in the given order.
    Output of a shell command can run into the last line, so only the number after '=' is read."""
    values, line = [], index
    for name in names:
        line += 1
        while line < len(lines) and not lines[line].strip():
            line += 1
        found = re.match(rf"^{re.escape(name)} = ([-+0-9.eE]+)", lines[line]) if line < len(lines) else None
        if not found:
            raise ValueError(f"cell run: expected '{name} = value' after '{lines[index].strip()}'")
        values.append(float(found.group(1)))
    return values


def read_cell_run(log_text):
    rows, admittance = {}, None
    lines = log_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == ["cell_run"]:
            if len(words) != 3:
                raise ValueError(f"cell run: garbled line '{line}'")
            rows[(float(words[1]), int(words[2]))] = tuple(_printed(lines, index, ["vhold_p#branch", "vhold_n#branch"]))
        elif words[:1] == ["cell_ac"]:
            admittance = tuple(_printed(lines, index, ["yr", "yi"]))
    expected = {(held, code) for held in (HOLD_LOW, HOLD_HIGH) for code in CELL_CODES}
    if set(rows) != expected:
        raise ValueError(f"cell run: {len(expected - set(rows))} operating points missing")
    if admittance is None:
        raise ValueError("cell run: no AC line")
    return cells_from_rows(rows, admittance)


def cells_from_rows(rows, admittance):
    """Cell currents and conductances from the held-output currents.

    The sources sink what the cells put into the held node and supply the load, so each cell is
    the difference of two codes at the same held voltage and the load drops out. A source's branch
    current flows into its positive end, so the current that the cells push into outp counts positive.
    """
    def into_p(held, code):
        return rows[(held, code)][0]

    currents = {held: {} for held in (HOLD_LOW, HOLD_HIGH)}
    for held in currents:
        for bit in range(4):
            currents[held][f"b{bit}"] = into_p(held, 1 << bit) - into_p(held, 0)
        for count in range(15):
            currents[held][f"t{count}"] = into_p(held, 16 * (count + 1)) - into_p(held, 16 * count)
    current, conductance = {}, {}
    for name, _ in CELLS:
        low, high = currents[HOLD_LOW][name], currents[HOLD_HIGH][name]
        conductance[name] = (low - high) / (HOLD_HIGH - HOLD_LOW)
        current[name] = low + (high - low) * (HOLD_MID - HOLD_LOW) / (HOLD_HIGH - HOLD_LOW)
        if not current[name] > 0:
            raise ValueError(f"cell run: cell {name} carries no current ({current[name]:.3e} A)")
    real, imaginary = admittance
    if not (real > 0 and imaginary > 0):
        raise ValueError(f"cell run: output admittance {real:.3e} + j{imaginary:.3e} S is not a load")
    return CellRun(current, conductance, 1 / real, imaginary / (2 * np.pi * AC_FREQUENCY))


# SWITCHING RUN
# One latch driver for each cell size, driving a copy of that cell's switch pair and its source
# and cascode, with the outputs held, at three pairs of output voltages. The clock comes through
# the clock buffer, loaded with 19 latches as in the core. Each cell moves to outp at edge 1 and
# back at edge 3.

SWITCH_EDGES = {"to_p": 1, "to_n": 3}
SWITCH_STOP = 25e-9
OUTPUTS = {"level": (HOLD_MID, HOLD_MID), "up": (0.35, 0.05), "down": (0.05, 0.35)}   # V on outp, outn


def net_capacitance(netlist, net):
    """Total extracted capacitance on a net of the array, to every other net.

    A schematic array has no wiring capacitance, but an extracted one without any on a named net has
    lost that net's name, so that fails.
    """
    text = Path(netlist).read_text()
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][:1] in "Cc" and net in words[1:3]:
            total += float(words[3])
    if total == 0 and EXTRACTED_MARK in text:
        raise ValueError(f"{netlist}: the extracted array has no capacitance on net {net}")
    return total


def _cell_of_size(units):
    return next(name for name, size in CELLS if size == units)


def replica(netlist, cell, tag, held):
    """Latch driver, switch pair, source and cascode of one cell, with its extracted source-track,
    s-node and gate wiring lumped to avdd, and its outputs held at the two voltages given."""
    units = CELL_UNITS[cell]
    source, cascode = ARRAY.UNIT_SOURCE_W * units, ARRAY.UNIT_CASCODE_W * units

    def pmos(name, drain, gate, source_node, model, width, length):
        area, perimeter = width * 0.29, 2 * (width + 0.29)
        return (f"x{name}_{tag} {drain} {gate} {source_node} avdd {model} w={width} l={length} "
                f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")

    lines = [f"xl_{tag} data ck_tree gp_{tag} gn_{tag} vddl vssl vlow vhigh latch_driver",
             pmos("s", f"a_{tag}", "iref", "avdd", "sky130_fd_pr__pfet_01v8", source, ARRAY.SOURCE_L),
             f"ca_{tag} a_{tag} avdd {net_capacitance(netlist, f'a_{cell}'):.4e}",
             pmos("c", f"s_{tag}", "vbc", f"a_{tag}", "sky130_fd_pr__pfet_01v8_lvt", cascode, ARRAY.CASCODE_L),
             f"cs_{tag} s_{tag} avdd {net_capacitance(netlist, f's_{cell}'):.4e}"]
    for side, voltage in zip(("p", "n"), held):
        lines += [pmos(f"sw{side}", f"out{side}_{tag}", f"g{side}_{tag}", f"s_{tag}", "sky130_fd_pr__pfet_01v8_lvt",
                       ARRAY.SWITCH_W, ARRAY.SWITCH_L),
                  f"cg{side}_{tag} g{side}_{tag} avdd {GATE_WIRE + net_capacitance(netlist, f'g{side}_{cell}'):.4e}",
                  f"vout{side}_{tag} out{side}_{tag} 0 {voltage}"]
    return lines


def driver_fixture(root):
    """Supplies, bias, vlow buffer, clock buffer and the data input of the replica runs. The clock
    buffer is loaded as in the core, and d changes in the clock's low half, where the register would."""
    rise, fall = [FIRST_EDGE + (SWITCH_EDGES[side] - 1) * PERIOD + 3.5e-9 for side in ("to_p", "to_n")]
    return [
        "vavdd avdd 0 {vdd}", "vvddl vddl 0 {vddl}", "vvddd vddd 0 {vddd}",
        "vvssl vssl 0 0", "vvssb vssb 0 0", "vvssd vssd 0 0", "vagnd agnd 0 0",
        *flatten(BENCHES / "iref_sink.sp", root, top=False),
        "xbias iref vbc ivlow avdd vssb x avdd bias",
        "xvlow ivlow vlow vddl vssl avdd vhigh vlow_buffer",
        "vclk clk_s 0 pulse({vddd} 0 2.45n 100p 100p 2.4n 5n)",
        "xclkbuf clk_s vssd vssd vddd vddd clk sky130_fd_sc_hd__buf_4",
        "xclock clk ck clkd vddl vssl clock_buffer",
        "cw_ck ck vddl 75f", "rw_ck ck ck_tree 20", "cw_ck_tree ck_tree vddl 75f", "cw_clkd clkd 0 20f",
        "cdecoder_clk clkd 0 9.4f",    # the decoder's clk pin from its flow
        f"vdata data_s 0 pwl(0 0 {rise:.4e} 0 {rise + 100e-12:.4e} {{vddd}} {fall:.4e} {{vddd}} {fall + 100e-12:.4e} 0)",
        "xdatabuf data_s vssd vssd vddd vddd data sky130_fd_sc_hd__buf_2",
    ]


def idle_latches(used):
    """Latch drivers that fill the clock buffer's load up to the core's 19."""
    return [f"xl_idle{index} vssd ck_tree gp_idle{index} gn_idle{index} vddl vssl vlow vhigh latch_driver"
            for index in range(19 - used)]


def switch_columns():
    return [f"i{side}_u{units}_{outputs}" for outputs in OUTPUTS for units in SIZES for side in "pn"]


def switch_deck(header, netlist, root):
    body = driver_fixture(root)
    for outputs, held in OUTPUTS.items():
        for units in SIZES:
            body += replica(netlist, _cell_of_size(units), f"u{units}_{outputs}", held)
    body += idle_latches(len(OUTPUTS) * len(SIZES))

    # a source's branch current flows into its positive end, so this is the current into the output
    columns = switch_columns()
    lets = [f"let {column} = vout{column[1]}_{column[3:]}#branch" for column in columns]
    body += [
        ".options klu",
        ".save v(clk) " + " ".join(f"vout{column[1]}_{column[3:]}#branch" for column in columns),
        ".control", "set num_threads=1",
        f"tran 2p {SWITCH_STOP:.4e} 0 10p",
        "let clock = v(clk)", *lets,
        "set wr_singlescale", "set wr_vecnames",
        "wrdata switch.txt clock " + " ".join(columns),
        "shell sh $ROOT/tools/cpu_seconds.sh".replace("$ROOT", str(root)), "rusage totiter traniter tranpoints", ".endc",
    ]
    return body


@dataclass
class Switching:
    delay: dict    # (units, side) -> s from the bench clock edge to the equivalent step, both outputs level
    ramp: dict     # (units, side) -> s, full length of the equivalent linear move
    slope: dict    # (units, side) -> s/V of the voltage that the move climbs, V(to) - V(from)


def _move(time, difference, edge, units, where):
    """Equivalent delay and ramp of one move of the differential current, from the clock edge."""
    start, stop = edge - 1e-9, edge + 3e-9
    before, after = np.interp(start, time, difference), np.interp(stop, time, difference)
    if abs(after - before) < 1e-6 * units:
        raise ValueError(f"switching run: cell of {units} units did not move at {where}")
    window = (time >= start) & (time <= stop)
    times, moved = time[window], (difference[window] - before) / (after - before)

    def crossing(level):
        found = crossings(times, moved, level, 0)
        if len(found) == 0:
            raise ValueError(f"switching run: {units}-unit cell never reaches {level:.0%} at {where}")
        return found[0]

    # The delay is that of the step with the same area as the move, since the period means of a
    # record follow the charge that each move delivers. The feedthrough spike and the tail of the
    # cascode node are part of that charge.
    delay = start + np.trapezoid(1 - moved, times) - edge
    ramp = (crossing(0.8) - crossing(0.2)) / 0.6
    if not 0 < ramp < 2 * delay:
        raise ValueError(f"switching run: {units}-unit cell moves before the clock edge at {where}")
    return delay, ramp


def read_switch_run(path):
    table = read_table(path, ["time", "clock"] + switch_columns())
    time = table["time"]
    edges = crossings(time, table["clock"], midpoint(table["clock"]), +1)
    delay, ramp, slope = {}, {}, {}
    for units in SIZES:
        for side, index in SWITCH_EDGES.items():
            if index >= len(edges):
                raise ValueError(f"switching run: clock edge {index} missing")
            climbs, delays = [], []
            for outputs, (on_p, on_n) in OUTPUTS.items():
                difference = table[f"ip_u{units}_{outputs}"] - table[f"in_u{units}_{outputs}"]
                if side == "to_n":
                    difference = -difference
                moved = _move(time, difference, edges[index], units, f"edge {index}, outputs {outputs}")
                climbs.append(on_p - on_n if side == "to_p" else on_n - on_p)
                delays.append(moved[0])
                if outputs == "level":
                    ramp[(units, side)] = moved[1]
            fit_slope, fit_delay = np.polyfit(climbs, delays, 1)
            delay[(units, side)], slope[(units, side)] = float(fit_delay), float(fit_slope)
    return Switching(delay, ramp, slope)


def cpu_of_children():
    usage = os.times()
    return usage.children_user + usage.children_system


def run_cost():
    """CPU seconds of the processes this bench started, and the simulator counts of its decks."""
    return {"cpu_seconds": cpu_of_children(), **RUN_COUNTS}
