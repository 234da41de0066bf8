# Comparator: VREF steps at each edge of CMP_EN

## What goes wrong

trim_loop now prints how far VREF leaves the band between its levels before and after each edge of CMP_EN. On the extracted core and comparator (`signoff sim signoff/ibaref.toml trim_loop --corner tt,ss_cold,ff_hot --samples 0`, sources of commit b86fa4b) VREF jumps by 37.6 to 48.8 mV when CMP_EN rises and falls by 39.9 to 65.9 mV when it falls, at each corner's own conditions and at 1.5 V, 27 C. It recovers on the core's own time constant, within 1 mV about 25 us later at tt, so the trim procedure reads VREF 2.5 ms after DONE. The project row that holds the step to 1 mV stands open.

## Cause

With EN low, MTS grounds the preamplifier's tail and the PMOS input pair (W=175 L=4 a side) has no channel, so INP sees about 0.8 pF. With EN high the tail sits about a volt higher and the pair's channel adds as much again. The charge that moves at each edge goes through VREF, a node of megohms with a few picofarads, within nanoseconds.

## Fix

Planned and reviewed, not built: the pair's gate moves to its own node, parked on INN while the comparator is off and handed to VREF on a slow ramp after EN rises, with the ramp current halved after the review and MSI's gate held low by logic until the park switch opens (comparator enable plan, and its cases in the design review). It adds about 20 devices and 1,300 um² of MOS capacitance to the drawn comparator and moves DONE one clock later, so it waits for its own step.
