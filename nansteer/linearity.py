from typing import NamedTuple

import numpy as np

LEVELS = 256
TOP = LEVELS - 1


class Linearity(NamedTuple):
    inl: np.ndarray       # per code, LSB
    dnl: np.ndarray       # per step from code k-1 to k, LSB
    inl_lsb: float        # worst absolute
    dnl_lsb: float


def lsb(level_bottom, level_top):
    """Signed LSB of the endpoint line, so a falling characteristic works as well."""
    step = (level_top - level_bottom) / TOP
    if not np.isfinite(step) or step == 0:
        raise ValueError("codes 0 and 255 give the same level, so the LSB is zero")
    return step


def endpoint_linearity(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (LEVELS,):
        raise ValueError(f"{levels.size} levels, {LEVELS} needed")
    if not np.all(np.isfinite(levels)):
        raise ValueError("level is NaN or infinite")

    step = lsb(levels[0], levels[TOP])
    line = levels[0] + step * np.arange(LEVELS)
    inl = (levels - line) / step
    dnl = np.diff(levels) / step - 1
    return Linearity(inl, dnl, float(np.max(np.abs(inl))), float(np.max(np.abs(dnl))))


def levels_by_code(codes, values):
    """Levels indexed by code from a table that holds every code exactly once, in any order."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.size != LEVELS:
        raise ValueError(f"{codes.size} rows, {LEVELS} codes needed")
    if np.any(codes != np.round(codes)):
        raise ValueError("code column holds a value that is not an integer")
    if sorted(codes.astype(int)) != list(range(LEVELS)):
        raise ValueError("code column must hold each code 0 to 255 once")
    levels = np.empty(LEVELS)
    levels[codes.astype(int)] = values
    return levels


def code_error_lsb(codes, levels):
    """Worst distance of settled samples from the endpoint line.

    Where code 0 or 255 occurs more than once, the endpoint is the mean of its samples.
    """
    codes = np.asarray(codes, dtype=int)
    levels = np.asarray(levels, dtype=float)
    if codes.shape != levels.shape or codes.ndim != 1:
        raise ValueError("codes and levels differ in length")
    if not np.all(np.isfinite(levels)):
        raise ValueError("level is NaN or infinite")
    if np.any((codes < 0) | (codes > TOP)):
        raise ValueError("code outside 0 to 255")
    if not (np.any(codes == 0) and np.any(codes == TOP)):
        raise ValueError("codes 0 and 255 are both needed for the endpoint line")

    bottom = levels[codes == 0].mean()
    step = lsb(bottom, levels[codes == TOP].mean())
    error = (levels - (bottom + step * codes)) / step
    return float(np.max(np.abs(error)))


def full_scale_ma(ip_bottom, in_bottom, ip_top, in_top):
    """Full-scale differential current from settled ip and in at codes 0 and 255, in mA."""
    return ((ip_top - in_top) - (ip_bottom - in_bottom)) / 2 * 1e3
