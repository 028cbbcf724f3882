#!/usr/bin/env python3
"""Strobe delay against code from delay bench run folders (one a corner):
python3 tools/plot_delay_codes.py OUT.png RUN_FOLDER..."""
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from run_folder import RunFolderError, stage_source  # noqa: E402

COLUMNS = ("code", "delay_ps", "rise_ps", "fall_ps")


def read_table(path):
    """delay_table.csv of a delay bench run -> {code: (delay, rise, fall)} in ps, codes in order from 0."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise RunFolderError(f"no delay table: {error}") from None
    if not rows or any(name not in rows[0] for name in COLUMNS):
        raise RunFolderError(f"{path} has no {', '.join(COLUMNS)} columns")
    table = {}
    for number, row in enumerate(rows, 2):
        try:
            code = int(row["code"])
            values = tuple(float(row[name]) for name in COLUMNS[1:])
        except (TypeError, ValueError):
            raise RunFolderError(f"{path} line {number} is not a row of numbers") from None
        if code in table or not all(math.isfinite(v) and v > 0 for v in values):
            raise RunFolderError(f"{path} line {number}: code {code} repeated or a delay not positive")
        table[code] = values
    if sorted(table) != list(range(min(table), max(table) + 1)) or min(table) != 0:
        raise RunFolderError(f"{path}: the codes are not 0 to {max(table)} without a gap")
    return table


def steps(table):
    """Step from each code to the next, the larger of rise and fall by size -> {code + 1: ps}."""
    return {code + 1: max(table[code + 1][1] - table[code][1], table[code + 1][2] - table[code][2], key=abs)
            for code in sorted(table)[:-1]}


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    out, folders = Path(sys.argv[1]), [Path(name).resolve() for name in sys.argv[2:]]
    try:
        runs = [(folder, read_table(folder / "delay_table.csv"), stage_source([folder / "cells.spice"]))
                for folder in folders]
    except RunFolderError as error:
        print(f"delay plot failed: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    figure, (top, bottom) = plot.subplots(2, 1, figsize=(6.4, 5.6), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    for folder, table, source in runs:
        codes = sorted(table)
        top.plot(codes, [table[code][0] for code in codes], label=f"{folder.name} ({source} dly_stage)")
        step = steps(table)
        bottom.plot(sorted(step), [step[code] for code in sorted(step)], linewidth=0.8, label=folder.name)
    top.set_ylabel("dqs_rx and line delay (ps)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.set_xlabel("delay code")
    bottom.set_ylabel("step, rise or fall (ps)")
    bottom.grid(alpha=0.3)
    sources = sorted({source for _, _, source in runs})
    names = ", ".join(str(folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder) for folder, _, _ in runs)
    top.set_title(f"Strobe delay against code at the locked trim, {' and '.join(sources)} dly_stage\n"
                  f"bench delay, runs {names}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plot.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
