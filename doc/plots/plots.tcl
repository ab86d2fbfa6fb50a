set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source bench/measure.tcl

set config signoff/levelshift.toml
# The commit is read before the pictures are rewritten, which would make the tree dirty.
set commit [string trim [exec git describe --always --dirty]]
set data build/plots
set out doc/plots
file mkdir $data

# signoff sim prints one line a run ("chan tt vdd=1.2: errors=0, tpd_rise_ns=1.75, ..."). It also
# exits non-zero when a row is missed, which the sign-off judges, so only a run without its figures
# stops the plots.
proc simulate {bench args} {
    set command [list signoff sim $::config $bench {*}$args --samples 0 -j 2]
    puts [join $command]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [dict get $options -errorcode]
        regsub {\nchild process exited abnormally$} $output {} output
        if {[lindex $status 0] ne "CHILDSTATUS" ||
            ![regexp {^Not a sign-off} [lindex [split [string trim $output] \n] end]] ||
            [regexp -line {not measured|exited with|ERROR} $output]} {
            error "signoff sim $bench failed:\n$output"
        }
    }
    lappend ::runs [join $command]
    return $output
}

proc waves {bench corner} {
    set found {}
    foreach folder [glob -nocomplain -types d -directory build/signoff/levelshift.sim.$bench/spec/$bench *] {
        set name [file tail $folder]
        if {($name eq $corner || [string match ${corner}_* $name]) && [file exists $folder/$bench.txt]} {
            lappend found $folder/$bench.txt
        }
    }
    if {[llength $found] != 1} {
        error "expected one $bench.txt at $corner, found [llength $found]"
    }
    return [measure::read_waves [lindex $found 0]]
}

# One scale for each column, such as 1e9 for a time in ns
proc write_columns {path columns scales} {
    set file [open $path w]
    set count [llength [lindex $columns 0]]
    for {set row 0} {$row < $count} {incr row} {
        set line {}
        foreach column $columns scale $scales {
            lappend line [format %.6g [expr {[lindex $column $row] * $scale}]]
        }
        puts $file [join $line " "]
    }
    close $file
}

proc plot {name script} {
    set file [open build/plots/$name.gp w]
    puts $file "set terminal pngcairo size 800,450 font ',11' noenhanced"
    puts $file "set output '$::out/$name.png'"
    puts $file "set grid"
    puts $file "set key top right"
    puts $file $script
    close $file
    exec gnuplot build/plots/$name.gp
}

set runs {}

# CHANNEL AT THE SLOWEST CORNER
simulate chan --corner ss_hot --at vdd=1.62
set w [waves chan ss_hot]
write_columns $data/chan.dat [list [measure::column $w time] [measure::column $w v(in)] [measure::column $w v(out)]] {1e9 1 1}
plot chan_ss_hot {
    set title 'Extracted channel at ss_hot (VDDL 1.62 V, VDDH 4.5 V, 85 C), 100 fF load'
    set xlabel 'time (ns)'
    set ylabel 'V'
    set yrange [-0.3:5.8]
    set key top center horizontal
    plot 'build/plots/chan.dat' using 1:2 with lines lw 2 title 'IN', '' using 1:3 with lines lw 2 title 'OUT'
}

# DELAY AGAINST VDDL
set supplies {1.2 1.3 1.4 1.5 1.62 1.7 1.8 1.9 1.98}
set delays [dict create]
set output [simulate chan --corner tt,ss_hot,ff_hot --at vdd=[join $supplies ,]]
foreach line [split $output \n] {
    if {[regexp {^chan (\w+) vdd=([0-9.]+): .*tpd_rise_ns=([0-9.eE+-]+), tpd_fall_ns=([0-9.eE+-]+)} $line -> corner vdd rise fall]} {
        dict set delays $corner $vdd [list $rise $fall]
    }
}
foreach corner {tt ss_hot ff_hot} {
    set file [open $data/delay_$corner.dat w]
    foreach vdd $supplies {
        if {![dict exists $delays $corner $vdd]} {
            error "no delay at $corner, VDDL $vdd"
        }
        puts $file "$vdd [join [dict get $delays $corner $vdd]]"
    }
    close $file
}
plot delay_vddl {
    set title 'Extracted channel delay against VDDL, 100 fF load, nominal devices'
    set xlabel 'VDDL (V)'
    set ylabel 'delay (ns)'
    set key top right
    plot for [corner in 'tt ss_hot ff_hot'] 'build/plots/delay_'.corner.'.dat' using 1:2 with linespoints title corner.' rise', \
         for [corner in 'tt ss_hot ff_hot'] 'build/plots/delay_'.corner.'.dat' using 1:3 with linespoints dt 2 title corner.' fall'
}

# DETECTOR ON A VDDL RAMP
simulate det --corner tt
set w [waves det tt]
write_columns $data/det.dat [list [measure::column $w time] [measure::column $w v(vddl)] [measure::column $w v(valid)]] {1e3 1 1}
plot valid_ramp {
    set title 'Extracted detector at tt: VALID on a 20 ms VDDL ramp up and down'
    set xlabel 'VDDL (V)'
    set ylabel 'VALID (V)'
    set xrange [0.8:1.5]
    set key top left
    plot 'build/plots/det.dat' using 2:($1 < 20.8 ? $3 : 1/0) with lines lw 2 title 'VDDL rising', \
         '' using 2:($1 >= 20.8 ? $3 : 1/0) with lines lw 2 dt 2 title 'VDDL falling'
}

# WAKE AFTER PD RELEASE
simulate ramp --corner tt
set w [waves ramp tt]
write_columns $data/wake.dat [list [measure::column $w time] [measure::column $w v(pd)] [measure::column $w v(out0)] [measure::column $w v(out7)]] {1e6 1 1 1}
plot wake {
    set title 'Bank at tt (extracted channels and detector): wake after PD release'
    set xlabel 'time (us)'
    set ylabel 'V'
    set xrange [10.3:12]
    set yrange [-0.3:5.3]
    set key center right
    plot 'build/plots/wake.dat' using 1:2 with lines lw 2 title 'PD', '' using 1:3 with lines lw 2 title 'OUT0', '' using 1:4 with lines lw 2 dt 2 title 'OUT7'
}

# RECORD OF THE RUNS
set file [open $out/runs.txt w]
puts $file "Generated by doc/plots/plots.tcl (make plots) at commit $commit, from these runs:"
foreach run $runs {
    puts $file $run
}
close $file
