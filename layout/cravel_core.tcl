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
    set bias($cell,rbase_l) [expr {1.8 * $s}]   ;# base current correction
    set bias($cell,rin_w) [expr {12.0 * $s}]    ;# parts the IREF pin from VB
    set bias($cell,rdown_w) [expr {1.0 * $s}]   ;# trim-down leg, about 14 % of IREF
    set bias($cell,rup_w) [expr {1.0 * $s}]     ;# trim-up lift
    set bias($cell,mdown_w) [expr {8.0 * $s}]   ;# wide, so RDOWN sets the current
    set bias($cell,mupoff_w) [expr {20.0 * $s}] ;# Ron small against RUP
    set bias($cell,mup_w) [expr {10.0 * $s}]    ;# Ron small against RUP
    set bias($cell,mpd_w) [expr {4.0 * $s}]     ;# holds VB near 0.15 V in power-down
}
# a denser stage needs more lift, as its intrinsic re is a larger part of the unit's
foreach cell {d p} {
    set bias($cell,rup_l) [expr {7.8 - 2.0 * $bias($cell,scale)}]
}
set rbase_w 1.0
set rin_l 0.5
set rdown_l 30.0
set cvb 36.0 ;# VB decoupling, 2 pF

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
set device_y 28.0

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

# a vertical metal2 drop from a terminal down to its net's metal3 track
proc drop {net x1 x2 ytop {ybot {}}} {
    global drops
    foreach other $drops {
        lassign $other onet ox1 ox2
        if {$x1 < $ox2 + 0.21 && $x2 > $ox1 - 0.21} {
            error "drop $net at $x1 $x2 collides with $onet at $ox1 $ox2"
        }
    }
    lappend drops [list $net $x1 $x2 $ytop $ybot]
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

# bias reference in the lower row's slot: same cell, orientation and rppd as a
# unit, with its nets dropped on metal2 under the straps
proc reference {tag xr uy re_cell re_w} {
    set ry [re_y $re_w]
    set column [expr {$re_w / 2.0 - 0.07}]
    place npn13G2 $xr $uy
    place $re_cell [expr {$xr + 1.3}] [expr {$uy + $ry}] 90

    # emitter and rppd
    drop $tag:E [expr {$xr - 0.75}] [expr {$xr + 0.995}] [expr {$uy + 0.77}]
    rect [expr {$xr + 1.605}] [expr {$uy + $ry - $column}] [expr {$xr + 3.3}] [expr {$uy + $ry + $column}] metal2
    drop GND [expr {$xr + 1.605}] [expr {$xr + 3.3}] [expr {$uy + $ry + $column}]

    # base
    urect $xr $uy 1 -2.7 -1.02 -0.9 -1.6 metal1
    ustack $xr $uy 1 -2.7 -1.6 -1.3 -3.0 1 2
    drop $tag:BASE [expr {$xr - 2.7}] [expr {$xr - 1.3}] [expr {$uy - 1.6}]

    # collector (VB) along the top and down the lane on the left
    urect $xr $uy 1 -4.35 1.01 0.925 2.2 metal1
    urect $xr $uy 1 -4.35 1.2 -3.35 2.2 via1
    drop $tag:VB [expr {$xr - 4.35}] [expr {$xr - 3.35}] [expr {$uy + 2.2}]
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

# driver bias devices
mim $cvb 22.0 [expr {$device_y + $cvb / 2.0 + 0.6}] d:VB GND 30.0 8.0
resistor $rb_driver 0.5 18.0 70.0 DV d:VB
resistor $bias(d,rin_w) $rin_l 65.0 [expr {$device_y + 1.0}] d:IREF d:VB
resistor $rbase_w $bias(d,rbase_l) 75.0 [expr {$device_y + 2.0}] d:VB d:BASE
resistor $bias(d,rdown_w) $rdown_l 79.0 [expr {$device_y + $rdown_l / 2.0 + 0.8}] d:DOWN GND
resistor $bias(d,rup_w) $bias(d,rup_l) 83.0 [expr {$device_y + $bias(d,rup_l) / 2.0 + 0.8}] d:FEED d:UP
mos sg13_lv_pmos $bias(d,mdown_w) 88.0 [expr {$device_y + $bias(d,mdown_w) / 2.0 + 2.0}] d:DOWN TRIM0 d:IREF VCC
mos sg13_lv_pmos $bias(d,mupoff_w) 93.5 [expr {$device_y + $bias(d,mupoff_w) / 2.0 + 2.0}] d:FEED PD VCC VCC
mos sg13_lv_nmos $bias(d,mup_w) 99.0 [expr {$device_y + $bias(d,mup_w) / 2.0 + 2.0}] d:UP TRIM1 d:E {}
mos sg13_lv_nmos $bias(d,mpd_w) 104.0 [expr {$device_y + $bias(d,mpd_w) / 2.0 + 2.0}] d:VB PD GND {}
tap GND 57.6 26.5

# power bias devices
mim $cvb 127.5 [expr {$device_y + $cvb / 2.0 + 0.6}] p:VB GND 143.0 110.0
resistor $bias(p,rin_w) $rin_l 175.0 [expr {$device_y + 1.0}] p:IREF p:VB
resistor $rbase_w $bias(p,rbase_l) 191.0 [expr {$device_y + 2.5}] p:VB p:BASE
resistor $bias(p,rdown_w) $rdown_l 196.0 [expr {$device_y + $rdown_l / 2.0 + 0.8}] p:DOWN GND
resistor $bias(p,rup_w) $bias(p,rup_l) 201.0 [expr {$device_y + $bias(p,rup_l) / 2.0 + 0.8}] p:FEED p:UP
set upper [expr {$device_y + $cvb + 4.0}]
mos sg13_lv_pmos $bias(p,mdown_w) 115.0 [expr {$upper + $bias(p,mdown_w) / 2.0 + 2.0}] p:DOWN TRIM0 p:IREF VCC
mos sg13_lv_pmos $bias(p,mupoff_w) 121.0 [expr {$upper + $bias(p,mupoff_w) / 2.0 + 2.0}] p:FEED PD VCC VCC
mos sg13_lv_nmos $bias(p,mup_w) 127.0 [expr {$upper + $bias(p,mup_w) / 2.0 + 2.0}] p:UP TRIM1 p:E {}
mos sg13_lv_nmos $bias(p,mpd_w) 133.0 [expr {$upper + $bias(p,mpd_w) / 2.0 + 2.0}] p:VB PD GND {}
tap GND 136.0 26.5

# tracks: shared nets first, then each cell's own
set track_order {GND VCC PD TRIM1 TRIM0 IREF VB BASE E DOWN FEED UP DV}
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
