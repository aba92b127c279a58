# ==========================================================================
# route_trial.tcl    a chip router on one block's abstract
# ==========================================================================
foreach name {BLOCK LEF OUT PDK_ROOT} {
    if {![info exists ::env($name)]} {
        puts "route_trial: $name is not set"
        exit 1
    }
}
set block   $::env(BLOCK)
set out     $::env(OUT)
set lefs    $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
set margin  40.0
file mkdir $out

# --------------------------------------------------------------------------
# libraries
# --------------------------------------------------------------------------
read_lef $lefs/sg13g2_tech.lef
read_lef $lefs/sg13g2_stdcell.lef
read_lef $::env(LEF)

set master [[ord::get_db] findMaster $block]
if {$master eq "NULL"} {
    puts "route_trial: $::env(LEF) holds no macro $block"
    exit 1
}

# --------------------------------------------------------------------------
# netlist: every signal pin of the block to a top-level port
# --------------------------------------------------------------------------
# Supply pins need a power net and a grid, so only signal pins are routed.
set signals {}
foreach mterm [$master getMTerms] {
    if {[lsearch {POWER GROUND} [$mterm getSigType]] < 0} {
        lappend signals [$mterm getName]
    }
}
set netlist [open $out/trial.v w]
puts $netlist "module trial ([join $signals {, }]);"
foreach pin $signals {
    puts $netlist "  inout $pin;"
}
set joins {}
foreach pin $signals {
    lappend joins ".$pin\($pin\)"
}
puts $netlist "  $block block ([join $joins {, }]);"
puts $netlist "endmodule"
close $netlist
read_verilog $out/trial.v
link_design trial

# --------------------------------------------------------------------------
# floorplan: the block in the middle of a die, die pins on every side
# --------------------------------------------------------------------------
set width  [ord::dbu_to_microns [$master getWidth]]
set height [ord::dbu_to_microns [$master getHeight]]
set die_x  [expr {$width + 2 * $margin}]
set die_y  [expr {$height + 2 * $margin}]
initialize_floorplan -die_area "0 0 $die_x $die_y" -core_area "0 0 $die_x $die_y" -site CoreSite
place_inst -name block -location "$margin $margin" -status FIRM
make_tracks
place_pins -hor_layers Metal3 -ver_layers Metal4 -corner_avoidance 10 -min_distance 5

# --------------------------------------------------------------------------
# routing
# --------------------------------------------------------------------------
set_thread_count 2
set_routing_layers -signal Metal2-TopMetal2
global_route -guide_file $out/route.guide -congestion_report_file $out/congestion.rpt
detailed_route -output_drc $out/drc.rpt -droute_end_iter 20

# --------------------------------------------------------------------------
# verdict
# --------------------------------------------------------------------------
set violations 0
if {[file exists $out/drc.rpt]} {
    set report [open $out/drc.rpt]
    foreach line [split [read $report] "\n"] {
        if {[string match "violation type:*" [string trim $line]]} {
            incr violations
        }
    }
    close $report
}
set unrouted {}
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL"} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        lappend unrouted [$net getName]
    }
}
puts "route_trial: $block, [llength $signals] signal pins, $violations violations,\
      [llength $unrouted] nets unrouted $unrouted"
write_def $out/trial.def
if {$violations > 0 || [llength $unrouted] > 0} {
    exit 1
}
