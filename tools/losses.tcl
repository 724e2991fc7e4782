proc fail {message} {
    puts stderr "losses: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] window.tcl]

# The block lines must add up to the measured total within this fraction of it.
set closure_tolerance 1e-3

set usage "usage: tclsh tools/losses.tcl measure \[-dir PATH\]
       tclsh tools/losses.tcl document -out FILE -run TEXT CORNER=LOG ..."

# FIGURES

# Name, format, depth in the table, whether it is a share of the total, and label of
# every figure, in the order of the table. The block lines partition the total, and the
# clkgen and plate lines are nested inside them.
set blocks {clkgen pump_core divider comparator testload ctrl}
# Figure name and column suffix of each main plate driver
set drivers {stage1_drive1 11 stage1_drive2 12 stage2_drive1 21 stage2_drive2 22}
set lines {
    idd_ua                   %.1f 0 1 "Total VDD current"
    ideal_ua                 %.1f 0 1 "Ideal tripler, 3 x (load + divider)"
    excess_ua                %.1f 0 1 "Total above the ideal tripler"
    clkgen_ua                %.1f 0 1 "clkgen"
    plate_pmos_ua            %.1f 1 1 "Final main-plate PMOS and keepers"
    plate_ideal_ua           %.1f 2 1 "Ideal plate charge, 2 x (load + divider)"
    overlap_ua               %.1f 2 1 "Final PMOS and NMOS conducting together"
    overlap_stage1_drive1_ua %.1f 3 1 "Overlap in stage 1, driver 1"
    overlap_stage1_drive2_ua %.1f 3 1 "Overlap in stage 1, driver 2"
    overlap_stage2_drive1_ua %.1f 3 1 "Overlap in stage 2, driver 1"
    overlap_stage2_drive2_ua %.1f 3 1 "Overlap in stage 2, driver 2"
    plate_parasitic_ua       %.1f 2 1 "Plate, auxiliary-plate and node parasitics"
    pullup_ua                %.1f 1 1 "PG pull-ups"
    clkgen_rest_ua           %.1f 1 1 "Rest of clkgen"
    pump_core_ua             %.1f 0 1 "pump_core"
    divider_ua               %.1f 0 1 "divider"
    comparator_ua            %.1f 0 1 "comparator"
    testload_ua              %.1f 0 1 "testload"
    ctrl_ua                  %.1f 0 1 "ctrl"
    load_ua                  %.1f 0 0 "Load current from VBIAS"
    divider_vbias_ua         %.1f 0 0 "Divider current from VBIAS"
    pumped_per_us            %.2f 0 0 "Pumped cycles a microsecond"
    output_charge_pc         %.2f 0 0 "Output charge a pumped cycle (pC)"
    ideal_charge_pc          %.2f 0 0 "Ideal tripler supply charge a pumped cycle (pC)"
    supply_charge_pc         %.2f 0 0 "Supply charge a pumped cycle (pC)"
}

# A value rounded to zero is shown without its sign.
proc shown {format value} {
    set text [format $format $value]
    if {[regexp {^-[0.]+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc figure_names {} {
    global lines
    set names {}
    foreach {name format depth share label} $lines {
        lappend names $name
    }
    return $names
}

# OVERLAP

# Integral of the smaller of |first| and |second|. Both are linear between samples, so
# each interval is split where either changes sign or their magnitudes cross, and the
# pieces are exact trapezoids.
proc overlap_charge {first second start stop} {
    lassign [window_samples $first $start $stop] sample_times first_values
    lassign [window_samples $second $start $stop] sample_times second_values
    set sum 0.0
    set size [llength $sample_times]
    for {set index 1} {$index < $size} {incr index} {
        set t0 [lindex $sample_times $index-1]
        set t1 [lindex $sample_times $index]
        set a0 [lindex $first_values $index-1]
        set a1 [lindex $first_values $index]
        set b0 [lindex $second_values $index-1]
        set b1 [lindex $second_values $index]
        set splits {0.0 1.0}
        foreach {p0 p1} [list $a0 $a1 $b0 $b1 [expr {$a0 - $b0}] [expr {$a1 - $b1}] \
                [expr {$a0 + $b0}] [expr {$a1 + $b1}]] {
            if {($p0 < 0 && $p1 > 0) || ($p0 > 0 && $p1 < 0)} {
                lappend splits [expr {$p0 / ($p0 - $p1)}]
            }
        }
        set splits [lsort -real -unique $splits]
        set previous ""
        foreach fraction $splits {
            set a [expr {$a0 + ($a1 - $a0) * $fraction}]
            set b [expr {$b0 + ($b1 - $b0) * $fraction}]
            set smaller [expr {min(abs($a), abs($b))}]
            if {$previous ne ""} {
                set sum [expr {$sum + ($fraction - $previous) * ($t1 - $t0) * ($smaller + $previous_smaller) / 2.0}]
            }
            set previous $fraction
            set previous_smaller $smaller
        }
    }
    return $sum
}

# MEASURE

proc average {values start stop} {
    return [expr {[mean $values $start $stop] * 1e6}]
}

proc negated {values} {
    return [lmap value $values {expr {-$value}}]
}

proc measure {run_dir} {
    global data blocks drivers closure_tolerance lines enable_level enable_band
    set columns {v(en) v(clk) v(vbias) v(vddpin) i(vsup) i(vload) v(plate)}
    lappend columns {*}$blocks divider_in
    foreach {driver suffix} $drivers {
        lappend columns pmos_$suffix nmos_$suffix pullup_$suffix
    }
    load_wave [file join $run_dir wave.txt] $columns
    find_clock

    set enable_rises [crossings $data(en) $enable_level $enable_band rise]
    if {[llength $enable_rises] == 0} {
        fail "v(en) has no rising edge: no enable in the record"
    }
    set window [regulated_window [lindex $enable_rises 0]]
    lassign $window start stop pulses skips
    set span [expr {$stop - $start}]

    # Each ammeter reads the current into its block. ngspice gives the drain current of
    # a PMOS as positive when it flows from source to drain, so the final PMOS and the
    # pull-ups are taken as they are.
    set figure(idd_ua) [average [negated $data(vsup)] $start $stop]
    foreach block $blocks {
        set figure(${block}_ua) [average $data($block) $start $stop]
    }
    set figure(load_ua) [average $data(vload) $start $stop]
    set figure(divider_vbias_ua) [average $data(divider_in) $start $stop]
    set output [expr {$figure(load_ua) + $figure(divider_vbias_ua)}]
    set figure(ideal_ua) [expr {3.0 * $output}]
    set figure(excess_ua) [expr {$figure(idd_ua) - $figure(ideal_ua)}]

    set figure(plate_pmos_ua) 0.0
    set figure(pullup_ua) 0.0
    set figure(overlap_ua) 0.0
    foreach {driver suffix} $drivers {
        set pmos $data(pmos_$suffix)
        set figure(plate_pmos_ua) [expr {$figure(plate_pmos_ua) + [average $pmos $start $stop]}]
        set figure(pullup_ua) [expr {$figure(pullup_ua) + [average $data(pullup_$suffix) $start $stop]}]
        set overlap [expr {[overlap_charge $pmos $data(nmos_$suffix) $start $stop] / $span * 1e6}]
        set figure(overlap_${driver}_ua) $overlap
        set figure(overlap_ua) [expr {$figure(overlap_ua) + $overlap}]
    }
    set figure(clkgen_rest_ua) [expr {$figure(clkgen_ua) - $figure(plate_pmos_ua) - $figure(pullup_ua)}]
    set figure(plate_ideal_ua) [expr {2.0 * $output}]
    set figure(plate_parasitic_ua) [expr {$figure(plate_pmos_ua) - $figure(plate_ideal_ua) - $figure(overlap_ua)}]

    set window_us [expr {$span * 1e6}]
    set figure(pumped_per_us) [expr {$pulses / $window_us}]
    set figure(output_charge_pc) [expr {$output * $window_us / $pulses}]
    set figure(ideal_charge_pc) [expr {3.0 * $figure(output_charge_pc)}]
    set figure(supply_charge_pc) [expr {$figure(idd_ua) * $window_us / $pulses}]

    # CLOSURE
    set sum 0.0
    foreach block $blocks {
        set sum [expr {$sum + $figure(${block}_ua)}]
    }
    set limit [expr {$closure_tolerance * abs($figure(idd_ua))}]
    if {$figure(idd_ua) <= 0} {
        fail [format "total VDD current over the window is %.4g uA, not positive" $figure(idd_ua)]
    }
    if {abs($sum - $figure(idd_ua)) > $limit} {
        fail [format "the blocks add up to %.4f uA and the total is %.4f uA: the table does not close within %.4f uA" \
            $sum $figure(idd_ua) $limit]
    }
    foreach name {plate_pmos_ua pullup_ua divider_vbias_ua} {
        if {$figure($name) <= 0} {
            fail [format "%s is %.4g uA, not positive: a device current is missing or of the wrong sign" $name $figure($name)]
        }
    }
    if {$figure(clkgen_rest_ua) < -$limit} {
        fail [format "the final PMOS (%.4f uA) and the PG pull-ups (%.4f uA) draw more than clkgen (%.4f uA)" \
            $figure(plate_pmos_ua) $figure(pullup_ua) $figure(clkgen_ua)]
    }

    # REPORT
    window_note $window
    foreach {name format depth share label} $lines {
        puts [format "%s = %.6g" $name $figure($name)]
    }
    puts ""
    puts [format "Supply current over the regulated window (%s us to %s us), in uA and in %% of the total" \
        [us $start] [us $stop]]
    foreach {name format depth share label} $lines {
        set text "[string repeat {  } $depth]$label"
        if {$share} {
            puts [format "  %-52s %8s %6s %%" $text [shown $format $figure($name)] \
                [shown %.1f [expr {100.0 * $figure($name) / $figure(idd_ua)}]]]
        } else {
            puts [format "  %-52s %8s" $text [shown $format $figure($name)]]
        }
    }
    puts [format "The blocks add up to %.2f uA against %.2f uA measured, within the %.2f uA allowed." \
        $sum $figure(idd_ua) $limit]
}

# DOCUMENT

# Reads the figures of one corner from a log of name = number lines.
proc read_figures {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "$path: figure $name is not a number: $line"
            }
            dict set values $name $value
        }
    }
    foreach name [figure_names] {
        if {![dict exists $values $name]} {
            fail "$path has no figure $name"
        }
    }
    return $values
}

proc document {out run corners} {
    global lines
    set table {}
    foreach {corner path} $corners {
        dict set table $corner [read_figures $path]
    }
    set names [dict keys $table]
    set width [expr {int(floor(52.0 / [llength $names]))}]

    set listed [join [lrange $names 0 end-1] ", "]
    if {[llength $names] > 1} {
        set listed "$listed and [lindex $names end]"
    } else {
        set listed [lindex $names 0]
    }
    set text ".. Generated by make power-breakdown (tools/losses.tcl). Do not edit.\n\n"
    set line ""
    foreach word [split "This table is generated by ``make power-breakdown`` from the losses bench\
            at 100 uA, run on $run at $listed. Each line is a mean over the regulated window of\
            its corner." " "] {
        if {$word eq ""} {
            continue
        }
        if {$line ne "" && [string length "$line $word"] > 88} {
            append text "$line\n"
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    append text "$line\n\n"
    append text ".. list-table::\n   :header-rows: 1\n   :widths: 48[string repeat " $width" [llength $names]]\n\n"
    append text "   * - Line (uA unless stated)\n"
    foreach corner $names {
        append text "     - $corner\n"
    }
    foreach {name format depth share label} $lines {
        append text "   * - $label\n"
        foreach corner $names {
            append text "     - [shown $format [dict get $table $corner $name]]\n"
        }
    }
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote $out"
}

# OPTIONS

set mode [lindex $argv 0]
switch -- $mode {
    measure {
        set run_dir ""
        if {[info exists env(SIGNOFF_DIR)]} {
            set run_dir $env(SIGNOFF_DIR)
        }
        set arguments [lrange $argv 1 end]
        if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-dir"} {
            set run_dir [lindex $arguments 1]
        } elseif {[llength $arguments] > 0} {
            fail "unknown arguments '$arguments'; $usage"
        }
        if {$run_dir eq ""} {
            fail "no run folder: set SIGNOFF_DIR or give -dir PATH"
        }
        measure $run_dir
    }
    document {
        set out ""
        set run ""
        set corners {}
        set arguments [lrange $argv 1 end]
        while {[llength $arguments] > 0} {
            set arguments [lassign $arguments option]
            switch -glob -- $option {
                -out - -run {
                    if {[llength $arguments] == 0} {
                        fail "$option needs a value; $usage"
                    }
                    set arguments [lassign $arguments value]
                    set [string range $option 1 end] $value
                }
                *=* {
                    regexp {^([^=]+)=(.+)$} $option -> corner path
                    lappend corners $corner $path
                }
                default {
                    fail "unknown argument '$option'; $usage"
                }
            }
        }
        if {$out eq "" || $run eq "" || [llength $corners] == 0} {
            fail "document needs -out, -run and at least one CORNER=LOG; $usage"
        }
        document $out $run $corners
    }
    default {
        fail "unknown mode '$mode'; $usage"
    }
}
