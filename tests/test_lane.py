"""Lane bench: stimulus, read timing and failure on bad inputs."""
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))

import lane  # noqa: E402


def test_wrong_corner_stops_with_a_clear_error():
    result = subprocess.run([sys.executable, "bench/lane.py", "--corner", "nokit"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60,
                            env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")})
    assert result.returncode != 0
    assert "unknown corner 'nokit'" in result.stderr


def test_missing_signoff_input_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "absent.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent_cells.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="25", SIGNOFF_VDDQ="1.2")
    result = subprocess.run([sys.executable, "bench/lane.py"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, env=environment)
    assert result.returncode != 0
    assert "missing input file" in result.stderr


def test_partial_signoff_environment_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        environment.pop(name, None)
    result = subprocess.run([sys.executable, "bench/lane.py"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, env=environment)
    assert result.returncode != 0
    assert "missing environment" in result.stderr


def probe_waves(first_late_ps, insertion_ps, edges=12):
    """Strobe at the pad from 2 ns, one crossing a UI; slicer clock rising insertion_ps after each rising
    crossing, the first first_late_ps later still; DQ at the slicer input alternating with the bits."""
    ui = lane.UI
    time_axis = np.arange(0.0, 2e-9 + (edges + 6) * ui, 1e-12)
    first = 2e-9
    strobe = np.where(time_axis < first - ui, 0.0, np.where(((time_axis - first) // ui) % 2 == 0, 1.2, 0.0))
    clock = np.zeros_like(time_axis)
    for k in range(edges // 2):
        rise = first + 2 * k * ui + (insertion_ps + (first_late_ps if k == 0 else 0.0)) * 1e-12
        clock[(time_axis >= rise) & (time_axis < rise + ui)] = 1.8
    sent = [k % 2 for k in range(edges - len(lane.SYNC))]
    levels = lane.SYNC + sent
    dq = np.full_like(time_axis, 0.8)
    for k, bit in enumerate(levels):
        inside = (time_axis >= first + k * ui) & (time_axis < first + (k + 1) * ui)
        dq[inside] = 1.1 if bit else 0.5
    data = {"time": time_axis, "v(rx_rst)": np.where(time_axis < first - 0.5 * ui, 1.8, 0.0),
            "v(dqs_t)": strobe, "v(dqs_c)": 1.2 - strobe,
            "v(xslice.xreceiver.slicer_clk)": clock, "v(xslice.dq_core)": dq}
    plan = {"turn": 0.0, "stop": time_axis[-1], "bits": levels}
    return data, plan, sent


def insertions(data, plan):
    _, pad_edges, slicer_clock = lane.read_timing(SimpleNamespace(vdd=1.8, vddq=1.2), data, plan)
    return slicer_clock[0] - pad_edges[0], lane.steady_insertion(pad_edges, slicer_clock)


def test_steady_insertion_ignores_a_late_first_edge_after_idle():
    data, plan, _ = probe_waves(first_late_ps=200.0, insertion_ps=1000.0)
    first, steady = insertions(data, plan)
    assert first == pytest.approx(1200e-12, abs=2e-12)
    assert steady == pytest.approx(1000e-12, abs=2e-12)


def test_steady_insertion_is_not_halved_or_doubled():
    data, plan, _ = probe_waves(first_late_ps=0.0, insertion_ps=1700.0)
    assert insertions(data, plan)[1] == pytest.approx(1700e-12, abs=2e-12)


def test_read_timing_fails_with_too_few_strobe_edges():
    data, plan, _ = probe_waves(first_late_ps=0.0, insertion_ps=1000.0, edges=6)
    with pytest.raises(lane.LaneError):
        insertions(data, plan)


def test_pwl_levels_and_edges():
    text = lane.pwl([1, 0, 0, 1], 1e-9, 1e-9, 0.0, 1.2, edge=40e-12)
    values = [float(token) for token in text[4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    assert points[0] == (0.0, 1.2)
    # falls around 2 ns, rises around 4 ns, nothing else
    assert points[1] == (pytest.approx(1.98e-9), 1.2)
    assert points[2] == (pytest.approx(2.02e-9), 0.0)
    assert points[3] == (pytest.approx(3.98e-9), 0.0)
    assert points[4] == (pytest.approx(4.02e-9), 1.2)
    assert len(points) == 5


def test_code_bits_and_thermometer():
    assert lane.code_bits(37, 7) == [1, 0, 1, 0, 0, 1, 0]
    assert lane.code_bits(1, 6) == [1, 0, 0, 0, 0, 0]
    units = lane.thermometer(3)
    assert units[:4] == [1, 1, 1, 0] and sum(units) == 3 and len(units) == 160


def test_read_plan_keeps_sync_before_the_burst():
    burst = [0, 1] * 20
    plan = lane.plan_of(burst, "read")
    assert plan["first_edge"] == pytest.approx(plan["preamble"] + 2 * lane.TCK)
    # the gate opens in the preamble's quiet clock, before the toggle
    assert plan["preamble"] < plan["gate"] < plan["preamble"] + lane.TCK
    assert plan["turn"] < plan["preamble"]
    assert len(plan["bits"]) % 2 == 0


def pwl_points(line):
    values = [float(token) for token in line[line.index("PWL(") + 4:line.rindex(")")].split()]
    return list(zip(values[0::2], values[1::2]))


def test_read_strobe_plays_the_two_clock_preamble_with_one_toggle():
    codes = {"pu_code": 20, "pd_code": 30, "vref_code": 35, "trim": 24, "delay_code": 10}
    body, plan = lane.lane_body(SimpleNamespace(vdd=1.8, vddq=1.2), codes, [0, 1] * 8, "read")
    line = next(text for text in body if text.startswith("Vsrc_dqs_t "))
    points = pwl_points(line)
    # low from the preamble's start, up one clock later, down half a clock after, up again with bit 0
    changes = [(moment, value) for (moment, value), (_, before) in zip(points[1:], points) if value != before]
    assert changes[0][1] == pytest.approx(1.2) and changes[1][1] == 0.0 and changes[2][1] == pytest.approx(1.2)
    edge = lane.DRAM_EDGE / 2
    assert changes[0][0] == pytest.approx(plan["preamble"] + lane.TCK + edge)
    assert changes[1][0] == pytest.approx(plan["preamble"] + lane.TCK + lane.UI + edge)
    assert changes[2][0] == pytest.approx(plan["first_edge"] + edge)
    complement = pwl_points(next(text for text in body if text.startswith("Vsrc_dqs_c ")))
    assert complement[0][1] == pytest.approx(1.2)
