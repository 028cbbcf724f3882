"""Module test of rtl/zq_fsm.sv: Icarus with behavioural replica legs (tests/cases/zq_fsm_tb.sv)."""

import shutil
import subprocess

import pytest

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "zq_fsm.sv", ROOT / "tests" / "cases" / "zq_fsm_tb.sv"]
SCENARIOS = ["nominal", "strong_pd", "offset", "open", "weak_legs", "short_track", "short_hold",
             "busy_start", "reset_outputs", "pd_pinned"]


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the zq_fsm test")
    image = tmp_path_factory.mktemp("zq_fsm") / "zq_fsm_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in SOURCES],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return image


def run(image, number):
    result = subprocess.run(["vvp", "-n", str(image), f"+scenario={number}"],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("number,name", list(enumerate(SCENARIOS)))
def test_scenario(simulation, number, name):
    code, output = run(simulation, number)
    assert code == 0, output
    assert f"PASS scenario {number}" in output, output
    assert "FAIL" not in output, output


def test_open_resistor_reports_fail(simulation):
    _, output = run(simulation, SCENARIOS.index("open"))
    assert "open: fail 1" in output, output


def test_unknown_scenario_fails(simulation):
    # the bench must not pass a scenario it does not know
    _, output = run(simulation, len(SCENARIOS))
    assert "PASS" not in output
    assert "FAIL" in output
