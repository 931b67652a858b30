# SIZES
set unit_cap   2.4   ;# cap_cmim side
set unit_ma    0.3   ;# bottom plate switch
set unit_mr    4.5   ;# row switch
set unit_mc    4.5   ;# column switch
set unit_mf    4.5   ;# next-row switch
set unit_mp    0.3   ;# hold-high PMOS, MQ and MH
set stage_n    3.0
set stage_p    6.5
set length     0.13

# PITCHES
# The unit's height follows its NMOS row, PMOS row and rails, or the cap's bottom plate if taller.
# The cap sits at the unit's foot, so the bottom plates of two flipped rows stand plate_gap apart
# across their shared edge, and left of the bottom plate switch, whose via keeps 0.81 um from the cap.
proc ceil_grid {v} { return [expr {ceil($v / 0.05 - 1e-6) * 0.05}] }
set plate_gap  0.95
set unit_n     [expr {max($unit_mr, $unit_mc, $unit_mf)}]
set unit_y     [ceil_grid [expr {max($unit_cap + 1.2 + $plate_gap, 0.65 + $unit_n + 0.62 + $unit_mp + 0.95)}]]
set cap_x      [expr {max(1.92, 0.72 + $unit_cap / 2)}]
set plate_via  [expr {$cap_x + $unit_cap / 2 + 0.91}]
set unit_x     [ceil_grid [expr {max(4.6, $plate_via + 0.27)}]]
set stages     16
set units      8
set stage_h    [ceil_grid [expr {0.95 + $stage_p + 0.85}]]   ;# inverter band above the array
set bus_pitch  0.5

set out_dir [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "build/gds"}]

# DRAWING HELPERS
proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a cut centred on (x, y) with pads of w by h on both metals
proc cut {via x y {w 0.3} {h 0.5}} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    foreach m [dict get $metals $via] {
        rect $m [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    }
    rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y from to {w 0.3} {h 0.5}} {
    for {set k $from} {$k < $to} {incr k} { cut via$k $x $y $w $h }
}

proc topvia {x y} {
    rect m5 [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# a PCell with its gate contact on top only has its diffusion this far below its origin
set top_gate 0.095

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc device {kind args} {
    load dqs_delay_scratch -silent
    box 0 0 0 0
    set name dev[incr ::devices]
    magic::gencell sg13g2::$kind $name {*}$args
    return [instance list celldef $name]
}

proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# DEVICES
set fet [list l $length nf 1 m 1 viasrc 0 viadrn 0 viagate 0]
# the generator hands back one cell for equal parameters, so equal sizes share a device
foreach {name width} [list mr $unit_mr mc $unit_mc mf $unit_mf] {
    if {![info exists by_width($width)]} {
        set by_width($width) [device sg13_lv_nmos w $width {*}$fet topc 1 botc 0]
    }
    set dev_$name $by_width($width)
}
set dev_ma  [device sg13_lv_nmos w $unit_ma {*}$fet topc 1 botc 0]
set dev_mq  [device sg13_lv_pmos w $unit_mp {*}$fet topc 0 botc 0]
set dev_cap [device cap_cmim w $unit_cap l $unit_cap]
set dev_sn  [device sg13_lv_nmos w $stage_n {*}$fet topc 1 botc 0]
set dev_sp  [device sg13_lv_pmos w $stage_p {*}$fet topc 0 botc 1]

# UNIT CELL
# NMOS switches in one row over the vss rail, the two hold-high PMOS above them in an n-well under the
# vdd rail, the MIM cap over the switches with its bottom plate's tab at the right.
proc draw_unit {} {
    global unit_x unit_y unit_mr unit_mc unit_mf unit_ma unit_mp unit_cap cap_x plate_via
    global dev_mr dev_mc dev_mf dev_ma dev_mq dev_cap
    load dqs_delay_unit -silent
    set ux $unit_x
    set uy $unit_y
    set nbot 0.65
    set ntop [expr {$nbot + max($unit_mr, $unit_mc, $unit_mf)}]
    set yp [expr {$ntop + 0.62 + $unit_mp / 2}]
    set ya [expr {$nbot + $unit_ma / 2}]
    set xf 0.6
    set xr 1.8
    set xc 2.85
    set xa 4.15

    # rails and taps
    # taps sit on the cell's edge, where the flipped neighbour draws the same shapes
    rect m1 0 -0.15 $ux 0.3
    rect m1 0 [expr {$uy - 0.3}] $ux [expr {$uy + 0.15}]
    rect psd 1.925 -0.15 2.775 0.15
    rect psc 2.27 -0.08 2.43 0.08
    rect nwell [expr {$xr - 0.715}] [expr {$ntop + 0.31}] [expr {$xc + 0.715}] [expr {$uy + 0.4}]
    rect nsd 2.1 [expr {$uy - 0.15}] 2.6 [expr {$uy + 0.15}]
    rect nsc 2.27 [expr {$uy - 0.08}] 2.43 [expr {$uy + 0.08}]

    # devices, NMOS on one diffusion bottom
    foreach dev [list $dev_mf $dev_mr $dev_mc $dev_ma] x [list $xf $xr $xc $xa] w [list $unit_mf $unit_mr $unit_mc $unit_ma] {
        place $dev $x [expr {$nbot + $w / 2 + $::top_gate}]
    }
    place $dev_mq $xr $yp
    place $dev_mq $xc $yp
    set cap_y [expr {$::plate_gap / 2 + 0.6 + $unit_cap / 2}]
    place $dev_cap $cap_x $cap_y

    # gates: MR with MQ, MC with MH, pads for via1
    foreach x [list $xf $xr $xc] w [list $unit_mf $unit_mr $unit_mc] {
        set pad($x) [expr {$nbot + $w + 0.14}]
        rect m1 [expr {$x - 0.18}] $pad($x) [expr {$x + 0.18}] [expr {$pad($x) + 0.26}]
        rect via1 [expr {$x - 0.1}] [expr {$pad($x) + 0.03}] [expr {$x + 0.1}] [expr {$pad($x) + 0.23}]
    }
    foreach x [list $xr $xc] {
        rect poly [expr {$x - 0.065}] [expr {$pad($x) + 0.1}] [expr {$x + 0.065}] [expr {$yp - $unit_mp / 2}]
    }

    # vss: MF and MC sources
    set nlo [expr {$nbot + 0.07}]
    rect m1 [expr {$xf - 0.385}] 0.2 [expr {$xf - 0.125}] $nlo
    rect m1 [expr {$xc + 0.125}] 0.2 [expr {$xc + 0.385}] $nlo

    # mid: MF and MR drains, both PMOS drains over the top, MA source
    rect m1 [expr {$xf + 0.125}] $nlo 1.3 [expr {$nbot + $unit_mf - 0.07}]
    rect m1 1.1 $nlo [expr {$xr - 0.125}] [expr {$nbot + $unit_mr - 0.07}]
    set loop [expr {$yp + $unit_mp / 2 + 0.23}]
    set plo [expr {$yp - $unit_mp / 2 + 0.07}]
    rect m1 1.1 $nlo 1.3 [expr {$loop + 0.2}]
    rect m1 1.1 $plo [expr {$xr - 0.125}] [expr {$loop + 0.2}]
    rect m1 1.1 $loop 3.7 [expr {$loop + 0.2}]
    rect m1 [expr {$xc + 0.125}] $plo [expr {$xc + 0.385}] [expr {$loop + 0.2}]
    rect m1 3.5 $nlo 3.7 [expr {$loop + 0.2}]
    rect m1 3.5 $nlo [expr {$xa - 0.125}] [expr {$nbot + $unit_ma - 0.07}]

    # stack: MR source to MC drain
    rect m1 [expr {$xr + 0.125}] $nlo 2.425 [expr {$nbot + $unit_mr - 0.07}]
    rect m1 2.225 $nlo [expr {$xc - 0.125}] [expr {$nbot + $unit_mc - 0.07}]

    # high: PMOS sources
    rect m1 [expr {$xr + 0.125}] [expr {$yp - 0.12}] [expr {$xc - 0.125}] [expr {$yp + 0.12}]

    # MA gate to vdd
    set apad [expr {$ya + $unit_ma / 2 + 0.14}]
    rect m1 [expr {$xa - 0.13}] $apad [expr {$xa + 0.13}] [expr {$apad + 0.16}]
    rect m1 [expr {$xa - 0.1}] $apad [expr {$xa + 0.1}] $uy

    # plate: MA drain up to the bottom plate's tab
    rect m1 [expr {$xa + 0.105}] [expr {$ya - 0.25}] [expr {$xa + 0.4}] [expr {$ya + 0.11}]
    rect via1 [expr {$xa + 0.15}] [expr {$ya - 0.1}] [expr {$xa + 0.35}] [expr {$ya + 0.1}]
    rect m2 [expr {$xa + 0.1}] [expr {$ya - 0.25}] [expr {$xa + 0.4}] [expr {$ya + 0.25}]
    stack [expr {$xa + 0.25}] $ya 2 4
    rect m4 [expr {min($plate_via - 0.15, $xa - 0.25)}] [expr {$ya - 0.25}] [expr {max($plate_via + 0.15, $xa + 0.4)}] [expr {$ya + 0.25}]
    rect via4 [expr {$plate_via - 0.1}] [expr {$ya - 0.1}] [expr {$plate_via + 0.1}] [expr {$ya + 0.1}]
    rect m5 [expr {$cap_x + $unit_cap / 2 + 0.5}] [expr {$ya - 0.15}] [expr {$plate_via + 0.15}] [expr {$ya + 0.15}]

    # vertical lines: next, row, high; column stub over both column tracks
    rect m2 0.5 0 0.7 $uy
    rect m2 1.7 0 1.9 $uy
    rect m2 2.225 0 2.425 $uy
    rect m2 2.75 1.4 2.95 [expr {max(2.3, $pad($xc) + 0.31)}]
    rect via1 2.225 [expr {$yp - 0.1}] 2.425 [expr {$yp + 0.1}]

    # column tracks
    rect m3 0 1.5 $ux 1.7
    rect m3 0 2.0 $ux 2.2

    # node: TopMetal1 over the cap contact only, down to the Metal4 spine beside it, where the unit is
    # tall enough; a TopMetal1 strip down a tall column coupled 11 fF to each neighbouring node, which
    # switches the other way
    set half [expr {max($unit_cap / 2 - 0.2, 0.82)}]
    set contact [expr {$unit_cap / 2 - 0.2}]
    set tv [expr {$cap_y + $contact + 1.17 + 0.31}]
    if {$uy >= $tv + 0.63 + 0.82} {
        rect m6 [expr {$cap_x - $half}] [expr {$cap_y - $contact}] [expr {$cap_x + $half}] [expr {$tv + 0.63}]
        topvia $cap_x $tv
        rect via4 [expr {$cap_x - 0.1}] [expr {$tv - 0.1}] [expr {$cap_x + 0.1}] [expr {$tv + 0.1}]
        rect m4 0.3 [expr {$tv - 0.25}] [expr {$cap_x + 0.15}] [expr {$tv + 0.25}]
    } else {
        rect m6 [expr {$cap_x - $half}] 0 [expr {$cap_x + $half}] $uy
    }

    # Metal4 under the bottom plate, tied to the node at the stage. It keeps the plate's field off the
    # fixed wires below, whose load on an off cell cost the line 90 ps of range at ff.
    set shield_right [expr {min($plate_via - 0.15, $xa - 0.25) - 0.25}]
    rect m4 0.3 [expr {$cap_y - $unit_cap / 2 - 0.6}] $shield_right [expr {$cap_y + $unit_cap / 2 + 0.6}]
    rect m4 0.3 0 0.7 $uy

    port_label node m6 $cap_x $cap_y
    port_label row m2 1.8 1.0
    port_label col m2 2.85 1.6
    port_label next m2 0.6 1.0
    port_label high m2 2.325 1.0
    port_label vdd m1 1.0 [expr {$uy - 0.15}]
    port_label vss m1 1.0 0.15
}

# STAGE INVERTER
# NMOS with its gate contact on top and PMOS with its gate contact at the bottom, so that both sources
# reach their rails; the drains meet on the output stack up to the node on TopMetal1.
proc draw_stage {} {
    global unit_x stage_h stage_n stage_p dev_sn dev_sp top_gate cap_x unit_cap plate_via
    load dqs_delay_stage -silent
    set ux $unit_x
    set xn 1.0
    set xp 3.4
    set nbot 0.65
    set ntop [expr {$nbot + $stage_n}]
    set pbot 0.95
    set ptop [expr {$pbot + $stage_p}]

    rect m1 0 0 $ux 0.3
    rect m1 0 [expr {$stage_h - 0.6}] $ux $stage_h
    # the well's tap is on the shared rail above, drawn by the periphery or by the top cell
    rect nwell [expr {$xp - 0.715}] [expr {$pbot - 0.31}] [expr {$xp + 0.715}] [expr {$stage_h + 0.4}]

    place $dev_sn $xn [expr {$nbot + $stage_n / 2 + $top_gate}]
    place $dev_sp $xp [expr {$pbot + $stage_p / 2 - $top_gate}]

    # sources to the rails, drains to the output
    rect m1 [expr {$xn - 0.385}] 0.2 [expr {$xn - 0.125}] [expr {$nbot + 0.07}]
    rect m1 [expr {$xp + 0.125}] [expr {$ptop - 0.2}] [expr {$xp + 0.385}] [expr {$stage_h - 0.5}]
    rect m1 [expr {$xn + 0.125}] 1.5 [expr {$xp - 0.125}] 2.0
    stack $cap_x 1.75 1 5
    topvia $cap_x 1.75
    rect m4 0.3 0 [expr {min($plate_via - 0.15, 3.9) - 0.25}] 1.75

    # input: both gate pads joined on Metal2
    set npad [expr {$ntop + 0.14}]
    set ppad [expr {$pbot - 0.4}]
    rect m1 [expr {$xn - 0.18}] $npad [expr {$xn + 0.18}] [expr {$npad + 0.26}]
    rect m1 [expr {$xp - 0.18}] $ppad [expr {$xp + 0.18}] [expr {$ppad + 0.26}]
    rect via1 [expr {$xn - 0.1}] [expr {$npad + 0.03}] [expr {$xn + 0.1}] [expr {$npad + 0.23}]
    rect via1 [expr {$xp - 0.1}] [expr {$ppad + 0.03}] [expr {$xp + 0.1}] [expr {$ppad + 0.23}]
    set yin [expr {$npad + 0.13}]
    set ylow [expr {$ppad + 0.13}]
    rect m2 [expr {$xn - 0.15}] [expr {$yin - 0.1}] 2.7 [expr {$yin + 0.1}]
    rect m2 2.5 [expr {$ylow - 0.1}] 2.7 [expr {$yin + 0.1}]
    rect m2 2.5 [expr {$ylow - 0.1}] [expr {$xp + 0.15}] [expr {$ylow + 0.1}]
    stack $xn $yin 2 5

    # node on TopMetal1, long enough for the next stage's input via
    # it reaches down to the top unit's TopMetal1
    set half [expr {max($unit_cap / 2 - 0.2, 0.82)}]
    set foot [expr {$::plate_gap / 2 + 0.6 + 0.2}]
    rect m6 [expr {$cap_x - $half}] [expr {-$foot}] [expr {$cap_x + $half}] [expr {$yin + 0.7}]
    set ::stage_in [list $xn $yin]
}

# PERIPHERY
# Coarse section, clock drivers and row-high inverters, each with its lower left corner at (0, 0),
# a 0.6 um vss rail along the bottom and a 0.6 um vdd rail along the top.
namespace eval periph {
    variable length 0.13
    variable rail 0.6                   ;# vss and vdd rails on Metal1, um
    variable pitch 1.2                  ;# gate columns, diffusion 0.81 um wide
    variable margin 0.8                 ;# left edge to first diffusion, room for the pin vias
    variable cell
    variable probes 0
    variable units
    variable devices
    variable frame
    array set devices {}
}

# PERIPHERY SHAPES

proc periph::um {value} {
    return [format %.3f $value]
}

proc periph::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# 0.2 um cut with 0.05 um of metal on each side, centred on (x, y)
proc periph::via {cut x y} {
    switch $cut {
        via1 {set below metal1; set above metal2}
        via2 {set below metal2; set above metal3}
    }
    rect $below [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $above [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc periph::hwire {layer x1 x2 y} {
    rect $layer $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# Port on a drawn rectangle; ::pin holds the middle of its side on the given cell edge
proc periph::pin {port layer edge x1 y1 x2 y2} {
    variable cell
    rect $layer $x1 $y1 $x2 $y2
    label $port c $layer
    port make
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    switch $edge {
        w {set x $x1}
        e {set x $x2}
        s {set y $y1}
        n {set y $y2}
    }
    set ::pin($cell,$port) [list [um $x] [um $y] $layer]
}

# PERIPHERY DEVICES

# Generator cell of one device and the lower left corner of its diffusion in that cell.
# The NMOS has its gate contact on top and the PMOS at the bottom, so both face the gap.
# Only the right-hand strip (the middle one for two fingers) gets Via1 and Metal2.
proc periph::device {type w nf via} {
    variable devices
    variable length
    variable cell
    variable probes
    set key "$type $w $nf $via"
    if {[info exists devices($key)]} {
        return $devices($key)
    }
    if {$type eq "sg13_lv_nmos"} {
        set contacts {topc 1 botc 0}
        set diffusion ndiff
    } else {
        set contacts {topc 0 botc 1}
        set diffusion pdiff
    }

    # generated in a scratch cell, measured in its own
    load periph_scratch -silent
    box values 0 0 0 0
    set probe probe[incr probes]
    magic::gencell sg13g2::$type $probe w $w l $length nf $nf guard 0 conn_gates 1 \
        {*}$contacts viasrc [expr {$via ? 100 : 0}] viadrn 0 viagate 0
    set def [instance list celldef $probe]
    load $def
    select top cell
    select clear
    select area $diffusion
    lassign [select bbox] x y
    select clear

    load $cell
    set devices($key) [list $def $x $y]
    return $devices($key)
}

# Magic's generator takes w for each finger
proc periph::place {name type w nf via x y} {
    lassign [device $type [expr {$w / $nf}] $nf $via] def dx dy
    box values 0 0 0 0
    getcell $def child 0 0 parent [um [expr {$x - $dx}]] [um [expr {$y - $dy}]]
    identify $name
}

# PERIPHERY GATE COLUMNS

# NMOS tops at ntop, PMOS bottoms one gap higher; inputs land at three levels inside the gap
proc periph::frame {wn wp gap} {
    variable rail
    variable frame
    set frame(ntop) [expr {$rail + 0.2 + $wn}]
    set frame(pbottom) [expr {$frame(ntop) + $gap}]
    set frame(height) [expr {$frame(pbottom) + $wp + 0.9}]
    set frame(level,1) [expr {$frame(ntop) + 0.3}]
    set frame(level,2) [expr {$frame(ntop) + $gap / 2.0}]
    set frame(level,3) [expr {$frame(pbottom) - 0.3}]
}

# NMOS and PMOS with diffusion left at x on one gate bar. rails names the left strips that go to
# their rail (n, p), outputs the right strips that get Metal2 (n, p); widths are totals.
proc periph::column {name x wn wp nf level rails outputs} {
    variable frame
    set ntop $frame(ntop)
    set pbottom $frame(pbottom)
    set height $frame(height)
    place ${name}N sg13_lv_nmos $wn $nf [expr {"n" in $outputs}] $x [expr {$ntop - $wn / $nf}]
    place ${name}P sg13_lv_pmos $wp $nf [expr {"p" in $outputs}] $x $pbottom

    # gate bar and input via
    set y $frame(level,$level)
    rect metal1 [expr {$x - 0.05}] [expr {$ntop + 0.14}] [expr {$x + 0.535}] [expr {$pbottom - 0.14}]
    via via1 [expr {$x + 0.1}] $y

    # Metal2 of the via grown out of the gap's middle, because a via pad alone is under Metal2's
    # minimum area
    if {$level == 3} {
        rect metal2 [expr {$x - 0.05}] $y [expr {$x + 0.25}] [expr {$y + 0.35}]
    } else {
        rect metal2 [expr {$x - 0.05}] [expr {$y - 0.35}] [expr {$x + 0.25}] $y
    }

    # rails
    set strips [list [expr {$x + 0.02}]]
    if {$nf == 2} {
        lappend strips [expr {$x + 1.04}]
    }
    foreach left $strips {
        if {"n" in $rails} {
            rect metal1 $left 0 [expr {$left + 0.26}] [expr {$ntop - $wn / $nf + 0.2}]
        }
        if {"p" in $rails} {
            rect metal1 $left [expr {$pbottom + $wp / $nf - 0.2}] [expr {$left + 0.26}] $height
        }
    }

    # output across the gap
    if {"n" in $outputs && "p" in $outputs} {
        rect metal2 [expr {$x + 0.56}] [expr {$ntop - 0.2}] [expr {$x + 0.76}] [expr {$pbottom + 0.2}]
    }
}

proc periph::inverter {name x wn wp level {nf 1}} {
    column $name $x $wn $wp $nf $level {n p} {n p}
}

# Input b drives the NMOS at vss (column at x), input a the one at the output (one pitch right)
proc periph::nand {name x wn wp level_b level_a} {
    variable pitch
    variable frame
    set xa [expr {$x + $pitch}]
    column ${name}B $x $wn $wp 1 $level_b {n p} {p}
    column ${name}A $xa $wn $wp 1 $level_a {p} {n p}

    # stack node on Metal1, PMOS drains on Metal2
    set y [expr {$frame(ntop) - $wn / 2.0}]
    rect metal1 [expr {$x + 0.6}] [expr {$y - 0.15}] [expr {$xa + 0.2}] [expr {$y + 0.15}]
    hwire metal2 [expr {$x + 0.56}] [expr {$xa + 0.76}] [expr {$frame(pbottom) + $wp / 2.0}]
}

# Metal2 from the output of the column at x to the input of the column at next
proc periph::hop {x next level} {
    variable frame
    hwire metal2 [expr {$x + 0.56}] [expr {$next + 0.2}] $frame(level,$level)
}

# Metal3 along one level with Via2 at both ends
proc periph::track {x1 x2 level} {
    variable frame
    set y $frame(level,$level)
    via via2 $x1 $y
    via via2 $x2 $y
    hwire metal3 $x1 $x2 $y
}

# Rails with the substrate tap under vss and the well tap under vdd; the n-well starts 0.31 um
# below the PMOS and covers the full width up to the top edge
proc periph::supplies {width} {
    variable rail
    variable frame
    set height $frame(height)
    rect metal1 0 0 $width $rail
    rect metal1 0 [expr {$height - $rail}] $width $height
    rect psd 0.25 0.15 [expr {$width - 0.25}] 0.45
    rect psc 0.32 0.22 [expr {$width - 0.32}] 0.38
    rect nwell 0 [expr {$frame(pbottom) - 0.31}] $width $height
    rect nsd 0.25 [expr {$height - 0.55}] [expr {$width - 0.25}] [expr {$height - 0.25}]
    rect nsc 0.32 [expr {$height - 0.48}] [expr {$width - 0.32}] [expr {$height - 0.32}]
}

# last, so that the ports keep the schematic's order
proc periph::supply_pins {width} {
    variable rail
    variable frame
    set height $frame(height)
    pin vdd metal1 w 0 [expr {$height - $rail}] $width $height
    pin vss metal1 w 0 0 $width $rail
}

proc periph::start {name} {
    variable cell $name
    variable units [units]
    units microns
    load $cell -silent
    box values 0 0 0 0
}

proc periph::finish {} {
    variable cell
    variable units
    load $cell
    cellname delete periph_scratch
    units {*}$units
}

# PERIPHERY CELLS

proc draw_coarse {} {
    periph::start dqs_delay_coarse
    periph::frame 5 4 1.7
    set pitch $periph::pitch
    set level1 $periph::frame(level,1)
    set level2 $periph::frame(level,2)

    # select inverter, bypass NAND, gate NAND, thirteen inverters, through NAND, output NAND
    set select $periph::margin
    periph::inverter MS $select 0.5 1 1
    set bypass [expr {$select + $pitch}]
    periph::nand MB $bypass 2 1.5 3 2
    set gate [expr {$bypass + 2 * $pitch}]
    periph::nand MG $gate 1 1 1 2
    set chain [expr {$gate + 2 * $pitch}]
    for {set k 1} {$k <= 13} {incr k} {
        periph::inverter MC$k [expr {$chain + ($k - 1) * $pitch}] 0.5 1.1 3
    }
    set through [expr {$chain + 13 * $pitch}]
    periph::nand MT $through 2 1.5 1 3
    set output [expr {$through + 2 * $pitch}]
    periph::nand MO $output 5 4 3 3
    set width [expr {$output + $pitch + 0.81 + 0.6}]

    # coarse_b, c0 to c13 and through on Metal2; c13 passes over the through NAND's coarse input
    periph::hop $select $bypass 3
    periph::hop [expr {$gate + $pitch}] $chain 3
    for {set k 1} {$k < 13} {incr k} {
        periph::hop [expr {$chain + ($k - 1) * $pitch}] [expr {$chain + $k * $pitch}] 3
    }
    periph::hop [expr {$chain + 12 * $pitch}] [expr {$through + $pitch}] 3
    periph::hop [expr {$through + $pitch}] $output 3

    # in, coarse and bypass on Metal3
    periph::track 0.3 [expr {$gate + $pitch + 0.1}] 2
    periph::via via2 [expr {$bypass + $pitch + 0.1}] $level2
    periph::track [expr {$select + 0.1}] [expr {$through + 0.1}] 1
    periph::via via2 [expr {$gate + 0.1}] $level1
    periph::track [expr {$bypass + $pitch + 0.66}] [expr {$output + $pitch + 0.1}] 3

    periph::supplies $width
    periph::pin in metal2 w 0 [expr {$level2 - 0.1}] 0.7 [expr {$level2 + 0.1}]
    periph::pin coarse metal2 w 0 [expr {$level1 - 0.1}] [expr {$select + 0.2}] [expr {$level1 + 0.1}]
    periph::pin out metal2 e [expr {$output + $pitch + 0.56}] [expr {$level2 - 0.1}] $width [expr {$level2 + 0.1}]
    periph::supply_pins $width
    periph::finish
}

# The last inverter of each chain has two fingers
proc draw_driver {} {
    periph::start dqs_delay_driver
    periph::frame 5 10 1.7
    set pitch $periph::pitch
    set level1 $periph::frame(level,1)
    set level2 $periph::frame(level,2)

    # two inverters to clk_rise, three to clk_fall
    set rise1 $periph::margin
    periph::inverter MR1 $rise1 1.5 3 2
    set rise2 [expr {$rise1 + $pitch}]
    periph::inverter MR2 $rise2 10 20 3 2
    set fall1 [expr {$rise2 + $pitch + 0.51}]
    periph::inverter MF1 $fall1 1.5 3 2
    set fall2 [expr {$fall1 + $pitch}]
    periph::inverter MF2 $fall2 4 8 3
    set fall3 [expr {$fall2 + $pitch}]
    periph::inverter MF3 $fall3 10 20 3 2
    set width [expr {$fall3 + 1.32 + 1.2}]

    # r1, f1 and f2 on Metal2
    periph::hop $rise1 $rise2 3
    periph::hop $fall1 $fall2 3
    periph::hop $fall2 $fall3 3

    # in to the fall chain and clk_rise past it on Metal3
    periph::track 0.3 [expr {$fall1 + 0.1}] 2
    periph::track [expr {$rise2 + 0.66}] [expr {$width - 0.3}] 1

    periph::supplies $width
    periph::pin in metal2 w 0 [expr {$level2 - 0.1}] [expr {$rise1 + 0.2}] [expr {$level2 + 0.1}]
    periph::pin clk_rise metal2 e [expr {$width - 0.8}] [expr {$level1 - 0.1}] $width [expr {$level1 + 0.1}]
    periph::pin clk_fall metal2 e [expr {$fall3 + 0.56}] [expr {$level2 - 0.1}] $width [expr {$level2 + 0.1}]
    periph::supply_pins $width
    periph::finish
}

# rowK+1 in, highK out, both on Metal2 down to the bottom edge
proc draw_row_high {} {
    periph::start dqs_delay_row_high
    periph::frame 0.5 0.5 1.0
    set pitch $periph::pitch
    set ntop $periph::frame(ntop)
    set level1 $periph::frame(level,1)

    # The NMOS row is framed for 0.5 um, so the 0.3 um device's output strip can grow to
    # Metal1's minimum area.
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {$periph::margin + $k * $pitch}]
        periph::inverter MH$k $x 0.3 0.5 1
        periph::rect metal1 [expr {$x + 0.51}] [expr {$ntop - 0.45}] [expr {$x + 0.81}] [expr {$ntop - 0.07}]
        periph::rect metal2 $x 0 [expr {$x + 0.2}] $level1
        periph::rect metal2 [expr {$x + 0.56}] 0 [expr {$x + 0.76}] [expr {$ntop - 0.1}]
    }
    set width [expr {$periph::margin + 6 * $pitch + 0.81 + 0.6}]

    periph::supplies $width
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {$periph::margin + $k * $pitch}]
        periph::pin row[expr {$k + 1}] metal2 s $x 0 [expr {$x + 0.2}] 0.2
        periph::pin high$k metal2 s [expr {$x + 0.56}] 0 [expr {$x + 0.76}] 0.2
    }
    periph::supply_pins $width
    periph::finish
}

proc unit_box {} {
    load dqs_delay_unit
    select top cell
    return [box values]
}

# units of odd rows are flipped so that neighbouring rows share their rails
proc place_unit {x y flip} {
    global unit_y unit_bbox
    place dqs_delay_unit $x $y
    if {$flip} {
        upsidedown
        set now [lindex [box values] 1]
        set want [expr {$y + $unit_y - [lindex $unit_bbox 3]}]
        set d [expr {$want - $now}]
        if {$d > 0} { move n [um $d] } elseif {$d < 0} { move s [um [expr {-$d}]] }
    }
}

proc unit_y {row y} {
    global unit_y
    if {$row % 2} { return [expr {($row + 1) * $unit_y - $y}] }
    return [expr {$row * $unit_y + $y}]
}

# code row of stage k (1..16): row 0 on n1 and n16, row 7 on n8 and n9
proc stage_row {k} { return [expr {$k <= 8 ? $k - 1 : 16 - $k}] }

draw_unit
draw_stage
draw_coarse
draw_driver
draw_row_high

# TOP CELL
load dqs_delay_line -silent
set unit_bbox [unit_box]
load dqs_delay_line
set top [expr {$units * $unit_y}]
set width [expr {$stages * $unit_x}]
lassign $stage_in xin yin
set drops {}

for {set k 1} {$k <= $stages} {incr k} {
    set x0 [expr {($k - 1) * $unit_x}]
    for {set j 0} {$j < $units} {incr j} {
        place_unit $x0 [expr {$j * $unit_y}] [expr {$j % 2}]
    }
    place dqs_delay_stage $x0 $top

    # input from the previous node on Metal5
    if {$k > 1} {
        topvia [expr {$x0 - $unit_x + $cap_x}] [expr {$top + $yin}]
        rect m5 [expr {$x0 - $unit_x + $cap_x - 0.36}] [expr {$top + $yin - 0.31}] [expr {$x0 + $xin + 0.15}] [expr {$top + $yin + 0.31}]
    }

    # column bits: even column on odd stages, odd column on even stages; the last cell of n8 is a dummy
    for {set j 0} {$j < $units} {incr j} {
        set x [expr {$x0 + 2.85}]
        if {$k == 8 && $j == 7} {
            rect m2 [expr {$x - 0.1}] [unit_y $j 1.4] [expr {$x + 0.1}] [unit_y $j 0.0]
            rect via1 [expr {$x - 0.1}] [unit_y $j 0.25] [expr {$x + 0.1}] [unit_y $j 0.05]
            continue
        }
        set y [unit_y $j [expr {$k % 2 ? 1.6 : 2.1}]]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }

    # row, next and high from the bus; stages 8 and 9 sit on row 7, which has no next row
    set r [stage_row $k]
    set taps [list 1.8 [expr {$r}]]
    if {$r < 7} {
        lappend taps 0.6 [expr {$r + 1}] 2.325 [expr {8 + $r}]
    } else {
        rect via1 [expr {$x0 + 0.5}] 0.05 [expr {$x0 + 0.7}] 0.25
        rect via1 [expr {$x0 + 2.225}] [expr {$unit_y - 0.1}] [expr {$x0 + 2.425}] [expr {$unit_y + 0.1}]
    }
    foreach {dx line} $taps {
        set x [expr {$x0 + $dx}]
        lappend drops $x $line
        set y [expr {-0.9 - $line * $bus_pitch}]
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] 0
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# PERIPHERY PLACEMENT
# The coarse section and the drivers sit over the stage band, flipped so that their vdd rails lie on
# the band's; the row-high inverters sit flipped under the code bus with their pins facing it.
proc cell_box {cell} {
    load $cell
    select top cell
    set b [box values]
    load dqs_delay_line
    return $b
}

# places a cell with its bounding box's lower left corner at (x, y); flip is "", v or hv
proc place_cell {cell x y flip} {
    global cell_bbox
    set cell_bbox($cell) [cell_box $cell]
    place $cell $x $y
    if {[string match *v* $flip]} { upsidedown }
    if {[string match *h* $flip]} { sideways }
    lassign [box values] x0 y0
    set dx [expr {$x - $x0}]
    set dy [expr {$y - $y0}]
    if {$dx > 0} { move e [um $dx] } elseif {$dx < 0} { move w [um [expr {-$dx}]] }
    if {$dy > 0} { move n [um $dy] } elseif {$dy < 0} { move s [um [expr {-$dy}]] }
    set ::cell_at($cell) [list $x $y $flip]
}

# a point of a placed cell in the top cell's coordinates
proc cell_point {cell px py} {
    global cell_bbox cell_at
    lassign $cell_bbox($cell) bx0 by0 bx1 by1
    lassign $cell_at($cell) x y flip
    set px [expr {[string match *h* $flip] ? $bx1 - $px : $px - $bx0}]
    set py [expr {[string match *v* $flip] ? $by1 - $py : $py - $by0}]
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

proc pin_point {cell port} {
    lassign $::pin($cell,$port) px py
    return [cell_point $cell $px $py]
}

# Via2 on a 0.2 um Metal2 pin, then up to Metal5 with pads that keep clear of the cell's Metal3 tracks
proc pin_stack {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    foreach {via metal} {via3 m3 via4 m4} {
        rect $metal [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect m5 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
}

set band [expr {$top + $stage_h - 0.6}]
set vdd_rails [list [expr {$top + $stage_h - 0.3}]]
for {set j 1} {$j < $units} {incr j 2} { lappend vdd_rails [expr {$j * $unit_y}] }

# coarse section turned over at the left, out on Metal5 down to the first stage's input
place_cell dqs_delay_coarse 0 $band hv
lassign [cell_box dqs_delay_coarse] x0 y0 x1 y1
set coarse_right [expr {$x1 - $x0}]
set coarse_top [expr {$band + $y1 - $y0}]
set y [lindex [pin_point dqs_delay_coarse out] 1]
pin_stack 0.3 $y
rect m5 0.05 [expr {$top + $yin - 0.31}] 0.55 [expr {$y + 0.15}]
rect m5 0.05 [expr {$top + $yin - 0.31}] [expr {$xin + 0.15}] [expr {$top + $yin + 0.31}]

# drivers turned over at the right, in on Metal5 up from n16
lassign [cell_box dqs_delay_driver] x0 y0 x1 y1
set driver_x [expr {$width - ($x1 - $x0)}]
set driver_top [expr {$band + $y1 - $y0}]
place_cell dqs_delay_driver $driver_x $band v
set y [lindex [pin_point dqs_delay_driver in] 1]
set x [expr {$driver_x + 0.3}]
pin_stack $x $y
set xn [expr {$width - $unit_x + $cap_x}]
topvia $xn [expr {$top + $yin}]
rect m5 [expr {$xn - 0.36}] [expr {$top + $yin}] [expr {$xn + 0.36}] [expr {$y + 0.2}]
rect m5 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$xn + 0.36}] [expr {$y + 0.2}]

# well tap on the shared vdd rail between them
rect nwell $coarse_right $band $driver_x [expr {$band + 0.8}]
rect nsd [expr {$coarse_right + 0.3}] [expr {$band + 0.25}] [expr {$driver_x - 0.3}] [expr {$band + 0.55}]
rect nsc [expr {$coarse_right + 0.37}] [expr {$band + 0.32}] [expr {$driver_x - 0.37}] [expr {$band + 0.48}]

# vss of both over the gap between them
set coarse_vss [expr {$coarse_top - 0.3}]
set driver_vss [expr {$driver_top - 0.3}]
rect m1 [expr {$coarse_right - 0.5}] [expr {$coarse_vss - 0.3}] [expr {$driver_x - 0.3}] [expr {$coarse_vss + 0.3}]
rect m1 [expr {$driver_x - 0.8}] [expr {$coarse_vss - 0.3}] [expr {$driver_x - 0.3}] $driver_top
rect m1 [expr {$driver_x - 0.8}] [expr {$driver_vss - 0.3}] [expr {$width + 0.7}] [expr {$driver_vss + 0.3}]

# CODE BUS
# row0..row7 then high0..high6 on Metal3 under the array. The row-high inverters go where none of their
# pins' Metal2 crosses a column's drop to a lower line.
proc bus_y {line} { return [expr {-0.9 - $line * $::bus_pitch}] }
for {set line 0} {$line < 15} {incr line} {
    rect m3 0 [expr {[bus_y $line] - 0.1}] $width [expr {[bus_y $line] + 0.1}]
}
set row_high_pins {}
for {set k 0} {$k < 7} {incr k} {
    lappend row_high_pins row[expr {$k + 1}] [expr {$k + 1}] high$k [expr {8 + $k}]
}
lassign [cell_box dqs_delay_row_high] x0 y0 x1 y1
set row_high_w [expr {$x1 - $x0}]
set row_high_y [expr {[bus_y 14] - 0.5 - ($y1 - $y0)}]
for {set offset 0.0} {$offset < $width - $row_high_w} {set offset [expr {$offset + 0.05}]} {
    set clear 1
    foreach {port line} $row_high_pins {
        set x [expr {$offset + [lindex $pin(dqs_delay_row_high,$port) 0] - $x0}]
        foreach {dx tap} $drops {
            if {abs($x - $dx) < 0.45 && $line <= $tap + 1} { set clear 0 }
        }
    }
    if {$clear} break
}
set row_high_x $offset
place_cell dqs_delay_row_high $row_high_x $row_high_y v
foreach {port line} $row_high_pins {
    lassign [pin_point dqs_delay_row_high $port] x y
    set yb [bus_y $line]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$yb + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$yb - 0.1}] [expr {$x + 0.1}] [expr {$yb + 0.1}]
}
set row_high_top [expr {$row_high_y + $y1 - $y0}]
rect m1 [expr {$row_high_x + 0.2}] [expr {$row_high_top - 0.6}] [expr {$row_high_x + 0.6}] 0
lappend vdd_rails [expr {$row_high_y + 0.3}]
rect m1 -0.9 $row_high_y [expr {$row_high_x + 0.6}] [expr {$row_high_y + 0.6}]

# SUPPLIES
# vdd on Metal2 at the left end, vss on Metal1 and Metal2 at the right end
foreach y $vdd_rails {
    rect m1 -0.9 [expr {$y - 0.3}] 0 [expr {$y + 0.3}]
    rect via1 -0.7 [expr {$y - 0.1}] -0.5 [expr {$y + 0.1}]
}
rect m2 -0.8 $row_high_y -0.4 [expr {$top + $stage_h}]
for {set j 0} {$j <= $units} {incr j 2} {
    set y [expr {$j * $unit_y}]
    rect m1 $width [expr {max(0, $y - 0.3)}] [expr {$width + 0.7}] [expr {$y + 0.3}]
}
rect m1 [expr {$width + 0.2}] 0 [expr {$width + 0.7}] [expr {$top + 0.3}]
foreach y [list $top $driver_vss] {
    rect via1 [expr {$width + 0.35}] [expr {$y - 0.1}] [expr {$width + 0.55}] [expr {$y + 0.1}]
}
rect m2 [expr {$width + 0.25}] [expr {$top - 0.3}] [expr {$width + 0.65}] [expr {$driver_vss + 0.3}]

# PORTS
# pins of the periphery sit on its cells' edges, which face outwards here
foreach port {in coarse} {
    lassign [pin_point dqs_delay_coarse $port] x y
    port_label $port m2 [expr {$x - 0.15}] $y
}
for {set r 0} {$r < 8} {incr r} { port_label row$r m3 0.3 [bus_y $r] }
for {set c 0} {$c < 16} {incr c} { port_label col$c m3 0.3 [unit_y [expr {$c / 2}] [expr {$c % 2 ? 2.1 : 1.6}]] }
foreach port {clk_rise clk_fall} {
    lassign [pin_point dqs_delay_driver $port] x y
    port_label $port m2 [expr {$x - 0.15}] $y
}
port_label vdd m2 -0.6 [expr {$top / 2}]
port_label vss m1 [expr {$width + 0.45}] [expr {$top / 2}]

# CHECK AND WRITE
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "Magic DRC errors in dqs_delay_line: $errors"
if {$errors > 0} {
    foreach {rule boxes} [drc listall why] { puts "  $rule: [llength $boxes] at [lrange $boxes 0 3]" }
    exit 1
}
file mkdir $out_dir
gds write $out_dir/dqs_delay_line.gds
quit -noprompt
