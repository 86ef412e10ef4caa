# OpenROAD flow of block carry16 (issue #5): our double-height cells between kit rows.
# Run by ubmanch/block.py (make block) as: openroad -exit -no_init block/flow.tcl
# Environment (ubmanch/block.py, every value from spec/ubmanch.toml): UBM_ROOT (repo), UBM_OUT
# (build/block), PDK_ROOT, FLOW_HOME, UBM_SDC (the block's constraints, ubmanch/sdc.py), UBM_UTIL
# (utilisation %), UBM_DRT_END_ITER (detailed-route iterations), UBM_WIRE_RC (the wire RC file),
# UBM_SDC_DIGITS (write_sdc precision).
# Input in UBM_OUT besides carry16.v: hbt_zones.txt (HBT zone rail bands per master, ubmanch/block.py).
# Outputs in UBM_OUT: carry16.odb/.def, carry16_routed.v (with power pins), drt.rpt, placement.txt,
# stages.txt, timing_<corner>.txt, applied.sdc (write_sdc), wire_rc.txt, flow_summary.txt.

set root $::env(UBM_ROOT)
set out  $::env(UBM_OUT)
set kit  $::env(PDK_ROOT)/ihp-sg13g2
set std  $kit/libs.ref/sg13g2_stdcell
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

# UBM_LIBS: "corner kit_lib our_lib ..." for every corner of the spec's shipped list (block.flow_env)
set corners {}
foreach {corner k f} $::env(UBM_LIBS) { lappend corners $corner }
define_corners {*}$corners
foreach {corner k f} $::env(UBM_LIBS) { read_liberty -corner $corner $kit/$k }
set our_libs {}
foreach {corner k f} $::env(UBM_LIBS) {
    if {[file exists $root/$f]} {
        read_liberty -corner $corner $root/$f
        lappend our_libs $corner
    }
}

read_verilog $out/carry16.v
link_design carry16

read_sdc $::env(UBM_SDC)

# ------------------------------------------------------------ floorplan
# CoreSite rows plus rows of our 0.48 x 7.56 site ubm_dh (hybrid rows). The core is an
# even number of kit rows: with an odd count OpenROAD's detailed placer put double-height
# cells into the last (single) row, hanging 3.78 um over the core, and check_placement
# still reported 0 problems (our row check in ubmanch/block.py caught it).
# Utilisation: spec [block] utilisation_pct.
set util $::env(UBM_UTIL)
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

# ------------------------------------------------------------ placement
source $::env(UBM_WIRE_RC) ;# one set for every corner (spec [block] wire_rc)
global_placement -density [expr {max(0.55, $util / 100.0 + 0.05)}] -skip_io ;# target a little above the utilisation
detailed_placement
improve_placement
optimize_mirroring
check_placement -verbose
filler_placement {sg13g2_fill_2 sg13g2_fill_1}
check_placement -verbose
stamp place

# ------------------------------------------------------------ power
# After placement: a Metal1 followpin must not cross the HBT zones of our BiCMOS cells (a kit
# npn13G2 where the middle rail would run; VDD goes round it on the cell's own bypass).
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 1.8 -pitch 20.0 -offset 5.0
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
# Cut in odb after pdngen (pdngen trims at routing obstructions, but then stops on the short pieces between zones, PDN-0179 "Unable to repair all channels"): each placed zone's rail band (hbt_zones.txt, from the generator) loses its followpin and every via stack touching it.
pdngen
set block [ord::get_db_block]
set zones [dict create]
set fh [open $out/hbt_zones.txt]
foreach line [split [read $fh] "\n"] {
    if {[llength $line] == 5} { dict lappend zones [lindex $line 0] [lrange $line 1 4] }
}
close $fh
proc overlaps {b X0 Y0 X1 Y1} {
    expr {[$b xMax] > $X0 && [$b xMin] < $X1 && [$b yMax] > $Y0 && [$b yMin] < $Y1}
}
# in the zone box: followpins split, via stacks (all levels, by centre) and their DRCFILL patches removed
proc cut_pdn {block X0 Y0 X1 Y1} {
    set n 0
    foreach net [$block getNets] {
        if {![$net isSpecial]} { continue }
        foreach sw [$net getSWires] {
            set centres {}
            set gone {}
            foreach b [$sw getWires] {
                if {[$b isVia] && [overlaps $b $X0 $Y0 $X1 $Y1]} {
                    lappend centres [list [expr {[$b xMin] + [$b xMax]}] [expr {[$b yMin] + [$b yMax]}]]
                }
            }
            foreach b [$sw getWires] {
                if {[$b isVia] && [list [expr {[$b xMin] + [$b xMax]}] [expr {[$b yMin] + [$b yMax]}]] in $centres} {
                    lappend gone [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
                }
            }
            foreach b [$sw getWires] {
                set t [$b getWireShapeType]
                if {[$b isVia]} {
                    if {[list [$b xMin] [$b yMin] [$b xMax] [$b yMax]] ni $gone} { continue }
                } elseif {$t eq "FOLLOWPIN"} {
                    if {![overlaps $b $X0 $Y0 $X1 $Y1]} { continue }
                    set l [$b getTechLayer]
                    if {[$b xMin] < $X0} { odb::dbSBox_create $sw $l [$b xMin] [$b yMin] $X0 [$b yMax] $t }
                    if {[$b xMax] > $X1} { odb::dbSBox_create $sw $l $X1 [$b yMin] [$b xMax] [$b yMax] $t }
                } elseif {$t eq "DRCFILL"} {
                    set hit [overlaps $b $X0 $Y0 $X1 $Y1]
                    foreach g $gone { if {[overlaps $b {*}$g]} { set hit 1 } }
                    if {!$hit} { continue }
                } else {
                    continue
                }
                odb::dbSBox_destroy $b
                incr n
            }
        }
    }
    return $n
}
set hbt_zones 0
set hbt_cut 0
foreach inst [$block getInsts] {
    set m [[$inst getMaster] getName]
    if {![dict exists $zones $m]} { continue }
    set bb [$inst getBBox]
    set fx [expr {[$inst getOrient] in {MY R180}}]
    set fy [expr {[$inst getOrient] in {MX R180}}]
    foreach z [dict get $zones $m] {
        lassign $z x0 y0 x1 y1
        set X0 [expr {$fx ? [$bb xMax] - $x1 : [$bb xMin] + $x0}]
        set Y0 [expr {$fy ? [$bb yMax] - $y1 : [$bb yMin] + $y0}]
        incr hbt_cut [cut_pdn $block $X0 $Y0 [expr {$X0 + $x1 - $x0}] [expr {$Y0 + $y1 - $y0}]]
        incr hbt_zones
    }
}
puts "UBM hbt_zones $hbt_zones pdn_shapes_cut $hbt_cut"
stamp pdn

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
    -droute_end_iter $::env(UBM_DRT_END_ITER) -verbose 1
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
# wire RC in force per corner at full precision, in setRC.tcl's units (report_layer_rc prints 3 digits)
proc write_wire_rc {path corners} {
    set tech [est::get_db_tech_checked]
    set n [$tech getRoutingLayerCount]
    set r_ui [sta::resistance_sta_ui 1.0]
    set per_d [expr {1.0 / [sta::distance_sta_ui 1.0]}]
    set c_ui [sta::capacitance_sta_ui 1.0]
    set fh [open $path w]
    puts $fh "units [sta::unit_scale_abbrev_suffix resistance] [sta::unit_scale_abbrev_suffix capacitance] [sta::unit_scale_abbrev_suffix distance]"
    foreach corner $corners {
        set sc [sta::find_scene $corner]
        for {set i 1} {$i <= $n} {incr i} {
            set l [$tech findRoutingLayer $i]
            puts $fh [format "%s layer %s %.12g %.12g" $corner [$l getName] \
                [expr {[est::layer_resistance $l $sc] * $r_ui * $per_d}] [expr {[est::layer_capacitance $l $sc] * $c_ui * $per_d}]]
            if {$i < $n} {
                set v [$l getUpperLayer]
                puts $fh [format "%s via %s %.12g" $corner [$v getName] [expr {[est::layer_resistance $v $sc] * $r_ui}]]
            }
        }
        puts $fh [format "%s wire signal %.12g %.12g" $corner [expr {[est::wire_signal_resistance $sc] * $r_ui * $per_d}] \
            [expr {[est::wire_signal_capacitance $sc] * $c_ui * $per_d}]]
        puts $fh [format "%s wire clock %.12g %.12g" $corner [expr {[est::wire_clk_resistance $sc] * $r_ui * $per_d}] \
            [expr {[est::wire_clk_capacitance $sc] * $c_ui * $per_d}]]
    }
    close $fh
}
write_wire_rc $out/wire_rc.txt $corners
foreach corner $corners {
    report_checks -corner $corner -path_delay max -format full_clock_expanded \
        -fields {slew cap input_pins fanout} -digits 3 -group_path_count 1 > $out/timing_$corner.txt
    # the static chain, then the NORA and the BiCMOS parts (discrete stages, a wide gate, the slices),
    # those through clock and data arcs
    foreach {tag pin} {static u_st15/Y dyn u_dy7/Y wide u_wp8/Y slices u_ds1/CO
                       bi u_bi7/Y biwide u_bwp8/Y bislices u_bs1/CO} {
        if {[get_pins -quiet $pin] ne ""} {
            report_checks -corner $corner -path_delay max -through [get_pins $pin] -format full_clock_expanded \
                -fields {slew cap input_pins fanout} -digits 3 > $out/timing_${tag}_$corner.txt
        } else {
            set fh [open $out/timing_${tag}_$corner.txt w]; puts $fh "no pin $pin"; close $fh
        }
    }
}
write_sdc -digits $::env(UBM_SDC_DIGITS) $out/applied.sdc ;# what the flow applied, for ubmanch/sdc.py
set core [[ord::get_db_block] getCoreArea]
set die [[ord::get_db_block] getDieArea]
set fh [open $out/flow_summary.txt w]
puts $fh "die_um [expr {[$die dx] / 1000.0}] [expr {[$die dy] / 1000.0}]"
puts $fh "core_um [expr {[$core dx] / 1000.0}] [expr {[$core dy] / 1000.0}]"
puts $fh "our_libs $our_libs"
set libs_read {}
foreach l [get_libs *] { lappend libs_read [get_name $l] }
puts $fh "libs_read [lsort $libs_read]"
close $fh
stamp done
