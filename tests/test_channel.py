"""Tests of the channel model and its checks."""

import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

REPOSITORY = pathlib.Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"
sys.path.insert(0, str(REPOSITORY / "channel"))
import channel_check  # noqa: E402
from channel_check import ChannelCheckError  # noqa: E402


# channel model, one run of the check for the module

@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    directory = tmp_path_factory.mktemp("channel")
    result = subprocess.run([sys.executable, str(REPOSITORY / "channel" / "channel_check.py"),
                             "--dir", str(directory)],
                            capture_output=True, text=True, timeout=300)
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise AssertionError(f"unparsed line from the check: {line!r}")
        values[match[1]] = float(match[2])
    values["exit"] = result.returncode
    values["stderr"] = result.stderr
    return values


def test_loss_at_800mhz(figures):
    assert abs(figures["loss_800mhz_db"] - 3.0) <= 0.2


def test_pulse_check_passes(figures):
    assert figures["exit"] == 0, figures["stderr"]
    for name in ("pulse_peak_error_pct", "pulse_max_difference_pct", "pulse_rms_error_pct"):
        assert abs(figures[name]) <= 5.0
    assert 0.2 < figures["pulse_peak_v"] < 0.5


def test_flight_delay(figures):
    # 150 mm at 6.8 ps/mm plus vias, connector and edge slowing
    assert 1000 < figures["flight_delay_ps"] < 1300
    assert abs(figures["flight_delay_ps"] - figures["flight_delay_fft_ps"]) < 5


def test_element_count(figures):
    assert 0 < figures["channel_elements"] < 3000


# loss reader

def test_loss_reader_magnitude():
    # |S21| = 0.5 on every row with a turning phase
    assert channel_check.loss_db(CASES / "channel_s21_half.txt") == pytest.approx(
        -20 * math.log10(0.5), abs=1e-3)


def test_loss_reader_log_interpolation():
    # 0.5 at 400 MHz and 0.25 at 1.6 GHz: 800 MHz is midway in log frequency
    assert channel_check.loss_db(CASES / "channel_s21_slope.txt") == pytest.approx(
        -20 * math.log10(0.5 * math.sqrt(0.5)), abs=1e-3)


def test_loss_reader_outside_sweep():
    with pytest.raises(ChannelCheckError):
        channel_check.loss_db(CASES / "channel_s21_half.txt", frequency=2e9)


@pytest.mark.parametrize("name", [
    "channel_s21_missing.txt",
    "channel_s21_empty.txt",
    "channel_s21_garbled.txt",
    "channel_s21_short_row.txt",
    "channel_s21_nan.txt",
    "channel_s21_unsorted.txt",
])
def test_loss_reader_bad_file(name):
    with pytest.raises(ChannelCheckError):
        channel_check.loss_db(CASES / name)


# pulse from S21

def bench_grid():
    frequencies = np.arange(1025) * 20e6
    frequencies[0] = 1.0
    return frequencies


def test_pulse_from_gaussian_delay():
    # 1 ns of delay and a Gaussian low-pass: half the source convolved with a
    # Gaussian, computed here in the time domain
    frequencies = bench_grid()
    delay = 1e-9
    corner = 5e9
    s21 = np.exp(-2j * np.pi * frequencies * delay) * np.exp(-(frequencies / corner) ** 2)
    times, voltage = channel_check.pulse_from_s21(frequencies, s21, 100e-12, 625e-12,
                                                  30e-12, 1.0)
    step = times[1] - times[0]
    offsets = np.arange(-200, 201) * step
    kernel = np.sqrt(np.pi) * corner * np.exp(-(np.pi * corner * offsets) ** 2) * step
    source = channel_check.trapezoid(times - delay, 100e-12, 625e-12, 30e-12, 0.5)
    expected = np.convolve(source, kernel, mode="same")
    assert np.max(np.abs(voltage - expected)) < 1e-3
    assert channel_check.rising_crossing(times, voltage, 0.25) == pytest.approx(1.115e-9,
                                                                                abs=1e-12)


def test_pulse_from_pure_delay():
    # no band limit, so the 30 ps edges ring (Gibbs) by up to 4% of the step
    frequencies = bench_grid()
    delay = 1e-9
    s21 = np.exp(-2j * np.pi * frequencies * delay)
    times, voltage = channel_check.pulse_from_s21(frequencies, s21, 100e-12, 625e-12,
                                                  30e-12, 1.0)
    expected = channel_check.trapezoid(times - delay, 100e-12, 625e-12, 30e-12, 0.5)
    assert np.max(np.abs(voltage - expected)) < 0.04
    top = (times > 1.3e-9) & (times < 1.6e-9)
    assert np.max(np.abs(voltage[top] - 0.5)) < 0.005
    assert np.max(np.abs(voltage[times > 3e-9])) < 0.005


def test_pulse_from_flat_loss():
    frequencies = bench_grid()
    s21 = 0.5 * np.ones(len(frequencies), dtype=complex)
    times, voltage = channel_check.pulse_from_s21(frequencies, s21, 100e-12, 625e-12,
                                                  30e-12, 1.0)
    top = (times > 0.3e-9) & (times < 0.6e-9)
    assert np.max(np.abs(voltage[top] - 0.25)) < 0.005


def test_pulse_grid_not_uniform():
    frequencies = bench_grid()
    frequencies[10] += 1e6
    with pytest.raises(ChannelCheckError):
        channel_check.pulse_from_s21(frequencies, np.ones(len(frequencies)), 100e-12,
                                     625e-12, 30e-12, 1.0)


def test_pulse_grid_without_dc():
    frequencies = np.arange(1, 1026) * 20e6
    with pytest.raises(ChannelCheckError):
        channel_check.pulse_from_s21(frequencies, np.ones(len(frequencies)), 100e-12,
                                     625e-12, 30e-12, 1.0)


# crossing and comparison

def test_rising_crossing_picks_rising_edge():
    times = np.arange(0, 2e-9, 1e-12)
    pulse = channel_check.trapezoid(times, 100e-12, 625e-12, 30e-12, 1.0)
    assert channel_check.rising_crossing(times, pulse, 0.5) == pytest.approx(115e-12, abs=1e-13)
    assert channel_check.rising_crossing(times, 1 - pulse, 0.5) == pytest.approx(740e-12,
                                                                                  abs=1e-13)


def test_rising_crossing_picks_first():
    times = np.arange(0, 3e-9, 1e-12)
    pulses = (channel_check.trapezoid(times, 100e-12, 625e-12, 30e-12, 1.0)
              + channel_check.trapezoid(times, 1500e-12, 625e-12, 30e-12, 1.0))
    assert channel_check.rising_crossing(times, pulses, 0.5) == pytest.approx(115e-12, abs=1e-13)


def test_rising_crossing_none():
    times = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ChannelCheckError):
        channel_check.rising_crossing(times, np.zeros(len(times)), 0.5)


def test_compare_scaled_pulse():
    times = np.arange(0, 2e-9, 1e-12)
    reference = channel_check.trapezoid(times, 100e-12, 625e-12, 30e-12, 1.0)
    high = channel_check.compare_pulses(times, reference, 1.1 * reference, 0, 2e-9)
    low = channel_check.compare_pulses(times, reference, 0.9 * reference, 0, 2e-9)
    assert high["peak_error_pct"] == pytest.approx(10)
    assert low["peak_error_pct"] == pytest.approx(-10)
    assert high["max_difference_pct"] == pytest.approx(10)


@pytest.mark.parametrize("first, second", [(0.02, -0.05), (0.05, -0.02), (-0.05, 0.02)])
def test_compare_worst_difference(first, second):
    times = np.arange(0, 2e-9, 1e-12)
    reference = channel_check.trapezoid(times, 100e-12, 625e-12, 30e-12, 1.0)
    candidate = reference.copy()
    candidate[300] += first
    candidate[1500] += second
    errors = channel_check.compare_pulses(times, reference, candidate, 0, 2e-9)
    assert errors["max_difference_pct"] == pytest.approx(5)


def test_compare_rms_window():
    times = np.arange(0, 2e-9, 1e-12)
    reference = channel_check.trapezoid(times, 100e-12, 625e-12, 30e-12, 1.0)
    candidate = reference + 0.01 * (times >= 1e-9)
    inside = channel_check.compare_pulses(times, reference, candidate, 1e-9, 2e-9)
    half = channel_check.compare_pulses(times, reference, candidate, 0, 2e-9 - 1e-12)
    assert inside["rms_error_pct"] == pytest.approx(1)
    assert half["rms_error_pct"] == pytest.approx(math.sqrt(0.5), rel=1e-2)


# failures

def test_ngspice_error_raises(tmp_path):
    with pytest.raises(ChannelCheckError):
        channel_check.run_ngspice(CASES / "channel_broken.sp", tmp_path, ["s21_log.txt"])


def test_ngspice_control_error_raises(tmp_path):
    # ngspice writes the file and exits 0, but its log holds an error
    with pytest.raises(ChannelCheckError):
        channel_check.run_ngspice(CASES / "channel_control_error.sp", tmp_path,
                                  ["s21_log.txt"])


def test_ngspice_missing_output_raises(tmp_path):
    with pytest.raises(ChannelCheckError):
        channel_check.run_ngspice(CASES / "channel_control_error.sp", tmp_path,
                                  ["s21_lin.txt"])


def test_element_count_without_listing():
    with pytest.raises(ChannelCheckError):
        channel_check.count_elements("No. of Data Rows : 1025\n")


def test_check_fails_beyond_tolerance(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(channel_check, "run_ac", lambda directory: {
        "channel_elements": 1000, "loss_800mhz_db": 3.0})
    monkeypatch.setattr(channel_check, "pulse_check", lambda directory, path, max_step=None: {
        "flight_delay_ps": 1100.0, "flight_delay_fft_ps": 1100.0, "pulse_peak_v": 0.4,
        "pulse_peak_error_pct": 0.5, "pulse_max_difference_pct": 6.0,
        "pulse_rms_error_pct": 1.0, "pulse_tail_pct": 0.1})
    assert channel_check.main(["--dir", str(tmp_path)]) == 1
    assert "FAIL pulse_max_difference_pct" in capsys.readouterr().err


def test_check_fails_on_loss(monkeypatch, tmp_path):
    monkeypatch.setattr(channel_check, "run_ac", lambda directory: {
        "channel_elements": 1000, "loss_800mhz_db": 1.5})
    monkeypatch.setattr(channel_check, "pulse_check", lambda directory, path, max_step=None: {
        "flight_delay_ps": 1100.0, "flight_delay_fft_ps": 1100.0, "pulse_peak_v": 0.4,
        "pulse_peak_error_pct": 0.5, "pulse_max_difference_pct": 1.0,
        "pulse_rms_error_pct": 1.0, "pulse_tail_pct": 0.1})
    assert channel_check.main(["--dir", str(tmp_path)]) == 1
