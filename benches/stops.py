#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stops.py  Timestep stops of the clock, summing and quantizer deck
# ------------------------------------------------------------------------------
"""Usage: stops.py [deck|reference] [--cycles N] [SEED ...], from the project root
inside a signoff command bench. deck takes the simulator settings of the
converter decks, reference those that the convergence study compares them with.
"""

import os
import random
import re
import subprocess
import sys
import time
from pathlib import Path

import convert

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
CYCLES = 300
SEEDS = (1, 2, 3, 4)
JOBS = 2
INPUT = -0.3
VCM_INTEGRATORS = 0.3     # V, vcmi at tt (bias_start)
SPAN = 0.15               # V, largest differential level of v1 and v2
LEVEL_AT_NS = 700         # levels change within phase 2
EDGE_NS = 10
PERIOD_NS = 1000 * convert.PERIOD_US


class StopError(Exception):
    """A run or a log that gives no trustworthy answer."""


# ------------------------------------------------------------------------------
# Integrator levels
# ------------------------------------------------------------------------------
def levels(seed, cycles=CYCLES):
    """Differential levels of v1 and v2 for each cycle, uniform within the span."""
    draw = random.Random(seed)
    return [(draw.uniform(-SPAN, SPAN), draw.uniform(-SPAN, SPAN)) for _ in range(cycles)]


def pwl(values, sign):
    """PWL text of one side: common mode plus or minus half of each cycle's level.

    The level of cycle k holds from phase 2 of cycle k - 1 to phase 2 of cycle k.
    """
    if not values:
        raise StopError("no levels")
    points = [(0.0, VCM_INTEGRATORS + sign * values[0] / 2)]
    for cycle, value in enumerate(values[1:], start=1):
        start = (cycle - 1) * PERIOD_NS + LEVEL_AT_NS
        points.append((start, points[-1][1]))
        points.append((start + EDGE_NS, VCM_INTEGRATORS + sign * value / 2))
    return "pwl(" + " ".join(f"{t:g}n {v:.6f}" for t, v in points) + ")"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(seed, settings, header, netlist, root, cycles=CYCLES):
    if settings not in convert.SETTINGS:
        raise StopError(f"unknown settings {settings!r}")
    quant = Path(root, "spice/gincr_quant.sp")
    if not quant.exists():
        raise StopError("spice/gincr_quant.sp is missing")
    ramp = convert.RAMP_US
    stop = ramp + cycles * convert.PERIOD_US
    values = levels(seed, cycles)
    v1 = [value for value, _ in values]
    v2 = [value for _, value in values]
    cmps = " ".join(f"cmp{bit}" for bit in range(8))
    lines = [
        f"gincr stop deck seed={seed} settings={settings}",
        f".include {header}",
        f".include {netlist}",
        f".options {convert.SETTINGS[settings]['options']}",
        quant.read_text(),
        "",
        "* supply ramp, quantizer references through 20 ohm with decoupling",
        f"vdd vdd 0 pwl(0 0 {ramp}u {{vdd}})",
        "vrpq srpq 0 0.85",
        "vrnq srnq 0 0.35",
        "rrpq srpq vrefp_q 20",
        "rrnq srnq vrefn_q 20",
        "crpq vrefp_q 0 100p",
        "crnq vrefn_q 0 100p",
        "",
        "* input through 1 kohm, 10 pF per side",
        f"vip sip 0 {convert.VCM + INPUT / 2}",
        f"vin sin 0 {convert.VCM - INPUT / 2}",
        "rip sip vinp 1k",
        "rin sin vinn 1k",
        "cip vinp 0 10p",
        "cin vinn 0 10p",
        "",
        "* integrator outputs, a new level in every phase 2",
        f"vv1p v1p 0 {pwl(v1, +1)}",
        f"vv1n v1n 0 {pwl(v1, -1)}",
        f"vv2p v2p 0 {pwl(v2, +1)}",
        f"vv2n v2n 0 {pwl(v2, -1)}",
        "",
        *convert.guard_lines(settings),
        "",
        "* clock with 1 ns edges through 100 ohm, no integrator reset",
        "vclk sclk 0 pulse(0 {vdd} 0 1n 1n 499n 1u)",
        "rclk sclk clk 100",
        "cclk clk 0 20f",
        "vrst int_rst 0 0",
        "",
        "* bias outputs into diode loads",
        "xl1 ib1 ib1 vdd vdd sg13_lv_pmos w=4u l=1u",
        "xl2 ib2 ib2 vdd vdd sg13_lv_pmos w=2u l=1u",
        "",
        "xbias  ib1 ib2 vcmi vdd 0 gincr_bias",
        "xclk   clk int_rst p1 p1d p1s strobe clkd p2 p2d p2s vdd 0 gincr_clkgen",
        "xsum   vinp vinn v1p v1n v2p v2n p1s p2s sump sumn vrefn_q vcmi vdd 0 gincr_sum",
        f"xquant sump sumn vrefp_q vrefn_q strobe {cmps} vdd 0 gincr_quant",
        "",
        "* phase loads of the integrators and the sequencer, as the clkgen bench models them",
        "cl_p1   p1   0 1.5p",
        "cl_p1d  p1d  0 1p",
        "cl_p2   p2   0 1.5p",
        "cl_p2d  p2d  0 1p",
        "cl_p2s  p2s  0 0.3p",
        "cl_clkd clkd 0 0.05p",
        "",
        ".control",
        "save v(clkd)",
        convert.tran_line(stop, settings),
        "let last_time = time[length(time) - 1]",
        "echo \"last_time = $&last_time\"",
        "echo \"gincr_stops_done\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------
TOO_SMALL = re.compile(r"(?i)timestep too small[^\n]*?time\s*=\s*([-+0-9.eE]+)")
LAST_TIME = re.compile(r"(?m)^last_time\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted")


def read_stop(text, stop_us):
    """Whether a run finished, and the time in us where it ended."""
    if "gincr_stops_done" not in text:
        raise StopError("the run did not reach its end")
    found = LAST_TIME.findall(text)
    if not found:
        raise StopError("the log gives no last time")
    try:
        last = float(found[-1]) * 1e6
    except ValueError:
        raise StopError(f"last time reads {found[-1]!r}") from None
    small = TOO_SMALL.search(text)
    if small:
        last = float(small.group(1)) * 1e6
    failed = bool(ERROR.search(text))
    if not failed and last < stop_us * (1 - 1e-6):
        raise StopError(f"the run ended at {last:.3f} us with no error, before {stop_us} us")
    return {"finished": not failed, "stop_us": last}


def into_cycle_ns(stop_us):
    """Time of a stop after the last rising clk edge, in ns (clk rises at 0)."""
    return (stop_us * 1000.0) % PERIOD_NS


def earliest(results):
    """The earliest stop of the seeds that stopped, or None when all finished."""
    stops = [result["stop_us"] for result in results.values() if not result["finished"]]
    return min(stops) if stops else None


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_limited(folder, decks, jobs=JOBS):
    """Run each deck in a folder of its own, at most jobs at a time."""
    waiting = list(decks.items())
    running, logs = {}, {}
    try:
        while waiting or running:
            while waiting and len(running) < jobs:
                key, text = waiting.pop(0)
                run = Path(folder, key)
                run.mkdir(parents=True, exist_ok=True)
                (run / "run.sp").write_text(text)
                log = open(run / "run.log", "w")
                running[key] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                                 stderr=subprocess.STDOUT), log)
            for key, (process, log) in list(running.items()):
                if process.poll() is not None:
                    log.close()
                    logs[key] = Path(folder, key, "run.log").read_text(errors="replace")
                    del running[key]
            time.sleep(1)
        return logs
    finally:
        for process, log in running.values():
            process.kill()
            process.wait()
            log.close()


def arguments(args):
    """Settings, cycles and seeds from the command line."""
    args = list(args)
    settings = args.pop(0) if args and not args[0].startswith("-") and not args[0].isdigit() \
        else "deck"
    cycles = CYCLES
    if args[:1] == ["--cycles"]:
        if len(args) < 2 or not args[1].isdigit() or int(args[1]) < 2:
            raise StopError("--cycles needs a count of at least 2")
        cycles = int(args[1])
        args = args[2:]
    if settings not in convert.SETTINGS:
        raise StopError(f"unknown settings {settings!r}")
    if not all(arg.isdigit() for arg in args):
        raise StopError("seeds must be whole numbers")
    return settings, cycles, [int(arg) for arg in args] or list(SEEDS)


def main(argv):
    try:
        settings, cycles, seeds = arguments(argv[1:])
    except StopError as error:
        print(f"stops.py: {error}", file=sys.stderr)
        print("usage: stops.py [deck|reference] [--cycles N] [SEED ...]", file=sys.stderr)
        return 2
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"stops.py: signoff environment incomplete: {missing}", file=sys.stderr)
        return 2
    root = Path.cwd()

    try:
        decks, stops = {}, {}
        for seed in seeds:
            decks[f"seed{seed}"], stops[f"seed{seed}"] = deck(seed, settings, header, netlist, root,
                                                              cycles)
        logs = run_limited(folder, decks)
        results = {key: read_stop(logs[key], stops[key]) for key in decks}
    except StopError as error:
        print(f"stops.py: {error}", file=sys.stderr)
        return 1

    for key, result in results.items():
        print(f"{key}_finished = {int(result['finished'])}")
        print(f"{key}_stop_us = {result['stop_us']:.4f}")
        if not result["finished"]:
            print(f"{key}_into_cycle_ns = {into_cycle_ns(result['stop_us']):.1f}")
    first = earliest(results)
    if first is not None:
        print(f"stops.py: {settings} settings stopped, the earliest at {first:.4f} us",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
