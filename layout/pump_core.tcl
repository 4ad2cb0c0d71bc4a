# DEVICE CONNECTIONS
# Nets by role: OWN is the branch's pumping node, OTHER the opposite branch's,
# IN and OUT the stage input and output, PW, NW and DN the branch's p-well,
# n-well and the stage's deep n-well. Columns alternate between the two nets
# of "columns", the first one on the outer columns.
#   name     kind  w   row  columns      gate
set branch_devices {
    {switch_n   n   5   1   {OWN IN}     OTHER}
    {follow_n1  n   6   1   {PW IN}      OWN}
    {follow_n2  n   6   1   {PW OWN}     IN}
    {switch_p   p   10  2   {OWN OUT}    OTHER}
    {follow_p1  p   2   2   {NW OWN}     OUT}
    {follow_p2  p   2   2   {NW OUT}     OWN}
}
set stage_devices {
    {deep_1     p   10  1   {DN IN}      OUT}
    {deep_2     p   10  1   {DN OUT}     IN}
}
set switch_fingers {4 6 5 3}      ;# 5 um NMOS and 10 um PMOS fingers per stage
set mim_rows {1 3 2 1}            ;# rows of ten stacked unit pairs per branch
set mim_columns 10

# UNITS AND PAINT
# Internal units are 5 nm. Contacts wait until every wire is painted, because
# painting metal over a contact in the same cell removes the contact.
proc i {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

set contacts {}
proc cut {layer x1 y1 x2 y2} {
    lappend ::contacts [list $layer $x1 $y1 $x2 $y2]
}

# a cut with its landing squares on the metals either side
proc contact {cut lower lower_size upper upper_size half x y} {
    square $lower $x $y $lower_size
    square $upper $x $y $upper_size
    cut $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc mcon {x y} { contact mcon locali 0.27 metal1 0.29 0.085 $x $y }
proc via1 {x y} { contact via1 metal1 0.32 metal2 0.32 0.13 $x $y }
proc via2 {x y} { contact via2 metal2 0.38 metal3 0.36 0.14 $x $y }
proc via3 {x y} { contact via3 metal3 0.40 metal4 0.36 0.16 $x $y }
proc via4 {x y} { contact via4 metal4 1.18 metal5 1.6 0.59 $x $y }

# contact field, cut into an array when the GDS is written
proc via_field {layer x1 y1 x2 y2} {
    lassign [expr {$layer eq "via3" ? {metal3 0.04 metal4 0.02} : {metal4 0.0 metal5 0.21}}] \
        lower lower_grow upper upper_grow
    foreach metal [list $lower $upper] grow [list $lower_grow $upper_grow] {
        rect $metal [expr {min($x1, $x2) - $grow}] [expr {min($y1, $y2) - $grow}] \
            [expr {max($x1, $x2) + $grow}] [expr {max($y1, $y2) + $grow}]
    }
    cut $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}
proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc port_label {name layer x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
}

# KIT DEVICES
# Each size is drawn once by the kit's generator into a cell of its own.
set finger_pitch 0.79
proc device_cell {kind w nf} {
    set name pump_[set kind]fet_w[string map {. p} $w]_nf$nf
    if {[lsearch [cellname list allcells] $name] < 0} {
        set generator [expr {$kind eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
        set parameters [dict merge [sky130::${generator}_defaults] [list w $w l 0.5 nf $nf]]
        cellname create $name
        load $name
        sky130::${generator}_draw $parameters
        set ::ring($name) [lmap v [property FIXED_BBOX] {expr {$v / 200.0}}]
        load pump_core
    }
    return $name
}

# Every unit stacks a cap_mim_m3_2 (metal4 to metal5) over a cap_mim_m3_1
# (metal3 to metal4), so metal4 is the pumping node and metal3 and metal5 the
# driven node. No via3 may lie under cap2m or within 0.14 um of it (cap2m.8),
# which neither Magic nor the KLayout deck checks. The lower device therefore
# has a 1 um top plate contact along its west edge, and the narrower upper
# device starts 0.265 um east of it, mirrored so that its metal5 contact column
# lies beyond the west edge, clear of the via3 field. Its east edge keeps the
# 1.34 um of cap2m.11 to the lower device's own metal4 contact column.
set lower_w 20.7
set upper_w 19.0
set stack_shift -1.445
proc mim_unit {} {
    if {[lsearch [cellname list allcells] pump_mim_stack] >= 0} { return pump_mim_stack }
    foreach {device name w coverage} [list cap_mim_m3_1 pump_mim_m3 $::lower_w +5 \
            cap_mim_m3_2 pump_mim_m4 $::upper_w 20] {
        set parameters [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
            [list w $w l 20 nx 1 ny 1 ccov $coverage]]
        cellname create $name
        load $name
        sky130::sky130_fd_pr__${device}_draw $parameters
    }
    cellname create pump_mim_stack
    load pump_mim_stack
    box values 0 0 0 0
    getcell pump_mim_m3 child 0 0
    box values [i $::stack_shift] 0 [i $::stack_shift] 0
    getcell pump_mim_m4 h child 0 0
    load pump_core
    return pump_mim_stack
}

# Columns keep their metal4 and metal5 plates apart, because the lower device's
# metal4 contact column lies between them. Metal3 is one sheet. The upper
# device's metal5 contact columns are joined down each column, because rows
# sit closer than the 1.6 um metal5 spacing.
proc mim_array {rows} {
    set name pump_mim_${::mim_columns}x$rows
    if {[lsearch [cellname list allcells] $name] >= 0} { return $name }
    set unit [mim_unit]
    cellname create $name
    load $name
    for {set column 0} {$column < $::mim_columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set x [expr {$column * $::unit_dx}]
            set y [expr {$row * $::unit_dy}]
            box values [i $x] [i $y] [i $x] [i $y]
            getcell $unit child 0 0
        }
    }
    set right [expr {($::mim_columns - 1) * $::unit_dx}]
    set top [expr {($rows - 1) * $::unit_dy}]
    rect metal3 -11.28 -10.2 [expr {$right + 11.28}] [expr {$top + 10.2}]
    for {set column 0} {$column < $::mim_columns} {incr column} {
        set x [expr {$column * $::unit_dx}]
        rect metal4 [expr {$x - 12.69}] -10.4 [expr {$x + 9.8}] [expr {$top + 10.4}]
        rect metal5 [expr {$x - 2.08}] -9.92 [expr {$x + 1.88}] [expr {$top + 9.92}]
        rect metal5 [expr {$x - 12.8}] -10.405 [expr {$x - 11.2}] [expr {$top + 10.405}]
    }
    load pump_core
    return $name
}

proc place {cell x y {orientation ""}} {
    box values [i $x] [i $y] [i $x] [i $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
}

# CONNECTIONS TO TRACKS
# Every device terminal drops a metal2 stub to a metal3 track of its channel:
# gate tracks above row 1 (top) and below row 2 (bottom), terminal tracks
# between the rows (upper for row 1, lower for row 2).
proc attach {stage channel net x y} {
    set track_y [dict get $::track_y $channel $net]
    via1 $x $y
    vwire metal2 $x $y $track_y 0.30
    via2 $x $track_y
    dict lappend ::track_x $stage,$channel,$net $x
}

proc draw_device {stage cell kind w nf x y side nets columns gate row} {
    set ring $::ring($cell)
    set half_width [lindex $ring 2]
    set half_height [lindex $ring 3]
    place $cell $x $y

    # terminals toward the middle channels, gate toward the outer ones
    if {$row == 1} {
        set toward -1
        set terminal_channel upper
        set gate_channel top
        set body_channel upper
    } else {
        set toward 1
        set terminal_channel lower
        set gate_channel bottom
        set body_channel lower
    }

    # source and drain columns, counted from the axis side
    for {set column 0} {$column <= $nf} {incr column} {
        set cx [expr {$x - $side * ($column - $nf / 2.0) * $::finger_pitch}]
        set net [dict get $nets [lindex $columns [expr {$column % 2}]]]
        set cy [expr {$y + $toward * ($w / 2.0 - 0.30)}]
        attach $stage $terminal_channel $net $cx $cy
    }

    # gate strap over the kit's poly contact pads
    set pad_top [expr {$w / 2.0 + ($kind eq "n" ? 0.39 : 0.435)}]
    set pad_bottom [expr {$pad_top - 0.23}]
    set first [expr {$x - ($nf - 1) / 2.0 * $::finger_pitch}]
    set last [expr {$x + ($nf - 1) / 2.0 * $::finger_pitch}]
    set gy [expr {$y - $toward * ($pad_top + 0.19)}]
    rect metal1 [expr {$first - 0.23}] [expr {$y - $toward * $pad_bottom}] \
        [expr {$last + 0.23}] [expr {$gy - $toward * 0.16}]
    set gx [expr {$x - $side * (($nf - 1) / 2 - ($nf - 1) / 2.0) * $::finger_pitch}]
    attach $stage $gate_channel [dict get $nets $gate] $gx $gy

    # well tap at both ring corners on the terminal side
    set body [dict get $nets [expr {$kind eq "n" ? "PW" : ($row == 1 ? "DN" : "NW")}]]
    foreach corner {-1 1} {
        set tx [expr {$x + $corner * $half_width}]
        set ty [expr {$y + $toward * $half_height}]
        set vy [expr {$ty + $toward * 0.55}]
        mcon $tx $ty
        vwire metal1 $tx $ty $vy 0.29
        attach $stage $body_channel $body $tx $vy
    }
}

# FLOORPLAN
# Stage k sits in band k, stage 1 at the bottom. Branch A is drawn at negative
# x and branch B is its mirror image. Distances below are from the axis.
set track_pitch 1.2
set channel_nets {
    bottom {IN OUT OWN_A OWN_B}
    lower  {NW_A NW_B OWN_A OWN_B OUT IN}
    upper  {OUT IN OWN_A OWN_B PW_A PW_B DN}
    top    {IN OUT OWN_A OWN_B}
}
set strip_half 2.7                ;# n-well strip holding the deep n-well followers
set well_gap 0.925                ;# p-well paint to n-well edge
set nmos_gap 0.8                  ;# between NMOS rings, for the 0.7 um HV N+ implant spacing
set nwell_margin 0.475            ;# kit n-well paint beyond the ring centre line
set nwell_axis 1.1                ;# half the gap between the A and B n-wells, over 2.0 um for HV
set riser_own 17.8
set riser_even 18.6
set riser_odd 19.4
set ring_u 20.6                   ;# substrate ring, vertical bars
set spine_u {23.0 25.0 27.0 29.0}
set array_u 34.0                  ;# inner m3 edge of the MIM arrays
set unit_dx 24.4                  ;# stacked unit pitch, 0.4 um between unrelated wide m4
set unit_dy 21.6                  ;# kit MIM array pitch

proc net_of {stage role} {
    if {$role eq "IN"} {
        return [expr {$stage == 1 ? "VIN" : "N[expr {$stage - 1}]"}]
    }
    return [expr {$stage == 4 ? "VOUT" : "N$stage"}]
}

cellname create pump_core
load pump_core

set track_x {}
set band_bottom 0.0
set core_bands {}
foreach stage {1 2 3 4} nf $switch_fingers rows $mim_rows {
    set y0 $band_bottom

    # channel heights and rows
    set track_y {}
    set y [expr {$y0 + 2.4}]
    foreach role [dict get $channel_nets bottom] { dict set track_y bottom $role $y; set y [expr {$y + $track_pitch}] }
    set row2_y [expr {$y + 6.6}]
    set y [expr {$row2_y + 6.5 + 1.6}]
    foreach role [dict get $channel_nets lower] { dict set track_y lower $role $y; set y [expr {$y + $track_pitch}] }
    foreach role [dict get $channel_nets upper] { dict set track_y upper $role $y; set y [expr {$y + $track_pitch}] }
    set row1_y [expr {$y + 1.4 + 6.9}]
    set y [expr {$row1_y + 6.9 + 1.6}]
    foreach role [dict get $channel_nets top] { dict set track_y top $role $y; set y [expr {$y + $track_pitch}] }
    set core_top [expr {$y + 1.0}]
    lappend core_bands [list $y0 $core_top]

    # role names to net names, for the tracks of this stage
    set stage_roles [list IN [net_of $stage IN] OUT [net_of $stage OUT] DN DN$stage \
        OWN_A A$stage OWN_B B$stage PW_A PWA$stage PW_B PWB$stage NW_A NWA$stage NW_B NWB$stage]
    set named_y {}
    dict for {channel roles} $track_y {
        dict for {role ty} $roles { dict set named_y $channel [dict get $stage_roles $role] $ty }
    }
    set track_y $named_y

    # deep n-well followers on the axis
    set nets [list IN [net_of $stage IN] OUT [net_of $stage OUT] DN DN$stage]
    foreach spec $stage_devices side {-1 1} {
        lassign $spec name kind w row columns gate
        set cell [device_cell $kind $w 1]
        set half [lindex $ring($cell) 2]
        draw_device $stage $cell $kind $w 1 [expr {$side * $half}] $row1_y $side $nets $columns $gate $row
    }

    # both branches, B mirrored
    set tallest 0.0
    foreach side {-1 1} branch {A B} other {B A} {
        set nets [list OWN $branch$stage OTHER $other$stage IN [net_of $stage IN] \
            OUT [net_of $stage OUT] PW PW$branch$stage NW NW$branch$stage]
        set u1 [expr {$strip_half + $well_gap}]
        set u2 [expr {$nwell_axis + $nwell_margin}]
        foreach spec $branch_devices {
            lassign $spec name kind w row columns gate
            set fingers [expr {[string match switch_* $name] ? $nf : 1}]
            set cell [device_cell $kind $w $fingers]
            set half [lindex $ring($cell) 2]
            if {$row == 1} {
                set u [expr {$u1 + $half}]
                set u1 [expr {$u + $half + $nmos_gap}]
                set ry $row1_y
                set tallest [expr {max($tallest, [lindex $ring($cell) 3])}]
            } else {
                set u [expr {$u2 + $half}]
                set u2 [expr {$u + $half}]
                set ry $row2_y
            }
            draw_device $stage $cell $kind $w $fingers [expr {$side * $u}] $ry $side $nets $columns $gate $row
        }
        set hole_u($side) [expr {$u1 - $nmos_gap + $well_gap}]
    }

    # deep n-well with its n-well ring and the strip between the p-wells; the
    # ring overlaps the deep n-well by 1.5 um inside and 0.5 um outside
    set hole $hole_u(1)
    set hole_h [expr {$tallest + $well_gap}]
    set dn_u [expr {$hole + 1.5}]
    set dn_h [expr {$hole_h + 1.5}]
    rect dnwell -$dn_u [expr {$row1_y - $dn_h}] $dn_u [expr {$row1_y + $dn_h}]
    set outer_u [expr {$dn_u + 0.5}]
    set outer_h [expr {$dn_h + 0.5}]
    rect nwell -$outer_u [expr {$row1_y - $outer_h}] -$hole [expr {$row1_y + $outer_h}]
    rect nwell $hole [expr {$row1_y - $outer_h}] $outer_u [expr {$row1_y + $outer_h}]
    rect nwell -$hole [expr {$row1_y + $hole_h}] $hole [expr {$row1_y + $outer_h}]
    rect nwell -$hole [expr {$row1_y - $outer_h}] $hole [expr {$row1_y - $hole_h}]
    rect nwell -$strip_half [expr {$row1_y - $hole_h}] $strip_half [expr {$row1_y + $hole_h}]

    # risers: own node on its branch side, stage nets on both sides
    foreach side {-1 1} branch {A B} {
        set ys {}
        foreach channel {bottom lower upper top} {
            if {[dict exists $track_x $stage,$channel,$branch$stage]} {
                set ty [dict get $track_y $channel $branch$stage]
                lappend ys $ty
                via2 [expr {$side * $riser_own}] $ty
                dict lappend track_x $stage,$channel,$branch$stage [expr {$side * $riser_own}]
            }
        }
        vwire metal2 [expr {$side * $riser_own}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.4
    }
    foreach role {IN OUT} {
        set net [net_of $stage $role]
        set index [expr {$role eq "IN" ? $stage - 1 : $stage}]
        set ru [expr {$index % 2 ? $riser_odd : $riser_even}]
        foreach channel {bottom lower upper top} {
            if {[dict exists $track_x $stage,$channel,$net]} {
                set ty [dict get $track_y $channel $net]
                foreach side {-1 1} {
                    via2 [expr {$side * $ru}] $ty
                    dict lappend track_x $stage,$channel,$net [expr {$side * $ru}]
                    dict lappend riser_y $net,$side $ty
                }
            }
        }
    }

    # tracks
    dict for {channel nets} $track_y {
        dict for {net ty} $nets {
            if {![dict exists $track_x $stage,$channel,$net]} continue
            set xs [dict get $track_x $stage,$channel,$net]
            hwire metal3 $ty [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.5
            if {[string match {[PN]W*} $net] || [string match DN* $net]} {
                port_label $net metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] $ty
            }
        }
    }

    # pumping node to its MIM spine, from the upper terminal track
    foreach side {-1 1} branch {A B} {
        set ty [dict get $track_y upper $branch$stage]
        set su [expr {$side * [lindex $spine_u [expr {$stage - 1}]]}]
        hwire metal3 $ty [expr {$side * $riser_own}] $su 0.5
        via3 $su $ty
        dict lappend spine_y $branch$stage $ty
    }

    # MIM arrays, B as drawn and A mirrored
    set mim [mim_array $rows]
    set unit_u [expr {$array_u + 11.28}]
    set last_u [expr {$unit_u + ($mim_columns - 1) * $unit_dx}]
    set array_outer [expr {$last_u + 11.28}]
    set array_bottom [expr {$y0 + 3.5}]
    set array_top [expr {$array_bottom + $rows * $unit_dy}]
    set bottom_row [expr {$array_bottom + $unit_dy / 2.0}]
    set top_row [expr {$array_top - $unit_dy / 2.0}]
    set bus_y [expr {$array_top + 1.8}]
    set drive_y [expr {$bottom_row - 13.1}]
    foreach side {-1 1} branch {A B} {
        place $mim [expr {$side * $unit_u}] $bottom_row [expr {$side < 0 ? "h" : ""}]
        for {set column 0} {$column < $mim_columns} {incr column} {
            set cu [expr {$unit_u + $column * $unit_dx}]
            # metal4 plate up to the bus, metal5 plate down to the drive bus
            rect metal4 [expr {$side * ($cu - 12.69)}] [expr {$top_row + 10.3}] \
                [expr {$side * ($cu + 9.8)}] $bus_y
            rect metal5 [expr {$side * ($cu - 2.08)}] $drive_y \
                [expr {$side * ($cu + 1.88)}] $bottom_row
        }
        set su [lindex $spine_u [expr {$stage - 1}]]
        hwire metal4 $bus_y [expr {$side * ($su - 0.5)}] [expr {$side * ($last_u + 9.8)}] 2.0
        dict lappend spine_y $branch$stage $bus_y

        # metal5 plates to the driven node, the phase bar or the previous
        # spine. The joins are fields of 8 via4 (and over 100 via3 at the bar),
        # because the stage-2 half carries about 0.3 mA in both directions.
        set join_bottom [expr {$drive_y - 1.0}]
        set join_top [expr {$drive_y + 5.4}]
        if {$stage <= 2} {
            set bar_u [expr {$array_outer + 3.0}]
            hwire metal5 $drive_y [expr {$side * ($unit_u - 2.08)}] [expr {$side * ($bar_u + 0.8)}] 2.0
            foreach layer {via3 via4} {
                via_field $layer [expr {$side * ($bar_u - 1.5)}] $join_bottom \
                    [expr {$side * ($bar_u + 1.5)}] $join_top
            }
            dict lappend bar_y $side $drive_y $join_top
        } else {
            set pu [lindex $spine_u [expr {$stage - 2}]]
            hwire metal5 $drive_y [expr {$side * ($pu - 0.8)}] [expr {$side * ($last_u + 1.88)}] 2.0
            via_field via4 [expr {$side * ($pu - 1.5)}] $join_bottom [expr {$side * ($pu + 1.5)}] $join_top
            dict lappend spine_y $branch[expr {$stage - 1}] $drive_y
        }

        # bottom plate tab: to the phase bar (stages 1 and 2) or to the
        # previous pumping node's spine
        set tab_y $bottom_row
        if {$stage <= 2} {
            hwire metal3 $tab_y [expr {$side * ($array_outer - 0.5)}] [expr {$side * ($bar_u + 1.0)}] 2.0
            dict lappend bar_y $side $tab_y
        } else {
            set previous [expr {$stage - 1}]
            set pu [lindex $spine_u [expr {$previous - 1}]]
            hwire metal3 $tab_y [expr {$side * ($pu - 0.5)}] [expr {$side * ($array_u + 0.5)}] 2.0
            via_field via3 [expr {$side * ($pu - 0.4)}] [expr {$tab_y - 0.9}] [expr {$side * ($pu + 0.4)}] [expr {$tab_y + 0.9}]
            dict lappend spine_y $branch$previous $tab_y
        }
    }
    set band_bottom [expr {max($core_top, $array_top + 3.0) + 3.0}]
}

# SPINES, RISERS AND PHASE BARS
foreach stage {1 2 3 4} su $spine_u {
    foreach side {-1 1} branch {A B} {
        set ys [dict get $spine_y $branch$stage]
        vwire metal4 [expr {$side * $su}] [expr {[tcl::mathfunc::min {*}$ys] - 1.0}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 1.0}] 1.0
    }
}
foreach net {VIN N1 N2 N3 VOUT} index {0 1 2 3 4} {
    set ru [expr {$index % 2 ? $riser_odd : $riser_even}]
    foreach side {-1 1} {
        set ys [dict get $riser_y $net,$side]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        vwire metal2 [expr {$side * $ru}] $low [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.4
    }
    if {$net in {VIN VOUT}} {
        port_label $net metal2 [expr {-$ru}] [expr {[tcl::mathfunc::min {*}$ys] + 0.3}]
    }
}
foreach side {-1 1} phase {PH1 PH2} {
    set ys [dict get $bar_y $side]
    vwire metal3 [expr {$side * $bar_u}] [expr {[tcl::mathfunc::min {*}$ys] - 1.0}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 1.0}] 2.0
    port_label $phase metal3 [expr {$side * $bar_u}] [tcl::mathfunc::min {*}$ys]
}

# SUBSTRATE RING
# One ladder of p+ taps: a rung under and over every stage's transistors,
# joined by two bars.
proc tap_bar {x1 y1 x2 y2} {
    rect mvpsubdiff [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect locali [expr {$x1 - 0.17}] [expr {$y1 - 0.17}] [expr {$x2 + 0.17}] [expr {$y2 + 0.17}]
    rect metal1 [expr {$x1 - 0.17}] [expr {$y1 - 0.17}] [expr {$x2 + 0.17}] [expr {$y2 + 0.17}]
    cut mvpsubdiffcont [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    cut mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}
set ring_bottom [lindex $core_bands 0 0]
set ring_top [lindex $core_bands end 1]
foreach band $core_bands {
    foreach ry $band {
        tap_bar -$ring_u $ry $ring_u $ry
    }
}
foreach side {-1 1} {
    tap_bar [expr {$side * $ring_u}] $ring_bottom [expr {$side * $ring_u}] $ring_top
}
port_label VSS metal1 -$ring_u [expr {$ring_bottom + 0.13}]

# CONTACTS
foreach layer {mvpsubdiffcont mcon via1 via2 via3 via4} {
    foreach contact $contacts {
        lassign $contact type x1 y1 x2 y2
        if {$type eq $layer} { rect $type $x1 $y1 $x2 $y2 }
    }
}

# PORTS AND GDS
port makeall

select top cell
if {[info exists env(PUMP_CORE_GDS)]} {
    set gds $env(PUMP_CORE_GDS)
} else {
    set gds build/gds/pump_core.gds
}
file mkdir [file dirname $gds]
gds write $gds
lassign [box values] x1 y1 x2 y2
puts [format "pump_core: %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
quit -noprompt
