# OpenROAD place-and-route of the sign-off block (issue 2, step 7), a plain openroad script.
#
# Floorplan (bottom to top): KIT_ROWS rows of kit stdcells (1.2 V counter), then one
# double-height band, tap | ls0 | tap | ls1 | tap | ls2 | tap | ls3 | tap, exactly as wide as
# the core so the band is packed and needs no double-height filler.  The 3.3 V outputs leave
# through the top edge, right above the shifters' output pins.
#
# Inputs (environment, set by block/run.py): BLOCK_OUT TECH_LEF KIT_LEF CORAL_LEF KIT_LIB
# CORAL_LIB NETLIST SDC KIT_CDL CORAL_CDLS THREADS SEED KIT_ROWS; from the cell table:
# LS_INSTS (the shifter instances of the netlist, ls0 ..), LS_OUT_PINS (the output pin of
# each), TAP_MASTER; and from coral/tech.py TEMPLATE: RAIL_W (Metal1 rails), VDDH_Y /
# VDDH_W (the VDDH Metal3 track in the cell).
# STOP_AFTER=pdn writes pdn.def after the power grid and stops (iteration aid).
# Every check that misses ends the script with an error (exit code 1).

proc env_or {name default} {
    if {[info exists ::env($name)]} { return $::env($name) }
    return $default
}
set ::t0 [clock milliseconds]
proc progress {msg} {
    puts [format "\[block\] %6.1f s  %s" [expr {([clock milliseconds] - $::t0) / 1000.0}] $msg]
    flush stdout
}
proc fail {msg} { puts "\[block\] FAIL: $msg" ; flush stdout ; exit 1 }

set out       $::env(BLOCK_OUT)
set threads   [env_or THREADS 2]
set seed      [env_or SEED 42]
set kit_rows  [env_or KIT_ROWS 4]
if {$kit_rows % 2 != 0} { fail "KIT_ROWS=$kit_rows must be even: the band needs an R0 row (VSS at bottom)" }
set_thread_count $threads
source [file join [file dirname [info script]] checks.tcl]

# --------------------------------------------------------------------------- read
progress "read views and netlist"
read_lef $::env(TECH_LEF)
read_lef $::env(KIT_LEF)
read_lef $::env(CORAL_LEF)
read_liberty $::env(KIT_LIB)
read_liberty $::env(CORAL_LIB)
read_verilog $::env(NETLIST)
link_design counter_ls
read_sdc $::env(SDC)

set db    [ord::get_db]
set block [ord::get_db_block]
set dbu   [$block getDefUnits]
proc um {x} { return [expr {int(round($x * $::dbu))}] }

set tap_master [$db findMaster $::env(TAP_MASTER)]
if {$tap_master eq "NULL"} { fail "no master $::env(TAP_MASTER) in the LEF" }
set ls_insts $::env(LS_INSTS)
set ls_outs  $::env(LS_OUT_PINS)
if {[llength $ls_insts] != [llength $ls_outs]} { fail "LS_INSTS and LS_OUT_PINS differ in length" }
set masters  [list $tap_master]
foreach name $ls_insts {
    set inst [$block findInst $name]
    if {$inst eq "NULL"} { fail "no shifter instance $name in the netlist" }
    dict set ls_master $name [$inst getMaster]
    lappend masters [$inst getMaster]
}
set kit_site   [[$db findMaster sg13g2_inv_1] getSite]
set dh_site    [$tap_master getSite]
foreach m $masters {
    if {[[$m getSite] getName] ne "coral_dh_site"} { fail "[$m getName] site is not coral_dh_site" }
}
set row_h [expr {[$kit_site getHeight] / double($dbu)}]
set site_w [expr {[$kit_site getWidth] / double($dbu)}]
set dh_h  [expr {[$dh_site getHeight] / double($dbu)}]
if {abs($dh_h - 2 * $row_h) > 1e-6} { fail "coral_dh_site height $dh_h is not 2 x $row_h" }

# --------------------------------------------------------------------------- floorplan
set tap_w [expr {[$tap_master getWidth] / double($dbu)}]
set band_order {tap}
set band_w $tap_w
foreach name $ls_insts {
    dict set ls_w $name [expr {[[dict get $ls_master $name] getWidth] / double($dbu)}]
    lappend band_order $name tap
    set band_w [expr {$band_w + [dict get $ls_w $name] + $tap_w}]
}
set margin_x [expr {10 * $site_w}]
set margin_y [expr {2 * $row_h}]
set core_x0 $margin_x
set core_y0 $margin_y
set core_x1 [expr {$core_x0 + $band_w}]
set band_y  [expr {$core_y0 + $kit_rows * $row_h}]
set core_y1 [expr {$band_y + $dh_h}]
set die_x1  [expr {$core_x1 + $margin_x}]
set die_y1  [expr {$core_y1 + $margin_y}]
progress [format "floorplan: die %.2f x %.2f um, core %.2f x %.2f um, band at y=%.2f" \
    $die_x1 $die_y1 $band_w [expr {$core_y1 - $core_y0}] $band_y]
initialize_floorplan -die_area [list 0 0 $die_x1 $die_y1] \
    -core_area [list $core_x0 $core_y0 $core_x1 $core_y1] \
    -site CoreSite -additional_sites coral_dh_site
make_tracks

# Keep the double-height row of the band only; remember it (pdngen must not see it).
set band_row_spec {}
foreach row [$block getRows] {
    if {[[$row getSite] getName] ne "coral_dh_site"} { continue }
    set o [$row getOrigin]
    if {[lindex $o 1] == [um $band_y]} {
        if {[$row getOrient] ne "R0"} { fail "band row at y=$band_y is [$row getOrient], not R0" }
        set band_row_spec [list [$row getName] [lindex $o 0] [lindex $o 1] [$row getSiteCount]]
    }
    odb::dbRow_destroy $row
}
if {$band_row_spec eq {}} { fail "no coral_dh_site row at the band y=$band_y" }

# --------------------------------------------------------------------------- band placement
set x $core_x0
set ntap 0
set ls_x {}
set tap_x {}
foreach slot $band_order {
    if {$slot eq "tap"} {
        set name tap_dh$ntap
        dict set tap_x $ntap $x
        incr ntap
        place_inst -name $name -cell [$tap_master getName] -origin [list $x $band_y] -orientation R0 -status FIRM
        set w $tap_w
    } else {
        place_inst -name $slot -origin [list $x $band_y] -orientation R0 -status FIRM
        dict set ls_x $slot $x
        set w [dict get $ls_w $slot]
    }
    set x [expr {$x + $w}]
}
progress "band placed: [llength $band_order] double-height cells, $ntap taps"

# --------------------------------------------------------------------------- power grid
# Global connections: every cell's VDD/VSS; VDDH only on coral cells.
add_global_connection -net VDD  -pin_pattern {^VDD$}  -power
add_global_connection -net VSS  -pin_pattern {^VSS$}  -ground
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
global_connect

# pdngen trap (KIT-NOTES): with a double-height row present it draws VDD on VSS rails.
# The kit rows under the band (R0 then MX) carry exactly the rails the band needs:
# VSS at band_y, VDD at band_y + 3.78, VSS at band_y + 7.56.
set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDH
define_pdn_grid -name core -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid core -layer Metal1 -width $::env(RAIL_W) -followpins -nets {VDD VSS}
# VDDH: a Metal3 strap over the cells' VDDH track (TEMPLATE.vddh_y within the cell).
# pdngen's -offset is to the strap's centre line, from the core's lower-left corner.
set vddh_y  $::env(VDDH_Y)
set vddh_w  $::env(VDDH_W)
add_pdn_stripe -grid core -layer Metal3 -nets VDDH -width $vddh_w \
    -offset [expr {$band_y + $vddh_y - $core_y0}] -pitch [expr {2 * ($core_y1 - $core_y0)}]
# One vertical TopMetal1 strap per net and tap, centred on the tap: their via stacks
# (Metal1..TopMetal1) then land in the band only inside taps, never in a shifter whose
# inner wiring they could touch.  The straps carry the block's supply pins.  VDDH takes
# the two outer taps: pdngen keeps a strap only between its outermost vias.
set tm1_w 1.80
foreach {net taps} {VDDH {0 4} VDD {1 3} VSS {2}} {
    foreach k $taps {
        set cx [expr {[dict get $tap_x $k] + $tap_w / 2.0 - $core_x0}]
        add_pdn_stripe -grid core -layer TopMetal1 -nets $net -width $tm1_w \
            -offset $cx -pitch $band_w -number_of_straps 1
    }
}
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
add_pdn_connect -grid core -layers {Metal3 TopMetal1}
progress "pdngen"
pdngen
# pdngen trims the Metal3 strap to its outermost vias (the outer taps' centres); the
# VDDH track must run over every cell of the band, so it gets the band's full width back.
set vddh_net [$block findNet VDDH]
set vddh_sw  [lindex [$vddh_net getSWires] 0]
if {$vddh_sw eq ""} { fail "pdngen drew no VDDH grid" }
odb::dbSBox_create $vddh_sw [[ord::get_db_tech] findLayer Metal3] \
    [um $core_x0] [um [expr {$band_y + $vddh_y - $vddh_w / 2.0}]] \
    [um $core_x1] [um [expr {$band_y + $vddh_y + $vddh_w / 2.0}]] STRIPE
if {[env_or STOP_AFTER ""] eq "pdn"} { write_def $out/pdn.def ; exit 0 }

# Now the band takes its double-height row back; the kit rows under it go.
foreach row [$block getRows] {
    set y [lindex [$row getOrigin] 1]
    if {$y >= [um $band_y] && $y < [um $core_y1]} { odb::dbRow_destroy $row }
}
lassign $band_row_spec name ox oy nsites
odb::dbRow_create $block $name $dh_site $ox $oy R0 HORIZONTAL $nsites [$dh_site getWidth]
progress "rows: [llength [$block getRows]] ([expr {$kit_rows}] kit rows + 1 double-height band row)"

# --------------------------------------------------------------------------- pins
# 3.3 V outputs on the top edge, on a Metal2 track above each shifter's output pin.
set m2 [[ord::get_db_tech] findLayer Metal2]
set m2_pitch [expr {[$m2 getPitchX] / double($dbu)}]
set i 0
foreach name $ls_insts out_pin $ls_outs {
    set xpin [find_mterm_center [dict get $ls_master $name] $out_pin]
    set px [expr {[dict get $ls_x $name] + [lindex $xpin 0]}]
    set px [expr {round($px / $m2_pitch) * $m2_pitch}]
    place_pin -pin_name q_hv$i -layer Metal2 -location [list $px $die_y1] -pin_size {0.28 0.8} -placed_status
    incr i
}
# 1.2 V inputs on the left edge (Metal3 tracks) beside the kit rows.
set m3 [[ord::get_db_tech] findLayer Metal3]
set m3_pitch [expr {[$m3 getPitchY] / double($dbu)}]
set py [expr {round(($core_y0 + $row_h) / $m3_pitch) * $m3_pitch}]
place_pin -pin_name clk   -layer Metal3 -location [list 0 $py] -pin_size {0.8 0.28} -placed_status
set py [expr {round(($core_y0 + 3 * $row_h) / $m3_pitch) * $m3_pitch}]
place_pin -pin_name rst_n -layer Metal3 -location [list 0 $py] -pin_size {0.8 0.28} -placed_status

# --------------------------------------------------------------------------- placement
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
progress "global placement"
global_placement -skip_io -density 0.5
progress "detailed placement"
detailed_placement
optimize_mirroring
check_placement -verbose
estimate_parasitics -placement
report_checks -path_delay max -format end

# --------------------------------------------------------------------------- routing
set_routing_layers -signal Metal2-Metal5
progress "global route"
global_route -congestion_iterations 30
progress "detailed route ($threads threads, seed $seed)"
detailed_route -output_drc $out/route_drc.rpt -or_seed $seed -droute_end_iter 64 -verbose 1
set route_viol [count_route_violations $out/route_drc.rpt]
progress "detailed route violations: $route_viol"

# --------------------------------------------------------------------------- fill
# Fill cells only: the kit's decap cells break M1.b (machine notes).
set fillers [env_or FILL_CELLS {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}]
filler_placement $fillers
global_connect
check_placement -verbose

# --------------------------------------------------------------------------- checks
set failures {}
if {$route_viol != 0} { lappend failures "detailed route: $route_viol violations" }
foreach net {VDD VSS VDDH} {
    progress "check_power_grid -net $net"
    if {[catch {check_power_grid -net $net -error_file $out/pg_$net.rpt} err]} {
        lappend failures "check_power_grid $net: $err"
    }
}
set pg_errors [check_instance_power_pins $block {VDD VDD VSS VSS VDDH VDDH}]
foreach e $pg_errors { puts "\[block\] power pin: $e" }
if {[llength $pg_errors]} { lappend failures "[llength $pg_errors] instance power-pin errors" }
progress "instance power pins: [llength $pg_errors] errors over [llength [$block getInsts]] instances"

# --------------------------------------------------------------------------- outputs
write_db      $out/counter_ls.odb
write_def     $out/counter_ls.def
write_verilog $out/counter_ls.v
write_verilog -include_pwr_gnd $out/counter_ls_pg.v
write_cdl -include_fillers -masters [concat [list $::env(KIT_CDL)] $::env(CORAL_CDLS)] $out/counter_ls.cdl
report_design_area

if {[llength $failures]} {
    foreach f $failures { puts "\[block\] FAIL: $f" }
    exit 1
}
progress "flow done: 0 route violations, power grid and power pins clean"
exit 0
