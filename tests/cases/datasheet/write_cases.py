from pathlib import Path

HERE = Path(__file__).resolve().parent
OPENING = "* Written by tests/cases/datasheet/write_cases.py\nNote: Compatibility modes selected: hs a\n\n\nCircuit: * run at {title}\n\n"
ANALYSIS = ("Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000\n\n"
            "Using SPARSE 1.3 as Direct Linear Solver\n"
            "Operating point simulation skipped by 'uic',\n  now using transient initial conditions.\n\n"
            "No. of Data Rows : 1752\n")


def measure(name, value, start, stop):
    return f"{name:<20}=  {value:.6e} from=  {start:.6e} to=  {stop:.6e}\n"


def code_sweep():
    return [0.2000 + 0.0005 * code + 2e-6 * code * (63 - code) for code in range(64)]


def counted(vref):
    return "".join(measure("vref_at", value, 3.395e-3 + 0.5e-3 * code, 3.495e-3 + 0.5e-3 * code)
                   for code, value in enumerate(vref))


def point(name, value):
    return f"{name:<20}=  {value:.6e}\n"


def extreme(name, value, at):
    return f"{name:<20}=  {value:.6e} at=  {at:.6e}\n"


def settled(temp):
    return 224.0 - 0.001 * (temp - 27) ** 2


# TC_TRIM AT TT, 1.5 V
# The search ends at code 45 with VREF at 224.012 mV. Every temperature is held 3 ms, except 0 and
# 5 C, whose first hold does not settle and is rerun for 6 ms.
nominal_mv = 224.19
search_mv = 224.012
text = OPENING.format(title="tt, 1.5 v, 27 c") + ANALYSIS.format(temp=27)
text += "code = 45\ndone = 1\nfail = 0\n"
text += measure("vref_end", search_mv / 1000, 15.5e-3, 16e-3) + f"vref_mv = {search_mv:g}\n"
for strobe in range(6):
    at = 6.50002e-3 + 1e-3 * strobe
    before = search_mv / 1000 + 8e-3 / 2 ** strobe
    text += point("t_strobe", at) + measure("vref_before", before, at - 20e-6, at - 1e-6)
    text += extreme("vref_high", before + 26e-6, at + 12e-9) + extreme("vref_low", before - 45e-6, at + 1e-9)
text += ("\nError: measure  t_strobe  when(WHEN) : out of interval\n"
         " meas tran t_strobe when v(cmp_clk)=9.000000e-01 rise=7.000000e+00 failed!\n\n")
text += f"strobes = 6\nstrobe_excursion_mv = 0.045\nvref_error_pct = {100 * abs(search_mv - nominal_mv) / nominal_mv:.6g}\n"
text += "trim_code = 45\n"
sweep = []
for step in range(15):
    temp = 5 * step
    sweep.append(float(f"{settled(temp):.6g}"))
    holds = [3e-3, 6e-3] if temp < 10 else [3e-3]
    for hold in holds:
        end_mv, drift_mv = (sweep[-1], 0.004) if hold == holds[-1] else (sweep[-1] - 0.2, 0.5)
        text += ANALYSIS.format(temp=temp)
        text += measure("vref_half", (end_mv + drift_mv) / 1000, hold / 2 - 0.2e-3, hold / 2)
        text += measure("vref_end", end_mv / 1000, hold - 0.2e-3, hold)
    text += f"vref_mv_at_{temp} = {sweep[-1]:g}\nhold_ms_at_{temp} = {1000 * holds[-1]:g}\n"
tc = 1e6 * (max(sweep) - min(sweep)) / (sum(sweep) / len(sweep) * 70)
text += f"hold_longest_ms = 6\ntc_ppm = {tc:.6g}\nNote: Simulation executed from .control section \n"
(HERE / "tc_trim.log").write_text(text)

# TRIM_STEPS AT FF, 1.8 V, 70 C
vref = [float(f"{value:.6e}") for value in code_sweep()]
steps = [100 * (vref[code + 1] - vref[code]) / vref[code] for code in range(63)]
text = OPENING.format(title="ff, 1.8 v, 70 c, res low, cap low") + ANALYSIS.format(temp=70) + counted(vref)
text += f"step_min_pct = {min(steps):.6g}\nstep_max_pct = {max(steps):.6g}\n"
text += f"step_min_lower_code = {steps.index(min(steps))}\nstep_max_lower_code = {steps.index(max(steps))}\n"
text += "".join(f"vref_code{code}_mv = {1000 * vref[code]:.6g}\n" for code in (0, 32, 63))
text += "Note: Simulation executed from .control section \n"
(HERE / "trim_steps.log").write_text(text)

# SUPPLY_CURRENT AT SS, 1.4 V, 0 C
text = OPENING.format(title="ss, 1.4 v, 0 c, res high, cap high") + ANALYSIS.format(temp=0)
text += measure("idda", -4.6618e-9, 5e-3, 6e-3) + measure("vref_end", 0.21221, 5e-3, 6e-3)
text += "core_current_na = 4.6618\nvref_mv = 212.21\nNote: Simulation executed from .control section \n"
(HERE / "supply_current.log").write_text(text)
