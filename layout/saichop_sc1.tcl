# saichop stage 1 capacitor array and switches

source [file join [file dirname [info script]] saichop_draw.tcl]

# units of 250 fF; C1 3, C2 10 and C3 20 a side, interleaved about the centre
# Every group takes a unit and its point mirror together, so each side's C2 and C3 have their
# centroids at the centre. C1's odd unit pairs with the other side's at the place nearest the centre.
proc placement {rows cols} {
    set inner_rows [expr {$rows - 2}]
    set inner_cols [expr {$cols - 2}]
    set centre_r [expr {($inner_rows - 1) / 2.0}]
    set centre_c [expr {($inner_cols - 1) / 2.0}]
    set positions {}
    for {set r 0} {$r < $inner_rows / 2} {incr r} {
        for {set c 0} {$c < $inner_cols} {incr c} {
            lappend positions [list [expr {hypot($r - $centre_r, ($c - $centre_c) * 0.6)}] $r $c]
        }
    }
    set positions [lsort -real -index 0 $positions]

    # deal the pairs out in proportion, so each group spreads from the centre outwards
    set counts {c1 2 c2 10 c3 20}
    set total [expr {[llength $positions] - 1}]
    set used {c1 0 c2 0 c3 0}
    set groups {split}
    for {set k 1} {$k <= $total} {incr k} {
        set best ""
        set lag -1
        foreach {group count} $counts {
            set want [expr {double($k) * $count / $total - [dict get $used $group]}]
            if {$want > $lag} { set lag $want; set best $group }
        }
        dict incr used $best
        lappend groups $best
    }

    # sides in a checkerboard where each group's count allows
    set quota {c1p 1 c1n 1 c2p 5 c2n 5 c3p 10 c3n 10}
    set grid [dict create]
    foreach position $positions group $groups {
        lassign $position distance r c
        set here [expr {$r + 1}],[expr {$c + 1}]
        set mirror [expr {$inner_rows - $r}],[expr {$inner_cols - $c}]
        if {$group eq "split"} {
            dict set grid $here c1p
            dict set grid $mirror c1n
            continue
        }
        set side [expr {($r + $c) % 2 ? "n" : "p"}]
        if {[dict get $quota $group$side] == 0} { set side [expr {$side eq "p" ? "n" : "p"}] }
        dict incr quota $group$side -1
        dict set grid $here $group$side
        dict set grid $mirror $group$side
    }
    return $grid
}

# array geometry: 6 x 11 units in a ring of dummies, a bus channel between rows
set unit 12.9
set half 7.05
set col_pitch 16.1
set top_pitch 1.6
set bottom_pitch 1.0
set trunk_pitch 1.0
set bus_width 0.3
set top_base 2.75
set bottom_base [expr {$top_base + 6 * $top_pitch + 1.5}]
set row_pitch [expr {2 * $half + $bottom_base + 6 * $bottom_pitch + 1.25}]
set rows 8
set cols 13
# the two sides of each pair sit far apart in a channel
set top_nets {c1rp sump c3rp vss c3rn sumn c1rn}
set bottom_nets {c1lp outp c3lp vss c3ln outn c1ln}
array set top_of {c1p c1rp c1n c1rn c2p sump c2n sumn c3p c3rp c3n c3rn dummy vss}
array set bottom_of {c1p c1lp c1n c1ln c2p outp c2n outn c3p c3lp c3n c3ln dummy vss}
set ports {vdd vss c1lp c1ln sump sumn outp outn vcmi s sb sd sdb t tb td tdb rs rsb}

load saichop_sc1 -force
set grid [placement $rows $cols]
set x_left [expr {-$half - 2.0}]
set x_right [expr {($cols - 1) * $col_pitch + $half + 2.0}]

# place the units and tie each plate to its bus
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        set x [expr {$c * $col_pitch}]
        set y [expr {$r * $row_pitch}]
        set kind dummy
        if {[dict exists $grid $r,$c]} { set kind [dict get $grid $r,$c] }
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sg13g2::cap_cmim unit_${r}_$c w $unit l $unit
        select cell unit_${r}_$c
        move to [expr {$x - $half}]um [expr {$y - $half}]um
        select clear

        # top plate up through TopVia1 to its metal3 bus above
        set xt [expr {$x + 3.0}]
        set edge [expr {$y + $half}]
        rect metal6 [expr {$xt - 1.0}] [expr {$y + 5.0}] [expr {$xt + 1.0}] [expr {$edge + 2.4}]
        rect metal5 [expr {$xt - 0.8}] [expr {$edge + 0.6}] [expr {$xt + 0.8}] [expr {$edge + 2.4}]
        rect via5 [expr {$xt - 0.5}] [expr {$edge + 0.9}] [expr {$xt + 0.5}] [expr {$edge + 1.9}]
        rect metal5 [expr {$xt - 0.5}] [expr {$edge + 0.6}] [expr {$xt + 0.5}] \
            [expr {$edge + $top_base + 6 * $top_pitch + 0.4}]
        set net [lsearch $top_nets $top_of($kind)]
        stack 3 5 $xt [expr {$edge + $top_base + $net * $top_pitch}]
        lappend reach(top,$r,$net) $xt

        # bottom plate down to its metal4 bus below
        set xb [expr {$x - 3.0}]
        set low [expr {$y + $half - $row_pitch}]
        rect metal5 [expr {$xb - 0.5}] [expr {$low + $bottom_base - 0.4}] [expr {$xb + 0.5}] [expr {$y - $half + 0.5}]
        set net [lsearch $bottom_nets $bottom_of($kind)]
        stack 4 5 $xb [expr {$low + $bottom_base + $net * $bottom_pitch}]
        lappend reach(bottom,[expr {$r - 1}],$net) $xb
    }
}

# buses from each trunk to the farthest unit on them, top plates to the left and bottom plates to the right
# Short buses keep the coupling between the two sides of each pair small.
for {set r -1} {$r < $rows} {incr r} {
    set edge [expr {$r * $row_pitch + $half}]
    for {set net 0} {$net < 7} {incr net} {
        if {[info exists reach(top,$r,$net)]} {
            set y [expr {$edge + $top_base + $net * $top_pitch}]
            set x_end [expr {[tcl::mathfunc::max {*}$reach(top,$r,$net)] + 0.3}]
            rect metal3 [expr {$x_left - 1.3 - $net * $trunk_pitch}] [expr {$y - $bus_width / 2}] $x_end [expr {$y + $bus_width / 2}]
            via metal2 metal3 via2 [expr {$x_left - 1.0 - $net * $trunk_pitch}] $y 0.3 0.1
        }
        if {[info exists reach(bottom,$r,$net)]} {
            set y [expr {$edge + $bottom_base + $net * $bottom_pitch}]
            set x_start [expr {[tcl::mathfunc::min {*}$reach(bottom,$r,$net)] - 0.3}]
            rect metal4 $x_start [expr {$y - $bus_width / 2}] [expr {$x_right + 1.3 + $net * $trunk_pitch}] [expr {$y + $bus_width / 2}]
            via metal4 metal5 via4 [expr {$x_right + 1.0 + $net * $trunk_pitch}] $y 0.3 0.1
        }
    }
}

# switch rows below the array: each transmission gate's NMOS above the channel, its PMOS below
# name, per-finger width, fingers and nets (one side, other side, gate) of each NMOS and PMOS half
set switches {
    1  5.0 6  5.0 12 c1rp vcmi s sb
    2  5.0 6  5.0 12 c1rn vcmi s sb
    3  5.0 6  5.0 12 c1rp sump t tb
    4  5.0 6  5.0 12 c1rn sumn t tb
    5  5.5 8  5.5 16 c3lp outp sd sdb
    6  5.5 8  5.5 16 c3ln outn sd sdb
    7  5.5 8  5.5 16 c3lp c3ln td tdb
    8  5.5 8  5.5 16 c3rp vcmi s sb
    9  5.5 8  5.5 16 c3rn vcmi s sb
    10 5.5 8  5.5 16 c3rp sumn t tb
    11 5.5 8  5.5 16 c3rn sump t tb
    12 4.0 1  4.0 2  outp outn rs rsb
    13 4.0 1  4.0 2  sump sumn rs rsb
}
# NMOS drops come from above and PMOS drops from below, so NMOS-only nets lie above PMOS-only nets
set tracks {vss s sd t td rs vcmi c1rp c1rn sump sumn c3rp c3rn c3lp c3ln outp outn sb sdb tb tdb rsb vdd}
set track_pitch 0.8
set n_centre [expr {-$row_pitch + $half - 6.0}]
set track_top [expr {$n_centre - 7.0}]
set track_bottom [expr {$track_top - ([llength $tracks] - 1) * $track_pitch}]
set p_centre [expr {$track_bottom - 7.0}]

set x 4.0
foreach {index nw nnf pw pnf side_a side_b gate gate_bar} $switches {
    set half_width [expr {max($nnf / 2.0 * 0.88, $pnf / 2.0 * 0.58, 0.95) + 2.2}]
    set x [expr {$x + $half_width}]
    mos n$index nmos $nw 0.5 $nnf $x $n_centre $side_a $side_b $gate vss -1
    mos p$index pmos $pw 0.2 $pnf $x $p_centre $side_a $side_b $gate_bar vdd 1
    set x [expr {$x + $half_width}]
}

# channel tracks, joined to the array's trunks
foreach net $tracks {
    set y [track_y $net]
    rect metal3 [expr {$x_left - 8.0}] [expr {$y - 0.2}] [expr {$x_right + 8.0}] [expr {$y + 0.2}]
    if {[lsearch $ports $net] >= 0 && [lsearch $top_nets $net] < 0 && [lsearch $bottom_nets $net] < 0} {
        pin $net metal3 [expr {$x_left - 7.8}] $y 1
    }
}

# trunks: metal2 on the left for top plates, metal5 on the right for bottom plates
set y_low [expr {$track_bottom - 0.5}]
set y_high [expr {($rows - 1) * $row_pitch + $half + $bottom_base + 7}]
for {set net 0} {$net < 7} {incr net} {
    set top_net [lindex $top_nets $net]
    set bottom_net [lindex $bottom_nets $net]
    set xt [expr {$x_left - 1.0 - $net * $trunk_pitch}]
    set xb [expr {$x_right + 1.0 + $net * $trunk_pitch}]
    rect metal2 [expr {$xt - $bus_width / 2}] $y_low [expr {$xt + $bus_width / 2}] $y_high
    rect metal5 [expr {$xb - $bus_width / 2}] $y_low [expr {$xb + $bus_width / 2}] $y_high
    if {[lsearch $tracks $top_net] >= 0} { via metal2 metal3 via2 $xt [track_y $top_net] 0.3 0.1 }
    if {[lsearch $tracks $bottom_net] >= 0} { stack 3 5 $xb [track_y $bottom_net] }
    pin $top_net metal2 $xt $y_high [expr {[lsearch $ports $top_net] >= 0}]
    pin $bottom_net metal5 $xb $y_high [expr {[lsearch $ports $bottom_net] >= 0 && $bottom_net ne "vss"}]
}

select top cell
puts "saichop_sc1: [box values]"
