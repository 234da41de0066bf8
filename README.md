# IBAREF

IBAREF is a trimmed nanowatt voltage reference hard macro for the always-on domain of SKY130 (sky130A) chips. Its output is the gate-source difference of a thick-oxide nfet_g5v0d10v5 and a thin-oxide nfet_01v8 that carry one subthreshold current. A self-biased generator built from the same two device types sets that current, and the load copies the generator's structure, following the current generator and active load of "Nano-Watt Voltage References with Sub-10 ppm/°C Temperature Coefficients" (Dai and Lin, Section 2). A 6-bit code adds binary-weighted segments to the NV load device through NMOS switches, so no load branch is ever switched off. A successive-approximation FSM on the digital supply finds the code against a target that the tester forces, with a comparator that is powered only during trim.

The whole circuit runs as transistors at every corner and on mismatch samples, with the FSM in the loop through Verilator. The core (start-up, generator and load) is drawn by one Magic script, passes DRC, LVS and its core-current row in its own sign-off, and every row of the specification simulates its extracted netlist. The comparator is drawn by a second script, passes DRC, LVS and its offset row in its own sign-off, and the rows simulate its extracted netlist too. Its input pair is parked on VTARGET while it is off and handed to VREF on a slow ramp after it is enabled, so switching it on and off moves VREF by well under 1 mV. A real-number SystemVerilog model, fitted in CI from runs of the extracted core, agrees with the transistors within 0.23 mV on all 64 codes at each corner's own temperature and supply (model_agreement in the results below), and the FSM has a self-checking testbench around it, a reset test and a routed OpenROAD flow. Every row of the specification is met except the trimmed TC, which stays open in `signoff/pending`, and the start-up discharges its kick node after every dip of the supply, so the core returns from a brown-out within 1.65 ms at ss, 0 C. The datasheet is [doc/datasheet.md](doc/datasheet.md).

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

Figures are from the whole `signoff run signoff/ibaref.toml` inside `.ci/run` on a clean clone of commit fba61e0, where ibaref_core and ibaref_comparator are their extracted layouts (capacitance only). The corners are tt (1.5 V, 27 C), ss_cold (ss, 1.4 V, 0 C) and ff_hot (ff, 1.8 V, 70 C), with the digital supply at 1.8, 1.6 and 1.95 V. Each figure is the worst case over the run.

| Row | Limit | Extracted core and comparator |
|---|---|---|
| VREF error after the FSM's trim search, typical corner (trim_loop_typical) | at most 2% | 0.13% |
| VREF error after trim, every corner (vref_trimmed) | at most 2% | 0.14% (ss_cold) |
| VREF error after trim, 10 mismatch samples (vref_trimmed_mismatch) | at most 2% | 0.40% |
| Box TC after trim, 0 to 70 C, VDDA 1.4, 1.5 and 1.8 V, 10 samples (tc_trimmed) | at most 200 ppm/C | **217.5 ppm/C, missed** (5 of 30 runs above; 162.9 to 217.5) |
| Box TC after trim, stretch goal | at most 80 ppm/C | missed (printed only) |
| Line sensitivity, 1.4 to 1.8 V, 27 C | at most 4 %/V | 0.99 %/V (ss_cold) |
| Core supply current, comparator off, tt | at most 100 nA | 45.7 nA |
| Settling after a 10 us supply ramp | at most 2 ms | 1.52 ms (ss_cold), 0.043 ms (ff_hot) |
| Start-up on a 10 ms ramp, time after the ramp | at most 2 ms | 0 ms at every corner |
| Smallest trim step | positive | 0.133% (ss_cold) |
| Largest trim step | at most 1.0% | 0.770% (ff_hot) |
| Comparator offset, sigma of 30 samples (extracted comparator) | at most 0.5 mV | 0.341 mV |
| Model agreement, all 64 codes at the corner's temperature and supply (model_agreement) | at most 1 mV | 0.23 mV (ff_hot), 0.13 mV (ss_cold) |
| FSM testbench around the model: failures, cases (fsm_bench) | 0 failures, at least 64 cases | 0 failures in 101 cases |
| FSM reset test in Icarus: unknown outputs, bits checked (fsm_reset) | 0 unknown, at least 1 checked | 0 unknown of 242 |
| OpenROAD flow on sky130_fd_sc_hd: route violations | 0 | 0 |
| Setup and hold slack, slow Liberty corner, 5% derate | at least 0 ns | 28.39 ns, 0.28 ns |
| Setup and hold slack, fast Liberty corner, 5% derate | at least 0 ns | 29.65 ns, 0.12 ns |

The comparator's own rows of the project are met at every corner in the same run:

| Row | Limit | Extracted core and comparator |
|---|---|---|
| VREF step at either edge of CMP_EN during the search (cmp_enable_step) | at most 1 mV | 0.38 mV (ss_cold, rise), 0.30 mV (ff_hot, fall) |
| VREF from 0.5 ms after DONE, against its settled value (vref_after_done) | at most 0.05% | 0.0012% (ss_cold) |
| VREF step at comparator power-up: comparator alone, VREF from 3 MΩ and 2 pF, VDDD ramps in 100 ns or 1 ms with CMP_EN high; the macro's own wiring, which also moves VREF on a fast VDDD ramp with CMP_EN low, is not included (cmp_powerup_step) | at most 1 mV | 0.70 mV (ff_hot) |
| VDDD current with EN low (cmp_off_vddd_current) | at most 0.15 nA | 0.042 nA (ff_hot) |
| Current out of VREF with EN low (cmp_off_vref_current) | at most 10 pA | 0.07 pA (ff_hot) |
| Input capacitance on VREF with EN low, tt (cmp_off_input_cap) | at most 0.1 pF | 0.0022 pF |
| Wrong decisions at the widest and smallest inputs of the search (comparator_decision_errors) | none | none |

The trimmed-TC row is missed after six recorded design attempts, each with its design note. VREF bows over temperature because the slope factor of nfet_g5v0d10v5 falls with temperature at low current density, and the mismatch of M2 and M8 adds about 13 ppm/C of box TC per sigma, partly as a tilt that the PTAT trim cannot remove. The tc_trim bench takes its code from the FSM and comparator on the same sample and holds every temperature until VREF has settled. The comparator's decisions move with its circuit and layout, so the 30 CI runs differ from earlier ones (225.4 ppm/C worst, 3 of 30 above, on commit aac8351, before the comparator's quiet enable). A seventh attempt, the denser generator with the lower load device's body on its stack midpoint, gives 172.9 ppm/C worst over the same 30 runs on the schematic, but only once the loop starts in its low root: with today's start-up every run at 1.8 V latches in the upper root above 50 C. A start-up whose kick the loop's returned current takes away before the middle root is planned and reviewed, and it held the low root in every schematic transient up to ff, 90 C. Neither is in the product or the layout yet (design notes on the seventh TC attempt and on the start-up against the root map). The row binds at tt only. Of the project's rows at ss_cold and ff_hot (200 ppm/C at 1.5 V without mismatch), ss_cold is missed at 325.4 ppm/C and stands in `signoff/pending` with the analysis, and ff_hot is met at 193.1 ppm/C.

The first run with every row on the extracted core (commit 9495376) missed the settling, 10 ms ramp and VDDD-off rows at ss_cold: the node that gates the start-up kick sat at the threshold of the NMOS capacitor meant to hold it low, so the kick ran weak. A larger capacitor holds it low, and longer kick devices keep the stronger kick from latching the loop in its high-current state at ff_hot (design note on the extracted core's slow start). Against the schematic of the first drawn core, the extracted core draws 45.6 nA at tt instead of 47.15 nA.

The project's own rows are met at every corner on the extracted core: DONE high and FAIL low after the search, both start-up runs ending within 0.04% of the bench-started reference and at 94.6% to 104.1% of the nominal, VREF with VDDD unpowered within 0.12% of its code-32 value, and no wrong comparator decision at the widest input of the search (31.6 mV) or at half the smallest step (0.148 mV). The start-up margin rows run the settle bench on 10 mismatch samples at ss_cold and ff_hot, and every sample ends within 0.0003% of its forced-start reference and at 93.9% to 104.7% of the nominal. The brownout rows dip VDDA to 1.2 V down to 0 V at every corner and on 10 samples at ss_cold and ff_hot, and VREF is back within 1% after at most 1.54 ms (1.65 ms on the samples, ss_cold), with no dip left unreturned. The model's ready never stands while the core's VREF is outside 1% of its settled value (model_ready_not_early, 0 ms at every corner), and its start-up delay is 1.89 ms at tt, 2.33 ms at ss_cold and 1.31 ms at ff_hot, set by fresh starts on ramps of a few milliseconds, on which VREF overshoots longest (design note on the ringing after slow ramps). The model's level is a quartic in temperature, fitted to a 10 C sweep of the core at code 32, and at the 5 C points in between it stays within 0.038 mV of the core at every corner (model_temp_error; design note on the model's level over temperature). The FSM flow times the design at 100 ns instead of the 1 ms of its 1 kHz clock, because OpenSTA's single-precision times lose resolution at 1 ms; a shorter period only takes margin away. The largest VREF excursion at a strobe during the search is 0.13 mV (ff_hot) with the drawn comparator, and 0.44 mV on the extracted macro. The comparator parks its input pair on VTARGET while it is off and hands it to VREF on a slow ramp after CMP_EN rises, so the steps at its edges are 0.02 to 0.04 mV at the rise and 0.15 to 0.30 mV at the fall, at 1.5 V and 27 C, with 0.38 mV at the rise at ss_cold's own conditions, where the untrimmed gap to VTARGET is largest (design note on the comparator's quiet enable). The crossings (ss at 0 C with VDDA 1.8 V, ff at 70 C with VDDA 1.4 V, both with VDDD 1.6 V) were run once outside CI, the core's runs on its extracted netlist, and every block works there (design note on the crossings).

Supply rejection and noise are stretch rows of the project that gate nothing, with these goals and figures from the same CI run (extracted core, comparator off):

| Stretch row | Goal | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Rejection of a 10 mV VDDA ripple, 100 Hz | at least 60 dB | 53.7 | 44.6 | 49.5 |
| Rejection, 1 kHz | at least 50 dB | 48.5 | 36.6 | 49.3 |
| Rejection, 10 kHz | at least 45 dB | 38.8 | 37.0 | 44.0 |
| Output noise, 0.1 to 10 Hz | at most 5 uV rms | 3.76 | 6.63 | 4.61 |
| Output noise, 10 Hz to 100 kHz | at most 30 uV rms | 36.9 | 43.1 | 36.1 |
| Output noise density, 1 kHz | at most 250 nV/rtHz | 310 | 530 | 222 |

Every rejection goal and the wideband noise goal are missed at every corner. The 0.1 to 10 Hz noise goal is missed at ss_cold, and the 1 kHz density goal is met at ff_hot only. The noise is the output noise of `.noise` at the working operating point, a small-signal figure (datasheet, section on supply rejection and noise).

The declared nominal VREF is 224.19 mV: VREF at code 32, tt, 1.5 V, 27 C with the 2 pF next stage, from the supply_current bench on the schematic of the first cut. Every bench trims against it. It is below the 250 mV that the plan expected, because this kit's slope factors (about 1.55 for nfet_01v8 and 2.2 for nfet_g5v0d10v5 at the core's currents) differ from the plan's 1.4 and 1.15, which moves the zero-TC point of the output (design note on the VREF level).

## Layout

![Drawn core](doc/img/ibaref_core.png)

The core is drawn by `layout/ibaref_core.tcl` with the kit's Magic device generators, with every device size in one table at the top of the script, and `make layout` writes `build/layout/ibaref_core.gds`. It is 149.4 um by 145.3 um (21,707 um2). The PMOS mirror (MP4, MP5 and the eight MP6 copies) is one array with MP4 and MP5 cross-coupled about its centre and dummies at both ends of every row. M1 and M3 are interdigitated ABBA, M2 and M8 sit side by side in one thick-oxide region, and the 97 load units are one point-symmetric array of 3 by 35 slots with dummy units at its edges, so every segment's centroid falls on the base's. The start-up's arming capacitor CA joins the kick devices in the PMOS start-up row, and the discharge device MD with MA and MB joins the second NMOS row. An n-tap ring, a p-tap ring and tap rows inside the arrays tie the wells and substrate inside the cell.

`signoff run signoff/ibaref_core.toml` judges the drawn core alone: zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match (231 devices, 9 ports), and the core current at tt from its extracted netlist (45.68 nA with the core alone, against 47.15 nA on the schematic). It ends SIGNOFF PASS, and its planted fault (segment switch MSW4 on TRIM3) is caught by LVS. These figures come from `signoff run signoff/ibaref_core.toml` on commit 683b673 (extracted), whose layout is that of the commits after it. The wiring in the extracted netlist of that run is 2.39 pF in all, of which 0.77 pF is on X, 0.27 pF on PB, 0.10 pF on VREF, 0.12 pF on KICK and 0.07 pF on ARM. The picture is written by `make layout-png` (`doc/plots/layout_png.py`) from the GDS that the build draws.

![Drawn comparator](doc/img/ibaref_comparator.png)

The comparator is drawn by `layout/ibaref_comparator.tcl` in the same way, and `make layout` also writes `build/layout/ibaref_comparator.gds`. It covers 25,372 um2, about 128 um by 198 um. An n-tap ring in its own nwell on VDDD runs round the cell's p-tap ring as a guard, so that carriers from the comparator are collected before they reach the VDDA core. The matched devices are placed as follows:

- The input pair is a common-centroid quad of four-finger units, ABBA over BAAB, with 16 fingers of 10.94 um a side and a dummy finger on VDDD at both ends of each row.
- The load stacks (MLA, MLB, MXA, MXB) are placed one segment a slot in the same pattern, with segments 1 and 2 of each stack on one row and 3 and 4 on the next, and short dummies on VSS at the row ends.
- M1 and M2 are interdigitated ABBA between M3 and M4, and the reset devices and M5, M6 are mirrored about the StrongARM's centre. The MOS capacitors on OA and OB share one row.

The handover of the pair's gate sits outside the matched rows. MSI and MSK have a row of their own above the nwell, so INP runs only from the cell's top edge to the channel above them and no logic track crosses it. The ramp stack (MDC1 to MDC16) takes four PMOS rows between the bias row and the StrongARM, its capacitors (MDN1 to MDN8) two NMOS rows between the StrongARM and the loads, and the handover's logic follows the latch logic in the StrongARM's rows (design note on the comparator layout of the handover).

The enable devices (MBR1, MBR2, MBPS, MBNS and MTS) and every kind of the handover's devices have their own entries in the size table. Tracks and trunks are laid out in groups (input side, preamplifier outputs, StrongARM nodes, logic) with a VSS shield between groups, because the first drawing without them had a systematic offset of 1.1 mV (design note on the comparator layout's coupling).

`signoff run signoff/ibaref_comparator.toml` judges the drawn comparator alone and ends SIGNOFF PASS. Its schematic carries no estimated wire loads any more, because the drawn wires replace them, and every row of `signoff/ibaref.toml` simulates its extracted netlist (capacitance only) as it does the core's.

| Check | Result |
|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | 0 errors |
| LVS | 110 devices and 7 ports match |
| Wiring in the extracted netlist | 2.53 pF |
| Offset, sigma of 30 samples, tt, extracted (limit 0.5 mV) | 0.341 mV (0.309 mV on the schematic) |
| Offset without mismatch, tt, extracted | -0.045 mV |
| Kick on INP at the strobe, tt, extracted | 0.14 mV |
| Coupling to INP from GSI, PARK, EN, ENB, HND, HNDB, BEN, BENB and DLY, extracted (budget 0.1 fF) | 0.033 fF, all of it from GSI |

The DRC, LVS, wiring and 30-sample figures come from `signoff run signoff/ibaref_comparator.toml` inside the CI run on commit fba61e0 (extracted comparator, capacitance only), the schematic sigma from `signoff sim signoff/ibaref.toml comparator_offset --corner tt --schematic --samples 30` on commit 36f5194, and the figures without mismatch from `signoff sim signoff/ibaref_comparator.toml comparator_offset --corner tt --samples 0` on commit fba61e0. The 30 samples draw their mismatch in the order of the extracted devices, which differs from the schematic's, so the two sigmas come from different draws. The coupling figure is from the extraction of the layout of commit f0195b0, whose handover wiring is unchanged since (design note on the comparator layout of the handover).

### Macro

![Macro](doc/img/ibaref_top.png)

The macro (ibaref_top) is assembled by `layout/ibaref_top.tcl`, which reads the GDS of the core and the comparator that the build draws and finds their ports and rings by label and by the layers under them, so a redrawn block is placed as it now is. It covers 69,158 um2, about 301 um by 229 um, with the core on the left, the comparator on the right and their tops aligned; the comparator with its handover is the taller block and sets the height. The nine sky130_fd_sc_hd__buf_1 drivers sit in one row above the comparator with a sky130_fd_sc_hd__tapvpwrvgnd_1 between every two, on VDDD and VSS.

We keep m1 to m3 for the blocks. The top level runs every signal on m4 columns, joined where needed by m3 tracks in the channel between the blocks and the buffer row, and drops them by via3 onto the core's m3 trunks and the comparator's m3 port stubs. VDDA and VDDD each have their own m5 ring round their block, 2 um apart, and a VSS ring on m5 encloses both. Straps on m4 join the rings to the core's n-tap and p-tap rings, to the comparator's supply ports and to the rails of the buffer row. Every pin is an m4 stub at the top edge, labelled as a port. `make layout` also writes the macro's LEF (`build/layout/ibaref_top.lef`, not committed).

`signoff run signoff/ibaref_top.toml` judges the macro on its own and ends SIGNOFF PASS. LVS compares the layout with the top schematic less its estimated wire loads (Cw*), which `make layout` strips into `build/layout/ibaref_top.lvs.spice`, because the drawn wires replace them. The figures below are from that configuration inside the CI run on commit fba61e0, on the extracted macro (capacitance only, comparator and drivers included).

| Check | Result |
|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | 0 errors |
| LVS | 377 devices and 14 ports match |
| LEF | 3 of 3 items pass |
| VREF error after the FSM's trim search, tt (trim_loop_typical) | 0.13% at code 32 (223.90 mV), limit 2% |
| Wiring capacitance of the extracted macro | 5.30 pF |

In that run the largest VREF excursion at a strobe is 0.42 mV, against at most 0.13 mV in the specification's runs, whose top level has estimated wires. The VREF step when CMP_EN falls is 0.59 mV on the extracted macro against 0.22 mV there, and the step at the rise 0.05 mV. The pair's gate wiring (17 fF to TAIL and 15 fF to OA) is on GP now, which reaches VREF through MSI. Of the handover's and the enable's nets, VREF couples to GSI (0.03 fF) inside the comparator and to cmp_en_int (0.08 fF) where the top level's CMP_EN column crosses VREF's track. The top level's own share was cut by giving VREF the lowest channel track, away from the strobe and the trim bus (design note on the coupling of VREF in the top level). `signoff/ibaref.toml` lists the leaf blocks alone, so its rows simulate the extracted core and comparator with the top level's estimated wires.

## Getting started

The tools are those of the machine's `chip` image: ngspice 45 with XSPICE and d_cosim, xschem, Magic, Verilator 5, Icarus Verilog 13, Yosys with read_slang, OpenROAD-flow-scripts, Python 3 with pytest and matplotlib, and the project's sign-off tool `signoff`, which the project needs and does not contain. Two commands do all the set-up and checking on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Netlists every schematic from xschem into `build/netlist`, builds the FSM's cosimulation library with Verilator, draws the core, the comparator and the macro with Magic, and runs the main job: the whole circuit trimmed by the FSM at the typical corner, printing the final code, VREF and the trim error. |
| `make test` | Runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and runs the project's own tests (`tests/`). |

`.ci/run` installs what it needs, then calls `make build` and `make test`. On a clean clone of commit fba61e0 with an empty HOME it took 19 minutes 10 seconds of wall time on 8 cores, of which the specification rows of `signoff/ibaref.toml` take about 16 minutes, its six planted faults about 2 minutes, and the own sign-offs of the core, the comparator and the macro about 1 minute together. All four configurations ran: SIGNOFF OPEN on ibaref (45 of 47 rows met; the trimmed TC and the trimmed TC at ss_cold open in `signoff/pending`), SIGNOFF PASS on ibaref_comparator, ibaref_core and ibaref_top, all seven planted faults caught, and 249 project tests passed. Two more clean-clone runs printed the same figures and verdicts: on commit 5fb8cc5 in 38 minutes 5 seconds, while design simulations outside CI shared the machine, and on commit f91f60e, whose changes since fba61e0 are an RTL comment, a simpler read of the first strobe's time in comparator_decision and documents, in 25 minutes 5 seconds.

The datasheet's runs and plots are outside CI: `make datasheet` (`doc/datasheet.mk`) runs them and `make datasheet-plots` writes the plots from their logs. `make crossings` repeats the crossing runs, and `make screen-tc` runs the DC temperature screening of core candidates (design note on the TC screening).

`make netlists` renews the committed netlists in `spice/` from the schematics. Sign-off simulates `spice/` and checks that it equals a fresh netlist of the schematics.

## Sign-off

`signoff` judges the project against the locked limits of the specification (`signoff/ibaref.limits.toml`, an unchanged copy of the locked file). Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows or parts are still open the verdict is SIGNOFF OPEN, and every open item stands in `signoff/pending` with its reason. Next to the locked rows, `signoff/ibaref.toml` holds rows of the project's own: DONE high and FAIL low after the FSM's search at every corner, VREF at the end of both start-up runs within 1% of a run started by the bench and within 80% to 120% of the nominal (so a core that stays in its zero-current or high-current state fails), and VREF with VDDD unpowered within 1% of the code-32 value. The start-up margin rows hold the same two start-up limits on 10 mismatch samples at ss_cold and ff_hot, and a decision row holds the comparator at the widest and smallest inputs of the search at every corner. The brownout rows hold VREF's return after dips of VDDA to 2 ms at every corner and on 10 samples at ss_cold and ff_hot, with no dip left unreturned, and two rows hold the trimmed TC at ss_cold and ff_hot to 200 ppm/C at 1.5 V. Two model rows hold the model's ready low while the core's VREF is still outside 1% of its settled value, and the model's VREF at code 32 within 1 mV of the core from 0 to 70 C, at temperatures that the fit does not use.

Planted faults are patches applied to a copy, each caught by a row: the comparator decision inverted in the FSM (trim_loop_typical), the kick devices' gates on VDDA in the schematic and the layout (settle_started), the discharge device MD left out of the schematic and the layout (brownout_return), two units of the bit-3 segment drawn into the base (model_agreement), DONE left out of the FSM's reset (fsm_reset_unknown), FAIL taken from the trial code (fsm_bench_failures), and, in the core's own configuration, the bit-4 switch gated by TRIM3 (LVS).

`signoff/ibaref_core.toml` is the drawn core's own configuration (DRC, LVS and the core current on its extracted netlist), `signoff/ibaref_comparator.toml` that of the drawn comparator (DRC, LVS and the offset sigma on its extracted netlist), and `signoff/ibaref_top.toml` that of the macro (DRC, LVS, LEF and trim_loop_typical on its extracted netlist). `signoff/ibaref.toml` simulates the extracted netlists of the core and the comparator (capacitance only) in every row, with the kit's netlist of the buffer cells and the top level's estimated wire loads. Because the buffer cells have no layout of the project's, signoff labels the rows "met on the schematic", although both drawn blocks are extracted in every one of them.

While designing, one bench at one corner is run with `signoff sim signoff/ibaref.toml BENCH --corner tt`.

## Top level

| Port | Direction | Supply | Description |
|---|---|---|---|
| VDDA | supply | | Analog supply of the core, 1.4 to 1.8 V |
| VDDD | supply | | Digital supply of the comparator and the trim-bus drivers, 1.6 to 1.95 V |
| VSS | supply | | Ground |
| VREF | out | VDDA | Reference output, for gate loads only |
| VTARGET | in | | Target forced by the tester during trim |
| TRIM0..TRIM4 | in | VDDD | Trim code bits 0 to 4 from the FSM |
| TRIM5_N | in | VDDD | Trim code bit 5, inverted. A low or unpowered bus means code 32 |
| CMP_EN | in | VDDD | Powers the comparator |
| CMP_CLK | in | VDDD | Comparator strobe: the decision is taken on the rising edge |
| CMP_OUT | out | VDDD | High when VREF is above VTARGET |

The FSM (`rtl/ibaref_trim_fsm.sv`) drives the top level's trim bus and comparator controls, and it puts the true code on its own pins for the fuses. It resets to code 32, raises CMP_EN on the edge after START, waits 5.5 cycles for the comparator to take over VREF, then decides one bit a cycle from the MSB: a trial code on a rising clock edge, the strobe on the falling edge, the decision read on the next rising edge. A bit is kept while VREF is below VTARGET. A search that ends at code 0 strobes code 0 once more, and FAIL is asserted at code 63, or at code 0 with VREF(0) above VTARGET. CMP_EN falls and DONE rises one cycle after the final code, and then the FSM's clock is gated.

## Trim procedure

- Hold the part at 27 C with VDDA at 1.5 V and VDDD powered, and force VTARGET to the declared nominal through the tester's source.
- Release RST_N, clock at 1 kHz, and raise START across one rising edge. DONE rises 13 cycles later.
- Wait 0.5 ms after DONE, then measure VREF.
- With FAIL asserted, the code is at an end of the range (63 with VREF below target, or 0 with VREF above it). Such a part is rejected.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | Schematics and symbols of every block, one block a file (`ibaref_load.sch` and `ibaref_comparator.sch` are typed out by the scripts beside them) |
| `spice/` | Netlists written from the schematics by `make netlists` |
| `rtl/` | Trim FSM, clock gate, the cosimulation wrapper and the real-number model |
| `benches/` | ngspice decks of every row, their shared fixtures and the measurement code (`benches/measure/`), the model's fit and check (`benches/model/`) and the FSM's testbench and reset test (`benches/logic/`) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement, fit, flow-report and plot code and of the FSM in cosimulation, their inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `layout/` | Magic scripts of the core, the comparator and the macro, and their make rules |
| `flow/` | OpenROAD flow set-up of the FSM on sky130_fd_sc_hd and its report reader |
| `doc/` | Datasheet and its run targets, design review table, the notes on design failures, and the plots and layout picture with their generators |
