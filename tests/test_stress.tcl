# STRESS HELPERS

# Copies a stress case and runs its deck, which writes stress.raw.
proc simulate {case} {
    set folder [scratch_copy $case]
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

proc worst_line {result} {
    set pattern {^stress worst: (\S+) (\S+) (\S+) V at (\S+) us$}
    foreach line [split [dict get $result out] "\n"] {
        if {[regexp $pattern $line -> device pair volts time]} {
            return [list $device $pair $volts $time]
        }
    }
    error "no stress worst line in: [dict get $result out]"
}

proc expect_worst {result device pair volts time} {
    set values [figures $result]
    expect_figures $values {stress_v}
    expect_figure $values stress_v $volts 1e-4
    lassign [worst_line $result] found_device found_pair found_volts found_time
    if {$found_device ne $device || $found_pair ne $pair} {
        error "worst is $found_device $found_pair, expected $device $pair"
    }
    if {abs($found_volts - $volts) > 1e-4 || abs($found_time - $time) > 1e-6} {
        error "worst is $found_volts V at $found_time us, expected $volts V at $time us"
    }
}

# WORST DEVICE AND PAIR

test "stress case a: gate-drain of xa.xm1, drain above gate" {
    expect_worst [run_tool stress.tcl [list -dir [simulate stress_a]]] xa.xm1 gate-drain 1.9 0.002
}

test "stress case b: drain-source of xb.xin.xm2, drain above source" {
    expect_worst [run_tool stress.tcl [list -dir [simulate stress_b]]] xb.xin.xm2 drain-source 1.7 0.006
}

test "stress ranks the other devices, kit inverter included" {
    set out [dict get [run_tool stress.tcl [list -dir [simulate stress_a]]] out]
    foreach expected {
        {stress rank 2: xb.xin.xm2 drain-source 1.6000 V}
        {stress rank 3: xc.x1 gate-body 1.1000 V}
        {stress rank 4: xc.x0 gate-drain 0.9000 V}
    } {
        if {[string first $expected $out] < 0} {
            error "missing '$expected' in: $out"
        }
    }
}

test "stress names the worst device of each block" {
    set out [dict get [run_tool stress.tcl [list -dir [simulate stress_a]]] out]
    foreach expected {
        {stress block xa: xa.xm1 gate-drain 1.9000 V}
        {stress block xb.xin: xb.xin.xm2 drain-source 1.6000 V}
        {stress block xc: xc.x1 gate-body 1.1000 V}
    } {
        if {[string first $expected $out] < 0} {
            error "missing '$expected' in: $out"
        }
    }
}

test "stress counts forward junctions and skips reverse ones" {
    expect_worst [run_tool stress.tcl [list -dir [simulate stress_junction]]] xj2 body-drain 1.7 0.003
}

test "stress reads its run folder from SIGNOFF_DIR" {
    expect_worst [run_tool stress.tcl {} [simulate stress_b]] xb.xin.xm2 drain-source 1.7 0.006
}

test "stress leaves kit model files unread" {
    set folder [simulate stress_a]
    add_to_deck $folder ".include /opt/pdk/nokit/libs.tech/models.spice"
    expect_worst [run_tool stress.tcl [list -dir $folder]] xa.xm1 gate-drain 1.9 0.002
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
    expect_worst [run_tool stress.tcl [list -dir $folder]] xa.xm1 gate-drain 1.9 0.002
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
