# Crossings of process, temperature and supply

The sign-off corners pair slow process with cold and the lowest VDDA, and fast process with hot and the highest VDDA. The specification's ranges also allow the other pairings, so we ran each block's shortest bench once at the two crossings below, outside CI. The comparator runs are of its schematic netlist: the offset runs on the work tree over commit de577fd, the decision runs repeated with the inputs of the extracted core (slow crossing over commit 7b497e5, fast over 3a21124). The core runs were repeated after the kick was resized (design note on the extracted core's slow start), on the core's extracted netlist (capacitance only) from the work tree over commit 3a21124 with that fix applied, and trim_steps again over commit 4da9d75, so every core figure below is extracted. All runs are of 2026-12-24.

| Crossing | Process | Temperature | VDDA | VDDD | Sign-off corner used |
|---|---|---|---|---|---|
| Slow | ss | 0 C | 1.8 V | 1.6 V | ss_cold |
| Fast | ff | 70 C | 1.4 V | 1.6 V | ff_hot |

## How the runs are set up

`signoff sim` keeps the process models and the res and cap corners of the corner given with `--corner`, and `--at` sets the temperature, VDDA (`vdd`) and the `vddd` parameter, so no deck override was needed. The comparator runs on VDDD alone and its decks never use `{vdd}`, which signoff refuses to set on them. Its runs therefore set only the temperature and `vddd`, and at the slow crossing they are the same as the ss_cold corner.

`make crossings` (in `benches/crossings.mk`) repeats every run and writes under `build/crossings/`. The commands it runs at the slow crossing are:

```
signoff sim signoff/ibaref.toml settle trim_steps --samples 0 --corner ss_cold --at temp=0 --at vdd=1.8 --at vddd=1.6
signoff sim signoff/ibaref.toml supply_current --samples 0 --corner ss_cold --at temp=0 --at vdd=1.8 --at vddd=1.6
signoff sim signoff/ibaref.toml comparator_offset --samples 30 --corner ss_cold --at temp=0 --at vddd=1.6
signoff sim signoff/ibaref.toml comparator_decision --samples 0 --corner ss_cold --at temp=0 --at vddd=1.6 --at large_mv=28.81 --at small_mv=0.1387
```

At the fast crossing they are the same with `--corner ff_hot --at temp=70 --at vdd=1.4 --at vddd=1.6` (comparator: `--at temp=70 --at vddd=1.6`) and `--at large_mv=25.22 --at small_mv=0.2242`. The core current row is judged at the typical corner alone, so the target records its verdict at a crossing and fails only when the bench prints no figure.

## Results

| Bench | Figure | Specification limit | Slow crossing | Fast crossing |
|---|---|---|---|---|
| settle | settling after a 10 us ramp | at most 2 ms | 1.129 ms | 0.054 ms |
| settle | final error against the forced-start run | at most 1% (own row) | 0.0008% | 0% |
| settle | VREF at the end against the nominal | 80% to 120% (own row) | 95.3% | 103.5% |
| trim_steps | smallest step | positive | 0.133% (code 62) | 0.188% (code 62) |
| trim_steps | largest step | at most 1.0% | 0.451% (code 0) | 0.762% (code 0) |
| trim_steps | VREF at codes 0, 32 and 63 | | 193.81, 213.55, 224.74 mV | 199.40, 231.99, 249.82 mV |
| supply_current | core current, comparator off | 100 nA, typical corner only | 5.17 nA | 414 nA |
| comparator_offset | offset sigma, 30 samples | at most 0.5 mV | 0.328 mV (mean 0.165 mV) | 0.340 mV (mean 0.117 mV) |
| comparator_decision | wrong or undefined decisions | none | 0 of 5 | 0 of 5 |
| comparator_decision | latch time, largest input | | 4.49 ns | 3.79 ns |
| comparator_decision | latch time, smallest input | | 10.03 ns | 5.69 ns |

Every block works at both crossings and meets every limit that applies there. The core current at the fast crossing is outside the 100 nA that binds at the typical corner, and it is recorded only. trim_steps holds each code for 3 ms. With the 0.5 ms it held before, VREF had not settled after a code change at 0 C, and the slow crossing read a smallest step of 0.085% (code 47); those runs and the decision inputs taken from them are superseded (design note on the model's code settling). Before the kick was resized, the same core runs on the schematic gave 0.891 ms and 0.062 ms of settling, 0.124% and 0.188% smallest steps, and 5.88 nA and 407 nA; those runs are superseded.

## Start-up on mismatch

The core has a stable high-current state that a fast ramp can reach when the kick is too weak or too strong, so we also ran the settle bench's 10 mismatch samples once at each crossing on the extracted core (the same commands as above for settle alone, without `--samples 0`). These runs are not in the make target.

| Crossing | Final error against the forced-start run | VREF at the end against the nominal | Settling |
|---|---|---|---|
| Slow | 0.0005% to 0.0012% | 94.9% to 95.9% | 1.06 to 1.20 ms |
| Fast | 0% on every sample | 103.1% to 104.1% | 0.053 to 0.055 ms |

No sample ends in the high-current state or the zero-current state.

## Comparator decisions

The decision bench drives INP from 3 MOhm and 2 pF, as VREF does, and INN through 10 kOhm and 10 pF from the tester's target at the declared nominal (224.19 mV). EN and CLK reach the comparator through sky130_fd_sc_hd__buf_1 cells on VDDD with 2 ns source edges behind 1 kOhm, and OUT drives the same buffer that ibaref_top places. Five strobes at 1 kHz see INP at -large, +large, -small, +small and -large around the target, so each decision after the first flips OUT and both small ones follow a large input of the other sign. The latch time runs from CLK at the comparator's pin to OUT at half of VDDD.

The largest input is the farther of VREF at code 0 and at code 63 from the target, and the smallest is half the smallest trim step, both from trim_steps at the same crossing. trim_steps prints its smallest step as a share of VREF only, so we took it in millivolts (0.2982 mV slow, 0.4534 mV fast) from the 64 values of `vref_at` that the same run writes to its log. The inputs are typed into `benches/crossings.mk` and must be renewed when trim_steps moves at a crossing.

| Crossing | Largest input | Smallest input |
|---|---|---|
| Slow | 30.38 mV (code 0) | 0.1491 mV |
| Fast | 25.63 mV (code 63) | 0.2267 mV |

In CI the row comparator_decision_errors holds the same bench at every sign-off corner with 31.7 mV and 0.148 mV, which cover the widest input (31.62 mV) and the smallest half step (0.149 mV) of the three corners, both at ss_cold, from trim_steps on the extracted core. It costs about 6 s. The latch times there are 3.0 and 4.7 ns at tt, 4.5 and 10.0 ns at ss_cold, and 2.5 and 3.4 ns at ff_hot (largest and smallest input).

The decisions are taken without mismatch. A sample whose offset is larger than half a step can decide wrongly at the smallest input, which the trim error budget already allows for (one step plus the comparator's offset). At ngspice's default reltol the two small decisions followed the time step (two were wrong at tt with 2.2 mV between OA and OB), so the deck sets reltol to 1e-5.

## Passives against transistors

No block of the IP holds a kit resistor or capacitor, so this crossing does not apply. MC in ibaref_startup is an NMOS capacitor (four fingers of W=4 L=12), and the Cw capacitors in ibaref_comparator and ibaref_top are wire-load estimates that stay the same at every corner. The benches' own MIM next stage and source resistors are not part of the IP.
