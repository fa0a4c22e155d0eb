# ------------------------------------------------------------------------------
# test_seq.py  Icarus run of gincr_seq against a Python reference
# ------------------------------------------------------------------------------
import random
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "gincr_seq.sv"
TESTBENCH = ROOT / "tests" / "cases" / "tb_gincr_seq.sv"
COSIM_DECK = ROOT / "tests" / "cases" / "seq_cosim.sp"
LIBRARY = ROOT / "build" / "seq" / "gincr_seq_wrap.so"


# ------------------------------------------------------------------------------
# Reference model
# ------------------------------------------------------------------------------
def dem_select(weights, count):
    """Indices of the count smallest weights, ties to the lower index."""
    order = sorted(range(8), key=lambda i: (weights[i], i))
    return set(order[:count])


def reference(stimulus):
    """Expected outputs after each clkd edge, one dict per stimulus line.

    rst_n is released through two clkd flip-flops, so the first conversion
    starts at the third edge with rst_n high.
    """
    expected = []
    sync = [0, 0]
    running = False
    cycle = length = 0
    weights = [0] * 8
    codes = []
    chosen = set()
    result = 0
    n256 = 0
    for rst_n, mode, cmp in stimulus:
        if not rst_n:
            sync = [0, 0]
            running = False
            result = n256 = 0
            expected.append(dict(reset=True, int_rst=1, done=0,
                                 result=0, n256=0, sel=None))
            continue
        was_released = sync[1]
        sync = [1, sync[0]]
        if not was_released:
            expected.append(dict(reset=True, int_rst=1, done=0,
                                 result=result, n256=n256, sel=None))
            continue
        if not running or cycle == length:
            running = True
            cycle = 1
            length = 256 if mode else 64
            weights = [0] * 8
            codes = []
        else:
            step = max(length - cycle - 1, 0)
            for i in chosen:
                weights[i] += step
            low = min(weights)
            weights = [w - low for w in weights]
            assert max(weights) < 512
            cycle += 1
        code = bin(cmp).count("1") - 4
        codes.append(code)
        chosen = dem_select(weights, code + 4)
        done = 0
        if cycle == length - 1:
            result = sum((length - 1 - k) * codes[k - 1]
                         for k in range(1, length - 1))
            n256 = int(length == 256)
            done = 1
        sel = sum(1 << i for i in chosen)
        expected.append(dict(reset=False, int_rst=int(cycle == length),
                             done=done, result=result, n256=n256, sel=sel,
                             cycle=cycle, length=length))
    return expected


# ------------------------------------------------------------------------------
# Stimulus and simulation
# ------------------------------------------------------------------------------
def make_stimulus(seed=7):
    rng = random.Random(seed)

    def conversion(mode):
        # mode toggles freely after cycle 1, where it is sampled
        lines = []
        for cycle in range(256 if mode else 64):
            if rng.random() < 0.5:
                cmp = (1 << rng.randint(0, 8)) - 1
            else:
                cmp = rng.randrange(256)
            line_mode = mode if cycle == 0 else rng.randrange(2)
            lines.append((1, line_mode, cmp))
        return lines

    # reset, two synchroniser edges, then conversions of both modes
    stimulus = [(0, 0, 0)] * 3 + [(1, 0, 0)] * 2
    for mode in (0, 1, 0, 0, 1):
        stimulus += conversion(mode)

    # asynchronous reset in the middle of a conversion, then one more
    stimulus += conversion(1)[:100]
    stimulus += [(0, 0, 0xFF)] * 2 + [(1, 1, 0)] * 2
    stimulus += conversion(0)
    return stimulus


def run_icarus(stimulus, folder):
    stimulus_file = folder / "stimulus.hex"
    log_file = folder / "seq.log"
    image = folder / "seq.vvp"
    stimulus_file.write_text("".join(
        f"{(rst_n << 9) | (mode << 8) | cmp:03x}\n"
        for rst_n, mode, cmp in stimulus))
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL),
                    str(TESTBENCH)], check=True, capture_output=True, text=True)
    subprocess.run(["vvp", "-n", str(image), f"+stimulus={stimulus_file}",
                    f"+lines={len(stimulus)}", f"+log={log_file}"],
                   check=True, capture_output=True, text=True)
    post, mid = {}, {}
    for line in log_file.read_text().splitlines():
        tag, index, unknown, int_rst, done, n256, sel, result = line.split()
        sample = dict(unknown=unknown == "1")
        if not sample["unknown"]:
            value = int(result, 16)
            sample.update(int_rst=int(int_rst), done=int(done), n256=int(n256),
                          sel=int(sel, 2),
                          result=value - (1 << 18) if value >> 17 else value)
        (post if tag == "post" else mid)[int(index)] = sample
    assert len(post) == len(stimulus) and len(mid) == len(stimulus)
    return post, mid


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    stimulus = make_stimulus()
    post, mid = run_icarus(stimulus, tmp_path_factory.mktemp("seq"))
    return stimulus, reference(stimulus), post, mid


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def test_reference_small_case():
    # N = 64 with every code +1: result = sum of (63 - k) for k = 1..62
    stimulus = [(0, 0, 0), (1, 0, 0), (1, 0, 0)] + [(1, 0, 0x1F)] * 64
    expected = reference(stimulus)
    done = [e for e in expected if e["done"]]
    assert len(done) == 1 and done[0]["result"] == 1953
    # first cycle: five elements, lowest indices on equal weights
    assert expected[3]["sel"] == 0x1F
    # second cycle: the five used carry weight 62, so the other three go first
    assert expected[4]["sel"] == 0xE0 | 0x03


def test_no_unknown_after_reset(run):
    stimulus, _, post, mid = run
    first_reset = next(i for i, line in enumerate(stimulus) if line[0] == 0)
    for index in range(first_reset, len(stimulus)):
        assert not post[index]["unknown"], f"unknown output after edge {index}"
        assert not mid[index]["unknown"], f"unknown output before edge {index + 1}"


def test_selection_and_int_rst(run):
    _, expected, post, _ = run
    checked = 0
    for index, want in enumerate(expected):
        got = post[index]
        assert got["int_rst"] == want["int_rst"], f"int_rst after edge {index}"
        if want["sel"] is not None:
            assert got["sel"] == want["sel"], (
                f"sel after edge {index}, cycle {want['cycle']} of {want['length']}")
            checked += 1
    assert checked == sum(not want["reset"] for want in expected) > 700


def test_results_and_done(run):
    _, expected, post, _ = run
    loads = 0
    for index, want in enumerate(expected):
        got = post[index]
        assert got["done"] == want["done"], f"done after edge {index}"
        assert got["result"] == want["result"], f"result after edge {index}"
        assert got["n256"] == want["n256"], f"result_n256 after edge {index}"
        loads += want["done"]
    assert loads == 6
    modes = {want["n256"] for want in expected if want["done"]}
    assert modes == {0, 1}


def test_one_done_per_conversion(run):
    _, expected, post, _ = run
    dones = {}
    complete = set()
    start = None
    for index, want in enumerate(expected):
        if want["reset"]:
            start = None
            continue
        if want["cycle"] == 1:
            start = index
            dones[start] = 0
        dones[start] += post[index]["done"]
        if want["cycle"] == want["length"]:
            complete.add(start)
    assert len(complete) == 6 and len(dones) == 7
    for start, count in dones.items():
        assert count == (1 if start in complete else 0), f"conversion from edge {start}"


def test_int_rst_window(run):
    _, expected, post, _ = run
    # int_rst falls exactly at the edge of cycle 1 and rises at that of cycle N
    for index in range(1, len(expected)):
        want = expected[index]
        if want["reset"]:
            continue
        if want["cycle"] == 1:
            assert post[index - 1]["int_rst"] == 1 and post[index]["int_rst"] == 0
        if want["cycle"] == want["length"]:
            assert post[index - 1]["int_rst"] == 0 and post[index]["int_rst"] == 1


def test_asynchronous_reset(run):
    stimulus, _, post, mid = run
    hits = 0
    for index in range(len(stimulus) - 1):
        if stimulus[index][0] == 1 and stimulus[index + 1][0] == 0:
            sample = mid[index]
            assert sample["int_rst"] == 1 and sample["done"] == 0
            assert sample["result"] == 0
            hits += 1
    assert hits >= 1


def test_missing_stimulus_fails(tmp_path):
    image = tmp_path / "seq.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL),
                    str(TESTBENCH)], check=True, capture_output=True)
    finished = subprocess.run(["vvp", "-n", str(image), "+lines=4",
                               f"+log={tmp_path / 'seq.log'}"],
                              capture_output=True, text=True)
    assert "ERROR" in finished.stdout
    assert not (tmp_path / "seq.log").exists()


# ------------------------------------------------------------------------------
# d_cosim library
# ------------------------------------------------------------------------------
def test_cosim_outputs_move(tmp_path):
    # make seq builds the library; a missing one must fail, not skip
    assert LIBRARY.is_file(), "build/seq/gincr_seq_wrap.so is missing (make seq)"
    deck = tmp_path / "seq_cosim.sp"
    deck.write_text(COSIM_DECK.read_text().replace("$ROOT", str(ROOT)))
    finished = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                              capture_output=True, text=True, timeout=120)
    assert finished.returncode == 0, finished.stderr[-2000:]
    values = {name: float(value) for name, value in re.findall(
        r"^(\w+)\s*=\s*([-+0-9.eE]+)", finished.stdout, re.MULTILINE)}
    # reset release: int_rst falls, rises again at cycle 64, done pulses
    assert values["int_rst_low_v"] < 0.1 and values["int_rst_high_v"] > 1.1
    assert values["done_max_v"] > 1.1
    assert values["sel0_min_v"] < 0.1 and values["sel0_max_v"] > 1.1
    assert values["sel7_max_v"] > 1.1
    # int_rst falls at the third edge after rst_n rises, 5 ns library delay
    assert 5.0 < values["clock_to_out_ns"] < 7.0
