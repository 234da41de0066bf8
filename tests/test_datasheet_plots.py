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


def settled(temp):
    return 224.0 - 0.001 * (temp - 27) ** 2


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
    assert sweep.code == 45
    assert sweep.search_mv == pytest.approx(224.012, abs=1e-9)
    assert sweep.temps == [5.0 * step for step in range(15)]
    assert sweep.vref_mv == pytest.approx([settled(5 * step) for step in range(15)], abs=1e-9)
    assert (sweep.vref_mv[0], sweep.vref_mv[5], sweep.vref_mv[-1]) == pytest.approx((223.271, 223.996, 222.151), abs=1e-9)
    values = [settled(5 * step) for step in range(15)]
    expected = 1e6 * (settled(25) - settled(70)) / (sum(values) / 15 * 70)
    assert sweep.tc_ppm == pytest.approx(expected, rel=1e-5)
    assert sweep.tc_ppm == pytest.approx(117.945, abs=0.001)


def test_trimmed_sweep_allows_echo_rounding(tmp_path):
    sweep = plots.read_trimmed_sweep(case("tc_trim", tmp_path, lambda text: text.replace("tc_ppm = 117.945", "tc_ppm = 117.99")))
    assert sweep.tc_ppm == 117.99


def hold_block(temp):
    return re.compile(rf"Doing analysis at TEMP = {temp}\.000000.*?hold_ms_at_{temp} = \d+\n", re.S)


def drop_temperature(text):
    return hold_block(35).sub("", text)


def swap_blocks(text):
    first, second = hold_block(20).search(text).group(0), hold_block(25).search(text).group(0)
    return text.replace(first, "FIRST").replace(second, first).replace("FIRST", second)


def swap_labels(text):
    return text.replace("vref_mv_at_5 =", "SWAPPED").replace("vref_mv_at_10 =", "vref_mv_at_5 =").replace("SWAPPED", "vref_mv_at_10 =")


def search_not_done(text):
    head = text[:text.index("trim_code = 45\n")].replace("done = 1", "done = 0")
    return head + "DONE is low: the search did not finish\ntrim_code = 45\nno TC: DONE is low after the search\n"


@pytest.mark.parametrize("edit", [
    search_not_done,
    lambda text: text.replace("done = 1\n", "done = 0\n"),
    lambda text: text.replace("fail = 0\n", "fail = 1\n"),
    lambda text: text.replace("done = 1\n", ""),
    lambda text: text.replace("vref_mv = 224.012\n", ""),
    lambda text: text.replace("trim_code = 45\n", ""),
    lambda text: text.replace("trim_code = 45\n", "trim_code = 45\ntrim_code = 45\n"),
    lambda text: text.replace("trim_code = 45\n", "trim_code = 44\n"),
    lambda text: text.replace("trim_code = 45", "trim_code = forty-five"),
    drop_temperature,
    lambda text: text.replace("vref_mv_at_35 = 223.936\n", ""),
    lambda text: text.replace("vref_mv_at_35 = 223.936\n", "vref_mv_at_35 = 223.936\nvref_mv_at_35 = 223.936\n"),
    swap_blocks,
    swap_labels,
    lambda text: text.replace("TEMP = 40.000000", "TEMP = 45.000000"),
    lambda text: text.replace("vref_mv_at_35 = 223.936", "vref_mv_at_35 = 223.9.36"),
    lambda text: text.replace("vref_mv_at_35 = 223.936", "vref_mv_at_35 = nan"),
    lambda text: text.replace("vref_mv_at_35 = 223.936", "vref_mv_at_35 ="),
    lambda text: text.replace("tc_ppm = 117.945", "tc_ppm = 235.89"),
    lambda text: text.replace("tc_ppm = 117.945", "tc_ppm = 118.045"),
    lambda text: text.replace("vref_mv_at_70 = 222.151", "vref_mv_at_70 = 222.051"),
    lambda text: text.replace("tc_ppm = 117.945\n", ""),
    lambda text: re.sub(r"^Circuit: .*$", "", text, flags=re.M),
    lambda text: text.replace("run at tt,", "run at nokit,"),
], ids=["search not done", "done low", "fail high", "no done", "no search vref", "no code", "code twice", "code against search",
        "code garbled", "temperature lost", "value lost", "value twice", "holds swapped", "labels swapped", "hold at other temperature",
        "value garbled", "nan", "value empty", "tc doubled", "tc off", "extreme off", "no tc", "no title", "unknown process"])
def test_trimmed_sweep_garbled_fails(tmp_path, edit):
    with pytest.raises(plots.LogError):
        plots.read_trimmed_sweep(case("tc_trim", tmp_path, edit))


@pytest.mark.parametrize("edit, message", [
    (search_not_done, "done = 0 and fail = 0, so there is no TC"),
    (lambda text: text.replace("trim_code = 45\n", "trim_code = 45\ntrim_code = 45\n"), "2 trim_code lines"),
    (lambda text: text.replace("trim_code = 45\n", ""), "0 trim_code lines"),
    (drop_temperature, r"settled values at \[0\.0, 5\.0, 10\.0, 15\.0, 20\.0, 25\.0, 30\.0, 40\.0"),
    (lambda text: text.replace("vref_mv_at_35 = 223.936", "vref_mv_at_35 ="), "garbled line"),
    (lambda text: text.replace("tc_ppm = 117.945", "tc_ppm = 235.89"), "against 117.94"),
], ids=["search not done", "code twice", "no code", "temperature lost", "value empty", "tc doubled"])
def test_trimmed_sweep_failure_names_the_cause(tmp_path, edit, message):
    with pytest.raises(plots.LogError, match=message):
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
    return plots.TrimmedSweep(plots.Run(Path("run.log"), corner, vdd, 27, sample), 32, 224.0, [], [], tc)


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
                    searched = retitle(tc_text, corner, vdd, 27).replace("vref_mv = 224.012", f"vref_mv = {(223.7, 224.1)[sample % 2]}")
                    put(root / f"tc_mismatch/spec/tc_trim/{corner}_vdd_{vdd}_sample_{sample}", searched)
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
    assert "ss_cold 1.4 V: 2 samples, tc_ppm 117.9 to 117.9" in printed
    assert "ss_cold after the search at 27 C and 1.5 V, 2 samples: 223.70 to 224.10 mV" in printed
    assert "tt 1.5 V: code 45, tc_ppm 117.9, VREF 222.15 to 224.00 mV, 224.01 mV after the search" in printed


@pytest.mark.parametrize("lost", ["steps/spec/trim_steps/ff_hot", "current_ss_cold/spec/supply_current/ss_cold_temp_70",
                                  "tc/spec/tc_trim/tt_vdd_1.5"])
def test_script_fails_on_a_lost_run(tmp_path, lost):
    runs_tree(tmp_path / "runs")
    (tmp_path / "runs" / lost / "run.log").unlink()
    assert plots.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "img")]) == 1
    assert not (tmp_path / "img" / "datasheet_core_current.png").exists()


@pytest.mark.parametrize("old, new", [("trim_code = 45", "trim_code = forty-five"), ("done = 1", "done = 0")])
def test_script_fails_on_a_garbled_run(tmp_path, old, new):
    runs_tree(tmp_path / "runs")
    log = tmp_path / "runs" / "tc_mismatch/spec/tc_trim/ff_hot_vdd_1.8_sample_2/run.log"
    log.write_text(log.read_text().replace(old, new))
    assert plots.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "img")]) == 1
