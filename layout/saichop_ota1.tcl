# saichop OTA1

source [file join [file dirname [info script]] saichop_draw.tcl]

# keep every drop, for the track spans and the crossing check
rename drop track_drop
proc drop {x y net} {
    global reach drops side
    lappend reach($net) $x
    lappend drops [list $x $y $net $side]
    track_drop $x $y $net
}

# place one kit device centred at x y
proc device {name model w l nf x y} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$model eq "cap"} {
        magic::gencell sg13g2::cap_cmim $name w $w l $l
    } else {
        magic::gencell sg13g2::sg13_lv_$model $name w $w l $l nf $nf conn_gates 1 guard 0 viadrn 0 viasrc 0
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

# pick a drop position in a range, at least 1 um from the others in the group
proc slot {low high centre} {
    global taken
    set best ""
    for {set step 0} {$low + $step * 0.05 <= $high + 1e-6} {incr step} {
        set here [expr {$low + $step * 0.05}]
        set clear 1
        foreach other $taken {
            if {abs($here - $other) < 0.999} { set clear 0; break }
        }
        if {$clear && ($best eq "" || abs($here - $centre) < abs($best - $centre))} { set best $here }
    }
    if {$best eq ""} { error "no drop position between $low and $high" }
    lappend taken $best
    return $best
}

# lanes for net segments: each segment goes on the first lane where it fits
proc pack {segments} {
    set ends {}
    set lane_of [dict create]
    foreach segment [lsort -real -index 1 $segments] {
        lassign $segment net x1 x2
        set lane 0
        while {$lane < [llength $ends] && [lindex $ends $lane] > $x1 - 0.8} { incr lane }
        if {$lane == [llength $ends]} { lappend ends $x2 } else { lset ends $lane $x2 }
        dict set lane_of $net $lane
    }
    return [list [llength $ends] $lane_of]
}

# A row of devices in one guard ring, beside the channel (side 1 above it, -1 below).
# Each device is {name model w l nf a b gate}: stripes alternate a, b from the left, and a name
# of "dummy" ties every terminal to the ring. Devices narrower than 1.7 um have no room for lanes
# across them, so their stripes leave sideways on metal1 stubs.
proc group {x_left instances} {
    global side taken base

    set model [lindex $instances 0 1]
    set bulk [expr {$model eq "pmos" ? "vdd" : "vss"}]
    set height 0
    set narrow 0
    foreach instance $instances {
        set height [expr {max($height, [lindex $instance 2] / 2.0)}]
        if {[lindex $instance 2] < 1.7} { set narrow 1 }
    }

    # centres along the row
    set ring_left [expr {$x_left + 0.6}]
    set cursor [expr {$ring_left + ($narrow ? 1.6 : 0.6)}]
    set placed {}
    foreach instance $instances {
        lassign $instance name kind w l nf a b gate
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf / 2.0 * $pitch + 0.15}]
        if {$narrow} { set half 1.4 }
        set x [expr {$cursor + $half}]
        if {$name eq "dummy"} { set name dummy[incr ::dummies] }
        lappend placed [list $name $w $l $nf $a $b $gate $x $pitch $kind]
        set cursor [expr {$x + $half + ($narrow ? 0.2 : 0.6)}]
    }
    set ring_right [expr {$cursor + ($narrow ? 0.1 : 0.0)}]

    # room for a drop of every net at 1 um spacing
    set nets {}
    foreach item $placed {
        lassign $item name w l nf a b gate
        if {[string match dummy* $name]} { continue }
        foreach net [list $a $b $gate] {
            if {[lsearch $nets $net] < 0} { lappend nets $net }
        }
        if {$a ne $gate && $b ne $gate} { continue }
        lappend nets $gate/lane
    }
    set ring_right [expr {max($ring_right, $ring_left + [llength $nets] * 1.0 + 1.6)}]

    # gate lanes on the channel side
    set gates {}
    foreach item $placed {
        lassign $item name w l nf a b gate x
        if {![string match dummy* $name] && [lsearch $gates $gate] < 0} { lappend gates $gate }
    }
    set first_lane [expr {$height + ($narrow ? 0.56 : 0.42)}]
    set y [expr {$base + $side * ($first_lane + 0.9 * ([llength $gates] - 1) + 0.6)}]

    foreach item $placed {
        lassign $item name w l nf a b gate x pitch kind
        device $name $kind $w $l $nf $x $y
    }

    # guard ring, tied at its channel-side end
    set ring_height [expr {2 * ($height + 0.59)}]
    box [expr {($ring_left + $ring_right) / 2.0}]um ${y}um [expr {($ring_left + $ring_right) / 2.0}]um ${y}um
    set rules [dict merge $sg13g2::ruleset [expr {$bulk eq "vdd" ? {plus_diff_type nsd plus_contact_type nsc sub_type nwell} : {plus_diff_type psd plus_contact_type psc sub_type psub}}]]
    sg13g2::guard_ring [expr {$ring_right - $ring_left}] $ring_height $rules
    if {$bulk eq "vdd"} {
        rect nwell [expr {$ring_left - 0.46}] [expr {$y - $ring_height / 2.0 - 0.46}] [expr {$ring_right + 0.46}] [expr {$y + $ring_height / 2.0 + 0.46}]
    }
    set taken [list $ring_left]
    stack 1 4 $ring_left $y
    drop $ring_left $y $bulk

    # dummies at the ends: metal1 over the whole device, reaching the ring at its end and on both
    # sides, so that no gap is left between the ring and the gate bars (the wide-line space of rule M1.e)
    foreach item $placed {
        lassign $item name w l nf a b gate x pitch
        if {![string match dummy* $name]} { continue }
        set half [expr {$nf / 2.0 * $pitch + 0.13}]
        set edge [expr {$x < ($ring_left + $ring_right) / 2.0 ? $ring_left : $ring_right}]
        rect metal1 [expr {min($edge, $x - $half)}] [expr {$y - $ring_height / 2.0}] [expr {max($edge, $x + $half)}] [expr {$y + $ring_height / 2.0}]
    }

    # source and drain: stubs to their own drops on narrow devices, lanes across wide ones
    set segments {}
    foreach item $placed {
        lassign $item name w l nf a b gate x pitch
        if {[string match dummy* $name]} { continue }
        if {$narrow} {
            foreach net [list $a $b] stripe [list [expr {$x - $pitch / 2.0}] [expr {$x + $pitch / 2.0}]] end [list [expr {$x - 1.0}] [expr {$x + 1.0}]] {
                rect metal1 [expr {min($stripe, $end)}] [expr {$y - 0.13}] [expr {max($stripe, $end)}] [expr {$y + 0.13}]
                lappend taken $end
                stack 1 4 $end $y
                drop $end $y $net
            }
            continue
        }
        for {set i 0} {$i <= $nf} {incr i} {
            set net [expr {$i % 2 ? $b : $a}]
            set xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
            lappend stripes($net) $xs
        }
    }
    foreach net [array names stripes] {
        set x1 [tcl::mathfunc::min {*}$stripes($net)]
        set x2 [tcl::mathfunc::max {*}$stripes($net)]
        set at($net) [slot [expr {$ring_left + 1.0}] [expr {$ring_right - 0.6}] [expr {($x1 + $x2) / 2.0}]]
        lappend segments [list $net [expr {min($x1, $at($net))}] [expr {max($x2, $at($net))}]]
    }
    lassign [pack $segments] lanes lane_of
    set smallest 100
    foreach item $placed { set smallest [expr {min($smallest, [lindex $item 1] / 2.0)}] }
    # the outermost lane keeps its via pads 0.21 um from the gate bar
    set outermost [expr {$smallest - 0.435}]
    if {$lanes > 0 && ($lanes - 1) * 0.4 > $outermost} { error "$lanes lanes do not fit across [expr {2 * $smallest}] um" }

    # The supply lane goes between the two sides of a pair and the lanes spread over the body, because
    # coupling between the sides counts twice for a differential signal.
    set middle [expr {$lanes / 2}]
    if {$lanes >= 3 && [dict exists $lane_of $bulk]} {
        set supply [dict get $lane_of $bulk]
        dict for {net lane} $lane_of {
            if {$lane == $supply} { dict set lane_of $net $middle } elseif {$lane == $middle} { dict set lane_of $net $supply }
        }
    }
    set lane_pitch [expr {$lanes > 1 ? min(2.0, 2 * $outermost / ($lanes - 1)) : 0.8}]
    foreach segment $segments {
        lassign $segment net x1 x2
        set ys [expr {$y + ([dict get $lane_of $net] - ($lanes - 1) / 2.0) * $lane_pitch}]
        rect metal2 [expr {$x1 - 0.15}] [expr {$ys - 0.2}] [expr {$x2 + 0.15}] [expr {$ys + 0.2}]
        foreach xs $stripes($net) {
            rect via1 [expr {$xs - 0.1}] [expr {$ys - 0.15}] [expr {$xs + 0.1}] [expr {$ys + 0.15}]
        }
        stack 2 4 $at($net) $ys
        drop $at($net) $ys $net
    }

    # gates: a tab from the bar on the channel side down to the gate's lane
    foreach item $placed {
        lassign $item name w l nf a b gate x pitch
        if {[string match dummy* $name]} { continue }
        set lane [lsearch $gates $gate]
        set xg [expr {$x + ($nf % 2 ? 0 : $pitch / 2.0)}]
        set bar [expr {$y - $side * ($w / 2.0 + 0.22)}]
        set yl [expr {$y - $side * ($first_lane + 0.9 * $lane)}]
        rect metal2 [expr {$xg - 0.15}] [expr {min($bar, $yl)}] [expr {$xg + 0.15}] [expr {max($bar, $yl)}]
        if {$narrow} {
            # the far bar of a narrow device is below the Metal2 minimum area on its own
            set far [expr {$y + $side * ($w / 2.0 + 0.22)}]
            rect metal2 [expr {$xg - 0.26}] [expr {$far - 0.145}] [expr {$xg + 0.26}] [expr {$far + 0.145}]
        }
        via metal2 metal3 via2 $xg $yl 0.3 0.1
        lappend tabs($gate) $xg
    }
    foreach gate $gates {
        set yl [expr {$y - $side * ($first_lane + 0.9 * [lsearch $gates $gate])}]
        set x1 [tcl::mathfunc::min {*}$tabs($gate)]
        set x2 [tcl::mathfunc::max {*}$tabs($gate)]
        set xd [slot [expr {$ring_left + 1.0}] [expr {$ring_right - 0.6}] [expr {($x1 + $x2) / 2.0}]]
        rect metal3 [expr {min($x1, $xd) - 0.3}] [expr {$yl - 0.3}] [expr {max($x2, $xd) + 0.3}] [expr {$yl + 0.3}]
        via metal3 metal4 via3 $xd $yl 0.3 0.15
        drop $xd $yl $gate
    }

    set names {}
    foreach item $placed {
        set name [lindex $item 0]
        if {![string match dummy* $name]} { lappend names [regsub {_[0-9]+$} $name ""] }
    }
    puts [format "group %s: %.1f to %.1f um" [join [lsort -unique $names] " "] $x_left [expr {$ring_right + 0.6}]]
    return [expr {$ring_right + 1.2}]
}

# MIM capacitors beside the channel, both plates dropped on the channel side
# Each is {name size top bottom}. The top plate leaves on TopMetal1 and comes down through TopVia1
# onto a Metal5 pad that stays 0.6 um clear of the bottom plate.
proc capacitors {x_left caps} {
    global side base
    set cursor $x_left
    foreach cap $caps {
        lassign $cap name size top bottom
        set half [expr {$size / 2.0 + 0.6}]
        set x [expr {$cursor + $half}]
        set y [expr {$base + $side * ($half + 2.6)}]
        device $name cap $size $size 1 $x $y
        set edge [expr {$y - $side * $half}]

        set xt [expr {$x - $half + 1.6}]
        set inner [expr {$edge + $side * 1.0}]
        set outer [expr {$edge - $side * 2.4}]
        rect metal6 [expr {$xt - 1.0}] [expr {min($inner, $outer)}] [expr {$xt + 1.0}] [expr {max($inner, $outer)}]
        set near [expr {$edge - $side * 0.6}]
        rect metal5 [expr {$xt - 0.8}] [expr {min($near, $outer)}] [expr {$xt + 0.8}] [expr {max($near, $outer)}]
        set yv [expr {$edge - $side * 1.5}]
        rect via5 [expr {$xt - 0.5}] [expr {$yv - 0.5}] [expr {$xt + 0.5}] [expr {$yv + 0.5}]
        stack 4 5 $xt $yv
        drop $xt $yv $top

        set xb [expr {$xt + 2.0}]
        set yb [expr {$edge - $side * 1.5}]
        rect metal5 [expr {$xb - 0.3}] [expr {min($edge, $yb)}] [expr {$xb + 0.3}] [expr {max($edge, $yb)}]
        stack 4 5 $xb $yb
        drop $xb $yb $bottom
        set cursor [expr {$x + $half + 1.5}]
    }
    return $cursor
}

# channel tracks, top to bottom: nets dropped from above, shared nets, nets dropped from below
set tracks {
    sump vss sumn dinp dinn tail ibias rtail rdin xci sinkp sinkn xcn rsink s t
    vcn vbp vci rfold foldp vcp foldn vbcm outp cmc outn vrefp vrefn
    rp1 rp2 rp3 rp4 rp5 xp rn1 rn2 rn3 rn4 rn5 xn
    sb tb xcp vdd
}
set track_pitch 0.8
set track_top 0.0
set track_bottom [expr {$track_top - ([llength $tracks] - 1) * $track_pitch}]
set ports {vdd vss sump sumn outp outn ibias vrefp vrefn s sb t tb}

# rows: side 1 is above the channel, -1 below it
proc beside {where} {
    global side base track_top track_bottom
    set side [expr {$where eq "above" ? 1 : -1}]
    set base [expr {$where eq "above" ? $track_top + 1.5 : $track_bottom - 1.5}]
}

load saichop_ota1 -force
set drops {}

# devices in a pattern of A and B, with a dummy at each end
proc pattern {letters first second dummy} {
    set row [list $dummy]
    set count [dict create A 0 B 0]
    foreach letter $letters {
        set device [expr {$letter eq "A" ? $first : $second}]
        dict incr count $letter
        lset device 0 [lindex $device 0]_[dict get $count $letter]
        lappend row $device
    }
    lappend row $dummy
    return $row
}

# NMOS above the channel
beside above
set x 0

# ibias mirror: the tail and the bias legs share one unit finger
set x [group $x {
    {dummy nmos 2 1 1 vss vss vss}
    {MB1 nmos 2 1 1 vbp vss ibias}
    {MB3 nmos 2 1 1 vcp vss ibias}
    {MR3 nmos 1.7 1 1 rtail vss ibias}
    {MB0 nmos 2 1 1 ibias vss ibias}
    {MT nmos 2 1 46 vss tail ibias}
    {dummy nmos 2 1 1 vss vss vss}
}]

# input pair, common centroid
set x [group $x [pattern {A B B A A B B A A B B A A B B A A B B A} \
    {MI1 nmos 8 0.5 1 dinp tail sump} {MI2 nmos 8 0.5 1 dinn tail sumn} {dummy nmos 8 0.5 1 vss vss vss}]]

# input cascodes
set x [group $x [pattern {A B B A A B B A A B B A A B B A} \
    {MIC1 nmos 10 1 1 foldp dinp vci} {MIC2 nmos 10 1 1 foldn dinn vci} {dummy nmos 10 1 1 vss vss vss}]]

# cascode bias replicas
set x [group $x {{MBI3 nmos 10 1 1 vci xci vci}}]
set x [group $x {{MBI4 nmos 0.8 1 1 xci tail vci}}]
set x [group $x {{MR7 nmos 2.86 1 1 rfold rdin vci}}]
set x [group $x {{MR2 nmos 2.86 0.5 1 rdin rtail vrefp}}]

# NMOS cascodes
set x [group $x [pattern {A B B A A B B A A B B A A B B A} \
    {MNC1 nmos 9.5 1 1 outp sinkp vcn} {MNC2 nmos 9.5 1 1 outn sinkn vcn} {dummy nmos 9.5 1 1 vss vss vss}]]

# sinks: the fixed and CMFB halves of both sides in common centroid
set sinks [list {dummy nmos 4 2 1 vss vss vss}]
foreach {letter count} {A 1 B 1 C 1 D 1 D 2 C 2 B 2 A 2} {
    set device [dict get {A {MNS1 vbcm sinkp} B {MNS2 vbcm sinkn} C {MNF1 cmc sinkp} D {MNF2 cmc sinkn}} $letter]
    lassign $device name gate drain
    lappend sinks [list ${name}_$count nmos 4 2 4 vss $drain $gate]
}
lappend sinks {dummy nmos 4 2 1 vss vss vss}
set x [group $x $sinks]

set x [group $x {{MBN3 nmos 9.5 1 1 vcn xcn vcn}}]
set x [group $x {{MBN4 nmos 5 4 1 xcn vss vcn}}]
set x [group $x {{MR5 nmos 2.71 1 1 vbcm rsink vcn}}]
set x [group $x {{MR6 nmos 2.29 2 1 rsink vss vbcm}}]
set above_end $x

# PMOS below the channel
beside below
set x 0
set x [group $x {{MBP3 pmos 10 0.5 1 vcp xcp vcp}}]
set x [group $x {{MBP4 pmos 4 2 1 xcp vdd vcp}}]
set x [group $x {{MR4 pmos 1.79 0.5 1 vbcm rfold vcp}}]

# vbp mirror legs, one folding-source finger each
set x [group $x {
    {dummy pmos 16 2 1 vdd vdd vdd}
    {MB2 pmos 16 2 1 vbp vdd vbp}
    {MB5 pmos 16 2 1 vcn vdd vbp}
    {MBI1 pmos 16 2 2 vdd vci vbp}
    {MR1 pmos 16 2 1 rfold vdd vbp}
    {dummy pmos 16 2 1 vdd vdd vdd}
}]

# folding sources, common centroid
set x [group $x [pattern {A B B A A B B A A B B A A B B A A B B A A B B A A B B A} \
    {MPS1 pmos 16 2 2 vdd foldp vbp} {MPS2 pmos 16 2 2 vdd foldn vbp} {dummy pmos 16 2 1 vdd vdd vdd}]]

# PMOS cascodes
set x [group $x [pattern {A B A B A B A B A B} \
    {MPC1 pmos 10 0.5 1 foldp outp vcp} {MPC2 pmos 10 0.5 1 foldn outn vcp} {dummy pmos 10 0.5 1 vdd vdd vdd}]]
set below_end $x

# CMFB switches at the right end, the NMOS of each switch above its PMOS so that both drop onto the
# same tracks at the same places: each reference unit to the output in S and to its reference in T,
# and each side's xp or xn to cmc in S and to vbcm in T
set switches {}
foreach half {p n} {
    foreach unit {1 2 3 4 5} reference {vrefp vrefp vrefn vrefn vrefn} {
        lappend switches [list O$half$unit r$half$unit out$half s sb] [list R$half$unit r$half$unit $reference t tb]
    }
    lappend switches [list C$half x$half cmc s sb] [list B$half x$half vbcm t tb]
}
foreach model {nmos pmos} where {above below} {
    beside $where
    set row {}
    foreach switch $switches {
        lassign $switch name a b n_gate p_gate
        if {$model eq "nmos"} {
            lappend row [list MN$name nmos 0.5 0.13 1 $a $b $n_gate]
        } else {
            lappend row [list MP$name pmos 1 0.13 1 $a $b $p_gate]
        }
    }
    group [expr {max($above_end, $below_end)}] $row
}

# CMFB capacitors below the channel, under the sinks, top plate first as the schematic gives them
beside below
set caps {{CS1 14.1 cmc outp} {CS2 14.1 cmc outn}}
foreach half {p n} {
    foreach unit {1 2 3 4 5} {
        lappend caps [list CR$half$unit 3.1 x$half r$half$unit]
    }
}
capacitors $below_end $caps

# channel tracks over the span of their drops, ports labelled at their left ends
foreach net $tracks {
    if {![info exists reach($net)]} { error "no device reaches $net" }
    set y [track_y $net]
    set x1 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.8}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    if {[lsearch $ports $net] >= 0} { pin $net metal3 [expr {$x1 + 0.15}] $y 1 }
}

# a drop from above and one from below must not meet on their way to different tracks
foreach upper $drops {
    lassign $upper x1 y1 net1 side1
    if {$side1 != 1} { continue }
    foreach lower $drops {
        lassign $lower x2 y2 net2 side2
        if {$side2 != -1 || $net1 eq $net2 || abs($x1 - $x2) >= 0.85} { continue }
        if {[track_y $net2] > [track_y $net1] - 1.65} { error "drops of $net1 and $net2 cross at x = $x1" }
    }
}

select top cell
puts "saichop_ota1: [box values]"
