"""Words of the RTL decimator and their spectrum"""

import math
import os
import re
import subprocess

import numpy

import spectrum

# R of each osr code
RATIO = {0: 64, 1: 128, 2: 256, 3: 128}
RESET_CYCLES = 4
DRIVER_TIMEOUT_S = 300


class DecimationError(Exception):
    pass


def steps(count, initial, changes=None):
    """A level for each cycle, from an initial value and {cycle: new value}"""
    levels = []
    value = initial
    changes = changes or {}
    for cycle in range(count):
        value = changes.get(cycle, value)
        levels.append(value)
    return levels


def stimulus(bits, osr=1, cal_short=0, lp=0, reset=()):
    """Driver rows (rst_n, cal_short, lp, osr, bs), one a cycle

    Cycles count from the release, and the rows start with RESET_CYCLES in
    reset. osr, cal_short and lp are levels or {cycle: value} steps from
    their value at the release, and reset lists further cycles with rst_n low.
    """
    count = len(bits)
    for bit in bits:
        if bit not in (0, 1):
            raise DecimationError(f"a bit of the stream is {bit!r}, not 0 or 1")
    columns = []
    for level in (cal_short, lp, osr):
        if isinstance(level, dict):
            columns.append(steps(count, level.get(0, 0), level))
        else:
            columns.append([level] * count)
    low = set(reset)
    rows = [(0, columns[0][0], columns[1][0], columns[2][0], 0)] * RESET_CYCLES
    for cycle in range(count):
        rows.append((0 if cycle in low else 1, columns[0][cycle], columns[1][cycle], columns[2][cycle], bits[cycle]))
    return rows


def driver_cycles(output):
    """Cycles that the driver reports on finishing, from its line 'decimate: N cycles'"""
    found = re.findall(r"^decimate: (\d+) cycles$", output, re.M)
    if len(found) != 1:
        raise DecimationError("the driver did not print one line 'decimate: N cycles'")
    return int(found[0])


def read_outputs(path, cycles):
    """The driver's lines 'valid data settled', exactly one a cycle"""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DecimationError(f"cannot read {path}: {error.strerror}")
    if len(lines) != cycles:
        raise DecimationError(f"{path} holds {len(lines)} lines, expected {cycles}")
    outputs = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 3 or not all(re.fullmatch(r"-?\d+", field) for field in fields):
            raise DecimationError(f"{path} line {number}: expected 'valid data settled', found {line!r}")
        valid, data, settled = (int(field) for field in fields)
        if valid not in (0, 1) or settled not in (0, 1):
            raise DecimationError(f"{path} line {number}: valid and settled must be 0 or 1, found {line!r}")
        if not -(1 << 25) <= data < (1 << 25):
            raise DecimationError(f"{path} line {number}: data {data} lies outside 26 bits")
        outputs.append((valid, data, settled))
    return outputs


def run(binary, rows, folder, name):
    """Run the decimator's driver on stimulus rows and return its per-cycle outputs"""
    if not os.access(binary, os.X_OK):
        raise DecimationError(f"{binary} is not built")
    cycles = len(rows)
    stimulus_path = os.path.join(folder, f"{name}_stimulus.txt")
    outputs_path = os.path.join(folder, f"{name}_outputs.txt")
    with open(stimulus_path, "w") as handle:
        handle.writelines(" ".join(str(value) for value in row) + "\n" for row in rows)
    if os.path.exists(outputs_path):
        os.remove(outputs_path)
    try:
        result = subprocess.run([binary, f"+in={stimulus_path}", f"+out={outputs_path}"],
                                capture_output=True, text=True, timeout=DRIVER_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise DecimationError(f"the decimator ran past {DRIVER_TIMEOUT_S} s on {name}") from None
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout[-2000:] + result.stderr[-2000:])
        raise DecimationError(f"the decimator stopped with exit {result.returncode} on {name}")
    ran = driver_cycles(result.stdout)
    if ran != cycles:
        raise DecimationError(f"{name}: the driver ran {ran} cycles of {cycles}")
    return read_outputs(outputs_path, cycles)


def settled_words(outputs, count):
    """The last count words of a run, each of which must be flagged settled"""
    words = [(data, settled) for valid, data, settled in outputs if valid]
    if len(words) < count:
        raise DecimationError(f"{len(words)} words, need {count}")
    last = words[-count:]
    unsettled = sum(1 for _, settled in last if not settled)
    if unsettled:
        raise DecimationError(f"{unsettled} of the last {count} words are not flagged settled")
    return numpy.array([data for data, _ in last], dtype=float)


def response(frequency, ratio, clock=spectrum.CLOCK_HZ):
    """Magnitude of the sinc3 response at a frequency, 1 at DC"""
    phase = math.pi * frequency / clock
    if phase == 0:
        return 1.0
    return abs(math.sin(ratio * phase) / (ratio * math.sin(phase))) ** 3


def signal_power(samples, signal_bin):
    power = spectrum.power_spectrum(samples)
    return power[signal_bin - spectrum.SIGNAL_SPREAD:signal_bin + spectrum.SIGNAL_SPREAD + 1].sum()


def check_words(words, signal_bin):
    length = len(words)
    if length < 64 or length & (length - 1):
        raise DecimationError(f"{length} words, need a power of two of at least 64")
    if not spectrum.DC_BINS + spectrum.SIGNAL_SPREAD <= signal_bin <= length // 2 - spectrum.SIGNAL_SPREAD:
        raise DecimationError(f"bin {signal_bin} and its neighbours must lie between DC and half the word rate")


def measure(words, signal_bin, ratio, corrected=False):
    """SNDR of words over the whole band to half the word rate, full scale being R^3

    corrected divides every bin by the filter's droop first, as a corrector
    after the decimator would.
    """
    samples = numpy.asarray(words, dtype=float) / ratio ** 3
    check_words(samples, signal_bin)
    power = spectrum.power_spectrum(samples)
    if corrected:
        word_rate = spectrum.CLOCK_HZ / ratio
        droop = numpy.array([response(index * word_rate / len(samples), ratio) for index in range(len(power))])
        power = power / droop ** 2
    signal = slice(signal_bin - spectrum.SIGNAL_SPREAD, signal_bin + spectrum.SIGNAL_SPREAD + 1)
    band = numpy.zeros(len(power), dtype=bool)
    band[spectrum.DC_BINS:] = True
    band[signal] = False
    if power[signal].sum() <= 0 or power[band].sum() <= 0:
        raise DecimationError("no signal or no noise in the words")
    return {
        "sndr_db": 10 * math.log10(power[signal].sum() / power[band].sum()),
        "signal_dbfs": 10 * math.log10(power[signal].sum() / spectrum.full_scale_power(len(samples))),
    }


def gain_db(words, bits, signal_bin, ratio):
    """Filter gain at a sine's frequency: its amplitude in the words against the bitstream's"""
    samples = numpy.asarray(words, dtype=float) / ratio ** 3
    stream = numpy.asarray(bits, dtype=float)
    check_words(samples, signal_bin)
    if len(stream) != len(samples) * ratio:
        raise DecimationError(f"{len(stream)} bits do not span {len(samples)} words of {ratio}")
    word_amplitude = signal_power(samples, signal_bin) / spectrum.full_scale_power(len(samples))
    bit_amplitude = signal_power(stream, signal_bin) / spectrum.full_scale_power(len(stream))
    if word_amplitude <= 0 or bit_amplitude <= 0:
        raise DecimationError("no sine in the words or the bits")
    return 10 * math.log10(word_amplitude / bit_amplitude)
