# Layout: latch-up tap distance in the core arrays

## Design

The core is drawn as rows of generator devices with m2 routing channels between them. The PMOS rows sit in one nwell with an n-tap ring, and one p-tap ring runs round the whole cell.

## What went wrong

The first drawing had taps only in the two rings. Magic's full DRC then reported 224 errors, all of the latch-up distance rules (LU.2, N-diff more than 15 um from a P-tap, and LU.3, P-diff more than 15 um from an N-tap). The mirror rows are about 100 um wide, so their middle was far from the ring's sides, and the load array is about 45 um tall with taps only at its bottom and sides. The NV pair row (12 um fingers) was still too far from any p-tap after the first fix.

## Fix

- Every channel between mirror rows, and the one above the small PMOS row, carries an n-tap row between its upper and lower tracks. The channels above the switch row and above the load array carry a p-tap row, and a p-tap row runs under the nwell ring above the NV pair.
- The load array has a p-tap row between rows 11 and 12 and between rows 22 and 23. Both gaps mirror each other about the centre row, so the array stays point-symmetric.
- The tap rows are tap and li only, with no m1, so the m1 and m2 lines cross them. They are tied through the li of the ring they meet.
