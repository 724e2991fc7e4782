proc fail {message} {
    puts stderr "stress: $message"
    exit 1
}

# OPTIONS

set run_dir ""
set cell ""
if {[info exists env(SIGNOFF_DIR)]} {
    set run_dir $env(SIGNOFF_DIR)
}
set index 0
while {$index < [llength $argv]} {
    set option [lindex $argv $index]
    switch -- $option {
        -dir {
            incr index
            if {$index >= [llength $argv]} {
                fail "-dir needs a folder"
            }
            set run_dir [lindex $argv $index]
        }
        -cell {
            incr index
            if {$index >= [llength $argv] || [string match -* [lindex $argv $index]]} {
                fail "-cell needs a subcircuit name"
            }
            set cell [string tolower [lindex $argv $index]]
        }
        default {
            fail "unknown option $option"
        }
    }
    incr index
}
if {$run_dir eq ""} {
    fail "no run folder: set SIGNOFF_DIR or give -dir PATH"
}
if {![file isdirectory $run_dir]} {
    fail "run folder $run_dir does not exist"
}
set run_dir [file normalize $run_dir]

set low_voltage_devices {
    sky130_fd_pr__nfet_01v8 n
    sky130_fd_pr__nfet_01v8_lvt n
    sky130_fd_pr__pfet_01v8 p
    sky130_fd_pr__pfet_01v8_lvt p
    sky130_fd_pr__pfet_01v8_hvt p
    sky130_fd_pr__special_nfet_01v8 n
    sky130_fd_pr__special_pfet_01v8_hvt p
}

# Left out of the analog top's figure
set controller ctrl

# NETLIST READING

# Dot commands that carry no connectivity.
set ignored_commands {
    .param .option .options .temp .save .ic .nodeset .tran .op .dc .ac
    .noise .meas .measure .print .plot .probe .func .csparam .model .title
    .width .four .fourier .sens .tf .pz .disto .lib .endl .step
    .if .elseif .else .endif .data .enddata .spiceinit .osdi
}

# Element letters ngspice knows, apart from X and M.
set other_elements {r c l k v i e f g h b d q j z s w t o u y p a n}

proc in_run_dir {path} {
    global run_dir
    set path [file normalize $path]
    return [expr {[string first "$run_dir/" $path] == 0}]
}

# Netlists that signoff includes from the project (a cell's netlist key) are read too.
set project_root [file dirname [file dirname [file normalize [info script]]]]

proc in_project {path} {
    global project_root
    set path [file normalize $path]
    return [expr {[in_run_dir $path] || [string first "$project_root/" $path] == 0}]
}

# The file an .include names, a relative name counting from the run folder.
proc include_path {target} {
    global run_dir
    set target [string trim $target "\"'"]
    if {$target ne "" && [file pathtype $target] ne "absolute"} {
        set target [file join $run_dir $target]
    }
    return $target
}

# Returns logical lines as {file line text}, joined and stripped.
proc logical_lines {path skip_title} {
    if {![file readable $path]} {
        fail "cannot read netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    set in_control 0
    foreach raw [split $text "\n"] {
        incr number
        if {$skip_title && $number == 1} {
            continue
        }
        set line [string trimright $raw "\r"]
        set trimmed [string tolower [string trim $line]]
        if {$in_control} {
            if {[string match .endc* $trimmed]} {
                set in_control 0
            }
            continue
        }
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        regsub {;.*$} $line "" line
        regsub {(^|\s)\$.*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string match .control* [string tolower $line]]} {
            set in_control 1
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$path:$number: continuation line with nothing to continue"
            }
            set last [lindex $lines end]
            lset lines end 2 "[lindex $last 2] [string range $line 1 end]"
            continue
        }
        lappend lines [list $path $number $line]
    }
    return $lines
}

# Splits a line into words, with name=value pairs kept whole.
proc words {line} {
    regsub -all {\s*=\s*} $line "=" line
    return [regexp -all -inline {\S+} $line]
}

# Splits instance or subcircuit words into nodes and the rest.
proc split_nodes {items} {
    set nodes {}
    set rest {}
    set seen_parameter 0
    foreach item $items {
        if {$item eq "params:"} {
            set seen_parameter 1
            continue
        }
        if {[string first "=" $item] >= 0} {
            set seen_parameter 1
            lappend rest $item
        } elseif {$seen_parameter} {
            return [list $nodes $rest bad]
        } else {
            lappend nodes $item
        }
    }
    return [list $nodes $rest ok]
}

set subcircuits [dict create]
set top_elements {}
set global_nets {0 gnd}
set open_stack {}

proc add_element {element} {
    global open_stack subcircuits top_elements
    if {[llength $open_stack] == 0} {
        lappend top_elements $element
    } else {
        set name [lindex $open_stack end]
        set body [dict get $subcircuits $name body]
        lappend body $element
        dict set subcircuits $name body $body
    }
}

set repeat_count 0
set project_netlists {}

proc same_definition {first second} {
    if {[dict get $first ports] ne [dict get $second ports]} {
        return 0
    }
    set bodies {}
    foreach definition [list $first $second] {
        lappend bodies [lmap element [dict get $definition body] {lrange $element 0 3}]
    }
    return [expr {[lindex $bodies 0] eq [lindex $bodies 1]}]
}

proc read_netlist {path skip_title} {
    global subcircuits open_stack global_nets ignored_commands other_elements run_dir
    foreach entry [logical_lines $path $skip_title] {
        lassign $entry file number line
        set where "$file:$number"
        set items [words [string tolower $line]]
        set head [lindex $items 0]
        set letter [string index $head 0]

        if {$letter eq "."} {
            switch -- $head {
                .subckt {
                    lassign [split_nodes [lrange $items 2 end]] ports rest state
                    set name [lindex $items 1]
                    if {$name eq "" || $state ne "ok"} {
                        fail "$where: cannot parse subcircuit line: $line"
                    }
                    # A repeated definition (the kit cells come once per block) is read
                    # under a spare key and must match the first one.
                    set key $name
                    if {[dict exists $subcircuits $name]} {
                        set key "$name#[incr ::repeat_count]"
                    }
                    dict set subcircuits $key [dict create name $name ports $ports body {} where $where]
                    lappend open_stack $key
                }
                .ends {
                    if {[llength $open_stack] == 0} {
                        fail "$where: .ends without .subckt"
                    }
                    set key [lindex $open_stack end]
                    set open_stack [lrange $open_stack 0 end-1]
                    set name [dict get $subcircuits $key name]
                    if {$key ne $name} {
                        if {![same_definition [dict get $subcircuits $name] [dict get $subcircuits $key]]} {
                            fail "$where: subcircuit $name is defined twice with different contents (first at [dict get $subcircuits $name where])"
                        }
                        dict unset subcircuits $key
                    }
                }
                .include - .inc {
                    set target [include_path [lindex [words $line] 1]]
                    if {$target eq ""} {
                        fail "$where: .include without a file"
                    }
                    # Kit model files are included by absolute path and are never read.
                    if {[in_project $target]} {
                        if {![file exists $target]} {
                            fail "$where: included file $target does not exist"
                        }
                        if {![in_run_dir $target]} {
                            lappend ::project_netlists $target
                        }
                        read_netlist $target 0
                    }
                }
                .global {
                    foreach net [lrange $items 1 end] {
                        lappend global_nets $net
                    }
                }
                .end {
                    return
                }
                default {
                    if {$head ni $ignored_commands} {
                        fail "$where: unparsed netlist line: $line"
                    }
                }
            }
            continue
        }

        if {$letter eq "x"} {
            lassign [split_nodes [lrange $items 1 end]] nodes rest state
            if {$state ne "ok" || [llength $nodes] < 2} {
                fail "$where: cannot parse instance line: $line"
            }
            add_element [list x $head [lrange $nodes 0 end-1] [lindex $nodes end] $where]
        } elseif {$letter eq "m"} {
            lassign [split_nodes [lrange $items 1 end]] nodes rest state
            if {$state ne "ok" || [llength $nodes] < 5} {
                fail "$where: cannot parse transistor line: $line"
            }
            add_element [list m $head [lrange $nodes 0 3] [lindex $nodes 4] $where]
        } elseif {$letter ni $other_elements} {
            fail "$where: unparsed netlist line: $line"
        }
    }
}

set deck [file join $run_dir run.sp]
if {![file exists $deck]} {
    fail "missing $deck"
}
read_netlist $deck 1
if {[llength $open_stack] > 0} {
    fail "subcircuit [lindex $open_stack end] has no .ends"
}

# MACRO SUBCIRCUITS

# The macro is made of the subcircuits of the project's spice/ folder and those that signoff
# supplies for the listed cells in cells.spice. Kit cells belong to whoever instantiates them.
set macro_cells {}
set sources [glob -nocomplain -directory [file join $project_root spice] *.spice]
set cells_file [file join $run_dir cells.spice]
if {[file exists $cells_file]} {
    lappend sources $cells_file
    set channel [open $cells_file r]
    set text [read $channel]
    close $channel
    foreach {match target} [regexp -all -inline -line -nocase {^\s*\.inc(?:lude)?\s+(\S+)} $text] {
        set target [include_path $target]
        if {[in_project $target] && [file exists $target]} {
            lappend sources $target
        }
    }
}
foreach path $sources {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach {match name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        set name [string tolower $name]
        if {![string match sky130_* $name] && $name ni $macro_cells} {
            lappend macro_cells $name
        }
    }
}
if {$cell ne ""} {
    if {$cell ni $macro_cells} {
        fail "-cell $cell is not a subcircuit of the macro"
    }
    if {![dict exists $subcircuits $cell]} {
        fail "-cell $cell is defined nowhere in the run folder"
    }
}

# FLATTENING

# Each device is {path type drain gate source body group analog}, where group is scope (the
# macro, or the cell given), outside (the rest of the macro) or bench, and analog is 1 for a
# device of the macro outside the controller.
set devices {}

proc map_net {net prefix netmap} {
    global global_nets
    if {$net in {0 gnd}} {
        return 0
    }
    if {$net in $global_nets} {
        return $net
    }
    if {[dict exists $netmap $net]} {
        return [dict get $netmap $net]
    }
    if {$prefix eq ""} {
        return $net
    }
    return "$prefix.$net"
}

proc flatten {elements prefix netmap depth in_macro in_cell in_controller} {
    global subcircuits devices low_voltage_devices macro_cells cell controller
    if {$depth > 64} {
        fail "subcircuits nest deeper than 64 levels at $prefix"
    }
    if {!$in_macro} {
        set group bench
    } elseif {$cell eq "" || $in_cell} {
        set group scope
    } else {
        set group outside
    }
    set analog [expr {$in_macro && !$in_controller}]
    foreach element $elements {
        lassign $element kind name nodes master where
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        set nets {}
        foreach node $nodes {
            lappend nets [map_net $node $prefix $netmap]
        }

        if {[dict exists $low_voltage_devices $master]} {
            if {[llength $nets] != 4} {
                fail "$where: $path needs four terminals (d g s b), has [llength $nets]"
            }
            lappend devices [list $path [dict get $low_voltage_devices $master] {*}$nets $group $analog]
            continue
        }
        if {$kind eq "m" || [string match sky130_fd_pr__* $master]} {
            continue
        }
        if {![dict exists $subcircuits $master]} {
            fail "$where: subcircuit $master of $path is defined nowhere in the run folder"
        }
        set ports [dict get $subcircuits $master ports]
        if {[llength $ports] != [llength $nets]} {
            fail "$where: $path has [llength $nets] nodes, $master has [llength $ports] ports"
        }
        set inner [dict create]
        foreach port $ports net $nets {
            dict set inner $port $net
        }
        flatten [dict get $subcircuits $master body] $path $inner [expr {$depth + 1}] \
            [expr {$in_macro || $master in $macro_cells}] [expr {$in_cell || $master eq $cell}] \
            [expr {$in_controller || $master eq $controller}]
    }
}

flatten $top_elements "" [dict create] 0 0 0 0
set scope_name [expr {$cell eq "" ? "the macro" : "cell $cell"}]
set group_of [dict create]
set analog_devices [dict create]
set counts [dict create scope 0 outside 0 bench 0 analog 0]
foreach device $devices {
    set path [lindex $device 0]
    dict set group_of $path [lindex $device 6]
    dict incr counts [lindex $device 6]
    if {[lindex $device 7]} {
        dict set analog_devices $path 1
        dict incr counts analog
    }
}
if {[dict get $counts scope] == 0} {
    if {$cell ne ""} {
        fail "no 1.8 V device under an instance of $cell in $deck"
    }
    fail "no 1.8 V device of the macro in $deck"
}

# Without -cell the macro's figure comes with that of the analog top alone.
set with_analog [expr {$cell eq ""}]
if {$with_analog && [dict get $counts analog] == 0} {
    fail "no 1.8 V device of the macro outside $controller in $deck"
}

# RAW FILE HEADER

set raw_path [file join $run_dir stress.raw]
if {![file exists $raw_path]} {
    fail "missing $raw_path"
}

# A netlist that the run includes from the project, such as the routed controller, is read
# again here, so it must not have been rebuilt since the deck was written.
foreach path [lsort -unique $project_netlists] {
    if {[file mtime $path] > [file mtime $deck]} {
        fail "$path changed after the run's deck $deck was written"
    }
}

set channel [open $raw_path rb]
set header ""
set marker -1
while {![eof $channel]} {
    append header [read $channel 65536]
    if {[regexp -indices {\n(Binary|Values):\n} $header found]} {
        set marker [lindex $found 1]
        break
    }
}
close $channel
if {$marker < 0} {
    fail "$raw_path has no Binary or Values section"
}
set header [string range $header 0 $marker]
if {![regexp {\nNo\. Variables:\s*(\d+)} $header -> variable_count]
        || ![regexp {\nNo\. Points:\s*(\d+)} $header -> point_count]} {
    fail "$raw_path header lacks its variable or point count"
}
if {[regexp {\nFlags:\s*([^\n]*)} $header -> flags] && [string match *complex* $flags]} {
    fail "$raw_path holds complex data, not a transient"
}
if {![regexp {\nBinary:\n$} $header]} {
    fail "$raw_path is not binary: the deck must set filetype=binary"
}
if {$point_count < 2} {
    fail "$raw_path holds $point_count points, too short a record"
}
set expected_size [expr {($marker + 1) + 8 * $variable_count * $point_count}]
if {[file size $raw_path] < $expected_size} {
    fail "$raw_path is truncated ([file size $raw_path] bytes, $expected_size expected)"
}

set vectors [dict create]
set variables_start [string first "\nVariables:\n" $header]
if {$variables_start < 0} {
    fail "$raw_path has no Variables section"
}
set listed 0
foreach line [split [string range $header [expr {$variables_start + 12}] end] "\n"] {
    if {[regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $line -> number name type]} {
        dict set vectors [string tolower $name] $type
        incr listed
    }
}
if {$listed != $variable_count} {
    fail "$raw_path lists $listed variables, its header says $variable_count"
}

# Returns the quoted vector of a net, or 0 for ground.
proc vector_of {net} {
    global vectors
    if {$net eq "0"} {
        return 0
    }
    foreach name [list "v($net)" $net] {
        if {[dict exists $vectors $name]} {
            return "\"$name\""
        }
    }
    return ""
}

set missing {}
foreach device $devices {
    lassign $device path type drain gate source body
    foreach net [list $drain $gate $source $body] {
        if {[vector_of $net] eq ""} {
            lappend missing "$net ($path)"
        }
    }
}
if {[llength $missing] > 0} {
    fail "nodes of 1.8 V devices missing from $raw_path: [join [lsort -unique $missing] {, }]"
}

# PAIRS

# Each pair is {label kind plus minus}; abs takes the magnitude, forward the signed value.
set measures [dict create]
set device_pairs {}
foreach device $devices {
    lassign $device path type drain gate source body
    set pairs [list \
        [list gate-source abs $gate $source] \
        [list gate-drain abs $gate $drain] \
        [list gate-body abs $gate $body] \
        [list drain-source abs $drain $source]]
    if {$type eq "n"} {
        lappend pairs [list body-drain forward $body $drain] [list body-source forward $body $source]
    } else {
        lappend pairs [list body-drain forward $drain $body] [list body-source forward $source $body]
    }
    foreach pair $pairs {
        lassign $pair label kind plus minus
        if {$plus eq $minus} {
            continue
        }
        if {$kind eq "abs" && [string compare $plus $minus] > 0} {
            set key [list abs $minus $plus]
        } else {
            set key [list $kind $plus $minus]
        }
        if {![dict exists $measures $key]} {
            dict set measures $key "stress_[dict size $measures]"
        }
        lappend device_pairs [list $path $label [dict get $measures $key]]
    }
}

# NGSPICE MEASUREMENT

set script_path [file join $run_dir stress_meas.cir]
set log_path [file join $run_dir stress_meas.log]
set channel [open $script_path w]
puts $channel "* voltage stress measurement"
puts $channel ".control"
puts $channel "set num_threads=1"
puts $channel "load \"$raw_path\""
dict for {key name} $measures {
    lassign $key kind plus minus
    set expression "[vector_of $plus] - [vector_of $minus]"
    if {$kind eq "abs"} {
        set expression "abs($expression)"
    }
    puts $channel "let stress_difference = $expression"
    puts $channel "meas tran $name max stress_difference"
}
puts $channel "echo stress_measurement_complete"
puts $channel "quit 0"
puts $channel ".endc"
puts $channel ".end"
close $channel

file delete $log_path
set here [pwd]
cd $run_dir
set status [catch {exec ngspice -b -o $log_path $script_path 2>@1} output options]
cd $here
if {$status} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        fail "ngspice exited with status [lindex $code 2], see $log_path"
    }
    fail "cannot run ngspice: $output"
}
if {![file exists $log_path]} {
    fail "ngspice wrote no log $log_path"
}

set channel [open $log_path r]
set log [read $channel]
close $channel
set results [dict create]
set complete 0
foreach line [split $log "\n"] {
    if {[regexp {^(stress_\d+)\s*=\s*(\S+)\s+at=\s*(\S+)} $line -> name value time]} {
        if {[dict exists $results $name]} {
            fail "ngspice reported $name twice, see $log_path"
        }
        if {![string is double -strict $value] || ![string is double -strict $time]} {
            fail "ngspice result is not a number: $line"
        }
        dict set results $name [list $value $time]
    } elseif {[regexp -nocase {^\s*(error|warning from checkvalid)} $line]} {
        fail "ngspice failed on the stress script: [string trim $line] (see $log_path)"
    } elseif {[string trim $line] eq "stress_measurement_complete"} {
        set complete 1
    }
}
if {!$complete} {
    fail "ngspice stopped before the end of the stress script, see $log_path"
}
dict for {key name} $measures {
    if {![dict exists $results $name]} {
        fail "ngspice gave no result for [lindex $key 0] [lindex $key 1] [lindex $key 2], see $log_path"
    }
}

# WORST CASE

# A forward pair that never goes above zero is a junction that stays reverse biased.
set worst_of_device [dict create]
foreach entry $device_pairs {
    lassign $entry path label name
    lassign [dict get $results $name] value time
    if {[string match body-* $label] && $value <= 0} {
        continue
    }
    if {![dict exists $worst_of_device $path]
            || $value > [lindex [dict get $worst_of_device $path] 1]} {
        dict set worst_of_device $path [list $label $value $time]
    }
}

set ranking [dict create scope {} outside {} bench {} analog {}]
dict for {path worst} $worst_of_device {
    dict lappend ranking [dict get $group_of $path] [list $path {*}$worst]
    if {[dict exists $analog_devices $path]} {
        dict lappend ranking analog [list $path {*}$worst]
    }
}
dict for {group entries} $ranking {
    set entries [lsort -index 0 $entries]
    dict set ranking $group [lsort -real -decreasing -index 2 $entries]
}
if {[llength [dict get $ranking scope]] == 0} {
    fail "every terminal pair of every 1.8 V device of $scope_name is shorted"
}
if {$with_analog && [llength [dict get $ranking analog]] == 0} {
    fail "every terminal pair of every 1.8 V device of the macro outside $controller is shorted"
}

proc describe {entry} {
    lassign $entry path label value time
    return [format "%s %s %.4f V at %.5g us" $path $label $value [expr {$time * 1e6}]]
}

set scope_ranking [dict get $ranking scope]
puts [format "stress_v = %.5g" [lindex $scope_ranking 0 2]]
puts "stress worst: [describe [lindex $scope_ranking 0]]"
if {$with_analog} {
    set analog_worst [lindex [dict get $ranking analog] 0]
    puts [format "analog_stress_v = %.5g" [lindex $analog_worst 2]]
    puts "stress analog worst: [describe $analog_worst]"
}
set rank 1
foreach entry [lrange $scope_ranking 1 4] {
    incr rank
    puts "stress rank $rank: [describe $entry]"
}

# WORST OF EACH BLOCK
set blocks_seen {}
foreach entry $scope_ranking {
    set path [lindex $entry 0]
    set block [join [lrange [split $path .] 0 end-1] .]
    if {[llength [split $path .]] > 2} {
        set block [join [lrange [split $path .] 0 1] .]
    }
    if {$block in $blocks_seen} {
        continue
    }
    lappend blocks_seen $block
    puts "stress block $block: [describe $entry]"
}

# REST OF THE MACRO AND BENCH
if {$cell ne ""} {
    if {[llength [dict get $ranking outside]] > 0} {
        puts "stress outside $cell: [describe [lindex [dict get $ranking outside] 0]]"
    } else {
        puts "stress outside $cell: no 1.8 V device of the macro"
    }
}
set bench_ranking [dict get $ranking bench]
if {[llength $bench_ranking] > 0} {
    puts [format "bench_stress_v = %.5g" [lindex $bench_ranking 0 2]]
    puts "stress bench: [describe [lindex $bench_ranking 0]]"
} else {
    puts "stress bench: no 1.8 V device of the bench"
}
puts "stress measured [dict get $counts scope] 1.8 V devices of $scope_name,\
[dict get $counts outside] more of the macro and [dict get $counts bench] of the bench\
through [dict size $measures] node differences,\
[dict get $counts analog] of the macro's devices outside $controller"
