set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# The synthetic waveforms are written afresh before every run, and are not committed
exec tclsh [file join $cases make_cases.tcl]
set temporary /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set scratch [file join $temporary nesvolt_tests_[pid]]
file delete -force $scratch
file mkdir $scratch
unset -nocomplain env(SIGNOFF_DIR)

set passed 0
set failed 0
set copies 0

proc test {name body} {
    global passed failed
    if {[catch {uplevel #0 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "ok   $name"
    }
}

# TOOL RUNS

# Runs a tool and returns a dict of code, out and err; with a folder, it goes in SIGNOFF_DIR.
proc run_tool {tool arguments {signoff_dir ""}} {
    global root scratch env
    set error_file [file join $scratch stderr.txt]
    if {$signoff_dir ne ""} {
        set env(SIGNOFF_DIR) $signoff_dir
    }
    set code [catch {exec tclsh [file join $root tools $tool] {*}$arguments 2> $error_file} out options]
    unset -nocomplain env(SIGNOFF_DIR)
    if {$code} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "cannot run $tool: $out"
        }
        set code [lindex $error_code 2]
        regsub {\nchild process exited abnormally$} $out "" out
    }
    set channel [open $error_file r]
    set err [read $channel]
    close $channel
    return [dict create code $code out $out err $err]
}

# Figures of a successful run; every other line must not look like one.
proc figures {result} {
    if {[dict get $result code] != 0} {
        error "tool failed with code [dict get $result code]: [string trim [dict get $result err]]"
    }
    set values [dict create]
    foreach line [split [dict get $result out] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "figure $name is not a number: $line"
            }
            dict set values $name $value
        } elseif {[regexp {^\s*\w+\s*=} $line]} {
            error "note line looks like a figure: $line"
        }
    }
    return $values
}

proc expect_figure {values name expected tolerance} {
    if {![dict exists $values $name]} {
        error "no figure $name (got [dict keys $values])"
    }
    set value [dict get $values $name]
    if {abs($value - $expected) > $tolerance} {
        error "$name = $value, expected $expected +- $tolerance"
    }
}

proc expect_figures {values names} {
    if {[lsort [dict keys $values]] ne [lsort $names]} {
        error "figures [lsort [dict keys $values]], expected [lsort $names]"
    }
}

# A failure exits non-zero, says why on stderr and prints no figure.
proc expect_failure {result pattern} {
    if {[dict get $result code] == 0} {
        error "tool succeeded, a failure was expected: [dict get $result out]"
    }
    if {![regexp -nocase -- $pattern [dict get $result err]]} {
        error "stderr does not match '$pattern': [string trim [dict get $result err]]"
    }
    foreach line [split [dict get $result out] "\n"] {
        if {[regexp {^\w+ = } $line]} {
            error "failed run printed a figure: $line"
        }
    }
}

# SCRATCH FOLDERS

proc scratch_copy {case} {
    global cases scratch copies
    incr copies
    set folder [file join $scratch "${case}_$copies"]
    file copy [file join $cases $case] $folder
    return $folder
}

proc empty_folder {} {
    global scratch copies
    incr copies
    set folder [file join $scratch "empty_$copies"]
    file mkdir $folder
    return $folder
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Keeps the header and the rows up to a time in seconds.
proc truncate_wave {folder stop} {
    set path [file join $folder wave.txt]
    set lines [split [string trimright [read_text $path]] "\n"]
    set kept [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        if {[lindex $line 0] > $stop} {
            break
        }
        lappend kept $line
    }
    write_text $path "[join $kept \n]\n"
}

foreach file [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    source $file
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
