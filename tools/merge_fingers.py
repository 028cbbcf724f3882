#!/usr/bin/env python3
"""Merges the parallel MOS fingers of equal width in a Magic-extracted subcircuit into one device with nf."""
import argparse
import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parse_device(line):
    """(name, nets, model, params) of an X line; params keep their order."""
    fields = line.split()
    words = [field for field in fields[1:] if "=" not in field]
    pairs = [field for field in fields[1:] if "=" in field]
    if len(words) < 2 or not fields[0].startswith("X"):
        raise NetlistError(f"unreadable device line: {line!r}")
    params = {}
    for pair in pairs:
        key, _, value = pair.partition("=")
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"unreadable parameter {pair!r} in {line!r}") from None
    return fields[0], words[:-1], words[-1], params


def merge(lines):
    """Lines of the netlist with each group of parallel fingers as one device."""
    groups, order, output = {}, [], []
    inside = False
    for line in lines:
        text = line.strip()
        if text.startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        if text.lower().startswith(".subckt"):
            inside = True
        elif text.lower().startswith(".ends"):
            if not inside:
                raise NetlistError(".ends before .subckt")
            inside = False
            output.extend(finger_lines(groups, order))
            groups, order = {}, []
        if not inside and text.startswith("X"):
            raise NetlistError(f"a device outside the subcircuit: {text!r}")
        if text.startswith("X"):
            name, nets, model, params = parse_device(text)
            if MOS_MODEL.match(model):
                if len(nets) != 4:
                    raise NetlistError(f"a MOS device needs four nets: {text!r}")
                missing = [key for key in SUMMED + ("l",) if key not in params]
                if missing:
                    raise NetlistError(f"{name} lacks {missing}")
                drain, gate, source, body = nets
                key = (model, params["l"], params["w"], gate, body, frozenset((drain, source)))
                if key not in groups:
                    groups[key] = []
                    order.append(key)
                groups[key].append((drain, source, params))
                continue
        output.append(line.rstrip("\n"))
    if inside:
        raise NetlistError("the subcircuit has no .ends")
    return output


def finger_lines(groups, order):
    merged = []
    for number, key in enumerate(order):
        model, length, _, gate, body, _ = key
        fingers = groups[key]
        drain, source = fingers[0][0], fingers[0][1]
        total = dict.fromkeys(SUMMED, 0.0)
        for finger_drain, _, params in fingers:
            same = finger_drain == drain
            total["w"] += params["w"]
            total["ad"] += params["ad"] if same else params["as"]
            total["as"] += params["as"] if same else params["ad"]
            total["pd"] += params["pd"] if same else params["ps"]
            total["ps"] += params["ps"] if same else params["pd"]
        merged.append(f"XM{number} {drain} {gate} {source} {body} {model} "
                      + " ".join(f"{name}={total[name]:.6g}" for name in ("ad", "pd", "as", "ps", "w"))
                      + f" l={length:.6g} nf={len(fingers)}")
    return merged


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args()
    try:
        text = args.source.read_text().splitlines()
        lines = merge(text)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    header = f"* {args.source.name} with its parallel MOS fingers merged (written by tools/merge_fingers.py)"
    args.target.write_text("\n".join([header] + lines) + "\n")


if __name__ == "__main__":
    main()
