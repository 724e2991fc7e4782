# KNOWN ANSWERS

# The start-up case has its enable at 50.5 ns, a 1.8 V to 3.65 V ramp from
# 60.5 ns to 1060.5 ns, and a window of three 160 ns skip periods from
# 1180.5 ns whose VBIAS integral is 1734.6 V ns. The band edge 3.541475 V is
# reached by the 20 ns average at 1011.838 ns. The supply delivers 220.8 pC at
# 1.8 V, the load takes 100 uA, and VBIAS goes from 3.55 V to 3.58 V on 101 pF.
set startup_energy_out [expr {100e-6 * 1734.6e-9}]
set startup_stored [expr {0.5 * 101e-12 * (3.58 * 3.58 - 3.55 * 3.55)}]
set startup_energy_in [expr {1.8 * 220.8e-12}]

test "startup figures of the start-up case" {
    set values [figures [run_tool measure.tcl [list startup -cload 101e-12 -dir [file join $cases startup]]]]
    expect_figures $values {startup_us vbias_mean_v ripple_mv efficiency_pct idd_ua pumped_pct}
    expect_figure $values startup_us [expr {(1011.8378378 - 50.5) / 1000}] 1e-5
    expect_figure $values vbias_mean_v [expr {1734.6 / 480}] 1e-5
    expect_figure $values ripple_mv 120 1e-3
    expect_figure $values efficiency_pct [expr {100 * ($startup_energy_out + $startup_stored) / $startup_energy_in}] 1e-3
    expect_figure $values idd_ua 460 1e-3
}

# Its window runs from cycle 59 to cycle 83 and pumps cycles 59, 60, 67, 68, 75
# and 76, and the regulation case's from cycle 8 to 24 pumps 8 to 10 and 16 to 18.
test "pumped share of the start-up and regulation cases" {
    set values [figures [run_tool measure.tcl [list startup -cload 101e-12 -dir [file join $cases startup]]]]
    expect_figure $values pumped_pct 25 1e-6
    set values [figures [run_tool measure.tcl [list regulation -dir [file join $cases regulation]]]]
    expect_figure $values pumped_pct 37.5 1e-6
}

test "startup reads its run folder from SIGNOFF_DIR" {
    set values [figures [run_tool measure.tcl {startup -cload 101p} [file join $cases startup]]]
    expect_figure $values vbias_mean_v [expr {1734.6 / 480}] 1e-5
    expect_figure $values idd_ua 460 1e-3
}

test "stored energy follows the capacitance given" {
    set values [figures [run_tool measure.tcl [list startup -cload 202e-12 -dir [file join $cases startup]]]]
    expect_figure $values efficiency_pct [expr {100 * ($startup_energy_out + 2 * $startup_stored) / $startup_energy_in}] 1e-3
}

test "regulation figures of the start-up case" {
    set values [figures [run_tool measure.tcl [list regulation -dir [file join $cases startup]]]]
    expect_figures $values {vbias_mean_v ripple_mv pumped_pct}
    expect_figure $values vbias_mean_v [expr {1734.6 / 480}] 1e-5
    expect_figure $values ripple_mv 120 1e-3
}

# The regulation case has no enable edge, and its window from 160.5 ns to
# 480.5 ns has a VBIAS integral of 1165.5 V ns, its 3.70 V peak ahead of its
# 3.57 V trough.
test "regulation figures of the regulation case" {
    set values [figures [run_tool measure.tcl [list regulation -dir [file join $cases regulation]]]]
    expect_figure $values vbias_mean_v [expr {1165.5 / 320}] 1e-5
    expect_figure $values ripple_mv 130 1e-3
}

# The off case settles to 0.3 uA with a 2 fC spike in every 20 ns cycle.
test "off current of the off case" {
    set values [figures [run_tool measure.tcl [list off -dir [file join $cases off]]]]
    expect_figures $values {idd_off_ua}
    expect_figure $values idd_off_ua 0.4 1e-4
}

# WINDOWS THAT MUST FAIL

test "startup fails on a window of one pulse" {
    expect_failure [run_tool measure.tcl [list startup -cload 101e-12 -dir [file join $cases single_pulse]]] \
        {1 regulated pulse, fewer than two}
}

test "regulation fails on a window of one pulse" {
    expect_failure [run_tool measure.tcl [list regulation -dir [file join $cases single_pulse]]] \
        {fewer than two}
}

test "startup fails with a single burst start after the first skip" {
    set folder [scratch_copy startup]
    truncate_wave $folder 1.3e-6
    expect_failure [run_tool measure.tcl [list startup -cload 101e-12 -dir $folder]] {empty window}
}

test "startup fails when the pump never skips" {
    set folder [scratch_copy startup]
    truncate_wave $folder 1.0e-6
    expect_failure [run_tool measure.tcl [list startup -cload 101e-12 -dir $folder]] {no skipped cycle}
}

test "startup fails when VBIAS has not settled at the end" {
    expect_failure [run_tool measure.tcl [list startup -cload 101e-12 -dir [file join $cases startup_sag]]] \
        {not settled}
}

test "startup fails without an enable edge" {
    expect_failure [run_tool measure.tcl [list startup -cload 101e-12 -dir [file join $cases regulation]]] \
        {no rising edge}
}

test "off fails on a window less than 1 us after disable" {
    set folder [scratch_copy off]
    truncate_wave $folder 1.5055e-6
    expect_failure [run_tool measure.tcl [list off -dir $folder]] {less than 1 us}
}

test "off fails without a disable edge" {
    expect_failure [run_tool measure.tcl [list off -dir [file join $cases regulation]]] {no falling edge}
}

# BAD INPUT

test "startup needs -cload" {
    expect_failure [run_tool measure.tcl [list startup -dir [file join $cases startup]]] {needs -cload}
}

test "unknown mode fails" {
    expect_failure [run_tool measure.tcl [list settle -dir [file join $cases startup]]] {unknown mode}
}

test "missing run folder fails" {
    expect_failure [run_tool measure.tcl {regulation}] {no run folder}
}

test "missing wave file fails" {
    expect_failure [run_tool measure.tcl [list regulation -dir [empty_folder]]] {cannot read .*wave.txt}
}

test "missing column fails and is named" {
    set folder [scratch_copy startup]
    set path [file join $folder wave.txt]
    write_text $path [string map {"v(plate) " "v(drive) "} [read_text $path]]
    expect_failure [run_tool measure.tcl [list regulation -dir $folder]] {no column v\(plate\)}
}

test "plate column may carry the bare name of a let vector" {
    set folder [scratch_copy startup]
    set path [file join $folder wave.txt]
    write_text $path [string map {"v(plate) " "plate    "} [read_text $path]]
    set values [figures [run_tool measure.tcl [list startup -cload 101e-12 -dir $folder]]]
    expect_figure $values idd_ua 460 1e-3
    expect_figure $values ripple_mv 120 1e-3
}

test "non-numeric value fails with its line" {
    set folder [scratch_copy regulation]
    set path [file join $folder wave.txt]
    set lines [split [read_text $path] "\n"]
    lset lines 40 [string map {e+00 e+0q} [lindex $lines 40]]
    write_text $path [join $lines "\n"]
    expect_failure [run_tool measure.tcl [list regulation -dir $folder]] {wave.txt:41: .* is not a number}
}

test "short row fails" {
    set folder [scratch_copy off]
    set path [file join $folder wave.txt]
    set lines [split [read_text $path] "\n"]
    lset lines 100 [lrange [lindex $lines 100] 0 end-1]
    write_text $path [join $lines "\n"]
    expect_failure [run_tool measure.tcl [list off -dir $folder]] {wave.txt:101: 7 values}
}

test "record of two rows fails" {
    set folder [scratch_copy startup]
    truncate_wave $folder 0.5e-9
    expect_failure [run_tool measure.tcl [list startup -cload 101e-12 -dir $folder]] {too short a record}
}

test "paired time columns fail" {
    set folder [scratch_copy regulation]
    set path [file join $folder wave.txt]
    write_text $path [string map {"v(clk) " "time "} [read_text $path]]
    expect_failure [run_tool measure.tcl [list regulation -dir $folder]] {wr_singlescale}
}

# RESTART

# Drives v(en) to a level from one time to another, in seconds.
proc drive_enable {folder start stop level} {
    set path [file join $folder wave.txt]
    set lines [split [string trimright [read_text $path]] "\n"]
    set header [lindex $lines 0]
    set column [lsearch -exact $header v(en)]
    set kept [list $header]
    foreach line [lrange $lines 1 end] {
        set time [lindex $line 0]
        if {$time >= $start && $time < $stop} {
            set line [lreplace $line $column $column $level]
        }
        lappend kept [join $line " "]
    }
    write_text $path "[join $kept \n]\n"
}

test "restart time runs from the re-enable edge" {
    set folder [scratch_copy startup]
    drive_enable $folder 0 20e-9 1.8
    set values [figures [run_tool measure.tcl [list restart -dir $folder]]]
    expect_figures $values {restart_us vbias_mean_v}
    expect_figure $values restart_us [expr {(1011.8378378 - 50.5) / 1000}] 1e-5
    expect_figure $values vbias_mean_v [expr {1734.6 / 480}] 1e-5
}

# An enable pulse from 5 ns to 20 ns comes first, so the first rise is 45.5 ns
# ahead of the re-enable at 50.5 ns.
test "restart time runs from the last enable edge, not the first" {
    set folder [scratch_copy startup]
    drive_enable $folder 5e-9 20e-9 1.8
    set values [figures [run_tool measure.tcl [list restart -dir $folder]]]
    expect_figure $values restart_us [expr {(1011.8378378 - 50.5) / 1000}] 1e-5
    expect_figure $values vbias_mean_v [expr {1734.6 / 480}] 1e-5
}

test "restart fails on a disable with no re-enable after it" {
    set folder [scratch_copy startup]
    drive_enable $folder 1.5e-6 1 0
    expect_failure [run_tool measure.tcl [list restart -dir $folder]] {no disable followed by a re-enable}
}

test "restart fails without a disable before the enable edge" {
    expect_failure [run_tool measure.tcl [list restart -dir [file join $cases startup]]] {no disable followed by a re-enable}
}
