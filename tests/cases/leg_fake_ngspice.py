"""Stand-in for `ngspice -b DECK` in the leg search tests: answers a deck from a synthetic resistance table.

LEG_FAKE_SPEC names a JSON file holding pu and pd (64 ohms each, by code), driver_legs, and
optionally leg_text or driver_text (printed instead of the answer) and exit (the exit status).
"""
import json
import os
import re
import sys
from pathlib import Path


def code_of(state, prefix):
    return sum(1 << bit for bit in range(6) if state.get(f"{prefix}{bit}", 0.0) > 0)


def main():
    deck = Path(sys.argv[-1]).read_text()
    spec = json.loads(Path(os.environ["LEG_FAKE_SPEC"]).read_text())
    half = float(re.search(r"^\.param vddq_supply=(\S+)", deck, re.MULTILINE).group(1)) / 2
    key = "driver_text" if "pod_driver" in deck.splitlines()[0] else "leg_text"
    if spec.get(key) is not None:
        sys.stdout.write(spec[key])
        return spec.get("exit", 0)
    # trim sources as the deck sets them, in order
    state = {}
    for line in deck.splitlines():
        alter = re.fullmatch(r"alter v([tun]\d) dc = (\S+)", line)
        echo = re.fullmatch(r"echo (leg|drv) (\d+) .*", line)
        if alter:
            state[alter.group(1)] = float(alter.group(2))
        elif echo and echo.group(1) == "leg":
            code = code_of(state, "t")
            print(f"leg {echo.group(2)} {half / spec['pu'][code]:.6g} {-half / spec['pd'][code]:.6g}")
        elif echo:
            legs = spec["driver_legs"]
            up, down = spec["pu"][code_of(state, "u")], spec["pd"][code_of(state, "n")]
            print(f"drv 0 {legs * half / up:.6g} {-legs * half / down:.6g}")
    return spec.get("exit", 0)


if __name__ == "__main__":
    sys.exit(main())
