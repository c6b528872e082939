"""Model benches: block decks at the corner, then the real-number model"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import command_bench  # noqa: E402
import comparator_offset_measure  # noqa: E402
import decimation  # noqa: E402
import frontend_offset_measure  # noqa: E402
import modulator_measure  # noqa: E402
import noise_fit  # noqa: E402
import ota_measure  # noqa: E402
import settling_measure  # noqa: E402
import spectrum  # noqa: E402
import spicedata  # noqa: E402

ROOT = os.getcwd()
MODEL_RUN = os.path.join(ROOT, "build", "model", "model_run")
CALIBRATE = os.path.join(ROOT, "build", "model", "calibrate")
DECIMATE = os.path.join(ROOT, "build", "model", "decimate")

# loop coefficients, whole numbers of unit capacitors, and the bench reference;
# where the settling bench runs, its b1, c2 and a2 replace these
LOOP = {"vref": 0.8, "b1": 0.2, "c2": 0.625, "a2": 0.25, "clock": 1.024e6}

# SNDR record: a -6 dBFS sine on bin 67 of 2^16 (1046.9 Hz), after settling cycles
RECORD = 1 << 16
SIGNAL_BIN = 67
AMPLITUDE_V = 0.4
SETTLE_CYCLES = 1024
SNDR_SEED = 1

# the record's words at R = 128, and sines on exactly 1 and 3 kHz for the filter's gain
DECIMATION_OSR = 1
GAIN_BINS = {"1k": 64, "3k": 192}

# the modulator bench's window: 16 cycles in reset, 32 discarded, 256 counted
RESET_CYCLES = modulator_measure.RESET_CYCLES
DISCARDED = modulator_measure.DISCARDED_CYCLES
COUNTED = modulator_measure.COUNTED_CYCLES
HALF_SCALE_V = 0.4

# a calibration ends 20,896 cycles after reset
CALIBRATION_CYCLES = 20896

MODEL_TIMEOUT_S = 600


class ModelError(Exception):
    pass


# --- Block decks ------------------------------------------------------------------

def run_deck(env, deck, name, control=None, params=None):
    text = command_bench.compose(deck, ROOT, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                 control=control, params=params)
    return command_bench.simulate(text, name, env["SIGNOFF_DIR"])


# the offset deck's first nanosecond, for this sample's bias levels
BIAS_CONTROL = """.control
save v(vcm_out) v(vcm_in) v(vb_cm)
tran 0.1n 1n
let vcm_out_v = v(vcm_out)[0]
let vcm_in_v = v(vcm_in)[0]
let vb_cm_v = v(vb_cm)[0]
echo "vcm_out = $&vcm_out_v" > bias_levels.txt
echo "vcm_in = $&vcm_in_v" >> bias_levels.txt
echo "vb_cm = $&vb_cm_v" >> bias_levels.txt
.endc"""


def converting_point(env):
    """Initial conditions of the offset bench at the converting operating point

    While converting, the summing nodes sit near vcm_in and the cmfb node
    where ota1 holds its outputs near vcm_out. The refresh capacitors balance
    their charge when the output common mode stands as far from vcm_out as
    the cmfb node stands from vb_cm, so that is where the outputs start. A
    mismatch sample's draws follow the order of the devices in a deck, so the
    bias levels come from the offset deck itself and only the cmfb node's
    distance from vb_cm from the OTAs' own deck.
    """
    folder = run_deck(env, "benches/converting_op.sp", "converting_op")
    figures = noise_fit.read_figures(os.path.join(folder, "converting_op.txt"))
    common_mode = noise_fit.figure(figures, "out1_cm_mv")
    if abs(common_mode) > noise_fit.CM_LIMIT_MV:
        raise ModelError(f"converting_op: out1_cm_mv = {common_mode:.3g}, the servo did not hold vcm_out")

    folder = run_deck(env, "benches/frontend_offset.sp", "bias_levels", control=BIAS_CONTROL)
    levels = noise_fit.read_figures(os.path.join(folder, "bias_levels.txt"))
    vcm_out, vb_cm = noise_fit.figure(levels, "vcm_out"), noise_fit.figure(levels, "vb_cm")
    shift = noise_fit.figure(figures, "cmfb1") - noise_fit.figure(figures, "vb_cm")
    return {"summing_ic": noise_fit.figure(levels, "vcm_in"), "cmfb1_ic": vb_cm + shift, "out1_ic": vcm_out + shift}


def front_end(env):
    """Input-referred offset at code 16 and the signed summing-node move of each trim bit"""
    folder = run_deck(env, "benches/frontend_offset.sp", "frontend_offset", params=converting_point(env))
    table = spicedata.read_table(os.path.join(folder, "frontend_offset.txt"))
    figures, offset, bits = frontend_offset_measure.measure_with_bits(table)
    parameters = {"offset1": offset}
    parameters.update({f"trim_bit{bit}": move for bit, move in enumerate(bits)})
    return parameters, figures


def comparator(env):
    """Offset and hysteresis at x2"""
    folder = run_deck(env, "benches/comparator_offset.sp", "comparator_offset")
    table = spicedata.read_table(os.path.join(folder, "comparator_offset.txt"))
    figures = comparator_offset_measure.model_figures(table)
    return {"offset_cmp": figures["offset_cmp"], "hysteresis": figures["hysteresis"]}


def gains(env):
    parameters = {}
    for ota, trim, name in (("ota1", True, "gain1"), ("ota2", False, "gain2")):
        folder = run_deck(env, f"benches/{ota}_gain.sp", f"{ota}_gain")
        figures = ota_measure.measure_gain(ota, folder, trim)
        parameters[name] = 10 ** (figures["gain_min_db"] / 20)
    return parameters


def noise(env):
    """White and flicker densities of both OTAs and the sampling kT/C, from .noise"""
    parameters = {}
    for ota in ("ota1", "ota2"):
        folder = run_deck(env, f"benches/{ota}_noise.sp", f"{ota}_noise")
        os.symlink(env["SIGNOFF_NETLIST"], os.path.join(folder, "cells.spice"))
        figures = noise_fit.measure(folder, ota)
        prefix = "noise1" if ota == "ota1" else "noise2"
        stage = "1" if ota == "ota1" else "2"
        for name in (f"{prefix}_white", f"{prefix}_flicker", f"{prefix}_exponent", f"ktc{stage}", f"sampled{stage}"):
            parameters[name] = figures[name]
    return parameters


# the settling bench's first run alone: the step in a normal phase 2
SETTLING_CONTROL = """.control
save v(step) v(p2e) v(x1p) v(x1n) v(x2p) v(x2n)
set wr_singlescale
set wr_vecnames
tran 10n 21.5u
wrdata settling_fast.txt v(step) v(p2e) v(x1p) v(x1n) v(x2p) v(x2n)
rusage time
.endc"""


def settling(env):
    """Phase-2 dynamics of both integrators, and the loop coefficients as the switches give them"""
    folder = run_deck(env, "benches/settling.sp", "settling", control=SETTLING_CONTROL)
    table = spicedata.read_table(os.path.join(folder, "settling_fast.txt"))
    figures = settling_measure.dynamics(table)
    figures.update(settling_measure.levels(table))
    return figures


# --- The model ----------------------------------------------------------------------

def write_parameters(parameters, path, source):
    with open(path, "w") as handle:
        handle.write(f"# girdlesigma model parameters at {os.environ.get('SIGNOFF_CORNER', '?')}, "
                     f"{source}\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")


def run_model(binary, arguments, label):
    """Run a Verilator build of the model and return its name = value lines"""
    if not os.access(binary, os.X_OK):
        raise ModelError(f"{binary} is not built (make model)")
    print(f"running {label}", flush=True)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run([binary] + arguments, capture_output=True, text=True,
                                timeout=MODEL_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{label} ran past {MODEL_TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise ModelError(f"{label} failed: {(result.stderr or result.stdout).strip()[-400:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["seconds"] = (finished.ru_utime - started.ru_utime) + (finished.ru_stime - started.ru_stime)
    return figures


NOISE_NAMES = ("noise1_white", "noise1_flicker", "noise1_exponent",
               "noise2_white", "noise2_flicker", "noise2_exponent", "ktc1", "ktc2", "sampled1", "sampled2")


def noise_parameters(figures=None):
    """The model's noise generators from the .noise figures, or silent without them"""
    if figures is None:
        parameters = {name: 0.0 for name in NOISE_NAMES}
        parameters["noise1_exponent"] = parameters["noise2_exponent"] = 1.0
    else:
        parameters = {name: figures[name] for name in NOISE_NAMES}
    parameters["noise_floor_hz"] = LOOP["clock"] / RECORD
    return parameters


def model_parameters(env, with_noise=True):
    parameters = dict(LOOP)
    offsets, front_figures = front_end(env)
    parameters.update(offsets)
    parameters.update(comparator(env))
    parameters.update(gains(env))
    parameters.update(settling(env))
    parameters["offset2"] = 0.0
    figures = noise(env) if with_noise else {}
    parameters.update(noise_parameters(figures if with_noise else None))
    figures["x1_cm_error_mv"] = front_figures["x1_cm_error_mv"]
    return parameters, figures


def sndr_record(binary, parameters, amplitude, noise_on, out, label, signal_bin=SIGNAL_BIN):
    """One SNDR record of the model: the sine on a bin, SIGNAL_BIN unless given, after SETTLE_CYCLES, seed SNDR_SEED"""
    return run_model(binary, [f"+params={parameters}", f"+seed={SNDR_SEED}", f"+noise={noise_on}",
                              f"+cycles={SETTLE_CYCLES + RECORD}", f"+amplitude={amplitude:.9g}",
                              f"+bin={signal_bin}", f"+record={RECORD}", f"+out={out}"], label)


# --- Benches -------------------------------------------------------------------------

def bench_sndr(env):
    parameters, noise_figures = model_parameters(env)
    path = os.path.join(env["SIGNOFF_DIR"], "model.params")
    write_parameters(parameters, path, "noise as a .noise estimate")

    figures = {}
    for noise_on, name in ((1, "sndr_db"), (0, "sndr_quiet_db")):
        record = os.path.join(env["SIGNOFF_DIR"], f"record_noise{noise_on}.txt")
        result = sndr_record(MODEL_RUN, path, AMPLITUDE_V, noise_on, record,
                             f"model_run, noise {'on' if noise_on else 'off'}")
        bits = spectrum.read_record(record)[-RECORD:]
        figures[name] = spectrum.sndr_db(bits, SIGNAL_BIN)
        if noise_on:
            figures["model_seconds"] = result["seconds"]
            spectrum.plot_spectrum(bits, SIGNAL_BIN, os.path.join(env["SIGNOFF_DIR"], "spectrum.png"),
                                   f"model at {os.environ.get('SIGNOFF_CORNER', '?')}, "
                                   f"{os.environ.get('SIGNOFF_TEMP', '?')} C")

        # the same record through the RTL decimator
        words = decimated_words(record, env["SIGNOFF_DIR"], f"decimate_noise{noise_on}")
        ratio = decimation.RATIO[DECIMATION_OSR]
        prefix = "decimated_sndr" if noise_on else "decimated_sndr_quiet"
        figures[f"{prefix}_db"] = decimation.measure(words, SIGNAL_BIN, ratio)["sndr_db"]
        figures[f"{prefix}_corrected_db"] = decimation.measure(words, SIGNAL_BIN, ratio, corrected=True)["sndr_db"]
    figures.update(decimator_gains(path, env["SIGNOFF_DIR"]))
    figures.update(inband_parts(parameters))
    figures["x1_cm_error_mv"] = noise_figures["x1_cm_error_mv"]
    return figures


def decimated_words(record, folder, name):
    """The words of a model record through the RTL decimator, the last RECORD cycles' worth"""
    bits = [1 if bit > 0 else 0 for bit in spectrum.read_record(record)]
    outputs = decimation.run(DECIMATE, decimation.stimulus(bits, DECIMATION_OSR), folder, name)
    return decimation.settled_words(outputs, RECORD // decimation.RATIO[DECIMATION_OSR])


def decimator_gains(parameters, folder):
    """The decimator's gain at 1 and 3 kHz, from quiet model records through the RTL"""
    figures = {}
    ratio = decimation.RATIO[DECIMATION_OSR]
    for label, signal_bin in GAIN_BINS.items():
        record = os.path.join(folder, f"record_{label}.txt")
        sndr_record(MODEL_RUN, parameters, AMPLITUDE_V, 0, record, f"model_run at bin {signal_bin}, noise off",
                    signal_bin=signal_bin)
        bits = spectrum.read_record(record)[-RECORD:]
        words = decimated_words(record, folder, f"decimate_{label}")
        figures[f"decimator_gain_{label}_db"] = decimation.gain_db(words, bits, signal_bin, ratio)
    return figures


def inband_parts(parameters):
    """In-band variance of each noise part as the model plays it, input-referred

    A white variance a cycle puts 1/OSR of itself into the band. ota2's parts
    enter at x1, where the first integrator shapes them by (1 - z^-1)/b1.
    """
    ratio = spectrum.OVERSAMPLING
    band = parameters["clock"] / (2 * ratio)
    low = parameters["noise_floor_hz"]
    exponent = parameters["noise1_exponent"]
    shaping = math.pi ** 2 / (3 * parameters["b1"] ** 2 * ratio ** 3)
    return {
        "ktc_inband_v2": parameters["ktc1"] / ratio,
        "ota1_sampled_inband_v2": parameters["sampled1"] / ratio,
        "ota1_white_inband_v2": parameters["noise1_white"] * band,
        "ota1_flicker_inband_v2": parameters["noise1_flicker"] / (1 - exponent)
        * (band ** (1 - exponent) - low ** (1 - exponent)),
        "ota2_inband_v2": shaping * (parameters["noise2_white"] * parameters["clock"] / 2
                                     + parameters["ktc2"] + parameters["sampled2"]),
    }


def bench_offset(env):
    """One mismatch sample: its front end on transistors, then calibration on the model"""
    parameters = dict(LOOP)
    offsets, front_figures = front_end(env)
    parameters.update(offsets)

    # A count averages 4096 cycles, so noise (tens of microvolts rms) and the
    # loop's small leakage do not move the code, and the loop is otherwise
    # ideal. The comparator is ideal too, because its offset sits behind both
    # integrators: a comparator offset of +-10 mV or a hysteresis of +-1 mV
    # left the chosen code and its residual unchanged.
    parameters.update({"gain1": 1e9, "gain2": 1e9, "slew1": 1e12, "slew2": 1e12, "tau1": 1e-12,
                       "tau2": 1e-12, "t_integrate": 440e-9, "offset2": 0.0,
                       "offset_cmp": 0.0, "hysteresis": 0.0})
    parameters.update(noise_parameters())
    path = os.path.join(env["SIGNOFF_DIR"], "model.params")
    write_parameters(parameters, path, "offsets of this mismatch sample, the loop otherwise ideal")

    result = run_model(CALIBRATE, [f"+params={path}", "+noise=0"], "calibration on the model")
    # the rows bound the offset's size; the signed figures follow for the plots
    figures = {
        "offset_before_mv": abs(result["offset_before_mv"]),
        "offset_after_mv": abs(result["offset_after_mv"]),
        "offset_before_signed_mv": result["offset_before_mv"],
        "offset_after_signed_mv": result["offset_after_mv"],
        "code": result["code"],
        "saturated": result["saturated"],
        "spare_codes": front_figures["spare_codes"],
        "trim_step_mv": front_figures["trim_step_mv"],
        "x1_cm_error_mv": front_figures["x1_cm_error_mv"],
    }
    for bit in range(5):
        figures[f"bit{bit}_mv"] = front_figures[f"bit{bit}_mv"]
    return figures


def bench_agreement(env):
    """The modulator on transistors and the model, same input, trim and start state"""
    folder = run_deck(env, "benches/modulator.sp", "modulator")
    table = spicedata.read_table(os.path.join(folder, "modulator.txt"))
    transistor = modulator_measure.measure(table)
    time_axis = spicedata.column(table, "time")
    supply = max(spicedata.column(table, "v(vdd)"))
    transistor_bits, _ = modulator_measure.bitstream(time_axis, spicedata.column(table, "v(clk)"),
                                                     spicedata.column(table, "v(bs)"), supply)

    # the transistors are silent in transient, so the model runs without noise
    parameters, parameter_figures = model_parameters(env, with_noise=False)
    path = os.path.join(env["SIGNOFF_DIR"], "model.params")
    write_parameters(parameters, path, "noise off to match the transistors")
    record = os.path.join(env["SIGNOFF_DIR"], "model_record.txt")
    run_model(MODEL_RUN, [f"+params={path}", "+noise=0", f"+reset_cycles={RESET_CYCLES}",
                          f"+cycles={DISCARDED + COUNTED}", f"+vin={HALF_SCALE_V}", "+trim=16",
                          f"+out={record}"], "model_run at half scale")
    model_bits = [1 if bit > 0 else 0 for bit in spectrum.read_record(record)[DISCARDED:DISCARDED + COUNTED]]
    figures = compare(model_bits, transistor_bits, transistor["bitstream_mean"])
    for name in ("mean_error_pct", "idd_ua", "decision_errors"):
        figures[name] = transistor[name]
    figures["x1_cm_error_mv"] = parameter_figures["x1_cm_error_mv"]
    figures["bs_delay_ns"] = 1e9 * modulator_measure.bs_delay(time_axis, spicedata.column(table, "v(clk)"),
                                                              spicedata.column(table, "v(bs)"), supply)
    return figures


def compare(model_bits, transistor_bits, transistor_mean):
    """Bitstream means of the model and the transistors over the counted cycles"""
    if len(model_bits) != COUNTED:
        raise ModelError(f"model record holds {len(model_bits)} counted cycles, need {COUNTED}")
    if len(transistor_bits) != COUNTED:
        raise ModelError(f"transistor run holds {len(transistor_bits)} counted cycles, need {COUNTED}")
    model_mean = sum(2 * bit - 1 for bit in model_bits) / COUNTED
    differing = [cycle for cycle, (a, b) in enumerate(zip(model_bits, transistor_bits)) if a != b]
    return {
        "mean_diff_pct": 100 * abs(model_mean - transistor_mean),
        "transistor_mean": transistor_mean,
        "model_mean": model_mean,
        "bits_differing": len(differing),
        "first_differing_cycle": differing[0] if differing else -1,
    }


BENCHES = {"sndr": bench_sndr, "offset": bench_offset, "agreement": bench_agreement}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    options = parser.parse_args(argv)
    try:
        env = command_bench.environment()
        figures = BENCHES[options.bench](env)
    except (command_bench.BenchError, ModelError, spicedata.SpiceDataError, spectrum.SpectrumError,
            decimation.DecimationError, ota_measure.MeasureError, ValueError, OSError) as error:
        print(f"model_bench {options.bench}: no figure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
