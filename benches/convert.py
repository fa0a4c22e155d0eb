#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# convert.py  Whole-converter DC conversions on transistors
# ------------------------------------------------------------------------------
"""Run one conversion at -0.3, 0 and +0.3 V as three ngspice processes side by side.

Usage: convert.py N, from the project root, inside a signoff command bench
(SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set).
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

# ------------------------------------------------------------------------------
# Converter constants
# ------------------------------------------------------------------------------
VREF = 0.5            # differential DAC reference of the bench, V
VCM = 0.6             # input common mode, V
INPUTS = {"xm": -0.3, "x0": 0.0, "xp": 0.3}
RESULT_BITS = 18
RESET_US = 5.2        # rst_n released mid-cycle, after the bias has started
RAMP_US = 1.0         # supply ramp from zero, which the bias must start from
TAIL_US = 2.0         # time simulated after the first conversion ends
PERIOD_US = 1.0

# Simulator settings of the converter decks over the configuration's: the
# decks' own, and the reference that the convergence study compares them with.
# ngspice lowers trtol to 1 by itself in a deck with XSPICE devices; it is
# written out so that a deck without them (the stop deck) runs the same.
# guard_ns (first, last, spacing) puts a time step every spacing ns across
# the clkd rise and the p1s fall of every cycle, where a longer step that
# reached into the clkd cascade stopped every looser setting (design
# failures 4.9 and 5.8).
SETTINGS = {
    "deck":      {"options": "klu trtol=1 reltol=5e-4", "max_step_ns": 20, "guard_ns": (510, 560, 2)},
    "reference": {"options": "klu trtol=1", "max_step_ns": 20, "guard_ns": None},
}

PARENTS = ["spice/gincr_quant.sp", "spice/gincr.sp"]
PROBES = {
    "vcmi": "xdut.vcmi",
    "ota1_vgp": "xdut.xint1.vgp",
    "ota1_vgn": "xdut.xint1.vgn",
    "ota1_tail": "xdut.xint1.xota.tail",
    "ota2_vgp": "xdut.xint2.vgp",
    "ota2_vgn": "xdut.xint2.vgn",
    "ota2_tail": "xdut.xint2.xota.tail",
}
# A drawn first integrator is extracted flat, and its inner net xota/tail
# becomes xota_tail.
FLAT_PROBES = {"ota1_tail": "xdut.xint1.xota_tail"}
PROBE_CYCLES = ("n", "1", "2", "3")   # phi2 of the reset cycle, then cycles 1 to 3


class ConversionError(Exception):
    """A run that gives no trustworthy figure."""


# ------------------------------------------------------------------------------
# Arithmetic of the result
# ------------------------------------------------------------------------------
def weight_sum(n):
    """M = (N-1)(N-2)/2, the sum of the weights N-1-k over k = 1..N-2."""
    if n < 3:
        raise ConversionError(f"N = {n} has no weighted codes")
    return (n - 1) * (n - 2) // 2


def decode(levels, vdd):
    """Signed result from bit voltages, most significant bit first."""
    if len(levels) != RESULT_BITS:
        raise ConversionError(f"{len(levels)} result bits, {RESULT_BITS} expected")
    code = 0
    for level in levels:
        if not 0.0 - 0.05 * vdd <= level <= 1.05 * vdd or 0.2 * vdd < level < 0.8 * vdd:
            raise ConversionError(f"result bit at {level:.3f} V is not a logic level")
        code = (code << 1) | (level > vdd / 2)
    return code - (1 << RESULT_BITS) if code >> (RESULT_BITS - 1) else code


def volts(code, n, vref=VREF):
    """Input voltage that a code stands for: result * Vref / (4 M)."""
    return code * vref / (4 * weight_sum(n))


def error_mv(codes, n, vref=VREF):
    """Largest error at -0.3 and +0.3 V after removing the 0 V code, in mV."""
    for key in INPUTS:
        if key not in codes:
            raise ConversionError(f"no code for input {key}")
    zero = volts(codes["x0"], n, vref)
    errors = [abs(volts(codes[key], n, vref) - zero - INPUTS[key]) for key in ("xm", "xp")]
    return 1e3 * max(errors)


def model_diff_mv(codes, model_codes, n, vref=VREF):
    """Largest difference between transistor and model conversions of the same inputs, in mV."""
    for key in INPUTS:
        if key not in codes or key not in model_codes:
            raise ConversionError(f"no transistor and model code pair for input {key}")
    return 1e3 * max(abs(volts(codes[key], n, vref) - volts(model_codes[key], n, vref))
                     for key in INPUTS)


def power_uw(supply_current, vdd):
    """Supply power from the average current drawn from vdd (ngspice sign: negative)."""
    return -supply_current * vdd * 1e6


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def parent_text(root):
    text = ""
    for name in PARENTS:
        path = Path(root, name)
        if not path.exists():
            raise ConversionError(f"{name} is missing")
        text += path.read_text().replace("$ROOT", str(root)) + "\n"
    return text


def tran_line(stop, settings="deck"):
    """Transient of a converter deck to stop (us), with its step limit."""
    step = SETTINGS[settings]["max_step_ns"]
    return f"tran {step}n {stop}u 0 {step}n uic"


def guard_lines(settings="deck"):
    """A source on a node of its own, which no block sees, whose corners are
    ngspice breakpoints within guard_ns of every clock period."""
    guard = SETTINGS[settings].get("guard_ns")
    if guard is None:
        return []
    first, last, spacing = guard
    if not 0 < first < last < 1000 * PERIOD_US or spacing <= 0:
        raise ConversionError(f"guard window {guard} is not within one clock period")
    corners = ["0 0"]
    level, time_ns = 0, first
    while time_ns <= last:
        corners.append(f"{time_ns:g}n {level}")
        level, time_ns = 1 - level, time_ns + spacing
    corners.append(f"{1000 * PERIOD_US:g}n 0")
    return ["* time-step guard: breakpoints only, on a node of its own",
            f"vguard guard 0 pwl({' '.join(corners)}) r=0",
            "rguard guard 0 1meg"]


def stop_us(n):
    return RESET_US + (n + 3) * PERIOD_US + TAIL_US


def bit_names():
    return [f"r{bit}" for bit in range(RESULT_BITS - 1, -1, -1)]


def circuit(n, x, header, netlist, root, settings="deck"):
    """Title, models, converter and bench sources for one conversion at input x."""
    mode = 1 if n == 256 else 0
    bits = " ".join(bit_names())
    return [
        f"gincr conversion N={n} x={x}",
        f".include {header}",
        f".include {netlist}",
        "* KLU is faster than Sparse 1.3 on this netlist. trtol stays at 1, which ngspice",
        "* takes for a deck with XSPICE devices: with 7, Newton failed on steps that",
        "* reached into the clock generator's cascades, and the runs stopped.",
        f".options {SETTINGS[settings]['options']}",
        parent_text(root),
        "",
        "* supply ramp, references through 20 ohm with decoupling",
        f"vdd vdd 0 pwl(0 0 {RAMP_US}u {{vdd}})",
        "vrp srp 0 0.85",
        "vrn srn 0 0.35",
        "vrpq srpq 0 0.85",
        "vrnq srnq 0 0.35",
        "rrp srp vrefp 20",
        "rrn srn vrefn 20",
        "rrpq srpq vrefp_q 20",
        "rrnq srnq vrefn_q 20",
        "crp vrefp 0 200p",
        "crn vrefn 0 200p",
        "crpq vrefp_q 0 100p",
        "crnq vrefn_q 0 100p",
        "",
        "* input through 1 kohm, 10 pF per side",
        f"vip sip 0 {VCM + x / 2}",
        f"vin sin 0 {VCM - x / 2}",
        "rip sip vinp 1k",
        "rin sin vinn 1k",
        "cip vinp 0 10p",
        "cin vinn 0 10p",
        "",
        *guard_lines(settings),
        "",
        "* clock, reset and mode with 1 ns edges through 100 ohm",
        "vclk sclk 0 pulse(0 {vdd} 0 1n 1n 499n 1u)",
        f"vrst srst 0 pwl(0 0 {RESET_US}u 0 {RESET_US + 0.001}u {{vdd}})",
        f"vmode smode 0 {{{mode}*vdd}}",
        "rclk sclk clk 100",
        "rrst srst rst_n 100",
        "rmode smode mode 100",
        "cclk clk 0 20f",
        "",
        f"xdut vinp vinn vrefp vrefn vrefp_q vrefn_q clk rst_n mode done result_n256 {bits} vdd 0 gincr",
        "",
    ]


def probes(netlist_text):
    """Probe nodes, with the flat names where the netlist holds a flat first integrator."""
    nodes = dict(PROBES)
    for name, node in FLAT_PROBES.items():
        if re.search(rf"(?m)\s{re.escape(node.rsplit('.', 1)[1])}(\s|$)", netlist_text):
            nodes[name] = node
    return nodes


def deck(n, x, header, netlist, root, vdd, settings="deck"):
    """One conversion at input x, reading its figures with measures."""
    stop = stop_us(n)
    bits = " ".join(bit_names())
    nodes = probes(Path(netlist).read_text())
    lines = circuit(n, x, header, netlist, root, settings) + [
        ".control",
        "save v(done) v(result_n256) " + " ".join(f"v({bit})" for bit in bits.split())
        + " i(vdd) v(vrefp) v(vrefn) v(xdut.int_rst) "
        + " ".join(f"v({node})" for node in nodes.values()),
        tran_line(stop, settings),
        f"meas tran t_done when v(done)={vdd / 2} rise=1",
        f"meas tran t_start when v(xdut.int_rst)={vdd / 2} fall=1",
        "let t_end = t_done + 0.4u",
        "let t_first = t_start - 0.53u",
        f"let t_last = t_first + {n - 1}u",
        "let vref = v(vrefp) - v(vrefn)",
        "meas tran i_supply avg i(vdd) from=$&t_first to=$&t_last",
        "meas tran vref_avg avg vref from=$&t_first to=$&t_last",
    ]
    for bit in bits.split() + ["result_n256"]:
        lines.append(f"meas tran b_{bit} find v({bit}) at=$&t_end")
    for index, cycle in enumerate(PROBE_CYCLES):
        lines.append(f"let t_probe = t_first + {index - 1}u + 0.99u")
        for name, node in nodes.items():
            lines.append(f"meas tran {name}_{cycle} find v({node}) at=$&t_probe")
    lines += [
        "echo \"gincr_done\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"measure .* failed|failed!|no such vector|cannot open")
MEASURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)")


def read_log(text):
    """The measures of a finished run; any error or missing end marker raises."""
    failures = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if failures:
        raise ConversionError("ngspice: " + "; ".join(failures[:4]))
    if "gincr_done" not in text:
        raise ConversionError("the run did not reach its end")
    values = {}
    for name, value in MEASURE.findall(text):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise ConversionError(f"measure {name} reads {value!r}") from None
    return values


def figures(n, runs, vdd):
    """The bench's figures from the three runs' measures."""
    codes, n256 = {}, {}
    for key, values in runs.items():
        try:
            levels = [values[f"b_r{bit}"] for bit in range(RESULT_BITS - 1, -1, -1)]
            mode_level = values["b_result_n256"]
        except KeyError as missing:
            raise ConversionError(f"run {key} has no measure {missing}") from None
        codes[key] = decode(levels, vdd)
        n256[key] = decode([0.0] * (RESULT_BITS - 1) + [mode_level], vdd)
    if any(flag != (n == 256) for flag in n256.values()):
        raise ConversionError("result_n256 does not match the mode of the run")
    result = {"error_mv": error_mv(codes, n)}
    for key in INPUTS:
        result[f"code_{key}"] = codes[key]
    result["power_uw"] = power_uw(runs["x0"]["i_supply"], vdd)
    vrefs = [values["vref_avg"] for values in runs.values()]
    result["vref_shift_uv"] = 1e6 * (max(vrefs) - min(vrefs))
    result.update(reset_levels(runs, vdd))
    return result


def reset_levels(runs, vdd):
    """OTA input common mode against vcmi and tail Vsd around the integrator reset."""
    levels = {}
    for ota in ("ota1", "ota2"):
        deviations, headroom = [], []
        for key, values in runs.items():
            for cycle in PROBE_CYCLES:
                try:
                    common = (values[f"{ota}_vgp_{cycle}"] + values[f"{ota}_vgn_{cycle}"]) / 2
                    deviations.append(common - values[f"vcmi_{cycle}"])
                    headroom.append(vdd - values[f"{ota}_tail_{cycle}"])
                except KeyError as missing:
                    raise ConversionError(f"run {key} has no measure {missing}") from None
        levels[f"{ota}_cm_mv"] = 1e3 * max(deviations, key=abs)
        levels[f"{ota}_vsd_min_v"] = min(headroom)
    return levels


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_decks(folder, decks):
    """Run each deck in a folder of its own, side by side, and return the logs.

    A run that exits non-zero raises, and every run still going is stopped.
    """
    processes = {}
    try:
        for key, text in decks.items():
            run = Path(folder, key)
            run.mkdir(parents=True, exist_ok=True)
            (run / "run.sp").write_text(text)
            log = open(run / "run.log", "w")
            processes[key] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                               stderr=subprocess.STDOUT), log)
        logs = {}
        for key, (process, log) in processes.items():
            code = process.wait()
            log.close()
            if code != 0:
                raise ConversionError(f"ngspice exited {code} on {key}")
            logs[key] = Path(folder, key, "run.log").read_text(errors="replace")
        return logs
    finally:
        for process, log in processes.values():
            if process.poll() is None:
                process.kill()
            log.close()


# ------------------------------------------------------------------------------
# Model at the same corner
# ------------------------------------------------------------------------------
def model_codes(n, root):
    """The real-number model's codes for the three inputs, from block runs at this corner."""
    sys.path.insert(0, str(Path(root, "model")))
    import model
    try:
        folder, params, _, _, _ = model.corner_params()
        codes = model.dc_codes(n, list(INPUTS.values()), folder, params)
    except model.ModelError as error:
        raise ConversionError(f"model: {error}") from None
    if len(codes) != len(INPUTS):
        raise ConversionError(f"model gave {len(codes)} codes for {len(INPUTS)} inputs")
    return dict(zip(INPUTS, codes))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("64", "256") or argv[2:] not in (
            [], *([name] for name in SETTINGS)):
        print(f"usage: convert.py 64|256 [{'|'.join(SETTINGS)}]", file=sys.stderr)
        return 2
    n = int(argv[1])
    settings = argv[2] if len(argv) == 3 else "deck"
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"convert.py: signoff environment incomplete: {missing}", file=sys.stderr)
        return 2
    root = Path.cwd()
    if not Path(root, "build/seq/gincr_seq_wrap.so").exists():
        print("convert.py: build/seq/gincr_seq_wrap.so is missing (make seq)", file=sys.stderr)
        return 1

    started = time.time()
    try:
        decks = {key: deck(n, x, header, netlist, root, vdd, settings)
                 for key, x in INPUTS.items()}
        runs = {key: read_log(text) for key, text in run_decks(folder, decks).items()}
        elapsed = time.time() - started
        result = figures(n, runs, vdd)
        if n == 64:
            model = model_codes(n, root)
            result["model_diff_mv"] = model_diff_mv(
                {key: result[f"code_{key}"] for key in INPUTS}, model, n)
            for key in INPUTS:
                result[f"model_code_{key}"] = model[key]
    except ConversionError as error:
        print(f"convert.py: {error}", file=sys.stderr)
        return 1

    result["sec_per_cycle"] = elapsed / stop_us(n)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
