"""Measurement code of the benches, run by ngspice on stand-in signals with known answers."""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")


def run_case(name, tmp_path, params=None, edit=None, every=False):
    """Runs a case deck with some .param values replaced; returns (figures, clean).

    figures holds the last value printed under each name, or every value in print order with every=True."""
    text = (CASES / f"{name}.sp").read_text()
    for key, value in (params or {}).items():
        text, count = re.subn(rf"^\.param {key} = .*$", f".param {key} = {value}", text, flags=re.M)
        assert count == 1, f"no .param {key} in {name}.sp"
    if edit:
        text = edit(text)
    deck = tmp_path / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if every:
                figures.setdefault(match.group(1), []).append(value)
            else:
                figures[match.group(1)] = value
    clean = result.returncode == 0 and "Error" not in output and "ERROR" not in output
    return figures, clean


# TRIM STEPS
@pytest.mark.parametrize("odd_code, odd_step, worst", [(40, "3m", "max"), (5, "3m", "max"), (20, "-3m", "min")])
def test_steps_find_the_odd_step(tmp_path, odd_code, odd_step, worst):
    figures, _ = run_case("steps", tmp_path, {"odd_code": odd_code, "odd_step": odd_step})
    bump = float(odd_step.replace("m", "e-3"))
    vref = [0.2 + 1e-3 * code + (bump if code > odd_code else 0) for code in range(64)]
    steps = [100 * (vref[code + 1] - vref[code]) / vref[code] for code in range(63)]
    expected = min(steps) if worst == "min" else max(steps)
    assert figures[f"step_{worst}_pct"] == pytest.approx(expected, rel=1e-4)
    assert figures[f"step_{worst}_lower_code"] == odd_code


def test_steps_positive_ends(tmp_path):
    figures, _ = run_case("steps", tmp_path)
    assert figures["step_min_pct"] == pytest.approx(100 * 1e-3 / 0.265, rel=1e-4)
    assert figures["step_min_lower_code"] == 62
    assert figures["vref_code0_mv"] == pytest.approx(200, rel=1e-6)


def test_steps_short_sweep_fails(tmp_path):
    figures, clean = run_case("steps", tmp_path, edit=lambda text: text.replace("dc vcode 0 63 1", "dc vcode 0 31 1"))
    assert not clean
    assert "step_max_pct" not in figures


# SEARCH
@pytest.mark.parametrize("target, code", [(0.2455, 45), (0.2325, 32), (0.2315, 31), (0.1999, 0), (0.27, 63)])
def test_sar_keeps_highest_code_below_target(tmp_path, target, code):
    figures, clean = run_case("sar", tmp_path, {"target_volts": target})
    assert clean
    assert figures["trim_code"] == code


def test_sar_short_sweep_fails(tmp_path):
    figures, clean = run_case("sar", tmp_path, edit=lambda text: text.replace("dc vcode 0 63 1", "dc vcode 0 40 1"))
    assert not clean
    assert "trim_code" not in figures


# BOX TC
def box_tc(slope, curve):
    values = [0.25 * (1 + slope * (t - 27) + curve * (t - 35) ** 2) for t in range(0, 71, 5)]
    return 1e6 * (max(values) - min(values)) / (sum(values) / len(values) * 70)


@pytest.mark.parametrize("slope, curve", [(100e-6, 0), (-100e-6, 0), (0, 1e-6), (-40e-6, 2e-6)])
def test_box_tc(tmp_path, slope, curve):
    figures, clean = run_case("box_tc", tmp_path, {"slope": slope, "curve": curve})
    assert clean
    assert figures["tc_ppm"] == pytest.approx(box_tc(slope, curve), rel=1e-3)


# LINE SENSITIVITY
@pytest.mark.parametrize("slope, expected", [("5m", 2.0), ("-5m", 2.0), ("10m", 4.0)])
def test_line_sensitivity(tmp_path, slope, expected):
    figures, clean = run_case("line", tmp_path, {"slope": slope})
    assert clean
    assert figures["ls_pct_per_v"] == pytest.approx(expected, rel=1e-3)


# SETTLING
@pytest.mark.parametrize("shape, t_zero, expected", [
    (0, "0", 1.0 * math.log(100)),  # RC, tau 1 ms
    (1, "0", 3.375),                # falls into the band from above last
    (2, "0", 3.5),                  # rises into the band from below last
    (1, "1m", 2.375),               # counted from a later start
])
def test_settle_takes_last_band_entry(tmp_path, shape, t_zero, expected):
    figures, _ = run_case("settle", tmp_path, {"shape": shape, "t_zero_param": t_zero})
    assert figures["settle_ms"] == pytest.approx(expected, rel=2e-3)
    assert figures["final_error_pct"] < 0.1
    assert figures["started_pct"] == pytest.approx(125, rel=1e-3)


def test_settle_not_reached_gives_no_time(tmp_path):
    figures, _ = run_case("settle", tmp_path, {"shape": 3})
    assert "settle_ms" not in figures
    assert figures["final_error_pct"] == pytest.approx(20, rel=1e-3)


def test_settle_without_final_value_fails(tmp_path):
    figures, clean = run_case("settle", tmp_path, edit=lambda text: text.replace("let vfinal = 0.25\n", ""))
    assert not clean
    assert "settle_ms" not in figures


# TRIM SEARCH RESULT
@pytest.mark.parametrize("second, fifth, expected", [("0.3m", "-0.7m", 0.7), ("-0.9m", "0.4m", 0.9)])
def test_trim_end_reads_code_error_and_kick(tmp_path, second, fifth, expected):
    figures, _ = run_case("trim_end", tmp_path, {"kick_second": second, "kick_fifth": fifth})
    assert figures["code"] == 45
    assert figures["done"] == 1 and figures["fail"] == 0
    assert figures["strobes"] == 6
    assert figures["vref_error_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["strobe_excursion_mv"] == pytest.approx(expected, rel=1e-2)


@pytest.mark.parametrize("params", [{"fail_level": 1.8}, {"done_level": 0}])
def test_trim_end_without_clean_finish_gives_no_error(tmp_path, params):
    figures, _ = run_case("trim_end", tmp_path, params)
    assert "vref_error_pct" not in figures


# COUNTING BUS
@pytest.mark.parametrize("hold", [45, 18])
def test_count_reads_every_code_and_holds_one(tmp_path, hold):
    figures, clean = run_case("count", tmp_path, {"hold": hold})
    assert clean
    assert figures["count_error_uv"] < 1
    assert figures["held_mv"] == pytest.approx(200 + hold, abs=1e-3)


def test_count_too_short_fails(tmp_path):
    figures, clean = run_case("count", tmp_path, edit=lambda text: text.replace("tran 1u 13.9m", "tran 1u 8m"))
    assert not clean
    assert "count_error_uv" not in figures


# CORE CURRENT
@pytest.mark.parametrize("late_na", [45, 90])
def test_core_current_reads_the_last_millisecond(tmp_path, late_na):
    figures, clean = run_case("core_current", tmp_path, {"late_na": late_na})
    assert clean
    assert figures["core_current_na"] == pytest.approx(late_na, rel=0.01)
    assert figures["vref_mv"] == pytest.approx(224.0, rel=1e-3)


def test_core_current_sign_follows_the_load(tmp_path):
    figures, clean = run_case("core_current", tmp_path, edit=lambda text: text.replace("Iload vdda 0", "Iload 0 vdda"))
    assert clean
    assert figures["core_current_na"] == pytest.approx(-45, rel=0.01)


def test_core_current_short_run_fails(tmp_path):
    figures, clean = run_case("core_current", tmp_path, edit=lambda text: text.replace("tran 2u 6m", "tran 2u 4m"))
    assert not clean or "core_current_na" not in figures


# HELD TEMPERATURE SWEEP
def held_sweep(slope=1e-3, tau_low=0.1e-3, tau_high=0.45e-3, split_c=47, hold_start=3e-3, hold_tries=4):
    """Level and hold at each temperature of the stand-in, from its exact step response."""
    window, tolerance = 0.2e-3, 20e-6
    points = []
    for celsius in range(0, 71, 5):
        final = 0.25 * (1 + slope * (celsius - 27))
        tau = tau_low if celsius < split_c else tau_high

        def mean(end):
            start = end - window
            return final * (1 - tau * (math.exp(-start / tau) - math.exp(-end / tau)) / window)

        hold = hold_start
        for tries in range(1, hold_tries + 1):
            drift = abs(mean(hold) - mean(hold / 2))
            assert not 0.5 < drift / tolerance < 2, "stand-in too close to the settling limit"
            if drift <= tolerance:
                break
            if tries < hold_tries:
                hold *= 2
        points.append((celsius, mean(hold), hold, drift <= tolerance))
    return points


@pytest.mark.parametrize("slope, tau_low, tau_high", [
    ("1m", "0.1m", "0.45m"),    # hot end slow
    ("-1m", "0.45m", "0.1m"),   # cold end slow
    ("0.5m", "0.2m", "0.1m"),   # one rerun at the cold end
])
def test_temp_hold_extends_until_settled(tmp_path, slope, tau_low, tau_high):
    figures, clean = run_case("temp_hold", tmp_path, {"slope": slope, "tau_low": tau_low, "tau_high": tau_high})
    assert clean
    to_si = lambda text: float(text.replace("m", "e-3"))
    points = held_sweep(slope=to_si(slope), tau_low=to_si(tau_low), tau_high=to_si(tau_high))
    for celsius, level, hold, _ in points:
        assert figures[f"vref_mv_at_{celsius}"] == pytest.approx(1000 * level, abs=2e-3)
        assert figures[f"hold_ms_at_{celsius}"] == pytest.approx(1000 * hold)
    assert figures["hold_longest_ms"] == pytest.approx(1000 * max(hold for _, _, hold, _ in points))
    levels = [level for _, level, _, _ in points]
    expected = 1e6 * (max(levels) - min(levels)) / (sum(levels) / len(levels) * 70)
    assert figures["tc_ppm"] == pytest.approx(expected, rel=1e-3)


def test_temp_hold_unsettled_point_gives_no_tc(tmp_path):
    assert not all(settled for *_, settled in held_sweep(hold_tries=2))
    figures, clean = run_case("temp_hold", tmp_path, {"hold_tries": 2})
    assert not clean
    assert "tc_ppm" not in figures


@pytest.mark.parametrize("params", [{"hold_tries": 0}, {"hold_start": "0.5m"}])
def test_temp_hold_garbled_settings_fail(tmp_path, params):
    figures, clean = run_case("temp_hold", tmp_path, params)
    assert not clean
    assert "tc_ppm" not in figures


def test_temp_hold_missing_setting_fails(tmp_path):
    figures, clean = run_case("temp_hold", tmp_path, edit=lambda text: text.replace(".csparam hold_start", "* "))
    assert not clean
    assert "tc_ppm" not in figures

# SUPPLY DIPS
@pytest.mark.parametrize("order", [0, 1])
def test_dips_time_each_return_and_find_the_shallowest_collapse(tmp_path, order):
    figures, _ = run_case("dips", tmp_path, {"order": order}, every=True)
    assert figures["return_ms"] == pytest.approx([0.3, 0.5], abs=2e-3)
    assert figures["started_pct"] == pytest.approx([125.0], rel=1e-3)
    assert figures["unreturned_dips"] == [1]
    assert figures["collapse_level_v"] == pytest.approx([0.5], abs=1e-3)
    assert figures["hold_current_pct"] == pytest.approx([80.0, 5.0, 5.0], rel=1e-2)


def test_dips_short_run_fails(tmp_path):
    figures, clean = run_case("dips", tmp_path, {"short": 1})
    assert not clean
    assert "return_ms" not in figures
    assert "unreturned_dips" not in figures


def test_dips_without_core_current_fails(tmp_path):
    figures, clean = run_case("dips", tmp_path, edit=lambda text: text.replace("let core_current = v(current)\n", ""))
    assert not clean
    assert "hold_current_pct" not in figures


def test_dips_take_a_hold_for_each_dip(tmp_path):
    # Dip 1 held 60 us: its rise starts 40 us earlier, so its return is 40 us longer.
    holds = lambda text: text.replace("let dip_hold = 100u\n", "compose dip_hold values 60u 100u 100u\n")
    figures, _ = run_case("dips", tmp_path, edit=holds, every=True)
    assert figures["return_ms"] == pytest.approx([0.34, 0.5], abs=2e-3)
    assert figures["hold_current_pct"] == pytest.approx([90.0, 5.0, 5.0], rel=1e-2)
    assert figures["collapse_level_v"] == pytest.approx([0.5], abs=1e-3)


def test_dips_hold_count_must_match_the_dips(tmp_path):
    holds = lambda text: text.replace("let dip_hold = 100u\n", "compose dip_hold values 100u 100u\n")
    figures, clean = run_case("dips", tmp_path, edit=holds)
    assert not clean
    assert "return_ms" not in figures


# SUPPLY REJECTION
@pytest.mark.parametrize("supply, vref, phase", [("10m", "20u", 40), ("20m", "20u", 220), ("10m", "5u", -75)])
def test_psrr_fits_the_ripple(tmp_path, supply, vref, phase):
    to_si = lambda text: float(text.replace("m", "e-3").replace("u", "e-6"))
    edit = lambda text: text.replace("set ripple_applied = 10m", f"set ripple_applied = {supply}")
    figures, clean = run_case("psrr", tmp_path, {"supply_ripple": supply, "vref_ripple": vref, "phase": phase}, edit=edit)
    assert clean
    assert figures["psrr_1khz_db"] == pytest.approx(20 * math.log10(to_si(supply) / to_si(vref)), abs=0.01)
    assert figures["vref_ripple_1khz_uv"] == pytest.approx(1e6 * to_si(vref), rel=1e-3)
    assert figures["vdda_ripple_1khz_mv"] == pytest.approx(1e3 * to_si(supply), rel=1e-3)


def test_psrr_ignores_drift(tmp_path):
    steady, _ = run_case("psrr", tmp_path, {"drift": 0})
    drifting, clean = run_case("psrr", tmp_path, {"drift": "2m"})
    assert clean
    assert drifting["psrr_1khz_db"] == pytest.approx(steady["psrr_1khz_db"], abs=0.01)


@pytest.mark.parametrize("params", [{"stop": "5m"}, {"supply_ripple": 0}, {"level": 0.1}, {"vref_ripple": 0}])
def test_psrr_bad_run_fails(tmp_path, params):
    figures, clean = run_case("psrr", tmp_path, params)
    assert not clean
    assert "psrr_1khz_db" not in figures


@pytest.mark.parametrize("line", ["set window_from = 2m", 'set band = "1khz"', "set ripple_freq = 1k"])
def test_psrr_missing_setting_fails(tmp_path, line):
    figures, clean = run_case("psrr", tmp_path, edit=lambda text: text.replace(line + "\n", ""))
    assert not clean
    assert not any(name.startswith("psrr_") for name in figures)


def test_psrr_window_of_part_periods_fails(tmp_path):
    edit = lambda text: text.replace("set window_periods = 4", "set window_periods = 3.5")
    figures, clean = run_case("psrr", tmp_path, edit=edit)
    assert not clean
    assert "psrr_1khz_db" not in figures


# OUTPUT NOISE
BOLTZMANN = 1.38064852e-23
CHARGE = 1.6021766208e-19


def diode_noise(current, corner, low, high):
    resistance = BOLTZMANN * 300.15 / (CHARGE * current)
    shot = 2 * CHARGE * current
    if high is None:
        return resistance * math.sqrt(shot * (1 + corner / low))
    return resistance * math.sqrt(shot * ((high - low) + corner * math.log(high / low)))


@pytest.mark.parametrize("current, corner", [(1e-6, 100), (1e-6, 0), (4e-6, 3000)])
def test_noise_integrates_shot_and_flicker(tmp_path, current, corner):
    figures, clean = run_case("noise", tmp_path, {"current": current, "flicker_corner": corner})
    assert clean
    assert figures["op_error_mv"] < 1e-3
    assert figures["noise_01_10hz_uv"] == pytest.approx(1e6 * diode_noise(current, corner, 0.1, 10), rel=1e-3)
    assert figures["noise_10hz_100khz_uv"] == pytest.approx(1e6 * diode_noise(current, corner, 10, 1e5), rel=1e-3)
    assert figures["noise_1khz_nv_rthz"] == pytest.approx(1e9 * diode_noise(current, corner, 1e3, None), rel=1e-3)


def test_noise_op_away_from_the_transient_fails(tmp_path):
    edit = lambda text: text.replace('set vref_settled = "$&vref_tail"', "set vref_settled = 0.5")
    figures, clean = run_case("noise", tmp_path, edit=edit)
    assert not clean
    assert "noise_10hz_100khz_uv" not in figures


def test_noise_without_settled_vref_fails(tmp_path):
    figures, clean = run_case("noise", tmp_path, edit=lambda text: text.replace('set vref_settled = "$&vref_tail"', ""))
    assert not clean
    assert "noise_01_10hz_uv" not in figures


def test_noise_negative_density_fails(tmp_path):
    # A negative resistance has a negative thermal density, as the kit gives a fully-on thick-oxide switch.
    # Behind a capacitor it leaves the .op alone and drives the density above 10 Hz below zero.
    branch = "Rdda vdda 0 1k\nRnegative vref blocked -1k\nCblocked blocked 0 1u"
    figures, clean = run_case("noise", tmp_path, edit=lambda text: text.replace("Rdda vdda 0 1k", branch))
    assert not clean
    assert not any(name.startswith("noise_") for name in figures)


# ENABLE STEPS
@pytest.mark.parametrize("rise, fall", [("0.8m", "-0.3m"), ("-0.2m", "0.6m")])
def test_enable_steps_read_each_edge(tmp_path, rise, fall):
    figures, _ = run_case("enable_steps", tmp_path, {"rise_spike": rise, "fall_spike": fall})
    rise_mv, fall_mv = abs(float(rise[:-1])), abs(float(fall[:-1]))
    assert figures["enable_rise_step_mv"] == pytest.approx(rise_mv, rel=2e-2)
    assert figures["enable_fall_step_mv"] == pytest.approx(fall_mv, rel=2e-2)
    assert figures["enable_step_mv"] == pytest.approx(max(rise_mv, fall_mv), rel=2e-2)


def test_enable_steps_follow_a_drift(tmp_path):
    # 0.2 mV/ms over the 5.4 ms window is 1.08 mV, which a band between two levels would hide or add.
    figures, _ = run_case("enable_steps", tmp_path, {"drift": "0.2", "rise_spike": "0.8m", "fall_spike": "-0.3m"})
    assert figures["enable_rise_step_mv"] == pytest.approx(0.8, rel=2e-2)
    assert figures["enable_fall_step_mv"] == pytest.approx(0.3, rel=2e-2)


def test_enable_steps_drift_alone_is_no_step(tmp_path):
    figures, _ = run_case("enable_steps", tmp_path, {"drift": "-0.2", "rise_spike": "0", "fall_spike": "0"})
    assert figures["enable_rise_step_mv"] == pytest.approx(0, abs=5e-3)
    assert figures["enable_fall_step_mv"] == pytest.approx(0, abs=5e-3)


def test_enable_steps_short_run_gives_no_step(tmp_path):
    figures, _ = run_case("enable_steps", tmp_path, {"stop": "17.5m"})
    assert "enable_rise_step_mv" in figures
    assert "enable_fall_step_mv" not in figures
    assert "enable_step_mv" not in figures


def test_enable_steps_without_cmp_en_fails(tmp_path):
    figures, clean = run_case("enable_steps", tmp_path, edit=lambda text: text.replace("save vref cmp_en vddd", "save vref vddd"))
    assert not clean
    assert "enable_step_mv" not in figures


# VREF AFTER DONE
@pytest.mark.parametrize("tau", ["0.1m", "0.2m"])
def test_after_done_reads_the_tail_at_half_a_millisecond(tmp_path, tau):
    figures, _ = run_case("after_done", tmp_path, {"tau": tau})
    seconds = float(tau[:-1]) * 1e-3
    expected = 100 * 1e-3 * math.exp(-0.5e-3 / seconds) / 0.25
    assert figures["vref_after_done_pct"] == pytest.approx(expected, rel=3e-2)


@pytest.mark.parametrize("bump", ["0.2m", "-0.2m"])
def test_after_done_sees_a_later_bump_of_either_sign(tmp_path, bump):
    figures, _ = run_case("after_done", tmp_path, {"tau": "0.02m", "bump": bump})
    assert figures["vref_after_done_pct"] == pytest.approx(100 * 0.2e-3 / 0.25, rel=3e-2)


def test_after_done_short_run_gives_no_figure(tmp_path):
    figures, _ = run_case("after_done", tmp_path, {"stop": "19m"})
    assert "vref_after_done_pct" not in figures


def test_after_done_without_done_fails(tmp_path):
    figures, clean = run_case("after_done", tmp_path, edit=lambda text: text.replace("save vref done vddd", "save vref vddd"))
    assert not clean
    assert "vref_after_done_pct" not in figures
