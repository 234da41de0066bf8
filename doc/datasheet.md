# IBAREF datasheet

IBAREF is a trimmed nanowatt voltage reference hard macro for the always-on domain of SKY130 (sky130A) chips. Its output is the gate-source difference of a thick-oxide nfet_g5v0d10v5 and a thin-oxide nfet_01v8 that carry one subthreshold current, set by a self-biased generator built from the same two device types. A 6-bit code adds binary-weighted segments (1, 2, 4, 8, 16 and 32 units) to a base of 34 units in the load, so no load branch is ever switched off. The declared nominal VREF is 224.19 mV at code 32, tt, VDDA 1.5 V and 27 C.

At production test a successive-approximation controller (ibaref_trim_fsm, RTL) finds the code against a target that the tester forces, with a comparator that is powered only during trim. The code leaves the controller on pins for the chip's fuses.

The core (start-up, generator and load) is drawn in Magic and every figure of the core below comes from its extracted netlist (capacitance only). The comparator is drawn too, and the CI runs of the whole circuit simulate its extracted netlist as well (capacitance only), with the quiet enable that parks its input pair while it is off. The trimmed-TC runs of the datasheet used the drawn comparator before that change, and the other datasheet runs were made with the comparator's schematic, which is off in all of them. The trim-bus buffers are the kit's cells.

## Block diagram

```
 VDDA ──┬──────────────┬─────────────────┬─────────────────────────┐
        │              │                 │                         │
  ibaref_startup ─kick─> ibaref_generator ─PB, NM─> ibaref_load ─── VREF ──> user (gate load)
                                                     ^ TRIM0..4, TRIM5_N   │
  ──────────── ibaref_core (VDDA) ───────────────────┼─────────────────────┤
                                                     │ sky130_fd_sc_hd     v
 VDDD ── ibaref_trim_fsm (RTL) ── code, cmp_en, cmp_clk ──> buffers ──> ibaref_comparator <── VTARGET (tester)
            ^ CLK 1 kHz, RST_N, START        <──────── decision ───────────┘  (preamplifier, StrongARM, SR latch)
            └──> TRIM[5:0], DONE, FAIL pins (to fuses and tester)
```

## Pins

The macro (ibaref_top) holds the core, the comparator and the sky130_fd_sc_hd__buf_1 cells that drive the trim bus and the comparator on VDDD.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDDA | supply | | Analog supply of the core |
| VDDD | supply | | Supply of the comparator and the trim-bus buffers |
| VSS | supply | | Ground |
| VREF | out | VDDA | Reference output, unbuffered, for gate loads only |
| VTARGET | in | | Trim target, forced by the tester during trim |
| TRIM0..TRIM4 | in | VDDD | Code bits 0 to 4 |
| TRIM5_N | in | VDDD | Code bit 5, inverted |
| CMP_EN | in | VDDD | Powers the comparator |
| CMP_CLK | in | VDDD | Comparator strobe, decision on the rising edge |
| CMP_OUT | out | VDDD | High when VREF is above VTARGET |

Every trim input has a weak pull-down on VDDA, and bit 5 is inverted inside the core, so a low or unpowered bus means code 32.

The trim controller runs on VDDD among the chip's logic and is connected as follows.

| Port | Direction | Connects to |
|---|---|---|
| clk | in | Tester clock, 1 kHz |
| rst_n | in | Tester or chip reset, active low |
| start | in | Tester, a rising edge starts the search |
| cmp_out | in | CMP_OUT |
| code[4:0] | out | TRIM0..TRIM4, and the fuses |
| code[5] | out | Fuses (true bit 5) |
| code5_n | out | TRIM5_N |
| cmp_en | out | CMP_EN |
| cmp_clk | out | CMP_CLK |
| done | out | Tester, high when the search has ended |
| fail | out | Tester, high when no code fits |

The controller holds the code only while VDDD is up and rst_n is high. After reset it drives code 32. Reading the fuses back onto the trim bus at power-up is not part of the macro, so until the chip's own logic does it, VREF is the untrimmed code-32 value given below.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 1.4 | 1.5 | 1.8 | V |
| VDDD | 1.6 | 1.8 | 1.95 | V |
| Ambient temperature | 0 | 27 | 70 | C |
| Trim clock (clk) | | 1 | | kHz |
| Capacitance on VREF, next stage | | 2 | | pF |

VREF has no buffer. It must see gate loads only, because any DC current drawn from it moves VREF. Every figure below was taken with a 2 pF MIM capacitor as the next stage, and no run covers a larger load. The benches force VTARGET through 10 kOhm and 10 pF, which stands for the tester's source.

The figures are given at these corners.

| Corner | Process | VDDA | Temperature | VDDD |
|---|---|---|---|---|
| tt | tt | 1.5 V | 27 C | 1.8 V |
| ss_cold | ss, resistors and capacitors high | 1.4 V | 0 C | 1.6 V |
| ff_hot | ff, resistors and capacitors low | 1.8 V | 70 C | 1.95 V |

## Where the figures come from

Every figure names one of these runs.

| Run | What was run | Netlist |
|---|---|---|
| CI | The whole sign-off (`signoff run signoff/ibaref.toml` inside `.ci/run`) on a clean clone of commit fba61e0, 2026-12-25 | Extracted core and comparator (capacitance only); the model in Icarus |
| Datasheet | `make datasheet-tc datasheet-tc-mismatch` on commit 71e7783, 2026-12-25, with the drawn comparator before its quiet enable in the FSM's search, and the other targets of `make datasheet` (below) on the circuit of commit a2578ec, 2026-12-24, with the comparator's schematic, which is off in their runs | Extracted core and comparator (capacitance only) |
| Comparator | `signoff run signoff/ibaref_comparator.toml` inside the CI run on commit fba61e0, the drawn comparator alone | Extracted comparator (capacitance only) |

The model's figures are marked as such; every other figure comes from transistors.

## Electrical characteristics

Minimum, typical and maximum are taken over the three corners, and the typical value is the one at tt. Rows marked "1.5 V, 27 C" run every corner's process at the trim conditions.

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Run |
|---|---|---|---|---|---|---|---|
| VREF after trim | FSM search, 1.5 V, 27 C | 223.88 (ss) | 223.90 | 224.20 (ff) | mV | | CI |
| VREF error after trim | FSM search, 1.5 V, 27 C | 0.004 (ff) | 0.13 | 0.14 (ss) | % | at most 2 | CI |
| VREF error after trim, mismatch | FSM search, tt, 1.5 V, 27 C, 10 samples | 0.0001 | | 0.40 | % | at most 2 | CI |
| Box TC after trim, mismatch | tt, 0 to 70 C, VDDA 1.4, 1.5 and 1.8 V, 10 samples | 162.9 | | **217.5** | ppm/C | at most 200 | CI |
| Box TC after trim, each corner | 0 to 70 C at the corner's VDDA, no mismatch | 174.5 | 174.5 | 334.0 (ss) | ppm/C | tt only | Datasheet |
| Line sensitivity | 1.4 to 1.8 V, 27 C | 0.78 (ff) | 0.89 | 0.99 (ss) | %/V | at most 4 | CI |
| Core current, comparator off | 27 C, corner's VDDA | 27.2 (ss) | 45.7 | 78.2 (ff) | nA | at most 100 at tt | CI (tt), Datasheet |
| Core current, comparator off | 0 to 70 C, corner's VDDA | 4.71 (ss, 0 C) | 8.59 to 287 | 443 (ff, 70 C) | nA | | Datasheet |
| Settling after a 10 us VDDA ramp | to within 1% of final | 0.043 (ff) | 0.20 | 1.52 (ss) | ms | at most 2 | CI |
| Return after a VDDA dip | dips to 1.2 V down to 0 V for 100 us and to 0 V for 20 us, 10 us edges, into 1% | 0.042 (ff) | 0.19 | 1.53 (ss) | ms | | CI |
| Return after a VDDA dip, mismatch | the same, 10 samples at ss_cold and ff_hot | 0.043 (ff) | | 1.64 (ss) | ms | | CI |
| Shallowest dip that collapses the loop | 100 us, core current under a tenth | 0.7 | 0.7 | 0.7 | V | | CI |
| Start-up on a 10 ms VDDA ramp | time after the ramp's end | 0 | 0 | 0 | ms | at most 2 | CI |
| Settling after VDDD rises 3 ms late | to within 1% of the code-32 value | 0.012 (ff) | 0.021 | 0.21 (ss) | ms | | CI |
| VREF with VDDD off | against the code-32 value | 0.00004 (ff) | 0.00013 | 0.116 (ss) | % | | CI |
| Smallest trim step | of 63, against VREF at the lower code | 0.133 (ss) | 0.150 | 0.188 (ff) | % | positive | CI |
| Largest trim step | of 63, code 0 to 1 at every corner | 0.451 (ss) | 0.529 | 0.770 (ff) | % | at most 1.0 | CI |
| Comparator offset | sigma of 30 samples, tt | | 0.341 | | mV | at most 0.5 | CI, Comparator |
| VREF excursion at a strobe | largest of the search, corner's own conditions | 0.051 (ss) | 0.079 | 0.132 (ff) | mV | | CI |
| VREF step at an edge of CMP_EN | against a line fitted before the edge, rise and fall, every trim_loop run | 0.15 | 0.22 | 0.38 (ss, rise) | mV | at most 1, project row | CI |
| VREF after DONE | largest distance from the settled value from 0.5 ms after DONE | 0.00001 | 0.00001 | 0.0012 (ss) | % | at most 0.05, project row | CI |
| VREF step at comparator power-up | comparator alone, VREF from 3 MΩ and 2 pF, VDDD ramps in 100 ns or 1 ms with CMP_EN high; the macro's own wiring, which also moves VREF on a fast VDDD ramp with CMP_EN low, is not included | 0.63 | 0.69 | 0.70 (ff) | mV | at most 1, project row | CI |
| Comparator VDDD current, CMP_EN low | transient, gmin 1e-15 | 0.0014 (ss) | 0.0065 | 0.042 (ff) | nA | at most 0.15, project row | CI |
| Current out of VREF, CMP_EN low | transient, gmin 1e-15 | 0.0002 (ss) | 0.0009 | 0.071 (ff) | pA | at most 10, project row | CI |
| Supply rejection, 100 Hz | 10 mV on VDDA, code 32 | 44.6 (ss) | 53.7 | 53.7 | dB | stretch, at least 60 | CI |
| Supply rejection, 1 kHz | 10 mV on VDDA, code 32 | 36.6 (ss) | 48.5 | 49.3 (ff) | dB | stretch, at least 50 | CI |
| Supply rejection, 10 kHz | 10 mV on VDDA, code 32 | 37.0 (ss) | 38.8 | 44.0 (ff) | dB | stretch, at least 45 | CI |
| Output noise, 0.1 to 10 Hz | .noise, code 32 | 3.76 | 3.76 | 6.63 (ss) | uV rms | stretch, at most 5 | CI |
| Output noise, 10 Hz to 100 kHz | .noise, code 32 | 36.1 (ff) | 36.9 | 43.1 (ss) | uV rms | stretch, at most 30 | CI |
| Output noise density, 1 kHz | .noise, code 32 | 222 (ff) | 310 | 530 (ss) | nV/√Hz | stretch, at most 250 | CI |

The specification bounds the core current at tt, 1.5 V and 27 C alone. The current rises about 34 times from 0 to 70 C at tt, and the core draws more than 100 nA above about 32 C at ff_hot, 43 C at tt and 55 C at ss_cold (Figure 3).

## Untrimmed VREF

VREF at code 32 before trim, from the supply_current bench late in a 6 ms transient from a discharged core.

| Corner | At 1.5 V and 27 C | At the corner's own VDDA and temperature | Run |
|---|---|---|---|
| tt | 223.90 mV | 223.90 mV | Datasheet |
| ss_cold | 216.42 mV | 212.20 mV | Datasheet |
| ff_hot | 231.40 mV | 233.40 mV | Datasheet |
| tt, 30 mismatch samples | 222.51 to 225.43 mV, mean 223.74 mV, sigma 0.62 mV | | Datasheet |

Against the declared nominal (224.19 mV), the untrimmed spread at the trim conditions runs from -3.5% (ss) to +3.2% (ff), and the mismatch adds a sigma of 0.28%. The mismatch draws differ from those of earlier runs, because the start-up's new devices change the order in which the kit draws them.

The trim range at the trim conditions covers the nominal at every corner. The table comes from the code sweep that the tc_trim bench ran before its search on commit 0271aa5, whose generator and load are today's. The start-up change leaves VREF(32) at 1.5 V and 27 C where it was (216.42 mV at ss and 231.40 mV at ff in both runs), and the tc_trim bench now searches with the FSM instead of sweeping the codes.

| Corner | VREF at code 0 | Code 32 | Code 63 | Code found |
|---|---|---|---|---|
| tt | 200.18 mV | 223.90 mV | 237.27 mV | 32 |
| ss_cold | 193.12 mV | 216.45 mV | 229.62 mV | 48 |
| ff_hot | 207.09 mV | 231.40 mV | 245.04 mV | 19 |

At ss_cold's own conditions (0 C, 1.4 V) VREF at code 63 is only 223.42 mV (trim_steps, CI), below the nominal, so a part trimmed cold would fail. The trim must be run at 27 C.

## Trimmed TC at each corner

Each part is trimmed at 1.5 V and 27 C by the FSM and the comparator, as trim_loop does, and the code is then held while VREF is read from 0 to 70 C in steps of 5 C at the given VDDA. Each temperature is held until VREF moves by at most 0.02 mV between the middle and the end of the hold (3 ms, doubled up to three times, 12 ms at ss, 0 C). The box TC is (VREF max - VREF min) / (VREF mean x 70 C).

| Corner | VDDA | No mismatch | 10 mismatch samples | Samples above 200 ppm/C | Run |
|---|---|---|---|---|---|
| tt | 1.4 V | 180.9 | 171.6 to 225.4 | 2 | Datasheet, CI |
| tt | 1.5 V | 174.5 | 165.3 to 217.8 | 1 | Datasheet, CI |
| tt | 1.8 V | 165.4 | 155.4 to 195.6 | 0 | Datasheet, CI |
| ss_cold | 1.4 V | 334.0 | 311.8 to 389.3 | 10 | Datasheet |
| ss_cold | 1.5 V | 325.1 | 303.0 to 379.5 | 10 | Datasheet |
| ss_cold | 1.8 V | 299.2 | 277.4 to 351.0 | 10 | Datasheet |
| ff_hot | 1.4 V | 192.5 | 158.1 to 208.9 | 4 | Datasheet |
| ff_hot | 1.5 V | 193.2 | 158.0 to 207.5 | 4 | Datasheet |
| ff_hot | 1.8 V | 193.9 | 156.7 to 207.7 | 4 | Datasheet |

All figures are in ppm/C. The specification bounds the trimmed TC at tt alone, at most 200 ppm/C across supply and mismatch, and **the extracted core misses that limit**. The table's tt rows come from the datasheet run, with the drawn comparator before its quiet enable, whose worst run is 225.4 ppm/C with 3 of 30 above 200 ppm/C. The CI run with the quiet enable gives 162.9 to 217.5 ppm/C over the same 30 runs, 5 of them above 200 ppm/C (tt, 1.4 V, sample 1, is again the worst), because the comparator's circuit and layout move the search's decisions. The row stays open after six recorded design attempts. The stretch goal of 80 ppm/C is missed by every run. At the other two corners, which the specification does not bind, all 30 ss_cold runs and 12 of the 30 ff_hot runs are above 200 ppm/C, and the worst is 389.3 ppm/C (ss_cold, 1.4 V, sample 1). Of the project's rows at ss_cold and ff_hot (200 ppm/C at 1.5 V without mismatch), ss_cold is missed at 325.4 ppm/C, and ff_hot is met at 193.1 ppm/C in the CI run, where the drawn comparator's search ends at code 20 (code 19 and 207.1 ppm/C with the comparator's schematic).

The trimmed curve is a bow with its peak near 20 to 25 C (Figure 1). Its curvature comes from the slope factor of nfet_g5v0d10v5, which falls with temperature at the core's low current density, and it alone sets a floor near 175 ppm/C at tt. The trim term is PTAT, while a process or mismatch offset is nearly constant in temperature, so every millivolt that the trim removes adds a tilt of about 15 ppm/C. The ss process is trimmed up by 7.7 mV (code 48) and the ff process down by 7.2 mV (code 19), so both corners end well above tt (design note on the third TC attempt). The mismatch of M2 and M8 adds about 13 ppm/C of box TC per sigma, partly as a tilt that no trim removes (design note on the sixth TC attempt).

## Supply rejection and noise

Both benches hold the core at code 32 with the trim bus low, as the other benches do, with the 2 pF next stage on VREF, at each corner's own VDDA and temperature.

The psrr bench ramps VDDA in 10 us and lets the core settle for 6 ms. It then drives a 10 mV sine on the VDDA source, which reaches the pin through the supply's 100 Ohm, for 4 ms at 10 kHz, 7 ms at 1 kHz and 24 ms at 100 Hz. The rejection is the VDDA ripple over the VREF ripple at the ripple frequency, from a fit of offset, slope, sine and cosine over 10, 4 and 2 whole periods that start 3 ms into each burst. It is a transient figure at the loop's working point, and no `.ac` is used.

The noise bench settles the core in a 6 ms transient and guides the `.op` into the same state with a nodeset of PB, NG, NM, X and VREF from its end. The run stops unless the `.op` gives VREF within 0.1 mV of the transient (design note on .noise at the working operating point). The noise is the output noise of `.noise` at that point, integrated by ngspice over each band. It is a small-signal figure and not a transient one, so it holds the thermal, shot and flicker noise of the kit's devices and nothing of start-up, trim or supply events.

| Corner | Rejection, 100 Hz | 1 kHz | 10 kHz | Noise, 0.1 to 10 Hz | 10 Hz to 100 kHz | Density at 1 kHz |
|---|---|---|---|---|---|---|
| tt | 53.7 dB | 48.5 dB | 38.8 dB | 3.76 uV rms | 36.9 uV rms | 310 nV/√Hz |
| ss_cold | 44.6 dB | 36.6 dB | 37.0 dB | 6.63 uV rms | 43.1 uV rms | 530 nV/√Hz |
| ff_hot | 49.5 dB | 49.3 dB | 44.0 dB | 4.61 uV rms | 36.1 uV rms | 222 nV/√Hz |
| Stretch goal | at least 60 dB | at least 50 dB | at least 45 dB | at most 5 uV rms | at most 30 uV rms | at most 250 nV/√Hz |

Every figure comes from the CI run (extracted core and comparator, the comparator off). The wideband noise is about 2 uV rms higher than in the first runs of these benches on commit 432c176, which we attribute to VREF now seeing 0.002 pF of the comparator instead of 0.79 pF.

The goals are stretch rows that gate nothing. Every rejection goal and the wideband noise goal are missed at every corner, the 0.1 to 10 Hz goal is missed at ss_cold, and the 1 kHz density goal is met at ff_hot alone. The paper that the topology follows quotes 58.7 dB at 100 Hz ("Nano-Watt Voltage References with Sub-10 ppm/°C Temperature Coefficients", Dai and Lin). At tt the 100 Hz figure is the DC rejection that the line sensitivity gives (0.89 %/V is 54.0 dB). At ss_cold the loop's own response peaks near 1 kHz, so the rejection there is lower than at 10 kHz (design note on the core's supply rejection).

## Trim procedure

- Hold the part at 27 C with VDDA at 1.5 V and VDDD powered, and force VTARGET to 224.19 mV through the tester's source.
- Release RST_N, run CLK at 1 kHz, and raise START across one rising edge of CLK.
- CMP_EN rises on the next rising edge. The controller waits 5.5 cycles, while the comparator's input pair is handed from VTARGET to VREF, then decides one bit each cycle from the MSB. A trial code is applied on a rising edge and the comparator is strobed on the falling edge. A bit is kept while VREF is below VTARGET, so the search ends at the highest code whose VREF is below the target, and the trimmed VREF lies up to one step under it.
- The last decision sets the final code on its rising edge, and CMP_EN falls and DONE rises one cycle later. DONE rises 13 cycles after the edge that samples START, with or without the code-0 check.
- Wait 0.5 ms after DONE, then measure VREF.
- Read the code from TRIM[5:0] and blow it into the fuses.

The comparator does not load VREF while it powers up or down. Its preamplifier's gate is parked on VTARGET while CMP_EN is low and for about 1.5 to 3.5 ms after CMP_EN rises, then a minimum switch joins it to VREF on a slow ramp, and that switch opens before the bias is switched off (design note on the comparator's quiet enable). In the CI runs VREF moves by 0.02 to 0.04 mV when CMP_EN rises and by 0.15 to 0.30 mV when it falls at 1.5 V and 27 C, and by 0.38 mV at the rise at ss_cold's own conditions, where the untrimmed gap to VTARGET is largest. From 0.5 ms after DONE VREF stays within 0.0012% of its settled value at every corner (row vref_after_done). On the extracted macro the step at the fall is 0.59 mV (`signoff run signoff/ibaref_top.toml` in the same CI run).

FAIL is asserted in two cases:

- The search ends at code 63 with VREF still below VTARGET, so the part's range is too low.
- The search ends at code 0 and one more strobe finds VREF(0) above VTARGET, so the range is too high.

A part with FAIL asserted is not trimmed and must be rejected, after the tester has checked that VDDA, the temperature and VTARGET were right. A rising edge of START starts a new search from code 32, but no run covers a repeated search. The CI runs ended with DONE high and FAIL low at every corner and on every mismatch sample.

## Start-up and supply dips

On a fresh start VREF overshoots and settles from above. At ss, 0 C it peaks at 239 to 281 mV on ramps of 0.1 to 9 ms, and it is inside 1% of its final value 1.5 to 2.2 ms after VDDA passes 1.085 V, longest on ramps near 7 ms (design note on the ringing after slow ramps). A load that needs VREF inside 1% should wait for the model's t_delay below after VDDA rises through v_start.

After VDDA dips, a discharge device in the start-up pulls the kick node to VSS on the rise, so the core restarts as it does from 0 V. The brownout bench dips VDDA from the corner's supply to 1.2, 1.0, 0.8, 0.7, 0.6, 0.5 and 0 V for 100 us and to 0 V for 20 us, with 10 us edges, 3.5 ms apart, and times VREF's return into 1% of its value before the first dip from the start of each rise (CI, extracted core).

| Corner | Longest return | Shallowest dip that collapses the loop | Longest return, 10 mismatch samples |
|---|---|---|---|
| tt | 0.19 ms | 0.7 V | |
| ss_cold | 1.54 ms | 0.7 V | 1.65 ms |
| ff_hot | 0.042 ms | 0.7 V | 0.043 ms |

The dips to 1.2 and 1.0 V leave the loop running at ff_hot, and their rise kicks it again without a latch on any sample. Without the discharge device the return after a dip to 0.5 V at ss, 0 C took 2.6 ms (design note on the core's restart after a brown-out).

## Behavioural model

`rtl/ibaref_model.sv` is a real-number SystemVerilog model with the ports code[5:0], vdda, temp_c and corner in, and vref and ready out. With T in kelvin and dT = T - 300.15 K,

    vref = v0 + a1·dT + a2·dT² + a3·dT³ + a4·dT⁴ + (n0 + n1·dT)·(kT/q)·ln((b + code)/(b + 32)) + s·(vdda - 1.5)

while ready is high, and 0 while it is low. ready rises t_delay after VDDA rises through v_start, falls as soon as VDDA drops below v_release, and the delay restarts on every rise. The parameters are not committed. `benches/model/fit.py` fits them at a corner from fourteen transients of the extracted core (codes 0, 32 and 63 at 0, 27 and 70 C, code 32 at 10 to 60 C in 10 C steps, both supply ends, slow ramps and brown-outs), and the model reads them from the file named by `+ibaref_params=`. The level terms v0 to a4 and s come from the code-32 runs alone, where the trim term is zero, and n0, n1 and b from the steps of codes 0 and 63 from code 32. The level is a quartic because the core's curve over temperature is not a parabola (design note on the model's level over temperature).

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| v0 | 223.89 | 216.40 | 231.40 | mV |
| a1 | -41.26 | -7.51 | -53.73 | uV/K |
| a2 | -3.232 | -4.738 | -1.002 | uV/K² |
| a3 | 68.47 | 45.72 | 76.53 | nV/K³ |
| a4 | -30.2 | 297.0 | -145.8 | pV/K⁴ |
| n0 | 1.2707 | 1.2627 | 1.2845 | |
| n1 | 4.07 | 3.64 | 4.72 | 1e-3/K |
| b | 29.86 | 30.58 | 28.79 | units |
| s | 1.99 | 2.17 | 1.92 | mV/V |
| v_start | 1.036 | 1.085 | 1.188 | V |
| v_release | 1.036 | 1.085 | 1.188 | V |
| t_delay | 1.89 | 2.33 | 1.31 | ms |

Each set is fitted at its corner's process with the temperature and supply terms taken over 0 to 70 C and 1.4 to 1.8 V. No run of the project compares the model with the transistors on all 64 codes away from each corner's own temperature and supply. The table and the figures below come from model_check in CI on a clean clone of commit aac8351 (extracted core, model in Icarus). t_delay is set at every corner by a fresh start on a ramp of a few milliseconds, where VREF overshoots longest (design note on the ringing after slow ramps).

| Check | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Largest difference on all 64 codes at the corner's temperature and supply (model_agreement) | 0.23 mV (code 0) | 0.13 mV (code 63) | 0.23 mV (code 0) | 1 mV, specification |
| Largest difference at code 32 and the corner's supply, 5 to 65 C in 10 C steps, which the fit does not use (model_temp_error) | 0.031 mV (5 C) | 0.039 mV (5 C) | 0.017 mV (65 C) | 1 mV, project row |
| Time that ready is high while the core's VREF is outside 1% of its settled value (model_ready_not_early) | 0 ms | 0 ms | 0 ms | 0 ms, project row |

The ready check covers the fit's ramps (10 us, 0.3, 3, 5, 7 and 10 ms) and brown-outs, and a 1 ms ramp with a dip to 0.7 V that the fit does not use.

## Trim controller

| Check | Result | Specification | Run |
|---|---|---|---|
| Self-checking testbench around the model, tt, 1.5 V, 27 C | 0 failures in 101 cases | 0 failures, at least 64 cases | CI, fsm_bench |
| Reset from power-up with unknown inputs, Icarus | 0 unknown of 242 output bits checked | 0 unknown | CI, fsm_reset |
| OpenROAD flow on sky130_fd_sc_hd, detailed-route violations | 0 | 0 | CI, fsm_flow |
| Setup and hold slack, ss, 100 C, 1.60 V Liberty, 5% derate | 28.39 ns, 0.28 ns | at least 0 | CI, fsm_flow |
| Setup and hold slack, ff, -40 C, 1.95 V Liberty, 5% derate | 29.65 ns, 0.12 ns | at least 0 | CI, fsm_flow |

DONE rises 13 cycles after the edge that samples START in every case. The testbench runs a target at the midpoint of every pair of adjacent codes, targets beyond both ends of the range (FAIL expected), comparator offsets of 0.45 and 0.55 of a step of both signs, START and RST_N during a search, and checks that the FSM's clock and the comparator strobe stop after DONE. The flow synthesises the controller with the kit's clock-gating cell in place of the behavioural gate and times it at 100 ns, because OpenSTA's single-precision times lose resolution at the 1 ms period of the 1 kHz clock. The flow counts 126 instances at floorplan (CI run).

## Layout

![Macro](img/ibaref_top.png)

The macro covers 69,158 um2, about 301 um by 229 um, with every pin on m4 at its top edge. It holds the core, the comparator and a row of the nine buffers, with a ring on m5 for each of VDDA and VDDD and a VSS ring round both. It passes DRC, LVS and the LEF check in its own sign-off, and the FSM's trim search on its extracted netlist ends 0.13% from the nominal at tt (`signoff run signoff/ibaref_top.toml` in the CI run). The LEF view is written by `make layout`.

![Drawn core](img/ibaref_core.png)

The core is one cell of 149.4 um by 145.3 um (21,707 um2), drawn by `layout/ibaref_core.tcl`. It passes DRC and LVS in its own sign-off (`signoff run signoff/ibaref_core.toml`, commit 683b673, and CI).

![Drawn comparator](img/ibaref_comparator.png)

The comparator is one cell of about 128 um by 198 um (25,372 um2), drawn by `layout/ibaref_comparator.tcl` inside an n-tap guard ring on VDDD. Its input pair is a common-centroid quad (ABBA over BAAB) with dummies, its load stacks are placed segment by segment in the same pattern, and its StrongARM and latch are mirrored about their centre. The handover of its input pair (switches, ramp stack and ramp capacitors) sits outside the matched rows. It passes DRC and LVS (110 devices) in its own sign-off (Comparator run).

## Plots

![Trimmed VREF against temperature](img/datasheet_trimmed_vref.png)

Figure 1. Trimmed VREF from 0 to 70 C at each corner's process and VDDA, trimmed by the FSM at 1.5 V and 27 C, no mismatch, each temperature held until VREF settles. Extracted core and comparator, tc_trim bench, Datasheet run (`make datasheet-tc`, commit 71e7783, 2026-12-25).

![VREF against code](img/datasheet_vref_code.png)

Figure 2. VREF at each of the 64 codes at each corner's own VDDA and temperature. Extracted core, trim_steps bench with each code held 3 ms, Datasheet run (`make datasheet-steps`, circuit of commit a2578ec, 2026-12-24).

![Core current against temperature](img/datasheet_core_current.png)

Figure 3. Core current with the comparator off, at each corner's process and VDDA, from 0 to 70 C. Extracted core, supply_current bench, Datasheet run (`make datasheet-current`, circuit of commit a2578ec, 2026-12-24).

The plots are written by `make datasheet-plots` (`doc/plots/datasheet_plots.py`) from the logs of the runs below.

## Datasheet runs

The targets are outside CI, in `doc/datasheet.mk`, and write under `build/datasheet/`. Each runs `signoff sim signoff/ibaref.toml` with the options below. A row that misses its limit is recorded in the target's log, and the target fails only when a run fails or prints no figure. datasheet-tc and datasheet-tc-mismatch took 24 min 37 s together on commit 71e7783 with eight parallel jobs (4 min 32 s and 28 min 14 s on commit a2578ec with five and six). The others were not timed in that run, and their times are those of commit 0271aa5 with three cores.

| Target | Benches and options | Runs | Wall time |
|---|---|---|---|
| datasheet-tc | tc_trim, `--corner tt,ss_cold,ff_hot --samples 0 --at vdd=1.4,1.5,1.8` | 9 | 24 min 37 s with the next (4 min 32 s on commit a2578ec) |
| datasheet-tc-mismatch | tc_trim, `--corner ss_cold,ff_hot --samples 10 --at vdd=1.4,1.5,1.8` (and the corner rows' runs without mismatch) | 66 | with the previous (28 min 14 s on commit a2578ec) |
| datasheet-spread | supply_current, `--corner tt,ss_cold,ff_hot --samples 0 --at vdd=1.5 --at temp=27`, then `--corner tt --samples 30` at the same conditions | 34 | 1 min 57 s |
| datasheet-current | supply_current, `--samples 0 --at temp=0,10,20,27,30,40,50,60,70` at each corner with its own VDDA | 27 | 1 min 44 s |
| datasheet-steps | trim_steps, `--corner tt,ss_cold,ff_hot --samples 0` | 3 | 1 min 31 s |
| datasheet-plots | `python3 doc/plots/datasheet_plots.py` | | 2 s |

`make datasheet` runs them all. The mismatch samples use signoff's fixed seeds, the same draws as CI's samples at tt. The datasheet runs repeat CI's figures where they overlap (core current 45.68 nA at tt, every trim step, and the trimmed TC at ss_cold and ff_hot at 1.5 V, 325.1 and 193.2 ppm/C).
