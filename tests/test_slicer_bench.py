"""Tests of the slicer bench's measurements and command line."""

import os
import pathlib
import subprocess
import sys
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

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
