#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# extreduce.py  Converter-run netlist from the first integrator's extraction
# ------------------------------------------------------------------------------
"""Usage: extreduce.py EXTRACTED OUTPUT

Reads the flat netlist that Magic extracts from the drawn first integrator and
writes the one that the converter benches simulate. Fingers of one device (same
model, terminals and length) become one instance with their widths, finger
counts and junction areas summed. A coupling capacitor between two logic or
supply nets is split into two capacitors to vss of the same value. Every
coupling that touches an analog net stays as drawn, and the total capacitance
of each net is kept. Each MIM unit gets mm_ok=1, as in the schematic, so that
mismatch runs draw capacitor mismatch on it.
"""

import re
import sys
from collections import OrderedDict

# ------------------------------------------------------------------------------
# Net classes
# ------------------------------------------------------------------------------
# Logic nets are driven rail to rail by inverters or the sequencer, so their
# coupling to one another moves only edge times by picoseconds.
LOGIC = re.compile(r"^(sel\d|lo\d|hi\d|hp\d|hn\d|p1|p1d|p2|p2d|p2d_n|p2s|int_rst|"
                   r"xdrv\d_x[ab]|vdd|vss)$")
GROUND = "vss"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
UNITS = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    """A netlist that this script does not understand."""


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"value {text!r} not understood")
    return float(match.group(1)) * UNITS[match.group(2)]


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------
def reduce(lines):
    """Reduced netlist lines and a summary of what changed."""
    head, body, tail = split(lines)
    devices = OrderedDict()
    capacitors, others = [], []
    for line in body:
        fields = line.split()
        if fields[0][0].upper() == "C":
            if len(fields) != 4:
                raise NetlistError(f"capacitor line not understood: {line.strip()}")
            capacitors.append((fields[0], fields[1], fields[2], value(fields[3])))
        elif fields[0][0].upper() == "X" and len(fields) > 3 and fields[3] == "cap_cmim":
            if not any(item.lower().startswith("mm_ok=") for item in fields[4:]):
                fields.append("mm_ok=1")
            others.append(" ".join(fields))
        elif fields[0][0].upper() == "X" and len(fields) > 5 and fields[5] in MOS_MODELS:
            params = OrderedDict()
            for item in fields[6:]:
                if "=" not in item:
                    raise NetlistError(f"device parameter not understood: {item}")
                key, text = item.split("=", 1)
                params[key.lower()] = text
            drain, gate, source, bulk = fields[1:5]
            key = (fields[5], tuple(sorted((drain, source))), gate, bulk, params.get("l"))
            devices.setdefault(key, []).append((fields[0], drain, gate, source, bulk, params))
        else:
            others.append(line.rstrip("\n"))

    out = [line.rstrip("\n") for line in head]
    for (model, _, _, _, _), fingers in devices.items():
        name, drain, gate, source, bulk, params = fingers[0]
        merged = OrderedDict(params)
        for key in SUMMED:
            if key in params:
                merged[key] = f"{sum(value(f[5][key]) for f in fingers):.6g}"
        merged["ng"] = str(sum(int(f[5].get("ng", "1")) for f in fingers))
        text = " ".join(f"{k}={v}" for k, v in merged.items())
        out.append(f"{name} {drain} {gate} {source} {bulk} {model} {text}")

    to_ground = OrderedDict()
    kept = 0
    for name, first, second, farads in capacitors:
        if LOGIC.match(first) and LOGIC.match(second) and GROUND not in (first, second):
            for net in (first, second):
                to_ground[net] = to_ground.get(net, 0.0) + farads
        else:
            out.append(f"{name} {first} {second} {farads:.6g}")
            kept += 1
    for index, (net, farads) in enumerate(to_ground.items()):
        out.append(f"Clump{index} {net} {GROUND} {farads:.6g}")
    out += others + [line.rstrip("\n") for line in tail]

    mos = sum(len(f) for f in devices.values())
    summary = {"mos_in": mos, "mos_out": len(devices), "caps_in": len(capacitors),
               "caps_kept": kept, "nets_lumped": len(to_ground)}
    return out, summary


def split(lines):
    """Header up to the .subckt line, the body, and the .ends line onward."""
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    end = next((i for i, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if start is None or end is None or end < start:
        raise NetlistError("no .subckt ... .ends block")
    body = [line for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]
    if any(line.startswith("+") for line in body):
        raise NetlistError("continuation lines are not expected in Magic's extraction")
    return lines[:start + 1], body, lines[end:]


def total_capacitance(lines):
    """Capacitance on each net from the C lines, both plates counted."""
    totals = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0].upper() == "C" and len(fields) == 4:
            for net in fields[1:3]:
                totals[net] = totals.get(net, 0.0) + value(fields[3])
    return totals


def main(argv):
    if len(argv) != 3:
        print("usage: extreduce.py EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        out, summary = reduce(lines)
    except (OSError, NetlistError) as error:
        print(f"extreduce.py: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("* Generated by layout/extreduce.py from Magic's extraction; do not edit\n")
        handle.write("\n".join(out) + "\n")
    print(" ".join(f"{key}={count}" for key, count in summary.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
