# Comparator quiet enable

The preamplifier's input device MIP now has its gate on its own node GP instead of on INP. While CMP_EN is low, and while the bias powers up after it rises, MSK parks GP on INN, so the tester's source on VTARGET supplies the pair's charge. After CMP_EN rises, MDC1 to MDC16 charge MDN1 to MDN8 (about 10 pF) from PB, and this ramp DLY sets the pace of the handover. At DLY near 0.55 V the inverter MKN and MKP drops PARK, HND = NOR(ENB, PARK) rises, MKF pulls PARK fully low, and the transmission gate MGTN and MGTP passes DLY to GSI, the gate of the minimum switch MSI from GP to INP. GP then moves to VREF over a few tenths of a millisecond.

When CMP_EN falls, HND falls, MGD grounds GSI, and MDR empties DLY. PARK rises and parks GP on INN again, and only then does BEN = NAND(ENB, PARK) switch the bias off. The plan, its budgets and the review's cases V1 to V11 are in "IBAREF comparator enable and disable: plan of the change" and in the design review, section "Comparator enable and disable".

## Failures met

### DLY stalled half-way

The first netlist had no MKF. PARK fell slowly as DLY crossed the inverter's threshold, so HND rose only part of the way. With HND and HNDB both between the rails, MGTN and MGD conducted together and carried the ramp current from DLY through GSI to VSS. DLY stopped near the threshold and the handover never finished.

MKF (nfet, W 0.42 um, L 0.5 um) pulls PARK to VSS once HND rises. The feedback makes the half-way state unstable, so PARK drops fully within microseconds and the ramp continues on the 10 pF alone.

### The feedback latched at power-up

With DLY low, MKF and the NOR still formed a latch, and PARK low with HND high was a second stable state. When VDDD ramped with EN already high, as an FSM output may before reset, the comparator landed in it at ff_hot on 100 ns and 1 ms ramps and at tt on a 100 ns ramp. MSK then never parked GP, GP followed VDDD while the bias came up, and MSI dumped its charge into VREF once DLY reached its threshold. VREF moved by 12.9 mV at ff_hot (comparator_powerup bench on a scratch copy with the earlier netlist).

MKG (nfet, W 2 um, L 0.5 um, gate DLY) now sits in series with MKF, so the feedback can hold PARK low only once DLY is near MKN's threshold, and at DLY = 0 MKP always wins. The comparator_powerup bench ramps VDDD in 100 ns and in 1 ms with EN high, and its row holds the VREF step to 1 mV at every corner (0.09 to 0.20 mV on the schematic).

### The offset bench started half-way

The half-way state is still a solution of the DC equations, with DLY at VSS, PARK near 0.65 V and HND near 0.74 V. comparator_offset starts each trial from the operating point with EN high, and the solver landed on that state in some trials. The strobe then tipped PARK high, MSK parked GP on INN, and the latch compared INN with itself. In the first 30-sample run sample 26 read -2.615 mV with a kick on INP of 0.0003 mV, and the sigma was 0.596 mV against the 0.5 mV limit.

The state is unstable. Without a strobe the simulator stays on it for a whole 6 ms run, but a 1 nA pulse of 10 ns into PARK, of either sign, sends PARK high within 10 ns, and the ramp then finishes as usual (sample 26, scratch copy of the bench). A part that powers up with EN high leaves it on its own noise.

The bench now holds DLY at VDDD for each trial's operating point with `.ic`, which is where a long enable leaves the comparator. Each trial also reads GP and INP 0.1 us before the strobe and fails if they differ by more than 0.1 mV. The sigma is then 0.335 mV. comparator_decision prints the largest distance of GP from INP 10 us before its strobes as gp_lag_mv. Both benches now save the comparator's inner node GP, so the redrawn comparator must keep its label.

## Results

The signoff runs are `signoff sim signoff/ibaref.toml BENCH --corner CORNER --schematic` on the sources of commit 0af2865, with the schematic core and comparator. The scratch runs are copies of the trim_loop decks that those runs wrote, with GP, DLY, PARK and GSI written out and VTARGET, VDDA, the mismatch seed or CMP_EN altered. They ran in ngspice directly with signoff's start-up file, outside the make targets, and are not committed. The leakage runs are a small deck of the schematic comparator with EN low, INP on 224.19 mV through 3 MOhm and 2 pF and INN on the tester's 10 kOhm and 10 pF, averaged over 10 to 20 ms of a transient.

| Case | Corner | Figure | Budget | Run |
|---|---|---|---|---|
| Offset sigma, 30 samples | tt | 0.335 mV | at most 0.5 mV | comparator_offset, `--samples 30` |
| Kick on INP at the strobe | tt | 0.034 to 0.037 mV | | the same |
| Input capacitance with EN low | tt | 0.00037 pF | | the same |
| Wrong decisions, strobes from 5.5 ms after EN | tt, ss_cold, ff_hot | none | none | comparator_decision |
| VDDD current with EN low | tt, ss_cold, ff_hot | 0.067, 0.054 and 0.115 nA | at most 0.15 nA | leakage deck |
| Current out of VREF with EN low, V7 | ff_hot | 0.30 pA, and 0.93 pA with VTARGET at VSS | at most 10 pA | leakage deck |
| Rise step, VTARGET 1.9 mV further from VREF, V1 | ss_cold, 1.4 V and 1.8 V | 0.360 and 0.238 mV | at most 1 mV | scratch trim_loop |
| DLY when PARK falls and when GP leaves INN, V3 | ff_hot | 0.5415 V and 0.5435 V | PARK first | scratch trim_loop |
| GP against VREF at the first strobe, V5 | tt, ss_cold, ff_hot | under 0.0001 mV | at most 0.1 mV | scratch trim_loop |
| GP against INP before the strobes, V5 | tt, ss_cold, ff_hot | at most 0.0001 mV | at most 0.1 mV | comparator_decision, comparator_offset |
| GP within 0.1 mV of VREF after CMP_EN rises, V5 | tt, ss_cold, ff_hot | 2.11, 3.52 and 1.69 ms | | scratch trim_loop |
| Largest VREF step with a low pulse on CMP_EN, V8 | ss_cold | 0.318 mV | at most 1 mV | scratch trim_loop, code held |
| GP within 0.1 mV of VREF, 10 samples | ss_cold | 2.67 to 4.42 ms | under 5 ms | scratch trim_loop, seeds 1 to 10 |
| Rise and fall steps | tt | 0.017 and 0.155 mV | at most 1 mV each | trim_loop |
| Rise and fall steps | ss_cold | 0.303 and 0.116 mV | at most 1 mV each | trim_loop |
| Rise and fall steps | ff_hot | 0.011 and 0.186 mV | at most 1 mV each | trim_loop |
| VREF after DONE | tt, ss_cold, ff_hot | 0.00008, 0.0011 and 0.00016% | at most 0.05% | trim_loop |

trim_loop ends at code 32 with 0.0016% at tt, at code 62 with 0.112% at ss_cold and at code 19 with 0.340% at ff_hot, each at its own conditions.

Some of the figures need a word:

- At ff_hot (ff, 70 C, VDDA 1.8 V, VDDD 1.95 V) PARK crosses half of VDDD at DLY 0.5415 V, 1.27 ms after CMP_EN rises, and is under 10 mV by DLY 0.543 V. GSI stays at VSS until then. GP moves 0.01 mV towards VREF at DLY 0.5435 V, 0.1 mV at 0.5447 V and 10% of the 9.7 mV gap at 0.5526 V. Before that it moves 0.008 mV the other way, which is PARK's edge coupling through MSK. MSK is off before MSI conducts, and the rise step there is 0.011 mV.
- For V8 we held the code at 32 and grounded CMP_CLK, and gated CMP_EN with a kit AND cell. Low pulses of 50 ns, 1 us and 100 us began 1.0, 3.1 and 4.5 ms after CMP_EN rose, which is before PARK falls, half-way through the transfer and after it. The figure is the largest excursion of VREF from its level before CMP_EN rose, and a run without a pulse gives 0.318 mV too. Pulses of 1 us and more park GP again and restart the handover, which then ends 3.5 ms after the second rise. For the pulses 3.1 and 4.5 ms after the first rise that is after the FSM's first strobe. A 50 ns pulse half-way through the transfer left DLY at 0.44 V and PARK under 0.14 V, so GP was not parked. The fitted-line method of trim_loop is not fit for these runs, because a pulse in the middle of the transfer comes while VREF is still moving.
- GP was half-way to VREF at DLY 0.66 V in the fastest of the ten samples and at 0.87 V in the slowest, while their ramps differed by less than 10% in slope. The spread of the handover time therefore comes mostly from the threshold of the minimum-size MSI. Seeds 11 to 30 gave 3.00 to 4.25 ms, so 30 samples have a mean of 3.46 ms and a sigma of 0.42 ms, and a part 3 sigma slow settles at about 4.7 ms. The largest rise step over the 30 samples was 0.39 mV.
- The input capacitance with EN low is MSI's junction and overlap alone. The plan gave 0.020 pF, and we have not traced the difference.
- With VTARGET pulled up to VDDD, the VDDD current with EN low at ff_hot is 0.238 nA. GP follows INN to 1.65 V there, so both gates of the pair are high. We have not traced the current further. The tester holds VTARGET at the target during trim, and the datasheet gives no other state for it.

## Not covered

- Every figure is from the schematic comparator. The drawn comparator predates this change, so the coupling budget of V4 and the steps on the extracted block wait for the new layout.
- V6, V9, V10 and V11 were not run.
- V8 ran at ss_cold only, where the rise step is largest.
