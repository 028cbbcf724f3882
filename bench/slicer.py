#!/usr/bin/env python3
"""Slicer resolution bench: 20 mV overdrive of each sign at one common mode, as the slicer is loaded in rx_dq."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "slicer_tb.sp"
CELLS = ("slicer", "clk_split", "des_demux2")
OVERDRIVE = 0.02
PERIOD_PS = 1250.0
MEASURES = ("clk_pos", "q_pos", "qb_pos", "clk_neg", "q_neg", "qb_neg",
            "q_before_pos", "q_before_neg", "q_end", "supply",
            "clk_fall", "clkb_rise", "clkb_fall", "vref_max", "vref_min")
TIMEOUT_S = 300

sys.path.insert(0, str(ROOT / "tools"))


class BenchError(Exception):
    pass


def parse_measures(log):
    """Measured values by name; a measure that ngspice reports as failed is an error."""
    failed = re.findall(r"^\s*\.meas\w*\s+\w+\s+(\w+)\s.*failed!", log, re.MULTILINE | re.IGNORECASE)
    if failed:
        raise BenchError(f"measures failed: {', '.join(sorted(set(failed)))}")
    values = {}
    for match in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)(?:\s|$)", log, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in MEASURES if name not in values]
    if missing:
        raise BenchError(f"measures missing from the log: {', '.join(missing)}")
    return values


def figures(values, incm, vddq):
    """Resolution times, kickback and clock skew from the measured values."""
    half = values["supply"] / 2
    if not values["q_before_pos"] < half:
        raise BenchError("q was not low before the positive overdrive")
    if not values["q_before_neg"] > half:
        raise BenchError("q did not resolve high on the positive overdrive")
    if not values["q_end"] < half:
        raise BenchError("q did not resolve low on the negative overdrive")
    result = {
        "resolve_pos_ps": (values["q_pos"] - values["clk_pos"]) * 1e12,
        "resolve_neg_ps": (values["q_neg"] - values["clk_neg"]) * 1e12,
    }
    for name, value in result.items():
        if not 0 < value < PERIOD_PS:
            raise BenchError(f"{name} = {value:.1f} is outside one clock period")
    result["resolve_ps"] = worst(result["resolve_pos_ps"], result["resolve_neg_ps"])
    common = incm * vddq
    result["kickback_mv"] = max(abs(values["vref_max"] - common), abs(values["vref_min"] - common)) * 1e3
    result["clk_skew_ps"] = max(abs(values["clk_pos"] - values["clkb_fall"]),
                                abs(values["clk_fall"] - values["clkb_rise"])) * 1e12
    return result


def worst(*times):
    return max(times)


def header_text(corner):
    import corner_header
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    return corner_header.header(corner, pdk_root)


def corner_vddq(corner):
    import corner_header
    return float(corner_header.corner(corner)["params"]["vddq"])


def netlist_text(path):
    if path:
        text = Path(path).read_text()
    else:
        files = sorted((ROOT / "build" / "cells").glob("*.spice"))
        if not files:
            raise BenchError("no netlists in build/cells: run make netlists")
        text = "\n".join(file.read_text() for file in files)
    for cell in CELLS:
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"the netlist has no subcircuit {cell}")
    return text


def run(folder, header, netlist, vddq, incm):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    (folder / "params.spice").write_text(f".param vddq={vddq} incm={incm} od={OVERDRIVE}\n")
    shutil.copy(DECK, folder / "slicer_tb.sp")
    try:
        done = subprocess.run(["ngspice", "-b", "slicer_tb.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"ngspice timed out after {TIMEOUT_S} s") from error
    log = done.stdout + done.stderr
    (folder / "slicer.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}")
    if re.search(r"\berror\b", log, re.IGNORECASE):
        raise BenchError("ngspice reported an error")
    return parse_measures(log)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner for a standalone run (default tt)")
    parser.add_argument("--incm", type=float, default=None, help="common mode as a fraction of VDDQ")
    parser.add_argument("--dir", default=None, help="run folder for a standalone run")
    args = parser.parse_args()
    try:
        header_file = os.environ.get("SIGNOFF_HEADER")
        header = Path(header_file).read_text() if header_file else header_text(args.corner)
        netlist = netlist_text(os.environ.get("SIGNOFF_NETLIST"))
        vddq = float(os.environ["SIGNOFF_VDDQ"]) if "SIGNOFF_VDDQ" in os.environ else corner_vddq(args.corner)
        incm = args.incm if args.incm is not None else float(os.environ.get("SIGNOFF_INCM", "0.6"))
        if not 0.3 < incm < 1.0:
            raise BenchError(f"common mode {incm} of VDDQ is out of range")
        folder = os.environ.get("SIGNOFF_DIR") or args.dir or tempfile.mkdtemp(prefix="slicer_")
        values = run(Path(folder), header, netlist, vddq, incm)
        result = figures(values, incm, vddq)
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"slicer bench failed: {error}", file=sys.stderr)
        return 1
    for name in ("resolve_pos_ps", "resolve_neg_ps", "resolve_ps", "kickback_mv", "clk_skew_ps"):
        print(f"{name} = {result[name]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
