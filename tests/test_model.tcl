# MODEL BENCH MEASUREMENTS
# benches/model/extract.tcl runs in its own interpreter, on records written here
# with known stage curves, losses and times.

set model_extract [interp create]
$model_extract eval [list source [file join $root benches model extract.tcl]]

proc model_call {args} {
    global model_extract
    return [$model_extract eval $args]
}

proc expect_value {name value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "$name = $value, expected $expected +- $tolerance"
    }
}

proc expect_error {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, one matching '$pattern' was expected"
    }
    if {![regexp -nocase -- $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# Writes a wrdata-style record from a list of column names and a command that
# gives the row at a time in seconds.
proc write_record {path names stop step row} {
    set lines [list [join [concat time $names] " "]]
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        lappend lines [join [concat [format %.9e $time] [lmap value [{*}$row $time] {format %.9e $value}]] " "]
    }
    write_text $path "[join $lines \n]\n"
}

# Plate of a stage that rises 1.5 ns into each cycle from first to last and falls 8 ns later.
proc plate {time first last} {
    if {$time < $first || $time >= $last} {
        return 0.0
    }
    set phase [expr {fmod($time - $first, 20e-9)}]
    return [expr {$phase >= 1.5e-9 && $phase < 9.5e-9 ? 1.8 : 0.0}]
}

# SIGNAL HELPERS

test "model bench: means, crossings and tables of known signals" {
    set times {0 1 2 3 4}
    expect_value mean [model_call wave_mean $times {0 2 4 6 8} 0.5 3.5] 4.0 1e-12
    expect_value mean [model_call wave_mean $times {1 1 3 3 1} 0 4] 2.0 1e-12
    set rises [model_call wave_crossings $times {0 2 0 2 0} 1.5 rise]
    set falls [model_call wave_crossings $times {0 2 0 2 0} 1.5 fall]
    if {$rises ne {0.75 2.75} || $falls ne {1.25 3.25}} {
        error "crossings $rises and $falls"
    }
    expect_value value [model_call table_value {1 10 2 20 4 0} 3] 10 1e-12
    expect_value below [model_call table_value {1 10 2 20 4 0} 0] 0 1e-12
    expect_value beyond [model_call table_value {1 10 2 20 4 0} 5] -10 1e-12
    expect_value inverse [model_call table_inverse {1 30 2 20 4 0} 10] 3 1e-12
    expect_value slope [model_call slope {1 3 2 1 3 -1}] -2 1e-12
    expect_value slope [model_call slope {3 -1 1 3 2 1}] -2 1e-12
    expect_error {does not fall} {model_call table_inverse {1 30 2 40 4 0} 10}
    expect_error {outside the record} {model_call wave_mean $times {0 2 4 6 8} 1 5}
}

# PARK RUN
# Stage 2 pumps from 121.5 ns, stage 1 from 501.5 ns: 19 cycles of stage 2 alone.

proc park_row {time} {
    return [list [plate $time 500e-9 1] [plate $time 120e-9 1]]
}

test "model bench: park cycles of a known park run" {
    set folder [empty_folder]
    write_record [file join $folder park.txt] {v(ck1_1) v(ck1_2)} 520e-9 0.2e-9 park_row
    set park [model_call extract_park [file join $folder park.txt] 1.8]
    expect_value park_cycles [dict get $park park_cycles] 19 0
    expect_value join [dict get $park join] 501.5e-9 0.01e-9
}

test "model bench: a park run without stage 1 fails" {
    set folder [empty_folder]
    write_record [file join $folder park.txt] {v(ck1_1) v(ck1_2)} 480e-9 0.2e-9 park_row
    expect_error {stage 1 never pumps} {model_call extract_park [file join $folder park.txt] 1.8}
}

test "model bench: a missing or garbled park record fails" {
    set folder [empty_folder]
    expect_error {cannot read} {model_call extract_park [file join $folder park.txt] 1.8}
    write_record [file join $folder park.txt] {v(ck1_1) v(ck1_2)} 520e-9 0.2e-9 park_row
    set text [read_text [file join $folder park.txt]]
    write_text [file join $folder park.txt] [string map {" v(ck1_2)" " v(ck1_3)"} $text]
    expect_error {no column v\(ck1_2\)} {model_call extract_park [file join $folder park.txt] 1.8}
    set lines [split [string trimright $text] "\n"]
    lset lines 40 [string map {e- x-} [lindex $lines 40]]
    write_text [file join $folder park.txt] "[join $lines \n]\n"
    expect_error {not a number} {model_call extract_park [file join $folder park.txt] 1.8}
}

# PARK RUN AT THE LEVEL
# Against the park above (stage 1 from 501.5 ns), a level's park run ends at 902.9 ns.

proc level_park_row {stage1_first time} {
    return [list [plate $time $stage1_first 1] [plate $time 120e-9 1]]
}

proc idle_park_row {time} {
    return [list 0.0 0.0]
}

test "model bench: the mode of a level from its park run" {
    set folder [empty_folder]
    set path [file join $folder park_level.txt]
    set stop [model_call level_park_stop 501.5e-9]
    expect_value stop $stop 902.9e-9 1e-12
    write_record $path {v(ck1_1) v(ck1_2)} 520e-9 0.2e-9 {level_park_row 500e-9}
    expect_value "tripler" [dict get [model_call extract_level_park $path 1.8 501.5e-9] doubler] 0 0
    write_record $path {v(ck1_1) v(ck1_2)} $stop 0.2e-9 {level_park_row 1}
    expect_value "doubler" [dict get [model_call extract_level_park $path 1.8 501.5e-9] doubler] 1 0
}

test "model bench: a level's park run that joins elsewhere, ends early or stops stage 2 fails" {
    set folder [empty_folder]
    set path [file join $folder park_level.txt]
    write_record $path {v(ck1_1) v(ck1_2)} 620e-9 0.2e-9 {level_park_row 600e-9}
    expect_error {joins at 601.5 ns} {model_call extract_level_park $path 1.8 501.5e-9}
    write_record $path {v(ck1_1) v(ck1_2)} 700e-9 0.2e-9 {level_park_row 1}
    expect_error {ends at 700.0 ns} {model_call extract_level_park $path 1.8 501.5e-9}
    write_record $path {v(ck1_1) v(ck1_2)} 910e-9 0.2e-9 idle_park_row
    expect_error {stage 2 pumps 0 cycles} {model_call extract_level_park $path 1.8 501.5e-9}
    file delete $path
    expect_error {cannot read} {model_call extract_level_park $path 1.8 501.5e-9}
}

# PUMP RUN
# Linear stages: stage 2 gives (1.5 V - headroom) / 2 kohm, stage 1 (1.4 V - headroom)
# / 3 kohm. The OUT1 hold is 100 ohm, the output hold 250 ohm. Input losses are
# 8 and 12 uA, plate losses 200 and 230 uA, the idle clock 15 uA and the core 3 uA.
# The output current falls 100 uA short for 40 ns after the join, and HELD rises
# 300 ns after the disable.
set pump_join 501.4e-9
set pump_schedule_test [model_call pump_schedule $pump_join 1.8]

proc pump_level {time} {
    global pump_schedule_test
    set points [dict get $pump_schedule_test output]
    set previous_time 110e-9
    set previous_level 1.8
    foreach {point level} $points {
        if {$level eq "vdd"} {
            set level 1.8
        }
        if {$time <= $point} {
            return [expr {$previous_level + ($level - $previous_level) * ($time - $previous_time) / ($point - $previous_time)}]
        }
        set previous_time $point
        set previous_level $level
    }
    return $previous_level
}

proc pump_row {time} {
    global pump_schedule_test pump_join
    set vdd 1.8
    set output [pump_level $time]
    set disable [dict get $pump_schedule_test disable]
    set idle [dict get $pump_schedule_test idle_start]
    set enable [expr {$time > 100.1e-9 && $time < $disable ? $vdd : 0.0}]
    set held [expr {$time < 100.1e-9 || $time > $disable + 300e-9 ? $vdd : 0.0}]
    if {$time >= $disable} {
        set current [expr {-($output - $vdd) / 250.0}]
        return [list $enable $held 0 0 $output $vdd 0 0 $current]
    }
    if {$time >= $idle + 9.5e-9} {
        return [list $enable $held 0 0 $output 2.05 -3e-6 -15e-6 0.0]
    }
    if {$time < $pump_join - 1e-9} {
        set current [expr {(1.5 - $output + $vdd - 100.0 * 8e-6) / 2100.0}]
        set out1 [expr {$vdd - 100.0 * ($current + 8e-6)}]
        set core [expr {$current + 8e-6}]
        set clock [expr {15e-6 + $current + 230e-6}]
    } else {
        set out1 [expr {((1.4 + $vdd) / 3000.0 - (1.5 - $output) / 2000.0 - 8e-6) / (1.0 / 3000.0 + 1.0 / 2000.0)}]
        set current [expr {(1.5 - $output + $out1) / 2000.0}]
        set core [expr {$current + 8e-6 + 12e-6}]
        set clock [expr {15e-6 + ($current + 8e-6 + 200e-6) + ($current + 230e-6)}]
        if {$time < $pump_join + 39e-9} {
            set current [expr {$current - 100e-6}]
        }
    }
    return [list $enable $held [plate $time [expr {$pump_join - 1.5e-9}] $idle] [plate $time 120e-9 $idle] \
        $output $out1 [expr {-$core}] [expr {-$clock}] $current]
}

set pump_names {v(en) v(held) v(ck1_1) v(ck1_2) v(vbias) v(xpump.out1) i(vcore) i(vclock_supply) i(voutput)}

test "model bench: stage curves and losses of a known pump run" {
    global pump_schedule_test pump_names
    set folder [empty_folder]
    write_record [file join $folder pump.txt] $pump_names [dict get $pump_schedule_test stop] 0.1e-9 pump_row
    set pump [model_call extract_pump [file join $folder pump.txt] 1.8 $pump_schedule_test]
    foreach {headroom current} [dict get $pump stage2_curve] {
        expect_value "stage 2 at $headroom V" $current [expr {(1.5 - $headroom) / 2000.0}] 2e-7
    }
    foreach {headroom current} [dict get $pump stage1_curve] {
        expect_value "stage 1 at $headroom V" $current [expr {(1.4 - $headroom) / 3000.0}] 2e-7
    }
    if {[llength [dict get $pump stage2_curve]] != 10 || [llength [dict get $pump stage1_curve]] != 8} {
        error "curves of [llength [dict get $pump stage2_curve]] and [llength [dict get $pump stage1_curve]] values"
    }
    expect_value stage2_input_loss [dict get $pump stage2_input_loss] 8e-6 1e-8
    expect_value stage1_input_loss [dict get $pump stage1_input_loss] 12e-6 1e-8
    expect_value stage2_supply_loss [dict get $pump stage2_supply_loss] 230e-6 2e-7
    expect_value stage1_supply_loss [dict get $pump stage1_supply_loss] 200e-6 2e-7
    expect_value clock_idle_current [dict get $pump clock_idle_current] 18e-6 1e-8
    expect_value out1_hold_resistance [dict get $pump out1_hold_resistance] 100 0.1
    expect_value hold_resistance [dict get $pump hold_resistance] 250 0.1
    expect_value discharge_ns [dict get $pump discharge_ns] 300 0.2
    expect_value join_deficit [dict get $pump join_deficit] 4e-12 0.05e-12
    expect_value join_output [dict get $pump join_output] 2.7 1e-6
}

test "model bench: a pump run whose stage 1 joins elsewhere fails" {
    global pump_schedule_test pump_names
    set folder [empty_folder]
    write_record [file join $folder pump.txt] $pump_names [dict get $pump_schedule_test stop] 0.1e-9 pump_row
    expect_error {joins at} {
        model_call extract_pump [file join $folder pump.txt] 1.8 [model_call pump_schedule 541.4e-9 1.8]
    }
}

test "model bench: a park too short for three levels fails" {
    expect_error {too early} {model_call pump_schedule 250e-9 1.8}
}

test "model bench: stage 2 levels follow VDD, the tripler's do not" {
    foreach vdd {1.71 1.89} {
        set points [dict get [model_call pump_schedule $pump_join $vdd] output]
        expect_value "first stage 2 level at $vdd V" [lindex $points 1] [expr {$vdd + 0.1}] 1e-9
        set last_park [lindex $points [expr {[lsearch -exact $points 2.7] - 2}]]
        expect_value "last stage 2 level at $vdd V" $last_park [expr {$vdd + 1.6}] 1e-9
    }
}

# TRIP RUN
# At 3.6 V TAP is VBIAS / 3 with a 1.2 V reference, so the trip point is 3.6 V; the
# ramp crosses it between two decisions 3.7 mV apart. At another level the outputs
# are scaled and the ratio is the level's. The divider draws VBIAS / 600 kohm, the
# test load 95 uA and the comparator 12 uA. A lagging TAP starts 2 % low at the
# release (50 ns) and settles with a time constant of 200 ns.
lassign [model_call set trip_ramp] trip_start trip_stop

proc trip_output {scale time} {
    global trip_start trip_stop
    if {$time < $trip_start} {
        return [expr {$scale * 3.45}]
    }
    return [expr {$scale * (3.45 + 0.22 * ($time - $trip_start) / ($trip_stop - $trip_start))}]
}

proc trip_row {scale ratio lag time} {
    set output [trip_output $scale $time]
    if {$time < 50e-9} {
        set output 1.8
    }
    set tap [expr {$output / $ratio * (1.0 - $lag * exp(-max($time - 50e-9, 0.0) / 200e-9))}]
    set phase [expr {fmod($time, 20e-9)}]
    set clock [expr {$phase < 10e-9 ? 1.8 : 0.0}]
    set decision [expr {floor(($time - 10e-9) / 20e-9) * 20e-9 + 10e-9}]
    set run [expr {[trip_output $scale $decision] < 1.2 * $ratio ? 1.8 : 0.0}]
    return [list $clock $run $tap $output [expr {-$output / 600e3}] -95e-6 -12e-6]
}

set trip_names {v(ckcmp) v(run) v(tap) v(vbias) i(vbias) i(vload_output) i(vcomparator_supply)}

test "model bench: ratio, trip point and currents of a known trip run" {
    global trip_names trip_stop
    set folder [empty_folder]
    write_record [file join $folder trip.txt] $trip_names $trip_stop 0.1e-9 {trip_row 1.0 3.0 0.0}
    set trip [model_call extract_trip [file join $folder trip.txt] 1.8 1.2]
    expect_value divider_ratio [dict get $trip divider_ratio] 3.0 1e-6
    expect_value divider_settling_pct [dict get $trip divider_settling_pct] 0.0 1e-6
    expect_value divider_resistance [dict get $trip divider_resistance] 600e3 1
    expect_value trip_point [dict get $trip trip_point] 3.6 0.002
    expect_value comparator_offset [dict get $trip comparator_offset] 0.0 0.0007
    expect_value testload_current [dict get $trip testload_current] 95e-6 1e-9
    expect_value comparator_current [dict get $trip comparator_current] 12e-6 1e-9
}

# At 2.7 V the trip point is 2.6625 V (2.7 V times 3.55/3.6), the ratio 2.21875.
test "model bench: ratio and trip point of a known trip run at 2.7 V" {
    global trip_names trip_stop
    set folder [empty_folder]
    write_record [file join $folder trip.txt] $trip_names $trip_stop 0.1e-9 {trip_row 0.75 2.21875 0.0}
    set trip [model_call extract_trip [file join $folder trip.txt] 1.8 1.2]
    expect_value divider_ratio [dict get $trip divider_ratio] 2.21875 1e-6
    expect_value trip_point [dict get $trip trip_point] 2.6625 0.0015
    expect_value comparator_offset [dict get $trip comparator_offset] 0.0 0.0007
}

# TAP lags by 2 % times exp(-50 ns / 200 ns) over the clock period at 100 ns, so
# the ratio stands 1.58 % high there, and under 0.01 % high in the ratio's window.
test "model bench: settling of a lagging TAP" {
    global trip_names trip_stop
    set folder [empty_folder]
    write_record [file join $folder trip.txt] $trip_names $trip_stop 0.1e-9 {trip_row 0.75 2.21875 0.02}
    set trip [model_call extract_trip [file join $folder trip.txt] 1.8 1.2]
    expect_value divider_ratio [dict get $trip divider_ratio] 2.21875 3e-4
    set lag [expr {0.02 * exp(-0.25)}]
    expect_value divider_settling_pct [dict get $trip divider_settling_pct] [expr {100 * $lag / (1 - $lag)}] 0.01
}

test "model bench: SEL codes of a run" {
    foreach {sel code} {"" 0 0 0 3 3 3.0 3} {
        expect_value "code of '$sel'" [model_call level_code $sel] $code 0
    }
    expect_value "2.7 V" [model_call level_volts 3] 2.7 1e-9
    expect_value "3.3 V" [model_call level_volts 1] 3.3 1e-9
    foreach sel {4 -1 1.5 x} {
        expect_error {not 0, 1, 2 or 3} [list model_call level_code $sel]
    }
}

proc trip_row_inverted {time} {
    set row [trip_row 1.0 3.0 0.0 $time]
    lset row 1 [expr {1.8 - [lindex $row 1]}]
    return $row
}

test "model bench: a trip run whose RUN rises through the trip point fails" {
    global trip_names trip_stop
    set folder [empty_folder]
    write_record [file join $folder trip.txt] $trip_names $trip_stop 0.1e-9 trip_row_inverted
    expect_error {not once from 1 to 0} {model_call extract_trip [file join $folder trip.txt] 1.8 1.2}
}

test "model bench: the command line needs its inputs" {
    set folder [empty_folder]
    set script [file join $root benches model extract.tcl]
    if {![catch {exec tclsh $script trip -dir $folder -vdd 1.8 -vref 1.2 2>@1} message]} {
        error "a missing record did not fail"
    }
    if {![catch {exec tclsh $script pump -dir $folder -vdd 1.8 2>@1} message]
            || ![string match "*needs -join*" $message]} {
        error "pump without -join: $message"
    }
}

# MODEL
# With flat stage curves the pump delivers 300 uA a transfer at any headroom, so
# under a 150 uA load VBIAS rises 29.7 mV a cycle from the first pumped cycle,
# two cycles after the release at 100.1 ns, and start-up is where that ramp meets
# 98 % of the model's own mean. The model run fails on a missing or garbled file.

proc run_model {folder parameters arguments} {
    global root
    write_text [file join $folder parameters.txt] $parameters
    set compiled [file join $folder model.vvp]
    exec iverilog -g2012 -o $compiled [file join $root model nesvolt_model.sv] \
        [file join $root benches model startup_tb.sv]
    set code [catch {exec vvp -n $compiled {*}$arguments 2>@1} output]
    set values [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return [list $code $values $output]
}

set flat_parameters {stage1_point 0.1 300.8e-6
stage1_point 3.0 300.8e-6
stage2_point 0.1 300.0e-6
stage2_point 3.0 300.0e-6
stage2_input_loss 0.8e-6
divider_ratio 0 2.9634
divider_resistance 0 1e15
doubler 0 0
hold_resistance 200
park_cycles 5
}

# Start-up time of the flat pump's ramp up to 98 % of a mean.
proc flat_startup {mean} {
    set start [expr {1.8 - 150.01e-6 * 200 - 150.01e-6 * 39.9e-9 / 101e-12}]
    set rise [expr {(300e-6 - 150.01e-6) * 20e-9 / 101e-12}]
    return [expr {(140e-9 - 100.1e-9 + (0.98 * $mean - $start) / $rise * 20e-9) * 1e6}]
}

test "model: start-up of a constant-current pump" {
    global flat_parameters
    set folder [empty_folder]
    lassign [run_model $folder $flat_parameters [list +params=[file join $folder parameters.txt] +iload=150e-6]] \
        code values output
    if {$code} {
        error "model run failed: $output"
    }
    set mean [dict get $values vbias_mean_v]
    expect_value vbias_mean_v $mean 3.57 0.05
    expect_value startup_us [dict get $values startup_us] [flat_startup $mean] 0.002
}

# DOUBLER
# The flat pump again, lossless but for stage 2's input, at 3.6 V and at 2.7 V
# (level 11). Both ramp alike, and the doubler stops at its own trip point near
# 2.66 V. Regulated, the tripler draws three times the load from VDD and the
# doubler twice, so their efficiencies are near VBIAS / 3 VDD and VBIAS / 2 VDD.
# Stage 1's curve and losses must not reach the doubler.

proc doubler_parameters {stage1_current stage1_loss {doubler 1}} {
    return [format {stage1_point 0.1 %g
stage1_point 3.0 %g
stage2_point 0.1 300.0e-6
stage2_point 3.0 300.0e-6
stage1_input_loss %g
stage1_supply_loss %g
stage2_input_loss 0.8e-6
stage2_supply_loss 0
idle_current 0
comparator_offset 0
divider_ratio 0 2.95833333
divider_resistance 0 1e15
doubler 0 0
divider_ratio 3 2.21875
divider_resistance 3 1e15
doubler 3 %d
hold_resistance 200
park_cycles 5
} $stage1_current $stage1_current $stage1_loss $stage1_loss $doubler]
}

proc doubler_run {parameters level} {
    set folder [empty_folder]
    lassign [run_model $folder $parameters \
        [list +params=[file join $folder parameters.txt] +iload=150e-6 +level=$level]] code values output
    if {$code} {
        error "model run at level $level failed: $output"
    }
    return $values
}

test "model: doubler and tripler of a constant-current pump" {
    set tripler [doubler_run [doubler_parameters 300.8e-6 0] 0]
    set doubler [doubler_run [doubler_parameters 300.8e-6 0] 3]
    expect_value "doubler trip point" [dict get $doubler trip_point_v] 2.6625 1e-6
    expect_value "tripler trip point" [dict get $tripler trip_point_v] 3.55 1e-6
    foreach {name values} [list doubler $doubler tripler $tripler] {
        set mean [dict get $values vbias_mean_v]
        expect_value "$name mean" $mean [expr {[dict get $values trip_point_v] + 0.02}] 0.03
        expect_value "$name start-up" [dict get $values startup_us] [flat_startup $mean] 0.002
    }
    expect_value "doubler supply" [dict get $doubler idd_ua] [expr {2 * 150.01}] 1.5
    expect_value "tripler supply" [dict get $tripler idd_ua] [expr {3 * 150.01}] 2.0
    expect_value "doubler efficiency" [dict get $doubler efficiency_pct] \
        [expr {100 * [dict get $doubler vbias_mean_v] / (2 * 1.8)}] 0.5
    expect_value "tripler efficiency" [dict get $tripler efficiency_pct] \
        [expr {100 * [dict get $tripler vbias_mean_v] / (3 * 1.8)}] 0.5
}

test "model: stage 1 takes no part in the doubler" {
    set doubler [doubler_run [doubler_parameters 300.8e-6 0] 3]
    set starved [doubler_run [doubler_parameters 1e-6 1e-3] 3]
    foreach name {startup_us vbias_mean_v ripple_mv idd_ua efficiency_pct} {
        if {[dict get $doubler $name] != [dict get $starved $name]} {
            error "$name is [dict get $doubler $name], [dict get $starved $name] with another stage 1"
        }
    }
    set tripler [doubler_run [doubler_parameters 300.8e-6 1e-3] 0]
    if {[dict get $tripler idd_ua] < 3 * 150.01 + 100} {
        error "stage 1's losses do not reach the tripler's supply ([dict get $tripler idd_ua] uA)"
    }
}

# The mode of a level is the file's, whatever its code.
test "model: level 11 given as a tripler pumps both stages" {
    set tripler [doubler_run [doubler_parameters 300.8e-6 0 0] 3]
    expect_value "trip point" [dict get $tripler trip_point_v] 2.6625 1e-6
    expect_value "supply" [dict get $tripler idd_ua] [expr {3 * 150.01}] 2.0
}

# LEVEL
# A file that gives the divider at 3.3 V alone, with no comparator offset, trips
# at exactly 3.3 V there, and cannot run at any other level.

set level_parameters [string map {"divider_ratio 0 2.9634\ndivider_resistance 0 1e15\ndoubler 0 0\n"
    "divider_ratio 1 2.75\ndivider_resistance 1 1e15\ndoubler 1 0\ncomparator_offset 0\n"} $flat_parameters]

test "model: the trip point of the level" {
    global level_parameters
    set folder [empty_folder]
    lassign [run_model $folder $level_parameters \
        [list +params=[file join $folder parameters.txt] +iload=150e-6 +level=1]] code values output
    if {$code} {
        error "model run at level 01 failed: $output"
    }
    expect_value trip_point_v [dict get $values trip_point_v] 3.3 1e-6
    expect_value vbias_mean_v [dict get $values vbias_mean_v] 3.32 0.03
    lassign [run_model $folder $level_parameters [list +params=[file join $folder parameters.txt]]] \
        code values output
    if {!$code || ![string match "*level 00 is not in the parameter file*" $output]} {
        error "a release at a level the file leaves out passed: $output"
    }
}

test "model: a missing or garbled level or divider fails" {
    global flat_parameters
    set folder [empty_folder]
    set path [file join $folder parameters.txt]
    foreach {label parameters level pattern} [list \
        "a level beyond 11" $flat_parameters 4 "not a SEL code" \
        "a level that is no number" $flat_parameters x "not a SEL code" \
        "an empty level" $flat_parameters "" "not a SEL code" \
        "a divider without its level" "$flat_parameters\ndivider_ratio 2.9\n" 0 "cannot use" \
        "a divider at level 4" "$flat_parameters\ndivider_ratio 4 2.9\n" 0 "cannot use" \
        "a divider at a fractional level" "$flat_parameters\ndivider_ratio 1.5 2.9\n" 0 "cannot use" \
        "a ratio without its resistance" "$flat_parameters\ndivider_ratio 2 2.5\ndoubler 2 1\n" 0 "only some of" \
        "a divider without its mode" "$flat_parameters\ndivider_ratio 2 2.5\ndivider_resistance 2 1e6\n" 0 \
            "only some of" \
        "a mode that is no flag" "$flat_parameters\ndoubler 2 0.5\n" 0 "cannot use" \
        "no level at all" [regsub -all -line {^(divider_|doubler ).*$} $flat_parameters ""] 0 "gives no level"] {
        lassign [run_model $folder $parameters [list +params=$path +iload=150e-6 +level=$level]] code values output
        if {!$code || [dict exists $values startup_us] || ![string match "*$pattern*" $output]} {
            error "$label passed: $output"
        }
    }
}

test "model: a missing or garbled parameter file fails" {
    global flat_parameters
    set folder [empty_folder]
    lassign [run_model $folder $flat_parameters [list +params=[file join $folder absent.txt]]] code values output
    if {!$code || [dict size $values] > 0} {
        error "a missing parameter file passed: $output"
    }
    lassign [run_model $folder "$flat_parameters\nstage2_point 3.5 abc\n" \
        [list +params=[file join $folder parameters.txt]]] code values output
    if {!$code || ![string match "*cannot use*" $output]} {
        error "a garbled parameter line passed: $output"
    }
    lassign [run_model $folder "$flat_parameters\npark_time 12\n" \
        [list +params=[file join $folder parameters.txt]]] code values output
    if {!$code} {
        error "an unknown parameter passed: $output"
    }
}

test "model: ports, release, first cycle and holds" {
    global root
    set folder [empty_folder]
    set compiled [file join $folder interface.vvp]
    exec iverilog -g2012 -o $compiled [file join $root model nesvolt_model.sv] \
        [file join $root benches model interface_tb.sv]
    set output [exec vvp -n $compiled]
    if {![regexp {failures = 0\n} $output] || ![regexp {checks = (\d+)} $output -> checks] || $checks < 20} {
        error "interface bench: $output"
    }
}

interp delete $model_extract
