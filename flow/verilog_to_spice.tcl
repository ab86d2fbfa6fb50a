set script_name flow/verilog_to_spice.tcl
set supplies {VPWR VGND VPB VNB}
set output ""

proc fail {message} {
    global output
    if {$output ne "" && [file exists $output]} {
        file delete -force $output
    }
    puts stderr "verilog_to_spice.tcl: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ARGUMENTS
if {$argc != 3} {
    puts stderr "usage: tclsh $script_name MAPPED.v KIT_CELLS.spice OUT.spice"
    exit 1
}
lassign $argv netlist_path kit_path output
set target $output
set output ""
if {[file isdirectory $target]} {
    fail "output $target is a directory"
}
foreach input [list $netlist_path $kit_path] {
    if {[file normalize $input] eq [file normalize $target]} {
        fail "output $target would overwrite an input"
    }
}
set output $target

# A stale netlist from an earlier run must not outlive a failed one.
file delete -force $output

# KIT SUBCIRCUITS
set kit_lines {}
foreach line [split [read_text $kit_path] \n] {
    if {[string match +* $line] && [llength $kit_lines] > 0} {
        lset kit_lines end "[lindex $kit_lines end] [string range $line 1 end]"
    } else {
        lappend kit_lines $line
    }
}
set kit_pins {}
foreach line $kit_lines {
    if {![regexp -nocase {^\s*\.subckt\s} $line]} continue
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 2} {
        fail "$kit_path: subcircuit line without a name"
    }
    set pins {}
    foreach word [lrange $words 2 end] {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} break
        lappend pins $word
    }
    set cell [lindex $words 1]
    if {[dict exists $kit_pins $cell] && [dict get $kit_pins $cell] ne $pins} {
        fail "$kit_path: subcircuit $cell is defined twice with different ports"
    }
    dict set kit_pins $cell $pins
}
if {[dict size $kit_pins] == 0} {
    fail "$kit_path: no .subckt lines found"
}

# NETLIST TEXT
# Comments are blanked with their newlines kept, so messages can give line numbers.
set text [read_text $netlist_path]
foreach pattern {{/\*.*?\*/} {//[^\n]*} {\(\*.*?\*\)}} {
    set blanked ""
    set start 0
    foreach range [regexp -all -inline -indices $pattern $text] {
        lassign $range first last
        append blanked [string range $text $start [expr {$first - 1}]]
        append blanked [regsub -all {[^\n]} [string range $text $first $last] " "]
        set start [expr {$last + 1}]
    }
    append blanked [string range $text $start end]
    set text $blanked
}

proc line_of {offset} {
    global text
    return [expr {[regexp -all \n [string range $text 0 $offset]] + 1}]
}

proc parse_error {offset message} {
    global netlist_path
    fail "$netlist_path:[line_of $offset]: $message"
}

# NET REFERENCES
proc net_key {expression offset} {
    global widths
    set expression [string trim $expression]
    if {[regexp {^\\(\S+)$} $expression -> name]} {
        set bit ""
    } elseif {![regexp {^([A-Za-z_][A-Za-z0-9_$]*)\s*(?:\[\s*([0-9]+)\s*\])?$} $expression -> name bit]} {
        parse_error $offset "unsupported net expression '$expression' (constants, concatenations and part selects are not handled)"
    }
    if {![dict exists $widths $name]} {
        parse_error $offset "net $name is not declared"
    }
    lassign [dict get $widths $name] high low
    if {$bit ne ""} {
        scan $bit %d bit
    }
    if {$high eq ""} {
        if {$bit ne ""} {
            parse_error $offset "bit select on scalar net $name"
        }
        return $name
    }
    if {$bit eq ""} {
        parse_error $offset "vector $name is used without a bit select"
    }
    if {$bit > max($high, $low) || $bit < min($high, $low)} {
        parse_error $offset "bit $bit is outside $name\[$high:$low\]"
    }
    return "$name\[$bit\]"
}

proc declare {names range offset} {
    global widths
    set bounds {}
    if {$range ne "" && ![regexp {^\[\s*([0-9]+)\s*:\s*([0-9]+)\s*\]$} $range -> high low]} {
        parse_error $offset "unsupported range $range"
    }
    if {$range ne ""} {
        set bounds [list [scan $high %d] [scan $low %d]]
    }
    foreach name [split $names ,] {
        set name [string trim $name]
        regexp {^\\(\S+)$} $name -> name
        if {![regexp {^\S+$} $name]} {
            parse_error $offset "cannot read declared name '$name'"
        }
        if {[dict exists $widths $name] && [dict get $widths $name] ne $bounds} {
            parse_error $offset "net $name is declared with two widths"
        }
        dict set widths $name $bounds
    }
}

# STATEMENTS
set module ""
set ports {}
set directions {}
set widths {}
set joins {}
set instances {}
set ended 0
set start 0
set ends [lmap range [regexp -all -inline -indices {;} $text] {lindex $range 0}]
lappend ends [string length $text]
foreach end $ends {
    set raw [string range $text $start [expr {$end - 1}]]
    set offset [expr {$start + [string length $raw] - [string length [string trimleft $raw]]}]
    set statement [string trim [regsub -all {\s+} $raw " "]]
    set start [expr {$end + 1}]

    if {[regexp {^endmodule\s*(.*)$} $statement -> rest]} {
        set ended 1
        if {$rest ne ""} {
            parse_error $offset "only one module is handled, found more after endmodule"
        }
        continue
    }
    if {$statement eq ""} {
        continue
    }
    if {$ended} {
        parse_error $offset "text after endmodule"
    }

    if {[regexp {^module\s+([^\s(]+)\s*\((.*)\)$} $statement -> name port_text]} {
        if {$module ne ""} {
            parse_error $offset "only one module is handled"
        }
        set module $name
        foreach port [split $port_text ,] {
            set port [string trim $port]
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $port]} {
                parse_error $offset "unsupported port '$port' in the module header"
            }
            lappend ports $port
        }
    } elseif {$module eq ""} {
        parse_error $offset "expected a module header, found '$statement'"
    } elseif {[regexp {^(input|output|inout)\s+(?:wire\s+)?(\[[^\]]*\])?\s*(.+)$} $statement -> direction range names]} {
        if {$range ne ""} {
            parse_error $offset "vector port $names is not handled"
        }
        declare $names "" $offset
        foreach name [split $names ,] {
            dict set directions [string trim $name] $direction
        }
    } elseif {[regexp {^wire\s+(\[[^\]]*\])?\s*(.+)$} $statement -> range names]} {
        declare $names $range $offset
    } elseif {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> left right]} {
        lappend joins [list [net_key $left $offset] [net_key $right $offset] $offset]
    } elseif {[regexp {^[^\s(]+\s*#} $statement]} {
        parse_error $offset "parameter overrides are not handled in '$statement'"
    } elseif {[regexp {^([^\s(]+)\s+([^\s(]+)\s*\((.*)\)$} $statement -> cell instance body]} {
        set connections {}
        set rest $body
        while {[string trim $rest] ne ""} {
            if {![regexp {^\s*\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)\s*(,|$)(.*)$} $rest -> pin expression comma rest]} {
                parse_error $offset "instance $instance: cannot read connections '$body' (only named connections are handled)"
            }
            if {[dict exists $connections $pin]} {
                parse_error $offset "instance $instance: pin $pin is connected twice"
            }
            dict set connections $pin $expression
        }
        lappend instances [list $cell [string trimleft $instance \\] $connections $offset]
    } else {
        parse_error $offset "cannot parse '$statement'"
    }
}
if {$module eq ""} {
    fail "$netlist_path: no module found"
}
if {!$ended} {
    fail "$netlist_path: module $module has no endmodule"
}
foreach port $ports {
    if {![dict exists $directions $port]} {
        fail "$netlist_path: port $port has no direction"
    }
}

# NET JOINS
proc root {key} {
    global parent
    while {[info exists parent($key)]} {
        set key $parent($key)
    }
    return $key
}

foreach join $joins {
    lassign $join left right offset
    set left_root [root $left]
    set right_root [root $right]
    if {$left_root eq $right_root} continue
    if {$left_root in $ports && $right_root in $ports} {
        parse_error $offset "assign joins ports $left_root and $right_root, which a subcircuit cannot short"
    }
    if {$left_root in $ports} {
        set parent($right_root) $left_root
    } elseif {$right_root in $ports} {
        set parent($left_root) $right_root
    } elseif {[string compare $left_root $right_root] < 0} {
        set parent($right_root) $left_root
    } else {
        set parent($left_root) $right_root
    }
}

# SPICE names are plain words, so brackets and other marks become underscores. ngspice ignores
# case, so two nets that differ only in case would be shorted and are refused.
proc spice_name {key} {
    global spice_names supplies netlist_path
    set root [root $key]
    set name [regsub -all {[^A-Za-z0-9_]} [regsub {\[([0-9]+)\]$} $root {_\1}] _]
    set folded [string tolower $name]
    if {[dict exists $spice_names $folded] && [dict get $spice_names $folded] ne $root} {
        fail "$netlist_path: nets [dict get $spice_names $folded] and $root would both be called $name"
    }
    if {$folded in [string tolower $supplies]} {
        fail "$netlist_path: net $root clashes with supply $name"
    }
    dict set spice_names $folded $root
    return $name
}
set spice_names {}
foreach port $ports {
    spice_name $port
}

# INSTANCES
set cards {}
set instance_names {}
set used_nets {}
foreach item $instances {
    lassign $item cell instance connections offset
    if {![dict exists $kit_pins $cell]} {
        parse_error $offset "cell $cell of instance $instance has no .subckt in $kit_path"
    }
    set pins [dict get $kit_pins $cell]
    dict for {pin connection} $connections {
        if {$pin ni $pins} {
            parse_error $offset "instance $instance: $cell has no port $pin"
        }
        if {$pin in $supplies} {
            parse_error $offset "instance $instance: supply $pin is connected in the netlist, but supplies are tied here"
        }
    }
    set card "X[regsub -all {[^A-Za-z0-9_]} $instance _]"
    if {[string tolower $card] in $instance_names} {
        parse_error $offset "instance name $card is used twice"
    }
    lappend instance_names [string tolower $card]
    foreach pin $pins {
        if {$pin in $supplies} {
            append card " $pin"
            continue
        }
        if {![dict exists $connections $pin] || [string trim [dict get $connections $pin]] eq ""} {
            parse_error $offset "instance $instance: port $pin of $cell is unconnected"
        }
        set net [spice_name [net_key [dict get $connections $pin] $offset]]
        dict set used_nets $net 1
        append card " $net"
    }
    lappend cards "$card $cell"
}
foreach port $ports {
    if {[dict get $directions $port] ne "input" && ![dict exists $used_nets $port]} {
        fail "$netlist_path: output $port is connected to no cell"
    }
}

# OUTPUT
set staging $output.[pid].tmp
if {[catch {
    set channel [open $staging w]
    puts $channel "* Generated by $script_name from $netlist_path"
    puts $channel ""
    puts $channel ".subckt $module [join [concat $ports $supplies]]"
    puts $channel [join $cards \n]
    puts $channel ".ends $module"
    close $channel
    file rename -force $staging $output
} message]} {
    catch {close $channel}
    file delete -force $staging
    fail "cannot write $output: $message"
}
