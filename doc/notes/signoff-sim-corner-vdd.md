# signoff sim of the comparator alone at ss_cold and ff_hot

## What went wrong

In `signoff/ibaref_comparator.toml` the only bench is comparator_offset, whose deck runs on `{vddd}` and never uses `{vdd}`. Its row runs at tt only, because it has `samples`. `signoff sim signoff/ibaref_comparator.toml comparator_offset --corner ss_cold,ff_hot --samples 0` stopped with "the deck of bench comparator_offset never uses {vdd}", and the error stayed after the row was given a reason that says the comparator runs on VDDD alone. The same command on `signoff/ibaref.toml` runs, because other benches there use `{vdd}`.

## Fix

The row keeps its reason, and `signoff run` is not affected. For the corner figures without mismatch we ran the deck that `signoff sim signoff/ibaref.toml comparator_offset --corner ss_cold` (and ff_hot) wrote, in ngspice directly, with its `cells.spice` replaced by the extracted netlist that `signoff sim signoff/ibaref_comparator.toml comparator_offset --corner tt --samples 0` wrote. These runs are outside CI.
