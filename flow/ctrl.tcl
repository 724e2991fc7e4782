proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build ctrl flow]
set results [file join $work results sky130hd ctrl base]
set reports [file join $work reports sky130hd ctrl base]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}

# STOCK FLOW
# A make -j above would hand its job server down, and the stock flow's rules are
# not written for parallel runs.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}
file delete -force $work
file mkdir $work
set command [list make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work]
if {[catch {exec {*}$command >& [file join $work flow.log]} message]} {
    fail "the stock flow stopped, see [file join $work flow.log]: $message"
}

# ROUTED VIEWS
# The timing bench and the extraction read these copies, so a later flow run in
# progress never changes what they read.
foreach {from to} {
    6_final.odb  ctrl.odb
    6_final.gds  ctrl.gds
    6_final.spef ctrl.spef
    6_final.sdc  ctrl.sdc
    6_final.v    ctrl.v
} {
    set source [file join $results $from]
    if {![file exists $source]} {
        fail "the stock flow left no $from"
    }
    file copy -force $source [file join $root build ctrl $to]
}
foreach name {5_route_drc.rpt drt_antennas.log} {
    set source [file join $reports $name]
    if {![file exists $source]} {
        fail "the stock flow left no report $name"
    }
    file copy -force $source [file join $root build ctrl $name]
}
file copy -force [file join $work logs sky130hd ctrl base 5_2_route.log] [file join $root build ctrl route.log]
puts "flow: routed views in [file join $root build ctrl]"
