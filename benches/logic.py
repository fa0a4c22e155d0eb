#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py  Self-checking model bench and reset test in Icarus
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "gincr_seq.sv"
MODEL = ROOT / "model" / "gincr_model.sv"
BENCHES = {
    "logic": (ROOT / "benches" / "tb_gincr_logic.sv", ("mismatches", "checked")),
    "reset": (ROOT / "benches" / "tb_gincr_reset.sv", ("reset_unknowns",)),
}
MINUTES = 10


class BenchError(Exception):
    """A run that gives no trustworthy figure."""


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------
def parse(text, names):
    """Figures "name = count" of one run, each printed exactly once."""
    for line in text.splitlines():
        if re.match(r"\s*(ERROR|FATAL)", line):
            raise BenchError(f"run failed: {line.strip()}")
    figures = {}
    for name in names:
        lines = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
        if len(lines) != 1:
            raise BenchError(f"{name} printed {len(lines)} times, expected once")
        if not re.fullmatch(r"\d+", lines[0]):
            raise BenchError(f"{name} = {lines[0]!r} is not a count")
        figures[name] = int(lines[0])
    return figures


def sequencer_instance(source):
    """Instance name of gincr_seq in the model, which must hold exactly one."""
    names = re.findall(r"^\s*gincr_seq\s+(?:#\s*\(.*?\)\s*)?(\w+)\s*\(", source,
                       re.MULTILINE | re.DOTALL)
    if len(names) != 1:
        raise BenchError(f"the model holds {len(names)} gincr_seq instances, expected one")
    return names[0]


# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------
def compile_bench(top, bench, folder, instance):
    image = folder / f"{top}.vvp"
    # the bench goes first, so its timescale also covers the RTL
    finished = subprocess.run(
        ["iverilog", "-g2012", "-s", top, f"-DSEQUENCER={instance}", "-o", str(image),
         str(bench), str(RTL), str(MODEL)],
        capture_output=True, text=True)
    if finished.returncode != 0:
        raise BenchError(f"iverilog failed for {top}:\n{finished.stderr[-3000:]}")
    return image


def run(folder):
    if not MODEL.is_file():
        raise BenchError(f"{MODEL.relative_to(ROOT)} is missing")
    instance = sequencer_instance(MODEL.read_text())

    images = {name: compile_bench(bench.stem, bench, folder, instance)
              for name, (bench, _) in BENCHES.items()}

    # both simulations side by side, each into its own log
    processes = {}
    for name, image in images.items():
        log = open(folder / f"{name}.log", "w")
        processes[name] = (subprocess.Popen(["vvp", "-n", str(image)], stdout=log,
                                            stderr=subprocess.STDOUT, cwd=folder), log)

    figures = {}
    try:
        for name, (process, log) in processes.items():
            try:
                code = process.wait(timeout=60 * MINUTES)
            except subprocess.TimeoutExpired:
                raise BenchError(f"{name} ran longer than {MINUTES} minutes")
            text = (folder / f"{name}.log").read_text()
            if code != 0:
                raise BenchError(f"vvp failed for {name} with code {code}:\n{text[-3000:]}")
            figures.update(parse(text, BENCHES[name][1]))
    finally:
        # a failed run stops its companion too
        for process, log in processes.values():
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            figures = run(Path(folder))
        else:
            with tempfile.TemporaryDirectory() as scratch:
                figures = run(Path(scratch))
    except BenchError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
