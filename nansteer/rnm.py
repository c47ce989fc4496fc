import dataclasses
import math
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple, Optional

import numpy as np

from nansteer.timing import FIRST_EDGE, LATENCY, PERIOD
from nansteer.waveform import numeric_rows, read_table

MODEL_DIRECTORY = Path(__file__).resolve().parent.parent / "model"
SOURCES = (MODEL_DIRECTORY / "nansteer_model.sv", MODEL_DIRECTORY / "model_tb.sv")
MODES = ("record", "static", "wave")
LEVELS = 256

I_LSB = 7.843e-6
CELL_UNITS = {"b0": 1, "b1": 2, "b2": 4, "b3": 8, **{f"t{k}": 16 for k in range(15)}}


# PARAMETERS

@dataclass(frozen=True)
class Cell:
    name: str
    units: int
    current: float        # A at v0
    conductance: float    # S
    delay_to_p: float     # s from the clock edge to the centre of the ramp
    ramp_to_p: float      # s
    delay_to_n: float
    ramp_to_n: float
    slope_to_p: float = 0.0   # s/V of V(outp) - V(outn) at the edge
    slope_to_n: float = 0.0   # s/V of V(outn) - V(outp)


@dataclass(frozen=True)
class Parameters:
    period: float
    first_edge: float
    latency: int
    rload: float          # ohm, each side
    cload: float          # F, each side
    v0: float             # V at which the cell currents are given
    cells: tuple

    def cell(self, name):
        for cell in self.cells:
            if cell.name == name:
                return cell
        raise KeyError(name)

    def with_cell(self, name, **changes):
        """Copy with the fields of one cell changed."""
        self.cell(name)
        cells = tuple(dataclasses.replace(cell, **changes) if cell.name == name else cell for cell in self.cells)
        return dataclasses.replace(self, cells=cells)


def ideal_parameters(delay=0.5e-9, ramp=100e-12, rload=200.0, cload=1.3e-12, v0=0.2, lsb_current=I_LSB,
                     period=PERIOD, first_edge=FIRST_EDGE, latency=LATENCY):
    """Exact binary-weighted currents, no output conductance, one delay and ramp for every move."""
    cells = tuple(Cell(name, units, units * lsb_current, 0.0, delay, ramp, delay, ramp)
                  for name, units in CELL_UNITS.items())
    return Parameters(period, first_edge, latency, rload, cload, v0, cells)


def as_parameters(parameters):
    """Parameters from themselves or from a dict whose cells are Cell, dicts or name -> seven numbers."""
    if isinstance(parameters, Parameters):
        return parameters
    values = dict(parameters)
    cells = values.pop("cells")
    if isinstance(cells, dict):
        cells = [Cell(name, *numbers) for name, numbers in cells.items()]
    cells = tuple(cell if isinstance(cell, Cell) else Cell(**cell) for cell in cells)
    return Parameters(cells=cells, **values)


def write_parameters(path, parameters):
    parameters = as_parameters(parameters)
    names = [cell.name for cell in parameters.cells]
    if sorted(names) != sorted(CELL_UNITS):
        raise ValueError(f"cells {' '.join(names)}: each of {' '.join(CELL_UNITS)} is needed exactly once")

    def number(value):
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"parameter {value} is not finite")
        return repr(value)

    lines = ["# written by nansteer.rnm"]
    for key in ("period", "first_edge", "rload", "cload", "v0"):
        lines.append(f"{key} {number(getattr(parameters, key))}")
    if parameters.latency != int(parameters.latency):
        raise ValueError(f"latency {parameters.latency} is not a whole number of clocks")
    lines.append(f"latency {int(parameters.latency)}")
    lines.append("# name units current conductance delay_to_p ramp_to_p delay_to_n ramp_to_n")
    for cell in parameters.cells:
        numbers = [cell.current, cell.conductance, cell.delay_to_p, cell.ramp_to_p, cell.delay_to_n, cell.ramp_to_n]
        lines.append(" ".join(["cell", cell.name, str(int(cell.units))] + [number(value) for value in numbers]))
    lines.append("# name slope_to_p slope_to_n")
    for cell in parameters.cells:
        lines.append(" ".join(["swing", cell.name, number(cell.slope_to_p), number(cell.slope_to_n)]))
    Path(path).write_text("\n".join(lines) + "\n")


def write_codes(path, codes):
    codes = [int(code) for code in codes]
    if not codes or any(code < 0 or code >= LEVELS for code in codes):
        raise ValueError("codes must be a non-empty list of integers from 0 to 255")
    Path(path).write_text("".join(f"{code}\n" for code in codes))


# RESULTS

class Levels(NamedTuple):
    code: np.ndarray
    vdiff: np.ndarray       # V


class Record(NamedTuple):
    index: np.ndarray
    mean: np.ndarray        # V over the output window of each code
    settled: np.ndarray     # V over the last SETTLED_SPAN of that window
    time: Optional[np.ndarray] = None
    vdiff: Optional[np.ndarray] = None


def _read_rows(path, columns, count):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: model wrote no output")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != count:
        raise ValueError(f"{path}: {len(rows)} lines, {count} expected")
    data = numeric_rows(path, rows, 1, columns)
    if not np.array_equal(data[:, 0], np.arange(count)):
        raise ValueError(f"{path}: first column is not 0 to {count - 1} in order")
    return data


def read_levels(path):
    data = _read_rows(path, 2, LEVELS)
    return Levels(data[:, 0].astype(int), data[:, 1])


def read_record(path, count):
    data = _read_rows(path, 3, count)
    return Record(data[:, 0].astype(int), data[:, 1], data[:, 2])


# RUNNING

def _tool(name):
    found = shutil.which(name)
    if found is None:
        raise RuntimeError(f"{name} not found on PATH")
    return found


def compile_model(image):
    """Compiles the model into image unless it is newer than both sources."""
    image = Path(image)
    if image.is_file() and all(image.stat().st_mtime >= source.stat().st_mtime for source in SOURCES):
        return image
    image.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([_tool("iverilog"), "-g2012", "-o", str(image)] + [str(source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return image


def _plusarg_path(path):
    path = str(Path(path).resolve())
    if any(character.isspace() for character in path):
        raise ValueError(f"{path}: the testbench reads paths up to the first blank")
    return path


def simulate(image, parameters_path, codes_path, out_path, mode, count=None, step=None):
    """Runs the compiled model on files and reads its output. count is the number of codes."""
    if mode not in MODES:
        raise ValueError(f"mode {mode!r}, expected one of {', '.join(MODES)}")
    if mode != "static" and not (isinstance(count, int) and count > 0):
        raise ValueError("record and wave need the number of codes")
    out_path = Path(out_path)
    wave_path = Path(f"{out_path}.wave")
    for stale in (out_path, wave_path):
        stale.unlink(missing_ok=True)

    command = [_tool("vvp"), "-n", str(image), f"+params={_plusarg_path(parameters_path)}",
               f"+out={_plusarg_path(out_path)}", f"+mode={mode}"]
    if mode != "static":
        command.append(f"+codes={_plusarg_path(codes_path)}")
    if mode == "wave" and step is not None:
        command.append(f"+step={float(step):.17g}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"model run failed ({result.returncode}):\n{result.stdout}{result.stderr}")

    if mode == "static":
        return read_levels(out_path)
    record = read_record(out_path, count)
    if mode == "record":
        return record
    wave = read_table(wave_path, ["time", "vdiff"])
    return record._replace(time=wave["time"], vdiff=wave["vdiff"])


def run(parameters, codes, mode, workdir, step=None, image=None):
    """Writes the parameter and code files into workdir, runs the model and returns its output.

    The image is compiled into workdir once and reused while it is newer than the sources.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = Path(image) if image is not None else compile_model(workdir / "model.vvp")
    if not image.is_file():
        raise RuntimeError(f"{image}: no compiled model")
    parameters_path = workdir / "model.params"
    codes_path = workdir / "model.codes"
    write_parameters(parameters_path, parameters)
    count = None
    if mode != "static":
        write_codes(codes_path, codes)
        count = len(codes)
    result = simulate(image, parameters_path, codes_path, workdir / "model.out", mode, count, step)

    if mode == "wave":
        parameters = as_parameters(parameters)
        last_edge = parameters.first_edge + (count + parameters.latency) * parameters.period
        if abs(result.time[-1] - last_edge) > 1e-6 * parameters.period:
            raise ValueError(f"wave ends at {result.time[-1]:.6e} s, the record at {last_edge:.6e} s")
    return result

