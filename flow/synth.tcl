yosys -import

if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set source rtl/ls_seq.sv
set output build/ls_seq/ls_seq.v

foreach input [list $liberty $source] {
    if {![file readable $input]} {
        puts stderr "synth.tcl: cannot read $input"
        exit 1
    }
}
file mkdir [file dirname $output]

# Probe cells carry metal on every layer and lpflow cells need extra supplies.
set dont_use {-dont_use *__probe* -dont_use *__lpflow_*}

# READ
# read_slang numbers the ports out of declaration order, and the SPICE subcircuit takes its pin
# order from the module header. Slang therefore only checks the source and read_verilog elaborates it.
read_slang --top ls_seq $source
design -reset
read_liberty -lib $liberty
read_verilog -sv $source
hierarchy -check -top ls_seq

# SYNTHESIS
synth -top ls_seq -flatten

# MAPPING
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# A tie cell would leave its other output open, which the SPICE writer rejects.
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# CHECKS
proc refuse {selection message} {
    set found [tee -q -s result.string select -list {*}$selection]
    if {[string trim $found] ne ""} {
        puts stderr "synth.tcl: $message:\n$found"
        exit 1
    }
}
refuse {t:sky130_fd_sc_hd__conb_1} "ls_seq needs a constant, which must be designed out of the RTL"
refuse {t:* t:sky130_fd_sc_hd__* %d} "cells outside sky130_fd_sc_hd remain in ls_seq"
check -assert
stat -liberty $liberty

# OUTPUT
write_verilog -noattr -noexpr $output
