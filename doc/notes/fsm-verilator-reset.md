# Reset at time zero in the Verilator cosimulation

In the first smoke run the trim bus read code 0, not 32, from time zero until the first start. The deck holds RST_N low from the start of the transient, and Verilator starts every input and register at 0. RST_N therefore never falls, the `negedge rst_n` process never runs, and the flops keep their zero start values. In an event simulator that starts its nets at X, the step from X to 0 counts as a falling edge, so this only affects the Verilator build.

We now build the library with `--x-initial-edge`, which makes Verilator treat the first values as edges. The code reads 32 from the first time step.
