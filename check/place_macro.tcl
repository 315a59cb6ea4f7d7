foreach name {PLACE_LEF PLACE_LIBERTY PLACE_NETLIST PLACE_TOP PLACE_REPORT PDK_ROOT FLOW_HOME} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "place_macro: $name is not set"
    }
}
set pdk [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set platform [file join $::env(FLOW_HOME) platforms sky130hd]

# VIEWS
read_lef [file join $pdk techlef sky130_fd_sc_hd__nom.tlef]
read_lef [file join $pdk lef sky130_fd_sc_hd.lef]
read_lef $::env(PLACE_LEF)
read_liberty [file join $pdk lib sky130_fd_sc_hd__tt_025C_1v80.lib]
read_liberty $::env(PLACE_LIBERTY)
read_verilog $::env(PLACE_NETLIST)
link_design $::env(PLACE_TOP)

set block [ord::get_db_block]
set macros {}
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getName] eq "tsense"} {
        lappend macros $instance
    }
}
if {[llength $macros] != 1} {
    error "place_macro: the netlist holds [llength $macros] instances of tsense, not one"
}
set macro [lindex $macros 0]

# FLOORPLAN
initialize_floorplan -die_area {0 0 300 300} -core_area {10 10 290 290} -site unithd
source [file join $platform make_tracks.tcl]

# The netlist leaves the power pins out, as one synthesised without
# USE_POWER_PINS does, so global connections join them to the supply nets.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# PLACEMENT
place_macro -macro_name [$macro getName] -location {80 50} -orientation R0
place_pins -hor_layers met3 -ver_layers met2

# ROUTING
set_routing_layers -signal met1-met5
global_route -verbose -congestion_report_file [file join [file dirname $::env(PLACE_REPORT)] congestion.rpt]
detailed_route -output_drc [file join [file dirname $::env(PLACE_REPORT)] drc.rpt] -verbose 0
write_def [file join [file dirname $::env(PLACE_REPORT)] top.def]

# REPORT
proc box {rect} {
    return "[$rect xMin] [$rect yMin] [$rect xMax] [$rect yMax]"
}

set report [open $::env(PLACE_REPORT) w]
set master [$macro getMaster]
puts $report "dbu [[ord::get_db_tech] getDbUnitsPerMicron]"
puts $report "master [$master getName] [$master getWidth] [$master getHeight]"
puts $report "instance [$macro getName] [$master getName] [$macro getPlacementStatus] [box [$macro getBBox]]"
puts $report "core [box [$block getCoreArea]]"

foreach iterm [$macro getITerms] {
    set mterm [$iterm getMTerm]
    set net [$iterm getNet]
    if {$net eq "NULL"} {
        set net_name - ; set special 0
    } else {
        set net_name [$net getName] ; set special [$net isSpecial]
    }
    puts $report "lef_pin [$mterm getName] [$mterm getIoType] [$mterm getSigType] $net_name $special"
}

set ports [[sta::find_liberty_cell tsense] liberty_port_iterator]
while {[$ports has_next]} {
    set port [$ports next]
    puts $report "liberty_pin [$port name] [sta::liberty_port_direction $port]"
}
$ports finish

# The wire's vertices, which the check looks for inside each end's pin
foreach iterm [$macro getITerms] {
    set net [$iterm getNet]
    if {$net eq "NULL" || [$net isSpecial]} {
        continue
    }
    set name [[$iterm getMTerm] getName]
    set layers {}
    foreach mpin [[$iterm getMTerm] getMPins] {
        foreach shape [$mpin getGeometry] {
            lappend layers [[$shape getTechLayer] getName]
        }
    }
    puts $report "pin_box $name [join [lsort -unique $layers] ,] [box [$iterm getBBox]]"
    foreach bterm [$net getBTerms] {
        foreach bpin [$bterm getBPins] {
            foreach shape [$bpin getBoxes] {
                puts $report "port_box $name [[$shape getTechLayer] getName] [box $shape]"
            }
        }
    }
    set wire [$net getWire]
    if {$wire eq "NULL"} {
        continue
    }
    set decoder [odb::dbWireDecoder]
    $decoder begin $wire
    while {[set step [$decoder next]] != $odb::dbWireDecoder_END_DECODE} {
        if {$step == $odb::dbWireDecoder_POINT || $step == $odb::dbWireDecoder_POINT_EXT} {
            puts $report "vertex $name [[$decoder getLayer] getName] [lrange [$decoder getPoint] 0 1]"
        }
    }
}
puts $report "violations [drt::detailed_route_num_drvs]"
close $report
