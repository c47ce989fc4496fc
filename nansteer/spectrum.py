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


def error_spectrum_dbc(samples, codes, tone_bin):
    """Spectrum of a record's own error, bins 1 to Nyquist, in dB against the record's tone. The error
    is the record less its least-squares fit on the present and previous codes and a constant.

    The fit takes out quantisation, gain, offset and the part of each transition that is linear in
    the step, so what is left is the converter's nonlinearity. codes holds one more entry than the
    record: the code before the first sample, then the code of each sample.
    """
    samples = np.asarray(samples, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise ValueError("record too short for an own spur")
    if codes.shape != (samples.size + 1,):
        raise ValueError(f"{samples.size} samples need {samples.size + 1} codes, {codes.size} given")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(codes))):
        raise ValueError("sample or code is NaN or infinite")
    top = samples.size // 2
    if not 1 <= tone_bin <= top:
        raise ValueError(f"tone bin {tone_bin} outside 1 to {top}")

    basis = np.column_stack([np.ones(samples.size), codes[1:], codes[:-1]])
    fit, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    error = samples - basis @ fit
    tone = np.abs(np.fft.rfft(samples))[tone_bin]
    spurs = np.abs(np.fft.rfft(error))[1:top + 1]
    if not tone > 0:
        raise ValueError("tone bin is empty")
    if not np.max(spurs) > 0:
        raise ValueError("record has no error at all, so the own spur is unbounded")
    return 20 * np.log10(np.maximum(spurs, np.finfo(float).tiny) / tone)


def own_spur_dbc(samples, codes, tone_bin):
    """Largest spur of a record's own error (error_spectrum_dbc), in dB against the record's tone."""
    return float(np.max(error_spectrum_dbc(samples, codes, tone_bin)))


def second_spur_dbc(samples, codes, tone_bin):
    """Largest spur of a record's own error outside the bin of its own spur, in dB against the tone."""
    spectrum = error_spectrum_dbc(samples, codes, tone_bin)
    return float(np.max(np.delete(spectrum, np.argmax(spectrum))))


def record_figures(record, codes, lead_in, tone_bin):
    """SFDR and own spur of a record whose sample n belongs to codes[lead_in + n]."""
    return {"sfdr_dbc": sfdr_dbc(record, tone_bin),
            "own_spur_dbc": own_spur_dbc(record, codes[lead_in - 1:lead_in + len(record)], tone_bin)}
