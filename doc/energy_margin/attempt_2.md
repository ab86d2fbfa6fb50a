# Energy margin, attempt 2

Commit 8a1c1c3, from attempt 1. Core: MN6 0.6 um, MN1 1.5 um, MN5 0.8 um, MN7 1.6 um, QC mirror
units 0.7 um. Driver: MN1 0.8 um, the REL stack device MN2 1.6 um, stage 2 at 2.2 / 1.1 um.

| Corner | tt | ss_hot | ff_hot | snfp_cold | fnsp_hot |
|---|---|---|---|---|---|
| Energy, pJ, extracted, nominal | 4.64 | 3.70 | 5.75 | 5.60 | 3.83 |
| Core / driver, pJ, `make split` | 0.780 / 2.816 | 0.611 / 2.276 | 1.002 / 3.424 | 0.889 / 3.438 | 0.680 / 2.274 |
| Delay rise / fall, ns, mean + 3 sigma | 1.302 / 1.495 | 1.656 / 1.848 | 1.266 / 1.390 | 1.225 / 1.490 | 1.406 / 1.549 |

Wiring 94.1 fF. The core's charge at ff_hot fell from 103.8 / 101.8 fC to 87.1 / 95.0 fC (rise /
fall), and the goal is still missed by 0.75 pJ at ff_hot and 0.60 pJ at snfp_cold.
