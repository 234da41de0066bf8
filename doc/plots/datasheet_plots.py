import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from nominal import DECLARATION, NominalError, read_nominal  # noqa: E402

# CORNERS
# Process in a run's title line, the corner it belongs to, and that corner's VDDA
CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}
CORNER_SUPPLY = {"tt": 1.5, "ss_cold": 1.4, "ff_hot": 1.8}
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2e8b57", "ff_hot": "#c0392b"}

SWEEP_TEMPERATURES = [5.0 * step for step in range(15)]
CODES = 64
SPAN = 70.0
TC_LIMIT = 200.0
MISMATCH_CORNERS = ("ss_cold", "ff_hot")  # tt comes from CI's tc_trimmed row

# LOG LINES
TITLE = re.compile(r"^Circuit: \* run at (\w+), ([0-9.]+) v, (-?[0-9.]+) c\b", re.M)
MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s+(?:from|at)=")
ECHO = re.compile(r"^(\w+) = (\S+)\s*$")
ANALYSIS = re.compile(r"^Doing analysis at TEMP = (-?[0-9.eE+]+)")
SETTLED = re.compile(r"^vref_mv_at_(-?\d+) = (\S+)$")
SAMPLE = re.compile(r"_sample_(\d+)$")


class LogError(Exception):
    pass


@dataclass
class Run:
    log: Path
    corner: str
    vdd: float
    temp: float
    sample: int = 0
    figures: dict = field(default_factory=dict)


@dataclass
class TrimmedSweep:
    run: Run
    code: int
    search_mv: float  # VREF at the end of the search, 1.5 V and 27 C
    temps: list
    vref_mv: list
    tc_ppm: float


@dataclass
class CodeSweep:
    run: Run
    vref_code: list


# READING
def number(text, log):
    try:
        value = float(text)
    except ValueError:
        raise LogError(f"{log}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise LogError(f"{log}: '{text}' is not finite")
    return value


def read_run(log):
    log = Path(log)
    if not log.is_file():
        raise LogError(f"{log}: missing")
    text = log.read_text(errors="replace")
    title = TITLE.search(text)
    if not title:
        raise LogError(f"{log}: no title line naming the process, supply and temperature")
    process, vdd, temp = title.groups()
    if process not in CORNERS:
        raise LogError(f"{log}: unknown process {process}")
    sample = SAMPLE.search(log.parent.name)
    run = Run(log, CORNERS[process], number(vdd, log), number(temp, log), int(sample.group(1)) if sample else 0)
    for line in text.splitlines():
        match = ECHO.match(line.strip())
        if match:
            run.figures[match.group(1)] = number(match.group(2), log)
    return run, text.splitlines()


def figure(run, name):
    if name not in run.figures:
        raise LogError(f"{run.log}: no line '{name} = number'")
    return run.figures[name]


def box_tc(vref, span=SPAN):
    return 1e6 * (max(vref) - min(vref)) / (statistics.fmean(vref) * span)


def rounding(value):
    """Largest error of a value that ngspice's echo printed to six significant digits."""
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - 5) if value else 0.0


def read_trimmed_sweep(log):
    """tc_trim: the code the FSM found at 1.5 V and 27 C, then the settled VREF at each temperature."""
    run, lines = read_run(log)
    if figure(run, "done") != 1 or figure(run, "fail") != 0:
        raise LogError(f"{run.log}: search ended with done = {run.figures['done']:g} and fail = {run.figures['fail']:g}, so there is no TC")
    search_mv = figure(run, "vref_mv")

    codes = [line for line in lines if line.strip().startswith("trim_code")]
    if len(codes) != 1:
        raise LogError(f"{run.log}: {len(codes)} trim_code lines, not 1")
    code = figure(run, "trim_code")
    if code != figure(run, "code") or code not in range(CODES):
        raise LogError(f"{run.log}: trim_code {code:g} against code {run.figures['code']:g} from the search")
    code = int(code)

    # Only the vref_mv_at lines are settled values. A hold that had to be rerun leaves its own
    # vref_half and vref_end lines, which are skipped.
    temps, vref_mv = [], []
    temperature = None
    for line in lines:
        line = line.strip()
        analysis = ANALYSIS.match(line)
        if analysis:
            temperature = number(analysis.group(1), run.log)
            continue
        if not line.startswith("vref_mv_at"):
            continue
        settled = SETTLED.match(line)
        if not settled:
            raise LogError(f"{run.log}: garbled line '{line}'")
        temp = number(settled.group(1), run.log)
        if temp != temperature:
            raise LogError(f"{run.log}: vref_mv_at_{settled.group(1)} follows a hold at {temperature} C")
        temps.append(temp)
        vref_mv.append(number(settled.group(2), run.log))
    if temps != SWEEP_TEMPERATURES:
        raise LogError(f"{run.log}: settled values at {temps} C, not 0 to 70 C in steps of 5 C")
    tc_ppm = figure(run, "tc_ppm")

    # The printed TC must be the box TC of the values read, so an altered value shows. The bench
    # echoes every figure to six digits, and the check allows for that rounding and no more.
    expected = box_tc(vref_mv)
    allowed = 1e6 * (rounding(max(vref_mv)) + rounding(min(vref_mv))) / (statistics.fmean(vref_mv) * SPAN) + rounding(tc_ppm)
    if not math.isclose(tc_ppm, expected, rel_tol=1e-6, abs_tol=allowed):
        raise LogError(f"{run.log}: tc_ppm {tc_ppm} against {expected:.6g} from its own values")
    return TrimmedSweep(run, code, search_mv, temps, vref_mv, tc_ppm)


def read_code_sweep(log):
    """trim_steps: VREF at each of the 64 codes."""
    run, lines = read_run(log)
    vref_code = []
    for line in lines:
        measure = MEASURE.match(line.strip())
        if measure and measure.group(1) == "vref_at":
            vref_code.append(number(measure.group(2), run.log))
    if len(vref_code) != CODES:
        raise LogError(f"{run.log}: {len(vref_code)} code values, not {CODES}")
    for code in (0, 32, 63):
        printed = figure(run, f"vref_code{code}_mv")
        if not math.isclose(printed, 1000 * vref_code[code], abs_tol=0.01):
            raise LogError(f"{run.log}: vref_code{code}_mv {printed} against {1000 * vref_code[code]:.6g} read")
    figure(run, "step_max_pct")
    return CodeSweep(run, vref_code)


def read_current(log):
    """supply_current: core current and VREF at code 32 late in the run."""
    run, _ = read_run(log)
    figure(run, "core_current_na")
    figure(run, "vref_mv")
    return run


def logs(folder):
    found = sorted(Path(folder).glob("*/run.log"))
    if not found:
        raise LogError(f"{folder}: no run logs")
    return found


# SELECTION
def by_corner(items, key=lambda item: item.run.corner, corners=tuple(CORNER_SUPPLY)):
    grouped = {corner: [] for corner in corners}
    for item in items:
        if key(item) not in grouped:
            raise LogError(f"a run at {key(item)}, where none is expected")
        grouped[key(item)].append(item)
    missing = [corner for corner, found in grouped.items() if not found]
    if missing:
        raise LogError(f"no run at {', '.join(missing)}")
    return grouped


def one_each(items):
    chosen = {}
    for corner, found in by_corner(items).items():
        if len(found) != 1:
            raise LogError(f"{len(found)} runs at {corner}, not 1")
        chosen[corner] = found[0]
    return chosen


def at_own_supply(sweeps):
    """The trimmed sweep of each corner at that corner's VDDA."""
    return one_each(sweep for sweep in sweeps if math.isclose(sweep.run.vdd, CORNER_SUPPLY[sweep.run.corner]))


def worst_tc(sweeps):
    if not sweeps:
        raise LogError("no trimmed sweeps")
    return max(sweeps, key=lambda sweep: sweep.tc_ppm)


def spread(values):
    if len(values) < 2:
        raise LogError(f"{len(values)} values give no spread")
    return min(values), max(values), statistics.fmean(values), statistics.stdev(values)


# PLOTS
def new_axes(ylabel):
    figure_, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.grid(True, color="#dddddd", linewidth=0.6)
    axes.set_ylabel(ylabel)
    return figure_, axes


def save(figure_, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)
    return path


def plot_trimmed(sweeps, path):
    figure_, axes = new_axes("trimmed VREF (mV)")
    for corner, sweep in sweeps.items():
        label = f"{corner}, {sweep.run.vdd:g} V, code {sweep.code}, {sweep.tc_ppm:.0f} ppm/C"
        axes.plot(sweep.temps, sweep.vref_mv, "o-", markersize=3, color=COLOURS[corner], label=label)
    axes.set_xlabel("temperature (C)")
    axes.legend(fontsize=7)
    return save(figure_, path)


def plot_codes(sweeps, path, nominal_mv):
    figure_, axes = new_axes("VREF (mV)")
    for corner, sweep in sweeps.items():
        label = f"{corner}, {sweep.run.vdd:g} V, {sweep.run.temp:g} C"
        axes.plot(range(CODES), [1000 * value for value in sweep.vref_code], ".-", markersize=3, color=COLOURS[corner], label=label)
    axes.axhline(nominal_mv, color="#555555", linestyle="--", linewidth=0.8, label=f"nominal {nominal_mv:g} mV")
    axes.set_xlabel("trim code")
    axes.legend(fontsize=7)
    return save(figure_, path)


def plot_current(runs, path):
    figure_, axes = new_axes("core current (nA)")
    for corner, found in runs.items():
        found = sorted(found, key=lambda run: run.temp)
        label = f"{corner}, {found[0].vdd:g} V"
        axes.semilogy([run.temp for run in found], [run.figures["core_current_na"] for run in found], "o-", markersize=3, color=COLOURS[corner], label=label)
    axes.set_xlabel("temperature (C)")
    axes.legend(fontsize=7)
    return save(figure_, path)


# SUMMARY
def summarize(trimmed, mismatch, codes, currents, spread_corners, spread_samples):
    lines = ["TRIMMED TC, NO MISMATCH (tc_trim)"]
    for sweep in sorted(trimmed, key=lambda sweep: (list(CORNER_SUPPLY).index(sweep.run.corner), sweep.run.vdd)):
        lines.append(f"{sweep.run.corner} {sweep.run.vdd:g} V: code {sweep.code}, tc_ppm {sweep.tc_ppm:.1f}, "
                     f"VREF {min(sweep.vref_mv):.2f} to {max(sweep.vref_mv):.2f} mV, "
                     f"{sweep.search_mv:.2f} mV after the search at 27 C and 1.5 V")
    lines.append("TRIMMED TC, MISMATCH (tc_trim)")
    for corner, found in by_corner(mismatch, corners=MISMATCH_CORNERS).items():
        for vdd in sorted({sweep.run.vdd for sweep in found}):
            group = [sweep for sweep in found if sweep.run.vdd == vdd]
            worst = worst_tc(group)
            low, high, _, _ = spread([sweep.tc_ppm for sweep in group])
            over = sum(sweep.tc_ppm > TC_LIMIT for sweep in group)
            lines.append(f"{corner} {vdd:g} V: {len(group)} samples, tc_ppm {low:.1f} to {high:.1f} "
                         f"(worst sample {worst.run.sample}), {over} above {TC_LIMIT:g}, codes "
                         f"{min(sweep.code for sweep in group)} to {max(sweep.code for sweep in group)}")
        searched = {sweep.run.sample: sweep.search_mv for sweep in found}
        low, high, mean, sigma = spread(list(searched.values()))
        lines.append(f"{corner} after the search at 27 C and 1.5 V, {len(searched)} samples: {low:.2f} to {high:.2f} mV, "
                     f"mean {mean:.2f}, sigma {sigma:.2f}")
    lines.append("VREF AGAINST CODE (trim_steps)")
    for corner, sweep in codes.items():
        steps = [100 * (sweep.vref_code[code + 1] - sweep.vref_code[code]) / sweep.vref_code[code] for code in range(CODES - 1)]
        lines.append(f"{corner} {sweep.run.vdd:g} V {sweep.run.temp:g} C: code 0, 32, 63 at "
                     f"{1000 * sweep.vref_code[0]:.2f}, {1000 * sweep.vref_code[32]:.2f}, {1000 * sweep.vref_code[63]:.2f} mV, "
                     f"steps {min(steps):.3f} to {max(steps):.3f}%")
    lines.append("CORE CURRENT AND VREF AT CODE 32 (supply_current)")
    for corner, found in currents.items():
        points = ", ".join(f"{run.temp:g} C {run.figures['core_current_na']:.3g} nA {run.figures['vref_mv']:.2f} mV"
                           for run in sorted(found, key=lambda run: run.temp))
        lines.append(f"{corner} {found[0].vdd:g} V: {points}")
    lines.append("UNTRIMMED VREF AT CODE 32, 1.5 V, 27 C (supply_current)")
    for corner, found in by_corner(spread_corners, key=lambda run: run.corner).items():
        lines.append(f"{corner}: {found[0].figures['vref_mv']:.2f} mV, {found[0].figures['core_current_na']:.2f} nA")
    low, high, mean, sigma = spread([run.figures["vref_mv"] for run in spread_samples])
    lines.append(f"tt, {len(spread_samples)} mismatch samples: {low:.2f} to {high:.2f} mV, mean {mean:.2f}, sigma {sigma:.2f}")
    return "\n".join(lines)


def nominal_mv(path):
    try:
        return 1000 * read_nominal(path)
    except NominalError as error:
        raise LogError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/datasheet", type=Path)
    parser.add_argument("--out", default="doc/img", type=Path)
    parser.add_argument("--nominal", default=DECLARATION, type=Path)
    args = parser.parse_args(argv)
    runs = args.runs
    try:
        trimmed = [read_trimmed_sweep(log) for log in logs(runs / "tc/spec/tc_trim")]
        mismatch = [sweep for sweep in map(read_trimmed_sweep, logs(runs / "tc_mismatch/spec/tc_trim")) if sweep.run.sample]
        codes = one_each(read_code_sweep(log) for log in logs(runs / "steps/spec/trim_steps"))
        currents = {corner: [read_current(log) for log in logs(runs / f"current_{corner}/spec/supply_current")] for corner in CORNER_SUPPLY}
        spread_corners = [read_current(log) for log in logs(runs / "spread/spec/supply_current")]
        spread_samples = [run for run in map(read_current, logs(runs / "spread_mismatch/spec/supply_current")) if run.sample]
        for corner, found in currents.items():
            temps = sorted(run.temp for run in found)
            if {run.corner for run in found} != {corner} or temps[0] > 0 or temps[-1] < 70:
                raise LogError(f"current_{corner}: runs do not span 0 to 70 C at {corner}")
        written = [
            plot_trimmed(at_own_supply(trimmed), args.out / "datasheet_trimmed_vref.png"),
            plot_codes(codes, args.out / "datasheet_vref_code.png", nominal_mv(args.nominal)),
            plot_current(currents, args.out / "datasheet_core_current.png"),
        ]
        print(summarize(trimmed, mismatch, codes, currents, spread_corners, spread_samples))
    except LogError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
