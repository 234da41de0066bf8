# Comparator: 300-sample offset record

The 30-sample sigma that CI judges has a standard error of about 13%, so we ran the offset bench once on 300 fixed-seed mismatch samples outside CI: `signoff sim signoff/ibaref.toml comparator_offset --corner tt --samples 300`, on the schematic, with INP driven from 3 MOhm and 2 pF and INN from 10 kOhm and 10 pF.

| Samples | Mean | Sigma | Range |
|---|---|---|---|
| 30 (CI, seeds 1 to 30) | | 0.298 mV | |
| 300 (seeds 1 to 300) | 0.049 mV | 0.362 mV | -0.925 to 1.145 mV |

The 300-sample sigma is within the specification's 0.5 mV and below the plan's 0.40 mV design target. It is 21% above the 30-sample figure, which is inside the spread expected of a 30-sample estimate, so CI's figure is optimistic by about that much. The kick on INP at the strobe stayed between 0.034 and 0.037 mV over all 300 samples, and the input capacitance with EN low was 0.79 pF.
