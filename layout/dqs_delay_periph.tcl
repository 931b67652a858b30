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

# SHAPES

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

# DEVICES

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

# GATE COLUMNS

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

# CELLS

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
