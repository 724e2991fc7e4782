proc extract_fail {message} {
    error "extract: $message"
}

# WAVE FILES

source [file join [file dirname [file normalize [info script]]] .. .. tools wave.tcl]

# Columns of a wrdata file written with wr_singlescale and wr_vecnames, as a dict of lists.
proc read_wave {path required} {
    if {[catch {read_wave_rows $path} wave]} {
        extract_fail $wave
    }
    lassign $wave names rows
    foreach name $required {
        if {[lsearch -exact $names $name] < 0} {
            extract_fail "$path has no column $name"
        }
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach row $rows {
        foreach name $names item $row {
            dict lappend columns $name [expr {double($item)}]
        }
    }
    if {[llength [dict get $columns time]] < 3} {
        extract_fail "$path holds too few rows"
    }
    return $columns
}

# SIGNAL HELPERS

proc wave_value {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $time > [lindex $times end]} {
        extract_fail "time [format %.6g $time] lies outside the record"
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    if {$t1 == $t0} {
        return [lindex $values $index+1]
    }
    return [expr {$v0 + ([lindex $values $index+1] - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Time average by the trapezoid rule, with interpolated ends.
proc wave_mean {times values start stop} {
    if {$stop <= $start} {
        extract_fail "empty window [format %.6g $start] to [format %.6g $stop]"
    }
    set previous_time $start
    set previous_value [wave_value $times $values $start]
    set sum 0.0
    set first [expr {[lsearch -sorted -real -bisect $times $start] + 1}]
    for {set index $first} {$index < [llength $times]} {incr index} {
        set time [lindex $times $index]
        if {$time >= $stop} {
            break
        }
        set value [lindex $values $index]
        set sum [expr {$sum + ($time - $previous_time) * ($value + $previous_value) / 2.0}]
        set previous_time $time
        set previous_value $value
    }
    set value [wave_value $times $values $stop]
    set sum [expr {$sum + ($stop - $previous_time) * ($value + $previous_value) / 2.0}]
    return [expr {$sum / ($stop - $start)}]
}

# Crossing times of a level in one direction (rise or fall).
proc wave_crossings {times values level direction} {
    set result {}
    set previous_time ""
    set previous_value ""
    foreach time $times value $values {
        if {$previous_value ne ""} {
            if {$direction eq "rise"} {
                set crossed [expr {$previous_value < $level && $value >= $level}]
            } else {
                set crossed [expr {$previous_value > $level && $value <= $level}]
            }
            if {$crossed} {
                set fraction [expr {($level - $previous_value) / ($value - $previous_value)}]
                lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Linear interpolation in a table of x y pairs sorted by x, extrapolated from its end segments.
proc table_value {table x} {
    set size [expr {[llength $table] / 2}]
    if {$size < 2} {
        extract_fail "a table needs two points"
    }
    set segment 0
    while {$segment < $size - 2 && $x > [lindex $table [expr {2 * $segment + 2}]]} {
        incr segment
    }
    lassign [lrange $table [expr {2 * $segment}] [expr {2 * $segment + 3}]] x0 y0 x1 y1
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# x at which a table whose y falls as x rises takes the value y.
proc table_inverse {table y} {
    set inverted {}
    foreach {x value} $table {
        set inverted [linsert $inverted 0 $value $x]
    }
    set previous ""
    foreach {value x} $inverted {
        if {$previous ne "" && $value <= $previous} {
            extract_fail "the table does not fall monotonically: [join $table { }]"
        }
        set previous $value
    }
    return [table_value $inverted $y]
}

# Least-squares slope of y on x over a list of x y pairs.
proc slope {points} {
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }
    set x_mean [mean_of $xs]
    set y_mean [mean_of $ys]
    set covariance 0.0
    set variance 0.0
    foreach x $xs y $ys {
        set covariance [expr {$covariance + ($x - $x_mean) * ($y - $y_mean)}]
        set variance [expr {$variance + ($x - $x_mean) ** 2}]
    }
    if {$variance == 0} {
        extract_fail "no spread to fit a slope"
    }
    return [expr {$covariance / $variance}]
}

proc mean_of {values} {
    if {[llength $values] == 0} {
        extract_fail "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# PARK RUN
# Cycles from the first whole one after release to stage 1's first plate rise,
# with every cycle pumped.
proc extract_park {path vdd} {
    set wave [read_wave $path {v(ck1_1) v(ck1_2)}]
    set times [dict get $wave time]
    set half [expr {$vdd / 2.0}]
    set stage1_rises [wave_crossings $times [dict get $wave v(ck1_1)] $half rise]
    if {[llength $stage1_rises] == 0} {
        extract_fail "stage 1 never pumps: no rise of its main plate by [format %.4g [expr {[lindex $times end] * 1e6}]] us"
    }
    set join [lindex $stage1_rises 0]
    set cycles 0
    foreach rise [wave_crossings $times [dict get $wave v(ck1_2)] $half rise] {
        if {$rise < $join} {
            incr cycles
        }
    }
    if {$cycles < 2} {
        extract_fail "stage 2 pumps $cycles cycles before stage 1 joins"
    }
    return [dict create join $join park_cycles $cycles]
}

# PARK RUN AT THE LEVEL
# At a level other than 00 the park run ends at twice the park of level 00, from
# the release at 100.1 ns. Stage 1 joins there as it does at level 00, or else it
# stays parked and stage 2 pumps alone (the doubler).
proc level_park_stop {join} {
    return [expr {2.0 * $join - 100.1e-9}]
}

proc extract_level_park {path vdd join} {
    set wave [read_wave $path {v(ck1_1) v(ck1_2)}]
    set times [dict get $wave time]
    set half [expr {$vdd / 2.0}]
    set stage1_rises [wave_crossings $times [dict get $wave v(ck1_1)] $half rise]
    if {[llength $stage1_rises] > 0} {
        set level_join [lindex $stage1_rises 0]
        if {abs($level_join - $join) > 10e-9} {
            extract_fail [format "stage 1 joins at %.1f ns at this level and at %.1f ns at level 00" \
                [expr {$level_join * 1e9}] [expr {$join * 1e9}]]
        }
        return [dict create doubler 0]
    }
    set stop [level_park_stop $join]
    if {[lindex $times end] < $stop - 1e-9} {
        extract_fail [format "the level's park record ends at %.1f ns, before %.1f ns" \
            [expr {[lindex $times end] * 1e9}] [expr {$stop * 1e9}]]
    }
    set stage2_rises [wave_crossings $times [dict get $wave v(ck1_2)] $half rise]
    set cycles [expr {int(($stop - 120e-9) / 20e-9)}]
    if {[llength $stage2_rises] < $cycles - 2} {
        extract_fail "stage 2 pumps [llength $stage2_rises] cycles of about $cycles while stage 1 stays parked"
    }
    return [dict create doubler 1]
}

# PUMP RUN SCHEDULE
# Times of the pump run, from the park run's join (EN at 100.1 ns, a 20 ns clock).
# Each stage 2 level lasts 60 ns and is measured over its last two cycles; the
# tripler is first measured 100 ns after the join, so OUT1 has settled, and each
# tripler level lasts 80 ns. RUN then falls for the idle window, and EN for the discharge.
# Stage 2's levels stand above VDD, so that they span its curve at every corner, and
# the tripler's bracket the regulated outputs of the tripler's three levels.
set pump_park_headrooms {0.1 0.5 0.9 1.3 1.6}
set pump_tripler_levels {2.7 3.1 3.5 3.9}

proc pump_schedule {join vdd} {
    global pump_park_headrooms pump_tripler_levels
    set pump_park_levels [lmap headroom $pump_park_headrooms {expr {$vdd + $headroom}}]
    set period 20e-9
    set points [list 130e-9 [lindex $pump_park_levels 0]]
    set park_windows {}
    set count 0
    foreach level $pump_park_levels {
        set start [expr {130e-9 + 60e-9 * $count}]
        if {$start + 80e-9 > $join} {
            break
        }
        if {$count > 0} {
            lappend points $start [lindex $pump_park_levels $count-1] [expr {$start + 2e-9}] $level
        }
        lappend park_windows [expr {$start + 20e-9}] [expr {$start + 60e-9}]
        incr count
    }
    if {$count < 3} {
        extract_fail [format "stage 1 joins at %.1f ns, too early for three stage 2 levels" [expr {$join * 1e9}]]
    }
    set start [expr {130e-9 + 60e-9 * $count}]
    lappend points $start [lindex $pump_park_levels $count-1] [expr {$start + 2e-9}] [lindex $pump_tripler_levels 0]

    set first [expr {ceil(($join + 100e-9) / $period) * $period}]
    set tripler_windows {}
    set index 0
    foreach level $pump_tripler_levels {
        set window [expr {$first + 80e-9 * $index}]
        if {$index > 0} {
            lappend points [expr {$window - 38e-9}] [lindex $pump_tripler_levels $index-1] \
                [expr {$window - 36e-9}] $level
        }
        lappend tripler_windows $window [expr {$window + 40e-9}]
        incr index
    }
    set end [expr {$first + 80e-9 * ([llength $pump_tripler_levels] - 1) + 40e-9}]
    set disable [expr {$end + 110.1e-9}]
    lappend points $end [lindex $pump_tripler_levels end] [expr {$end + 5e-9}] 3.0 \
        [expr {$disable + 80e-9}] 3.0 [expr {$disable + 90e-9}] vdd
    return [dict create output $points park_windows $park_windows tripler_windows $tripler_windows \
        idle_start [expr {$end + 10.5e-9}] idle_window [list [expr {$end + 40e-9}] [expr {$end + 100e-9}]] \
        disable $disable hold_window [list [expr {$disable + 4.9e-9}] [expr {$disable + 14.9e-9}]] \
        stop [expr {$disable + 450e-9}] join $join]
}

proc extract_pump {path vdd schedule} {
    foreach name {park_windows tripler_windows idle_window hold_window} {
        set pump_$name [dict get $schedule $name]
    }
    set names {v(en) v(held) v(ck1_1) v(ck1_2) v(vbias) v(xpump.out1) i(vcore) i(vclock_supply) i(voutput)}
    set wave [read_wave $path $names]
    set times [dict get $wave time]
    foreach name $names {
        set data([string map {( _ ) ""} $name]) [dict get $wave $name]
    }
    set half [expr {$vdd / 2.0}]
    if {[lindex $times end] < [lindex $pump_hold_window end]} {
        extract_fail "the record ends before the discharge window"
    }

    # Join, as in the park run
    set stage1_rises [wave_crossings $times $data(v_ck1_1) $half rise]
    if {[llength $stage1_rises] == 0} {
        extract_fail "stage 1 never pumps: no rise of its main plate"
    }
    set join [lindex $stage1_rises 0]
    if {abs($join - [dict get $schedule join]) > 10e-9} {
        extract_fail [format "stage 1 joins at %.1f ns, %.1f ns in the park run" \
            [expr {$join * 1e9}] [expr {[dict get $schedule join] * 1e9}]]
    }

    # Stage 2 alone, its input OUT1 held at VDD
    set stage2_curve {}
    set hold_points {}
    set input_losses {}
    set supply_losses {}
    set idle_clock [expr {-[wave_mean $times $data(i_vclock_supply) {*}$pump_idle_window]}]
    set idle_core [expr {-[wave_mean $times $data(i_vcore) {*}$pump_idle_window]}]
    foreach {start stop} $pump_park_windows {
        set output [wave_mean $times $data(v_vbias) $start $stop]
        set input [wave_mean $times $data(v_xpump.out1) $start $stop]
        set current [wave_mean $times $data(i_voutput) $start $stop]
        set core [expr {-[wave_mean $times $data(i_vcore) $start $stop]}]
        set clock [expr {-[wave_mean $times $data(i_vclock_supply) $start $stop]}]
        lappend stage2_curve [expr {$output - $input}] $current
        lappend hold_points $core $input
        # Losses are taken where the stage delivers, not where it reverts.
        if {$current > 0} {
            lappend input_losses [expr {$core - $current}]
            lappend supply_losses [expr {$clock - $idle_clock - $current}]
        }
    }
    set stage2_curve [lsort -real -stride 2 -index 0 $stage2_curve]
    set out1_hold_resistance [expr {-[slope $hold_points]}]
    if {$out1_hold_resistance <= 0} {
        extract_fail "OUT1 does not fall as its hold carries more current"
    }
    set stage2_input_loss [mean_of $input_losses]
    set stage2_supply_loss [mean_of $supply_losses]

    # Stage 1 from the tripler: OUT1 is where stage 2's curve carries the output
    # current, and stage 1 delivers that current and stage 2's input loss.
    set stage1_curve {}
    set input_losses {}
    set supply_losses {}
    set out1_errors {}
    foreach {start stop} $pump_tripler_windows {
        set output [wave_mean $times $data(v_vbias) $start $stop]
        set current [wave_mean $times $data(i_voutput) $start $stop]
        set core [expr {-[wave_mean $times $data(i_vcore) $start $stop]}]
        set clock [expr {-[wave_mean $times $data(i_vclock_supply) $start $stop]}]
        set out1 [expr {$output - [table_inverse $stage2_curve $current]}]
        set stage1_current [expr {$current + $stage2_input_loss}]
        lappend stage1_curve [expr {$out1 - $vdd}] $stage1_current
        lappend input_losses [expr {$core - $stage1_current}]
        lappend supply_losses [expr {$clock - $idle_clock - $stage1_current - $current - $stage2_supply_loss}]
        lappend out1_errors [expr {$out1 - [wave_mean $times $data(v_xpump.out1) $start $stop]}]
    }
    set stage1_curve [lsort -real -stride 2 -index 0 $stage1_curve]

    # Join: the output current falls short of its settled value while OUT1 charges,
    # from the cycle of stage 1's first plate rise to the end of the first tripler window.
    lassign [lrange $pump_tripler_windows 0 1] start stop
    set settled [wave_mean $times $data(i_voutput) $start $stop]
    set join_start [expr {$join - 1e-9}]
    set join_deficit [expr {($settled - [wave_mean $times $data(i_voutput) $join_start $stop]) * ($stop - $join_start)}]
    set join_output [wave_mean $times $data(v_vbias) $join_start $stop]

    # Disable
    set enable_falls [wave_crossings $times $data(v_en) $half fall]
    set held_rises [wave_crossings $times $data(v_held) $half rise]
    if {[llength $enable_falls] == 0} {
        extract_fail "no disable edge in the record"
    }
    set disable [lindex $enable_falls end]
    set held ""
    foreach rise $held_rises {
        if {$rise > $disable} {
            set held $rise
            break
        }
    }
    if {$held eq ""} {
        extract_fail "HELD never rises after the disable"
    }
    set output [wave_mean $times $data(v_vbias) {*}$pump_hold_window]
    set hold_current [expr {-[wave_mean $times $data(i_voutput) {*}$pump_hold_window]}]
    if {$hold_current <= 0} {
        extract_fail "the output hold draws no current after the disable"
    }

    return [dict create \
        stage1_curve $stage1_curve stage2_curve $stage2_curve \
        stage1_input_loss [mean_of $input_losses] stage1_supply_loss [mean_of $supply_losses] \
        stage2_input_loss $stage2_input_loss stage2_supply_loss $stage2_supply_loss \
        join_deficit $join_deficit join_output $join_output \
        join_cycles [expr {int(round(($stop - $join_start) / 20e-9))}] \
        out1_hold_resistance $out1_hold_resistance discharge_ns [expr {($held - $disable) * 1e9}] \
        hold_resistance [expr {($output - $vdd) / $hold_current}] \
        clock_idle_current [expr {$idle_clock + $idle_core}] \
        out1_error_mv [expr {1e3 * [tcl::mathfunc::max {*}[lmap error $out1_errors {expr {abs($error)}}]]}]]
}

# TRIP RUN
# The ratio comes from the fixed output before the ramp, once TAP has settled, and
# the trip point from the decisions during the ramp (at each falling clock edge, RUN
# read 8 ns later). The settling is how far the ratio stands above its settled value
# over the clock period from 40 ns after the release at 50 ns, which shows a
# compensation off its resistor ratio.
set trip_ratio_window {1100e-9 1300e-9}
set trip_ramp {1300e-9 2500e-9}
set trip_settling_window {90e-9 110e-9}
set trip_sample_delay 8e-9

proc extract_trip {path vdd vref} {
    global trip_ratio_window trip_ramp trip_settling_window trip_sample_delay
    set names {v(ckcmp) v(run) v(tap) v(vbias) i(vbias) i(vload_output) i(vcomparator_supply)}
    set wave [read_wave $path $names]
    set times [dict get $wave time]
    foreach name $names {
        set data([string map {( _ ) ""} $name]) [dict get $wave $name]
    }
    set half [expr {$vdd / 2.0}]
    if {[lindex $times end] < [lindex $trip_ramp end] - 1e-9} {
        extract_fail "the record ends before the ramp does"
    }

    set output [wave_mean $times $data(v_vbias) {*}$trip_ratio_window]
    set tap [wave_mean $times $data(v_tap) {*}$trip_ratio_window]
    set current [wave_mean $times $data(i_vbias) {*}$trip_ratio_window]
    if {$tap <= 0.1 || $current >= 0} {
        extract_fail "the divider does not conduct (TAP [format %.4g $tap] V)"
    }
    set ratio [expr {$output / $tap}]
    set early_tap [wave_mean $times $data(v_tap) {*}$trip_settling_window]
    if {$early_tap <= 0.1} {
        extract_fail "the divider does not conduct 40 ns after the release (TAP [format %.4g $early_tap] V)"
    }
    set early_output [wave_mean $times $data(v_vbias) {*}$trip_settling_window]
    set settling [expr {100.0 * ($early_output / $early_tap / $ratio - 1.0)}]

    # Decisions
    set decisions {}
    foreach edge [wave_crossings $times $data(v_ckcmp) $half fall] {
        if {$edge < [lindex $trip_ramp 0] || $edge + $trip_sample_delay > [lindex $trip_ramp 1]} {
            continue
        }
        set run [expr {[wave_value $times $data(v_run) [expr {$edge + $trip_sample_delay}]] > $half}]
        lappend decisions [wave_value $times $data(v_vbias) $edge] $run
    }
    if {[llength $decisions] < 8} {
        extract_fail "too few comparator decisions during the ramp"
    }
    set changes 0
    set trip ""
    foreach {level run} [lrange $decisions 0 end-2] {next_level next_run} [lrange $decisions 2 end] {
        if {$run != $next_run} {
            incr changes
            set trip [expr {($level + $next_level) / 2.0}]
            set low_run $run
        }
    }
    if {$changes != 1 || $low_run != 1} {
        extract_fail "RUN changes $changes times during the ramp, not once from 1 to 0"
    }

    set cycles [expr {int(([lindex $trip_ramp 1] - [lindex $trip_ramp 0]) / 20e-9)}]
    return [dict create \
        divider_ratio $ratio divider_resistance [expr {-$output / $current}] \
        divider_settling_pct $settling \
        comparator_offset [expr {$trip / $ratio - $vref}] trip_point $trip \
        testload_current [expr {-[wave_mean $times $data(i_vload_output) {*}$trip_ratio_window]}] \
        comparator_current [expr {-[wave_mean $times $data(i_vcomparator_supply) \
            [lindex $trip_ramp 0] [expr {[lindex $trip_ramp 0] + $cycles * 20e-9}]]}]]
}

# OUTPUT LEVEL
# The SEL code of a run (0 for 3.6 V to 3 for 2.7 V), 0 where none is given.
proc level_code {sel} {
    if {$sel eq ""} {
        return 0
    }
    if {![string is double -strict $sel] || $sel != round($sel) || $sel < 0 || $sel > 3} {
        extract_fail "SEL code '$sel' is not 0, 1, 2 or 3"
    }
    return [expr {int(round($sel))}]
}

proc level_volts {code} {
    return [expr {3.6 - 0.3 * $code}]
}

# COMMAND LINE

proc extract_main {arguments} {
    set usage "usage: tclsh benches/model/extract.tcl park|pump|trip -dir PATH -vdd VOLTS \[-join SECONDS\] \[-vref VOLTS\]"
    set mode [lindex $arguments 0]
    if {$mode ni {park pump trip}} {
        extract_fail "unknown mode '$mode'; $usage"
    }
    set options [dict create -dir "" -vdd "" -vref "" -join ""]
    foreach {option value} [lrange $arguments 1 end] {
        if {![dict exists $options $option] || $value eq ""} {
            extract_fail "bad option '$option'; $usage"
        }
        dict set options $option $value
    }
    set folder [dict get $options -dir]
    set vdd [dict get $options -vdd]
    if {$folder eq "" || ![string is double -strict $vdd]} {
        extract_fail "-dir and a numeric -vdd are needed; $usage"
    }
    switch -- $mode {
        park {
            set result [extract_park [file join $folder park.txt] $vdd]
        }
        pump {
            set join [dict get $options -join]
            if {![string is double -strict $join]} {
                extract_fail "pump needs -join SECONDS from the park run; $usage"
            }
            set result [extract_pump [file join $folder pump.txt] $vdd [pump_schedule $join $vdd]]
        }
        trip {
            set vref [dict get $options -vref]
            if {![string is double -strict $vref]} {
                extract_fail "trip needs -vref VOLTS; $usage"
            }
            set result [extract_trip [file join $folder trip.txt] $vdd $vref]
        }
    }
    dict for {name value} $result {
        if {[string match *_curve $name]} {
            set index 1
            foreach {headroom current} $value {
                puts [format "%s_headroom_%d = %.6g" [string range $name 0 end-6] $index $headroom]
                puts [format "%s_current_%d = %.6g" [string range $name 0 end-6] $index $current]
                incr index
            }
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {extract_main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
