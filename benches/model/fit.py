#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from nominal import NominalError, read_nominal  # noqa: E402

FIXTURE = ROOT / "benches" / "model" / "core_fixture.spice"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T_FIT = 300.15
CORNERS = ("tt", "ss", "ff")
NAMES = ("v0", "a1", "a2", "a3", "a4", "n0", "n1", "b", "s", "v_start", "v_release", "t_delay")

# FIT SET
FIT_TEMPS = (0.0, 27.0, 70.0)  # codes 0, 32 and 63
SWEEP_TEMPS = (10.0, 20.0, 30.0, 40.0, 50.0, 60.0)  # code 32, between the static runs
SUPPLY_ENDS = (1.4, 1.8)
SUPPLY_TEMP = 27.0

# TIMING
RAMP = 10e-6  # VDDA edges, as in the settle bench
EDGE = 10e-9
START = 6e-3  # first code-32 window, from a discharged core
DWELL = 6e-3  # each later code of a static run
WINDOW = 100e-6  # averaging window at the end of a code
GUARD = 5e-6
SLOW_RAMP = 10e-3  # as in the startup_slow bench
SLOW_HOLD = 8e-3  # VREF rings for about 5 ms after a slow ramp at ss, 0 C (design note on the slow ramp)
# Fresh starts on ramps between the 10 us and 10 ms ones overshoot longest; at ss, 0 C the delay
# peaks near a 7 ms ramp. A 1 ms ramp is left to the model check.
MID_RAMPS = (0.3e-3, 3e-3, 5e-3, 7e-3)
MID_HOLD = 8e-3
BROWN_LEVEL = 0.5
BROWN_TIME = 100e-6
MAX_STEP = 10e-6  # largest time step; edges set their own
FIRST_POINT = 1e-6

# LIMITS OF A USABLE RUN
DRIFT = 30e-6  # V, most VREF may move over DRIFT_SPAN at the end of a window
DRIFT_SPAN = 1e-3
BAND = 0.01  # ready means VREF within 1% of its settled value
STARTED = (0.8, 1.2)  # of the declared nominal, as in the start-up rows
SUPPLY_MARGIN = 0.01


class FitError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vddd: float
    header: Path
    netlist: Path
    folder: Path


@dataclass
class Run:
    name: str
    temp: float
    supply: list
    codes: list
    stop: float
    max_step: float = MAX_STEP


@dataclass
class Waveform:
    time: np.ndarray
    vref: np.ndarray
    vdda: np.ndarray


def environment(variables=None):
    variables = os.environ if variables is None else variables
    wanted = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
              "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDDD"]
    missing = [name for name in wanted if not variables.get(name)]
    if missing:
        raise FitError(f"not set: {', '.join(missing)}")
    process = variables["SIGNOFF_PROCESS"]
    if process not in CORNERS:
        raise FitError(f"process {process} is not one of {', '.join(CORNERS)}")
    try:
        vdd, temp, vddd = (float(variables[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDDD"))
    except ValueError as error:
        raise FitError(f"corner setting is not a number: {error}") from None
    header, netlist = Path(variables["SIGNOFF_HEADER"]), Path(variables["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise FitError(f"{path} does not exist")
    return Corner(variables["SIGNOFF_CORNER"], process, vdd, temp, vddd, header, netlist, Path(variables["SIGNOFF_DIR"]))


def nominal_vref():
    try:
        return read_nominal()
    except NominalError as error:
        raise FitError(str(error)) from None


# RUNS
def brown_out_start():
    return START + 3 * DWELL


def fit_runs(corner):
    runs = []
    brown = brown_out_start()
    for temp in FIT_TEMPS:
        supply = [(0, 0), (RAMP, corner.vdd), (brown, corner.vdd), (brown + RAMP, BROWN_LEVEL),
                  (brown + RAMP + BROWN_TIME, BROWN_LEVEL), (brown + 2 * RAMP + BROWN_TIME, corner.vdd)]
        codes = [(32, START), (0, START + DWELL), (63, START + 2 * DWELL), (32, brown)]
        runs.append(Run(f"static_t{temp:g}", temp, supply, codes, brown + 2 * RAMP + BROWN_TIME + START))
    runs += sweep_runs(corner, SWEEP_TEMPS)
    for volts in SUPPLY_ENDS:
        runs.append(Run(f"supply_v{volts:g}".replace(".", "p"), SUPPLY_TEMP, [(0, 0), (RAMP, volts)], [(32, START)], START))
    for temp in FIT_TEMPS:
        top = SLOW_RAMP + SLOW_HOLD
        supply = [(0, 0), (SLOW_RAMP, corner.vdd), (top, corner.vdd), (top + SLOW_RAMP, 0)]
        runs.append(Run(f"slow_t{temp:g}", temp, supply, [(32, top + SLOW_RAMP)], top + SLOW_RAMP))
    for temp in FIT_TEMPS:
        for ramp in MID_RAMPS:
            stop = ramp + MID_HOLD
            runs.append(Run(mid_name(temp, ramp), temp, [(0, 0), (ramp, corner.vdd)], [(32, stop)], stop))
    return runs


def mid_name(temp, ramp):
    return f"mid_t{temp:g}_{ramp * 1e3:g}ms".replace(".", "p")


def sweep_runs(corner, temps):
    return [Run(sweep_name(temp), temp, [(0, 0), (RAMP, corner.vdd)], [(32, START)], START) for temp in temps]


def sweep_name(temp):
    return f"sweep_t{temp:g}"


def bit_level(code, bit, vddd):
    if bit == 5:
        return vddd * (1 - (code >> 5 & 1))
    return vddd * (code >> bit & 1)


def bit_points(codes, bit, vddd, stop):
    points = [(0.0, bit_level(codes[0][0], bit, vddd))]
    for (code, end), (following, _) in zip(codes, codes[1:]):
        before, after = bit_level(code, bit, vddd), bit_level(following, bit, vddd)
        if after != before:
            points += [(end, before), (end + EDGE, after)]
    points.append((stop, points[-1][1]))
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points) + ")"


def deck_text(run, corner):
    bits = ["bit0", "bit1", "bit2", "bit3", "bit4", "bit5n"]
    sources = [f"Vdda vdda_src 0 {pwl(run.supply)}"]
    sources += [f"V{net} {net} 0 {pwl(bit_points(run.codes, bit, corner.vddd, run.stop))}" for bit, net in enumerate(bits)]
    return "\n".join([
        f"* IBAREF core, model fit run {run.name}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{FIXTURE}"',
        f".temp {run.temp:g}",
        # Tight tolerances: with ngspice's defaults VREF, a node of megohms, wanders by tenths of a millivolt.
        ".options reltol=1e-5 vntol=1e-8",
        *sources,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save vref vdda",
        f"tran 10u {run.stop:.9g} 0 {run.max_step:.9g} uic",
        f"wrdata {run.name}.data v(vref) v(vdda)",
        ".endc",
        ".end",
        "",
    ])


# SIMULATION
LOG_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                       r"no such command|is not a valid .* line|^Undefined parameter|Unable to open|"
                       r"^Too (few|many) parameters for subcircuit", re.M)


def check_log(text, run, returncode):
    if returncode != 0:
        raise FitError(f"ngspice stopped with code {returncode} in run {run.name}")
    found = LOG_ERROR.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise FitError(f"ngspice reported '{line}' in run {run.name}")
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if len(temps) != 1 or abs(temps.pop() - run.temp) > 1e-6:
        raise FitError(f"run {run.name} did not run at {run.temp:g} C alone")


def read_waveform(path, stop):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["time", "v(vref)", "v(vdda)"]:
        raise FitError(f"{path.name} does not start with the columns time, v(vref) and v(vdda)")
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        data = np.array([[float(word) for word in row] for row in rows if len(row) == 3])
    except ValueError:
        raise FitError(f"{path.name} holds a field that is not a number") from None
    if len(data) != len(rows) or len(data) < 10:
        raise FitError(f"{path.name} has rows that are not three numbers, or too few rows")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path.name} holds a value that is not finite")
    time = data[:, 0]
    # ngspice leaves out the point at time 0 in some runs with uic, so the first may come a little later.
    if np.any(np.diff(time) < 0) or not 0 <= time[0] <= FIRST_POINT:
        raise FitError(f"{path.name} does not run forward from the start of the run")
    if time[-1] < stop * (1 - 1e-9):
        raise FitError(f"{path.name} ends at {time[-1]:.6g} s, before {stop:.6g} s")
    return Waveform(time, data[:, 1], data[:, 2])


def simulate(run, corner, folder):
    folder = Path(folder)
    deck = folder / f"{run.name}.sp"
    deck.write_text(deck_text(run, corner))
    log = folder / f"{run.name}.log"
    (folder / f"{run.name}.data").unlink(missing_ok=True)
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL)
    except OSError as error:
        raise FitError(f"ngspice did not start for run {run.name}: {error}") from None
    check_log(log.read_text(errors="replace"), run, done.returncode)
    return read_waveform(folder / f"{run.name}.data", run.stop)


def simulate_all(runs, corner, folder, jobs):
    Path(folder).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = {run.name: pool.submit(simulate, run, corner, folder) for run in runs}
    waves, failures = {}, []
    for name, future in futures.items():
        try:
            waves[name] = future.result()
        except FitError as error:
            failures.append(str(error))
    if failures:
        raise FitError("; ".join(failures))
    return waves


def jobs_available(variables=None):
    variables = os.environ if variables is None else variables
    limit = 3
    # A shared machine can cap the parallel ngspice runs below CI's three.
    if variables.get("IBAREF_MODEL_JOBS"):
        try:
            limit = int(variables["IBAREF_MODEL_JOBS"])
        except ValueError:
            raise FitError(f"IBAREF_MODEL_JOBS is not a whole number: {variables['IBAREF_MODEL_JOBS']}") from None
        if limit < 1:
            raise FitError(f"IBAREF_MODEL_JOBS must be at least 1, not {limit}")
    return min(limit, len(os.sched_getaffinity(0)))


# MEASUREMENT
def value_at(time, signal, at):
    if at < time[0] or at > time[-1]:
        raise FitError(f"time {at:.6g} s lies outside the run")
    return float(np.interp(at, time, signal))


def mean(time, signal, start, end):
    if not time[0] <= start < end <= time[-1]:
        raise FitError(f"window {start:.6g} to {end:.6g} s lies outside the run")
    inner = (time > start) & (time < end)
    x = np.concatenate(([start], time[inner], [end]))
    y = np.concatenate(([value_at(time, signal, start)], signal[inner], [value_at(time, signal, end)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2 / (end - start))


def settled_value(time, signal, end, what):
    """VREF averaged just before end, which must have stopped moving by then."""
    last = end - GUARD
    drift = abs(value_at(time, signal, last) - value_at(time, signal, last - DRIFT_SPAN))
    if drift > DRIFT:
        raise FitError(f"{what} still moves by {drift * 1e6:.1f} uV over the last {DRIFT_SPAN * 1e3:g} ms")
    return mean(time, signal, last - WINDOW, last)


def crossing(time, signal, level, start, end, rising=True):
    """First time in [start, end] at which the signal passes level upward (or downward), interpolated."""
    index = np.flatnonzero((time >= start) & (time <= end))
    for i, j in zip(index[:-1], index[1:]):
        before, after = signal[i] - level, signal[j] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            return float(time[i] + (time[j] - time[i]) * before / (before - after))
    return None


def inside(signal, center):
    return (signal >= center * (1 - BAND)) & (signal <= center * (1 + BAND))


def edge_time(time, signal, center, i, j):
    """Where the signal meets the band's edge between samples i and j."""
    low, high = center * (1 - BAND), center * (1 + BAND)
    outer = signal[i] if not inside(signal[i:i + 1], center)[0] else signal[j]
    edge = low if outer < low else high
    return float(time[i] + (time[j] - time[i]) * (edge - signal[i]) / (signal[j] - signal[i]))


def first_entry(time, signal, center, start, end):
    index = np.flatnonzero((time >= start) & (time <= end))
    flags = inside(signal[index], center)
    if flags[0]:
        return float(time[index[0]])
    for k in range(1, len(index)):
        if flags[k]:
            return edge_time(time, signal, center, index[k - 1], index[k])
    return None


def first_exit(time, signal, center, start, end):
    index = np.flatnonzero((time >= start) & (time <= end))
    flags = inside(signal[index], center)
    for k in range(len(index)):
        if not flags[k]:
            return float(time[index[0]]) if k == 0 else edge_time(time, signal, center, index[k - 1], index[k])
    return None


def last_entry(time, signal, center, start, end):
    """Time from which the signal stays inside the band up to end, or None when it ends outside."""
    index = np.flatnonzero((time >= start) & (time <= end))
    flags = inside(signal[index], center)
    if not flags[-1]:
        return None
    outside = np.flatnonzero(~flags)
    if len(outside) == 0:
        return float(time[index[0]])
    k = outside[-1]
    return edge_time(time, signal, center, index[k], index[k + 1])


# FIT OF THE LEVEL
def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def model_vref(params, temp_c, code, vdda):
    dt = temp_c + 273.15 - T_FIT
    n = params["n0"] + params["n1"] * dt
    trim = n * thermal_voltage(temp_c) * math.log((params["b"] + code) / (params["b"] + 32))
    level = params["v0"] + params["a1"] * dt + params["a2"] * dt ** 2 + params["a3"] * dt ** 3 + params["a4"] * dt ** 4
    return level + trim + params["s"] * (vdda - 1.5)


def level_row(temp_c, vdda):
    dt = temp_c + 273.15 - T_FIT
    return [1.0, dt, dt ** 2, dt ** 3, dt ** 4, vdda - 1.5]


def trim_row(b, temp_c, code):
    trim = thermal_voltage(temp_c) * math.log((b + code) / (b + 32))
    return [trim, (temp_c + 273.15 - T_FIT) * trim]


def solve_linear(matrix, target):
    matrix, target = np.array(matrix), np.array(target)
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise FitError("the fit set leaves a parameter undetermined")
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError("the fit set leaves a parameter undetermined")
    solution = solution / scale
    residual = matrix @ solution - target
    return float(residual @ residual), solution


def fit_trim(steps):
    """n0, n1 and b from (temp_c, code, step from code 32) points, least squares with b searched."""
    def solve(b):
        return solve_linear([trim_row(b, temp, code) for temp, code, _ in steps], [step for *_, step in steps])

    grid = np.geomspace(1.0, 1000.0, 481)
    costs = [solve(b)[0] for b in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise FitError(f"the best b lies at the end of the search range ({grid[best]:g})")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    while high - low > 1e-9 * high:
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(left)[0] < solve(right)[0]:
            high = right
        else:
            low = left
    b = (low + high) / 2
    n0, n1 = solve(b)[1]
    return {"n0": float(n0), "n1": float(n1), "b": b}


def fit_level(points):
    """Every level and trim parameter from (temp_c, code, vdda, vref) points.

    The trim term is zero at code 32, so the polynomial in T and s come from the code-32 points alone,
    and n0, n1 and b from each other code's step from code 32 at the same temperature and supply.
    """
    level = [point for point in points if point[1] == 32]
    if len(level) < 6:
        raise FitError(f"the fit set holds {len(level)} points at code 32, fewer than the 6 level terms")
    _, solution = solve_linear([level_row(temp, vdda) for temp, _, vdda, _ in level], [vref for *_, vref in level])
    params = dict(zip(("v0", "a1", "a2", "a3", "a4", "s"), map(float, solution)))

    # A supply run at the corner's own supply repeats the static run at 27 C, and the two are averaged.
    beside = {}
    for temp, _, vdda, vref in level:
        beside.setdefault((temp, vdda), []).append(vref)
    base = {key: sum(values) / len(values) for key, values in beside.items()}
    steps = []
    for temp, code, vdda, vref in points:
        if code != 32:
            if (temp, vdda) not in base:
                raise FitError(f"code {code} at {temp:g} C and {vdda:g} V has no code-32 value beside it")
            steps.append((temp, code, vref - base[temp, vdda]))
    if len(steps) < 3:
        raise FitError(f"the fit set holds {len(steps)} code steps, fewer than the 3 trim terms")
    params.update(fit_trim(steps))

    worst = max(abs(model_vref(params, temp, code, vdda) - vref) for temp, code, vdda, vref in points)
    return params, worst


# START, RELEASE AND DELAY
def start_delay(wave, center, v_start, start, end, what):
    """Time from VDDA rising through v_start to VREF staying within the band, in [start, end]."""
    rise = crossing(wave.time, wave.vdda, v_start, start, end)
    if rise is None:
        raise FitError(f"VDDA never rises through the start level {v_start:.4f} V in {what}")
    settled = last_entry(wave.time, wave.vref, center, start, end)
    if settled is None:
        raise FitError(f"VREF ends outside 1% of {center * 1e3:.3f} mV in {what}")
    return settled - rise


def fit(corner, waves, nominal=None):
    nominal = nominal_vref() if nominal is None else nominal
    levels = {}
    points = []

    def started(value, what):
        if not STARTED[0] * nominal <= value <= STARTED[1] * nominal:
            raise FitError(f"VREF at code 32 is {value * 1e3:.2f} mV in {what}, outside 80% to 120% of the "
                           f"declared nominal: the core did not reach its operating point")
        return value

    # STATIC CODES
    for temp in FIT_TEMPS:
        name = f"static_t{temp:g}"
        wave = waves[name]
        ends = [START, START + DWELL, START + 2 * DWELL, brown_out_start()]
        v32, v0, v63, again = (settled_value(wave.time, wave.vref, end, f"VREF before {end * 1e3:g} ms in {name}")
                               for end in ends)
        started(v32, name)
        if abs(again - v32) > DRIFT:
            raise FitError(f"VREF at code 32 moves by {abs(again - v32) * 1e6:.1f} uV after codes 0 and 63 in {name}")
        points += [(temp, 32, corner.vdd, v32), (temp, 0, corner.vdd, v0), (temp, 63, corner.vdd, v63)]
        levels[name] = v32
    for volts in SUPPLY_ENDS:
        name = f"supply_v{volts:g}".replace(".", "p")
        wave = waves[name]
        value = started(settled_value(wave.time, wave.vref, START, f"VREF in {name}"), name)
        points.append((SUPPLY_TEMP, 32, volts, value))
    for temp in SWEEP_TEMPS:
        name = sweep_name(temp)
        wave = waves[name]
        value = started(settled_value(wave.time, wave.vref, START, f"VREF in {name}"), name)
        points.append((temp, 32, corner.vdd, value))
        levels[name] = value

    params, worst = fit_level(points)

    # SLOW RAMP AND FALL
    top = SLOW_RAMP + SLOW_HOLD
    rises, falls = {}, {}
    for temp in FIT_TEMPS:
        name = f"slow_t{temp:g}"
        wave = waves[name]
        final = started(settled_value(wave.time, wave.vref, top, f"VREF at the top of {name}"), name)
        levels[name] = final
        entry = first_entry(wave.time, wave.vref, final, 0, top)
        leave = first_exit(wave.time, wave.vref, final, top, top + SLOW_RAMP)
        if entry is None or leave is None:
            raise FitError(f"VREF does not reach or leave 1% of its settled value in {name}")
        rises[name] = value_at(wave.time, wave.vdda, entry)
        falls[name] = value_at(wave.time, wave.vdda, leave)
    v_release = max(falls.values())
    v_start = max(max(rises.values()), v_release)
    if v_start > corner.vdd - SUPPLY_MARGIN:
        raise FitError(f"the start level {v_start:.4f} V is not below the corner's supply {corner.vdd:g} V")

    # DELAY
    # The longest of the ramps from a discharged core, the brown-out and the slow ramp, each from
    # VDDA rising through the start level, so that the model is never ready before the core.
    delays = {}
    brown = brown_out_start()
    for temp in FIT_TEMPS:
        name = f"static_t{temp:g}"
        wave, center = waves[name], levels[name]
        delays[f"ramp_t{temp:g}"] = start_delay(wave, center, v_start, 0, START - GUARD, f"the ramp of {name}")
        delays[f"brown_t{temp:g}"] = start_delay(wave, center, v_start, brown + RAMP, wave.time[-1],
                                                 f"the brown-out of {name}")
        name = f"slow_t{temp:g}"
        delays[f"slow_t{temp:g}"] = start_delay(waves[name], levels[name], v_start, 0, top, name)
        for ramp in MID_RAMPS:
            name = mid_name(temp, ramp)
            wave, stop = waves[name], ramp + MID_HOLD
            center = started(settled_value(wave.time, wave.vref, stop, f"VREF at the end of {name}"), name)
            delays[name] = start_delay(wave, center, v_start, 0, stop - GUARD, name)
    t_delay = max(0.0, max(delays.values()))

    params.update(v_start=v_start, v_release=v_release, t_delay=t_delay)
    return {"params": params, "fit_worst": worst, "points": points, "levels": levels, "rises": rises,
            "falls": falls, "delays": delays}


# PARAMETER FILE
def write_params(path, process, params):
    missing = [name for name in NAMES if name not in params or not math.isfinite(params[name])]
    if missing:
        raise FitError(f"no finite value for {', '.join(missing)}")
    Path(path).write_text("".join(f"{process} {name} {params[name]:.12g}\n" for name in NAMES))


def read_params(path, process):
    params = {}
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in NAMES:
            raise FitError(f"{path} line {number} is not CORNER NAME VALUE")
        if fields[0] == process:
            params[fields[1]] = float(fields[2])
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise FitError(f"{path} has no {', '.join(missing)} for corner {process}")
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fits the IBAREF model at the sign-off corner.")
    parser.add_argument("--out", required=True, help="parameter file to write")
    args = parser.parse_args(argv)
    try:
        corner = environment()
        runs = fit_runs(corner)
        waves = simulate_all(runs, corner, corner.folder / "fit", jobs_available())
        result = fit(corner, waves)
        write_params(args.out, corner.process, result["params"])
    except FitError as error:
        print(f"model fit failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
