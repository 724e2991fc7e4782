set root [pwd]
set views [file join $root build ctrl]
set work [file join $views extract]
file delete -force $work [file join $views ctrl.spice]
file mkdir $work
cd $work

proc fail {message} {
    puts stderr "extract: $message"
    quit -noprompt
}

# FLAT LAYOUT
gds readonly true
gds read [file join $views ctrl.gds]
load ctrl
select top cell
flatten ctrl_routed
load ctrl_routed

# CAPACITANCE ONLY
extract do local
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0.001
ext2spice -o routed.spice

# NETLIST
# The subcircuit keeps Magic's devices and capacitors, takes the pin order of
# the analog top and plain names for the bus bits.
set channel [open routed.spice]
set text [string map {"\n+" " "} [read $channel]]
close $channel

set pins {VDD VSS CLK EN TEST RST_N RUN HELD PUMP_EN LOAD_EN READY}
for {set bit 0} {$bit < 8} {incr bit} {
    lappend pins COUNT$bit
}
lappend pins SEL1 SEL0 LEVEL1 LEVEL0
set names {}
set lines {}
set nmos 0
set pmos 0
foreach line [split $text \n] {
    set line [regsub -all {(COUNT|SEL|LEVEL)\[([0-7])\]} $line {\1\2}]
    # Flattened cell pins name internal nets, and the kit's cell prefix is dropped
    # from them so that no name in the netlist reads as a kit cell.
    set line [string map {sky130_fd_sc_hd__ {}} $line]
    # Capacitance to the substrate is marked floating although the taps tie the
    # substrate to VSS, which the body check below confirms.
    set line [string map {" **FLOATING" {}} $line]
    set fields [regexp -all -inline {\S+} $line]
    switch -glob -- [lindex $fields 0] {
        .subckt {
            set names [lrange $fields 2 end]
            set line ".subckt ctrl $pins"
        }
        .ends {
            set line ".ends ctrl"
        }
        X* {
            set model [lindex $fields 5]
            if {[string match sky130_fd_pr__*fet_* $model]} {
                foreach key {ad as pd ps} {
                    if {![regexp "\\m$key=\[0-9.\]+" $line]} {
                        fail "[lindex $fields 0] has no $key"
                    }
                }
                set body [lindex $fields 4]
                if {[string match sky130_fd_pr__*nfet_* $model]} {
                    set well VSS
                    incr nmos
                } else {
                    set well VDD
                    incr pmos
                }
                if {$body ne $well} {
                    fail "[lindex $fields 0] ($model) has its body on $body, not $well"
                }
            } elseif {![string match sky130_fd_pr__res_generic_po [lindex $fields 3]]} {
                fail "unexpected device: $line"
            }
        }
    }
    lappend lines $line
}
if {[lsort $names] ne [lsort $pins]} {
    fail "the extracted pins are $names"
}

# DEVICE COUNT
# Each placed cell must bring exactly the transistors of its netlist in the kit.
proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
set kit [read_file [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
set cell ""
foreach line [split $kit \n] {
    if {[regexp {^\.subckt (\S+)} $line -> cell]} {
        set kit_fets($cell,n) 0
        set kit_fets($cell,p) 0
    } elseif {[string match .ends* $line]} {
        set cell ""
    } elseif {$cell ne "" && [regexp {\msky130_fd_pr__\S*([np])fet_} $line -> type]} {
        incr kit_fets($cell,$type)
    }
}
set expected(n) 0
set expected(p) 0
foreach {match cell} [regexp -all -inline -line {^\s*(sky130_fd_sc_hd__\S+)\s+\S+\s*\(} [read_file [file join $views ctrl.v]]] {
    if {![info exists kit_fets($cell,n)]} {
        fail "$cell is not in the kit's cell netlists"
    }
    incr expected(n) $kit_fets($cell,n)
    incr expected(p) $kit_fets($cell,p)
}
if {$nmos == 0 || $nmos != $expected(n) || $pmos != $expected(p)} {
    fail "extracted $nmos NMOS and $pmos PMOS, the placed cells hold $expected(n) and $expected(p)"
}

set channel [open [file join $views ctrl.spice] w]
puts $channel "* ctrl as routed by the stock flow, extracted flat by Magic (flow/extract.tcl)"
puts $channel [join [lrange $lines 1 end] \n]
close $channel
puts "extract: $nmos NMOS and $pmos PMOS in [file join $views ctrl.spice]"
quit -noprompt
