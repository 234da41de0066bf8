# Core: start-up kick that never turned on

## What went wrong

The first start-up had a 0.42 um by 1 um off NMOS as the only device on the KICK node besides the gates of the kick PMOS devices and the sensing copy MS. During a 10 us VDDA ramp KICK followed VDDA through the gate capacitance to the n-well of MK and MKX, and the leakage of MS (its gate PB sits only about 0.2 V below VDDA while the loop is off) kept it there. The loop stayed in its zero-current state with VREF at about 2 mV and 14 pA from VDDA.

## Fix

- MC, an NMOS capacitor of W=4 L=4 (about 130 fF), holds KICK near VSS while VDDA ramps.
- ML is widened to W=2 L=0.5, so its leakage wins over that of MS while the loop is off and is still far below the copy current once the loop runs.
- MS is a full mirror unit (W=16 L=8), so KICK is charged within tens of microseconds once the loop conducts and the kick is released.
