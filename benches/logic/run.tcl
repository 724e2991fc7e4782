proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[lindex $args 0] failed, see $log: $message"
    }
}

set root [file normalize [file join [file dirname [info script]] .. ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work

# COMPILE
# ctrl.sv has no timescale of its own and takes the bench's, so it comes last.
set sources [list \
    [file join $root benches logic ctrl_tb.sv] \
    [file join $root model nesvolt_model.sv] \
    [file join $root rtl ctrl.sv]]
foreach source $sources {
    if {![file exists $source]} {
        fail "missing $source"
    }
}
set image [file join $work ctrl_tb.vvp]
file delete $image
run [file join $work compile.log] iverilog -g2012 -Wall -o $image {*}$sources

# SIMULATE
# The saturation case needs a load that the pump cannot carry, so it runs apart.
set runs {
    main       {}
    saturation {+saturation +iload=2e-3}
}
set names {failures checks unknown_outputs}
foreach name $names {
    set total($name) 0
}
foreach {label plusargs} $runs {
    set log [file join $work $label.log]
    run $log vvp -n $image {*}$plusargs
    set text [read [set channel [open $log]]]
    close $channel
    if {![string match "*\$finish called*" $text]} {
        fail "the $label run did not reach its end, see $log"
    }
    foreach line [split $text \n] {
        if {[string match "MISS *" $line] || [string match "UNKNOWN *" $line]} {
            puts "$label: $line"
        }
    }
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\[0-9\]+)\$" $text]
        if {[llength $values] != 2} {
            fail "the $label run printed $name [expr {[llength $values] / 2}] times, see $log"
        }
        incr total($name) [lindex $values 1]
    }
}

foreach name $names {
    puts "$name = $total($name)"
}
