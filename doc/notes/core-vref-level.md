# Core: zero-TC level of VREF and the slope factors

## What we found

The plan assumed slope factors of about 1.4 for nfet_01v8 and 1.15 for nfet_g5v0d10v5. The kit's models give about 1.55 for the NV device and about 2.2 for the HV device at the currents of the core (diode-connected devices at 10 nA, L of 2 to 20 um, 0 to 70 C). The HV device has the larger factor, so Σ = 2mN − mH is about 0.9 and the generator current rises about 35 times from 0 to 70 C at tt.

Because mH > mN, the term (mH − mN)·VT·ln(I) in VREF carries that strongly PTAT current into the output. Sizing M7 and M8 for a zero TC near 27 C therefore lands VREF at about 170 to 175 mV, not 250 mV. A larger M7 raises VREF and tilts it PTAT, so 250 mV cannot be reached by sizing the load alone.

## Consequences

- The trim coefficient is about 1.25·VT with the body of M7 at VSS, so B = 34 keeps the largest step under 0.85% at ff_hot on the lower VREF.
- The box TC at code 32 is dominated by curvature (VREF peaks near 30 C), not by tilt.
- With the load of the second attempt (eight mirror copies, M8 W=12 L=20, stacked M7 units) the zero-TC level at code 32 is 224 mV at tt.
