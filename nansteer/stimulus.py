import sys
from pathlib import Path

import numpy as np

from nansteer.timing import RESET_ASSERT, RESET_RELEASE, launch_time

FUNCTION_SEED = 7
CARRIES = (15, 31, 63, 127, 191)   # each is visited as c, c + 1, c
SFDR_LEAD_IN = 8
SFDR_RECORD = 128
SFDR_BIN = 7
BAND_TOP_BIN = 19         # 29.69 MHz, the top of the specification's band
SWEEP_BINS = (13, BAND_TOP_BIN)     # 20.3 and 29.7 MHz, the sweep's other transistor records
BAND_TOP_PARTS = 2        # the model bench runs the record at the top of the band in halves, side by side
PART_RECORD = SFDR_RECORD // BAND_TOP_PARTS    # samples of the record in each part


# CODE SEQUENCES

def function_codes():
    """Codes 0 and 255 for the endpoint line, then spread codes with the major carries between them."""
    spread = np.round(np.linspace(2, 253, 47)).astype(int)
    shuffled = np.random.default_rng(FUNCTION_SEED).permutation(spread)
    codes = [0, 255]
    for chunk, carry in zip(np.array_split(shuffled, len(CARRIES)), CARRIES):
        codes += [int(code) for code in chunk] + [carry, carry + 1, carry]
    return codes


def sine_codes(tone_bin, record, lead_in, start=0, count=None):
    """A full-scale coherent sine, its lead-in first: samples start to start + count of the record (all of
    it by default), after the lead_in samples that come before them in the sine."""
    count = record - start if count is None else count
    n = np.arange(start - lead_in, start + count)
    sine = 127.5 + 127.5 * np.sin(2 * np.pi * tone_bin * n / record)
    return [int(code) for code in np.clip(np.rint(sine), 0, 255)]


def sfdr_codes():
    return sine_codes(SFDR_BIN, SFDR_RECORD, SFDR_LEAD_IN)


def part_codes(tone_bin, part, parts=BAND_TOP_PARTS):
    """One of the equal parts of the sfdr record at this tone, each with a lead-in of its own."""
    if SFDR_RECORD % parts or not 0 <= part < parts:
        raise ValueError(f"part {part} of {parts}: the {SFDR_RECORD}-point record does not split so")
    count = SFDR_RECORD // parts
    return sine_codes(tone_bin, SFDR_RECORD, SFDR_LEAD_IN, start=part * count, count=count)


def bench_codes():
    return {
        "function": function_codes(),
        "step": [0] * 4 + [255] * 4 + [0] * 4,
        "glitch": [127] * 4 + [128] * 4 + [127] * 4,
        "sfdr": sfdr_codes(),
        "power": [0, 255] * 8,
        **{f"sfdr_bin{tone_bin}": sine_codes(tone_bin, SFDR_RECORD, SFDR_LEAD_IN) for tone_bin in SWEEP_BINS},
        **{f"sfdr_bin{BAND_TOP_BIN}_part{part}": part_codes(BAND_TOP_BIN, part) for part in range(BAND_TOP_PARTS)},
    }


# D_SOURCE FILE

def _state(bit):
    return "1s" if bit else "0s"


def _line(time, reset_released, code):
    bits = [_state((code >> position) & 1) for position in range(7, -1, -1)]
    return " ".join([f"{time:.6e}", _state(reset_released)] + bits)


def dsource_lines(codes):
    """Rows of time, rst_n and d7 to d0. The first code is on d from time 0; reset pulses low."""
    lines = [_line(0.0, True, codes[0]), _line(RESET_ASSERT, False, codes[0]), _line(RESET_RELEASE, True, codes[0])]
    lines += [_line(launch_time(index), True, code) for index, code in enumerate(codes) if index > 0]
    return lines


def write(directory):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    for name, codes in bench_codes().items():
        (directory / f"{name}.codes").write_text("".join(f"{code}\n" for code in codes))
        (directory / f"{name}.dsrc").write_text("".join(f"{line}\n" for line in dsource_lines(codes)))


def read_codes(path):
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    try:
        codes = [int(line) for line in lines]
    except ValueError:
        raise ValueError(f"{path}: line that is not a single integer code") from None
    if not codes:
        raise ValueError(f"{path}: no codes")
    if any(code < 0 or code > 255 for code in codes):
        raise ValueError(f"{path}: code outside 0 to 255")
    return codes


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m nansteer.stimulus OUTDIR")
    write(sys.argv[1])
