proc fail {message} {
    puts stderr "datasheet_tables: $message"
    exit 1
}

# OPTIONS

set usage "usage: tclsh tools/datasheet_tables.tcl \[-run FOLDER\] \[-config FILE\] \[-root FOLDER\] \[-out FILE\]"
set run build/signoff/nesvolt
set config signoff/nesvolt.toml
set root .
set out doc/datasheet_tables.rst

if {[llength $argv] % 2} {
    fail "options come in pairs; $usage"
}
foreach {option value} $argv {
    switch -- $option {
        -run {set run $value}
        -config {set config $value}
        -root {set root $value}
        -out {set out $value}
        default {fail "unknown option $option; $usage"}
    }
}

proc read_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# TOML SUBSET
# Enough of TOML for the sign-off configurations: tables, arrays of tables, strings,
# numbers, booleans, arrays and inline tables. Anything else is an error.

proc skip_space {text position} {
    while {$position < [string length $text] && [string is space [string index $text $position]]} {
        incr position
    }
    return $position
}

# Returns the value at position and the position after it.
proc parse_value {text position where} {
    set position [skip_space $text $position]
    set rest [string range $text $position end]
    set first [string index $text $position]
    if {$first eq "\""} {
        if {![regexp {^"((?:[^"\\]|\\.)*)"} $rest match body]} {
            fail "$where: unterminated string"
        }
        return [list [subst -nocommands -novariables $body] [expr {$position + [string length $match]}]]
    }
    if {$first eq "\["} {
        set items {}
        set position [skip_space $text [expr {$position + 1}]]
        while {[string index $text $position] ne "\]"} {
            lassign [parse_value $text $position $where] item position
            lappend items $item
            set position [skip_space $text $position]
            if {[string index $text $position] eq ","} {
                set position [skip_space $text [expr {$position + 1}]]
            } elseif {[string index $text $position] ne "\]"} {
                fail "$where: bad array"
            }
        }
        return [list $items [expr {$position + 1}]]
    }
    if {$first eq "\{"} {
        set table [dict create]
        set position [skip_space $text [expr {$position + 1}]]
        while {[string index $text $position] ne "\}"} {
            if {![regexp {^([A-Za-z0-9_-]+)\s*=} [string range $text $position end] match key]} {
                fail "$where: bad inline table"
            }
            lassign [parse_value $text [expr {$position + [string length $match]}] $where] item position
            dict set table $key $item
            set position [skip_space $text $position]
            if {[string index $text $position] eq ","} {
                set position [skip_space $text [expr {$position + 1}]]
            } elseif {[string index $text $position] ne "\}"} {
                fail "$where: bad inline table"
            }
        }
        return [list $table [expr {$position + 1}]]
    }
    if {[regexp {^(true|false)\y} $rest match]} {
        return [list $match [expr {$position + [string length $match]}]]
    }
    if {[regexp {^[-+]?[0-9][0-9_]*(\.[0-9]+)?([eE][-+]?[0-9]+)?} $rest match]
            && [string is double -strict [string map {_ ""} $match]]} {
        return [list [string map {_ ""} $match] [expr {$position + [string length $match]}]]
    }
    fail "$where: cannot read value '[string range $rest 0 30]'"
}

# Drops a comment outside strings.
proc strip_comment {line} {
    set quoted 0
    for {set index 0} {$index < [string length $line]} {incr index} {
        set character [string index $line $index]
        if {$quoted && $character eq "\\"} {
            incr index
        } elseif {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $character eq "#"} {
            return [string range $line 0 [expr {$index - 1}]]
        }
    }
    return $line
}

proc balanced {text} {
    set depth 0
    set quoted 0
    for {set index 0} {$index < [string length $text]} {incr index} {
        set character [string index $text $index]
        if {$quoted && $character eq "\\"} {
            incr index
        } elseif {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $character in {[ \{}} {
            incr depth
        } elseif {!$quoted && $character in {] \}}} {
            incr depth -1
        }
    }
    return [expr {$depth <= 0}]
}

# Returns a list of sections, each a pair of a header ("" for the top, "[[spec]]",
# "[library]") and a dict of its keys.
proc parse_toml {path} {
    set sections [list [list "" [dict create]]]
    set pending ""
    set start 0
    set number 0
    foreach line [split [read_file $path] "\n"] {
        incr number
        set line [strip_comment $line]
        if {$pending ne ""} {
            append pending " " $line
        } elseif {[string trim $line] eq ""} {
            continue
        } else {
            set pending $line
            set start $number
        }
        if {![balanced $pending]} {
            continue
        }
        set statement [string trim $pending]
        set pending ""
        set where "$path line $start"
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $statement -> name]} {
            lappend sections [list "\[\[$name\]\]" [dict create]]
        } elseif {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $statement -> name]} {
            lappend sections [list "\[$name\]" [dict create]]
        } elseif {[regexp {^([A-Za-z0-9_.-]+)\s*=} $statement match key]} {
            lassign [parse_value $statement [string length $match] $where] value end
            if {[string trim [string range $statement $end end]] ne ""} {
                fail "$where: text after the value"
            }
            lassign [lindex $sections end] header table
            if {[dict exists $table $key]} {
                fail "$where: $key given twice"
            }
            dict set table $key $value
            lset sections end [list $header $table]
        } else {
            fail "$where: cannot read '$statement'"
        }
    }
    if {$pending ne ""} {
        fail "$path line $start: unclosed value"
    }
    return $sections
}

# CONFIGURATION
# The configuration and its includes, in the order that signoff adds them up.

set specs {}
set corners {}
set benches [dict create]
set extracted {}

proc load_config {path} {
    global specs corners benches extracted root
    foreach section [parse_toml $path] {
        lassign $section header table
        switch -- $header {
            "" {
                if {[dict exists $table include]} {
                    foreach include [dict get $table include] {
                        load_config [file join $root $include]
                    }
                }
            }
            {[[spec]]} {
                foreach key {name figure} {
                    if {![dict exists $table $key]} {
                        fail "$path: a spec row without $key"
                    }
                }
                if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} [dict get $table figure] -> bench]} {
                    fail "$path: row [dict get $table name] has figure '[dict get $table figure]', not BENCH.NAME"
                }
                if {![dict exists $table min] && ![dict exists $table max]} {
                    fail "$path: row [dict get $table name] has no limit"
                }
                dict set table bench $bench
                lappend specs $table
            }
            {[[corner]]} {
                if {![dict exists $table name]} {
                    fail "$path: a corner without a name"
                }
                lappend corners $table
            }
            {[[bench]]} {
                if {![dict exists $table name]} {
                    fail "$path: a bench without a name"
                }
                dict set benches [dict get $table name] $table
            }
            {[[cell]]} {
                if {[dict exists $table layout] && [dict exists $table name]} {
                    lappend extracted [dict get $table name]
                }
            }
        }
    }
}

load_config [file join $root $config]
if {[llength $specs] == 0} {
    fail "$config holds no spec rows"
}
if {[llength $corners] == 0} {
    fail "$config holds no corners"
}
set corner_names {}
foreach corner $corners {
    lappend corner_names [dict get $corner name]
}
set spec_names {}
foreach spec $specs {
    set name [dict get $spec name]
    if {$name in $spec_names} {
        fail "row $name is defined twice"
    }
    lappend spec_names $name
}

# VALUES
# values.csv has one line for each figure judged: row, where (corner, parameters,
# sample), value, unit and netlist.

set values_path [file join $root $run spec values.csv]
set lines [split [string trim [read_file $values_path]] "\n"]
if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
    fail "$values_path: header is '[lindex $lines 0]', not row,where,value,unit,netlist"
}
if {[llength $lines] < 2} {
    fail "$values_path holds no values"
}
set units [dict create]
foreach spec $specs {
    dict set units [dict get $spec name] [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
}
set values [dict create]
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    set fields [split [string trimright $line "\r"] ,]
    if {[llength $fields] != 5} {
        fail "$values_path line $number: [llength $fields] fields, not 5"
    }
    lassign $fields row where value unit netlist
    if {$row ni $spec_names} {
        fail "$values_path line $number: row '$row' is not in $config"
    }
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
        fail "$values_path line $number: value '$value' is not a number"
    }
    if {$unit ne [dict get $units $row]} {
        fail "$values_path line $number: unit '$unit', but row $row is in '[dict get $units $row]'"
    }
    if {![regexp {^[a-z]+$} $netlist]} {
        fail "$values_path line $number: netlist '$netlist' is not a word"
    }
    set tokens [split $where " "]
    set corner [lindex $tokens 0]
    if {$corner ni $corner_names} {
        fail "$values_path line $number: corner '$corner' is not in $config"
    }
    set sample ""
    set parameters {}
    set rest [lrange $tokens 1 end]
    while {[llength $rest]} {
        set rest [lassign $rest token]
        if {$token eq "sample" && [string is integer -strict [lindex $rest 0]]} {
            set rest [lassign $rest sample]
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $token -> key setting]} {
            lappend parameters $key $setting
        } else {
            fail "$values_path line $number: cannot read '$where'"
        }
    }
    dict lappend values $row [dict create corner $corner sample $sample parameters $parameters value $value]
}

# STATUS
# The verdict of each row is signoff's own, read from its spec/table.md.

set table_path [file join $root $run spec table.md]
set table_lines [split [string trim [read_file $table_path]] "\n"]
set expected_header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
if {[string trim [lindex $table_lines 0]] ne $expected_header} {
    fail "$table_path: header is '[lindex $table_lines 0]'"
}
set statuses [dict create]
set number 2
foreach line [lrange $table_lines 2 end] {
    incr number
    set cells [split [string trim $line] "|"]
    if {[llength $cells] != 10} {
        fail "$table_path line $number: not a row of eight cells"
    }
    set label [string trim [lindex $cells 1]]
    set status [string trim [lindex $cells 8]]
    if {![regexp {^(met|missed|not measured)\y} $status -> verdict]} {
        fail "$table_path line $number: cannot read status '$status'"
    }
    dict set statuses $label $verdict
}

# TABLE LINES

proc number {value} {
    set text [format %#.4g $value]
    if {[string match *e* $text]} {
        set text [format %.3e $value]
    }
    return $text
}

# Orders parameter sets by their values, so that loads come in rising order.
proc compare_parameters {first second} {
    foreach {key value} $first {other_key other_value} $second {
        if {$value ne $other_value} {
            if {[string is double -strict $value] && [string is double -strict $other_value]} {
                return [expr {$value < $other_value ? -1 : 1}]
            }
            return [string compare $value $other_value]
        }
    }
    return 0
}

proc limit_text {spec} {
    if {[dict exists $spec min] && [dict exists $spec max]} {
        set text "[dict get $spec min] to [dict get $spec max]"
    } elseif {[dict exists $spec min]} {
        set text "\u2265 [dict get $spec min]"
    } else {
        set text "\u2264 [dict get $spec max]"
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

proc load_text {amperes} {
    if {$amperes == 0} {
        return "no load"
    }
    return "[format %g [expr {$amperes * 1e6}]] uA"
}

proc conditions {spec} {
    global corner_names commands
    set parts {}
    if {[dict exists $spec at]} {
        dict for {key setting} [dict get $spec at] {
            if {$key eq "iload"} {
                set loads {}
                foreach amperes [lsort -real $setting] {
                    lappend loads [load_text $amperes]
                }
                lappend parts [join $loads " and "]
            } else {
                lappend parts "$key = [join $setting { and }]"
            }
        }
    }
    set bench [dict get $spec bench]
    set cornered [expr {![dict exists $commands $bench] || [dict get $commands $bench corners]}]
    if {$cornered && [dict exists $spec corners] && [lsort [dict get $spec corners]] ne [lsort $corner_names]} {
        lappend parts "[join [dict get $spec corners] { and }] only"
    }
    if {[dict exists $spec samples]} {
        lappend parts "[dict get $spec samples] mismatch samples a corner"
    }
    return [join $parts ", "]
}

# Command benches, and whether a process corner bears on them
set commands {
    model {text "real-number model against transistors" corners 1}
    logic {text "controller RTL in Icarus" corners 0}
    flow {text "controller through the stock OpenROAD flow" corners 0}
}
set deck_notes {
    testmode "ctrl in d_cosim"
}

proc source_text {bench} {
    global benches extracted commands deck_notes
    if {![dict exists $benches $bench]} {
        return "$bench bench, not built yet"
    }
    set definition [dict get $benches $bench]
    if {[dict exists $definition deck]} {
        set text "$bench bench, transistors"
        if {[llength $extracted]} {
            append text ", [join $extracted { and }] extracted, other blocks schematic"
        } else {
            append text ", schematic"
        }
        if {[dict exists $deck_notes $bench]} {
            append text ", [dict get $deck_notes $bench]"
        }
        return $text
    }
    if {[dict exists $commands $bench]} {
        return "$bench bench, [dict get $commands $bench text]"
    }
    fail "bench $bench is a command with no source wording in the generator"
}

# A row with the same figure, load and limits as a wider row adds nothing.
proc covered {spec} {
    global specs corner_names
    foreach other $specs {
        if {$other eq $spec} {
            continue
        }
        set same 1
        foreach key {figure at min max stretch samples} {
            if {[dict exists $spec $key] != [dict exists $other $key]
                    || ([dict exists $spec $key] && [dict get $spec $key] ne [dict get $other $key])} {
                set same 0
            }
        }
        set mine [expr {[dict exists $spec corners] ? [dict get $spec corners] : $corner_names}]
        set theirs [expr {[dict exists $other corners] ? [dict get $other corners] : $corner_names}]
        if {$same && [llength $theirs] > [llength $mine]} {
            return 1
        }
    }
    return 0
}

set rows {}
foreach spec $specs {
    if {[covered $spec]} {
        continue
    }
    set name [dict get $spec name]
    set label [expr {[dict exists $spec about] ? [dict get $spec about] : $name}]
    if {![dict exists $statuses $label]} {
        fail "$table_path has no row '$label'"
    }
    set status [dict get $statuses $label]
    if {![dict exists $spec about]} {
        set label "``$name``"
    }
    set row_corners [expr {[dict exists $spec corners] ? [dict get $spec corners] : $corner_names}]
    set minimum ""
    set typical ""
    set maximum ""
    set missing {}
    if {[dict exists $values $name]} {
        set all {}
        set seen {}
        set groups {}
        foreach entry [dict get $values $name] {
            lappend all [dict get $entry value]
            lappend seen [dict get $entry corner]
            lappend groups [dict get $entry parameters]
        }
        foreach corner $row_corners {
            if {$corner ni $seen} {
                lappend missing $corner
            }
        }
        set low [tcl::mathfunc::min {*}$all]
        set high [tcl::mathfunc::max {*}$all]

        # Typ is the tt figure, the mean of its samples, one for each load in order
        set typicals {}
        foreach group [lsort -unique $groups] {
            set sum 0.0
            set count 0
            foreach entry [dict get $values $name] {
                if {[dict get $entry corner] eq "tt" && [dict get $entry parameters] eq $group} {
                    set sum [expr {$sum + [dict get $entry value]}]
                    incr count
                }
            }
            if {$count} {
                lappend typicals [list $group [number [expr {$sum / $count}]]]
            }
        }
        set typicals [lsort -command compare_parameters -index 0 $typicals]
        set typical [join [lmap item $typicals {lindex $item 1}] " / "]
        if {[llength [lsort -unique $seen]] > 1} {
            set minimum [number $low]
            set maximum [number $high]
        } elseif {[lindex $seen 0] ne "tt"} {
            # One corner other than tt: the figure stands on the side its limit bounds
            if {[dict exists $spec max]} {
                set maximum [number $high]
            } else {
                set minimum [number $low]
            }
        }
        if {$status eq "not measured"} {
            fail "row $name has values but $table_path calls it not measured"
        }
    } elseif {$status ne "not measured"} {
        fail "row $name has no values but $table_path calls it $status"
    }
    set source [source_text [dict get $spec bench]]
    if {[llength $missing] && [dict exists $values $name]} {
        append source ", no value at [join $missing { and }]"
    }
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    lappend rows [list $label [conditions $spec] $minimum $typical $maximum [limit_text $spec] $unit $status $source]
}

# OUTPUT

set text ".. Generated by tools/datasheet_tables.tcl from $run/spec/values.csv and\n"
append text "   $run/spec/table.md, with the rows of $config. Do not edit.\n\n"
append text ".. list-table::\n"
append text "   :header-rows: 1\n"
append text "   :widths: 24 14 7 7 7 11 5 8 17\n\n"
set header {Parameter Conditions Min Typ Max Limit Unit Status Source}
foreach line [concat [list $header] $rows] {
    set first 1
    foreach cell $line {
        if {$cell eq ""} {
            set cell "\u2013"
        } elseif {[regexp {^[[:punct:]]+$} $cell]} {
            # A lone % would read as a section underline
            set cell "\\$cell"
        }
        append text [expr {$first ? "   * - " : "     - "}] $cell "\n"
        set first 0
    }
}
append text "\n"

set temporary "$out.tmp"
set channel [open $temporary w]
fconfigure $channel -encoding utf-8
puts -nonewline $channel $text
close $channel
file rename -force $temporary $out
puts "datasheet_tables: [llength $rows] rows into $out"
