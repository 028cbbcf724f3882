"""Corner header and the standalone inputs of the benches."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import corner_header  # noqa: E402


def test_standalone_writes_the_corners_header_and_cells(tmp_path):
    inputs = corner_header.standalone("ss", tmp_path, ["vref_ladder"])
    assert (inputs["vdd"], inputs["vddq"], inputs["temp"]) == (1.71, 1.14, 100.0)
    header = inputs["header"].read_text()
    assert ".temp 100" in header and ".param vdd=1.71" in header
    assert "parameters_fet_ss.spice" in header and "res_high__cap_high.spice" in header
    netlist = inputs["netlist"].read_text()
    assert ".subckt vref_ladder " in netlist and ".subckt slicer " not in netlist


def test_standalone_fast_corner_is_not_the_slow_one(tmp_path):
    inputs = corner_header.standalone("ff", tmp_path, ["vref_ladder"])
    assert (inputs["vdd"], inputs["vddq"], inputs["temp"]) == (1.89, 1.26, 0.0)
    assert "res_low__cap_low.spice" in inputs["header"].read_text()


def test_standalone_unknown_corner_fails(tmp_path):
    with pytest.raises(corner_header.StandaloneError, match="unknown corner 'nokit'"):
        corner_header.standalone("nokit", tmp_path)


def test_standalone_without_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(corner_header.StandaloneError, match="PDK_ROOT"):
        corner_header.standalone("tt", tmp_path)


def test_standalone_unknown_cell_fails(tmp_path):
    with pytest.raises(corner_header.StandaloneError, match="cell netlists failed"):
        corner_header.standalone("tt", tmp_path, ["nocell"])


def test_netlist_source_names_an_extracted_stage(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* dly_stage, extracted by the project\n.subckt dly_stage in out\n.ends\n"
                       "** sch_path: dly_bias.sch\n.subckt dly_bias a\n.ends\n")
    assert corner_header.netlist_source(netlist).endswith(", dly_stage extracted from its layout")


def test_netlist_source_of_schematics_alone(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("** sch_path: dly_stage.sch\n.subckt dly_stage in out\n* not extracted\n.ends\n")
    assert corner_header.netlist_source(netlist) == "schematic netlists with estimated wire loads"


def test_netlist_source_of_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        corner_header.netlist_source(tmp_path / "none.spice")
