#!/usr/bin/env python3
"""Reference ladder bench: every code, settling and kickback at one corner and VDDQ."""
import argparse
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
sys.path.insert(0, str(ROOT / "tools"))

import corner_header  # noqa: E402

DECKS = ("vref_tb.sp", "vref_settle_tb.sp", "vref_kick_tb.sp")

CODES = 128
TOP_CODE = 73
CLAMP_BAND = 0.0005
SETTLE_BAND = 0.001
STEP_UP_AT = 2.025e-9
STEP_DOWN_AT = 102.025e-9
WINDOW_END = 202e-9
KICK_FROM = 2e-9


class BenchError(Exception):
    pass


# measurements

def parse_rows(text):
    """Rows 'row CODE MICROVOLTS NANOAMPS NANOAMPS' from the operating-point run."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("row"):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise BenchError(f"garbled row: {line!r}")
        try:
            code = int(float(fields[1]))
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise BenchError(f"garbled row: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"non-finite row: {line!r}")
        if code in rows:
            raise BenchError(f"code {code} reported twice")
        rows[code] = (values[0] * 1e-6, values[1] * 1e-9, values[2] * 1e-9)
    missing = [code for code in range(CODES) if code not in rows]
    if missing:
        raise BenchError(f"no result for codes {missing[:8]}{'...' if len(missing) > 8 else ''}")
    if len(rows) != CODES:
        raise BenchError(f"{len(rows)} codes reported, {CODES} expected")
    return rows


def ladder_figures(volts, vddq):
    """Steps, ends, monotonicity and clamp of the code table, in % of VDDQ."""
    if len(volts) != CODES:
        raise BenchError(f"{len(volts)} codes, {CODES} expected")
    if not vddq > 0:
        raise BenchError(f"bad VDDQ {vddq}")
    pct = [100.0 * value / vddq for value in volts]
    steps = [pct[code + 1] - pct[code] for code in range(TOP_CODE)]
    clamp = all(abs(pct[code] - pct[TOP_CODE]) <= 100.0 * CLAMP_BAND for code in range(TOP_CODE + 1, CODES))
    return {
        "step_min_pct": min(steps),
        "step_max_pct": max(steps),
        "bottom_pct": pct[0],
        "top_pct": pct[TOP_CODE],
        "monotonic": int(all(step > 0 for step in steps)),
        "clamp_ok": int(clamp),
    }


def read_waveform(path):
    """Two columns, time and value, as written by wrdata with wr_singlescale."""
    if not path.is_file():
        raise BenchError(f"no waveform {path.name}")
    times, values = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise BenchError(f"garbled waveform line in {path.name}: {line!r}")
        try:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
        except ValueError:
            raise BenchError(f"garbled waveform line in {path.name}: {line!r}") from None
    if len(times) < 10:
        raise BenchError(f"waveform {path.name} has {len(times)} points")
    return times, values


def settle_time(times, values, start, end, final, band):
    """Time from start to the last exit from final +- band within [start, end].

    Fails when the signal is still outside the band at the end of the window,
    or when it never left the band (no step seen)."""
    window = [(t, v) for t, v in zip(times, values) if start <= t <= end]
    if len(window) < 2:
        raise BenchError("settling window holds no samples")
    if abs(window[-1][1] - final) > band:
        raise BenchError(f"not settled by {end * 1e9:.1f} ns: {window[-1][1]:.6f} V against {final:.6f} V")
    last_out = None
    for index, (_, value) in enumerate(window):
        if abs(value - final) > band:
            last_out = index
    if last_out is None:
        raise BenchError("no step seen in the settling window")
    (t0, v0), (t1, v1) = window[last_out], window[last_out + 1]
    edge = final + band if v0 > final else final - band
    crossing = t0 + (t1 - t0) * (v0 - edge) / (v0 - v1) if v0 != v1 else t1
    return crossing - start


def kick_peak(times, values, start):
    """Largest excursion of vref from its operating point after start."""
    reference = values[0]
    after = [value for t, value in zip(times, values) if t >= start]
    if not after:
        raise BenchError("no samples after the clocks start")
    return max(abs(value - reference) for value in after)


# running

def run_deck(deck, folder, log):
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice not found") from None
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{deck} exited with {result.returncode} (see {folder / log})")
    for line in output.splitlines():
        lowered = line.lower()
        if "error" in lowered or "singular" in lowered or "timestep too small" in lowered:
            raise BenchError(f"{deck}: {line.strip()}")
    return output, time.monotonic() - started


def cpu_s():
    """CPU seconds of this bench: its own and its finished simulations'."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def standalone_inputs(corner, vddq, folder):
    try:
        inputs = corner_header.standalone(corner, folder, ["vref_ladder"])
    except corner_header.StandaloneError as error:
        raise BenchError(str(error)) from None
    return inputs["header"], inputs["netlist"], inputs["vddq"] if vddq is None else vddq


def inputs(args):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDDQ")
    present = [name for name in names if os.environ.get(name)]
    if present:
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        try:
            vddq = float(os.environ["SIGNOFF_VDDQ"])
        except ValueError:
            raise BenchError(f"SIGNOFF_VDDQ is not a number: {os.environ['SIGNOFF_VDDQ']!r}") from None
    else:
        folder = Path(args.dir or ROOT / "build" / "vref" / f"{args.corner}_{args.vddq or 'nominal'}")
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist, vddq = standalone_inputs(args.corner, args.vddq, folder)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    if not 0.5 < vddq < 2.0:
        raise BenchError(f"VDDQ {vddq} V out of range")
    return folder.resolve(), header.resolve(), netlist.resolve(), vddq


def bench(args):
    started = time.monotonic()
    folder, header, netlist, vddq = inputs(args)
    (folder / "vref_header.spice").write_text(f".include {header}\n")
    (folder / "vref_cells.spice").write_text(f".include {netlist}\n")
    (folder / "vref_params.spice").write_text(f".param vddq={vddq}\n")
    for deck in DECKS:
        shutil.copyfile(BENCH / deck, folder / deck)

    # ngspice can exit 0 after a failed control block, so no old result may stay behind
    for name in ("vref_table.csv", "vref_settle.txt", "vref_kick.txt"):
        (folder / name).unlink(missing_ok=True)

    output, _ = run_deck("vref_tb.sp", folder, "vref_dc.log")
    rows = parse_rows(output)
    volts = [rows[code][0] for code in range(CODES)]
    figures = ladder_figures(volts, vddq)
    with open(folder / "vref_table.csv", "w") as table:
        table.write("code,volts,pct\n")
        for code in range(CODES):
            table.write(f"{code},{volts[code]:.6f},{100.0 * volts[code] / vddq:.4f}\n")

    run_deck("vref_settle_tb.sp", folder, "vref_settle.log")
    times, values = read_waveform(folder / "vref_settle.txt")
    band = SETTLE_BAND * vddq
    rise = settle_time(times, values, STEP_UP_AT, STEP_DOWN_AT, volts[TOP_CODE], band)
    fall = settle_time(times, values, STEP_DOWN_AT, WINDOW_END, volts[0], band)

    run_deck("vref_kick_tb.sp", folder, "vref_kick.log")
    times, values = read_waveform(folder / "vref_kick.txt")
    kick = kick_peak(times, values, KICK_FROM)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"ladder_ua = {rows[0][1] * 1e6:.2f}")
    print(f"settle_up_ns = {rise * 1e9:.2f}")
    print(f"settle_down_ns = {fall * 1e9:.2f}")
    print(f"settle_ns = {max(rise, fall) * 1e9:.2f}")
    print(f"kick_mv = {kick * 1e3:.3f}")
    print(f"run_s = {time.monotonic() - started:.1f}")
    print(f"cpu_s = {cpu_s():.1f}")


# known-answer checks of the measurements

def self_test():
    vddq = 1.2
    ideal = [vddq * (68 + min(code, TOP_CODE)) / 152 for code in range(CODES)]
    figures = ladder_figures(ideal, vddq)
    assert abs(figures["step_min_pct"] - 100 / 152) < 1e-9
    assert abs(figures["step_max_pct"] - 100 / 152) < 1e-9
    assert abs(figures["bottom_pct"] - 6800 / 152) < 1e-9
    assert abs(figures["top_pct"] - 14100 / 152) < 1e-9
    assert figures["monotonic"] == 1 and figures["clamp_ok"] == 1

    wide = list(ideal)
    for code in range(41, CODES):
        wide[code] += vddq / 152
    figures = ladder_figures(wide, vddq)
    assert abs(figures["step_max_pct"] - 200 / 152) < 1e-9
    assert abs(figures["step_min_pct"] - 100 / 152) < 1e-9

    for first, second in ((10, 11), (11, 10)):
        swapped = list(ideal)
        swapped[first], swapped[second] = ideal[second], ideal[first]
        figures = ladder_figures(swapped, vddq)
        assert figures["monotonic"] == 0 and figures["step_min_pct"] < 0

    for code in (74, 127):
        broken = list(ideal)
        broken[code] = ideal[72]
        assert ladder_figures(broken, vddq)["clamp_ok"] == 0

    tau = 5e-9
    times = [index * 0.1e-9 for index in range(2021)]
    for low, high in ((0.5, 1.1), (1.1, 0.5)):
        values = [low if t < STEP_UP_AT else high + (low - high) * math.exp(-(t - STEP_UP_AT) / tau)
                  for t in times]
        measured = settle_time(times, values, STEP_UP_AT, STEP_DOWN_AT, high, 0.0012)
        expected = tau * math.log(0.6 / 0.0012)
        assert abs(measured - expected) < 0.01 * expected, (measured, expected)
        try:
            settle_time(times, values, STEP_UP_AT, STEP_DOWN_AT, low, 0.0012)
        except BenchError:
            pass
        else:
            raise AssertionError("wrong final value accepted")

    slow = [1.0 + 0.3 * math.exp(-t / 20e-9) for t in times]
    try:
        settle_time(times, slow, 0.0, 30e-9, 1.0, 0.0012)
    except BenchError:
        pass
    else:
        raise AssertionError("unsettled window accepted")
    flat = [1.0] * len(times)
    try:
        settle_time(times, flat, 0.0, 30e-9, 1.0, 0.0012)
    except BenchError:
        pass
    else:
        raise AssertionError("flat window accepted")

    for kick, sign in ((0.004, 1), (0.002, -1)):
        values = [0.8 if t < 3e-9 else 0.8 + sign * kick * math.exp(-(t - 3e-9) / 1e-9) for t in times]
        assert abs(kick_peak(times, values, KICK_FROM) - kick) < 1e-6

    good = "\n".join(f"row {code} {500000 + code} 137000 10" for code in range(CODES))
    assert len(parse_rows(good)) == CODES
    for bad in (good.replace("row 5 ", "row 4 "), good.replace("row 9 500009", "row 9 nan"),
                good.replace("row 7 500007 137000 10", "row 7 500007"), "\n".join(good.splitlines()[:-1])):
        try:
            parse_rows(bad)
        except BenchError:
            pass
        else:
            raise AssertionError("bad rows accepted")
    print("self_test = 1")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vddq", type=float, default=None)
    parser.add_argument("--dir", default=None, help="run folder when standalone")
    parser.add_argument("--self-test", action="store_true")
    args = parser.parse_args()
    try:
        if args.self_test:
            self_test()
        else:
            bench(args)
    except BenchError as error:
        print(f"vref: {error}", file=sys.stderr)
        sys.exit(1)
    except AssertionError as error:
        print(f"vref self-test failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
