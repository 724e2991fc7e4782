set root [pwd]
set outdir [file join $root build layout]
file mkdir $outdir
cd $outdir

# Magic would load and paint over cells left by an earlier run
foreach old [glob -nocomplain *.mag] {
    file delete $old
}

# GEOMETRY HELPERS

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc setbox {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stacks, centred on (x, y)
proc via12 {x y} {
    square m1 $x $y 0.2
    square m2 $x $y 0.2
    square via1 $x $y 0.15
}

proc via23 {x y} {
    square m2 $x $y 0.2
    square m3 $x $y 0.26
    square via2 $x $y 0.15
}

proc via34 {x y} {
    square m3 $x $y 0.26
    square m4 $x $y 0.2
    square via3 $x $y 0.175
}

# On a track, whose own metal 3 encloses the cut
proc track_via2 {x y} {
    square m2 $x $y 0.2
    square via2 $x $y 0.15
}

proc track_via3 {x y} {
    square m4 $x $y 0.2
    square via3 $x $y 0.175
}

proc stack14 {x y} {
    via12 $x $y
    via23 $x $y
    via34 $x $y
}

proc bbox_of {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Rectangles of a saved cell by layer, in microns
proc read_mag {name} {
    set handle [open $name.mag]
    set scale 0.01
    set layer ""
    set shapes [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend shapes $layer [list [expr {$a * $scale}] [expr {$b * $scale}] \
                [expr {$c * $scale}] [expr {$d * $scale}]]
        } elseif {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set shapes fixed [list [expr {$a * $scale}] [expr {$b * $scale}] \
                [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    close $handle
    # getcell aligns on FIXED_BBOX where the generator set one, else on the drawn extent
    if {![dict exists $shapes fixed]} {
        set all {}
        dict for {layer rects} $shapes {
            if {$layer ne "checkpaint"} {set all [concat $all $rects]}
        }
        dict set shapes fixed [bbox_of $all]
    }
    return $shapes
}

# Place a cell with its own origin at (x, y); flip mirrors it left to right
proc place {cell x y {flip 0}} {
    global cells
    lassign [dict get $cells $cell fixed] fx1 fy1 fx2 fy2
    if {$flip} {
        setbox [expr {$x - $fx2}] [expr {$y + $fy1}] [expr {$x - $fx2}] [expr {$y + $fy1}]
        getcell $cell h
    } else {
        setbox [expr {$x + $fx1}] [expr {$y + $fy1}] [expr {$x + $fx1}] [expr {$y + $fy1}]
        getcell $cell
    }
}

# DEVICE CELLS

set cells [dict create]

# side "a" has its gate contact on top, side "b" at the bottom
proc mos_cell {model w l side} {
    global cells
    set name [string map {. p} "${model}_w${w}_l${l}_$side"]
    if {[dict exists $cells $name]} {return $name}
    set top [expr {$side eq "a"}]
    load $name -silent
    box values 0 0 0 0
    set device sky130_fd_pr__$model
    set parameters [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {!$top}]]]
    sky130::${device}_draw $parameters
    save $name
    set shapes [read_mag $name]

    set gates {}
    foreach layer {nmos pmos mvnmos mvpmos} {
        if {[dict exists $shapes $layer]} {set gates [concat $gates [dict get $shapes $layer]]}
    }
    lassign [bbox_of $gates] gx1 ylo gx2 yhi
    set source {}; set drain {}; set pad {}
    foreach layer {metal1 viali} {
        foreach r [dict get $shapes $layer] {
            lassign $r a b c d
            if {$b >= $yhi || $d <= $ylo} {
                lappend pad $r
            } elseif {$c <= 0} {
                lappend source $r
            } else {
                lappend drain $r
            }
        }
    }
    dict set cells $name [dict create fixed [dict get $shapes fixed] \
        ylo $ylo yhi $yhi l $l \
        source [bbox_of $source] drain [bbox_of $drain] pad [bbox_of $pad]]
    return $name
}

proc cap_cell {w} {
    global cells
    set name [string map {. p} "cap_mim_m3_1_w${w}"]
    if {[dict exists $cells $name]} {return $name}
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $w]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    save $name
    set shapes [read_mag $name]
    set plate [bbox_of [dict get $shapes mimcapcontact]]
    set strip {}
    foreach r [dict get $shapes metal4] {
        if {[lindex $r 0] > [lindex $plate 2]} {lappend strip $r}
    }
    dict set cells $name [dict create fixed [dict get $shapes fixed] \
        plate $plate strip [bbox_of $strip] outline [bbox_of [dict get $shapes metal3]]]
    return $name
}

# NETLIST
# name model w l drain gate source, grouped by shared well

set row_a {
    hv_out1 {nwell hv OUT1 {
        XHO1a pfet_g5v0d10v5 20 0.5 OUT1 HO1 VDD
        XHO1b pfet_g5v0d10v5 20 0.5 OUT1 HO1 VDD
        XHO1c pfet_g5v0d10v5 20 0.5 OUT1 HO1 VDD
        XHO1d pfet_g5v0d10v5 20 0.5 OUT1 HO1 VDD
        XHO1e pfet_g5v0d10v5 20 0.5 OUT1 HO1 VDD
        XHO1f pfet_g5v0d10v5 20 0.5 OUT1 HO1 VDD
        XHFA1 pfet_g5v0d10v5 2 0.5 FA1 HG1 VDD
        XHGA1 pfet_g5v0d10v5 0.42 0.5 GA1 HG1 VDD
        XS1P1 pfet_g5v0d10v5 0.42 1 HG1N HG1 OUT1
        XS1P2 pfet_g5v0d10v5 0.42 1 HG1 HG1N OUT1
        XSOP1 pfet_g5v0d10v5 0.42 1 HO1N HO1 OUT1
        XSOP2 pfet_g5v0d10v5 0.42 1 HO1 HO1N OUT1
        XHGB1 pfet_g5v0d10v5 0.42 0.5 GB1 HG1 VDD
        XHFB1 pfet_g5v0d10v5 2 0.5 FB1 HG1 VDD
    }}
    lv_out1 {nwell lv OUT1 {
        XMPA1a pfet_01v8 10 0.15 FA1 GA1 OUT1
        XMPA1b pfet_01v8 10 0.15 FA1 GA1 OUT1
        XMPA1c pfet_01v8 10 0.15 FA1 GA1 OUT1
        XLPA1 pfet_01v8 1 0.15 GAN1 GA1 OUT1
        XRPA1 pfet_01v8 2 0.15 GA1 GAN1 OUT1
        XRPB1 pfet_01v8 2 0.15 GB1 GBN1 OUT1
        XLPB1 pfet_01v8 1 0.15 GBN1 GB1 OUT1
        XMPB1a pfet_01v8 10 0.15 FB1 GB1 OUT1
        XMPB1b pfet_01v8 10 0.15 FB1 GB1 OUT1
        XMPB1c pfet_01v8 10 0.15 FB1 GB1 OUT1
    }}
    lv_vbias {nwell lv VBIAS {
        XMPA2a pfet_01v8 10 0.15 FA2 GA2 VBIAS
        XMPA2b pfet_01v8 10 0.15 FA2 GA2 VBIAS
        XMPA2c pfet_01v8 10 0.15 FA2 GA2 VBIAS
        XLPA2 pfet_01v8 1 0.15 GAN2 GA2 VBIAS
        XRPA2 pfet_01v8 2 0.15 GA2 GAN2 VBIAS
        XRPB2 pfet_01v8 2 0.15 GB2 GBN2 VBIAS
        XLPB2 pfet_01v8 1 0.15 GBN2 GB2 VBIAS
        XMPB2a pfet_01v8 10 0.15 FB2 GB2 VBIAS
        XMPB2b pfet_01v8 10 0.15 FB2 GB2 VBIAS
        XMPB2c pfet_01v8 10 0.15 FB2 GB2 VBIAS
    }}
    hv_vbias {nwell hv VBIAS {
        XHFA2 pfet_g5v0d10v5 2 0.5 FA2 HG2 VDD
        XHGA2 pfet_g5v0d10v5 0.42 0.5 GA2 HG2 VDD
        XS2P1 pfet_g5v0d10v5 0.42 1 HG2N HG2 VBIAS
        XS2P2 pfet_g5v0d10v5 0.42 1 HG2 HG2N VBIAS
        XSVP1 pfet_g5v0d10v5 0.42 1 HVN HV VBIAS
        XSVP2 pfet_g5v0d10v5 0.42 1 HV HVN VBIAS
        XHGB2 pfet_g5v0d10v5 0.42 0.5 GB2 HG2 VDD
        XHFB2 pfet_g5v0d10v5 2 0.5 FB2 HG2 VDD
        XHVa pfet_g5v0d10v5 20 0.5 VBIAS HV VDD
        XHVb pfet_g5v0d10v5 20 0.5 VBIAS HV VDD
    }}
}

set row_b {
    dnw_vdd {dnwell lv VDD {
        XLNA1 nfet_01v8 1 0.15 GAN1 GA1 VDD
        XKNA1 nfet_01v8 2 0.15 GA1 GAN1 VDD
        XMNA1 nfet_01v8 10 0.15 FA1 FB1 VDD
        XMNB1 nfet_01v8 10 0.15 FB1 FA1 VDD
        XKNB1 nfet_01v8 2 0.15 GB1 GBN1 VDD
        XLNB1 nfet_01v8 1 0.15 GBN1 GB1 VDD
    }}
    kick_p {nwell lv VDD {
        XIKA1P pfet_01v8 2 0.15 CKAN_1 CKA_1 VDD
        XIKB1P pfet_01v8 2 0.15 CKBN_1 CKB_1 VDD
        XIKA2P pfet_01v8 2 0.15 CKAN_2 CKA_2 VDD
        XIKB2P pfet_01v8 2 0.15 CKBN_2 CKB_2 VDD
    }}
    kick_n {psub lv VSS {
        XIKA1N nfet_01v8 1.3 0.15 CKAN_1 CKA_1 VSS
        XIKB1N nfet_01v8 1.3 0.15 CKBN_1 CKB_1 VSS
        XIKA2N nfet_01v8 1.3 0.15 CKAN_2 CKA_2 VSS
        XIKB2N nfet_01v8 1.3 0.15 CKBN_2 CKB_2 VSS
    }}
    shift_n {psub hv VSS {
        XS1N1 nfet_g5v0d10v5 1 0.5 HG1N RELS VSS
        XS1N2 nfet_g5v0d10v5 1 0.5 HG1 RELS_N VSS
        XSON1 nfet_g5v0d10v5 1 0.5 HO1N REL1 VSS
        XSON2 nfet_g5v0d10v5 1 0.5 HO1 REL1_N VSS
        XS2N1 nfet_g5v0d10v5 1 0.5 HG2N RELS VSS
        XS2N2 nfet_g5v0d10v5 1 0.5 HG2 RELS_N VSS
        XSVN1 nfet_g5v0d10v5 1 0.5 HVN RELV VSS
        XSVN2 nfet_g5v0d10v5 1 0.5 HV RELV_N VSS
    }}
    dnw_out1 {dnwell lv OUT1 {
        XLNA2 nfet_01v8 1 0.15 GAN2 GA2 OUT1
        XKNA2 nfet_01v8 2 0.15 GA2 GAN2 OUT1
        XMNA2 nfet_01v8 10 0.15 FA2 FB2 OUT1
        XMNB2 nfet_01v8 10 0.15 FB2 FA2 OUT1
        XKNB2 nfet_01v8 2 0.15 GB2 GBN2 OUT1
        XLNB2 nfet_01v8 1 0.15 GBN2 GB2 OUT1
    }}
}

# name width top-plate net bottom-plate net
set flying {
    XCFA1 44 FA1 CK1_1 1
    XCFB1 44 FB1 CK2_1 0
    XCFA2 44 FA2 CK1_2 1
    XCFB2 44 FB2 CK2_2 0
}
set small {
    XCGA1 8.5 GA1 CKA_1
    XCNA1 5 GAN1 CKAN_1
    XCOUT1 31 OUT1 VSS
    XCNB1 5 GBN1 CKBN_1
    XCGB1 8.5 GB1 CKB_1
    XCGA2 8.5 GA2 CKA_2
    XCNA2 5 GAN2 CKAN_2
    XCNB2 5 GBN2 CKBN_2
    XCGB2 8.5 GB2 CKB_2
}

set ports {VDD VSS CK1_1 CK2_1 CKA_1 CKB_1 CK1_2 CK2_2 CKA_2 CKB_2 RELV RELV_N RELS RELS_N REL1 REL1_N VBIAS}
set wide_nets {VDD VSS OUT1 VBIAS FA1 FB1 FA2 FB2}

# ROW PLACEMENT (x only)
# Every pin gets its own column: source, gate and drain of a device, and one
# body column at the left of each well group.

set pitch 1.0
set group_gap {nwell 3.0 psub 3.0 dnwell 6.0}

proc column_offset {l} {
    return [expr {max(1.0, ceil(($l / 2.0 + 0.6) / 0.2) * 0.2)}]
}

proc place_row {row side} {
    global pitch group_gap
    # row B leaves a free slot after every device for capacitor columns
    set gap [expr {$side eq "b" ? 2.0 * $pitch : $pitch}]
    set groups {}
    set x 0.0
    set previous ""
    foreach {group spec} $row {
        lassign $spec well kind body devices
        if {$previous ne ""} {
            set x [expr {$x + max([dict get $group_gap $well], [dict get $group_gap $previous])}]
        }
        # DNW wells need room for the n-well ring outside the p-tap ring
        set margin [expr {$well eq "dnwell" ? 4.0 : 1.5}]
        set x [expr {$x + $margin}]
        set body_x $x
        set x [expr {$x + $pitch}]
        set placed {}
        foreach {name model w l drain gate source} $devices {
            set cell [mos_cell $model $w $l $side]
            set offset [column_offset $l]
            set centre [expr {$x + $offset}]
            lappend placed [list $name $cell $centre $offset $drain $gate $source]
            set x [expr {$centre + $offset + $gap}]
        }
        set right [expr {$x - $gap}]
        lappend groups [dict create name $group well $well kind $kind body $body \
            body_x $body_x left [expr {$body_x - 0.9}] right [expr {$right + 0.9}] devices $placed]
        set x [expr {$right + $margin}]
        set previous $well
    }
    return [list $groups $x]
}

lassign [place_row $row_a a] groups_a width_a
lassign [place_row $row_b b] groups_b width_b

# Centre the narrower row under the wider one
set width [expr {max($width_a, $width_b)}]
proc shift_groups {groups dx} {
    set shifted {}
    foreach g $groups {
        foreach key {body_x left right} {dict set g $key [expr {[dict get $g $key] + $dx}]}
        set devices {}
        foreach d [dict get $g devices] {
            lset d 2 [expr {[lindex $d 2] + $dx}]
            lappend devices $d
        }
        dict set g devices $devices
        lappend shifted $g
    }
    return $shifted
}
set groups_a [shift_groups $groups_a [grid [expr {($width - $width_a) / 2.0}]]]
set groups_b [shift_groups $groups_b [grid [expr {($width - $width_b) / 2.0}]]]

# Pins: net kind x, where kind a is metal 2 from above, b metal 4 from below, c metal 4 from above
set pins {}
proc device_pins {groups kind} {
    global pins
    foreach g $groups {
        lappend pins [list [dict get $g body] $kind [dict get $g body_x]]
        foreach d [dict get $g devices] {
            lassign $d name cell centre offset drain gate source
            lappend pins [list $source $kind [expr {$centre - $offset}]]
            lappend pins [list $gate $kind $centre]
            lappend pins [list $drain $kind [expr {$centre + $offset}]]
        }
    }
}
device_pins $groups_a a
device_pins $groups_b b

# CAPACITOR PLACEMENT (x only)

proc column_free {x {clearance 0.95}} {
    global pins
    foreach p $pins {
        if {[lindex $p 1] ne "a" && abs([lindex $p 2] - $x) < $clearance} {return 0}
    }
    return 1
}

# Flying capacitors: each pair mirrored about the line between them
set cap_gap 2.0
set big [cap_cell 44]
lassign [dict get $cells $big outline] ox1 oy1 ox2 oy2
set cap_width [expr {$ox2 - $ox1}]
set band1_width [expr {4 * $cap_width + 3 * $cap_gap}]
set x0 [grid [expr {($width - $band1_width) / 2.0}]]
set flying_placed {}
set i 0
foreach {name w top bottom flip} $flying {
    set left [expr {$x0 + $i * ($cap_width + $cap_gap)}]
    # origin such that the outline starts at left
    set origin [expr {$flip ? $left + $ox2 : $left - $ox1}]
    lappend flying_placed [list $name $big $origin $flip $top $bottom]
    incr i
}

proc cap_x {cell origin flip x1 x2} {
    if {$flip} {
        return [list [expr {$origin - $x2}] [expr {$origin - $x1}]]
    }
    return [list [expr {$origin + $x1}] [expr {$origin + $x2}]]
}

# Small capacitors, left to right, each strip column clear of row B columns
set small_placed {}
set x [expr {$x0}]
set small_spans {}
foreach {name w top bottom} $small {
    set cell [cap_cell $w]
    lassign [dict get $cells $cell outline] sx1 sy1 sx2 sy2
    lassign [dict get $cells $cell strip] tx1 ty1 tx2 ty2
    set origin [expr {$x - $sx1}]
    while {![column_free [expr {$origin + ($tx1 + $tx2) / 2.0}]]} {
        set origin [expr {$origin + 0.5}]
    }
    set origin [grid $origin]
    set strip_x [expr {$origin + ($tx1 + $tx2) / 2.0}]
    lappend pins [list $bottom c $strip_x]
    lassign [dict get $cells $cell plate] px1 py1 px2 py2
    set plate_x ""
    for {set c [expr {$origin + $px1 + 0.5}]} {$c < $origin + $px2 - 0.5} {set c [expr {$c + 0.05}]} {
        if {[column_free $c]} {set plate_x [grid $c]; break}
    }
    if {$plate_x eq ""} {error "no free column under $name"}
    lappend pins [list $top c $plate_x]
    lappend small_placed [list $name $cell $origin $top $bottom $plate_x $strip_x]
    lappend small_spans [list [expr {$origin + $sx1}] [expr {$origin + $sx2}]]
    set x [expr {$origin + $sx2 + $cap_gap}]
    # leave a gap for the flying column of the capacitor above
    if {$name in {XCNA1 XCGB1 XCNA2}} {set x [expr {$x + 3.0}]}
}

# Flying columns through the gaps of the small-capacitor band
proc band_free {x} {
    global small_spans
    foreach span $small_spans {
        if {$x > [lindex $span 0] - 0.8 && $x < [lindex $span 1] + 0.8} {return 0}
    }
    return 1
}
set flying_columns {}
foreach f $flying_placed {
    lassign $f name cell origin flip top bottom
    lassign [dict get $cells $cell plate] px1 py1 px2 py2
    lassign [cap_x $cell $origin $flip $px1 $px2] lo hi
    set column ""
    for {set c [expr {$lo + 0.5}]} {$c < $hi - 0.5} {set c [expr {$c + 0.05}]} {
        if {[band_free $c] && [column_free $c]} {set column [grid $c]; break}
    }
    if {$column eq ""} {error "no free flying column under $name"}
    lappend pins [list $top c $column]
    lappend flying_columns $column
}

# TRACK ASSIGNMENT (left edge, one class per width)

set block_left [expr {min(0.0, $x0) - 2.0}]
set spans [dict create]
foreach p $pins {
    lassign $p net kind x
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] a b
        dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}
foreach net $ports {
    if {[dict exists $spans $net]} {
        dict set spans $net [list $block_left [lindex [dict get $spans $net] 1]]
    }
}

set track_of [dict create]
set tracks {}
foreach class {wide narrow} {
    set nets {}
    dict for {net span} $spans {
        set is_wide [expr {$net in $wide_nets}]
        if {($class eq "wide") == $is_wide} {lappend nets [list $net {*}$span]}
    }
    set nets [lsort -real -index 1 $nets]
    set ends {}
    foreach entry $nets {
        lassign $entry net a b
        set placed 0
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 1.5 < $a} {
                lset ends $t $b
                dict set track_of $net [list $class $t]
                set placed 1
                break
            }
        }
        if {!$placed} {
            dict set track_of $net [list $class [llength $ends]]
            lappend ends $b
        }
    }
    dict set tracks $class [llength $ends]
}

# VERTICAL PLACEMENT
# Row A (PMOS, pins down on metal 2) has its diffusion bottom at y = 0. The
# metal 3 channel lies below it and row B (NMOS, pins up on metal 4) below
# that. Both capacitor bands sit above row A and reach the channel on metal 4.

load pump_core -silent
box values 0 0 0 0

set track_width {wide 1.2 narrow 0.5}
set track_space 0.6
set jog 0.35

# row A pins end above y = -1.0
set y -1.9
set track_y [dict create]
foreach class {wide narrow} {
    set tw [dict get $track_width $class]
    for {set t 0} {$t < [dict get $tracks $class]} {incr t} {
        set y [expr {$y - $tw / 2.0}]
        dict set track_y "$class $t" [grid $y]
        set y [expr {$y - $tw / 2.0 - $track_space}]
    }
}
set channel_bottom $y

proc net_y {net} {
    global track_of track_y
    return [dict get $track_y [dict get $track_of $net]]
}
proc net_half {net} {
    global track_of track_width
    return [expr {[dict get $track_width [lindex [dict get $track_of $net] 0]] / 2.0}]
}

# WELLS AND TAP RINGS

proc tap_ring {x1 y1 x2 y2 well kind} {
    set types [dict create \
        nwell,lv {nsd nsc} nwell,hv {mvnsd mvnsc} \
        psub,lv {psd psc} psub,hv {mvpsd mvpsc} dnwell,lv {psd psc}]
    lassign [dict get $types $well,$kind] diff contact
    # guard_ring fills its inside with sub_type
    set sub [expr {$well eq "nwell" ? "nwell" : "pwell"}]
    set parameters [dict merge $sky130::ruleset \
        [list plus_diff_type $diff plus_contact_type $contact sub_type $sub guard_sub_surround 0 full_metal 1]]
    setbox [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    sky130::guard_ring [grid [expr {$x2 - $x1}]] [grid [expr {$y2 - $y1}]] $parameters
}

# Body tap on a ring side: mcon and a metal 1 pad over the ring's li
proc ring_tap {x y} {
    square li $x $y 0.085
    square mcon $x $y 0.085
    square m1 $x $y 0.2
}

# DEVICES AND THEIR PINS

proc column_a {net x ytop} {
    set ty [net_y $net]
    rect m2 [expr {$x - 0.15}] [expr {$ty - 0.2}] [expr {$x + 0.15}] $ytop
    track_via2 $x $ty
}

proc column_b {net x ybottom} {
    set ty [net_y $net]
    rect m4 [expr {$x - 0.2}] $ybottom [expr {$x + 0.2}] [expr {$ty + 0.225}]
    track_via3 $x $ty
}

proc column_c {net x ytop} {
    set ty [net_y $net]
    rect m4 [expr {$x - 0.2}] [expr {$ty - 0.225}] [expr {$x + 0.2}] $ytop
    track_via3 $x $ty
}

# Row A: diffusion bottom at base, pins at the bottom, gate from the top
proc draw_row_a {groups base} {
    global cells jog
    set row_top $base
    foreach g $groups {
        set group_top $base
        foreach d [dict get $g devices] {
            lassign $d name cell centre offset drain gate source
            set info [dict get $cells $cell]
            set oy [expr {$base - [dict get $info ylo]}]
            place $cell $centre $oy
            set yj [expr {$base - $jog}]
            # source and drain jogs
            foreach {net sign key} [list $source -1 source $drain 1 drain] {
                lassign [dict get $info $key] a b c e
                set px [expr {$centre + $sign * $offset}]
                rect m1 [expr {$centre + $a}] [expr {$yj - 0.4}] [expr {$centre + $c}] [expr {$oy + $b + 0.01}]
                rect m1 [expr {min($centre + $a, $px - 0.2)}] [expr {$yj - 0.4}] [expr {max($centre + $c, $px + 0.2)}] $yj
                via12 $px [expr {$yj - 0.2}]
                column_a $net $px [expr {$yj - 0.05}]
            }
            # gate
            lassign [dict get $info pad] a b c e
            set ptop [expr {$oy + $e}]
            rect m1 [expr {$centre - 0.2}] [expr {$oy + $b}] [expr {$centre + 0.2}] [expr {$ptop + 0.45}]
            via12 $centre [expr {$ptop + 0.25}]
            column_a $gate $centre [expr {$ptop + 0.45}]
            set group_top [expr {max($group_top, $ptop + 0.45)}]
        }
        draw_group $g [expr {$base - 0.6}] [expr {$group_top + 0.5}] a
        set row_top [expr {max($row_top, $group_top + 0.5)}]
    }
    return $row_top
}

# Row B: diffusion top at base, pins at the top, gate from the bottom
proc draw_row_b {groups base} {
    global cells jog
    set row_bottom $base
    foreach g $groups {
        set group_bottom $base
        foreach d [dict get $g devices] {
            lassign $d name cell centre offset drain gate source
            set info [dict get $cells $cell]
            set oy [expr {$base - [dict get $info yhi]}]
            place $cell $centre $oy
            set yj [expr {$base + $jog}]
            foreach {net sign key} [list $source -1 source $drain 1 drain] {
                lassign [dict get $info $key] a b c e
                set px [expr {$centre + $sign * $offset}]
                rect m1 [expr {$centre + $a}] [expr {$oy + $e - 0.01}] [expr {$centre + $c}] [expr {$yj + 0.4}]
                rect m1 [expr {min($centre + $a, $px - 0.2)}] $yj [expr {max($centre + $c, $px + 0.2)}] [expr {$yj + 0.4}]
                stack14 $px [expr {$yj + 0.2}]
                column_b $net $px [expr {$yj + 0.05}]
            }
            lassign [dict get $info pad] a b c e
            set pbottom [expr {$oy + $b}]
            rect m1 [expr {$centre - 0.2}] [expr {$pbottom - 0.45}] [expr {$centre + 0.2}] [expr {$oy + $e}]
            stack14 $centre [expr {$pbottom - 0.25}]
            column_b $gate $centre [expr {$pbottom - 0.45}]
            set group_bottom [expr {min($group_bottom, $pbottom - 0.45)}]
        }
        set extent [draw_group $g [expr {$group_bottom - 0.5}] [expr {$base + 0.6}] b]
        set row_bottom [expr {min($row_bottom, $extent)}]
    }
    return $row_bottom
}

# Well, tap ring and body pin of one group; returns the lowest point drawn
proc draw_group {g ybottom ytop side} {
    set well [dict get $g well]
    set kind [dict get $g kind]
    set x1 [dict get $g left]
    set x2 [dict get $g right]
    set bx [dict get $g body_x]
    set net [dict get $g body]
    set outer [expr {$kind eq "hv" ? 0.145 : 0.085}]
    set lowest [expr {$ybottom - $outer}]

    if {$well eq "nwell"} {
        rect nwell [expr {$x1 - $outer - 0.5}] [expr {$ybottom - $outer - 0.5}] \
            [expr {$x2 + $outer + 0.5}] [expr {$ytop + $outer + 0.5}]
        set lowest [expr {$ybottom - $outer - 0.5}]
    } else {
        rect pwell [expr {$x1 - $outer}] [expr {$ybottom - $outer}] [expr {$x2 + $outer}] [expr {$ytop + $outer}]
    }
    tap_ring $x1 $ybottom $x2 $ytop $well $kind

    if {$side eq "a"} {
        ring_tap $bx $ybottom
        via12 $bx $ybottom
        column_a $net $bx [expr {$ybottom + 0.15}]
    } else {
        ring_tap $bx $ytop
        stack14 $bx $ytop
        column_b $net $bx [expr {$ytop - 0.15}]
    }

    if {$well eq "dnwell"} {
        # n-well ring on the deep n-well edge, tied to the same net as the p-well
        set d1 [expr {$x1 - $outer - 0.7 - 1.03}]
        set d2 [expr {$x2 + $outer + 0.7 + 1.03}]
        set e1 [expr {$ybottom - $outer - 0.7 - 1.03}]
        set e2 [expr {$ytop + $outer + 0.7 + 1.03}]
        setbox $d1 $e1 $d2 $e2
        sky130::deep_nwell_draw
        ring_tap $bx $e2
        stack14 $bx $e2
        set lowest [expr {$e1 - 0.45}]
    }
    return $lowest
}

set top_a [draw_row_a $groups_a 0.0]

# Row B diffusion top: its highest pin stack sits below the channel
set base_b [expr {$channel_bottom - 0.6 - $jog - 0.45 - 3.0}]
draw_row_b $groups_b $base_b

# CAPACITORS

set band2_bottom [expr {$top_a + 2.5}]
set band2_top $band2_bottom
foreach s $small_placed {
    lassign $s name cell origin top bottom plate_x strip_x
    lassign [dict get $cells $cell outline] sx1 sy1 sx2 sy2
    set oy [expr {$band2_bottom - $sy1}]
    place $cell $origin $oy
    lassign [dict get $cells $cell plate] px1 py1 px2 py2
    column_c $top $plate_x [expr {$oy + $py1 + 0.5}]
    lassign [dict get $cells $cell strip] tx1 ty1 tx2 ty2
    column_c $bottom $strip_x [expr {$oy + $ty1 + 0.5}]
    set band2_top [expr {max($band2_top, $oy + $sy2)}]
}

set band1_bottom [expr {$band2_top + 2.5}]
foreach f $flying_placed column $flying_columns {
    lassign $f name cell origin flip top bottom
    lassign [dict get $cells $cell outline] sx1 sy1 sx2 sy2
    set oy [expr {$band1_bottom - $sy1}]
    place $cell $origin $oy $flip
    lassign [dict get $cells $cell plate] px1 py1 px2 py2
    column_c $top $column [expr {$oy + $py1 + 0.5}]
    lassign [dict get $cells $cell strip] tx1 ty1 tx2 ty2
    lassign [cap_x $cell $origin $flip $tx1 $tx2] lo hi
    # plate drive port on the bottom-plate strip
    setbox $lo [expr {$oy + $ty1}] $hi [expr {$oy + $ty2}]
    label $bottom c metal4
    port make [expr {[lsearch $ports $bottom] + 1}]
}

# TRACKS AND LABELS

dict for {net span} $spans {
    lassign $span a b
    set ty [net_y $net]
    set half [net_half $net]
    rect m3 [expr {$a - 0.3}] [expr {$ty - $half}] [expr {$b + 0.3}] [expr {$ty + $half}]
    setbox [expr {$a - 0.3}] [expr {$ty - $half}] [expr {$a + 0.3}] [expr {$ty + $half}]
    label $net c metal3
    if {$net in $ports} {port make [expr {[lsearch $ports $net] + 1}]}
}

select top cell
puts [format "pump_core: %.2f x %.2f um" [magic::i2u [box width]] [magic::i2u [box height]]]

save pump_core
gds write pump_core.gds
quit -noprompt
