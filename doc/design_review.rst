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
     - A StrongARM pair of 450 um² per side kicks VREF (the benches' 3 MOhm source) by about 200 mV
       at the strobe, so every trial reads high and the search ends at code 0 with FAIL.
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

Second step: temperature, brown-out and the drawn start-up
----------------------------------------------------------

The section "Second step" of the IBAREF architecture was read against the specification, which gave
T1 to T5. The plan that followed from it ("IBAREF core, second step: plan of the change"), with its
brown-out devices, its budgets and the record of three temperature attempts, was then given with the
specification alone to a reviewer who had no part in it, and its cases are U1 onwards. The table gives
each failing case with its severity, the fix and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A full body tie of M7 to its source raises VREF by 55 to 120 mV, and one of M3 lowers the
       generator's threshold difference by 75 to 165 mV, so the loop current rises 25 to over 1,000
       times.
     - high
     - Partial ties only, each with its zero-TC level and loop current worked out before layout, and
       every candidate started from a transient at ss_cold and ff_hot.
     - The screening deck prints the level, the loop current and the hot start of every candidate. M3's
       body on VREF gave 335 nA at tt, 27 C, as T1 expected. The partial tie b_mid moves VREF(32) by
       13.1 mV at 47.1 nA and was not built (design notes on the TC screening and the fourth TC attempt).
   * - T2
     - Holding the core under 100 nA at ff, 70 C leaves the load 11 nA, so VREF's time constant at ss,
       0 C reaches 2 ms and settling and the search's strobe spacing fail.
     - high
     - No load cut, a floor of 2.2 nA on the M7 current at ss, 0 C, and the hot current quoted as
       measured and never raised.
     - The sizes are unchanged and M7 carries 4.01 nA at ss, 0 C (screening deck). supply_current at 70 C
       on the extracted core gives 287.5 nA at tt and 443.5 nA at ff after the start-up change, as
       before. settle_fast_ramp is 1.52 ms at ss_cold.
   * - T3
     - A path from KICK towards VDDA does not conduct in a dip to 0.5 V while KICK sits at 0.7 V, so the
       return stays near 2.6 ms.
     - high
     - KICK discharged to VSS by MD, armed by each rise of VDDA through CA, with MA and MB returning ARM.
     - brownout_return, brownout_unreturned and brownout_started at every corner. On the extracted core
       the longest return is 1.54 ms at ss_cold. The planted fault without MD gives 2.81 ms and one
       unreturned dip there.
   * - T4
     - The TC budget left out the comparator's offset and the search's last step, and tc_trim searched
       without the comparator, so CI never saw the tilt of a part trimmed by the FSM.
     - medium
     - Tilt budgeted on the whole correction, tc_trim's code from the FSM and comparator search on the
       same sample, and the ss and ff offsets held to 6 mV or the corner rows recorded as unmet.
     - tc_trim runs the FSM and comparator search and holds each temperature until VREF settles.
       tc_trimmed at tt on 10 samples and the corner rows tc_trimmed_ss_cold and tc_trimmed_ff_hot,
       both unmet and in the pending list with their figures.
   * - T5
     - A mirror 1.5 times longer takes settling at ss, 0 C to about 2.5 ms.
     - medium
     - The C/I of each generator node and of VREF at ss, 0 C written beside the size table as caps, and
       the supply term sought from matched drain voltages.
     - The caps stand beside the size table of the layout script, and the screening deck prints every
       candidate's C/I. No mirror was lengthened. The supply term was not screened.
   * - U1
     - Every fast rise of VDDA pulls KICK down through MD, also onto a loop that a shallow dip left
       running: in the review's own ngspice deck of the start-up devices, a dip from 1.8 to 1.0 V at ff,
       70 C puts 1.35 pC into NG through MK, against 1.5 fC without MD.
     - high
     - The brownout ladder gains a dip to 1.2 V, and dips to 1.2 and 1.0 V rise onto a running loop at
       ff_hot (89.9% of the core current left at the end of the 1.2 V hold). Two project rows hold the
       return and the unreturned count on 10 mismatch samples at ss_cold and ff_hot. MD stays ungated,
       because no sample latched.
     - brownout_margin_return and brownout_margin_unreturned. On the extracted core every dip returns
       within 0.042 ms at ff_hot, 1.8 V, and on 10 samples at ff, 70 C, 1.4 V within 0.055 ms with no
       unreturned dip (`signoff sim signoff/ibaref.toml brownout settle --corner ff_hot --samples 10 --at vdd=1.4`).
   * - U2
     - The plan gave L=16 as 60% longer than the shortest L that latched, which was 8. The margin rests
       on one nominal schematic run at 1.8 V, and ff, 70 C at 1.4 V was not run.
     - medium
     - The plan now states 60% over the longest L that latched (10), 0.63 of its kick current.
     - startup_margin rows at ff_hot, 1.8 V, 10 samples, and the run of U1 at 1.4 V: the fresh start
       ends at 102.7 to 104.0% of the nominal on all 10 samples. The L sweep on the extracted core was
       not run.
   * - U3
     - The schematic's return and fresh start at ss, 0 C, scaled by today's gap to the extracted core,
       project past the plan's 1.5 ms budget, and the fresh start had no budget.
     - medium
     - Budgets set on the extracted core: 1.6 ms for the fresh start and every return, 1.7 ms on
       mismatch samples.
     - settle_fast_ramp 1.52 ms at ss_cold, brownout_return 1.54 ms and brownout_margin_return 1.65 ms
       (sample 6), extracted (`signoff sim signoff/ibaref.toml settle` and `brownout --corner ss_cold`).
   * - U4
     - MD's tail 1 ms after a rise was budgeted against MS's current, which the plan did not give.
     - low
     - Measured on a scratch copy of the extracted brownout deck at ss_cold with MD's and MS's currents
       saved: MS carries 0.46 nA in steady state, and MD is 0.24 of MS 1 ms after the 0.5 V dip's rise
       and 0.17 of it 3.3 ms after a rise. The budget of a tenth is missed. KICK still reaches 1.24 V with
       VDDA at 1.4 V, so MK is off, and the budget is now KICK within 0.2 V of VDDA 3 ms after a rise.
     - The scratch run above, outside the make targets. No row reads MD's current.
   * - U5
     - The plan added three sigma of tilt to the box TC in full, mixed the design target and the limit,
       and took a threshold Pelgrom term that the kit does not give nfet_g5v0d10v5. The review's 60
       mismatch draws of single devices give 1.40 mV for M2 and 0.68 mV for M8 at 27 C, and a change of
       0.55 mV (M2) between 0 and 70 C that is a tilt of its own.
     - medium
     - The plan's analysis now adds half the tilt to the box (about 40 ppm/C at three sigma), gives the
       threshold against the target (nominal die under about 120 ppm/C) and against the limit apart, and
       takes the kit's mismatch of the thick devices from the review's draws.
     - The trimmed TC rows stay open with this analysis. A per-device mismatch screening was not built,
       and the fifth attempt was not run on the 10 CI samples because it latches at ff_hot.
   * - U6
     - The fourth attempt's level shift of 13.1 mV is larger than two-device stacks with the body on
       the midpoint give (2 to 8 mV), and 13.1 mV is 25 codes against 22 to spare.
     - low
     - The figure comes from the screening deck's operating point of the whole core. The candidate is
       trimmed against its own VREF(32), and keeps 22 steps to spare around it. One shared well tied to
       the base's midpoint is noted as a layout option if the tie is revived.
     - Design notes on the TC screening and the fourth TC attempt. The midpoint voltages were not printed.
   * - U7
     - MD's tail raises the supply by about 0.24 nA 1 ms after a ramp at tt, so the current budget
       depends on when it is read.
     - low
     - The core current is read as the mean over 5 to 6 ms after a 10 us ramp, and the 70 C budget is
       within 1 nA of today's.
     - core_current on the extracted core alone: 45.68 nA (45.6 nA before). supply_current at 70 C: 287.5
       nA at tt and 443.5 nA at ff, 1.8 V (287 and 443 nA before).
   * - U8
     - CA is 0.87 to 0.92 pF, not 1.1 pF, and MB's reversed channel, not the junctions, clamps ARM.
     - low
     - The plan's device table and text corrected.
     - The brownout ladder's 0.6 and 0.7 V dips at ss_cold, where CA couples least.
   * - U9
     - A 10 to 20 us dip discharges KICK more slowly, and no short dip was on the ladder.
     - low
     - The ladder ends with a dip to 0 V held for 20 us.
     - brownout rows at every corner and on the margin samples.
   * - U10
     - The plan gave no CPU time for the brownout bench or the settled tc_trim.
     - medium
     - The brownout bench is budgeted at under 1.5 min a nominal run (45 s at ff_hot), and the CI wall
       time is recorded against the 30 minutes.
     - The README's CI wall time.
   * - U11
     - C/I was given in ms, while it is a time per volt.
     - low
     - C/I is given in ms/V beside the size table and in the plan and notes.
     - The screening deck prints it for every candidate.
   * - U12
     - The corner TC rows at ss_cold and ff_hot have no route to being met.
     - low
     - They stand unmet in the pending list with their figures and the cause: the process offset at
       code 32 (-7.7 and +7.2 mV) is removed by a PTAT trim, which adds over 100 ppm/C of tilt at ss.
     - tc_trimmed_ss_cold and tc_trimmed_ff_hot in CI, and the datasheet's corner table.

Comparator enable and disable
-----------------------------

The plan of the comparator's enable rework ("IBAREF comparator enable and disable: plan of the change")
was given with the specification alone to a reviewer who had no part in it. Its cases are V1 to V11.
The change is built. The schematic figures below come from the runs listed in the design note on the
comparator's quiet enable (sources of commit 0af2865), and the rows named here run in CI on the
extracted core and comparator.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The rise step at ss_cold grows with the gap between VREF and VTARGET and with the ramp's slope.
       In the review's calibrated deck (MSI, MSK, the ramp and its capacitors with the core as 0.25 V
       behind 11 MOhm and 2 pF) a 14 mV gap gives 0.77 mV, and a ramp 1.5 times faster 1.09 mV.
     - high
     - Halve the ramp current with a 16-device stack (0.42 and 0.52 mV in the same deck), and move the
       first strobe to 5.5 ms.
     - cmp_enable_step at every corner in CI. Scratch trim_loop at ss_cold with VTARGET 1.9 mV
       further from VREF: 0.360 mV at 1.4 V and 0.238 mV at 1.8 V (schematic).
   * - V2
     - The band between the levels before and after an edge hides a step that rides the drift: 0.016 mV
       read at ff_hot for 0.155 to 0.27 mV in the review's deck.
     - medium
     - Measure the step against a baseline run with a later edge or a fitted drift.
     - benches/measure/enable_steps.ctl fits a line over the 0.4 ms before each edge; its tests include
       a 0.2 mV/ms drift under steps of either sign. trim_loop starts the search 4 ms after the
       supply ramp, so VREF has settled before CMP_EN rises.
   * - V3
     - At ff, 70 C, 1.8 V PARK falls at 0.516 V on DLY while GP is already 10% across at 0.535 V, so a
       low-threshold MSI starts the transfer while MSK conducts (0.27 mV at 3 MOhm).
     - medium
     - Hold MSI's gate low by logic until PARK is low.
     - HND = NOR(ENB, PARK) and the feedback MKF. Scratch trim_loop at ff_hot: PARK under 10 mV at DLY
       0.543 V, GP leaves INN at 0.5435 V, rise step 0.011 mV (schematic).
   * - V4
     - No budget for coupling from the new fast nodes into VREF. 1 fF from a 1.8 V edge moves 2 pF by
       0.9 mV (hand).
     - medium
     - At most 0.1 fF in all, checked on the extracted comparator.
     - The extracted comparator couples 0.033 fF to INP, all of it from GSI, and the macro adds 0.080 fF
       from cmp_en_int where the CMP_EN column crosses VREF's track (design note on the comparator
       layout of the handover). cmp_enable_step in CI runs on both extracted blocks.
   * - V5
     - Nothing checks GP against VREF at the strobes, and a ramp 1.9 times slower misses the handover
       budget.
     - low
     - GP within 0.1 mV of VREF at every strobe in trim_loop, comparator_decision and comparator_offset.
     - comparator_offset fails a trial whose GP is more than 0.1 mV off INP before the strobe, and
       comparator_decision prints gp_lag_mv. Scratch trim_loop: GP within 0.1 mV of VREF 2.11, 3.52 and
       1.69 ms after CMP_EN rises at tt, ss_cold and ff_hot, and 2.67 to 4.42 ms over 10 samples at
       ss_cold, against the first strobe at 5.5 ms (schematic).
   * - V6
     - The fall step is MSI's own charge (0.21 to 0.41 fC, 0.105 to 0.203 mV on 2 pF), and the plan did
       not state the capacitance on VREF.
     - low
     - State it; the budget fails only below about 0.4 pF.
     - The fall step at each corner is printed by trim_loop (cmp_enable_step). VREF carries the 2 pF
       next stage, 0.05 pF of estimated wiring and the core's own load device.
   * - V7
     - No number for leakage out of VREF with the comparator off. The review's runs give 0.5 to 2.1 pA at
       ff, 70 C, and the kit models carry no gate tunnelling.
     - low
     - At most 10 pA.
     - cmp_off_vref_current at every corner (comparator_off bench).
   * - V8
     - A new rise of CMP_EN restarts the 1.96 ms handover at ss_cold.
     - low
     - The FSM restarts its wait on every rise.
     - The FSM's settling wait restarts on every START. Scratch trim_loop at ss_cold with low pulses of
       50 ns, 1 us and 100 us on CMP_EN during the handover: 0.318 mV largest (schematic).
   * - V9
     - The cut of the wait after DONE from 2.5 to 0.5 ms rests on the plan's own early runs, and DONE's
       cycle count was given as 12 or 13.
     - low
     - An exact cycle count and a row for VREF 0.5 ms after DONE.
     - DONE rises 13 cycles after the edge that samples START (fsm_bench, DONE_CYCLES, and the
       cosimulation tests). Row vref_after_done (0.05%) at every corner in CI.
   * - V10
     - With the comparator off VREF sees 0.02 pF of it instead of 0.79 pF.
     - low
     - Run the core's settling and start-up rows again on the changed load.
     - settle_fast_ramp, startup_slow_ramp and the brownout rows at every corner in CI, and
       cmp_off_input_cap. Schematic runs at ss_cold: settling 1.29 ms, brown-out return 1.25 ms.
   * - V11
     - No budget for the added gate area (about 1,290 um²) or the run time that trim_loop and
       comparator_decision gain.
     - low
     - Budget both.
     - The comparator grew from 18,077 to 25,372 um2 and the macro from 53,204 to 69,158 um2, within
       the 70,000 um2 of the plan's third step, because the ramp stack and its capacitors take rows
       and channels of their own. trim_loop runs 20 ms instead of 16 ms, and comparator_decision
       about 12 s instead of 6 s a corner. The CI wall time is in the README.

The handover logic as built (HND, HNDB and the feedback MKF, which the plan left open) was given with the
specification and the plan's section "As built" to a second reviewer who had no part in it. It worked its
cases in ngspice on the comparator alone and by hand. Its cases are V12 and V13.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V12
     - With DLY low, MKF and the NOR form a latch with a second stable state, PARK low and HND high.
       VDDD ramping with EN already high (an FSM output before reset) lands in it at ff_hot on 100 ns
       and 1 ms ramps and at tt on a 100 ns ramp. GP is never parked, follows VDDD while the bias comes
       up, and MSI dumps about 1.57 pF times 1.7 V into VREF when DLY reaches its threshold: VREF
       moves by 11 to 12 mV about 2 ms after the ramp.
     - medium
     - MKG (nfet W 2 um, L 0.5 um, gate DLY) in series with MKF, so the feedback acts only once DLY is
       near MKN's threshold.
     - Row cmp_powerup_step (comparator_powerup bench) at every corner. On the schematic it gives
       0.09 to 0.20 mV with MKG and 12.9 mV at ff_hot without it (scratch copy of the bench).
   * - V13
     - The plan's wire-load estimates on GP, DLY and GSI (20, 10 and 5 fF) are not in the schematic.
     - low
     - None. The comparator is drawn, every row simulates its extracted netlist, and its LVS reads the
       committed netlist, which must hold no ideal capacitor.
     - The comparator's extracted netlist in every row of the whole circuit.

Checked and within budget by the second reviewer: the latch releases on EN-low pulses of 50 ns to
100 us, HND rises only with PARK at 0.59 to 0.68 V and MKF then takes PARK to VSS within 0.2 us, MSI and
MSK never conduct together beyond that switch-over, a power-up with EN low moves VREF by at most
0.01 mV, and the charge of MSI at the fall is at most 0.54 fC (0.27 mV on 2 pF by hand, 0.225 mV in
ngspice at ff_hot).

Core start-up bounded by the loop's returned current
-----------------------------------------------------

The plan of the start-up for the denser generator ("IBAREF core: a start-up kick that stops below the
middle root") was given with the specification alone to a reviewer who had no part in it. It worked its
cases in ngspice on a schematic core that held the planned start-up and the candidate generator, and by
hand. It found no latch into the upper root, no stalled start and no settling miss in any case it ran
(10 us to 10 ms ramps at ss, tt and ff from 0 to 70 C and 1.4 to 1.8 V, stopped ramps, dip ladders,
long dips, MR at a half to an eighth of its width, and 12 and 10 mismatch seeds at ss, 0 C and ff,
70 C). Its cases are S1 to S4. The change is not built in the product yet, so no row of CI covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Landing the start-up and the candidate generator in the schematics without the redrawn core
       breaks LVS of the core's own sign-off, and the extracted rows would describe the old circuit.
     - medium
     - The change lands only together with the core redrawn from the size table.
     - The core's own sign-off (LVS) and every row on the extracted core, once it lands.
   * - S2
     - The plan gave MR's current against M1's as 0.77 and 1.05 of their W/L ratio. A DC run gives 0.27
       to 0.31 at ss, 0 C and 0.33 to 0.40 at ff, 90 C. The plan's k of 6.3 to 8.2 is right.
     - low
     - The plan's text is corrected.
     - The plan's section on the changes after the review.
   * - S3
     - The root map leaves out 0 C at 1.8 V, where ss and ff both have a middle root (1281 and 1141 nA)
       and the kick peaks are largest (343 and 350 nA, both ending in the low root), and the checks
       leave out settling at tt and the crossing ff, 70 C, 1.4 V (183 us and 117 us in the review's runs).
     - low
     - The three cases join the checks of the plan.
     - settle at every corner and the crossings run once outside CI, when the change is built.
   * - S4
     - At ss, 0 C KICK reaches VDDA only after about 14 ms, so MKX still drives 0.3 to 0.9 nA into X in the
       first millisecond. A supply step from 1.4 to 1.8 V in 10 us pulls KICK to 0.64 V, MKX drives 93 nA
       into X, and VREF rises by 13% and returns within 1% in 0.94 ms.
     - low
     - The plan states the real sequence, and a supply step joins the brown-out bench when the change is
       built.
     - brownout bench with an in-range supply step, when the change is built.
