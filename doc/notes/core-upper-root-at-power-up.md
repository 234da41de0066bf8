# Core: high-current state reached at power-up without the kick

We ran the settle bench at ss_cold on a copy of the core with the gates of both kick devices (MK, MKX) tied to VDDA, to check that the bench fails on a core whose start-up does not work. The bench failed as intended, with VREF ending 200% away from the reference run and no settling time printed. The loop did not stay in its zero-current state, though. It ended at 492 mV, in the high-current state where the PMOS mirror limits.

With the kick in place the core reaches its working state at every corner in the fast and slow ramp runs. The high-current state is therefore reachable from power-up when the kick is missing or too weak, so the start-up and the mirror sizing must keep it out of reach at every corner and on mismatch. The started_pct rows now also fail above 120% of the nominal, so a part in that state fails the start-up rows.
