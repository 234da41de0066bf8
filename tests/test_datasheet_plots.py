import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "doc" / "plots" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

PROCESS = {"tt": "tt", "ss_cold": "ss", "ff_hot": "ff"}


def trimmed(temp):
    return 0.2240 + 2e-5 * (temp - 27) - 2e-7 * (temp - 35) ** 2


def case(name, tmp_path, edit=None, folder="run"):
    text = (CASES / f"{name}.log").read_text()
    if edit:
        text = edit(text)
    log = tmp_path / folder / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    return log


def retitle(text, corner, vdd, temp):
    return re.sub(r"^Circuit: \* run at .*$", f"Circuit: * run at {PROCESS[corner]}, {vdd:g} v, {temp:g} c", text, flags=re.M)


# TRIMMED SWEEP
def test_trimmed_sweep_reads_known_log(tmp_path):
    sweep = plots.read_trimmed_sweep(case("tc_trim", tmp_path))
    assert sweep.run.corner == "tt" and sweep.run.vdd == 1.5 and sweep.run.sample == 0
    assert sweep.code == 48
    assert sweep.vref_code[0] == pytest.approx(0.2) and sweep.vref_code[32] == pytest.approx(0.2160 + 2e-6 * 32 * 31)
    assert sweep.temps == [5.0 * step for step in range(15)]
    assert sweep.vref[0] == pytest.approx(trimmed(0), abs=1e-9)
    assert sweep.vref[-1] == pytest.approx(trimmed(70), abs=1e-9)
    values = [trimmed(5 * step) for step in range(15)]
    expected = 1e6 * (trimmed(70) - trimmed(0)) / (sum(values) / 15 * 70)
    assert sweep.tc_ppm == pytest.approx(expected, rel=1e-4)
    assert sweep.tc_ppm == pytest.approx(89.26, abs=0.01)


def drop_sweep_line(text):
    lines = text.splitlines(keepends=True)
    last = max(index for index, line in enumerate(lines) if line.startswith("vref_at"))
    return "".join(lines[:last] + lines[last + 1:])


def swap_temperatures(text):
    return text.replace("TEMP = 5.000000", "TEMP = X").replace("TEMP = 10.000000", "TEMP = 5.000000").replace("TEMP = X", "TEMP = 10.000000")


@pytest.mark.parametrize("edit", [
    drop_sweep_line,
    swap_temperatures,
    lambda text: text.replace("tc_ppm = 89.2591", "tc_ppm = 178.518"),
    lambda text: text.replace("tc_ppm = 89.2591\n", ""),
    lambda text: text.replace("trim_code = 48\n", ""),
    lambda text: text.replace("trim_code = 48\n", "trim_code = 48\ntrim_code = 47\n"),
    lambda text: text.replace("2.246150e-01", "nan", 1),
    lambda text: re.sub(r"^Circuit: .*$", "", text, flags=re.M),
    lambda text: text.replace("run at tt,", "run at nokit,"),
], ids=["sweep line lost", "temperatures swapped", "tc doubled", "no tc", "no code", "code twice", "nan", "no title", "unknown process"])
def test_trimmed_sweep_garbled_fails(tmp_path, edit):
    with pytest.raises(plots.LogError):
        plots.read_trimmed_sweep(case("tc_trim", tmp_path, edit))


def test_trimmed_sweep_short_count_fails(tmp_path):
    edit = lambda text: text.replace("vref_at             =  2.000000e-01", "vref_lost           =  2.000000e-01")
    with pytest.raises(plots.LogError, match="63 code values"):
        plots.read_trimmed_sweep(case("tc_trim", tmp_path, edit))


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.LogError, match="missing"):
        plots.read_trimmed_sweep(tmp_path / "none" / "run.log")
    with pytest.raises(plots.LogError, match="no run logs"):
        plots.logs(tmp_path)


# CODE SWEEP
def test_code_sweep_reads_known_log(tmp_path):
    sweep = plots.read_code_sweep(case("trim_steps", tmp_path))
    assert sweep.run.corner == "ff_hot" and sweep.run.vdd == 1.8 and sweep.run.temp == 70
    assert len(sweep.vref_code) == 64
    assert sweep.vref_code[63] == pytest.approx(0.2315)
    assert sweep.vref_code[1] - sweep.vref_code[0] == pytest.approx(0.000624, abs=1e-9)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("vref_at             =  2.315000e-01", ""),
    lambda text: text.replace("vref_code32_mv = 217.984", "vref_code32_mv = 435.968"),
    lambda text: text.replace("step_max_pct = 0.312\n", ""),
], ids=["63 codes", "code 32 off", "no step"])
def test_code_sweep_garbled_fails(tmp_path, edit):
    with pytest.raises(plots.LogError):
        plots.read_code_sweep(case("trim_steps", tmp_path, edit))


# CURRENT
def test_current_reads_known_log(tmp_path):
    run = plots.read_current(case("supply_current", tmp_path))
    assert (run.corner, run.vdd, run.temp) == ("ss_cold", 1.4, 0)
    assert run.figures["core_current_na"] == pytest.approx(4.6618)
    assert run.figures["vref_mv"] == pytest.approx(212.21)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("core_current_na = 4.6618\n", ""),
    lambda text: text.replace("vref_mv = 212.21", "vref_mv = 212.21.5"),
], ids=["no current", "garbled vref"])
def test_current_garbled_fails(tmp_path, edit):
    with pytest.raises(plots.LogError):
        plots.read_current(case("supply_current", tmp_path, edit))


# WORST AND SPREAD
def sweep_with(tc, sample, corner="ss_cold", vdd=1.4):
    return plots.TrimmedSweep(plots.Run(Path("run.log"), corner, vdd, 27, sample), 32, [], [], [], tc)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_tc_in_either_order(order):
    sweeps = [sweep_with(150.0, 1), sweep_with(205.8, 2), sweep_with(165.2, 3)][::order]
    assert plots.worst_tc(sweeps).run.sample == 2


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_either_order(order):
    low, high, mean, sigma = plots.spread([221.0, 226.0, 224.0][::order])
    assert (low, high) == (221.0, 226.0)
    assert mean == pytest.approx(223.6667, abs=1e-4)
    assert sigma == pytest.approx(2.5166, abs=1e-4)


def test_spread_of_one_fails():
    with pytest.raises(plots.LogError):
        plots.spread([224.0])


@pytest.mark.parametrize("order", [1, -1])
def test_own_supply_is_chosen(order):
    sweeps = [sweep_with(100 + 10 * index, 0, corner, vdd) for index, (corner, vdd) in enumerate(
        (corner, vdd) for corner in ("tt", "ss_cold", "ff_hot") for vdd in (1.4, 1.5, 1.8))][::order]
    chosen = plots.at_own_supply(sweeps)
    assert {corner: sweep.run.vdd for corner, sweep in chosen.items()} == {"tt": 1.5, "ss_cold": 1.4, "ff_hot": 1.8}
    assert chosen["ss_cold"].tc_ppm == 130


# WHOLE SCRIPT
def runs_tree(root):
    """Every folder that the datasheet's make targets leave, from the three case logs."""
    tc_text = (CASES / "tc_trim.log").read_text()
    steps_text = (CASES / "trim_steps.log").read_text()
    current_text = (CASES / "supply_current.log").read_text()

    def put(path, text):
        path.mkdir(parents=True, exist_ok=True)
        (path / "run.log").write_text(text)

    for corner in ("tt", "ss_cold", "ff_hot"):
        for vdd in (1.4, 1.5, 1.8):
            put(root / f"tc/spec/tc_trim/{corner}_vdd_{vdd}", retitle(tc_text, corner, vdd, 27))
            if corner != "tt":
                for sample in (1, 2):
                    put(root / f"tc_mismatch/spec/tc_trim/{corner}_vdd_{vdd}_sample_{sample}", retitle(tc_text, corner, vdd, 27))
        put(root / f"steps/spec/trim_steps/{corner}", retitle(steps_text, corner, plots.CORNER_SUPPLY[corner], 27))
        for temp in (0, 27, 70):
            put(root / f"current_{corner}/spec/supply_current/{corner}_temp_{temp}", retitle(current_text, corner, plots.CORNER_SUPPLY[corner], temp))
        put(root / f"spread/spec/supply_current/{corner}", retitle(current_text, corner, 1.5, 27))
    put(root / "spread_mismatch/spec/supply_current/tt", retitle(current_text, "tt", 1.5, 27))
    for sample, vref in ((1, 221.0), (2, 226.0), (3, 224.0)):
        put(root / f"spread_mismatch/spec/supply_current/tt_sample_{sample}",
            retitle(current_text, "tt", 1.5, 27).replace("vref_mv = 212.21", f"vref_mv = {vref}"))


def test_script_writes_the_plots(tmp_path, capsys):
    runs_tree(tmp_path / "runs")
    assert plots.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "img")]) == 0
    for name in ("datasheet_trimmed_vref", "datasheet_vref_code", "datasheet_core_current"):
        png = tmp_path / "img" / f"{name}.png"
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    printed = capsys.readouterr().out
    assert "tt, 3 mismatch samples: 221.00 to 226.00 mV" in printed
    assert "ss_cold 1.4 V: 2 samples, tc_ppm 89.3 to 89.3" in printed


@pytest.mark.parametrize("lost", ["steps/spec/trim_steps/ff_hot", "current_ss_cold/spec/supply_current/ss_cold_temp_70",
                                  "tc/spec/tc_trim/tt_vdd_1.5"])
def test_script_fails_on_a_lost_run(tmp_path, lost):
    runs_tree(tmp_path / "runs")
    (tmp_path / "runs" / lost / "run.log").unlink()
    assert plots.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "img")]) == 1
    assert not (tmp_path / "img" / "datasheet_core_current.png").exists()


def test_script_fails_on_a_garbled_run(tmp_path):
    runs_tree(tmp_path / "runs")
    log = tmp_path / "runs" / "tc_mismatch/spec/tc_trim/ff_hot_vdd_1.8_sample_2/run.log"
    log.write_text(log.read_text().replace("trim_code = 48", "trim_code = forty-eight"))
    assert plots.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "img")]) == 1
