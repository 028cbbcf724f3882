"""Stand-in for `ngspice -b DECK` in the zq bench tests: prints a recorded output for each of the two runs.

ZQ_FAKE_CAL and ZQ_FAKE_DRIVER name the outputs of the calibration and driver runs, ZQ_FAKE_EXIT the exit
status of both and ZQ_FAKE_DRIVER_EXIT, where set, that of the driver run alone. The driver run prints its
output only if the deck holds the codes in ZQ_FAKE_CODES (pull-up, pull-down) and the half-step finger off;
otherwise it prints nothing.
"""
import os
import re
import sys
from pathlib import Path


def held_code(deck, name):
    code = 0
    for bit in range(6):
        match = re.search(rf"^V{name}{bit} {name}{bit}_src 0 (\S+)$", deck, re.MULTILINE)
        if not match:
            return None
        if float(match.group(1)) > 0:
            code |= 1 << bit
    return code


def main():
    path = Path(sys.argv[-1])
    deck = path.read_text()
    if path.name == "zq_calibration.sp":
        sys.stdout.write(Path(os.environ["ZQ_FAKE_CAL"]).read_text())
    elif path.name == "zq_driver.sp":
        pu, pd = (int(value) for value in os.environ["ZQ_FAKE_CODES"].split(","))
        half_off = re.search(r"^Vhalf half_src 0 0$", deck, re.MULTILINE) is not None
        if held_code(deck, "pu") == pu and held_code(deck, "pd") == pd and half_off:
            sys.stdout.write(Path(os.environ["ZQ_FAKE_DRIVER"]).read_text())
        if os.environ.get("ZQ_FAKE_DRIVER_EXIT"):
            return int(os.environ["ZQ_FAKE_DRIVER_EXIT"])
    else:
        print(f"fake ngspice: unknown deck {path.name}", file=sys.stderr)
        return 1
    return int(os.environ.get("ZQ_FAKE_EXIT", "0"))


if __name__ == "__main__":
    sys.exit(main())
