# The tools that source this file define fail.
source [file join [file dirname [file normalize [info script]]] wave.tcl]

# WAVE FILE

# Reads the columns named in required into the global array data, keyed by the bare
# signal name (vbias for v(vbias)), with the record's times in the global times.
proc load_wave {wave_path required} {
    global data times record_start record_end
    if {[catch {read_wave_rows $wave_path} wave]} {
        fail $wave
    }
    lassign $wave names rows
    if {[llength [lsearch -all -exact $names time]] > 1} {
        fail "$wave_path has several time columns: the deck must set wr_singlescale"
    }

    set columns [dict create time 0]
    # A voltage column may also carry the bare name of a vector the deck made with let (plate).
    foreach name $required {
        set position [lsearch -exact $names $name]
        if {$position < 0 && [regexp {^v\((.*)\)$} $name -> bare]} {
            set position [lsearch -exact $names $bare]
        }
        if {$position < 0} {
            fail "$wave_path has no column $name"
        }
        dict set columns $name $position
    }

    dict for {name position} $columns {
        set data([key $name]) {}
    }
    foreach row $rows {
        dict for {name position} $columns {
            lappend data([key $name]) [expr {double([lindex $row $position])}]
        }
    }
    set times $data(time)
    set count [llength $times]
    if {$count < 3 || [lindex $times end] <= [lindex $times 0]} {
        fail "$wave_path holds $count rows, too short a record"
    }
    set record_start [lindex $times 0]
    set record_end [lindex $times end]
}

proc key {name} {
    regsub {^[vi]\((.*)\)$} $name {\1} name
    return $name
}

# SIGNAL HELPERS

proc median {values} {
    set sorted [lsort -real $values]
    set size [llength $sorted]
    set middle [expr {$size / 2}]
    if {$size % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

proc maximum {values} {
    return [tcl::mathfunc::max {*}$values]
}

# Crossings of a level, with a hysteresis band so that edge noise counts once.
proc crossings {values level band direction} {
    global times
    set result {}
    set armed 0
    set previous_time ""
    set previous_value ""
    foreach time $times value $values {
        if {$direction eq "rise"} {
            if {$value < $level - $band} {
                set armed 1
            }
            set crossed [expr {$armed && $previous_value ne "" && $value >= $level && $previous_value < $level}]
        } else {
            if {$value > $level + $band} {
                set armed 1
            }
            set crossed [expr {$armed && $previous_value ne "" && $value <= $level && $previous_value > $level}]
        }
        if {$crossed} {
            set fraction [expr {($level - $previous_value) / ($value - $previous_value)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
            set armed 0
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

proc value_at {values time} {
    global times
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} {
        fail "time [format %.6g $time] lies before the record"
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Samples of a signal inside a window, with its two interpolated ends.
proc window_samples {values start stop} {
    global times
    set first [expr {[lsearch -sorted -real -bisect $times $start] + 1}]
    set last [lsearch -sorted -real -bisect $times $stop]
    set sample_times [list $start]
    set sample_values [list [value_at $values $start]]
    for {set index $first} {$index <= $last} {incr index} {
        set time [lindex $times $index]
        if {$time > $start && $time < $stop} {
            lappend sample_times $time
            lappend sample_values [lindex $values $index]
        }
    }
    lappend sample_times $stop
    lappend sample_values [value_at $values $stop]
    return [list $sample_times $sample_values]
}

proc integral {values start stop} {
    lassign [window_samples $values $start $stop] sample_times sample_values
    set sum 0.0
    set previous_time [lindex $sample_times 0]
    set previous_value [lindex $sample_values 0]
    foreach time [lrange $sample_times 1 end] value [lrange $sample_values 1 end] {
        set sum [expr {$sum + ($time - $previous_time) * ($value + $previous_value) / 2.0}]
        set previous_time $time
        set previous_value $value
    }
    return $sum
}

proc mean {values start stop} {
    return [expr {[integral $values $start $stop] / ($stop - $start)}]
}

proc product {first second} {
    return [lmap a $first b $second {expr {$a * $b}}]
}

proc us {time} {
    return [format %.6g [expr {$time * 1e6}]]
}

# CLOCK AND SUPPLY

# Supply level, clock edges and period, and the enable threshold, as globals.
proc find_clock {} {
    global data vdd half band clock_rises period enable_level enable_band
    set vdd [median $data(vddpin)]
    if {$vdd < 0.5} {
        fail "v(vddpin) has a median of [format %.4g $vdd] V, no supply"
    }
    set half [expr {$vdd / 2.0}]
    set band [expr {0.1 * $vdd}]

    set clock_rises [crossings $data(clk) $half $band rise]
    if {[llength $clock_rises] < 3} {
        fail "v(clk) has [llength $clock_rises] rising edges, too short a record"
    }
    set spacings {}
    foreach a [lrange $clock_rises 0 end-1] b [lrange $clock_rises 1 end] {
        lappend spacings [expr {$b - $a}]
    }
    set period [median $spacings]

    set enable_high [maximum $data(en)]
    if {$enable_high < $half} {
        fail "v(en) never goes high (largest [format %.4g $enable_high] V)"
    }
    set enable_level [expr {$enable_high / 2.0}]
    set enable_band [expr {0.1 * $enable_high}]
}

# REGULATED WINDOW

# Cycles run from one clock rise to the next; a trailing partial cycle counts only once pumped.
proc cycles {} {
    global data clock_rises record_end half band
    set plate_rises [crossings $data(plate) $half $band rise]
    set result {}
    set edges [concat $clock_rises [list $record_end]]
    set last [expr {[llength $clock_rises] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set start [lindex $edges $index]
        set stop [lindex $edges [expr {$index + 1}]]
        set pumped 0
        foreach rise $plate_rises {
            if {$rise >= $start && $rise < $stop} {
                set pumped 1
                break
            }
        }
        if {$index == $last && !$pumped} {
            break
        }
        lappend result [list $start $stop $pumped]
    }
    return $result
}

proc regulated_window {reference} {
    set list [cycles]
    set size [llength $list]

    set first_pumped -1
    for {set index 0} {$index < $size} {incr index} {
        lassign [lindex $list $index] start stop pumped
        if {$stop > $reference && $pumped} {
            set first_pumped $index
            break
        }
    }
    if {$first_pumped < 0} {
        fail "no pumped cycle after [us $reference] us"
    }

    set first_skip -1
    for {set index [expr {$first_pumped + 1}]} {$index < $size} {incr index} {
        if {![lindex $list $index 2]} {
            set first_skip $index
            break
        }
    }
    if {$first_skip < 0} {
        fail "no skipped cycle after the first pumped cycle at [us [lindex $list $first_pumped 0]] us: the pump never regulates"
    }

    set burst_starts {}
    for {set index [expr {$first_skip + 1}]} {$index < $size} {incr index} {
        if {[lindex $list $index 2] && ![lindex $list [expr {$index - 1}] 2]} {
            lappend burst_starts $index
        }
    }
    if {[llength $burst_starts] == 0} {
        fail "empty window: no regulated pulse after the first skip at [us [lindex $list $first_skip 0]] us"
    }
    if {[llength $burst_starts] == 1} {
        fail "empty window: one burst start after the first skip, at [us [lindex $list [lindex $burst_starts 0] 0]] us, and none after it"
    }

    set first [lindex $burst_starts 0]
    set last [lindex $burst_starts end]
    set pulses 0
    set skips 0
    for {set index $first} {$index < $last} {incr index} {
        if {[lindex $list $index 2]} {
            incr pulses
        } else {
            incr skips
        }
    }
    set start [lindex $list $first 0]
    set stop [lindex $list $last 0]
    if {$pulses < 2} {
        fail "window [us $start] us to [us $stop] us holds $pulses regulated pulse, fewer than two"
    }
    if {$skips < 1} {
        fail "window [us $start] us to [us $stop] us holds no skipped cycle"
    }
    return [list $start $stop $pulses $skips]
}

# Share of the window's cycles that were pumped. Its complement is the loop's
# headroom in charge a pumped cycle.
proc pumped_share {window} {
    lassign $window start stop pulses skips
    return [expr {100.0 * $pulses / ($pulses + $skips)}]
}

proc window_note {window} {
    lassign $window start stop pulses skips
    puts "window from [us $start] us to [us $stop] us holds $pulses regulated pulses and $skips skipped cycles"
}
