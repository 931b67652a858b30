# SIZES
set unit_cap   2.4   ;# cap_cmim side
set unit_ma    0.3   ;# bottom plate switch
set unit_mr    1.5   ;# row switch
set unit_mc    1.5   ;# column switch
set unit_mf    1.5   ;# next-row switch
set unit_mp    0.3   ;# hold-high PMOS, MQ and MH
set stage_n    3.0
set stage_p    6.5
set length     0.13

# PITCHES
# The unit's height follows its NMOS row, PMOS row and rails, or the cap's bottom plate if taller.
# The cap sits left of the bottom plate switch, which needs its via 0.81 um from the cap.
proc ceil_grid {v} { return [expr {ceil($v / 0.05 - 1e-6) * 0.05}] }
set unit_n     [expr {max($unit_mr, $unit_mc, $unit_mf)}]
set unit_y     [ceil_grid [expr {max($unit_cap + 1.44, 0.65 + $unit_n + 0.62 + $unit_mp + 0.95)}]]
set cap_x      [expr {max(1.92, 0.72 + $unit_cap / 2)}]
set plate_via  [expr {$cap_x + $unit_cap / 2 + 0.91}]
set unit_x     [ceil_grid [expr {max(4.6, $plate_via + 0.27)}]]
set stages     16
set units      8
set stage_h    8.9   ;# inverter band above the array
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
set fet {l 0.13 nf 1 m 1 viasrc 0 viadrn 0 viagate 0}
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
# NMOS switches in one row over the VSS rail, the two hold-high PMOS above them in an n-well under the
# VDD rail, the MIM cap over all of them with its bottom plate tab at the right.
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
    place $dev_cap $cap_x [expr {$uy / 2}]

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

    # node: TopMetal1 over the cap contact
    set half [expr {max($unit_cap / 2 - 0.2, 0.82)}]
    rect m6 [expr {$cap_x - $half}] 0 [expr {$cap_x + $half}] $uy

    port_label node m6 $cap_x [expr {$uy / 2}]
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
    global unit_x stage_h stage_n stage_p dev_sn dev_sp top_gate cap_x unit_cap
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
    set half [expr {max($unit_cap / 2 - 0.2, 0.82)}]
    rect m6 [expr {$cap_x - $half}] 0 [expr {$cap_x + $half}] [expr {$yin + 0.7}]
    set ::stage_in [list $xn $yin]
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

# stage k (1..16) sits on row r of the code, its units on the next row and the row's hold-high level
proc stage_row {k} { return [expr {$k <= 8 ? $k - 1 : 16 - $k}] }

draw_unit
draw_stage
source [file join [file dirname [info script]] dqs_delay_periph.tcl]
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

    # row, next and high from the bus; rows 7 and 8 have no next row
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

# PERIPHERY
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

proc cell_height {cell} {
    lassign [cell_box $cell] x0 y0 x1 y1
    return [expr {$y1 - $y0}]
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
lassign [cell_box dqs_delay_coarse] x0 y0 coarse_right coarse_top
set coarse_top [expr {$band + $coarse_top - $y0}]
lassign [pin_point dqs_delay_coarse out] x y
set x 0.3
pin_stack $x $y
rect m5 0.05 [expr {$top + $yin - 0.31}] 0.55 [expr {$y + 0.15}]
rect m5 0.05 [expr {$top + $yin - 0.31}] [expr {$xin + 0.15}] [expr {$top + $yin + 0.31}]

# drivers turned over at the right, in on Metal5 up from n16
lassign [cell_box dqs_delay_driver] x0 y0 x1 y1
set driver_x [expr {$width - ($x1 - $x0)}]
set driver_top [expr {$band + $y1 - $y0}]
place_cell dqs_delay_driver $driver_x $band v
lassign [pin_point dqs_delay_driver in] x y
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
