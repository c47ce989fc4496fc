import numpy as np
import pytest

from nansteer.spectrum import error_spectrum_dbc, own_spur_dbc, second_spur_dbc, sfdr_dbc

N = 128
n = np.arange(N)


def tone(bin_, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_ * n / N + phase)


def test_known_spur_gives_known_sfdr():
    record = 0.3 + tone(7, 0.4) + tone(21, 0.4e-3, 0.7)
    assert sfdr_dbc(record, 7) == pytest.approx(60.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1e-3, 1e-2), (1e-2, 1e-3)])
def test_largest_spur_is_taken(first, second):
    record = tone(7, 1.0) + tone(3, first) + tone(40, second)
    assert sfdr_dbc(record, 7) == pytest.approx(40.0, abs=1e-9)


def test_dc_is_not_a_spur():
    assert sfdr_dbc(100.0 + tone(7, 1.0) + tone(9, 1e-2), 7) == pytest.approx(40.0, abs=1e-9)


def test_spur_above_the_tone_gives_negative_sfdr():
    assert sfdr_dbc(tone(7, 0.5) + tone(64, 1.0, np.pi / 2), 7) < 0


def test_ideal_eight_bit_record():
    codes = np.clip(np.rint(127.5 + 127.5 * np.sin(2 * np.pi * 7 * n / N)), 0, 255)
    assert 50 < sfdr_dbc(codes, 7) < 80


@pytest.mark.parametrize("record, bin_", [
    (tone(7, 1.0)[:3], 1),
    (np.where(n == 5, np.nan, tone(7, 1.0)), 7),
    (tone(7, 1.0), 65),
    (tone(7, 1.0), 0),
    (tone(7, 1.0) * 0, 7),
])
def test_bad_record_fails(record, bin_):
    with pytest.raises(ValueError):
        sfdr_dbc(record, bin_)


# OWN SPUR

def sine_codes(bin_, lead=1):
    steps = np.arange(-lead, N)
    return np.clip(np.rint(127.5 + 127.5 * np.sin(2 * np.pi * bin_ * steps / N)), 0, 255)


def test_own_spur_of_a_known_error():
    codes = sine_codes(7)
    error = tone(21, 1e-3 * 127.5, 0.3)
    record = 0.2 + 2.0 * codes[1:] + 0.4 * codes[:-1] + error
    tone_magnitude = np.abs(np.fft.rfft(record))[7]
    expected = 20 * np.log10(np.abs(np.fft.rfft(error))[21] / tone_magnitude)
    assert own_spur_dbc(record, codes, 7) == pytest.approx(expected, abs=0.05)


def test_own_spur_follows_the_error_amplitude():
    codes = sine_codes(7)
    base = 2.0 * codes[1:] + 0.4 * codes[:-1]
    single = own_spur_dbc(base + tone(21, 0.1), codes, 7)
    double = own_spur_dbc(base + tone(21, 0.2), codes, 7)
    assert double - single == pytest.approx(20 * np.log10(2), abs=0.05)


@pytest.mark.parametrize("offset, gain, previous", [(0.0, 1.0, 0.0), (-3.0, 5.0, 1.5), (2.0, -4.0, -0.8)])
def test_own_spur_ignores_gain_offset_and_the_previous_code(offset, gain, previous):
    codes = sine_codes(7)
    error = gain * tone(21, 0.05)
    record = offset + gain * codes[1:] + previous * codes[:-1] + error
    expected = 20 * np.log10(np.abs(np.fft.rfft(error))[21] / np.abs(np.fft.rfft(record))[7])
    assert own_spur_dbc(record, codes, 7) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.05, 0.2), (0.2, 0.05)])
def test_own_spur_takes_the_largest(first, second):
    codes = sine_codes(7)
    record = codes[1:] + tone(21, first) + tone(35, second)
    tone_magnitude = np.abs(np.fft.rfft(record))[7]
    expected = 20 * np.log10(max(first, second) * N / 2 / tone_magnitude)
    assert own_spur_dbc(record, codes, 7) == pytest.approx(expected, abs=0.05)


def test_quantised_record_has_no_own_spur_left():
    codes = sine_codes(7)
    assert own_spur_dbc(3.0 * codes[1:] + 1.0, codes, 7) < -200


@pytest.mark.parametrize("record, codes", [
    (tone(7, 1.0), sine_codes(7)[1:]),
    (tone(7, 1.0)[:4], sine_codes(7)[:5]),
    (np.where(n == 9, np.nan, tone(7, 1.0)), sine_codes(7)),
])
def test_own_spur_rejects_bad_input(record, codes):
    with pytest.raises(ValueError):
        own_spur_dbc(record, codes, 7)


# SECOND SPUR

def test_second_spur_is_the_next_largest_error_spur():
    codes = sine_codes(19)
    record = 2.0 * codes[1:] + 0.3 * codes[:-1] + tone(57, 0.2) + tone(33, 0.05) + tone(38, 0.02)
    tone_magnitude = np.abs(np.fft.rfft(record))[19]
    assert own_spur_dbc(record, codes, 19) == pytest.approx(20 * np.log10(0.2 * N / 2 / tone_magnitude), abs=0.05)
    assert second_spur_dbc(record, codes, 19) == pytest.approx(20 * np.log10(0.05 * N / 2 / tone_magnitude), abs=0.05)


def test_second_spur_follows_its_own_amplitude():
    codes = sine_codes(19)
    base = codes[1:] + tone(57, 0.2)
    single = second_spur_dbc(base + tone(33, 0.02), codes, 19)
    double = second_spur_dbc(base + tone(33, 0.04), codes, 19)
    assert double - single == pytest.approx(20 * np.log10(2), abs=0.05)


def test_error_spectrum_covers_every_bin_to_nyquist():
    codes = sine_codes(19)
    spectrum = error_spectrum_dbc(codes[1:] + tone(57, 0.2) + tone(5, 0.01), codes, 19)
    assert spectrum.shape == (N // 2,)
    assert np.argmax(spectrum) + 1 == 57


@pytest.mark.parametrize("record, codes", [
    (tone(19, 1.0), sine_codes(19)[1:]),
    (np.where(n == 9, np.nan, tone(19, 1.0)), sine_codes(19)),
])
def test_second_spur_rejects_bad_input(record, codes):
    with pytest.raises(ValueError):
        second_spur_dbc(record, codes, 19)
