#!/usr/bin/env python3
"""Write the ngspice model header of one corner of signoff/dapod.limits.toml."""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from netlist_text import restore_ports

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dapod.limits.toml"


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner(name):
    table = corners()
    if name not in table:
        raise SystemExit(f"unknown corner '{name}': the corners are {', '.join(table)}")
    return table[name]


def header(name, pdk_root, vdd=None, temp=None):
    entry = corner(name)
    process = entry["process"]
    res = {"high": "high", "low": "low"}.get(entry.get("res"), "typical")
    cap = {"high": "high", "low": "low"}.get(entry.get("cap"), "typical")
    res_param = {"typical": "nom"}.get(res, res)
    cap_param = {"typical": "nom"}.get(cap, cap)
    combined = f"{pdk_root}/sky130A/libs.tech/combined"
    lines = [f"* {name}"]
    lines += [f".param {key}={value}" for key, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1))]
    includes = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res_param}.spice",
        f"continuous/parameters_cap_{cap_param}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{res}__cap_{cap}.spice",
        f"rescap/res_{res}__cap_{cap}__lin.spice",
    ]
    lines += [f".include {combined}/{path}" for path in includes]
    lines.append(".option seed=1")
    lines.append(f".temp {entry['temp'] if temp is None else temp}")
    lines.append(f".param vdd={entry['vdd'] if vdd is None else vdd}")
    return "\n".join(lines) + "\n"


class StandaloneError(RuntimeError):
    pass


# Drawn cells: standalone benches simulate the extraction that signoff/dapod.toml gives them
EXTRACTED = {"dly_stage": "build/extracted/dly_stage_nf.spice"}


def netlist_source(netlist):
    """How a bench's cell netlist was made, for the bench's first line."""
    text = Path(netlist).read_text()
    drawn = [cell for cell in EXTRACTED if re.search(rf"(?m)^\* {cell}\b.*extracted", text)]
    return ("schematic netlists with estimated wire loads"
            + "".join(f", {cell} extracted from its layout" for cell in drawn))


def standalone(name, folder, cells=None):
    """A bench's inputs outside signoff: the corner's header and its cells' netlists (all of cells/ unless
    named), built by make and written into folder -> the corner's values and the two files."""
    try:
        entry = corner(name)
    except SystemExit as error:
        raise StandaloneError(str(error)) from None
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StandaloneError("PDK_ROOT is not set")
    names = cells or sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))
    targets = [EXTRACTED.get(cell, f"build/cells/{cell}.spice") for cell in names]
    result = subprocess.run(["make", "-s"] + targets, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise StandaloneError(f"cell netlists failed: {result.stderr.strip()}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_path, netlist_path = folder / "header.spice", folder / "cells.spice"
    header_path.write_text(header(name, pdk_root))
    netlist_path.write_text("".join(restore_ports((ROOT / target).read_text()) for target in targets))
    return {"corner": name, "vdd": float(entry["vdd"]), "vddq": float(entry["params"]["vddq"]),
            "temp": float(entry["temp"]), "header": header_path, "netlist": netlist_path}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--env", action="store_true", help="print the corner as shell variables")
    args = parser.parse_args()
    if args.env:
        entry = corner(args.corner)
        print(f"SIGNOFF_CORNER={args.corner} SIGNOFF_PROCESS={entry['process']} "
              f"SIGNOFF_VDD={entry['vdd']} SIGNOFF_TEMP={entry['temp']} "
              f"SIGNOFF_VDDQ={entry['params']['vddq']}")
        return
    pdk_root = args.pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    sys.stdout.write(header(args.corner, pdk_root))


if __name__ == "__main__":
    main()
