proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh benches/crossings/table.tcl TABLE RUN..."
    exit 2
}
set table_path [lindex $argv 0]

# RESULTS
# Each run stem BENCH.CORNER has a .txt with what signoff sim printed, a .status with its
# exit status and a folder with the run itself.
set results [dict create]
set benches {}
set corners [dict create]
set failures {}
set notes {}
foreach stem [lrange $argv 1 end] {
    lassign [split [file tail $stem] .] bench corner
    if {$bench ni $benches} {
        lappend benches $bench
    }
    if {![dict exists $corners $bench] || $corner ni [dict get $corners $bench]} {
        dict lappend corners $bench $corner
    }
    set status ""
    if {[file exists $stem.status]} {
        set status [string trim [read_file $stem.status]]
    }
    set output ""
    if {[file exists $stem.txt]} {
        set output [read_file $stem.txt]
    }

    # A run at a load prints its settings after the corner, and its folder is CORNER_NAME_VALUE
    set figures {}
    set message "no result line"
    set run_name $corner
    foreach line [split $output "\n"] {
        if {![regexp "^$bench ${corner}((?: \\w+=\\S+)*): (.*)\$" $line -> settings rest]} {
            continue
        }
        set run_name [join [concat $corner [string map {= _} $settings]] _]
        set message [string trim $rest]
        foreach item [split $rest ","] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]} {
                set figures {}
                break
            }
            dict set figures $name $value
        }
    }
    if {$status ne "0" || [dict size $figures] == 0} {
        dict set failures $bench $corner "exit status [expr {$status eq {} ? {missing} : $status}]: $message"
        continue
    }
    dict set results $bench $corner $figures

    set post [file join $stem spec $bench $run_name post.log]
    if {[file exists $post]} {
        foreach line [split [read_file $post] "\n"] {
            if {[string match "stress worst:*" $line] || [string match "stress analog worst:*" $line]} {
                lappend notes "$bench at $corner, $line"
            }
        }
    }
}

# TABLE
set channel [open $table_path w]
puts $channel "# Benches at the crossings\n"
puts $channel "Figures as printed by `signoff sim benches/crossings/crossings.toml BENCH --corner CORNER`,\
with `--at iload=1e-4` for the start-up bench.\n"
foreach bench $benches {
    set bench_corners [dict get $corners $bench]
    puts $channel "## $bench\n"
    puts $channel "| Figure | [join $bench_corners { | }] |"
    puts $channel "|---[string repeat {|---} [llength $bench_corners]]|"
    set names {}
    foreach corner $bench_corners {
        if {[dict exists $results $bench $corner]} {
            foreach name [dict keys [dict get $results $bench $corner]] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
        }
    }
    foreach name $names {
        set row [list $name]
        foreach corner $bench_corners {
            if {[dict exists $results $bench $corner $name]} {
                lappend row [dict get $results $bench $corner $name]
            } elseif {[dict exists $failures $bench $corner]} {
                lappend row "failed"
            } else {
                lappend row ""
            }
        }
        puts $channel "| [join $row { | }] |"
    }
    if {[llength $names] == 0} {
        puts $channel "| (no figures) | [join [lrepeat [llength $bench_corners] failed] { | }] |"
    }
    puts $channel ""
}

if {[llength $notes] > 0} {
    puts $channel "## Worst stress pairs\n"
    foreach note $notes {
        puts $channel "- $note"
    }
    puts $channel ""
}
if {[dict size $failures] > 0} {
    puts $channel "## Failed runs\n"
    dict for {bench entries} $failures {
        dict for {corner message} $entries {
            puts $channel "- $bench at $corner: $message"
        }
    }
    puts $channel ""
}
close $channel

puts "crossings table written to $table_path"
if {[dict size $failures] > 0} {
    puts stderr "crossings: [dict size $failures] bench(es) failed, see $table_path"
    exit 1
}
