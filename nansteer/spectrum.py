import numpy as np


def sfdr_dbc(samples, tone_bin):
    """SFDR of a coherent record with a rectangular window, DC excluded, bins up to Nyquist."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4:
        raise ValueError("record too short for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise ValueError("sample is NaN or infinite")
    top = samples.size // 2
    if not 1 <= tone_bin <= top:
        raise ValueError(f"tone bin {tone_bin} outside 1 to {top}")

    magnitude = np.abs(np.fft.rfft(samples))
    spurs = np.delete(magnitude[1:top + 1], tone_bin - 1)
    tone, spur = magnitude[tone_bin], np.max(spurs)
    if not tone > 0:
        raise ValueError("tone bin is empty")
    if not spur > 0:
        raise ValueError("spectrum has no spur at all, so SFDR is unbounded")
    return float(20 * np.log10(tone / spur))
