proc fail {message} {
    puts stderr "measure: $message"
    exit 1
}

# OPTIONS

set usage "usage: tclsh tools/measure.tcl startup|restart|regulation|off \[-cload FARADS\] \[-dir PATH\]"
set mode [lindex $argv 0]
if {$mode ni {startup restart regulation off}} {
    fail "unknown mode '$mode'; $usage"
}
set run_dir ""
if {[info exists env(SIGNOFF_DIR)]} {
    set run_dir $env(SIGNOFF_DIR)
}
set cload ""

proc spice_number {text} {
    set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    foreach {suffix scale} $scales {
        if {[regexp "^(\[-+0-9.eE\]+)${suffix}\[a-z\]*\$" $text -> mantissa]
                && [string is double -strict $mantissa]} {
            return [expr {$mantissa * $scale}]
        }
    }
    return ""
}

set index 1
while {$index < [llength $argv]} {
    set option [lindex $argv $index]
    incr index
    if {$index >= [llength $argv]} {
        fail "$option needs a value; $usage"
    }
    set value [lindex $argv $index]
    incr index
    switch -- $option {
        -dir {
            set run_dir $value
        }
        -cload {
            set cload [spice_number $value]
            if {$cload eq "" || $cload <= 0} {
                fail "-cload needs a positive capacitance, got '$value'"
            }
        }
        default {
            fail "unknown option $option; $usage"
        }
    }
}
if {$run_dir eq ""} {
    fail "no run folder: set SIGNOFF_DIR or give -dir PATH"
}
if {$mode eq "startup" && $cload eq ""} {
    fail "startup needs -cload, the capacitance on VBIAS"
}
if {$mode ne "startup" && $cload ne ""} {
    fail "-cload applies to startup only"
}

# WAVE FILE

source [file join [file dirname [file normalize [info script]]] wave.tcl]
set wave_path [file join $run_dir wave.txt]
if {[catch {read_wave_rows $wave_path} wave]} {
    fail $wave
}
lassign $wave names rows
if {[llength [lsearch -all -exact $names time]] > 1} {
    fail "$wave_path has several time columns: the deck must set wr_singlescale"
}

set required(startup) {v(en) v(clk) v(vbias) v(vddpin) i(vsup) i(vload) v(plate)}
set required(restart) {v(en) v(clk) v(vbias) v(vddpin) v(plate)}
set required(regulation) {v(en) v(clk) v(vbias) v(vddpin) v(plate)}
set required(off) {v(en) v(clk) v(vddpin) i(vsup)}
set columns [dict create time 0]
# A voltage column may also carry the bare name of a vector the deck made with let (plate).
foreach name $required($mode) {
    set position [lsearch -exact $names $name]
    if {$position < 0 && [regexp {^v\((.*)\)$} $name -> bare]} {
        set position [lsearch -exact $names $bare]
    }
    if {$position < 0} {
        fail "$wave_path has no column $name"
    }
    dict set columns $name $position
}

# Arrays are keyed by the bare signal name (vbias for v(vbias)).
proc key {name} {
    regsub {^[vi]\((.*)\)$} $name {\1} name
    return $name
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

proc window_note {window} {
    lassign $window start stop pulses skips
    puts "window from [us $start] us to [us $stop] us holds $pulses regulated pulses and $skips skipped cycles"
}

proc vbias_figures {window} {
    global data
    lassign $window start stop
    set average [mean $data(vbias) $start $stop]
    lassign [window_samples $data(vbias) $start $stop] sample_times sample_values
    set ripple [expr {[maximum $sample_values] - [tcl::mathfunc::min {*}$sample_values]}]
    return [list $average $ripple]
}

# STARTUP

proc startup_time {average enable_time} {
    global times data period record_start
    set values $data(vbias)
    set size [llength $times]
    set low [expr {$average - 0.02 * abs($average)}]
    set high [expr {$average + 0.02 * abs($average)}]

    # Cumulative trapezoid integral, exact for the piecewise-linear record.
    set cumulative [list 0.0]
    set sum 0.0
    for {set index 1} {$index < $size} {incr index} {
        set step [expr {[lindex $times $index] - [lindex $times $index-1]}]
        set sum [expr {$sum + $step * ([lindex $values $index] + [lindex $values $index-1]) / 2.0}]
        lappend cumulative $sum
    }

    set average_times {}
    set averages {}
    set back 0
    for {set index 0} {$index < $size} {incr index} {
        set time [lindex $times $index]
        set early [expr {$time - $period}]
        if {$early < $record_start} {
            continue
        }
        while {[lindex $times $back+1] <= $early} {
            incr back
        }
        set t0 [lindex $times $back]
        set t1 [lindex $times $back+1]
        set v0 [lindex $values $back]
        set early_value [expr {$t1 > $t0 ? $v0 + ([lindex $values $back+1] - $v0) * ($early - $t0) / ($t1 - $t0) : $v0}]
        set early_integral [expr {[lindex $cumulative $back] + ($early - $t0) * ($v0 + $early_value) / 2.0}]
        lappend average_times $time
        lappend averages [expr {([lindex $cumulative $index] - $early_integral) / $period}]
    }

    set last_outside -1
    for {set index [expr {[llength $averages] - 1}]} {$index >= 0} {incr index -1} {
        set value [lindex $averages $index]
        if {$value < $low || $value > $high} {
            set last_outside $index
            break
        }
    }
    if {$last_outside == [llength $averages] - 1} {
        fail [format "period-averaged VBIAS ends at %.4f V, outside %.4f to %.4f V: not settled at the end of the record" \
            [lindex $averages end] $low $high]
    }
    if {$last_outside < 0} {
        fail "period-averaged VBIAS is inside the 2 % band over the whole record: no start-up seen"
    }

    set outside_value [lindex $averages $last_outside]
    set inside_value [lindex $averages $last_outside+1]
    set edge [expr {$outside_value < $low ? $low : $high}]
    set t0 [lindex $average_times $last_outside]
    set t1 [lindex $average_times $last_outside+1]
    set settle [expr {$t0 + ($t1 - $t0) * ($edge - $outside_value) / ($inside_value - $outside_value)}]
    if {$settle < $enable_time} {
        fail "VBIAS settles at [us $settle] us, before the enable edge at [us $enable_time] us"
    }
    return [expr {$settle - $enable_time}]
}

# MODES

switch -- $mode {
    startup {
        set enable_rises [crossings $data(en) $enable_level $enable_band rise]
        if {[llength $enable_rises] == 0} {
            fail "v(en) has no rising edge: no enable in the record"
        }
        set enable_time [lindex $enable_rises 0]
        set window [regulated_window $enable_time]
        lassign $window start stop
        lassign [vbias_figures $window] average ripple

        set supply [lmap current $data(vsup) {expr {-$current}}]
        set energy_in [integral [product $data(vddpin) $supply] $start $stop]
        if {$energy_in <= 0} {
            fail "supply energy over the window is [format %.4g $energy_in] J, not positive"
        }
        set energy_out [integral [product $data(vbias) $data(vload)] $start $stop]
        set v_start [value_at $data(vbias) $start]
        set v_stop [value_at $data(vbias) $stop]
        set stored [expr {0.5 * $cload * ($v_stop * $v_stop - $v_start * $v_start)}]
        set efficiency [expr {100.0 * ($energy_out + $stored) / $energy_in}]
        set idd [expr {[mean $supply $start $stop] * 1e6}]
        set startup [startup_time $average $enable_time]

        window_note $window
        puts [format "startup_us = %.6g" [expr {$startup * 1e6}]]
        puts [format "vbias_mean_v = %.6g" $average]
        puts [format "ripple_mv = %.6g" [expr {$ripple * 1e3}]]
        puts [format "efficiency_pct = %.6g" $efficiency]
        puts [format "idd_ua = %.6g" $idd]
    }
    restart {
        # The last enable edge is the re-enable, and it must follow a disable.
        set enable_rises [crossings $data(en) $enable_level $enable_band rise]
        set enable_falls [crossings $data(en) $enable_level $enable_band fall]
        if {[llength $enable_rises] == 0 || [llength $enable_falls] == 0
                || [lindex $enable_falls 0] > [lindex $enable_rises end]} {
            fail "v(en) has no disable followed by a re-enable"
        }
        set enable_time [lindex $enable_rises end]
        set disable_time 0
        foreach fall $enable_falls {
            if {$fall < $enable_time} {
                set disable_time $fall
            }
        }
        set window [regulated_window $enable_time]
        lassign [vbias_figures $window] average ripple
        set restart [startup_time $average $enable_time]

        window_note $window
        puts "re-enable at [us $enable_time] us, [format %.4g [expr {($enable_time - $disable_time) * 1e9}]] ns after the disable edge"
        puts [format "restart_us = %.6g" [expr {$restart * 1e6}]]
        puts [format "vbias_mean_v = %.6g" $average]
    }
    regulation {
        set enable_rises [crossings $data(en) $enable_level $enable_band rise]
        set reference $record_start
        if {[llength $enable_rises] > 0} {
            set reference [lindex $enable_rises 0]
        }
        set window [regulated_window $reference]
        lassign [vbias_figures $window] average ripple

        window_note $window
        puts [format "vbias_mean_v = %.6g" $average]
        puts [format "ripple_mv = %.6g" [expr {$ripple * 1e3}]]
    }
    off {
        set enable_falls [crossings $data(en) $enable_level $enable_band fall]
        if {[llength $enable_falls] == 0} {
            fail "v(en) has no falling edge: no disable in the record"
        }
        set disable_time [lindex $enable_falls end]
        if {[llength $clock_rises] < 21} {
            fail "the record holds [expr {[llength $clock_rises] - 1}] clock periods, fewer than 20"
        }
        set start [lindex $clock_rises end-20]
        set stop [lindex $clock_rises end]
        if {$start < $disable_time + 1e-6} {
            fail [format "the last 20 clock periods start %.4g us after the disable edge at %s us, less than 1 us" \
                [expr {($start - $disable_time) * 1e6}] [us $disable_time]]
        }
        set supply [lmap current $data(vsup) {expr {-$current}}]
        set idd [expr {[mean $supply $start $stop] * 1e6}]

        puts "off window from [us $start] us to [us $stop] us, disable edge at [us $disable_time] us"
        puts [format "idd_off_ua = %.6g" $idd]
    }
}
