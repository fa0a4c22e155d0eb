#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# speed.py  Simulation cost of the whole converter per clock cycle
# ------------------------------------------------------------------------------
"""Usage: speed.py, from the project root inside a signoff command bench.

Two runs of the +0.3 V conversion deck at the bench's corner, one to the end of
the integrator reset and one ten clock cycles further, go side by side. The
difference of their ngspice rusage counters is the cost of ten cycles of
normal conversion, free of the supply ramp and the reset.
"""

import os
import re
import sys
from pathlib import Path

import convert

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
START_US = 7.0        # first cycle after the integrator reset ends
CYCLES = 10
INPUT = 0.3
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PASSIVE_MODELS = ("rppd", "rsil", "rhigh", "cap_cmim")

COUNTERS = {
    "seconds": "Transient analysis time",
    "load_seconds": "Transient load time",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
}


class SpeedError(Exception):
    """A run or a netlist that gives no trustworthy figure."""


# ------------------------------------------------------------------------------
# Netlist device count
# ------------------------------------------------------------------------------
def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SpeedError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def subcircuits(text):
    """Each subcircuit's instances as (instance name, master) pairs."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise SpeedError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            cells[current] = []
        elif words[0] == ".ends":
            if current is None:
                raise SpeedError(".ends without .subckt")
            current = None
        elif current is not None and words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                raise SpeedError(f"instance {words[0]} names no master")
            cells[current].append((words[0], positional[-1]))
    if current is not None:
        raise SpeedError(f"subcircuit {current} is never closed")
    return cells


def mos_count(cells, top, path="", tally=None, depth=0):
    """MOS devices below top, and a tally by hierarchical instance path."""
    if depth > 20:
        raise SpeedError(f"hierarchy deeper than 20 levels at {path}")
    if top not in cells:
        raise SpeedError(f"subcircuit {top} is not defined")
    tally = {} if tally is None else tally
    total = 0
    for name, master in cells[top]:
        if master in MOS_MODELS:
            count = 1
        elif master in PASSIVE_MODELS:
            count = 0
        elif master in cells:
            count, _ = mos_count(cells, master, f"{path}/{name}", tally, depth + 1)
        else:
            raise SpeedError(f"instance {name} of {top} uses unknown master {master}")
        key = f"{path}/{name}"
        tally[key] = tally.get(key, 0) + count
        total += count
    return total, tally


def block_counts(cells):
    """MOS count of the whole converter and of each block of the allowance.

    An extracted first integrator is flat, so its DAC drivers are counted with
    the rest of it under int1.
    """
    total, tally = mos_count(cells, "gincr")
    drivers = [tally[f"/xint1/{name}"] for name, master in cells["gincr_int1"]
               if master == "gincr_int1_drv"]
    blocks = {"comparators": tally.get("/xquant", 0)}
    if drivers:
        blocks["dac_drivers"] = sum(drivers)
        blocks["int1_rest"] = tally.get("/xint1", 0) - sum(drivers)
    else:
        blocks["int1"] = tally.get("/xint1", 0)
    blocks["clock_generator"] = tally.get("/xclk", 0)
    blocks["int2_sum_bias"] = sum(tally.get(f"/{name}", 0) for name in ("xint2", "xsum", "xbias"))
    if sum(blocks.values()) != total:
        raise SpeedError(f"blocks hold {sum(blocks.values())} of {total} MOS")
    return total, blocks


# ------------------------------------------------------------------------------
# ngspice counters
# ------------------------------------------------------------------------------
def read_rusage(text):
    """The last value of each counter that `rusage all` prints after a tran."""
    if "gincr_speed_done" not in text:
        raise SpeedError("the run did not reach its end")
    if re.search(r"(?i)timestep too small|simulation\(s\) aborted|^\s*error", text, re.M):
        raise SpeedError("the run stopped with an ngspice error")
    values = {}
    for key, label in COUNTERS.items():
        found = re.findall(rf"(?m)^{re.escape(label)}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise SpeedError(f"rusage gives no '{label}'")
        try:
            values[key] = float(found[-1])
        except ValueError:
            raise SpeedError(f"'{label}' reads {found[-1]!r}") from None
    return values


def per_cycle(short, long, cycles):
    """Cost of the cycles between two runs from their rusage counters."""
    delta = {key: long[key] - short[key] for key in COUNTERS}
    if delta["accepted"] <= 0 or delta["seconds"] <= 0:
        raise SpeedError("the longer run does not cost more than the shorter one")
    points = delta["accepted"] + delta["rejected"]
    return {
        "sec_per_cycle": delta["seconds"] / cycles,
        "accepted_per_cycle": delta["accepted"] / cycles,
        "rejected_pct": 100 * delta["rejected"] / points,
        "iterations_per_point": delta["iterations"] / points,
        "load_share_pct": 100 * delta["load_seconds"] / delta["seconds"],
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def speed_deck(stop_us, header, netlist, root):
    lines = convert.circuit(256, INPUT, header, netlist, root) + [
        ".control",
        "save v(done)",
        convert.transient(stop_us),
        "rusage all",
        "echo \"gincr_speed_done\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 1:
        print("usage: speed.py", file=sys.stderr)
        return 2
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"speed.py: signoff environment incomplete: {missing}", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        text = Path(netlist).read_text() + convert.parent_text(root)
        total, blocks = block_counts(subcircuits(text))
        decks = {key: speed_deck(stop, header, netlist, root)
                 for key, stop in (("short", START_US), ("long", START_US + CYCLES))}
        counters = {key: read_rusage(text) for key, text in convert.run_decks(folder, decks).items()}
        result = per_cycle(counters["short"], counters["long"], CYCLES)
    except (SpeedError, convert.ConversionError) as error:
        print(f"speed.py: {error}", file=sys.stderr)
        return 1

    print(f"mos = {total}")
    for name, count in blocks.items():
        print(f"mos_{name} = {count}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
