#!/usr/bin/env python3
"""Strobe path delay bench: dqs_rx at its byte load, dly_bias and dly_line over every code."""
import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from netlist_text import restore_ports  # noqa: E402
TEMPLATE = ROOT / "bench" / "delay_tb.sp"
CELLS = ("dqs_rx", "dly_stage", "dly_bias")
LEVELS = ("dly_line.sp", "strobe_path.sp")
CODES = 160
UI_PS = 625.0
EDGE_PS = 60.0
SETTLE_PS = 300.0
PREAMBLE_PS = UI_PS
SUPPLY_STEP = 0.05
INPUT_BAND = 0.1
SUPPLY_CODES = (0, 16, 32, 48, 64, 80, 96, 112, 128, 144, 159)
NODES = ("dqs_t", "dqs_c", "clk", "out")
FIELDS = ("rise_first", "fall_first", "rise", "fall", "rx_rise", "rx_fall")


class BenchError(Exception):
    pass


def standalone_inputs(corner, run_dir):
    header = run_dir / "header.spice"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "corner_header.py"), corner],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"corner header failed: {result.stderr.strip()}")
    header.write_text(result.stdout)
    targets = [f"build/cells/{cell}.spice" for cell in CELLS]
    result = subprocess.run(["make", "-s"] + targets, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"netlisting failed: {result.stderr.strip()}")
    netlist = run_dir / "cells.spice"
    netlist.write_text("".join(restore_ports((ROOT / target).read_text()) for target in targets))
    env = subprocess.run([sys.executable, str(ROOT / "tools" / "corner_header.py"), corner, "--env"],
                         capture_output=True, text=True)
    values = dict(item.split("=", 1) for item in env.stdout.split())
    return header, netlist, float(values["SIGNOFF_VDD"]), float(values["SIGNOFF_VDDQ"])


def line_instance():
    ports = ["bias_p", "bias_n", "VDD", "VSS"] + [f"sel{n}" for n in range(CODES)]
    lines = ["Xline clk out"]
    lines += ["+ " + " ".join(ports[i:i + 16]) for i in range(0, len(ports), 16)]
    lines[-1] += " dly_line"
    return "\n".join(lines)


def delay_bound_ps(code):
    # generous bound of the path delay at the slow corner, so a burst's output edges end inside it
    return 1200.0 + 30.0 * code


def schedule(codes):
    """One burst per code: select change, settling, one UI of low preamble, edges r, f, r, f."""
    bursts, start = [], 0.0
    for code in codes:
        first = start + SETTLE_PS + PREAMBLE_PS
        edges = [first + n * UI_PS for n in range(4)]
        end = edges[-1] + EDGE_PS + delay_bound_ps(code)
        bursts.append({"code": code, "start": start, "edges": edges, "end": end})
        start = end
    return bursts


def pwl(points):
    text = " ".join(f"{t:.0f}p {v}" for t, v in points)
    return f"PWL({text})"


def sources(bursts, vddq):
    true, comp = [(0, vddq)], [(0, vddq)]
    for burst in bursts:
        low = burst["start"] + SETTLE_PS
        r1, f1, r2, f2 = burst["edges"]
        true += [(low, vddq), (low + EDGE_PS, 0)]
        for rise, fall in ((r1, f1), (r2, f2)):
            true += [(rise, 0), (rise + EDGE_PS, vddq), (fall, vddq), (fall + EDGE_PS, 0)]
            comp += [(rise, vddq), (rise + EDGE_PS, 0), (fall, 0), (fall + EDGE_PS, vddq)]
        idle = f2 + UI_PS
        true += [(idle, 0), (idle + EDGE_PS, vddq)]
    return "\n".join([f"Vt srct 0 {pwl(true)}", f"Vc srcc 0 {pwl(comp)}"])


def selects(bursts, vdd):
    first = bursts[0]["code"]
    lines = []
    for unit in range(CODES):
        if unit < first:
            source = f"{vdd}"
        else:
            turn_on = next((b["start"] for b in bursts if b["code"] > unit), None)
            source = "0" if turn_on is None else pwl([(0, 0), (turn_on, 0), (turn_on + 100, vdd)])
        lines += [f"Vsel{unit} selsrc{unit} 0 {source}", f"Rsel{unit} selsrc{unit} sel{unit} 1k"]
    return "\n".join(lines)


def control(stop_ps, data_file):
    return "\n".join([".control", "set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
                      "save " + " ".join(f"v({node})" for node in NODES),
                      f"tran 10p {stop_ps:.0f}p 0 20p",
                      f"wrdata {data_file} " + " ".join(f"v({node})" for node in NODES),
                      "quit", ".endc"])


def deck(header, netlist, vdd, vddq, bursts, data_file):
    params = [f".param vdd_supply={vdd} vddq_supply={vddq}"]
    includes = [f".include {netlist}"] + [f".include {ROOT / 'spice' / level}" for level in LEVELS]
    fills = {
        "* @HEADER": f".include {header}",
        "* @NETLIST": "\n".join(includes),
        "* @PARAMS": "\n".join(params),
        "* @SOURCES": sources(bursts, vddq),
        "* @LINE": line_instance(),
        "* @SELECTS": selects(bursts, vdd),
        "* @CONTROL": control(bursts[-1]["end"], data_file),
    }
    text = TEMPLATE.read_text()
    for marker, fill in fills.items():
        if marker not in text:
            raise BenchError(f"testbench template has no '{marker}' line")
        text = text.replace(marker, fill)
    return text


def read_waves(path):
    """Columns of an ngspice wrdata file with one time column and a header of vector names."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"no waveform file: {error}")
    names = lines[0].split() if lines else []
    expected = ["time"] + [f"v({node})" for node in NODES]
    if [name.lower() for name in names] != expected:
        raise BenchError(f"waveform header {names} is not {expected}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"waveform line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"unparsed waveform line {number}: {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"waveform line {number} is not finite")
        if columns[0] and values[0] < columns[0][-1]:
            raise BenchError(f"time runs back at waveform line {number}")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise BenchError("waveform file has fewer than two points")
    return {name.lower(): column for name, column in zip(names, columns)}


def crossings(times, values, level, band, start, stop):
    """Crossings of level inside [start, stop) as (time, +1 rise / -1 fall), linearly interpolated.

    A crossing counts only once the signal has gone on to level + band (rise) or level - band (fall),
    so a signal resting at the level (an idle strobe) gives none.
    """
    if len(times) != len(values) or len(times) < 2:
        raise BenchError("crossing search needs two equal columns of at least two points")
    if not band > 0:
        raise BenchError("crossing band must be positive")
    found, state, last = [], 0, None
    for index in range(len(times)):
        t, v = times[index], values[index] - level
        if index and (values[index - 1] - level) * v < 0 or (index and v == 0):
            v0 = values[index - 1] - level
            t0 = times[index - 1]
            last = t0 + (t - t0) * (-v0) / (v - v0) if v != v0 else t
        if v >= band and state != 1:
            if state == -1 and last is not None and start <= last < stop:
                found.append((last, 1))
            state = 1
        elif v <= -band and state != -1:
            if state == 1 and last is not None and start <= last < stop:
                found.append((last, -1))
            state = -1
    return found


def edges(found, wanted):
    """The rising and falling crossings in order; exactly the wanted sequence of directions, else an error."""
    directions = [direction for _, direction in found]
    if directions != wanted:
        names = {1: "r", -1: "f"}
        raise BenchError("edges " + "".join(names[d] for d in directions) + " where "
                         + "".join(names[d] for d in wanted) + " was expected")
    return [t for t, _ in found]


def burst_delays(waves, burst, vdd):
    """Delays in ps of one burst: out and clk against the input crossings, first and second edge of each sense."""
    time_s = waves["time"]
    diff = [t - c for t, c in zip(waves["v(dqs_t)"], waves["v(dqs_c)"])]
    start, stop = burst["start"] * 1e-12, burst["end"] * 1e-12
    preamble_end = (burst["start"] + SETTLE_PS + EDGE_PS / 2 + PREAMBLE_PS / 2) * 1e-12
    pattern = [1, -1, 1, -1]
    source = edges(crossings(time_s, diff, 0.0, INPUT_BAND, preamble_end, stop), pattern)
    clock = edges(crossings(time_s, waves["v(clk)"], vdd / 2, 0.2 * vdd, start, stop), pattern)
    output = edges(crossings(time_s, waves["v(out)"], vdd / 2, 0.2 * vdd, start, stop), pattern)
    delay = [(o - s) * 1e12 for o, s in zip(output, source)]
    rx = [(c - s) * 1e12 for c, s in zip(clock, source)]
    if min(delay + rx) <= 0:
        raise BenchError(f"code {burst['code']}: an output edge comes before its input edge")
    return [delay[0], delay[1], delay[2], delay[3], rx[2], rx[3]]


def simulate(run_dir, name, header, netlist, vdd, vddq, codes):
    bursts = schedule(codes)
    data = run_dir / f"{name}.data"
    data.unlink(missing_ok=True)
    path = run_dir / f"{name}.sp"
    path.write_text(deck(header, netlist, vdd, vddq, bursts, data.name))
    result = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=run_dir)
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path} (exit {result.returncode})")
    if re.search(r"^\s*Error|timestep too small|singular matrix", log, re.I | re.M):
        raise BenchError(f"the simulation failed in {path}, see {name}.log")
    waves = read_waves(data)
    if waves["time"][-1] < bursts[-1]["end"] * 1e-12 * 0.999:
        raise BenchError(f"{path} stopped at {waves['time'][-1] * 1e9:.2f} ns")
    rows, failures = {}, {}
    for burst in bursts:
        try:
            rows[burst["code"]] = burst_delays(waves, burst, vdd)
        except BenchError as error:
            failures[burst["code"]] = f"{path.name}: {error}"
    return rows, failures


def figures(rows, sensitivity):
    """Figures from the table: rows[code] = [rise first, fall first, rise, fall, clk rise, clk fall] in ps."""
    codes = sorted(rows)
    if len(codes) < 2:
        raise BenchError("at least two codes are needed")
    for code in codes:
        if len(rows[code]) != len(FIELDS) or not all(math.isfinite(v) and v > 0 for v in rows[code]):
            raise BenchError(f"bad row for code {code}: {rows[code]}")
    delay = {code: (rows[code][2] + rows[code][3]) / 2 for code in codes}
    steps = [rows[high][index] - rows[low][index]
             for low, high in zip(codes, codes[1:]) if high == low + 1 for index in (2, 3)]
    if not steps:
        raise BenchError("no adjacent codes to take a step from")
    return {
        "step_ps": max(abs(step) for step in steps),
        "range_ui": (delay[codes[-1]] - delay[codes[0]]) / UI_PS,
        "insertion_ps": delay[codes[0]],
        "first_edge_error_ps": max(max(abs(rows[c][0] - rows[c][2]), abs(rows[c][1] - rows[c][3])) for c in codes),
        "duty_error_ps": max(abs(rows[c][3] - rows[c][2]) for c in codes),
        "supply_sensitivity": sensitivity,
        "rx_delay_ps": max(max(rows[c][4], rows[c][5]) for c in codes),
        "rx_duty_error_ps": max(abs(rows[c][5] - rows[c][4]) for c in codes),
        "monotonic": 1 if min(steps) > 0 else 0,
    }


def sensitivity_figure(delay_nominal, delay_low):
    """Percent of delay per percent of VDD, for a step of VDD down by SUPPLY_STEP."""
    if not (delay_nominal > 0 and delay_low > 0):
        raise BenchError(f"supply step needs two positive delays, got {delay_nominal} and {delay_low}")
    return abs((delay_low - delay_nominal) / delay_nominal) * 100 / (SUPPLY_STEP * 100)


def used_sensitivity(rows, low_rows):
    """Worst sensitivity over the supply codes whose delay is at most the insertion plus one UI."""
    insertion = (rows[min(rows)][2] + rows[min(rows)][3]) / 2
    worst = None
    for code in sorted(low_rows):
        if code not in rows:
            raise BenchError(f"supply code {code} has no nominal row")
        nominal = (rows[code][2] + rows[code][3]) / 2
        if nominal > insertion + UI_PS and worst is not None:
            continue
        value = sensitivity_figure(nominal, (low_rows[code][2] + low_rows[code][3]) / 2)
        worst = value if worst is None else max(worst, value)
    if worst is None:
        raise BenchError("no supply code in the used range")
    return worst


def split(codes, count):
    size = math.ceil(len(codes) / count)
    return [codes[i:i + size] for i in range(0, len(codes), size)]


def parse_codes(text):
    codes = []
    for part in text.split(","):
        low, _, high = part.partition("-")
        codes += range(int(low), int(high or low) + 1)
    codes = sorted(set(codes))
    if not codes or codes[0] < 0 or codes[-1] >= CODES:
        raise BenchError(f"codes out of 0..{CODES - 1}: {text}")
    return codes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="standalone corner when SIGNOFF_HEADER is not set")
    parser.add_argument("--codes", default=f"0-{CODES - 1}", help="codes to run, e.g. 0-159 or 0,8,16")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--per-run", type=int, default=20, help="codes in one transient")
    parser.add_argument("--no-supply", action="store_true", help="skip the supply step")
    parser.add_argument("--dir", default=None, help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--partial", action="store_true",
                        help="leave codes without the expected edges out of the table and exit 0 (lane code search)")
    args = parser.parse_args()
    start = time.time()

    run_dir = Path(os.environ.get("SIGNOFF_DIR") or args.dir or f"/tmp/dapod_delay_{args.corner}").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    # ngspice reads this from its working folder; it shortens model set-up with the same results
    (run_dir / ".spiceinit").write_text("set ngbehavior=hs\n")
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            netlist = run_dir / "cells.spice"
            netlist.write_text(restore_ports(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
            vdd = float(os.environ["SIGNOFF_VDD"])
            vddq = float(os.environ.get("SIGNOFF_VDDQ") or
                         {"tt": 1.2, "ss": 1.14, "ff": 1.26}[os.environ["SIGNOFF_CORNER"]])
        else:
            header, netlist, vdd, vddq = standalone_inputs(args.corner, run_dir)
        codes = parse_codes(args.codes)

        low_vdd = round(vdd * (1 - SUPPLY_STEP), 4)
        runs = [(f"delay_{index}", vdd, group) for index, group in enumerate(split(codes, max(1, math.ceil(
            len(codes) / args.per_run))))]
        supply_codes = [code for code in SUPPLY_CODES if code in codes] if not args.no_supply else []
        runs += [(f"supply_{index}", low_vdd, group)
                 for index, group in enumerate(split(supply_codes, 2))] if supply_codes else []
        rows, low_rows, failures = {}, {}, {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            jobs = [(supply, pool.submit(simulate, run_dir, name, header, netlist, supply, vddq, group))
                    for name, supply, group in runs]
            for supply, job in jobs:
                done, failed = job.result()
                (rows if supply == vdd else low_rows).update(done)
                failures.update({(code, supply): text for code, text in failed.items()})
        # a code whose edges failed stays out of the figures, and the bench fails below
        for (code, supply), text in sorted(failures.items()):
            print(f"code {code} at VDD {supply}: {text}", file=sys.stderr)
        usable = {code: value for code, value in low_rows.items() if code in rows}
        sensitivity = used_sensitivity(rows, usable) if usable else float("nan")
        result = figures(rows, sensitivity)
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        return 1

    with open(run_dir / "delay_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "delay_ps", "rise_first_ps", "fall_first_ps", "rise_ps", "fall_ps",
                         "rx_rise_ps", "rx_fall_ps", "delay_low_vdd_ps"])
        for code in sorted(rows):
            values = rows[code]
            low = f"{(low_rows[code][2] + low_rows[code][3]) / 2:.2f}" if code in low_rows else ""
            writer.writerow([code, f"{(values[2] + values[3]) / 2:.2f}"] + [f"{v:.2f}" for v in values] + [low])
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    print(f"failed_codes = {len(failures)}")
    print(f"runtime_s = {time.time() - start:.0f}")
    if failures and not args.partial:
        print(f"delay bench failed: {len(failures)} code runs without the expected edges", file=sys.stderr)
        return 1
    if not args.no_supply and not math.isfinite(result["supply_sensitivity"]):
        print("delay bench failed: no supply sensitivity", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
