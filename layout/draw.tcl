# GENERATOR GEOMETRY
# Offsets in um, measured on the kit generator's cells: finger column to guard ring centre,
# diffusion edge to guard ring centre, resistor strip edge and head to guard ring centre.
set guard 0.57
set ringn 0.785
set ringp 0.83
set ringx 0.565
set ringr 2.645

proc pitch {tag} {
    array set p $::size($tag)
    return [expr {$p(nf) == 1 ? $p(l) + 0.29 : max($p(l) + 0.29, 0.48)}]
}
proc rowwidth {tag} {
    array set p $::size($tag)
    return [expr {[string length $::pattern] * 2 * ($p(nf) * [pitch $tag] / 2.0 + $::guard)}]
}
proc rowhalf {tag} {
    array set p $::size($tag)
    return [expr {$p(w) / 2.0 + $::ringp}]
}
proc arrayhalf {tag} {
    array set p $::size($tag)
    return [expr {$p(l) / 2.0 + $::ringr}]
}
proc arraywidth {tag} {
    array set p $::size($tag)
    set count [expr {[info exists p(pattern)] ? [string length $p(pattern)] : 1}]
    return [expr {($count - 1) * ($p(w) + 0.48) + $p(w) + 2 * $::ringx}]
}

# DRAWING HELPERS
# Lengths in um, snapped to the 5 nm grid.
proc q {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

array set viasize {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
proc via {type x y} {
    set h [expr {$::viasize($type) / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    # Finger columns are narrower than the via, so metal1 is grown along the column.
    if {$type eq "via1"} { rect metal1 [expr {$x - $h}] [expr {$y - $h - 0.03}] [expr {$x + $h}] [expr {$y + $h + 0.03}] }
}

proc shift {dx dy} {
    if {$dx > 0} { move e [q $dx]um } elseif {$dx < 0} { move w [q [expr {-$dx}]]um }
    if {$dy > 0} { move n [q $dy]um } elseif {$dy < 0} { move s [q [expr {-$dy}]]um }
}

# Generates a device and moves the centre of its FIXED_BBOX to x, y.
proc device {name generator x y params} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$params
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] x1 y1 x2 y2
    select cell $name
    shift [expr {$x - ($x2 - $x1) / 400.0}] [expr {$y - ($y2 - $y1) / 400.0}]
    select clear
}

# A pin is an m2 stub from x to the trunk of its net, or an m4 stub for a capacitor plate.
set pins {}
proc pin {net x y {width 0.3} {layer metal2}} {
    lappend ::pins [list $net $x $y $width $layer]
}

# TRANSISTOR ROWS
# straps: {net dy unit-types column-kind width}, column kinds S, D or ring (the outer guard
# columns). gate: split {main-net replica-net} or common net.
proc row {tag generator cx cy pattern straps gatemode gatenets} {
    array set p $::size($tag)
    set w $p(w); set l $p(l); set nf $p(nf)
    set pc [pitch $tag]
    set half [expr {$nf * $pc / 2.0 + $::guard}]
    set count [string length $pattern]
    set x0 [expr {$cx - ($count - 1) * $half}]
    set top [expr {$w / 2.0}]
    # Gate pads of the pfet sit 45 nm further out than those of the nfet.
    set pad [expr {[string match *pfet* $generator] ? 0.045 : 0.0}]
    set padlow [expr {$top + 0.16 + $pad}]
    set padhigh [expr {$top + 0.39 + $pad}]

    # UNITS
    for {set i 0} {$i < $count} {incr i} {
        set xi [expr {$x0 + 2 * $half * $i}]
        set params [list w $w l $l nf $nf]
        if {$i == 0} { lappend params viagl 100 }
        if {$i == $count - 1} { lappend params viagr 100 }
        device ${tag}_$i $generator $xi $cy $params
        lappend units [list [string index $pattern $i] $xi]
    }

    # DUMMIES
    # Gate, drain and source go to the outer guard column, which carries the body.
    foreach i [list 0 [expr {$count - 1}]] side {-1 1} {
        lassign [lindex $units $i] type xi
        if {$type ne "D"} continue
        set ring [expr {$xi + $side * $half}]
        set inner [expr {$xi - $side * $nf * $pc / 2.0}]
        rect metal1 $ring [expr {$cy - 0.15}] [expr {$inner - $side * 0.115}] [expr {$cy + 0.15}]
        set finger [expr {$inner + $side * $pc / 2.0 - $side * 0.145}]
        foreach s {1 -1} {
            rect metal1 $ring [expr {$cy + $s * $padlow}] $finger [expr {$cy + $s * $padhigh}]
        }
    }

    # SOURCE AND DRAIN STRAPS
    foreach strap $straps {
        lassign $strap net dy types kind width
        if {$width eq ""} { set width 0.3 }
        set y [expr {$cy + $dy}]
        set xs {}
        if {$kind eq "ring"} {
            set xs [list [expr {$x0 - $half}] [expr {$x0 + 2 * $half * ($count - 1) + $half}]]
        } else {
            foreach unit $units {
                lassign $unit type xi
                if {[string first $type $types] < 0} continue
                for {set k [expr {$kind eq "S" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
                    lappend xs [expr {$xi + ($k - $nf / 2.0) * $pc}]
                }
            }
        }
        foreach x $xs { via via1 $x $y }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        pin $net $left $y $width
        rect metal2 $left [expr {$y - $width / 2.0}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + $width / 2.0}]
    }

    # GATES
    if {$gatemode eq "common"} {
        # Both pad rows, joined on metal1 along the pads.
        set fingers {}
        foreach unit $units {
            lassign $unit type xi
            if {$type eq "D"} continue
            for {set k 0} {$k < $nf} {incr k} { lappend fingers [expr {$xi + ($k + 0.5 - $nf / 2.0) * $pc}] }
        }
        set first [tcl::mathfunc::min {*}$fingers]
        set last [tcl::mathfunc::max {*}$fingers]
        foreach s {1 -1} {
            set y1 [expr {$cy + $s * $padlow}]
            set y2 [expr {$cy + $s * ($padlow + 0.34)}]
            rect metal1 [expr {$first - 0.145}] $y1 [expr {$last + 0.3}] $y2
            set y [expr {($y1 + $y2) / 2.0}]
            via via1 $last $y
            pin $gatenets [expr {$last - 0.2}] $y
        }
    } else {
        # Main gates on a bar above the row, replica gates below; the other pad of a unit
        # is widened to the metal1 minimum area.
        foreach {types s net} [list M 1 [lindex $gatenets 0] R -1 [lindex $gatenets 1]] {
            set fingers {}
            foreach unit $units {
                lassign $unit type xi
                if {$type eq "D"} continue
                if {$type eq $types} {
                    lappend fingers $xi
                    rect metal1 [expr {$xi - 0.145}] [expr {$cy + $s * $padlow}] [expr {$xi + 0.145}] [expr {$cy + $s * ($padhigh + 0.31)}]
                } else {
                    rect metal1 [expr {$xi - 0.3}] [expr {$cy + $s * $padlow}] [expr {$xi + 0.3}] [expr {$cy + $s * $padhigh}]
                }
            }
            set first [tcl::mathfunc::min {*}$fingers]
            set last [tcl::mathfunc::max {*}$fingers]
            set y [expr {$cy + $s * ($padhigh + 0.31)}]
            rect metal1 [expr {$first - 0.145}] [expr {$y - 0.15}] [expr {$last + 0.3}] [expr {$y + 0.15}]
            via via1 $last $y
            pin $net [expr {$last - 0.2}] $y
        }
    }
}

# RESISTOR ARRAYS
# Consecutive replica strips are joined at alternate ends, on metal1 when they are neighbours
# and on metal2 across the main strips otherwise. Main strips are joined at both ends.
# nets: main top, main bottom, replica start, replica end; tie: height of the guard ring's pin.
proc resarray {tag generator cx cy nets tie} {
    array set p $::size($tag)
    set w $p(w); set l $p(l); set pattern $p(pattern)
    set count [string length $pattern]
    set pitch [expr {$w + 0.48}]
    set ring [expr {($count - 1) * $pitch / 2.0 + $w / 2.0 + $::ringx}]
    device $tag $generator $cx $cy [list w $w l $l nx $count viagl 100 viagr 100]
    set head [expr {$l / 2.0}]
    set mains {}
    set replicas {}
    for {set k 0} {$k < $count} {incr k} {
        set xs($k) [expr {$cx + ($k - ($count - 1) / 2.0) * $pitch}]
        switch [string index $pattern $k] { M { lappend mains $k } R { lappend replicas $k } }
    }
    lassign $nets maintop mainbottom replicatop replicabottom

    # DUMMY STRIPS
    foreach k [list 0 [expr {$count - 1}]] side {-1 1} {
        foreach s {1 -1} {
            set y [expr {$cy + $s * ($head + 1.0)}]
            rect metal1 [expr {$cx + $side * $ring}] [expr {$y - 0.25}] $xs($k) [expr {$y + 0.25}]
        }
    }

    # STRIP JOINS
    if {[llength $mains] > 1} {
        foreach s {1 -1} {
            set y [expr {$cy + $s * ($head + 1.0)}]
            rect metal1 $xs([lindex $mains 0]) [expr {$y - 0.25}] $xs([lindex $mains end]) [expr {$y + 0.25}]
        }
    }
    set s -1
    foreach a [lrange $replicas 0 end-1] b [lrange $replicas 1 end] {
        if {$b == $a + 1} {
            set y [expr {$cy + $s * ($head + 1.0)}]
            rect metal1 $xs($a) [expr {$y - 0.25}] $xs($b) [expr {$y + 0.25}]
        } else {
            set y [expr {$cy + $s * ($head + 1.9)}]
            via via1 $xs($a) $y
            via via1 $xs($b) $y
            rect metal2 [expr {$xs($a) - 0.2}] [expr {$y - 0.15}] [expr {$xs($b) + 0.2}] [expr {$y + 0.15}]
        }
        set s [expr {-$s}]
    }

    # TERMINALS
    set first [lindex $mains 0]
    foreach {k dy net} [list $first [expr {$head + 0.25}] $maintop [lindex $replicas 0] [expr {$head + 0.8}] $replicatop \
                             [lindex $replicas end] [expr {$head + 1.35}] $replicabottom $first [expr {-$head - 0.25}] $mainbottom] {
        via via1 $xs($k) [expr {$cy + $dy}]
        pin $net [expr {$xs($k) - 0.2}] [expr {$cy + $dy}]
    }
    via via1 [expr {$cx + $ring}] [expr {$cy + $tie}]
    pin vss [expr {$cx + $ring - 0.2}] [expr {$cy + $tie}]
}

proc resistor {tag generator cx cy top bottom tie} {
    array set p $::size($tag)
    set w $p(w); set l $p(l)
    set ring [expr {$w / 2.0 + $::ringx}]
    device $tag $generator $cx $cy [list w $w l $l nx 1 viagl 100 viagr 100]
    foreach s {1 -1} net [list $top $bottom] {
        set y [expr {$cy + $s * ($l / 2.0 + 1.0)}]
        via via1 $cx $y
        pin $net [expr {$cx - 0.2}] $y
    }
    via via1 [expr {$cx + $ring}] [expr {$cy + $tie}]
    pin vss [expr {$cx + $ring - 0.2}] [expr {$cy + $tie}]
}

# MIM CAPACITORS
# Each top plate leaves on metal4 at its centre. A bottom plate on vss joins the metal3
# sheet under the column; any other leaves on metal4 from the generator's via3 column,
# over the top of the capacitor.
proc capacitor {tag top bottom cx ytop} {
    array set p $::size($tag)
    set w $p(w); set l $p(l)
    set cy [expr {$ytop - $l / 2.0 - 0.2}]
    device $tag sky130_fd_pr__cap_mim_m3_1 $cx $cy [list w $w l $l]
    pin $top [expr {$cx - $w / 2.0 + 0.7}] $cy 1.0 metal4
    if {$bottom ne "vss"} {
        set x [expr {$cx + $w / 2.0 + 1.4}]
        rect metal4 [expr {$x - 0.16}] [expr {$cy + $l / 2.0 - 1.0}] [expr {$x + 0.16}] [expr {$ytop + 2.0}]
        pin $bottom [expr {$x + 0.16}] [expr {$ytop + 1.5}] 1.0 metal4
    }
    return [expr {$cy - $l / 2.0 - 0.2}]
}


# CURRENT JOINS
# A join that carries a branch current is recorded with the op bench's device that sets the current
# and the share of it that the join carries. scripts/check_density.py counts the join's cuts, or
# measures its strap's width along the box's longer side, in the GDS.
set joins {}
proc currentjoin {name device share layer x1 y1 x2 y2} {
    lappend ::joins [list $name $device $share $layer [q [expr {min($x1, $x2)}]] [q [expr {min($y1, $y2)}]] \
        [q [expr {max($x1, $x2)}]] [q [expr {max($y1, $y2)}]]]
}
proc writejoins {cell} {
    set file [open $cell.joins w]
    foreach entry $::joins { puts $file $entry }
    close $file
}

# CUT ARRAYS
# A via area that gives exactly nx by ny cuts in the GDS, centred on x, y, with the metal around it
# that the kit's enclosure rules ask for. Returns the via area as x1 y1 x2 y2.
array set cutborder {mcon 0.0 via1 0.055 via2 0.04 via3 0.06 via4 0.19}
array set cutwidth {mcon 0.17 via1 0.15 via2 0.2 via3 0.2 via4 0.8}
array set cutspace {mcon 0.19 via1 0.17 via2 0.2 via3 0.2 via4 0.8}
proc cutspan {type n} {
    return [expr {2 * $::cutborder($type) + $n * $::cutwidth($type) + ($n - 1) * $::cutspace($type)}]
}
proc cutarray {type x y nx ny} {
    set hx [expr {[cutspan $type $nx] / 2.0}]
    set hy [expr {[cutspan $type $ny] / 2.0}]
    set x1 [expr {$x - $hx}]; set x2 [expr {$x + $hx}]
    set y1 [expr {$y - $hy}]; set y2 [expr {$y + $hy}]
    switch $type {
        via1 {
            rect metal1 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2
            rect metal2 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2
        }
        via2 {
            rect metal2 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
            rect metal3 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
        }
        via3 {
            rect metal3 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
            rect metal4 [expr {$x1 - 0.01}] [expr {$y1 - 0.01}] [expr {$x2 + 0.01}] [expr {$y2 + 0.01}]
        }
        via4 {
            rect metal5 [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
        }
    }
    rect $type $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# Cuts for a current in uA against the kit's limit per cut at 90 C, with a quarter of margin.
array set cutlimit {mcon 360 via1 290 via2 480 via3 480 via4 2490}
proc cutsfor {type current} {
    return [expr {max(1, int(ceil($current * 1.25 / $::cutlimit($type))))}]
}

# CHECK AND WRITE
# Prints the DRC count that the make rule looks for, then writes the cell, its joins and its GDS.
proc finish {cell} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "DRC errors: [drc list count total]"
    writejoins $cell
    save $cell
    writeall force
    gds write $cell.gds
}
