# IBAREF

IBAREF is a trimmed nanowatt voltage reference hard macro for the always-on domain of SKY130 (sky130A) chips. Its output is the gate-source difference of a thick-oxide nfet_g5v0d10v5 and a thin-oxide nfet_01v8 that carry one subthreshold current. A self-biased generator built from the same two device types sets that current, and the load copies the generator's structure, following the current generator and active load of "Nano-Watt Voltage References with Sub-10 ppm/°C Temperature Coefficients" (Dai and Lin, Section 2). A 6-bit code adds binary-weighted segments to the NV load device through NMOS switches, so no load branch is ever switched off. A successive-approximation FSM on the digital supply finds the code against a target that the tester forces, with a comparator that is powered only during trim.

This is the first cut of the whole circuit: every block is transistors on the schematic, the FSM runs in the loop through Verilator, and the typical-corner trim is signed off as a met row. Corners, mismatch, layout and the model come next, and their open items are in `signoff/pending`.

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

Figures below are from the schematic netlists (no layout exists yet), at the corners of the sign-off configuration: tt (1.5 V, 27 C), ss_cold (ss, 1.4 V, 0 C) and ff_hot (ff, 1.8 V, 70 C), with the digital supply at 1.8, 1.6 and 1.95 V. RESULTS_TABLE

VREF_NOTE

## Getting started

The tools are those of the machine's `chip` image: ngspice 45 with XSPICE and d_cosim, xschem, Verilator 5, Yosys with read_slang, Python 3 with pytest, and the project's sign-off tool `signoff`, which the project needs and does not contain. Two commands do all the set-up and checking on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Netlists every schematic from xschem into `build/netlist`, builds the FSM's cosimulation library with Verilator, and runs the main job: the whole circuit trimmed by the FSM at the typical corner, printing the final code, VREF and the trim error. |
| `make test` | Runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and runs the project's own tests (`tests/`). |

`.ci/run` installs what it needs, then calls `make build` and `make test`. CI_TIME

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
