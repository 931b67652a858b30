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

proc pin {name layer x y} {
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
set dev_sp  [device sg13_lv_pmos w $stage_p {*}$fet topc 1 botc 0]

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
    rect m1 0 0 $ux 0.3
    rect m1 0 [expr {$uy - 0.3}] $ux $uy
    rect psd 2.1 0 2.6 0.3
    rect psc 2.27 0.07 2.43 0.23
    rect nwell [expr {$xr - 0.715}] [expr {$ntop + 0.31}] [expr {$xc + 0.715}] $uy
    rect nsd 2.1 [expr {$uy - 0.3}] 2.6 $uy
    rect nsc 2.27 [expr {$uy - 0.23}] 2.43 [expr {$uy - 0.07}]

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

    pin node m6 1.92 [expr {$uy / 2}]
    pin row m2 1.8 1.0
    pin col m2 2.85 1.6
    pin next m2 0.6 1.0
    pin high m2 2.325 1.0
    pin vdd m1 1.0 [expr {$uy - 0.15}]
    pin vss m1 1.0 0.15
}

draw_unit
load dqs_delay_unit
select top cell
drc check
drc catchup
puts "DRC unit: [drc list count total]"
drc listall why
puts [drc listall why]
gds write $out_dir/dqs_delay_unit.gds
