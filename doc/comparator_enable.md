# IBAREF comparator enable and disable: plan of the change

The trim comparator is powered only while CMP_EN is high, and its preamplifier pair (MIP and MIN, pfet_01v8, W 175 um, L 4 um, five fingers each) has its gates on VREF and VTARGET. We change how the pair is connected, not how it is biased. MIP's gate moves to a new node GP. While the comparator is off, and while it powers up, GP is parked on INN, so the tester's source on VTARGET supplies the pair's charge. Only after the preamplifier has settled does a minimum-size switch connect GP to VREF, and it does so slowly, on a ramp. When CMP_EN falls, that switch opens before the tail is allowed to collapse. The size of the pair, its bias and the rest of the comparator stay as they are.

This was the plan of the change, reviewed before it was built. The section "As built" at the end gives what the comparator now holds where it differs from the plan.

## Where it stands

The figures below come from scratch copies of the trim_loop deck that `signoff sim signoff/ibaref.toml trim_loop` wrote on commit 5eb9829, run directly in ngspice outside the make targets. The core in them is the extracted layout (capacitance only) and the comparator is its schematic. Each corner runs at its own conditions (tt at 1.5 V and 27 C, ss_cold at 1.4 V and 0 C, ff_hot at 1.8 V and 70 C). The step is the largest excursion of VREF outside the band between its level before the edge and its settled level after it.

| Corner | VREF step when CMP_EN rises | VREF step when CMP_EN falls | VREF within 0.02 mV of its final value |
|---|---|---|---|
| tt | +39.8 mV | -50.5 mV | 144 us after the fall |
| ss_cold | +34.5 mV | -36.4 mV | 557 us |
| ff_hot | +36.2 mV | -55.8 mV | 75 us |

The trim procedure waits 2.5 ms after DONE for this reason. The trim itself is not hurt, because the rise comes 4.5 ms before the first strobe.

## Cause

With EN low, MTS holds TAIL at VSS. The pair's channel is then gone and the surface under its gates is depleted, so INP sees 0.78 pF. With EN high, TAIL sits at 1.27 V at tt and VSG is 1.05 V, so the pair is inverted and INP sees 1.55 pF (operating point and 1 kHz AC of the schematic comparator alone, scratch deck). The charge of that channel, and of a tail that swings by 1.27 V under the gates, is what moves. It is drawn from VREF within nanoseconds of each edge. VREF is a gate-only node of about 11 MOhm at ss_cold, so it takes the whole step and gives it back on the core's own time constant.

A keeper that held TAIL at its working voltage with leakage alone is not possible here, because that voltage (VREF plus the VSG of the working current) exists only while the tail current flows. Without MTS the tail floats, and with EN low it settles at 0.86 V in the operating point at tt, 0.4 V below its working level. Trapping the working charge on a floating tail would help the fall but not the first rise after power-up, because before that rise the tail's voltage is set by leakage alone. We therefore take the pair's gate off VREF instead.

## Change

### Devices

| Device | Type | W/L (um) | Connection | Purpose and reason for the size |
|---|---|---|---|---|
| MSI | nfet_01v8 | 0.42 / 0.15 | GP to INP, gate GSI | Connects MIP's gate to VREF. Minimum size, because its channel charge (under 1 fC) lands on VREF when it opens. With MIP's 1.57 pF its on-resistance gives a time constant of a few nanoseconds (estimate). |
| MSK | nfet_01v8 | 0.42 / 0.15 | GP to INN, gate PARK | Parks GP on VTARGET while off and during power-up. Its charge lands on GP and INN only. |
| MDC1 to MDC8 | pfet_01v8 | 0.5 / 20 each, in series | VDDD to DLY, gate PB | Ramp current, a weak copy of MBP. W 0.5 because W 0.42 at L 20 hits a bin with negative Pclm at ss. |
| MDN1 to MDN8 | nfet_01v8, MOS capacitor | 10 / 15 each | gate DLY, source, drain and body on VSS | About 10 pF on DLY. Eight set the ramp to 0.3 V/ms at ss_cold, so that the handover takes 0.3 ms there and still ends 1.8 ms after CMP_EN rises. |
| MDR | nfet_01v8 | 0.42 / 0.5 | DLY to VSS, gate ENB | Empties DLY when CMP_EN falls and holds it at VSS while off. |
| MKN | nfet_01v8 | 2 / 0.5 | PARK to VSS, gate DLY | With MKP, an inverter with a low threshold (DLY at 0.53 to 0.55 V), so PARK opens well before MSI conducts. |
| MKP | pfet_01v8 | 0.42 / 8 | PARK to VDDD, gate DLY | Weak pull-up that sets that threshold. |
| MGTN, MGTP | nfet_01v8 0.42 / 0.15, pfet_01v8 0.84 / 0.15 | | transmission gate from DLY to GSI, gates EN and ENB | Lets GSI follow the ramp while enabled, and cuts MSI's gate off the 10 pF when CMP_EN falls. |
| MGD | nfet_01v8 | 0.42 / 0.5 | GSI to VSS, gate ENB | Opens MSI as soon as CMP_EN falls, long before the bias is switched off. |
| MGN1, MGN2, MGP1, MGP2 | logic, L 0.5 | | BEN = NAND(ENB, PARK) | Keeps the bias on after CMP_EN falls until PARK has closed. |
| MBIN, MBIP | logic, L 0.5 | | BENB = not BEN | |
| CwGP, CwDLY, CwGSI | wire loads | 20, 10 and 5 fF | | Estimates until the block is drawn. |

Changed connections:

- MIP's gate moves from INP to GP.
- The gates of MBR1, MBR2, MBNS and MTS move from ENB to BENB, and the gate of MBPS from EN to BEN.

Every logic device stays at L 0.5 um to keep the leakage of the off state low (design note on the comparator's leakage with EN low). In the final netlist MGTN and MGTP also go to L 0.5, and the scratch runs with L 0.15 are repeated once with it.

### Sequence

When CMP_EN rises, BEN rises at once and the bias and tail come up within microseconds, with GP still on VTARGET. DLY then ramps, PARK falls 0.63 to 0.80 ms after the edge, and MSI turns on later. At ss_cold GP moves from 10% to 90% of the way to VREF in 0.31 ms, while DLY crosses 0.74 to 0.83 V. GP reaches VREF within 0.1 mV 0.89 ms (ff_hot), 1.03 ms (tt) and 1.84 ms (ss_cold) after CMP_EN rises. The first strobe comes 4.5 ms after the edge.

When CMP_EN falls, MGD pulls GSI down and MSI opens. At the same time MDR empties DLY, PARK rises 0.15 to 0.23 us after the edge, and only then do BEN and the bias fall and MTS ground TAIL. The tail collapses while GP is on VTARGET, and GP swings by about 100 mV there without reaching VREF.

The step at the rise is the charge that MIP needs to move from VTARGET to VREF, which is about 1.57 pF times VREF(32) - VTARGET. That difference is the untrimmed offset of the corner: 12 mV at ss_cold's own conditions, 9.2 mV at ff_hot and 0.3 mV at tt. Delivered at once it gave 2.34 mV at ss_cold (scratch run with a fast ramp), so the ramp spreads it over a few tenths of a millisecond.

## Budgets

| Quantity | Budget | Scratch result (schematic comparator, extracted core) |
|---|---|---|
| VREF step when CMP_EN rises | at most 1 mV at every corner | 0.001 mV tt, 0.67 mV ss_cold, 0.016 mV ff_hot |
| VREF step when CMP_EN falls, the comparator's own | at most 1 mV at every corner | 0.14 mV tt, 0.10 mV ss_cold, 0.17 mV ff_hot |
| Offset sigma, 30 samples, tt | at most 0.5 mV (design target 0.40 mV) | 0.299 mV (0.298 mV today) |
| Kick on INP at the strobe (comparator_offset) | at most 0.5 mV | 0.034 to 0.037 mV |
| Decisions at 31.7 mV and 0.148 mV | none wrong | none wrong at tt, ss_cold and ff_hot |
| VDDD current with EN low | leakage only, at most 0.15 nA | 0.058 nA tt, 0.046 nA ss_cold, 0.102 nA ff_hot (0.047, 0.038 and 0.081 nA today) |
| DC current from VREF with EN low | none beyond leakage | 0.22 pA at tt and ss_cold, which is ngspice's gmin across MSI's junction, and 0.93 pA at ff_hot with VTARGET grounded |
| Input capacitance on VREF with EN low | | 0.020 pF (0.79 pF today) |
| GP within 0.1 mV of VREF after CMP_EN rises | by 3.5 ms, 1 ms ahead of the first strobe | 1.84 ms at ss_cold |
| Area | | about 1,300 um² more gate area, almost all of it MDN1 to MDN8 |

With the untrimmed mismatch of the core (sigma 0.62 mV at tt), three sigma widens the gap at ss_cold from 12 to about 14 mV, and the rise grows in proportion to about 0.78 mV. The settling of OA and OB after the handover (0.13 ms today at tt) is covered by the 2.7 ms left before the first strobe.

## Scratch runs

Every run is a scratch copy of a deck that signoff wrote, with the candidate comparator pasted over the schematic one, run directly in ngspice with one thread, outside the make targets. The copies live under the worktree's build directory and /tmp and are not committed. "Late" runs pass CMP_EN through a 1 ms (tt and ff_hot) or 3 ms (ss_cold) digital delay in the bench, so that the comparator's edges are apart from the FSM's code changes and the rise can be compared with an undisturbed run.

| Run | What it gave |
|---|---|
| trim_loop, today's comparator, tt, ss_cold and ff_hot | the table under "Where it stands". The search ends at code 32 with 0.131% at tt and at code 20 with 0.151% at ff_hot, and at code 63 with FAIL at ss_cold's own conditions, as the datasheet expects |
| trim_loop, fast ramp (3 pfet capacitors, 2 ramp devices), tt, ss_cold, ff_hot | rise 0.026, 2.34 and 0.12 mV, so the handover is too fast for ss_cold |
| trim_loop, planned ramp without the transmission gate, tt, ss_cold, ff_hot and late copies | rise 0.001, 0.67 (against the late copy) and 0.016 mV. The fall of the comparator alone was 0.61, 0.27 and 0.76 mV, because MSI stayed closed for about 150 ns while DLY emptied, and in that time GP rose by 1.9 mV and VREF by 0.6 mV (tt). |
| trim_loop, planned comparator, late copies at tt and ff_hot | fall 0.14 and 0.17 mV, code and trim error unchanged, strobe excursion 0.030 and 0.061 mV |
| trim_loop, planned comparator, ss_cold and its late copy | rise 0.67 mV against the late copy, fall 0.08 mV (0.10 mV in the late copy), VREF within 0.02 mV of its final value 18 us after the fall. In the late copy the first strobe came before the handover had ended, so its search is not used. |
| comparator_offset, 30 samples, tt, planned ramp without the transmission gate | sigma 0.299 mV, kick 0.034 to 0.037 mV |
| comparator_decision with its strobes moved to 4.5 ms after EN, tt, ss_cold, ff_hot, planned ramp without the transmission gate | no wrong decision |
| operating point with EN low, tt, ss_cold, ff_hot | the currents in the budget table |

The offset, decision and leakage runs used the ramp without the transmission gate, which changes nothing while EN is steady. They are repeated on the final netlist when the change is built.

## Benches and rows

- trim_loop saves cmp_en and prints enable_rise_step_mv and enable_fall_step_mv from a new measurement file. The figure is the largest excursion of VREF outside the band between its mean over the 50 us before the edge and its mean at the end of the window. The window is 4.4 ms after the rise, up to the first strobe, and 2 ms after the fall. A missing edge prints no figure, and the row then fails.
- The measurement gets its stand-in case in tests/cases/measure with known steps of unequal size at both edges, in both orders, a drifting level that a step rides on, and a deck without cmp_en, which must fail.
- The FSM fixture takes the time of START as a parameter, and trim_loop raises START 3 ms later, so the run grows from 16 to 19 ms. At ss_cold's own conditions VREF still falls by 1 mV between 2 and 4 ms after the supply ramp, and in the scratch run that drift hid the 0.67 mV rise from the band method (it read 0.016 mV).
- The FSM drops cmp_en and raises DONE one cycle after the last decision, instead of on the same edge as the final code. On that edge the final code can clear bit 0, and that change alone overshoots VREF by 0.83 mV at tt (late copy), which would otherwise stack on the comparator's own step. DONE then rises 12 or 13 cycles after START, and fsm_bench, fsm_reset, the cosimulation tests and the datasheet follow.
- comparator_decision raises EN at 10 us and strobes from 4.5 ms on, as the FSM does, because the handover ends up to 1.8 ms after EN and the present first strobe at 0.5 ms would find GP still on VTARGET.
- Two project rows, cmp_enable_rise_step and cmp_enable_fall_step, hold the two figures to 1 mV at every corner, at each corner's own supply and temperature. At ss_cold the search there ends at code 63 with FAIL, which does not change either edge.
- The trim procedure in the datasheet and README waits 0.5 ms after DONE instead of 2.5 ms. In the scratch runs of the planned comparator VREF was back within 0.02 mV of its final value 1 to 71 us after the comparator's own fall, and the final code has a whole cycle to settle before DONE.
- A design note records the step, its cause and this fix when the change is built.

## Open risks

- The rise at ss_cold (0.67 mV) grows with the untrimmed offset that the search removes, and the CI mismatch samples run at tt only. A slower ramp buys margin at the cost of the handover time, which is already 1.8 ms of the 4.5 ms before the first strobe.
- The ramp current is a copy of MBP at a length 40 times longer, so its spread over corners and mismatch is not well known. A sample whose ramp is twice as slow at ss_cold still ends the handover before the first strobe, but with little margin.
- The fall of the comparator alone was 0.61 to 0.76 mV until MSI's gate was separated from the ramp. We attribute the remaining 0.14 to 0.17 mV to MSI's own charge, which has not been shown by a separate run.
- The comparator is being drawn in parallel, and this change adds about 1,300 um² of MOS capacitance and the nodes GP, DLY and GSI. GP's wiring adds to the pair's gate capacitance and so to the rise.
- The figures are from the schematic comparator with wire-load estimates. They must be repeated on the extracted comparator.

## Changes after the review

The plan was given with the specification alone to a reviewer who had no part in it. Its cases and their fixes stand in the design review. The plan takes these changes before it is built:

- The ramp current is halved by a stack of 16 devices instead of 8, with the same capacitors, so that the rise at ss_cold stays near 0.5 mV with three sigma of untrimmed offset at 1.4 V and 1.8 V. GP then settles 3.7 ms after EN, and the FSM's first strobe moves to 5.5 ms after START.
- MSI's gate is held low until PARK is low, by logic and not by two thresholds, because at ff, 70 C a low-threshold MSI starts the transfer while MSK still conducts.
- The enable steps are measured against a baseline (a run whose CMP_EN edge comes later, or a drift fitted before the edge), not against the band between the levels before and after the edge, which hides a step that goes the way of the drift.
- Budgets are added: at most 0.1 fF in all from GSI, PARK, EN, ENB and the ramp's logic nodes to VREF on the extracted comparator, at most 10 pA out of VREF with the comparator off at ff, 70 C, GP within 0.1 mV of VREF at every strobe, the added gate area (about 1,290 um²) and the run time that trim_loop and comparator_decision gain.
- DONE rises a stated number of cycles after START, and a row holds VREF 0.5 ms after DONE before the trim procedure's wait is cut to 0.5 ms.
- With the comparator off, VREF sees 0.02 pF of it instead of 0.79 pF, so the core's settling and start-up rows are run again on the changed load.

## As built

The comparator's schematic follows the plan with the changes after the review, and with these differences:

- MSI's gate is held low by logic until PARK is low. HND is NOR(ENB, PARK), with weak series pull-ups so that it rises only once PARK is well under MSK's threshold, and HNDB is its inverse. The transmission gate MGTN and MGTP passes DLY to GSI while HND is high, and MGD grounds GSI while HNDB is high. Both gate devices are at L 0.5 um.
- A feedback device MKF pulls PARK to VSS once HND rises. Without it PARK and HND rested half-way, where MGD and the half-open transmission gate together sank the ramp current, and DLY stopped at 0.55 V with GP still parked (design note on the comparator's quiet enable).
- MKG, gated by DLY, sits in series with MKF. Without it the feedback and the NOR formed a latch that could power up with PARK low while EN was already high, and GP then reached VREF unparked (second review, case V12).

The first trim_loop runs of the built schematic, with the FSM's new timing and the fitted-line step measurement, gave VREF steps of at most 0.30 mV at the rise and 0.19 mV at the fall at tt, ss_cold and ff_hot (`signoff sim signoff/ibaref.toml trim_loop --corner tt,ss_cold,ff_hot --schematic --samples 0` on commit 0e17964, schematic core and comparator). The sign-off figures on the drawn blocks are in the datasheet.
