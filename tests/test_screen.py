"""Figures of the temperature screening, on tables and code sweeps with known answers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "screen"
sys.path.insert(0, str(ROOT / "benches" / "screen"))
import metrics  # noqa: E402
from core_netlist import Core, core_netlist  # noqa: E402
from metrics import ScreenError  # noqa: E402

TEMPS = list(range(0, 71, 5))


# SWEEP TABLES
def test_table_reads_scale_and_vectors():
    rows = metrics.read_table(CASES / "bow.txt", 3)
    assert len(rows) == 15
    assert rows[5][0] == 25
    assert rows[5][1] == pytest.approx(0.22)
    assert rows[0][2] == pytest.approx(-4.5e-8)
    assert rows[0][3] == pytest.approx(4.2e-9)


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "missing.txt"])
def test_table_bad_input_fails(name):
    with pytest.raises(ScreenError):
        metrics.read_table(CASES / name, 3)


# DROPS AND BOX TC
def test_drops_of_a_bow():
    values = [0.22 - 2e-6 * (t - 25) ** 2 for t in TEMPS]
    peak, cold, hot = metrics.drops(TEMPS, values)
    assert peak == 25
    assert cold == pytest.approx(2e-6 * 625)
    assert hot == pytest.approx(2e-6 * 45 ** 2)
    expected = 1e6 * (2e-6 * 2025) / (sum(values) / 15 * 70)
    assert metrics.box_tc(TEMPS, values) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_drops_follow_the_tilt(sign):
    values = [0.22 - 1e-6 * (t - 35) ** 2 + sign * 20e-6 * t for t in TEMPS]
    _, cold, hot = metrics.drops(TEMPS, values)
    assert (cold > hot) == (sign > 0)


def test_hot_drop_takes_the_dip_above_40():
    values = [0.22] * 15
    values[10] = 0.2185  # 50 C
    values[13] = 0.2192  # 65 C
    _, cold, hot = metrics.drops(TEMPS, values)
    assert cold == pytest.approx(0)
    assert hot == pytest.approx(1.5e-3)


@pytest.mark.parametrize("temps, values", [
    (TEMPS[:-1], [0.22] * 15),
    (list(reversed(TEMPS)), [0.22] * 15),
    (TEMPS, [0.22] * 14 + [float("nan")]),
    (TEMPS[:2], [0.22] * 2),
])
def test_bad_sweep_fails(temps, values):
    with pytest.raises(ScreenError):
        metrics.box_tc(temps, values)


# TRIM RULE, STEPS, RANGE
def ladder(step=0.5e-3, start=0.2):
    return [start + step * code for code in range(64)]


@pytest.mark.parametrize("target, code", [(0.2160, 31), (0.2161, 32), (0.199, 0), (0.3, 63)])
def test_fsm_code_is_highest_below_target(target, code):
    assert metrics.fsm_code(ladder(), target) == code


def test_fsm_code_short_sweep_fails():
    with pytest.raises(ScreenError):
        metrics.fsm_code(ladder()[:40], 0.21)


@pytest.mark.parametrize("odd", [5, 50])
def test_steps_find_largest_and_smallest(odd):
    values = ladder()
    values = values[:odd + 1] + [value + 2e-3 for value in values[odd + 1:]]
    small, small_code, large, large_code = metrics.steps(values)
    assert large_code == odd
    assert large == pytest.approx(100 * 2.5e-3 / values[odd])
    assert small_code == 62
    assert small == pytest.approx(100 * 0.5e-3 / values[62])


def test_range_margin_counts_steps_each_way():
    low, high = metrics.range_margin(ladder(), 0.2 + 0.5e-3 * 10)
    assert low == pytest.approx(10)
    assert high == pytest.approx(52)


def test_range_margin_falling_ladder_fails():
    with pytest.raises(ScreenError):
        metrics.range_margin(list(reversed(ladder())), 0.21)


# CANDIDATE NETLISTS
def test_default_core_matches_the_load_size():
    text = core_netlist(Core(), "* startup")
    assert text.count("sky130_fd_pr__nfet_01v8 L=20 W=0.5") == 2 * (34 + 63)
    assert text.count("XMP6_") == 8
    assert "XM8 VREF X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12" in text


def test_body_terminals_move():
    text = core_netlist(Core(top_body="SOURCE", bottom_body="VREF", stack=2), "")
    assert "XM7B0_0 X X MIDB_1 MIDB_1 " in text
    assert "XM7S3_0_1 MID3_1 X SEG3 VREF " in text


def test_unknown_key_or_body_fails():
    with pytest.raises(ValueError):
        Core.from_table({"m9_w": 3})
    with pytest.raises(ValueError):
        Core.from_table({"top_body": "VDDA"})


def test_m8_series_stack_chains_its_midpoints():
    text = core_netlist(Core(m8_w=24, m8_series=2), "")
    assert "XM8_0 VREF X M8MID1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=24" in text
    assert "XM8_1 M8MID1 X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=24" in text
    assert "XM8 " not in text
    with pytest.raises(ValueError):
        Core.from_table({"m8_series": 0})
