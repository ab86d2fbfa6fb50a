# Energy margin, attempt 3

Commit e798179, from attempt 2. The output mirror's units went to 1.8 um (1:3), MN4 to 0.42 um and
stage 2 to 2.0 / 1.0 um, and the Y gate line of the PMOS row rises at MP5.

| Corner | tt | ss_hot | ff_hot | snfp_cold | fnsp_hot |
|---|---|---|---|---|---|
| Energy, pJ, extracted, nominal | 4.55 | 3.63 | 5.64 | 5.48 | 3.74 |
| Core / driver, pJ, `make split` | 0.765 / 2.789 | 0.599 / 2.256 | 0.987 / 3.391 | 0.873 / 3.400 | 0.661 / 2.254 |
| Delay rise / fall, ns, mean + 3 sigma | 1.312 / 1.518 | 1.663 / 1.879 | 1.267 / 1.412 | 1.224 / 1.511 | 1.426 / 1.573 |

Wiring 95.2 fF. Attempt 1's netlist with every wiring capacitor removed still takes 4.61 pJ at
ff_hot, and only the track order in use passes the riser rule of this floorplan, so the goal is out
of reach without a new cell outline. MN8 in place of MP9 (commit 468f7a9) later took the channel
to 5.74 pJ at ff_hot and 5.67 pJ at snfp_cold.
