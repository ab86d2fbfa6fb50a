namespace eval measure {}

# WAVEFORM FILES

# A file written by wrdata with wr_singlescale and wr_vecnames: a header "time v(a) v(b) ..." and
# one row of numbers a time point. Returns a dict: names, and a list of values for each name.
proc measure::read_waves {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set stream [open $path]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    set names [string tolower [lindex $lines 0]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "$path: the first line must name time and the vectors, not '[string range [lindex $lines 0] 0 60]'"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count 0
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr count
        if {[llength $line] != [llength $names]} {
            error "$path: row $count has [llength $line] values, not [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "$path: row $count holds '$value', which is no number"
            }
            dict lappend columns $name $value
        }
        set time [lindex $line 0]
        if {$time < $last} {
            error "$path: time runs backwards at row $count"
        }
        set last $time
    }
    if {$count < 2} {
        error "$path holds fewer than two time points"
    }
    return [dict create names $names columns $columns]
}

# A vector by its name, or a node inside an instance by its last part (v(valid) for v(xbank.valid)).
proc measure::column {waves name} {
    set name [string tolower $name]
    if {[dict exists $waves columns $name]} {
        return [dict get $waves columns $name]
    }
    if {[regexp {^v\((\w+)\)$} $name -> node]} {
        set inner [lsearch -all -inline -glob [dict get $waves names] "v(*.$node)"]
        if {[llength $inner] == 1} {
            return [dict get $waves columns [lindex $inner 0]]
        }
    }
    set names [lrange [dict get $waves names] 1 end]
    if {[llength $names] > 12} {
        set names "[lrange $names 0 11] ..."
    }
    error "the waveform has no vector $name (it has $names)"
}

# Each v(inX) with its v(outX), for the same suffix X.
proc measure::pairs {waves} {
    set found {}
    foreach name [dict get $waves names] {
        if {[regexp {^v\(in(\w*)\)$} $name -> suffix]} {
            if {![dict exists $waves columns "v(out$suffix)"]} {
                error "the waveform has $name but no v(out$suffix)"
            }
            lappend found $name "v(out$suffix)"
        }
    }
    if {$found eq {}} {
        error "the waveform has no v(in...) and v(out...) vectors"
    }
    return $found
}

proc measure::outputs {waves} {
    set found [lsearch -all -inline -regexp [dict get $waves names] {^v\(out\w*\)$}]
    if {$found eq {}} {
        error "the waveform has no v(out...) vectors"
    }
    return $found
}

# SAMPLING

proc measure::value_at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform ([lindex $times 0] to [lindex $times end])"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Trapezoidal integral of values from from to to, with the ends interpolated.
proc measure::integral {times values from to} {
    if {$to <= $from} {
        error "an integral needs from before to, not $from and $to"
    }
    set points [list [list $from [value_at $times $values $from]]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend points [list $time $value]
        }
    }
    lappend points [list $to [value_at $times $values $to]]
    set sum 0.0
    foreach previous [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $previous t0 v0
        lassign $next t1 v1
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return $sum
}

proc measure::average {times values from to} {
    return [expr {[integral $times $values $from $to] / ($to - $from)}]
}

# Times at which values cross level, going up (rise), down (fall) or either way (both).
proc measure::crossings {times values level direction {from -Inf} {to Inf}} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous > $level && $value <= $level}]
        if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
            set at [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
            if {$at >= $from && $at <= $to} {
                lappend found $at
            }
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# Logic level of an output: 1 above 90 % of the swing, 0 below 10 %, else X.
proc measure::level {volts swing} {
    if {$volts > 0.9 * $swing} {
        return 1
    } elseif {$volts < 0.1 * $swing} {
        return 0
    }
    return X
}

# FIGURES

# Wrong output bits: at each strobe every output must sit at the level of its input.
proc measure::errors {waves vdd vddh from period count} {
    if {$count < 1 || $period <= 0} {
        error "errors needs a positive period and at least one strobe"
    }
    set times [column $waves time]
    set wrong 0
    foreach {input output} [pairs $waves] {
        set in [column $waves $input]
        set out [column $waves $output]
        for {set k 0} {$k < $count} {incr k} {
            set strobe [expr {$from + $k * $period}]
            set wanted [expr {[value_at $times $in $strobe] > 0.5 * $vdd}]
            if {[level [value_at $times $out $strobe] $vddh] ne $wanted} {
                incr wrong
            }
        }
    }
    return $wrong
}

# The last whole input cycle: its rise, its fall and the next rise.
proc measure::last_cycle {waves vdd} {
    set times [column $waves time]
    lassign [pairs $waves] input
    set half [expr {0.5 * $vdd}]
    set rises [crossings $times [column $waves $input] $half rise]
    set falls [crossings $times [column $waves $input] $half fall]
    for {set k [expr {[llength $rises] - 1}]} {$k > 0} {incr k -1} {
        set start [lindex $rises $k-1]
        set end [lindex $rises $k]
        foreach fall $falls {
            if {$fall > $start && $fall < $end} {
                return [list $start $fall $end]
            }
        }
    }
    error "the input has no whole cycle"
}

# Delay from an input crossing at time to the next output crossing the same way, in ns.
proc measure::delay {waves vddh edge time} {
    set times [column $waves time]
    lassign [pairs $waves] -> output
    set crossing [lindex [crossings $times [column $waves $output] [expr {0.5 * $vddh}] $edge $time] 0]
    if {$crossing eq ""} {
        error "the output never makes its $edge after the input's at [format %.4g [expr {$time * 1e9}]] ns"
    }
    return [expr {($crossing - $time) * 1e9}]
}

# Supply energy over one input cycle from the current of the sense source, in pJ.
proc measure::energy {waves vddh from to} {
    set times [column $waves time]
    return [expr {[integral $times [column $waves i(vsense)] $from $to] * $vddh * 1e12}]
}

# VDDL at the first crossing of VALID through half of vddh, rising or falling.
proc measure::trip {waves vddh edge} {
    set times [column $waves time]
    set crossing [lindex [crossings $times [column $waves v(valid)] [expr {0.5 * $vddh}] $edge] 0]
    if {$crossing eq ""} {
        error "VALID never makes its $edge"
    }
    return [value_at $times [column $waves v(vddl)] $crossing]
}

# Average current of the sense source over a window, in uA.
proc measure::current {waves window} {
    lassign $window from to
    return [expr {[average [column $waves time] [column $waves i(vsense)] $from $to] * 1e6}]
}

# Largest magnitude of the sense source's current over the whole run, in uA.
proc measure::peak_current {waves} {
    set peak 0.0
    foreach value [column $waves i(vsense)] {
        set peak [expr {max($peak, abs($value))}]
    }
    return [expr {$peak * 1e6}]
}

# The output rail nearest each output at from: 0 or vddh.
proc measure::rails {waves vddh from} {
    set times [column $waves time]
    set rails {}
    foreach output [outputs $waves] {
        set start [value_at $times [column $waves $output] $from]
        lappend rails $output [expr {$start > 0.5 * $vddh ? $vddh : 0.0}]
    }
    return $rails
}

# Largest distance of any output from its starting rail between from and to, in V.
proc measure::excursion {waves vddh from to} {
    set times [column $waves time]
    set worst 0.0
    foreach {output rail} [rails $waves $vddh $from] {
        foreach time $times value [column $waves $output] {
            if {$time >= $from && $time <= $to} {
                set worst [expr {max($worst, abs($value - $rail))}]
            }
        }
    }
    return $worst
}

# Output crossings of half the swing between from and to, with every input held.
proc measure::false_edges {waves vddh from to} {
    set times [column $waves time]
    set count 0
    foreach output [outputs $waves] {
        incr count [llength [crossings $times [column $waves $output] [expr {0.5 * $vddh}] both $from $to]]
    }
    return $count
}

# Highest output voltage before PD is released (its last fall through vdd/2).
proc measure::ramp_hold {waves vdd} {
    set times [column $waves time]
    set release [lindex [crossings $times [column $waves v(pd)] [expr {0.5 * $vdd}] fall] end]
    if {$release eq ""} {
        error "PD is never released"
    }
    set highest -Inf
    foreach output [outputs $waves] {
        foreach time $times value [column $waves $output] {
            if {$time <= $release} {
                set highest [expr {max($highest, $value)}]
            }
        }
    }
    return $highest
}

# Time from PD release until the last output has risen through 90 % of vddh for good, in us.
proc measure::follow {waves vdd vddh} {
    set times [column $waves time]
    set release [lindex [crossings $times [column $waves v(pd)] [expr {0.5 * $vdd}] fall] end]
    if {$release eq ""} {
        error "PD is never released"
    }
    set last $release
    foreach output [outputs $waves] {
        set values [column $waves $output]
        if {[level [lindex $values end] $vddh] ne 1} {
            error "$output does not follow its input by the end of the run"
        }
        set rise [lindex [crossings $times $values [expr {0.9 * $vddh}] rise $release] end]
        if {$rise eq ""} {
            error "$output never rises after PD is released"
        }
        set last [expr {max($last, $rise)}]
    }
    return [expr {($last - $release) * 1e6}]
}

# Power-down entry, from PD rising through half of vdd. t_fall is the time until every output is
# below 10 % of vddh for good, in ns. The runt is the highest any output that was low at PD reaches
# after it, in V, and its width the time it spends above half of vddh, in ns.
proc measure::pd_entry {waves vdd vddh} {
    set times [column $waves time]
    set entry [lindex [crossings $times [column $waves v(pd)] [expr {0.5 * $vdd}] rise] end]
    if {$entry eq ""} {
        error "PD never rises"
    }
    set low [expr {0.1 * $vddh}]
    set half [expr {0.5 * $vddh}]
    set last $entry
    set runt_v ""
    set runt_ns 0.0
    foreach output [outputs $waves] {
        set values [column $waves $output]
        if {[level [lindex $values end] $vddh] ne 0} {
            error "$output is not low at the end of the run"
        }
        set before [level [value_at $times $values $entry] $vddh]
        set fall [lindex [crossings $times $values $low fall $entry] end]
        if {$before eq 1 && $fall eq ""} {
            error "$output never falls after PD"
        }
        if {$fall ne ""} {
            set last [expr {max($last, $fall)}]
        }
        if {$before eq 0} {
            set peak 0.0
            foreach time $times value $values {
                if {$time >= $entry} {
                    set peak [expr {max($peak, $value)}]
                }
            }
            set runt_v [expr {$runt_v eq "" ? $peak : max($runt_v, $peak)}]
            set up [lindex [crossings $times $values $half rise $entry] 0]
            if {$up ne ""} {
                set down [lindex [crossings $times $values $half fall $up] 0]
                set runt_ns [expr {max($runt_ns, ($down - $up) * 1e9)}]
            }
        }
    }
    if {$runt_v eq ""} {
        error "no output is low when PD rises"
    }
    return [list [expr {($last - $entry) * 1e9}] $runt_v $runt_ns]
}

# Rises of values through half of the supply at that instant, where the supply is at least 1 V.
proc measure::half_rises {times values supply} {
    set margins [lmap value $values level $supply {expr {$value - 0.5 * $level}}]
    return [lmap time [crossings $times $margins 0.0 rise] {
        if {[value_at $times $supply $time] < 1.0} continue
        set time
    }]
}

# Time from the last rise of VALID to the first output rising after it, in ns, each through half
# of VDDH. Where the waveform holds v(vddh) that is its value at the instant, because after a VDDH
# brown-out VALID and the outputs follow VDDH up, and otherwise vddh.
proc measure::release {waves vddh} {
    set times [column $waves time]
    if {[lsearch -exact [dict get $waves names] v(vddh)] >= 0} {
        set supply [column $waves v(vddh)]
    } else {
        set supply [lrepeat [llength $times] $vddh]
    }
    set valid [lindex [half_rises $times [column $waves v(valid)] $supply] end]
    if {$valid eq ""} {
        error "VALID never rises"
    }
    set first Inf
    foreach output [outputs $waves] {
        foreach rise [half_rises $times [column $waves $output] $supply] {
            if {$rise >= $valid} {
                set first [expr {min($first, $rise)}]
                break
            }
        }
    }
    if {$first == Inf} {
        error "no output rises after VALID"
    }
    return [expr {($first - $valid) * 1e9}]
}

# Largest distance of any saved node from its nearest rail (0, vdd or vddh) at each given time, in V.
proc measure::settled {waves vdd vddh at_times} {
    set times [column $waves time]
    set nodes [lsearch -all -inline -regexp [dict get $waves names] {^v\(}]
    if {$nodes eq {} || $at_times eq {}} {
        error "settled needs saved nodes and at least one time"
    }
    set worst 0.0
    foreach time $at_times {
        foreach node $nodes {
            set value [value_at $times [column $waves $node] $time]
            set distance [expr {min(abs($value), abs($value - $vdd), abs($value - $vddh))}]
            set worst [expr {max($worst, $distance)}]
        }
    }
    return $worst
}

# POWER-UP

# Largest value of each node while VDDL is below level, in V: VALID, and the highest of the
# release line and every output.
proc measure::below_vddl {waves level} {
    set times [column $waves time]
    set supply [column $waves v(vddl)]
    set nodes [lsearch -all -inline -regexp [dict get $waves names] {^v\((\w+\.)?(rel|out\w*)\)$}]
    if {$nodes eq {}} {
        error "the waveform has no v(rel) or v(out...) vectors"
    }
    set valid [column $waves v(valid)]
    set outputs [lmap node $nodes {column $waves $node}]
    set valid_max -Inf
    set out_max -Inf
    for {set k 0} {$k < [llength $times]} {incr k} {
        if {[lindex $supply $k] >= $level} {
            continue
        }
        set valid_max [expr {max($valid_max, [lindex $valid $k])}]
        foreach values $outputs {
            set out_max [expr {max($out_max, [lindex $values $k])}]
        }
    }
    if {$valid_max == -Inf} {
        error "VDDL never lies below $level V"
    }
    return [list $valid_max $out_max]
}

# Highest VALIDL as a share of VDDL, in %, while VDDL is at least level and before VALID first
# rises through half of VDDL, where the sequencer would read it high.
proc measure::validl_early {waves level} {
    set times [column $waves time]
    set supply [column $waves v(vddl)]
    set valid [column $waves v(valid)]
    set validl [column $waves v(validl)]
    set worst -Inf
    foreach time $times vddl $supply valid_volts $valid validl_volts $validl {
        if {$vddl >= $level && $valid_volts >= 0.5 * $vddl} {
            if {$worst == -Inf} {
                error "VALID is high as soon as VDDL reaches $level V"
            }
            return [expr {100.0 * $worst}]
        }
        if {$vddl >= $level} {
            set worst [expr {max($worst, $validl_volts / $vddl)}]
        }
    }
    error "VALID never rises through half of VDDL"
}

# DETECTOR LOCK-OUT

# The rows of a waveform from time from on.
proc measure::slice {waves from} {
    set times [column $waves time]
    set first [lsearch -exact -integer [lmap time $times {expr {$time >= $from}}] 1]
    if {$first < 0 || $first > [llength $times] - 2} {
        error "fewer than two time points from $from on"
    }
    set columns [dict create]
    foreach name [dict get $waves names] {
        dict set columns $name [lrange [dict get $waves columns $name] $first end]
    }
    return [dict create names [dict get $waves names] columns $columns]
}

# VDDH ramped up and down with VDDL held. Returns the VDDH at the last rise of VALID through half
# of VDDH on the up ramp, the VDDH at its last fall on the down ramp, in V, and the crossings
# beyond one each way. A hold at the top counts with the up ramp. Crossings with VDDH below floor
# are dropped, because no stage of the detector works there and VALID and VDDH/2 both sit near 0 V.
proc measure::vddh_sweep {waves floor} {
    set times [column $waves time]
    set supply [column $waves v(vddh)]
    set valid [column $waves v(valid)]
    set top_index [lindex [lsearch -all -exact -real $supply [tcl::mathfunc::max {*}$supply]] end]
    set top [lindex $times $top_index]
    if {[lindex $supply $top_index] < $floor} {
        error "VDDH never reaches $floor V"
    }
    set margins [lmap value $valid level $supply {expr {$value - 0.5 * $level}}]
    set up {}
    set down {}
    foreach edge {rise fall} {
        foreach time [crossings $times $margins 0.0 $edge] {
            if {[value_at $times $supply $time] < $floor} {
                continue
            }
            if {$time <= $top} {
                lappend up [list $time $edge]
            } else {
                lappend down [list $time $edge]
            }
        }
    }
    set up [lsort -real -index 0 $up]
    set down [lsort -real -index 0 $down]

    set rise [lsearch -inline -index 1 -exact [lreverse $up] rise]
    if {$rise eq ""} {
        error "VALID never rises on the VDDH up ramp"
    }
    set fall [lsearch -inline -index 1 -exact [lreverse $down] fall]
    if {$fall eq ""} {
        error "VALID never falls on the VDDH down ramp"
    }
    set rise_v [value_at $times $supply [lindex $rise 0]]
    set fall_v [value_at $times $supply [lindex $fall 0]]
    set chatter [expr {[llength $up] - 1 + [llength $down] - 1}]
    return [list $rise_v $fall_v $chatter]
}

# Largest VALID while VDDH is above level, in V.
proc measure::valid_above {waves level} {
    set highest -Inf
    foreach supply [column $waves v(vddh)] value [column $waves v(valid)] {
        if {$supply > $level} {
            set highest [expr {max($highest, $value)}]
        }
    }
    if {$highest == -Inf} {
        error "VDDH never rises above $level V"
    }
    return $highest
}

# Both supplies sag, rest and recover. From the first fall of VDDL through level on: the largest
# VALID and the largest REL or output while VDDL is below level, in V, and the release after the
# recovery in ns. A release that can't be timed (VALID never falls and rises again, or no output
# rises after it) is nan, with the reason as a fourth item.
proc measure::sag {waves vddh level} {
    set times [column $waves time]
    set start [lindex [crossings $times [column $waves v(vddl)] $level fall] 0]
    if {$start eq ""} {
        error "VDDL never falls below $level V"
    }
    set after [slice $waves $start]
    lassign [below_vddl $after $level] valid_max out_max
    if {[catch {release $after $vddh} release_ns]} {
        return [list $valid_max $out_max nan "$release_ns after the sag"]
    }
    return [list $valid_max $out_max $release_ns ""]
}

# OXIDE STRESS

# Lines of a SPICE file in lower case, with continuations joined and comments dropped.
proc measure::spice_lines {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set stream [open $path]
    set text [string tolower [read $stream]]
    close $stream
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$lines eq {}} {
                error "$path begins with a continuation"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# An instance line as its name, its nodes and its model: the last word before the parameters.
proc measure::instance {line} {
    set words [regsub -all {\s*=\s*} $line =]
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend nodes $word
    }
    if {[llength $nodes] < 2} {
        error "instance line with no model: '$line'"
    }
    return [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end]]
}

# Subcircuits of a netlist: for each name, its ports and its instance lines.
proc measure::subcircuits {lines} {
    set found [dict create]
    set current ""
    foreach line $lines {
        if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            set current $name
            dict set found $name ports [lmap port $ports {if {[string first = $port] >= 0} break; set port}]
            dict set found $name elements {}
        } elseif {[regexp {^\.ends} $line]} {
            set current ""
        } elseif {$current ne "" && [string index $line 0] eq "x"} {
            dict with found $current {
                lappend elements [instance $line]
            }
        }
    }
    return $found
}

# The thick-oxide devices under the deck's instances, as path, model and the vector of each
# terminal (drain, gate, source, body). Nets inside an instance are named path.net, as ngspice
# saves them, and ground is 0.
proc measure::thick_devices {netlist deck} {
    set cells [subcircuits [spice_lines $netlist]]
    set devices {}
    set top {}
    set inside 0
    foreach line [spice_lines $deck] {
        if {[regexp {^\.(subckt|control)} $line]} {
            set inside 1
        } elseif {[regexp {^\.(ends|endc)} $line]} {
            set inside 0
        } elseif {!$inside && [string index $line 0] eq "x"} {
            lappend top [instance $line]
        }
    }
    set pending [lmap element $top {list "" {} $element}]
    while {$pending ne {}} {
        set pending [lassign $pending entry]
        lassign $entry prefix map element
        lassign $element name nodes model
        set nets [lmap node $nodes {
            if {$node eq "0"} {
                set node
            } elseif {[dict exists $map $node]} {
                dict get $map $node
            } else {
                string cat $prefix $node
            }
        }]
        if {[regexp {^sky130_fd_pr__[np]fet_g5v0d10v5$} $model]} {
            if {[llength $nets] != 4} {
                error "$prefix$name has [llength $nets] terminals, not four"
            }
            lappend devices [list $prefix$name $model $nets]
        } elseif {[dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $nets]} {
                error "$prefix$name gives $model [llength $nets] nodes for [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            foreach child [dict get $cells $model elements] {
                lappend pending [list "$prefix$name." $inner $child]
            }
        }
    }
    if {$devices eq {}} {
        error "no thick-oxide device under the deck's instances"
    }
    return $devices
}

# Largest gate-to-source, gate-to-drain or gate-to-body voltage of any device, in V, apart for the
# static states and the rest (edges). A state is static from settle after the last input edge or
# the last arrival of VDDL at a rail (within 1 % of vdd or of 0 V), for as long as the input and
# VDDL both stay at their rails. The input's own next edge couples into the cell as soon as it
# moves, well before it crosses half of vdd, so that part belongs to the edge, and so does a VDDL
# ramp. The output must rest both high and low with VDDL up, and the run must also rest with VDDL
# at 0 V (absent), so that every state is judged. The absent state's own worst and that of the
# held states alone (output high and low, VDDL up) are returned as well, and each worst names its
# device and terminal.
proc measure::oxide {waves devices vdd vddh settle} {
    set times [column $waves time]
    set input [column $waves in]
    set output [column $waves out]
    set supply [column $waves vddl]
    set edges [crossings $times $input [expr {0.5 * $vdd}] both]
    if {$edges eq {}} {
        error "the input never moves"
    }
    set arrivals [concat [crossings $times $supply [expr {0.01 * $vdd}] fall] \
        [crossings $times $supply [expr {0.99 * $vdd}] rise]]
    set events [lsort -real [concat $edges $arrivals]]

    # STATE OF EACH TIME POINT
    set states {}
    set seen [dict create]
    set event_index 0
    foreach time $times value $output in_volts $input vddl $supply {
        while {$event_index < [llength $events] && [lindex $events $event_index] <= $time} {
            incr event_index
        }
        set at_rail [expr {$in_volts < 0.01 * $vdd || $in_volts > 0.99 * $vdd}]
        set settled [expr {$event_index > 0 && $time >= [lindex $events $event_index-1] + $settle}]
        set state ""
        if {$at_rail && $settled} {
            if {$vddl > 0.99 * $vdd} {
                set state [level $value $vddh]
            } elseif {$vddl < 0.01 * $vdd} {
                set state absent
            }
        }
        lappend states $state
        if {$state ne ""} {
            dict set seen $state 1
        }
    }
    if {![dict exists $seen 0] || ![dict exists $seen 1]} {
        error "the output does not rest both high and low [expr {$settle * 1e9}] ns after an edge"
    }
    if {![dict exists $seen absent]} {
        error "VDDL never rests at 0 V [expr {$settle * 1e9}] ns after it falls"
    }

    # WORST OF EACH KIND
    set worst [dict create static {0.0 none} edge {0.0 none} absent {0.0 none} held {0.0 none}]
    foreach device $devices {
        lassign $device name model nets
        set voltages [lmap net $nets {
            if {$net eq "0"} {
                lrepeat [llength $times] 0.0
            } else {
                column $waves $net
            }
        }]
        lassign $voltages drain gate source body
        lassign $nets drain_net gate_net source_net body_net
        foreach state $states vg $gate vd $drain vs $source vb $body {
            set kinds [expr {$state eq "" ? "edge" : $state eq "absent" ? "static absent" : "static held"}]
            foreach other [list $vs $vd $vb] terminal {source drain body} {
                set stress [expr {abs($vg - $other)}]
                foreach kind $kinds {
                    if {$stress > [lindex [dict get $worst $kind] 0]} {
                        dict set worst $kind [list $stress "$name (gate [set gate_net], $terminal [set ${terminal}_net])"]
                    }
                }
            }
        }
    }
    return [list {*}[dict get $worst static] {*}[dict get $worst edge] {*}[dict get $worst absent] \
        {*}[dict get $worst held]]
}

# COMMAND LINE

proc measure::option {options name} {
    if {[dict exists $options $name]} {
        set value [dict get $options $name]
    } elseif {[info exists ::env(SIGNOFF_[string toupper $name])]} {
        set value $::env(SIGNOFF_[string toupper $name])
    } else {
        error "missing --$name"
    }
    if {![string is double -strict $value]} {
        error "--$name takes a number, not '$value'"
    }
    return $value
}

# A window given as FROM,TO in seconds.
proc measure::window {options name} {
    if {![dict exists $options $name]} {
        error "missing --$name"
    }
    set window [split [dict get $options $name] ,]
    lassign $window from to
    if {[llength $window] != 2 || ![string is double -strict $from] || ![string is double -strict $to] || $to <= $from} {
        error "--$name takes FROM,TO with FROM before TO, not '[dict get $options $name]'"
    }
    return $window
}

proc measure::main {arguments} {
    set arguments [lassign $arguments bench]
    set options [dict create]
    foreach {key value} $arguments {
        if {![regexp {^--(\w+)$} $key -> name] || $value eq ""} {
            error "usage: measure.tcl BENCH ?--file F? ?--vdd V? ?--vddh V? ?--NAME VALUE ...?"
        }
        dict set options $name $value
    }
    # The power-up benches write one file a case, which --file then matches as a pattern.
    set cases [expr {$bench in {powerup together brownout sag}}]
    if {[dict exists $options file]} {
        set path [dict get $options file]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) [expr {$cases ? "${bench}_*.txt" : "$bench.txt"}]]
    } else {
        error "missing --file"
    }
    if {$cases} {
        set paths [lsort [glob -nocomplain -- $path]]
        if {$paths eq {}} {
            error "no waveform file matches $path"
        }
    } else {
        set waves [read_waves $path]
    }
    set vdd [option $options vdd]
    set vddh [option $options vddh]
    switch -- $bench {
        chan {
            set errors [errors $waves $vdd $vddh [option $options from] [option $options period] [option $options cycles]]
            puts "errors = $errors"
            # A channel that the detector still holds has no edge to time, and nan fails its rows.
            set figures [dict create tpd_rise_ns nan tpd_fall_ns nan e_cycle_pj nan dcd_ns nan]
            if {[catch {
                lassign [last_cycle $waves $vdd] rise fall end
                dict set figures e_cycle_pj [format %.6g [energy $waves $vddh $rise $end]]
                set rise_delay [delay $waves $vddh rise $rise]
                dict set figures tpd_rise_ns [format %.6g $rise_delay]
                set fall_delay [delay $waves $vddh fall $fall]
                dict set figures tpd_fall_ns [format %.6g $fall_delay]
                # The output pulse is longer than the input's by the fall delay less the rise delay.
                dict set figures dcd_ns [format %.6g [expr {abs($fall_delay - $rise_delay)}]]
            } message]} {
                puts stderr "measure.tcl: $message"
            }
            dict for {name value} $figures {
                puts "$name = $value"
            }
        }
        bank {
            puts "errors = [errors $waves $vdd $vddh [option $options from] [option $options period] [option $options cycles]]"
        }
        bounce {
            set from [option $options from]
            set to [option $options to]
            puts "excursion_v = [format %.6g [excursion $waves $vddh $from $to]]"
            puts "false_edges = [false_edges $waves $vddh $from $to]"
        }
        ramp {
            puts "vout_max_v = [format %.6g [ramp_hold $waves $vdd]]"
            puts "t_follow_us = [format %.6g [follow $waves $vdd $vddh]]"
        }
        idle {
            set high [window $options high]
            set low [window $options low]
            puts "ipd_ua = [format %.6g [current $waves [window $options pd]]]"
            puts "iq_ua = [format %.6g [current $waves $high]]"
            puts "iq_ua = [format %.6g [current $waves $low]]"
            puts "core_rail_v = [format %.6g [settled $waves $vdd $vddh [list [lindex $high 0] [lindex $low 0]]]]"
        }
        det {
            set rising [trip $waves $vddh rise]
            set falling [trip $waves $vddh fall]
            puts "vtrip_v = [format %.6g $rising]"
            puts "vtrip_fall_v = [format %.6g $falling]"
            puts "hyst_v = [format %.6g [expr {$rising - $falling}]]"
            puts "ibias_ua = [format %.6g [current $waves [window $options absent]]]"
            puts "ibias_ua = [format %.6g [current $waves [window $options present]]]"
            puts "ipeak_ua = [format %.6g [peak_current $waves]]"
        }
        brownout {
            foreach path $paths {
                puts "t_release_ns = [format %.6g [release [read_waves $path] $vddh]]"
            }
        }
        pdentry {
            lassign [pd_entry $waves $vdd $vddh] fall runt_v runt_ns
            puts "t_fall_ns = [format %.6g $fall]"
            puts "runt_v = [format %.6g $runt_v]"
            puts "runt_ns = [format %.6g $runt_ns]"
        }
        oxide {
            if {![info exists ::env(SIGNOFF_DIR)] && ![dict exists $options netlist]} {
                error "missing --netlist"
            }
            set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
            set netlist [expr {[dict exists $options netlist] ? [dict get $options netlist] : [file join $folder cells.spice]}]
            set deck [expr {[dict exists $options deck] ? [dict get $options deck] : [file join $folder run.sp]}]
            set devices [thick_devices $netlist $deck]
            lassign [oxide $waves $devices $vdd $vddh [option $options settle]] static static_where edge edge_where \
                absent absent_where held held_where
            puts "static_v = [format %.6g $static]"
            puts "edge_v = [format %.6g $edge]"
            puts stderr "[llength $devices] thick devices; static worst $static_where, at edges $edge_where"
            puts stderr "Held high and low: [format %.6g $held] V, $held_where"
            puts stderr "VDDL absent: [format %.6g $absent] V, $absent_where"
        }
        powerup - together {
            set level [option $options below]
            foreach path $paths {
                set waves [read_waves $path]
                lassign [below_vddl $waves $level] valid_max out_max
                puts "valid_max_v = [format %.6g $valid_max]"
                puts "out_max_v = [format %.6g $out_max]"
                puts stderr "[file tail $path]: VALID [format %.4g $valid_max] V, outputs [format %.4g $out_max] V"
                if {[string match *_first_* [file tail $path]]} {
                    set share [validl_early $waves $level]
                    puts "validl_pct = [format %.6g $share]"
                    puts stderr "[file tail $path]: VALIDL [format %.4g $share] % of VDDL"
                    lassign [window $options absent] from to
                    set drawn [average [column $waves time] [column $waves i(vvddl)] $from $to]
                    puts "ivddl_ua = [format %.6g [expr {abs($drawn) * 1e6}]]"
                }
            }
        }
        vddh_sweep {
            if {[dict exists $options low]} {
                set low_path [dict get $options low]
            } elseif {[info exists ::env(SIGNOFF_DIR)]} {
                set low_path [file join $::env(SIGNOFF_DIR) vddh_sweep_low.txt]
            } else {
                error "missing --low"
            }
            set low_waves [read_waves $low_path]
            lassign [vddh_sweep $waves [option $options floor]] rising falling chatter
            set low_max [valid_above $low_waves [option $options above]]
            puts "vddh_rise_v = [format %.6g $rising]"
            puts "vddh_fall_v = [format %.6g $falling]"
            puts "vddh_hyst_v = [format %.6g [expr {$rising - $falling}]]"
            puts "chatter = $chatter"
            puts "valid_max_low_v = [format %.6g $low_max]"
        }
        sag {
            set level [option $options below]
            foreach path $paths {
                lassign [sag [read_waves $path] $vddh $level] valid_max out_max release reason
                puts "sag_valid_max_v = [format %.6g $valid_max]"
                puts "sag_out_max_v = [format %.6g $out_max]"
                if {$reason eq ""} {
                    set release [format %.6g $release]
                }
                puts "sag_release_ns = $release"
                set note "[file tail $path]: VALID [format %.4g $valid_max] V, outputs [format %.4g $out_max] V"
                if {$reason ne ""} {
                    append note ", no release: $reason"
                }
                puts stderr $note
            }
        }
        valid_ramp {
            puts "valid_vddl_v = [format %.6g [trip $waves $vddh rise]]"
        }
        default {
            error "no measurement for bench '$bench'"
        }
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "measure.tcl"} {
    if {[catch {measure::main $::argv} message]} {
        puts stderr "measure.tcl: $message"
        exit 1
    }
}
