"""Tests of the datasheet plots on a small synthetic sign-off folder"""

import os
import shutil
import subprocess
import sys

import pytest
from PIL import Image

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
IDEAL = os.path.join(CASES, "model_ideal.txt")
SCRIPT = os.path.join(ROOT, "benches", "datasheet_plots.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import datasheet_plots  # noqa: E402
import decimation  # noqa: E402
import model_bench  # noqa: E402
import spectrum  # noqa: E402
import spicedata  # noqa: E402
from test_ota_measure import FREQUENCY, two_pole, write_loop_case  # noqa: E402

MODEL = os.path.join(ROOT, "build", "model", "model_run")
PERIOD = 1 / 1.024e6
FIRST_EDGE = 20e-9
SUPPLY = 1.8
CYCLES = 310
CELLS = "* The cells of a synthetic bench\n* ota1, extracted by Magic\n.subckt ota1 inp inn outp outn\n.ends\n"


def first_state(cycle):
    return 0.001 * cycle


def second_state(cycle):
    return -0.002 * cycle


def bit(cycle):
    return cycle % 3 == 0


# --- A synthetic modulator run ------------------------------------------------------

def modulator_rows():
    """Rows of a modulator run whose states are held only across the rising clock edge

    Right after each rising edge the states take a kick, and through phase 1
    they stand 0.3 V off, so a read at any other instant than the edge
    comes out wrong. In phase 2 they move to the next cycle's values.
    """
    rows = []

    def add(time, clock, cycle, offset, level):
        rows.append((time, SUPPLY, clock, SUPPLY * level, -3e-5, 0.5,
                     0.9 + (first_state(cycle) + offset) / 2, 0.9 - (first_state(cycle) + offset) / 2,
                     0.9 + (second_state(cycle) + offset) / 2, 0.9 - (second_state(cycle) + offset) / 2, 0.0))

    add(0.0, 0.0, 0, 0.0, 0)
    for cycle in range(CYCLES):
        edge = FIRST_EDGE + cycle * PERIOD
        before = bit(cycle - 1) if cycle else 0
        add(edge - 10e-9, 0.0, cycle, 0.0, before)
        add(edge, 0.0, cycle, 0.0, before)
        add(edge + 2e-9, SUPPLY, cycle, 0.0, before)
        add(edge + 3e-9, SUPPLY, cycle, 0.5, bit(cycle))
        add(edge + 0.1 * PERIOD, SUPPLY, cycle, 0.3, bit(cycle))
        add(edge + 0.5 * PERIOD, SUPPLY, cycle, 0.3, bit(cycle))
        add(edge + 0.5 * PERIOD + 2e-9, 0.0, cycle, 0.3, bit(cycle))
        add(edge + 0.9 * PERIOD, 0.0, cycle + 1, 0.0, bit(cycle))
    return rows


def write_modulator(path):
    names = ["time", "v(vdd)", "v(clk)", "v(bs)", "i(vdd)", "v(fs)", "v(xdut.x1p)", "v(xdut.x1n)",
             "v(xdut.x2p)", "v(xdut.x2n)", "v(xdut.clk_cmp)"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in modulator_rows():
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# --- A synthetic sign-off folder ----------------------------------------------------

def run_model(*arguments):
    result = subprocess.run([MODEL, f"+params={IDEAL}", *arguments], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def bench_folder(path):
    os.makedirs(path)
    with open(os.path.join(path, "cells.spice"), "w") as handle:
        handle.write(CELLS)
    return path


@pytest.fixture(scope="module")
def spec(tmp_path_factory):
    print("building the model with make")
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)
    root = tmp_path_factory.mktemp("signoff") / "spec"

    print("writing model_sndr folders from the ideal model")
    record = str(tmp_path_factory.mktemp("records") / "record.txt")
    run_model("+noise=1", f"+seed={model_bench.SNDR_SEED}",
              f"+cycles={model_bench.SETTLE_CYCLES + model_bench.RECORD}", f"+amplitude={model_bench.AMPLITUDE_V}",
              f"+bin={model_bench.SIGNAL_BIN}", f"+record={model_bench.RECORD}", f"+out={record}")
    sndr = spectrum.sndr_db(spectrum.read_record(record)[-model_bench.RECORD:], model_bench.SIGNAL_BIN)
    scratch = str(tmp_path_factory.mktemp("words"))
    words = model_bench.decimated_words(record, scratch, "decimate_noise1")
    ratio = decimation.RATIO[model_bench.DECIMATION_OSR]
    decimated = decimation.measure(words, model_bench.SIGNAL_BIN, ratio)["sndr_db"]
    for temperature in ("-40.0", "85.0"):
        folder = bench_folder(root / "model_sndr" / f"ss_cold_temp_{temperature}")
        shutil.copy(IDEAL, folder / "model.params")
        shutil.copy(record, folder / "record_noise1.txt")
        shutil.copy(os.path.join(scratch, "decimate_noise1_outputs.txt"), folder)
        (folder / "command.log").write_text(f"running model_run, noise on\nsndr_db = {sndr:.6g}\n"
                                            f"decimated_sndr_db = {decimated:.6g}\n"
                                            "decimator_gain_1k_db = -0.67\ndecimator_gain_3k_db = -6.33\n")

    print("writing model_offset folders")
    for corner, sample, before, after in (("tt", 1, 0.9, 0.1), ("tt", 2, -2.1, 0.3), ("ff_hot", 1, 1.7, -0.4)):
        folder = bench_folder(root / "model_offset" / f"{corner}_vdd_1.62_sample_{sample}")
        (folder / "command.log").write_text(f"offset_before_signed_mv = {before}\n"
                                            f"offset_after_signed_mv = {after}\n")

    print("writing an agreement folder")
    folder = bench_folder(root / "agreement" / "tt")
    os.makedirs(folder / "modulator")
    write_modulator(folder / "modulator" / "modulator.txt")
    with open(folder / "model_record.txt", "w") as handle:
        for line in range(288):
            cycle = datasheet_plots.modulator_measure.RESET_CYCLES + line
            handle.write(f"{int(bit(cycle))} {first_state(cycle)} {second_state(cycle)}\n")

    print("writing ota1_loop folders")
    for corner, pole in (("tt", 1e3), ("ss_cold", 800.0), ("ff_hot", 1.2e3)):
        folder = bench_folder(root / "ota1_loop" / corner)
        loops = [[two_pole(f, 1e4, pole, 3e7) for f in FREQUENCY], [two_pole(f, 1e4, pole, 2e7) for f in FREQUENCY]]
        write_loop_case(str(folder), loops, FREQUENCY)
    return root


@pytest.fixture
def broken(spec, tmp_path):
    """A copy of the synthetic folder to break"""
    copy = tmp_path / "spec"
    shutil.copytree(spec, copy)
    return copy


def check_png(path):
    assert os.path.getsize(path) < 100 * 1024
    with Image.open(path) as image:
        assert image.format == "PNG"
        assert image.size == (800, 500)


# --- Sampling of the transistor states ----------------------------------------------

def test_states_read_at_the_rising_edge(tmp_path):
    print("each model line takes the states held across rising edge RESET_CYCLES + line")
    path = tmp_path / "modulator.txt"
    write_modulator(path)
    table = spicedata.read_table(str(path))
    lines = [0, 1, 7, 40, 131]
    first, second = datasheet_plots.sample_states(table, lines)
    for line, x1, x2 in zip(lines, first, second):
        cycle = datasheet_plots.modulator_measure.RESET_CYCLES + line
        assert x1 == pytest.approx(first_state(cycle), abs=1e-9)
        assert x2 == pytest.approx(second_state(cycle), abs=1e-9)


def test_states_need_enough_edges(tmp_path):
    path = tmp_path / "modulator.txt"
    write_modulator(path)
    table = spicedata.read_table(str(path))
    with pytest.raises(datasheet_plots.PlotError, match="rising clock edges"):
        datasheet_plots.sample_states(table, [CYCLES])


# --- Each plot writes a PNG ---------------------------------------------------------

def test_spectrum_plot(spec, tmp_path):
    path = tmp_path / "spectrum.png"
    datasheet_plots.plot_spectrum(str(spec), str(path), "synthetic run")
    check_png(path)


def test_sndr_level_plot(spec, tmp_path):
    path = tmp_path / "sndr_level.png"
    datasheet_plots.plot_sndr_level(str(spec), str(path), "synthetic run", MODEL, str(tmp_path / "scratch"),
                                    temperatures=(-40.0,), levels=[-40, datasheet_plots.BENCH_LEVEL_DBFS])
    check_png(path)


def test_offset_plot(spec, tmp_path):
    path = tmp_path / "offset.png"
    datasheet_plots.plot_offset(str(spec), str(path), "synthetic run")
    check_png(path)


def test_states_plot(spec, tmp_path):
    path = tmp_path / "states.png"
    datasheet_plots.plot_states(str(spec), str(path), "synthetic run", MODEL, str(tmp_path / "scratch"))
    check_png(path)


def test_decimator_plot(spec, tmp_path):
    path = tmp_path / "decimator.png"
    datasheet_plots.plot_decimator(str(spec), str(path), "synthetic run")
    check_png(path)


def test_loop_plot(spec, tmp_path):
    path = tmp_path / "loop.png"
    datasheet_plots.plot_loop(str(spec), str(path), "synthetic run")
    check_png(path)


# --- Missing and garbled inputs -----------------------------------------------------

def run_main(spec, plot, path, capsys):
    status = datasheet_plots.main([plot, str(path), "--spec", str(spec), "--run", "synthetic run",
                                   "--model", MODEL, "--scratch", str(path.parent / "scratch")])
    return status, capsys.readouterr().err


@pytest.mark.parametrize("plot", datasheet_plots.PLOTS)
def test_missing_folder_fails(plot, tmp_path, capsys):
    empty = tmp_path / "spec"
    empty.mkdir()
    path = tmp_path / "plot.png"
    status, error = run_main(empty, plot, path, capsys)
    print(error)
    assert status == 1
    assert "no such folder" in error
    assert not path.exists()


def test_missing_spec_fails_from_the_command_line(tmp_path):
    path = tmp_path / "plot.png"
    result = subprocess.run([sys.executable, SCRIPT, "offset", str(path), "--spec", str(tmp_path / "none"),
                             "--run", "synthetic run"], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "no plot" in result.stderr
    assert not path.exists()


def garble(path, text):
    with open(path, "w") as handle:
        handle.write(text)


BREAKS = {
    "garbled record": ("spectrum", "model_sndr/ss_cold_temp_85.0/record_noise1.txt", "1 0.1 0.2\n1 0.1 nope\n"),
    "short record": ("spectrum", "model_sndr/ss_cold_temp_-40.0/record_noise1.txt", "1 0.1 0.2\n" * 4096),
    "missing temperature": ("sndr-level", "model_sndr/ss_cold_temp_85.0", None),
    "garbled offset": ("offset", "model_offset/tt_vdd_1.62_sample_2/command.log", "offset_before_signed_mv = 1.2\n"
                       "offset_after_signed_mv = 0.3x\n"),
    "missing offset figure": ("offset", "model_offset/ff_hot_vdd_1.62_sample_1/command.log",
                              "offset_before_signed_mv = 1.2\n"),
    "stray offset folder": ("offset", "model_offset/notes", ""),
    "garbled model record": ("states", "agreement/tt/model_record.txt", "1 0.1 0.2\n2 0.1 0.2\n"),
    "missing column": ("states", "agreement/tt/modulator/modulator.txt", "time v(vdd)\n0 1.8\n1e-9 1.8\n"),
    "no netlist": ("states", "agreement/tt/cells.spice", "* nothing\n"),
    "garbled loop": ("loop", "ota1_loop/ss_cold/ota1_loop_v.txt",
                     open(os.path.join(CASES, "ota_garbled", "ota1_loop_v.txt")).read()),
    "missing corner": ("loop", "ota1_loop/ff_hot", None),
    "garbled words": ("decimator", "model_sndr/ss_cold_temp_85.0/decimate_noise1_outputs.txt", "1 5 1\n1 x 1\n"),
    "missing gain": ("decimator", "model_sndr/ss_cold_temp_-40.0/command.log", "decimated_sndr_db = 89\n"),
    "words unlike the log": ("decimator", "model_sndr/ss_cold_temp_85.0/command.log",
                             "decimated_sndr_db = 60\ndecimator_gain_1k_db = -0.67\ndecimator_gain_3k_db = -6.33\n"),
}


@pytest.mark.parametrize("name", sorted(BREAKS))
def test_broken_input_fails(name, broken, tmp_path, capsys):
    plot, relative, text = BREAKS[name]
    target = broken / relative
    if text is None:
        shutil.rmtree(target)
    else:
        garble(target, text)
    path = tmp_path / "plot.png"
    status, error = run_main(broken, plot, path, capsys)
    print(error)
    assert status == 1
    assert "no plot" in error
    assert not path.exists()


@pytest.mark.parametrize("cells, expected", [
    (CELLS, "ota1 extracted"),
    (CELLS + "* comparator, extracted by Magic\n.subckt comparator a b\n.ends\n"
     "* ota2, extracted by Magic\n.subckt ota2 a b\n.ends\n", "ota1, ota2 and comparator extracted"),
    ("* schematic\n.subckt ota1 inp inn outp outn\n.ends\n", "ota1 schematic"),
])
def test_drawn_cells_named_from_the_netlist(tmp_path, cells, expected):
    print(f"cells of a bench folder read as {expected}")
    (tmp_path / "cells.spice").write_text(cells)
    assert datasheet_plots.drawn_netlist(str(tmp_path)) == expected


def test_netlist_without_ota1_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* ota2, extracted by Magic\n.subckt ota2 a b\n.ends\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.drawn_netlist(str(tmp_path))
