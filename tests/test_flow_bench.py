"""Tests of the flow bench's readers: OpenSTA logs, the detailed router's log, the routed DEF, the synthesis
statistics, step times and the final metrics."""

import sys

import pytest

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import flow  # noqa: E402
from flow import BenchError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def with_groups(text, title, order):
    """The log with the rows of one group table put in the given order of their group names."""
    lines = text.splitlines()
    start = lines.index(f"== {title}") + 3
    end = lines.index("", start)
    rows = {line.split()[0] if not line.startswith("path delay") else "path delay": line
            for line in lines[start:end]}
    assert sorted(rows) == sorted(order)
    return "\n".join(lines[:start] + [rows[group] for group in order] + lines[end:]) + "\n"


# Timing logs

def test_slow_log_known_answer():
    timing = flow.parse_timing(case("flow_sta_slow.txt"), "slow")
    assert timing["setup"] == (-4.6092, "clk")
    assert timing["hold"] == (0.5061, "clk")


def test_fast_log_known_answer():
    # The worst setup group sits in the middle of the table, and the slack is barely positive
    timing = flow.parse_timing(case("flow_sta_fast.txt"), "fast")
    assert timing["setup"] == (0.0064, "rx_clk_0")
    assert timing["hold"] == (0.1097, "clk")


@pytest.mark.parametrize("order", [
    ["rx_clk_0", "rx_clk_1", "clk", "asynchronous", "clk2x", "path delay"],
    ["path delay", "clk2x", "asynchronous", "clk", "rx_clk_1", "rx_clk_0"],
])
def test_worst_group_in_either_order(order):
    text = with_groups(case("flow_sta_fast.txt"), "setup groups", order)
    assert flow.parse_timing(text, "fast")["setup"] == (0.0064, "rx_clk_0")
    text = with_groups(case("flow_sta_slow.txt"), "setup groups", order)
    assert flow.parse_timing(text, "slow")["setup"] == (-4.6092, "clk")


@pytest.mark.parametrize("order", [
    ["clk", "asynchronous", "clk2x", "rx_clk_0", "rx_clk_1"],
    ["rx_clk_1", "rx_clk_0", "clk2x", "asynchronous", "clk"],
])
def test_worst_hold_in_either_order(order):
    text = with_groups(case("flow_sta_slow.txt"), "hold groups", order)
    assert flow.parse_timing(text, "slow")["hold"] == (0.5061, "clk")


def test_worst_slack_must_match_the_groups():
    # A table and a worst slack that disagree, as when setup and hold are read from the wrong sections
    text = case("flow_sta_slow.txt").replace("worst slack max -4.6092", "worst slack max -2.3046")
    with pytest.raises(BenchError, match="against"):
        flow.parse_timing(text, "slow")


def test_setup_and_hold_sections_swapped():
    text = case("flow_sta_slow.txt").replace("worst slack max -4.6092", "worst slack min -4.6092")
    with pytest.raises(BenchError, match="unreadable"):
        flow.parse_timing(text, "slow")


@pytest.mark.parametrize("name, message", [
    ("flow_sta_garbled.txt", "unreadable line"),
    ("flow_sta_no_hold.txt", "no 'hold groups' section"),
    ("flow_sta_unfinished.txt", "no '== end' line"),
    ("flow_sta_empty.txt", "no '== end' line"),
])
def test_broken_timing_logs_fail(name, message):
    with pytest.raises(BenchError, match=message):
        flow.parse_timing(case(name), name)


def test_tool_warning_fails():
    # An unannotated net or an unmatched name in the constraints must not pass quietly
    text = "Warning 1650: 6_final.spef line 91066, net ANTENNA_7 not found.\n" + case("flow_sta_slow.txt")
    with pytest.raises(BenchError, match="ANTENNA_7"):
        flow.parse_timing(text, "slow")


def test_check_setup_finding_fails():
    text = case("flow_sta_slow.txt").replace(
        "== check_setup\n", "== check_setup\nThere are 3 unconstrained endpoints.\n")
    with pytest.raises(BenchError, match="check_setup"):
        flow.parse_timing(text, "slow")


def test_group_with_no_rows_fails():
    lines = case("flow_sta_fast.txt").splitlines()
    start = lines.index("== hold groups") + 3
    text = "\n".join(lines[:start] + lines[lines.index("", start):]) + "\n"
    with pytest.raises(BenchError, match="no path group"):
        flow.parse_timing(text, "fast")


# Detailed routing and antennas

def test_route_known_answer():
    passes = flow.route_violations(case("flow_route_log.txt"), "route")
    assert passes == [8350, 4476, 3901, 554, 67, 30, 8, 8, 0, 184, 48, 20, 0]


def test_route_count_is_the_last_pass():
    text = case("flow_route_log.txt")
    cut = text.rindex("Number of violations = 0.")
    text = text[:cut] + "Number of violations = 17." + text[cut + len("Number of violations = 0."):]
    assert flow.route_violations(text, "route")[-1] == 17
    assert flow.route_violations(text, "route")[8] == 0


@pytest.mark.parametrize("name, message", [
    ("flow_route_unfinished.txt", "did not complete"),
    ("flow_route_garbled.txt", "unreadable line"),
    ("flow_route_empty.txt", "no 'Number of violations' line"),
])
def test_broken_route_logs_fail(name, message):
    with pytest.raises(BenchError, match=message):
        flow.route_violations(case(name), name)


def test_antenna_known_answer():
    assert flow.antenna_violations(case("flow_route_log.txt"), "route") == (0, 0)


@pytest.mark.parametrize("first, last", [((3, 5), (0, 0)), ((0, 0), (2, 4))])
def test_antenna_count_is_the_last_check(first, last):
    text = case("flow_route_log.txt")
    head, _, tail = text.partition("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")
    rest = tail.replace("Found 0 net", f"Found {last[0]} net").replace("Found 0 pin", f"Found {last[1]} pin")
    text = head + f"[INFO ANT-0002] Found {first[0]} net violations.\n[INFO ANT-0001] Found {first[1]} pin violations.\n" + rest
    assert flow.antenna_violations(text, "route") == last


def test_antenna_garbled_and_missing_fail():
    with pytest.raises(BenchError, match="unreadable line"):
        flow.antenna_violations(case("flow_route_log.txt").replace("Found 0 net", "Found no net"), "route")
    with pytest.raises(BenchError, match="no antenna check"):
        flow.antenna_violations(case("flow_route_unfinished.txt"), "route")
    with pytest.raises(BenchError, match="no antenna check"):
        flow.antenna_violations(case("flow_route_empty.txt"), "route")


# Cells, area and times

def test_routed_cells_leave_out_taps_fill_and_decap():
    # Nine components: a diode, two fill, two decap, a tap and three logic cells
    assert flow.routed_cells(case("flow_def_components.def"), "def") == 4


def test_routed_cells_broken_def_fails():
    text = case("flow_def_components.def")
    with pytest.raises(BenchError, match="against the 10 declared"):
        flow.routed_cells(text.replace("COMPONENTS 9 ;", "COMPONENTS 10 ;"), "def")
    with pytest.raises(BenchError, match="no whole COMPONENTS"):
        flow.routed_cells(text.replace("END COMPONENTS\n", ""), "def")
    with pytest.raises(BenchError, match="unreadable component"):
        flow.routed_cells(text.replace("- _13266_ sky130_fd_sc_hd__inv_1", "- _13266_"), "def")
    with pytest.raises(BenchError, match="no whole COMPONENTS"):
        flow.routed_cells("", "def")


def test_synthesised_cells():
    assert flow.synthesised_cells(case("flow_synth_stat.txt"), "stat") == 14197
    with pytest.raises(BenchError, match="unreadable line"):
        flow.synthesised_cells(case("flow_synth_stat.txt").replace("14197 1.32E+05 cells", "14197 cells"), "stat")
    with pytest.raises(BenchError, match="0 cell count lines"):
        flow.synthesised_cells("", "stat")


def test_stage_time():
    line = "Elapsed time: 15:05.84[h:]min:sec. CPU time: user 2545.15 sys 7.70 (281%). Peak memory: 2340156KB.\n"
    wall, cpu = flow.stage_time(line, "route")
    assert wall == pytest.approx(905.84)
    assert cpu == pytest.approx(2552.85)
    wall, _ = flow.stage_time(line.replace("15:05.84", "1:02:03.50"), "route")
    assert wall == pytest.approx(3723.5)
    with pytest.raises(BenchError, match="unreadable line"):
        flow.stage_time(line.replace("user 2545.15", "user lots"), "route")
    with pytest.raises(BenchError, match="0 'Elapsed time' lines"):
        flow.stage_time("", "route")


def test_core_area():
    assert flow.core_area(case("flow_report_metrics.json"), "metrics") == 327914.0
    with pytest.raises(BenchError, match="no core area"):
        flow.core_area(case("flow_report_metrics.json").replace("finish__design__core__area", "core"), "metrics")
    with pytest.raises(BenchError, match="metrics"):
        flow.core_area("{\"finish__design__core__area\": ", "metrics")
    with pytest.raises(BenchError, match="metrics"):
        flow.core_area("", "metrics")


def test_bench_fails_on_a_folder_without_a_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["flow.py", "--root", str(ROOT), "--dir", str(tmp_path), "--timing-only"])
    assert flow.main() == 1
    assert "missing" in capsys.readouterr().err
