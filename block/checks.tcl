# Checks for block/flow.tcl that fail loudly.  Each returns a count or a list of errors.

# Centre (um, master coordinates) of a master pin's bounding box.
proc find_mterm_center {master pin} {
    set mterm [$master findMTerm $pin]
    if {$mterm eq "NULL"} { error "[$master getName] has no pin $pin" }
    set box [$mterm getBBox]
    set dbu [[ord::get_db_block] getDefUnits]
    return [list [expr {([$box xMin] + [$box xMax]) / 2.0 / $dbu}] \
                 [expr {([$box yMin] + [$box yMax]) / 2.0 / $dbu}]]
}

# Number of violations in a detailed_route -output_drc report (written even when empty;
# a missing report is an error, not a pass).
proc count_route_violations {path} {
    if {![file exists $path]} { error "no detailed-route report $path" }
    set fh [open $path r]
    set n 0
    while {[gets $fh line] >= 0} {
        if {[string match -nocase "*violation type*" $line]} { incr n }
    }
    close $fh
    return $n
}

# A master-coordinate box {x0 y0 x1 y1} in block coordinates (dbTransform.apply is not
# reachable from Tcl for a Rect).
proc _transform_box {t x0 y0 x1 y1} {
    lassign [$t getOffset] ox oy
    switch [$t getOrient] {
        R0    { set p [list $x0 $y0 $x1 $y1] }
        MX    { set p [list $x0 [expr {-$y1}] $x1 [expr {-$y0}]] }
        MY    { set p [list [expr {-$x1}] $y0 [expr {-$x0}] $y1] }
        R180  { set p [list [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]] }
        default { error "orientation [$t getOrient] not handled" }
    }
    lassign $p a b c d
    return [list [expr {$a + $ox}] [expr {$b + $oy}] [expr {$c + $ox}] [expr {$d + $oy}]]
}

# Do the intervals {{a0 a1} ...} together cover [x0, x1]?
proc _covers {spans x0 x1} {
    set reach $x0
    foreach s [lsort -real -index 0 $spans] {
        if {[lindex $s 0] > $reach} { break }
        set reach [expr {max($reach, [lindex $s 1])}]
    }
    return [expr {$reach >= $x1}]
}

proc _overlap {a b} {
    # strictly positive common area of two {x0 y0 x1 y1} boxes
    expr {min([lindex $a 2], [lindex $b 2]) > max([lindex $a 0], [lindex $b 0]) &&
          min([lindex $a 3], [lindex $b 3]) > max([lindex $a 1], [lindex $b 1])}
}

# Special-wire (power grid) shapes per layer: dict layer -> list of {net x0 y0 x1 y1}.
proc _pg_shapes {block} {
    set shapes [dict create]
    foreach net [$block getNets] {
        if {![$net isSpecial]} { continue }
        foreach sw [$net getSWires] {
            foreach sb [$sw getWires] {
                if {[$sb isVia]} { continue }
                set l [[$sb getTechLayer] getName]
                dict lappend shapes $l [list [$net getName] [$sb xMin] [$sb yMin] [$sb xMax] [$sb yMax]]
            }
        }
    }
    return $shapes
}

# Every instance's power and ground pins, logically and geometrically:
#  - the pin's net is the one its name says (net_of_pin: dict pin name -> net name);
#    an unknown supply pin name is an error, so a new cell can't slip through;
#  - no pin shape overlaps a power-grid shape of another net on its layer (the pdngen
#    hybrid-row trap draws VDD over VSS rails and nothing else reports it);
#  - every rail (a pin shape as wide as the cell) lies on a grid shape of its own net;
#  - every pin has at least one shape on a grid shape of its own net.
proc check_instance_power_pins {block net_of_pin} {
    set errors {}
    set pg [_pg_shapes $block]
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        set iname [$inst getName]
        set width [$master getWidth]
        set t [$inst getTransform]
        foreach iterm [$inst getITerms] {
            set mterm [$iterm getMTerm]
            set sig [$mterm getSigType]
            if {$sig ne "POWER" && $sig ne "GROUND"} { continue }
            set pin [$mterm getName]
            if {![dict exists $net_of_pin $pin]} {
                lappend errors "$iname ([$master getName]) has supply pin $pin of unknown net"
                continue
            }
            set want [dict get $net_of_pin $pin]
            set net [$iterm getNet]
            set have [expr {$net eq "NULL" ? "<none>" : [$net getName]}]
            if {$have ne $want} {
                lappend errors "$iname pin $pin on net $have, expected $want"
                continue
            }
            set on_own 0
            foreach mpin [$mterm getMPins] {
                foreach geom [$mpin getGeometry] {
                    set layer [$geom getTechLayer]
                    if {$layer eq "NULL"} { continue }
                    set lname [$layer getName]
                    set box [_transform_box $t [$geom xMin] [$geom yMin] [$geom xMax] [$geom yMax]]
                    set is_rail [expr {[$geom xMax] - [$geom xMin] == $width}]
                    set touched 0
                    set spans {}
                    if {[dict exists $pg $lname]} {
                        foreach s [dict get $pg $lname] {
                            set sbox [lrange $s 1 4]
                            if {![_overlap $box $sbox]} { continue }
                            if {[lindex $s 0] ne $want} {
                                lappend errors "$iname pin $pin ($want) shape $box on $lname overlaps grid net [lindex $s 0]"
                                continue
                            }
                            set touched 1
                            # grid shapes spanning the rail's whole height count towards cover
                            if {[lindex $sbox 1] <= [lindex $box 1] && [lindex $sbox 3] >= [lindex $box 3]} {
                                lappend spans [list [lindex $sbox 0] [lindex $sbox 2]]
                            }
                        }
                    }
                    if {$touched} { set on_own 1 }
                    if {$is_rail && ![_covers $spans [lindex $box 0] [lindex $box 2]]} {
                        lappend errors "$iname pin $pin rail $box on $lname not covered by the $want grid"
                    }
                }
            }
            if {!$on_own} { lappend errors "$iname pin $pin touches no $want grid shape" }
        }
    }
    return $errors
}
