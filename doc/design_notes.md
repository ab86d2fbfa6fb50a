# Design notes

These notes keep each design failure met while building the bank, with its cause and fix, and
the runs that stand behind the current sizes. Each figure says whether it comes from the
schematic or from the extracted layout, and which `signoff sim` or `signoff run` made it. Those
in the sections on the channel, the detector and the idle state of the core come from the
schematic, before the cells were drawn, unless they say otherwise.

## Shifter channel

- **Energy over the limit with the first sizes.** The first core and driver (MN1 4 um, MP4 6 um,
  stage 2 12/6 um) gave 7.45 pJ at tt and 9.5 pJ at ff_hot, for a delay with three times the
  margin it needed. Every device was shrunk and the estimated wire loads set to 1 to 2 fF, which
  gave 5.17 pJ at ff_hot (core 1.61 pJ, driver and load 3.56 pJ) and at most 1.35 ns. The drawn
  channel's own wiring later took the place of those loads (see Layout).
- **Charge sharing with the stack nodes.** With the state devices (MN4 on QD, MN6 on Y) on top of
  their stacks, QA and QE shared charge with a discharged stack node at each edge. QA dropped by
  0.8 V, so MP2 leaked through MP4 into MN2, and QE dropped to 4.7 V, so MP7 fed about 3 uA into
  QC against MN5 for the whole high phase. The VDDL-driven devices (MN1, MN7) now sit next to the
  diodes and the state devices at the bottom.
- **Model bin edges.** Moving stage 2's PMOS from W 3.0 to 3.25 um raised the energy by 0.27 pJ
  and moved the rise delay by about 30 %, because the pfet_g5v0d10v5 bins change at 3 um. No
  width now sits on a bin edge (0.75, 1 and 3 um), the 1:2 mirrors are built from unit devices of
  one bin (MP2A and MP2B, MP7A and MP7B), and ls_in's inverter PMOS is 2.5 um, below the 01v8
  edge at 3 um.
- **VDDL 1.2 V runs were voided.** While the detector holds REL at 1.2 V the output never moves,
  so a delay measure in the deck failed and signoff voided the whole run, `errors` with it. Every
  figure is now computed by `bench/measure.tcl` from the waveform that the deck writes, and a
  channel with no output edge prints its errors, and nan for its delays, which fails a delay row.
- **The worst delay corner is ss_hot, not snfp_cold.** The design review expected the slow-N
  corners at VDDL 1.62 V to be slowest. The fall delay is set by MN2 and stage 2 at VDDH 4.5 V,
  so ss_hot is worst (1.35 ns mean + 3 sigma on the first schematic, 1.82 ns on the extracted
  channel). Mismatch sigma is only 5 to 8 ps on the schematic and 7 to 15 ps extracted.

## Core energy split

`make split` runs `bench/split.sp`, a copy of the chan stimulus in which the core and the driver
take VDDH through probes of their own (schematic, no samples, `signoff sim bench/split.toml split
--schematic --samples 0`). A cycle is one rising and one falling edge.

| Corner | Core, pJ | Core charge, rise / fall, fC | Driver and load, pJ | Core before the repair, pJ |
|---|---|---|---|---|
| tt | 0.853 | 89.1 / 81.4 | 2.869 | 1.026 |
| ss_hot | 0.667 | 77.6 / 70.5 | 2.319 | 0.800 |
| ff_hot | 1.097 | 103.6 / 95.9 | 3.493 | 1.319 |
| snfp_cold | 0.962 | 91.8 / 83.2 | 3.507 | 1.147 |
| fnsp_hot | 0.741 | 88.1 / 76.6 | 2.316 | 0.905 |

The review's 1.61 pJ at ff_hot was taken with the schematic's estimated wire loads, which left
with commit 05acf7b; without them the landed core took 1.32 pJ. A copy of the deck with a zero-volt
probe on every source and well showed where the charge goes at ff_hot:

- On the rise, the mirror diode MP1 conducts through MN1 and MN4 until MN4 cuts it (57 fC), and
  MP2A and MP2B charge QP (67 fC), part of which MP4 passes on into Y.
- On the fall, MP8 does not fight MN2, because MN5 has cleared QC first. The charge is the
  auxiliary branch (MP5 to MP7, 73 fC), which lifts QC to 4.1 to 4.4 V before MP9 returns it to
  VDDL, and QD's recharge through MP3 (28 fC, mostly MN4's gate).

We made three attempts, judged by the core's energy at ff_hot and the worst delay (mean + 3
sigma over 30 samples, schematic).

| Attempt | Change (W in um) | Core, pJ | Worst delay, ns | Verdict |
|---|---|---|---|---|
| 1 | MP4 1.2, MN4 0.6, MN6 0.6 | 1.070 | 1.193 | narrow MN6 slowed the drawn channel's fall to 3.0 ns |
| 2 | MP4 0.9, MN4 0.6, MN5 and MN6 0.6, MP3 0.42, MP6 and MP7 units 0.42 | 0.985 | 1.146 | drawn fall 2.98 ns, rejected |
| 3 | as 2, but MN5 and MN6 back at 1.2 and MN2 at 1.5 | 1.097 | 1.121 | kept |

The narrower MN4 and MP3 cut QD's load and the mirror's conduction, and the smaller MP6 and MP7
units cut the lift. MN5 and MN6 stay wide, because against the drawn channel's QC and Y wiring a
narrower pair slowed the lift more than it saved.

## QE and the energy margin

- **QE rested above VDDH.** With the output high, Y's rising edge kicks QE up through MP5, and
  once MP5 and MP6 are off nothing returns it. At snfp_cold QE settled at 5.68 V and peaked at
  5.77 V while QC sat at 0 V, so MP7A, MP7B and MN7 carried 5.7 V for as long as a row stayed
  selected. MP10, a thick PMOS from VDDH to QE with its gate on VDDL (W 0.42 um, L 3 um), now
  returns it. With Y low MP5 already holds QE at VDDH, and with Y high MP6 and MN7 are off, so it
  carries no static current. It fights MN7 during the falling edge's lift for 6.4 fC a cycle at
  ff_hot (about 35 fJ). A gate on QC fought hardest at the start of the lift, when QC is still at
  0 V (schematic ss_hot fall 1.41 ns against 1.10 ns without a bleeder), L 1 um slowed the drawn
  fall to 2.13 ns at ss_hot, and L 8 um added channel capacitance on QE.
- **The bleeder at the end of the PMOS row** stretched QE and VDDL across the main channel and
  needed seven tracks, which gave 6.11 pJ at ff_hot, a 2.02 ns fall at ss_hot and 0.61 ns of
  duty-cycle distortion at snfp_cold. It moved into the mirror row, with VDDL and REL at the
  bottom of the mirror channel, because a VDDL track beside QC added 1.5 fF to QC.
- **The edges.** QE is still kicked by 0.11 to 0.14 V at each rise, QC undershoots to -0.22 to
  -0.27 V when A's fall couples through MN5 before the lift starts, and Y overshoots by 6 to
  35 mV. The worst edge stress is MP4's gate (QC) to its body, 5.745 V at snfp_cold and 5.754 V
  at ff_hot (oxide bench, extracted, CI run of ab8c8ff). A narrower MN5 (0.8 um) cut the undershoot a little, and no cheap fix beyond it was
  found. The row oxide_static judges the static state only, and the datasheet prints the edge
  peaks.
- **VDDL absent.** The oxide bench now removes VDDL after the held-low state. VDDL and EN fall to
  0 V over 3 us from 4.6 us and stay there to 10 us with VDDH at the corner's value, and the
  measure judges the hold as a third static state from 200 ns after VDDL reaches 0 V. MP10, MP23,
  MN12 and MP43 carry exactly VDDH there, as expected, but two floating nodes go further. In the
  release channel, AB of the input gate floats once EN and VDDL are below the NMOS threshold and
  is coupled below ground by the falling inputs, to -0.28 V at snfp_cold, so MN7 carries VDDH
  plus 0.28 V from AB to QE. In the address channel the core loses its state when A and AB are
  both at 0 V, Y flips high at the end of the ramp, and the rise of QP couples QA 0.43 V above
  VDDH, where only the junction returns it. oxide_static is missed at ff_hot (5.893 V, MN1, gate
  A to QA) and snfp_cold (5.787 V, MN7 of the release channel, gate AB to QE), and tt, ss_hot and
  fnsp_hot end 0.15 to 0.24 V above their VDDH (`signoff sim signoff/levelshift.toml oxide`,
  extracted, five corners). A 10 us fall gives 5.857 and 5.770 V. In a 20 us run QA had only
  decayed to 5.79 V, and AB did not move. The held-high and held-low figures are unchanged to six
  digits. The row stays pending until AB and QA are held while VDDL is absent.
- **An output pulse as VDDL falls.** The same 3 us fall shows VALID falling only after VDDL has
  reached 0 V at tt, ss_hot, ff_hot and fnsp_hot, so the address channel, with its input low
  and its core flipped, drives OUT to VDDH for 390 ns at ff_hot (5.57 V peak) and 720 ns at
  fnsp_hot (4.56 V). A 10 us fall at ff_hot shows no pulse. The brownout bench holds its inputs
  high, so it cannot see this. It is the falling side of E6 and waits for the new detector.

We made three attempts at the 5.0 pJ goal, each from the repaired core. Energies are extracted and
nominal, delays are mean + 3 sigma over 30 samples at VDDL 1.62 V (`signoff sim
signoff/levelshift.toml chan`), and the split is `make split` on the schematic.

| Attempt | Change (W in um) | tt | ss_hot | ff_hot | snfp_cold | fnsp_hot | Wiring, fF | Worst delay, ns |
|---|---|---|---|---|---|---|---|---|
| before | landed channel | 4.78 | 3.81 | 5.93 | 5.74 | 3.94 | 83.9 | 1.82 |
| D2 alone | MP10 at the end of the PMOS row | 4.93 | 3.93 | 6.11 | 5.98 | 4.07 | 88.9 | 2.02 nominal |
| 1 | MP10 in the mirror row, QC mirror units 0.63 (1:3), one dummy between the mirrors | 4.83 | 3.85 | 6.00 | 5.81 | 3.99 | 95.3 | 1.829 |
| 2 | MN6 0.6, MN1 1.5, MN5 0.8, MN7 1.6, QC mirror units 0.7, driver MN1 0.8 and MN2 1.6, stage 2 2.2/1.1 | 4.64 | 3.70 | 5.75 | 5.60 | 3.83 | 94.1 | 1.848 |
| 3 | as 2, output mirror units 1.8 (1:3), MN4 0.42, stage 2 2.0/1.0, the Y gate line of the PMOS row rises at MP5 | 4.55 | 3.63 | 5.64 | 5.48 | 3.74 | 95.2 | 1.879 |

| Attempt | Core / driver, pJ, tt | ss_hot | ff_hot | snfp_cold | fnsp_hot | Core charge at ff_hot, rise / fall, fC |
|---|---|---|---|---|---|---|
| 1 | 0.879 / 2.869 | 0.688 / 2.319 | 1.131 / 3.493 | 0.995 / 3.508 | 0.766 / 2.316 | 103.8 / 101.8 |
| 2 | 0.780 / 2.816 | 0.611 / 2.276 | 1.002 / 3.424 | 0.889 / 3.438 | 0.680 / 2.274 | 87.1 / 95.0 |
| 3 | 0.765 / 2.789 | 0.599 / 2.256 | 0.987 / 3.391 | 0.873 / 3.400 | 0.661 / 2.254 | 81.9 / 97.5 |

Attempt 3 is kept. The 5.0 pJ goal is missed at ff_hot and snfp_cold after three attempts, so the
project row energy_margin carries the three attempts as out of reach and stays pending with its
best figure. The analysis behind that:

- With every wiring capacitor removed, the attempt-1 netlist still takes 4.61 pJ at ff_hot, so
  the devices alone leave 0.4 pJ for 95 fF of wiring.
- The switching nets hold 37.8 fF of the wiring. Removing it net by net saves about 93 fJ a
  cycle per fF on Y, 65 on QC, 59 on QD and 47 on QE, at ff_hot.
- Of the 120 orders of the five track groups in the main channel, only the one in use passes the
  rule that keeps risers from crossing, so this floorplan has no lighter wiring left. The energy
  that was saved came from sizes.
- At ff_hot a cycle draws 1025 fC from VDDH: stage 2's PMOS 586 (550 of it the 100 fF load), MP2A
  and MP2B 121, the driver's MP1 73 (NY), MP7A and MP7B 70 (the lift), MP1 58, MP3 42 (QD), MP5
  32, MP6 22, MP8 15 and MP10 6.

A denser floorplan with the mirror rows folded into the facing rows is the remaining lever, and it
needs a new cell outline.

- **MP9 joined VDDL to VDDH's well.** MP9 returned QC to VDDL from a p+ source at VDDL inside the
  VDDH n-well. With VDDL up and VDDH held at 0 V that junction carried about 0.8 mA a channel from
  VDDL into VDDH (1.58 mA for the detector and two channels on the power-up bench at tt). MN8, a
  thick NMOS gated by QD (W 0.42 um, L 1 um), now does MP9's job, and its junctions sit in the
  substrate. The VDDL current with VDDH absent is 0.002 uA at tt and 0.30 uA at ff_hot. On the
  schematic of the landed core L 1 um cost 0.03 pJ at tt, L 0.5 um 0.07 pJ and L 2 um 0.05 pJ. On
  the drawn channel it cost more, 0.02 to 0.19 pJ over the corners (5.74 pJ at ff_hot and 5.67 pJ
  at snfp_cold), and 0.08 to 0.14 ns of rise delay, although the switching nets' wiring fell
  (95.1 fF in all). MN8's gate sits at VDDH, so it fights MN5 harder at the start of a rise than
  MP9 did, and it turns off a stage later, once QD falls. That reading was not tested on its own.
  The channel is 23.25 by 32.78 um (756 um2), from 20.75 by 32.28 um, and MN8 ends the NMOS row
  beside MN4, whose QD gate line it shares.

## Detector

- **Hysteresis too large.** With the Schmitt's feedback at L 4 um it added about 40 mV of its
  own, for 95 to 100 mV in all. The feedback devices went to L 20 um and the inputs to L 1 um, so
  the Schmitt now adds about 3 mV.
- **Hysteresis spread too wide.** Shorting one wide segment of the threshold stage gave 51 to
  68 mV, because the step grows with VDDH and overdrive. Switching part of the PMOS stack was no
  better, and a VALID-switched parallel NMOS was worse. A narrow bottom segment (MN5, W 0.6 um)
  brought the spread to 54 to 67 mV.
- **Ramp too fast for the trip.** A 2 ms ramp read the hysteresis 5 mV high. The det bench ramps
  over 20 ms from 0.8 V, which reads within 1 mV of a 40 ms ramp.
- **The longest PMOS would not load.** The kit's combined models, which signoff loads, bin the
  thick PMOS only up to L 20.2 um, so an L 100 um device fails with "could not find a valid
  modelname". The bias stack is 17 devices of L 20 um in series (340 um in all), 0.40 uA at
  snfp_cold.
- **Trip too high for the 1.2 V stretch row.** The first threshold stage (MN1 to MN4 at L 17.5 um)
  tripped at 1.256 V at tt, so the detector still held REL at VDDL 1.2 V and `vddl_1v2` missed with
  3 wrong levels. MN1 to MN4 went to L 11.2 um and MN5 to L 4.0 um. The rising trip is now 1.01 to
  1.34 V over the corners (mean -/+ 3 sigma), the falling trip at least 0.958 V, the hysteresis
  54 to 67 mV, and the channel shifts from 1.2 V at tt with no error.
- **Current burst at each trip.** On a 20 ms ramp the drain node D crosses the inverter's
  conducting range slowly, and the Schmitt and the buffers drew 51 uA peaks from VDDH at tt (90 uA
  at ff_hot), more than 5 uA for about 0.4 ms a trip. Longer Schmitt inputs cut this only three to
  five times and raised the hysteresis over 70 mV. The fix limits the supply instead. The inverter
  takes VDDH through MP24 to MP26 (node NT, 1.37 uA at tt, 2.24 uA at snfp_cold) and the buffers
  through MP27 to MP31 (node NB, 0.82 and 1.34 uA), all W 0.42 um and L 20 um with their gates
  on VSSH. The worst case of both supplies and the bias is about 4.0 uA, under the 5 uA of the
  project row `detector_peak_current`. The attempts that failed on the way:
  - Starving the Schmitt alone moved the crowbar into the first buffer, which then drew its own
    51 uA while S sagged with NT to 3.1 V.
  - One starved supply for the Schmitt and the buffers held the peak to 2.5 uA but moved the
    Schmitt's switching point from D = 2 V to about 1 V, raised the trips by up to 7 mV, and let
    VALID crawl up with the sagging supply (brownout_wake fell from 885 to 852 ns). The buffers got
    their own supply NB, and MN7 and MN8 went from L 1 um to L 14 um, which puts the switching
    point back at D = 2.00 V at tt.
  - NB through three devices let the snfp_cold samples reach 3.9 uA, so the sum of both supplies
    and the bias came to 4.9 uA. Five devices bring it to 4.0 uA.
  - A 5 by 6 um MOS capacitor on NB, meant to speed VALID, made its rise slower (274 ns), because
    the buffers' crowbar drained it before the edge.
  - The Schmitt's feedback pair (MP20, MN9) changed the hysteresis by less than 0.3 mV once the
    inverter was starved, so it was removed. The hysteresis comes from MN6 alone.

  The figures below are from the schematic with 30 samples (`signoff sim
  signoff/levelshift.toml det`), before the reservoir described next:

  | Corner | Peak before, uA | Peak after, uA (samples) | Hysteresis, mV |
  |---|---|---|---|
  | tt | 51.4 | 1.75 (1.62 to 1.86) | 59.9 |
  | ss_hot | 18.0 | 1.05 (0.96 to 1.11) | 60.9 |
  | ff_hot | 89.7 | 2.19 (2.18 to 2.31) | 63.7 |
  | snfp_cold | 62.3 | 2.55 (2.19 to 3.09) | 66.5 |
  | fnsp_hot | 26.8 | 1.17 (1.16 to 1.22) | 53.1 |

- **VALID rose too slowly for the wake row.** With every VDDH path starved, VALID rose from NB at
  0.8 uA, and on the extracted bank the project row brownout_wake fell to 762.5 to 831.2 ns (at
  least 800 ns). A probed rerun of the ss_hot deck showed why. While S crawled up from NT, the
  first buffer (MP21, MN10) conducted through and drained NB from 4.48 to 1.56 V, so after VALIDB
  fell VALID could only follow NB's refill. VALIDL, which starts the sequencer's count, rose with
  VALIDB about 100 ns before VALID passed VDDH/2. A 5 uA peak allows no fast pull-up from VDDH, so
  VALID is now charged from a reservoir. MP22 runs from its own node NR, refilled by five more long
  PMOS (MP32 to MP36) and held by a gate capacitor MN14 (W 2.55 um, L 20 um). MN11 went to L 8 um,
  because with a short MN11 the second buffer's crowbar still drained NR at ff_hot before VALID
  moved. MN13, gated by VALID, now sits in VALIDL's pull-up, so VALIDL can rise only once VALID has
  passed about VDDL/2 plus an NMOS threshold. On the extracted netlists brownout_wake is 879.3 to
  918.2 ns (`signoff sim signoff/levelshift.toml brownout`), the hysteresis 55.0 to 66.9 mV and the
  peak 1.27 to 2.97 uA at the corners. The highest peak in any sample is 4.24 uA (snfp_cold), and
  the row judges only the nominal corners, so the margin is smaller than the corner figures
  suggest. Right after the edge VALID stands at 0.70 to 0.77 of VDDH, from a run of the detector
  alone with its extracted wire loads as capacitors (schematic, outside the project).

## Power sequences

The supplies can come up in either order, together, or drop out one at a time. Three benches
drive these from all-zero supplies on the extracted cells. `bench/powerup.sp` runs the detector
with the release channel and one address channel behind it, with REL9, EN and IN following VDDL
through 1 kOhm as if the sequencer had already released, so a false VALID reaches OUT. It ramps
VDDH in 1 us, 10 us, 100 us and 1 ms with VDDL absent, in 1 us and 1 ms with VDDL at 0.8 V, and
in 1 us and 1 ms after VDDL is up. `bench/together.sp` ramps both supplies together over 10 us
and 1 ms on the whole bank with PD low. `bench/brownout.sp` drops VDDL and then VDDH to 0 V for
0.5 us and ramps each back over 10 us with the bank running.

- **VALID asserted with VDDL absent.** On the landed detector VALID reached 4.69, 3.76, 1.90 and
  1.32 V on the 1 us, 10 us, 100 us and 1 ms VDDH ramps with VDDL at 0 V, and with VDDL at 0.8 V
  the release channel passed it on and OUT reached 5.24 V (tt, extracted). On a fast ramp D lags
  behind the bias stack's own distributed capacitance, and on a slow one the stack is too weak at
  low VDDH to hold D up at all. With VDDL at 0.8 V the threshold stage sinks 25 to 32 nA at the
  fast-N corners, which the stack only matches above a VDDH of 2.1 to 2.4 V, so the detector
  reads "valid" at DC between VDDH 0.9 and 2.7 V (fnsp_hot). A 100 fF capacitor from VDDH to D
  would carry only 0.5 nA on a 1 ms ramp, so no coupling can hold D, and a large one would slow
  VALID's fall on a VDDL brown-out. The fix is a VDDH power-good latch. A chain of two diodes
  (MP37, MP38) against a long NMOS (MN15) sets PG once VDDH passes 3.30 V (ff_hot) to 4.20 V
  (snfp_cold) on a 10 ms ramp, extracted, and MP39 then latches it with no static current. While
  PG is low, MP41 holds D at VDDH and MN19 holds VALID low. MN17 is a gate capacitor that keeps
  PG low on a fast ramp.
- **The latch set itself at fnsp_hot.** On a 10 ms ramp PGB's inverter leaked more through its
  NMOS than the slow thick PMOS could supply, and the latch set at a VDDH of 0.6 to 0.7 V.
  Weakening MN16, or a diode and bypass in its source, put the threshold out of reach. MN18, an
  off NMOS whose leak holds PG low below about 1 V, fixed it.
- **The threshold rose with longer diodes.** MP37 and MP38 went to L 1 um because risers 0.4 um
  apart broke the metal2 and via2 spacing, which raised the threshold to 4.1 to 4.9 V. MN16 at
  2.5 um brought it back to 3.3 to 4.2 V, about 0.9 V under the lowest VDDH of 4.5 V.
- **VALIDL floated with VDDH absent.** With VDDL up and VDDH at 0 V, MN12 and MN13 are both off,
  and VALIDL reached 15 to 25 % of VDDL before VALID rose (tt). NH, an inverter on VDDL whose
  input is VDDH (MP43, MN23), is high only while VDDH is absent and holds VALID and VALIDL low
  through MN22 and MN24. VALIDL also follows VALID less an NMOS threshold through MN13, which took
  it to 15 to 20 % of VDDL at the fast-N corners as VALID crossed VDDL/2, so HOLD, an inverter on
  VALID with a long NMOS (MN20), keeps MN21 on until VALID is well above VDDL/2. At snfp_cold the
  PMOS-driven nodes of the VDDL side rise before any thick NMOS can clamp, and VALIDL reached 17 %
  during the VDDL ramp. MN24, a weaker MP42, VALIDL's track beside VSSL and MN25, an off NMOS that
  ties VALIDL to VSSL by its junction and overlap, brought it to 8.7 %.
- **VALID floated with VDDH absent.** In the extraction VALID coupled up to 0.39 to 0.47 V from the
  VDDL nodes while VDDH was 0 V. MN22 holds it.
- **Gate stress on VSSL sources.** A gate on VDDH or VALID whose source is VSSL sees 5.8 V when
  VSSL bounces to -0.3 V at VDDH 5.5 V. Every new NMOS with such a gate has its source on VSSH.
- **PG and PGB coupled.** Neighbouring PG and PGB tracks held 13 fF, which lifted PG on the 1 us
  ramps. The tracks were reordered.
- **A clamp on VALID from the VDDL side** stopped VALID from ever rising against NR's starved
  refill, and was dropped.

The detector is now 122.99 by 61.54 um (7527 um2), from 118.5 by 47.6 um. Its rows moved a
little (`signoff sim signoff/levelshift.toml det`, 30 samples at every corner): the rising trip
is 1.010 to 1.338 V over the corners and the falling trip at least 0.955 V (mean -/+ 3 sigma),
the hysteresis 56.4 to 67.3 mV (66.9 mV before), the bias at most 0.395 uA and the highest peak in
any sample 4.21 uA. The absent-VDDL bias gains 1 to 2 nA at the hot corners from MN18. The nominal
peak current rose at tt from 1.60 to 1.73 uA and at snfp_cold from 2.88 to 3.52 uA, just before
the VALID edge, and its cause is not isolated.

- **The latch did not re-arm after a VDDH dip.** With VDDH dropped to 0 V for 0.5 us and brought
  back over 1 us, VALID reached 4.08 V with VDDL absent and 4.21 V with VDDL at 0.8 V, where OUT
  reached 5.31 V (tt, extracted), and at ff_hot and fnsp_hot even a 10 us return failed. PG had
  been latched at VDDH and fell only to 0.65 to 0.73 V through the p+ junctions into the n-well,
  held there by MN17. On the return MP39, whose gate PGB sat at 0 V, turned on before MP40 could
  raise PGB, so the latch came back "good" while D still sat near 0.8 V. Nothing powered from
  VDDH alone can empty PG, because every node is clamped about a diode drop above the lowest
  rail. A gate capacitor from VDDH to PGB did nothing, because MN16 is already on at 0.65 V, and
  a weak MP39 (L 20 um) failed for the same reason. Two devices fix it. MN26 (W 0.42 um, L
  0.5 um, gate NH) empties PG while VDDL is up and VDDH is absent, so the latch comes back reset.
  With VDDL absent no supply can reset it, so MP44, a gate capacitor from VDDH to D (W 4 um,
  L 4.4 um), lifts D with VDDH after the dip until the bias stack catches up, and VALID stays low
  while the latch comes back set. MN26 first sat at the end of the row at W 2 um, which loaded NH
  and took VALIDL to 11.3 % at snfp_cold, so it sits narrow beside MN23.

The latch threshold was not run with mismatch samples, and no ramp slower than 1 ms is in the
benches (one 10 ms ramp was run outside the project). The threshold sits above the 3.0 to 3.6 V of
a read-level VDDH, so a read mode needs a lower one. Dips that stop at 1 V or 2 V were run outside
the project at fnsp_hot (extracted). Every return passes with VDDL absent, and with VDDL at 0.8 V
the 10 us returns pass. With VDDL at 0.8 V and a 100 us return they fail, with VALID at 3.17 V and
OUT at 3.25 V (1 V dip) and 3.10 and 3.17 V (2 V dip), because NH never rises while VDDH stays at
1 V or more, so the latch holds, and VDDL at 0.8 V pulls D down in the 0.9 to 2.7 V window. A VDDH
under-voltage reset that clears the latch below about 2.7 V would close it. It is open.

- **Runs that start inside the hysteresis.** The chan bench starts from a DC solution, which
  decides VALID. At VDDL 1.2 V and ss -40 C (a crossing of the notes below) 1.2 V lies between
  the falling trip (1.159 V) and the rising one (1.214 V), so the earlier "0 errors at VDDL 1.2 V"
  there came from the DC start. A copy of the chan deck that reaches 1.2 V by a 20 us ramp gives
  REL at 0 V and the output held low when VDDL comes up from 0 V, and REL at VDDH with a shifting
  output when it comes down from 1.62 V (extracted, outside CI). At tt the rising trip (1.171 to
  1.176 V) lies below 1.2 V, and both ramps give REL high and a shifting output, so the stretch
  row vddl_1v2 at tt does not rest on the DC start.

## VDDH lock-out and the threshold stage at low VDDH (open)

The review of the power-up repairs (E1, E2, E6 in `doc/design_review.rst`) found that the
power-good latch sets too late at ss -40 C (4.465 V) and only ever sets, and that the threshold
stage reads VDDL at 0.8 V as valid once VDDH is low. Both come from the same cause: every VDDH
threshold of the detector is a PMOS threshold, and the bias stack's current, which sets the VDDL
trip, grows as (VDDH - |Vtp|) squared. The trip follows VDDH by about 95 mV per volt, so at
fnsp_hot it falls to about 0.83 V at VDDH 3.0 V. We studied a replacement on the schematic before
changing the cell. It is not in the detector yet, and no bench or row of the project covers it.

The figures below come from DC sweeps and slow transients of trial netlists outside the
repository (nominal, no samples), with the kit's combined models loaded as `signoff sim` loads
them, at nine process and temperature pairs: tt 27 C and each of ss, ff, fs and sf at -40 C and
85 C. Devices are thick-oxide unless named.

What did not work:

- **A ratio of two VDDL-driven currents.** A PMOS mirror of one VDDL-gated NMOS against another
  gives a trip only where the two devices differ in threshold. Two thick NMOS of any sizes never
  cross. The native NMOS (nfet_05v0_nvt) sits 0.62 to 0.69 V below the thick NMOS at every pair,
  which would give a trip of Vtn plus a fixed fraction, but it carries about 1 uA at W 0.42 um,
  L 20 um and a gate of 1.1 V, so the tens of nA that the bias allows need about 1 mm of channel.
- **A PMOS threshold on VDDL.** Comparing a PMOS from VDDL against the NMOS stage would trip
  near 1.5 |Vtp| - 0.5 Vtn for a 3:1 strength ratio. From the thresholds at 10 nA (W 1 um,
  L 10 um) over the pairs, that is 0.84 to 1.34 V before hysteresis, a hand estimate that was not
  simulated.

What worked for the trip:

- **A load whose gate sits two diode drops under VDDH.** Two diode-connected PMOS (W 0.42 um, L 8
  um) from VDDH set the gate of a six-device load stack (W 0.42 um, L 20 um each), and 20 NMOS in
  series with their gates on VDDL (W 0.42 um, L 20 um) sink the diodes' current. The load pulls D
  up against the threshold stack, now four NMOS of W 2 um, L 20 um and MN5 at W 0.5 um, L 8 um,
  with MN6 shorting MN5 while VALID is high. The rising trip is 1.012 to 1.276 V and the falling
  trip at least 0.955 V over the nine pairs, and VDDH moves either by at most 30 mV between 2.6 and
  5.5 V. The hysteresis is 57 to 75 mV at the five locked corners (79 mV at ss -40 C), and the VDDH
  current at VDDL 1.98 V is at most 0.26 uA at the locked corners and 0.36 uA at ff -40 C. Diodes
  in strong inversion matter: in an earlier trial with wide diodes (W 4 um, L 1 um) and other sizes
  the rising trip spread over 0.47 V (0.94 to 1.41 V), most of it between -40 and 85 C.
- **Where that stage fails.** With VDDL held at 0.9 V and the hysteresis on, the stage reads valid
  below a VDDH of 1.10 to 1.96 V (sf 85 C the highest), which sets the floor for a lock-out's
  falling threshold. At VDDL 0.8 V its DC state is invalid at every pair, but at ss and fs -40 C it
  takes seconds to get there. Below the NMOS threshold the diodes carry picoamps, so a VG that
  starts near VDDH (a VDDH ramp with VDDL already at 0.8 V) comes down far more slowly than the
  threshold stack empties D. On such a ramp over 2 ms D sat within 52 mV of 0 V at VDDH 2.75 and
  5.5 V, so VALID would be asserted for milliseconds. A native NMOS with its gate on VSSH (W 0.42
  um, L 4 um) beside the diode sink carries only picoamps at -40 C. A native sink gated by VDDL
  stays in strong inversion down to VDDL 0.3 V, which should close the hole (not run as a
  transient), but it needs 40 to 50 devices
  of L 20 um for the bias. The rising trip then spread over 0.32 to 0.34 V in the sizes tried (1.00
  to 1.40 V in all), and with 20 devices it moved by 0.10 V between VDDH 2.6 and 5.5 V at ss -40 C.
  The stage needs a diode current, or a start-up, that does not vanish with VDDL, and we have not
  found one that fits the bias and the area.

What worked for the lock-out:

- **One diode and a source-tied PMOS.** A diode-connected PMOS from VDDH to U and a PMOS with its
  source and well on U and its gate on VSSH pull W up against 20 VDDL-gated NMOS in series
  (W 0.42 um, L 20 um each), and 10 more behind a switch that PGB turns on while VDDH is low.
  With both PMOS at W 1 um, L 4 um and VDDL at 1.8 V, PG rises at 1.81 to 2.60 V over the nine
  pairs, with 0.16 to 0.20 V of hysteresis, for at most 0.084 uA. With both at W 0.42 um, L 8 um
  and 30 and 40 sink devices it rises at 1.96 to 2.69 V and falls at 1.81 to 2.54 V, above the
  threshold stage's floor at every pair by at least 0.15 V. The PMOS must sit in a well of its
  own on U, because with its body on VDDH it rose at 2.65 to 3.51 V. Switching a second
  comparator PMOS instead of part of the sink gave only 43 to 63 mV of hysteresis, because the
  PMOS run in weak inversion.
- **Start-up.** A ramp of VDDL from 0 V with VDDH up is safe, because the chain's DC state at
  VDDL 0 V already holds VG about 1.7 V under VDDH (3.66 to 3.88 V at VDDH 5.5 V), and D first
  falls at the proper trip (1.27 V at ss and fs -40 C, 1.12 V at tt, 20 ms ramp). A VDDH ramp is
  not, since VG rises with VDDH and only picoamps bring it down at -40 C. Pulling VG to VSSH
  while PGB is high starts the chain on every VDDH ramp and dip, and a PMOS gate capacitor from
  VG to VDDH (W 5 um, L 10 um) keeps the load's VSG through later VDDH moves. On 2 ms VDDH ramps
  up and down with VDDL at 0, 0.8 and 0.85 V, D then stayed above VDDH/2 at every pair tried
  (six with VDDL at 0.8 V, three each with VDDL at 0 and at 0.85 V).

A whole detector with this stage, the lock-out and the landed output chain (110 devices) was run
on the det and powerup benches, schematic, nominal, at the five corners
(`signoff sim CONFIG det` and `powerup` on a scratch configuration that pointed at the trial
netlist). On the det bench, with MN5 at W 0.63 um, the rising trip is 1.013 to 1.264 V, the
falling trip at least 0.957 V, the hysteresis 55.4 to 65.8 mV, the bias at most 0.29 uA and the
peak current at most 3.4 uA. The powerup bench failed, and so did two repairs of it:

- With VDDL absent, VALID reached 1.4 to 1.7 V on the 100 us and 1 ms VDDH ramps and 2.6 V after
  the dips (tt). A lock-out whose sink is gated by VDDL reads "good" with VDDL absent and holds
  nothing. A latch on VDDH (NL, set by a PMOS gate capacitor on a VDDH ramp and reset by an NMOS on
  VDDL, with no static current once reset) brought every VDDL-absent case under 0.7 V, but its
  crowbar raised the det bench's peak current to 16 to 43 uA.
- With VDDL at 0.8 V, VALID reached 2.5 to 5.5 V after the dips (tt, ff_hot, fnsp_hot) and 3.0 V on
  the 1 ms ramp at tt, and the highest VALID was 2.3 V at ss_hot and snfp_cold. At VDDL 0.8 V,
  close to the NMOS threshold, the sink carries well under a nanoamp at tt (an estimate from its
  size), so VG takes milliseconds to settle under VDDH while the threshold stack, 24 times wider
  than the sink, empties D in microseconds. A switch that held the threshold stack off until a copy
  of the load conducted (LA) did not help, because the copy conducts as soon as the load does, long
  before the load is strong.

The stage's load is a superlinear function of the sink's current at low VDDL, so any sink gated
by VDDL leaves a window near the NMOS threshold where the DC state is right but the settling is
too slow. A sink that keeps its current there (a native NMOS, 40 to 50 devices of L 20 um) or a
VDDH-referenced floor (about 10 um of L 20 um channel for each nanoamp at 5.5 V) costs more area
than the landed bias stack. We stopped there.

Three study benches run the landed detector through these cases, outside CI (`make lockout`,
`bench/lockout.toml`, extracted). On a VDDH ramp of 10 ms each way with VDDL up, VALID rises at
3.30 V (ff_hot) to 4.20 V (snfp_cold), and at 4.46 V at ss -40 C, 36 mV under that corner's
lowest VDDH. It falls only at 0.75 to 1.08 V and never chatters. With VDDL held at 0.85 V, VALID
stays low while VDDH rises but follows it to 0.8 to 2.8 V on the way down. When both supplies sag
together over 10 us to VDDL 0.8 V and VDDH 2.0 V, VALID reaches 2.6 to 2.7 V and the outputs 2.2
to 2.4 V while VDDL is under 0.9 V, at every corner. VALID then lets go after about 10 us at tt
and at once at snfp_cold, but not at all at ss_hot, ff_hot and fnsp_hot, where the outputs stay at
VDDH until the supplies return. On the specification's 10 us VDDL ramp, VALID crosses VDDH/2 at
VDDL 1.47 V (fnsp_hot) to 1.62 V (snfp_cold), which is over the 1.5 V bound at tt, ff_hot and
snfp_cold. A 10 us sag of the whole bank takes 11 to 15 minutes to simulate, because the
sequencer's count needs a 0.1 ns step. The sag deck holds that step only while the sequencer
counts, with a 2.3 GHz sine on a capacitor of its own, and outside the count the 1 ns step can
still drop REL9 (the deck says how to read that). The 1.2 V, 3.0 V and 1 ms sags ran at tt only,
and the 1 ms sag also at fnsp_hot.

The next attempt should not take its reference from VDDL at all. The gate-source difference of a
thick NMOS and a native NMOS of the same size at the same current (10 nA at W 1 um, L 10 um) is
0.620 to 0.693 V over the nine pairs, against 0.634 to 0.929 V for the thick NMOS threshold alone,
and in square law it does not depend on the current when the two devices are matched. Two such
cells in series give a reference near 1.3 V that moves by about 0.15 V over process and temperature
and not with VDDH. A comparator of VDDL against that reference, biased from VDDH by a stack like
the landed one, reads VDDL absent as invalid by construction, its bias current sets only its speed,
and its headroom would give a lock-out near 2.3 V (an estimate). The figures come from DC sweeps of
single devices (trial decks outside the repository), and the comparator was not simulated.

The read mode needs the same lock-out, since VALID must rise at a VDDH of 3.0 V. Until the
detector changes, the findings stay open as listed in the review table, and `signoff/pending`
says so.

## Layout

Both drawn cells are short Magic Tcl scripts that place the kit's own devices
(`magic::gencell`) and wire them (`layout/ls_chan.tcl`, `layout/ls_det.tcl`). The channel is
20.75 by 32.28 um, the detector 118.5 by 47.6 um. Only VSSH taps the substrate, VSSL is a net,
and the rails, EN and REL cross the channel at fixed heights, so channels can abut side by side.
Capacitance only is extracted (`signoff extract`), and every bench simulates the extracted
netlists.

- **Channel wiring broke the energy limit.** The first channel routed every net to a metal3
  track that spanned the cell at 0.7 um pitch, and joined channels with metal4 links that ran
  the cell's whole height side by side. Its extraction held 142 fF of wiring, much of it coupling
  between nets that switch in opposite directions (Y to QD 3.0 fF). On the chan bench it took
  7.99 pJ at ff_hot against the 6 pJ limit, its ss_hot fall took 2.76 ns, and its duty-cycle
  distortion was 0.58 to 0.79 ns. The wiring was cut in two passes. The first put the thin stage
  under the core, let nets share tracks end to end and gave each link only the span it joins
  (96.5 fF, 6.44 pJ). The second turned the thick PMOS row upside down to face the NMOS row across
  one channel, aligned the diffusions on the channel side and joined neighbouring gates on Y and
  A in metal1 (83.9 fF, 5.93 pJ at ff_hot, nominal, `signoff sim signoff/ls_chan.toml chan
  --samples 0`). The energy row now holds with only 1 % to spare at ff_hot.
- **Where the rest goes.** With the channel's own netlist, 2 fF added to one net costs 57 fJ a
  cycle per fF on Y, 41 on QD, 34 on NY and 30 on QC and OUT at ff_hot, and nothing on A or AB.
  Y is dear because a slow Y edge keeps crowbar current flowing in the seven gates that it drives.
  The devices and metal1 alone hold about 19 of the 47 fF on the switching nets, and the track
  pitch or order moves the energy by only 0.03 pJ, so this row style ends near 5.8 pJ. The next
  steps would fold the mirror rows into the facing rows, which needs a wider cell, or lighten Y's
  fan-out in the schematic.
- **Core sizes met the drawn channel.** The narrower MN5 and MN6 of the second energy attempt
  slowed the QC lift against the channel's QC and Y wiring (13 and 15 fF then), so they went back
  to 1.2 um and MN2 went to 1.5 um (see the energy split above).
- **A stale layout passed.** Magic exits with status 0 after a Tcl error, so the old GDS survived
  and the build's check passed, which would also have let a fault build pass on a stale layout.
  The Makefile deletes the GDS before Magic runs.
- **Metal3 minimum area.** Tracks with one pin were too short for the metal3 area rule, so every
  track is at least 0.7 um long.
- **Detector wells joined through the well.** Once MN9's drain moved to NT, the two VDDH rails of
  the detector met only through the n-well, and LVS refused it. Any net on two rails now gets a
  metal4 link.
- **Layout added detector hysteresis.** The D track ran beside VALID across the cell, 8.6 fF of
  coupling onto the threshold node, and the hysteresis at ff_hot came out 1 mV above the
  schematic. D's tracks now lie beside quiet nets only, and VALID leaves the cell from the buffer
  channel (0.9 fF).
- **Labels on contacts.** Port labels at the middle of a tapped rail landed on the tap contacts
  and were read as local-interconnect labels, so they sit near the rail's top edge.

## Sequencer

- **Port order from read_slang.** Yosys's read_slang numbers the ports out of declaration order,
  which broke the subcircuit's pin order. The source is still checked with read_slang, and then
  `read_verilog -sv` elaborates it in declared order.
- **A constant at the synchroniser.** A constant 1 at the first stage mapped to a conb_1 whose
  other output is left open. The first stage now samples the clear itself, which behaves the
  same, and `flow/synth.tcl` refuses any tie cell.
- **Yosys errors can't be caught in Tcl**, because Yosys exits on its own error. The checks read
  the selection with `tee -q -s result.string` and test it in Tcl.
- **Assigns between nets.** The mapped netlist joins nets with `assign`, which the SPICE writer
  merges.
- **Substrate of the sequencer.** The stock flow's tap cells tie VGND to the p-well, which here is
  the substrate, so a plain placement would short VSSL to VSSH. The sequencer is placed in a deep
  n-well on VDDL, and its VNB is simulated on VSSL.

## Model

`model/ls_bank.sv` follows the circuit: each output follows `IN & EN` after a delay interpolated
over VDDL and load (rise and fall apart), the keepers give `OUT = core & REL`, the release channel
carries `REL9 & EN` to REL with its own delay at 75 fF (eight REL inputs of about 7.5 fF from the
extraction and 15 fF of bank wiring, an estimate), and VALID is set and cleared at the
detector's two trips on the real VDDL. Each output edge draws its table's charge from VDDH, and
static currents for an output high, low and released, or held, and for the detector, are
integrated between events. The tables hold only at the VDDH of their corner.

`model/characterise.tcl` (the model bench) runs one ngspice process on the extracted cells: the
chan stimulus at VDDL 1.5, 1.7, 1.9 and 2.1 V with loads of 25, 100 and 200 fF, a reference run
at the corner's own VDDL (never a grid point), the static currents and the det ramp. It then
compiles the model against the tables it has just written (`iverilog -M` shows that no other
tables file was read) and runs it on the chan stimulus. It takes about 55 s a corner.

| Corner | Model rise / fall (ns) | Extracted rise / fall, nominal (ns) | delay_err_pct | Model energy (pJ) |
|---|---|---|---|---|
| tt | 1.075 / 1.313 | 1.070 / 1.307 | 0.47 | 4.81 |
| ss_hot | 1.491 / 1.789 | 1.480 / 1.776 | 0.74 | 3.83 |
| ff_hot | 1.012 / 1.177 | 1.010 / 1.175 | 0.23 | 5.97 |
| snfp_cold | 1.090 / 1.382 | 1.077 / 1.364 | 1.31 | 5.80 |
| fnsp_hot | 1.153 / 1.343 | 1.151 / 1.341 | 0.22 | 3.96 |

These are from `signoff sim signoff/levelshift.toml model --corner C` and `chan --corner C
--samples 0`, and the CI run of 54fe1bc gave the same model figures. The model's cycle energy is
0.5 to 1 % above the chan bench's, because it holds the whole bank's static current, mostly the
detector's bias.

`make model` ran its record at two corners: 20,000 cycles of a random 50 MHz pattern (fixed
seeds) with random power-downs through the model and the mapped sequencer. PD rises at any phase
and falls at least 4 ns before a rising CLK edge, so the 18-edge wake is exact, and strobes within
6 ns of a PD rise or a release are skipped.

| Corner | Power-downs | Bits checked | Skipped | Failed | VDDH energy | Mean power |
|---|---|---|---|---|---|---|
| tt (`make model`) | 94 | 159,400 | 600 | 0 | 111.87 nJ over 402 us | 278.3 uW |
| ff_hot (`make model CORNER=ff VDDL=1.98 VDDH=5.5 TEMP=85`) | 94 | 159,400 | 600 | 0 | 138.98 nJ | 345.7 uW |

With the expected wake one edge short, the same record reports 676 failed bits, so the checker
sees a wrong count.

- **Icarus rejected the first draft.** It refuses array parameters, inout function ports and the
  names `table` and `before`. The tables are written as `case` functions.
- **The first rising edge drew no charge**, because Icarus missed the output's settling event at
  time 0. Outputs now start low, where the keepers hold them.
- **`make model ... TEMP=85` failed in iverilog.** Make exports TEMP to its recipes, and iverilog
  took it for its scratch folder. The recipe unsets it.
- **`signoff run ... --only faults` ran out of time.** Without spec results in the same run,
  signoff reruns every row "clean" on one core for each fault, which passed its 60-minute limit.
  In a whole run the spec results are reused, so faults are checked with `--only spec,faults`.

The planted circuit fault draws the core's mirror diode MP1 at W 2.4 um in the schematic and in
the layout alike, so LVS still matches and the 1:2 mirror becomes 1:1. On the extracted channel
the energy at ff_hot rises from 5.933 to 6.093 pJ, over the 6 pJ of the energy row, and the
model's tables move with it (model energy 5.974 to 6.134 pJ at ff_hot, model rise delay 1.075 to
1.197 ns at tt).

## Sequencer flow and deep n-well

`flow/flow.tcl` runs the stock sky130hd flow of OpenROAD-flow-scripts on `rtl/ls_seq.sv` at
20 MHz, timed at ss 100 C 1.60 V and ff -40 C 1.95 V (the nearest kit views outside the VDDL
range) with a 5 % derate and 0.25 ns of clock uncertainty. PD and VALIDL are timed as inputs
10 ns after the clock, so the clear's recovery and removal are timed too. The die is 60 x 60 um
with the core 12 um inside every edge, which leaves room for the deep n-well's ring that
`flow/dnwell.tcl` draws after routing (Magic, full DRC style). `flow/isolation.tcl` extracts the
result flat and reports whether the cells' ground (VSSL) is the substrate node. It is run on the
routed layout without the deep n-well too, where it must find the taps' join, so the check is
known to see one.

From `signoff sim signoff/levelshift.toml flow --corner tt` (routed): no routing violation or
unrouted net, setup slack 37.56 ns at the slow corner, hold slack 0.121 ns at the fast corner,
0 DRC errors with the deep n-well and ring, and VSSL apart from the substrate (1 join without the
deep n-well). The flow holds 155 cells, 454 um2 of them not fillers. It takes about 64 s on two
threads.

- **Per-corner slack.** This OpenROAD's `report_worst_slack` has no `-corner`, and the stock
  metrics give one worst slack over both corners. `flow/corner_slack.tcl` takes each corner's
  worst path with `find_timing_paths -corner`, and its values match the metrics.
- **licon.8a inside a kit cell.** Magic's rules found 8 errors inside `clkdlybuf4s15_1`, which the
  flow picked for its port buffers. That cell is excluded in `flow/config.mk`.
- **Ring overlap.** Magic's default DRC style leaves out the ring's overlap rule (nwell.5a). A
  trial with 0.8 um of overlap gave 4 errors under the full style, and the drawn 1.5 um gives 0.
- **Magic carried on after an error.** Commands fed on standard input ran past an error, so the
  isolation check once passed on a failed extraction. The commands now go in a script file, which
  stops at the first error.
- **"INF" slack.** OpenSTA prints INF for an unconstrained path, and `flow/reports.tcl` now takes
  only plain numbers.
- **One folder a run.** Signoff runs the flow again in its clean run before the faults, so under
  signoff the flow works in its own run folder.
- The deep n-well also joins every cell's n-well, so VDDL reaches it through the cells' taps as
  well as through the ring. The isolation check can't show the ring's own contact; Magic DRC
  covers its geometry.

- **The count ran one edge short at snfp_cold, from the time step.** On the ramp bench at snfp_cold
  REL9 rose 15 CLK edges after EN instead of 16, and the outputs followed PD's release after 0.828
  us against 0.877 to 0.879 us at the other corners. We first read it as a hold race of the count's
  first stage, but it came from the deck. `tran 1n 13u` limits the step to 1 ns, and the hd flops
  then ring across their sampling window. The ramp and brownout benches, the two that time the
  wake, now limit the step to 0.1 ns (`tran 1n 13u 0 0.1n`, and the same for each brown-out).
  ngspice keeps one step limit a run, so the limit holds for the whole run. An unloaded triangle
  source with breakpoints every 0.1 ns over the count alone did not help: with a zero pulse width
  ngspice set no breakpoints, and with real corners it took about 45 time points a nanosecond on a
  small RC deck, more than the limit costs over the whole run. The figures below come from copies
  of the decks that signoff writes, with CLK, EN, REL9 and VDDL saved, at the default seed and
  without samples. With the old step these copies reproduce `signoff sim` exactly at snfp_cold.

  | Corner | Edges, 1 ns | Edges, 0.1 ns | wake, us, 1 ns | wake, us, 0.1 ns | ramp run, s, 1 ns | ramp run, s, 0.1 ns |
  |---|---|---|---|---|---|---|
  | tt | 16 | 16 | 0.8777 | 0.8776 | 143 | 937 |
  | ss_hot | 16 | 16 | 0.8787 | 0.8786 | 137 | 933 |
  | ff_hot | 16 | 16 | 0.8775 | 0.8774 | 127 | 1100 |
  | snfp_cold | 15 | 16 | 0.8276 | 0.8776 | 112 | 899 |
  | fnsp_hot | 16 | not run | 0.8780 | not run | 130 | not run |

  At snfp_cold both brown-outs count 16 edges with either step, and brownout_wake is 881.36 ns
  (VDDL) and 912.20 ns (VDDH) with 1 ns and 881.36 and 912.18 ns with 0.1 ns. The brownout bench
  took 300 s for both cases and now takes about 930 and 1110 s for its two cases. The sign-off
  run of this change gives the figures at every corner (CI time below).

## Logic bench

`bench/logic_tb.sv` drives the bank model with the sequencer inside (`bench/logic.tcl` runs it on
`rtl/ls_seq.sv` and on the Yosys-mapped netlist with the kit's functional cell models). Each run
makes 41 complete wakes and 659 output checks, with 30 clears from PD or from VDDL falling through
the detector's trip, before, during and after the count, at five clock phases. EN must rise two
CLK edges after the clear is released and REL9 exactly 16 edges after EN, every output must stay
low meanwhile, and EN and REL9 must drop within 5 ns of each clear. The reset test relies on
Icarus starting every register unknown and fails on any X or Z on EN, REL9 or an output after
the first clear. The planted fault (`tests/faults/count_one_short.patch`, a four-bit count)
gives 730 failures.

## Power-down entry

PD clears the sequencer asynchronously, which drops EN and the release channel at once. The
pdentry bench (`bench/pdentry.sp`) raises PD while seven outputs are high and IN1 rises at the
same instant. From `signoff sim signoff/levelshift.toml pdentry --corner tt,ss_hot` (bank):
every output is below 10 % of VDDH 2.37 ns (tt) and 3.27 ns (ss_hot) after PD. OUT1 shows a runt
of 4.34 V (tt) and 4.11 V (ss_hot), above half of VDDH for 0.77 and 1.13 ns, because the input
edge reaches the core before EN falls through the sequencer's clear. We keep it. Gating IN with
PD directly would put a third input on every channel's NAND and slow every edge, so the datasheet
asks the pre-decoder to ignore the outputs while PD is high.
The project's row `pd_entry_fall` holds the time to 5 ns at every corner, and the datasheet gives
the runt.

## Leaf schematics

The leaf schematics were first grids of devices joined by labels. They are now drawn as circuits
with the kit's three-terminal symbols (body as an attribute), wired local nets and the reasons
for each size in a table beside the circuit. The netlists are the same device for device (sorted
lines compared with those of the earlier sheets), and LVS of both drawn cells still matches.

- **Wired nets lost their names.** xschem names wired nets itself and ignores a name set on the
  wire, so QA and the rest became net1 to net6. Each local net now carries one net-name tag.
- **MN13 swapped drain and source** when drawn in its stack. It is drawn upside down.
- **The exported SVG lost the title and notes**, because xschem's bounding box leaves out free
  text. `xschem/export_svg.tcl` estimates the text's extent from the file.
- **Symbols set the pin order.** Once a `.sym` sits beside a `.sch`, xschem takes the
  subcircuit's pin order from the symbol, so every symbol keeps the `.subckt` order.

## Idle state of the core

Y, QC and QD reach their rails in both states: the largest distance 200 ns after the last edge is
47 uV (ff_hot), which the project's row `core_settled` holds to 50 mV. The diode and stack nodes
do not. QA, the mirror's diode, rests near VDDH - 0.6 V (4.36 to 4.38 V at tt), QP sits at
2.88 V with Y low, the stack nodes QN and QF float near 1.2 V, and QE floats about 0.15 V above
VDDH with Y high. No two-device stack can hold its middle node at a rail in both states, so the
plan's wish that every core node reach a rail is met only for the nodes that hold the state.

The static current that this leaves is small but slow. With Y low it is 20 nA a channel 100 ns
after the edge and 7 nA at 275 ns (tt), from QA recovering through MP2, MP4 and MN2. A minimum
PMOS from VDDH to QA, gated by QD, would reset QA while Y is high, and cut this to 0.7 nA in a
trial. It changes the core, so it waits for a review of its own.

With the trapezoidal rule and long idle steps the VDDH current rings by microamps, so the idle
bench uses Gear integration.

## Crossings outside CI

The chan and det benches were run once on the extracted netlists at the crossings that the ranges
allow, outside the locked corners, with no mismatch samples (`signoff sim signoff/levelshift.toml
chan --corner ss_hot --at temp=-40 --samples 0`, and `--corner ff_hot --at temp=85 --at vdd=1.62
--at vddh=4.5`, the same for det), on commit e193761 with the redrawn channel and detector. Every
figure met its row.

| Bench | Condition | Figures (extracted) |
|---|---|---|
| chan | ss, -40 C, VDDL 1.62 V, VDDH 4.5 V | 1.458 / 1.593 ns, 3.65 pJ, dcd 0.135 ns |
| chan | ff, 85 C, VDDL 1.62 V, VDDH 4.5 V | 1.391 / 1.440 ns, 3.76 pJ, dcd 0.049 ns |
| det | ss, -40 C, VDDL 1.62 V, VDDH 4.5 V | trip 1.214 V, fall 1.158 V, hysteresis 56 mV, bias 0.22 uA, peak 2.15 uA |
| det | ff, 85 C, VDDL 1.62 V, VDDH 4.5 V | trip 1.061 V, fall 1.005 V, hysteresis 56 mV, bias 0.18 uA, peak 1.92 uA |

At ss -40 C the chan bench at VDDL 1.2 V now gives 3 wrong levels, because its DC start now picks
VALID low there. 1.2 V lies between the falling and rising trips, so either answer comes from the
start and not from the design (see Power sequences). The bank was last run at these crossings on
the schematic, before the layout, with 0 wrong bits over 100 cycles at both. It was not rerun on
the extracted netlists. Passives against transistors do not arise, because the only resistors are
the benches' source resistors.

## CI time

The 0.1 ns step of the ramp and brownout benches sets the CI time. A whole `.ci/run` on a clean
clone of commit fa12ceb (empty HOME, eight cores) took 7861 s and exited 0. `signoff run
signoff/levelshift.toml` took 7547 s for its rows and 273 s for the four faults. Its ramp bench ran
52 to 54 minutes a corner and its brownout bench, whose two cases run one after the other in one
deck, 66 to 78 minutes. On the host of earlier runs the same benches took about 15 to 18 and 52
minutes, and the whole run of ab8c8ff, before the 0.1 ns step, 979 s. An earlier run of commit
50f06d8 on the slower host timed out the ramp bench at every corner at signoff's default
30 minutes, so the ramp bench now has 90 minutes and the brownout bench 180. Signoff does not start
the benches in the order they are listed: the brownout bench started 39 minutes into the run.

This CI is far over the 30-minute aim, which we do not meet. A split of the brownout bench into
one deck a case, with a second project row, would let the two cases run side by side. It was not
done.
