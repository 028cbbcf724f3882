#!/usr/bin/env python3
"""Delay stage bench: one dly_stage loaded as in the line, at the starving current that makes the stage
at its top code a quarter UI, as the master holds it; prints its fixed load k, unit delay, current
sensitivity and the starving devices' saturation margin."""
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))

from delay import BenchError, crossings, edges, read_columns, standalone_inputs  # noqa: E402
from netlist_text import restore_ports  # noqa: E402

TEMPLATE = ROOT / "bench" / "stage_tb.sp"
CELLS = ("dly_stage",)
UNITS = 20
STAGES = 8
CODES = 160
MIRROR = 8
UI_PS = 625.0
TARGET_PS = UI_PS / 4
EDGE_PS = 60.0
FIRST_PS = 1000.0
CURRENT_STEP = 1.02
START_CURRENT = 500e-6
PMOS = "@m.xdut.xmpb.msky130_fd_pr__pfet_01v8_lvt"
NMOS = "@m.xdut.xmnb.msky130_fd_pr__nfet_01v8"
NODES = ("stage_in", "stage_out")
PROBES = (f"{PMOS}[vds]", f"{PMOS}[vdsat]", f"{NMOS}[vds]", f"{NMOS}[vdsat]")


def source_edges():
    return [FIRST_PS + n * UI_PS for n in range(4)]


def source(vdd):
    points = [(0.0, 0.0)]
    level = 0.0
    for edge in source_edges():
        target = vdd if level == 0.0 else 0.0
        points += [(edge, level), (edge + EDGE_PS, target)]
        level = target
    return "Vsrc src 0 PWL(" + " ".join(f"{t:.0f}p {v}" for t, v in points) + ")"


def stage_line(name, node_in, node_out, code):
    selects = ["VDD" if unit < code else "VSS" for unit in range(UNITS)]
    return (f"X{name} {node_in} {node_out}\n+ " + " ".join(selects[:10]) + "\n+ " + " ".join(selects[10:])
            + "\n+ bias_p bias_n VDD VSS dly_stage")


def control(data_file):
    vectors = " ".join(f"v({node})" for node in NODES) + " " + " ".join(PROBES)
    stop = source_edges()[-1] + UI_PS
    return "\n".join([".control", "set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
                      f"save {vectors}", f"tran 1p {stop:.0f}p 0 5p", f"wrdata {data_file} {vectors}",
                      "quit", ".endc"])


def deck(header, netlist, vdd, code, current, data_file):
    fills = {
        "* @HEADER": f".include {header}",
        "* @NETLIST": f".include {netlist}",
        "* @PARAMS": f".param vdd_supply={vdd} iref={current:.6e}",
        "* @SOURCE": source(vdd),
        "* @STAGES": "\n".join([stage_line("prev", "drive", "stage_in", code),
                                stage_line("dut", "stage_in", "stage_out", code),
                                stage_line("next", "stage_out", "next_out", code)]),
        "* @TAIL": stage_line("tail", "next_out", "tail_out", code),
        "* @CONTROL": control(data_file),
    }
    text = TEMPLATE.read_text()
    for marker, fill in fills.items():
        if marker not in text:
            raise BenchError(f"testbench template has no '{marker}' line")
        text = text.replace(marker, fill)
    return text


def stage_delays(waves, vdd):
    """Delays in ps of the stage under test on the second input pulse: (falling output, rising output),
    and the starving devices' least saturation margin in V over each ramp: (PMOS on the rise, NMOS on the fall)."""
    times = waves["time"]
    stop = (source_edges()[-1] + UI_PS) * 1e-12
    band = 0.2 * vdd
    inputs = edges(crossings(times, waves["v(stage_in)"], vdd / 2, band, 0.0, stop), [1, -1, 1, -1])
    outputs = edges(crossings(times, waves["v(stage_out)"], vdd / 2, band, 0.0, stop), [-1, 1, -1, 1])
    delays = [(o - i) * 1e12 for o, i in zip(outputs, inputs)]
    if min(delays) <= 0:
        raise BenchError("an output edge comes before its input edge")
    # the ramp: from the output's first tenth of swing to its mid-rail crossing
    out = waves["v(stage_out)"]
    margins = []
    for index, device, moved in ((3, PMOS, lambda v: v >= 0.1 * vdd), (2, NMOS, lambda v: v <= 0.9 * vdd)):
        begin = next((t for t, v in zip(times, out) if t >= inputs[index] and moved(v)), None)
        vds, vdsat = waves[f"{device}[vds]"], waves[f"{device}[vdsat]"]
        window = [abs(vds[n]) - abs(vdsat[n]) for n, t in enumerate(times)
                  if begin is not None and begin <= t <= outputs[index]]
        if not window:
            raise BenchError("no time point inside a ramp")
        margins.append(min(window))
    return delays[2], delays[3], margins[0], margins[1]


def simulate(run_dir, header, netlist, vdd, code, current, tag):
    data = run_dir / f"stage_{tag}.data"
    data.unlink(missing_ok=True)
    path = run_dir / f"stage_{tag}.sp"
    path.write_text(deck(header, netlist, vdd, code, current, data.name))
    result = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=run_dir)
    log = result.stdout + result.stderr
    (run_dir / f"stage_{tag}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path} (exit {result.returncode})")
    if re.search(r"^\s*Error|timestep too small|singular matrix", log, re.I | re.M):
        raise BenchError(f"the simulation failed in {path}, see {path.stem}.log")
    waves = read_columns(data, [f"v({node})" for node in NODES] + list(PROBES))
    return stage_delays(waves, vdd)


def mean_delay(result):
    return (result[0] + result[1]) / 2


def next_current(points, target):
    """Current for the target delay from the last two (current, delay) points, delay taken as a power of current."""
    (i0, d0), (i1, d1) = points[-2], points[-1]
    if not (i0 > 0 and i1 > 0 and d0 > 0 and d1 > 0) or i0 == i1 or d0 == d1:
        raise BenchError(f"cannot fit the delay against current from {points[-2:]}")
    slope = math.log(d1 / d0) / math.log(i1 / i0)
    if slope >= 0:
        raise BenchError(f"the delay does not fall with current ({points[-2:]})")
    return i1 * (target / d1) ** (1 / slope)


def sensitivity(delay_low_current, delay_high_current, step=CURRENT_STEP):
    """Percent of delay per percent of current, from delays at current/step and current*step."""
    if not (delay_low_current > 0 and delay_high_current > 0):
        raise BenchError(f"current sensitivity needs two positive delays, got {delay_low_current}, {delay_high_current}")
    return math.log(delay_low_current / delay_high_current) / math.log(step * step)


def figures(current, zero, top, zero_low, zero_high, top_low, top_high):
    """Stage figures; each delay argument is a stage_delays result."""
    top_delay, zero_delay = mean_delay(top), mean_delay(zero)
    unit = (top_delay - zero_delay) / UNITS
    if not unit > 0:
        raise BenchError(f"units add no delay: {zero_delay:.1f} ps at code 0, {top_delay:.1f} ps at the top")
    k = STAGES * zero_delay / unit
    return {
        "iref_ua": current * 1e6,
        "current_ma": MIRROR * current * 1e3,
        "delay_top_ps": top_delay,
        "delay_zero_ps": zero_delay,
        "rise_fall_top_ps": abs(top[1] - top[0]),
        "unit_ps": unit,
        "k_units": k,
        "sens_zero": sensitivity(mean_delay(zero_low), mean_delay(zero_high)),
        "sens_top": sensitivity(mean_delay(top_low), mean_delay(top_high)),
        "sat_margin_p_mv": 1e3 * min(zero[2], top[2]),
        "sat_margin_n_mv": 1e3 * min(zero[3], top[3]),
        "line_step_ps": 2 * UI_PS / (CODES + k),
        "line_range_ui": 2 * CODES / (CODES + k),
        "line_zero_ps": STAGES * zero_delay,
    }


def crossed_header(run_dir, corner, temp, vdd, passives, corner_vdd):
    """A corner's header with another temperature, VDD or resistor and capacitor corner (crossed corners)."""
    import corner_header
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    text = corner_header.header(corner, pdk_root, vdd=vdd, temp=temp)
    if passives:
        entry = corner_header.corner(corner)
        res = {"high": "high", "low": "low"}.get(entry.get("res"), "typical")
        cap = {"high": "high", "low": "low"}.get(entry.get("cap"), "typical")
        swaps = [(f"parameters_res_{ {'typical': 'nom'}.get(res, res)}.spice", f"parameters_res_{passives}.spice"),
                 (f"parameters_cap_{ {'typical': 'nom'}.get(cap, cap)}.spice", f"parameters_cap_{passives}.spice"),
                 (f"res_{res}__cap_{cap}", f"res_{passives}__cap_{passives}")]
        for old, new in swaps:
            if old not in text:
                raise BenchError(f"corner header has no '{old}' to replace")
            text = text.replace(old, new)
    path = run_dir / "header_crossed.spice"
    path.write_text(text)
    return path, corner_vdd if vdd is None else vdd


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="standalone corner when SIGNOFF_HEADER is not set")
    parser.add_argument("--iref", type=float, default=None, help="reference current in A; skips the search")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once")
    parser.add_argument("--target-ps", type=float, default=TARGET_PS,
                        help="delay of the stage at its top code that sets the current (a quarter UI)")
    parser.add_argument("--dir", default=None, help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--temp", type=float, default=None, help="standalone: temperature instead of the corner's")
    parser.add_argument("--vdd", type=float, default=None, help="standalone: VDD instead of the corner's")
    parser.add_argument("--passives", choices=("low", "high"), default=None,
                        help="standalone: resistors and capacitors at this corner instead of the corner's")
    args = parser.parse_args()
    start = time.time()
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or args.dir or f"/tmp/dapod_stage_{args.corner}").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("set ngbehavior=hs\n")
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            netlist = run_dir / "cells.spice"
            netlist.write_text(restore_ports(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
            vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            header, netlist, vdd, _ = standalone_inputs(args.corner, run_dir, CELLS)
            if args.temp is not None or args.vdd is not None or args.passives:
                header, vdd = crossed_header(run_dir, args.corner, args.temp, args.vdd, args.passives, vdd)

        def run(code, current, tag):
            return simulate(run_dir, header, netlist, vdd, code, current, tag)

        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            if args.iref is None:
                # search: the stage at its top code a quarter UI (or the given delay), as in the master at 2 UI
                guesses = [START_CURRENT, START_CURRENT * 1.5]
                results = list(pool.map(lambda c: run(UNITS, c[1], f"search{c[0]}"), enumerate(guesses)))
                points = [(c, mean_delay(r)) for c, r in zip(guesses, results)]
                for attempt in range(4):
                    current = next_current(points, args.target_ps)
                    top = run(UNITS, current, f"search{attempt + 2}")
                    points.append((current, mean_delay(top)))
                    if abs(points[-1][1] / args.target_ps - 1) < 0.005:
                        break
                else:
                    raise BenchError(f"no current gives a quarter UI at the top code: {points}")
            else:
                current = args.iref
                top = run(UNITS, current, "top")
            cases = {"zero": (0, current), "zero_low": (0, current / CURRENT_STEP),
                     "zero_high": (0, current * CURRENT_STEP), "top_low": (UNITS, current / CURRENT_STEP),
                     "top_high": (UNITS, current * CURRENT_STEP)}
            jobs = {name: pool.submit(run, code, value, name) for name, (code, value) in cases.items()}
            done = {name: job.result() for name, job in jobs.items()}
        result = figures(current, done["zero"], top, done["zero_low"], done["zero_high"],
                         done["top_low"], done["top_high"])
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"stage bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    print(f"runtime_s = {time.time() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
