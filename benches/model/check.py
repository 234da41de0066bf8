#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
from fit import RAMP, START, FitError  # noqa: E402

MODEL = fit.ROOT / "rtl" / "ibaref_model.sv"
TESTBENCH = fit.ROOT / "benches" / "model" / "model_tb.sv"
COUNT_DWELL = 3e-3
COUNT_STEP = 50e-6

# Supply profile of the run that no fit uses: a 1 ms ramp and a dip to 0.7 V for 300 us.
CHECK_RAMP = 1e-3
CHECK_DIP = 8e-3
CHECK_LEVEL = 0.7
CHECK_TIME = 300e-6
CHECK_STOP = 14e-3

# The temperature check runs between the fit's 10 C points, so it sees where the fitted curve could stray.
CHECK_TEMPS = (5.0, 15.0, 25.0, 35.0, 45.0, 55.0, 65.0)


# TRANSISTOR RUNS
def count_run(corner):
    codes = [(0, START)] + [(code, START + code * COUNT_DWELL) for code in range(1, 64)]
    return fit.Run("count", corner.temp, [(0, 0), (RAMP, corner.vdd)], codes, codes[-1][1], COUNT_STEP)


def count_values(wave):
    return [fit.settled_value(wave.time, wave.vref, START + code * COUNT_DWELL, f"VREF at code {code} of the count")
            for code in range(64)]


def check_run(corner):
    supply = [(0, 0), (CHECK_RAMP, corner.vdd), (CHECK_DIP, corner.vdd), (CHECK_DIP + RAMP, CHECK_LEVEL),
              (CHECK_DIP + RAMP + CHECK_TIME, CHECK_LEVEL), (CHECK_DIP + 2 * RAMP + CHECK_TIME, corner.vdd)]
    return fit.Run("supply_check", corner.temp, supply, [(32, CHECK_STOP)], CHECK_STOP)


# MODEL RUNS
def build_model(folder):
    target = Path(folder) / "ibaref_model_tb.vvp"
    target.unlink(missing_ok=True)
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(MODEL), str(TESTBENCH)],
                              capture_output=True, text=True)
    except OSError as error:
        raise FitError(f"iverilog did not start: {error}") from None
    if done.returncode != 0 or not target.is_file():
        raise FitError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")
    return target


def run_model(vvp, params_path, corner, extra, temp=None):
    temp = corner.temp if temp is None else temp
    arguments = ["vvp", "-n", str(vvp), f"+ibaref_params={params_path}",
                 f"+corner={fit.CORNERS.index(corner.process)}", f"+temp_c={temp:.9g}", *extra]
    try:
        done = subprocess.run(arguments, capture_output=True, text=True, cwd=Path(vvp).parent)
    except OSError as error:
        raise FitError(f"vvp did not start: {error}") from None
    output = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"FATAL|ERROR|\$fatal", output):
        raise FitError(f"the model run failed: {output.strip()[-400:]}")
    return output


def parse_sweep(output):
    values = {}
    for code, number in re.findall(r"^vref (\d+) (\S+)$", output, re.M):
        values[int(code)] = float(number)
    if sorted(values) != list(range(64)):
        raise FitError(f"the model printed VREF for {len(values)} of the 64 codes")
    result = [values[code] for code in range(64)]
    if not all(np.isfinite(result)):
        raise FitError("the model printed a VREF that is not finite")
    return result


def parse_ready(output):
    events = [(float(time), int(state)) for time, state in re.findall(r"^ready (\S+) ([01])$", output, re.M)]
    if not events or not re.search(r"^playback_end ", output, re.M):
        raise FitError("the model's playback printed no ready events or did not end")
    return events


def write_playback(wave, path):
    Path(path).write_text("".join(f"{time:.15e} {volts:.12e}\n" for time, volts in zip(wave.time, wave.vdda)))


# COMPARISON
def worst_error(model, transistors):
    """Largest |model - transistors| in mV and its code."""
    if len(model) != 64 or len(transistors) != 64:
        raise FitError("the comparison needs VREF at all 64 codes from the model and the transistors")
    errors = [abs(a - b) for a, b in zip(model, transistors)]
    if not all(np.isfinite(errors)):
        raise FitError("a VREF in the comparison is not finite")
    code = int(np.argmax(errors))
    return errors[code] * 1e3, code


def sweep_values(waves, temps):
    values = {}
    for temp in temps:
        name = fit.sweep_name(temp)
        if name not in waves:
            raise FitError(f"no run {name} for the temperature check")
        values[temp] = fit.settled_value(waves[name].time, waves[name].vref, START, f"VREF in {name}")
    return values


def temperature_error(model, core):
    """Largest |model - core| in mV over the temperatures of the check, and its temperature."""
    if not core or sorted(model) != sorted(core):
        raise FitError(f"the temperature check needs VREF from the model and the core at the same temperatures, "
                       f"not {sorted(model)} and {sorted(core)}")
    errors = {temp: abs(model[temp] - core[temp]) for temp in core}
    if not all(np.isfinite(list(errors.values()))):
        raise FitError("a VREF in the temperature check is not finite")
    worst = max(errors, key=errors.get)
    return errors[worst] * 1e3, worst


def ready_at(events, time, tolerance=1e-12):
    state = 0
    for at, value in events:
        if at <= time + tolerance:
            state = value
        else:
            break
    return state


def ready_early(wave, events, center, windows):
    """Time in the windows that the model is ready while VREF is outside 1% of center, on the run's samples."""
    events = sorted(events)
    outside = ~fit.inside(wave.vref, center)
    early = 0.0
    for k in range(len(wave.time) - 1):
        time = wave.time[k]
        if outside[k] and any(start <= time < end for start, end in windows) and ready_at(events, time):
            early += wave.time[k + 1] - time
    return early


# Ready is judged at code 32 and outside the 10 us supply falls, whose edge moves VREF by more than
# 1% through the core's capacitances before the core has lost its operating point.
def playback_cases(result, waves):
    brown = fit.brown_out_start()
    cases = []
    for temp in fit.FIT_TEMPS:
        name = f"static_t{temp:g}"
        cases.append((name, result["levels"][name], [(0, START), (brown + RAMP, waves[name].time[-1])]))
        name = f"slow_t{temp:g}"
        cases.append((name, result["levels"][name], [(0, waves[name].time[-1])]))
    wave = waves["supply_check"]
    center = fit.settled_value(wave.time, wave.vref, CHECK_DIP, "VREF before the dip of supply_check")
    if fit.last_entry(wave.time, wave.vref, center, CHECK_DIP, CHECK_STOP) is None:
        raise FitError("VREF ends outside 1% of its value before the dip in supply_check")
    cases.append(("supply_check", center, [(0, CHECK_DIP), (CHECK_DIP + RAMP, CHECK_STOP)]))
    return cases


def main():
    try:
        corner = fit.environment()
        folder = corner.folder / "model"
        runs = [count_run(corner)] + fit.fit_runs(corner) + [check_run(corner)] + fit.sweep_runs(corner, CHECK_TEMPS)
        waves = fit.simulate_all(runs, corner, folder, fit.jobs_available())
        result = fit.fit(corner, waves)
        params_path = folder / "ibaref_params.txt"
        fit.write_params(params_path, corner.process, result["params"])

        transistors = count_values(waves["count"])
        vvp = build_model(folder)
        model = parse_sweep(run_model(vvp, params_path, corner, [f"+vdda={corner.vdd:.9g}"]))
        error_mv, code = worst_error(model, transistors)

        core_sweep = sweep_values(waves, CHECK_TEMPS)
        model_sweep = {temp: parse_sweep(run_model(vvp, params_path, corner, [f"+vdda={corner.vdd:.9g}"], temp))[32]
                       for temp in CHECK_TEMPS}
        temp_error_mv, temp_worst = temperature_error(model_sweep, core_sweep)

        early = 0.0
        for name, center, windows in playback_cases(result, waves):
            path = folder / f"{name}.playback"
            write_playback(waves[name], path)
            events = parse_ready(run_model(vvp, params_path, corner, [f"+playback={path}"]))
            early = max(early, ready_early(waves[name], events, center, windows))
    except FitError as error:
        print(f"model_check failed: {error}", file=sys.stderr)
        return 1

    params = result["params"]
    print(f"model_error_mv = {error_mv:.6f}")
    print(f"model_error_code = {code}")
    print(f"ready_early_ms = {early * 1e3:.6f}")
    print(f"model_temp_error_mv = {temp_error_mv:.6f}")
    print(f"model_temp_error_c = {temp_worst:g}")
    print(f"fit_worst_mv = {result['fit_worst'] * 1e3:.6f}")
    print(f"vref_code0_mv = {transistors[0] * 1e3:.4f}")
    print(f"vref_code32_mv = {transistors[32] * 1e3:.4f}")
    print(f"vref_code63_mv = {transistors[63] * 1e3:.4f}")
    print(f"v0_mv = {params['v0'] * 1e3:.4f}")
    print(f"a1_uv_per_k = {params['a1'] * 1e6:.4f}")
    print(f"a2_nv_per_k2 = {params['a2'] * 1e9:.4f}")
    print(f"a3_pv_per_k3 = {params['a3'] * 1e12:.4f}")
    print(f"a4_pv_per_k4 = {params['a4'] * 1e12:.6f}")
    print(f"n0 = {params['n0']:.5f}")
    print(f"n1_per_k = {params['n1']:.6g}")
    print(f"b_units = {params['b']:.4f}")
    print(f"s_mv_per_v = {params['s'] * 1e3:.4f}")
    print(f"v_start_v = {params['v_start']:.4f}")
    print(f"v_release_v = {params['v_release']:.4f}")
    print(f"t_delay_ms = {params['t_delay'] * 1e3:.4f}")
    for kind in ("ramp", "brown", "slow", "mid"):
        longest = max(value for name, value in result["delays"].items() if name.startswith(kind))
        print(f"delay_{kind}_ms = {longest * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
