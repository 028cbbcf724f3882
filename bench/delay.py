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
TEMPLATE = ROOT / "bench" / "delay_tb.sp"
CELLS = ("dqs_rx", "dly_stage", "dly_bias")
LEVELS = ("dly_line.sp", "strobe_path.sp")
CODES = 160
UI_PS = 625.0
EDGE_PS = 60.0
PREAMBLE_PS = 200.0
FIRST_EDGE_PS = 1450.0
SUPPLY_STEP = 0.05
USED_DELAY_UI = 1.5
FIELDS = ("d_r1", "d_f1", "d_r2", "d_f2", "k_r2", "k_f2")
VALUE = re.compile(r"^(d_r1|d_f1|d_r2|d_f2|k_r2|k_f2)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def restore_ports(text):
    # xschem folds a long top-cell port list into commented '*+' lines; put them back
    out, in_header = [], False
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            in_header = True
        elif in_header and line.startswith("*+"):
            line = line[1:]
        else:
            in_header = False
        out.append(line)
    return "\n".join(out) + "\n"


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


def stop_ps(code):
    # generous upper bound of the path delay at the slow corner, so every edge lands in the window
    return FIRST_EDGE_PS + 3 * UI_PS + EDGE_PS + 1500.0 + 25.0 * code


def control(codes, vdd):
    lines = [".control", "set num_threads=1", "set noaskquit"]
    previous = codes[0]
    half = vdd / 2
    # the differential input idles at zero, so its crossings are taken only after the preamble starts
    window = PREAMBLE_PS + 2 * EDGE_PS
    for code in codes:
        for unit in range(previous, code):
            lines.append(f"alter vsel{unit} dc = {vdd}")
        previous = code
        lines += [
            "destroy all",
            f"tran 2p {stop_ps(code):.0f}p",
            f"meas tran in_r1 when v(diff)=0 rise=1 td={window}p",
            f"meas tran in_f1 when v(diff)=0 fall=1 td={window}p",
            f"meas tran in_r2 when v(diff)=0 rise=2 td={window}p",
            f"meas tran in_f2 when v(diff)=0 fall=2 td={window}p",
            f"meas tran out_r1 when v(out)={half} rise=1",
            f"meas tran out_f1 when v(out)={half} fall=1",
            f"meas tran out_r2 when v(out)={half} rise=2",
            f"meas tran out_f2 when v(out)={half} fall=2",
            f"meas tran clk_r2 when v(clk)={half} rise=2",
            f"meas tran clk_f2 when v(clk)={half} fall=2",
            "let d_r1 = (out_r1 - in_r1) * 1e12",
            "let d_f1 = (out_f1 - in_f1) * 1e12",
            "let d_r2 = (out_r2 - in_r2) * 1e12",
            "let d_f2 = (out_f2 - in_f2) * 1e12",
            "let k_r2 = (clk_r2 - in_r2) * 1e12",
            "let k_f2 = (clk_f2 - in_f2) * 1e12",
            f"echo row {code}",
            "print d_r1 d_f1 d_r2 d_f2 k_r2 k_f2",
        ]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def deck(header, netlist, vdd, vddq, codes):
    first = codes[0]
    selects = [f"Vsel{n} sel{n} 0 {vdd if n < first else 0}" for n in range(CODES)]
    params = [f".param vdd_supply={vdd} vddq_supply={vddq}",
              f".param ui={UI_PS}p edge={EDGE_PS}p t_pre={PREAMBLE_PS}p t_edge1={FIRST_EDGE_PS}p",
              "Bdiff diff 0 V=V(dqs_t)-V(dqs_c)"]
    includes = [f".include {netlist}"] + [f".include {ROOT / 'spice' / level}" for level in LEVELS]
    fills = {
        "* @HEADER": f".include {header}",
        "* @NETLIST": "\n".join(includes),
        "* @PARAMS": "\n".join(params),
        "* @LINE": line_instance(),
        "* @SELECTS": "\n".join(selects),
        "* @CONTROL": control(codes, vdd),
    }
    text = TEMPLATE.read_text()
    for marker, fill in fills.items():
        if marker not in text:
            raise BenchError(f"testbench template has no '{marker}' line")
        text = text.replace(marker, fill)
    return text


def parse_rows(text, codes):
    """Rows from the ngspice log: 'row N' followed by one 'name = value' line per figure."""
    rows, code, values = {}, None, {}

    def close():
        if code is None:
            return
        if sorted(values) != sorted(FIELDS):
            raise BenchError(f"measure failed for code {code}: have {sorted(values)}")
        if not all(math.isfinite(values[name]) and values[name] > 0 for name in FIELDS):
            raise BenchError(f"measure failed for code {code}: {values}")
        rows[code] = [values[name] for name in FIELDS]

    for line in text.splitlines():
        marker = re.match(r"^row\s+(\S+)\s*$", line)
        if marker:
            close()
            if not marker.group(1).isdigit():
                raise BenchError(f"unparsed result line: {line!r}")
            code, values = int(marker.group(1)), {}
            continue
        match = VALUE.match(line)
        if match and code is not None:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed result line: {line!r}")
    close()
    missing = [code for code in codes if code not in rows]
    if missing:
        raise BenchError(f"no result for codes {missing[:8]}{'...' if len(missing) > 8 else ''}")
    return rows


def simulate(run_dir, name, text, codes):
    path = run_dir / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path} (exit {result.returncode})")
    if re.search(r"measure\s+\S+\s+.*(failed|out of interval)|Error:", result.stdout + result.stderr, re.I):
        raise BenchError(f"a measure or the simulation failed in {path}, see {name}.log")
    return parse_rows(result.stdout, codes)


def figures(rows, sensitivity):
    """Figures from the table: rows[code] = [rise first, fall first, rise, fall, clk rise, clk fall]."""
    codes = sorted(rows)
    if len(codes) < 2:
        raise BenchError("at least two codes are needed")
    delay = {code: (rows[code][2] + rows[code][3]) / 2 for code in codes}
    steps = []
    for low, high in zip(codes, codes[1:]):
        if high == low + 1:
            for index in (2, 3):
                steps.append(abs(rows[high][index] - rows[low][index]))
    if not steps:
        raise BenchError("no adjacent codes to take a step from")
    monotonic = all(rows[high][index] > rows[low][index]
                    for low, high in zip(codes, codes[1:]) for index in (2, 3))
    return {
        "step_ps": max(steps),
        "range_ui": (delay[codes[-1]] - delay[codes[0]]) / UI_PS,
        "insertion_ps": delay[codes[0]],
        "first_edge_error_ps": max(max(abs(rows[c][0] - rows[c][2]), abs(rows[c][1] - rows[c][3])) for c in codes),
        "duty_error_ps": max(abs(rows[c][3] - rows[c][2]) for c in codes),
        "supply_sensitivity": sensitivity,
        "rx_delay_ps": max(max(rows[c][4], rows[c][5]) for c in codes),
        "rx_duty_error_ps": max(abs(rows[c][5] - rows[c][4]) for c in codes),
        "monotonic": 1 if monotonic else 0,
    }


def used_code(rows):
    target = USED_DELAY_UI * UI_PS
    return min(rows, key=lambda code: (abs((rows[code][2] + rows[code][3]) / 2 - target), code))


def sensitivity_figure(delay_nominal, delay_low):
    # percent of delay per percent of VDD, for a step of VDD down by SUPPLY_STEP
    return abs((delay_low - delay_nominal) / delay_nominal) * 100 / (SUPPLY_STEP * 100)


def chunks(codes, count):
    size = math.ceil(len(codes) / count)
    return [codes[i:i + size] for i in range(0, len(codes), size)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="standalone corner when SIGNOFF_HEADER is not set")
    parser.add_argument("--codes", default=f"0-{CODES - 1}", help="codes to run, e.g. 0-159 or 0,8,16")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--dir", default=None, help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args()
    start = time.time()

    run_dir = Path(os.environ.get("SIGNOFF_DIR") or args.dir or f"/tmp/dapod_delay_{args.corner}")
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            netlist_in = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            netlist = run_dir / "cells.spice"
            netlist.write_text(restore_ports(netlist_in.read_text()))
            vdd = float(os.environ["SIGNOFF_VDD"])
            vddq = float(os.environ.get("SIGNOFF_VDDQ") or
                         {"tt": 1.2, "ss": 1.14, "ff": 1.26}[os.environ["SIGNOFF_CORNER"]])
        else:
            header, netlist, vdd, vddq = standalone_inputs(args.corner, run_dir)

        codes = []
        for part in args.codes.split(","):
            low, _, high = part.partition("-")
            codes += range(int(low), int(high or low) + 1)
        codes = sorted(set(codes))
        if not codes or codes[0] < 0 or codes[-1] >= CODES:
            raise BenchError(f"codes out of 0..{CODES - 1}: {args.codes}")

        groups = chunks(codes, max(1, args.jobs))
        rows = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            jobs = [pool.submit(simulate, run_dir, f"delay_{index}", deck(header, netlist, vdd, vddq, group), group)
                    for index, group in enumerate(groups)]
            for job in jobs:
                rows.update(job.result())

        code = used_code(rows)
        low_rows = simulate(run_dir, "delay_supply", deck(header, netlist, round(vdd * (1 - SUPPLY_STEP), 4), vddq,
                                                          [code]), [code])
        nominal = (rows[code][2] + rows[code][3]) / 2
        low = (low_rows[code][2] + low_rows[code][3]) / 2
        result = figures(rows, sensitivity_figure(nominal, low))
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        return 1

    with open(run_dir / "delay_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "delay_ps", "rise_first_ps", "fall_first_ps", "rise_ps", "fall_ps"])
        for code_row in sorted(rows):
            values = rows[code_row]
            writer.writerow([code_row, f"{(values[2] + values[3]) / 2:.2f}"] + [f"{v:.2f}" for v in values[:4]])
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    print(f"supply_code = {code}")
    print(f"supply_delay_ps = {nominal:.1f} {low:.1f}")
    print(f"runtime_s = {time.time() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
