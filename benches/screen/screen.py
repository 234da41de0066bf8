#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import metrics  # noqa: E402
from core_netlist import Core, core_netlist  # noqa: E402
from metrics import ScreenError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
NOMINAL = 0.22419
CORNERS = {"tt": ("tt", "nom", "typical", 1.8), "ss": ("ss", "high", "high", 1.6), "ff": ("ff", "low", "low", 1.95)}
SUPPLIES = (1.4, 1.5, 1.8)
SWEPT_CODES = (0, 32, 63)
NODES = ["xcore.pb", "xcore.ng", "xcore.nm", "xcore.x", "vref", "xcore.x1.kick"]
NODESET_LIMIT = 0.1e-3
SETTLE_STOP = 5e-3
SETTLE_DRIFT = 50e-6
LIVE_VREF = 0.1
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$", re.M)


# DECKS
def kit():
    if not os.environ.get("PDK_ROOT"):
        raise ScreenError("PDK_ROOT is not set, so the kit's models cannot be found")
    return f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/combined"


def header(process):
    _, res, cap, vddd = CORNERS[process]
    models = kit()
    rescap = f"res_{res}__cap_{cap}" if process != "tt" else "res_typical__cap_typical"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {models}/continuous/parameters_fet_{process}.spice",
              f".include {models}/continuous/parameters_res_{res}.spice",
              f".include {models}/continuous/parameters_cap_{'nom' if cap == 'typical' else cap}.spice"]
    lines += [f".include {models}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {models}/corners/{process}.spice", f".include {models}/corners/{process}/specialized_cells.spice",
              f".include {models}/rescap/{rescap}.spice", f".include {models}/rescap/{rescap}__lin.spice",
              f".param vddd={vddd}"]
    return "\n".join(lines)


def bits(code):
    levels = [(code >> bit) & 1 for bit in range(5)] + [1 - ((code >> 5) & 1)]
    return ["{vddd}" if level else "0" for level in levels]


def bench(netlist, process, code, vdda, ramp):
    names = [f"bit{bit}" for bit in range(5)] + ["bit5n"]
    pins = [f"trim{bit}" for bit in range(5)] + ["trim5_n"]
    lines = [header(process), f".include {ROOT}/benches/nominal.spice", f".include {netlist}",
             f".include {ROOT}/benches/loads.spice"]
    supply = f"pwl(0 0 10u {vdda})" if ramp else ""
    lines += [f"Vdda vdda_src 0 dc {vdda} {supply}", "Rdda vdda_src vdda 100",
              "Xcore vdda 0 trim0 trim1 trim2 trim3 trim4 trim5_n vref ibaref_core",
              "* TRIM BUS"]
    for name, pin, level in zip(names, pins, bits(code)):
        lines += [f"V{name} {name} 0 dc {level}", f"R{name} {name} {pin} 1k"]
    return lines


def settle_deck(netlist, process, path):
    lines = [f"* Settled core at 27 C, {process}, code 32", *bench(netlist, process, 32, 1.5, True)]
    lines += [".control", "set num_threads=1", "option temp=27", f"save {' '.join(f'v({n})' for n in NODES)} i(vdda)",
              f"tran 2u {SETTLE_STOP} uic",
              f"meas tran early avg v(vref) from={SETTLE_STOP - 0.6e-3} to={SETTLE_STOP - 0.5e-3}",
              f"meas tran late avg v(vref) from={SETTLE_STOP - 0.1e-3} to={SETTLE_STOP}"]
    for index, node in enumerate(NODES):
        lines.append(f"meas tran node{index} avg v({node}) from={SETTLE_STOP - 0.1e-3} to={SETTLE_STOP}")
        lines.append(f'echo "node{index} = $&node{index}"')
    lines += ["meas tran idda avg i(vdda) from=4.9m to=5m", 'echo "idda = $&idda"',
              "let drift = abs(late - early)", 'echo "drift = $&drift"']

    # A second start at 70 C and 1.8 V shows whether the kick latches the loop in its upper root.
    if process == "ff":
        lines += ["option temp=70", "alter @vdda[pwl] = [ 0 0 10u 1.8 ]", "save v(vref)", "tran 2u 3m uic",
                  "meas tran hot_start avg v(vref) from=2.9m to=3m", 'echo "hot_start = $&hot_start"']
    lines += [".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def nodeset_lines(state, vdda):
    # PB and KICK ride on VDDA, so their nodesets keep the settled distance from it.
    values = []
    for index, node in enumerate(NODES):
        value = state[f"node{index}"]
        if node in ("xcore.pb", "xcore.x1.kick"):
            value += vdda - 1.5
        values.append(f"v({node})={value:.6g}")
    return [".nodeset " + " ".join(values)]


def op_lines(code, vdda, temp, tag):
    lines = [f"option temp={temp}", f"alter vdda dc={vdda}"]
    for name, level in zip([f"vbit{bit}" for bit in range(5)] + ["vbit5n"], bits(code)):
        lines.append(f"alter {name} dc={'$&vddd_level' if level != '0' else 0}")
    lines += ["op", "let vr = v(vref)", "let ic = -i(vdda)", f'echo "{tag}_vref = $&vr"', f'echo "{tag}_idda = $&ic"']
    return lines


def dc_deck(netlist, process, state, path, codes_ops, sweeps, out):
    lines = [f"* Screening sweeps, {process}", *bench(netlist, process, 32, 1.5, False)]
    lines += nodeset_lines(state, 1.5)
    probe = "@m.xcore.x2.xm2_0.msky130_fd_pr__nfet_g5v0d10v5[id]"
    lines += ["Vddd_level vddd_level 0 dc {vddd}", ".control", "set num_threads=1",
              f"save v(vref) i(vdda) v(vddd_level) {probe}", "op", "let vddd_level = v(vddd_level)", "let vr = v(vref)", 'echo "check_vref = $&vr"']
    for code, vdda, temp, tag in codes_ops:
        lines += op_lines(code, vdda, temp, tag)
    for code, vdda, tag in sweeps:
        lines += op_lines(code, vdda, 27, f"start_{tag}")
        lines += ["dc temp 0 70 5", f"wrdata {out}/{tag}.txt v(vref) i(vdda) {probe}"]
    lines += [".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


# RUNS
def ngspice(deck):
    log = deck.with_suffix(".log")
    # ngspice writes the model checker's bsim4v5.out into its working folder, so it runs in the candidate's.
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True, timeout=3000)
    log.write_text(done.stdout + done.stderr)
    text = done.stdout
    if done.returncode != 0 or re.search(r"^(Error|ERROR)", done.stdout + done.stderr, re.M):
        raise ScreenError(f"{deck.name}: ngspice failed, see {log}")
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise ScreenError(f"{deck.name}: {name} = {value} is not a number") from None
    return figures


def need(figures, name, deck):
    if name not in figures:
        raise ScreenError(f"{deck}: no {name} in the output")
    return figures[name]


def settle(folder, netlist, process):
    deck = folder / f"settle_{process}.sp"
    settle_deck(netlist, process, deck)
    state = ngspice(deck)
    for index in range(len(NODES)):
        need(state, f"node{index}", deck.name)
    if need(state, "drift", deck.name) > SETTLE_DRIFT:
        raise ScreenError(f"{deck.name}: VREF still moves {state['drift'] * 1e3:.3f} mV in the last 0.5 ms")
    if state["node4"] < LIVE_VREF:
        raise ScreenError(f"{deck.name}: VREF {state['node4']:.4f} V, the transient did not start the core")
    return state


def code_ops(folder, netlist, process, state):
    ops = [(code, 1.5, 27, f"c{code}") for code in range(64)]
    if process == "ff":
        ops += [(code, 1.8, 70, f"h{code}") for code in range(64)]
    deck = folder / f"codes_{process}.sp"
    dc_deck(netlist, process, state, deck, ops, [], folder)
    figures = ngspice(deck)
    check = need(figures, "check_vref", deck.name)
    if abs(check - state["node4"]) > NODESET_LIMIT:
        raise ScreenError(f"{deck.name}: VREF at the nodeset point {check * 1e3:.3f} mV against "
                          f"{state['node4'] * 1e3:.3f} mV in the transient")
    result = {"check_vref": check, "tran_vref": state["node4"], "tran_current": -state["idda"],
              "codes": [need(figures, f"c{code}_vref", deck.name) for code in range(64)]}
    if process == "ff":
        result["hot_codes"] = [need(figures, f"h{code}_vref", deck.name) for code in range(64)]
    for values in (result["codes"], result.get("hot_codes", [])):
        if values and min(values) < LIVE_VREF:
            raise ScreenError(f"{deck.name}: VREF {min(values):.4f} V at one code, the core fell to zero current")
    return result


def sweeps(folder, netlist, process, state, codes):
    runs = [(code, vdda, f"{process}_c{code}_v{vdda:g}") for code in codes for vdda in SUPPLIES]
    deck = folder / f"sweeps_{process}.sp"
    dc_deck(netlist, process, state, deck, [], runs, folder)
    ngspice(deck)
    result = {}
    for code, vdda, tag in runs:
        rows = metrics.read_table(folder / f"{tag}.txt", 3)
        temps = [row[0] for row in rows]
        vref = [row[1] for row in rows]
        if min(vref) < LIVE_VREF:
            raise ScreenError(f"{tag}: VREF {min(vref):.4f} V in the sweep, the core fell to zero current")
        peak_temp, cold, hot = metrics.drops(temps, vref, what=tag)
        current = {round(temp): -row[2] for temp, row in zip(temps, rows)}
        generator = {round(temp): row[3] for temp, row in zip(temps, rows)}
        result[tag] = {"code": code, "vdda": vdda, "tc": metrics.box_tc(temps, vref, tag), "peak_temp": peak_temp,
                       "cold_mv": 1e3 * cold, "hot_mv": 1e3 * hot, "vref": vref,
                       "core_na": {str(t): 1e9 * current[t] for t in (0, 25, 70)},
                       "generator_na": {str(t): 1e9 * generator[t] for t in (0, 25, 70)}}
    return result


def screen(name, table, out):
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    core = Core.from_table(table)
    netlist = folder / "core.spice"
    netlist.write_text(core_netlist(core, (ROOT / "spice" / "ibaref_startup.spice").read_text()))

    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        states = dict(zip(CORNERS, pool.map(lambda process: settle(folder, netlist, process), CORNERS)))
        codes = dict(zip(CORNERS, pool.map(lambda process: code_ops(folder, netlist, process, states[process]),
                                           CORNERS)))
        vref32 = codes["tt"]["codes"][32]
        step32 = codes["tt"]["codes"][33] - vref32
        target = NOMINAL if abs(vref32 - NOMINAL) <= step32 else vref32
        trimmed = {process: metrics.fsm_code(codes[process]["codes"], target) for process in CORNERS}
        jobs = {process: pool.submit(sweeps, folder, netlist, process, states[process],
                                     sorted(set(SWEPT_CODES) | {trimmed[process]})) for process in CORNERS}
        swept = {process: job.result() for process, job in jobs.items()}
    hot_start = need(states["ff"], "hot_start", "settle_ff.sp")
    hot_dc = swept["ff"]["ff_c32_v1.8"]["vref"][-1]

    report = {"name": name, "about": table.get("about", ""), "core": table, "target": target, "trimmed": trimmed,
              "codes": codes, "sweeps": swept,
              "hot_start": hot_start, "hot_dc": hot_dc}
    (folder / "report.json").write_text(json.dumps(report, indent=1))
    return report


# NODE C/I AT SS, 0 C
# Gate area at full Cox, drain and source junctions from the netlist's ad and pd, and for an isolated
# p-well a well-to-deep-n-well junction over the device area plus 1 um each side. Estimates for ranking.
COX_THIN = 8.3e-15
COX_THICK = 3.0e-15
JUNCTION_AREA = 1.0e-15
JUNCTION_EDGE = 0.1e-15
WELL_AREA = 0.1e-15
NEXT_STAGE = 2.0e-12


def junction(w):
    return JUNCTION_AREA * w * 0.29 + JUNCTION_EDGE * 2 * (w + 0.29)


def node_capacitance(core):
    units = (core.base + 63) * core.stack
    unit_gate = COX_THIN * core.unit_w * core.unit_l
    unit_well = WELL_AREA * (core.unit_w + 2) * (core.unit_l + 2)
    load_units = core.base + 63
    wells = {"VREF": 0.0, "X": 0.0}
    for choice in (core.top_body, core.bottom_body):
        if choice in wells:
            wells[choice] += load_units * unit_well
    if core.m3_body in wells:
        wells[core.m3_body] += WELL_AREA * (core.m3_w + 2) * (core.m3_l + 2)
    mirror_gate = COX_THIN * core.mirror_w * core.mirror_l
    return {
        "PB": (3 + core.copies) * mirror_gate + COX_THIN * 16 * 8 + junction(core.mirror_w) + junction(core.m1_w),
        "NG": COX_THIN * core.m3_w * core.m3_l + core.m2_series * COX_THICK * core.m2_w * core.m2_l
        + junction(core.mirror_w) + junction(core.m3_w) + junction(0.42),
        "NM": COX_THIN * core.m1_w * core.m1_l + 6 * COX_THIN * 0.42 * 8 + junction(core.m3_w) + junction(core.m2_w),
        "X": core.m8_series * COX_THICK * core.m8_w * core.m8_l + units * unit_gate + core.copies * junction(core.mirror_w)
        + load_units * junction(core.unit_w) + junction(0.42) + wells["X"],
        "VREF": NEXT_STAGE + junction(core.m8_w) + core.base * junction(core.unit_w) + 6 * junction(1) + wells["VREF"],
    }


def time_constants(report):
    """C/I in ms of each node at ss, 0 C, 1.4 V, code 32."""
    core = Core.from_table(report["core"])
    generator = 1e-9 * report["sweeps"]["ss"]["ss_c32_v1.4"]["generator_na"]["0"]
    if generator <= 0:
        raise ScreenError("no generator current at ss, 0 C")
    current = {"PB": generator, "NG": generator, "NM": generator, "X": core.copies * generator,
               "VREF": core.copies * generator}
    return {node: 1e3 * c / current[node] for node, c in node_capacitance(core).items()}, core.copies * generator


# REPORT
def summary(report):
    lines = [f"candidate {report['name']}: {report['about']}"]
    codes = report["codes"]
    tt = codes["tt"]["codes"]
    lines.append(f"vref32_tt_mv = {1e3 * tt[32]:.3f}")
    lines.append(f"target_mv = {1e3 * report['target']:.3f}")
    lines.append(f"nodeset_error_mv = {1e3 * max(abs(c['check_vref'] - c['tran_vref']) for c in codes.values()):.4f}")
    for process in ("ss", "ff"):
        lines.append(f"offset32_{process}_mv = {1e3 * (codes[process]['codes'][32] - tt[32]):.2f}")
        low, high = metrics.range_margin(codes[process]["codes"], codes[process]["codes"][32])
        lines.append(f"range_steps_{process} = {min(low, high):.1f}")
    small, small_code, large, large_code = metrics.steps(codes["ff"]["hot_codes"])
    lines.append(f"step_max_ff_hot_pct = {large:.3f}")
    lines.append(f"step_min_ff_hot_pct = {small:.3f}")
    for process in CORNERS:
        code = report["trimmed"][process]
        worst = 0
        for vdda in SUPPLIES:
            run = report["sweeps"][process][f"{process}_c{code}_v{vdda:g}"]
            worst = max(worst, run["tc"])
            lines.append(f"{process}_trim{code}_v{vdda:g}: tc {run['tc']:.1f} ppm/C, cold {run['cold_mv']:.2f} mV, "
                         f"hot {run['hot_mv']:.2f} mV, peak {run['peak_temp']:g} C")
        lines.append(f"tc_trimmed_{process} = {worst:.1f}")
        for code in SWEPT_CODES:
            run = report["sweeps"][process][f"{process}_c{code}_v1.5"]
            lines.append(f"{process}_c{code}_v1.5: tc {run['tc']:.1f} ppm/C, cold {run['cold_mv']:.2f}, "
                         f"hot {run['hot_mv']:.2f} mV")
        run = report["sweeps"][process][f"{process}_c32_v1.5"]
        lines.append(f"{process} core current at 0/25/70 C: " + " / ".join(f"{v:.2f}" for v in run["core_na"].values())
                     + " nA; M2 " + " / ".join(f"{v:.3f}" for v in run["generator_na"].values()) + " nA")
    lines.append(f"core_tt_27_na = {1e9 * codes['tt']['tran_current']:.2f}")
    lines.append(f"hot_start_mv = {1e3 * report['hot_start']:.2f} (DC sweep {1e3 * report['hot_dc']:.2f})")
    lines.append(f"core_tt_70_na = {report['sweeps']['tt']['tt_c32_v1.5']['core_na']['70']:.1f}")
    lines.append(f"core_ff_70_na = {report['sweeps']['ff']['ff_c32_v1.8']['core_na']['70']:.1f}")
    constants, branch = time_constants(report)
    lines.append(f"m7_ss_0_na = {1e9 * branch:.2f}")
    lines.append("c_over_i_ss_0_ms: " + ", ".join(f"{node} {value:.3f}" for node, value in constants.items()))
    return "\n".join(lines)


def hot_start(report):
    if "hot_start" not in report:
        return "not run"
    return "low root" if abs(report["hot_start"] - report["hot_dc"]) < 0.02 * report["hot_dc"] else "upper root"


def table_row(report):
    codes = report["codes"]
    worst = {}
    for process in CORNERS:
        code = report["trimmed"][process]
        worst[process] = max(report["sweeps"][process][f"{process}_c{code}_v{vdda:g}"]["tc"] for vdda in SUPPLIES)
    tt14 = report["sweeps"]["tt"][f"tt_c{report['trimmed']['tt']}_v1.4"]
    constants, branch = time_constants(report)
    hot = metrics.steps(codes["ff"]["hot_codes"])[2]
    cover = min(min(metrics.range_margin(codes[p]["codes"], codes[p]["codes"][32])) for p in ("ss", "ff"))
    cells = [report["name"], f"{1e3 * codes['tt']['codes'][32]:.2f}", f"{worst['tt']:.1f}",
             f"{tt14['cold_mv']:.2f} / {tt14['hot_mv']:.2f}", f"{worst['ss']:.0f}", f"{worst['ff']:.0f}",
             f"{1e3 * (codes['ss']['codes'][32] - codes['tt']['codes'][32]):+.1f} / "
             f"{1e3 * (codes['ff']['codes'][32] - codes['tt']['codes'][32]):+.1f}",
             f"{1e9 * codes['tt']['tran_current']:.1f}", f"{report['sweeps']['tt']['tt_c32_v1.5']['core_na']['70']:.0f} / "
             f"{report['sweeps']['ff']['ff_c32_v1.8']['core_na']['70']:.0f}", f"{1e9 * branch:.2f}",
             " / ".join(f"{constants[node]:.1f}" for node in ("PB", "NG", "NM")) + f" / {constants['X']:.2f}"
             + f" / {constants['VREF']:.2f}", f"{hot:.3f}", f"{cover:.0f}", hot_start(report)]
    return "| " + " | ".join(cells) + " |"


def main():
    parser = argparse.ArgumentParser(description="Temperature screening of core candidates")
    parser.add_argument("candidates", nargs="*", help="names in the candidate file (default: all)")
    parser.add_argument("--file", default=str(ROOT / "benches" / "screen" / "candidates.toml"))
    parser.add_argument("--out", default=str(ROOT / "build" / "screen"))
    parser.add_argument("--table", action="store_true", help="print table rows from earlier runs in --out")
    args = parser.parse_args()
    table = tomllib.loads(Path(args.file).read_text())
    names = args.candidates or list(table)
    if args.table:
        for name in names:
            path = Path(args.out) / name / "report.json"
            if path.is_file():
                print(table_row(json.loads(path.read_text())))
        return 0
    failed = 0
    for name in names:
        if name not in table:
            print(f"ERROR: no candidate {name} in {args.file}")
            failed += 1
            continue
        try:
            print(summary(screen(name, table[name], Path(args.out).resolve())), flush=True)
        except (ScreenError, ValueError, subprocess.TimeoutExpired) as error:
            print(f"ERROR: candidate {name}: {error}", flush=True)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
