# Energy margin, attempt 1

Commit 6eda22e. The bleeder MP10 moved from the end of the PMOS row into the mirror row, with VDDL
and REL at the bottom of the mirror channel. The QC mirror's units went to 0.63 um (1:3), and one
dummy stands between the two mirrors.

| Corner | tt | ss_hot | ff_hot | snfp_cold | fnsp_hot |
|---|---|---|---|---|---|
| Energy, pJ, extracted, nominal | 4.83 | 3.85 | 6.00 | 5.81 | 3.99 |
| Core / driver, pJ, `make split` | 0.879 / 2.869 | 0.688 / 2.319 | 1.131 / 3.493 | 0.995 / 3.508 | 0.766 / 2.316 |
| Delay rise / fall, ns, mean + 3 sigma | 1.208 / 1.486 | 1.531 / 1.829 | 1.188 / 1.383 | 1.123 / 1.507 | 1.316 / 1.527 |

Wiring 95.3 fF. The repair of QE cost 0.17 pJ at ff_hot, and this attempt won back only 0.11 pJ of
it, so it ends 1 pJ over the 5.0 pJ goal at ff_hot.
