#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  Block runs at the corner, then the real-number model
# ------------------------------------------------------------------------------
"""Usage, from the project root inside a signoff command bench:

    model.py              block runs, model figures (the model bench)
    model.py dc N X ...   block runs, then one model conversion per input X (V)
                          at N = 64 or 256, noise and mismatch off
"""

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise_post  # noqa: E402

# ------------------------------------------------------------------------------
# Converter constants
# ------------------------------------------------------------------------------
VREF = 0.5
DELTA = VREF / 4
F_CLOCK = 1e6
PARENTS = ("gincr_quant.sp", "gincr.sp")
SOURCES = ["model/gincr_model_run.sv", "model/gincr_model.sv", "rtl/gincr_seq.sv"]
FIGURES = ["int1_gain", "int1_leak", "int1_offset", "int1_settle_error",
           "int2_gain", "int2_leak", "int2_offset", "int2_settle_error",
           "sum_v1", "sum_v2", "noise_white", "flicker_1hz"] + \
          [f"threshold_{i}" for i in range(1, 9)] + ["int1_swing", "int2_swing"]

# figure runs
MISMATCH = 0.002
SEED = 1
SINE_PEAK = 0.4
SINE_CYCLES = 0.05
SINE_CONVERSIONS = 7813
INL_LEVELS = 64
NOISE_CONVERSIONS = 128
SWEEP_LEVELS = 161
OVER_RANGE = [0.45, -0.45, 0.5, -0.5, 0.6, -0.6, 0.1]
PARALLEL = 2

# Comparator offset for the residue sweep: 3.7 mV sigma at the comparator
# (comp_offset, 30 mismatch samples at tt) over the static summing gain of
# the ladder design, 0.0746, drawn once with a fixed seed.
COMPARATOR_SIGMA = 3.7e-3 / 0.0746
COMPARATOR_SEED = 5


class ModelError(Exception):
    """A block run, a parameter or a model run that gives no trustworthy figure."""


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def weight_sum(n):
    if n not in (64, 256):
        raise ModelError(f"N = {n} is not a mode of the converter")
    return (n - 1) * (n - 2) // 2


def code_volts(code, n):
    """Input voltage of a result code: result Vref / (4 M)."""
    return code * VREF / (4 * weight_sum(n))


def sndr_db(samples, cycles):
    """SNDR of a tone of cycles per conversion from a least-squares fit.

    A sine at the known frequency plus DC is fitted, and everything else the
    record holds, down to its own length, is noise and distortion.
    """
    try:
        samples = np.asarray(samples, float)
        cycles = float(cycles)
    except (TypeError, ValueError):
        raise ModelError("conversion results or tone frequency are not numbers") from None
    if samples.ndim != 1 or len(samples) < 64:
        raise ModelError("too few conversions for an SNDR")
    if not np.all(np.isfinite(samples)):
        raise ModelError("conversion results are not finite")
    if not 0 < cycles < 0.5:
        raise ModelError(f"tone of {cycles} cycles a conversion is not below Nyquist")
    phase = 2 * np.pi * cycles * np.arange(len(samples))
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones(len(samples))))
    fit, _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank < 3:
        raise ModelError("the record does not fix the tone")
    signal = float(fit[0] ** 2 + fit[1] ** 2) / 2
    rest = float(np.mean((samples - basis @ fit) ** 2))
    if signal <= 1e-12 * float(np.mean(samples ** 2)) or rest <= 0:
        raise ModelError("record holds no tone or no noise")
    return 10 * math.log10(signal / rest)


def inl_volts(levels, measured):
    """Largest distance from the least-squares line through the transfer curve."""
    levels = np.asarray(levels, float)
    measured = np.asarray(measured, float)
    if levels.shape != measured.shape or len(levels) < 3:
        raise ModelError("INL needs at least three levels, each with one result")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(measured))):
        raise ModelError("INL levels or results are not finite")
    slope, intercept = np.polyfit(levels, measured, 1)
    return float(np.max(np.abs(measured - (slope * levels + intercept))))


def fit_integrator(before, after, drive):
    """Fit after = a before + g drive + h over the transfers of a block run.

    Returns the leakage 1 - a, the gain g and the input offset h / g.
    """
    before, after, drive = (np.asarray(v, float) for v in (before, after, drive))
    if not (before.shape == after.shape == drive.shape) or len(before) < 4:
        raise ModelError("an integrator fit needs four transfers or more")
    basis = np.column_stack((before, drive, np.ones(len(before))))
    (a, g, h), _, rank, _ = np.linalg.lstsq(basis, after, rcond=None)
    if rank < 3 or not g:
        raise ModelError("integrator run does not fix gain, leakage and offset")
    return 1 - a, g, h / g


def settle_error(t_settle, band, window):
    """Error left at the end of the transfer, as a fraction of the step.

    The step is taken as a single pole reaching band at t_settle, which
    overstates the error of a slewing amplifier.
    """
    if not (t_settle > 0 and 0 < band < 1 and window > 0):
        raise ModelError("settling time, band and window must be positive")
    tau = t_settle / math.log(1 / band)
    return band * math.exp(-(window - t_settle) / tau)


def settled(leak, gain, error):
    """Leakage and gain of the settled update from the figures measured at its end.

    The model applies v = t - e (t - v_old) to the settled target t, so the
    measured a = (1 - e) a' + e and g = (1 - e) g'.
    """
    a = ((1 - leak) - error) / (1 - error)
    return 1 - a, gain / (1 - error)


def swing(rising, falling):
    """Output swing of an integrator stepped up and then down until it clips.

    Each run holds the output before its first step and after every step. A
    run clips when its last step moves the output by less than a quarter of
    its first. The smaller of the two extremes is the swing.
    """
    extremes = []
    for run, sign in ((rising, 1), (falling, -1)):
        try:
            run = np.asarray(run, float)
        except (TypeError, ValueError):
            raise ModelError("swing run holds a value that is not a number") from None
        if run.ndim != 1 or len(run) < 4 or not np.all(np.isfinite(run)):
            raise ModelError("a swing run needs four finite outputs or more")
        steps = sign * np.diff(run)
        if steps[0] <= 0 or abs(steps[-1]) > steps[0] / 4:
            raise ModelError("integrator output did not clip")
        extremes.append(sign * float(run[-1]))
    if min(extremes) <= 0:
        raise ModelError("integrator output clipped on the wrong side of zero")
    return min(extremes)


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------
def body(name, drop=()):
    """A bench deck without its title, analysis and control, without the
    instances named in drop, and with only the parent cells of its includes,
    since the netlist holds the leaf cells at the corner."""
    lines = Path(ROOT, "benches", name).read_text().split("\n")[1:]
    kept = []
    for line in lines:
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".control":
            break
        if word == ".include" and Path(words[1]).name in PARENTS:
            kept.append(f".include {ROOT / words[1]}")
        elif word not in (".include", ".tran", ".save", ".end") and word not in drop:
            kept.append(line)
    return "\n".join(kept)


def control(name):
    """The control section of a bench deck, from .control to .endc."""
    text = Path(ROOT, "benches", name).read_text()
    match = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    if not match:
        raise ModelError(f"benches/{name} has no control section")
    return match.group(0)


def deck(title, header, netlist, text):
    return f"{title}\n.include {header}\n.include {netlist}\n{text}\n.end\n"


def pwl(levels, edge, offset=0.0, scale=1.0, logic=False):
    """Piecewise-linear source holding levels[c] from edge ns into cycle c.

    With logic set, a level of 1 is {vdd} and 0 is 0 V.
    """
    def value(level):
        if logic:
            return "{vdd}" if level else "0"
        return f"{offset + scale * level:.6g}"

    points = [f"0 {value(levels[0])}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            t = cycle * 1000 + edge
            points.append(f"{t}n {value(levels[cycle - 1])}")
            points.append(f"{t + 1}n {value(levels[cycle])}")
    return "pwl(" + " ".join(points) + ")"


# first integrator, d per cycle: reset until INT1_FIRST, a full step each way
# and four cycles at d = 0 on either side of zero for gain, leakage and
# offset, then steps one way and the other until the output clips, each
# with the input at 0.4 V against d = -4 or the reverse (0.45 V of v1)
INT1_FIRST = 7
INT1_CODES = [0] * INT1_FIRST + [-4, 0, 0, 0, 0, 4, 4, 0, 0, 0, 0]
INT1_STEP_CYCLE = INT1_FIRST + 6
INT1_SWING_CODES = [-4] * 6 + [4] * 11
INT1_SWING_INPUT = 0.4


def int1_deck():
    drop = {"vp2", "vp2d", "vrst", "vsel", "vin", "rinp", "rinn"} | {f"rs{i}" for i in range(8)}
    codes = INT1_CODES + INT1_SWING_CODES
    inputs = [0.0] * len(INT1_CODES) + [-INT1_SWING_INPUT * code / 4 for code in INT1_SWING_CODES]
    lower = [int(code >= 0) for code in codes]
    upper = [int(code == 4) for code in codes]
    first = INT1_FIRST * 1000
    lines = [
        body("int1_settle.sp", drop),
        f"* transfers from cycle {INT1_FIRST}, reset before",
        f"vp2     p2src  0      pulse(0 {{vdd}} {first + 560}n 1n 1n 439n 1000n)",
        f"vp2d    p2ds   0      pulse(0 {{vdd}} {first + 560}n 1n 1n 442n 1000n)",
        f"vrst    rsts   0      pwl(0 {{vdd}} {first + 530}n {{vdd}} {first + 531}n 0)",
        "* input changed 200 ns before its cycle",
        f"vinp    vinps  0      {pwl(inputs, -200, offset=0.6, scale=0.5)}",
        f"vinn    vinns  0      {pwl(inputs, -200, offset=0.6, scale=-0.5)}",
        "rinp    vinps  vinp   1k",
        "rinn    vinns  vinn   1k",
        "* elements 0 to 3 high for d >= 0, elements 4 to 7 for d = +4",
        f"vsell   sell   0      {pwl(lower, 530, logic=True)}",
        f"vselu   selu   0      {pwl(upper, 530, logic=True)}",
    ]
    lines += [f"rs{i}     {'sell' if i < 4 else 'selu'}   sel{i}   100" for i in range(8)]
    stop = len(codes) * 1000
    step_start = INT1_STEP_CYCLE * 1000 + 560
    lines += [
        f".tran 0.2n {stop}n 0 2n uic",
        ".save v(v1p) v(v1n)",
        ".control",
        "run",
        "let v1d = v(v1p) - v(v1n)",
    ]
    lines += [f"meas tran v1_{c} find v1d at={c * 1000 + 995}n" for c in range(INT1_FIRST - 1, len(codes))]
    lines += [
        f"let err = abs(v1d - v1_{INT1_STEP_CYCLE})",
        f"let band = 1e-3 * abs(v1_{INT1_STEP_CYCLE} - v1_{INT1_STEP_CYCLE - 1})",
        f"meas tran t_end when err=band fall=last from={step_start}n to={step_start + 435}n",
        f"let t_settle_ns = (t_end - {step_start}e-9) * 1e9",
        "echo \"t_settle_ns = $&t_settle_ns\"",
        ".endc",
    ]
    return "\n".join(lines)


# second integrator, v1 per cycle from cycle 5 (V differential), then steps
# one way and the other until the output clips
INT2_INPUTS = [0.15] * 6 + [0, 0, 0, 0, -0.15, -0.15, 0, 0, 0, 0]
INT2_FIRST = 5
INT2_STEP_CYCLE = 10
INT2_SWING_INPUTS = [0.6] * 5 + [-0.6] * 9


def int2_deck():
    # v1 moves 200 ns after p1 ends, as after int1's transfer
    inputs = INT2_INPUTS + INT2_SWING_INPUTS
    lines = [
        body("int2_settle.sp", {"vv1p", "vv1n"}),
        f"vv1p   v1px  0     {pwl(inputs, -300, offset=0.3, scale=0.5)}",
        f"vv1n   v1nx  0     {pwl(inputs, -300, offset=0.3, scale=-0.5)}",
        ".control",
        "set num_threads=1",
        "save v(v2p) v(v2n) v(v1p) v(v1n)",
        f"tran 0.2n {len(inputs) * 1000}n 0 0.5n",
        "let v2d = v(v2p) - v(v2n)",
        "let v1d = v(v1p) - v(v1n)",
    ]
    for c in range(INT2_FIRST - 1, len(inputs)):
        lines.append(f"meas tran v2_{c} find v2d at={c * 1000 + 995}n")
        lines.append(f"meas tran v1_{c} find v1d at={c * 1000 + 490}n")
    step_start = INT2_STEP_CYCLE * 1000 + 560
    lines += [
        f"let err = abs(v2d - v2_{INT2_STEP_CYCLE})",
        f"let band = 1e-2 * abs(v2_{INT2_STEP_CYCLE} - v2_{INT2_STEP_CYCLE - 1})",
        f"meas tran t_end when err=band fall=last from={step_start}n to={step_start + 435}n",
        f"let t_settle_ns = (t_end - {step_start}e-9) * 1e9",
        "echo \"t_settle_ns = $&t_settle_ns\"",
        ".endc",
    ]
    return "\n".join(lines)


def bench_deck(name):
    return body(name) + "\n" + control(name)


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"measure .* failed|failed!|no such vector|cannot open|\bnan\b")
MEASURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_measures(text, name):
    failures = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if failures:
        raise ModelError(f"{name}: " + "; ".join(failures[:4]))
    values = {}
    for key, value in MEASURE.findall(text):
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise ModelError(f"{name}: measure {key} reads {value!r}") from None
    return values


def run_block(folder, name, text):
    run = Path(folder, name)
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(text)
    with open(run / "run.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                               stderr=subprocess.STDOUT)
    text = (run / "run.log").read_text(errors="replace")
    if code != 0:
        raise ModelError(f"{name}: ngspice exited {code}")
    return read_measures(text, name)


def block_runs(folder, header, netlist):
    """The four block runs, two at a time, longest first."""
    decks = {
        "quant": deck("model quant: thresholds through the summing network", header, netlist,
                      bench_deck("quant.sp")),
        "int1": deck("model int1: gain, leakage, offset and settling", header, netlist,
                     int1_deck()),
        "int2": deck("model int2: gain, leakage, offset and settling", header, netlist,
                     int2_deck()),
        "int1_noise": deck("model int1_noise: virtual-ground noise", header, netlist,
                           bench_deck("int1_noise.sp")),
    }
    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = {name: pool.submit(run_block, folder, name, text) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def summing_gains(netlist_text):
    """C(v1) / C(x) and C(v2) / C(x) of gincr_sum, from its capacitor areas."""
    match = re.search(r"(?ims)^\.subckt\s+gincr_sum\b(.*?)^\.ends", netlist_text)
    if not match:
        raise ModelError("the netlist holds no gincr_sum")
    area = {}
    for line in match.group(1).split("\n"):
        words = line.split(";")[0].split()
        if len(words) < 4 or not words[0].lower().startswith("x") or "cap_cmim" not in words:
            continue
        size = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            w, l = (float(size[key].rstrip("u")) for key in ("w", "l"))
        except (KeyError, ValueError):
            raise ModelError(f"summing capacitor without a size: {line.strip()}") from None
        plate = words[2].lower()
        area[plate] = area.get(plate, 0.0) + w * l
    try:
        x = area["lxp"] + area["lxn"]
        return (area["l1p"] + area["l1n"]) / x, (area["l2p"] + area["l2n"]) / x
    except KeyError as missing:
        raise ModelError(f"summing network has no plate {missing}") from None


def need(values, key, run):
    if key not in values:
        raise ModelError(f"block run {run} printed no {key}")
    return values[key]


def parameters(runs, netlist_text):
    """Model figures from the block runs, by the model's names."""
    figures = {}

    # first integrator: v1 after each transfer against d
    int1 = runs["int1"]
    cycles = range(INT1_FIRST, len(INT1_CODES))
    before = [need(int1, f"v1_{c - 1}", "int1") for c in cycles]
    after = [need(int1, f"v1_{c}", "int1") for c in cycles]
    drive = [-INT1_CODES[c] * DELTA for c in cycles]
    leak, gain, offset = fit_integrator(before, after, drive)
    error = settle_error(need(int1, "t_settle_ns", "int1"), 1e-3, 435.0)
    figures["int1_leak"], figures["int1_gain"] = settled(leak, gain, error)
    figures["int1_offset"] = offset
    figures["int1_settle_error"] = error
    up = INT1_SWING_CODES.count(-4)
    ends = [need(int1, f"v1_{c}", "int1")
            for c in range(len(INT1_CODES) - 1, len(INT1_CODES) + len(INT1_SWING_CODES))]
    figures["int1_swing"] = swing(ends[:up + 1], ends[up:])

    # second integrator: v2 after each transfer against the sampled v1
    int2 = runs["int2"]
    cycles = range(INT2_FIRST, len(INT2_INPUTS))
    before = [need(int2, f"v2_{c - 1}", "int2") for c in cycles]
    after = [need(int2, f"v2_{c}", "int2") for c in cycles]
    drive = [need(int2, f"v1_{c}", "int2") for c in cycles]
    leak, gain, offset = fit_integrator(before, after, drive)
    error = settle_error(need(int2, "t_settle_ns", "int2"), 1e-2, 435.0)
    figures["int2_leak"], figures["int2_gain"] = settled(leak, gain, error)
    figures["int2_offset"] = offset
    figures["int2_settle_error"] = error
    up = INT2_SWING_INPUTS.count(0.6)
    ends = [need(int2, f"v2_{c}", "int2")
            for c in range(len(INT2_INPUTS) - 1, len(INT2_INPUTS) + len(INT2_SWING_INPUTS))]
    figures["int2_swing"] = swing(ends[:up + 1], ends[up:])

    figures["sum_v1"], figures["sum_v2"] = summing_gains(netlist_text)
    for i in range(1, 9):
        figures[f"threshold_{i}"] = need(runs["quant"], f"th{i}_delta", "quant") * DELTA

    figures.update(noise_figures(runs["int1_noise"]))
    return figures


def noise_parts(folder, temp, n=256):
    """Conversion noise parts of the int1_noise run, from benches/noise_post.py."""
    try:
        vg = noise_post.read_psd(Path(folder, "int1_noise_psd.txt"))
        v1 = noise_post.read_psd(Path(folder, "int1_noise_v1.txt"))
        cs = float(Path(folder, "int1_noise_cs.txt").read_text().split()[0])
        return noise_post.conversion_noise(vg, v1, temp, cs, n)
    except (OSError, ValueError, IndexError) as error:
        raise ModelError(f"int1_noise: {error}") from None


def noise_figures(parts):
    """Per-sample white noise at the input and the flicker density at v_g."""
    w, m = noise_post.weights(256)
    gain = math.sqrt(float(np.sum(w ** 2))) / m
    white = math.sqrt(sum(parts[name] ** 2 for name in ("wideband", "ktc", "current"))) / gain
    return {"noise_white": white, "flicker_1hz": parts["flicker_1hz"]}


def write_params(path, figures):
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ModelError("parameters missing: " + ", ".join(missing))
    for name in FIGURES:
        if not math.isfinite(figures[name]):
            raise ModelError(f"parameter {name} is not finite")
    Path(path).write_text("".join(f"{name} {figures[name]:.9e}\n" for name in FIGURES))


def read_params(path):
    """A parameter file as the model reads it: every name once, every value a number."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in FIGURES:
            raise ModelError(f"{path}:{number}: unparsed line {line!r}")
        try:
            figures[words[0]] = float(words[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {words[1]!r} is not a number") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ModelError(f"{path}: parameters missing: " + ", ".join(missing))
    return figures


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def compile_model(folder, name, params, fixed_sel=False, noise=True, mismatch=MISMATCH, seed=SEED):
    """Build the model and its harness with Verilator; params None runs the nominal figures.

    Verilator runs the long records that Icarus, which the logic and flow
    benches keep, takes most of an hour for; tests/test_model.py holds the
    two to the same output.
    """
    build = Path(folder, f"{name}_obj")
    define = [] if params is None else [f"-DMODEL_PARAMS=\"{Path(params).resolve()}\""]
    options = {"FIXED_SEL": int(fixed_sel), "NOISE": int(noise), "MISMATCH": mismatch, "SEED": seed}
    command = (["verilator", "--binary", "--timing", "--top-module", "gincr_model_run",
                "--Mdir", str(build), "-o", name, "-j", "1"] + define
               + [f"-G{key}={value}" for key, value in options.items()]
               + [str(ROOT / source) for source in SOURCES])
    result = subprocess.run(command, capture_output=True, text=True)
    binary = build / name
    if result.returncode != 0 or not binary.exists():
        raise ModelError(f"verilator: {(result.stdout + result.stderr).strip()[-400:]}")
    return binary


def run_model(folder, name, params, n, levels=None, sine=None, **options):
    """One model run; returns the codes and the peaks of v1, v2 and y."""
    binary = compile_model(folder, name, params, **options)
    output = Path(folder, f"{name}.txt")
    arguments = [str(binary), f"+out={output}", f"+n={n}"]
    if levels is not None:
        stimulus = Path(folder, f"{name}_levels.txt")
        stimulus.write_text("".join(f"{level:.9e}\n" for level in levels))
        arguments.append(f"+levels={stimulus}")
        count = len(levels)
    else:
        amplitude, frequency, count = sine
        arguments += [f"+amplitude={amplitude}", f"+frequency={frequency}", f"+conversions={count}"]
    result = subprocess.run(arguments, capture_output=True, text=True)
    text = result.stdout + result.stderr
    Path(folder, f"{name}.log").write_text(text)
    if result.returncode != 0 or re.search(r"(?i)fatal|error", text):
        raise ModelError(f"model run {name} failed: {text.strip()[-400:]}")
    return read_model_output(output, count)


def read_model_output(path, count):
    codes, peaks = [], {}
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ModelError(f"model output: {error}") from None
    for line in lines:
        words = line.split()
        if not words:
            continue
        try:
            if words[0].endswith("_peak") and len(words) == 2:
                peaks[words[0]] = float(words[1])
            elif len(words) == 2:
                codes.append(int(words[1]))
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"model output: unparsed line {line!r}") from None
    if len(codes) != count or set(peaks) != {"v1_peak", "v2_peak", "y_peak"}:
        raise ModelError(f"model output: {len(codes)} codes of {count}, peaks {sorted(peaks)}")
    return codes, peaks


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------
def corner():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]),
                os.environ.get("SIGNOFF_CORNER", "?"))
    except (KeyError, ValueError) as missing:
        raise ModelError(f"signoff environment incomplete: {missing}") from None


def corner_params():
    """Block runs at the corner, their parameter file and the noise estimate."""
    header, netlist, folder, temp, name = corner()
    runs = block_runs(folder, header, netlist)
    parts = noise_parts(folder / "int1_noise", temp)
    netlist_text = Path(netlist).read_text()
    figures = parameters({**runs, "int1_noise": parts}, netlist_text)
    params = folder / "model_params.txt"
    write_params(params, figures)
    return folder, params, figures, parts, name


def dc_codes(n, inputs, folder, params):
    """Model codes at N for DC inputs, noise and mismatch off, as on transistors."""
    codes, _ = run_model(folder, f"dc{n}", params, n, levels=list(inputs),
                         noise=False, mismatch=0.0)
    return codes


def comparator_offsets(params, folder):
    """A copy of the parameters with fixed-seed comparator offsets on the thresholds."""
    figures = read_params(params)
    offsets = np.random.default_rng(COMPARATOR_SEED).normal(0.0, COMPARATOR_SIGMA, 8)
    for i, offset in enumerate(offsets, 1):
        figures[f"threshold_{i}"] += float(offset)
    path = Path(folder, "model_params_offsets.txt")
    write_params(path, figures)
    return path, offsets


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
SOURCE = "int1 and int2 transients, quant thresholds, int1_noise .noise estimate and the gincr_sum netlist"


def figures_main():
    started = time.time()
    folder, params, figures, parts, name = corner_params()
    blocks = time.time() - started
    for key in FIGURES:
        print(f"model parameter {key} {figures[key]:.6g} at {name}")
    runs = {}

    # SNDR, N = 256, mismatch and noise on, the longest run beside the others
    frequency = SINE_CYCLES * F_CLOCK / 256
    pool = ThreadPoolExecutor(1)
    sine = pool.submit(run_model, folder, "sndr", params, 256,
                       sine=(SINE_PEAK, frequency, SINE_CONVERSIONS))

    # INL, N = 256, mismatch on, noise off, Smart-DEM and fixed selection
    levels = np.linspace(-SINE_PEAK, SINE_PEAK, INL_LEVELS)
    for key, fixed in (("inl_uv", False), ("inl_fixed_uv", True)):
        codes, _ = run_model(folder, key, params, 256, levels=levels, noise=False, fixed_sel=fixed)
        runs[key] = 1e6 * inl_volts(levels, [code_volts(code, 256) for code in codes])

    # noise at N = 256 with the input at zero
    codes, _ = run_model(folder, "noise", params, 256, levels=[0.0] * NOISE_CONVERSIONS)
    runs["model_noise256_uv"] = 1e6 * float(np.std([code_volts(code, 256) for code in codes]))

    # residue sweep, N = 64, comparator offsets, noise and mismatch off
    offset_params, offsets = comparator_offsets(params, folder)
    levels = np.linspace(-SINE_PEAK, SINE_PEAK, SWEEP_LEVELS)
    codes, peaks = run_model(folder, "sweep", offset_params, 64, levels=levels,
                             noise=False, mismatch=0.0)
    # gain and offset go to the conversion rows' own budget, so the residue is
    # what a straight line leaves
    residue = inl_volts(levels, [code_volts(code, 64) for code in codes])

    # over-range inputs, then one in range to show recovery
    over_codes, over_peaks = run_model(folder, "over_range", params, 64, levels=OVER_RANGE,
                                       noise=False, mismatch=0.0)

    codes, _ = sine.result()
    pool.shutdown()
    runs["sndr_db"] = sndr_db([code_volts(code, 256) for code in codes], SINE_CYCLES)

    where = f"model at {name}, parameters from {SOURCE}"
    print(f"model: sndr_db, N = 256, {SINE_CONVERSIONS} conversions of a {SINE_PEAK} V sine at "
          f"{frequency:.4g} Hz, {MISMATCH:.1%} element sigma (seed {SEED}), noise on, "
          f"residue of a least-squares sine and DC fit, {where}")
    print(f"sndr_db = {runs['sndr_db']:.3f}")
    print(f"model: inl_uv and inl_fixed_uv, N = 256, {INL_LEVELS} levels across +-{SINE_PEAK} V, "
          f"least-squares line removed, noise off, Smart-DEM and thermometer selection, {where}")
    print(f"inl_uv = {runs['inl_uv']:.3f}")
    print(f"inl_fixed_uv = {runs['inl_fixed_uv']:.3f}")
    print(f"model: noise parts at N = 256, estimate from int1_noise .noise plus kT/C at {name}; "
          f"model_noise256_uv is the spread of {NOISE_CONVERSIONS} model conversions at 0 V "
          f"with white and 1/f noise, {where}")
    for part in ("wideband", "ktc", "current", "flicker"):
        print(f"noise256_{part}_uv = {1e6 * parts[part]:.3f}")
    print(f"noise256_uv = {1e6 * parts['total']:.3f}")
    print(f"model_noise256_uv = {runs['model_noise256_uv']:.3f}")
    print(f"model: residue sweep, N = 64, {SWEEP_LEVELS} DC levels across +-{SINE_PEAK} V, "
          f"comparator offsets {', '.join(f'{1e3 * o:.1f}' for o in offsets)} mV at the input "
          f"(seed {COMPARATOR_SEED}), noise and mismatch off, residue from the least-squares line, {where}")
    print(f"v1_peak_mv = {1e3 * peaks['v1_peak']:.3f}")
    print(f"v2_peak_mv = {1e3 * peaks['v2_peak']:.3f}")
    print(f"residue_uv = {1e6 * residue:.3f}")
    print(f"model: over-range conversions at N = 64 in this order, noise and mismatch off, "
          f"swings {1e3 * figures['int1_swing']:.1f} and {1e3 * figures['int2_swing']:.1f} mV, "
          f"full scale {4 * weight_sum(64)}, {where}")
    for x, code in zip(OVER_RANGE, over_codes):
        label = f"{'m' if x < 0 else 'p'}{round(abs(x) * 1000):03d}"
        print(f"over_{label}_code = {code}")
        print(f"over_{label}_mv = {1e3 * code_volts(code, 64):.3f}")
    print(f"over_v1_peak_mv = {1e3 * over_peaks['v1_peak']:.3f}")
    print(f"over_v2_peak_mv = {1e3 * over_peaks['v2_peak']:.3f}")
    print(f"model: block runs {blocks:.0f} s, whole bench {time.time() - started:.0f} s")


def dc_main(argv):
    if len(argv) < 2 or argv[0] not in ("64", "256"):
        raise ModelError("usage: model.py dc 64|256 X [X ...]")
    try:
        inputs = [float(value) for value in argv[1:]]
    except ValueError:
        raise ModelError(f"inputs must be numbers: {argv[1:]}") from None
    n = int(argv[0])
    folder, params, _, _, name = corner_params()
    codes = dc_codes(n, inputs, folder, params)
    print(f"model: DC conversions at N = {n}, noise and mismatch off, model at {name}, "
          f"parameters from {SOURCE}")
    for index, (x, code) in enumerate(zip(inputs, codes)):
        print(f"model_code_{index} = {code}")
        print(f"model_mv_{index} = {1e3 * code_volts(code, n):.6f}")


def main(argv):
    try:
        if len(argv) == 1:
            figures_main()
        elif argv[1] == "dc":
            dc_main(argv[2:])
        else:
            raise ModelError("usage: model.py [dc 64|256 X [X ...]]")
    except ModelError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
