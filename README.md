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

RESULTS_TABLE

## Set-up

```
export PDK_ROOT=/opt/pdk
make test
```

`make test` builds every netlist from source, runs the unit tests of the project's own
measurements and scripts, and then runs `signoff run signoff/levelshift.toml`. `.ci/run` does the
same on a clean clone and prints `signoff/pending`.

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
