#!/usr/bin/env python3
"""Search the pod_leg trim codes for 240 ohm at VDDQ/2 on transistor DC runs."""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from netlist_text import restore_ports  # noqa: E402

CODES = 64
TARGET = 240.0
LEGS = 7
LINE = re.compile(r"^(leg|drv)\s+(\d+)\s+(\S+)\s+(\S+)\s*$")


def bits(code, prefix, vdd):
    return [f"alter v{prefix}{b} dc = {vdd if (code >> b) & 1 else 0}" for b in range(6)]


def trim_sources(prefix):
    return [f"v{prefix}{b} {prefix}{b} 0 0" for b in range(6)]


def deck_head(args, title):
    lines = [f"* {title}", f".include {Path(args.header).resolve()}"]
    lines += [f".include {path}" for path in args.fixed]
    lines += [f".param vddq_supply={args.vddq}",
              "vvdd VDD 0 {vdd}", "vvddq VDDQ 0 {vddq_supply}", "vvss VSS 0 0",
              "vhi hi 0 {vdd}", "vlo lo 0 0"]
    return lines


def leg_deck(args):
    lines = deck_head(args, "leg_search: one pod_leg against its codes")
    lines += trim_sources("t")
    trims = " ".join(f"t{b}" for b in range(6))
    # pull-up leg: dp_n low, pull-down disabled; pull-down leg: dn high, pull-up disabled
    lines += [f"xpu padu lo lo {trims} {trims} hi hi lo VDD VDDQ VSS pod_leg",
              f"xpd padd hi hi {trims} {trims} hi lo hi VDD VDDQ VSS pod_leg",
              "vpadu padu 0 {vddq_supply/2}", "vpadd padd 0 {vddq_supply/2}",
              ".control", "set num_threads=1"]
    for code in range(CODES):
        lines += bits(code, "t", args.vdd_value)
        lines += ["op", f"echo leg {code} $&i(vpadu) $&i(vpadd)"]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def driver_deck(args, pu_code, pd_code):
    lines = deck_head(args, "leg_search: pod_driver at the found codes")
    lines += trim_sources("u") + trim_sources("n")
    pu = " ".join(f"u{b}" for b in range(6))
    pd = " ".join(f"n{b}" for b in range(6))
    # one driver in write mode: din high pulls up, then din low pulls down
    lines += [f"xdriver din hi lo lo lo {pu} {pd} hi pad VDD VDDQ VSS pod_driver",
              "vdin din 0 {vdd}", "vpad pad 0 {vddq_supply/2}",
              ".control", "set num_threads=1"]
    lines += bits(pu_code, "u", args.vdd_value) + bits(pd_code, "n", args.vdd_value)
    lines += ["op", "set up_current = $&i(vpad)", "alter vdin dc = 0", "op",
              "echo drv 0 $up_current $&i(vpad)", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(args, name, text):
    deck = Path(args.dir) / name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run([args.ngspice, "-b", str(deck)], capture_output=True, text=True,
                                cwd=args.dir, timeout=args.timeout)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"leg_search: {name} timed out")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"leg_search: ngspice failed on {name} (exit {result.returncode}), see {log}")
    table = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line.strip())
        if match:
            table[int(match.group(2))] = (float(match.group(3)), float(match.group(4)))
    return table


def resistances(table, vddq):
    # the pad source sinks the pull-up current and sources the pull-down current
    out = {}
    for code, (i_up, i_down) in table.items():
        if not (math.isfinite(i_up) and math.isfinite(i_down)) or i_up <= 0 or i_down >= 0:
            raise SystemExit(f"leg_search: wrong current sign at code {code}: {i_up} {i_down}")
        out[code] = ((vddq / 2) / i_up, (vddq / 2) / -i_down)
    return out


def search(ohms, target):
    """Binary search on a falling resistance: the code nearest the target."""
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        if ohms[trial] > target:
            code = trial
    if code < CODES - 1 and abs(ohms[code + 1] - target) < abs(ohms[code] - target):
        code += 1
    return code


def largest_step(ohms):
    return max(abs(ohms[c] - ohms[c + 1]) / ohms[c + 1] for c in range(CODES - 1)) * 100


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", action="append", required=True)
    parser.add_argument("--vddq", type=float, required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--target", type=float, default=TARGET)
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--timeout", type=float, default=300)
    args = parser.parse_args()

    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    # pod_driver groups its legs with m on the instance; without the HSPICE-compatible handling
    # ngspice replaces the kit devices' own m by the instance's instead of multiplying them
    (folder / ".spiceinit").write_text("set ngbehavior=hs\n")
    header = Path(args.header).read_text()
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header, re.M)
    if not match:
        raise SystemExit("leg_search: the header sets no .param vdd")
    args.vdd_value = float(match.group(1))
    args.fixed = []
    for index, path in enumerate(args.netlist):
        fixed = folder / f"netlist{index}_{Path(path).name}"
        fixed.write_text(restore_ports(Path(path).read_text()))
        args.fixed.append(fixed.resolve())

    legs = resistances(run(args, "leg_search.sp", leg_deck(args)), args.vddq)
    if sorted(legs) != list(range(CODES)):
        raise SystemExit(f"leg_search: {CODES - len(legs)} codes missing from the leg run")
    pu = {code: value[0] for code, value in legs.items()}
    pd = {code: value[1] for code, value in legs.items()}
    pu_code, pd_code = search(pu, args.target), search(pd, args.target)

    driver = resistances(run(args, "leg_search_driver.sp", driver_deck(args, pu_code, pd_code)), args.vddq)
    if 0 not in driver:
        raise SystemExit("leg_search: no result from the driver run")
    ron_pu, ron_pd = driver[0]

    # seven legs in parallel, within 5% of a seventh of one leg
    for name, ron, leg in (("pull-up", ron_pu, pu[pu_code]), ("pull-down", ron_pd, pd[pd_code])):
        if abs(ron * LEGS / leg - 1) > 0.05:
            raise SystemExit(f"leg_search: {name} driver {ron:.2f} ohm is not a seventh of the leg's {leg:.2f} ohm")

    print(f"pu_code = {pu_code}")
    print(f"pd_code = {pd_code}")
    print(f"leg_pu_ohm = {pu[pu_code]:.2f}")
    print(f"leg_pd_ohm = {pd[pd_code]:.2f}")
    print(f"ron_pu_ohm = {ron_pu:.2f}")
    print(f"ron_pd_ohm = {ron_pd:.2f}")
    print(f"leg_pu_range_ohm = {pu[CODES - 1]:.1f} {pu[0]:.1f}")
    print(f"leg_pd_range_ohm = {pd[CODES - 1]:.1f} {pd[0]:.1f}")
    print(f"pu_step_max_pct = {largest_step(pu):.2f}")
    print(f"pd_step_max_pct = {largest_step(pd):.2f}")

    pinned = [name for name, code in (("pu", pu_code), ("pd", pd_code)) if code in (0, CODES - 1)]
    if pinned:
        print(f"leg_search: {' and '.join(pinned)} code pinned at an end", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
