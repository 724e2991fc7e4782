proc fail {message} {
    puts stderr "flow bench: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set root [file normalize [file join [file dirname [info script]] ..]]
set views [file join $root build ctrl]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $views timing]
}
file mkdir $work

# CORNER LIBRARIES
# Taken from the flow's own settings, so both time the same Liberty.
set config [read_text [file join $root flow config.mk]]
if {![regexp -line {^LIBERTY = (\S+)$} $config -> liberty]} {
    fail "flow/config.mk sets no LIBERTY"
}
set liberty [string map [list {$(PDK_ROOT)} $env(PDK_ROOT)] $liberty]

# ROUTED TIMING
foreach corner {slow fast} {
    set key [string toupper $corner]_LIB_FILES
    if {![regexp -line "^export $key = \\\$\\(LIBERTY\\)/(\\S+)\$" $config -> name]} {
        fail "flow/config.mk sets no single $key"
    }
    set log [file join $work timing_$corner.log]
    set env(CTRL_CORNER) $corner
    set env(CTRL_LIBERTY) [file join $liberty $name]
    set env(CTRL_VIEWS) $views
    if {[catch {exec openroad -no_init -exit [file join $root flow timing.tcl] >& $log} message]} {
        fail "timing at $corner stopped, see $log: $message"
    }
    set text [read_text $log]
    foreach check {setup hold} {
        set figure ${check}_slack_${corner}_ns
        if {![regexp -line "^$figure = (-?\[0-9.\]+)\$" $text -> value]} {
            fail "no $figure in $log"
        }
        set figures($figure) $value
    }
}

# ROUTING VIOLATIONS
# The detailed router's last report lists each violation, and the router's log
# must agree with it. Antenna violations count too.
set report [read_text [file join $views 5_route_drc.rpt]]
set route_log [read_text [file join $views route.log]]
set listed [regexp -all -line {^\s*violation type:} $report]
set counts [regexp -all -inline -line {Number of violations = ([0-9]+)\.} $route_log]
if {[llength $counts] == 0} {
    fail "the detailed router's log gives no violation count"
}
if {[lindex $counts end] != $listed} {
    fail "the router's log ends with [lindex $counts end] violations and its report lists $listed"
}
set antennas [regexp -all -inline -line {ANT-0002\] Found ([0-9]+) net violations} $route_log]
if {[llength $antennas] == 0} {
    fail "the router's log gives no antenna check"
}
set figures(route_violations) [expr {$listed + [lindex $antennas end]}]

# DERATE
# Read back from the SDC that the flow wrote with its routed views.
set sdc [read_text [file join $views ctrl.sdc]]
foreach side {early late} {
    set found [regexp -all -inline -line "^set_timing_derate -$side (\[0-9.\]+)\$" $sdc]
    if {[llength $found] != 2} {
        fail "the routed SDC holds no single plain -$side derate"
    }
    set derate($side) [lindex $found 1]
}
set figures(derate_pct) [format %.4g [expr {100.0 * min(1.0 - $derate(early), $derate(late) - 1.0)}]]

foreach name [lsort [array names figures]] {
    puts "$name = $figures($name)"
}
