"""Tests of the noise fit and the kT/C figures"""

import math
import os
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ktc  # noqa: E402
import noise_fit  # noqa: E402

BOLTZMANN = 1.380649e-23

WHITE = 4.0e-16
FLICKER = 4.5e-12
EXPONENT = 0.87


def grid(low=1.0, high=1e8, per_decade=20):
    decades = round(math.log10(high / low))
    return low * 10 ** (numpy.arange(decades * per_decade + 1) / per_decade)


def spectrum(frequency, white=WHITE, flicker=FLICKER, exponent=EXPONENT):
    """Known density, with a roll-off far above the fit range"""
    return (white + flicker / frequency ** exponent) / (1 + (frequency / 50e6) ** 2)


def exact_integral(white, flicker, exponent, low, high):
    return white * (high - low) + flicker / (1 - exponent) * (high ** (1 - exponent) - low ** (1 - exponent))


def write_run(folder, ota="ota1", density=None, out_cm_mv=0.0, temp_c=27.0, capacitances=None, parts=None):
    frequency = grid()
    density = spectrum(frequency) if density is None else density
    with open(os.path.join(folder, f"{ota}_noise.txt"), "w") as handle:
        handle.write(" frequency inoise_spectrum\n")
        for f, s in zip(frequency, density):
            handle.write(f" {f:.10e} {math.sqrt(s):.10e}\n")
    if capacitances is None:
        capacitances = {"cs1_pf": 2.0} if ota == "ota1" else {"cs2a_pf": 0.625, "cs2b_pf": 0.25}
    with open(os.path.join(folder, f"{ota}_noise_op.txt"), "w") as handle:
        handle.write(f"out_cm_mv = {out_cm_mv}\nout_diff_mv = 0.01\ntemp_c = {temp_c}\n")
        for name, value in capacitances.items():
            handle.write(f"{name} = {value}\n")
    with open(os.path.join(folder, f"{ota}_noise_parts.txt"), "w") as handle:
        handle.write(summary() if parts is None else parts)
    write_sampled(folder, ota)


# a one-pole output density at the summing nodes, and a 10% share of the bench's switches
SAMPLED_DENSITY = 6e-16
SAMPLED_POLE_HZ = 8e6
SWITCH_SHARE = 0.1


def one_pole(frequency, density=SAMPLED_DENSITY, pole=SAMPLED_POLE_HZ):
    return density / (1 + (frequency / pole) ** 2)


def one_pole_integral(low, high, density=SAMPLED_DENSITY, pole=SAMPLED_POLE_HZ):
    return density * pole * (math.atan(high / pole) - math.atan(low / pole))


def sampled_summary(switch_share=SWITCH_SHARE, total=7e-5):
    switch = total * math.sqrt(switch_share / 2)
    rest = total * math.sqrt(1 - switch_share)
    return "\n".join([
        f"onoise_total = {total:.10e}",
        f"onoise_total.m.xswitch_bottom_p.xn.msky130_fd_pr__nfet_01v8 = {switch:.10e}",
        f"onoise_total.m.xswitch_bottom_p.xn.msky130_fd_pr__nfet_01v8.id = {switch:.10e}",
        f"onoise_total.m.xswitch_bottom_n.xn.msky130_fd_pr__nfet_01v8.id = {switch:.10e}",
        f"onoise_total.m.xdut.x3.msky130_fd_pr__nfet_01v8.id = {rest:.10e}",
    ]) + "\n"


def write_sampled(folder, ota, frequency=None, parts=None):
    frequency = grid(512e3, 5.12e9) if frequency is None else frequency
    with open(os.path.join(folder, f"{ota}_sampled.txt"), "w") as handle:
        handle.write(" frequency onoise_spectrum\n")
        for f, s in zip(frequency, one_pole(frequency)):
            handle.write(f" {f:.10e} {math.sqrt(s):.10e}\n")
    with open(os.path.join(folder, f"{ota}_sampled_parts.txt"), "w") as handle:
        handle.write(sampled_summary() if parts is None else parts)


def summary(bias=3e-6, trim=4e-6, other=12e-6, extracted=False):
    """A noise summary in ngspice's form, rms volts a source"""
    trim_name = "xdut.x7" if extracted else "xdut.xtrim.xu4"
    sources = [
        (f"inoise_total.m.xbias.xm0.msky130_fd_pr__nfet_01v8.id", bias * 0.6),
        (f"inoise_total.m.xbias.xm0.msky130_fd_pr__nfet_01v8.1overf", bias * 0.8),
        (f"inoise_total_r.xbias.xrs1.rbody_thermal", 0.0),
        (f"inoise_total.m.{trim_name}.msky130_fd_pr__pfet_01v8.1overf", trim),
        (f"inoise_total.m.xdut.x3.msky130_fd_pr__nfet_01v8.1overf", other),
    ]
    lines = [f"inoise_total = {math.sqrt(bias ** 2 + trim ** 2 + other ** 2):.10e}"]
    lines.append(f"inoise_total.m.xbias.xm0.msky130_fd_pr__nfet_01v8 = {bias:.10e}")
    lines.append(f"inoise_total_r.xbias.xrs1.rbody = 0.0")
    lines += [f"{name} = {value:.10e}" for name, value in sources]
    return "\n".join(lines) + "\n"


def run_script(*args):
    script = os.path.join(ROOT, "benches", "noise_fit.py")
    return subprocess.run([sys.executable, script, *args], capture_output=True, text=True)


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def test_fit_recovers_known_spectrum():
    print("fit of a known white and flicker density")
    frequency = grid()
    fitted = noise_fit.fit(frequency, spectrum(frequency))
    assert fitted["white"] == pytest.approx(WHITE, rel=0.01)
    assert fitted["flicker"] == pytest.approx(FLICKER, rel=0.01)
    assert fitted["exponent"] == pytest.approx(EXPONENT, abs=0.005)
    assert fitted["residual_db"] < 0.01


@pytest.mark.parametrize("exponent", [0.84, 1.1])
def test_fit_follows_the_exponent(exponent):
    print(f"fit of a flicker slope of {exponent}")
    frequency = grid()
    fitted = noise_fit.fit(frequency, spectrum(frequency, exponent=exponent))
    assert fitted["exponent"] == pytest.approx(exponent, abs=0.005)
    assert fitted["flicker"] == pytest.approx(FLICKER, rel=0.02)


def test_fit_reports_a_residual():
    print("residual of a spectrum with a bump the model cannot follow")
    frequency = grid()
    bumped = spectrum(frequency) * (1 + 0.5 * numpy.exp(-numpy.log(frequency / 1e3) ** 2))
    fitted = noise_fit.fit(frequency, bumped)
    assert fitted["residual_max_db"] > 0.5


def test_fit_needs_enough_points():
    print("a fit over a few points fails")
    frequency = grid(1e5, 1e6, 10)
    with pytest.raises(noise_fit.NoiseError):
        noise_fit.fit(frequency, spectrum(frequency))


def test_integral_of_pure_power_law_is_exact():
    print("in-band integral of a pure 1/f^0.87 density")
    frequency = grid(1.0, 1e6)
    density = FLICKER / frequency ** EXPONENT
    expected = exact_integral(0.0, FLICKER, EXPONENT, 15.625, 4e3)
    assert noise_fit.power_law_integral(frequency, density, 15.625, 4e3) == pytest.approx(expected, rel=1e-9)


def test_integral_of_known_spectrum():
    print("in-band integral of white plus flicker")
    frequency = grid()
    expected = exact_integral(WHITE, FLICKER, EXPONENT, 1.0, 4e3)
    assert noise_fit.power_law_integral(frequency, spectrum(frequency), 1.0, 4e3) == pytest.approx(expected, rel=2e-3)


def test_integral_outside_the_spectrum_fails():
    print("a band below the spectrum's lowest point fails")
    frequency = grid(10.0, 1e6)
    with pytest.raises(noise_fit.NoiseError):
        noise_fit.power_law_integral(frequency, spectrum(frequency), 1.0, 4e3)


def test_shares_of_known_summary():
    print("bias and trim DAC shares of a known summary")
    split = noise_fit.shares(summary())
    total = 3e-6 ** 2 + 4e-6 ** 2 + 12e-6 ** 2
    assert split["bias"] == pytest.approx(9e-12 / total, rel=1e-6)
    assert split["trim"] == pytest.approx(16e-12 / total, rel=1e-6)


def test_shares_of_extracted_trim_devices():
    print("trim DAC devices found in an extracted netlist by their nets")
    netlist = "\n".join([
        ".subckt ota1 inp inn outp outn vbp_dac vdd vss",
        "X7 xtrim_d4 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4",
        "X8 vdd vbp_dac dn vdd sky130_fd_pr__pfet_01v8 w=2 l=4",
        "X9 casc_gate vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4",
        "X3 dp inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=2.5",
        ".ends ota1",
    ])
    assert noise_fit.trim_devices(netlist) == {"x7", "x8"}
    split = noise_fit.shares(summary(extracted=True), {"x7", "x8"})
    assert split["trim"] == pytest.approx(16e-12 / (9e-12 + 16e-12 + 144e-12), rel=1e-6)


def test_summary_that_does_not_add_up_fails():
    print("a summary whose sources miss the total fails")
    text = summary().replace("inoise_total = ", "inoise_total = 2", 1)
    with pytest.raises(noise_fit.NoiseError):
        noise_fit.shares(text)


def test_ktc_known_values():
    print("kT/C of both integrators at 27 and 85 C")
    assert ktc.ktc1(27.0) == pytest.approx(4 * BOLTZMANN * 300.15 / 2e-12, rel=1e-9)
    assert ktc.ktc1(27.0) == pytest.approx(8.2880e-9, rel=1e-4)
    assert ktc.ktc2(85.0) == pytest.approx(4 * BOLTZMANN * 358.15 * 0.875e-12 / 0.625e-12 ** 2, rel=1e-9)
    assert ktc.ktc2(85.0) == pytest.approx(4.4305e-8, rel=1e-4)


def test_ktc_follows_capacitance_and_temperature():
    print("kT/C falls with capacitance and rises with temperature")
    assert ktc.ktc1(27.0, 4e-12) == pytest.approx(ktc.ktc1(27.0) / 2, rel=1e-9)
    assert ktc.ktc1(85.0) > ktc.ktc1(-40.0)
    with pytest.raises(ValueError):
        ktc.ktc1(-300.0)


def test_ktc_command():
    print("the kT/C command at 85 C")
    script = os.path.join(ROOT, "benches", "ktc.py")
    result = subprocess.run([sys.executable, script, "--temp", "85"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["ktc1"] == pytest.approx(ktc.ktc1(85.0), rel=1e-5)
    assert figures["ktc2"] == pytest.approx(ktc.ktc2(85.0), rel=1e-5)


def test_whole_run_of_ota1(tmp_path):
    print("figures of a whole ota1 run")
    write_run(tmp_path, temp_c=-40.0, capacitances={"cs1_pf": 2.25})
    result = run_script("ota1", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["noise1_white"] == pytest.approx(WHITE, rel=0.01)
    assert figures["noise1_flicker"] == pytest.approx(FLICKER, rel=0.01)
    assert figures["noise1_exponent"] == pytest.approx(EXPONENT, abs=0.005)
    assert figures["inband_v2"] == pytest.approx(exact_integral(WHITE, FLICKER, EXPONENT, 15.625, 4e3), rel=2e-3)
    assert figures["inband_1hz_v2"] == pytest.approx(exact_integral(WHITE, FLICKER, EXPONENT, 1.0, 4e3), rel=2e-3)
    assert figures["ktc1"] == pytest.approx(ktc.ktc1(-40.0, 2.25e-12), rel=1e-5)
    assert figures["trimdac_share_pct"] > 0
    assert figures["sampled1"] == pytest.approx(0.9 * one_pole_integral(512e3, 1e9), rel=1e-3)
    assert figures["sampled_switch_share_pct"] == pytest.approx(10.0, rel=1e-6)


def test_sampled_variance_of_a_one_pole_spectrum():
    print("sampled variance of a one-pole spectrum above half the clock")
    frequency = grid(512e3, 5.12e9)
    sampled, share = noise_fit.sampled_variance(frequency, one_pole(frequency), sampled_summary(0.25))
    assert share == pytest.approx(0.25, rel=1e-6)
    assert sampled == pytest.approx(0.75 * one_pole_integral(512e3, 1e9), rel=1e-3)
    # nearly the whole one-pole area above the clock, pi/2 times the density times the pole
    assert sampled == pytest.approx(0.75 * SAMPLED_DENSITY * math.pi / 2 * SAMPLED_POLE_HZ, rel=0.08)


def test_sampled_spectrum_short_of_the_top_fails():
    print("a sampled spectrum that stops below 1 GHz fails")
    frequency = grid(512e3, 5.12e8)
    with pytest.raises(noise_fit.NoiseError):
        noise_fit.sampled_variance(frequency, one_pole(frequency), sampled_summary())


def test_sampled_summary_without_switches_fails():
    print("a sampled summary without the bench's switches fails")
    frequency = grid(512e3, 5.12e9)
    with pytest.raises(noise_fit.NoiseError):
        noise_fit.sampled_variance(frequency, one_pole(frequency), sampled_summary().replace("xswitch", "xother"))


def test_missing_sampled_spectrum_fails(tmp_path):
    print("a run without its sampled spectrum fails")
    write_run(tmp_path)
    os.remove(os.path.join(tmp_path, "ota1_sampled.txt"))
    result = run_script("ota1", "--dir", str(tmp_path))
    assert result.returncode == 1
    assert result.stdout.count(" = ") == 0


def test_second_integrator_is_referred_to_x1(tmp_path):
    print("ota2's density referred to x1 through Cs2a and Cs2b")
    write_run(tmp_path, ota="ota2")
    result = run_script("ota2", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["noise2_white"] == pytest.approx(1.96 * WHITE, rel=0.01)
    assert figures["noise2_flicker"] == pytest.approx(1.96 * FLICKER, rel=0.01)
    assert figures["ktc2"] == pytest.approx(ktc.ktc2(27.0), rel=1e-5)
    assert figures["sampled2"] == pytest.approx(1.96 * 0.9 * one_pole_integral(512e3, 1e9), rel=1e-3)
    assert "trimdac_share_pct" not in figures


def test_common_mode_off_target_fails(tmp_path):
    print("an operating point with the output common mode 15 mV off fails")
    write_run(tmp_path, out_cm_mv=15.0)
    result = run_script("ota1", "--dir", str(tmp_path))
    assert result.returncode == 1
    assert "noise1_white" not in result.stdout


def test_missing_trim_dac_fails(tmp_path):
    print("ota1 without trim DAC sources fails")
    write_run(tmp_path, parts=summary(trim=0.0).replace("xtrim", "xother"))
    result = run_script("ota1", "--dir", str(tmp_path))
    assert result.returncode == 1
    assert "no noise" in result.stderr


def test_missing_bias_fails(tmp_path):
    print("a summary without bias sources fails")
    write_run(tmp_path, parts=summary().replace("xbias", "xother"))
    result = run_script("ota1", "--dir", str(tmp_path))
    assert result.returncode == 1


def test_missing_spectrum_fails(tmp_path):
    print("a run without its spectrum fails")
    write_run(tmp_path)
    os.remove(os.path.join(tmp_path, "ota1_noise.txt"))
    result = run_script("ota1", "--dir", str(tmp_path))
    assert result.returncode == 1
    assert result.stdout.count(" = ") == 0


def test_missing_capacitance_fails(tmp_path):
    print("a run without Cs1's capacitance fails")
    write_run(tmp_path, capacitances={})
    result = run_script("ota1", "--dir", str(tmp_path))
    assert result.returncode == 1


def test_negative_density_fails(tmp_path):
    print("a spectrum with a zero point fails")
    frequency = grid()
    density = spectrum(frequency)
    density[30] = 0.0
    write_run(tmp_path, density=density)
    result = run_script("ota1", "--dir", str(tmp_path))
    assert result.returncode == 1


def test_garbled_run_fails():
    print("garbled run from tests/cases")
    result = run_script("ota1", "--dir", os.path.join(CASES, "noise_garbled"))
    assert result.returncode == 1
    assert result.stdout.count(" = ") == 0
