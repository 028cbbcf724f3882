"""Tests of the lane measurements against signals with known answers."""

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

UI = 625e-12


def pwl_bits(bits, ui, ramp, ramp_start, low, high, first_start=1e-9):
    """Piecewise-linear bit waveform: each change ramps linearly over `ramp`,
    starting `ramp_start` after the bit boundary (negative to centre it)."""
    levels = [high if bit else low for bit in bits]
    time = [0.0]
    value = [levels[0]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            boundary = first_start + k * ui
            time += [boundary + ramp_start, boundary + ramp_start + ramp]
            value += [levels[k - 1], levels[k]]
    time.append(first_start + (len(bits) + 1) * ui)
    value.append(levels[-1])
    starts = first_start + ui * np.arange(len(bits))
    return np.array(time), np.array(value), starts


# Waveform file

def test_read_wrdata_good_file():
    data = measure.read_wrdata(CASES / "measure_wrdata_good.txt", ["v(a)", "V(B)", "i(v1)"])
    assert set(data) == {"time", "v(a)", "V(B)", "i(v1)"}
    assert np.allclose(data["time"], [0, 1e-10, 2e-10, 3e-10, 4e-10], rtol=0, atol=1e-22)
    assert list(data["v(a)"]) == [0.0, 0.6, 1.2, 1.2, 1.2]
    assert list(data["V(B)"]) == [0.3, 0.45, 0.6, 0.75, 0.9]
    assert data["i(v1)"][2] == -2e-3


def test_read_wrdata_from_ngspice(tmp_path):
    deck = CASES / "measure_wrdata_rc.sp"
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not on PATH"
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    data = measure.read_wrdata(tmp_path / "measure_wrdata_rc.txt", ["v(b)", "i(v1)"])
    # RC of 1 ns from 1 V
    at_1ns = np.interp(1e-9, data["time"], data["v(b)"])
    assert at_1ns == pytest.approx(math.exp(-1), rel=2e-3)
    assert np.interp(1e-9, data["time"], data["i(v1)"]) == pytest.approx(math.exp(-1) * 1e-3, rel=2e-3)


@pytest.mark.parametrize("case", [
    "measure_wrdata_garbled.txt",
    "measure_wrdata_short_row.txt",
    "measure_wrdata_nan.txt",
    "measure_wrdata_time_back.txt",
    "measure_wrdata_one_row.txt",
    "measure_wrdata_pairs.txt",
])
def test_read_wrdata_bad_file(case):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / case, ["v(a)", "v(b)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_read_wrdata_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_missing_vector():
    with pytest.raises(MeasureError, match="v\\(dq\\)"):
        measure.read_wrdata(CASES / "measure_wrdata_good.txt", ["v(a)", "v(dq)"])


# Pattern

def test_prbs7_first_bits_from_all_ones():
    # b[n] = b[n-7] xor b[n-6] with b[-7..-1] = 1: six zeros, then b6 = b[-1] xor b0 = 1
    assert measure.prbs7(16) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def test_prbs7_period_and_balance():
    bits = measure.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 254))
    # Longest runs of an m-sequence of degree 7: seven ones, six zeros
    text = "".join(map(str, bits[:127] * 2))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_prbs7_other_seed_is_a_shift():
    reference = measure.prbs7(127)
    shifted = measure.prbs7(127, seed=0x01)
    assert shifted != reference
    assert any(reference[s:] + reference[:s] == shifted for s in range(127))


@pytest.mark.parametrize("count, seed", [(0, 0x7F), (10, 0), (10, 0x80), (10.0, 0x7F)])
def test_prbs7_bad_arguments(count, seed):
    with pytest.raises(MeasureError):
        measure.prbs7(count, seed)


# Crossings and sampling

def test_crossings_directions():
    time = [0.0, 2.0, 3.0, 7.0]
    value = [0.0, 1.0, 1.0, 0.0]
    assert np.allclose(measure.crossings(time, value, 0.25, "rise"), [0.5])
    assert np.allclose(measure.crossings(time, value, 0.25, "fall"), [6.0])
    assert np.allclose(measure.crossings(time, value, 0.25, "both"), [0.5, 6.0])


def test_crossings_samples_at_level():
    assert np.allclose(measure.crossings([0, 1, 2, 3, 4], [0, 0.5, 1, 0.5, 0], 0.5, "both"), [1, 3])
    assert np.allclose(measure.crossings([0, 1, 2, 3], [0, 0.5, 0.5, 1], 0.5, "rise"), [1.5])
    assert measure.crossings([0, 1, 2], [0, 0.5, 0], 0.5, "both").size == 0


def test_crossings_sine():
    period = 1e-9
    time = np.linspace(0, 2 * period, 2001)
    value = np.sin(2 * np.pi * time / period)
    rise = measure.crossings(time, value, 0.5, "rise")
    fall = measure.crossings(time, value, 0.5, "fall")
    assert np.allclose(rise, np.array([1, 13]) / 12 * period, atol=1e-4 * period)
    assert np.allclose(fall, np.array([5, 17]) / 12 * period, atol=1e-4 * period)


def test_crossings_bad_input():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, math.nan, 1], 0.5, "both")
    with pytest.raises(MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5, "both")
    with pytest.raises(MeasureError):
        measure.crossings([0], [0], 0.5, "both")
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, "both")


def test_sample_bits():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 1.0, 1.0, 0.0]
    assert measure.sample_bits(time, value, [0.2, 0.8, 1.5, 2.7, 3.0], 0.5) == [0, 1, 1, 0, 0]


def test_sample_bits_bad_input():
    time = [0.0, 1.0, 2.0]
    value = [0.0, 1.0, 0.0]
    with pytest.raises(MeasureError):
        measure.sample_bits(time, value, [0.5, 2.1], 0.5)
    with pytest.raises(MeasureError):
        measure.sample_bits(time, value, [-0.1], 0.5)
    with pytest.raises(MeasureError):
        measure.sample_bits(time, value, [], 0.5)
    with pytest.raises(MeasureError, match="undecided"):
        measure.sample_bits(time, value, [0.5], 0.5)


# Bit compare

def test_align_finds_offset_and_counts_errors():
    sent = measure.prbs7(127)
    received = [1, 0, 1, 1, 0] + list(sent) + [0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 1]
    for position in (5 + 0, 5 + 40, 5 + 126):
        received[position] ^= 1
    assert measure.align_and_compare(sent, received, 16) == (5, 3, 127)


def test_align_tie_takes_lowest_offset():
    assert measure.align_and_compare([0, 1, 0, 1], [0, 1, 0, 1, 0, 1], 2) == (0, 0, 4)
    # Offsets 1 and 2 both give one error, offset 0 three
    assert measure.align_and_compare([1, 1, 0, 0], [0, 1, 1, 1, 0, 1], 2) == (1, 1, 4)
    # Offset 1 clean, offset 0 two errors
    assert measure.align_and_compare([1, 1, 0, 0], [0, 1, 1, 0, 0, 0], 2) == (1, 0, 4)


def test_align_bad_input():
    with pytest.raises(MeasureError):
        measure.align_and_compare([1, 0, 1], [1, 0, 1, 1], 2)
    with pytest.raises(MeasureError):
        measure.align_and_compare([], [1, 0], 0)
    with pytest.raises(MeasureError):
        measure.align_and_compare([1, 0], [1, 2], 0)
    with pytest.raises(MeasureError):
        measure.align_and_compare([1, 0], [1, 0], -1)


# Eye

def test_eye_height_centred_ramps():
    # Ramps of 400 ps centred on the boundaries, 0.3 to 0.9 V: over 0.55 UI
    # (343.75 ps) centred in the bit the window ends 140.625 ps from each
    # boundary, where a one stands at 0.6 + 0.3 * 140.625 / 200 = 0.8109375 V
    # and a zero at 0.3890625 V, so the height is 0.421875 V.
    bits = measure.prbs7(127)
    time, value, starts = pwl_bits(bits, UI, 400e-12, -200e-12, 0.3, 0.9)
    height, centre = measure.eye_height(time, value, starts, bits, UI)
    assert height == pytest.approx(0.421875, abs=1e-9)
    assert centre == pytest.approx(0.5, abs=1e-12)


def test_eye_height_late_eye():
    # Ramps of 400 ps starting at the boundary: the latest window (start at
    # 281.25 ps) is best, ones at 0.3 + 0.6 * 281.25 / 400 = 0.721875 V, zeros
    # at 0.478125 V, height 0.24375 V, centre (281.25 + 171.875) / 625 = 0.725.
    bits = measure.prbs7(127)
    time, value, starts = pwl_bits(bits, UI, 400e-12, 0.0, 0.3, 0.9)
    height, centre = measure.eye_height(time, value, starts, bits, UI)
    assert height == pytest.approx(0.24375, abs=1e-9)
    assert centre == pytest.approx(0.725, abs=1e-12)


def test_eye_height_window_width():
    # Same late eye over 0.3 UI (187.5 ps): windows starting 400 to 437.5 ps
    # clear the ramp and tie at 0.6 V; the one starting at 400 ps is nearest
    # the UI centre, centre (400 + 93.75) / 625 = 0.79.
    bits = measure.prbs7(127)
    time, value, starts = pwl_bits(bits, UI, 400e-12, 0.0, 0.3, 0.9)
    height, centre = measure.eye_height(time, value, starts, bits, UI, width_ui=0.3)
    assert height == pytest.approx(0.6, abs=1e-9)
    assert centre == pytest.approx(0.79, abs=1e-9)


def test_eye_height_uses_inner_samples():
    # A dip to 0.75 V at the centre of one '1' bit lies inside every window
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 0]
    time, value, starts = pwl_bits(bits, UI, 50e-12, -25e-12, 0.3, 0.9)
    centre_time = starts[2] + UI / 2
    dip = [centre_time - 0.05 * UI, centre_time, centre_time + 0.05 * UI]
    order = np.argsort(np.concatenate([time, dip]))
    time = np.concatenate([time, dip])[order]
    value = np.concatenate([value, [0.9, 0.75, 0.9]])[order]
    height, _ = measure.eye_height(time, value, starts, bits, UI)
    assert height == pytest.approx(0.45, abs=1e-9)


def test_eye_height_closed_eye_is_negative():
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 0]
    time, value, starts = pwl_bits(bits, UI, 50e-12, -25e-12, 0.7, 0.6)
    height, centre = measure.eye_height(time, value, starts, bits, UI)
    assert height == pytest.approx(-0.1, abs=1e-9)
    assert centre == pytest.approx(0.5, abs=1e-12)


def test_eye_height_bad_input():
    bits = [0, 1, 1, 0]
    time, value, starts = pwl_bits(bits, UI, 50e-12, -25e-12, 0.3, 0.9)
    with pytest.raises(MeasureError):
        measure.eye_height(time, value, starts, [1, 1, 1, 1], UI)
    with pytest.raises(MeasureError):
        measure.eye_height(time, value, starts, [0, 0, 0, 0], UI)
    with pytest.raises(MeasureError):
        measure.eye_height(time, value, starts + 10e-9, bits, UI)
    with pytest.raises(MeasureError):
        measure.eye_height(time, value, starts[:3], bits, UI)
    bad = value.copy()
    bad[2] = math.nan
    with pytest.raises(MeasureError):
        measure.eye_height(time, bad, starts, bits, UI)
    with pytest.raises(MeasureError):
        measure.eye_height(time, value, starts, bits, UI, width_ui=0.0)


def test_eye_width_late_eye():
    # Ramps of 400 ps from the boundary: at 0.6 V ones and zeros open from
    # 200 ps to the end of the UI (425 ps, centre 412.5 ps); at 0.75 V ones
    # open from 300 ps and zeros from 100 ps (325 ps, centre 462.5 ps).
    bits = measure.prbs7(127)
    time, value, starts = pwl_bits(bits, UI, 400e-12, 0.0, 0.3, 0.9)
    width, centre = measure.eye_width(time, value, starts, bits, UI, 0.6)
    assert width == pytest.approx(425e-12, abs=1e-18)
    assert centre == pytest.approx(0.66, abs=1e-9)
    width, centre = measure.eye_width(time, value, starts, bits, UI, 0.75)
    assert width == pytest.approx(325e-12, abs=1e-18)
    assert centre == pytest.approx(0.74, abs=1e-9)


def test_eye_width_closed_eye():
    bits = [0, 1, 1, 0, 1, 0]
    time, value, starts = pwl_bits(bits, UI, 50e-12, -25e-12, 0.7, 0.6)
    assert measure.eye_width(time, value, starts, bits, UI, 0.65) == (0.0, None)


# Write timing

def strobe(bit_count, ui, shifts, first_start=1e-9, ramp=60e-12):
    """DQS pair crossing at each bit centre plus shifts[k]."""
    time = [0.0]
    true = [0.6]
    for k in range(bit_count):
        crossing = first_start + (k + 0.5) * ui + shifts[k]
        time += [crossing - ramp / 2, crossing + ramp / 2]
        true += [0.6, 1.2] if k % 2 == 0 else [1.2, 0.6]
    time.append(first_start + (bit_count + 1) * ui)
    true.append(true[-1])
    time = np.array(time)
    true = np.array(true)
    return time, true, 1.8 - true


def write_pins(bits, shifts):
    dq_time, dq_value, _ = pwl_bits(bits, UI, 60e-12, -30e-12, 0.6, 1.2)
    dqs_time, dqs_t, dqs_c = strobe(len(bits), UI, shifts)
    time = np.union1d(dq_time, dqs_time)
    return (time, np.interp(time, dq_time, dq_value),
            np.interp(time, dqs_time, dqs_t), np.interp(time, dqs_time, dqs_c))


@pytest.mark.parametrize("shift_ps", [0.0, 40.0, -40.0])
def test_skew_uniform_shift(shift_ps):
    bits = measure.prbs7(127)
    time, dq, dqs_t, dqs_c = write_pins(bits, [shift_ps * 1e-12] * len(bits))
    mean, worst = measure.skew(time, dq, dqs_t, dqs_c, 0.9, UI)
    assert mean == pytest.approx(shift_ps, abs=1e-3)
    assert worst == pytest.approx(shift_ps, abs=1e-3)


@pytest.mark.parametrize("early, late, worst_expected", [
    (10.0, -30.0, -30.0),
    (-30.0, 10.0, -30.0),
    (30.0, -10.0, 30.0),
    (-10.0, 30.0, 30.0),
])
def test_skew_worst_keeps_sign(early, late, worst_expected):
    # DQ changes at the starts of bits 2 and 5 only
    bits = [0, 0, 1, 1, 1, 0, 0, 0]
    shifts = [0.0] * len(bits)
    shifts[2] = early * 1e-12
    shifts[5] = late * 1e-12
    time, dq, dqs_t, dqs_c = write_pins(bits, shifts)
    mean, worst = measure.skew(time, dq, dqs_t, dqs_c, 0.9, UI)
    assert mean == pytest.approx((early + late) / 2, abs=1e-3)
    assert worst == pytest.approx(worst_expected, abs=1e-3)


def test_skew_needs_a_strobe_edge():
    bits = [0, 0, 1, 1, 1, 0, 0, 0]
    dq_time, dq_value, _ = pwl_bits(bits, UI, 60e-12, -30e-12, 0.6, 1.2)
    dqs_time, dqs_t, dqs_c = strobe(4, UI, [0.0] * 4)
    time = np.union1d(dq_time, dqs_time)
    pins = (np.interp(time, dq_time, dq_value), np.interp(time, dqs_time, dqs_t),
            np.interp(time, dqs_time, dqs_c))
    # Bit 5 starts after the strobe has stopped
    with pytest.raises(MeasureError):
        measure.skew(time, *pins, 0.9, UI)
    mean, worst = measure.skew(time, *pins, 0.9, UI, t_end=1e-9 + 4 * UI)
    assert (mean, worst) == (pytest.approx(0.0, abs=1e-3), pytest.approx(0.0, abs=1e-3))


def test_skew_bad_input():
    bits = [0, 0, 1, 1, 1, 0, 0, 0]
    time, dq, dqs_t, dqs_c = write_pins(bits, [0.0] * len(bits))
    with pytest.raises(MeasureError):
        measure.skew(time, np.full(time.size, 0.6), dqs_t, dqs_c, 0.9, UI)
    with pytest.raises(MeasureError):
        measure.skew(time, dq, dqs_t, dqs_t, 0.9, UI)
    with pytest.raises(MeasureError):
        measure.skew(time, dq, dqs_t, dqs_c, 0.9, 625.0)
    with pytest.raises(MeasureError):
        measure.skew(time, dq[:-1], dqs_t, dqs_c, 0.9, UI)


# Energy

def energy_case():
    # Points off the window ends, so the ends are interpolated
    time = np.arange(0.0, 100.5e-9, 7e-9)
    time[-1] = 100e-9
    vddq_current = np.full(time.size, 10e-3)
    vdd_current = 2e-3 * time / 100e-9
    return time, vddq_current, vdd_current


def test_energy_per_bit():
    # 1.2 V x 10 mA x 50 ns = 600 pJ; 1.8 V x 2 mA x (70^2 - 20^2) / 200 ns = 81 pJ
    time, vddq_current, vdd_current = energy_case()
    energy = measure.energy_per_bit(time, [vddq_current, vdd_current],
                                    [1.2, np.full(time.size, 1.8)], 20e-9, 70e-9, 80)
    assert energy * 1e12 == pytest.approx(681 / 80, rel=1e-9, abs=0)


def test_energy_returned_current_subtracts():
    time, vddq_current, _ = energy_case()
    energy = measure.energy_per_bit(time, [vddq_current, -0.25 * vddq_current],
                                    [1.2, 1.2], 20e-9, 70e-9, 80)
    assert energy * 1e12 == pytest.approx(450 / 80, rel=1e-9, abs=0)


def parts_case():
    time, vddq_current, vdd_current = energy_case()
    currents = {"i(vq)": vddq_current, "i(vd)": vdd_current}
    voltages = {"i(vq)": 1.2, "i(vd)": 1.8}
    windows = {"early": (20e-9, 70e-9), "late": (30e-9, 80e-9)}
    return time, currents, voltages, windows


def test_part_energies_by_window_and_share():
    # early: 600 and 81 pJ as above; late: 1.8 V x 2 mA x (80^2 - 30^2) / 200 ns = 99 pJ
    time, currents, voltages, windows = parts_case()
    parts = [("both", ("i(vq)", "i(vd)"), 1.0, "early"), ("core_late", ("i(vd)",), 1.0, "late"),
             ("core_eighth", ("i(vd)",), 0.125, "early")]
    energies = measure.part_energies(time, currents, voltages, parts, windows)
    assert energies["both"] * 1e12 == pytest.approx(681, rel=1e-9)
    assert energies["core_late"] * 1e12 == pytest.approx(99, rel=1e-9)
    assert energies["core_eighth"] * 1e12 == pytest.approx(81 / 8, rel=1e-9)


def test_part_energies_bad_input():
    time, currents, voltages, windows = parts_case()
    for parts in ([("x", ("i(vz)",), 1.0, "early")], [("x", (), 1.0, "early")],
                  [("x", ("i(vd)",), 1.0, "middle")], [("x", ("i(vd)",), 0.0, "early")],
                  [("x", ("i(vd)",), 2.0, "early")], [("x", ("i(vd)",), math.nan, "early")]):
        with pytest.raises(MeasureError):
            measure.part_energies(time, currents, voltages, parts, windows)
    with pytest.raises(MeasureError):
        measure.part_energies(time, currents, {"i(vq)": 1.2}, [("x", ("i(vd)",), 1.0, "early")], windows)
    bad = dict(currents, **{"i(vd)": np.where(time > 50e-9, math.nan, currents["i(vd)"])})
    with pytest.raises(MeasureError):
        measure.part_energies(time, bad, voltages, [("x", ("i(vd)",), 1.0, "early")], windows)
    with pytest.raises(MeasureError):
        measure.part_energies(time, currents, voltages, [("x", ("i(vd)",), 1.0, "late")],
                              {"late": (30e-9, 120e-9)})


def test_energy_bad_input():
    time, vddq_current, vdd_current = energy_case()
    with pytest.raises(MeasureError):
        measure.energy_per_bit(time, [vddq_current], [1.2], 20e-9, 120e-9, 80)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(time, [vddq_current], [1.2], 30e-9, 30e-9, 80)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(time, [vddq_current], [1.2], 20e-9, 70e-9, 0)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(time, [vddq_current, vdd_current], [1.2], 20e-9, 70e-9, 80)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(time, [], [], 20e-9, 70e-9, 80)
    bad = vdd_current.copy()
    bad[3] = math.nan
    with pytest.raises(MeasureError):
        measure.energy_per_bit(time, [vddq_current, bad], [1.2, 1.8], 20e-9, 70e-9, 80)
