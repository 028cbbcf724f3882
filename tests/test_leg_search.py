"""Tests of the pod_leg code search: search, current to resistance, output parsing and command line."""

import json
import math
import os
import pathlib
import re
import stat
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import leg_search  # noqa: E402


def falling_table(ohms_code0, ohms_code63):
    """Leg resistance by code: conductance rising by equal steps, as binary-weighted trim adds."""
    step = (1 / ohms_code63 - 1 / ohms_code0) / 63
    return [1 / (1 / ohms_code0 + code * step) for code in range(64)]


# pull-up: 240 ohm lies between codes 30 (241.36) and 31 (239.40), nearer 31
PULL_UP = falling_table(320.0, 190.0)
# pull-down: 240 ohm lies between codes 33 (240.67) and 34 (239.05), nearer 33
PULL_DOWN = falling_table(310.0, 200.0)


# Search

def test_search_nearest_code_below_target():
    assert leg_search.search(dict(enumerate(PULL_UP)), 240.0) == 31


def test_search_nearest_code_above_target():
    assert leg_search.search(dict(enumerate(PULL_DOWN)), 240.0) == 33


def test_search_matches_nearest_over_range():
    ohms = dict(enumerate(PULL_UP))
    for code in range(64):
        # targets a quarter step either side of each code
        for fraction in (-0.25, 0.25):
            neighbour = ohms[min(code + 1, 63)] if fraction > 0 else ohms[max(code - 1, 0)]
            target = ohms[code] + abs(fraction) * (neighbour - ohms[code])
            assert leg_search.search(ohms, target) == code, (code, target)


def test_search_exact_code():
    ohms = {code: 300.0 - 2.0 * code for code in range(64)}
    assert leg_search.search(ohms, 240.0) == 30


@pytest.mark.parametrize("table, end", [
    ({code: 400.0 - code for code in range(64)}, 63),
    ({code: 200.0 - code for code in range(64)}, 0),
])
def test_search_pins_at_end(table, end):
    assert leg_search.search(table, 240.0) == end


def test_largest_step():
    ohms = {code: 300.0 - code for code in range(64)}
    ohms[40] = ohms[41] * 1.1
    assert leg_search.largest_step(ohms) == pytest.approx(10.0, abs=1e-9)


# Current to resistance

def test_resistances_known_answer():
    # pull-up and pull-down unequal, so a swapped column shows
    out = leg_search.resistances({5: (2.5e-3, -2.4e-3)}, 1.2)
    assert out[5] == (pytest.approx(240.0, abs=1e-9), pytest.approx(250.0, abs=1e-9))


@pytest.mark.parametrize("currents", [(-2.5e-3, -2.4e-3), (2.5e-3, 2.4e-3), (0.0, -2.4e-3), (2.5e-3, 0.0)])
def test_resistances_wrong_sign(currents):
    with pytest.raises(SystemExit):
        leg_search.resistances({5: currents}, 1.2)


@pytest.mark.parametrize("currents", [(math.nan, -2.4e-3), (2.5e-3, math.nan)])
def test_resistances_nan(currents):
    with pytest.raises(SystemExit):
        leg_search.resistances({5: currents}, 1.2)


# Deck pieces

def test_trim_bits_least_significant_first():
    assert leg_search.bits(5, "t", 1.8) == [
        "alter vt0 dc = 1.8", "alter vt1 dc = 0", "alter vt2 dc = 1.8",
        "alter vt3 dc = 0", "alter vt4 dc = 0", "alter vt5 dc = 0"]


def test_restore_ports():
    text = leg_search.restore_ports((CASES / "leg_netlist_folded.spice").read_text())
    lines = text.splitlines()
    assert lines[2] == "+ pu_trim3 pu_trim4 pu_trim5"
    assert lines[3] == "+ VDD VDDQ VSS"
    assert lines[4] == "*.iopin pad"
    assert lines[-1].startswith("*+ ")


# Command line, with a stand-in for ngspice answering from the tables above

def run_search(tmp_path, header="leg_header_stub.spice", netlist=None, **spec):
    spec = dict({"pu": PULL_UP, "pd": PULL_DOWN, "driver_legs": 7}, **spec)
    (tmp_path / "spec.json").write_text(json.dumps(spec))
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'leg_fake_ngspice.py'} \"$@\"\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    netlist = netlist or CASES / "leg_netlist_folded.spice"
    command = [sys.executable, str(ROOT / "bench" / "leg_search.py"), "--header", str(CASES / header),
               "--netlist", str(netlist), "--vddq", "1.2", "--dir", str(tmp_path / "run"),
               "--ngspice", str(fake), "--timeout", "30"]
    result = subprocess.run(command, env=dict(os.environ, LEG_FAKE_SPEC=str(tmp_path / "spec.json")),
                            capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, figures


def leg_lines(skip=None, replace=None):
    lines = [f"leg {code} {0.6 / PULL_UP[code]:.6g} {-0.6 / PULL_DOWN[code]:.6g}" for code in range(64)]
    if replace:
        lines[replace[0]] = replace[1]
    if skip is not None:
        del lines[skip]
    return "\n".join(lines) + "\n"


def test_command_line_known_codes(tmp_path):
    result, figures = run_search(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["pu_code"] == "31"
    assert figures["pd_code"] == "33"
    assert float(figures["leg_pu_ohm"]) == pytest.approx(PULL_UP[31], abs=0.01)
    assert float(figures["leg_pd_ohm"]) == pytest.approx(PULL_DOWN[33], abs=0.01)


def test_command_line_seven_legs_give_leg_over_seven(tmp_path):
    result, figures = run_search(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(figures["ron_pu_ohm"]) == pytest.approx(PULL_UP[31] / 7, abs=0.01)
    assert float(figures["ron_pd_ohm"]) == pytest.approx(PULL_DOWN[33] / 7, abs=0.01)


def test_command_line_driver_with_six_legs_fails(tmp_path):
    result, _ = run_search(tmp_path, driver_legs=6)
    assert result.returncode != 0


@pytest.mark.parametrize("table", [[400.0 - code for code in range(64)], [200.0 - code for code in range(64)]])
def test_command_line_pinned_table_fails(tmp_path, table):
    result, _ = run_search(tmp_path, pu=table)
    assert result.returncode != 0
    assert "pinned" in result.stderr


@pytest.mark.parametrize("leg_text", [
    "",
    leg_lines(skip=12),
    leg_lines(replace=(12, "leg 12 0.00250 abc")),
    leg_lines(replace=(12, "leg 12 0.00250 -0.00240 -0.00240")),
    leg_lines(replace=(12, "leg 12 -0.00250 -0.00240")),
], ids=["empty", "code_missing", "not_a_number", "extra_field", "wrong_sign"])
def test_command_line_garbled_leg_output_fails(tmp_path, leg_text):
    result, _ = run_search(tmp_path, leg_text=leg_text)
    assert result.returncode != 0


def test_command_line_nan_leg_output_fails(tmp_path):
    result, _ = run_search(tmp_path, leg_text=leg_lines(replace=(12, "leg 12 nan nan")))
    assert result.returncode != 0


@pytest.mark.parametrize("driver_text", ["", "drv 0 abc -0.0175\n", "drv 0 0.0175 0.0175\n"],
                         ids=["empty", "not_a_number", "wrong_sign"])
def test_command_line_garbled_driver_output_fails(tmp_path, driver_text):
    result, _ = run_search(tmp_path, driver_text=driver_text)
    assert result.returncode != 0


def test_command_line_ngspice_failure(tmp_path):
    result, _ = run_search(tmp_path, exit=1)
    assert result.returncode != 0


def test_command_line_missing_netlist(tmp_path):
    result, _ = run_search(tmp_path, netlist=tmp_path / "absent.spice")
    assert result.returncode != 0
    assert not (tmp_path / "run" / "leg_search.log").exists()


def test_command_line_header_without_vdd(tmp_path):
    result, _ = run_search(tmp_path, header="leg_header_no_vdd.spice")
    assert result.returncode != 0
    assert "no .param vdd" in result.stderr
