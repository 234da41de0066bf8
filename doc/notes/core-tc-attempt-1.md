# Core: temperature coefficient, first attempt

The first cut sized the generator (M2 W=2 L=8, M1 and M3 W=48 L=8) and the load (two mirror copies, M8 W=20 L=10, M7 units W=0.5 L=20, B = 34) for a zero tilt near code 32 at tt, following the plan's slope factors. It started, trimmed and settled at every corner, but its temperature coefficient was far over the limit.

| Figure | Run | Value |
|---|---|---|
| Box TC at code 32, 0 to 70 C, 1.5 V | scratch transients of the core at tt, ss_cold and ff_hot (schematic) | 410, 423 and 431 ppm/C |
| Trimmed box TC, 1.5 V, trimmed to 170.7 mV (code 25) | tc_trim bench at tt (schematic) | 474 ppm/C |
| VREF at code 32, 1.5 V, 27 C | supply_current bench at tt | 173.8 mV |

VREF bowed by about 5 mV with its peak near 30 C. The cause was not tilt but curvature, which the second attempt traced to the slope factor of nfet_g5v0d10v5 (see the notes on the VREF level and on the second attempt). The specification's 200 ppm/C limit was missed.
