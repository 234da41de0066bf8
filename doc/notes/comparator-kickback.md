# Comparator kickback onto VREF

With the input pair at W 350 µm and L 2 µm and nothing but the load gates on OA and OB (about 2 pF each), the strobe kicked INP by 0.57 mV at ff_hot, against the 0.5 mV budget.

The StrongARM source node rises by about 1 V at the strobe, and the Cgs of the latch pair lifts OA and OB together by 20 to 50 mV. That common-mode step reaches INP and INN through the Cgd of the input pair. INN sits on 10 pF and 10 kΩ, INP on 2 pF and 3 MΩ, so the step becomes a differential input.

Two changes fixed it:

- The input pair is W 175 µm, L 4 µm. The area and the mismatch are the same and the pair stays in weak inversion, but Cgd is halved. The pair's source node moves up by about 65 mV, which still leaves 0.27 V for the tail at ss_cold with a 0.3 V common mode. This alone brought the kick at ff_hot to 0.31 mV, but the raw INP − INN difference at the decision was still 0.19 mV, over the 0.1 mV budget.
- Three nfet MOS capacitors (W 10 µm, L 15 µm) on each of OA and OB add about 3.8 pF. At tt, OA − OB still settles to within 0.02 mV (referred to the input) 0.13 ms after EN rises.

The INP excursion is now 0.036 mV at tt, 0.010 mV at ss_cold and 0.072 mV at ff_hot, and the raw differential at the decision is 0.017, 0.005 and 0.041 mV.
