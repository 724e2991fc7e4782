# SPICE SOURCES

# Returns {file line instance cell} for every instance of a kit standard cell in a folder's
# *.spice files, after comments are dropped and continuation lines joined.
proc kit_cell_instances {folder} {
    set found {}
    foreach path [lsort [glob -nocomplain -directory $folder *.spice]] {
        set lines {}
        set number 0
        foreach raw [split [read_text $path] "\n"] {
            incr number
            set line [string trim $raw]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            regsub {(;|\s\$).*$} $line "" line
            if {[string index $line 0] eq "+" && [llength $lines] > 0} {
                lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
                continue
            }
            lappend lines [list $number $line]
        }
        foreach entry $lines {
            lassign $entry number line
            set words [regexp -all -inline {\S+} $line]
            if {![string match -nocase x* [lindex $words 0]]} {
                continue
            }
            set nodes [lsearch -all -inline -not $words *=*]
            set cell [lindex $nodes end]
            if {[string match -nocase sky130_fd_sc_* $cell]} {
                lappend found [list [file tail $path] $number [lindex $words 0] $cell]
            }
        }
    }
    return $found
}

test "kit cell check finds the planted inverter" {
    set found [kit_cell_instances [file join $cases kit_cell]]
    if {$found ne {{planted.spice 6 Xkit sky130_fd_sc_hd__inv_1}}} {
        error "found {$found}, expected the inverter Xkit at line 6 of planted.spice alone"
    }
}

test "spice/ instantiates no kit standard cell" {
    set found [kit_cell_instances [file join $root spice]]
    if {[llength [glob -nocomplain -directory [file join $root spice] *.spice]] == 0} {
        error "no *.spice file in spice/"
    }
    if {[llength $found] > 0} {
        error "kit standard cells in spice/: [join $found {; }]"
    }
}
