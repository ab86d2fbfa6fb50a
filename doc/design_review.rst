Design review
=============

The plan was reviewed by hand calculation from the kit's model files before any circuit was drawn,
and a second reading of the plan and the specification added two cases (S1 and S2). A review of the
first cut, measured with ``signoff sim`` on the landed netlists, added C1 to C3. A review of the
signed-off bank drove the extracted cells through power sequences and stresses that no bench
applied and added D1 to D7, and the power-up benches written for D1 and D3 found P1 and P2. A
review of the power-up repairs drove the extracted detector through VDDH levels, sags and ramps
that no bench applied and added E1 to E6. Each finding below is closed by a change to the plan or
the circuit, or says plainly that it is open, and each names the bench and figure, or the CI row,
that covers it. Rows are those of ``signoff/levelshift.toml`` and the locked limits it includes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit's "sf" models are fast NMOS and slow PMOS, so corners named the other way missed
       the real extremes of the detector trip (1.01 to 1.41 V), of the VDDL-driven NMOS drive and
       of the detector bias.
     - serious
     - Corners named by their devices: ss_hot, ff_hot, snfp_cold on "fs", fnsp_hot on "sf".
     - Every row at the five locked corners.
   * - R2
     - One thick PMOS of L = 100 um biases the detector at 0.65 to 0.99 uA, over the 0.5 uA
       limit at every corner.
     - serious
     - A series stack of long thick PMOS in ls_det.
     - det.ibias_ua (detector_bias) and idle.ipd_ua (pd_current).
   * - R3
     - At 1.62 V the thick NMOS driven from VDDL is weakest at slow-N hot and cold, where a chain
       sized at ss cold reaches 3.2 to 3.3 ns.
     - serious
     - Budget re-split with the core at 1.1 ns, VDDL 1.62 V at every corner.
     - chan.tpd_rise_ns and chan.tpd_fall_ns (tpd_rise, tpd_fall), 30 samples at every corner.
   * - R4
     - With PD low, a VDDL ramp or brown-out left the sequencer in any state, so REL9 could be
       high the moment VALID rose.
     - serious
     - VALIDL from ls_det clears every register of ls_seq, so every ramp restarts the wake.
     - brownout.t_release_ns (brownout_wake, at least 16 CLK cycles) and ramp.vout_max_v
       (ramp_hold).
   * - R5
     - With ls_in's NMOS tapped to VSSL, Magic merges VSSL into the substrate, LVS fails and the
       extracted bounce benches can't move VSSL.
     - serious
     - VSSH alone taps the substrate. ls_in's NMOS bodies are on VSSH.
     - The bounce bench moves VSSL apart from VSSH on the extracted channel. LVS of
       ``signoff/ls_chan.toml`` keeps the two apart, and its planted fault
       ``tests/faults/vssl_substrate_tap.patch`` (a substrate tap on the VSSL rail) fails LVS.
   * - R6
     - QC low was held only at VDDL - Vt and Y high only by MP2 at the edge of conduction, so
       the idle state rested on leakage.
     - serious
     - MP8 completes Y to VDDH, MP9 holds QC at VDDL.
     - idle.core_rail_v (core_settled) 200 ns after the last edge in both input states, and
       idle.iq_ua (quiescent).
   * - R7
     - The core's energy share was 1.5 pJ, not 0.8 pJ.
     - minor
     - Mirrors ratioed about 1:2 and a QC lift of a few volts, core budgeted at 1.3 pJ.
     - chan.e_cycle_pj (energy) at every corner.
   * - R8
     - The CI time left out the build and the planted faults.
     - minor
     - Both counted, circuit faults aimed at short rows.
     - The time of a whole CI run, in ``doc/design_notes.md``.
   * - R9
     - The Schmitt's hysteresis is divided by the threshold stage's gain, so VALID could chatter
       on a slow brown-out.
     - minor
     - VALID switches part of the threshold ratio.
     - det.hyst_v (detector_hysteresis), printed beside det.vtrip_fall_v.
   * - R10
     - The 1.2 V stretch row forced REL, so it could not see the detector still holding.
     - minor
     - The chan bench takes REL from an ls_det.
     - chan.errors at VDDL 1.2 V (vddl_1v2).
   * - S1
     - The stock OpenROAD flow places tap cells that tie VGND (VSSL) to the p-well, which is the
       common substrate, so the routed sequencer would short VSSL to VSSH and drive the VSSL
       bounce into the substrate.
     - serious
     - The sequencer is placed in a deep n-well on VDDL, so its taps tie an isolated p-well to
       VSSL. ``flow/dnwell.tcl`` draws the well and its n-well ring after the stock flow. Its
       VNB is simulated on VSSL.
     - bounce.excursion_v and bounce.false_edges with VNB on VSSL. The project rows
       seq_isolation (flow.vssl_substrate_joins, 0 on the routed sequencer in its deep n-well,
       1 without it) and seq_drc (Magic DRC of the result), from the flow bench.
   * - S2
     - With 120 mV of hysteresis and a rising trip of 1.0 V, VALID falls only at 0.85 V, so it
       could stay asserted below 0.9 V on a sagging VDDL.
     - serious
     - Hysteresis held to 50 to 70 mV, and the rising trip kept high enough at the lowest
       corner.
     - det.vtrip_fall_v (detector_fall, mean - 3 sigma at least 0.9 V at every corner) and
       det.hyst_v (detector_hysteresis).
   * - C1
     - On the det bench at tt the detector drew 51 uA from VDDH at VDDL 1.174 V, and more than
       5 uA for about 0.4 ms at each crossing of the 20 ms ramp, because the Schmitt's inputs sat
       half on while D crossed its window. A VDDL that lingers there draws this continuously.
     - serious
     - The inverter and the buffers take VDDH through starved supplies of long PMOS in series
       (about 1.4 and 0.8 uA at tt), and the inverter's NMOS are long so that it still switches
       near D = 2 V. The Schmitt's feedback pair went, because the hysteresis comes from MN6.
       VALID is charged from a reservoir of its own (NR, gate capacitor MN14), and VALIDL waits
       for VALID, because the starved VALID otherwise rose 100 ns after VALIDL started the wake.
     - det.ipeak_ua (project row detector_peak_current, at most 5 uA at every corner), with
       det.vtrip_v, det.vtrip_fall_v and det.hyst_v over 30 samples, and brownout.t_release_ns
       (brownout_wake) on the extracted detector.
   * - C2
     - With the core and the driver on separate VDDH probes, the core took 1.61 pJ a cycle at
       ff_hot against the plan's 1.3 pJ, most of it current that flows while an edge is in
       flight.
     - minor
     - MP4, MN4, MP3 and the units of the MP6 mirror made smaller, MN2 wider. The core takes
       1.10 pJ at ff_hot on the schematic.
     - ``make split`` (outside CI), recorded per corner in ``doc/design_notes.md``, and
       chan.e_cycle_pj (energy) and the delay rows on the extracted channel.
   * - C3
     - The bank bench stopped CLK after 24 cycles, so the function rows never saw the
       sequencer switching beside the channels.
     - minor
     - CLK runs through the whole address pattern.
     - bank.errors (function_tt and function) at every corner.
   * - D1
     - VDDH ramped from 0 V with VDDL at 0 V: VALID reached 4.69, 3.76, 1.90 and 1.32 V on 1 us,
       10 us, 100 us and 1 ms ramps (tt, extracted), and with VDDL at 0.8 V the release channel
       passed it on and OUT reached 5.24 V. The bias stack can't hold D up at low VDDH, and the
       threshold stage reads "valid" at DC for VDDH between 0.9 and 2.7 V with VDDL at 0.8 V.
     - serious
     - A VDDH power-good latch in ls_det (MP37 to MP41, MN15 to MN19). Until VDDH passes 3.3 to
       4.2 V, MP41 holds D at VDDH and MN19 holds VALID low. The latch draws no static current.
     - powerup.valid_max_v and powerup.out_max_v (project rows powerup_valid and
       powerup_outputs, eight ramp cases, five corners), together.valid_max_v and
       together.out_max_v (together_valid, together_outputs, both supplies ramping with PD low,
       whole bank). The planted fault ``tests/faults/mp37_gate_on_vssh.patch`` is caught by
       powerup_valid.
   * - D2
     - With the output held high at snfp_cold, QE rested at 5.68 V (peak 5.77 V) while QC sat at
       0 V, so MP7A, MP7B and MN7 carried 5.7 V across oxide rated 5.5 V.
     - serious
     - MP10, a long thick PMOS (L 3 um) from VDDH to QE with its gate on VDDL, returns QE to VDDH.
       It draws no static current in either state and fights MN7 for 6.4 fC a cycle.
     - oxide.static_v (project row oxide_static: every thick device of ls_chan and ls_det from
       200 ns after the last edge, output held high and low, five corners), oxide.edge_v printed
       in the datasheet, and QE in idle.core_rail_v (core_settled).
   * - D3
     - With VDDL up and VDDH at 0 V, VALIDL was undriven and reached 15 to 25 % of VDDL before
       VALID rose (tt, extracted). After a VDDH brown-out the sequencer was never cleared, and the
       outputs came back with VDDH.
     - serious
     - NH, an inverter on VDDL whose input is VDDH (MP43, MN23), holds VALID and VALIDL low
       through MN22 and MN24 while VDDH is absent. HOLD (MP42, MN20) keeps MN21 on until VALID is
       well above VDDL/2, and MN25 ties VALIDL to VSSL by its junction.
     - powerup.validl_pct (powerup_validl, at most 10 %), and the VDDH brown-out case of
       brownout.t_release_ns (brownout_wake).
   * - D4
     - The channel took 5.93 pJ a cycle at ff_hot against 6 pJ, and the nominal extraction models
       no wiring variation.
     - minor
     - Three recorded attempts (design notes, Channel energy): the repaired core, then 1:3 mirrors,
       narrower core and driver devices and a smaller stage 2, gave 5.64 pJ at ff_hot and
       5.48 pJ at snfp_cold, under 5.0 pJ at the other corners. The 5.0 pJ goal is not met.
     - chan.e_cycle_pj against 6 pJ (energy) and against 5.0 pJ (project row energy_margin,
       pending with its best figure).
   * - D5
     - The bounce bench moves the inputs, PD and CLK with the bouncing rails and stops CLK before
       the steps, so its excursion is microvolts.
     - minor
     - Not yet repaired. It belongs with the drawn bank.
     - None yet.
   * - D6
     - The VDDL 1.2 V figures at ss -40 C sat between the falling and rising trips, where the DC
       start decided VALID.
     - minor
     - The design notes say what decides the state. Reached from 0 V, 1.2 V is under the rising
       trip and the detector holds, and reached from 1.62 V the channel shifts. At tt both give
       VALID, because 1.2 V lies above the rising trip.
     - A copy of the chan deck with VDDL ramped from below and from above, at tt and at ss -40 C
       (outside CI), recorded in ``doc/design_notes.md``.
   * - D7
     - The model's reference sits at 100 fF, a grid point of its own tables, so only VDDL
       interpolation is tested.
     - minor
     - Not yet repaired. It belongs with the model's VDDH axis.
     - None yet.
   * - P1
     - MP9's source at VDDL sat in the VDDH n-well. With VDDL up and VDDH held at 0 V, its
       junction carried 0.8 mA a channel from VDDL into VDDH (1.58 mA for the detector and two
       channels at tt, extracted).
     - serious
     - MN8, a thick NMOS gated by QD, returns QC to VDDL in MP9's place. Its junctions sit in the
       substrate.
     - powerup.ivddl_ua (project row vddh_absent_current, at most 1 uA, five corners).
   * - P2
     - The power-good latch did not re-arm after a VDDH dip. With VDDH at 0 V for 0.5 us and back
       over 1 us, VALID reached 4.08 V with VDDL absent, and with VDDL at 0.8 V OUT reached
       5.31 V (tt, extracted). PG kept 0.65 to 0.73 V through the p+ junctions.
     - serious
     - MN26, gated by NH, empties PG while VDDL is up and VDDH absent. MP44, a gate capacitor from
       VDDH to D, lifts D after a dip while VDDL is absent and the latch comes back set. Still
       open: dips that stop at 1 V or 2 V with VDDL at 0.8 V and a 100 us return reach 3.1 to
       3.2 V on VALID at fnsp_hot, which needs a VDDH under-voltage reset.
     - The four dip cases of powerup.valid_max_v and powerup.out_max_v (powerup_valid,
       powerup_outputs). The partial dips were run outside CI and are recorded in
       ``doc/design_notes.md``.
   * - P3
     - On the ramp bench at snfp_cold the release count ran one edge short (REL9 15 CLK edges after
       EN, wake 0.828 us against 0.878 us elsewhere). It was first read as a hold race of the
       count's first stage. The cause was the bench's time step (E3).
     - minor
     - See E3.
     - See E3.
   * - E1
     - The power-good latch sets at 4.465 V at ss -40 C (20 samples 4.442 to 4.485 V, too few for
       the tail), and the mismatch spread reaches above 4.5 V, so some parts never assert VALID at
       VDDH 4.5 V and never wake (the review's figures). 4.5 V at -40 C is inside the range. The
       study bench bench/vddh_sweep.sp (10 ms ramps, extracted) gives 3.296 V at ff_hot to 4.196 V
       at snfp_cold, and 4.464 V at ss -40 C.
     - serious
     - Open. The latch is to be replaced by a VDDH under-voltage lock-out with hysteresis whose
       rising threshold is at most 2.8 V at every corner, cold and hot, with mismatch. A first
       lock-out studied on the schematic rises at 1.96 to 2.69 V and falls at 1.81 to 2.54 V over
       nine process and temperature pairs (design notes, VDDH lock-out). It is not in the detector
       yet.
     - bench/vddh_sweep.sp in the study configuration ``bench/lockout.toml`` (``make lockout``,
       outside CI) reproduces it. No row yet, because the repair is not in the detector.
   * - E2
     - After a normal power-up, VDDL sagging to 0.8 V while VDDH sags to 2.0 V leaves VALID at
       VDDH, OUT following its input to 2.0 to 2.3 V (tt, ss_hot, fnsp_hot) and VALIDL high, so the
       sequencer is never cleared (the review's figures). The latch only ever sets, and the
       threshold stage reads VDDL at 0.8 V as valid for VDDH between 0.9 and 2.7 V, because the
       bias stack's current falls with VDDH. The study bench bench/sag.sp (extracted) gives VALID
       2.56 to 2.72 V and the outputs 2.21 to 2.43 V while VDDL is under 0.9 V in the 2.0 V sag at
       every corner, and VALID never lets go at ss_hot, ff_hot and fnsp_hot.
     - serious
     - Open. The lock-out of E1 must drop VALID below its falling threshold, and the threshold
       stage must read VDDL under 0.9 V as invalid at every VDDH above that. A load whose gate is
       held two PMOS diode drops under VDDH makes the trip independent of VDDH within 30 mV from
       2.6 to 5.5 V on the schematic, but its diode current comes from VDDL, so near the NMOS
       threshold (VDDL 0.8 V) it settles over milliseconds, and a whole trial detector built on it
       failed the powerup bench there (design notes, VDDH lock-out). It is not in the detector yet.
     - bench/sag.sp in ``bench/lockout.toml`` (outside CI) reproduces it. It was run at every
       corner for the 2.0 V sag and at tt only for the 1.2 V, 3.0 V and 1 ms sags. No row yet.
   * - E3
     - The release count's missing edge at snfp_cold is the benches' time step, not a hold race.
       With ``tran 1n`` the hd flops' nodes ring by about 0.2 V a step across their sampling
       window.
     - minor
     - The ramp and brownout benches, the two that time the wake, limit the step to 0.1 ns for the
       whole run, because ngspice keeps one step limit a run. REL9 then rises 16 edges after EN at
       snfp_cold (wake 0.878 us), and each bench takes six to nine times as long.
     - ramp.t_follow_us (wake) and brownout.t_release_ns (brownout_wake, VDDL and VDDH cases) at
       every corner.
   * - E4
     - With VDDL at 0 V and VDDH at 5.5 V, MP10 (ls_core), MP23, MN12 and MP43 (ls_det) carry
       exactly VDDH across their oxide, and no oxide bench applied that state. Applied (VDDL and EN
       falling over 3 us, then held at 0 V), it also leaves MN7 of the release channel at 5.787 V
       at snfp_cold, with AB coupled to -0.28 V, and MN1 of the address channel at 5.893 V at
       ff_hot, with QA kicked above VDDH when the core flips.
     - serious
     - Open. The bench and its measure now judge the state, and oxide_static stays missed at ff_hot
       and snfp_cold until AB and QA are held while VDDL is absent. A thick NMOS to VSSL gated by
       VALIDB could hold AB, as MN12 holds VALIDL. It was not tried, and it would not stop the kick
       on QA.
     - oxide.static_v (project row oxide_static, pending, with VDDL at 0 V as a third static state
       from 200 ns after VDDL reaches 0 V, five corners), oxide.edge_v printed.
   * - E5
     - Of 1025 fC a cycle at ff_hot the core draws about 366 fC, against about 80 fC of node charge
       on Y, QD and QC. Most of it is overlap current: the mirror conducts until QD cuts MN4, the
       lift until Y cuts MN6, and MN8 holds QC at VDDL against MN5 at each rise.
     - minor
     - Not repaired. Ending these branches earlier (MN8 off before A rises, for one) is a lever
       that the three energy attempts did not try, and belongs with energy_margin.
     - None. Not simulated.
   * - E6
     - With VDDH up first and VDDL ramped from 0 V over 10 us, VALID crosses VDDH/2 at VDDL 1.615 V
       at snfp_cold and 1.45 to 1.49 V at ss_hot and fnsp_hot, 1.7 to 2.7 us behind the static
       trip, on the bank of extracted cells (the review's figures). The specification asks VALID
       before VDDL reaches 1.5 V. The study bench bench/valid_ramp.sp (the detector with its loads,
       extracted) gives 1.466 V at fnsp_hot to 1.615 V at snfp_cold, over 1.5 V at tt, ff_hot and
       snfp_cold.
     - serious
     - Open. It belongs with the new detector of E1 and E2. The falling side shows on the oxide
       bench of E4: with VDDL and EN falling over 3 us, VALID falls only after VDDL has reached 0 V
       at tt, ss_hot, ff_hot and fnsp_hot, and the address channel, whose input is low and whose
       core flips once A and AB are both at 0 V, drives OUT to VDDH for 390 ns at ff_hot (5.57 V)
       and 720 ns at fnsp_hot (4.56 V). A 10 us fall at ff_hot shows no pulse.
     - bench/valid_ramp.sp in ``bench/lockout.toml`` (outside CI) measures it. No row yet.

