# Nitrow replica column layout

# Storage cell devices
set cell_length 0.15       ;# every 6T gate length
set access_width 0.42      ;# access NMOS width
set pulldown_width 0.84    ;# pull-down NMOS width
set pullup_width 0.42      ;# pull-up PMOS width

# Replica precharge devices
set precharge_width 15     ;# each PMOS total width
set precharge_length 0.15  ;# PMOS gate length
set precharge_fingers 4    ;# fingers per PMOS

# Stack arrangement
set stack_rows 16          ;# rows in the column
set replica_rows {6 7 8 9} ;# rows on RWL

proc um {value} {
    return [format %.3fum $value]
}

# Paint one rectangle in microns
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Paint a rectangle, or its image turned 180 degrees about the cell centre
proc paint_turned {turned width height layer x1 y1 x2 y2} {
    if {$turned} {
        rect $layer [expr {$width - $x2}] [expr {$height - $y2}] \
            [expr {$width - $x1}] [expr {$height - $y1}]
    } else {
        rect $layer $x1 $y1 $x2 $y2
    }
}

proc label_port {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Magic reads FIXED_BBOX in lambda, which is 0.01 um with this kit's rc file
proc fix_bbox {width height} {
    property FIXED_BBOX "0 0 [expr {round($width * 100)}] [expr {round($height * 100)}]"
}

# Geometry of the 6T footprint of the replica and dummy cells
proc storage_geometry {} {
    global cell_length access_width pulldown_width pullup_width
    set l $cell_length
    set cut 0.17
    set h [expr {$cut / 2}]

    # Find the row positions, bottom to top.  The pitch is set by each gate's
    # contact, which sits under the opposite PMOS and must clear P+ diffusion
    # by 0.235 um (licon.9) and the well tap at the row edge by 0.19 um.
    set tap_half [expr {$h + 0.04}]
    set top_gap [expr {max($tap_half + 0.19 + $h, $l / 2 + 0.055 + $h)}]
    set q [expr {$top_gap + $h + 0.235 + 0.04 + $h}]
    set g2 [expr {max($q + $h + 0.055 + $l / 2, $q - $h - 0.04 + 0.25 + $l / 2)}]
    set height [expr {$g2 + $top_gap}]
    set g1 [expr {$tap_half + 0.235 + $h}]
    set step [expr {$g2 - $l / 2 - 0.25}]

    # Find the column positions, left to right
    set xt [expr {$h + 0.12}]
    set a [expr {max(0.13 + 0.105, 2 * $xt + 0.27 + $access_width - $pulldown_width)}]
    set x1 [expr {$a + $pulldown_width}]
    set xn [expr {$x1 - $access_width / 2}]
    set well [expr {$x1 + 0.34}]
    set xpl [expr {$well + 0.18 + $pullup_width / 2}]
    set xpr [expr {$xpl + max($pullup_width + 0.27, 0.205 + 0.27 + $pullup_width / 2)}]
    set width [expr {$xpl + $xpr}]
    set xwl [expr {$x1 - $access_width - 0.19 - $h}]
    set xvss [expr {$a + $h + 0.085}]
    if {$xn - $xvss < 4 * $h} {
        set xvss $xn
    }

    return [dict create l $l h $h q $q g1 $g1 g2 $g2 step $step height $height \
        top_gap $top_gap a $a x1 $x1 xn $xn xt $xt well $well \
        xpl $xpl xpr $xpr width $width xwl $xwl xvss $xvss wl_y [expr {$height / 2}]]
}

# Draw the left access device, the left inverter and the wire from its output.
# The right half is the same drawing turned 180 degrees.
proc draw_storage_half {geometry turned replica} {
    global access_width pulldown_width pullup_width
    dict with geometry {}
    set W $width
    set H $height
    set p [list paint_turned $turned $W $H]

    # Paint NMOS diffusion, narrow under the access gate
    {*}$p ndiff [expr {$x1 - $access_width}] [expr {-$h - 0.04}] $x1 $step
    {*}$p ndiff $a $step $x1 [expr {$H + $h + 0.04}]
    {*}$p psd [expr {$xt - $h - 0.12}] [expr {-$h - 0.04}] [expr {$xt + $h + 0.12}] [expr {$h + 0.04}]

    # Paint PMOS diffusion and the well tap
    set pl [expr {$xpl - $pullup_width / 2}]
    set pr [expr {$xpl + $pullup_width / 2}]
    {*}$p pdiff $pl [expr {$q - $h - 0.04}] $pr [expr {$H + $h + 0.04}]
    {*}$p nsd [expr {$xpr - 0.205}] [expr {$H - $h - 0.04}] [expr {$xpr + 0.205}] [expr {$H + $h + 0.04}]

    # Paint access gate and its wordline contact
    {*}$p poly [expr {$xwl - $h - 0.08}] [expr {$g1 - $l / 2}] [expr {$x1 + 0.13}] [expr {$g1 + $l / 2}]
    {*}$p poly [expr {$xwl - $h - 0.08}] [expr {$g1 - $h - 0.05}] [expr {$xwl + $h + 0.08}] [expr {$g1 + $h + 0.05}]
    {*}$p pc [expr {$xwl - $h}] [expr {$g1 - $h}] [expr {$xwl + $h}] [expr {$g1 + $h}]

    # Paint inverter gate, which is contacted over the far PMOS
    {*}$p poly [expr {$a - 0.13}] [expr {$g2 - $l / 2}] [expr {$xpr + $h + 0.08}] [expr {$g2 + $l / 2}]
    {*}$p poly [expr {$xpr - $h - 0.08}] [expr {$g2 - $h - 0.05}] [expr {$xpr + $h + 0.08}] [expr {$g2 + $h + 0.05}]
    {*}$p pc [expr {$xpr - $h}] [expr {$g2 - $h}] [expr {$xpr + $h}] [expr {$g2 + $h}]
    {*}$p li [expr {$xpr - $h - 0.08}] [expr {$g2 - $h}] [expr {$xpr + $h + 0.08}] [expr {$g2 + $h}]

    # Paint diffusion contacts
    {*}$p ndc [expr {$xn - $h}] [expr {-$h}] [expr {$xn + $h}] $h
    {*}$p ndc [expr {$xn - $h}] [expr {$q - $h}] [expr {$xn + $h}] [expr {$q + $h}]
    {*}$p ndc [expr {$xn - $h}] [expr {$H - $h}] [expr {$xn + $h}] [expr {$H + $h}]
    {*}$p ndc [expr {$xvss - $h}] [expr {$H - $h}] [expr {$xvss + $h}] [expr {$H + $h}]
    {*}$p psc [expr {$xt - $h}] [expr {-$h}] [expr {$xt + $h}] $h
    {*}$p pdc [expr {$xpl - $h}] [expr {$q - $h}] [expr {$xpl + $h}] [expr {$q + $h}]
    {*}$p pdc [expr {$xpl - $h}] [expr {$H - $h}] [expr {$xpl + $h}] [expr {$H + $h}]
    {*}$p nsc [expr {$xpr - $h}] [expr {$H - $h}] [expr {$xpr + $h}] [expr {$H + $h}]

    # Wire bitline, ground and supply contacts in li
    {*}$p li [expr {$xn - $h}] [expr {-$h - 0.08}] [expr {$xn + $h}] [expr {$h + 0.08}]
    {*}$p li [expr {$xvss - $h}] [expr {$H - $h - 0.08}] [expr {$xn + $h}] [expr {$H + $h + 0.08}]
    {*}$p li [expr {$xt - $h - 0.08}] [expr {-$h}] [expr {$xt + $h + 0.08}] $h
    {*}$p li [expr {$xpl - $h - 0.08}] [expr {$H - $h}] [expr {$xpr + $h + 0.08}] [expr {$H + $h}]

    # Wire the storage node from both drains
    {*}$p li [expr {$xn - $h}] [expr {$q - $h - 0.08}] [expr {$xpl + $h}] [expr {$q + $h + 0.08}]

    # Wire the wordline contact up to metal 1
    {*}$p li [expr {$xwl - $h - 0.08}] [expr {$g1 - $h}] [expr {$xwl + $h + 0.08}] [expr {$g1 + $h}]
    {*}$p li [expr {$xwl - $h}] [expr {$g1 - $h}] [expr {$xwl + $h}] [expr {$wl_y + $h}]
    {*}$p mcon [expr {$xwl - $h}] [expr {$wl_y - $h}] [expr {$xwl + $h}] [expr {$wl_y + $h}]

    # Wire the storage node to the other gate, or tie this gate to VDD
    if {$replica} {
        {*}$p li [expr {$xpr - $h}] [expr {$g2 + $h}] [expr {$xpr + $h}] [expr {$H - $h}]
    } else {
        {*}$p li [expr {$xpl - $h}] [expr {$H - $g2 - $h}] [expr {$xpl + $h}] [expr {$q + $h + 0.08}]
    }

    # Stack bitline, ground and supply up to metal 2
    foreach {x y} [list $xn 0 $xt 0 [expr {$W / 2}] $H] {
        {*}$p mcon [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        {*}$p m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        {*}$p via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    {*}$p mcon [expr {$xvss - $h}] [expr {$H - $h}] [expr {$xvss + $h}] [expr {$H + $h}]
    {*}$p m1 [expr {$xt - 0.16}] [expr {$H - 0.13}] [expr {$xvss + 0.16}] [expr {$H + 0.13}]
    {*}$p via1 [expr {$xt - 0.13}] [expr {$H - 0.13}] [expr {$xt + 0.13}] [expr {$H + 0.13}]

    # Run bitline and ground strap on metal 2
    {*}$p m2 [expr {$xn - 0.13}] -0.16 [expr {$xn + 0.13}] [expr {$H + 0.16}]
    {*}$p m2 [expr {$xt - 0.14}] -0.16 [expr {$xt + 0.14}] [expr {$H + 0.16}]

    # Join the ground straps through metal 3
    {*}$p via2 [expr {$xt - 0.14}] [expr {$wl_y - 0.14}] [expr {$xt + 0.14}] [expr {$wl_y + 0.14}]
}

proc draw_storage_cell {name replica} {
    set geometry [storage_geometry]
    dict with geometry {}
    load $name
    select top cell
    erase *

    # Draw both halves
    draw_storage_half $geometry 0 $replica
    draw_storage_half $geometry 1 $replica

    # Paint shared well, wordline, supply strap and ground rail
    rect nwell $well -0.305 [expr {$width - $well}] [expr {$height + 0.305}]
    rect m1 0 [expr {$wl_y - 0.115}] $width [expr {$wl_y + 0.115}]
    set xc [expr {$width / 2}]
    rect m2 [expr {$xc - 0.13}] -0.16 [expr {$xc + 0.13}] [expr {$height + 0.16}]
    rect m3 0 [expr {$wl_y - 0.165}] $width [expr {$wl_y + 0.165}]

    # Label ports
    if {$replica} {
        set names {RBL RBLB RWL}
    } else {
        set names {BL BLB WL}
    }
    set y [expr {$height / 2}]
    label_port [lindex $names 0] metal2 [expr {$xn - 0.13}] [expr {$y - 0.3}] [expr {$xn + 0.13}] [expr {$y + 0.3}] 1
    label_port [lindex $names 1] metal2 [expr {$width - $xn - 0.13}] [expr {$y - 0.3}] [expr {$width - $xn + 0.13}] [expr {$y + 0.3}] 2
    label_port [lindex $names 2] metal1 0 [expr {$wl_y - 0.115}] 0.2 [expr {$wl_y + 0.115}] 3
    label_port VDD metal2 [expr {$xc - 0.13}] 0.1 [expr {$xc + 0.13}] 0.4 4
    label_port VSS metal2 [expr {$xt - 0.14}] 1.0 [expr {$xt + 0.14}] 1.2 5

    fix_bbox $width $height
}

# Both PMOS share one diffusion, mirrored about the column centre, with the
# middle source common.  The finger count per device must be even.
proc precharge_geometry {} {
    global precharge_width precharge_length precharge_fingers
    set storage [storage_geometry]
    set width [dict get $storage width]
    set xn [dict get $storage xn]
    set l $precharge_length
    set h 0.085
    set fingers [expr {2 * $precharge_fingers}]
    set finger_width [expr {double($precharge_width) / $precharge_fingers}]

    # Find contact columns, gates and the diffusion span
    set pitch [expr {2 * $h + 2 * 0.055 + $l}]
    set first [expr {$width / 2 - $precharge_fingers * $pitch}]
    set diff_left [expr {$first - $h - 0.06}]

    # Find the tap, diffusion and gate bar rows
    set tap_bottom 0.18
    set tap_top [expr {$tap_bottom + 2 * $h + 0.08}]
    set diff_bottom [expr {$tap_top + 0.27}]
    set diff_top [expr {$diff_bottom + $finger_width}]
    set pc_bottom [expr {$diff_top + 0.235}]
    set height [expr {ceil(($pc_bottom + 2 * $h + 0.05 + 0.1) * 100) / 100.0}]

    return [dict create l $l h $h fingers $fingers pitch $pitch first $first \
        diff_left $diff_left tap_bottom $tap_bottom tap_top $tap_top \
        diff_bottom $diff_bottom diff_top $diff_top pc_bottom $pc_bottom \
        width $width height $height xn $xn]
}

proc draw_replica_precharge {} {
    set geometry [precharge_geometry]
    dict with geometry {}
    load replica_precharge
    select top cell
    erase *
    set W $width
    set xc [expr {$W / 2}]
    set last [expr {$first + $fingers * $pitch}]

    # Paint well, tap row and diffusion
    rect nwell 0 0 $W $height
    rect nsd [expr {$first - $h - 0.12}] $tap_bottom [expr {$last + $h + 0.12}] $tap_top
    rect nsc [expr {$first - $h}] [expr {$tap_bottom + 0.04}] [expr {$last + $h}] [expr {$tap_top - 0.04}]
    rect li [expr {$first - $h - 0.08}] [expr {$tap_bottom + 0.04}] [expr {$last + $h + 0.08}] [expr {$tap_top - 0.04}]
    rect pdiff $diff_left $diff_bottom [expr {$W - $diff_left}] $diff_top

    # Paint gate fingers and the contacted gate bar
    set bar_top [expr {$pc_bottom + 2 * $h + 0.05}]
    for {set k 0} {$k < $fingers} {incr k} {
        set xg [expr {$first + ($k + 0.5) * $pitch}]
        rect poly [expr {$xg - $l / 2}] [expr {$diff_bottom - 0.13}] [expr {$xg + $l / 2}] $bar_top
    }
    set gate_left [expr {$first + 0.5 * $pitch - $h - 0.08}]
    set gate_right [expr {$last - 0.5 * $pitch + $h + 0.08}]
    rect poly $gate_left [expr {$pc_bottom - 0.05}] $gate_right $bar_top
    rect pc [expr {$gate_left + 0.08}] $pc_bottom [expr {$gate_right - 0.08}] [expr {$pc_bottom + 2 * $h}]
    rect li $gate_left $pc_bottom $gate_right [expr {$pc_bottom + 2 * $h}]
    rect mcon [expr {$gate_left + 0.08}] $pc_bottom [expr {$gate_right - 0.08}] [expr {$pc_bottom + 2 * $h}]
    set rail_bottom [expr {$pc_bottom + $h - 0.115}]
    rect m1 [expr {$gate_left - 0.02}] $rail_bottom [expr {$gate_right + 0.02}] [expr {$rail_bottom + 0.23}]

    # Paint contact columns and run the sources down to the tap row
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$first + $k * $pitch}]
        rect pdc [expr {$x - $h}] [expr {$diff_bottom + 0.04}] [expr {$x + $h}] [expr {$diff_top - 0.04}]
        set bottom [expr {$k % 2 ? $diff_bottom - 0.04 : $tap_bottom + 0.04}]
        rect li [expr {$x - $h}] $bottom [expr {$x + $h}] [expr {$diff_top + 0.04}]
    }

    # Join the drains of each side to its line on metal 2
    set straps 3
    set span [expr {$diff_top - $diff_bottom}]
    for {set s 0} {$s < $straps} {incr s} {
        set y [expr {$diff_bottom + ($s + 0.5) * $span / $straps}]
        foreach side {0 1} {
            set xs [expr {$side ? $W - $xn : $xn}]
            set lo [expr {$xs - 0.16}]
            set hi [expr {$xs + 0.16}]
            for {set k 1} {$k < $fingers / 2} {incr k 2} {
                set x [expr {$first + $k * $pitch}]
                if {$side} {
                    set x [expr {$W - $x}]
                }
                rect mcon [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
                set lo [expr {min($lo, $x - $h - 0.06)}]
                set hi [expr {max($hi, $x + $h + 0.06)}]
            }
            rect m1 $lo [expr {$y - 0.13}] $hi [expr {$y + 0.13}]
            rect via1 [expr {$xs - 0.13}] [expr {$y - 0.13}] [expr {$xs + 0.13}] [expr {$y + 0.13}]
        }
    }

    # Join the shared source column to the supply strap below and between drain straps
    for {set s 0} {$s < $straps} {incr s} {
        if {$s == 0} {
            set y [expr {($tap_bottom + $tap_top) / 2}]
        } else {
            set y [expr {$diff_bottom + $s * $span / $straps}]
        }
        rect mcon [expr {$xc - $h}] [expr {$y - $h}] [expr {$xc + $h}] [expr {$y + $h}]
        rect m1 [expr {$xc - 0.16}] [expr {$y - 0.13}] [expr {$xc + 0.16}] [expr {$y + 0.13}]
        rect via1 [expr {$xc - 0.13}] [expr {$y - 0.13}] [expr {$xc + 0.13}] [expr {$y + 0.13}]
    }

    # Run both lines and the supply strap through the cell on metal 2
    foreach x [list $xn [expr {$W - $xn}] $xc] {
        rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $height
    }

    # Label ports
    label_port RBL metal2 [expr {$xn - 0.13}] 0 [expr {$xn + 0.13}] 0.3 1
    label_port RBLB metal2 [expr {$W - $xn - 0.13}] 0 [expr {$W - $xn + 0.13}] 0.3 2
    label_port RPCH_B metal1 [expr {$xc - 0.3}] $rail_bottom [expr {$xc + 0.3}] [expr {$rail_bottom + 0.23}] 3
    label_port VDD metal2 [expr {$xc - 0.13}] 0 [expr {$xc + 0.13}] 0.3 4

    fix_bbox $W $height
}

# Column of storage rows with the precharge on top
proc draw_replica_stack {} {
    global stack_rows replica_rows
    set storage [storage_geometry]
    set precharge [precharge_geometry]
    dict with storage {}
    set W $width
    set H $height
    set xc [expr {$W / 2}]
    load replica_stack
    select top cell
    erase *
    foreach use [cellname list childinst replica_stack] {
        select cell $use
        delete
    }

    # Place rows, every other one mirrored so rails are shared
    for {set row 0} {$row < $stack_rows} {incr row} {
        set y [expr {$row * $H}]
        set cell replica_cell
        box values 0 [um $y] 0 [um $y]
        if {$row % 2} {
            getcell $cell v
        } else {
            getcell $cell
        }

        # Tie a dummy wordline to the ground strap
        set yw [expr {$y + $wl_y}]
        if {$row ni $replica_rows} {
            rect m1 [expr {$xt - 0.16}] [expr {$yw - 0.13}] [expr {$xt + 0.16}] [expr {$yw + 0.13}]
            rect via1 [expr {$xt - 0.13}] [expr {$yw - 0.13}] [expr {$xt + 0.13}] [expr {$yw + 0.13}]
        } else {
            rect m1 -0.4 [expr {$yw - 0.115}] 0.2 [expr {$yw + 0.115}]
        }
    }

    # Join replica wordlines on a bar left of the column
    set first_row [lindex [lsort -integer $replica_rows] 0]
    set last_row [lindex [lsort -integer $replica_rows] end]
    set rwl_bottom [expr {$first_row * $H + $wl_y - 0.115}]
    set rwl_top [expr {$last_row * $H + $wl_y + 0.115}]
    rect m1 -0.4 $rwl_bottom -0.14 $rwl_top

    # Place the precharge clear of the top row's diffusion
    set top [expr {$stack_rows * $H}]
    set y0 [expr {$top + 0.47}]
    box values 0 [um $y0] 0 [um $y0]
    getcell replica_precharge
    set y1 [expr {$y0 + [dict get $precharge height]}]

    # Bridge the well and metal 2 lines across the gap
    rect nwell $well $top [expr {$W - $well}] [expr {$y0 + 0.1}]
    foreach x [list $xn [expr {$W - $xn}] $xc] {
        rect m2 [expr {$x - 0.13}] $top [expr {$x + 0.13}] [expr {$y0 + 0.1}]
    }

    # Carry the ground straps up to the top edge
    foreach x [list $xt [expr {$W - $xt}]] {
        rect m2 [expr {$x - 0.14}] $top [expr {$x + 0.14}] $y1
    }

    # Paint metal under the top cell's labels
    foreach x [list $xn [expr {$W - $xn}] $xc] {
        rect m2 [expr {$x - 0.13}] -0.16 [expr {$x + 0.13}] 0.2
    }
    rect m2 [expr {$xt - 0.14}] -0.16 [expr {$xt + 0.14}] 0.2
    set rail [expr {$y0 + [dict get $precharge pc_bottom] + 0.085 - 0.115}]
    rect m1 [expr {$xc - 0.3}] $rail [expr {$xc + 0.3}] [expr {$rail + 0.23}]

    # Label ports at the foot, the top and the left side
    label_port RBL metal2 [expr {$xn - 0.13}] -0.16 [expr {$xn + 0.13}] 0 1
    label_port RBLB metal2 [expr {$W - $xn - 0.13}] -0.16 [expr {$W - $xn + 0.13}] 0 2
    label_port RWL metal1 -0.4 $rwl_bottom -0.14 [expr {$rwl_bottom + 0.3}] 3
    label_port RPCH_B metal1 [expr {$xc - 0.3}] $rail [expr {$xc + 0.3}] [expr {$rail + 0.23}] 4
    label_port VDD metal2 [expr {$xc - 0.13}] -0.16 [expr {$xc + 0.13}] 0 5
    label_port VSS metal2 [expr {$xt - 0.14}] -0.16 [expr {$xt + 0.14}] 0 6

    fix_bbox $W $y1
}

# Trim unit sizes
set trim_gate_length 0.15      ;# all trim unit gates
set trim_inv_n_width 0.42      ;# TRIM_B inverter NMOS
set trim_inv_p_width 0.84      ;# TRIM_B inverter PMOS
set trim_pass_n_width 1.5      ;# pass gate NMOS total
set trim_pass_p_width 3.0      ;# pass gate PMOS total
set trim_pass_fingers 2        ;# pass gate fingers
set trim_mim_side 3.6          ;# trim MIM side

# Detector and SAE driver sizes
set sae_gate_length 0.15       ;# logic gates
set sae_det_length 0.3         ;# detector inverter gates
set sae_det_n_width 1.0        ;# detector NMOS total
set sae_det_p_width 8.0        ;# detector PMOS total
set sae_det_fingers 2          ;# detector fingers
set sae_set_n_width 3.0        ;# SET_B stack NMOS, each
set sae_set_p_width 1.0        ;# SET_B PMOS, each
set sae_fire_n_width 2.0       ;# FIRE stack NMOS, each
set sae_fire_set_p_width 4.0   ;# FIRE PMOS on SET_B
set sae_fire_hold_p_width 1.0  ;# FIRE PMOS on HOLD_B
set sae_hold_n_width 0.42      ;# HOLD_B stack NMOS, each
set sae_hold_p_width 0.42      ;# HOLD_B PMOS, each
set sae_buffer_n_width 1.5     ;# SAE_B inverter NMOS total
set sae_buffer_p_width 1.0     ;# SAE_B inverter PMOS total
set sae_buffer_fingers 2       ;# SAE_B inverter fingers
set sae_out_n_width 3.0        ;# SAE inverter NMOS total
set sae_out_p_width 6.0        ;# SAE inverter PMOS total
set sae_out_fingers 5          ;# SAE inverter fingers


# Paint one rectangle, mirrored about a vertical axis when asked
proc mirror_rect {mirror width layer x1 y1 x2 y2} {
    if {$mirror} {
        set left [expr {$width - $x2}]
        set x2 [expr {$width - $x1}]
        set x1 $left
    }
    rect $layer $x1 $y1 $x2 $y2
}

# Label a port on a metal rectangle
proc port_rect {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Snap a value to the 5 nm grid
proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Compute the trim unit frame shared with the banks
proc trim_cap_frame {} {
    global trim_gate_length trim_inv_n_width trim_inv_p_width
    global trim_pass_n_width trim_pass_p_width trim_pass_fingers trim_mim_side

    set gate $trim_gate_length
    set fingers $trim_pass_fingers
    set side $trim_mim_side
    set inv_n_width $trim_inv_n_width
    set inv_p_width $trim_inv_p_width
    set n_finger [on_grid [expr {$trim_pass_n_width / $fingers}]]
    set p_finger [on_grid [expr {$trim_pass_p_width / $fingers}]]
    set pitch [expr {0.17 + 0.11 + $gate}]

    # Columns across the cell
    set spine_n 0.50
    set n_left 0.85
    set n_right [expr {$n_left + max($n_finger, $inv_n_width, 0.41)}]
    set p_left [expr {$n_right + 0.55}]
    set p_right [expr {$p_left + max($p_finger, $inv_p_width, 0.41)}]
    set spine_p [expr {max($p_right + 0.09, $p_left + $inv_p_width + 0.4)}]
    set top_x [on_grid [expr {max(0.14 + $side + 1.36, $spine_p + 1.0)}]]
    set width [expr {$top_x + 0.9}]
    set ntap_x [expr {$spine_p + 0.4}]
    set vdd_x [expr {$spine_p + 0.35}]
    set vss_x [expr {max($n_right + 0.27, 1.75)}]
    set trim_tracks {1.3 0.85 0.4}
    set strap_right 1.7

    # Rows up the cell
    set inv_bottom 0.88
    set inv_top [expr {$inv_bottom + 0.12 + 0.34 + 0.11 + $gate}]
    set pass_bottom [expr {$inv_top + 0.27}]
    set pass_top [expr {$pass_bottom + 0.29 + $fingers * $pitch}]
    set trim_y [expr {$pass_top + 0.25}]
    set first_top [expr {$pass_bottom + 0.06 + $pitch}]
    set island_top [expr {$first_top + 1.6}]
    set height [expr {max($side + 0.84, $trim_y + 0.7, $island_top + 0.1)}]
    set height [expr {ceil($height / 0.01 - 1e-6) * 0.01}]
    set mim_bottom [on_grid [expr {($height - $side) / 2}]]

    set frame {}
    foreach name [info locals] {
        if {$name ne "frame"} { dict set frame $name [set $name] }
    }
    return $frame
}

# Draw the trim unit
proc draw_trim_cap {} {
    set frame [trim_cap_frame]
    dict with frame {}

    # Draw the well and taps
    # Taps sit in strips beside the devices. A tap row under them meets the implants
    # corner to corner and fails nsdm.2 and psdm.2.
    set tap_top [expr {$pass_top - 0.12}]
    rect nwell [expr {$n_right + 0.37}] 0 [expr {$ntap_x + 0.43}] $height
    rect psd 0.14 0.18 0.39 $pass_top
    rect nsd $ntap_x 0.18 [expr {$ntap_x + 0.25}] $inv_top
    rect psc 0.18 0.30 0.35 $tap_top
    rect nsc [expr {$ntap_x + 0.04}] 0.30 [expr {$ntap_x + 0.21}] [expr {$inv_top - 0.12}]
    rect li 0.18 0.22 0.35 [expr {$tap_top + 0.08}]
    rect li [expr {$ntap_x + 0.04}] 0.22 [expr {$ntap_x + 0.21}] [expr {$inv_top - 0.04}]

    # Draw the TRIM_B inverter
    set inv_n_left [expr {$n_right - $inv_n_width}]
    set inv_p_right [expr {$p_left + $inv_p_width}]
    rect ndiff $inv_n_left $inv_bottom $n_right $inv_top
    rect pdiff $p_left $inv_bottom $inv_p_right $inv_top
    set gate_y [expr {$inv_bottom + 0.285}]
    rect poly $spine_n $gate_y [expr {$inv_p_right + 0.13}] [expr {$gate_y + $gate}]
    set inv_n_contact [expr {($inv_n_left + $n_right) / 2 - 0.085}]
    set inv_p_contact [expr {($p_left + $inv_p_right) / 2 - 0.085}]
    set source_y [expr {$inv_bottom + 0.06}]
    set drain_y [expr {$inv_top - 0.23}]
    foreach x [list $inv_n_contact] {
        rect ndc $x $source_y [expr {$x + 0.17}] [expr {$source_y + 0.17}]
        rect ndc $x $drain_y [expr {$x + 0.17}] [expr {$drain_y + 0.17}]
    }
    foreach x [list $inv_p_contact] {
        rect pdc $x $source_y [expr {$x + 0.17}] [expr {$source_y + 0.17}]
        rect pdc $x $drain_y [expr {$x + 0.17}] [expr {$drain_y + 0.17}]
    }

    # Tie inverter sources to the taps
    rect li 0.18 $source_y [expr {$inv_n_contact + 0.25}] [expr {$source_y + 0.17}]
    rect li [expr {$inv_p_contact - 0.08}] $source_y [expr {$ntap_x + 0.21}] [expr {$source_y + 0.17}]

    # Route TRIM_B to the pass PMOS gate spine
    rect li [expr {$inv_n_contact - 0.08}] $drain_y [expr {$spine_p + 0.24}] [expr {$drain_y + 0.17}]
    rect pc [expr {$spine_p - 0.01}] $drain_y [expr {$spine_p + 0.16}] [expr {$drain_y + 0.17}]
    rect poly [expr {$spine_p - 0.06}] [expr {$drain_y - 0.08}] [expr {$spine_p + 0.21}] [expr {$drain_y + 0.25}]

    # Draw the pass gate fingers
    rect ndiff [expr {$n_right - $n_finger}] $pass_bottom $n_right $pass_top
    rect pdiff $p_left $pass_bottom [expr {$p_left + $p_finger}] $pass_top
    for {set i 0} {$i < $fingers} {incr i} {
        set y [expr {$pass_bottom + 0.285 + $i * $pitch}]
        rect poly $spine_n $y [expr {$n_right + 0.13}] [expr {$y + $gate}]
        rect poly [expr {$p_left - 0.13}] $y [expr {$spine_p + 0.15}] [expr {$y + $gate}]
    }
    rect poly $spine_n $gate_y [expr {$spine_n + 0.15}] [expr {$trim_y + 0.25}]
    rect poly $spine_p [expr {$drain_y - 0.08}] [expr {$spine_p + 0.15}] \
        [expr {$pass_bottom + 0.285 + ($fingers - 1) * $pitch + $gate}]

    # Contact the pass gate rows, LINE on even rows and TOP on odd rows
    set n_contact_left [expr {$n_right - $n_finger + 0.06}]
    set p_contact_right [expr {$p_left + $p_finger - 0.06}]
    set line_rows {}
    set top_rows {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set y [expr {$pass_bottom + 0.06 + $i * $pitch}]
        rect ndc $n_contact_left $y [expr {$n_right - 0.06}] [expr {$y + 0.17}]
        rect pdc [expr {$p_left + 0.06}] $y $p_contact_right [expr {$y + 0.17}]
        if {$i % 2 == 0} {
            rect li [expr {$n_contact_left - 0.08}] $y [expr {$top_x + 0.82}] [expr {$y + 0.17}]
            rect mcon [expr {$top_x + 0.62}] $y [expr {$top_x + 0.79}] [expr {$y + 0.17}]
            lappend line_rows $y
        } else {
            rect li [expr {$n_contact_left - 0.08}] $y [expr {$top_x + 0.35}] [expr {$y + 0.17}]
            rect mcon [expr {$top_x + 0.115}] $y [expr {$top_x + 0.285}] [expr {$y + 0.17}]
            lappend top_rows $y
        }
    }

    # Join LINE rows and drop to the LINE bus
    set line_low [expr {[lindex $line_rows 0] - 0.06}]
    set line_high [expr {[lindex $line_rows end] + 0.23}]
    rect m1 [expr {$top_x + 0.56}] $line_low [expr {$top_x + 0.85}] $line_high
    set via_y [expr {($line_low + $line_high) / 2 - 0.13}]
    rect via1 [expr {$top_x + 0.575}] $via_y [expr {$top_x + 0.835}] [expr {$via_y + 0.26}]
    rect m2 [expr {$top_x + 0.55}] 0 $width $height

    # Stack TOP up to the top plate
    set top_low [expr {[lindex $top_rows 0] - 0.06}]
    set top_high [expr {max([lindex $top_rows end] + 0.23, $first_top + 0.6)}]
    rect m1 [expr {$top_x + 0.05}] $top_low [expr {$top_x + 0.35}] $top_high
    rect via1 [expr {$top_x + 0.07}] [expr {$first_top + 0.31}] [expr {$top_x + 0.33}] [expr {$first_top + 0.57}]
    rect m2 [expr {$top_x + 0.02}] [expr {$first_top + 0.28}] [expr {$top_x + 0.38}] [expr {$first_top + 1.01}]
    rect m3 $top_x [expr {$first_top + 0.63}] [expr {$top_x + 0.4}] $island_top
    rect via2 [expr {$top_x + 0.06}] [expr {$first_top + 0.68}] [expr {$top_x + 0.34}] [expr {$first_top + 0.96}]
    set via3_y [expr {$island_top - 0.4}]
    rect via3 [expr {$top_x + 0.04}] $via3_y [expr {$top_x + 0.36}] [expr {$via3_y + 0.32}]
    rect m4 [expr {0.14 + $side - 0.5}] [expr {$via3_y - 0.1}] [expr {$top_x + 0.4}] [expr {$via3_y + 0.42}]

    # Draw the MIM over the devices, bottom plate on a VSS sheet
    set mim_top [expr {$mim_bottom + $side}]
    rect m3 0 0 [expr {$side + 0.28}] $height
    rect m4 0.14 $mim_bottom [expr {0.14 + $side}] $mim_top
    rect mimcap 0.14 $mim_bottom [expr {0.14 + $side}] $mim_top
    rect mimcc 0.24 [expr {$mim_bottom + 0.1}] [expr {$side + 0.04}] [expr {$mim_top - 0.1}]

    # Tie VSS from the tap to the sheet
    rect mcon 0.18 0.30 0.35 0.47
    rect m1 0.14 0.21 [expr {$vss_x + 0.35}] 0.53
    rect via1 [expr {$vss_x + 0.05}] 0.24 [expr {$vss_x + 0.31}] 0.50
    rect m2 $vss_x 0 [expr {$vss_x + 0.71}] 0.53
    rect via2 [expr {$vss_x + 0.38}] 0.03 [expr {$vss_x + 0.66}] 0.31

    # Tie VDD from the tap to its bus
    rect mcon [expr {$ntap_x + 0.04}] 0.30 [expr {$ntap_x + 0.21}] 0.47
    rect m1 [expr {$vdd_x + 0.03}] 0.21 [expr {$vdd_x + 0.37}] 1.0
    rect via1 [expr {$vdd_x + 0.07}] 0.66 [expr {$vdd_x + 0.33}] 0.92
    rect m2 $vdd_x 0 [expr {$vdd_x + 0.4}] $height

    # Bring TRIM out on a met1 strap under the bank's TRIM buses
    rect pc [expr {$spine_n - 0.01}] $trim_y [expr {$spine_n + 0.16}] [expr {$trim_y + 0.17}]
    rect poly [expr {$spine_n - 0.06}] [expr {$trim_y - 0.08}] [expr {$spine_n + 0.21}] [expr {$trim_y + 0.25}]
    rect li 0.05 $trim_y [expr {$spine_n + 0.24}] [expr {$trim_y + 0.17}]
    rect mcon 0.1 $trim_y 0.27 [expr {$trim_y + 0.17}]
    rect m1 0 [expr {$trim_y - 0.06}] $strap_right [expr {$trim_y + 0.23}]

    # Label ports
    port_rect LINE m2 [expr {$top_x + 0.55}] 0 $width $height
    port_rect TRIM m1 0 [expr {$trim_y - 0.06}] $strap_right [expr {$trim_y + 0.23}]
    port_rect VDD m2 $vdd_x 0 [expr {$vdd_x + 0.4}] $height
    port_rect VSS m3 0 0 [expr {$side + 0.28}] $height

}

# Label a port, mirrored about a vertical axis when asked
proc mirror_port {mirror width name layer x1 y1 x2 y2} {
    if {$mirror} {
        set left [expr {$width - $x2}]
        set x2 [expr {$width - $x1}]
        set x1 $left
    }
    rect $layer $x1 $y1 $x2 $y2
    port_rect $name $layer $x1 $y1 $x2 $y2
}

# Draw a trim bank of seven units
proc draw_trim_bank {mirror} {
    set frame [trim_cap_frame]
    dict with frame {}
    set line_left [expr {$top_x + 0.55}]
    set line_right $width
    set sheet_right [expr {$side + 0.28}]

    # Stack the units, binary weighted
    set select {0 1 1 2 2 2 2}
    for {set unit 0} {$unit < 7} {incr unit} {
        set y [expr {$unit * $height}]
        box values 0 ${y}um 0 ${y}um
        if {$mirror} {
            getcell trim_cap h
        } else {
            getcell trim_cap
        }
        select clear
        set x [lindex $trim_tracks [lindex $select $unit]]
        set via_y [expr {$y + $trim_y - 0.045}]
        mirror_rect $mirror $width via1 [expr {$x + 0.02}] $via_y [expr {$x + 0.28}] [expr {$via_y + 0.26}]
        set last($x) [expr {$via_y + 0.31}]
    }

    # Run TRIM0..2 down to the foot
    foreach x $trim_tracks {
        mirror_rect $mirror $width m2 $x 0 [expr {$x + 0.3}] $last($x)
    }

    # Label ports at the foot
    mirror_port $mirror $width LINE m2 $line_left 0 $line_right 0.5
    foreach name {TRIM0 TRIM1 TRIM2} x $trim_tracks {
        mirror_port $mirror $width $name m2 $x 0 [expr {$x + 0.3}] 0.5
    }
    mirror_port $mirror $width VDD m2 $vdd_x 0 [expr {$vdd_x + 0.4}] 0.5
    mirror_port $mirror $width VSS m3 0 0 $sheet_right 0.5
}

# Draw one SAE driver gate group with shared vertical gates
proc sae_group {x gates n_nets p_nets n_bottom p_top} {
    set count [llength $gates]
    set contacts {}
    set gate_x {}

    # Place contacts and gates
    # A contact next to a width step is set 0.135 um from its gates to keep the step
    # clear of the narrow gate's poly.
    for {set i 0} {$i <= $count} {incr i} {
        set step 0
        if {$i > 0 && $i < $count} {
            lassign [lindex $gates [expr {$i - 1}]] l0 n0 p0
            lassign [lindex $gates $i] l1 n1 p1
            if {$n0 != $n1 || $p0 != $p1} { set step 1 }
        }
        set space [expr {$step ? 0.135 : 0.055}]
        if {$i == 0} {
            set cx [expr {$x + 0.06}]
        } else {
            set cx [expr {$cx + $space}]
        }
        lappend contacts $cx
        set cx [expr {$cx + 0.17}]
        if {$i < $count} {
            set gx [expr {$cx + $space}]
            lappend gate_x $gx
            set cx [expr {$gx + [lindex $gates $i 0]}]
        }
    }

    # Draw diffusion and gates
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $gates $i] length n_width p_width
        set left [expr {[lindex $contacts $i] - 0.06}]
        set right [expr {[lindex $contacts [expr {$i + 1}]] + 0.23}]
        rect ndiff $left $n_bottom $right [expr {$n_bottom + $n_width}]
        rect pdiff $left [expr {$p_top - $p_width}] $right $p_top
    }
    for {set i 0} {$i < $count} {incr i} {
        set gx [lindex $gate_x $i]
        rect poly $gx [expr {$n_bottom - 0.13}] [expr {$gx + [lindex $gates $i 0]}] [expr {$p_top + 0.13}]
    }

    # Draw contacts as tall as the wider neighbour allows
    set n_spans {}
    set p_spans {}
    for {set i 0} {$i <= $count} {incr i} {
        set n_width 0
        set p_width 0
        foreach j [list [expr {$i - 1}] $i] {
            if {$j >= 0 && $j < $count} {
                set n_width [expr {max($n_width, [lindex $gates $j 1])}]
                set p_width [expr {max($p_width, [lindex $gates $j 2])}]
            }
        }
        set cx [lindex $contacts $i]
        set n_top [expr {$n_bottom + $n_width - 0.06}]
        set p_bottom [expr {$p_top - $p_width + 0.06}]
        rect ndc $cx [expr {$n_bottom + 0.06}] [expr {$cx + 0.17}] $n_top
        rect pdc $cx $p_bottom [expr {$cx + 0.17}] [expr {$p_top - 0.06}]
        lappend n_spans [list [expr {$n_bottom + 0.06}] $n_top]
        lappend p_spans [list $p_bottom [expr {$p_top - 0.06}]]
    }
    return [list $contacts $gate_x $n_spans $p_spans]
}

# Draw the detector and SAE driver in one row between the rails
proc draw_sae_driver {} {
    global sae_gate_length sae_det_length sae_det_n_width sae_det_p_width sae_det_fingers
    global sae_set_n_width sae_set_p_width sae_fire_n_width sae_fire_set_p_width
    global sae_fire_hold_p_width sae_hold_n_width sae_hold_p_width
    global sae_buffer_n_width sae_buffer_p_width sae_buffer_fingers
    global sae_out_n_width sae_out_p_width sae_out_fingers

    set gate $sae_gate_length

    # List gate groups as gates {L Wn Wp}, contact nets and poly contact nets
    set groups {}
    set fingers {}
    for {set i 0} {$i < $sae_det_fingers} {incr i} {
        lappend fingers [list $sae_det_length [on_grid [expr {$sae_det_n_width / $sae_det_fingers}]] \
            [on_grid [expr {$sae_det_p_width / $sae_det_fingers}]]]
    }
    lappend groups [list $fingers {VSS DET} {VDD DET} RBLM {}]
    lappend groups [list [list [list $gate $sae_set_n_width $sae_set_p_width] \
        [list $gate $sae_set_n_width $sae_set_p_width]] \
        {SET_B MID VSS} {SET_B VDD SET_B} DET ARM]
    lappend groups [list [list [list $gate $sae_fire_n_width $sae_fire_set_p_width] \
        [list $gate $sae_fire_n_width $sae_fire_hold_p_width]] \
        {FIRE LMID VSS} {VDD FIRE VDD} SET_B HOLD_B]
    lappend groups [list [list [list $gate $sae_hold_n_width $sae_hold_p_width] \
        [list $gate $sae_hold_n_width $sae_hold_p_width]] \
        {HOLD_B HMID VSS} {HOLD_B VDD HOLD_B} FIRE ARM]
    set fingers {}
    for {set i 0} {$i < $sae_buffer_fingers} {incr i} {
        lappend fingers [list $gate [on_grid [expr {$sae_buffer_n_width / $sae_buffer_fingers}]] \
            [on_grid [expr {$sae_buffer_p_width / $sae_buffer_fingers}]]]
    }
    lappend groups [list $fingers {VSS SAE_B} {VDD SAE_B} FIRE {}]
    set fingers {}
    for {set i 0} {$i < $sae_out_fingers} {incr i} {
        lappend fingers [list $gate [on_grid [expr {$sae_out_n_width / $sae_out_fingers}]] \
            [on_grid [expr {$sae_out_p_width / $sae_out_fingers}]]]
    }
    lappend groups [list $fingers {VSS SAE} {VDD SAE} SAE_B {}]

    # Set rows and tracks
    set n_max 0
    set p_max 0
    foreach group $groups {
        foreach g [lindex $group 0] {
            set n_max [expr {max($n_max, [lindex $g 1])}]
            set p_max [expr {max($p_max, [lindex $g 2])}]
        }
    }
    set n_bottom 0.8
    set pc_y [expr {$n_bottom + $n_max + 0.2}]
    set track(1) [expr {$pc_y + 0.7}]
    set track(2) [expr {$track(1) + 0.5}]
    set track(3) [expr {$track(2) + 0.5}]
    set p_top [expr {max($pc_y + 0.5, $track(3) - 1.0) + $p_max}]
    set height [expr {$p_top + 0.9}]
    array set track_of {DET 1 FIRE 1 SAE 1 ARM 2 SAE_B 2 SET_B 3 HOLD_B 3 RBLM 3}

    # Place each group and note the vias of routed nets
    set x 0.7
    set previous_right 0
    set vias {}
    foreach group $groups {
        lassign $group gates n_nets p_nets left_net right_net
        if {$left_net ne "" && $previous_right} {
            set x [expr {$x + 0.4}]
        }
        set n_nets_all $n_nets
        set p_nets_all $p_nets
        set count [llength $gates]

        # Alternate source and drain along a multi-finger inverter
        if {[llength $n_nets] == 2} {
            set n_nets_all {}
            set p_nets_all {}
            for {set i 0} {$i <= $count} {incr i} {
                lappend n_nets_all [lindex $n_nets [expr {$i % 2}]]
                lappend p_nets_all [lindex $p_nets [expr {$i % 2}]]
            }
        }
        lassign [sae_group $x $gates $n_nets_all $p_nets_all $n_bottom $p_top] contacts gate_x n_spans p_spans

        # Tie sources to the rails and strap drains to their tracks
        for {set i 0} {$i <= $count} {incr i} {
            set cx [lindex $contacts $i]
            set center [expr {$cx + 0.085}]
            set n_net [lindex $n_nets_all $i]
            set p_net [lindex $p_nets_all $i]
            lassign [lindex $n_spans $i] n_low n_high
            lassign [lindex $p_spans $i] p_low p_high
            if {$n_net eq "VSS"} {
                rect li $cx 0.14 [expr {$cx + 0.17}] [expr {$n_high + 0.08}]
            } else {
                rect li $cx [expr {$n_low - 0.08}] [expr {$cx + 0.17}] [expr {$n_high + 0.08}]
            }
            if {$p_net eq "VDD"} {
                rect li $cx [expr {$p_low - 0.08}] [expr {$cx + 0.17}] [expr {$height - 0.14}]
            } else {
                rect li $cx [expr {$p_low - 0.08}] [expr {$cx + 0.17}] [expr {$p_high + 0.08}]
            }
            set n_routed [info exists track_of($n_net)]
            set p_routed [info exists track_of($p_net)]
            if {$n_routed} {
                rect mcon $cx $n_low [expr {$cx + 0.17}] $n_high
            }
            if {$p_routed} {
                rect mcon $cx $p_low [expr {$cx + 0.17}] $p_high
            }
            if {$n_routed && $p_routed && $n_net eq $p_net} {
                rect m1 [expr {$center - 0.16}] [expr {$n_low - 0.06}] [expr {$center + 0.16}] [expr {$p_high + 0.06}]
                lappend vias [list $n_net $center]
            } elseif {$n_routed} {
                set t $track($track_of($n_net))
                rect m1 [expr {$center - 0.16}] [expr {$n_low - 0.06}] [expr {$center + 0.16}] [expr {$t + 0.31}]
                lappend vias [list $n_net $center]
            } elseif {$p_routed} {
                set t $track($track_of($p_net))
                rect m1 [expr {$center - 0.16}] [expr {$t - 0.01}] [expr {$center + 0.16}] [expr {$p_high + 0.06}]
                lappend vias [list $p_net $center]
            }
        }

        # Bring gates to poly contacts at the group ends
        set first_gate [lindex $gate_x 0]
        set last_gate [lindex $gate_x end]
        set last_length [lindex $gates end 0]
        if {$left_net ne ""} {
            set pc_x [expr {[lindex $contacts 0] - 0.4}]
            set reach [expr {$right_net eq "" ? $last_gate + $last_length : $first_gate + [lindex $gates 0 0]}]
            rect poly [expr {$pc_x - 0.135}] [expr {$pc_y + 0.01}] $reach [expr {$pc_y + 0.16}]
            lappend vias [list $left_net $pc_x pc]
        }
        if {$right_net ne ""} {
            set pc_x [expr {[lindex $contacts end] + 0.57}]
            rect poly $last_gate [expr {$pc_y + 0.01}] [expr {$pc_x + 0.135}] [expr {$pc_y + 0.16}]
            lappend vias [list $right_net $pc_x pc]
        }
        set x [expr {[lindex $contacts end] + 0.23 + ($right_net ne "" ? 1.0 : 0.65)}]
        set previous_right [expr {$right_net ne ""}]
    }
    set width [expr {$x + 0.1}]

    # Stack poly contacts up to the tracks
    foreach via $vias {
        lassign $via net center kind
        if {$kind ne "pc"} continue
        set t $track($track_of($net))
        rect poly [expr {$center - 0.135}] [expr {$pc_y - 0.08}] [expr {$center + 0.135}] [expr {$pc_y + 0.25}]
        rect pc [expr {$center - 0.085}] $pc_y [expr {$center + 0.085}] [expr {$pc_y + 0.17}]
        rect li [expr {$center - 0.085}] [expr {$pc_y - 0.08}] [expr {$center + 0.085}] [expr {$pc_y + 0.52}]
        rect mcon [expr {$center - 0.085}] [expr {$pc_y + 0.35}] [expr {$center + 0.085}] [expr {$pc_y + 0.52}]
        rect m1 [expr {$center - 0.16}] [expr {$pc_y + 0.29}] [expr {$center + 0.16}] [expr {$t + 0.31}]
    }

    # Draw vias and tracks
    # DET and ARM leave at the left edge, SAE at the right and RBLM at the top.
    foreach via $vias {
        lassign $via net center
        set t $track($track_of($net))
        rect via1 [expr {$center - 0.13}] [expr {$t + 0.02}] [expr {$center + 0.13}] [expr {$t + 0.28}]
        lappend span($net) $center
    }
    foreach net [array names span] {
        set t $track($track_of($net))
        set left [expr {[tcl::mathfunc::min {*}$span($net)] - 0.2}]
        set right [expr {[tcl::mathfunc::max {*}$span($net)] + 0.2}]
        if {$net in {DET ARM}} { set left 0 }
        if {$net eq "SAE"} { set right $width }
        if {$net eq "RBLM"} {
            rect m2 [expr {$left + 0.05}] [expr {$t - 0.01}] [expr {$right - 0.05}] $height
            set rblm [list [expr {$left + 0.05}] [expr {$height - 0.5}] [expr {$right - 0.05}] $height]
        } else {
            rect m2 $left $t $right [expr {$t + 0.3}]
        }
    }

    # Draw rails, taps and the well
    rect nwell 0 [expr {$p_top - $p_max - 0.3}] $width $height
    rect psd 0.1 0.1 [expr {$width - 0.1}] 0.51
    rect psc 0.22 0.22 [expr {$width - 0.22}] 0.39
    rect nsd 0.2 [expr {$height - 0.61}] [expr {$width - 0.2}] [expr {$height - 0.2}]
    rect nsc 0.3 [expr {$height - 0.49}] [expr {$width - 0.3}] [expr {$height - 0.32}]
    rect li 0.12 0.14 [expr {$width - 0.12}] 0.46
    rect li 0.12 [expr {$height - 0.57}] [expr {$width - 0.12}] [expr {$height - 0.24}]
    rect mcon 0.22 0.22 [expr {$width - 0.22}] 0.39
    rect mcon 0.3 [expr {$height - 0.49}] [expr {$width - 0.3}] [expr {$height - 0.32}]
    rect m1 0 0 $width 0.6
    rect m1 0 [expr {$height - 0.6}] $width $height

    # Label ports
    port_rect RBLM m2 {*}$rblm
    port_rect ARM m2 0 $track(2) 0.5 [expr {$track(2) + 0.3}]
    port_rect SAE m2 [expr {$width - 0.5}] $track(1) $width [expr {$track(1) + 0.3}]
    port_rect DET m2 0 $track(1) 0.5 [expr {$track(1) + 0.3}]
    port_rect VDD m1 0 [expr {$height - 0.6}] $width $height
    port_rect VSS m1 0 0 $width 0.6
}

# Column floorplan
set column_foot 13.6       ;# channel above the SAE driver
set stack_x 7.0            ;# bank width plus 1 um
set bank_gap 1.0           ;# clearance beside the stack
set driver_x 8.14          ;# puts RBLM under the drop
set drop_x 8.5             ;# RBLM drop to the detector
set join_y 12.6            ;# RBL, RBLB and LINE join
set trim_y {10.35 11.05 11.75} ;# TRIM0..2 across the channel

# Via between metal 2 and 3, with metal 2 widened to hold it
proc via2_at {x y} {
    rect m2 [expr {$x - 0.175}] [expr {$y - 0.2}] [expr {$x + 0.175}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via1_at {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Vertical metal 2 line of 0.3 um
proc drop {x y1 y2} {
    rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc place {cell x y {orientation ""}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    }
    select clear
}

proc draw_replica_column {} {
    global column_foot stack_x bank_gap driver_x drop_x join_y trim_y
    set foot $column_foot
    load replica_column -silent
    select top cell
    erase *

    # Place banks, stack and driver
    set stack_width 4.35
    set right_x [expr {$stack_x + $stack_width + $bank_gap}]
    place trim_bank_left 0 $foot
    place replica_stack $stack_x $foot
    place trim_bank_right $right_x $foot
    place sae_driver $driver_x 0

    # Join both lines and both banks at the detector input
    # The bar is symmetric about the column centre, so RBL and RBLB see the
    # same wire to the drop.
    set line_left 5.825
    set rbl [expr {$stack_x + 0.89}]
    set rblb [expr {$stack_x + 3.46}]
    set line_right [expr {$right_x + 0.175}]
    rect m3 [expr {$line_left - 0.2}] [expr {$join_y - 0.2}] [expr {$line_right + 0.2}] [expr {$join_y + 0.2}]
    foreach x [list $line_left $rbl $rblb $line_right] {
        drop $x $join_y $foot
        via2_at $x $join_y
    }
    via2_at $drop_x $join_y
    drop $drop_x 9.3 $join_y

    # Supply the driver's top rail from the banks and the stack
    set stack_vdd [expr {$stack_x + 2.175}]
    set left_vdd 4.29
    set right_vdd [expr {$right_x + 1.71}]
    rect m1 [expr {$left_vdd - 0.2}] 9.0 [expr {$driver_x + 0.2}] 9.6
    foreach x [list $left_vdd $stack_vdd $right_vdd] {
        drop $x 9.15 $foot
        via1_at $x 9.3
    }

    # Carry TRIM0..2 across the channel
    set left_tracks {1.45 1.0 0.55}
    set right_tracks [list [expr {$right_x + 4.55}] [expr {$right_x + 5.0}] [expr {$right_x + 5.45}]]
    foreach y $trim_y xl $left_tracks xr $right_tracks name {TRIM0 TRIM1 TRIM2} {
        rect m1 0 [expr {$y - 0.15}] [expr {$xr + 0.15}] [expr {$y + 0.15}]
        foreach x [list $xl $xr] {
            drop $x [expr {$y - 0.15}] $foot
            via1_at $x $y
        }
    }

    # Ground the driver from the left bank's plate sheet
    rect m3 0 0 1.2 $foot
    rect m2 0.2 0 1.0 0.6
    rect via2 0.46 0.16 0.74 0.44
    via1_at 0.6 0.3
    rect m1 0.2 0 [expr {$driver_x + 0.4}] 0.6

    # Join both plate sheets and the stack's ground straps across the top
    set bank_height 31.08
    set top [expr {$foot + $bank_height}]
    set width [expr {$right_x + 6.0}]
    # The bar clears the units' plate landings near the banks' inner edges.
    set bar [expr {$top + 1.3}]
    set sheet 3.88
    rect m3 0 $top $sheet $bar
    rect m3 [expr {$width - $sheet}] $top $width $bar
    rect m3 0 $bar $width [expr {$bar + 0.8}]
    foreach x [list [expr {$stack_x + 0.205}] [expr {$stack_x + 4.145}]] {
        rect m2 [expr {$x - 0.14}] [expr {$foot + 28.8}] [expr {$x + 0.14}] [expr {$bar + 0.4}]
        via2_at $x [expr {$bar + 0.4}]
    }

    # Label the ports in schematic order
    # RPCH_B lands on the precharge's gate rail, whose height follows the
    # precharge finger width.
    global stack_rows
    set rail [expr {$foot + $stack_rows * [dict get [storage_geometry] height] + 0.47
        + [dict get [precharge_geometry] pc_bottom] + 0.085 - 0.115}]
    set ports [list \
        RWL metal1 [expr {$stack_x - 0.4}] [expr {$foot + 9.375}] [expr {$stack_x - 0.14}] [expr {$foot + 9.675}] \
        RPCH_B metal1 [expr {$stack_x + 1.9}] $rail [expr {$stack_x + 2.45}] [expr {$rail + 0.23}] \
        TRIM0 metal1 0 [expr {[lindex $trim_y 0] - 0.15}] 0.3 [expr {[lindex $trim_y 0] + 0.15}] \
        TRIM1 metal1 0 [expr {[lindex $trim_y 1] - 0.15}] 0.3 [expr {[lindex $trim_y 1] + 0.15}] \
        TRIM2 metal1 0 [expr {[lindex $trim_y 2] - 0.15}] 0.3 [expr {[lindex $trim_y 2] + 0.15}] \
        ARM metal2 $driver_x 5.2 [expr {$driver_x + 0.5}] 5.5 \
        SAE metal2 [expr {$driver_x + 15.1}] 4.7 [expr {$driver_x + 15.6}] 5.0 \
        RBLM metal3 [expr {$stack_x + 1.9}] [expr {$join_y - 0.2}] [expr {$stack_x + 2.45}] [expr {$join_y + 0.2}] \
        DET metal2 $driver_x 4.7 [expr {$driver_x + 0.5}] 5.0 \
        VDD metal1 [expr {$left_vdd + 0.3}] 9.0 [expr {$left_vdd + 0.9}] 9.6 \
        VSS metal1 1.2 0 1.8 0.6]
    set index 0
    foreach {name layer x1 y1 x2 y2} $ports {
        rect $layer $x1 $y1 $x2 $y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make [incr index]
    }
}

# Draw every cell and write the column
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out

# Keep the kit's SRAM macros off the search path, since one of them is also
# named replica_column.
path search .
drc off

# Start from empty cells, since a cell read back from disk keeps its old paint
foreach old [glob -nocomplain *.mag] {
    file delete $old
}
draw_storage_cell replica_cell 1
draw_replica_precharge
draw_replica_stack
foreach {cell script} {trim_cap draw_trim_cap trim_bank_left {draw_trim_bank 0}
        trim_bank_right {draw_trim_bank 1} sae_driver draw_sae_driver} {
    load $cell -silent
    eval $script
}
draw_replica_column

# Write the cells and the column
foreach cell {replica_cell replica_precharge replica_stack trim_cap
        trim_bank_left trim_bank_right sae_driver replica_column} {
    load $cell -silent
    save $cell
}
load replica_column
gds write replica_column
puts "wrote [file normalize replica_column.gds]"
quit -noprompt
