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
set unit_x     4.6
set unit_y     4.4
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
    global unit_x unit_y unit_mr unit_mf unit_ma unit_mp dev_mr dev_mc dev_mf dev_ma dev_mq dev_cap
    load dqs_delay_unit -silent
    set ux $unit_x
    set uy $unit_y
    set nbot 0.65
    set yn [expr {$nbot + $unit_mr / 2}]
    set ntop [expr {$nbot + $unit_mr}]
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

    # devices
    place $dev_mf $xf [expr {$yn + $::top_gate}]
    place $dev_mr $xr [expr {$yn + $::top_gate}]
    place $dev_mc $xc [expr {$yn + $::top_gate}]
    place $dev_ma $xa [expr {$ya + $::top_gate}]
    place $dev_mq $xr $yp
    place $dev_mq $xc $yp
    place $dev_cap 1.92 [expr {$uy / 2}]

    # gates: MR with MQ, MC with MH, pads for via1
    set pad [expr {$ntop + 0.14}]
    foreach x [list $xr $xc] {
        rect poly [expr {$x - 0.065}] [expr {$pad + 0.1}] [expr {$x + 0.065}] [expr {$yp - $unit_mp / 2}]
    }
    foreach x [list $xf $xr $xc] {
        rect m1 [expr {$x - 0.18}] $pad [expr {$x + 0.18}] [expr {$pad + 0.26}]
    }

    # vss: MF and MC sources
    set nlo [expr {$nbot + 0.07}]
    rect m1 [expr {$xf - 0.385}] 0.2 [expr {$xf - 0.125}] $nlo
    rect m1 [expr {$xc + 0.125}] 0.2 [expr {$xc + 0.385}] $nlo

    # mid: MF and MR drains, both PMOS drains over the top, MA source
    set nhi [expr {$ntop - 0.07}]
    rect m1 [expr {$xf + 0.125}] $nlo [expr {$xr - 0.125}] $nhi
    set loop [expr {$yp + $unit_mp / 2 + 0.23}]
    rect m1 1.1 $nlo 1.3 [expr {$loop + 0.2}]
    rect m1 1.1 [expr {$yp - 0.08}] [expr {$xr - 0.125}] [expr {$loop + 0.2}]
    rect m1 1.1 $loop 3.7 [expr {$loop + 0.2}]
    rect m1 [expr {$xc + 0.125}] [expr {$yp - 0.08}] [expr {$xc + 0.385}] [expr {$loop + 0.2}]
    rect m1 3.5 [expr {$ya - 0.08}] 3.7 [expr {$loop + 0.2}]
    rect m1 3.5 [expr {$ya - 0.08}] [expr {$xa - 0.125}] [expr {$ya + 0.08}]

    # stack: MR source to MC drain
    rect m1 [expr {$xr + 0.125}] $nlo [expr {$xc - 0.125}] $nhi

    # high: PMOS sources
    rect m1 [expr {$xr + 0.125}] [expr {$yp - 0.12}] [expr {$xc - 0.125}] [expr {$yp + 0.12}]

    # MA gate to vdd
    set apad [expr {$ya + $unit_ma / 2 + 0.14}]
    rect m1 [expr {$xa - 0.13}] $apad [expr {$xa + 0.13}] [expr {$apad + 0.16}]
    rect m1 [expr {$xa - 0.1}] $apad [expr {$xa + 0.1}] $uy

    # plate: MA drain up to the bottom plate tab
    rect m1 [expr {$xa + 0.105}] [expr {$ya - 0.25}] [expr {$xa + 0.4}] [expr {$ya + 0.11}]
    rect via1 [expr {$xa + 0.15}] [expr {$ya - 0.1}] [expr {$xa + 0.35}] [expr {$ya + 0.1}]
    rect m2 4.25 [expr {$ya - 0.25}] 4.55 [expr {$ya + 0.25}]
    stack [expr {$xa + 0.25}] $ya 2 4
    rect m4 3.9 [expr {$ya - 0.25}] 4.55 [expr {$ya + 0.25}]
    rect via4 3.95 [expr {$ya - 0.1}] 4.15 [expr {$ya + 0.1}]
    rect m5 3.7 [expr {$ya - 0.15}] 4.2 [expr {$ya + 0.15}]

    # vertical lines: next, row, high; column stub over both column tracks
    rect m2 0.5 0 0.7 $uy
    rect m2 1.7 0 1.9 $uy
    rect m2 2.225 0 2.425 $uy
    rect m2 2.75 1.4 2.95 [expr {$pad + 0.31}]
    foreach x [list $xf $xr $xc] {
        rect via1 [expr {$x - 0.1}] [expr {$pad + 0.03}] [expr {$x + 0.1}] [expr {$pad + 0.23}]
    }
    rect via1 2.225 [expr {$yp - 0.1}] 2.425 [expr {$yp + 0.1}]

    # column tracks
    rect m3 0 1.5 $ux 1.7
    rect m3 0 2.0 $ux 2.2

    # node: TopMetal1 over the cap contact
    rect m6 0.92 0 2.92 $uy

    port_label node m6 1.92 [expr {$uy / 2}]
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
    global unit_x stage_h stage_n stage_p dev_sn dev_sp top_gate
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
    rect nwell [expr {$xp - 0.715}] [expr {$pbot - 0.31}] [expr {$xp + 0.715}] $stage_h
    rect nsd [expr {$xp - 0.3}] [expr {$stage_h - 0.55}] [expr {$xp + 0.3}] [expr {$stage_h - 0.25}]
    rect nsc [expr {$xp - 0.23}] [expr {$stage_h - 0.48}] [expr {$xp + 0.23}] [expr {$stage_h - 0.32}]

    place $dev_sn $xn [expr {$nbot + $stage_n / 2 + $top_gate}]
    place $dev_sp $xp [expr {$pbot + $stage_p / 2 - $top_gate}]

    # sources to the rails, drains to the output
    rect m1 [expr {$xn - 0.385}] 0.2 [expr {$xn - 0.125}] [expr {$nbot + 0.07}]
    rect m1 [expr {$xp + 0.125}] [expr {$ptop - 0.2}] [expr {$xp + 0.385}] [expr {$stage_h - 0.5}]
    rect m1 [expr {$xn + 0.125}] 1.5 [expr {$xp - 0.125}] 2.0
    stack 1.92 1.75 1 5
    topvia 1.92 1.75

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
    rect m6 0.92 0 2.92 [expr {$yin + 0.7}]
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

for {set k 1} {$k <= $stages} {incr k} {
    set x0 [expr {($k - 1) * $unit_x}]
    for {set j 0} {$j < $units} {incr j} {
        place_unit $x0 [expr {$j * $unit_y}] [expr {$j % 2}]
    }
    place dqs_delay_stage $x0 $top

    # input from the previous node on Metal5
    if {$k > 1} {
        topvia [expr {$x0 - $unit_x + 1.92}] [expr {$top + $yin}]
        rect m5 [expr {$x0 - $unit_x + 1.56}] [expr {$top + $yin - 0.31}] [expr {$x0 + $xin + 0.15}] [expr {$top + $yin + 0.31}]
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
        set y [expr {-0.9 - $line * $bus_pitch}]
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] 0
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# PERIPHERY
proc cell_size {cell} {
    load $cell
    select top cell
    set b [box values]
    return [list [expr {[lindex $b 2] - [lindex $b 0]}] [expr {[lindex $b 3] - [lindex $b 1]}]]
}
lassign [cell_size dqs_delay_row_high] row_high_w row_high_h
lassign [cell_size dqs_delay_coarse] coarse_w coarse_h
lassign [cell_size dqs_delay_driver] driver_w driver_h
load dqs_delay_line

# CODE BUS
# row0..row7 then high0..high6 on Metal3 under the array, the row-high inverters at its left end
proc bus_y {line} { return [expr {-0.9 - $line * $::bus_pitch}] }
set row_high_x [expr {-1.5 - $row_high_w}]
set row_high_y -0.3
for {set line 0} {$line < 15} {incr line} {
    rect m3 $row_high_x [expr {[bus_y $line] - 0.1}] $width [expr {[bus_y $line] + 0.1}]
}
place dqs_delay_row_high $row_high_x $row_high_y
for {set k 0} {$k < 7} {incr k} {
    foreach port [list row[expr {$k + 1}] high$k] line [list [expr {$k + 1}] [expr {8 + $k}]] {
        lassign $pin(dqs_delay_row_high,$port) px py
        set x [expr {$row_high_x + $px}]
        set y [bus_y $line]
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$row_high_y + $py}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
rect m1 $row_high_x -0.3 0 0.3

# coarse section left of stage 1, out on Metal5 to the first stage's input
set coarse_x [expr {-1.5 - $coarse_w}]
place dqs_delay_coarse $coarse_x $top
lassign $pin(dqs_delay_coarse,out) px py
set y [expr {$top + $py}]
rect m2 [expr {$coarse_x + $px}] [expr {$y - 0.1}] -1.15 [expr {$y + 0.1}]
stack -1.3 $y 2 5
rect m5 -1.6 [expr {$top + $yin - 0.31}] -1.0 [expr {$y + 0.25}]
rect m5 -1.6 [expr {$top + $yin - 0.31}] [expr {$xin + 0.15}] [expr {$top + $yin + 0.31}]
rect m1 -1.6 $top 0 [expr {$top + 0.6}]

# drivers right of stage 16, in from n16 on Metal5
set driver_x [expr {$width + 1.5}]
place dqs_delay_driver $driver_x $top
lassign $pin(dqs_delay_driver,in) px py
set y [expr {$top + $py}]
topvia [expr {$width - $unit_x + 1.92}] [expr {$top + $yin}]
rect m5 [expr {$width - $unit_x + 1.56}] [expr {$top + $yin - 0.31}] [expr {$width + 1.05}] [expr {$top + $yin + 0.31}]
rect m5 [expr {$width + 0.45}] [expr {$top + $yin - 0.31}] [expr {$width + 1.05}] [expr {$y + 0.25}]
stack [expr {$width + 0.75}] $y 2 5
rect m2 [expr {$width + 0.6}] [expr {$y - 0.1}] [expr {$driver_x + $px}] [expr {$y + 0.1}]
rect m1 $width $top $driver_x [expr {$top + 0.6}]

# SUPPLIES
# vdd on Metal2 at both ends, vss on Metal1 at the right end; the array's rails end at its edges
set vdd_rails [list [expr {$top + $stage_h - 0.3}] [expr {$row_high_y + $row_high_h - 0.3}] [expr {$top + $coarse_h - 0.3}]]
for {set j 1} {$j < $units} {incr j 2} { lappend vdd_rails [expr {$j * $unit_y}] }
rect m1 -1.6 [expr {$row_high_y + $row_high_h - 0.6}] -0.3 [expr {$row_high_y + $row_high_h}]
rect m1 -1.6 [expr {$top + $coarse_h - 0.6}] -0.3 [expr {$top + $coarse_h}]
foreach y $vdd_rails {
    rect m1 -0.9 [expr {$y - 0.3}] 0 [expr {$y + 0.3}]
    rect via1 -0.7 [expr {$y - 0.1}] -0.5 [expr {$y + 0.1}]
}
rect m2 -0.8 [expr {$row_high_y + $row_high_h - 0.6}] -0.4 [expr {$top + $coarse_h}]
rect m1 $width [expr {$top + $stage_h - 0.6}] [expr {$width + 1.0}] [expr {$top + $stage_h}]
rect m1 [expr {$width + 0.4}] [expr {$top + $driver_h - 0.6}] $driver_x [expr {$top + $driver_h}]
foreach y [list [expr {$top + $stage_h - 0.3}] [expr {$top + $driver_h - 0.3}]] {
    rect via1 [expr {$width + 0.6}] [expr {$y - 0.1}] [expr {$width + 0.8}] [expr {$y + 0.1}]
}
rect m2 [expr {$width + 0.5}] [expr {$top + $stage_h - 0.6}] [expr {$width + 0.9}] [expr {$top + $driver_h}]
for {set j 0} {$j <= $units} {incr j 2} {
    set y [expr {$j * $unit_y}]
    rect m1 $width [expr {max(0, $y - 0.3)}] [expr {$width + 0.6}] [expr {$y + 0.3}]
}
rect m1 [expr {$width + 0.2}] 0 [expr {$width + 0.6}] [expr {$top + 0.3}]

# PORTS
foreach port {in coarse} {
    lassign $pin(dqs_delay_coarse,$port) px py
    port_label $port m2 [expr {$coarse_x + $px}] [expr {$top + $py}]
}
for {set r 0} {$r < 8} {incr r} { port_label row$r m3 [expr {$row_high_x + 0.2}] [bus_y $r] }
for {set c 0} {$c < 16} {incr c} { port_label col$c m3 0.3 [unit_y [expr {$c / 2}] [expr {$c % 2 ? 2.1 : 1.6}]] }
foreach port {clk_rise clk_fall} {
    lassign $pin(dqs_delay_driver,$port) px py
    port_label $port m2 [expr {$driver_x + $px}] [expr {$top + $py}]
}
port_label vdd m2 -0.6 [expr {$top + 5.0}]
port_label vss m1 [expr {$width + 0.4}] [expr {$top / 2}]

# CHECK AND WRITE
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "Magic DRC errors in dqs_delay_line: $errors"
if {$errors > 0} {
    foreach {rule boxes} [drc listall why] { puts "  $rule: [llength $boxes] at [lindex $boxes 0]" }
    quit -noprompt
}
file mkdir $out_dir
gds write $out_dir/dqs_delay_line.gds
quit -noprompt
