"""Tests of the sinc3 decimator's reference"""

import math
import random

import pytest

import sinc3_reference

CLOCK_HZ = 1.024e6


def rows(bits, osr=1, cal_short=None, lp=None):
    """Two cycles in reset, then a cycle a bit; cal_short and lp as sets of cycles held high"""
    cal_short = cal_short or set()
    lp = lp or set()
    table = [(0, 0, 0, osr, 0)] * 2
    for cycle, bit in enumerate(bits):
        code = osr(cycle) if callable(osr) else osr
        table.append((1, int(cycle in cal_short), int(cycle in lp), code, bit))
    if callable(osr):
        table[:2] = [(0, 0, 0, osr(0), 0)] * 2
    return table


def modulated(amplitude, frequency, count):
    """Bits of an ideal second-order loop converting a sine"""
    first = second = 0.0
    bits = []
    for cycle in range(count):
        value = amplitude * math.sin(2 * math.pi * frequency * cycle / CLOCK_HZ)
        output = 1.0 if second >= 0 else -1.0
        bits.append(1 if output > 0 else 0)
        first += value - output
        second += first - 2 * output
    return bits


def settled_flags(outputs, after=0):
    return [settled for cycle, _, settled in sinc3_reference.words(outputs) if cycle >= after]


@pytest.mark.parametrize("frequency", [1000.0, 3000.0])
def test_gives_the_sinc3_gain_of_a_sine(frequency):
    # |H(f)| = |sin(pi f R / fs) / (R sin(pi f / fs))|^3 at R = 128
    ratio = math.sin(math.pi * frequency * 128 / CLOCK_HZ) / (128 * math.sin(math.pi * frequency / CLOCK_HZ))
    expected = 60 * math.log10(abs(ratio))
    print(f"{frequency:g} Hz: sinc3 response {expected:.3f} dB")
    outputs = sinc3_reference.simulate(rows(modulated(0.5, frequency, 1 << 15)))
    values = [data for _, data, settled in sinc3_reference.words(outputs) if settled]
    assert len(values) == 252
    assert sinc3_reference.gain_db(values, 0.5, frequency, 128) == pytest.approx(expected, abs=0.02)
    assert sinc3_reference.response_db(frequency, 128) == pytest.approx(expected, abs=1e-9)


def test_the_two_gains_differ():
    # -0.67 dB at 1 kHz against -6.33 dB at 3 kHz, so a swapped frequency fails
    assert sinc3_reference.response_db(1000, 128) == pytest.approx(-0.673, abs=0.001)
    assert sinc3_reference.response_db(3000, 128) == pytest.approx(-6.334, abs=0.001)


@pytest.mark.parametrize("code, length", [(0, 64), (1, 128), (2, 256), (3, 128)])
def test_full_scale_words(code, length):
    for bit, sign in ((1, 1), (0, -1)):
        outputs = sinc3_reference.simulate(rows([bit] * 2600, osr=code))
        found = sinc3_reference.words(outputs)
        settled = [data for _, data, flag in found if flag]
        assert settled and all(data == sign * length ** 3 for data in settled)
        # the first word always takes 128 cycles, of which bits 0 to 124 are in
        assert found[0][1] == sign * (125 * 126 * 127 // 6)
    assert sinc3_reference.full_scale(length) == length ** 3


@pytest.mark.parametrize("length", [2, 3, 64, 128, 256])
def test_coefficients(length):
    taps = sinc3_reference.coefficients(length)
    assert len(taps) == 3 * length - 2
    assert sum(taps) == length ** 3
    assert taps == taps[::-1]
    assert taps[:2] == [1, 3]
    assert taps[len(taps) // 2] == max(taps)


def test_words_wrap_to_26_bits():
    assert sinc3_reference.wrap(1 << 24) == 1 << 24
    assert sinc3_reference.wrap(-(1 << 24)) == -(1 << 24)
    assert sinc3_reference.wrap(1 << 25) == -(1 << 25)
    assert sinc3_reference.wrap((1 << 26) + 5) == 5


def test_boundary_and_fir_forms_agree_on_a_random_stream():
    generator = random.Random(7)
    bits = [generator.choice((-1, 1)) for _ in range(3000)]
    sums = sinc3_reference.integrated(bits)
    checked = 0
    for length in (64, 128, 256):
        taps = sinc3_reference.coefficients(length)
        for end in range(length, len(bits) + 1, 37):
            ends = [end - age * length for age in range(4)]
            assert sinc3_reference.boundary_word(sums, ends) == sinc3_reference.fir_word(bits, end, taps)
            checked += 1
    print(f"{checked} words agree")
    assert checked > 100


def test_a_disagreeing_form_raises(monkeypatch):
    original = sinc3_reference.fir_word
    monkeypatch.setattr(sinc3_reference, "fir_word", lambda *arguments: original(*arguments) + 1)
    with pytest.raises(sinc3_reference.FormMismatch):
        sinc3_reference.simulate(rows([1, 0] * 300))


def test_first_word_ends_at_cycle_128_and_holds_the_bits_to_124():
    bits = [0] * 124 + [1] + [0] * 200
    outputs = sinc3_reference.simulate(rows(bits))
    first = sinc3_reference.words(outputs)[0]
    assert first[0] == 2 + 128
    # all -1 up to 123 and a +1 at 124: S3(124) less twice the newest tap
    assert first[1] == -(125 * 126 * 127 // 6) + 2
    assert outputs[2 + 127] == (0, 0, 0)
    assert outputs[2 + 129][0] == 0 and outputs[2 + 129][1] == first[1]


def test_reset_clears_the_outputs_at_once():
    table = rows([1] * 800)
    table[2 + 600] = (0, 0, 0, 1, 1)
    outputs = sinc3_reference.simulate(table)
    assert outputs[2 + 599][1] != 0
    assert outputs[2 + 600] == (0, 0, 0)
    # counting restarts at the release, so the next word is 128 cycles later
    assert [cycle for cycle, _, _ in sinc3_reference.words(outputs) if cycle > 2 + 600] == [2 + 601 + 128]


def test_three_words_unsettled_after_cal_short_falls():
    # cal_short high in cycles 0 to 299, words end at 128, 256, 384, ...
    outputs = sinc3_reference.simulate(rows([1, 1, 0] * 400, cal_short=set(range(300))))
    flags = settled_flags(outputs, after=2 + 300)
    assert flags[:6] == [0, 0, 0, 1, 1, 1]
    assert not any(settled for _, _, settled in outputs[:2 + 768])
    assert all(settled for _, _, settled in outputs[2 + 768:])


def test_settled_falls_in_the_cycle_of_cal_short():
    outputs = sinc3_reference.simulate(rows([1, 0, 0] * 1000, cal_short={1100}))
    assert outputs[2 + 1099][2] == 1
    assert outputs[2 + 1100][2] == 0
    assert settled_flags(outputs, after=2 + 1100)[:4] == [0, 0, 0, 1]


def test_three_words_unsettled_after_an_lp_step():
    outputs = sinc3_reference.simulate(rows([0, 1] * 1000, lp=set(range(1100, 2000))))
    assert outputs[2 + 1100][2] == 1
    assert outputs[2 + 1101][2] == 0
    assert settled_flags(outputs, after=2 + 1100)[:4] == [0, 0, 0, 1]


def test_osr_change_takes_effect_at_the_next_boundary():
    # R = 64 from cycle 1000: the word ending at 1024 still takes 128 cycles
    outputs = sinc3_reference.simulate(rows([1] * 2000, osr=lambda cycle: 0 if cycle >= 1000 else 1))
    ends = [cycle - 2 for cycle, _, _ in sinc3_reference.words(outputs)]
    assert ends[:10] == [128 * index for index in range(1, 9)] + [1088, 1152]
    # the word ending at 1024 is still settled, and the three after it are not
    assert settled_flags(outputs, after=2 + 1024)[:6] == [1, 0, 0, 0, 1, 1]
    assert [data for cycle, data, _ in sinc3_reference.words(outputs) if cycle == 2 + 1280] == [64 ** 3]


@pytest.mark.parametrize("row", [(1, 0, 0, 4, 1), (1, 0, 0, 1, 2), (2, 0, 0, 1, 1), (1, 0, 0, 1), (1, 0, 0, 1.0, 1)])
def test_rejects_a_bad_row(row):
    with pytest.raises(sinc3_reference.StimulusError):
        sinc3_reference.simulate([(1, 0, 0, 1, 1), row])


def test_gain_needs_a_sine_in_the_band():
    values = [1000 * math.sin(2 * math.pi * index / 8) for index in range(64)]
    with pytest.raises(ValueError):
        sinc3_reference.gain_db(values, 0.5, 5000, 128)
    with pytest.raises(ValueError):
        sinc3_reference.gain_db(values[:4], 0.5, 1000, 128)
    with pytest.raises(ValueError):
        sinc3_reference.gain_db(values, 0, 1000, 128)
