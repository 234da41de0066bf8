# IBAREF

IBAREF is a trimmed nanowatt voltage reference hard macro for the always-on domain of SKY130 (sky130A) chips. Its output is the gate-source difference of a thick-oxide nfet_g5v0d10v5 and a thin-oxide nfet_01v8 that carry one subthreshold current. A self-biased generator built from the same two device types sets that current, and the load copies the generator's structure, following the current generator and active load of "Nano-Watt Voltage References with Sub-10 ppm/°C Temperature Coefficients" (Dai and Lin, Section 2). A 6-bit code adds binary-weighted segments to the NV load device through NMOS switches, so no load branch is ever switched off. A successive-approximation FSM on the digital supply finds the code against a target that the tester forces, with a comparator that is powered only during trim.

This is the first cut of the whole circuit: every block is transistors on the schematic, the FSM runs in the loop through Verilator, and the typical-corner trim is a met row of `signoff run`. Corners, mismatch, layout and the model come next, and their open items are in `signoff/pending`.

## Block diagram

```
 VDDA ──┬──────────────┬─────────────────┬─────────────────────────┐
        │              │                 │                         │
  ibaref_startup ─kick─> ibaref_generator ─PB, NM─> ibaref_load ─── VREF ──> user (gate load, 2 pF in the benches)
                                                     ^ TRIM0..4, TRIM5_N   │
  ──────────── ibaref_core (VDDA) ───────────────────┼─────────────────────┤
                                                     │ sky130_fd_sc_hd     v
 VDDD ── ibaref_trim_fsm (RTL) ── code, cmp_en, cmp_clk ──> buffers ──> ibaref_comparator <── VTARGET (tester, 10 kΩ, 10 pF)
            ^ CLK 1 kHz, RST_N, START        <──────── decision ───────────┘  (preamplifier, StrongARM, SR latch)
            └──> TRIM[5:0], DONE, FAIL pins (to fuses and tester)
```

## Results

Figures below are from the schematic netlists (no layout exists yet), at the corners of the sign-off configuration: tt (1.5 V, 27 C), ss_cold (ss, 1.4 V, 0 C) and ff_hot (ff, 1.8 V, 70 C), with the digital supply at 1.8, 1.6 and 1.95 V. Every figure is the worst case of the run named below it.

| Row | Limit | Figure | Where |
|---|---|---|---|
| VREF error after the FSM's trim search, typical corner (trim_loop_typical) | at most 2% | 0.002% (code 32) | tt |
| VREF error after trim, every corner (vref_trimmed) | at most 2% | 0.30% | ff_hot, 1.5 V, 27 C |
| VREF error after trim, 10 mismatch samples (vref_trimmed_mismatch) | at most 2% | 0.69% | tt, sample 2 |
| Box TC after trim, 0 to 70 C, VDDA 1.4, 1.5 and 1.8 V, 10 samples (tc_trimmed) | at most 200 ppm/C | **201.1 ppm/C, missed** (158.6 to 201.1, 2 of 30 runs above) | tt, 1.4 V, sample 9 |
| Box TC after trim, stretch goal | at most 80 ppm/C | 201.1 ppm/C, missed (printed only) | as above |
| Line sensitivity, 1.4 to 1.8 V, 27 C | at most 4 %/V | 1.69 %/V | ss_cold |
| Core supply current, comparator off | at most 100 nA | 47.1 nA | tt, 1.5 V, 27 C |
| Settling after a 10 us supply ramp | at most 2 ms | 0.80 ms | ss_cold |
| Start-up on a 10 ms ramp, time after the ramp | at most 2 ms | 0.11 ms | ss_cold |
| Smallest trim step | positive | 0.121% | ss_cold |
| Largest trim step | at most 1.0% | 0.773% (code 0 to 1) | ff_hot |
| Comparator offset, sigma of 30 samples | at most 0.5 mV | 0.298 mV | tt |
| Model agreement, FSM bench, reset test and flow | see `signoff/pending` | not built yet | |

The trimmed-TC row is missed after three recorded design attempts. VREF bows over temperature because the slope factor of nfet_g5v0d10v5 falls with temperature at low current density, and a mismatch sample that is trimmed by the PTAT trim term gains tilt on top (design notes on the three TC attempts).

The project's own rows are met at every corner: DONE high and FAIL low after the search, both start-up runs ending within 0.01% of the bench-started reference and at 95% to 104% of the nominal, and VREF with VDDD unpowered within 0.03% of its code-32 value. The largest VREF excursion at a strobe during the search is 0.08 mV (ff_hot).

Run: `signoff run signoff/ibaref.toml` inside `.ci/run` on a clean clone of commit eb350c7 (schematic netlists). Its verdict is SIGNOFF OPEN, with every failing row listed in `signoff/pending`, and both planted faults are caught.

The nominal VREF is declared once, in `benches/nominal.spice`, as 224.19 mV: VREF at code 32, tt, 1.5 V, 27 C with the 2 pF next stage, from the supply_current bench on the schematic. Every bench trims against it. It is below the 250 mV that the plan expected, because this kit's slope factors (about 1.55 for nfet_01v8 and 2.2 for nfet_g5v0d10v5 at the core's currents) differ from the plan's 1.4 and 1.15, which moves the zero-TC point of the output (see `doc/notes/core-vref-level.md`).

## Getting started

The tools are those of the machine's `chip` image: ngspice 45 with XSPICE and d_cosim, xschem, Verilator 5, Yosys with read_slang, Python 3 with pytest, and the project's sign-off tool `signoff`, which the project needs and does not contain. Two commands do all the set-up and checking on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Netlists every schematic from xschem into `build/netlist`, builds the FSM's cosimulation library with Verilator, and runs the main job: the whole circuit trimmed by the FSM at the typical corner, printing the final code, VREF and the trim error. |
| `make test` | Runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and runs the project's own tests (`tests/`). |

`.ci/run` installs what it needs, then calls `make build` and `make test`. On a clean clone with an empty HOME it took 23 minutes 26 seconds of wall time on 8 cores (commit eb350c7), of which the specification rows take about 22 minutes.

`make netlists` renews the committed netlists in `spice/` from the schematics. Sign-off simulates `spice/` and checks that it equals a fresh netlist of the schematics.

## Sign-off

`signoff` judges the project against the locked limits of the specification (`signoff/ibaref.limits.toml`, an unchanged copy of the locked file). Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows or parts are still open the verdict is SIGNOFF OPEN, and every open item stands in `signoff/pending` with its reason. Next to the locked rows, `signoff/ibaref.toml` holds rows of the project's own: DONE high and FAIL low after the FSM's search at every corner, VREF at the end of both start-up runs within 1% of a run started by the bench and within 80% to 120% of the nominal (so a core that stays in its zero-current or high-current state fails), and VREF with VDDD unpowered within 1% of the code-32 value.

While designing, one bench at one corner is run with `signoff sim signoff/ibaref.toml BENCH --corner tt`.

## Top level

| Port | Direction | Supply | Description |
|---|---|---|---|
| VDDA | supply | | Analog supply of the core, 1.4 to 1.8 V |
| VDDD | supply | | Digital supply of the comparator and the trim-bus drivers, 1.6 to 1.95 V |
| VSS | supply | | Ground |
| VREF | out | VDDA | Reference output, for gate loads only (about 3 MΩ at tt) |
| VTARGET | in | | Target forced by the tester during trim |
| TRIM0..TRIM4 | in | VDDD | Trim code bits 0 to 4 from the FSM |
| TRIM5_N | in | VDDD | Trim code bit 5, inverted. A low or unpowered bus means code 32 |
| CMP_EN | in | VDDD | Powers the comparator |
| CMP_CLK | in | VDDD | Comparator strobe: the decision is taken on the rising edge |
| CMP_OUT | out | VDDD | High when VREF is above VTARGET |

The FSM (`rtl/ibaref_trim_fsm.sv`) drives the top level's trim bus and comparator controls, and it puts the true code on its own pins for the fuses. It resets to code 32, waits 4 cycles after START, then decides one bit a cycle from the MSB: a trial code on a rising clock edge, the strobe on the falling edge, the decision read on the next rising edge. A bit is kept while VREF is below VTARGET. A search that ends at code 0 strobes code 0 once more, and FAIL is asserted at code 63, or at code 0 with VREF(0) above VTARGET. After DONE the comparator is off and the FSM's clock is gated.

## Trim procedure

- Hold the part at 27 C with VDDA at 1.5 V and VDDD powered, and force VTARGET to the declared nominal through the tester's source.
- Release RST_N, clock at 1 kHz, and raise START across one rising edge. DONE rises 11 or 12 cycles later.
- Wait at least 2.5 ms after DONE before measuring VREF, because the comparator's input charge leaves VREF when it is powered off.
- With FAIL asserted, the code is at an end of the range (63 with VREF below target, or 0 with VREF above it). Such a part is rejected.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | Schematics and symbols of every block, one block a file (`ibaref_load.sch` and `ibaref_comparator.sch` are typed out by the scripts beside them) |
| `spice/` | Netlists written from the schematics by `make netlists` |
| `rtl/` | Trim FSM, clock gate and the cosimulation wrapper |
| `benches/` | ngspice decks of every row, their shared fixtures and the measurement code (`benches/measure/`) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement code and of the FSM in cosimulation, their decks (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | Design review table and the notes on design failures |
