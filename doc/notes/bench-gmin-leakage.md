# Bench: comparator leakage read as ngspice's gmin

## What went wrong

The comparator_off bench reads the comparator's VDDD current with EN low from a transient. Its row (at most 0.15 nA) passed on the schematic at every corner, but the first CI run on the extracted comparator (clean clone of commit d816056) read 0.178 nA at tt, 0.150 nA at ss_cold and 0.232 nA at ff_hot. The comparator as drawn before the quiet enable gave 0.193 nA at ff_hot in the same deck, so the handover was not the cause.

An operating point of the ff_hot deck with the junction currents of every device printed (`show m : id ibd ibs`, scratch copy) put almost all of the current in the junctions of the input pair's 32 fingers, 3.6 pA a finger at tt and about as much at ff_hot. A reverse-biased junction that leaks the same at 27 C and at 70 C is not a junction. It is ngspice's gmin, 1e-12 S across every junction, which is 1.8 pA at 1.8 V. The extracted netlist has a device a finger, so about a hundred junctions sit reverse biased from VDDD, against about twenty in the schematic.

## Fix

The bench sets `option gmin=1e-15` before its transient, which leaves the junctions' own leakage. The extracted comparator then draws 0.0065 nA at tt, 0.0014 nA at ss_cold and 0.042 nA at ff_hot, and takes 0.07 pA from VREF at ff_hot (scratch copies of the CI decks, then `signoff sim signoff/ibaref.toml comparator_off --corner tt,ss_cold,ff_hot --samples 0` on the extracted comparator). The figures of the design note on the comparator's leakage with EN low were taken at the default gmin and are high by the same term.
