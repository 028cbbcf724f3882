"""Tests of the strobe delay bench measurements against signals with known answers."""

import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import delay  # noqa: E402
from delay import BenchError  # noqa: E402

VDD = 1.8
VDDQ = 1.2


def pwl_value(points, t):
    """Value at t of a piecewise-linear list of (time, value), held flat outside it."""
    if t <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def square(edges, delays, ramp_ps, low, high):
    """Rail-to-rail waveform with its edges at edges[k] + delays[k], rising first, 50% points there."""
    points = [(0.0, low)]
    level = low
    for edge, shift in zip(edges, delays):
        centre = edge + delay.EDGE_PS / 2 + shift
        target = high if level == low else low
        points += [(centre - ramp_ps / 2, level), (centre + ramp_ps / 2, target)]
        level = target
    return points


def burst_waves(code, out_delays, rx_delays, drop_out_edge=None):
    """Waveforms of one burst, sampled every picosecond, with the given delays in ps."""
    burst = delay.schedule([code])[0]
    edges = burst["edges"]
    low = burst["start"] + delay.SETTLE_PS
    true = [(0.0, VDDQ), (low, VDDQ), (low + delay.EDGE_PS, 0.0)]
    comp = [(0.0, VDDQ)]
    for index, edge in enumerate(edges):
        rising = index % 2 == 0
        true += [(edge, 0.0 if rising else VDDQ), (edge + delay.EDGE_PS, VDDQ if rising else 0.0)]
        comp += [(edge, VDDQ if rising else 0.0), (edge + delay.EDGE_PS, 0.0 if rising else VDDQ)]
    idle = edges[-1] + delay.UI_PS
    true += [(idle, 0.0), (idle + delay.EDGE_PS, VDDQ)]
    clk = square(edges, rx_delays, 40.0, 0.0, VDD)
    out_edges = list(zip(edges, out_delays))
    if drop_out_edge is not None:
        # a swallowed pulse: two edges of the output go missing
        del out_edges[drop_out_edge:drop_out_edge + 2]
    out = square([e for e, _ in out_edges], [d for _, d in out_edges], 60.0, 0.0, VDD)
    times = [float(t) for t in range(0, int(burst["end"]) + 1)]
    return burst, {
        "time": [t * 1e-12 for t in times],
        "v(dqs_t)": [pwl_value(true, t) for t in times],
        "v(dqs_c)": [pwl_value(comp, t) for t in times],
        "v(clk)": [pwl_value(clk, t) for t in times],
        "v(out)": [pwl_value(out, t) for t in times],
    }


# Crossings

def test_crossing_times_and_directions():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0]
    found = delay.crossings(times, values, 0.25, 0.1, 0.0, 10.0)
    assert found == [(1.25, 1), (3.75, -1)]


def test_crossing_window_is_applied():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0]
    assert delay.crossings(times, values, 0.5, 0.1, 2.0, 10.0) == [(3.5, -1)]


def test_signal_resting_at_the_level_gives_no_crossing():
    # an idle strobe sits at zero difference with numerical noise around it
    times = [float(t) for t in range(8)]
    values = [0.0, 1e-6, -1e-6, 2e-6, 0.0, -3e-6, 1e-6, 0.0]
    assert delay.crossings(times, values, 0.0, 0.1, 0.0, 10.0) == []


def test_crossing_counts_only_after_the_band():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [-1.0, 0.05, -1.0, 1.0, 1.0]
    assert delay.crossings(times, values, 0.0, 0.1, 0.0, 10.0) == [(2.5, 1)]


def test_crossing_rejects_bad_input():
    with pytest.raises(BenchError):
        delay.crossings([0.0, 1.0], [0.0], 0.5, 0.1, 0.0, 1.0)
    with pytest.raises(BenchError):
        delay.crossings([0.0], [0.0], 0.5, 0.1, 0.0, 1.0)
    with pytest.raises(BenchError):
        delay.crossings([0.0, 1.0], [0.0, 1.0], 0.5, 0.0, 0.0, 1.0)


def test_edge_sequence_must_match():
    assert delay.edges([(1.0, 1), (2.0, -1)], [1, -1]) == [1.0, 2.0]
    with pytest.raises(BenchError):
        delay.edges([(1.0, -1), (2.0, 1)], [1, -1])
    with pytest.raises(BenchError):
        delay.edges([(1.0, 1)], [1, -1])


# One burst

def test_burst_delays_known_answer():
    out = [700.0, 760.0, 712.0, 751.0]
    rx = [200.0, 223.0, 205.0, 231.0]
    burst, waves = burst_waves(7, out, rx)
    result = delay.burst_delays(waves, burst, VDD)
    expected = out + rx[2:]
    assert result == pytest.approx(expected, abs=0.5)


def test_burst_delays_keep_rise_and_fall_apart():
    # fall slower than rise, then the reverse: each figure must land in its own column
    burst, waves = burst_waves(3, [600.0, 650.0, 600.0, 650.0], [200.0, 240.0, 200.0, 240.0])
    first = delay.burst_delays(waves, burst, VDD)
    burst, waves = burst_waves(3, [650.0, 600.0, 650.0, 600.0], [240.0, 200.0, 240.0, 200.0])
    second = delay.burst_delays(waves, burst, VDD)
    assert first == pytest.approx([600.0, 650.0, 600.0, 650.0, 200.0, 240.0], abs=0.5)
    assert second == pytest.approx([650.0, 600.0, 650.0, 600.0, 240.0, 200.0], abs=0.5)


def test_swallowed_pulse_fails():
    burst, waves = burst_waves(5, [700.0, 760.0, 712.0, 751.0], [200.0] * 4, drop_out_edge=2)
    with pytest.raises(BenchError):
        delay.burst_delays(waves, burst, VDD)


def test_output_outside_the_burst_fails():
    # an output that arrives after the burst window has no edges inside it
    burst, waves = burst_waves(0, [1e5] * 4, [200.0] * 4)
    with pytest.raises(BenchError):
        delay.burst_delays(waves, burst, VDD)


# Figures over the table

def rows_from(rise, fall, rise_first=None, fall_first=None, rx=(200.0, 210.0)):
    rise_first = rise_first or rise
    fall_first = fall_first or fall
    return {code: [rise_first[code], fall_first[code], rise[code], fall[code], rx[0], rx[1]]
            for code in range(len(rise))}


def test_figures_known_answer():
    rise = [700.0, 716.0, 733.0, 749.0]
    fall = [720.0, 735.0, 751.0, 768.0]
    rows = rows_from(rise, fall, rise_first=[703.0, 716.0, 733.0, 749.0],
                     fall_first=[720.0, 735.0, 744.0, 768.0])
    result = delay.figures(rows, 0.31)
    assert result["step_ps"] == pytest.approx(17.0)
    assert result["insertion_ps"] == pytest.approx(710.0)
    assert result["range_ui"] == pytest.approx((758.5 - 710.0) / 625.0)
    assert result["first_edge_error_ps"] == pytest.approx(7.0)
    assert result["duty_error_ps"] == pytest.approx(20.0)
    assert result["supply_sensitivity"] == pytest.approx(0.31)
    assert result["rx_delay_ps"] == pytest.approx(210.0)
    assert result["rx_duty_error_ps"] == pytest.approx(10.0)
    assert result["monotonic"] == 1


def test_figures_pick_the_worst_in_either_order():
    base = [700.0, 715.0, 730.0]
    late = [700.0, 715.0, 752.0]
    first = delay.figures(rows_from(late, base), 0.0)
    second = delay.figures(rows_from(base, late), 0.0)
    assert first["step_ps"] == pytest.approx(37.0)
    assert second["step_ps"] == pytest.approx(37.0)
    assert first["duty_error_ps"] == pytest.approx(22.0)
    assert second["duty_error_ps"] == pytest.approx(22.0)
    early = delay.figures(rows_from(base, base, rise_first=[700.0, 709.0, 730.0]), 0.0)
    lagging = delay.figures(rows_from(base, base, fall_first=[700.0, 715.0, 741.0]), 0.0)
    assert early["first_edge_error_ps"] == pytest.approx(6.0)
    assert lagging["first_edge_error_ps"] == pytest.approx(11.0)


def test_falling_code_is_not_monotonic():
    result = delay.figures(rows_from([700.0, 690.0, 720.0], [700.0, 710.0, 720.0]), 0.0)
    assert result["monotonic"] == 0
    assert result["step_ps"] == pytest.approx(30.0)


def test_figures_reject_bad_tables():
    with pytest.raises(BenchError):
        delay.figures(rows_from([700.0], [700.0]), 0.0)
    with pytest.raises(BenchError):
        delay.figures({0: [700.0] * 6, 2: [730.0] * 6}, 0.0)
    rows = rows_from([700.0, 715.0], [700.0, 715.0])
    rows[1][3] = float("nan")
    with pytest.raises(BenchError):
        delay.figures(rows, 0.0)
    rows = rows_from([700.0, 715.0], [700.0, 715.0])
    rows[1] = rows[1][:5]
    with pytest.raises(BenchError):
        delay.figures(rows, 0.0)


# Supply sensitivity

def test_sensitivity_known_answer():
    # 5% less VDD and 2.5% more delay is 0.5% of delay per % of VDD
    assert delay.sensitivity_figure(1000.0, 1025.0) == pytest.approx(0.5)
    assert delay.sensitivity_figure(1000.0, 985.0) == pytest.approx(0.3)


def test_sensitivity_rejects_missing_delays():
    for nominal, low in ((0.0, 1000.0), (1000.0, float("nan")), (-5.0, 10.0)):
        with pytest.raises(BenchError):
            delay.sensitivity_figure(nominal, low)


def test_used_sensitivity_picks_the_worst_in_either_order():
    rows = {code: [0, 0, 700.0 + 10 * code, 700.0 + 10 * code, 0, 0] for code in range(160)}
    worse_early = {0: [0, 0, 721.0, 721.0, 0, 0], 32: [0, 0, 1030.0, 1030.0, 0, 0]}
    worse_late = {0: [0, 0, 707.0, 707.0, 0, 0], 32: [0, 0, 1045.5, 1045.5, 0, 0]}
    assert delay.used_sensitivity(rows, worse_early) == pytest.approx(0.6)
    assert delay.used_sensitivity(rows, worse_late) == pytest.approx(0.5)


def test_used_sensitivity_leaves_out_codes_past_one_ui():
    rows = {code: [0, 0, 700.0 + 10 * code, 700.0 + 10 * code, 0, 0] for code in range(160)}
    # code 80 is at 1500 ps, beyond the insertion plus one UI, so its large change is not used
    low = {0: [0, 0, 707.0, 707.0, 0, 0], 80: [0, 0, 1700.0, 1700.0, 0, 0]}
    assert delay.used_sensitivity(rows, low) == pytest.approx(0.2)
    with pytest.raises(BenchError):
        delay.used_sensitivity(rows, {200: [0, 0, 1.0, 1.0, 0, 0]})


# Waveform file

def test_read_waves_good_file(tmp_path):
    path = tmp_path / "good.data"
    path.write_text(" time v(dqs_t) v(dqs_c) v(clk) v(out)\n 0 1.2 1.2 0 0\n 1e-12 1.1 1.2 0.5 0.25\n")
    waves = delay.read_waves(path)
    assert waves["time"] == [0.0, 1e-12]
    assert waves["v(clk)"] == [0.0, 0.5]
    assert waves["v(out)"] == [0.0, 0.25]


@pytest.mark.parametrize("name", ["garbled", "nan", "short_row", "time_back", "swapped_header",
                                  "one_row", "empty"])
def test_read_waves_rejects_bad_files(name):
    with pytest.raises(BenchError):
        delay.read_waves(CASES / f"delay_waves_{name}.txt")


def test_read_waves_missing_file(tmp_path):
    with pytest.raises(BenchError):
        delay.read_waves(tmp_path / "absent.data")


# Schedule and sources

def test_schedule_and_sources_run_forward():
    bursts = delay.schedule([0, 1, 80, 159])
    for before, after in zip(bursts, bursts[1:]):
        assert after["start"] >= before["end"]
    for burst in bursts:
        assert [b - a for a, b in zip(burst["edges"], burst["edges"][1:])] == [delay.UI_PS] * 3
    for line in delay.sources(bursts, VDDQ).splitlines() + delay.selects(bursts, VDD).splitlines():
        times = [float(t) for t in re.findall(r"([0-9.]+)p ", line)]
        assert all(b > a for a, b in zip(times, times[1:])), line


def test_selects_follow_the_code():
    bursts = delay.schedule([3, 4])
    lines = dict(line.split(" ", 1) for line in delay.selects(bursts, VDD).splitlines()
                 if line.startswith("Vsel"))
    assert lines["Vsel2"].endswith(f" 0 {VDD}")
    assert "PWL" in lines["Vsel3"]
    assert lines["Vsel4"].endswith(" 0 0")


def test_parse_codes():
    assert delay.parse_codes("0-3,7") == [0, 1, 2, 3, 7]
    with pytest.raises(BenchError):
        delay.parse_codes("150-160")
    with pytest.raises(ValueError):
        delay.parse_codes("one")


# Whole bench

def test_bench_fails_without_its_inputs(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "absent.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "absent_netlist.spice"), SIGNOFF_VDD="1.8",
               SIGNOFF_VDDQ="1.2", SIGNOFF_CORNER="tt", SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "delay.py")], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "delay bench failed" in result.stderr
    assert not (tmp_path / "delay_table.csv").exists()
    assert math.isfinite(result.returncode)
