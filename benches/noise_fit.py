#!/usr/bin/env python3
"""Noise parameters of an integrator from its OTA's .noise run"""

import argparse
import math
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import ktc  # noqa: E402
from spicedata import SpiceDataError, column, read_table, report, run_dir  # noqa: E402

CLOCK_HZ = 1.024e6
BAND_HZ = CLOCK_HZ / (2 * 128)
LOWEST_BIN_HZ = CLOCK_HZ / 2 ** 16

# The model plays the fit from its lowest bin up to half the clock, so the
# fit spans the simulated spectrum's lowest point to half the clock.
FIT_LOW_HZ = 1.0
FIT_HIGH_HZ = CLOCK_HZ / 2
FIT_MIN_POINTS = 20
FIT_ITERATIONS = 200
EXPONENT_RANGE = (0.3, 2.5)

CM_LIMIT_MV = 10.0

# phase 2's sampled noise, from half the clock to far beyond the loop's unity gain
SAMPLED_LOW_HZ = CLOCK_HZ / 2
SAMPLED_HIGH_HZ = 1e9


class NoiseError(SpiceDataError):
    pass


def density(table, name="inoise_spectrum"):
    """Frequencies and one-sided density (V^2/Hz) of a wrdata table, input-referred by default"""
    frequency = numpy.array(column(table, "frequency"), dtype=float)
    amplitude = numpy.array(column(table, name), dtype=float)
    if len(frequency) < 2:
        raise NoiseError("spectrum has fewer than two points")
    if not numpy.all(numpy.diff(frequency) > 0) or frequency[0] <= 0:
        raise NoiseError("frequencies are not positive and rising")
    if not numpy.all(amplitude > 0):
        raise NoiseError("spectrum has a point that is not positive")
    return frequency, amplitude ** 2


def power_law_integral(frequency, spectrum, low, high):
    """Integral of a density from low to high, a power law between points"""
    if not high > low:
        raise NoiseError(f"empty band {low:g} to {high:g} Hz")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"band {low:g} to {high:g} Hz outside the spectrum "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    log_f = numpy.log(frequency)
    log_s = numpy.log(spectrum)

    # clip the grid to the band, ends interpolated in log-log
    inside = (frequency > low) & (frequency < high)
    points_f = numpy.concatenate(([low], frequency[inside], [high]))
    points_s = numpy.exp(numpy.interp(numpy.log(points_f), log_f, log_s))

    total = 0.0
    for f0, f1, s0, s1 in zip(points_f[:-1], points_f[1:], points_s[:-1], points_s[1:]):
        ratio = f1 / f0
        slope = math.log(s1 / s0) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(ratio)
        else:
            total += s0 * f0 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return total


def model(frequency, white, flicker, exponent):
    return white + flicker / frequency ** exponent


def fit(frequency, spectrum, low=FIT_LOW_HZ, high=FIT_HIGH_HZ):
    """White, flicker at 1 Hz and exponent, by least squares in log density"""
    chosen = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f = frequency[chosen]
    target = numpy.log(spectrum[chosen])
    if len(f) < FIT_MIN_POINTS:
        raise NoiseError(f"{len(f)} points from {low:g} to {high:g} Hz, need {FIT_MIN_POINTS}")
    if f[-1] / f[0] < 100:
        raise NoiseError("fit range spans less than two decades")
    log_f = numpy.log(f)

    # start from the floor at the top and a 1/f slope at the bottom
    white = numpy.min(spectrum[chosen])
    flicker = max(spectrum[chosen][0] - white, 0.1 * white) * f[0]
    parameters = numpy.array([math.log(white), math.log(flicker), 1.0])

    def residual(values):
        pink = numpy.exp(values[1] - values[2] * log_f)
        total = numpy.exp(values[0]) + pink
        return numpy.log(total) - target, numpy.exp(values[0]) / total, pink / total

    # Levenberg-Marquardt on log white, log flicker and the exponent
    error, white_share, pink_share = residual(parameters)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(FIT_ITERATIONS):
        jacobian = numpy.column_stack((white_share, pink_share, -log_f * pink_share))
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        step = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal)), -gradient)
        trial = parameters + step
        trial_error, trial_white, trial_pink = residual(trial)
        trial_cost = float(trial_error @ trial_error)
        if trial_cost < cost:
            converged = cost - trial_cost < 1e-14 * max(cost, 1e-30) or numpy.max(numpy.abs(step)) < 1e-10
            parameters, error, white_share, pink_share, cost = trial, trial_error, trial_white, trial_pink, trial_cost
            damping = max(damping / 3, 1e-12)
            if converged:
                break
        else:
            damping *= 4
            if damping > 1e12:
                break
    else:
        raise NoiseError(f"fit did not settle in {FIT_ITERATIONS} iterations")

    exponent = float(parameters[2])
    if not EXPONENT_RANGE[0] < exponent < EXPONENT_RANGE[1]:
        raise NoiseError(f"flicker exponent {exponent:.3g} outside {EXPONENT_RANGE}")
    decibels = 10 / math.log(10) * error
    return {
        "white": math.exp(parameters[0]),
        "flicker": math.exp(parameters[1]),
        "exponent": exponent,
        "residual_db": float(numpy.sqrt(numpy.mean(decibels ** 2))),
        "residual_max_db": float(numpy.max(numpy.abs(decibels))),
    }


def read_figures(path):
    """name = value lines written by a deck's echo"""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise NoiseError(f"{path}:{number}: not a figure") from None
            if not equals or not math.isfinite(figures[name.strip()]):
                raise NoiseError(f"{path}:{number}: not a figure")
    return figures


def figure(figures, name):
    if name not in figures:
        raise NoiseError(f"figure {name} missing (have {', '.join(sorted(figures))})")
    return figures[name]


def trim_devices(netlist):
    """Names of the trim DAC's devices inside an extracted ota1, lower case

    The extracted devices keep no hierarchy, so a device belongs to the trim
    DAC when it touches one of its inner nets (xtrim_*), or when it is a
    vbp_dac-gated source into a cascode node (the fixed unit).
    """
    found = set()
    inside = False
    for line in netlist.splitlines():
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == "ota1"
            continue
        if fields[0] == ".ends":
            inside = False
            continue
        if not inside or not fields[0].startswith("x") or len(fields) < 6 or "fet" not in fields[5]:
            continue
        drain, gate, source = fields[1:4]
        if any(net.startswith("xtrim_") for net in fields[1:5]):
            found.add(fields[0])
        elif gate == "vbp_dac" and {drain, source} & {"dp", "dn"}:
            found.add(fields[0])
    return found


def summary_sources(parts, total_name="inoise_total"):
    """Total variance and each noise source's variance from ngspice's noise summary

    parts holds the summary's name = value lines, rms volts a source. The
    leaves are the sources, the other names are sums over a device.
    """
    entries = {}
    for line in parts.splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            entries[name.strip()] = float(value)
        except ValueError:
            raise NoiseError(f"noise summary line not a figure: {line.strip()}") from None
    if total_name not in entries:
        raise NoiseError(f"noise summary has no {total_name}")
    total = entries[total_name] ** 2
    if not total > 0:
        raise NoiseError("noise summary total is zero")

    source = re.compile(rf"^{total_name}[._](.+)$")
    names = [name for name in entries if source.match(name)]
    parents = set()
    for name in names:
        parents.update(name[:index] for index, char in enumerate(name) if char in "._")
    leaves = {source.match(name).group(1).lower(): entries[name] ** 2 for name in names if name not in parents}
    if not leaves:
        raise NoiseError("noise summary lists no source")
    summed = sum(leaves.values())
    if abs(summed / total - 1) > 0.01:
        raise NoiseError(f"sources add up to {summed:.4g} V^2, total is {total:.4g} V^2")
    return total, leaves


def shares(parts, extracted_trim=()):
    """Shares of the bias and of the trim DAC in the in-band input-referred variance"""
    total, leaves = summary_sources(parts)
    bias = trim = 0.0
    bias_sources = trim_sources = 0
    for name, variance in leaves.items():
        path = name.split(".")
        if "xbias" in path:
            bias += variance
            bias_sources += 1
        elif "xtrim" in path or len(path) > 2 and path[1] == "xdut" and path[2] in extracted_trim:
            trim += variance
            trim_sources += 1
    return {"bias": bias / total, "trim": trim / total, "total": total,
            "bias_sources": bias_sources, "trim_sources": trim_sources}


def sampled_variance(frequency, spectrum, parts):
    """Variance a cycle that phase 2 samples above half the clock, less the bench's switches

    The model plays the OTA's input-referred density up to half the clock, and
    the summing nodes follow the OTA's input there, so only the part above it
    is added. The switches' own noise is the kT/C that ktc1 and ktc2 carry.
    """
    if frequency[-1] < SAMPLED_HIGH_HZ * (1 - 1e-9):
        raise NoiseError(f"sampled spectrum ends at {frequency[-1]:g} Hz, below {SAMPLED_HIGH_HZ:g} Hz")
    integral = power_law_integral(frequency, spectrum, SAMPLED_LOW_HZ, SAMPLED_HIGH_HZ)
    total, leaves = summary_sources(parts, "onoise_total")
    switches = sum(variance for name, variance in leaves.items()
                   if any(part.startswith("xswitch") for part in name.split(".")[1:2]))
    if not switches > 0:
        raise NoiseError("the bench's phase-2 switches contribute no noise")
    return integral * (1 - switches / total), switches / total


def read_text(path):
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    with open(path) as handle:
        return handle.read()


def measure(folder, ota):
    table = read_table(os.path.join(folder, f"{ota}_noise.txt"))
    operating = read_figures(os.path.join(folder, f"{ota}_noise_op.txt"))
    parts = read_text(os.path.join(folder, f"{ota}_noise_parts.txt"))

    common_mode = figure(operating, "out_cm_mv")
    if abs(common_mode) > CM_LIMIT_MV:
        raise NoiseError(f"output common mode {common_mode:.2f} mV from vcm_out")
    temperature = figure(operating, "temp_c")

    # refer the second OTA to x1
    if ota == "ota1":
        prefix, referral = "noise1", 1.0
        sampling = {"ktc1": ktc.ktc1(temperature, 1e-12 * figure(operating, "cs1_pf"))}
    else:
        prefix = "noise2"
        cs2a = 1e-12 * figure(operating, "cs2a_pf")
        cs2b = 1e-12 * figure(operating, "cs2b_pf")
        referral = ((cs2a + cs2b) / cs2a) ** 2
        sampling = {"ktc2": ktc.ktc2(temperature, cs2a, cs2b)}

    frequency, spectrum = density(table)
    spectrum = referral * spectrum
    fitted = fit(frequency, spectrum)

    # the trim DAC sits in ota1 alone
    extracted_trim = set()
    if ota == "ota1":
        netlist_path = os.path.join(folder, "cells.spice")
        if os.path.isfile(netlist_path):
            with open(netlist_path) as handle:
                extracted_trim = trim_devices(handle.read())
    split = shares(parts, extracted_trim)

    # The bias reaches the differential output only through asymmetry, so
    # its sources must be listed but its share may be nearly zero.
    if not split["bias_sources"]:
        raise NoiseError("the noise summary lists no source in the bias")
    if ota == "ota1" and not (split["trim_sources"] and split["trim"] > 0):
        raise NoiseError("the trim DAC contributes no noise")

    # noise sampled through the closed loop in phase 2, referred like the rest
    sampled_frequency, sampled_spectrum = density(read_table(os.path.join(folder, f"{ota}_sampled.txt")),
                                                   "onoise_spectrum")
    sampled, switch_share = sampled_variance(sampled_frequency, sampled_spectrum,
                                             read_text(os.path.join(folder, f"{ota}_sampled_parts.txt")))

    figures = {
        f"{prefix}_white": fitted["white"],
        "sampled1" if ota == "ota1" else "sampled2": referral * sampled,
        "sampled_switch_share_pct": 100 * switch_share,
        f"{prefix}_flicker": fitted["flicker"],
        f"{prefix}_exponent": fitted["exponent"],
        "fit_residual_db": fitted["residual_db"],
        "fit_residual_max_db": fitted["residual_max_db"],
        "inband_v2": power_law_integral(frequency, spectrum, LOWEST_BIN_HZ, BAND_HZ),
        "inband_1hz_v2": power_law_integral(frequency, spectrum, 1.0, BAND_HZ),
        "bias_share_pct": 100 * split["bias"],
    }
    if ota == "ota1":
        figures["trimdac_share_pct"] = 100 * split["trim"]
    figures.update(sampling)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ota", choices=["ota1", "ota2"])
    parser.add_argument("--dir", default=None, help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    folder = options.dir or run_dir()
    print(f"fitting {options.ota}_noise.txt in {folder}")
    return report("noise_fit", lambda: measure(folder, options.ota))


if __name__ == "__main__":
    sys.exit(main())
