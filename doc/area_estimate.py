#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# area_estimate.py  Device area of the undrawn blocks
# ------------------------------------------------------------------------------
"""Usage: area_estimate.py TOP FILE.sp ...

Sums the drawn area of every MIM capacitor, rppd resistor and MOS device
below subcircuit TOP, through the hierarchy, and prints it by kind.
"""

import re
import sys

# MOS area: gate width times the gate plus two contacted diffusions
MOS_DIFFUSION_UM = 0.48
# rppd area: body plus the two heads
RPPD_HEAD_UM = 0.86
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


class AreaError(Exception):
    pass


def number(text, params):
    text = text.strip("{}")
    if text in params:
        return number(params[text], params)
    match = re.fullmatch(r"([-+0-9.eE]+)([unm]?)", text)
    if not match:
        raise AreaError(f"cannot read {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read(files):
    """Subcircuits by name: their default parameters and device lines."""
    cells, current = {}, None
    for path in files:
        lines = open(path).read().replace("\n+", " ").split("\n")
        for line in lines:
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                params = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = cells[words[1]] = {"params": params, "lines": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xXcC":
                current["lines"].append(words)
    return cells


def area(cells, name, given=None, totals=None):
    """Area of one instance of a subcircuit by kind, in um2."""
    if name not in cells:
        raise AreaError(f"subcircuit {name} is not defined")
    totals = {"mim": 0.0, "rppd": 0.0, "mos": 0.0} if totals is None else totals
    params = {**cells[name]["params"], **(given or {})}
    for words in cells[name]["lines"]:
        values = dict(word.split("=", 1) for word in words if "=" in word)
        model = next(word for word in reversed(words) if "=" not in word)
        local = {key: str(number(value, params)) for key, value in values.items()}
        if model == "cap_cmim":
            totals["mim"] += number(local["w"], {}) * number(local["l"], {})
        elif model == "rppd":
            totals["rppd"] += number(local["w"], {}) * (number(local["l"], {}) + 2 * RPPD_HEAD_UM)
        elif model.startswith("sg13_lv_"):
            length = number(local["l"], {})
            totals["mos"] += number(local["w"], {}) * (length + 2 * MOS_DIFFUSION_UM)
        elif words[0][0] in "cC":
            continue
        else:
            area(cells, model, local, totals)
    return totals


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        totals = area(read(argv[2:]), argv[1])
    except (AreaError, OSError, KeyError, StopIteration) as error:
        print(f"area_estimate.py: {error}", file=sys.stderr)
        return 1
    for kind, value in totals.items():
        print(f"{kind}_um2 = {value:.0f}")
    print(f"devices_um2 = {sum(totals.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
