"""Tests of the run-folder readers behind the layout, read eye and delay plots."""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

import plot_delay_codes  # noqa: E402
import plot_read_eye  # noqa: E402
import run_folder  # noqa: E402
from run_folder import RunFolderError  # noqa: E402

EXTRACTED = "* dly_stage, extracted by Magic\n.subckt dly_stage in out VDD VSS\nX0 a b c d nfet\n.ends\n"
SCHEMATIC = "** sch_path: cells/dly_stage.sch\n.subckt dly_stage in out VDD VSS\nXMPB a b c d pfet\n.ends\n"


def test_read_figures_known_answer(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("lane at corner ss: VDD 1.71 V\nread_eye_mv = 398.1\n  read_bits = 127\nnote: x = y z\n"
                   "sample_phase_rise_ui = -0.05\n")
    figures = run_folder.read_figures(log)
    assert figures == {"read_eye_mv": 398.1, "read_bits": 127.0, "sample_phase_rise_ui": -0.05}
    assert run_folder.figure(figures, "read_bits") == 127.0
    with pytest.raises(RunFolderError):
        run_folder.figure(figures, "read_eye_ui")


def test_read_figures_reject_garbled_empty_and_missing_logs(tmp_path):
    log = tmp_path / "command.log"
    for text in ("read_eye_mv = 39x8\n", "read_eye_mv = nan\n", "no figures here\n", ""):
        log.write_text(text)
        with pytest.raises(RunFolderError):
            run_folder.read_figures(log)
    with pytest.raises(RunFolderError):
        run_folder.read_figures(tmp_path / "absent.log")


def test_stage_source_tells_extracted_from_schematic(tmp_path):
    extracted, schematic, other = tmp_path / "e.spice", tmp_path / "s.spice", tmp_path / "o.spice"
    extracted.write_text("* the cells\n" + EXTRACTED)
    schematic.write_text(SCHEMATIC)
    other.write_text(".subckt dly_bias a b\n.ends\n")
    assert run_folder.stage_source([other, extracted]) == "extracted"
    assert run_folder.stage_source([schematic, other]) == "schematic"
    # the project's own extraction as signoff writes it into a run's netlist
    project = tmp_path / "p.spice"
    project.write_text(".ends\n* dly_stage, extracted by the project\n* dly_stage\n" + EXTRACTED.split("\n", 1)[1])
    assert run_folder.stage_source([project]) == "extracted"
    # a comment block above the schematic cell that names no extraction
    project.write_text("* dly_stage\n* extracted below: nothing\n" + SCHEMATIC)
    assert run_folder.stage_source([project]) == "schematic"
    for paths in ([other], [extracted, schematic], [tmp_path / "absent.spice"]):
        with pytest.raises(RunFolderError):
            run_folder.stage_source(paths)


def test_included_files_of_a_deck(tmp_path):
    deck = tmp_path / "read" / "read.sp"
    deck.parent.mkdir()
    deck.write_text("* lane\n.include /abs/cells.spice\n.INCLUDE levels.sp\n* .include commented.sp\n")
    assert run_folder.included(deck) == [pathlib.Path("/abs/cells.spice"), deck.parent / "levels.sp"]
    deck.write_text("* nothing\n")
    with pytest.raises(RunFolderError):
        run_folder.included(deck)


def write_table(path, rows):
    lines = ["code,delay_ps,rise_first_ps,fall_first_ps,rise_ps,fall_ps"]
    lines += [f"{code},{(rise + fall) / 2},{rise},{fall},{rise},{fall}" for code, rise, fall in rows]
    path.write_text("\n".join(lines) + "\n")


def test_delay_table_known_answer_and_steps(tmp_path):
    table = tmp_path / "delay_table.csv"
    write_table(table, [(0, 700.0, 720.0), (1, 707.0, 722.0), (2, 709.0, 740.0), (3, 699.0, 741.0)])
    read = plot_delay_codes.read_table(table)
    assert read[1] == (714.5, 707.0, 722.0)
    # the larger of rise and fall by size, whichever it is and whatever its sign
    assert plot_delay_codes.steps(read) == {1: pytest.approx(7.0), 2: pytest.approx(18.0), 3: pytest.approx(-10.0)}


def test_delay_table_rejects_gaps_garbles_and_absence(tmp_path):
    table = tmp_path / "delay_table.csv"
    for rows in ([(0, 700.0, 720.0), (2, 709.0, 740.0)], [(1, 700.0, 720.0), (2, 709.0, 740.0)],
                 [(0, 700.0, 720.0), (0, 709.0, 740.0)], [(0, 700.0, -1.0)]):
        write_table(table, rows)
        with pytest.raises(RunFolderError):
            plot_delay_codes.read_table(table)
    table.write_text("code,delay_ps,rise_ps,fall_ps\n0,700,7x0,720\n")
    with pytest.raises(RunFolderError):
        plot_delay_codes.read_table(table)
    table.write_text("code,delay\n0,700\n")
    with pytest.raises(RunFolderError):
        plot_delay_codes.read_table(table)
    with pytest.raises(RunFolderError):
        plot_delay_codes.read_table(tmp_path / "absent.csv")


def strobe_waves(release, crossings_at, vddq=1.14, vdd=1.71):
    """A read strobe: idle at VDDQ on both pins, driven low 1 ns before its first crossing, then crossing
    at the given times with 20 ps ramps; the receiver leaves reset at release. Times in seconds."""
    swing, ramp = 0.5 * vddq, 10e-12
    low = crossings_at[0] - 1e-9
    points, level = [(0.0, 0.0), (low - ramp, 0.0), (low + ramp, -swing)], -swing
    for edge in crossings_at:
        points += [(edge - ramp, level), (edge + ramp, -level)]
        level = -level
    time = np.arange(0.0, crossings_at[-1] + 2e-9, 2e-12)
    difference = np.interp(time, [t for t, _ in points], [v for _, v in points])
    reset = np.interp(time, [0.0, release - ramp, release + ramp], [vdd, vdd, 0.0])
    return {"time": time, "v(dqs_t)": vddq + difference / 2, "v(dqs_c)": vddq - difference / 2, "v(rx_rst)": reset}


def test_bit_starts_leave_out_the_preamble_toggle():
    edges = [5e-9 + n * 625e-12 for n in range(8)]
    data = strobe_waves(3e-9, edges)
    starts = plot_read_eye.bit_starts(data, 1.71, 1.14, 5)
    assert starts == pytest.approx(edges[2:7], abs=2e-12)
    with pytest.raises(RunFolderError):
        plot_read_eye.bit_starts(data, 1.71, 1.14, 7)


def test_bit_starts_need_one_release():
    edges = [5e-9 + n * 625e-12 for n in range(4)]
    data = strobe_waves(3e-9, edges)
    data["v(rx_rst)"] = np.full_like(data["time"], 1.71)
    with pytest.raises(RunFolderError):
        plot_read_eye.bit_starts(data, 1.71, 1.14, 2)


def lane_folder(root, netlist_text):
    """A lane run folder as plot_read_eye reads it: command.log, read/read.sp and read/read.txt."""
    folder = root / "ss"
    (folder / "read").mkdir(parents=True)
    (folder / "cells.spice").write_text(netlist_text)
    (folder / "read" / "read.sp").write_text(f"* lane read\n.include {folder / 'cells.spice'}\n")
    edges = [5e-9 + n * 625e-12 for n in range(8)]
    data = strobe_waves(3e-9, edges)
    data["v(xslice.dq_core)"] = 0.8 + 0.2 * np.sin(data["time"] * 1e9)
    names = ["v(dqs_t)", "v(dqs_c)", "v(xslice.dq_core)", "v(rx_rst)"]
    rows = [" time " + " ".join(names)]
    rows += [" ".join(f"{value:.15e}" for value in values)
             for values in zip(data["time"], *(data[name] for name in names))]
    (folder / "read" / "read.txt").write_text("\n".join(rows) + "\n")
    (folder / "command.log").write_text("read_eye_mv = 401.5\nread_bits = 5\nsample_phase_rise_ui = 0.46\n"
                                        "sample_phase_fall_ui = 0.47\n")
    return folder


def test_read_eye_plot_runs_and_fails_without_its_run(tmp_path):
    folder = lane_folder(tmp_path, EXTRACTED)
    out = tmp_path / "eye.png"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "plot_read_eye.py"), str(folder), str(out)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert out.stat().st_size > 1000
    (folder / "command.log").write_text("read_eye_mv = 401.5\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "plot_read_eye.py"), str(folder), str(out)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0 and "read_bits" in result.stderr


def test_delay_plot_runs_and_fails_without_a_table(tmp_path):
    folders = []
    for corner in ("tt", "ss", "ff"):
        folder = tmp_path / corner
        folder.mkdir()
        write_table(folder / "delay_table.csv", [(code, 600.0 + 7 * code, 620.0 + 7 * code) for code in range(161)])
        (folder / "cells.spice").write_text(EXTRACTED)
        folders.append(str(folder))
    out = tmp_path / "delay.png"
    command = [sys.executable, str(ROOT / "tools" / "plot_delay_codes.py"), str(out)] + folders
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert out.stat().st_size > 1000
    (tmp_path / "ff" / "delay_table.csv").unlink()
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0 and "delay table" in result.stderr
