# Bench: .noise needs the working operating point

`.noise` linearises the circuit at its `.op`, and the self-biased core has three DC solutions (design note on the benches' DC analysis). Noise taken at the wrong one is the noise of a circuit that does not exist on silicon.

## What went wrong

The noise deck with its nodeset removed, run directly in ngspice on the decks that `signoff sim signoff/ibaref.toml noise` wrote (extracted core), gave these `.op` values of VREF:

| Corner | VREF from a plain .op | VREF at the end of a 6 ms transient |
|---|---|---|
| tt | 437.58 mV | 223.90 mV |
| ss_cold | 212.22 mV | 212.22 mV |
| ff_hot | 586.15 mV | 233.40 mV |

At tt and ff_hot the plain `.op` lands in the high-current state. At ss_cold it happens to land in the working state.

Three smaller traps came up while the deck was written:

- ngspice refuses `.noise` when its input source has no AC magnitude, and the supply fixture's VDDA source has none.
- A `save` list left by the settling transient leaves `.noise` with no vector to write ("no data saved for Noise analysis").
- The extracted core is flat and names the start-up's kick node `x1_kick`, where the schematic has `x1.kick`, so a nodeset on it would hold on one netlist only.

## Fix

- The deck runs 6 ms of transient from a discharged core, takes PB, NG, NM, X and VREF from its last 0.1 ms and writes them into the `.nodeset` with `alterparam` and `reset`. The kick node is left out. It works from the five nets that both netlists name alike.
- `benches/measure/noise.ctl` runs `.op` first and stops with an error unless VREF is within 0.1 mV of the transient. In the runs of the datasheet it agrees within 0.006 mV at ss_cold and within 0.0001 mV at tt and ff_hot.
- The measurement sets the AC magnitude of VDDA to 1 and saves every vector before the `.op`. The output noise does not depend on that magnitude.
- Every figure must be a positive number, so a density that the kit's negative thermal noise of a fully-on nfet_g5v0d10v5 drives to nan or below zero stops the run. The test case reaches that state with a negative resistor behind a capacitor, which reads nan above 10 Hz.
