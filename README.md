# Eight-channel 1.8 V to 5 V level-shifter bank (SKY130)

The macro carries eight 1.8 V row-address bits into the 5 V pre-decoder of a flash array. Each
bit passes an input gate pair on VDDL, a contention-reduced Wilson-mirror shifter core and a
two-stage driver on VDDH. The core's mirror supplies pull-up current only while the output
disagrees with the input, and an auxiliary branch lifts the pull-down's gate and cuts that pull-up
on falling edges. A ninth channel carries the release signal of a small wake-up sequencer, and a
VDDL-presence detector gates that release, so every output is held low in power-down, on a rising
VDDL and until 16 clock cycles after the wake. On a falling VDDL the detector releases late. The
outputs keep their last level while VDDL falls below 0.9 V, and after a fall of 1 us until after
VDDL has reached 0 V (failing, E6).

```
            VDDL domain                         VDDH domain
 IN[i] --1k-> ls_in -- A, AB --> ls_core -- Y --> ls_drv --> OUT[i]   (x8, 100 fF each)
               ^ EN                                 ^ REL
 PD, CLK --> ls_seq -- REL9 --> ls_in -> ls_core -> ls_drv --> REL    (ninth channel)
               ^ VALIDL                             ^ VALID
 VDDL ------------------------------------------> ls_det --> VALID, VALIDL
```

Every block is transistors on the kit's models: the leaf cells are xschem schematics, `ls_chan`
and `ls_bank` are hand-written SPICE, and the sequencer is SystemVerilog synthesised to
sky130_fd_sc_hd and simulated on the kit's cell netlists. The channel (`ls_chan`, from IN to OUT)
and the detector (`ls_det`) are drawn by short Magic scripts from the kit's device generators,
and every bench simulates their extracted netlists (capacitance only).

| ls_chan, 23.25 x 32.78 um | ls_det, 122.99 x 61.54 um |
|---|---|
| ![ls_chan](layout/ls_chan.png) | ![ls_det](layout/ls_det.png) |

## Results

The full table, with the model, the logic and the flow, the power sequences, the gate-oxide
stress, the planted faults and the curves, is in the datasheet, [doc/datasheet.md](doc/datasheet.md),
which `make datasheet` writes from the last sign-off run. The figures below come from one
`.ci/run` on a clean clone of commit fa12ceb (7861 s on eight cores, empty HOME, exit 0), which also
wrote the committed datasheet. It ended SIGNOFF PASS for `signoff/ls_chan.toml` and
`signoff/ls_det.toml` and SIGNOFF OPEN for `signoff/levelshift.toml`, open only on the items
listed in `signoff/pending`: the project row energy_margin, which three recorded attempts show out
of reach, the project row oxide_static, missed with VDDL removed (below), and the listed miss of
the MP8 fault. Every other row that the run judges is met. The failing detector cases E1 and E6
(below) are judged by no row yet, and the same list holds them as the detector's lock-out, which
is not built.

The channel and the detector are simulated from their extracted layouts (capacitance only) in
every bench. The benches of the whole bank (idle, bounce, ramp, bank, brownout, pdentry and
together) also hold the sequencer, whose standard cells come from the kit's netlists, and signoff
marks their figures schematic for that reason (the "bank" column). A band is mean - 3 sigma to
mean + 3 sigma over 30 mismatch samples. Project rows are our own, in `signoff/levelshift.toml`.

| Row | Limit | Netlist | tt | ss_hot | ff_hot | snfp_cold | fnsp_hot |
|---|---|---|---|---|---|---|---|
| tpd_rise, ns, band at VDDL 1.62 V | at most 3.0 | extracted | 1.343 to 1.430 | 1.666 to 1.766 | 1.298 to 1.375 | 1.265 to 1.391 | 1.445 to 1.512 |
| tpd_fall, ns, band at VDDL 1.62 V | at most 3.0 | extracted | 1.446 to 1.505 | 1.790 to 1.863 | 1.349 to 1.398 | 1.414 to 1.500 | 1.509 to 1.558 |
| energy, pJ a cycle | at most 6 | extracted | 4.64 | 3.69 | 5.74 | 5.67 | 3.77 |
| pd_current, uA | at most 1 | bank | | | 0.315 | | |
| quiescent, uA, worst of inputs high and low | at most 2 | bank | 0.345 | | | | |
| bounce_excursion, V | at most 0.25 | bank | 11e-6 | 14e-6 | 13e-6 | 9.7e-6 | 16e-6 |
| bounce_false | 0 | bank | 0 | 0 | 0 | 0 | 0 |
| ramp_hold, V | at most 0.5 | bank | 63e-6 | 40e-6 | 70e-6 | 81e-6 | 53e-6 |
| wake, us | at most 2 | bank | 0.878 | 0.879 | 0.877 | 0.878 | 0.878 |
| model_delay, % | at most 15 | model | 0.46 | 0.84 | 0.20 | 1.80 | 0.23 |
| function_tt, wrong bits | 0 | bank | 0 | | | | |
| function, wrong bits | 0 | bank | 0 | 0 | 0 | 0 | 0 |
| detector_trip, V, band | 0.9 to 1.5 | extracted | 1.171 to 1.178 | 1.079 to 1.086 | 1.145 to 1.152 | 1.332 to 1.340 | 1.010 to 1.016 |
| detector_bias, uA | at most 0.5 | extracted | 0.239 | 0.145 | 0.277 | 0.395 | 0.158 |
| logic_bench, failed checks | 0 | Icarus, RTL and gates | 0 | | | | |
| flow_violations | 0 | routed | 0 | | | | |
| setup_slack, ns, slow corner | at least 0 | routed | 37.56 | | | | |
| hold_slack, ns, fast corner | at least 0 | routed | 0.121 | | | | |
| vddl_1v2 (stretch), wrong levels at VDDL 1.2 V | 0 | extracted | 0 | | | | |
| dcd (stretch), ns | at most 0.5 | extracted | 0.084 | 0.106 | 0.049 | 0.123 | 0.055 |
| brownout_wake (project), ns, VDDL and VDDH brown-outs | at least 800 | bank | 881.5 | 919.5 | 897.3 | 881.4 | 898.5 |
| detector_fall (project), V, band | 0.9 to 1.5 | extracted | 1.110 to 1.115 | 1.017 to 1.022 | 1.078 to 1.086 | 1.267 to 1.271 | 0.955 to 0.960 |
| detector_hysteresis (project), V | 0.05 to 0.07 | extracted | 0.061 | 0.063 | 0.067 | 0.067 | 0.056 |
| detector_peak_current (project), uA | at most 5 | extracted | 1.73 | 1.19 | 3.02 | 3.52 | 1.58 |
| pd_entry_fall (project), ns | at most 5 | bank | 2.50 | 3.46 | 2.23 | 2.67 | 2.53 |
| core_settled (project), V, Y, QC, QD and QE | at most 0.05 | bank | 40e-6 | 67e-6 | 62e-6 | 48e-6 | 121e-6 |
| powerup_valid (project), V, highest of twelve cases | at most 0.5 | extracted | 0.172 | 0.166 | 0.134 | 0.187 | 0.140 |
| powerup_outputs (project), V, highest | at most 0.5 | extracted | 0.070 | 0.068 | 0.057 | 0.077 | 0.058 |
| powerup_validl (project), % of VDDL | at most 10 | extracted | 0.43 | 0.23 | 1.47 | 9.39 | 1.87 |
| vddh_absent_current (project), uA | at most 1 | extracted | 0.0018 | 0.0037 | 0.297 | 0.00007 | 0.012 |
| together_valid (project), V | at most 0.5 | bank | 0.184 | 0.162 | 0.123 | 0.199 | 0.119 |
| together_outputs (project), V | at most 0.5 | bank | 0.296 | 0.264 | 0.198 | 0.322 | 0.211 |
| oxide_static (project), V, with VDDL removed | at most 5.5 | extracted | 5.22 | 4.74 | **5.89** | **5.79** | 4.65 |
| energy_margin (project), pJ a cycle | at most 5.0 | extracted | 4.64 | 3.69 | **5.74** | **5.67** | 3.77 |
| seq_isolation (project), VSSL joins to the substrate | 0 | routed | 0 | | | | |
| seq_drc (project), Magic DRC errors with the deep n-well | 0 | routed | 0 | | | | |

energy_margin, at most 5.0 pJ, keeps 1 pJ of the specification's 6 pJ for wiring variation,
which the nominal extraction does not model. It is missed at ff_hot and snfp_cold, and
`doc/energy_margin/` holds the three attempts that show it out of reach with this cell's
floorplan. The oxide row judges every thick-oxide device of the channel and the detector at
rest with the output held high and low, and with VDDL removed while VDDH stays up. The first two
states hold at 5.5 V. With VDDL removed, a floating AB in the release channel and a kick on QA
in an address channel put 5.79 V (snfp_cold) and 5.89 V (ff_hot) across gate oxide rated 5.5 V,
so oxide_static is pending until the channel holds those nodes. The configurations of the drawn cells judge one row each on their own
extraction, beside DRC and LVS: tpd_fall of one channel and the detector's trip. The channel is
756 um2 and the detector 7527 um2. Four of the five planted faults are caught: a substrate tap on
VSSL by LVS, a four-bit release count by logic_bench, the core's mirror diode drawn 1:1 in both
views by energy at snfp_cold (6.14 pJ), and the detector's power-good diode gated from VSSH by
powerup_valid (4.58 V at ff_hot). The fifth, MP8's gate on QC in the schematic alone, no longer
reaches quiescent now that the bank simulates the extracted channel. It stays in as a listed miss,
and LVS of ls_chan catches the same patch.

Several findings of the design review are open and recorded in `doc/design_review.rst`. At slow
transistors and -40 C the power-good latch sets within mismatch of 4.5 V, so some parts never
assert VALID at VDDH 4.5 V and never wake (failing, E1). The latch never clears, so a sag of both
supplies to VDDL 0.8 V and VDDH 2.0 V leaves VALID asserted (E2). On the specification's 10 us
VDDL ramp VALID asserts above 1.5 V at tt, ff_hot and snfp_cold, and it falls late on a falling
VDDL (E6). The VDDL-absent oxide state above (E4), the bounce bench's weak stress (D5) and the
model's grid-point reference (D7) are open too. A replacement for the latch, a VDDH under-voltage
lock-out with a threshold stage whose trip does not follow VDDH, was studied on the schematic
and is not in the detector yet (`doc/design_notes.md`, VDDH lock-out). The release count that
ran one edge short at snfp_cold was the benches' 1 ns time step, and the two benches that time
the wake now take 0.1 ns.

The corners are those of the locked limits: tt (1.8 V, 5.0 V, 27 C), ss_hot (1.62 V, 4.5 V,
85 C), ff_hot (1.98 V, 5.5 V, 85 C), snfp_cold (kit corner "fs", 1.62 V, 5.5 V, -40 C) and
fnsp_hot (kit corner "sf", 1.98 V, 4.5 V, 85 C). The delay rows run at VDDL 1.62 V at every
corner. Everything not met is listed in `signoff/pending`, which CI prints.

## Benches

Each bench is a plain ngspice deck under `bench/` that writes the waveforms its figures need.
`bench/measure.tcl` computes every figure from them, and `tests/test_measure.tcl` checks each rule
on known waveforms.

| Bench | Circuit and stimulus | Figures |
|---|---|---|
| chan | one ls_chan, REL from an ls_det, 50 MHz input | tpd_rise_ns, tpd_fall_ns, e_cycle_pj, dcd_ns, errors |
| det | ls_det alone, VDDL ramped up and down over 20 ms each way | vtrip_v, vtrip_fall_v, hyst_v, ibias_ua (absent and present), ipeak_ua |
| idle | the bank in power-down, then at rest with every input high and then low | ipd_ua, iq_ua (both states), core_rail_v |
| bounce | the bank after the wake, 300 mV steps with 0.5 ns edges on VDDL and VSSL, alone, together and apart | excursion_v, false_edges |
| ramp | the bank, VDDL from 0 V in 10 us with PD and inputs high, then PD released, step at most 0.1 ns | vout_max_v, t_follow_us |
| bank | the bank, wake, then 100 cycles of a 50 MHz address pattern (`bench/pattern.inc`) | errors |
| brownout | the bank running with PD low, VDDL and then VDDH down to 0 V and back in 10 us, step at most 0.1 ns | t_release_ns (each) |
| pdentry | the bank after the wake, PD rising with seven outputs high and IN1 rising at the same instant | t_fall_ns, runt_v, runt_ns |
| powerup | ls_det with the release channel and one address channel, REL9, EN and IN following VDDL: VDDH ramps of 1 us to 1 ms and 0.5 us dips to 0 V with VDDL absent or at 0.8 V, and VDDH after VDDL | valid_max_v, out_max_v (each case), validl_pct, ivddl_ua (VDDL first) |
| together | the bank with PD low, VDDL and VDDH ramping together over 10 us and 1 ms | valid_max_v, out_max_v |
| oxide | one ls_chan behind a release channel and ls_det, output held high and low for 2.25 us after 50 MHz edges, then VDDL removed over 3 us with VDDH up, every node saved | static_v, edge_v |
| model (command, `model/characterise.tcl`) | the extracted channel on the chan stimulus over a VDDL and load grid, static currents and the det ramp, then the model in Icarus | delay_err_pct, tpd_rise_ns, tpd_fall_ns, e_cycle_pj |
| logic (command, `bench/logic.tcl`) | `bench/logic_tb.sv` around the model, on the RTL and on the mapped netlist | failures |
| flow (command, `flow/flow.tcl`) | the stock sky130hd OpenROAD flow of ls_seq, its deep n-well and the isolation check | violations, setup_slack_ns, hold_slack_ns, vssl_substrate_joins, dnwell_drc_errors |
| vddh_sweep, sag, valid_ramp (`bench/lockout.toml`, outside CI) | ls_det alone with VDDH ramped 0 V to its value and back over 10 ms each way, VDDL up and at 0.85 V; the bank with both supplies sagging to VDDL 0.8 V and VDDH 1.2, 2.0 and 3.0 V; ls_det on the 10 us VDDL ramp | vddh_rise_v, vddh_fall_v, vddh_hyst_v, chatter, valid_max_low_v; sag_valid_max_v, sag_out_max_v, sag_release_ns; valid_vddl_v |
| split (`bench/split.toml`, outside CI) | the chan stimulus with the core and the driver on their own VDDH probes | core and driver energy, core charge per edge |

## Set-up

```
make sim
make test
```

`make sim` runs the bank bench at the typical corner on the schematics, and `make pex` on the
extracted layouts. `make test` builds every netlist and both layouts from source, runs the unit
tests of the project's own measurements and scripts, and then runs `signoff run` on
`signoff/ls_chan.toml`, `signoff/ls_det.toml` and `signoff/levelshift.toml`. All take the kit
from `$PDK_ROOT` (default `/opt/pdk`) and the flow from `$FLOW_HOME`. `.ci/run` runs `make test`
on a clean clone, writes the datasheet from that run with `make datasheet`, and prints
`signoff/pending`. It took 7861 s on eight cores for commit fa12ceb, most of it in the ramp and
brownout benches, whose 0.1 ns step makes a corner run 52 to 54 and 66 to 78 minutes (see the
design notes, CI time).

## Make targets

| Target | What it does |
|---|---|
| `make netlist` | xschem netlists of the four leaf cells, and the channel's schematic, into `build/xschem/` |
| `make rtl` | Yosys maps `rtl/ls_seq.sv` to sky130_fd_sc_hd and `flow/verilog_to_spice.tcl` writes it as a SPICE subcircuit into `build/ls_seq/` |
| `make layout` | Magic runs `layout/ls_chan.tcl` and `layout/ls_det.tcl` into `build/layout/` |
| `make lvs` | netgen matches each drawn layout to its schematic (`signoff run --only lvs` on each drawn cell) |
| `make sim CORNER=tt VDDL=1.8 VDDH=5.0 TEMP=27` | the bank bench at one corner on the schematics (CORNER is tt, ss, ff, sf or fs, mapped onto the locked corner with that model set) |
| `make pex` | extracts both drawn cells and runs the bank bench on them at the corner that `make sim` takes |
| `make lockout` | the VDDH sweep, sag and VDDL-ramp study benches of the detector on the extracted cells (outside CI) |
| `make split` | the core's and the driver's VDDH energy apart at the five corners, on the schematic (outside CI) |
| `make model` | tables from the extracted cells at the corner that `make sim` takes, then a 20,000-cycle random record through the real-number model (outside CI) |
| `make logic` | the sequencer's self-checking Icarus bench on the RTL and on the mapped netlist, then the OpenROAD flow with its deep n-well |
| `make schematics` | PNGs of the leaf schematics in `doc/schematics/` |
| `make plots` | the layout pictures in `layout/` and the datasheet's curves in `doc/plots/` |
| `make datasheet` | `doc/datasheet.md` from the last sign-off run (`make test` first when there is none) |
| `make unit` | the tests under `tests/` |
| `make test` | all of the above that CI needs, then sign-off of every configuration in `signoff/` |

## Tools

ngspice 45, xschem, Magic, Netgen, KLayout (through the sign-off), Yosys, Icarus Verilog 13,
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Tcl 8.6 with tcllib (tclsh, tcltest and
json), GNU make and the SKY130 PDK under `$PDK_ROOT` are needed, and so is `signoff`, the sign-off
command of this machine. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`. The pictures need Python
with the klayout module (`$PYTHON_EXE`, for the layouts), gnuplot (Debian's gnuplot-nox, for the
curves) and rsvg-convert (Debian's librsvg2-bin, for the schematics); their make targets install
the Debian packages when they are missing.

The symbols in `xschem/` let a user place the macro in an xschem testbench: `ls_bank.sym`
netlists as an instance of the `ls_bank` subcircuit of `spice/ls_bank.spice`, which needs
`build/xschem/ls_chan.spice`, the `ls_det` subcircuit and the sequencer's netlist beside it.
`xschem/xschemrc` puts the symbols on xschem's path.

## Repository

| Folder | Holds |
|---|---|
| xschem | leaf schematics, `ls_det.tcl`, which writes the detector's, the symbols, `xschemrc` and the SVG export script |
| layout | the Magic scripts of the drawn cells, the boxes and vias they share (`geometry.tcl`), their pictures and `plot.py` |
| spice | ls_chan and ls_bank |
| rtl | ls_seq |
| model | the bank's real-number model, its committed tt tables and `characterise.tcl`, which makes them |
| bench | ngspice decks, the address pattern and its generator, `measure.tcl`, the model's and the sequencer's Icarus testbenches |
| flow | the synthesis script, the netlist writer, the OpenROAD configuration and script, the deep n-well and the isolation check |
| signoff | the configurations (the bank, and one for each drawn cell), the locked limits copy and the pending list |
| tests | unit tests, their cases and the planted fault patches |
| doc | design review table, design notes, the datasheet and its generator, its curves (`plots/`) and the schematic pictures (`schematics/`) |
