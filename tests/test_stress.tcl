# STRESS HELPERS

# Copies a stress case and runs its deck, which writes stress.raw.
proc simulate {case} {
    return [simulate_folder [scratch_copy $case]]
}

proc simulate_folder {folder} {
    set case [file tail $folder]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b -o sim.log run.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on $case: $output"
    }
    if {![file exists [file join $folder stress.raw]]} {
        error "ngspice wrote no stress.raw for $case"
    }
    return $folder
}

# Adds netlist lines ahead of the control block of run.sp.
proc add_to_deck {folder lines} {
    set path [file join $folder run.sp]
    set text [read_text $path]
    set at [string first "\n.control" $text]
    write_text $path "[string range $text 0 $at]$lines\n[string range $text [expr {$at + 1}] end]"
}

# Device, pair, volts and time of a report line such as "stress worst: ...".
proc report_line {result label} {
    set pattern "^stress $label: (\\S+) (\\S+) (\\S+) V at (\\S+) us\$"
    foreach line [split [dict get $result out] "\n"] {
        if {[regexp $pattern $line -> device pair volts time]} {
            return [list $device $pair $volts $time]
        }
    }
    error "no stress $label line in: [dict get $result out]"
}

proc expect_line {result label device pair volts time} {
    lassign [report_line $result $label] found_device found_pair found_volts found_time
    if {$found_device ne $device || $found_pair ne $pair} {
        error "$label is $found_device $found_pair, expected $device $pair"
    }
    if {abs($found_volts - $volts) > 1e-4 || abs($found_time - $time) > 1e-6} {
        error "$label is $found_volts V at $found_time us, expected $volts V at $time us"
    }
}

# The other figures are given as name and volts pairs, and the run must print no more.
proc expect_worst {result device pair volts time {others {}}} {
    set values [figures $result]
    expect_figures $values [list stress_v {*}[dict keys $others]]
    expect_figure $values stress_v $volts 1e-4
    dict for {name expected} $others {
        expect_figure $values $name $expected 1e-4
    }
    expect_line $result worst $device $pair $volts $time
}

proc expect_text {result lines} {
    set out [dict get $result out]
    foreach expected $lines {
        if {[string first $expected $out] < 0} {
            error "missing '$expected' in: $out"
        }
    }
}

# WORST DEVICE AND PAIR

# In cases a and b the blocks of the macro are xa (blk_a) and xb (wrap, holding inner), and
# the kit inverter xc, placed by the deck itself, is the bench's.
test "stress case a: gate-drain of xa.xm1, drain above gate" {
    expect_worst [run_tool stress.tcl [list -dir [simulate stress_a]]] xa.xm1 gate-drain 1.9 0.002 {bench_stress_v 1.1 analog_stress_v 1.9}
}

test "stress case b: drain-source of xb.xin.xm2, drain above source" {
    expect_worst [run_tool stress.tcl [list -dir [simulate stress_b]]] xb.xin.xm2 drain-source 1.7 0.006 \
        {bench_stress_v 1.1 analog_stress_v 1.7}
}

test "stress ranks the other devices of the macro" {
    set result [run_tool stress.tcl [list -dir [simulate stress_b]]]
    expect_text $result {{stress rank 2: xa.xm1 gate-drain 1.2000 V}}
    if {[string first "stress rank 3:" [dict get $result out]] >= 0} {
        error "a bench device is ranked with the macro: [dict get $result out]"
    }
}

test "stress names the worst device of each block" {
    expect_text [run_tool stress.tcl [list -dir [simulate stress_a]]] {
        {stress block xa: xa.xm1 gate-drain 1.9000 V}
        {stress block xb.xin: xb.xin.xm2 drain-source 1.6000 V}
    }
}

test "stress counts forward junctions and skips reverse ones" {
    expect_worst [run_tool stress.tcl [list -dir [simulate stress_junction]]] xj2.xm body-drain 1.7 0.003 {analog_stress_v 1.7}
}

test "stress reads its run folder from SIGNOFF_DIR" {
    expect_worst [run_tool stress.tcl {} [simulate stress_b]] xb.xin.xm2 drain-source 1.7 0.006 \
        {bench_stress_v 1.1 analog_stress_v 1.7}
}

test "stress leaves kit model files unread" {
    set folder [simulate stress_a]
    add_to_deck $folder ".include /opt/pdk/nokit/libs.tech/models.spice"
    expect_worst [run_tool stress.tcl [list -dir $folder]] xa.xm1 gate-drain 1.9 0.002 \
        {bench_stress_v 1.1 analog_stress_v 1.9}
}

# MACRO AND BENCH

test "stress keeps a bench device over the limit out of the macro figure" {
    set result [run_tool stress.tcl [list -dir [simulate stress_bench]]]
    expect_worst $result xdut.xcore.xm1 gate-drain 1.7 0.002 {bench_stress_v 2.5 analog_stress_v 1.7}
    expect_line $result bench xdriver gate-drain 2.5 0.004
    expect_text $result {{stress rank 2: xdut.xtop gate-drain 1.5000 V}}
}

test "stress keeps a bench device under the macro in the bench figure" {
    set result [run_tool stress.tcl [list -dir [simulate stress_macro]]]
    expect_worst $result xdut.xcore.xm1 gate-drain 2.2 0.002 {bench_stress_v 1.4 analog_stress_v 2.2}
    expect_line $result bench xdriver gate-drain 1.4 0.004
}

test "stress reads a cell that cells.spice includes from the project" {
    global root
    set folder [scratch_copy stress_netlist]
    set routed [file join $root tests cases stress_netlist routed.spice]
    write_text [file join $folder cells.spice] ".include \"$routed\"\n"
    set result [run_tool stress.tcl [list -dir [simulate_folder $folder]]]
    expect_worst $result xdut.xroute.x0 gate-drain 2.1 0.002 {analog_stress_v 2.1}
    expect_text $result {{stress rank 2: xdut.xtop gate-drain 1.5000 V}}
}

test "stress fails when a cell included from the project is newer than the run" {
    global root
    set folder [scratch_copy stress_netlist]
    set routed [file join $root tests cases stress_netlist routed.spice]
    write_text [file join $folder cells.spice] ".include \"$routed\"\n"
    simulate_folder $folder
    file mtime [file join $folder run.sp] [expr {[file mtime $routed] - 10}]
    expect_failure [run_tool stress.tcl [list -dir $folder]] {routed.spice changed after the run's deck}
}

test "stress puts a kit cell of the bench with the bench" {
    set folder [scratch_copy stress_bench]
    set path [file join $folder run.sp]
    write_text $path [string map {"vdd dd 0 pwl(0 0 3n 0 4n 2.5 5n 0)" "vdd dd 0 0"} [read_text $path]]
    set result [run_tool stress.tcl [list -dir [simulate_folder $folder]]]
    expect_worst $result xdut.xcore.xm1 gate-drain 1.7 0.002 {bench_stress_v 2.3 analog_stress_v 1.7}
    expect_line $result bench xkit.x1 gate-drain 2.3 0.007
}

test "stress fails when no device belongs to the macro" {
    set folder [scratch_copy stress_bench]
    set path [file join $folder run.sp]
    write_text $path [string map {"xdut md 0 0 0 md2 nesvolt" ""} [read_text $path]]
    expect_failure [run_tool stress.tcl [list -dir [simulate_folder $folder]]] {no 1.8 V device of the macro}
}

# CONTROLLER AND ANALOG TOP

test "stress keeps the controller in the macro figure and out of the analog top's" {
    set result [run_tool stress.tcl [list -dir [simulate stress_controller_high]]]
    expect_worst $result xctrl.x0 gate-source 2.3 0.007 {analog_stress_v 1.9 bench_stress_v 2.6}
    expect_line $result "analog worst" xdut.xcore.xm1 gate-drain 1.9 0.002
    expect_text $result {{stress rank 3: xdut.xtop gate-drain 1.5000 V}}
}

test "stress gives the analog top's figure when it is the macro's worst" {
    set result [run_tool stress.tcl [list -dir [simulate stress_controller_low]]]
    expect_worst $result xdut.xcore.xm1 gate-drain 2.1 0.002 {analog_stress_v 2.1 bench_stress_v 2.6}
    expect_line $result "analog worst" xdut.xcore.xm1 gate-drain 2.1 0.002
    expect_line $result "block xctrl" xctrl.x0 gate-source 1.7 0.007
}

test "stress without a controller gives the macro figure for the analog top" {
    expect_line [run_tool stress.tcl [list -dir [simulate stress_bench]]] "analog worst" \
        xdut.xcore.xm1 gate-drain 1.7 0.002
}

test "stress -cell ctrl takes the controller alone and no analog figure" {
    set result [run_tool stress.tcl [list -dir [simulate stress_controller_high] -cell ctrl]]
    expect_worst $result xctrl.x0 gate-source 2.3 0.007 {bench_stress_v 2.6}
    expect_line $result "outside ctrl" xdut.xcore.xm1 gate-drain 1.9 0.002
}

test "stress fails when the macro has no device outside the controller" {
    set folder [scratch_copy stress_controller_high]
    set path [file join $folder run.sp]
    write_text $path [string map {"xdut md 0 0 0 md2 nesvolt" ""} [read_text $path]]
    expect_failure [run_tool stress.tcl [list -dir [simulate_folder $folder]]] \
        {no 1.8 V device of the macro outside ctrl}
}

test "stress fails when every pair of the analog top is shorted" {
    set folder [scratch_copy stress_controller_high]
    set path [file join $folder run.sp]
    write_text $path [string map {"xcore d g s blk_a" "" "xdut md 0 0 0 md2 nesvolt" "xdut md 0 0 0 0 nesvolt"} \
        [read_text $path]]
    expect_failure [run_tool stress.tcl [list -dir [simulate_folder $folder]]] \
        {every terminal pair of every 1.8 V device of the macro outside ctrl is shorted}
}

# ONE CELL

test "stress -cell blk_a takes the higher block of case a" {
    set result [run_tool stress.tcl [list -dir [simulate stress_a] -cell blk_a]]
    expect_worst $result xa.xm1 gate-drain 1.9 0.002 {bench_stress_v 1.1}
    expect_line $result "outside blk_a" xb.xin.xm2 drain-source 1.6 0.006
}

test "stress -cell wrap takes the lower block of case a" {
    set result [run_tool stress.tcl [list -dir [simulate stress_a] -cell wrap]]
    expect_worst $result xb.xin.xm2 drain-source 1.6 0.006 {bench_stress_v 1.1}
    expect_line $result "outside wrap" xa.xm1 gate-drain 1.9 0.002
}

test "stress -cell blk_a takes the lower block of case b" {
    set result [run_tool stress.tcl [list -dir [simulate stress_b] -cell blk_a]]
    expect_worst $result xa.xm1 gate-drain 1.2 0.004 {bench_stress_v 1.1}
    expect_line $result "outside blk_a" xb.xin.xm2 drain-source 1.7 0.006
}

test "stress -cell wrap takes the higher block of case b" {
    set result [run_tool stress.tcl [list -dir [simulate stress_b] -cell wrap]]
    expect_worst $result xb.xin.xm2 drain-source 1.7 0.006 {bench_stress_v 1.1}
    expect_line $result "outside wrap" xa.xm1 gate-drain 1.2 0.004
}

test "stress -cell reaches a cell nested in another" {
    expect_worst [run_tool stress.tcl [list -dir [simulate stress_b] -cell INNER]] xb.xin.xm2 drain-source 1.7 0.006 \
        {bench_stress_v 1.1}
}

test "stress -cell fails without a name" {
    expect_failure [run_tool stress.tcl [list -dir [simulate stress_a] -cell]] {-cell needs a subcircuit name}
}

test "stress -cell fails on an unknown cell" {
    expect_failure [run_tool stress.tcl [list -dir [simulate stress_a] -cell blk_z]] {blk_z is not a subcircuit of the macro}
}

test "stress -cell fails on a kit cell" {
    expect_failure [run_tool stress.tcl [list -dir [simulate stress_a] -cell sky130_fd_sc_hd__inv_1]] {not a subcircuit of the macro}
}

test "stress -cell fails on a cell of spice/ that the run lacks" {
    expect_failure [run_tool stress.tcl [list -dir [simulate stress_a] -cell pump_core]] {pump_core is defined nowhere in the run folder}
}

test "stress -cell fails on a cell with no instance" {
    set folder [scratch_copy stress_a]
    set path [file join $folder cells.spice]
    write_text $path "[read_text $path]
.subckt spare d g s
xm d g s s sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"
    expect_failure [run_tool stress.tcl [list -dir [simulate_folder $folder] -cell spare]] {no 1.8 V device under an instance of spare}
}

# BAD INPUT

test "stress fails on an unknown subcircuit and names it" {
    set folder [simulate stress_a]
    add_to_deck $folder "xmystery nd1 ng1 mystery_block"
    expect_failure [run_tool stress.tcl [list -dir $folder]] {mystery_block}
}

test "stress fails on a device node missing from the raw file" {
    set folder [simulate stress_a]
    add_to_deck $folder "xghost ghost_net ng1 ns1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    expect_failure [run_tool stress.tcl [list -dir $folder]] {missing from .*ghost_net}
}

test "stress fails on an unparsed netlist line" {
    set folder [simulate stress_a]
    add_to_deck $folder "1bad nd1 ng1"
    expect_failure [run_tool stress.tcl [list -dir $folder]] {unparsed netlist line}
}

test "stress fails on stray words after instance parameters" {
    set folder [simulate stress_a]
    add_to_deck $folder "xbad nd1 ng1 ns1 0 sky130_fd_pr__nfet_01v8 w=1 stray"
    expect_failure [run_tool stress.tcl [list -dir $folder]] {cannot parse instance}
}

test "stress fails on a missing include in the run folder" {
    set folder [simulate stress_a]
    add_to_deck $folder ".include more_cells.spice"
    expect_failure [run_tool stress.tcl [list -dir $folder]] {more_cells.spice does not exist}
}

test "stress fails without stress.raw" {
    set folder [scratch_copy stress_a]
    expect_failure [run_tool stress.tcl [list -dir $folder]] {missing .*stress.raw}
}

test "stress fails on a truncated raw file" {
    set folder [simulate stress_a]
    set path [file join $folder stress.raw]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-100]
    close $channel
    expect_failure [run_tool stress.tcl [list -dir $folder]] {truncated}
}

test "stress fails without run.sp" {
    set folder [simulate stress_a]
    file delete [file join $folder run.sp]
    expect_failure [run_tool stress.tcl [list -dir $folder]] {missing .*run.sp}
}

# Kit cells come once for each block that uses them.
test "stress accepts a repeated identical cell definition" {
    set folder [simulate stress_a]
    set path [file join $folder cells.spice]
    write_text $path "[read_text $path]
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"
    expect_worst [run_tool stress.tcl [list -dir $folder]] xa.xm1 gate-drain 1.9 0.002 \
        {bench_stress_v 1.1 analog_stress_v 1.9}
}

test "stress fails on a repeated cell definition that differs" {
    set folder [simulate stress_a]
    set path [file join $folder cells.spice]
    write_text $path "[read_text $path]
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR Y A VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"
    expect_failure [run_tool stress.tcl [list -dir $folder]] {sky130_fd_sc_hd__inv_1 is defined twice with different contents}
}
