# Eight-channel 1.8 V to 5 V level-shifter bank (SKY130)

The macro carries eight 1.8 V row-address bits into the 5 V pre-decoder of a flash array. Each
bit passes an input gate pair on VDDL, a contention-reduced Wilson-mirror shifter core and a
two-stage driver on VDDH. The core's mirror supplies pull-up current only while the output
disagrees with the input, and an auxiliary branch lifts the pull-down's gate and cuts that pull-up
on falling edges. A ninth channel carries the release signal of a small wake-up sequencer, and a
VDDL-presence detector gates that release, so every output is held low in power-down, during a
VDDL ramp and until 16 clock cycles after the wake.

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
sky130_fd_sc_hd and simulated on the kit's cell netlists.

## Results

Every figure below is from the schematic, because no layout is drawn yet, so rows that the
specification judges extracted are shown here on the schematic and are not signed off. All come
from one `signoff run signoff/levelshift.toml` in `.ci/run` on a clean clone of commit 4116913
(later commits change only documents). A band is mean - 3 sigma to mean + 3 sigma over 30
mismatch samples. Project rows are our own, in `signoff/levelshift.toml`.

| Row | Limit | tt | ss_hot | ff_hot | snfp_cold | fnsp_hot |
|---|---|---|---|---|---|---|
| tpd_rise, ns, band at VDDL 1.62 V | at most 3.0 | 0.801 to 0.828 | 1.018 to 1.051 | 0.798 to 0.822 | 0.716 to 0.747 | 0.903 to 0.928 |
| tpd_fall, ns, band at VDDL 1.62 V | at most 3.0 | 1.037 to 1.074 | 1.296 to 1.346 | 0.975 to 1.006 | 0.973 to 1.019 | 1.112 to 1.147 |
| energy, pJ a cycle | at most 6 | 4.18 | 3.34 | 5.17 | 4.98 | 3.47 |
| pd_current, uA | at most 1 | | | 0.321 | | |
| quiescent, uA, inputs high / low | at most 2 | 0.251 / 0.306 | | | | |
| bounce_excursion, V | at most 0.25 | 0.8e-6 | 1.2e-6 | 1.9e-6 | 0.7e-6 | 2.9e-6 |
| bounce_false | 0 | 0 | 0 | 0 | 0 | 0 |
| ramp_hold, V | at most 0.5 | 0.1e-6 | 16e-6 | 21e-6 | 0.1e-6 | 19e-6 |
| wake, us | at most 2 | 0.877 | 0.877 | 0.877 | 0.877 | 0.877 |
| function_tt, wrong bits | 0 | 0 | | | | |
| function, wrong bits | 0 | 0 | 0 | 0 | 0 | 0 |
| detector_trip, V, band | 0.9 to 1.5 | 1.171 to 1.179 | 1.079 to 1.087 | 1.147 to 1.155 | 1.332 to 1.341 | 1.010 to 1.018 |
| detector_bias, uA, VDDL absent / present | at most 0.5 | 0.00005 / 0.240 | 0.00007 / 0.145 | 0.0005 / 0.276 | 0.00005 / 0.396 | 0.0009 / 0.156 |
| model_delay | at most 15 % | not built | | | | |
| logic_bench | 0 | not built | | | | |
| flow_violations | 0 | not built | | | | |
| setup_slack, hold_slack | at least 0 | not built | | | | |
| vddl_1v2 (stretch), wrong levels at VDDL 1.2 V | 0 | 0 | | | | |
| dcd (stretch), ns | at most 0.5 | 0.231 | 0.284 | 0.177 | 0.263 | 0.200 |
| brownout_wake (project), ns | at least 800 | 885 | 864 | 863 | 879 | 880 |
| detector_fall (project), V, band | 0.9 to 1.5 | 1.112 to 1.117 | 1.019 to 1.024 | 1.081 to 1.086 | 1.267 to 1.271 | 0.958 to 0.963 |
| detector_hysteresis (project), V | 0.05 to 0.07 | 0.061 | 0.061 | 0.067 | 0.067 | 0.054 |
| core_settled (project), V | at most 0.05 | 29e-6 | 44e-6 | 47e-6 | 43e-6 | 31e-6 |

The corners are those of the locked limits: tt (1.8 V, 5.0 V, 27 C), ss_hot (1.62 V, 4.5 V,
85 C), ff_hot (1.98 V, 5.5 V, 85 C), snfp_cold (kit corner "fs", 1.62 V, 5.5 V, -40 C) and
fnsp_hot (kit corner "sf", 1.98 V, 4.5 V, 85 C). The delay rows run at VDDL 1.62 V at every
corner. Everything not yet built or met is listed in `signoff/pending`, which CI prints.

## Benches

Each bench is a plain ngspice deck under `bench/` that writes the waveforms its figures need.
`bench/measure.tcl` computes every figure from them, and `tests/test_measure.tcl` checks each rule
on known waveforms.

| Bench | Circuit and stimulus | Figures |
|---|---|---|
| chan | one ls_chan, REL from an ls_det, 50 MHz input | tpd_rise_ns, tpd_fall_ns, e_cycle_pj, dcd_ns, errors |
| det | ls_det alone, VDDL ramped up and down over 20 ms each way | vtrip_v, vtrip_fall_v, hyst_v, ibias_ua (absent and present) |
| idle | the bank in power-down, then at rest with every input high and then low | ipd_ua, iq_ua (both states), core_rail_v |
| bounce | the bank after the wake, 300 mV steps with 0.5 ns edges on VDDL and VSSL, alone, together and apart | excursion_v, false_edges |
| ramp | the bank, VDDL from 0 V in 10 us with PD and inputs high, then PD released | vout_max_v, t_follow_us |
| bank | the bank, wake, then 100 cycles of a 50 MHz address pattern (`bench/pattern.inc`) | errors |
| brownout | the bank running with PD low, VDDL down to 0 V and back in 10 us | t_release_ns |

## Set-up

```
make sim
make test
```

`make sim` runs the bank bench at the typical corner on transistors. `make test` builds every
netlist from source, runs the unit tests of the project's own measurements and scripts, and then
runs `signoff run signoff/levelshift.toml`. Both take the kit from `$PDK_ROOT` (default
`/opt/pdk`). `.ci/run` does the same as `make test` on a clean clone and prints
`signoff/pending`.

## Make targets

| Target | What it does |
|---|---|
| `make netlist` | xschem netlists of the four leaf cells into `build/xschem/` |
| `make rtl` | Yosys maps `rtl/ls_seq.sv` to sky130_fd_sc_hd and `flow/verilog_to_spice.tcl` writes it as a SPICE subcircuit into `build/ls_seq/` |
| `make sim CORNER=tt VDDL=1.8 VDDH=5.0 TEMP=27` | the bank bench at one corner on transistors (CORNER is tt, ss, ff, sf or fs, mapped onto the locked corner with that model set) |
| `make unit` | the tests under `tests/` |
| `make test` | all of the above, then sign-off |
| `make layout`, `lvs`, `pex`, `model`, `logic`, `datasheet` | not built yet, and they fail with a message saying so |

## Tools

ngspice 45, xschem, Yosys, Tcl 8.6 (tclsh and tcltest), GNU make and the SKY130 PDK under
`$PDK_ROOT` are needed, and so is `signoff`, the sign-off command of this machine. Its last line
is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`, which is where this first cut stands.

## Repository

| Folder | Holds |
|---|---|
| xschem | leaf schematics |
| spice | ls_chan and ls_bank |
| rtl | ls_seq |
| bench | ngspice decks, the address pattern and its generator, and `measure.tcl` |
| flow | the synthesis script and the netlist writer |
| signoff | the configuration, the locked limits copy and the pending list |
| tests | unit tests, their cases and the planted fault patches |
| doc | design review table and design notes |
