# Periphery cells of the DQS delay line: coarse section, clock drivers and row-high inverters.
#
# Every cell has its lower left corner at (0,0), vss on a Metal1 rail 0.6 um wide along the bottom
# (y 0 to 0.6) and vdd on a Metal1 rail 0.6 um wide along the top, each with its substrate or well tap
# under it. The n-well runs from 0.31 um below the PMOS row to the top edge over the full cell width.
# Gates are columns: NMOS below, PMOS above, one gate net each, joined by a Metal1 bar across the gap
# between the rows. Inputs land on that bar through Via1 at one of three levels in the gap, outputs
# leave on the Metal2 strip over the right-hand diffusion. Neighbouring columns are joined on Metal2,
# longer nets run on Metal3 at the same three levels. Metal3 is used only inside the gap.

namespace eval periph {
    variable length 0.13
    variable rail 0.6
    variable pitch 1.2                  ;# column pitch, diffusion 0.81 um wide
    variable margin 0.8                 ;# left edge to first diffusion, room for pin vias
    variable devices
    variable cell
    variable probes 0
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

# Via1 or Via2 with 0.05 um of metal around its 0.2 um square, centred at (x, y)
proc periph::via {cut x y} {
    switch $cut {
        via1 {set below metal1; set above metal2}
        via2 {set below metal2; set above metal3}
    }
    rect $below [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $above [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# horizontal wire 0.2 um wide centred on y
proc periph::hwire {layer x1 x2 y} {
    rect $layer $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

proc periph::pin {cell port layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $port c $layer
    port make
    set ::pin($cell,$port) [list [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]] $layer]
}

# DEVICES

# Generator cell of one device and the lower left corner of its diffusion in the cell's coordinates.
# The NMOS carries its gate contact on top and the PMOS at the bottom, both facing the gap. The right
# diffusion strip (the middle one for two fingers) gets Via1 and Metal2 when it is an output.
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
    load periph_scratch -silent
    box values 0 0 0 0
    set probe periph_probe[incr probes]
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

# Places a device with its diffusion's lower left corner at (x, y)
proc periph::place {name type w nf via x y} {
    lassign [device $type $w $nf $via] def dx dy
    box values 0 0 0 0
    getcell $def child 0 0 parent [um [expr {$x - $dx}]] [um [expr {$y - $dy}]]
    identify $name
}

# GATE COLUMNS

# Vertical frame of a cell: NMOS tops at ntop, gap of the given height, PMOS bottoms above it.
# Inputs land at the levels level(1..3) inside the gap.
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

# One column at diffusion left x: NMOS and PMOS on one gate bar with its input via at the given level.
# rail lists which left strips go to their rail (n, p), outputs which right strips get Metal2 (n, p).
proc periph::column {name x wn wp nf level rails outputs} {
    variable frame
    variable rail
    set ntop $frame(ntop)
    set pbottom $frame(pbottom)
    set height $frame(height)
    place ${name}N sg13_lv_nmos $wn $nf [expr {"n" in $outputs}] $x [expr {$ntop - $wn}]
    place ${name}P sg13_lv_pmos $wp $nf [expr {"p" in $outputs}] $x $pbottom

    # gate bar and input, Metal2 of the input grown away from the gap's middle for its area
    set y $frame(level,$level)
    rect metal1 [expr {$x - 0.05}] [expr {$ntop + 0.14}] [expr {$x + 0.535}] [expr {$pbottom - 0.14}]
    via via1 [expr {$x + 0.1}] $y
    if {$level == 3} {
        rect metal2 [expr {$x - 0.05}] $y [expr {$x + 0.25}] [expr {$y + 0.35}]
    } else {
        rect metal2 [expr {$x - 0.05}] [expr {$y - 0.35}] [expr {$x + 0.25}] $y
    }

    # rails, both outer strips for two fingers
    set strips [list [expr {$x + 0.02}]]
    if {$nf == 2} {
        lappend strips [expr {$x + 1.04}]
    }
    foreach left $strips {
        if {"n" in $rails} {
            rect metal1 $left 0 [expr {$left + 0.26}] [expr {$ntop - $wn + 0.2}]
        }
        if {"p" in $rails} {
            rect metal1 $left [expr {$pbottom + $wp - 0.2}] [expr {$left + 0.26}] $height
        }
    }

    # output strip across the gap
    if {"n" in $outputs && "p" in $outputs} {
        rect metal2 [expr {$x + 0.56}] [expr {$ntop - 0.2}] [expr {$x + 0.76}] [expr {$pbottom + 0.2}]
    }
}

proc periph::inverter {name x wn wp level {nf 1}} {
    column $name $x $wn $wp $nf $level {n p} {n p}
}

# NAND2 in two columns: b (next to vss) at x, a (next to the output) one pitch to the right
proc periph::nand {name x wn wp level_b level_a} {
    variable pitch
    variable frame
    set xa [expr {$x + $pitch}]
    column ${name}B $x $wn $wp 1 $level_b {n p} {p}
    column ${name}A $xa $wn $wp 1 $level_a {p} {n p}

    # stack node on Metal1, parallel PMOS drains on Metal2
    set y [expr {$frame(ntop) - $wn / 2.0}]
    rect metal1 [expr {$x + 0.6}] [expr {$y - 0.15}] [expr {$xa + 0.2}] [expr {$y + 0.15}]
    hwire metal2 [expr {$x + 0.56}] [expr {$xa + 0.76}] [expr {$frame(pbottom) + $wp / 2.0}]
}

# Metal2 from an output strip at column x to the input via of the column at next
proc periph::hop {x next level} {
    variable frame
    hwire metal2 [expr {$x + 0.56}] [expr {$next + 0.2}] $frame(level,$level)
}

# Metal3 track between two points of one level, with Via2 at both ends
proc periph::track {x1 x2 level} {
    variable frame
    set y $frame(level,$level)
    via via2 $x1 $y
    via via2 $x2 $y
    hwire metal3 $x1 $x2 $y
}

# Rails, taps and n-well over the full width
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

proc periph::supply_pins {cell width} {
    variable rail
    variable frame
    set height $frame(height)
    pin $cell vdd metal1 0 [expr {$height - $rail}] $width $height
    pin $cell vss metal1 0 0 $width $rail
}

# CELLS

proc periph::start {name} {
    variable cell $name
    load $cell -silent
    box values 0 0 0 0
}

# Select inverter, bypass NAND, gate NAND, thirteen inverters, through NAND and output NAND
proc draw_coarse {} {
    set cell dqs_delay_coarse
    periph::start $cell
    periph::frame 5 4 1.7
    set pitch $periph::pitch
    set x $periph::margin

    set select $x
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

    # local nets on Metal2
    periph::hop $select $bypass 3
    periph::hop [expr {$gate + $pitch}] $chain 3
    for {set k 1} {$k < 13} {incr k} {
        periph::hop [expr {$chain + ($k - 1) * $pitch}] [expr {$chain + $k * $pitch}] 3
    }
    periph::hop [expr {$chain + 12 * $pitch}] [expr {$through + $pitch}] 3
    periph::hop [expr {$through + $pitch}] $output 3

    # in, coarse and bypass on Metal3
    periph::track 0.3 [expr {$gate + $pitch + 0.1}] 2
    periph::via via2 [expr {$bypass + $pitch + 0.1}] $periph::frame(level,2)
    periph::track [expr {$select + 0.1}] [expr {$through + 0.1}] 1
    periph::via via2 [expr {$gate + 0.1}] $periph::frame(level,1)
    periph::track [expr {$bypass + $pitch + 0.66}] [expr {$output + $pitch + 0.1}] 3

    periph::supplies $width

    # pins
    set level1 $periph::frame(level,1)
    set level2 $periph::frame(level,2)
    periph::pin $cell in metal2 0 [expr {$level2 - 0.1}] 0.7 [expr {$level2 + 0.1}]
    periph::pin $cell coarse metal2 0 [expr {$level1 - 0.1}] [expr {$select + 0.2}] [expr {$level1 + 0.1}]
    periph::pin $cell out metal2 [expr {$output + $pitch + 0.56}] [expr {$level2 - 0.1}] $width [expr {$level2 + 0.1}]
    periph::supply_pins $cell $width
}

# Two inverters to clk_rise, three to clk_fall; the last of each has two fingers
proc draw_driver {} {
    set cell dqs_delay_driver
    periph::start $cell
    periph::frame 5 10 1.7
    set pitch $periph::pitch
    set wide [expr {$pitch + 0.51}]
    set x $periph::margin

    set rise1 $x
    periph::inverter MR1 $rise1 1.5 3 2
    set rise2 [expr {$rise1 + $pitch}]
    periph::inverter MR2 $rise2 5 10 3 2
    set fall1 [expr {$rise2 + $wide}]
    periph::inverter MF1 $fall1 1.5 3 2
    set fall2 [expr {$fall1 + $pitch}]
    periph::inverter MF2 $fall2 4 8 3
    set fall3 [expr {$fall2 + $pitch}]
    periph::inverter MF3 $fall3 5 10 3 2
    set width [expr {$fall3 + 1.32 + 1.2}]

    periph::hop $rise1 $rise2 3
    periph::hop $fall1 $fall2 3
    periph::hop $fall2 $fall3 3

    # in to both chains, clk_rise past the fall chain
    periph::track 0.3 [expr {$fall1 + 0.1}] 2
    periph::track [expr {$rise2 + 0.66}] [expr {$width - 0.3}] 1

    periph::supplies $width

    # pins
    set level1 $periph::frame(level,1)
    set level2 $periph::frame(level,2)
    periph::pin $cell in metal2 0 [expr {$level2 - 0.1}] [expr {$rise1 + 0.2}] [expr {$level2 + 0.1}]
    periph::pin $cell clk_rise metal2 [expr {$width - 0.8}] [expr {$level1 - 0.1}] $width [expr {$level1 + 0.1}]
    periph::pin $cell clk_fall metal2 [expr {$fall3 + 0.56}] [expr {$level2 - 0.1}] $width [expr {$level2 + 0.1}]
    periph::supply_pins $cell $width
}

# Seven minimum inverters, rowK+1 in and highK out, pins on the bottom edge
proc draw_row_high {} {
    set cell dqs_delay_row_high
    periph::start $cell
    periph::frame 0.5 0.5 1.0
    set pitch $periph::pitch
    set level1 $periph::frame(level,1)
    set ntop $periph::frame(ntop)

    # the NMOS row is framed for 0.5 um so that the 0.3 um output strip can grow to Metal1's minimum area
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {$periph::margin + $k * $pitch}]
        periph::inverter MH$k $x 0.3 0.5 1
        periph::rect metal1 [expr {$x + 0.51}] [expr {$ntop - 0.45}] [expr {$x + 0.81}] [expr {$ntop - 0.07}]
        periph::rect metal2 $x 0 [expr {$x + 0.2}] $level1
        periph::rect metal2 [expr {$x + 0.56}] 0 [expr {$x + 0.76}] [expr {$periph::frame(ntop) - 0.1}]
    }
    set width [expr {$periph::margin + 6 * $pitch + 0.81 + 0.6}]
    periph::supplies $width

    for {set k 0} {$k < 7} {incr k} {
        set x [expr {$periph::margin + $k * $pitch}]
        periph::pin $cell row[expr {$k + 1}] metal2 $x 0 [expr {$x + 0.2}] 0.2
        periph::pin $cell high$k metal2 [expr {$x + 0.56}] 0 [expr {$x + 0.76}] 0.2
    }
    periph::supply_pins $cell $width
}
