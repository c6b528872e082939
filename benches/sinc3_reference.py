"""Sinc3 decimator reference"""

import math

import numpy

CLOCK_HZ = 1.024e6
WIDTH = 26

# word length of each osr code; code 3 behaves as code 1
LENGTHS = {0: 64, 1: 128, 2: 256, 3: 128}
RESET_LENGTH = 128

# the newest bit in a word is the one of cycle b - 4
LATENCY = 4

# a length change, a cal_short cycle or an lp change leaves three words unsettled
UNSETTLED_WORDS = 3


class StimulusError(ValueError):
    pass


class FormMismatch(Exception):
    pass


def coefficients(length):
    """Taps of (1 + z^-1 + ... + z^-(R-1))^3, as integers"""
    if length < 1:
        raise ValueError(f"word length {length} must be at least 1")
    taps = [1]
    for _ in range(3):
        widened = [0] * (len(taps) + length - 1)
        for index, tap in enumerate(taps):
            for offset in range(length):
                widened[index + offset] += tap
        taps = widened
    return taps


_TAPS = {}


def taps_of(length):
    """Taps of a length, computed once"""
    if length not in _TAPS:
        _TAPS[length] = coefficients(length)
    return _TAPS[length]


def full_scale(length):
    """Word of an all-ones stream"""
    return length ** 3


def wrap(value, width=WIDTH):
    """A whole number as a signed two's-complement word of the given width"""
    value &= (1 << width) - 1
    return value - (1 << width) if value >> (width - 1) else value


def response_db(frequency, length, clock=CLOCK_HZ):
    """Sinc3 response at a frequency, relative to DC"""
    if frequency == 0:
        return 0.0
    ratio = math.sin(math.pi * frequency * length / clock) / (length * math.sin(math.pi * frequency / clock))
    return 60 * math.log10(abs(ratio))


def integrated(bits):
    """S3 of a stream of +-1 after each cycle"""
    first = second = third = 0
    sums = []
    for bit in bits:
        first += bit
        second += first
        third += second
        sums.append(third)
    return sums


def boundary_word(sums, ends):
    """Word from S3 at the four newest boundaries, newest first

    S3 before the release is zero, so the comb registers' reset values stand
    for boundaries at or before the release.
    """
    terms = [sums[end - LATENCY] if end >= LATENCY else 0 for end in ends]
    return terms[0] - 3 * terms[1] + 3 * terms[2] - terms[3]


def fir_word(bits, end, taps):
    """Word as the sinc3 FIR over the bits before a boundary, zero before the release"""
    newest = end - LATENCY
    total = 0
    for index, tap in enumerate(taps):
        cycle = newest - index
        if cycle < 0:
            break
        total += tap * bits[cycle]
    return total


def check_row(row, number):
    if len(row) != 5:
        raise StimulusError(f"cycle {number}: expected rst_n cal_short lp osr bs, found {row!r}")
    for value in row:
        if not isinstance(value, int) or isinstance(value, bool):
            raise StimulusError(f"cycle {number}: {value!r} is not a whole number")
    rst_n, cal_short, lp, osr, bs = row
    if not all(level in (0, 1) for level in (rst_n, cal_short, lp, bs)) or osr not in LENGTHS:
        raise StimulusError(f"cycle {number}: {row!r} lies outside the inputs' ranges")
    return row


class Conversion:
    """State from one release of reset, advanced one rising edge at a time"""

    def __init__(self):
        self.bits = []
        self.first = self.second = self.third = 0
        self.sums = []

        # boundaries, newest last, with the reset length's spacing before the release
        self.ends = [-2 * RESET_LENGTH, -RESET_LENGTH, 0]
        self.length = RESET_LENGTH
        self.next_end = RESET_LENGTH

        self.data = 0
        self.valid = 0
        self.unsettled = UNSETTLED_WORDS
        self.settled = 0
        self.lp = 0
        self.fir_checks = 0

    def edge(self, row):
        """The rising edge after a cycle, from that cycle's inputs"""
        _, cal_short, lp, osr, bs = row

        # integrate the cycle's bit
        bit = 1 if bs else -1
        self.bits.append(bit)
        self.first += bit
        self.second += self.first
        self.third += self.second
        self.sums.append(self.third)
        end = len(self.bits)

        # close a word at a boundary and take the next length
        self.valid = 0
        at_end = end == self.next_end
        if at_end:
            ended = self.length
            self.length = LENGTHS[osr]
            self.next_end = end + self.length
            self.ends.append(end)
            self.data = wrap(self.word(end))
            self.valid = 1

        # track the settled flag
        if cal_short or lp != self.lp:
            self.unsettled = UNSETTLED_WORDS
            self.settled = 0
        elif at_end:
            self.settled = int(self.unsettled == 0)
            self.unsettled = UNSETTLED_WORDS if self.length != ended else max(self.unsettled - 1, 0)
            if self.settled and not self.even():
                raise FormMismatch(f"word ending at cycle {end} is settled on unevenly spaced boundaries")
        self.lp = lp

    def even(self):
        """The four newest boundaries are evenly spaced"""
        newest = self.ends[-4:]
        return len({later - earlier for earlier, later in zip(newest, newest[1:])}) == 1

    def word(self, end):
        """The new word by the boundary form, checked against the FIR wherever that applies"""
        value = boundary_word(self.sums, self.ends[:-5:-1])
        if self.even():
            expected = fir_word(self.bits, end, taps_of(self.ends[-1] - self.ends[-2]))
            if expected != value:
                raise FormMismatch(f"word ending at cycle {end}: boundary form {value}, FIR {expected}")
            self.fir_checks += 1
        return value

    def read(self, cal_short):
        return (self.valid, self.data, int(self.settled and not cal_short))


def simulate(rows):
    """Outputs (valid, data, settled) read at the end of each cycle"""
    outputs = []
    conversion = None
    previous = None
    for number, row in enumerate(rows):
        rst_n, cal_short = check_row(tuple(row), number)[:2]

        # hold every register while rst_n is low
        if not rst_n:
            conversion = None
            outputs.append((0, 0, 0))
            continue

        # start afresh in the release cycle, else take the edge
        if conversion is None:
            conversion = Conversion()
        else:
            conversion.edge(previous)
        outputs.append(conversion.read(cal_short))
        previous = row
    return outputs


def words(outputs):
    """(cycle, data, settled) of every cycle in which valid is high"""
    return [(cycle, data, settled) for cycle, (valid, data, settled) in enumerate(outputs) if valid]


def gain_db(values, amplitude, frequency, length, clock=CLOCK_HZ):
    """Gain of consecutive words of one length against the input sine, relative to DC

    amplitude is the sine's peak as a share of full scale, where the bits
    stand for +-1.
    """
    if amplitude <= 0:
        raise ValueError("the sine's amplitude must be positive")
    if not 0 < frequency < clock / (2 * length):
        raise ValueError(f"{frequency} Hz lies outside the words' band of {clock / (2 * length):g} Hz")
    if len(values) < 8:
        raise ValueError(f"{len(values)} words are too few for a sine fit")

    # fit offset, cosine and sine at the word rate
    phase = 2 * math.pi * frequency * length / clock * numpy.arange(len(values))
    basis = numpy.column_stack([numpy.ones(len(values)), numpy.cos(phase), numpy.sin(phase)])
    fit = numpy.linalg.lstsq(basis, numpy.asarray(values, dtype=float), rcond=None)[0]
    peak = math.hypot(fit[1], fit[2])
    if peak == 0:
        raise ValueError("the words hold no sine at that frequency")
    return 20 * math.log10(peak / (amplitude * full_scale(length)))
