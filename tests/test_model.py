"""The model's fit, its comparison with the transistors, and the SystemVerilog model itself."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "benches" / "model"))

import check  # noqa: E402
import fit  # noqa: E402
from fit import FitError  # noqa: E402

PARAMS = {"v0": 0.224, "a1": -41e-6, "a2": -3.2e-6, "a3": 69e-12, "a4": -36e-12, "n0": 1.28, "n1": 0.004, "b": 30.0,
          "s": 0.0019}


def fit_set(params, supply=1.5):
    points = []
    for temp in fit.FIT_TEMPS:
        for code in (32, 0, 63):
            points.append((temp, code, supply, fit.model_vref(params, temp, code, supply)))
    for volts in fit.SUPPLY_ENDS:
        points.append((fit.SUPPLY_TEMP, 32, volts, fit.model_vref(params, fit.SUPPLY_TEMP, 32, volts)))
    for temp in fit.SWEEP_TEMPS:
        points.append((temp, 32, supply, fit.model_vref(params, temp, 32, supply)))
    return points


# FIT OF THE LEVEL
@pytest.mark.parametrize("supply", [1.4, 1.5, 1.8])
def test_fit_recovers_known_parameters(supply):
    found, worst = fit.fit_level(fit_set(PARAMS, supply))
    for name, value in PARAMS.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name
    assert worst < 1e-9


def test_fit_keeps_the_sign_of_the_supply_term():
    params = dict(PARAMS, s=-0.0019, a1=-36e-6)
    found, _ = fit.fit_level(fit_set(params))
    assert found["s"] == pytest.approx(-0.0019, rel=1e-6)
    assert found["a1"] == pytest.approx(-36e-6, rel=1e-6)


def test_fit_sees_a_doubled_trim_term():
    params = dict(PARAMS, n0=2 * PARAMS["n0"], n1=2 * PARAMS["n1"])
    found, _ = fit.fit_level(fit_set(params))
    assert found["n0"] == pytest.approx(2 * PARAMS["n0"], rel=1e-6)
    assert found["b"] == pytest.approx(PARAMS["b"], rel=1e-6)


def test_trim_term_uses_kelvin():
    assert fit.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)
    params = dict(PARAMS, a1=0, a2=0, n1=0, s=0)
    span = {temp: fit.model_vref(params, temp, 0, 1.5) - fit.model_vref(params, temp, 32, 1.5) for temp in (0, 27, 70)}
    assert span[0] / span[27] == pytest.approx(273.15 / 300.15, rel=1e-12)
    assert span[70] / span[27] == pytest.approx(343.15 / 300.15, rel=1e-12)


def test_fit_follows_the_quartic_terms():
    params = dict(PARAMS, a3=-2 * PARAMS["a3"], a4=2 * PARAMS["a4"])
    found, _ = fit.fit_level(fit_set(params))
    assert found["a3"] == pytest.approx(-2 * PARAMS["a3"], rel=1e-6)
    assert found["a4"] == pytest.approx(2 * PARAMS["a4"], rel=1e-6)
    curve = {temp: fit.model_vref(params, temp, 32, 1.5) - fit.model_vref(dict(params, a3=0, a4=0), temp, 32, 1.5)
             for temp in (0, 70)}
    assert curve[0] == pytest.approx(-2 * 69e-12 * (-27) ** 3 + 2 * -36e-12 * 27 ** 4, rel=1e-9)
    assert curve[70] == pytest.approx(-2 * 69e-12 * 43 ** 3 + 2 * -36e-12 * 43 ** 4, rel=1e-9)


def test_fit_needs_the_sweep():
    points = [point for point in fit_set(PARAMS) if point[0] in fit.FIT_TEMPS]
    with pytest.raises(FitError, match="fewer than the 6 level terms"):
        fit.fit_level(points)
    one_more = points + [point for point in fit_set(PARAMS) if point[0] == fit.SWEEP_TEMPS[0]]
    with pytest.raises(FitError, match="undetermined"):
        fit.fit_level(one_more)


def test_fit_level_ignores_the_trim_misfit():
    points = fit_set(PARAMS)
    bent = [(temp, code, vdda, vref + (0.2e-3 if code == 0 else 0)) for temp, code, vdda, vref in points]
    found, worst = fit.fit_level(bent)
    for name in ("v0", "a1", "a2", "a3", "a4", "s"):
        assert found[name] == pytest.approx(PARAMS[name], rel=1e-6, abs=1e-15), name
    assert 0.01e-3 < worst < 0.2e-3


def test_fit_steps_from_the_mean_of_repeated_code_32_runs():
    points, shift = [], -0.1e-3
    for temp, code, vdda, vref in fit_set(PARAMS, 1.4):
        if code == 32 and temp == fit.SUPPLY_TEMP and vdda == 1.4:
            vref, shift = vref + shift, -shift
        points.append((temp, code, vdda, vref))
    repeated = [point for point in points if point[:3] == (fit.SUPPLY_TEMP, 32, 1.4)]
    assert [round((vref - fit.model_vref(PARAMS, 27, 32, 1.4)) * 1e3, 6) for *_, vref in repeated] == [-0.1, 0.1]
    found, _ = fit.fit_level(points)
    for name in ("n0", "n1", "b"):
        assert found[name] == pytest.approx(PARAMS[name], rel=1e-6), name


def test_fit_needs_code_32_beside_each_code():
    points = [point for point in fit_set(PARAMS) if not (point[0] == 70 and point[1] == 32)]
    points += [(70.0, 32, 1.6, fit.model_vref(PARAMS, 70.0, 32, 1.6))]
    with pytest.raises(FitError, match="code 0 at 70 C and 1.5 V has no code-32 value"):
        fit.fit_level(points)


def test_fit_needs_every_temperature():
    points = [point for point in fit_set(PARAMS) if point[0] == 27]
    with pytest.raises(FitError, match="undetermined|fewer"):
        fit.fit_level(points)


def test_fit_needs_enough_points():
    with pytest.raises(FitError, match="fewer"):
        fit.fit_level(fit_set(PARAMS)[:6])


# MEASUREMENT
def ramp(stop=1e-3, step=1e-6):
    time = np.arange(0, stop + step / 2, step)
    return time


def test_crossing_finds_both_edges():
    time = ramp()
    signal = np.where(time < 0.5e-3, time * 2000, 2 - time * 2000)
    assert fit.crossing(time, signal, 0.6, 0, 1e-3) == pytest.approx(0.3e-3, abs=1e-12)
    assert fit.crossing(time, signal, 0.6, 0, 1e-3, rising=False) == pytest.approx(0.7e-3, abs=1e-12)
    assert fit.crossing(time, signal, 1.5, 0, 1e-3) is None


@pytest.mark.parametrize("sign", [1, -1])
def test_band_entry_from_either_side(sign):
    time = ramp(2e-3)
    tau, center = 100e-6, 0.2
    signal = center * (1 - sign * np.exp(-time / tau))
    expected = tau * math.log(100)
    assert fit.first_entry(time, signal, center, 0, 2e-3) == pytest.approx(expected, abs=0.5e-6)
    assert fit.last_entry(time, signal, center, 0, 2e-3) == pytest.approx(expected, abs=0.5e-6)


def test_last_entry_after_an_overshoot():
    time = ramp(2e-3)
    center = 0.2
    signal = np.interp(time, [0, 0.2e-3, 0.4e-3, 0.6e-3, 2e-3], [0, 0.2, 0.22, 0.2, 0.2])
    first = fit.first_entry(time, signal, center, 0, 2e-3)
    last = fit.last_entry(time, signal, center, 0, 2e-3)
    assert first == pytest.approx(0.198e-3, abs=1e-9)
    assert last == pytest.approx(0.58e-3, abs=1e-9)
    assert fit.first_exit(time, signal, center, first, 2e-3) == pytest.approx(0.22e-3, abs=1e-9)
    assert fit.first_exit(time, signal, center, 0, 2e-3) == 0


def test_last_entry_fails_outside_the_band():
    time = ramp()
    assert fit.last_entry(time, time * 100, 0.05, 0, 1e-3) is None


def test_settled_value_and_drift():
    time = ramp(10e-3, 5e-6)
    steady = 0.2 + 1e-3 * np.exp(-time / 0.2e-3)
    assert fit.settled_value(time, steady, 6e-3, "steady") == pytest.approx(0.2, abs=1e-9)
    creeping = 0.2 + 50e-6 * time / 1e-3
    with pytest.raises(FitError, match="still moves"):
        fit.settled_value(time, creeping, 6e-3, "creeping")


def test_mean_of_a_line():
    time = ramp()
    assert fit.mean(time, 3 * time, 0.2e-3, 0.6e-3) == pytest.approx(1.2e-3, rel=1e-9)
    with pytest.raises(FitError):
        fit.mean(time, time, 0.5e-3, 2e-3)


# FILES AND LOGS
def test_waveform_reads_a_good_file():
    wave = fit.read_waveform(CASES / "waveform_good.data", 10e-6)
    assert len(wave.time) == 11
    assert wave.vdda[-1] == 1.5
    assert wave.vref[5] == pytest.approx(5e-3)


@pytest.mark.parametrize("name, stop", [("waveform_garbled", 10e-6), ("waveform_short", 10e-6),
                                        ("waveform_columns", 10e-6), ("waveform_missing", 10e-6),
                                        ("waveform_good", 20e-6)])
def test_waveform_rejects_bad_files(name, stop):
    with pytest.raises(FitError):
        fit.read_waveform(CASES / f"{name}.data", stop)


def test_log_checks():
    run = fit.Run("static_t0", 0.0, [], [], 1e-3)
    fit.check_log((CASES / "ngspice_clean.log").read_text(), run, 0)
    with pytest.raises(FitError, match="no such vector"):
        fit.check_log((CASES / "ngspice_error.log").read_text(), fit.Run("static_t27", 27.0, [], [], 1e-3), 0)
    with pytest.raises(FitError, match="did not run at 0 C"):
        fit.check_log((CASES / "ngspice_wrong_temp.log").read_text(), run, 0)
    with pytest.raises(FitError, match="code 1"):
        fit.check_log((CASES / "ngspice_clean.log").read_text(), run, 1)


def test_parameter_file_round_trip(tmp_path):
    params = dict(PARAMS, v_start=1.1, v_release=1.0, t_delay=5e-4)
    fit.write_params(tmp_path / "params.txt", "ss", params)
    assert fit.read_params(tmp_path / "params.txt", "ss") == pytest.approx(params, rel=1e-11)
    with pytest.raises(FitError, match="no"):
        fit.read_params(tmp_path / "params.txt", "tt")
    with pytest.raises(FitError):
        fit.read_params(CASES / "params_garbled.txt", "tt")
    with pytest.raises(FitError, match="t_delay"):
        fit.write_params(tmp_path / "bad.txt", "tt", PARAMS)


def test_environment_needs_every_setting(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header), "SIGNOFF_DIR": str(tmp_path),
                "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.4", "SIGNOFF_TEMP": "0",
                "SIGNOFF_VDDD": "1.6"}
    corner = fit.environment(settings)
    assert (corner.process, corner.vdd, corner.temp, corner.vddd) == ("ss", 1.4, 0.0, 1.6)
    with pytest.raises(FitError, match="SIGNOFF_TEMP"):
        fit.environment({key: value for key, value in settings.items() if key != "SIGNOFF_TEMP"})
    with pytest.raises(FitError, match="nokit"):
        fit.environment(dict(settings, SIGNOFF_PROCESS="nokit"))
    with pytest.raises(FitError, match="not a number"):
        fit.environment(dict(settings, SIGNOFF_VDD="high"))


def test_trim_bus_levels():
    codes = [(32, 1e-3), (0, 2e-3), (63, 3e-3)]
    assert fit.bit_points(codes, 5, 1.8, 3e-3) == [(0.0, 0.0), (1e-3, 0.0), (1e-3 + fit.EDGE, 1.8),
                                                   (2e-3, 1.8), (2e-3 + fit.EDGE, 0.0), (3e-3, 0.0)]
    assert fit.bit_points(codes, 0, 1.8, 3e-3) == [(0.0, 0.0), (2e-3, 0.0), (2e-3 + fit.EDGE, 1.8), (3e-3, 1.8)]


# WHOLE FIT ON STAND-IN WAVEFORMS
# The core starts when VDDA rises through ON_LEVEL, stops when it falls through OFF_LEVEL, and VREF
# follows its level with time constant TAU, so the levels and delays have closed forms.
ON_LEVEL, OFF_LEVEL, TAU = 1.0, 0.9, 200e-6
STEP = 1e-6


def stand_in(run, params, supply_level):
    time = np.arange(0, run.stop + STEP / 2, STEP)
    vdda = np.interp(time, *zip(*run.supply))
    ends = [end for _, end in run.codes]
    codes = [code for code, _ in run.codes]
    vref = np.zeros_like(time)
    on = False
    for k in range(1, len(time)):
        if not on and vdda[k] >= ON_LEVEL and vdda[k - 1] < ON_LEVEL:
            on = True
        elif on and vdda[k] < OFF_LEVEL:
            on = False
        code = codes[min(np.searchsorted(ends, time[k], side="right"), len(codes) - 1)]
        target = fit.model_vref(params, run.temp, code, supply_level) if on else 0.0
        vref[k] = target + (vref[k - 1] - target) * math.exp(-STEP / TAU)
    return fit.Waveform(time, vref, vdda)


@pytest.fixture(scope="module")
def stand_in_fit():
    params = dict(PARAMS, s=0.0)
    corner = fit.Corner("tt", "tt", 1.5, 27.0, 1.8, Path("h"), Path("n"), Path("."))
    waves = {run.name: stand_in(run, params, corner.vdd if run.name.startswith(("static", "slow")) else run.supply[-1][1])
             for run in fit.fit_runs(corner)}
    return params, fit.fit(corner, waves, nominal=0.22419)


def test_stand_in_fit_level(stand_in_fit):
    params, result = stand_in_fit
    for name in ("v0", "a1", "a2", "a3", "a4", "n0", "n1", "b"):
        assert result["params"][name] == pytest.approx(params[name], rel=1e-4), name
    assert abs(result["params"]["s"]) < 1e-6


def test_stand_in_fit_start_release_and_delay(stand_in_fit):
    _, result = stand_in_fit
    found = result["params"]
    settle = TAU * math.log(100)
    rise = 1.5 * (ON_LEVEL / 1.5 * fit.SLOW_RAMP + settle) / fit.SLOW_RAMP
    top = fit.SLOW_RAMP + fit.SLOW_HOLD
    leave = top + (1.5 - OFF_LEVEL) / 1.5 * fit.SLOW_RAMP + TAU * math.log(1 / 0.99)
    fall = 1.5 * (1 - (leave - top) / fit.SLOW_RAMP)
    assert found["v_start"] == pytest.approx(rise, abs=2e-4)
    assert found["v_release"] == pytest.approx(fall, abs=2e-4)
    ramp_delay = ON_LEVEL / 1.5 * fit.RAMP + settle - rise / 1.5 * fit.RAMP
    slow_delay = ON_LEVEL / 1.5 * fit.SLOW_RAMP + settle - rise / 1.5 * fit.SLOW_RAMP
    assert max(ramp_delay, slow_delay) == pytest.approx(found["t_delay"], abs=3e-6)


# COMPARISON
@pytest.mark.parametrize("code", [0, 17, 63])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_error_in_both_orders(code, sign):
    transistors = [0.2 + 1e-3 * k for k in range(64)]
    model = [value + 0.1e-3 * (-1) ** k for k, value in enumerate(transistors)]
    model[code] = transistors[code] + sign * 0.7e-3
    error, where = check.worst_error(model, transistors)
    assert error == pytest.approx(0.7, rel=1e-9)
    assert where == code
    error, where = check.worst_error(transistors, model)
    assert (error, where) == (pytest.approx(0.7, rel=1e-9), code)


@pytest.mark.parametrize("order", [1, -1])
def test_temperature_error_picks_the_worst(order):
    core = {temp: 0.22 + 1e-5 * temp for temp in check.CHECK_TEMPS}
    offsets = [0.1e-3, -0.3e-3, 0.2e-3, -0.05e-3, 0.25e-3, 0.0, -0.15e-3][::order]
    model = {temp: core[temp] + offset for temp, offset in zip(check.CHECK_TEMPS, offsets)}
    worst = check.CHECK_TEMPS[1] if order == 1 else check.CHECK_TEMPS[-2]
    assert check.temperature_error(model, core) == (pytest.approx(0.3, rel=1e-9), worst)
    assert check.temperature_error(core, model) == (pytest.approx(0.3, rel=1e-9), worst)


def test_temperature_error_needs_every_temperature():
    core = {temp: 0.22 for temp in check.CHECK_TEMPS}
    short = {temp: 0.22 for temp in check.CHECK_TEMPS[:-1]}
    with pytest.raises(FitError, match="same temperatures"):
        check.temperature_error(short, core)
    with pytest.raises(FitError, match="same temperatures"):
        check.temperature_error(core, short)
    with pytest.raises(FitError, match="same temperatures"):
        check.temperature_error({}, {})
    with pytest.raises(FitError, match="not finite"):
        check.temperature_error({**core, check.CHECK_TEMPS[0]: float("nan")}, core)


def test_check_temperatures_lie_between_the_fit_points():
    fitted = set(fit.FIT_TEMPS) | set(fit.SWEEP_TEMPS)
    assert fitted.isdisjoint(check.CHECK_TEMPS)
    assert min(fitted) == 0 and max(fitted) == 70
    assert all(any(abs(temp - point) == 5 for point in fitted) for temp in check.CHECK_TEMPS)


def test_sweep_values_read_each_run():
    time = ramp(fit.START, 5e-6)
    waves = {fit.sweep_name(temp): fit.Waveform(time, np.full_like(time, 0.2 + 1e-4 * temp), np.full_like(time, 1.5))
             for temp in check.CHECK_TEMPS}
    values = check.sweep_values(waves, check.CHECK_TEMPS)
    assert values[65.0] == pytest.approx(0.2065, abs=1e-12)
    del waves[fit.sweep_name(35.0)]
    with pytest.raises(FitError, match="sweep_t35"):
        check.sweep_values(waves, check.CHECK_TEMPS)


def test_worst_error_needs_every_code():
    values = [0.2] * 64
    with pytest.raises(FitError):
        check.worst_error(values[:63], values)
    with pytest.raises(FitError):
        check.worst_error(values[:63] + [float("nan")], values)


def test_ready_early_counts_time_outside_the_band():
    time = np.arange(0, 1e-3 + 0.5e-6, 1e-6)
    vref = np.where(time < 0.3e-3, 0.1, 0.2)
    wave = fit.Waveform(time, vref, np.full_like(time, 1.5))
    assert check.ready_early(wave, [(0, 0), (0.3e-3, 1)], 0.2, [(0, 1e-3)]) == 0
    assert check.ready_early(wave, [(0, 0), (0.2e-3, 1)], 0.2, [(0, 1e-3)]) == pytest.approx(0.1e-3, abs=1e-9)
    assert check.ready_early(wave, [(0, 0), (0.2e-3, 1)], 0.2, [(0.25e-3, 1e-3)]) == pytest.approx(0.05e-3, abs=1e-9)


def test_model_output_parsing():
    good = "".join(f"vref {code} {0.2 + code * 1e-3:.12e}\n" for code in range(64))
    assert check.parse_sweep(good)[63] == pytest.approx(0.263)
    with pytest.raises(FitError, match="63 of the 64"):
        check.parse_sweep(good.replace("vref 5 ", "vref x "))
    with pytest.raises(FitError):
        check.parse_ready("ready 0.0 0\n")
    assert check.parse_ready("ready 0.0 0\nready 1e-3 1\nplayback_end 2e-3\n") == [(0.0, 0), (1e-3, 1)]


# SYSTEMVERILOG MODEL
@pytest.fixture(scope="module")
def model_vvp(tmp_path_factory):
    return check.build_model(tmp_path_factory.mktemp("model"))


def run_vvp(vvp, *arguments):
    done = subprocess.run(["vvp", "-n", str(vvp), *arguments], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def sweep(vvp, params, corner, temp, vdda):
    code, output = run_vvp(vvp, f"+ibaref_params={params}", f"+corner={corner}", f"+temp_c={temp}", f"+vdda={vdda}")
    assert code == 0, output
    return check.parse_sweep(output), float(re.search(r"^ready_at (\S+)", output, re.M).group(1))


@pytest.mark.parametrize("temp", [0, 27, 45, 70])
@pytest.mark.parametrize("vdda", [1.4, 1.8])
def test_model_follows_its_equation(model_vvp, temp, vdda):
    params = fit.read_params(CASES / "params_tt.txt", "tt")
    values, ready_at = sweep(model_vvp, CASES / "params_tt.txt", 0, temp, vdda)
    for code in (0, 13, 32, 63):
        assert values[code] == pytest.approx(fit.model_vref(params, temp, code, vdda), abs=1e-12)
    assert ready_at == pytest.approx(params["t_delay"], abs=1e-12)


def test_model_trim_term_scales_with_kelvin(model_vvp):
    span = {}
    for temp in (0, 27, 70):
        values, _ = sweep(model_vvp, CASES / "params_trim_only.txt", 1, temp, 1.5)
        span[temp] = values[0] - values[32]
    assert span[0] / span[27] == pytest.approx(273.15 / 300.15, rel=1e-9)
    assert span[70] / span[27] == pytest.approx(343.15 / 300.15, rel=1e-9)
    assert span[27] == pytest.approx(1.25 * fit.thermal_voltage(27) * math.log(30 / 62), rel=1e-9)


def test_model_ready_restarts_and_releases(model_vvp):
    code, output = run_vvp(model_vvp, f"+ibaref_params={CASES / 'params_tt.txt'}", "+corner=0", "+temp_c=27",
                           f"+playback={CASES / 'playback_restart.txt'}")
    assert code == 0, output
    events = check.parse_ready(output)
    assert events == [(0.0, 0), (pytest.approx(1.8e-3, abs=1e-12), 1), (pytest.approx(5.1e-3, abs=1e-12), 0),
                      (pytest.approx(5.7e-3, abs=1e-12), 1)]


@pytest.mark.parametrize("params, corner, message", [
    ("params_incomplete.txt", 0, "missing or incomplete"),
    ("params_tt.txt", 1, "missing or incomplete"),
    ("params_garbled.txt", 0, "not CORNER NAME VALUE"),
    ("no_such_file.txt", 0, "cannot open"),
])
def test_model_stops_on_a_bad_parameter_file(model_vvp, params, corner, message):
    code, output = run_vvp(model_vvp, f"+ibaref_params={CASES / params}", f"+corner={corner}", "+temp_c=27", "+vdda=1.5")
    assert code != 0
    assert message in output


# COMMANDS
def test_commands_fail_outside_a_bench(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert fit.main(["--out", str(tmp_path / "params.txt")]) == 1
    assert not (tmp_path / "params.txt").exists()
    assert check.main() == 1


def test_parallel_runs_honour_a_smaller_limit():
    assert fit.jobs_available({}) == min(3, len(os.sched_getaffinity(0)))
    assert fit.jobs_available({"IBAREF_MODEL_JOBS": "1"}) == 1
    for value in ("0", "two"):
        with pytest.raises(FitError, match="IBAREF_MODEL_JOBS"):
            fit.jobs_available({"IBAREF_MODEL_JOBS": value})


def test_simulation_error_fails_the_run(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.5\n")
    corner = fit.Corner("tt", "tt", 1.5, 27.0, 1.8, header, tmp_path / "no_such_netlist.spice", tmp_path)
    run = fit.Run("supply_v1p5", 27.0, [(0, 0), (fit.RAMP, 1.5)], [(32, 1e-4)], 1e-4)
    with pytest.raises(FitError, match="supply_v1p5"):
        fit.simulate_all([run], corner, tmp_path / "runs", 1)


def test_mid_ramp_sets_the_delay_when_it_settles_last():
    params = dict(PARAMS, s=0.0)
    corner = fit.Corner("tt", "tt", 1.5, 27.0, 1.8, Path("h"), Path("n"), Path("."))
    runs = fit.fit_runs(corner)
    waves = {run.name: stand_in(run, params, corner.vdd if run.name.startswith(("static", "slow")) else run.supply[-1][1])
             for run in runs}
    name = fit.mid_name(0.0, 5e-3)
    assert name == "mid_t0_5ms" and name in waves
    wave = waves[name]
    late = 9e-3
    held = np.where(wave.time < late, 1.3 * wave.vref[-1], wave.vref)
    waves[name] = fit.Waveform(wave.time, held, wave.vdda)
    result = fit.fit(corner, waves, nominal=0.22419)
    rise = fit.crossing(wave.time, wave.vdda, result["params"]["v_start"], 0, late)
    assert result["params"]["t_delay"] == pytest.approx(late - rise, abs=3e-6)
    assert result["delays"][name] == max(result["delays"].values())
