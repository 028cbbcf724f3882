import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from merge_fingers import NetlistError, merge  # noqa: E402

HEAD = ".subckt cell a b g VDD VSS"


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def params(line):
    return dict(field.split("=") for field in line.split() if "=" in field)


def test_fingers_with_swapped_drains_merge_with_their_areas():
    lines = merge([HEAD,
                   "X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1.0 pd=5 as=2.0 ps=9 w=8 l=0.35",
                   "X1 b g a VSS sky130_fd_pr__nfet_01v8 ad=3.0 pd=11 as=4.0 ps=13 w=8 l=0.35",
                   "Cw0 a VSS 1e-15",
                   ".ends cell"])
    merged = devices(lines)
    assert len(merged) == 1
    assert merged[0].split()[1:5] == ["a", "g", "b", "VSS"]
    values = params(merged[0])
    assert float(values["w"]) == 16 and values["nf"] == "2"
    assert float(values["ad"]) == 5.0 and float(values["as"]) == 5.0
    assert float(values["pd"]) == 18 and float(values["ps"]) == 20
    assert "Cw0 a VSS 1e-15" in lines and lines[-1] == ".ends cell"


def test_areas_follow_the_drain_not_the_position():
    lines = merge([HEAD,
                   "X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1.0 pd=5 as=7.0 ps=9 w=8 l=0.35",
                   "X1 a g b VSS sky130_fd_pr__nfet_01v8 ad=1.0 pd=5 as=7.0 ps=9 w=8 l=0.35",
                   ".ends cell"])
    values = params(devices(lines)[0])
    assert float(values["ad"]) == 2.0 and float(values["as"]) == 14.0


def test_other_gate_length_width_or_model_stay_apart():
    lines = merge([HEAD,
                   "X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=8 l=0.35",
                   "X1 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=8 l=0.15",
                   "X2 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=0.35",
                   "X3 a g b VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=8 l=0.35",
                   "X4 a VDD b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=8 l=0.35",
                   ".ends cell"])
    assert len(devices(lines)) == 5
    assert all(params(line)["nf"] == "1" for line in devices(lines))


def test_capacitors_pass_through():
    lines = merge([HEAD, "X0 a b sky130_fd_pr__cap_mim_m3_1 l=3.3 w=3.3", ".ends cell"])
    assert "X0 a b sky130_fd_pr__cap_mim_m3_1 l=3.3 w=3.3" in lines


@pytest.mark.parametrize("body", [
    ["X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=8 l=0.35"],
    [HEAD, "X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=8"],
    [HEAD, "X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=one pd=5 as=1 ps=5 w=8 l=0.35"],
    [HEAD, "X0 a g VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=8 l=0.35", ".ends cell"],
    [HEAD, "+ w=8", ".ends cell"],
    [".ends cell"],
])
def test_garbled_netlists_fail(body):
    with pytest.raises(NetlistError):
        merge(body)
