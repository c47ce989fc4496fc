import math
import os
import sys
from pathlib import Path

import numpy as np

from nansteer import simlog
from nansteer import powerdown as pdm
from nansteer.linearity import code_error_lsb, endpoint_linearity, full_scale_ma, levels_by_code
from nansteer.spectrum import sfdr_dbc
from nansteer.stimulus import SFDR_BIN, SFDR_LEAD_IN, SFDR_RECORD, read_codes
from nansteer.transient import glitch_area, hold_margin, settling_time, setup_margin
from nansteer.waveform import clock_edges, output_mean, read_table, settled, window_mean

STIMULI = Path("build/stimuli")
LATCH_INPUTS = [f"t{bit}" for bit in range(15)] + [f"b{bit}" for bit in range(4)]
STARTUP_SETTLED = 50e-9       # the final current is the mean over the last 50 ns
STARTUP_TOLERANCE = 0.01
STARTUP_FLAT = (500e-9, 0.002)   # the last 500 ns must stay within 0.2 % of it
SUBSTRATE_CODES = (128, 255)
SUBSTRATE_WINDOW = (6e-9, 36e-9)    # three periods of the square, after its first edge


# BENCHES

def function(directory):
    codes = read_codes(STIMULI / "function.codes")
    table = read_table(directory / "function.txt", ["time", "vdiff", "ip", "in", "clk"])
    time = table["time"]
    edges = clock_edges(time, table["clk"])

    def samples(name):
        return np.array([settled(time, table[name], edges, index) for index in range(len(codes))])

    vdiff, ip, in_ = samples("vdiff"), samples("ip"), samples("in")
    error = code_error_lsb(codes, vdiff)
    codes = np.array(codes)
    bottom, top = codes == 0, codes == 255
    scale = full_scale_ma(ip[bottom].mean(), in_[bottom].mean(), ip[top].mean(), in_[top].mean())
    return {"full_scale_ma": scale, "code_error_lsb": error}


def static(directory):
    check_log(directory / "run.log")
    table = read_table(directory / "static.txt", ["code", "vdiff"], scale="code", increasing=False)
    result = endpoint_linearity(levels_by_code(table["code"], table["vdiff"]))
    return {"inl_lsb": result.inl_lsb, "dnl_lsb": result.dnl_lsb}


def step(directory):
    codes = read_codes(STIMULI / "step.codes")
    time, vdiff, edges = _output(directory / "step.txt")
    return {"settle_ns": settling_time(time, vdiff, edges, codes) * 1e9}


def glitch(directory):
    codes = read_codes(STIMULI / "glitch.codes")
    table = read_table(directory / "glitch.txt", ["time", "vdiff", "clk", "ck"] + LATCH_INPUTS)
    time = table["time"]
    edges = clock_edges(time, table["clk"])
    area = glitch_area(time, table["vdiff"], edges, codes)
    return {"area_pvs": area * 1e12, **latch_margins(table, edges)}


def array_glitch(directory):
    codes = read_codes(STIMULI / "glitch.codes")
    time, vdiff, edges = _output(directory / "array_glitch.txt")
    return {"area_pvs": glitch_area(time, vdiff, edges, codes) * 1e12}


def sfdr_record(directory, count=SFDR_RECORD):
    """The period means of the sfdr run after its lead-in: 128, or count for a part of the record."""
    time, vdiff, edges = _output(directory / "sfdr.txt")
    record = range(SFDR_LEAD_IN, SFDR_LEAD_IN + count)
    return np.array([output_mean(time, vdiff, edges, index) for index in record])


def sfdr(directory):
    return {"sfdr_dbc": sfdr_dbc(sfdr_record(directory), SFDR_BIN)}


def substrate(directory):
    ripple, quiet, bias = [], [], []
    for code in SUBSTRATE_CODES:
        calm = read_table(directory / f"substrate_quiet_{code}.txt", ["time", "vdiff", "avdd_vbp"])
        noisy = read_table(directory / f"substrate_noisy_{code}.txt", ["time", "vdiff", "avdd_vbp"])
        grid = np.arange(*SUBSTRATE_WINDOW, 5e-12)
        for table in (calm, noisy):
            if table["time"][0] > grid[0] or table["time"][-1] < grid[-1]:
                raise ValueError(f"substrate run for code {code} does not cover the window")

        def difference(name):
            return np.interp(grid, noisy["time"], noisy[name]) - np.interp(grid, calm["time"], calm[name])

        ripple.append(np.ptp(difference("vdiff")))
        bias.append(np.ptp(difference("avdd_vbp")))
        quiet.append(np.ptp(np.interp(grid, calm["time"], calm["vdiff"])))
    return {"ripple_mvpp": max(ripple) * 1e3, "quiet_mvpp": max(quiet) * 1e3, "avdd_vbp_mvpp": max(bias) * 1e3}


def startup(directory):
    table = read_table(directory / "startup.txt", ["time", "avdd", "iout"])
    time, current = table["time"], table["iout"]
    supplied = time[np.argmax(table["avdd"] >= 0.9 * table["avdd"].max())]
    final = window_mean(time, current, time[-1] - STARTUP_SETTLED, time[-1])
    if not final > 0:
        raise ValueError("startup: no output current at the end of the run")

    # A current still moving at the end has no final value to settle to, so the delay is undecided.
    span, flat = STARTUP_FLAT
    tail = current[time >= time[-1] - span]
    if np.max(np.abs(tail - final)) > flat * final:
        raise ValueError(f"startup: output current still moving in the last {span * 1e9:.0f} ns of the run")
    outside = np.flatnonzero(np.abs(current - final) > STARTUP_TOLERANCE * final)
    ready = time[outside[-1] + 1] if outside.size else time[0]
    return {"delay_ns": max(ready - supplied, 0.0) * 1e9, "current_ma": final * 1e3}


def powerdown(directory):
    table = read_table(directory / "powerdown.txt",
                       ["time", "pd", "vdiff", "v(outp)", "v(outn)", "supply", "ground", "v(xdut.xcore.ck)"])
    time = table["time"]
    fall, rise = pdm.pd_edges(time, table["pd"])
    final = pdm.full_scale(time, table["vdiff"], rise)
    # the latch clock's swing in the last 150 ns of the record, where the clock runs at the pin
    burst = time > time[-1] - 150e-9
    return {"standby_ua": pdm.standby_current(time, table["supply"], table["ground"], rise) * 1e6,
            "wake_ns": pdm.wake_time(time, table["vdiff"], final, fall, rise) * 1e9,
            "lowest_output_mv": pdm.lowest_output(table["v(outp)"], table["v(outn)"]) * 1e3,
            "latch_clock_swing_v": float(np.ptp(table["v(xdut.xcore.ck)"][burst]))}


def counts_only(directory):
    """Benches whose deck prints its own figures; the post adds the simulator counts."""
    return {}


POSTS = {"function": function, "static": static, "step": step, "glitch": glitch, "sfdr": sfdr,
         "substrate": substrate, "startup": startup, "array_glitch": array_glitch,
         "power": counts_only, "headroom": counts_only, "powerdown": powerdown}


# HELPERS

def latch_margins(table, edges):
    """Hold and setup margins of the latch inputs against the latch clock, from edge 0 on.

    The reset pulse before edge 0 moves the latch inputs asynchronously, so it is left out.
    """
    running = table["time"] >= edges[0]
    time, latch_clock = table["time"][running], table["ck"][running]
    inputs = [table[name][running] for name in LATCH_INPUTS]
    return {"hold_margin_ps": hold_margin(time, latch_clock, inputs) * 1e12,
            "setup_margin_ps": setup_margin(time, latch_clock, inputs) * 1e12}


def _output(path):
    table = read_table(path, ["time", "vdiff", "clk"])
    return table["time"], table["vdiff"], clock_edges(table["time"], table["clk"])


def check_log(path):
    found = simlog.failure(Path(path).read_text())
    if found:
        raise ValueError(f"{path}: simulator reported '{found}'")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in POSTS:
        print(f"usage: python3 -m nansteer.post {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print(f"post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        figures = POSTS[bench](Path(directory))
        figures.update(simlog.counts((Path(directory) / "run.log").read_text()))
    except (OSError, ValueError) as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1
    return report(f"post {bench}", figures)


def report(source, figures):
    """Prints the figures as signoff reads them, or fails on one that is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{source}: {name} came out as {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
