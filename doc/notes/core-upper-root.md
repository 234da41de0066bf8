# Core: upper root of the generator loop

## Design

The generator solves VGS2(HV) = VGS1(NV) + VGS3(NV) at one current. In weak inversion the right-hand side grows faster with current than the left, which gives the wanted low-current root. The thick-oxide HV device has the lower transconductance factor, so once M2 reaches moderate inversion its VGS grows faster than the sum of the two NV devices, and a second root appears where the PMOS mirror saturates (about 20 uA). The two roots merge and the low one disappears when M2 is driven too hard or the temperature is too high.

## What went wrong

- With M2 at W=1 L=16 and about 40 nA in the core at 27 C, a DC temperature sweep at tt jumped to the PMOS-limited state near 45 C.
- Plain `.op` and `.dc` runs from rough node sets often converge to the upper root, and then report VREF near 0.55 V with microamps in the core.

## Fix

- M2 is W=2 L=8 and M1, M3 are W=48 L=8, so the low root survives up to about 110 C at ff (DC temperature sweep of the generator and load without start-up).
- The second attempt keeps the W/L of M2 at W=4 L=16. A broken-loop DC sweep at ff finds the low root up to 70 C. The 110 C margin was not rechecked.
- Every figure of the core comes from a transient from discharged nodes, checked against a 20 ms reference run.
- The kick is bounded (W=0.42 L=4 PMOS devices) because a kick that drives the loop past the upper root latches it there.
