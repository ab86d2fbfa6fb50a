package require json

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set run build/signoff/levelshift
set corners_order {tt ss_hot ff_hot snfp_cold fnsp_hot}

proc fail {message} {
    puts stderr "datasheet.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# TOML TABLES
# Enough of TOML for the configurations here: [[array]] tables of keys with strings, numbers,
# booleans, lists of strings and one-line inline tables.
proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return $inner
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        return [lmap item [split $inner ,] {string trim [string trim $item] \"}]
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table {}
        foreach pair [split $inner ,] {
            if {![regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $pair -> key value]} {
                fail "unreadable inline table '$text'"
            }
            dict set table $key [toml_value $value]
        }
        return $table
    }
    if {$text in {true false} || [string is double -strict $text]} {
        return $text
    }
    fail "unreadable TOML value '$text'"
}

proc toml_tables {path name} {
    set tables {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$line eq "\[\[$name\]\]"}]
            set current [dict create]
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            dict set current $key [toml_value $value]
        }
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

# INPUTS
set specs [concat [toml_tables signoff/levelshift.limits.toml spec] [toml_tables signoff/levelshift.toml spec]]
set corners [toml_tables signoff/levelshift.limits.toml corner]
if {[llength $specs] == 0 || [llength $corners] == 0} {
    fail "no rows or corners in signoff/levelshift.limits.toml"
}

# values.csv: row,where,value,unit,netlist
set values [dict create]
set lines [split [string trim [slurp $run/spec/values.csv]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "$run/spec/values.csv has an unknown header"
}
foreach line [lrange $lines 1 end] {
    if {![regexp {^(\w+),("[^"]*"|[^,]*),([^,]*),([^,]*),(\w*)$} $line -> row where value unit netlist]} {
        fail "unreadable line in values.csv: $line"
    }
    set where [string trim $where \"]
    if {![string is double -strict $value]} {
        fail "row $row has no number at $where: '$value'"
    }
    dict lappend values $row [list [lindex [split $where " ,"] 0] $value $netlist]
}

set report [json::json2dict [slurp $run/report.json]]
set statuses [dict create]
foreach item [dict get $report checks spec items] {
    dict set statuses [dict get $item name] [dict get $item status]
}
# Stretch rows gate nothing and are judged in the notes.
foreach note [dict get $report checks spec notes] {
    if {[regexp {^stretch row (\w+), (\w+)} $note -> name status]} {
        dict set statuses $name $status
    }
}
set commit [string trim [slurp build/signoff/levelshift.commit]]
set finished [clock format [file mtime $run/report.json] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

set pending [dict create]
foreach line [split [slurp signoff/pending] \n] {
    if {[regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
        dict set pending $key $reason
    }
}

# Areas come from the drawn cells' own sign-off runs.
set areas [dict create]
foreach cell {ls_chan ls_det} {
    set cell_report [json::json2dict [slurp build/signoff/$cell/report.json]]
    if {![dict exists $cell_report figures $cell.area_um2]} {
        fail "build/signoff/$cell/report.json has no $cell.area_um2"
    }
    dict set areas $cell [dict get $cell_report figures $cell.area_um2]
}

proc row_values {name} {
    if {![dict exists $::values $name]} {
        fail "the run has no figure for row $name"
    }
    return [lmap sample [dict get $::values $name] {lindex $sample 1}]
}

# FORMATTING
proc number {value} {
    if {$value == 0} {
        return 0
    }
    if {abs($value) < 1e-3} {
        return [format %.2g $value]
    }
    return [format %.4g $value]
}

# "a", "a and b", "a, b and c"
proc listing {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc limit_text {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        return "[dict get $spec min] to [dict get $spec max]$unit"
    } elseif {[dict exists $spec max]} {
        return "at most [dict get $spec max]$unit"
    }
    return "at least [dict get $spec min]$unit"
}

# Benches of the whole bank hold the sequencer's cells as kit netlists, so signoff marks them
# schematic although the channels and the detector in them are extracted.
proc source_text {figure netlists} {
    set bench [lindex [split $figure .] 0]
    switch -- $bench {
        model   { return "model" }
        logic   { return "logic" }
        flow    { return "routed" }
    }
    if {[lsort -unique $netlists] eq "configured"} {
        return "extracted"
    }
    if {$bench in {idle bounce ramp bank brownout pdentry together}} {
        return "bank"
    }
    return [join [lsort -unique $netlists] ", "]
}

# Worst value toward the limit at one corner; a band where the row is a mismatch statistic.
proc corner_text {spec samples} {
    set numbers [lsort -real [lmap sample $samples {lindex $sample 1}]]
    set low [lindex $numbers 0]
    set high [lindex $numbers end]
    if {[dict exists $spec samples] || ([dict exists $spec min] && [dict exists $spec max])} {
        return [expr {$low == $high ? [number $low] : "[number $low] to [number $high]"}]
    }
    return [number [expr {[dict exists $spec max] ? $high : $low}]]
}

# How a row is read, where its figure alone does not say
set readings [dict create detector_trip "read on a 20 ms VDDL ramp"]

proc about_text {name spec} {
    set about [dict get $spec about]
    if {[dict exists $::readings $name]} {
        append about ", [dict get $::readings $name]"
    }
    return $about
}

proc status_text {name spec} {
    set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]
    if {[dict exists $::pending levelshift:spec:$name]} {
        return "open: [dict get $::pending levelshift:spec:$name]"
    }
    if {![dict exists $::statuses $name]} {
        return "not judged"
    }
    set status [dict get $::statuses $name]
    set text [expr {[dict exists {pass met fail missed} $status] ? [dict get {pass met fail missed} $status] : $status}]
    return [expr {$stretch ? "$text (stretch)" : $text}]
}

# DOCUMENT
set out {}
proc put {{text ""}} {
    lappend ::out $text
}

put "# Datasheet: eight-channel 1.8 V to 5 V level-shifter bank (SKY130)"
put
put "Generated by `doc/datasheet.tcl` (`make datasheet`) from the sign-off run of commit $commit"
put "(`signoff run signoff/levelshift.toml`, finished $finished, verdict [dict get $report verdict]),"
put "from `spec/values.csv` of that run and the drawn cells' own runs. Edit the script, not this file."
put
put "The macro shifts eight 1.8 V row-address bits to 5 V for a flash array's pre-decoder. Each"
put "channel is a contention-reduced Wilson-mirror level shifter with a tapered output driver and a"
put "keeper. A VDDL-presence detector and a wake-up sequencer hold every output low in power-down,"
put "on a rising VDDL and until 16 clock cycles after the wake. On a falling VDDL the detector"
put "releases late. The outputs keep their last level while VDDL falls below 0.9 V, and after a"
put "fall of 1 us until after VDDL has reached 0 V (failing, E6)."

put
put "## Pins"
put
put "| Pin | Direction | Domain | Function |"
put "|---|---|---|---|"
put "| IN0 to IN7 | input | VDDL | address bits, driven through the source's own impedance |"
put "| OUT0 to OUT7 | output | VDDH | shifted bits, 100 fF load each |"
put "| PD | input | VDDL | power-down, high active, asynchronous |"
put "| CLK | input | VDDL | wake-up clock, 20 MHz |"
put "| VDDL, VSSL | supply | | 1.8 V domain |"
put "| VDDH, VSSH | supply | | 5 V domain; VSSH alone taps the substrate |"

put
put "## Operating range"
put
put "| Parameter | Min | Max | Unit |"
put "|---|---|---|---|"
put "| VDDL | 1.62 | 1.98 | V |"
put "| VDDH | 4.5 | 5.5 | V |"
put "| Temperature | -40 | 85 | C |"
put "| Output load | | 100 | fF |"
put "| Input source | 1 kOhm, 200 ps edges | | |"
put "| Address rate | | 50 | MHz |"
put
put "Figures are untrimmed. The corners of every table below are these:"
put
put "| Corner | Models | VDDL (V) | VDDH (V) | Temperature (C) |"
put "|---|---|---|---|---|"
foreach corner $corners {
    put "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner params vddh] | [dict get $corner temp] |"
}

put
put "## Electrical characteristics"
put
put "The source column says what was simulated: \"extracted\" is the drawn cells' extraction"
put "(capacitance only); \"bank\" is the whole bank with both drawn cells extracted and the"
put "sequencer's standard cells from the kit's netlists (signoff labels these schematic); \"model\""
put "compares the real-number model with the extracted channel; \"logic\" is Icarus on the RTL and"
put "the mapped netlist; \"routed\" is the OpenROAD flow. A range at a corner is the band from mean -"
put "3 sigma to mean + 3 sigma over the mismatch samples, or the least and greatest reading."
put
put "| Row | Figure | Limit | Source | [join $corners_order { | }] | Status |"
put "|---|---|---|---|[string repeat ---| [llength $corners_order]]---|"
foreach spec $specs {
    set name [dict get $spec name]
    set figure [dict get $spec figure]
    set cells {}
    set netlists {}
    if {[dict exists $values $name]} {
        set by_corner [dict create]
        foreach sample [dict get $values $name] {
            dict lappend by_corner [lindex $sample 0] $sample
            lappend netlists [lindex $sample 2]
        }
        foreach corner $corners_order {
            lappend cells [expr {[dict exists $by_corner $corner] ? [corner_text $spec [dict get $by_corner $corner]] : ""}]
        }
        set source [source_text $figure $netlists]
    } else {
        set cells [lrepeat [llength $corners_order] ""]
        set source "not measured"
    }
    put "| $name | [about_text $name $spec] | [limit_text $spec] | $source | [join $cells { | }] | [status_text $name $spec] |"
}

put
put "## Power-down and wake"
put
set fall [row_values pd_entry_fall]
set runts {}
set widths {}
foreach log [glob -nocomplain $run/spec/pdentry/*/post.log] {
    set text [slurp $log]
    if {![regexp -line {^runt_v = (\S+)$} $text -> runt] || ![regexp -line {^runt_ns = (\S+)$} $text -> width]} {
        fail "$log has no runt figures"
    }
    lappend runts $runt
    lappend widths $width
}
if {$runts eq {}} {
    fail "the run holds no pdentry logs"
}
set wake [row_values wake]
put "PD acts asynchronously. It clears the sequencer's registers at once, which drops EN and"
put "forces every channel's input low, and drops the release channel, so the keepers hold. Every"
put "output is below 10 % of VDDH within [number [tcl::mathfunc::min {*}$fall]] to [number [tcl::mathfunc::max {*}$fall]] ns of PD rising"
put "(row pd_entry_fall, five corners). An input that rises at the same instant as PD can still"
put "reach its output as a runt of up to [number [tcl::mathfunc::max {*}$runts]] V, above half of VDDH for at most"
put "[number [tcl::mathfunc::max {*}$widths]] ns, before it is forced low, so the pre-decoder must ignore the outputs"
put "while PD is high. When PD falls, EN rises after two CLK edges and the keepers release 16 CLK"
put "cycles later. Every output follows its input [number [tcl::mathfunc::min {*}$wake]] to [number [tcl::mathfunc::max {*}$wake]] us after PD is released"
put "(row wake). A VDDL or a VDDH brown-out to 0 V and back over 10 us clears the sequencer in the"
put "same way through the detector (row brownout_wake)."

put
put "## Power sequences"
put
set valid [concat [row_values powerup_valid] [row_values together_valid]]
set outputs [concat [row_values powerup_outputs] [row_values together_outputs]]
set validl [row_values powerup_validl]
set absent [row_values vddh_absent_current]
put "The supplies may come up in either order or together. While VDDL is below 0.9 V, VALID stays"
put "below [number [tcl::mathfunc::max {*}$valid]] V and every output below [number [tcl::mathfunc::max {*}$outputs]] V on VDDH ramps of 1 us to 1 ms and after"
put "0.5 us dips of VDDH to 0 V, with VDDL absent, at 0.8 V or ramping with VDDH (rows powerup_valid,"
put "powerup_outputs, together_valid and together_outputs, five corners). A dip that stops at 1 to"
put "2 V with VDDL at 0.8 V and a slow return can still assert VALID (see the design review). While"
put "VDDL is up and VDDH is absent, VALIDL stays below"
put "[number [tcl::mathfunc::max {*}$validl]] % of VDDL until VALID rises (row powerup_validl), so the sequencer stays cleared, and"
put "the detector and two channels draw at most [number [tcl::mathfunc::max {*}$absent]] uA from VDDL (row vddh_absent_current)."
put
put "Two cases in the range fail, and stay open in the design review (`doc/design_review.rst`):"
put
put "- At slow transistors and -40 C the power-good latch sets within mismatch of 4.5 V, so some"
put "  parts never assert VALID at VDDH 4.5 V and never wake (failing, E1)."
put "- On the 10 us VDDL ramp of the specification VALID asserts above 1.5 V at tt, ff_hot and"
put "  snfp_cold (failing, E6)."

put
put "## Gate-oxide stress"
put
# measure.tcl prints the held states' worst and the VDDL-absent worst apart, each with its device.
set edges {}
set held {}
set removed {}
foreach corner $corners_order {
    set log $run/spec/oxide/$corner/post.log
    set text [slurp $log]
    if {![regexp -line {^edge_v = (\S+)$} $text -> edge]} {
        fail "$log has no edge_v"
    }
    if {![regexp -line {^Held high and low: (\S+) V, } $text -> held_v]} {
        fail "$log has no held-state figure"
    }
    if {![regexp -line {^VDDL absent: (\S+) V, (\S+)} $text -> absent_v device]} {
        fail "$log has no VDDL-absent figure"
    }
    if {![regexp {^(xdet|xrel|xchan)\.} $device -> instance]} {
        fail "$log names a device outside the bench's three cells: $device"
    }
    lappend edges $edge
    lappend held $held_v
    lappend removed [list $corner $absent_v $instance]
}
set oxide_limit ""
foreach spec $specs {
    if {[dict get $spec name] eq "oxide_static"} {
        set oxide_limit [dict get $spec max]
    }
}
if {$oxide_limit eq ""} {
    fail "no oxide_static row"
}

put "Every thick-oxide device of the channel and the detector is rated $oxide_limit V across its gate."
put "With VDDL up and the output held high and then low for 2 us after 50 MHz edges, the largest"
put "gate-to-source, gate-to-drain or gate-to-body voltage from 200 ns after the last edge is"
put "[number [tcl::mathfunc::max {*}$held]] V (row oxide_static, five corners). At the edges it peaks at [number [tcl::mathfunc::min {*}$edges]] to [number [tcl::mathfunc::max {*}$edges]] V over the corners,"
put "which the row does not judge."
put

# VDDL removed, apart from the held states
set cell_names {xdet detector xrel "release channel" xchan "address channel"}
set over_corners {}
set over_text {}
set over_kinds {}
set under {}
foreach reading $removed {
    lassign $reading corner volts instance
    if {$volts > $oxide_limit} {
        lappend over_corners $corner
        lappend over_text "[number $volts] V at $corner in the [dict get $cell_names $instance]"
        lappend over_kinds [expr {$instance eq "xdet" ? "the detector" : "the channel"}]
    } else {
        lappend under $volts
    }
}
if {$over_corners eq {}} {
    put "With VDDL removed and VDDH up, the largest is [number [tcl::mathfunc::max {*}$under]] V (five corners)."
} else {
    set state [expr {[dict exists $pending levelshift:spec:oxide_static] ? "failing, oxide_static pending" : "failing"}]
    put "With VDDL removed and VDDH up, a gate voltage of [listing [lsort -unique $over_kinds]] exceeds $oxide_limit V at"
    set rest [expr {$under eq {} ? "" : ", and at most [number [tcl::mathfunc::max {*}$under]] V at the other corners"}]
    put "[listing $over_corners] ($state)."
    put "It reaches [listing $over_text]$rest."
}

put
put "## Model"
put
put "The real-number model (`model/ls_bank.sv`) takes its delay, charge and static-current tables"
put "from the extracted channel and detector at each corner (`model/characterise.tcl`) and is"
put "compared with the extracted channel at the corner's own VDDL, which is no grid point of the"
put "tables. Its figures from the same run, with a 100 fF load:"
put
put "| Corner | Model tpd_rise (ns) | Model tpd_fall (ns) | Model energy (pJ a cycle) | Difference from extracted (%) |"
put "|---|---|---|---|---|"
foreach corner $corners_order {
    set found [glob -nocomplain $run/spec/model/$corner/command.log]
    if {[llength $found] != 1} {
        fail "the run holds no model log at $corner"
    }
    set text [slurp [lindex $found 0]]
    set row {}
    foreach figure {tpd_rise_ns tpd_fall_ns e_cycle_pj delay_err_pct} {
        if {![regexp -line "^$figure = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "the model log at $corner has no $figure"
        }
        lappend row [number $value]
    }
    put "| $corner | [join $row { | }] |"
}
put
set record build/model/record.log
if {[file readable $record]} {
    set text [slurp $record]
    set figures [dict create]
    foreach name {corner cycles pd_episodes checked_bits failed_bits e_vddh_nj p_vddh_uw} {
        if {![regexp -line "^$name = (.+)\$" $text -> value]} {
            fail "$record has no $name"
        }
        dict set figures $name $value
    }
    dict with figures {
        put "`make model` ran a random record of $cycles cycles of a 50 MHz address pattern through the"
        put "model at $corner, with $pd_episodes power-downs at random clock phases. Of $checked_bits output"
        put "bits checked, $failed_bits failed. The bank drew [number $e_vddh_nj] nJ from VDDH ([number $p_vddh_uw] uW on average)."
    }
} else {
    put "The long random record of `make model` was not run for this datasheet. Its last result is in"
    put "`doc/design_notes.md`."
}

put
put "## Area"
put
put "| Cell | Area (um2) |"
put "|---|---|"
dict for {cell area} $areas {
    put "| $cell | [format %.1f $area] |"
}
put
put "The bank's floorplan is not drawn. Area is reported only."

put
put "## Planted faults"
put
put "Each fault is a patch applied to a copy of the project. Signoff must see it turn a passing item"
put "into a failing one."
put
put "| Fault | Configuration | Caught by | Result in the run |"
put "|---|---|---|---|"
foreach config {ls_chan ls_det levelshift} {
    set faults [toml_tables signoff/$config.toml fault]
    if {$faults eq {}} {
        continue
    }
    set config_report [json::json2dict [slurp build/signoff/$config/report.json]]
    set results [dict create]
    if {[dict exists $config_report checks faults items]} {
        foreach item [dict get $config_report checks faults items] {
            dict set results [dict get $item name] [dict get $item status]
        }
    }
    foreach fault $faults {
        set name [expr {[dict exists $fault name] ? [dict get $fault name] : [file rootname [file tail [dict get $fault patch]]]}]
        set result [expr {[dict exists $results $name] ? [dict get $results $name] : "not run"}]
        set result [string map {pass caught fail "not caught"} $result]
        if {[dict exists $pending $config:faults:$name]} {
            append result " (listed miss)"
        }
        put "| $name | $config | [dict get $fault fails] | $result |"
    }
}

put
put "## Curves"
put
put "Made by `make plots` from the runs listed in `doc/plots/runs.txt`; each title says the corner and"
put "whether the circuit is extracted."
put
foreach {plot caption} {
    chan_ss_hot "Channel waveforms at the slowest corner"
    delay_vddl "Delay against VDDL from 1.2 to 1.98 V"
    valid_ramp "VALID against a VDDL ramp, both trips"
    wake "Wake after PD release"
} {
    if {![file exists doc/plots/$plot.png]} {
        fail "doc/plots/$plot.png is missing; run make plots"
    }
    put "!\[$caption\](plots/$plot.png)"
    put
}
foreach cell {ls_chan ls_det} {
    put "!\[$cell layout\](../layout/$cell.png)"
    put
}

put "## Schematics"
put
put "The leaf cells' xschem schematics, drawn by `make schematics`:"
put
foreach leaf {ls_in ls_core ls_drv ls_det} {
    if {![file exists doc/schematics/$leaf.png]} {
        fail "doc/schematics/$leaf.png is missing; run make schematics"
    }
    put "!\[$leaf\](schematics/$leaf.png)"
    put
}

set file [open doc/datasheet.md w]
puts -nonewline $file [join $out \n]
puts $file ""
close $file
puts "datasheet.tcl: wrote doc/datasheet.md"
