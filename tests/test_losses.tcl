# KNOWN ANSWER

# The losses case (tests/cases/make_cases.tcl) has a 480 ns window with six pumped
# cycles, so 1 pC a pumped cycle is 12.5 uA. Its figures follow from the charges given there.
set losses_figures {
    idd_ua 500.25 ideal_ua 318 excess_ua 182.25
    clkgen_ua 338.75 plate_pmos_ua 270 plate_ideal_ua 212
    overlap_stage1_drive1_ua 5 overlap_stage1_drive2_ua 8.333333
    overlap_stage2_drive1_ua 14.296875 overlap_stage2_drive2_ua 12
    overlap_ua 39.630208 plate_parasitic_ua 18.369792
    pullup_ua 18.75 clkgen_rest_ua 50
    pump_core_ua 111 divider_ua 1.5 comparator_ua 13.7 testload_ua 0.8 ctrl_ua 34.5
    load_ua 100 divider_vbias_ua 6
    pumped_per_us 12.5 output_charge_pc 8.48 ideal_charge_pc 25.44 supply_charge_pc 40.02
}

proc expect_losses {values expected} {
    foreach {name value} $expected {
        expect_figure $values $name $value [expr {1e-5 * abs($value) + 1e-6}]
    }
}

# Rewrites the losses case's wave file through a command applied to the header and to
# each row, given as lists of words.
proc edit_wave {folder script} {
    set path [file join $folder wave.txt]
    set lines [split [string trimright [read_text $path]] "\n"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set edited {}
    foreach line [lrange $lines 1 end] {
        lappend edited [join [apply [list {header row} $script] $header [regexp -all -inline {\S+} $line]] " "]
    }
    write_text $path "[join $header " "]\n[join $edited \n]\n"
}

proc scale_column {folder name factor} {
    edit_wave $folder [format {
        set column [lsearch -exact $header %s]
        lset row $column [expr {[lindex $row $column] * %s}]
        return $row
    } $name $factor]
}

proc rename_columns {folder from to} {
    set path [file join $folder wave.txt]
    set lines [split [read_text $path] "\n"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set first [lsearch -exact $header $from]
    set second [lsearch -exact $header $to]
    lset header $first $to
    if {$second >= 0} {
        lset header $second $from
    }
    lset lines 0 [join $header " "]
    write_text $path [join $lines "\n"]
}

test "losses figures of the losses case" {
    set values [figures [run_tool losses.tcl [list measure -dir [file join $cases losses]]]]
    expect_figures $values [dict keys $losses_figures]
    expect_losses $values $losses_figures
}

test "losses reads its run folder from SIGNOFF_DIR and prints the table" {
    set result [run_tool losses.tcl measure [file join $cases losses]]
    expect_losses [figures $result] {idd_ua 500.25 overlap_ua 39.630208}
    foreach pattern {{Total VDD current +500.[23] +100.0 %} {Rest of clkgen +50.0 +10.0 %} {add up to 500.25 uA}} {
        if {![regexp -line $pattern [dict get $result out]]} {
            error "table has no line matching '$pattern'"
        }
    }
}

# The overlap takes the smaller current whichever device carries it.
test "overlap of a driver does not depend on which device is the PMOS" {
    set folder [scratch_copy losses]
    rename_columns $folder pmos_21 nmos_21
    set values [figures [run_tool losses.tcl [list measure -dir $folder]]]
    expect_losses $values {overlap_stage2_drive1_ua 14.296875 overlap_ua 39.630208 plate_pmos_ua 189.375}
}

test "swapped drivers move their overlaps" {
    set folder [scratch_copy losses]
    rename_columns $folder pmos_11 pmos_22
    rename_columns $folder nmos_11 nmos_22
    set values [figures [run_tool losses.tcl [list measure -dir $folder]]]
    expect_losses $values {overlap_stage1_drive1_ua 12 overlap_stage2_drive2_ua 5 plate_pmos_ua 270}
}

# A 10 uA rise of the comparator is also a 10 uA rise of the total, so the table closes.
test "a block that draws more raises the total with it" {
    set folder [scratch_copy losses]
    edit_wave $folder {
        set comparator [lsearch -exact $header comparator]
        set supply [lsearch -exact $header i(vsup)]
        lset row $comparator [expr {[lindex $row $comparator] + 10e-6}]
        lset row $supply [expr {[lindex $row $supply] - 10e-6}]
        return $row
    }
    set values [figures [run_tool losses.tcl [list measure -dir $folder]]]
    expect_losses $values {comparator_ua 23.7 idd_ua 510.25 excess_ua 192.25 clkgen_rest_ua 50}
}

# CLOSURE AND SIGNS

test "losses fails when the blocks do not add up to the total" {
    set folder [scratch_copy losses]
    scale_column $folder comparator 1.1
    expect_failure [run_tool losses.tcl [list measure -dir $folder]] {does not close}
}

test "losses fails on a reversed ammeter" {
    set folder [scratch_copy losses]
    scale_column $folder ctrl -1
    expect_failure [run_tool losses.tcl [list measure -dir $folder]] {does not close}
}

test "losses fails when the final PMOS draw more than clkgen" {
    set folder [scratch_copy losses]
    foreach driver {11 12 21 22} {
        scale_column $folder pmos_$driver 2
    }
    expect_failure [run_tool losses.tcl [list measure -dir $folder]] {draw more than clkgen}
}

test "losses fails on PMOS currents of the wrong sign" {
    set folder [scratch_copy losses]
    foreach driver {11 12 21 22} {
        scale_column $folder pullup_$driver -1
    }
    expect_failure [run_tool losses.tcl [list measure -dir $folder]] {pullup_ua is .* not positive}
}

# BAD INPUT

test "losses fails on a missing device column" {
    set folder [scratch_copy losses]
    set path [file join $folder wave.txt]
    write_text $path [string map {"pullup_22 " "pullup_23 "} [read_text $path]]
    expect_failure [run_tool losses.tcl [list measure -dir $folder]] {no column pullup_22}
}

test "losses fails on a garbled value" {
    set folder [scratch_copy losses]
    set path [file join $folder wave.txt]
    set lines [split [read_text $path] "\n"]
    lset lines 2000 [string map {e- x-} [lindex $lines 2000]]
    write_text $path [join $lines "\n"]
    expect_failure [run_tool losses.tcl [list measure -dir $folder]] {wave.txt:2001: .* is not a number}
}

test "losses fails on the start-up case, which has no block currents" {
    expect_failure [run_tool losses.tcl [list measure -dir [file join $cases startup]]] {no column clkgen}
}

test "losses fails without a wave file" {
    expect_failure [run_tool losses.tcl [list measure -dir [empty_folder]]] {cannot read .*wave.txt}
}

test "losses fails without a regulated window" {
    set folder [scratch_copy losses]
    truncate_wave $folder 1.0e-6
    expect_failure [run_tool losses.tcl [list measure -dir $folder]] {no skipped cycle}
}

test "losses fails without a mode or a run folder" {
    expect_failure [run_tool losses.tcl {}] {unknown mode}
    expect_failure [run_tool losses.tcl measure] {no run folder}
    expect_failure [run_tool losses.tcl {measure -dir}] {unknown arguments}
}

# DOCUMENT

proc losses_log {figures} {
    set folder [empty_folder]
    set path [file join $folder post.log]
    set text "window from 1.1805 us to 1.6605 us holds 6 regulated pulses and 18 skipped cycles\n"
    foreach {name value} $figures {
        append text "$name = $value\n"
    }
    write_text $path $text
    return $path
}

test "document writes one column for each corner in the order given" {
    set slow $losses_figures
    dict set slow idd_ua 562.3
    dict set slow overlap_stage2_drive1_ua 21.26
    set out [file join [empty_folder] breakdown.rst]
    set result [run_tool losses.tcl [list document -out $out -run "commit 0123abc" \
        tt=[losses_log $losses_figures] slow=[losses_log $slow]]]
    if {[dict get $result code] != 0} {
        error "document failed: [dict get $result err]"
    }
    set text [read_text $out]
    foreach pattern {
        {generated by ``make power-breakdown``}
        {commit 0123abc}
        {\* - Line \(uA unless stated\)\n     - tt\n     - slow\n}
        {\* - Total VDD current\n     - 500.2\n     - 562.3\n}
        {\* - Overlap in stage 2, driver 1\n     - 14.3\n     - 21.3\n}
        {\* - Output charge a pumped cycle \(pC\)\n     - 8.48\n     - 8.48\n}
    } {
        if {![regexp -nocase $pattern $text]} {
            error "no match for '$pattern' in:\n$text"
        }
    }
}

test "document fails on a corner without a figure" {
    set short [dict remove $losses_figures overlap_ua]
    set out [file join [empty_folder] breakdown.rst]
    expect_failure [run_tool losses.tcl [list document -out $out -run "commit 0123abc" \
        tt=[losses_log $losses_figures] fast=[losses_log $short]]] {has no figure overlap_ua}
    if {[file exists $out]} {
        error "a failed document wrote $out"
    }
}

test "document fails on a missing log or a garbled figure" {
    set out [file join [empty_folder] breakdown.rst]
    expect_failure [run_tool losses.tcl [list document -out $out -run "commit 0123abc" tt=/nonexistent/post.log]] \
        {cannot read /nonexistent/post.log}
    set garbled $losses_figures
    dict set garbled idd_ua 5o0.2
    expect_failure [run_tool losses.tcl [list document -out $out -run "commit 0123abc" tt=[losses_log $garbled]]] \
        {idd_ua is not a number}
    expect_failure [run_tool losses.tcl [list document -out $out tt=[losses_log $losses_figures]]] {needs -out, -run}
}

# BENCH

# Instance lines of a subcircuit, with continuation lines joined and comments dropped.
proc subcircuit_instances {path name} {
    set inside 0
    set instances {}
    foreach line [split [read_text $path] "\n"] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            return $instances
        } elseif {$inside && [string match +* $line] && [llength $instances] > 0} {
            lset instances end "[lindex $instances end] [string range $line 1 end]"
        } elseif {$inside && [string match -nocase x* $line]} {
            lappend instances [regexp -all -inline {\S+} $line]
        }
    }
    error "no subcircuit $name in $path"
}

# The metered top must stay the analog top with its supply and VBIAS pins moved onto
# the ammeters' nets.
test "the metered top of the losses bench instantiates the blocks of nesvolt" {
    set product [subcircuit_instances [file join $root spice nesvolt.spice] nesvolt]
    set metered [subcircuit_instances [file join $root benches losses.sp] nesvolt_metered]
    set metered [lmap instance $metered {
        lmap word $instance {regsub {^(VDD|VBIAS)_\w+$} $word {\1}}
    }]
    if {[lsort $metered] ne [lsort $product] || [llength $product] < 6} {
        error "nesvolt_metered {[join $metered {; }]} differs from nesvolt {[join $product {; }]}"
    }
}
