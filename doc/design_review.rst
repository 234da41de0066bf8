IBAREF design review
====================

The plan was reviewed before design work. The findings R1 to R8 are estimates read from the
kit's model cards, with no simulation behind them at the time, and the plan carries every fix.
A second reading of the plan and the specification gave the cases S1 to S4, each of which we
checked with the shortest simulation that could show it, where its part exists. The table keeps the failing
case, its severity, the fix, and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A StrongARM pair of 450 um² per side kicks VREF (3 MOhm) by about 200 mV at the strobe, so every
       trial reads high and the search ends at code 0 with FAIL.
     - high
     - EN-gated PMOS-input preamplifier with gain of 10 or more ahead of the StrongARM, holding the large pair.
     - comparator_offset with unequal source impedances (3 MOhm and 2 pF against 10 kOhm and 10 pF),
       trim_loop_typical and vref_trimmed, and the strobe excursion that trim_loop prints.
   * - R2
     - The 0 to 1 step reaches 1.0 to 1.1% of VREF(0) at ff, 70 C with a base of 20 units.
     - high
     - Base B chosen from the trim coefficient measured on the first cut, each step divided by VREF
       at its lower code.
     - trim_step_min and trim_step_max at every corner, with the code of the largest step printed.
       The coefficient measured on the first cut is about 1.25 VT (M7's body at VSS), so B is 34.
       The ff, 70 C, 1.4 V crossing, run once outside CI on the schematic, gives a largest step of
       0.76% (code 0 to 1) and a smallest of 0.18%.
   * - R3
     - The input pair alone spends the 0.5 mV offset budget, and a 30-sample sigma has 13% standard error.
     - medium
     - Preamplifier pair of 700 um² or more per side, gain of 10 or more, 0.40 mV true sigma as target.
     - comparator_offset_sigma (30 samples, 0.30 mV on the schematic). The 300-sample record outside CI
       gives 0.36 mV (comparator note on the 300-sample offset record).
   * - R4
     - A search that ends at code 0 never compared code 0, and one that ends at 63 always read low,
       so good parts are rejected or the bench copies the FSM's rule.
     - medium
     - One more strobe at code 0. FAIL is asserted at code 63, or at code 0 with VREF(0) above VTARGET.
     - FSM cosimulation test with targets between VREF(0) and VREF(1), below VREF(0), between VREF(62)
       and VREF(63) and above VREF(63). The self-checking fsm_bench around the model runs the same four
       targets, and offsets of 0.55 of a step at codes 0 and 62; the planted fault that takes FAIL from
       the trial code is caught by fsm_bench_failures.
   * - R5
     - The model's trim term in Celsius is flat at 0 C, and n and B fitted at 27 C miss the slope at ff, 70 C.
     - medium
     - T in kelvin, n(T) fitted from codes 0, 32 and 63 at 0, 27 and 70 C.
     - model_agreement on the extracted core at every corner, on all 64 codes at the corner's own
       temperature and supply (0.17 mV at tt, 0.09 mV at ss_cold and 0.34 mV at ff_hot in the
       sign-off run of commit 7b497e5), and a test of the model in Icarus that the trim
       term scales with T in kelvin. The fitted B still moves with temperature (about 31.6 at 0 C to
       27.2 at 70 C), which sets most of the remaining error.
   * - R6
     - With VDDD off or before RST_N all trim gates are low, so VREF sits at code 0, 14% low.
     - medium
     - The 32-unit switch is driven through an inverter on VDDA from TRIM5_N, and every trim input has a
       weak pull-down, so an unpowered or all-low bus means code 32.
     - vddd_late deck: rows vddd_off_code32 and vddd_late_settle at every corner.
   * - R7
     - A model that waits for 1.4 V never becomes ready at ss, and a latched ready survives a brown-out.
     - medium
     - Start and release levels per corner from a slow-ramp and a brown-out run. The delay restarts on every rise.
     - model_ready_not_early at every corner: the model's ready never stands while the extracted core's
       VREF is outside 1% of its settled value, over the fit's ramps and brown-outs and a 1 ms ramp with
       a dip to 0.7 V that the fit does not use. Tests of the model in Icarus cover the restart and the
       release (design note on the model's start level).
   * - R8
     - At ss, 0 C the branch current is about 3 nA, and hand estimates of settling reach 1.6 ms.
     - medium
     - VREF at most 6 pF with the comparator off, generator nodes at most 2 pF, kick of at least ten
       times the ss, 0 C branch current, and a budget of 1.2 ms.
     - settle_fast_ramp at ss_cold on the extracted core, with the 2 pF next stage and the comparator
       input on VREF. The first drawn core missed it (3.13 ms): its kick node sat at the threshold of
       the NMOS capacitor that held it. The larger capacitor and longer kick devices give 1.54 ms there
       (design note on the extracted core's slow start); the loop's relaxation after the kick, not the
       node capacitances, sets that time.
   * - S1
     - At ss, 0 C, 1.4 V a core that never starts sits near 30 mV and moves by microvolts, so a band
       around the run's own final value is met at once and both start-up rows pass.
     - high
     - The final value comes from a reference run in the same deck whose start is forced by the bench,
       at the same corner and code. VREF must end within 1% of it, or no settling time is printed.
     - Rows settle_fast_ramp_final, startup_slow_ramp_final, settle_started and startup_slow_started.
       With the kick devices cut on the schematic, the settle bench at ss_cold failed with a final error
       of 200%: the loop ended in its high-current state. On the extracted core the forced-start
       reference ends there too, so the final error is only 0.16%, and settle_started (224%) and the
       settling time (4.6 ms) catch it (one run of the settle bench at ss_cold). The planted start-up
       fault, drawn in the schematic and the layout script alike, is held by settle_started.
   * - S2
     - Layout wiring on VREF moves settling, TC and line sensitivity while the rows are judged on the schematic.
     - high
     - Once the core is drawn, the five rows bound to the extracted core run on its extracted netlist.
     - The core is drawn, and every row of the sign-off simulates its extracted netlist (capacitance
       only), with the comparator as a schematic. The first whole run on it missed the settling, 10 ms
       ramp and VDDD-off rows at ss_cold; the start-up was resized and those rows are met (design note on
       the extracted core's slow start). The trimmed TC stays unmet with its extracted figure (pending).
   * - S3
     - The search ends at code 63 with FAIL asserted and VREF 0.8% low, so vref_trimmed passes on a
       part that the tester must reject.
     - medium
     - trim_loop gives no VREF error unless DONE is high and FAIL low at the end of the search.
     - Rows trim_loop_done and trim_loop_no_fail at every corner. On mismatch samples the missing figure fails vref_trimmed_mismatch.
       fsm_bench expects FAIL for targets beyond both ends of the range.
   * - S4
     - The model's start-up delay taken from a slow ramp and a shallow brown-out is far shorter than a
       start from 0 V, so a chip sequenced on the model uses VREF too early.
     - medium
     - The delay comes per corner from the settle bench's 10 us ramp from a discharged core, measured from the start level.
     - The fit takes t_delay as the longest of the 10 us ramp from a discharged core, the return from a
       brown-out and the slow ramp's lag, each over 0, 27 and 70 C, because the return from a brown-out
       at ss, 0 C (2.55 ms) is slower than the start from 0 V (1.53 ms) (design note on the core's
       restart after a brown-out). model_ready_not_early holds it.
