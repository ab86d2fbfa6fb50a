# Design notes

These notes keep each design failure met while building the bank, with its cause and fix, and
the runs that stand behind the current sizes. Every figure here is from the schematic (no layout
is drawn yet), simulated by `signoff sim` or `signoff run` on the kit's models.

## Shifter channel

- **Energy over the limit with the first sizes.** The first core and driver (MN1 4 um, MP4 6 um,
  stage 2 12/6 um) gave 7.45 pJ at tt and 9.5 pJ at ff_hot, for a delay with three times the
  margin it needed. Every device was shrunk and the estimated wire loads set to 1 to 2 fF. The
  channel now takes 5.17 pJ at ff_hot (core 1.61 pJ, driver and load 3.56 pJ) and its delay is
  at most 1.35 ns.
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
  so ss_hot is worst (1.35 ns mean + 3 sigma). Mismatch sigma is only 5 to 8 ps.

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
- **Current burst at each trip (open).** On a 20 ms ramp the drain node crosses the Schmitt's
  conducting range slowly, and the Schmitt and buffers draw 45 to 85 uA peaks from VDDH for about
  1 ms, 3 to 8 nC a trip. Longer Schmitt inputs (L 4 um) cut this by 3 to 5 times but raise the
  hysteresis to 58 to 75 mV, over the 70 mV the falling-trip margin allows. No row measures it;
  it is kept here until the Schmitt is reworked.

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
  the substrate, so a plain placement would short VSSL to VSSH. The sequencer is to be placed in a
  deep n-well on VDDL, and its VNB is simulated on VSSL.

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

Each block's shortest bench was run once at the crossings that the ranges allow, outside the
locked corners (schematic, one plain run each).

| Bench | Condition | Figures |
|---|---|---|
| det | ss, -40 C, VDDL 1.62 V, VDDH 4.5 V | trip 1.214 V, fall 1.160 V, hysteresis 54 mV, bias 0.22 uA |
| det | ff, 85 C, VDDL 1.62 V, VDDH 4.5 V | trip 1.062 V, fall 1.006 V, hysteresis 56 mV, bias 0.18 uA |
| chan | ss, -40 C, VDDL 1.62 V, VDDH 4.5 V | 0.843 / 1.131 ns, 3.28 pJ |
| chan | ff, 85 C, VDDL 1.62 V, VDDH 4.5 V | 0.873 / 1.057 ns, 3.40 pJ |
| bank | ss, -40 C, VDDL 1.62 V, VDDH 4.5 V | 0 wrong bits over 100 cycles |
| bank | ff, 85 C, VDDL 1.62 V, VDDH 4.5 V | 0 wrong bits over 100 cycles |

The chan crossings were run before the detector's trip was lowered, which does not touch the
channel. Passives against transistors do not arise yet, because the only resistors are the
benches' source resistors.

## CI time

A whole `.ci/run` on a clean clone of commit 4116913 took 441 s of wall time (45 CPU minutes)
on eight cores: the netlists, synthesis and unit tests take seconds, and `signoff run` the rest,
with 156 chan runs, 155 det runs, five runs each of the bank benches, and the planted fault
(38 s, one idle run at tt).
