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


def trimmed(temp):
    return 0.2240 + 2e-5 * (temp - 27) - 2e-7 * (temp - 35) ** 2


# TC_TRIM AT TT, 1.5 V
text = OPENING.format(title="tt, 1.5 v, 27 c") + ANALYSIS.format(temp=27) + counted(code_sweep())
text += "trim_code = 48\n"
sweep = []
for step in range(15):
    temp = 5 * step
    sweep.append(float(f"{trimmed(temp):.6e}"))
    text += ANALYSIS.format(temp=temp) + measure("vref_at", sweep[-1], 2.8e-3, 3e-3)
tc = 1e6 * (max(sweep) - min(sweep)) / (sum(sweep) / len(sweep) * 70)
text += f"tc_ppm = {tc:.6g}\nNote: Simulation executed from .control section \n"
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
