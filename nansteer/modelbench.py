import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nansteer import blockruns, rnm
from nansteer.linearity import endpoint_linearity
from nansteer.post import report, sfdr_record
from nansteer.spectrum import record_figures
from nansteer.stimulus import BAND_TOP_BIN, BAND_TOP_PARTS, PART_RECORD, SFDR_BIN, SFDR_LEAD_IN, SFDR_RECORD, sine_codes
from nansteer.timing import FIRST_EDGE, LATENCY, PERIOD

MODEL_IMAGE = Path("build/model.vvp")
MC_RECORD = 4096
MC_BIN = 409      # 19.97 MHz, prime, so every code of the sine is visited
PART_FOLDERS = tuple(f"sfdr_part{part}" for part in range(BAND_TOP_PARTS))   # the record's parts, in order


# BLOCK RUNS

class Corner:
    """What signoff gives a command bench: the corner's header, the cells' netlist and a folder."""

    def __init__(self, seed):
        try:
            self.directory = Path(os.environ["SIGNOFF_DIR"])
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.header = blockruns.Header.read(os.environ["SIGNOFF_HEADER"], seed=seed)
        except KeyError as missing:
            raise ValueError(f"{missing.args[0]} is not set; run the bench through signoff") from None
        self.root = Path.cwd()

    def run(self, name, body):
        text = blockruns.deck(f"Nansteer model bench: {name}", self.header, self.netlist, body)
        return blockruns.simulate(self.directory / name, name, text)

    def cells(self):
        folder = self.run("cells", blockruns.cell_deck(self.header, self.netlist, self.root))
        return blockruns.read_cell_run((folder / "cells.log").read_text())

    def switching(self):
        folder = self.run("switch", blockruns.switch_deck(self.header, self.netlist, self.root))
        return blockruns.read_switch_run(folder / "switch.txt")

    def transistor_record(self, tone_bin=SFDR_BIN):
        """The sfdr bench's record on the whole circuit, from its own deck, with the stimulus of the tone.
        At the top of the band the record runs in parts side by side, one simulator each."""
        if tone_bin != BAND_TOP_BIN:
            return sfdr_record(self.run("sfdr", record_deck(self.root, tone_bin)))

        def run_part(part):
            return self.run(PART_FOLDERS[part], part_deck(self.root, tone_bin, part))

        with ThreadPoolExecutor(max_workers=BAND_TOP_PARTS) as pool:
            folders = list(pool.map(run_part, range(BAND_TOP_PARTS)))
        return band_top_record(folders)


# The settled record at the top of the band runs at under half the sfdr deck's truncation-error
# tolerance. With the deck's own xtrtol of 7 the latch clock and the switch gates crossed 6 to 9 ps rms
# away from a record at reltol 1e-3, which left an error floor near -66 dBc under the own spur at slow
# (Design failures, Record at the top of the band settled). The design studies of the switching path run
# it; the model bench in CI runs the sfdr deck's own settings (part_deck).
BAND_TOP_SETTINGS = ((r"xtrtol=\S+", "xtrtol=3"),)


def record_deck(root, tone_bin, settled=True):
    """The sfdr bench, with the stimulus of another tone in place of its own, and at the top of the band
    with the settled record's settings unless settled is false."""
    lines = blockruns.flatten(blockruns.BENCHES / "sfdr.sp", root)
    if tone_bin == SFDR_BIN:
        return lines
    stimulus = Path(root) / f"build/stimuli/sfdr_bin{tone_bin}.dsrc"
    if not stimulus.is_file():
        raise ValueError(f"{stimulus}: no stimulus for bin {tone_bin}; run make stimuli")
    lines = blockruns.substitute_once(lines, r"build/stimuli/sfdr\.dsrc", f"build/stimuli/sfdr_bin{tone_bin}.dsrc")
    if tone_bin == BAND_TOP_BIN and settled:
        for pattern, replacement in BAND_TOP_SETTINGS:
            lines = blockruns.substitute_once(lines, pattern, replacement)
    return lines


# The model bench runs the record at the top of the band in halves side by side, on the sfdr deck's own
# settings, so that it keeps within its 10 minutes while the three corners run at once. Each half starts
# from its own operating point with the 8 codes before it as lead-in; on the settled record the halves
# moved the own spur by 0.15, 0.30 and 0.06 dB at tt, slow and fast against the whole. The settled
# record cost about 250,000 iterations a corner and took 595 s of the 600 at tt in CI. On the sfdr deck's
# settings halving reltol moves the own spur by up to 2.4 dB at slow (Design failures, Model bench past
# its time limit), less than the distance of each row that the record judges from its limit.

def part_deck(root, tone_bin, part):
    """The record deck at the top of the band for one part of the record, on the sfdr deck's own settings:
    the part's stimulus, and a transient shorter than the whole record's by the periods of the samples that
    the other parts hold."""
    lines = record_deck(root, tone_bin, settled=False)
    stimulus = Path(root) / f"build/stimuli/sfdr_bin{tone_bin}_part{part}.dsrc"
    if not stimulus.is_file():
        raise ValueError(f"{stimulus}: no stimulus for part {part} of bin {tone_bin}; run make stimuli")
    lines = blockruns.substitute_once(lines, rf"build/stimuli/sfdr_bin{tone_bin}\.dsrc",
                                      f"build/stimuli/sfdr_bin{tone_bin}_part{part}.dsrc")
    shorter = (SFDR_RECORD - PART_RECORD) * PERIOD

    def shortened(match):
        stop = float(match.group(2)) * 1e-9 - shorter
        return f"tran {match.group(1)} {stop * 1e9:.6g}n"

    return blockruns.substitute_once(lines, r"^tran (\S+) ([0-9.]+)n$", shortened)


def band_top_record(folders):
    """The 128 period means at the top of the band, from its parts in order."""
    if len(folders) != BAND_TOP_PARTS:
        raise ValueError(f"{len(folders)} parts of the record at the top of the band, {BAND_TOP_PARTS} needed")
    return np.concatenate([sfdr_record(Path(folder), PART_RECORD) for folder in folders])


def parameters(cells, switching):
    entries = []
    for name, units in blockruns.CELLS:
        entries.append(rnm.Cell(name, units, cells.current[name], cells.conductance[name],
                                switching.delay[(units, "to_p")], switching.ramp[(units, "to_p")],
                                switching.delay[(units, "to_n")], switching.ramp[(units, "to_n")],
                                switching.slope[(units, "to_p")], switching.slope[(units, "to_n")]))
    return rnm.Parameters(period=PERIOD, first_edge=FIRST_EDGE, latency=LATENCY, rload=cells.rload,
                          cload=cells.cload, v0=blockruns.HOLD_MID, cells=tuple(entries))


# FIGURES

def linearity(model, workdir):
    levels = rnm.run(model, None, "static", workdir, image=MODEL_IMAGE).vdiff
    result = endpoint_linearity(levels)
    return {"inl_lsb": result.inl_lsb, "dnl_lsb": result.dnl_lsb}


def model_record(model, codes, lead_in, workdir, image=MODEL_IMAGE):
    """The model's window means of every code after the lead-in."""
    means = rnm.run(model, codes, "record", workdir, image=image).mean
    if len(means) != len(codes):
        raise ValueError(f"model record holds {len(means)} samples, {len(codes)} needed")
    return np.asarray(means[lead_in:])


def compare(corner, model, tone_bin, record):
    """SFDR and own spur of the 128-point record at one tone, from the model and from the transistors'
    record."""
    codes = sine_codes(tone_bin, SFDR_RECORD, SFDR_LEAD_IN)
    modelled = record_figures(model_record(model, codes, SFDR_LEAD_IN, corner.directory / "model"),
                              codes, SFDR_LEAD_IN, tone_bin)
    transistors = record_figures(record, codes, SFDR_LEAD_IN, tone_bin)
    return {
        "sfdr_delta_db": abs(modelled["sfdr_dbc"] - transistors["sfdr_dbc"]),
        "own_spur_delta_db": abs(modelled["own_spur_dbc"] - transistors["own_spur_dbc"]),
        "model_sfdr_dbc": modelled["sfdr_dbc"], "transistor_sfdr_dbc": transistors["sfdr_dbc"],
        "model_own_spur_dbc": modelled["own_spur_dbc"], "transistor_own_spur_dbc": transistors["own_spur_dbc"],
    }


# BENCHES

def model_bench():
    """The whole circuit's record at the top of the band and the model's, at this corner, on the model's
    mismatch sample. The transistors' figures of that record are the converter's rows at 30 MHz."""
    corner = Corner(seed=blockruns.MODEL_SEED)
    # The record's parts run beside the block runs, which the record does not need.
    with ThreadPoolExecutor(max_workers=1) as pool:
        record = pool.submit(corner.transistor_record, BAND_TOP_BIN)
        model = parameters(corner.cells(), corner.switching())
        transistors = record.result()
    return compare(corner, model, BAND_TOP_BIN, transistors)


def model_cells_bench():
    """The model's static linearity at this corner, from the block runs alone."""
    corner = Corner(seed=blockruns.MODEL_SEED)
    model = parameters(corner.cells(), corner.switching())
    figures = linearity(model, corner.directory / "model_static")
    figures["full_scale_ma"] = sum(cell.current for cell in model.cells) * 1e3
    return figures


def model_mc_bench():
    """The model on a 4096-point record, on the mismatch sample that signoff draws."""
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed:
        raise ValueError("model_mc draws mismatch, but SIGNOFF_SEED is not set")
    corner = Corner(seed=None)
    model = parameters(corner.cells(), corner.switching())
    codes = sine_codes(MC_BIN, MC_RECORD, SFDR_LEAD_IN)
    figures = record_figures(model_record(model, codes, SFDR_LEAD_IN, corner.directory / "model"),
                             codes, SFDR_LEAD_IN, MC_BIN)
    return {**figures, **linearity(model, corner.directory / "model_static")}


BENCHES = {"model": model_bench, "model_cells": model_cells_bench, "model_mc": model_mc_bench}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m nansteer.modelbench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]]()
    except (OSError, ValueError, RuntimeError) as error:
        print(f"{arguments[0]}: {error}", file=sys.stderr)
        return 1
    figures.update(blockruns.run_cost())
    return report(arguments[0], figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
