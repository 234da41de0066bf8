# Comparator: 300-sample offset record

The 30-sample sigma that CI judges has a standard error of about 13%, so we ran the offset bench once on 300 fixed-seed mismatch samples outside CI: `signoff sim signoff/ibaref.toml comparator_offset --corner tt --samples 300`, on the schematic, with INP driven from 3 MOhm and 2 pF and INN from 10 kOhm and 10 pF.

| Samples | Mean | Sigma | Range |
|---|---|---|---|
| 30 (CI, seeds 1 to 30) | | 0.298 mV | |
| 300 (seeds 1 to 300) | 0.049 mV | 0.362 mV | -0.925 to 1.145 mV |
| 300, extracted comparator | 0.013 mV | 0.391 mV | -1.165 to 1.075 mV |

The 300-sample sigma is within the specification's 0.5 mV and below the plan's 0.40 mV design target. It is 21% above the 30-sample figure, which is inside the spread expected of a 30-sample estimate, so CI's figure is optimistic by about that much. The kick on INP at the strobe stayed between 0.034 and 0.037 mV over all 300 samples, and the input capacitance with EN low was 0.79 pF.

The extracted row comes from `signoff sim signoff/ibaref_comparator.toml comparator_offset --corner tt --samples 300 -j 2` on commit 81e12f9, the drawn comparator alone with capacitance only. Its samples draw their mismatch in the order of the extracted devices, so they are not the schematic's samples. The sigma is 8% above the schematic's, just under the 0.40 mV design target and within the 0.5 mV limit, and the kick on INP was 0.158 to 0.174 mV.
