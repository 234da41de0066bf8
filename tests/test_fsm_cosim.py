import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "cosim" / "ibaref_trim_cosim.so"
DECK = ROOT / "tests" / "cases" / "fsm_cosim_smoke.sp"
TARGET_LINE = re.compile(r"(?m)^\.param target_code = \S+$")
VALUE_LINE = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)\s*$")
CODE_COLUMNS = ["v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]
HALF = 0.9

# target, trial codes in strobe order, final code, fail, done time (ms)
# The target lies half a step above VREF(target), so target -1 is below VREF(0)
# and target 63 above VREF(63).
CASES = [
    (45, [32, 48, 40, 44, 46, 45], 45, 0, 14.5),
    (32, [32, 48, 40, 36, 34, 33], 32, 0, 14.5),
    (31, [32, 16, 24, 28, 30, 31], 31, 0, 14.5),
    (62, [32, 48, 56, 60, 62, 63], 62, 0, 14.5),
    (63, [32, 48, 56, 60, 62, 63], 63, 1, 14.5),
    (0, [32, 16, 8, 4, 2, 1, 0], 0, 0, 14.5),
    (-1, [32, 16, 8, 4, 2, 1, 0], 0, 1, 14.5),
]


def run_search(target, folder):
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing; run make cosim first")

    text, count = TARGET_LINE.subn(f".param target_code = {target}", DECK.read_text())
    assert count == 1, "the deck has no single target_code line"
    text = text.replace("$ROOT", str(ROOT))
    (folder / "deck.sp").write_text(text)

    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"(?m)^\s*Error|failed to load|Cannot open", log), log

    values = {name: float(value) for name, value in VALUE_LINE.findall(done.stdout)}
    with open(folder / "fsm_cosim_smoke.txt") as table:
        names = table.readline().split()
    waves = np.loadtxt(folder / "fsm_cosim_smoke.txt", skiprows=1)
    return values, {name: waves[:, index] for index, name in enumerate(names)}


def code_at(waves, index):
    return sum(int(waves[name][index] > HALF) << (5 - bit) for bit, name in enumerate(CODE_COLUMNS))


@pytest.mark.parametrize("target, trials, code, fail, done_ms", CASES)
def test_search(target, trials, code, fail, done_ms, tmp_path):
    values, waves = run_search(target, tmp_path)

    # PRINTED RESULT
    assert values["code"] == code
    assert values["fail"] == fail
    assert values["done"] == 1
    assert values["cmp_en"] == 0
    assert values["done_time"] * 1e3 == pytest.approx(done_ms, abs=0.01)

    # STROBES
    strobe = waves["v(cmp_clk)"] > HALF
    rises = np.flatnonzero(strobe[1:] & ~strobe[:-1]) + 1
    assert [code_at(waves, index) for index in rises] == trials
    clock_low = waves["v(clk)"] < HALF
    assert clock_low[rises].all(), "cmp_clk rose while clk was high"
    assert not strobe[waves["time"] > done_ms * 1e-3 + 1e-6].any()

    # FINAL CODE A CYCLE BEFORE DONE
    # The comparator stays on for the cycle in which the core steps to the final code.
    before = np.flatnonzero((waves["time"] > (done_ms - 0.9) * 1e-3) & (waves["time"] < (done_ms - 0.1) * 1e-3))
    assert {code_at(waves, index) for index in before} == {code}
    assert (waves["v(cmp_en)"][before] > HALF).all()

    # HELD STATE AFTER DONE
    after = np.flatnonzero(waves["time"] > done_ms * 1e-3 + 1e-6)
    assert {code_at(waves, index) for index in after} == {code}
    assert (waves["v(cmp_en)"][after] < HALF).all()
    inverted = (waves["v(trim5_n)"][after] > HALF) != (waves["v(trim5)"][after] > HALF)
    assert inverted.all()
