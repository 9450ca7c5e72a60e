"""The SAR search verilated for d_cosim, run in ngspice against a threshold comparator."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sar_cosim.spice"
LIBRARY = ROOT / "build" / "sar" / "alrmix_sar_cosim.so"
LSB = 4e-3
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$")
NAMES = ["reset_code", "reset_pre", "reset_cal", "reset_done", "final_code", "cycles",
         "cal_rise_cycles", "pre_fall_cycles", "done_end", "cal_end"] + [
             f"code_edge{edge}" for edge in range(1, 13)]


def parse_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"figures missing from the run: {missing}")
    return figures


def search_trace(offset):
    """Codes after each decision of a plain binary search on the deck's comparator."""
    code, trial, trace = 32, 32, []
    while trial:
        if offset + LSB * (code - 32) > 0:
            code -= trial
        trial >>= 1
        code |= trial
        trace.append(code)
    return trace


@pytest.fixture(scope="module")
def library():
    build = subprocess.run(["make", "-f", "rtl/sar.mk", "sar-cosim"], cwd=ROOT,
                           capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    assert LIBRARY.is_file()
    return LIBRARY


def run_deck(folder, library, **params):
    text = DECK.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"^\.param {name}=\S+", f".param {name}={value!r}", text,
                              flags=re.MULTILINE)
        assert count == 1, f"deck has no .param {name}"
    (folder / DECK.name).write_text(text)
    shutil.copy(library, folder / library.name)
    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return parse_figures(run.stdout, NAMES)


def expected_code(offset):
    return min(63, max(0, math.floor(32 - offset / LSB)))


@pytest.mark.parametrize("offset, code", [(-49e-3, 44), (37e-3, 22), (2.1e-3, 31),
                                          (-1.9e-3, 32)])
def test_search_finds_known_code(tmp_path, library, offset, code):
    assert expected_code(offset) == code
    figures = run_deck(tmp_path, library, offset=offset)
    assert figures["final_code"] == code
    assert figures["cycles"] <= 8  # six decisions by cycle 8, of 16 allowed
    assert figures["done_end"] == 1 and figures["cal_end"] == 0
    seen = [figures[f"code_edge{edge}"] for edge in range(1, 13)]
    assert seen == [32, 32] + search_trace(offset) + [code] * 4


@pytest.mark.parametrize("offset, code", [(1.0, 0), (-1.0, 63)])
def test_stuck_comparator_runs_to_an_end(tmp_path, library, offset, code):
    figures = run_deck(tmp_path, library, offset=offset)
    assert figures["final_code"] == code
    assert figures["cycles"] <= 8
    assert figures["done_end"] == 1 and figures["cal_end"] == 0


def test_reset_state_and_release(tmp_path, library):
    figures = run_deck(tmp_path, library, offset=-49e-3)
    assert figures["reset_code"] == 32
    assert figures["reset_pre"] == 1
    assert figures["reset_cal"] == 0
    assert figures["reset_done"] == 0
    assert figures["cal_rise_cycles"] == figures["pre_fall_cycles"] == 2


@pytest.mark.parametrize("release", [124.8e-9, 125.2e-9])
def test_release_beside_a_clock_edge(tmp_path, library, release):
    figures = run_deck(tmp_path, library, offset=37e-3, release=release)
    assert figures["final_code"] == 22
    assert figures["cycles"] <= 8
    assert figures["cal_rise_cycles"] == figures["pre_fall_cycles"]


def test_trace_reference_both_ends():
    assert search_trace(-1.0) == [48, 56, 60, 62, 63, 63]
    assert search_trace(1.0) == [16, 8, 4, 2, 1, 0]
    assert search_trace(-49e-3) == [48, 40, 44, 46, 45, 44]


def test_parser_rejects_a_missing_figure():
    with pytest.raises(ValueError):
        parse_figures("final_code = 44\ncycles = \n", ["final_code", "cycles"])
    with pytest.raises(ValueError):
        parse_figures("final_code = 4x4\n", ["final_code"])
