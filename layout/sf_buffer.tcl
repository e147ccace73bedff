# DEVICE SIZES
# Generator widths are per finger. The sink is six rows of 20 fingers under the follower;
# each switch is two single-finger units, so that every unit keeps its own gate.
set size(M7)   {w 5   l 0.15 nf 16}
set size(M8)   {w 2   l 0.35 nf 20}
set size(SW)   {w 4   l 0.15 nf 1}
set size(M15)  {w 1   l 0.15 nf 1}
set sinktags {M8A M8B M8C M8D M8E M8F}

# Gate logic, one or two single-finger units a row: {generator w {l gate side source drain} ...}.
# A source or drain is {net dy}; body means the source is strapped to the guard ring.
set logic {
    {sky130_fd_pr__pfet_01v8 1 {1 clamp top body {open 0.25}}}
    {sky130_fd_pr__pfet_01v8 5 {0.15 clamp bottom body {open_stack 1.0}} {0.15 shut top {open_stack 1.0} {open 0}}}
    {sky130_fd_pr__pfet_01v8 2 {0.6 clamp_n top body {shut 0.5}} {0.15 open bottom body {shut 0.5}}}
    {sky130_fd_pr__nfet_01v8 1 {0.3 clamp top body {open 0.25}}}
    {sky130_fd_pr__nfet_01v8 1 {1 clamp_n bottom body {shut_stack 0.25}} {1 open top {shut_stack 0.25} {shut -0.25}}}
}
set locals {open_stack shut_stack}

# Trunks right of the gate logic, left to right. vdd and open come down through the band of
# straps; the others stay below it.
set trunks {vdd open shut vss clamp clamp_n}
set ports {in out nb clamp clamp_n hold follower pd vdd vss}

source draw.tcl

# DRAWING
file mkdir ../build/layout
cd ../build/layout
file delete sf_buffer.mag sf_buffer.gds
load sf_buffer
box values 0 0 0 0

# A gate that leaves at its first finger keeps the row's via at its last one on a bare pad.
proc padgates {entries net} {
    foreach entry $entries {
        lassign $entry name x y
        if {$name eq $net} { rect metal2 [expr {$x + 0.02}] [expr {$y - 0.16}] [expr {$x + 0.38}] [expr {$y + 0.16}] }
    }
}

# A via2 pair for a join that carries branch current.
proc via2pair {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.4}] [expr {$x + 0.14}] [expr {$y + 0.4}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.45}] [expr {$x + 0.25}] [expr {$y + 0.45}]
}

# Cell edges: top at y = 0, left at x = 0. The left verticals run from the sink down to the
# bottom edge, under the in pin.
set leftx(pd) 1.0
set leftx(nb) 1.8
set leftx(vss) 2.6
set rail 1.0

# FOLLOWER AND SWITCHES
# One band: the follower in its deep n-well, then the switch row. Their straps share five
# tracks, so vdd, out, hold, follower and vss each run as one line.
set margin 1.6
set half7 [expr {[dict get $size(M7) nf] * [pitch M7] / 2.0 + $guard}]
set h7 [expr {[dict get $size(M7) w] / 2.0 + $ringn}]
set dnwtop [expr {-$rail - 0.8}]
set dnwleft 3.6
set dnwright [expr {$dnwleft + 2 * ($half7 + $margin)}]
set dnwbottom [expr {$dnwtop - 2 * ($h7 + $margin)}]
set x7 [expr {($dnwleft + $dnwright) / 2.0}]
set cy [expr {($dnwtop + $dnwbottom) / 2.0}]
foreach {net t width} {vdd 1.6 0.4 out 0.8 0.3 hold 0.0 0.3 follower -0.8 0.4 vss -1.6 0.3} {
    set track($net) [expr {$cy + $t}]
    set trackw($net) $width
}

set pattern M
set first [llength $pins]
row M7 sky130_fd_pr__nfet_01v8_lvt $x7 $cy M {{vdd 1.6 M D 0.4} {follower -0.8 M S 0.4} {follower -0.8 M ring 0.4}} common in
padgates [lrange $pins $first end] in
set pins [lrange $pins 0 [expr {$first - 1}]]
box values [q $dnwleft]um [q $dnwbottom]um [q $dnwright]um [q $dnwtop]um
sky130::deep_nwell_draw

# The deep n-well is tied up the middle of its top side into the vdd rail.
set tap [expr {$dnwtop + 0.03}]
rect mcon [expr {$x7 - 2.0}] [expr {$tap - 0.085}] [expr {$x7 + 2.0}] [expr {$tap + 0.085}]
rect metal1 [expr {$x7 - 2.1}] [expr {$tap - 0.16}] [expr {$x7 + 2.1}] [expr {$tap + 0.16}]
rect via1 [expr {$x7 - 0.4}] [expr {$tap - 0.13}] [expr {$x7 + 0.4}] [expr {$tap + 0.13}]
rect metal2 [expr {$x7 - 0.45}] [expr {$tap - 0.16}] [expr {$x7 + 0.45}] [expr {-$rail + 0.45}]
rect via2 [expr {$x7 - 0.4}] [expr {-$rail + 0.1}] [expr {$x7 + 0.4}] [expr {-$rail + 0.38}]

# The drain current comes down from the rail to the middle of the drain strap.
set drainx [expr {$x7 + 2.0}]
via2pair $drainx $track(vdd)
rect metal3 [expr {$drainx - 0.3}] [expr {$track(vdd) - 0.45}] [expr {$drainx + 0.3}] 0

# in leaves both gate bars at the first finger for the left edge.
set firstgate [expr {$x7 - $half7 + $guard + [pitch M7] / 2.0}]
set padlow [expr {[dict get $size(M7) w] / 2.0 + 0.16}]
foreach s {1 -1} {
    set y [expr {$cy + $s * ($padlow + 0.17)}]
    via via1 $firstgate $y
    rect metal2 0 [expr {$y - 0.17}] [expr {$firstgate + 0.16}] [expr {$y + 0.17}]
    via via2 0.25 $y
    lappend inspan $y
}
rect metal3 0 [expr {[lindex $inspan 1] - 0.3}] 0.5 [expr {[lindex $inspan 0] + 0.3}]

set switchleft [expr {$dnwright + 1.4}]
set pattern MMRR
row SW sky130_fd_pr__nfet_01v8_lvt [expr {$switchleft + [rowwidth SW] / 2.0}] $cy MMRR {
    {out 0.8 MR D} {hold 0.0 R S} {follower -0.8 M S 0.4} {vss -1.6 MR ring}
} split {open shut}
set switchright [expr {$switchleft + [rowwidth SW]}]
set switchbottom [expr {$cy - [rowhalf SW] - 0.6}]

# SINK
# Six rows under the follower. Their drains join the follower's vertical, which comes down
# from the band just right of the deep n-well; sources and gates leave to the left.
set followerx [expr {$dnwright + 0.6}]
set y [expr {$dnwbottom - 1.0}]
set leftpins {}
set sinkrows {}
set pattern M
foreach tag $sinktags {
    set size($tag) $size(M8)
    set h [rowhalf $tag]
    set y [expr {$y - $h}]
    set first [llength $pins]
    set x8 [expr {$dnwleft + [rowwidth $tag] / 2.0}]
    row $tag sky130_fd_pr__nfet_01v8 $x8 $y M {{follower 0.5 M D 0.4} {vss -0.5 M S 0.4} {vss -0.5 M ring 0.4}} common nb
    foreach entry [lrange $pins $first end] {
        if {[lindex $entry 0] eq "vss"} { lappend leftpins $entry }
    }
    padgates [lrange $pins $first end] nb
    set pins [lrange $pins 0 [expr {$first - 1}]]
    set gate [expr {$x8 - [rowwidth $tag] / 2.0 + $guard + [pitch $tag] / 2.0}]
    set padlow [expr {[dict get $size($tag) w] / 2.0 + 0.16}]
    foreach s {1 -1} {
        set yg [expr {$y + $s * ($padlow + 0.17)}]
        via via1 $gate $yg
        lappend leftpins [list nb [expr {$gate + 0.16}] $yg 0.34 metal2]
    }
    rect metal2 [expr {$x8 + [rowwidth $tag] / 2.0 - 1.0}] [expr {$y + 0.3}] [expr {$followerx + 0.25}] [expr {$y + 0.7}]
    via2pair $followerx [expr {$y + 0.5}]
    lappend sinkrows [list $x8 $y]
    set y [expr {$y - $h - 0.6}]
}
set sinkright [expr {$dnwleft + [rowwidth M8A]}]

# Power-down pull-down of the follower, under the sink: its drain joins the follower's
# vertical, its gate and guard ring the left verticals.
set h [rowhalf M15]
set y [expr {$y - $h - 0.2}]
set x15 [expr {$followerx - 1.6}]
device M15 sky130_fd_pr__nfet_01v8 $x15 $y {w 1 l 0.15 nf 1 viagl 100 viagr 100}
set ring15 [expr {$x15 - 0.22 - $guard}]
rect metal1 $ring15 [expr {$y - 0.15}] [expr {$x15 - 0.22}] [expr {$y + 0.15}]
set yg [expr {$y + 0.5 + 0.7}]
rect metal1 [expr {$x15 - 0.145}] [expr {$y + 0.66}] [expr {$x15 + 0.145}] $yg
rect metal1 [expr {$x15 - 0.145}] [expr {$yg - 0.15}] [expr {$x15 + 0.3}] [expr {$yg + 0.15}]
rect metal1 [expr {$x15 - 0.3}] [expr {$y - 0.66}] [expr {$x15 + 0.3}] [expr {$y - 0.89}]
via via1 $x15 $yg
via via1 [expr {$x15 + 0.22}] [expr {$y + 0.25}]
rect metal2 [expr {$x15 + 0.02}] [expr {$y + 0.1}] [expr {$followerx + 0.25}] [expr {$y + 0.4}]
via via2 $followerx [expr {$y + 0.25}]
via via1 $ring15 [expr {$y - 0.25}]
lappend leftpins [list vss [expr {$ring15 + 0.2}] [expr {$y - 0.25}] 0.3 metal2]
lappend leftpins [list pd [expr {$x15 + 0.2}] $yg 0.3 metal2]
set followerbottom [expr {$y - 0.2}]
set sinkbottom [expr {$y - $h - 0.6}]
rect metal3 [expr {$followerx - 0.25}] $followerbottom [expr {$followerx + 0.25}] [expr {$track(follower) + 0.45}]
via2pair $followerx $track(follower)

# The switches' guard ring reaches the top sink row's sources through a short vertical.
set vssx [expr {$switchleft + 1.2}]
set ys [expr {[lindex $sinkrows 0 1] - 0.5}]
rect metal2 [expr {$sinkright - 0.5}] [expr {$ys - 0.2}] [expr {$vssx + 0.25}] [expr {$ys + 0.2}]
rect metal3 [expr {$vssx - 0.25}] [expr {$ys - 0.45}] [expr {$vssx + 0.25}] [expr {$track(vss) + 0.45}]
via via2 $vssx $track(vss)
via via2 $vssx $ys

# GATE LOGIC
# Rows are right-aligned beside the sink, clear of the deep n-well by the n-well spacing. Their
# guard rings are joined on metal1 along the right edge, so only drains, gates and one tap
# for each well type leave on metal2.
proc logicrow {generator w units right cy} {
    set half {}
    set width 0.0
    foreach unit $units {
        set h [expr {([lindex $unit 0] + 0.29) / 2.0 + $::guard}]
        lappend half $h
        set width [expr {$width + 2 * $h}]
    }
    set x [expr {$right - $width}]
    set pad [expr {[string match *pfet* $generator] ? 0.045 : 0.0}]
    set padlow [expr {$w / 2.0 + 0.16 + $pad}]
    set padhigh [expr {$w / 2.0 + 0.39 + $pad}]
    foreach unit $units h $half {
        lassign $unit l gate side source drain
        set xi [expr {$x + $h}]
        set x [expr {$x + 2 * $h}]
        device [format "%s_%d" $::logictag [incr ::logicunits]] $generator $xi $cy [list w $w l $l nf 1 viagl 100 viagr 100]
        set xs [expr {$xi - ($l + 0.29) / 2.0}]
        set xd [expr {$xi + ($l + 0.29) / 2.0}]

        # Gate on one side; the other pad is widened to the metal1 minimum area.
        set s [expr {$side eq "top" ? 1 : -1}]
        set yb [expr {$cy + $s * ($padhigh + 0.31)}]
        rect metal1 [expr {$xi - 0.145}] [expr {$cy + $s * $padlow}] [expr {$xi + 0.145}] $yb
        rect metal1 [expr {$xi - 0.145}] [expr {$yb - 0.15}] [expr {$xi + 0.3}] [expr {$yb + 0.15}]
        via via1 $xi $yb
        pin $gate [expr {$xi - 0.2}] $yb
        rect metal1 [expr {$xi - 0.3}] [expr {$cy - $s * $padlow}] [expr {$xi + 0.3}] [expr {$cy - $s * $padhigh}]

        foreach column [list $xs $xd] terminal [list $source $drain] {
            if {$terminal eq "body"} {
                rect metal1 [expr {$xi - $h}] [expr {$cy - 0.15}] $column [expr {$cy + 0.15}]
                continue
            }
            lassign $terminal net dy
            via via1 $column [expr {$cy + $dy}]
            lappend ::logicnets($net) [list $column [expr {$cy + $dy}]]
        }
    }
    return [expr {$right - $width}]
}

set logicright [expr {max($sinkright + 5.9, $dnwright + 9.0)}]
set y [expr {$switchbottom - 0.6}]
set logicunits 0
set index 0
foreach entry $logic {
    lassign $entry generator w
    set pfet [string match *pfet* $generator]
    if {!$pfet && ![info exists ntop]} { set y [expr {$y - 1.6}] }
    set h [expr {$w / 2.0 + 0.9 + ($pfet ? 0.045 : 0.0)}]
    set y [expr {$y - $h}]
    set logictag L$index
    array unset logicnets
    set left [logicrow $generator $w [lrange $entry 2 end] $logicright $y]

    # Strap each net of the row; nets that leave go to their trunks.
    foreach net [array names logicnets] {
        set xs {}
        foreach point $logicnets($net) { lappend xs [lindex $point 0]; set yn [lindex $point 1] }
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yn - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yn + 0.15}]
        if {$net ni $locals} { pin $net [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] $yn }
    }
    set ring [expr {$w / 2.0 + 0.76}]
    if {$pfet} {
        if {![info exists ptop]} { set ptop [expr {$y + $ring}] }
        set pbottom [expr {$y - $ring}]
        lappend prows [list $left $y]
    } else {
        if {![info exists ntop]} { set ntop [expr {$y + $ring}] }
        set nbottom [expr {$y - $ring}]
        lappend nrows [list $left $y]
    }
    set y [expr {$y - $h - 0.4}]
    incr index
}
set logicbottom $y

rect metal1 [expr {$logicright - 0.115}] $pbottom [expr {$logicright + 0.115}] $ptop
rect metal1 [expr {$logicright - 0.115}] $nbottom [expr {$logicright + 0.115}] $ntop
set wellleft [expr {[tcl::mathfunc::min {*}[lmap row $prows {lindex $row 0}]] - 0.4}]
rect nwell $wellleft [expr {$pbottom - 0.2}] [expr {$logicright + 0.4}] [expr {$ptop + 0.2}]
set yp [expr {[lindex $prows 0 1] - 0.25}]
via via1 $logicright $yp
pin vdd [expr {$logicright - 0.2}] $yp
set yn [expr {[lindex $nrows 1 1] - 0.75}]
via via1 $logicright $yn
pin vss [expr {$logicright - 0.2}] $yn

set bottom [expr {min($sinkbottom, $logicbottom) - 0.4}]
set edge [expr {$bottom - $rail}]

# RIGHT TRUNKS
set x [expr {$logicright + 1.0}]
foreach net $trunks {
    set trunkx($net) [expr {$x + 0.2}]
    set x [expr {$x + 0.9}]
}
set right [expr {$x + 0.6}]

# Band straps, drawn whole: vdd across the follower's drains, follower from its drains to the
# right edge, out and hold from the switches to the right edge, vss from the switches' ring
# to its trunk.
set m7left [expr {$x7 - $half7}]
foreach {net x1 x2} [list \
    vdd [expr {$m7left + $guard - 0.2}] [expr {$x7 + $half7 - $guard + 0.2}] \
    follower [expr {$m7left - 0.2}] $right \
    out $switchleft $right \
    hold $switchleft $right \
    vss [expr {$vssx - 0.25}] [expr {$trunkx(vss) + 0.25}]] {
    set h [expr {$trackw($net) / 2.0}]
    rect metal2 $x1 [expr {$track($net) - $h}] $x2 [expr {$track($net) + $h}]
}

# Every remaining pin goes to its trunk on metal2.
foreach entry $pins {
    lassign $entry net x y width layer
    if {[info exists track($net)] && abs($y - $track($net)) < 0.01} continue
    lappend spans($net) $y
    set xt $trunkx($net)
    rect metal2 $x [expr {$y - $width / 2.0}] [expr {$xt + 0.2}] [expr {$y + $width / 2.0}]
    via via2 $xt $y
}
via via2 $trunkx(vss) $track(vss)
lappend spans(vss) $track(vss) $edge
lappend spans(vdd) [expr {-$rail / 2.0}]
foreach net {clamp clamp_n} { lappend spans($net) $edge }
foreach net $trunks {
    set y1 [expr {max([tcl::mathfunc::min {*}$spans($net)] - 0.4, $edge)}]
    set y2 [expr {[tcl::mathfunc::max {*}$spans($net)] + 0.4}]
    if {$net eq "vdd"} { set y2 0.0 }
    rect metal3 [expr {$trunkx($net) - 0.2}] $y1 [expr {$trunkx($net) + 0.2}] $y2
}

# LEFT VERTICALS
foreach entry $leftpins {
    lassign $entry net x y width layer
    set xt $leftx($net)
    rect metal2 [expr {$xt - 0.25}] [expr {$y - $width / 2.0}] $x [expr {$y + $width / 2.0}]
    if {$net eq "vss" && $width > 0.35} { via2pair $xt $y } else { via via2 $xt $y }
    lappend leftspans($net) $y
}
foreach net {pd nb vss} {
    set y2 [expr {[tcl::mathfunc::max {*}$leftspans($net)] + 0.45}]
    rect metal3 [expr {$leftx($net) - 0.25}] $edge [expr {$leftx($net) + 0.25}] $y2
}

# RAILS AND RIGHT EDGE
rect metal3 0 [expr {-$rail}] $right 0
rect metal3 [expr {$leftx(vss) - 0.25}] $edge [expr {$trunkx(vss) + 0.2}] $bottom
foreach net {out hold follower} {
    via via2 [expr {$right - 0.4}] $track($net)
    rect metal3 [expr {$right - 0.8}] [expr {$track($net) - 0.25}] $right [expr {$track($net) + 0.25}]
}

# PORTS
set portbox(in) [list 0 [expr {$cy - 0.5}] 0.5 [expr {$cy + 0.5}]]
foreach net {out hold follower} {
    set portbox($net) [list [expr {$right - 0.8}] [expr {$track($net) - 0.25}] $right [expr {$track($net) + 0.25}]]
}
foreach net {pd nb} {
    set portbox($net) [list [expr {$leftx($net) - 0.25}] $edge [expr {$leftx($net) + 0.25}] [expr {$edge + 0.5}]]
}
foreach net {clamp clamp_n} {
    set portbox($net) [list [expr {$trunkx($net) - 0.2}] $edge [expr {$trunkx($net) + 0.2}] [expr {$edge + 0.5}]]
}
set portbox(vdd) [list 0 [expr {-$rail}] $right 0]
set portbox(vss) [list [expr {$leftx(vss) - 0.25}] $edge [expr {$trunkx(vss) + 0.2}] $bottom]
foreach net $ports {
    lassign $portbox($net) x1 y1 x2 y2
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $net c metal3
    port make
}

# CURRENT JOINS
# The follower's branch from the vdd rail to the vss rail, at the op bench's current of M7 (M8
# carries the same). The drain strap carries half each side of its feed, each sink row a sixth.
proc branchjoin {name device share layer x1 y1 x2 y2} {
    currentjoin $name $device $share $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}
set d7 [expr {$x7 - $half7 + $guard}]
set d7end [expr {$x7 + $half7 - $guard}]
set vy $track(vdd)
set fy $track(follower)
set rows [llength $sinkrows]
branchjoin m7_drain_trunk xbuffer.xm7 1.0 metal3 [expr {$drainx - 0.6}] [expr {$vy + 0.6}] [expr {$drainx + 0.6}] [expr {$dnwtop + 0.5}]
branchjoin m7_drain_trunk_cuts xbuffer.xm7 1.0 via2 [expr {$drainx - 0.3}] [expr {$vy - 0.5}] [expr {$drainx + 0.3}] [expr {$vy + 0.5}]
branchjoin m7_drain_strap xbuffer.xm7 0.5 metal2 [expr {$drainx + 0.3}] [expr {$vy - 0.35}] [expr {$drainx + 1.3}] [expr {$vy + 0.35}]
branchjoin m7_drain_cuts xbuffer.xm7 1.0 via1 $d7 [expr {$vy - 0.3}] $d7end [expr {$vy + 0.3}]
branchjoin m7_source_cuts xbuffer.xm7 1.0 via1 [expr {$m7left - 0.3}] [expr {$fy - 0.3}] [expr {$x7 + $half7 + 0.3}] [expr {$fy + 0.3}]
branchjoin m7_source_strap xbuffer.xm7 1.0 metal2 [expr {$x7 + $half7 + 0.3}] [expr {$fy - 0.35}] [expr {$followerx - 0.35}] [expr {$fy + 0.35}]
branchjoin m7_source_trunk_cuts xbuffer.xm7 1.0 via2 [expr {$followerx - 0.3}] [expr {$fy - 0.5}] [expr {$followerx + 0.3}] [expr {$fy + 0.5}]
set share 1.0
set index 0
set x1 $dnwleft
set x2 $sinkright
foreach row $sinkrows {
    lassign $row x8 y8
    set ytop [expr {$index == 0 ? $fy - 0.5 : [lindex $sinkrows [expr {$index - 1}] 1] + 0.05}]
    branchjoin follower_trunk_$index xbuffer.xm7 $share metal3 [expr {$followerx - 0.6}] [expr {$y8 + 1.0}] [expr {$followerx + 0.6}] [expr {$ytop - 0.5}]
    set share [expr {$share - 1.0 / $rows}]
    set part [expr {1.0 / $rows}]
    set yd [expr {$y8 + 0.5}]
    set ys [expr {$y8 - 0.5}]
    branchjoin m8${index}_drain_trunk_cuts xbuffer.xm8 $part via2 [expr {$followerx - 0.3}] [expr {$yd - 0.5}] [expr {$followerx + 0.3}] [expr {$yd + 0.5}]
    branchjoin m8${index}_drain_strap xbuffer.xm8 $part metal2 [expr {$followerx - 1.5}] [expr {$yd - 0.25}] [expr {$followerx - 0.3}] [expr {$yd + 0.25}]
    branchjoin m8${index}_drain_cuts xbuffer.xm8 $part via1 [expr {$x1 + 0.3}] [expr {$yd - 0.3}] [expr {$x2 - 0.3}] [expr {$yd + 0.3}]
    branchjoin m8${index}_source_cuts xbuffer.xm8 $part via1 [expr {$x1 + 0.3}] [expr {$ys - 0.3}] [expr {$x2 - 0.3}] [expr {$ys + 0.3}]
    branchjoin m8${index}_source_strap xbuffer.xm8 $part metal2 [expr {$leftx(vss) + 0.3}] [expr {$ys - 0.25}] [expr {$x1 + 0.3}] [expr {$ys + 0.25}]
    branchjoin m8${index}_source_trunk_cuts xbuffer.xm8 $part via2 [expr {$leftx(vss) - 0.3}] [expr {$ys - 0.5}] [expr {$leftx(vss) + 0.3}] [expr {$ys + 0.5}]
    incr index
}
branchjoin sink_vss_trunk xbuffer.xm8 1.0 metal3 [expr {$leftx(vss) - 0.5}] [expr {[lindex $sinkrows end 1] - 1.1}] [expr {$leftx(vss) + 0.5}] [expr {$bottom + 0.1}]

finish sf_buffer
quit -noprompt
