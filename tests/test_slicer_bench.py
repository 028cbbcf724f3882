"""Tests of the slicer bench's measurements and command line."""

import os
import pathlib
import subprocess
import sys
import time
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))

import slicer  # noqa: E402
from slicer import BenchError  # noqa: E402


def good_values():
    return slicer.parse_measures((CASES / "slicer_log_good.txt").read_text())


# Log parsing

def test_parse_measures_good_log():
    values = good_values()
    assert set(values) == set(slicer.MEASURES)
    assert values["clk_pos"] == 3.52e-9
    assert values["q_pos"] == 3.6e-9
    assert values["q_before_pos"] == -2e-3
    assert values["vref_max"] == 0.725
    assert values["vref_min"] == 0.712


def test_parse_measures_failed_measure():
    with pytest.raises(BenchError, match="q_neg"):
        slicer.parse_measures((CASES / "slicer_log_failed.txt").read_text())


def test_parse_measures_failed_measure_with_stale_value():
    # a failed measure may leave a value line behind; the failure still counts
    log = (CASES / "slicer_log_failed.txt").read_text() + "q_neg               =   4.89000e-09\n"
    with pytest.raises(BenchError, match="q_neg"):
        slicer.parse_measures(log)


def test_parse_measures_missing_measure():
    with pytest.raises(BenchError, match="vref_min"):
        slicer.parse_measures((CASES / "slicer_log_missing.txt").read_text())


def test_parse_measures_empty_log():
    with pytest.raises(BenchError):
        slicer.parse_measures("")


@pytest.mark.parametrize("garbled", ["3.60000e-09x", "failed", "nan", "-", "3.6e-09.1"])
def test_parse_measures_garbled_value(garbled):
    log = (CASES / "slicer_log_good.txt").read_text().replace("3.60000e-09", garbled, 1)
    with pytest.raises((BenchError, ValueError)):
        slicer.parse_measures(log)


# Figures

def test_figures_known_answer():
    result = slicer.figures(good_values(), incm=0.6, vddq=1.2)
    assert result["resolve_pos_ps"] == pytest.approx(80.0, abs=0.01)
    assert result["resolve_neg_ps"] == pytest.approx(120.0, abs=0.01)
    assert result["resolve_ps"] == pytest.approx(120.0, abs=0.01)
    # common mode 0.72 V: 5 mV above, 8 mV below
    assert result["kickback_mv"] == pytest.approx(8.0, abs=0.001)
    # rising clk against falling clkb 8 ps, falling clk against rising clkb 5 ps
    assert result["clk_skew_ps"] == pytest.approx(8.0, abs=0.01)


@pytest.mark.parametrize("q_pos, q_neg, worst", [
    (3.60e-9, 4.89e-9, 120.0),
    (3.64e-9, 4.85e-9, 120.0),
])
def test_resolve_takes_worse_polarity(q_pos, q_neg, worst):
    values = dict(good_values(), q_pos=q_pos, q_neg=q_neg)
    assert slicer.figures(values, incm=0.6, vddq=1.2)["resolve_ps"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("vref_max, vref_min", [(0.725, 0.712), (0.728, 0.715)])
def test_kickback_takes_worse_side(vref_max, vref_min):
    values = dict(good_values(), vref_max=vref_max, vref_min=vref_min)
    assert slicer.figures(values, incm=0.6, vddq=1.2)["kickback_mv"] == pytest.approx(8.0, abs=0.001)


@pytest.mark.parametrize("clkb_fall, clkb_rise", [(3.512e-9, 2.905e-9), (3.515e-9, 2.908e-9)])
def test_clock_skew_takes_worse_edge(clkb_fall, clkb_rise):
    values = dict(good_values(), clkb_fall=clkb_fall, clkb_rise=clkb_rise)
    assert slicer.figures(values, incm=0.6, vddq=1.2)["clk_skew_ps"] == pytest.approx(8.0, abs=0.01)


@pytest.mark.parametrize("name, value", [
    ("q_before_pos", 1.799),
    ("q_before_neg", 0.001),
    ("q_end", 1.799),
])
def test_figures_q_in_wrong_state(name, value):
    values = dict(good_values(), **{name: value})
    with pytest.raises(BenchError):
        slicer.figures(values, incm=0.6, vddq=1.2)


@pytest.mark.parametrize("name, value", [
    ("q_pos", 3.50e-9),
    ("q_neg", 4.76e-9),
    ("q_pos", 3.52e-9 + 1.3e-9),
])
def test_figures_resolution_outside_period(name, value):
    values = dict(good_values(), **{name: value})
    with pytest.raises(BenchError):
        slicer.figures(values, incm=0.6, vddq=1.2)


# Command line

def run_bench(tmp_path, netlist):
    environment = dict(os.environ, SIGNOFF_HEADER=str(CASES / "slicer_header_stub.spice"),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDDQ="1.2",
                       SIGNOFF_DIR=str(tmp_path / "run"))
    started = time.monotonic()
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "slicer.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=60)
    return result, time.monotonic() - started


def test_command_line_missing_netlist(tmp_path):
    result, _ = run_bench(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "slicer bench failed" in result.stderr
    assert not (tmp_path / "run" / "slicer.log").exists()


def test_command_line_netlist_without_slicer(tmp_path):
    result, _ = run_bench(tmp_path, CASES / "slicer_netlist_no_slicer.spice")
    assert result.returncode != 0
    assert "no subcircuit slicer" in result.stderr
    assert not (tmp_path / "run" / "slicer.log").exists()


def test_command_line_broken_slicer(tmp_path):
    result, elapsed = run_bench(tmp_path, CASES / "slicer_netlist_broken.spice")
    assert result.returncode != 0
    assert "slicer bench failed" in result.stderr
    assert elapsed < 10


# Offset by the input ramp

def ramp_waves(offset, hysteresis, supply=1.8, common=0.72, skip=()):
    """Waves of the offset deck for an ideal comparator with the given offset and hysteresis (volts)."""
    step = 10e-12
    period = slicer.PERIOD_PS * 1e-12
    ramp_end = slicer.RAMP_START + slicer.OFFSET_CYCLES * period
    stop = ramp_end + slicer.OFFSET_CYCLES * period + 0.5e-9
    time = np.arange(0, stop, step)
    span = slicer.OFFSET_SPAN
    differential = np.interp(time, [0, slicer.RAMP_START, ramp_end, 2 * ramp_end - slicer.RAMP_START],
                             [-span, -span, span, -span])
    first_edge = 1.05e-9
    phase = np.mod(time - first_edge, period)
    clk = np.where((time >= first_edge) & (phase < period / 2), supply, 0.0)
    q = np.zeros_like(time)
    state = 0
    edge = first_edge
    index = 0
    while edge < stop:
        level = np.interp(edge, time, differential)
        trip = offset + hysteresis / 2 if state == 0 else offset - hysteresis / 2
        if index not in skip:
            state = int(level > trip)
        q[time >= edge + 200e-12] = supply * state
        edge += period
        index += 1
    return {"time": time, "v(clk)": clk, "v(q)": q, "v(dq)": common + differential,
            "v(vref)": np.full_like(time, common), "v(vdd)": np.full_like(time, supply)}


def ramp_end():
    return slicer.RAMP_START + slicer.OFFSET_CYCLES * slicer.PERIOD_PS * 1e-12


@pytest.mark.parametrize("offset", [7e-3, -7e-3, 0.5e-3, 21e-3])
def test_offset_known_answer(offset):
    result = slicer.offset_figures(ramp_waves(offset, 0), ramp_end())
    # 2 mV a clock: each trip is found to within 1 mV
    assert result["offset_mv"] == pytest.approx(offset * 1e3, abs=1.0)
    assert result["hysteresis_mv"] == pytest.approx(0, abs=2.0)


@pytest.mark.parametrize("hysteresis", [6e-3, 10e-3])
def test_offset_hysteresis_sign(hysteresis):
    result = slicer.offset_figures(ramp_waves(3e-3, hysteresis), ramp_end())
    assert result["offset_mv"] == pytest.approx(3.0, abs=1.0)
    assert result["hysteresis_mv"] == pytest.approx(hysteresis * 1e3, abs=2.0)


def test_offset_outside_ramp():
    with pytest.raises(BenchError, match="did not trip"):
        slicer.offset_figures(ramp_waves(40e-3, 0), ramp_end())


def test_offset_decisions_not_monotonic():
    # the decision at one clock near the top of the ramp is not taken, so q drops back for a clock
    waves = ramp_waves(0, 0)
    edges = np.flatnonzero(np.diff(waves["v(clk)"]) > 0)
    time = waves["time"]
    flip = (time > time[edges[30]] + 150e-12) & (time < time[edges[31]] + 150e-12)
    waves["v(q)"][flip] = 0.0
    with pytest.raises(BenchError, match="change 3 times"):
        slicer.offset_figures(waves, ramp_end())


def test_offset_undecided_q():
    waves = ramp_waves(0, 0)
    waves["v(q)"][(waves["time"] > 20e-9) & (waves["time"] < 21.5e-9)] = 0.9
    with pytest.raises(BenchError, match="undecided"):
        slicer.offset_figures(waves, ramp_end())


def write_wrdata(path, waves):
    names = ["v(clk)", "v(q)", "v(dq)", "v(vref)", "v(vdd)"]
    rows = ["time " + " ".join(names)]
    for index in range(len(waves["time"])):
        rows.append(" ".join(f"{waves[name][index]:.15e}" for name in ["time"] + names))
    path.write_text("\n".join(rows) + "\n")


def test_offset_from_file(tmp_path):
    write_wrdata(tmp_path / "offset.txt", ramp_waves(-5e-3, 0))
    result = slicer.offset_from_file(tmp_path / "offset.txt")
    assert result["offset_mv"] == pytest.approx(-5.0, abs=1.0)


def test_offset_file_missing_vector(tmp_path):
    waves = ramp_waves(0, 0)
    write_wrdata(tmp_path / "offset.txt", waves)
    text = (tmp_path / "offset.txt").read_text().replace("v(vref)", "v(vrefx)", 1)
    (tmp_path / "offset.txt").write_text(text)
    with pytest.raises(BenchError, match="v\\(vref\\)"):
        slicer.offset_from_file(tmp_path / "offset.txt")


def test_offset_file_garbled():
    with pytest.raises(BenchError):
        slicer.offset_from_file(CASES / "slicer_offset_garbled.txt")


def test_offset_file_absent(tmp_path):
    with pytest.raises(BenchError):
        slicer.offset_from_file(tmp_path / "offset.txt")


# Offset by the binary search

def search_waves(offset, supply=1.8, common=0.8, decisions=None, span=None):
    """Waves of the search deck for an ideal comparator with the given offset (volts): one warm-up decision
    at zero, then the search from SEARCH_FIRST, each step half the one before."""
    decisions = slicer.SEARCH_DECISIONS if decisions is None else decisions
    span = slicer.SEARCH_SPAN if span is None else span
    step = 5e-12
    period = slicer.PERIOD_PS * 1e-12
    edges = [slicer.SEARCH_FIRST - period] + [slicer.SEARCH_FIRST + k * period for k in range(decisions)]
    stop = edges[-1] + 0.9 * period
    time = np.arange(0, stop, step)
    differential = np.zeros_like(time)
    q = np.zeros_like(time)
    clk = np.zeros_like(time)
    state = 0.0
    for index, edge in enumerate(edges):
        clk[(time >= edge) & (time < edge + period / 2)] = supply
        differential[time >= edge - period / 4] = state
        decision = int(state > offset)
        q[time >= edge + 200e-12] = supply * decision
        if index:
            state += (-1 if decision else 1) * span / 2 ** index
    return {"time": time, "v(clk)": clk, "v(q)": q, "v(dq)": common + differential,
            "v(vref)": np.full_like(time, common), "v(vdd)": np.full_like(time, supply)}


@pytest.mark.parametrize("offset", [7e-3, -12.3e-3, 0.2e-3, -40e-3, 55e-3])
def test_search_known_answer(offset):
    result = slicer.search_figures(search_waves(offset), slicer.SEARCH_FIRST, slicer.SEARCH_DECISIONS)
    # eight halvings of +-64 mV leave a bracket of 0.5 mV around the trip
    assert result["offset_mv"] == pytest.approx(offset * 1e3, abs=0.26)
    assert result["bracket_mv"] == pytest.approx(0.5, abs=0.01)


def test_search_trip_outside_span():
    with pytest.raises(BenchError, match="every decision of the search was low"):
        slicer.search_figures(search_waves(70e-3), slicer.SEARCH_FIRST, slicer.SEARCH_DECISIONS)
    with pytest.raises(BenchError, match="every decision of the search was high"):
        slicer.search_figures(search_waves(-70e-3), slicer.SEARCH_FIRST, slicer.SEARCH_DECISIONS)


def test_search_decisions_not_monotonic():
    # the last decision is high at an input below one that was decided low, as a drifting input would give
    waves = search_waves(3e-3)
    last = slicer.SEARCH_FIRST + (slicer.SEARCH_DECISIONS - 1) * slicer.PERIOD_PS * 1e-12
    waves["v(dq)"][waves["time"] >= last - 300e-12] -= 10e-3
    with pytest.raises(BenchError, match="decided low at"):
        slicer.search_figures(waves, slicer.SEARCH_FIRST, slicer.SEARCH_DECISIONS)


def test_search_small_overlap_is_the_bracket():
    # the last decision is high 0.3 mV below the highest low one, as the slicer's memory of its last decision gives
    waves = search_waves(3e-3)
    last = slicer.SEARCH_FIRST + (slicer.SEARCH_DECISIONS - 1) * slicer.PERIOD_PS * 1e-12
    edges, differential, decisions = slicer.edge_decisions(waves)
    below = max(value for value, decision in zip(differential, decisions) if not decision)
    shift = differential[-1] - (below - 0.3e-3)
    waves["v(dq)"][waves["time"] >= last - 300e-12] -= shift
    result = slicer.search_figures(waves, slicer.SEARCH_FIRST, slicer.SEARCH_DECISIONS)
    assert result["bracket_mv"] == pytest.approx(-0.3, abs=0.01)
    assert result["offset_mv"] == pytest.approx(below * 1e3 - 0.15, abs=0.01)


def test_search_too_few_decisions():
    waves = search_waves(3e-3, decisions=6)
    with pytest.raises(BenchError, match="holds 6 decisions, not 8"):
        slicer.search_figures(waves, slicer.SEARCH_FIRST, slicer.SEARCH_DECISIONS)


def test_search_bracket_too_wide():
    # five halvings leave a 4 mV bracket
    waves = search_waves(3e-3, decisions=5)
    with pytest.raises(BenchError, match="bracket of 4.00 mV"):
        slicer.search_figures(waves, slicer.SEARCH_FIRST, 5)


def test_search_undecided_q():
    waves = search_waves(3e-3)
    waves["v(q)"][(waves["time"] > 4.2e-9) & (waves["time"] < 5.5e-9)] = 0.9
    with pytest.raises(BenchError, match="undecided"):
        slicer.search_figures(waves, slicer.SEARCH_FIRST, slicer.SEARCH_DECISIONS)


def test_search_from_file(tmp_path):
    write_wrdata(tmp_path / "search.txt", search_waves(-9e-3))
    result = slicer.search_from_file(tmp_path / "search.txt")
    assert result["offset_mv"] == pytest.approx(-9.0, abs=0.26)


def test_search_file_missing_vector(tmp_path):
    write_wrdata(tmp_path / "search.txt", search_waves(0))
    text = (tmp_path / "search.txt").read_text().replace("v(q)", "v(qx)", 1)
    (tmp_path / "search.txt").write_text(text)
    with pytest.raises(BenchError, match="v\\(q\\)"):
        slicer.search_from_file(tmp_path / "search.txt")


def test_search_file_absent_or_garbled(tmp_path):
    with pytest.raises(BenchError):
        slicer.search_from_file(tmp_path / "search.txt")
    with pytest.raises(BenchError):
        slicer.search_from_file(CASES / "slicer_offset_garbled.txt")


def test_offset_statistics_known_answer():
    result = slicer.offset_statistics({1: -10.0, 2: 0.0, 3: 10.0, 4: 4.0})
    assert result["offset_mean_mv"] == pytest.approx(1.0)
    # sample standard deviation, n - 1, as sign-off takes it
    sigma = np.std([-10.0, 0.0, 10.0, 4.0], ddof=1)
    assert result["offset_sigma_mv"] == pytest.approx(sigma)
    assert result["offset_3sigma_mv"] == pytest.approx(3 * sigma)
    assert result["offset_samples"] == 4


def test_offset_statistics_rejects_few_or_bad_samples():
    with pytest.raises(BenchError, match="too few"):
        slicer.offset_statistics({1: 3.0})
    with pytest.raises(BenchError, match="not finite"):
        slicer.offset_statistics({1: 3.0, 2: float("nan")})


def test_command_line_samples_needs_offset(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(CASES / "slicer_header_stub.spice"),
                       SIGNOFF_NETLIST=str(CASES / "slicer_netlist_capacitor.spice"), SIGNOFF_VDDQ="1.2",
                       SIGNOFF_DIR=str(tmp_path))
    for arguments in (["--samples", "20"], ["--offset", "--samples", "1"], ["--offset", "--samples", "3", "--seed", "2"]):
        result = subprocess.run([sys.executable, str(ROOT / "bench" / "slicer.py")] + arguments, env=environment,
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 1
        assert "--samples takes --offset" in result.stderr


# Mismatch header

def test_mismatch_header():
    text = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1\n.param vdd=1.8\n"
    header = slicer.mismatch_header(text, 7)
    assert ".param MC_MM_SWITCH=1" in header.splitlines()
    assert ".option seed=7" in header.splitlines()
    assert ".param MC_PR_SWITCH=0" in header.splitlines()


def test_mismatch_header_as_signoff_writes_it():
    # sign-off's seed line ends in a space, or in further options, which stay
    text = ".param MC_MM_SWITCH=0\n.option seed=1 \n.param vdd=1.8\n"
    assert ".option seed=12" in slicer.mismatch_header(text, 12).splitlines()
    text = ".param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n"
    assert ".option seed=3 reltol=1e-4" in slicer.mismatch_header(text, 3).splitlines()
    with pytest.raises(BenchError, match="seed=1"):
        slicer.mismatch_header(".param MC_MM_SWITCH=0\n.option seed=10\n", 3)
    with pytest.raises(BenchError, match="2 lines"):
        slicer.mismatch_header(".param MC_MM_SWITCH=0\n.option seed=1\n.option seed=1\n", 3)


def test_mismatch_header_without_switch():
    with pytest.raises(BenchError, match="MC_MM_SWITCH"):
        slicer.mismatch_header(".option seed=1\n.param vdd=1.8\n", 7)


# Input capacitance

def test_capacitance_known_answer(tmp_path):
    # a 10 fF input, and 5 fF more switched in while clk is high
    environment = dict(os.environ, SIGNOFF_HEADER=str(CASES / "slicer_header_stub.spice"),
                       SIGNOFF_NETLIST=str(CASES / "slicer_netlist_capacitor.spice"), SIGNOFF_VDDQ="1.2",
                       SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "slicer.py"), "--capacitance"],
                            cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["cin_low_ff"]) == pytest.approx(10.0, abs=0.1)
    assert float(figures["cin_high_ff"]) == pytest.approx(15.0, abs=0.1)
    # the run sets sign-off's compatibility mode, on which the mismatch draws depend
    assert "set ngbehavior=hsa" in (tmp_path / "run" / ".spiceinit").read_text().splitlines()


@pytest.mark.parametrize("missing", ["cin_low", "cin_high", "decision_swing"])
def test_capacitance_missing_value(missing):
    values = {"supply": 1.8, "cin_low": 7e-15, "cin_high": 13e-15, "decision_swing": 1.8}
    del values[missing]
    with pytest.raises(BenchError):
        slicer.capacitance_figures(values)


def test_capacitance_undecided():
    values = {"supply": 1.8, "cin_low": 7e-15, "cin_high": 13e-15, "decision_swing": 0.2}
    with pytest.raises(BenchError, match="decision"):
        slicer.capacitance_figures(values)


@pytest.mark.parametrize("farads", [0.0, -3e-15, 2e-12])
def test_capacitance_implausible(farads):
    values = {"supply": 1.8, "cin_low": 7e-15, "cin_high": farads, "decision_swing": 1.8}
    with pytest.raises(BenchError):
        slicer.capacitance_figures(values)


@pytest.mark.parametrize("body, steered", [
    ("xcore inp inn clk q qb VDD VSS core\nc1 outp VSS 1f\nc2 outn VSS 1f", True),
    ("cin inp VSS 10f", False),
])
def test_latch_nodeset(body, steered):
    netlist = f".subckt slicer inp inn clk q qb VDD VSS\n{body}\n.ends\n"
    assert bool(slicer.latch_nodeset(netlist)) == steered


# The model bench's reading of the offset samples

def sample_figures(mean=-2.0, three_sigma=24.0, samples=20):
    found = {"offset_mean_mv": mean, "offset_3sigma_mv": three_sigma, "offset_samples": samples}
    found.update({f"offset_seed{seed}_mv": mean + (seed - 10.5) for seed in range(1, 21)})
    return found


def test_model_takes_the_offset_samples():
    import model_flow
    result = model_flow.offset_figures(sample_figures(), 0.68)
    assert result["mean_v"] == pytest.approx(-2.0e-3)
    assert result["three_sigma_v"] == pytest.approx(24.0e-3)
    assert result["incm"] == 0.68
    assert sorted(result["seeds"]) == list(range(1, 21))
    assert result["seeds"][1] == pytest.approx(-11.5e-3)


@pytest.mark.parametrize("change", [{"offset_3sigma_mv": None}, {"offset_seed7_mv": None},
                                    {"offset_samples": 10}, {"offset_mean_mv": float("nan")},
                                    {"offset_3sigma_mv": 150.0}, {"offset_seed3_mv": 120.0}])
def test_model_rejects_missing_or_unusable_offset_samples(change):
    import model_flow
    found = sample_figures()
    for name, value in change.items():
        if value is None:
            del found[name]
        else:
            found[name] = value
    with pytest.raises(model_flow.FlowError):
        model_flow.offset_figures(found, 0.68)


def test_model_offset_common_mode_is_the_middle_of_the_read_swing():
    import model_flow
    model = SimpleNamespace(vddq=1.2, low_v=lambda code: 0.4 if code == 30 else 0.0)
    assert model_flow.read_middle(model, 30) == pytest.approx((1.2 + 0.4) / 2 / 1.2)
