proc fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

# OPTIONS

set usage "usage: tclsh tools/datasheet_plots.tcl \[-run FOLDER\] \[-sweep FOLDER\] \[-loads \"A B ...\"\] \[-out FOLDER\]"
set run build/signoff/nesvolt/spec
set sweep build/load_sweep
set loads {2.5e-5 5e-5 7.5e-5}
set out doc/plots
set scratch build/plots

if {[llength $argv] % 2} {
    fail "options come in pairs; $usage"
}
foreach {option value} $argv {
    switch -- $option {
        -run {set run $value}
        -sweep {set sweep $value}
        -loads {set loads $value}
        -out {set out $value}
        default {fail "unknown option $option; $usage"}
    }
}
foreach load $loads {
    if {![string is double -strict $load] || $load <= 0} {
        fail "load '$load' is not a positive current in amperes"
    }
}
set tools [file dirname [file normalize [info script]]]

# RUN FOLDERS

# The one startup run folder under a sign-off or sweep output, for a corner and load.
proc run_folder {base corner load} {
    set name [expr {$load == 0 ? "0" : $load}]
    set folder [file join $base startup ${corner}_iload_$name]
    if {[file isdirectory $folder]} {
        return $folder
    }
    # signoff names the folder after the load as it prints it (2.5e-05 for 2.5e-5)
    set found {}
    foreach candidate [glob -nocomplain -directory [file join $base startup] -types d "${corner}_iload_*"] {
        regexp {_iload_(.*)$} [file tail $candidate] -> printed
        if {[string is double -strict $printed] && $printed == $load} {
            lappend found $candidate
        }
    }
    if {[llength $found] != 1} {
        fail "no startup run at $corner and [format %g [expr {$load * 1e6}]] uA under $base"
    }
    return [lindex $found 0]
}

proc read_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Column of VBIAS in a wave file, counted from 1 as gnuplot does.
proc vbias_column {folder} {
    set path [file join $folder wave.txt]
    if {![file isfile $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set first [gets $channel]
    close $channel
    set names [regexp -all -inline {\S+} $header]
    set position [lsearch -exact $names v(vbias)]
    if {[lindex $names 0] ne "time" || $position < 0} {
        fail "$path has no time and v(vbias) columns (header: $header)"
    }
    if {[llength $first] != [llength $names]} {
        fail "$path: the first row does not match the header"
    }
    return [expr {$position + 1}]
}

# Figures and window that tools/measure.tcl printed for a run.
proc measured {folder} {
    set path [file join $folder post.log]
    set figures [dict create]
    foreach line [split [read_file $path] "\n"] {
        if {[regexp {^window from (\S+) us to (\S+) us } $line -> start stop]} {
            dict set figures window_start [expr {$start * 1e-6}]
            dict set figures window_stop [expr {$stop * 1e-6}]
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "$path: $name = $value is not a number"
            }
            dict set figures $name $value
        }
    }
    foreach name {window_start window_stop vbias_mean_v ripple_mv efficiency_pct} {
        if {![dict exists $figures $name]} {
            fail "$path has no $name"
        }
    }
    return $figures
}

proc gnuplot {script settings} {
    global tools
    set expression {}
    dict for {name value} $settings {
        if {[string is double -strict $value]} {
            lappend expression "$name=$value"
        } else {
            lappend expression "$name='$value'"
        }
    }
    # gnuplot leaves a half-written picture behind when it stops on an error
    if {[catch {exec gnuplot -e [join $expression "; "] [file join $tools $script] 2>@1} message]} {
        file delete [dict get $settings out]
        fail "gnuplot $script: $message"
    }
    if {![file exists [dict get $settings out]] || [file size [dict get $settings out]] == 0} {
        fail "gnuplot $script wrote no [dict get $settings out]"
    }
}

# INPUTS
# Every input is read before the first picture is drawn, so a missing one leaves the
# old pictures as they were.

set corner_settings [dict create out [file join $out startup_corners.png]]
foreach corner {tt slow fast} {
    set folder [run_folder $run $corner 1e-4]
    dict set corner_settings $corner [file join $folder wave.txt]
    dict set corner_settings vbias [vbias_column $folder]
}

set loaded [run_folder $run tt 1e-4]
set idle [run_folder $run tt 0]
set loaded_figures [measured $loaded]
set idle_figures [measured $idle]
if {[vbias_column $loaded] != [vbias_column $idle]} {
    fail "$loaded and $idle have VBIAS in different columns"
}
set loaded_start [dict get $loaded_figures window_start]
set loaded_stop [expr {min($loaded_start + 0.4e-6, [dict get $loaded_figures window_stop])}]
set ripple_settings [dict create out [file join $out ripple_tt.png] vbias [vbias_column $loaded] \
    loaded [file join $loaded wave.txt] loaded_start $loaded_start loaded_stop $loaded_stop \
    loaded_mean [dict get $loaded_figures vbias_mean_v] loaded_ripple [dict get $loaded_figures ripple_mv] \
    idle [file join $idle wave.txt] idle_start [dict get $idle_figures window_start] \
    idle_stop [dict get $idle_figures window_stop] idle_mean [dict get $idle_figures vbias_mean_v] \
    idle_ripple [dict get $idle_figures ripple_mv]]

# The sign-off run holds no load and 100 uA, the sweep the loads between.
set points [list [list 0 $idle_figures] [list 1e-4 $loaded_figures]]
foreach load $loads {
    lappend points [list $load [measured [run_folder [file join $sweep $load spec] tt $load]]]
}

# PICTURES

file mkdir $out $scratch
gnuplot plot_corners.gp $corner_settings
gnuplot plot_ripple.gp $ripple_settings

set data [file join $scratch load_tt.dat]
set channel [open $data w]
puts $channel "# load_ua vbias_mean_v efficiency_pct ripple_mv"
foreach point [lsort -real -index 0 $points] {
    lassign $point load figures
    puts $channel [format "%g %s %s %s" [expr {$load * 1e6}] [dict get $figures vbias_mean_v] \
        [dict get $figures efficiency_pct] [dict get $figures ripple_mv]]
}
close $channel
gnuplot plot_load.gp [dict create out [file join $out load_tt.png] data $data]

puts "datasheet_plots: startup_corners.png, ripple_tt.png and load_tt.png in $out"
