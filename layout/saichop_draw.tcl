# saichop layout helpers

# drawing helpers, in microns
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x y is_port} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$is_port} { port make }
}

proc via {lower upper cut x y size pad} {
    set h [expr {$size / 2.0}]
    set p [expr {$h + $pad}]
    rect $lower [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $upper [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# stacked vias from metal n up to metal m
proc stack {from to x y} {
    set layers {metal1 metal2 metal3 metal4 metal5}
    set cuts {via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $layers [expr {$level - 1}]] [lindex $layers $level] [lindex $cuts [expr {$level - 1}]] \
            $x $y 0.3 0.15
    }
}

# channel track of a net
proc track_y {net} {
    global tracks track_top track_pitch
    return [expr {$track_top - [lsearch $tracks $net] * $track_pitch}]
}

# one MOS with its guard ring: straps on its stripes and drops to the channel (direction -1 down, +1 up)
proc mos {name type w l nf x y side_a side_b gate bulk direction} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf conn_gates 1 guard 1 viadrn 0 viasrc 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear

    set pitch [expr {$l + 0.38}]
    set ring_x [expr {$nf / 2.0 * $pitch + 0.51}]
    set ring_y [expr {$w / 2.0 + 0.59}]
    set left [expr {max($nf / 2.0 * $pitch, 1.1)}]
    set right [expr {max($nf / 2.0 * $pitch, 1.5)}]

    # metal2 strap of side a near the channel, side b away from it; the stripes are metal1 only
    foreach {parity offset net drop_x} [list 0 [expr {-$direction * ($w / 2.0 - 0.5)}] $side_a [expr {$x - 0.8}] \
                                             1 [expr {$direction * ($w / 2.0 - 0.5)}] $side_b [expr {$x + 1.2}]] {
        set ys [expr {$y + $offset}]
        rect metal2 [expr {$x - $left - 0.1}] [expr {$ys - 0.2}] [expr {$x + $right + 0.1}] [expr {$ys + 0.2}]
        for {set i $parity} {$i <= $nf} {incr i 2} {
            set xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
            rect via1 [expr {$xs - 0.1}] [expr {$ys - 0.15}] [expr {$xs + 0.1}] [expr {$ys + 0.15}]
        }
        stack 2 4 $drop_x $ys
        drop $drop_x $ys $net
    }

    # gate bar on the channel side, 0.2 um tall, so its via sits on a tab outside it, between stripes
    set xg [expr {$x + ($nf % 2 ? 0 : $pitch / 2.0)}]
    set inner [expr {$y + $direction * ($w / 2.0 + 0.22)}]
    set outer [expr {$y + $direction * ($w / 2.0 + 0.62)}]
    set yg [expr {$y + $direction * ($w / 2.0 + 0.42)}]
    rect metal2 [expr {$xg - 0.15}] [expr {min($inner, $outer)}] [expr {$xg + 0.15}] [expr {max($inner, $outer)}]
    rect via2 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
    via metal3 metal4 via3 $xg $yg 0.3 0.15
    drop $xg $yg $gate

    # guard ring to its supply, outside the ring
    set yr [expr {$y + $direction * $ring_y}]
    set xr [expr {$x - $ring_x - 0.6}]
    rect metal1 [expr {$xr - 0.3}] [expr {$yr - 0.3}] [expr {$x - $ring_x + 0.08}] [expr {$yr + 0.3}]
    stack 1 4 $xr $yr
    drop $xr $yr $bulk
}

# metal4 from a point to its channel track
proc drop {x y net} {
    set yt [track_y $net]
    rect metal4 [expr {$x - 0.15}] [expr {min($y, $yt)}] [expr {$x + 0.15}] [expr {max($y, $yt)}]
    via metal3 metal4 via3 $x $yt 0.3 0.15
}
