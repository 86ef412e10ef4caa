# OpenROAD flow of block carry16 (issue #5): our double-height cells between kit rows.
# Run by ubmanch/block.py (make block) as: openroad -exit -no_init block/flow.tcl
# Environment: UBM_ROOT (repo), UBM_OUT (build/block), PDK_ROOT, UBM_PERIOD (ns).
# Outputs in UBM_OUT: carry16.odb/.def, carry16_routed.v (with power pins),
# drt.rpt, placement.txt, stages.txt, timing_<corner>.txt, flow_summary.txt.

set root $::env(UBM_ROOT)
set out  $::env(UBM_OUT)
set kit  $::env(PDK_ROOT)/ihp-sg13g2
set std  $kit/libs.ref/sg13g2_stdcell
set period [expr {[info exists ::env(UBM_PERIOD)] ? $::env(UBM_PERIOD) : 4.0}]
set t0 [clock milliseconds]
proc stamp {what} {
    global t0 out
    set fh [open $out/stages.txt a]
    puts $fh "$what [expr {([clock milliseconds] - $t0) / 1000.0}]"
    close $fh
}
file delete -force $out/stages.txt

# ------------------------------------------------------------ libraries
read_lef $std/lef/sg13g2_tech.lef
read_lef $std/lef/sg13g2_stdcell.lef
read_lef $root/views/ubmanch.lef

define_corners typ slow
read_liberty -corner typ  $std/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner slow $std/lib/sg13g2_stdcell_slow_1p08V_125C.lib
set our_libs {}
foreach {corner f} {typ views/ubmanch_typ.lib slow views/ubmanch_slow.lib} {
    if {[file exists $root/$f]} {
        read_liberty -corner $corner $root/$f
        lappend our_libs $corner
    }
}

read_verilog $out/carry16.v
link_design carry16

create_clock -name clk -period $period [get_ports clk]
set_input_delay  0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [delete_from_list [all_inputs] [get_ports clk]]

# ------------------------------------------------------------ floorplan
# CoreSite rows plus rows of our 0.48 x 7.56 site ubm_dh (hybrid rows). The core is an
# even number of kit rows: with an odd count OpenROAD's detailed placer put double-height
# cells into the last (single) row, hanging 3.78 um over the core, and check_placement
# still reported 0 problems (our row check in ubmanch/block.py caught it).
set util [expr {[info exists ::env(UBM_UTIL)] ? $::env(UBM_UTIL) : 45}]
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set m [$inst getMaster]
    set area [expr {$area + [$m getWidth] * [$m getHeight] / 1.0e6}]
}
set dh 7.56
set sw 0.48
set mx 3.84 ;# margins: x a multiple of the site width, y one kit row
set my 3.78
set side [expr {sqrt($area * 100.0 / $util)}]
set ch [expr {ceil($side / $dh) * $dh}]
set cw [expr {ceil($area * 100.0 / $util / $ch / $sw) * $sw}]
initialize_floorplan -site CoreSite -additional_sites ubm_dh \
    -die_area [list 0 0 [expr {$cw + 2 * $mx}] [expr {$ch + 2 * $my}]] \
    -core_area [list $mx $my [expr {$mx + $cw}] [expr {$my + $ch}]]

# tracks from the kit's tracks.info (our pins sit on its Metal2 x grid), not ORFS's make_tracks.tcl
set fh [open $kit/libs.tech/librelane/sg13g2_stdcell/tracks.info]
set tr [dict create]
foreach line [split [read $fh] "\n"] {
    if {[llength $line] == 4} {
        lassign $line layer dir off pitch
        dict set tr $layer $dir [list $off $pitch]
    }
}
close $fh
dict for {layer d} $tr {
    lassign [dict get $d X] xo xp
    lassign [dict get $d Y] yo yp
    make_tracks $layer -x_offset $xo -x_pitch $xp -y_offset $yo -y_pitch $yp
}

place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 0.96
stamp floorplan

# ------------------------------------------------------------ power
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 1.8 -pitch 20.0 -offset 5.0
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
pdngen
stamp pdn

# ------------------------------------------------------------ placement
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
global_placement -density 0.55 -skip_io
detailed_placement
improve_placement
optimize_mirroring
check_placement -verbose
filler_placement {sg13g2_fill_2 sg13g2_fill_1}
check_placement -verbose
stamp place

set fh [open $out/placement.txt w]
foreach row [[ord::get_db_block] getRows] {
    set o [$row getOrigin]
    puts $fh "ROW [$row getName] [[$row getSite] getName] [lindex $o 0] [lindex $o 1] [$row getOrient] [$row getSiteCount]"
}
foreach inst [[ord::get_db_block] getInsts] {
    set o [$inst getOrigin]
    set m [$inst getMaster]
    puts $fh "INST [$inst getName] [$m getName] [lindex $o 0] [lindex $o 1] [$inst getOrient] [$m getWidth] [$m getHeight] [$m getType]"
}
close $fh

# ------------------------------------------------------------ routing
set_routing_layers -signal Metal1-Metal5
global_route -allow_congestion
detailed_route -output_drc $out/drt.rpt \
    -droute_end_iter 64 -verbose 1
stamp route

# ------------------------------------------------------------ outputs
write_db $out/carry16.odb
write_def $out/carry16.def
write_verilog -include_pwr_gnd $out/carry16_routed.v

# ------------------------------------------------------------ pin access
# Read from carry16.odb afterwards by ubmanch/block.py (openroad -python): the
# full per-instance access-point lists are not reachable from Tcl (see there).

# ------------------------------------------------------------ timing
estimate_parasitics -global_routing
foreach corner {typ slow} {
    report_checks -corner $corner -path_delay max -format full_clock_expanded \
        -fields {slew cap input_pins fanout} -digits 3 -group_path_count 1 > $out/timing_$corner.txt
    # the static chain, the NORA chain, a wide gate and the NORA slices (the last three through clock and data arcs)
    foreach {tag pin} {static u_st15/Y dyn u_dy7/Y wide u_wp8/Y slices u_ds1/CO} {
        if {[get_pins -quiet $pin] ne ""} {
            report_checks -corner $corner -path_delay max -through [get_pins $pin] -format full_clock_expanded \
                -fields {slew cap input_pins fanout} -digits 3 > $out/timing_${tag}_$corner.txt
        } else {
            set fh [open $out/timing_${tag}_$corner.txt w]; puts $fh "no pin $pin"; close $fh
        }
    }
}
set core [[ord::get_db_block] getCoreArea]
set die [[ord::get_db_block] getDieArea]
set fh [open $out/flow_summary.txt w]
puts $fh "die_um [expr {[$die dx] / 1000.0}] [expr {[$die dy] / 1000.0}]"
puts $fh "core_um [expr {[$core dx] / 1000.0}] [expr {[$core dy] / 1000.0}]"
puts $fh "our_libs $our_libs"
puts $fh "period_ns $period"
close $fh
stamp done
