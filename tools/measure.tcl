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

source [file join [file dirname [file normalize [info script]]] window.tcl]
set required(startup) {v(en) v(clk) v(vbias) v(vddpin) i(vsup) i(vload) v(plate)}
set required(restart) {v(en) v(clk) v(vbias) v(vddpin) v(plate)}
set required(regulation) {v(en) v(clk) v(vbias) v(vddpin) v(plate)}
set required(off) {v(en) v(clk) v(vddpin) i(vsup)}
load_wave [file join $run_dir wave.txt] $required($mode)
find_clock

# VBIAS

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
        puts [format "pumped_pct = %.6g" [pumped_share $window]]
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
        puts [format "pumped_pct = %.6g" [pumped_share $window]]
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
