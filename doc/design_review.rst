Design review
=============

The plan was reviewed by hand calculation from the kit's model files before any circuit was
drawn, and a second reading of the plan and the specification added two cases (S1 and S2). A
review of the first cut, measured with ``signoff sim`` on the landed netlists, added C1 to C3. Each
finding below is closed by a change to the plan or the circuit, and each names the bench and
figure, or the CI row, that covers it. Rows are those of ``signoff/levelshift.toml`` and the
locked limits it includes.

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
