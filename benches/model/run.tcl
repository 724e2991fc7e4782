set root [pwd]
source [file join $root benches model extract.tcl]

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

proc note {message} {
    puts "note: $message"
}

# SETTINGS

set step 0.25n
foreach {option value} $argv {
    switch -- $option {
        -step { set step $value }
        default { fail "unknown option $option; usage: tclsh benches/model/run.tcl \[-step LIMIT\]" }
    }
}
if {![regexp {^[0-9.]+[pn]?$} $step]} {
    fail "bad step limit '$step'"
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VREF PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set run_dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vref $env(SIGNOFF_VREF)
set iload 1e-4
if {[info exists env(SIGNOFF_ILOAD)] && $env(SIGNOFF_ILOAD) ne ""} {
    set iload $env(SIGNOFF_ILOAD)
}
set sel ""
if {[info exists env(SIGNOFF_SEL)]} {
    set sel $env(SIGNOFF_SEL)
}
if {[catch {level_code $sel} level]} {
    fail $level
}
foreach {name value} [list vdd $vdd vref $vref iload $iload] {
    if {![string is double -strict $value]} {
        fail "$name '$value' is not a number"
    }
}
set kit_cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $kit_cells] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# DECKS AND RUNS

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The title line stays first, then the corner, the blocks and the kit's cells.
proc write_deck {name lines {extra {}}} {
    global env run_dir kit_cells
    set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $kit_cells {*}$extra]
    set text "[lindex $lines 0]\n"
    foreach path $includes {
        append text ".include $path\n"
    }
    append text [join [lrange $lines 1 end] "\n"] "\n"
    set deck [file join $run_dir $name.sp]
    write_text $deck $text
    return $deck
}

# ngspice can exit cleanly after an error, so its log is read as well.
proc simulate {deck output} {
    global run_dir
    set log [file rootname $deck].log
    set start [clock milliseconds]
    set code [catch {exec ngspice -b $deck > $log 2>@1} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set text [read_text $log]
    if {$code} {
        fail "ngspice failed on [file tail $deck] ($message), see $log"
    }
    foreach line [split $text "\n"] {
        if {[regexp {^\s*Error} $line] || [regexp -nocase {simulation\(s\) aborted} $line]} {
            fail "ngspice reported '[string trim $line]' on [file tail $deck], see $log"
        }
    }
    if {![file exists [file join $run_dir $output]]} {
        fail "[file tail $deck] wrote no $output, see $log"
    }
    note [format "%s ran in %.1f s" [file tail $deck] $seconds]
}

proc run_model {arguments} {
    set code [catch {exec vvp -n {*}$arguments 2>@1} output]
    if {$code} {
        fail "vvp failed: $output"
    }
    return $output
}

# Figures of a tool's output as a dict; its other lines must not look like figures.
proc tool_figures {output tool} {
    set values [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "$tool printed '$line'"
            }
            dict set values $name $value
        } elseif {[string trim $line] ne "" && ![string match {*\$finish called*} $line]} {
            set line [string trim $line]
            note [expr {[string match "$tool:*" $line] ? $line : "$tool: $line"}]
        }
    }
    return $values
}

proc figure {values name tool} {
    if {![dict exists $values $name]} {
        fail "$tool printed no $name"
    }
    return [dict get $values $name]
}

cd $run_dir
set bench_start [clock milliseconds]

# BLOCK RUNS
# The park run sets the times of the pump run. Both run at level 00 whatever the
# level of the bench, because stage 1 joins at level 00, and the doubler is stage 2
# in its park. A second park run shows whether stage 1 joins at the level of the
# bench. The trip run is at the level of the bench.
set template_dir [file join $root benches model]
proc template {name substitutions} {
    global template_dir
    set lines [split [string trimright [read_text [file join $template_dir $name.sp]]] "\n"]
    return [lmap line $lines {string map $substitutions $line}]
}
proc nanoseconds {seconds} {
    return [format %.4fn [expr {$seconds * 1e9}]]
}

simulate [write_deck park [template park {@SEL@ 0 @STOP@ 4u @RECORD@ park.txt}]] park.txt
if {[catch {extract_park [file join $run_dir park.txt] $vdd} park]} {
    fail $park
}
set doubler 0
if {$level != 0} {
    set stop [nanoseconds [level_park_stop [dict get $park join]]]
    simulate [write_deck park_level [template park [list @SEL@ $level @STOP@ $stop @RECORD@ park_level.txt]]] \
        park_level.txt
    if {[catch {extract_level_park [file join $run_dir park_level.txt] $vdd [dict get $park join]} mode]} {
        fail $mode
    }
    set doubler [dict get $mode doubler]
}
note [format "level %d (%.1f V) pumps %s" $level [level_volts $level] \
    [expr {$doubler ? "stage 2 alone, a doubler" : "both stages, a tripler"}]]
if {[catch {pump_schedule [dict get $park join] $vdd} schedule]} {
    fail $schedule
}
set output {}
set pairs 0
foreach {time voltage} [dict get $schedule output] {
    append output [expr {$pairs % 4 == 0 ? "\n+ " : " "}] [nanoseconds $time] " " \
        [expr {$voltage eq "vdd" ? "{vdd}" : [format %.6g $voltage]}]
    incr pairs
}
set disable [dict get $schedule disable]
set idle [dict get $schedule idle_start]
set substitutions [list @OUTPUT@ $output @DISABLE@ [nanoseconds $disable] \
    @DISABLE_END@ [nanoseconds [expr {$disable + 0.1e-9}]] @IDLE@ [nanoseconds $idle] \
    @IDLE_END@ [nanoseconds [expr {$idle + 0.1e-9}]] @STOP@ [nanoseconds [dict get $schedule stop]]]
simulate [write_deck pump [template pump $substitutions]] pump.txt
simulate [write_deck trip [template trip [list @SEL@ $level]]] trip.txt
if {[catch {extract_pump [file join $run_dir pump.txt] $vdd $schedule} pump]} {
    fail $pump
}
if {[catch {extract_trip [file join $run_dir trip.txt] $vdd $vref} trip]} {
    fail $trip
}

# TRANSISTOR START-UP
# The start-up bench's own circuit and sources, with the step limit and the level of this bench.
set lines {}
set in_control 0
set tran_found 0
foreach line [split [string trimright [read_text [file join $root benches startup.sp]]] "\n"] {
    if {[regexp -nocase {^\.control} $line]} {
        set in_control 1
    }
    if {!$in_control && ![regexp -nocase {^\.include} $line] && ![regexp -nocase {^\.end$} $line]} {
        if {[regsub -nocase {^(\.tran\s+\S+\s+\S+\s+\S+\s+)\S+$} $line "\\1$step" line]} {
            set tran_found 1
        }
        lappend lines $line
    }
    if {[regexp -nocase {^\.endc} $line]} {
        set in_control 0
    }
}
if {!$tran_found} {
    fail "benches/startup.sp has no .tran line with a step limit"
}
set lines [lmap line $lines {regsub {^\.param iload=.*$} $line ".param iload=$iload"}]
set lines [lsearch -all -inline -not -regexp $lines {^\.param sel=}]
lappend lines ".param sel=$level"
lappend lines {.control} {set num_threads=1} \
    {save v(en) v(clk) v(vbias) v(vddpin) i(vsup) i(vload) v(xdut.ck1_2)} {run} \
    {let plate = v(xdut.ck1_2)} {set wr_singlescale} {set wr_vecnames} {option numdgt=7} \
    {wrdata wave.txt v(en) v(clk) v(vbias) v(vddpin) i(vsup) i(vload) plate} {.endc} {.end}
simulate [write_deck startup $lines [list [file join $root spice nesvolt.spice] [file join $root benches fixture.spice]]] wave.txt
set code [catch {exec tclsh [file join $root tools measure.tcl] startup -cload 101e-12 -dir $run_dir 2>@1} output]
if {$code} {
    fail "the start-up measurement failed: $output"
}
set transistor [tool_figures $output measure]

# PARAMETERS
set parameters [dict create vdd $vdd vref $vref]
foreach name {stage1_input_loss stage1_supply_loss stage2_input_loss stage2_supply_loss
              out1_hold_resistance discharge_ns hold_resistance} {
    dict set parameters $name [dict get $pump $name]
}
dict set parameters park_cycles [dict get $park park_cycles]
foreach name {divider_ratio divider_resistance comparator_offset testload_current} {
    dict set parameters $name [dict get $trip $name]
}
dict set parameters idle_current [expr {[dict get $pump clock_idle_current] + [dict get $trip comparator_current]}]

dict set parameters doubler $doubler

# The level's divider and mode are written at the level of the run, and the model knows no other.
proc write_parameters {path parameters pump level} {
    set text ""
    foreach stage {1 2} {
        foreach {headroom current} [dict get $pump stage${stage}_curve] {
            append text [format "stage%d_point %.8g %.8g\n" $stage $headroom $current]
        }
    }
    dict for {name value} $parameters {
        if {$name in {divider_ratio divider_resistance doubler}} {
            append text [format "%s %d %.8g\n" $name $level $value]
        } else {
            append text [format "%s %.8g\n" $name $value]
        }
    }
    write_text $path $text
}
set parameter_file [file join $run_dir model_parameters.txt]
write_parameters $parameter_file $parameters $pump $level

# MODEL
set model [file join $root model nesvolt_model.sv]
if {[catch {exec iverilog -g2012 -o join.vvp $model [file join $template_dir join_tb.sv] 2>@1} message]} {
    fail "iverilog failed on the join bench: $message"
}
set fit [tool_figures [run_model [list join.vvp +params=$parameter_file \
    +deficit=[dict get $pump join_deficit] +output=[dict get $pump join_output] \
    +cycles=[dict get $pump join_cycles]]] join_tb]
dict set parameters out1_capacitance [figure $fit out1_capacitance join_tb]
write_parameters $parameter_file $parameters $pump $level

if {[catch {exec iverilog -g2012 -o startup.vvp $model [file join $template_dir startup_tb.sv] 2>@1} message]} {
    fail "iverilog failed on the start-up bench: $message"
}
set figures [tool_figures [run_model [list startup.vvp +params=$parameter_file +iload=$iload +level=$level]] nesvolt_model]

# FIGURES
set model_startup [figure $figures startup_us nesvolt_model]
set transistor_startup [figure $transistor startup_us measure]
if {$transistor_startup <= 0} {
    fail "the transistor start-up time is not positive"
}
puts [format "startup_error_pct = %.6g" [expr {100.0 * abs($model_startup - $transistor_startup) / $transistor_startup}]]
foreach name {startup_us vbias_mean_v ripple_mv idd_ua efficiency_pct
              stage1_gain stage1_resistance_ohm stage2_gain stage2_resistance_ohm trip_point_v} {
    puts [format "%s = %.6g" $name [figure $figures $name nesvolt_model]]
}
foreach name {startup_us vbias_mean_v ripple_mv idd_ua efficiency_pct} {
    puts [format "transistor_%s = %.6g" $name [figure $transistor $name measure]]
}
foreach stage {1 2} {
    set index 1
    foreach {headroom current} [dict get $pump stage${stage}_curve] {
        puts [format "stage%d_headroom_%d_v = %.6g" $stage $index $headroom]
        puts [format "stage%d_current_%d_ua = %.6g" $stage $index [expr {$current * 1e6}]]
        incr index
    }
}
foreach {name scale label} {
    stage1_input_loss 1e6 stage1_input_loss_ua stage1_supply_loss 1e6 stage1_supply_loss_ua
    stage2_input_loss 1e6 stage2_input_loss_ua stage2_supply_loss 1e6 stage2_supply_loss_ua
    out1_hold_resistance 1 out1_hold_resistance_ohm out1_capacitance 1e12 out1_capacitance_pf
    park_cycles 1 park_cycles discharge_ns 1 discharge_ns hold_resistance 1 hold_resistance_ohm
    divider_ratio 1 divider_ratio divider_resistance 1e-3 divider_resistance_kohm
    comparator_offset 1e3 comparator_offset_mv testload_current 1e6 testload_current_ua
    idle_current 1e6 idle_current_ua} {
    puts [format "%s = %.6g" $label [expr {[dict get $parameters $name] * $scale}]]
}
puts [format "out1_error_mv = %.6g" [dict get $pump out1_error_mv]]
puts [format "divider_settling_pct = %.6g" [dict get $trip divider_settling_pct]]
puts "doubler = $doubler"
note [format "model bench took %.1f s" [expr {([clock milliseconds] - $bench_start) / 1000.0}]]
