"""A bench's run folder as the plot scripts read it: its printed figures and the dly_stage it simulated."""
import math
import re
from pathlib import Path

# what signoff writes above an extracted subcircuit: its own extraction, or the project's named by extracted
EXTRACTED_MARK = re.compile(r"^\*.*\bextracted by (Magic|the project)\b")


class RunFolderError(ValueError):
    """A run folder that cannot give what a plot needs."""


def read_figures(path):
    """The figures a bench printed as 'name = number' lines -> {name: float}; other lines are skipped, a
    figure line whose value is no finite number is an error, and so is a log without figures."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunFolderError(f"no bench log: {error}") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RunFolderError(f"{path} line {number}: figure {match.group(1)} is not a number") from None
        if not math.isfinite(value):
            raise RunFolderError(f"{path} line {number}: figure {match.group(1)} is not finite")
        figures[match.group(1)] = value
    if not figures:
        raise RunFolderError(f"{path} holds no figures")
    return figures


def figure(figures, name):
    if name not in figures:
        raise RunFolderError(f"the run printed no {name}")
    return figures[name]


def stage_source(paths):
    """'extracted' or 'schematic': how the dly_stage subcircuit in these netlists was made, from the
    comment that signoff's extraction writes above it. Exactly one definition must be found."""
    found = []
    for path in paths:
        try:
            lines = Path(path).read_text().splitlines()
        except OSError as error:
            raise RunFolderError(f"no netlist: {error}") from None
        for index, line in enumerate(lines):
            if re.match(r"\.subckt\s+dly_stage\s", line, re.I):
                # the comment block right above the subcircuit
                start = index
                while start and lines[start - 1].startswith("*"):
                    start -= 1
                marked = any(EXTRACTED_MARK.match(above) for above in lines[start:index])
                found.append("extracted" if marked else "schematic")
    if len(found) != 1:
        raise RunFolderError(f"{len(found)} definitions of dly_stage in {', '.join(str(p) for p in paths)}")
    return found[0]


def included(deck):
    """The files that a deck includes, as written in its .include lines."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise RunFolderError(f"no deck: {error}") from None
    paths = [Path(match) for match in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I)]
    if not paths:
        raise RunFolderError(f"{deck} includes nothing")
    return [path if path.is_absolute() else Path(deck).parent / path for path in paths]
