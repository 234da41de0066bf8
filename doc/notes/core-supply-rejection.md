# Core: supply rejection below the 60 dB stretch goal

The stretch row psrr_100hz_stretch asks for at least 60 dB of rejection of a VDDA ripple at 100 Hz at every corner. The paper that the topology follows quotes 58.7 dB at 100 Hz ("Nano-Watt Voltage References with Sub-10 ppm/°C Temperature Coefficients", Dai and Lin).

## What went wrong

The psrr bench (10 mV on the VDDA source, code 32, extracted core, commit 432c176) gives 53.7 dB at tt, 44.6 dB at ss_cold and 49.5 dB at ff_hot at 100 Hz, so the goal is missed at every corner.

- At tt the 100 Hz figure is the DC rejection. The line row gives 0.89 %/V at tt and 27 C, which is 2.0 mV/V on 223.9 mV, or 54.0 dB, against 53.7 dB from the ripple.
- At ss_cold the rejection falls to 36.8 dB at 1 kHz, below its 38.4 dB at 10 kHz. In a copy of that run with the inner nets saved, the ripple on NG grows from 254 uV at 100 Hz to 652 uV at 1 kHz and falls to 380 uV at 10 kHz, so the loop's own response at the slow corner peaks near 1 kHz.
- The start-up does not take part. ARM follows VDDA within 8%, and KICK lags VDDA by up to 8.9 mV at 10 kHz, but it sits 0.5 mV below VDDA on average, so the gate-source voltage of the kick device MK stays within 10 mV of zero and MK stays off.
- The response is linear. A 20 mV ripple gives the same rejection within 0.2 dB at ss_cold.

## Fix

None is made. The row is a stretch row and gates nothing. The DC rejection is set by the line sensitivity, which meets its own limit (4 %/V) with a wide margin, so a change for the stretch goal would have to lower the line sensitivity itself, for example by cascoding the PMOS mirror. That has not been tried.
