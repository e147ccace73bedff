# DEVICE SIZES
# Generator widths are per finger or strip. Transistor rows interleave main (M) and replica
# (R) units about the centre, with a dummy (D) at each end; M3 is split over two such rows.
# Resistor arrays follow their own pattern: replica strips in series, main strips in parallel.
set size(M1)   {w 5    l 0.15 nf 16}
set size(M1R)  {w 5    l 0.15 nf 4}
set size(M2)   {w 5    l 0.15 nf 1}
set size(M3)   {w 2.5  l 0.5  nf 3}
set size(M5)   {w 10   l 0.35 nf 1}
set size(M6)   {w 4    l 0.75 nf 3}
set size(R1)   {w 2.85 l 31.6 pattern DRRMRRD}
set size(R2)   {w 0.69 l 0.9  pattern DRRMRRD}
set size(RY)   {w 2.85 l 11.2 pattern DRRMRRD}
set size(RF)   {w 0.69 l 4.09 pattern DRRMRRD}
set size(RB)   {w 0.69 l 0.51 pattern DRMMRD}   ;# the shortest strip that passes P+ poly.1a
set size(RLP)  {w 0.69 l 9.39}
set size(RW)   {w 0.35 l 20}
set size(CLP)  {w 30   l 30}                    ;# the generator's largest
set size(C2)   {w 30   l 30}
set size(CW)   {w 16   l 16}
set size(C2R)  {w 15   l 15}
set size(CLPS) {w 11   l 11}
set size(CIN)  {w 7    l 7}
set pattern DMMMMRMMRMMRMMMMD

# TRUNKS
# Vertical metal3 trunks run over the centre line of every row: the replica's in the middle, where
# its units and strips lie, fenced by two vss shields, and the main's on either side. Name, x and
# width; the shields belong to vss.
set trunks {
    g1 -8.5 0.4  pbb -7.5 0.4  pb -6.5 0.4  in -5.5 0.4  x -4.5 0.4
    shieldleft -3.5 0.34
    g1r -2.5 0.34  yraw -1.5 0.34  xr -0.5 0.34  sbr 0.5 0.34  c2r 1.5 0.34  inr 2.5 0.34
    shieldright 3.5 0.34
    y 4.5 0.4  sb 5.5 0.4  c2 6.5 0.4  yr 7.5 0.4  dnw 8.5 0.4  vcore 9.9 1.2  vss 11.5 1.2
}
set shields {shieldleft shieldright}
set ports {in y yr pb pbb vcore vss}

# BRANCH CURRENTS
# uA at ff_hot from the op bench; every join that carries one is sized from it.
array set current {
    xrgc.xm1 166.5  xrgc.xm2 419.1  xrgc.xm3 419.1  xtia.xm5 1134.7  xtia.xm6 171.9
    xreplica.xm1 41.6  xreplica.xm2 104.9  xreplica.xm3 104.9  xreplica.xm5 283.5  xreplica.xm6 43.0
    xbias.xmh 2329.9
}

source draw.tcl

# JOIN RATINGS
# A rated pin gets the stub width and via2 cuts of its branch, and its cuts are recorded as a join.
proc rate {net y name device share {width ""}} {
    set ::rating($net,[q $y]) [list $name $device $share $width]
}
proc slim {net y width} {
    set ::rating($net,[q $y]) [list "" "" 0 $width]
}

# Records 2 um of a row's metal2 strap at y, starting 0.6 um right of x.
proc strapjoin {name device share y width x} {
    set h [expr {$width / 2.0 + 0.05}]
    currentjoin $name $device $share metal2 [expr {$x + 0.6}] [expr {$y - $h}] [expr {$x + 2.6}] [expr {$y + $h}]
}

# Column x of finger column k in unit i of a row of count units centred on cx.
proc column {tag cx i k count} {
    array set p $::size($tag)
    set pc [pitch $tag]
    set half [expr {$p(nf) * $pc / 2.0 + $::guard}]
    set x0 [expr {$cx - ($count - 1) * $half}]
    return [expr {$x0 + 2 * $half * $i + ($k - $p(nf) / 2.0) * $pc}]
}
# Records the via1 of one finger column, which carries the given share of the device.
proc columnjoin {name device columns tag cx i k y {count 17}} {
    set x [column $tag $cx $i $k $count]
    set share [format %.4g [expr {1.0 / $columns}]]
    currentjoin $name $device $share via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Moves the gate pins of a row that were added since mark to the trunk of their net, which their
# gate bars cross, so that no stub runs along a bar.
proc retap {mark nets} {
    for {set i $mark} {$i < [llength $::pins]} {incr i} {
        lassign [lindex $::pins $i] net x y width layer
        if {$net ni $nets} continue
        # The via1 that row drew keeps a pad of metal2 with the enclosure that met2.5 asks.
        rect metal2 [expr {$x + 0.04}] [expr {$y - 0.13}] [expr {$x + 0.36}] [expr {$y + 0.13}]
        via via1 $::trunkx($net) $y
        lset ::pins $i [list $net [expr {$::trunkx($net) - 0.2}] $y $width $layer]
    }
}

# Adds cuts to a resistor terminal beside the one via1 that resarray draws.
proc terminal {name device share x y cuts} {
    set box [cutarray via1 $x $y $cuts 1]
    lassign $box x1 y1 x2 y2
    currentjoin $name $device $share via1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# DRAWING
# A saved core.mag would be loaded and its instances moved again, so every run starts without it.
# The generated device cells are named from their parameters, and other blocks share the folder.
file mkdir ../build/layout
cd ../build/layout
file delete core.mag core.gds
load core
box values 0 0 0 0

foreach {net x width} $trunks {
    set trunkx($net) $x
    set trunkw($net) $width
}

# Blocks are stacked downwards from y = 0, centred on x = 0 under the trunks.
set gap 2.0
set y 0.0

# Load resistors, with the replica's low-pass to their left
set h [arrayhalf RY]
set y [expr {$y - $h}]
set head [expr {[dict get $size(RY) l] / 2.0}]
set strip [expr {[dict get $size(RY) w] + 0.48}]
resarray RY sky130_fd_pr__res_high_po_2p85 0 $y {y vss yraw vss} 0
rate y [expr {$y + $head + 0.25}] ry.top.via2 xtia.xm5 1.0 0.7
rate vss [expr {$y - $head - 0.25}] ry.bottom.via2 xtia.xm5 1.0 0.7
slim yraw [expr {$y + $head + 0.8}] 0.26
terminal ry.top xtia.xm5 1.0 0 [expr {$y + $head + 0.25}] 5
terminal ry.bottom xtia.xm5 1.0 0 [expr {$y - $head - 0.25}] 5
currentjoin ry.top.mcon xtia.xm5 1.0 mcon -1.5 [expr {$y + $head}] 1.5 [expr {$y + $head + 2.2}]
currentjoin ry.bottom.mcon xtia.xm5 1.0 mcon -1.5 [expr {$y - $head - 2.2}] 1.5 [expr {$y - $head}]
currentjoin ry.top.strap xtia.xm5 1.0 metal2 1.0 [expr {$y + $head - 0.4}] 3.0 [expr {$y + $head + 0.9}]
currentjoin ry.bottom.strap xtia.xm5 1.0 metal2 1.0 [expr {$y - $head - 0.9}] 3.0 [expr {$y - $head + 0.4}]
# The replica's chain runs at a quarter of the current, which still asks two via1 cuts at each
# join; its strips 2 and 4 meet on metal2 at the top.
terminal ryr.top xreplica.xm5 1.0 [expr {-2 * $strip}] [expr {$y + $head + 0.8}] 2
terminal ryr.bottom xreplica.xm5 1.0 [expr {2 * $strip}] [expr {$y + $head + 1.35}] 2
terminal ryr.link.left xreplica.xm5 1.0 [expr {-$strip}] [expr {$y + $head + 1.9}] 2
terminal ryr.link.right xreplica.xm5 1.0 [expr {$strip}] [expr {$y + $head + 1.9}] 2
set x [expr {-[arraywidth RY] / 2.0 - $gap - [arraywidth RLP] / 2.0}]
# Its top terminal shares the height of the array's replica terminal, so both leave on one stub.
resistor RLP sky130_fd_pr__res_high_po_0p69 $x [expr {$y + $head + 0.8 - [dict get $size(RLP) l] / 2.0 - 1.0}] yraw yr -2.0
set y [expr {$y - $h - $gap}]

# Gain row
set h [rowhalf M5]
set y [expr {$y - $h}]
set mark [llength $pins]
row M5 sky130_fd_pr__pfet_01v8_lvt 0 $y $pattern {
    {y -1.6 M D 0.5} {vcore 0 MRD S 0.7} {vcore 0 D ring 0.7} {yraw 1.6 R D 0.26}
} split {x xr}
retap $mark {x xr}
rate y [expr {$y - 1.6}] m5.y.via2 xtia.xm5 1.0
rate vcore $y m5.vcore.via2 xtia.xm5 1.25
rate yraw [expr {$y + 1.6}] m5r.yraw.via2 xreplica.xm5 1.0
strapjoin m5.y.strap xtia.xm5 1.0 [expr {$y - 1.6}] 0.5 $trunkx(y)
strapjoin m5.vcore.strap xtia.xm5 1.25 $y 0.7 [expr {$trunkx(vcore) - 3.2}]
columnjoin m5.y.via1 xtia.xm5 12 M5 0 1 1 [expr {$y - 1.6}]
columnjoin m5.vcore.via1 xtia.xm5 12 M5 0 1 0 $y
columnjoin m5r.yraw.via1 xreplica.xm5 3 M5 0 5 1 [expr {$y + 1.6}]
columnjoin m5r.vcore.via1 xreplica.xm5 3 M5 0 5 0 $y
set y [expr {$y - $h - $gap}]

# Feedback resistors
set h [arrayhalf RF]
set y [expr {$y - $h}]
resarray RF sky130_fd_pr__res_high_po_0p69 0 $y {y x yraw xr} 1.5
set head [expr {[dict get $size(RF) l] / 2.0}]
slim yraw [expr {$y + $head + 0.8}] 0.26
slim xr [expr {$y + $head + 1.35}] 0.26
set y [expr {$y - $h - $gap}]

# Bleed row
set h [rowhalf M6]
set y [expr {$y - $h}]
set mark [llength $pins]
row M6 sky130_fd_pr__pfet_01v8_lvt 0 $y $pattern {
    {x -1.4 M D} {sb -0.7 M S} {vcore 0 D ring} {sbr 0.7 R S 0.26} {xr 1.4 R D 0.26}
} common pb
retap $mark pb
rate x [expr {$y - 1.4}] m6.x.via2 xtia.xm6 1.0
rate sb [expr {$y - 0.7}] m6.sb.via2 xtia.xm6 1.0
rate sbr [expr {$y + 0.7}] m6r.sbr.via2 xreplica.xm6 1.0
rate xr [expr {$y + 1.4}] m6r.xr.via2 xreplica.xm6 1.0
strapjoin m6.x.strap xtia.xm6 1.0 [expr {$y - 1.4}] 0.3 $trunkx(x)
strapjoin m6.sb.strap xtia.xm6 1.0 [expr {$y - 0.7}] 0.3 $trunkx(sb)
columnjoin m6.x.via1 xtia.xm6 24 M6 0 1 1 [expr {$y - 1.4}]
columnjoin m6.sb.via1 xtia.xm6 24 M6 0 1 0 [expr {$y - 0.7}]
set y [expr {$y - $h - $gap}]

# Bleed degeneration
set h [arrayhalf RB]
set y [expr {$y - $h}]
resarray RB sky130_fd_pr__res_high_po_0p69 0 $y {vcore sb vcore sbr} 0
set head [expr {[dict get $size(RB) l] / 2.0}]
set first [expr {-0.5 * ([dict get $size(RB) w] + 0.48)}]
rate vcore [expr {$y + $head + 0.25}] rb.vcore.via2 xtia.xm6 1.0
rate sb [expr {$y - $head - 0.25}] rb.sb.via2 xtia.xm6 1.0
slim sbr [expr {$y + $head + 1.35}] 0.26
currentjoin rb.vcore xtia.xm6 1.0 via1 [expr {$first - 0.2}] [expr {$y + $head + 0.05}] [expr {$first + 0.2}] [expr {$y + $head + 0.45}]
currentjoin rb.sb xtia.xm6 1.0 via1 [expr {$first - 0.2}] [expr {$y - $head - 0.45}] [expr {$first + 0.2}] [expr {$y - $head - 0.05}]
set y [expr {$y - $h - $gap}]

# Common-gate devices in one deep n-well, each in its own p-well
set margin 2.0
set h [expr {[dict get $size(M1) w] / 2.0 + $ringn}]
set top [expr {$y - 0.4}]
set y1 [expr {$top - $margin - $h}]
set y2 [expr {$y1 - 2 * $h - 4.0}]
set half1 [expr {[dict get $size(M1) nf] * [pitch M1] / 2.0 + $guard}]
set dnwright [expr {$half1 + $margin}]
set xc 0.0
row M1 sky130_fd_pr__nfet_01v8_lvt $xc $y1 M {{in -1.2 M S} {in -1.2 M ring} {x 1.2 M D}} common g1
row M1R sky130_fd_pr__nfet_01v8_lvt $xc $y2 M {{inr -1.2 M S 0.26} {inr -1.2 M ring 0.26} {xr 1.2 M D 0.26}} common g1r
rate in [expr {$y1 - 1.2}] m1.in.via2 xrgc.xm1 1.0
rate x [expr {$y1 + 1.2}] m1.x.via2 xrgc.xm1 1.0
strapjoin m1.in.strap xrgc.xm1 1.0 [expr {$y1 - 1.2}] 0.3 $trunkx(in)
strapjoin m1.x.strap xrgc.xm1 1.0 [expr {$y1 + 1.2}] 0.3 $trunkx(x)
columnjoin m1.in.via1 xrgc.xm1 8 M1 $xc 0 2 [expr {$y1 - 1.2}] 1
columnjoin m1.x.via1 xrgc.xm1 8 M1 $xc 0 1 [expr {$y1 + 1.2}] 1
rate inr [expr {$y2 - 1.2}] m1r.inr.via2 xreplica.xm1 1.0
rate xr [expr {$y2 + 1.2}] m1r.xr.via2 xreplica.xm1 1.0
set bottom [expr {$y2 - $h - $margin}]
box values [q [expr {$xc - $half1 - $margin}]]um [q $bottom]um [q $dnwright]um [q $top]um
sky130::deep_nwell_draw
set middle [expr {($y1 + $y2) / 2.0}]
rect nwell [expr {$xc - $half1 - $margin}] [expr {$middle - 0.6}] $dnwright [expr {$middle + 0.6}]
# M1R's p-well is cut to the generator's own p-well, a quarter of M1's, by filling the rest of its
# half of the deep n-well with n-well.
set wellx [expr {[dict get $size(M1R) nf] * [pitch M1R] / 2.0 + $guard + 0.265}]
set welly [expr {[dict get $size(M1R) w] / 2.0 + $ringn + 0.265}]
set inner [expr {$xc - $half1 - $margin + 1.0}]
set outer [expr {$dnwright - 1.0}]
rect nwell $inner [expr {$bottom + 1.0}] [expr {$xc - $wellx}] [expr {$middle - 0.6}]
rect nwell [expr {$xc + $wellx}] [expr {$bottom + 1.0}] $outer [expr {$middle - 0.6}]
rect nwell [expr {$xc - $wellx}] [expr {$y2 + $welly}] [expr {$xc + $wellx}] [expr {$middle - 0.6}]
rect nwell [expr {$xc - $wellx}] [expr {$bottom + 1.0}] [expr {$xc + $wellx}] [expr {$y2 - $welly}]
set tap [expr {$dnwright + 0.03}]
rect mcon [expr {$tap - 0.085}] [expr {$middle - 0.5}] [expr {$tap + 0.085}] [expr {$middle + 0.5}]
rect metal1 [expr {$tap - 0.115}] [expr {$middle - 0.6}] [expr {$tap + 0.115}] [expr {$middle + 0.6}]
via via1 $tap $middle
pin dnw [expr {$tap - 0.2}] $middle

# The replica's input capacitor sits beside the well, its plate on the vss trunk
set cin [expr {$trunkx(vss) + $trunkw(vss) / 2.0 + 1.5 + 4.43}]
device CIN sky130_fd_pr__cap_mim_m3_1 [expr {$cin - 0.73}] $y2 {w 7 l 7}
rect metal3 [expr {$trunkx(vss) + $trunkw(vss) / 2.0 - 0.1}] [expr {$y2 - 1.5}] [expr {$cin - 4.4}] [expr {$y2 + 1.5}]
pin inr [expr {$cin - 3.5}] $y2 0.4 metal4
set y [expr {$bottom - 0.4 - $gap}]

# Booster row
set h [rowhalf M2]
set y [expr {$y - $h}]
set mark [llength $pins]
row M2 sky130_fd_pr__nfet_01v8_lvt 0 $y $pattern {
    {g1 -1.2 M D} {vss 0 MRD S} {vss 0 D ring} {g1r 1.2 R D 0.26}
} split {in inr}
retap $mark {in inr}
rate g1 [expr {$y - 1.2}] m2.g1.via2 xrgc.xm2 1.0
rate vss $y m2.vss.via2 xrgc.xm2 1.25
rate g1r [expr {$y + 1.2}] m2r.g1r.via2 xreplica.xm2 1.0
strapjoin m2.g1.strap xrgc.xm2 1.0 [expr {$y - 1.2}] 0.3 $trunkx(g1)
strapjoin m2.vss.strap xrgc.xm2 1.25 $y 0.3 [expr {$trunkx(vss) - 3.2}]
columnjoin m2.g1.via1 xrgc.xm2 12 M2 0 1 1 [expr {$y - 1.2}]
columnjoin m2.vss.via1 xrgc.xm2 12 M2 0 1 0 $y
set y [expr {$y - $h - $gap}]

# Booster loads
set h [arrayhalf R2]
set y [expr {$y - $h}]
resarray R2 sky130_fd_pr__res_high_po_0p69 0 $y {g1 c2 g1r c2r} 0
set head [expr {[dict get $size(R2) l] / 2.0}]
slim g1r [expr {$y + $head + 0.8}] 0.26
slim c2r [expr {$y + $head + 1.35}] 0.26
set y [expr {$y - $h - $gap}]

# Booster supply rows
foreach tag {M3A M3B} {
    set size($tag) $size(M3)
    set h [rowhalf $tag]
    set y [expr {$y - $h}]
    set mark [llength $pins]
    row $tag sky130_fd_pr__pfet_01v8_lvt 0 $y $pattern {
        {g1 -0.6 M D} {vcore 0 MRD S} {vcore 0 D ring} {g1r 0.6 R D 0.26}
    } common pbb
    retap $mark pbb
    set row [string tolower $tag]
    rate g1 [expr {$y - 0.6}] $row.g1.via2 xrgc.xm3 0.5
    rate vcore $y $row.vcore.via2 xrgc.xm3 0.625
    rate g1r [expr {$y + 0.6}] ${row}r.g1r.via2 xreplica.xm3 0.5
    strapjoin $row.g1.strap xrgc.xm3 0.5 [expr {$y - 0.6}] 0.3 $trunkx(g1)
    strapjoin $row.vcore.strap xrgc.xm3 0.625 $y 0.3 [expr {$trunkx(vcore) - 3.2}]
    set y [expr {$y - $h - $gap}]
}

# Input sinks and deep n-well feed
set h [arrayhalf R1]
set y [expr {$y - $h}]
set head [expr {[dict get $size(R1) l] / 2.0}]
resarray R1 sky130_fd_pr__res_high_po_2p85 0 $y {in vss inr vss} 0
rate in [expr {$y + $head + 0.25}] r1.in.via2 xrgc.xm1 1.0
rate vss [expr {$y - $head - 0.25}] r1.vss.via2 xrgc.xm1 1.0
slim inr [expr {$y + $head + 0.8}] 0.26
currentjoin r1.in xrgc.xm1 1.0 via1 -0.2 [expr {$y + $head + 0.05}] 0.2 [expr {$y + $head + 0.45}]
currentjoin r1.vss xrgc.xm1 1.0 via1 -0.2 [expr {$y - $head - 0.45}] 0.2 [expr {$y - $head - 0.05}]
set x [expr {[arraywidth R1] / 2.0 + $gap + [arraywidth RW] / 2.0}]
resistor RW sky130_fd_pr__res_high_po_0p35 $x $y dnw vcore 2.0
set y [expr {$y - $h}]

# CAPACITOR COLUMN
# The replica's low-pass capacitor returns to vcore and sits above the vss sheet.
set capleft [expr {[rowwidth M6] / 2.0 + 3.0}]
set ytop -2.5
set ybottom [capacitor CLP yr vcore [expr {$capleft + [dict get $size(CLP) w] / 2.0 + 0.2}] $ytop]
set ytop [expr {$ybottom - 3.0}]
set sheet $ytop
foreach {tag net} {C2 c2 CW dnw C2R c2r CLPS yr} {
    # A plate's metal4 stub must pass clear of the replica's input capacitor.
    set cy [expr {$ytop - [dict get $size($tag) l] / 2.0 - 0.2}]
    if {abs($cy - $y2) < 5.0} { set ytop [expr {$ytop - 5.0 - ($cy - $y2)}] }
    set ybottom [capacitor $tag $net vss [expr {$capleft + [dict get $size($tag) w] / 2.0 + 0.2}] $ytop]
    set ytop [expr {$ybottom - 3.0}]
}

# PINS AND STUBS
# A stub runs on metal2 from its pin to the trunk of its net, either way; a capacitor's on metal4.
# A vss stub also ties each shield that it crosses.
foreach entry $pins {
    lassign $entry net x y width layer
    set xt $trunkx($net)
    lappend spans($net) $y
    if {$layer eq "metal4"} {
        if {$xt < $x} { set x1 [expr {$xt - 0.25}]; set x2 $x } else { set x1 $x; set x2 [expr {$xt + 0.25}] }
        rect metal4 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
        via via3 $xt $y
        continue
    }
    set cuts 1
    set join ""
    set key $net,[q $y]
    if {[info exists rating($key)]} {
        lassign $rating($key) name device share stubwidth
        if {$stubwidth ne ""} { set width $stubwidth }
        if {$name ne "" && ![info exists used($key)]} {
            set used($key) 1
            set cuts [cutsfor via2 [expr {$current($device) * $share}]]
            set join [list $name $device $share]
        }
    }
    set columns [expr {$trunkw($net) >= 1.2 ? 3 : ($trunkw($net) >= 0.4 ? 2 : 1)}]
    set nx [expr {min($cuts, $columns)}]
    set ny [expr {int(ceil($cuts / double($nx)))}]
    set reach [expr {[cutspan via2 $nx] / 2.0 + 0.05}]
    # A pin lies 0.2 um left of its via1, so the stub always reaches 0.45 um right of the pin.
    set x1 [expr {min($x, $xt - $reach)}]
    set x2 [expr {max($x + 0.45, $xt + $reach)}]
    rect metal2 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
    lassign [cutarray via2 $xt $y $nx $ny] x1 y1 x2 y2
    if {$join ne ""} {
        currentjoin {*}$join via2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    if {$net eq "vss"} {
        foreach shield $shields {
            set xs $trunkx($shield)
            if {$xs > min($x, $xt) + 0.3 && $xs < max($x, $xt) - 0.3} {
                cutarray via2 $xs $y 1 1
                lappend spans($shield) $y
            }
        }
    }
}

# TRUNKS
# Port trunks reach the top edge, where their labels sit; in is labelled at its own top end to keep
# it short. The shields and vss run down to the bar that joins vss to the capacitor sheet.
set low 0.0
foreach {net x width} $trunks {
    if {![info exists spans($net)]} continue
    set low [expr {min($low, [tcl::mathfunc::min {*}$spans($net)] - 0.4)}]
}
set bar [expr {min($low, $ybottom) - 1.5}]
foreach {net x width} $trunks {
    if {$net in $shields} {
        set y1 $bar
        set y2 0.0
    } else {
        set y1 [expr {[tcl::mathfunc::min {*}$spans($net)] - 0.4}]
        set y2 [expr {[tcl::mathfunc::max {*}$spans($net)] + 0.4}]
        if {$net in $ports && $net ne "in"} { set y2 [expr {max($y2, 0.0)}] }
        if {$net eq "vss"} { set y1 [expr {$bar - 0.5}] }
    }
    set h [expr {$width / 2.0}]
    rect metal3 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    set topy($net) $y2
}
foreach shield $shields {
    rect metal2 [expr {$trunkx($shield) - 0.2}] [expr {$bar - 0.3}] [expr {$trunkx(vss) + 0.2}] [expr {$bar + 0.3}]
    cutarray via2 $trunkx($shield) $bar 1 1
}
cutarray via2 $trunkx(vss) $bar 2 1
rect metal3 [expr {$trunkx(vss) - 0.6}] [expr {$bar - 0.5}] [expr {$capleft + 32.0}] [expr {$bar + 0.5}]
rect metal3 $capleft [expr {$bar - 0.5}] [expr {$capleft + 32.0}] $sheet
currentjoin vcore.trunk xbias.xmh 1.0 metal3 [expr {$trunkx(vcore) - 0.8}] -3.0 [expr {$trunkx(vcore) + 0.8}] 0.0
currentjoin vss.trunk xbias.xmh 1.0 metal3 [expr {$trunkx(vss) - 0.8}] -3.0 [expr {$trunkx(vss) + 0.8}] 0.0

# PORTS
foreach net $ports {
    set h [expr {$trunkw($net) / 2.0}]
    box values [q [expr {$trunkx($net) - $h}]]um [q [expr {$topy($net) - 1.0}]]um [q [expr {$trunkx($net) + $h}]]um [q $topy($net)]um
    label $net c metal3
    port make
}

finish core
quit -noprompt
