# Bench: trimmed TC read before VREF had settled at ss, 0 C

The tc_trim bench trims each part with the FSM and the comparator at 1.5 V and 27 C, as trim_loop does, then holds the code on the bus from the bench through the same 1 kOhm and runs one transient at each temperature from 0 to 70 C in steps of 5 C. Every transient starts from a discharged core, because `.op` can land in the zero-current state (design note on the benches' DC analysis).

## What went wrong

The earlier bench held every temperature for 3 ms and read VREF over the last 0.2 ms. At ss, 0 C that is not long enough. VREF rises to its working value within the start-up time and then falls slowly towards its settled value, so the 3 ms reading at the cold end is high and the box TC reads low.

In the bench's own runs at ss_cold (ss, 1.4 V, extracted core, code 48, no mismatch), VREF at 0 C was:

| Hold | VREF at 0 C |
|---|---|
| 3 ms | 218.6582 mV |
| 6 ms | 218.5164 mV |
| 12 ms | 218.5151 mV |
| 30 ms | 218.5151 mV |

The 3 ms reading is 0.143 mV high at 0 C and 0.031 mV high at 5 C. Read from the 3 ms holds of the same run, the box TC is 324.91 ppm/C, against 334.13 ppm/C with every temperature settled. At tt the 0 C point moves by 0.008 mV between 3 and 6 ms (174.03 against 174.53 ppm/C at 1.5 V), and at ff_hot it does not move. These figures come from the bench with a 2 us largest step in the holds (worktree h-tctrim before commit 591e538).

The slow part of the response belongs to the lowest currents of the core, at the slow process and the cold end. The design note on the model's settling after a code change finds the same pace at ss, 0 C and traces it to the source nodes of the segments that are off, which charge at a few nA. This bench does not probe those nodes.

## Fix

Every temperature is now held until VREF has settled (`benches/measure/temp_hold.ctl`):

- The first hold is 3 ms. VREF counts as settled when its mean over the last 0.2 ms and its mean over the 0.2 ms before half the hold differ by at most 0.02 mV.
- Otherwise the hold is rerun from a discharged core twice as long, up to four holds (3, 6, 12 and 24 ms).
- A temperature that has not settled after the fourth hold stops the bench with an error, so no TC is printed.
- The bench prints VREF and the hold at each temperature, and the longest hold.
- The holds run with a 10 us largest step, which reads every settled VREF of the ss_cold run at 1.4 V within 0.1 uV of the 2 us step.

The comparison of the two windows is a test of the response itself, so the holds stay short wherever VREF settles quickly. At tt and ff_hot every temperature settles within 3 or 6 ms, and at ss_cold the cold end takes 12 ms.

## Check against a 30 ms hold

The settled readings at 0 C of commit 591e538 were compared with a 30 ms hold on the same sample (ss_cold, no mismatch, extracted core, code 48 from the same search):

| VDDA | Settled hold | VREF at 0 C | 30 ms hold | Difference |
|---|---|---|---|---|
| 1.4 V | 12 ms | 218.5151 mV | 218.5151 mV | below 0.001 mV |
| 1.5 V | 12 ms | 218.8666 mV | 218.8666 mV | below 0.001 mV |

The settled figures come from `signoff sim signoff/ibaref.toml tc_trim --corner ss_cold` with `--at vdd=1.4` (334.13 ppm/C) and `--at vdd=1.5` (325.23 ppm/C). The 30 ms hold at 1.4 V comes from the same command with `--at hold_start=30m`, where every temperature agrees with the settled run within 0.001 mV and the box TC is again 334.13 ppm/C. The 30 ms hold at 1.5 V comes from the deck that sign-off wrote for its run, run directly in ngspice with sign-off's ngspice settings, the first hold set to 30 ms and the sweep cut to 0 C. Both 30 ms runs used the 2 us largest step (worktree h-tctrim before commit 591e538).
