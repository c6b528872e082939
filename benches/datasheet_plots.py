"""Datasheet plots from a sign-off run"""

import argparse
import math
import os
import re
import sys
import tomllib

import numpy
from PIL import Image

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import decimation  # noqa: E402
import model_bench  # noqa: E402
import modulator_measure  # noqa: E402
import ota_measure  # noqa: E402
import spectrum  # noqa: E402
import spicedata  # noqa: E402
import waveform  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "girdlesigma.limits.toml")
IDEAL_PARAMETERS = os.path.join(ROOT, "tests", "cases", "model_ideal.txt")

FULL_SCALE_V = model_bench.LOOP["vref"]
BENCH_LEVEL_DBFS = 20 * numpy.log10(model_bench.AMPLITUDE_V / FULL_SCALE_V)
LEVELS_DBFS = [*range(-90, -5, 5), BENCH_LEVEL_DBFS, -4, -3, -2, -1, 0]
TEMPERATURES = (-40.0, 85.0)
LOOP_CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_ORDER = ("tt", "ss_cold", "ff_hot", "ss_cold_temp_85")
CORNER_COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red", "ss_cold_temp_85": "tab:purple"}
CORNER_LABELS = {"ss_cold_temp_85": "ss 85 C"}
DRAWN_CELLS = ("ota1", "ota2", "comparator")
TEMPERATURE_COLOURS = ("tab:blue", "tab:red")
STATE_CYCLES = 100

# the log prints figures to six digits, so a rerun of the same record agrees to this
LOGGED_SNDR_TOLERANCE_DB = 0.01

# about 800 by 500 pixels
FIGURE_SIZE = (8, 5)
DPI = 100


class PlotError(Exception):
    pass


# --- Bench folders ------------------------------------------------------------------

def need_folder(path):
    if not os.path.isdir(path):
        raise PlotError(f"{path}: no such folder")
    return path


def need_file(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    return path


def logged_figures(path):
    """The name = value lines of a bench log"""
    figures = {}
    with open(need_file(path)) as handle:
        for number, line in enumerate(handle, 1):
            match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise PlotError(f"{path} line {number}: {match.group(1)} is not a finite number")
            figures[match.group(1)] = value
    return figures


def logged(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path}: no {name} figure")
    return figures[name]


def drawn_netlist(folder):
    """Which drawn cells a bench folder's cells carry extracted; ota1 must be there, extracted or not"""
    path = need_file(os.path.join(folder, "cells.spice"))
    with open(path) as handle:
        text = handle.read()
    extracted = [cell for cell in DRAWN_CELLS if re.search(rf"^\* {cell}, extracted", text, re.MULTILINE)]
    if "ota1" not in extracted and not re.search(r"^\.subckt ota1 ", text, re.MULTILINE | re.IGNORECASE):
        raise PlotError(f"{path}: no ota1 subcircuit")
    if not extracted:
        return "ota1 schematic"
    names = extracted[0] if len(extracted) == 1 else ", ".join(extracted[:-1]) + " and " + extracted[-1]
    return f"{names} extracted"


def corner_key(corner):
    return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner)


def sndr_folders(spec, corner, temperatures):
    """The model_sndr folder of each temperature at one corner"""
    parent = need_folder(os.path.join(spec, "model_sndr"))
    found = {}
    for name in os.listdir(parent):
        match = re.fullmatch(rf"{re.escape(corner)}_temp_(-?[0-9]+(?:\.[0-9]+)?)", name)
        if match:
            found[float(match.group(1))] = os.path.join(parent, name)
    missing = [temperature for temperature in temperatures if temperature not in found]
    if missing:
        raise PlotError(f"{parent}: no folder of {corner} at {', '.join(f'{t:g}' for t in missing)} C "
                        f"(have {', '.join(sorted(os.listdir(parent))) or 'none'})")
    return [(temperature, need_folder(found[temperature])) for temperature in temperatures]


def last_record(path):
    """The bitstream of the last record in a model_run output, as +-1"""
    bits = spectrum.read_record(need_file(path))
    if len(bits) < model_bench.RECORD:
        raise PlotError(f"{path}: {len(bits)} cycles, need at least {model_bench.RECORD}")
    return bits[-model_bench.RECORD:]


def read_states(path):
    """Bit, x1 and x2 of each line of a model_run output"""
    bits = spectrum.read_record(need_file(path))
    if not len(bits):
        raise PlotError(f"{path}: empty record")
    states = numpy.loadtxt(path, ndmin=2)
    return (bits > 0).astype(int), states[:, 1], states[:, 2]


def limit(name, bound):
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == name and bound in row:
            return float(row[bound])
    raise PlotError(f"{LIMITS}: no {bound} for {name}")


# --- Figures ------------------------------------------------------------------------

def new_figure(rows=1, **options):
    figure, axes = pyplot.subplots(rows, 1, figsize=FIGURE_SIZE, sharex=True, **options)
    return figure, axes


def finish(figure, path, title, caption):
    """Title on top, source line at the foot, then write the PNG"""
    figure.suptitle(title, fontsize=11)
    figure.text(0.01, 0.01, caption, fontsize=7, color="dimgray", ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)

    # store 256 colours, which keeps a dense plot near a third of its full-colour size
    with Image.open(path) as image:
        palette = image.convert("RGB").quantize(colors=256)
    palette.save(path, optimize=True)
    print(f"wrote {path} ({os.path.getsize(path) / 1024:.0f} kB)", flush=True)


def netlists(folders):
    return " / ".join(sorted({drawn_netlist(folder) for folder in folders}))


# --- Spectrum -----------------------------------------------------------------------

def plot_spectrum(spec, path, run, corner="ss_cold", temperatures=TEMPERATURES):
    folders = sndr_folders(spec, corner, temperatures)
    figure, axes = new_figure()
    edge_hz = spectrum.band_bins(model_bench.RECORD) * spectrum.CLOCK_HZ / model_bench.RECORD
    axes.axvspan(spectrum.CLOCK_HZ / model_bench.RECORD, edge_hz, color="gold", alpha=0.15,
                 label=f"signal band, {edge_hz / 1e3:g} kHz")

    for index, (temperature, folder) in enumerate(folders):
        colour = TEMPERATURE_COLOURS[index] if index < len(TEMPERATURE_COLOURS) else f"C{index}"
        record = os.path.join(folder, "record_noise1.txt")
        print(f"reading {record}", flush=True)
        bits = last_record(record)
        figures = spectrum.measure(bits, model_bench.SIGNAL_BIN)
        log = os.path.join(folder, "command.log")
        signed_off = logged(logged_figures(log), "sndr_db", log)
        if abs(figures["sndr_db"] - signed_off) > LOGGED_SNDR_TOLERANCE_DB:
            raise PlotError(f"{record} gives {figures['sndr_db']:.3f} dB, its log {signed_off:.3f} dB")
        frequency, level = spectrum.spectrum_dbfs(bits)
        axes.semilogx(frequency[1:], level[1:], linewidth=0.4, color=colour, alpha=0.8,
                      label=f"{temperature:g} C, SNDR {figures['sndr_db']:.1f} dB")

    axes.axvline(edge_hz, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlim(frequency[1], frequency[-1])
    axes.set_ylim(-170, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS a bin)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    signal_hz = model_bench.SIGNAL_BIN * spectrum.CLOCK_HZ / model_bench.RECORD
    finish(figure, path, f"Output spectrum of the model at {corner}, "
           f"{BENCH_LEVEL_DBFS:.0f} dBFS at {signal_hz:.0f} Hz",
           f"Model with {corner} parameters from the transistor benches ({netlists(f for _, f in folders)}), "
           f"noise on (.noise estimate), seed {model_bench.SNDR_SEED}, {model_bench.RECORD} cycles, "
           f"Blackman-Harris window. {run}.")


# --- Decimator -----------------------------------------------------------------------

def folder_words(folder, name):
    """The words that the SNDR bench saved in a folder, the last RECORD cycles' worth"""
    path = need_file(os.path.join(folder, f"{name}_outputs.txt"))
    with open(path) as handle:
        cycles = sum(1 for _ in handle)
    outputs = decimation.read_outputs(path, cycles)
    return decimation.settled_words(outputs, model_bench.RECORD // decimation.RATIO[model_bench.DECIMATION_OSR])


def plot_decimator(spec, path, run, corner="ss_cold", temperatures=TEMPERATURES):
    folders = sndr_folders(spec, corner, temperatures)
    ratio = decimation.RATIO[model_bench.DECIMATION_OSR]
    word_rate = spectrum.CLOCK_HZ / ratio
    figure, (response_axes, spectrum_axes) = pyplot.subplots(2, 1, figsize=FIGURE_SIZE)

    # response from its equation, with the gains that the bench measured
    frequency = numpy.linspace(10.0, 3 * word_rate, 3000)
    level = [20 * math.log10(max(decimation.response(value, ratio), 1e-8)) for value in frequency]
    response_axes.plot(frequency / 1e3, level, linewidth=1, color="black", label=f"sinc3, R = {ratio}")
    log = os.path.join(folders[0][1], "command.log")
    figures = logged_figures(log)
    for label, signal_bin in model_bench.GAIN_BINS.items():
        hertz = signal_bin * spectrum.CLOCK_HZ / model_bench.RECORD
        response_axes.plot([hertz / 1e3], [logged(figures, f"decimator_gain_{label}_db", log)], marker="o",
                           color="tab:red", linestyle="none")
    response_axes.plot([], [], marker="o", color="tab:red", linestyle="none",
                       label=f"measured on the model's words, {corner} {folders[0][0]:g} C")
    response_axes.axvspan(0, word_rate / 2e3, color="gold", alpha=0.15, label="band of the words")
    response_axes.set_xlim(0, 3 * word_rate / 1e3)
    response_axes.set_ylim(-120, 5)
    response_axes.set_xlabel("frequency (kHz)")
    response_axes.set_ylabel("gain (dB)")
    response_axes.grid(True, linewidth=0.3)
    response_axes.legend(loc="upper right", fontsize=7)

    # spectrum of the words at each temperature
    for index, (temperature, folder) in enumerate(folders):
        colour = TEMPERATURE_COLOURS[index] if index < len(TEMPERATURE_COLOURS) else f"C{index}"
        words = folder_words(folder, "decimate_noise1")
        figures = decimation.measure(words, model_bench.SIGNAL_BIN, ratio)
        log = os.path.join(folder, "command.log")
        signed_off = logged(logged_figures(log), "decimated_sndr_db", log)
        if abs(figures["sndr_db"] - signed_off) > LOGGED_SNDR_TOLERANCE_DB:
            raise PlotError(f"{folder}: its words give {figures['sndr_db']:.3f} dB, its log {signed_off:.3f} dB")
        samples = numpy.asarray(words) / ratio ** 3
        full_scale = (spectrum.window(len(samples)).sum() / 2) ** 2
        power = 10 * numpy.log10(numpy.maximum(spectrum.power_spectrum(samples) / full_scale, 1e-30))
        bins = numpy.arange(len(power)) * word_rate / len(samples)
        spectrum_axes.plot(bins[1:] / 1e3, power[1:], linewidth=0.6, color=colour,
                           label=f"{temperature:g} C, SNDR {figures['sndr_db']:.1f} dB")
    spectrum_axes.set_xlim(0, word_rate / 2e3)
    spectrum_axes.set_ylim(-170, 5)
    spectrum_axes.set_xlabel("frequency (kHz)")
    spectrum_axes.set_ylabel("power (dBFS a bin)")
    spectrum_axes.grid(True, linewidth=0.3)
    spectrum_axes.legend(loc="lower left", fontsize=7)
    finish(figure, path, f"Decimator response, and the words of the model at {corner}",
           f"Words of the RTL decimator at R = {ratio} ({word_rate / 1e3:g} kHz) on the SNDR bench's record "
           f"({model_bench.RECORD} cycles, noise on, seed {model_bench.SNDR_SEED}, model parameters from "
           f"{netlists(f for _, f in folders)}), Blackman-Harris window. {run}.")


# --- SNDR against level -------------------------------------------------------------

def sndr_at_levels(model, parameters, levels, scratch, label):
    """SNDR of the model at each input level, with the SNDR bench's record, bin and seed"""
    os.makedirs(scratch, exist_ok=True)
    record = os.path.join(scratch, "sndr_level_record.txt")
    figures = []
    for level in levels:
        amplitude = FULL_SCALE_V * 10 ** (level / 20)
        model_bench.sndr_record(model, parameters, amplitude, 1, record, f"model_run, {label}, {level:.2f} dBFS")
        figures.append(spectrum.sndr_db(last_record(record), model_bench.SIGNAL_BIN))
    os.remove(record)
    return figures


def plot_sndr_level(spec, path, run, model, scratch, corner="ss_cold", temperatures=TEMPERATURES,
                    levels=LEVELS_DBFS):
    folders = sndr_folders(spec, corner, temperatures)
    least = limit("sndr", "min")
    figure, axes = new_figure()

    for index, (temperature, folder) in enumerate(folders):
        colour = TEMPERATURE_COLOURS[index] if index < len(TEMPERATURE_COLOURS) else f"C{index}"
        parameters = need_file(os.path.join(folder, "model.params"))
        figures = sndr_at_levels(model, parameters, levels, scratch, f"{corner} {temperature:g} C")

        # the bench's own level must give the bench's figure, or the model is not the one signed off
        for level, value in zip(levels, figures):
            if abs(level - BENCH_LEVEL_DBFS) < 1e-9:
                log = os.path.join(folder, "command.log")
                signed_off = logged(logged_figures(log), "sndr_db", log)
                if abs(value - signed_off) > LOGGED_SNDR_TOLERANCE_DB:
                    raise PlotError(f"the model gives {value:.3f} dB at {level:.2f} dBFS, "
                                    f"{log} {signed_off:.3f} dB")
        peak = int(numpy.argmax(figures))
        axes.plot(levels, figures, marker="o", markersize=3, linewidth=1, color=colour,
                  label=f"{temperature:g} C, peak {figures[peak]:.1f} dB at {levels[peak]:.0f} dBFS")

    axes.plot([BENCH_LEVEL_DBFS], [least], marker="v", color="black", linestyle="none",
              label=f"least SNDR at {BENCH_LEVEL_DBFS:.0f} dBFS, {least:g} dB")
    axes.axhline(0, color="gray", linewidth=0.6)
    axes.set_xlabel(f"input level (dBFS, 0 dBFS is a {FULL_SCALE_V:g} V amplitude)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_xlim(min(levels) - 2, max(levels) + 2)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    signal_hz = model_bench.SIGNAL_BIN * spectrum.CLOCK_HZ / model_bench.RECORD
    finish(figure, path, f"SNDR of the model against input level at {corner}",
           f"Model with {corner} parameters from the transistor benches ({netlists(f for _, f in folders)}), "
           f"noise on (.noise estimate), seed {model_bench.SNDR_SEED}, {signal_hz:.0f} Hz sine, "
           f"{model_bench.RECORD} cycles in a 4 kHz band. {run}.")


# --- Offset calibration -------------------------------------------------------------

def offset_samples(spec):
    """Signed offsets before and after calibration of each sample, by corner"""
    parent = need_folder(os.path.join(spec, "model_offset"))
    corners, supplies, folders = {}, set(), []
    for name in sorted(os.listdir(parent)):
        match = re.fullmatch(r"(.+)_vdd_([0-9.]+)_sample_([0-9]+)", name)
        if not match:
            raise PlotError(f"{parent}/{name}: not a sample folder (corner_vdd_V_sample_N)")
        folder = os.path.join(parent, name)
        log = os.path.join(folder, "command.log")
        figures = logged_figures(log)
        corners.setdefault(match.group(1), []).append(
            (int(match.group(3)), logged(figures, "offset_before_signed_mv", log),
             logged(figures, "offset_after_signed_mv", log)))
        supplies.add(match.group(2))
        folders.append(folder)
    if not corners:
        raise PlotError(f"{parent}: no sample folders")
    for samples in corners.values():
        samples.sort()
    return corners, sorted(supplies), folders


def plot_offset(spec, path, run):
    corners, supplies, folders = offset_samples(spec)
    largest = limit("offset_after_calibration", "max")
    figure, axes = new_figure()
    ordered = sorted(corners, key=corner_key)

    for index, corner in enumerate(ordered):
        samples = corners[corner]
        print(f"{corner}: {len(samples)} samples", flush=True)
        shift = 0.25 * (index - (len(ordered) - 1) / 2)
        number = numpy.array([sample for sample, _, _ in samples]) + shift
        before = numpy.array([value for _, value, _ in samples])
        after = numpy.array([value for _, _, value in samples])
        colour = CORNER_COLOURS.get(corner, f"C{index}")
        axes.vlines(number, before, after, color=colour, linewidth=0.5, alpha=0.6)
        axes.plot(number, before, linestyle="none", marker="o", markersize=4, markerfacecolor="none",
                  color=colour, label=f"{CORNER_LABELS.get(corner, corner)}, before (trim 16)")
        axes.plot(number, after, linestyle="none", marker="o", markersize=4, color=colour,
                  label=f"{CORNER_LABELS.get(corner, corner)}, after")

    for sign in (1, -1):
        axes.axhline(sign * largest, color="black", linestyle="--", linewidth=0.8,
                     label=f"limit after calibration, \u00b1{largest:g} mV" if sign > 0 else None)
    axes.axhline(0, color="gray", linewidth=0.5)
    axes.xaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("input-referred offset (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=min(len(ordered) + 1, 4), loc="upper center",
                bbox_to_anchor=(0.5, -0.13))
    finish(figure, path, f"Offset before and after calibration at "
           f"{', '.join(CORNER_LABELS.get(corner, corner) for corner in ordered)}, "
           f"{' and '.join(supplies)} V",
           f"Calibration logic on the model, seeded with each sample's front-end offset and trim steps "
           f"from the transistor benches ({netlists(folders)}). {run}.")


# --- Integrator states --------------------------------------------------------------

def agreement_folder(spec, corner=None):
    parent = need_folder(os.path.join(spec, "agreement"))
    if corner is None:
        corner = "ss_cold" if os.path.isdir(os.path.join(parent, "ss_cold")) else "tt"
    return corner, need_folder(os.path.join(parent, corner))


def sample_states(table, lines):
    """Differential x1 and x2 at the rising clock edge of each given model line

    Model line i is cycle i after reset, the cycle whose rising edge is
    number RESET_CYCLES + i on the transistors.
    """
    time = spicedata.column(table, "time")
    supply = max(spicedata.column(table, "v(vdd)"))
    edges = waveform.crossings(time, spicedata.column(table, "v(clk)"), supply / 2)
    needed = modulator_measure.RESET_CYCLES + max(lines) + 1
    if len(edges) < needed:
        raise PlotError(f"{len(edges)} rising clock edges, need {needed}")
    first = [p - n for p, n in zip(spicedata.column(table, "v(xdut.x1p)"), spicedata.column(table, "v(xdut.x1n)"))]
    second = [p - n for p, n in zip(spicedata.column(table, "v(xdut.x2p)"), spicedata.column(table, "v(xdut.x2n)"))]
    instants = [edges[modulator_measure.RESET_CYCLES + line] for line in lines]
    return (numpy.array([waveform.value_at(time, first, instant) for instant in instants]),
            numpy.array([waveform.value_at(time, second, instant) for instant in instants]))


def plot_states(spec, path, run, model, scratch, corner=None, cycles=STATE_CYCLES):
    corner, folder = agreement_folder(spec, corner)
    source = os.path.join(folder, "modulator", "modulator.txt")
    print(f"reading {source}", flush=True)
    table = spicedata.read_table(need_file(source))
    vin = FULL_SCALE_V * spicedata.column(table, "v(fs)")[-1]

    discarded = modulator_measure.DISCARDED_CYCLES
    if not 0 < cycles <= modulator_measure.COUNTED_CYCLES:
        raise PlotError(f"{cycles} cycles, the counted window has {modulator_measure.COUNTED_CYCLES}")
    lines = list(range(discarded, discarded + cycles))
    transistor_x1, transistor_x2 = sample_states(table, lines)
    supply = max(spicedata.column(table, "v(vdd)"))
    transistor_bits, _ = modulator_measure.bitstream(spicedata.column(table, "time"),
                                                     spicedata.column(table, "v(clk)"),
                                                     spicedata.column(table, "v(bs)"), supply)

    record = os.path.join(folder, "model_record.txt")
    print(f"reading {record}", flush=True)
    model_bits, model_x1, model_x2 = read_states(record)

    os.makedirs(scratch, exist_ok=True)
    ideal_record = os.path.join(scratch, "ideal_record.txt")
    model_bench.run_model(model, [f"+params={IDEAL_PARAMETERS}", "+noise=0",
                                  f"+reset_cycles={modulator_measure.RESET_CYCLES}",
                                  f"+cycles={discarded + modulator_measure.COUNTED_CYCLES}",
                                  f"+vin={vin:.9g}", "+trim=16", f"+out={ideal_record}"],
                          f"model_run, ideal loop at {vin:g} V")
    _, ideal_x1, ideal_x2 = read_states(ideal_record)
    for name, length in (("model record", len(model_x1)), ("ideal record", len(ideal_x1))):
        if length < lines[-1] + 1:
            raise PlotError(f"{name} holds {length} cycles, need {lines[-1] + 1}")

    differing = [cycle for cycle in range(cycles) if transistor_bits[cycle] != model_bits[discarded + cycle]]
    print(f"bits differing in the first {cycles} counted cycles: {len(differing)}", flush=True)

    figure, (top, bottom) = new_figure(2)
    cycle = numpy.arange(cycles)
    for axes, transistor, corner_model, ideal, name in (
            (top, transistor_x1, model_x1, ideal_x1, "x1"), (bottom, transistor_x2, model_x2, ideal_x2, "x2")):
        window = slice(discarded, discarded + cycles)
        axes.plot(cycle, ideal[window], color="tab:gray", linewidth=3, alpha=0.4,
                  label="ideal loop (model)")
        axes.plot(cycle, corner_model[window], color="tab:orange", linewidth=0.8, marker="x", markersize=3,
                  label=f"model, {corner} parameters")
        axes.plot(cycle, transistor, color="black", linewidth=0, marker="o", markersize=3,
                  markerfacecolor="none", label="transistors")
        if differing:
            axes.axvline(differing[0], color="tab:red", linestyle=":", linewidth=0.9,
                         label=f"first bit that differs, cycle {differing[0]}" if axes is top else None)
        axes.set_ylabel(f"{name} (V, differential)")
        axes.grid(True, linewidth=0.3)
    top.legend(fontsize=7, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=4, frameon=False)
    bottom.set_xlabel(f"cycle of the counted window (cycle {modulator_measure.RESET_CYCLES + discarded} "
                      f"after the first clock edge)")
    finish(figure, path, f"Integrator outputs at {corner}, DC input {vin:g} V, trim 16",
           f"Transistors ({drawn_netlist(folder)}, other blocks schematic) read at each rising clock edge, "
           f"model with {corner} parameters and noise off, ideal loop. "
           f"{len(differing)} of {cycles} bits differ from the model. {run}.")


# --- Loop gain ----------------------------------------------------------------------

def plot_loop(spec, path, run, corners=LOOP_CORNERS):
    parent = need_folder(os.path.join(spec, "ota1_loop"))
    figure, (magnitude, phase) = new_figure(2)
    folders = []

    for corner in corners:
        folder = need_folder(os.path.join(parent, corner))
        folders.append(folder)
        print(f"reading {folder}", flush=True)
        ota_measure.measure_loop("ota1", folder)
        voltages = spicedata.read_table(os.path.join(folder, "ota1_loop_v.txt"))
        currents = spicedata.read_table(os.path.join(folder, "ota1_loop_i.txt"))
        frequency = numpy.array([value.real for value in spicedata.column(voltages, "frequency")])
        colour = CORNER_COLOURS.get(corner, None)
        for index, (gain, margin, unity) in enumerate(ota_measure.phase_loops(voltages, currents), start=1):
            gain = numpy.array(gain)
            style = "-" if index == 1 else "--"
            magnitude.semilogx(frequency, 20 * numpy.log10(numpy.abs(gain)), style, color=colour, linewidth=1,
                               label=f"{corner}, phase {index}: {unity / 1e6:.1f} MHz, {margin:.1f} deg")
            phase.semilogx(frequency, numpy.degrees(numpy.unwrap(numpy.angle(gain))), style, color=colour,
                           linewidth=1)
            magnitude.plot([unity], [0], marker="o", markersize=4, color=colour)
            phase.plot([unity], [margin - 180], marker="o", markersize=4, color=colour)

    magnitude.axhline(0, color="gray", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.grid(True, which="both", linewidth=0.3)
    magnitude.legend(fontsize=7, loc="lower left", title="unity-gain frequency, phase margin",
                     title_fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", linewidth=0.3)
    finish(figure, path, "Loop gain of ota1 in both phases' feedback networks",
           f"Transistors ({netlists(folders)}) with its CMFB, at {', '.join(corners)}. {run}.")


# --- Command line -------------------------------------------------------------------

PLOTS = ("spectrum", "sndr-level", "offset", "states", "loop", "decimator")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=PLOTS)
    parser.add_argument("png")
    parser.add_argument("--spec", required=True, help="the sign-off run's spec folder")
    parser.add_argument("--run", required=True, help="the run named in the plot's source line")
    parser.add_argument("--model", default=model_bench.MODEL_RUN, help="model_run build")
    parser.add_argument("--scratch", default=os.path.join("build", "datasheet_plots"),
                        help="folder for the model's records")
    parser.add_argument("--corner", help="agreement corner of the states plot (ss_cold, else tt)")
    options = parser.parse_args(argv)

    print(f"{options.plot}: from {options.spec}", flush=True)
    try:
        need_folder(options.spec)
        if options.plot == "spectrum":
            plot_spectrum(options.spec, options.png, options.run)
        elif options.plot == "sndr-level":
            plot_sndr_level(options.spec, options.png, options.run, options.model, options.scratch)
        elif options.plot == "offset":
            plot_offset(options.spec, options.png, options.run)
        elif options.plot == "states":
            plot_states(options.spec, options.png, options.run, options.model, options.scratch,
                        corner=options.corner)
        elif options.plot == "decimator":
            plot_decimator(options.spec, options.png, options.run)
        else:
            plot_loop(options.spec, options.png, options.run)
    except (PlotError, spicedata.SpiceDataError, spectrum.SpectrumError, model_bench.ModelError,
            decimation.DecimationError, OSError, ValueError) as error:
        print(f"datasheet_plots {options.plot}: no plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
