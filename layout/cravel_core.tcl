# magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/cravel_core.tcl
# Sizes in um. They must equal the schematic's, because LVS compares them within 1 %.

# embedding capacitors, set by the embedding solver's chosen sets
set c_x1d 10.55 ;# X1 of the driver, 169 fF
set c_x3d 18.2  ;# DC block of the driver's X3, 500 fF
set c_x1p 13.61 ;# X1 of the power stage, 280 fF
set c_x3p 18.2  ;# DC block of the power stage's X3, 500 fF

# quiescent current a unit, as a multiple of the 0.75 mA that sets the bias cell's
# unit widths; the driver's 0.9 mA is the most that stays under the emitter vias'
# 3.2 mA at full drive and trim code 11
set density(d) 1.2
set density(p) 2

# emitter rppd of one unit, 25 mV at its quiescent current
set re_driver [expr {6.0 * $density(d)}] ;# 27.8 ohm at 0.9 mA
set re_power [expr {6.0 * $density(p)}]  ;# 16.7 ohm at 1.5 mA

# base ballast, one per stage
set rb_driver 16.0 ;# 12.5 ohm, keeps the driver's DC base source under 150 ohm
set rb_power 5.0   ;# 40 ohm, the same limit for the power stage

# bias cells: d is the driver's (0.9 mA reference), p the power stage's (1.5 mA)
set bias(d,scale) $density(d)
set bias(p,scale) $density(p)
foreach cell {d p} {
    set s $bias($cell,scale)
    set bias($cell,re_w) [expr {6.0 * $s}]      ;# same Ie Re as the units
    set bias($cell,rbase_l) [expr {3.6 * $s}]   ;# base current correction, also lifts the replica
    set bias($cell,rin_w) [expr {12.0 * $s}]    ;# parts the IREF pin from VB
    set bias($cell,mpd_w) [expr {8.0 * $s}]     ;# holds VB low in power-down with the full IREF
    set bias($cell,switch_w) [expr {8.0 * $s}]  ;# trim switches, one finger each

    # finger widths of the mirrors that copy the replica's current into the trim legs
    set bias($cell,pmos_w) [expr {5.0 * $s}]
    set bias($cell,pmos_out_w) [expr {5.0 * $s * (0.9585 + 0.02625 * $s)}] ;# stage's own k
    set bias($cell,nmos_w) [expr {4.0 * $s}]
    set bias($cell,leg_c_w) [expr {3.6 * $s}]  ;# three fingers give 0.10 with 7 of nmos_w in the diode
}
set rbase_w 1.0
set rin_l 0.5
set cvb 36.0 ;# VB decoupling, 2 pF

# fingers of the mirrors; legs A and B sink 9 and 4 sevenths of the diode's current, about 0.32
# and 0.14 of the reference's, a little over 0.30 and 0.13 for the units' base current
set mirror {pmos_diode 20 pmos_out 5 nmos_diode 7 leg_a 9 leg_b 4 leg_c 3}

# floorplan
set ym 129.5
set row_offset 3.78 ;# the two rows share their substrate ties
set unit_pitch 6.7  ;# the kit cell's width, so the units abut
set ref_gap 1.2     ;# lane for the reference's VB beside its cell
set driver_x0 33.0
set power_x0 124.75
set top_edge 150.0
set track_y0 4.0
set track_pitch 1.6
set device_y 36.0

set out build/layout/cravel_core.gds

# drawing procedures

proc rect {x1 y1 x2 y2 args} {
    box $x1 $y1 $x2 $y2
    foreach type $args {paint $type}
}

# metal stack from one layer up to another; the cuts are kept 0.5 um inside
# the metal, because Magic's own margin fails the deck's endcap and TopVia1 rules
proc stack {x1 y1 x2 y2 from to} {
    set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    set vias {via1 via2 via3 via4 via5 via6}
    for {set level $from} {$level <= $to} {incr level} {
        rect $x1 $y1 $x2 $y2 [lindex $metals [expr {$level - 1}]]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}] \
            [lindex $vias [expr {$level - 1}]]
    }
}

proc place {cell x y {orient {}}} {
    box $x $y $x $y
    if {$orient eq {}} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
}

proc pin {name x1 y1 x2 y2 type} {
    box $x1 $y1 $x2 $y2
    paint $type
    label $name c $type
    port make
}

set drops {}
set track_nets {}

# least space between two drops, which run side by side over more than 1 um: 0.21 um, and
# 0.24 um beside a drop wider than 0.39 um (the kit's Mn.b and Mn.e)
proc drop_gap {x1 x2 ox1 ox2} {
    if {$x2 - $x1 > 0.39 || $ox2 - $ox1 > 0.39} {
        return 0.24
    }
    return 0.21
}

# a vertical metal2 drop from a terminal down to its net's metal3 track
proc drop {net x1 x2 ytop {ybot {}}} {
    global drops
    foreach other $drops {
        lassign $other onet ox1 ox2
        set gap [drop_gap $x1 $x2 $ox1 $ox2]
        if {$x1 < $ox2 + $gap - 1e-6 && $x2 > $ox1 - $gap + 1e-6} {
            error "drop $net at $x1 $x2 is within $gap um of $onet at $ox1 $ox2"
        }
    }
    lappend drops [list $net $x1 $x2 $ytop $ybot]
}

set drops4 {}

# a vertical metal4 drop, for devices that sit above others
proc drop4 {net x1 x2 ytop} {
    global drops4
    foreach other $drops4 {
        lassign $other onet ox1 ox2
        set gap [drop_gap $x1 $x2 $ox1 $ox2]
        if {$x1 < $ox2 + $gap - 1e-6 && $x2 > $ox1 - $gap + 1e-6} {
            error "metal4 drop $net at $x1 $x2 is within $gap um of $onet at $ox1 $ox2"
        }
    }
    lappend drops4 [list $net $x1 $x2 $ytop]
}

proc gen {device args} {
    return [magic::gencell_makecell sg13g2::$device {*}$args]
}

# rppd drawn upright (current along y): top terminal jogs right, bottom drops straight
proc resistor {w l x y topnet botnet} {
    set cell [gen rppd w $w l $l bar 0 guard 0]
    place $cell $x $y
    set half [expr {$l / 2.0}]
    set right [expr {$x + $w / 2.0}]
    rect [expr {$x - $w / 2.0 + 0.07}] [expr {$y + $half + 0.055}] \
        [expr {$right + 1.4}] [expr {$y + $half + 1.2}] metal2
    drop $topnet [expr {$right + 0.8}] [expr {$right + 1.4}] [expr {$y + $half + 1.2}]
    set bw [expr {min(0.3, $w / 2.0 - 0.13)}]
    drop $botnet [expr {$x - $bw}] [expr {$x + $bw}] [expr {$y - $half - 0.1}]
}

# MOS drawn upright with its guard ring: drain left, source right, gate at the bottom
proc mos {type w x y dnet gnet snet bnet} {
    set cell [gen $type w $w l 0.13 nf 1 guard 1]
    place $cell $x $y
    set half [expr {$w / 2.0}]
    rect [expr {$x - 1.7}] [expr {$y - 0.3}] [expr {$x - 0.155}] [expr {$y + 0.3}] metal2
    drop $dnet [expr {$x - 1.7}] [expr {$x - 1.1}] [expr {$y + 0.3}]
    rect [expr {$x + 0.155}] [expr {$y - 0.3}] [expr {$x + 1.7}] [expr {$y + 0.3}] metal2
    drop $snet [expr {$x + 1.1}] [expr {$x + 1.7}] [expr {$y + 0.3}]
    drop $gnet [expr {$x - 0.1}] [expr {$x + 0.1}] [expr {$y - $half - 0.1}]
    # the unused upper gate contact is lengthened to the metal2 minimum area
    rect [expr {$x - 0.1}] [expr {$y + $half + 0.075}] [expr {$x + 0.1}] [expr {$y + $half + 0.9}] metal2
    if {$bnet ne {}} {
        rect [expr {$x + 0.35}] [expr {$y - $half - 1.5}] [expr {$x + 0.845}] \
            [expr {$y - $half - 0.51}] metal1
        rect [expr {$x + 0.35}] [expr {$y - $half - 1.5}] [expr {$x + 0.845}] \
            [expr {$y - $half - 0.95}] via1
        drop $bnet [expr {$x + 0.35}] [expr {$x + 0.845}] [expr {$y - $half - 0.95}]
    }
}

# MOS of nf fingers with its guard ring, gates joined on metal1 below and above
# Drains are joined by a metal3 strap near the top that leaves on the left, sources by one near
# the bottom that leaves on the right. Level 2 drops on metal2 and needs nothing below it; level 4
# drops on metal4 over the devices below. Where the body is the source, or the gate the drain,
# one drop serves both.
proc mosf {type w l nf x y dnet gnet snet bnet level} {
    set cell [gen $type w $w l $l nf $nf guard 1 conn_gates 1 viagate 0]
    place $cell $x $y
    set pitch [expr {$l + 0.38}]
    set half [expr {$w / 2.0}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set last [expr {$x + $nf * $pitch / 2.0}]
    set top [expr {$y + $half}]
    set bottom [expr {$y - $half}]
    set left [expr {$first - 1.5}]
    set right [expr {$last + 1.5}]
    set cut [expr {$level == 2 ? "via2" : "via3"}]

    # drain and source straps
    rect $left [expr {$top - 0.55}] [expr {$first + 0.1}] [expr {$top - 0.25}] metal3
    rect [expr {$first + $pitch - 0.1}] [expr {$bottom + 0.25}] $right [expr {$bottom + 0.55}] metal3
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$first + $i * $pitch}]
        if {$i % 2 == 0} {
            rect [expr {$cx - 0.1}] [expr {$top - 0.55}] [expr {$cx + 0.1}] [expr {$top - 0.25}] metal3
            rect [expr {$cx - 0.1}] [expr {$top - 0.5}] [expr {$cx + 0.1}] [expr {$top - 0.3}] via2
        } else {
            rect [expr {$cx - 0.1}] [expr {$bottom + 0.25}] [expr {$cx + 0.1}] [expr {$bottom + 0.55}] metal3
            rect [expr {$cx - 0.1}] [expr {$bottom + 0.3}] [expr {$cx + 0.1}] [expr {$bottom + 0.5}] via2
        }
    }
    if {$nf % 2 == 0} {
        rect [expr {$first + 0.1}] [expr {$top - 0.55}] [expr {$last + 0.1}] [expr {$top - 0.25}] metal3
    } else {
        rect [expr {$first + 0.1}] [expr {$top - 0.55}] [expr {$last - $pitch + 0.1}] [expr {$top - 0.25}] metal3
    }
    rect $left [expr {$top - 0.5}] [expr {$left + 0.6}] [expr {$top - 0.3}] $cut
    rect [expr {$right - 0.6}] [expr {$bottom + 0.3}] $right [expr {$bottom + 0.5}] $cut

    # gate: a via on the lower gate bar between the first two columns, the bar widened upwards
    # to enclose it, because the guard ring leaves no room below
    set gx [expr {$first + $pitch / 2.0}]
    rect [expr {$gx - 0.15}] [expr {$bottom - 0.3}] [expr {$gx + 0.15}] [expr {$bottom - 0.09}] metal1
    rect [expr {$gx - 0.1}] [expr {$bottom - 0.295}] [expr {$gx + 0.1}] [expr {$bottom - 0.095}] via1

    # body: the guard ring's lower edge
    rect [expr {$x + 0.35}] [expr {$bottom - 1.5}] [expr {$x + 0.845}] [expr {$bottom - 0.51}] metal1

    if {$level == 2} {
        drop $dnet $left [expr {$left + 0.6}] [expr {$top - 0.25}]
        drop $snet [expr {$right - 0.6}] $right [expr {$bottom + 0.55}]
        drop $gnet [expr {$gx - 0.1}] [expr {$gx + 0.1}] [expr {$bottom - 0.045}]
        rect [expr {$x + 0.35}] [expr {$bottom - 1.5}] [expr {$x + 0.845}] [expr {$bottom - 0.95}] via1
        drop $bnet [expr {$x + 0.35}] [expr {$x + 0.845}] [expr {$bottom - 0.95}]
        return
    }
    drop4 $dnet $left [expr {$left + 0.6}] [expr {$top - 0.25}]
    drop4 $snet [expr {$right - 0.6}] $right [expr {$bottom + 0.55}]

    # the pads below the device: a join runs on metal3 to the other drop, so that metal4
    # drops from the rows above may cross it
    set pad [expr {$bottom - 2.0}]
    rect [expr {$gx - 0.1}] [expr {$pad - 0.6}] [expr {$gx + 0.1}] [expr {$bottom - 0.045}] metal2
    if {$gnet eq $dnet} {
        stack [expr {$gx - 0.6}] [expr {$pad - 1.2}] [expr {$gx + 0.6}] $pad 2 3
        rect $left [expr {$pad - 1.2}] [expr {$gx + 0.6}] $pad metal3
        rect $left [expr {$pad - 0.9}] [expr {$left + 0.6}] [expr {$pad - 0.3}] via3
    } else {
        stack [expr {$gx - 0.6}] [expr {$pad - 1.2}] [expr {$gx + 0.6}] $pad 2 4
        drop4 $gnet [expr {$gx - 0.6}] [expr {$gx + 0.6}] $pad
    }
    rect [expr {$x + 0.35}] [expr {$pad - 1.2}] [expr {$x + 0.845}] [expr {$bottom - 0.51}] metal1
    if {$bnet eq $snet} {
        stack [expr {$x + 0.2}] [expr {$pad - 1.2}] [expr {$x + 1.4}] $pad 1 3
        rect [expr {$x + 0.2}] [expr {$pad - 1.2}] $right $pad metal3
        rect [expr {$right - 0.6}] [expr {$pad - 0.9}] $right [expr {$pad - 0.3}] via3
    } else {
        stack [expr {$x + 0.2}] [expr {$pad - 1.2}] [expr {$x + 1.4}] $pad 1 4
        drop4 $bnet [expr {$x + 0.2}] [expr {$x + 1.4}] $pad
    }
}

# substrate tap on GND
proc tap {net x y} {
    rect $x $y [expr {$x + 1.0}] [expr {$y + 1.0}] psc
    rect $x $y [expr {$x + 2.2}] [expr {$y + 1.0}] metal1
    rect [expr {$x + 1.3}] $y [expr {$x + 2.2}] [expr {$y + 1.0}] via1
    drop $net [expr {$x + 1.3}] [expr {$x + 2.2}] [expr {$y + 1.0}]
}

# cap_cmim with its plates brought down to metal2 below its lower edge
proc mim {size x y topnet botnet topx botx} {
    set cell [gen cap_cmim w $size l $size]
    place $cell $x $y
    set edge [expr {$y - $size / 2.0 - 0.6}]
    rect $botx [expr {$edge - 2.2}] [expr {$botx + 2.0}] [expr {$edge + 0.5}] metal5
    stack $botx [expr {$edge - 2.2}] [expr {$botx + 2.0}] [expr {$edge - 0.4}] 2 5
    drop $botnet [expr {$botx + 0.2}] [expr {$botx + 1.8}] [expr {$edge - 2.2}]
    rect $topx [expr {$edge - 2.2}] [expr {$topx + 2.0}] [expr {$edge + 1.2}] metal6
    stack $topx [expr {$edge - 2.2}] [expr {$topx + 2.0}] [expr {$edge - 0.4}] 2 6
    drop $topnet [expr {$topx + 0.2}] [expr {$topx + 1.8}] [expr {$edge - 2.2}]
}

# layout

cellname create cravel_core
load cravel_core

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load cravel_core

# rectangle and stack in a unit's own frame: x from the unit's centre, y positive
# towards the collector strap, so one description serves both rows
proc urect {ux uy s x1 y1 x2 y2 args} {
    set ya [expr {$uy + $s * $y1}]
    set yb [expr {$uy + $s * $y2}]
    rect [expr {$ux + $x1}] [expr {min($ya, $yb)}] [expr {$ux + $x2}] [expr {max($ya, $yb)}] {*}$args
}

proc ustack {ux uy s x1 y1 x2 y2 from to} {
    set ya [expr {$uy + $s * $y1}]
    set yb [expr {$uy + $s * $y2}]
    stack [expr {$ux + $x1}] [expr {min($ya, $yb)}] [expr {$ux + $x2}] [expr {max($ya, $yb)}] $from $to
}

# centre of the emitter rppd under the unit, low enough that the emitter bar
# keeps 1.37 um from the base strap
proc re_y {re_w} {
    return [expr {-(4.4 + $re_w / 2.0)}]
}

# one unit: the rppd lies under the cell, offset to clear the base stack, and its
# far terminal is stacked straight up into the emitter bar
proc unit {ux uy s re_cell re_w} {
    set ry [re_y $re_w]
    set column [expr {$re_w / 2.0 - 0.07}]
    place npn13G2 $ux $uy [expr {$s > 0 ? "" : "v"}]
    place $re_cell [expr {$ux + 1.3}] [expr {$uy + $s * $ry}] 90

    # emitter to its rppd
    urect $ux $uy $s -0.75 0.77 0.995 [expr {$ry - $column}] metal2

    # rppd far end up to the emitter bar
    ustack $ux $uy $s 1.605 [expr {$ry - $column}] 3.3 [expr {$ry + $column}] 2 6

    # base out to the strap, clear of the emitter run
    urect $ux $uy $s -2.7 -1.02 -0.9 -1.6 metal1
    ustack $ux $uy $s -2.7 -1.6 -1.3 -3.0 1 5
}

# bias reference in the lower row's slot and its replica in the upper row's: same cell,
# orientation and rppd as the units of each row, with their nets dropped on metal2 under the
# straps. The replica's rppd returns to GND, not to the emitter bar above it.
proc reference {tag xr uy re_cell re_w} {
    global row_offset
    set ry [re_y $re_w]
    set column [expr {$re_w / 2.0 - 0.07}]
    place npn13G2 $xr $uy
    place $re_cell [expr {$xr + 1.3}] [expr {$uy + $ry}] 90
    set up [expr {$uy + 2 * $row_offset}]
    place npn13G2 $xr $up v
    place $re_cell [expr {$xr + 1.3}] [expr {$up - $ry}] 90

    # emitters and rppds; one GND run joins both far ends
    urect $xr $uy 1 -0.75 0.77 0.995 [expr {$ry - $column}] metal2
    urect $xr $up -1 -0.75 0.77 0.995 [expr {$ry - $column}] metal2
    rect [expr {$xr + 1.605}] [expr {$uy + $ry - $column}] [expr {$xr + 3.3}] [expr {$uy + $ry + $column}] metal2
    drop GND [expr {$xr + 1.605}] [expr {$xr + 3.3}] [expr {$up - $ry + $column}]

    # replica's collector along its top and down the lane on the right
    urect $xr $up -1 -0.925 1.01 3.76 2.2 metal1
    urect $xr $up -1 3.54 1.2 3.76 2.2 via1
    drop $tag:PG [expr {$xr + 3.54}] [expr {$xr + 3.76}] [expr {$up - 1.2}]

    # replica's base to the VB lane
    urect $xr $up -1 -4.35 -1.02 -0.9 -1.6 metal1
    urect $xr $up -1 -4.35 -1.1 -3.35 -1.6 via1

    # base
    urect $xr $uy 1 -2.7 -1.02 -0.9 -1.6 metal1
    ustack $xr $uy 1 -2.7 -1.6 -1.3 -3.0 1 2
    drop $tag:BASE [expr {$xr - 2.7}] [expr {$xr - 1.3}] [expr {$uy - 1.6}]

    # collector (VB) along the top and down the lane on the left
    urect $xr $uy 1 -4.35 1.01 0.925 2.2 metal1
    urect $xr $uy 1 -4.35 1.2 -3.35 2.2 via1
    drop $tag:VB [expr {$xr - 4.35}] [expr {$xr - 3.35}] [expr {$up + 1.6}]
}

# 2 x n units about one collector strap, the lower row split in the middle by the
# bias reference; draws the pads and returns the x of the base join bar
proc hbt_array {n x0 re_w names tag} {
    global ym row_offset unit_pitch ref_gap
    lassign $names cname bname ename
    set re_cell [gen rppd w $re_w l 0.5 bar 0 guard 0]
    set ry [re_y $re_w]
    set column [expr {$re_w / 2.0 - 0.07}]
    set half [expr {$n / 2}]
    set xs {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x0 + $i * $unit_pitch}]
        if {$i >= $half} {
            set x [expr {$x + $unit_pitch + $ref_gap}]
        }
        lappend xs $x
    }
    set xr [expr {$x0 + $half * $unit_pitch + $ref_gap}]
    set xfirst [lindex $xs 0]
    set xlast [lindex $xs end]
    set join1 [expr {$xfirst - 8.5}]
    set join2 [expr {$xfirst - 5.5}]
    set strap [expr {$row_offset - 1.3}]

    # units, lower row first
    foreach s {1 -1} {
        set uy [expr {$ym - $s * $row_offset}]
        foreach ux $xs {
            unit $ux $uy $s $re_cell $re_w
        }

        # base strap and emitter bar of this row
        urect $join1 $uy $s 0 -1.5 [expr {$xlast - 1.3 - $join1}] -3.1 metal5
        set bar1 [expr {$xfirst + 1.605}]
        set bar2 [expr {$xlast + 3.3}]
        set xe [expr {($bar1 + $bar2) / 2.0}]
        urect 0 $uy $s $bar1 [expr {$ry - $column}] $bar2 [expr {$ry + $column}] metal6

        # emitter pad over the middle of the bar
        set ya [expr {$uy + $s * ($ry - $column + 0.3)}]
        set yb [expr {$uy + $s * ($ry + $column - 0.3)}]
        stack [expr {$xe - 4.5}] [expr {min($ya, $yb)}] [expr {$xe + 4.5}] [expr {max($ya, $yb)}] 6 7
        pin $ename [expr {$xe - 5.0}] [expr {min($ya, $yb)}] [expr {$xe + 5.0}] [expr {max($ya, $yb)}] metal7
    }

    # collector stacks shared by both rows, and the strap; the stacks start 0.5 um
    # above the emitter pads to keep their coupling down
    foreach ux $xs {
        rect [expr {$ux - 1.5}] [expr {$ym - $row_offset + 1.01}] [expr {$ux + 1.5}] [expr {$ym + $row_offset - 1.01}] metal1
        stack [expr {$ux - 1.5}] [expr {$ym - $strap}] [expr {$ux + 1.5}] [expr {$ym + $strap}] 1 6
    }
    rect [expr {$xfirst - 1.5}] [expr {$ym - $strap}] [expr {$xlast + 1.5}] [expr {$ym + $strap}] metal6

    # collector pad over the middle of the strap
    set xc [expr {($xfirst + $xlast) / 2.0}]
    stack [expr {$xc - 4.5}] [expr {$ym - $strap}] [expr {$xc + 4.5}] [expr {$ym + $strap}] 6 7
    pin $cname [expr {$xc - 5.0}] [expr {$ym - $strap}] [expr {$xc + 5.0}] [expr {$ym + $strap}] metal7

    # base straps joined on the input side, pad at the middle of the join bar
    rect $join1 [expr {$ym - $row_offset - 3.1}] $join2 [expr {$ym + $row_offset + 3.1}] metal5
    stack $join1 [expr {$ym - 1.5}] $join2 [expr {$ym + 1.5}] 5 7
    pin $bname [expr {$join1 - 1.0}] [expr {$ym - 2.5}] [expr {$join2 + 1.0}] [expr {$ym + 2.5}] metal7

    reference $tag $xr [expr {$ym - $row_offset}] $re_cell $re_w
    return [expr {($join1 + $join2) / 2.0}]
}

# arrays; each bias reference shares its array's rppd
foreach {cell re_w} [list d $re_driver p $re_power] {
    if {$bias($cell,re_w) != $re_w} {
        error "reference rppd of $cell differs from its array's"
    }
}
hbt_array 4 $driver_x0 $re_driver {DC DB DE} d
set pbx [hbt_array 8 $power_x0 $re_power {PC PB PE} p]

# embedding capacitors of the driver: X3 above X1, DIN on the left edge
set x3d_cell [gen cap_cmim w $c_x3d l $c_x3d]
set x1d_cell [gen cap_cmim w $c_x1d l $c_x1d]
set capx 13.0
set x3dy [expr {$top_edge - 2.0 - $c_x3d / 2.0 - 0.6}]
set x1dy [expr {$x3dy - $c_x3d / 2.0 - $c_x1d / 2.0 - 3.0}]
place $x3d_cell $capx $x3dy
place $x1d_cell $capx $x1dy
rect 0 [expr {$x1dy - 2.0}] [expr {$capx - 2.0}] [expr {$x3dy + 2.0}] metal6
pin DIN 0 [expr {$x1dy - 2.0}] 2.0 [expr {$x3dy + 2.0}] metal6
rect [expr {$capx - 1.5}] [expr {$x3dy + $c_x3d / 2.0}] [expr {$capx + 1.5}] $top_edge metal5
pin DX3 [expr {$capx - 1.5}] [expr {$top_edge - 1.0}] [expr {$capx + 1.5}] $top_edge metal5
rect 0 [expr {$x1dy - 1.5}] [expr {$capx}] [expr {$x1dy + 1.5}] metal5
pin DX1 0 [expr {$x1dy - 1.5}] 1.0 [expr {$x1dy + 1.5}] metal5

# embedding capacitors of the power stage, between the arrays: X1 above X3
set x3p_cell [gen cap_cmim w $c_x3p l $c_x3p]
set x1p_cell [gen cap_cmim w $c_x1p l $c_x1p]
set pcapx 93.0
set x1py [expr {$top_edge - 2.0 - $c_x1p / 2.0 - 0.6}]
set x3py [expr {$x1py - $c_x1p / 2.0 - $c_x3p / 2.0 - 3.0}]
place $x1p_cell $pcapx $x1py
place $x3p_cell $pcapx $x3py
set pinx [expr {$pcapx - $c_x3p / 2.0 + 0.5}]
rect $pinx [expr {$x3py - 2.0}] [expr {$pinx + 3.0}] $top_edge metal6
rect $pinx [expr {$x1py - 1.5}] $pcapx [expr {$x1py + 1.5}] metal6
pin PIN $pinx [expr {$top_edge - 2.0}] [expr {$pinx + 3.0}] $top_edge metal6
rect [expr {$pcapx - 1.0}] [expr {$x1py + $c_x1p / 2.0}] [expr {$pcapx + 1.0}] $top_edge metal5
pin PX1 [expr {$pcapx - 1.0}] [expr {$top_edge - 1.0}] [expr {$pcapx + 1.0}] $top_edge metal5
set px3x [expr {$pcapx + $c_x3p / 2.0 + 0.6}]
rect [expr {$pcapx + 2.0}] [expr {$x3py - 1.5}] [expr {$px3x + 2.0}] [expr {$x3py + 1.5}] metal5
rect $px3x [expr {$x3py - 1.5}] [expr {$px3x + 2.0}] $top_edge metal5
pin PX3 $px3x [expr {$top_edge - 1.0}] [expr {$px3x + 2.0}] $top_edge metal5

# power ballast under the base join bar, from VBP up to the strap
set rbp_cell [gen rppd w $rb_power l 0.5 bar 0 guard 0]
set rbpy [expr {$ym - $row_offset - 6.0}]
place $rbp_cell $pbx $rbpy
rect [expr {$pbx - 1.25}] [expr {$rbpy + 0.305}] [expr {$pbx + 1.25}] [expr {$ym - $row_offset - 2.5}] metal2
stack [expr {$pbx - 1.25}] [expr {$ym - $row_offset - 5.0}] [expr {$pbx + 1.25}] [expr {$ym - $row_offset - 2.5}] 2 5
drop p:VB [expr {$pbx - 0.3}] [expr {$pbx + 0.3}] [expr {$rbpy - 0.35}]

# bias devices: resistors, single-finger switches and the lowest MOS drop on metal2 to the
# tracks; the mirrors above them drop on metal4, at x positions that keep those drops apart
proc bias_row0 {cell switch_y rin_x rbase_x rbase_y mpd_x mpd_y switch_xs} {
    global bias rin_l rbase_w device_y
    resistor $bias($cell,rin_w) $rin_l $rin_x [expr {$device_y + 1.0}] $cell:IREF $cell:VB
    resistor $rbase_w $bias($cell,rbase_l) $rbase_x $rbase_y $cell:VB $cell:BASE
    mos sg13_lv_nmos $bias($cell,mpd_w) $mpd_x $mpd_y $cell:VB PD GND {}
    set w $bias($cell,switch_w)
    foreach x $switch_xs {drain gate source} {MSA TRIM1 VB MSB TRIM0 VB MSC1 TRIM1 VB MSC2 TRIM0 DCM} {
        set drain [dict get {MSA DA MSB DB MSC1 DCM MSC2 DC} $drain]
        mos sg13_lv_pmos $w $x $switch_y $cell:$drain $gate $cell:$source VCC
    }
}

proc bias_mirrors {cell xs ys} {
    global bias mirror
    lassign $xs mpg mng mna mnb mnc mca mcc
    lassign $ys y1 y2 y3 y4
    set pw $bias($cell,pmos_w)
    set nw $bias($cell,nmos_w)
    set cw $bias($cell,leg_c_w)
    mosf sg13_lv_pmos $pw 0.5 [dict get $mirror pmos_diode] $mpg $y1 $cell:PG $cell:PG VCC VCC 4
    mosf sg13_lv_nmos $nw 2.0 [dict get $mirror nmos_diode] $mng $y1 $cell:NG $cell:NG GND GND 4
    mosf sg13_lv_nmos $nw 2.0 [dict get $mirror leg_a] $mna $y2 $cell:SA $cell:NG GND GND 4
    mosf sg13_lv_nmos $nw 2.0 [dict get $mirror leg_b] $mnb $y2 $cell:SB $cell:NG GND GND 4
    mosf sg13_lv_nmos $cw 2.0 [dict get $mirror leg_c] $mnc $y3 $cell:SC $cell:NG GND GND 4
    mosf sg13_lv_nmos $nw 0.5 [dict get $mirror leg_a] $mca $y3 $cell:DA $cell:VB $cell:SA GND 4
    mosf sg13_lv_nmos $cw 0.5 [dict get $mirror leg_c] $mcc $y4 $cell:DC $cell:VB $cell:SC GND 4
}

# driver bias devices
mim $cvb 22.0 [expr {$device_y + $cvb / 2.0 + 0.6}] d:VB GND 30.0 8.0
resistor $rb_driver 0.5 18.0 78.0 DV d:VB
bias_row0 d 42.8 61.5 73.0 [expr {$device_y + 2.0}] 78.0 [expr {$device_y + $bias(d,mpd_w) / 2.0 + 2.0}] {83.0 86.7 90.4 94.1}
mosf sg13_lv_pmos $bias(d,pmos_out_w) 0.5 [dict get $mirror pmos_out] 99.8 42.0 d:NG d:PG VCC VCC 2
mosf sg13_lv_nmos $bias(d,nmos_w) 0.5 [dict get $mirror leg_b] 86.27 78.0 d:DB d:VB d:SB GND 4
# MNC at 63.07 and MCC at 97.55 keep their 0.6 um drain drops 0.26 and 0.27 um from MNA's gate
# drop and MNG's source drop (Mn.e)
bias_mirrors d {63.9 84.63 66.66 85.73 63.07 75.45 97.55} {56.0 67.0 78.0 78.0}
tap GND 57.6 34.5

# power bias devices: switches, MPD and RBASE above the VB decoupling, the rest beside it
mim $cvb 127.5 [expr {$device_y + $cvb / 2.0 + 0.6}] p:VB GND 143.0 110.0
set upper [expr {$device_y + $cvb + 4.0}]
# switches at a 3.64 um pitch keep their 0.6 um drops 0.24 um apart, and MPD at 137.95 keeps its
# drain drop 0.28 um from the last switch's (Mn.e)
bias_row0 p [expr {$upper + $bias(p,switch_w) / 2.0 + 1.5}] 170.0 119.5 [expr {$upper + 4.0}] 137.95 \
    [expr {$upper + $bias(p,mpd_w) / 2.0 + 1.5}] {123.35 126.99 130.63 134.27}
mosf sg13_lv_pmos $bias(p,pmos_out_w) 0.5 [dict get $mirror pmos_out] 187.5 44.0 p:NG p:PG VCC VCC 2
mosf sg13_lv_nmos $bias(p,nmos_w) 0.5 [dict get $mirror leg_b] 195.2 44.0 p:DB p:VB p:SB GND 2
# MCC at 168.07 keeps its drain drop 0.26 um from MNC's 1.2 um gate drop (Mn.e)
bias_mirrors p {167.6 188.33 170.36 189.43 166.77 179.15 168.07} {60.0 75.0 89.0 102.5}
tap GND 112.5 34.5

# tracks: shared nets first, then each cell's own
set track_order {GND VCC PD TRIM1 TRIM0 IREF VB BASE PG NG DA DB DC DCM SA SB SC DV}
proc track_y {net} {
    global track_order track_y0 track_pitch
    set base [lindex [split $net :] end]
    return [expr {$track_y0 + [lsearch $track_order $base] * $track_pitch}]
}

# DC pins along the bottom edge
set bottom_pins {GND 4.0 VCC 12.0 PD 20.0 TRIM1 22.5 TRIM0 25.0 IREF1 34.0 IREF2 140.5}
foreach {name x} $bottom_pins {
    set net [string map {IREF1 d:IREF IREF2 p:IREF} $name]
    drop $net $x [expr {$x + 1.2}] [expr {[track_y $net] + 0.6}] 0
    pin $name $x 0 [expr {$x + 1.2}] 1.0 metal2
}
drop DV 0 0.6 [expr {[track_y DV] + 0.6}]

foreach item $drops {
    lassign $item net x1 x2 ytop ybot
    set ty [track_y $net]
    if {$ybot eq {}} {set ybot [expr {$ty - 0.6}]}
    rect $x1 $ybot $x2 $ytop metal2
    rect $x1 [expr {$ty - 0.6}] $x2 [expr {$ty + 0.6}] via2
    lappend span($net) $x1 $x2
}
foreach item $drops4 {
    lassign $item net x1 x2 ytop
    set ty [track_y $net]
    rect $x1 [expr {$ty - 0.6}] $x2 $ytop metal4
    rect $x1 [expr {$ty - 0.6}] $x2 [expr {$ty + 0.6}] via3
    lappend span($net) $x1 $x2
}
foreach net [array names span] {
    set xs [lsort -real $span($net)]
    set ty [track_y $net]
    rect [lindex $xs 0] [expr {$ty - 0.6}] [lindex $xs end] [expr {$ty + 0.6}] metal3
}
pin DV 0 [expr {[track_y DV] - 0.6}] 1.0 [expr {[track_y DV] + 0.6}] metal3

select top cell
puts "cravel_core bbox [box values]"
file mkdir [file dirname $out]
gds write $out

# abstract for a chip's top level
lef write [file rootname $out].lef
quit -noprompt
