"""Tests of the decimated words' measurements and of the driver's output reader"""

import math
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import decimation  # noqa: E402
import spectrum  # noqa: E402

WORDS = 512
RATIO = 128
SIGNAL_BIN = 67
AMPLITUDE = 0.5
SIGMA = 1e-4


def sine(length, signal_bin, amplitude, sigma=0.0, seed=1):
    index = numpy.arange(length)
    noise = numpy.random.default_rng(seed).normal(0.0, sigma, length)
    return amplitude * numpy.sin(2 * numpy.pi * signal_bin * index / length) + noise


def expected_sndr_db(length, amplitude, sigma):
    """White noise spreads sigma^2 over N/2 bins, of which the band holds all but DC and the signal's"""
    bins = length // 2 + 1 - spectrum.DC_BINS - (2 * spectrum.SIGNAL_SPREAD + 1)
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * bins / (length / 2)))


def write_outputs(path, lines):
    with open(path, "w") as handle:
        handle.write("".join(line + "\n" for line in lines))
    return str(path)


# --- Response ----------------------------------------------------------------------

def test_response_at_known_frequencies():
    # (sin(pi f R / fs) / (R sin(pi f / fs)))^3 at R = 128 and 1.024 MHz
    assert decimation.response(0.0, RATIO) == 1.0
    assert 20 * math.log10(decimation.response(1000.0, RATIO)) == pytest.approx(-0.6732, abs=1e-3)
    assert 20 * math.log10(decimation.response(4000.0, RATIO)) == pytest.approx(-11.76, abs=0.01)
    assert decimation.response(8000.0, RATIO) == pytest.approx(0.0, abs=1e-12)


# --- SNDR of words -----------------------------------------------------------------

def test_sndr_of_a_noisy_sine():
    words = sine(WORDS, SIGNAL_BIN, AMPLITUDE, SIGMA) * RATIO ** 3
    figures = decimation.measure(words, SIGNAL_BIN, RATIO)
    assert figures["sndr_db"] == pytest.approx(expected_sndr_db(WORDS, AMPLITUDE, SIGMA), abs=0.7)
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(AMPLITUDE), abs=0.01)


def test_words_are_scaled_by_the_cube_of_r():
    # the same words read at twice R are 18 dB smaller, and the SNDR stays
    words = sine(WORDS, SIGNAL_BIN, AMPLITUDE, SIGMA) * RATIO ** 3
    at_r = decimation.measure(words, SIGNAL_BIN, RATIO)
    at_twice = decimation.measure(words, SIGNAL_BIN, 2 * RATIO)
    assert at_r["signal_dbfs"] - at_twice["signal_dbfs"] == pytest.approx(20 * math.log10(8), abs=0.01)
    assert at_r["sndr_db"] == pytest.approx(at_twice["sndr_db"], abs=1e-9)


def test_droop_correction_raises_white_noise_by_its_mean_boost():
    # a long record, because the few bins near half the word rate carry most of the boost
    length, signal_bin = 8192, 1073
    words = sine(length, signal_bin, AMPLITUDE, SIGMA) * RATIO ** 3
    plain = decimation.measure(words, signal_bin, RATIO)["sndr_db"]
    corrected = decimation.measure(words, signal_bin, RATIO, corrected=True)["sndr_db"]
    word_rate = spectrum.CLOCK_HZ / RATIO
    noise_bins = [index for index in range(spectrum.DC_BINS, length // 2 + 1)
                  if abs(index - signal_bin) > spectrum.SIGNAL_SPREAD]
    boost = numpy.mean([decimation.response(index * word_rate / length, RATIO) ** -2 for index in noise_bins])
    signal_boost = decimation.response(signal_bin * word_rate / length, RATIO) ** -2
    assert plain - corrected == pytest.approx(10 * math.log10(boost / signal_boost), abs=0.2)


@pytest.mark.parametrize("length, signal_bin", [(500, 67), (32, 10), (512, 1), (512, 255)])
def test_rejects_a_record_that_cannot_be_measured(length, signal_bin):
    with pytest.raises(decimation.DecimationError):
        decimation.measure(sine(length, 3, AMPLITUDE) * RATIO ** 3, signal_bin, RATIO)


# --- Gain ----------------------------------------------------------------------------

@pytest.mark.parametrize("gain", [0.5, 0.9, 1.0])
def test_gain_of_a_known_scaling(gain):
    bits = sine(WORDS * RATIO, SIGNAL_BIN, AMPLITUDE)
    words = gain * sine(WORDS, SIGNAL_BIN, AMPLITUDE) * RATIO ** 3
    assert decimation.gain_db(words, bits, SIGNAL_BIN, RATIO) == pytest.approx(20 * math.log10(gain), abs=1e-6)


def test_gain_needs_words_that_span_the_bits():
    bits = sine(WORDS * RATIO // 2, SIGNAL_BIN, AMPLITUDE)
    words = sine(WORDS, SIGNAL_BIN, AMPLITUDE) * RATIO ** 3
    with pytest.raises(decimation.DecimationError):
        decimation.gain_db(words, bits, SIGNAL_BIN, RATIO)


# --- Stimulus and the driver's outputs ------------------------------------------------

def test_stimulus_holds_reset_then_the_bits():
    rows = decimation.stimulus([1, 0, 1], osr=2)
    assert rows == [(0, 0, 0, 2, 0)] * decimation.RESET_CYCLES + [(1, 0, 0, 2, 1), (1, 0, 0, 2, 0), (1, 0, 0, 2, 1)]


def test_stimulus_rejects_a_bit_that_is_not_0_or_1():
    with pytest.raises(decimation.DecimationError):
        decimation.stimulus([1, -1, 0])


def test_reads_words_and_flags(tmp_path):
    path = write_outputs(tmp_path / "out.txt", ["0 0 0", "1 -2097152 0", "0 -2097152 0", "1 12345 1"])
    outputs = decimation.read_outputs(path, 4)
    assert outputs == [(0, 0, 0), (1, -2097152, 0), (0, -2097152, 0), (1, 12345, 1)]
    assert list(decimation.settled_words(outputs, 1)) == [12345.0]


def test_an_unsettled_word_in_the_record_fails(tmp_path):
    path = write_outputs(tmp_path / "out.txt", ["1 5 1", "1 6 0", "1 7 1"])
    with pytest.raises(decimation.DecimationError):
        decimation.settled_words(decimation.read_outputs(path, 3), 2)


def test_too_few_words_fail(tmp_path):
    path = write_outputs(tmp_path / "out.txt", ["1 5 1", "0 5 1"])
    with pytest.raises(decimation.DecimationError):
        decimation.settled_words(decimation.read_outputs(path, 2), 2)


@pytest.mark.parametrize("lines, cycles", [
    (["1 5 1", "1 6"], 2),
    (["1 5 1", "1 x 1"], 2),
    (["1 5 1", "2 6 1"], 2),
    (["1 5 1"], 2),
])
def test_a_garbled_or_short_output_fails(tmp_path, lines, cycles):
    path = write_outputs(tmp_path / "out.txt", lines)
    with pytest.raises(decimation.DecimationError):
        decimation.read_outputs(path, cycles)


def test_a_missing_driver_fails(tmp_path):
    with pytest.raises(decimation.DecimationError):
        decimation.run(str(tmp_path / "nokit_decimate"), decimation.stimulus([1, 0]), str(tmp_path), "case")
