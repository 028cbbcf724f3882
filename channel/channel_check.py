#!/usr/bin/env python3
"""Channel checks: loss at 800 MHz, and the pulse response against the FFT of S21."""

import argparse
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np

CHANNEL_DIR = pathlib.Path(__file__).resolve().parent
AC_DECK = CHANNEL_DIR / "channel_ac.sp"
CHANNEL_DECK = CHANNEL_DIR / "channel.sp"

LOSS_FREQUENCY = 800e6
LOSS_TARGET_DB = 3.0
LOSS_TOLERANCE_DB = 0.2
ELEMENT_LIMIT = 3000

# source pulse: one UI between the 50% points, 0 to 100% edges
UNIT_INTERVAL = 625e-12
EDGE = 30e-12
PULSE_START = 100e-12
PULSE_AMPLITUDE = 1.0
TRAN_STOP = 12e-9
TRAN_MAX_STEP = 1e-12

# pulse comparison
PULSE_TOLERANCE_PCT = 5.0
RMS_WINDOW_BEFORE = 2 * UNIT_INTERVAL
RMS_WINDOW_AFTER = 6 * UNIT_INTERVAL
TAIL_TOLERANCE_PCT = 1.0
FFT_POINTS = 32768
NGSPICE_TIMEOUT = 120

TRAN_DECK = """channel pulse response
.include {channel}

Vsource source 0 pwl(0 0 {t0:.6g} 0 {t1:.6g} {amplitude} {t2:.6g} {amplitude} {t3:.6g} 0)
Rsource source near 40
Xchannel near far 0 channel
Rload far 0 40

.control
set num_threads=1
tran 1p {stop:.6g} 0 {step:.6g}
wrdata pulse_tran.txt v(far)
.endc
.end
"""


class ChannelCheckError(Exception):
    pass


# ngspice

def run_ngspice(deck, directory, outputs):
    """Run one deck in batch mode; every file in outputs must appear."""
    directory = pathlib.Path(directory)
    for name in outputs:
        (directory / name).unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory,
                                capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError as error:
        raise ChannelCheckError(f"ngspice not found: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise ChannelCheckError(f"ngspice timed out on {deck}") from error
    log = result.stdout + result.stderr
    (directory / (pathlib.Path(deck).stem + ".log")).write_text(log)

    # ngspice exits 0 after some errors in a .control block
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        raise ChannelCheckError(f"ngspice failed on {deck} (exit {result.returncode}): "
                                + "; ".join(errors[:3]))
    for name in outputs:
        if not (directory / name).is_file():
            raise ChannelCheckError(f"ngspice wrote no {name} for {deck}")
    return log


def count_elements(log):
    """Count the channel's elements in an expanded listing of the ac deck."""
    count = sum(1 for line in log.splitlines()
                if re.match(r"\s*\d+\s*:\s*[rlcgk]\.xchannel\.", line, re.I))
    if count == 0:
        raise ChannelCheckError("no channel elements in the expanded listing")
    return count


# data files

def read_table(path, columns):
    """Read a wrdata table with a fixed column count; raise on any defect."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ChannelCheckError(f"missing data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ChannelCheckError(f"{path}:{number}: expected {columns} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ChannelCheckError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise ChannelCheckError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ChannelCheckError(f"{path}: value not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ChannelCheckError(f"{path}: first column not increasing")
    return table


def read_s21(path):
    """Frequency and complex S21 from a wrdata file (frequency, real, imaginary)."""
    table = read_table(path, 3)
    if table[0, 0] <= 0:
        raise ChannelCheckError(f"{path}: frequency not positive")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def loss_db(path, frequency=LOSS_FREQUENCY):
    """Insertion loss -20 log10 |S21| in dB, interpolated on log frequency."""
    frequencies, s21 = read_s21(path)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ChannelCheckError(f"{path}: {frequency:g} Hz outside the sweep")
    magnitude_db = 20 * np.log10(np.abs(s21))
    return -float(np.interp(np.log10(frequency), np.log10(frequencies), magnitude_db))


# pulse

def trapezoid(times, start, width, edge, amplitude):
    """Trapezoid pulse with linear edges; width is between the 50% points."""
    corners_t = [start, start + edge, start + width, start + width + edge]
    corners_v = [0.0, amplitude, amplitude, 0.0]
    return np.interp(times, corners_t, corners_v, left=0.0, right=0.0)


def trapezoid_spectrum(frequencies, start, width, edge, amplitude):
    """Fourier transform of trapezoid(): a rectangle convolved with the edge."""
    centre = start + (width + edge) / 2
    return (amplitude * width * np.sinc(frequencies * width) * np.sinc(frequencies * edge)
            * np.exp(-2j * np.pi * frequencies * centre))


def pulse_from_s21(frequencies, s21, start, width, edge, amplitude, points=FFT_POINTS):
    """Far-end pulse from S21 on a uniform grid whose first point stands for DC.

    S21 is sampled with its full phase (flight delay included) on a grid fine
    enough that the response ends within one period 1/df, so the inverse FFT
    gives the far-end voltage at its true time with no shift to undo.
    """
    step = (frequencies[-1] - frequencies[0]) / (len(frequencies) - 1)
    expected = np.arange(len(frequencies)) * step
    if np.max(np.abs(frequencies - frequencies[0] - expected)) > 1e-6 * step:
        raise ChannelCheckError("S21 grid not uniform")
    if frequencies[0] > 1e-3 * step:
        raise ChannelCheckError("S21 grid does not start near DC")
    if points < 2 * len(frequencies):
        raise ChannelCheckError("too few FFT points for the S21 grid")

    # DC value is real; the first sample is at a negligible offset from 0 Hz
    grid = np.arange(len(frequencies)) * step
    response = s21.copy()
    response[0] = response[0].real
    spectrum = trapezoid_spectrum(grid, start, width, edge, amplitude) * response / 2

    times = np.arange(points) / (points * step)
    voltage = np.fft.irfft(spectrum, points) * points * step
    return times, voltage


def rising_crossing(times, values, level):
    """Time of the first upward crossing of level, linearly interpolated."""
    above = values >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    if len(index) == 0:
        raise ChannelCheckError(f"no rising crossing of {level:g}")
    i = index[0]
    return float(times[i] + (level - values[i]) * (times[i + 1] - times[i])
                 / (values[i + 1] - values[i]))


def compare_pulses(times, reference, candidate, window_start, window_stop):
    """Errors of candidate against reference, in % of the reference peak."""
    peak = np.max(reference)
    if not peak > 0:
        raise ChannelCheckError("reference pulse has no positive peak")
    difference = candidate - reference
    inside = (times >= window_start) & (times <= window_stop)
    if np.count_nonzero(inside) < 2:
        raise ChannelCheckError("rms window holds no samples")
    return {
        "peak_error_pct": 100 * (np.max(candidate) - peak) / peak,
        "max_difference_pct": 100 * np.max(np.abs(difference)) / peak,
        "rms_error_pct": 100 * np.sqrt(np.mean(difference[inside] ** 2)) / peak,
    }


def parse_time(text):
    """Time in seconds from a SPICE-style value such as 10p, 0.5n or 1e-11."""
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)\s*([fpnu]?)s?\s*",
                         text, re.I)
    if not match:
        raise ChannelCheckError(f"unreadable time {text!r}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[match[2].lower()]
    value = float(match[1]) * scale
    if not 0 < value <= 100e-12:
        raise ChannelCheckError(f"maximum step {text!r} outside 0 to 100 ps")
    return value


def pulse_check(directory, s21_path, max_step=TRAN_MAX_STEP):
    """Transient pulse through the channel against the FFT of the ac S21."""
    directory = pathlib.Path(directory)
    t0 = PULSE_START
    deck = directory / "channel_pulse.sp"
    deck.write_text(TRAN_DECK.format(
        channel=CHANNEL_DECK, t0=t0, t1=t0 + EDGE, t2=t0 + UNIT_INTERVAL,
        t3=t0 + UNIT_INTERVAL + EDGE, amplitude=PULSE_AMPLITUDE,
        stop=TRAN_STOP, step=max_step))
    run_ngspice(deck, directory, ["pulse_tran.txt"])

    table = read_table(directory / "pulse_tran.txt", 2)
    if table[-1, 0] < TRAN_STOP * 0.999:
        raise ChannelCheckError("transient stopped early")
    frequencies, s21 = read_s21(s21_path)
    fft_times, fft_voltage = pulse_from_s21(frequencies, s21, t0, UNIT_INTERVAL, EDGE,
                                            PULSE_AMPLITUDE)

    # the FFT response must have died out beyond the transient window
    period = fft_times[-1] + fft_times[1]
    if TRAN_STOP >= period:
        raise ChannelCheckError("transient longer than the FFT period")
    times = np.arange(0, TRAN_STOP, 1e-12)
    tran = np.interp(times, table[:, 0], table[:, 1])
    fft = np.interp(times, fft_times, fft_voltage)
    peak = np.max(tran)
    tail = np.max(np.abs(fft_voltage[fft_times > TRAN_STOP]))

    source_crossing = t0 + EDGE / 2
    arrival = rising_crossing(times, tran, peak / 2)
    arrival_fft = rising_crossing(times, fft, np.max(fft) / 2)
    errors = compare_pulses(times, tran, fft, arrival - RMS_WINDOW_BEFORE,
                            arrival + RMS_WINDOW_AFTER)
    return {
        "flight_delay_ps": 1e12 * (arrival - source_crossing),
        "flight_delay_fft_ps": 1e12 * (arrival_fft - source_crossing),
        "pulse_peak_v": peak,
        "pulse_peak_error_pct": errors["peak_error_pct"],
        "pulse_max_difference_pct": errors["max_difference_pct"],
        "pulse_rms_error_pct": errors["rms_error_pct"],
        "pulse_tail_pct": 100 * tail / peak,
    }


def run_ac(directory):
    """Run the ac bench; return the loss at 800 MHz and the element count."""
    directory = pathlib.Path(directory)
    log = run_ngspice(AC_DECK, directory, ["s21_log.txt", "s21_lin.txt"])
    return {
        "channel_elements": count_elements(log),
        "loss_800mhz_db": loss_db(directory / "s21_log.txt"),
    }


def check(directory, max_step=TRAN_MAX_STEP):
    """All channel figures and the list of failures."""
    figures = run_ac(directory)
    figures.update(pulse_check(directory, pathlib.Path(directory) / "s21_lin.txt", max_step))

    failures = []
    if abs(figures["loss_800mhz_db"] - LOSS_TARGET_DB) > LOSS_TOLERANCE_DB:
        failures.append("loss at 800 MHz")
    if figures["channel_elements"] > ELEMENT_LIMIT:
        failures.append("element count")
    for name in ("pulse_peak_error_pct", "pulse_max_difference_pct", "pulse_rms_error_pct"):
        if abs(figures[name]) > PULSE_TOLERANCE_PCT:
            failures.append(name)
    if figures["pulse_tail_pct"] > TAIL_TOLERANCE_PCT:
        failures.append("pulse_tail_pct")
    return figures, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default: a new temporary folder)")
    parser.add_argument("--step", default="1p",
                        help="transient maximum step, e.g. 10p (default 1p)")
    arguments = parser.parse_args(argv)

    if arguments.dir:
        directory = pathlib.Path(arguments.dir).resolve()
        directory.mkdir(parents=True, exist_ok=True)
    else:
        directory = pathlib.Path(tempfile.mkdtemp(prefix="channel_"))

    try:
        max_step = parse_time(arguments.step)
        figures, failures = check(directory, max_step)
    except ChannelCheckError as error:
        print(f"channel check failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    print(f"pulse_tolerance_pct = {PULSE_TOLERANCE_PCT:g}")
    for name in failures:
        print(f"FAIL {name}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
