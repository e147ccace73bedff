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
set size(CLPS) {w 10   l 10}
set size(CIN)  {w 7    l 7}
set pattern DMMMMRMMRMMRMMMMD

# Order of the vertical trunks, left to right; supplies are wider.
set trunks {x y in xr yraw inr g1 g1r sb sbr pb pbb c2 c2r yr dnw vcore vss}
set ports {in y yr pb pbb vcore vss}

source draw.tcl

# DRAWING
# A saved core.mag would be loaded and its instances moved again, so every run starts without it.
# The generated device cells are named from their parameters, and other blocks share the folder.
file mkdir ../build/layout
cd ../build/layout
file delete core.mag core.gds
load core
box values 0 0 0 0

# Blocks are stacked downwards from y = 0 and right-aligned on x = 0; the trunks and the
# capacitors lie to the right.
set right 0.0
set gap 2.0
set y 0.0

# Bleed row
set h [rowhalf M6]
set y [expr {$y - $h}]
row M6 sky130_fd_pr__pfet_01v8_lvt [expr {$right - [rowwidth M6] / 2.0}] $y $pattern {
    {x -1.4 M D} {xr -0.7 R D} {sb 0 M S} {sbr 0.7 R S} {vcore 1.4 D ring}
} common pb
set y [expr {$y - $h - $gap}]

# Gain row and feedback resistors
set h [rowhalf M5]
set y [expr {$y - $h}]
resarray RF sky130_fd_pr__res_high_po_0p69 [expr {$right - [arraywidth RF] / 2.0}] $y {y x yraw xr} 1.5
set m5right [expr {$right - [arraywidth RF] - $gap}]
row M5 sky130_fd_pr__pfet_01v8_lvt [expr {$m5right - [rowwidth M5] / 2.0}] $y $pattern {
    {vcore -1.6 MRD S 0.6} {vcore -1.6 D ring 0.6} {y -0.6 M D 0.6} {yraw 0.6 R D}
} split {x xr}
set y [expr {$y - $h - $gap}]

# Load resistors
set h [arrayhalf RY]
set y [expr {$y - $h}]
resarray RY sky130_fd_pr__res_high_po_2p85 [expr {$right - [arraywidth RY] / 2.0}] $y {y vss yraw vss} 0
set y [expr {$y - $h - $gap}]

# Common-gate devices in one deep n-well, each in its own p-well
set margin 2.0
set h [expr {[dict get $size(M1) w] / 2.0 + $ringn}]
set top [expr {$y - 0.4}]
set y1 [expr {$top - $margin - $h}]
set y2 [expr {$y1 - 2 * $h - 4.0}]
set half1 [expr {[dict get $size(M1) nf] * [pitch M1] / 2.0 + $guard}]
set dnwright [expr {$right - 0.4}]
set xc [expr {$dnwright - $margin - $half1}]
row M1 sky130_fd_pr__nfet_01v8_lvt $xc $y1 M {{in -1.2 M S} {in -1.2 M ring} {x 1.2 M D}} common g1
row M1R sky130_fd_pr__nfet_01v8_lvt $xc $y2 M {{inr -1.2 M S} {inr -1.2 M ring} {xr 1.2 M D}} common g1r
set bottom [expr {$y2 - $h - $margin}]
box values [q [expr {$xc - $half1 - $margin}]]um [q $bottom]um [q $dnwright]um [q $top]um
sky130::deep_nwell_draw
set middle [expr {($y1 + $y2) / 2.0}]
rect nwell [expr {$xc - $half1 - $margin}] [expr {$middle - 0.6}] $dnwright [expr {$middle + 0.6}]
set tap [expr {$dnwright + 0.03}]
rect mcon [expr {$tap - 0.085}] [expr {$middle - 0.5}] [expr {$tap + 0.085}] [expr {$middle + 0.5}]
rect metal1 [expr {$tap - 0.115}] [expr {$middle - 0.6}] [expr {$tap + 0.115}] [expr {$middle + 0.6}]
via via1 $tap $middle
pin dnw [expr {$tap - 0.2}] $middle
set y [expr {$bottom - 0.4 - $gap}]

# Booster row
set h [rowhalf M2]
set y [expr {$y - $h}]
row M2 sky130_fd_pr__nfet_01v8_lvt [expr {$right - [rowwidth M2] / 2.0}] $y $pattern {
    {vss -1.2 MRD S} {vss -1.2 D ring} {g1 0 M D} {g1r 1.2 R D}
} split {in inr}
set y [expr {$y - $h - $gap}]

# Booster loads and bleed degeneration
foreach {tag nets} {R2 {g1 c2 g1r c2r} RB {vcore sb vcore sbr}} {
    set h [arrayhalf $tag]
    set y [expr {$y - $h}]
    resarray $tag sky130_fd_pr__res_high_po_0p69 [expr {$right - [arraywidth $tag] / 2.0}] $y $nets 0
    set y [expr {$y - $h - $gap}]
}

# Booster supply rows
foreach tag {M3A M3B} {
    set size($tag) $size(M3)
    set h [rowhalf $tag]
    set y [expr {$y - $h}]
    row $tag sky130_fd_pr__pfet_01v8_lvt [expr {$right - [rowwidth $tag] / 2.0}] $y $pattern {
        {vcore -0.6 MRD S} {vcore -0.6 D ring} {g1 0 M D} {g1r 0.6 R D}
    } common pbb
    set y [expr {$y - $h - $gap}]
}

# Input sinks, replica low-pass and deep n-well feed
set h [arrayhalf R1]
set y [expr {$y - $h}]
set x [expr {$right - [arraywidth RLP] / 2.0}]
resistor RLP sky130_fd_pr__res_high_po_0p69 $x $y yraw yr -2.0
set x [expr {$x - [arraywidth RLP] / 2.0 - $gap - [arraywidth RW] / 2.0}]
resistor RW sky130_fd_pr__res_high_po_0p35 $x $y vcore dnw 2.0
set x [expr {$x - [arraywidth RW] / 2.0 - $gap - [arraywidth R1] / 2.0}]
resarray R1 sky130_fd_pr__res_high_po_2p85 $x $y {in vss inr vss} 0

# TRUNKS
set x [expr {$right + 2.0}]
foreach net $trunks {
    set width [expr {$net in {vcore vss} ? 1.2 : 0.5}]
    set trunkx($net) [expr {$x + $width / 2.0}]
    set trunkw($net) $width
    set x [expr {$x + $width + 0.5}]
}

# CAPACITOR COLUMN
# The replica's low-pass capacitor returns to vcore and sits above the vss sheet.
set capleft [expr {$x + 2.0}]
set ytop -2.5
set ybottom [capacitor CLP yr vcore [expr {$capleft + [dict get $size(CLP) w] / 2.0 + 0.2}] $ytop]
set ytop [expr {$ybottom - 3.0}]
set sheet $ytop
foreach {tag net} {C2 c2 CW dnw C2R c2r CLPS yr CIN inr} {
    set ybottom [capacitor $tag $net vss [expr {$capleft + [dict get $size($tag) w] / 2.0 + 0.2}] $ytop]
    set ytop [expr {$ybottom - 3.0}]
}
rect metal3 $trunkx(vss) $ybottom [expr {$capleft + 32.0}] $sheet

# PINS AND TRUNKS
foreach entry $pins {
    lassign $entry net x y width layer
    set xt $trunkx($net)
    lappend spans($net) $y
    if {$layer eq "metal2"} {
        rect metal2 $x [expr {$y - $width / 2.0}] [expr {$xt + 0.25}] [expr {$y + $width / 2.0}]
        via via2 $xt $y
    } else {
        rect metal4 [expr {$xt - 0.25}] [expr {$y - $width / 2.0}] $x [expr {$y + $width / 2.0}]
        via via3 $xt $y
    }
}
foreach net $trunks {
    set y1 [expr {[tcl::mathfunc::min {*}$spans($net)] - 0.4}]
    set y2 [expr {[tcl::mathfunc::max {*}$spans($net)] + 0.4}]
    if {$net in $ports} { set y2 [expr {max($y2, 0.0)}] }   ;# port labels sit on the top edge
    set h [expr {$trunkw($net) / 2.0}]
    rect metal3 [expr {$trunkx($net) - $h}] $y1 [expr {$trunkx($net) + $h}] $y2
    set topy($net) $y2
}

# PORTS
foreach net $ports {
    set h [expr {$trunkw($net) / 2.0}]
    box values [q [expr {$trunkx($net) - $h}]]um [q [expr {$topy($net) - 1.0}]]um [q [expr {$trunkx($net) + $h}]]um [q $topy($net)]um
    label $net c metal3
    port make
}

# CHECK AND WRITE
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC errors: [drc list count total]"
save core
writeall force
gds write core.gds
quit -noprompt
