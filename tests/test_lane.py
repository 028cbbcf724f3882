"""Lane bench: code picks, stimulus and failure on bad inputs."""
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


def test_delay_pick_takes_the_lowest_code_near_mid_bit():
    # 10 ps a code from 700 ps; with 70 ps of clock tail, mid-bit (1.5 UI = 937.5 ps) is near code 17
    table = [{"code": code, "delay_ps": 700.0 + 10.0 * code} for code in range(160)]
    code, delay = lane.pick_delay(table, 70.0, 0.5)
    assert code == 17
    assert delay == pytest.approx(870.0)


def test_delay_pick_fails_when_no_code_reaches_mid_bit():
    table = [{"code": code, "delay_ps": 700.0 + 0.1 * code} for code in range(160)]
    with pytest.raises(lane.LaneError):
        lane.pick_delay(table, 0.0, 0.5)


def test_delay_pick_prefers_lower_code_over_a_later_window():
    # mid-bit reached at code 5 (exactly) and again one UI later at code 67.5; the lower one wins
    table = [{"code": code, "delay_ps": 887.5 + 10.0 * (code - 5)} for code in range(160)]
    code, _ = lane.pick_delay(table, 50.0, 0.5)
    assert code == 5


def test_delay_pick_is_not_fooled_by_a_factor_of_two():
    table = [{"code": code, "delay_ps": 600.0 + 20.0 * code} for code in range(160)]
    code, delay = lane.pick_delay(table, 0.0, 0.5)
    assert (delay / 625.0) % 1.0 == pytest.approx(0.5, abs=0.02)
    assert code == 17


def test_delay_pick_follows_the_target_phase():
    # 10 ps a code from 700 ps: 0.58 UI of the second bit (987.5 ps) is code 29 with no offset,
    # and a 100 ps offset moves it ten codes down
    table = [{"code": code, "delay_ps": 700.0 + 10.0 * code} for code in range(160)]
    assert lane.pick_delay(table, 0.0, 0.58)[0] == 29
    assert lane.pick_delay(table, 100.0, 0.58)[0] == 19
    assert lane.pick_delay(table, -100.0, 0.58)[0] == 39


def test_working_codes_stop_at_the_first_missing_code():
    table = [{"code": code, "delay_ps": 10.0 * code} for code in (0, 1, 2, 3, 5, 6)]
    assert [row["code"] for row in lane.working_codes(table)] == [0, 1, 2, 3]
    assert [row["code"] for row in lane.working_codes(list(reversed(table)))] == [3, 2, 1, 0]
    with pytest.raises(lane.LaneError):
        lane.working_codes([{"code": 1, "delay_ps": 10.0}, {"code": 2, "delay_ps": 20.0}])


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


def test_probe_insertion_ignores_a_late_first_edge_after_idle():
    data, plan, sent = probe_waves(first_late_ps=200.0, insertion_ps=1000.0)
    insertion, centre = lane.measure_probe(SimpleNamespace(vdd=1.8, vddq=1.2), data, plan, sent)
    assert insertion == pytest.approx(1000e-12, abs=2e-12)
    assert centre == pytest.approx(0.5, abs=0.02)


def test_probe_insertion_is_not_halved_or_doubled():
    data, plan, sent = probe_waves(first_late_ps=0.0, insertion_ps=1700.0)
    insertion, _ = lane.measure_probe(SimpleNamespace(vdd=1.8, vddq=1.2), data, plan, sent)
    assert insertion == pytest.approx(1700e-12, abs=2e-12)


def test_probe_fails_with_too_few_strobe_edges():
    data, plan, sent = probe_waves(first_late_ps=0.0, insertion_ps=1000.0, edges=6)
    with pytest.raises(lane.LaneError):
        lane.measure_probe(SimpleNamespace(vdd=1.8, vddq=1.2), data, plan, sent)


def test_vref_pick_nearest_and_within_ladder():
    table = [{"code": code, "volts": 0.5 + 0.01 * min(code, 73)} for code in range(128)]
    assert lane.pick_vref(table, 0.8151) == (32, pytest.approx(0.82))
    assert lane.pick_vref(table, 0.8149) == (31, pytest.approx(0.81))
    code, volts = lane.pick_vref(table, 2.0)
    assert code == 73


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


def test_figures_parse_and_skip_prose():
    text = "codes: pu_code = 3, pd = 4\nstep_ps = 12.5\nrange_ui = 2\nnote something\nbad = x1\n"
    assert lane.figures_of(text) == {"step_ps": 12.5, "range_ui": 2.0}


def test_table_reader_rejects_garbled_and_missing(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.read_table(tmp_path / "absent.csv", ["code", "volts"])
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("code,volts\n0,0.5\n1,zero\n")
    with pytest.raises(lane.LaneError):
        lane.read_table(garbled, ["code", "volts"])
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("code,delay\n0,1\n")
    with pytest.raises(lane.LaneError):
        lane.read_table(wrong, ["code", "volts"])


def test_read_plan_keeps_sync_before_the_burst():
    burst = [0, 1] * 20
    plan = lane.plan_of(burst, "read")
    assert plan["first_edge"] == pytest.approx(plan["preamble"] + lane.TCK)
    assert plan["gate"] < plan["first_edge"]
    assert plan["turn"] < plan["preamble"]
    assert len(plan["bits"]) % 2 == 0
