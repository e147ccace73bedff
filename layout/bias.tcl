# DEVICE SIZES
# Generator widths are per finger. Each row is one device, or several that share a gate or a source;
# pattern letters name the units and only select straps.
set size(XMH)   {w 5   l 0.15 nf 80}
set size(XMI3)  {w 4   l 0.15 nf 2}
set size(XMI4)  {w 2   l 0.15 nf 2}
set size(XMP1)  {w 4   l 0.75 nf 36}
set size(XMP2)  {w 2.5 l 0.5  nf 36}
set size(XMN1)  {w 2   l 0.5  nf 32}
set size(XMN2)  {w 2   l 0.5  nf 32}
set size(XMD)   {w 2   l 0.5  nf 4}
set size(XMT2)  {w 2   l 0.5  nf 1}
set size(XMS1)  {w 4   l 0.15 nf 1}
set size(XMS2)  {w 2   l 0.35 nf 4}
set size(XMBN)  {w 2.5 l 0.15 nf 4}
set size(XMBPN) {w 2.5 l 0.15 nf 2}
set size(XMBQN) {w 2.5 l 0.15 nf 2}
set size(NDUM)  {w 2.5 l 0.15 nf 2}
set size(XMBP)  {w 2.5 l 0.15 nf 2}
set size(XMBQ)  {w 2.5 l 0.15 nf 2}
set size(CLN)   {w 2   l 0.15 nf 1}
set size(CLP)   {w 2   l 0.15 nf 1}
set size(PDP)   {w 2   l 0.15 nf 1}
set size(XMT3)  {w 1   l 0.15 nf 1}
set size(XMT4)  {w 1   l 0.15 nf 1}
set size(NORP)  {w 4   l 0.15 nf 1}
set size(NORN)  {w 1   l 0.15 nf 1}
set size(NANDP) {w 2   l 0.15 nf 1}
set size(NANDN) {w 2   l 0.15 nf 1}
set size(XRP)   {w 0.35 l 24}
set size(XRN)   {w 0.35 l 3.97}
set size(XRQ)   {w 0.35 l 3.97}
set size(XRBA)  {w 0.69 l 0.51}
set size(XRBB)  {w 0.69 l 0.51}
set size(XCPA)  {w 22.6 l 22.6}
set size(XCPB)  {w 22.6 l 22.6}
set size(XCQ)   {w 22   l 22}
set size(XCT)   {w 12   l 12}

# Order of the vertical trunks, left to right. The first four leave on the bottom edge, nb, pb and
# pbb on the right edge; supplies are wider.
set trunks {vdd iref pd fast fast_n pd_n pd_d hold hold_n bypass bypass_n stack1 stack2 ndio sbm pbm pbbm nb pb pbb vcore vss}
set ports {iref pd fast fast_n nb pb pbb vcore vdd vss}

source draw.tcl

proc rowspan {tag pattern} {
    array set p $::size($tag)
    return [expr {[string length $pattern] * 2 * ($p(nf) * [pitch $tag] / 2.0 + $::guard)}]
}

# Draws a row right-aligned on x = 0 below the last one.
proc stack {tag generator pattern straps gatemode gatenets} {
    set h [rowhalf $tag]
    set ::y [expr {$::y - $h}]
    row $tag $generator [expr {-[rowspan $tag $pattern] / 2.0}] $::y $pattern $straps $gatemode $gatenets
    set centre $::y
    set ::y [expr {$::y - $h - $::gap}]
    return $centre
}

# DRAWING
# A saved bias.mag would be loaded and its instances moved again, so every run starts without it.
file mkdir ../build/layout
cd ../build/layout
file delete bias.mag bias.gds
load bias
box values 0 0 0 0

set gap 1.5
set top 0.0
set rail 1.6
set y [expr {$top - $rail - 1.5}]

# HEADER
# Source and drain leave on 1.2 um straps with a cut on each of the 41 and 40 columns; the source
# strap rises to the vdd rail through a metal3 plate, and the drain strap runs on to the vcore pin.
set hdr [stack XMH sky130_fd_pr__pfet_01v8_hvt M {
    {vdd 1.2 M S 1.2} {vdd 1.2 M ring 1.2} {vcore -1.2 M D 1.2}
} common pd_d]
set hdrleft [expr {-[rowspan XMH M]}]
set keep {}
foreach entry $pins {
    if {[lindex $entry 0] ni {vdd vcore}} { lappend keep $entry }
}
set pins $keep
rect metal3 [expr {$hdrleft + 0.3}] [expr {$hdr + 0.6}] -0.3 [expr {$top - $rail + 0.01}]
foreach k {0 1 2 3 4 5} {
    set x [expr {$hdrleft + 2.0 + $k * 6.5}]
    rect via2 $x [expr {$hdr + 0.75}] [expr {$x + 2.0}] [expr {$hdr + 1.65}]
}
set vcorestrap [expr {$hdr - 1.2}]

# HEADER DRIVER
# The NMOS row comes first, so that the driver's n-well keeps its spacing to the header's.
stack XMI4 sky130_fd_pr__nfet_01v8 M {{vss 0.5 M S} {vss 0.5 M ring} {pd_d -0.5 M D}} common pd_n
stack XMI3 sky130_fd_pr__pfet_01v8 M {{vdd 0.5 M S} {vdd 0.5 M ring} {pd_d -0.5 M D}} common pd_n

# MASTERS
# PMOS and NMOS rows alternate, so that wells on different nets keep their spacing.
set yn1 [stack XMN1 sky130_fd_pr__nfet_01v8 M {{vss 0.5 M S} {vss 0.5 M ring} {pbm -0.5 M D}} common nb]
set yp1 [stack XMP1 sky130_fd_pr__pfet_01v8_lvt M {{sbm 0.8 M S} {pbm -0.8 M D} {vcore 0 M ring}} common pbm]
set yn2 [stack XMN2 sky130_fd_pr__nfet_01v8 M {{vss 0.5 M S} {vss 0.5 M ring} {pbbm -0.5 M D}} common nb]
set yp2 [stack XMP2 sky130_fd_pr__pfet_01v8_lvt M {{vcore 0.6 M S} {vcore 0.6 M ring} {pbbm -0.6 M D}} common pbbm]

# REFERENCE DIODE AND SWITCH
stack XMD sky130_fd_pr__nfet_01v8 M {{vss 0.5 M S} {vss 0.5 M ring} {ndio -0.5 M D}} common ndio
stack XMS1 sky130_fd_pr__nfet_01v8_lvt M {{ndio 0.5 M S} {vss 0 M ring} {iref -0.5 M D}} common pd_n
stack XMS2 sky130_fd_pr__pfet_01v8_lvt M {{ndio 0.5 M S} {vdd 0 M ring} {iref -0.5 M D}} common pd

# BYPASSES
stack XMBN sky130_fd_pr__nfet_01v8_lvt M {{nb 0.5 M S} {vss 0 M ring} {ndio -0.5 M D}} common bypass
stack NDUM sky130_fd_pr__nfet_01v8_lvt BE {
    {nb 0.5 B S} {nb 0.5 B D} {vss 0 BE ring} {ndio -0.5 E S} {ndio -0.5 E D}
} common bypass_n
stack XMBPN sky130_fd_pr__nfet_01v8_lvt M {{pb 0.5 M S} {vss 0 M ring} {pbm -0.5 M D}} common bypass
stack XMBP sky130_fd_pr__pfet_01v8 M {{pb 0.5 M S} {pbm -0.5 M D} {pbm -0.5 M ring}} common bypass_n
stack XMBQN sky130_fd_pr__nfet_01v8_lvt M {{pbb 0.5 M S} {vss 0 M ring} {pbbm -0.5 M D}} common bypass
stack XMBQ sky130_fd_pr__pfet_01v8 M {{pbb 0.5 M S} {pbbm -0.5 M D} {pbbm -0.5 M ring}} common bypass_n

# POWER-DOWN CLAMPS AND LOGIC
stack CLN sky130_fd_pr__nfet_01v8 ABC {
    {vss 0.6 ABC S} {vss 0.6 ABC ring} {ndio 0.15 A D} {nb -0.3 B D} {pd_n -0.75 C D}
} common pd
stack CLP sky130_fd_pr__pfet_01v8 AB {{vcore 0.6 AB S} {vcore 0.6 AB ring} {pb 0 A D} {pbb -0.6 B D}} common pd_n
stack XMT2 sky130_fd_pr__nfet_01v8 M {{vss 0.5 M S} {vss 0.5 M ring} {hold -0.5 M D}} common nb
stack PDP sky130_fd_pr__pfet_01v8 MR {{vdd 0.6 MR S} {vdd 0.6 MR ring} {pd_n 0 M D} {hold -0.6 R D}} split {pd pd_n}
stack XMT4 sky130_fd_pr__nfet_01v8 M {{vss 0.25 M S} {vss 0.25 M ring} {hold_n -0.25 M D}} common hold
stack XMT3 sky130_fd_pr__pfet_01v8 M {{vdd 0.25 M S} {vdd 0.25 M ring} {hold_n -0.25 M D}} common hold
stack NORN sky130_fd_pr__nfet_01v8 MR {{vss 0.25 MR S} {vss 0.25 MR ring} {bypass_n -0.25 MR D}} split {fast hold}
stack NORP sky130_fd_pr__pfet_01v8 MR {
    {vdd 1.0 M S} {vdd 1.0 MR ring} {stack1 0.3 M D} {stack1 0.3 R S} {bypass_n -0.4 R D}
} split {fast hold}
stack NANDN sky130_fd_pr__nfet_01v8 MR {
    {vss 0.6 R S} {vss 0.6 MR ring} {stack2 0 M S} {stack2 0 R D} {bypass -0.6 M D}
} split {fast_n hold_n}
stack NANDP sky130_fd_pr__pfet_01v8 MR {{vdd 0.5 MR S} {vdd 0.5 MR ring} {bypass -0.5 MR D}} split {fast_n hold_n}

# RESISTORS
# One band: pb's long strip on the left, the short ones beside it at heights that keep every pin
# stub clear of the strips to its right.
set h [arrayhalf XRP]
set y [expr {$y - $h}]
foreach {tag generator x dy upper lower tie} {
    XRBA sky130_fd_pr__res_high_po_0p69 -1.5 6 vcore sbm -0.8
    XRBB sky130_fd_pr__res_high_po_0p69 -1.5 -6 vcore sbm -0.8
    XRN sky130_fd_pr__res_high_po_0p35 -4.5 6 ndio nb 0
    XRQ sky130_fd_pr__res_high_po_0p35 -4.5 -6 pbbm pbb 0
    XRP sky130_fd_pr__res_high_po_0p35 -7.5 0 pbm pb 0
} {
    resistor $tag $generator $x [expr {$y + $dy}] $upper $lower $tie
    set resy($tag) [expr {$y + $dy}]
}
set bottom [expr {$y - $h - 1.5}]

# TRUNKS
set x 2.0
foreach net $trunks {
    set w [expr {$net in {vdd vss} ? 1.2 : ($net eq "vcore" ? 2.0 : 0.5)}]
    set trunkx($net) [expr {$x + $w / 2.0}]
    set trunkw($net) $w
    set x [expr {$x + $w + 0.5}]
}
set trunksright $x

# CAPACITOR COLUMN
# Bottom plates on vcore leave on metal4 over each capacitor, as draw.tcl's own plates do; those of the
# The hold capacitor joins a metal3 sheet on the vss trunk.
set capleft [expr {$trunksright + 2.0}]
set capmid [expr {$capleft + 12.0}]
set ytop [expr {$yp1 - 7.0}]
foreach {tag net plate} {XCPA pb vcore XCPB pb vcore XCQ pbb vcore XCT hold sheet} {
    if {$plate eq "sheet" && ![info exists sheet]} { set sheet [expr {$ytop + 1.0}] }
    set ybottom [capacitor $tag $net vss $capmid $ytop]
    if {$plate ne "sheet"} {
        set x [expr {$capmid + [dict get $size($tag) w] / 2.0 + 1.4}]
        rect metal4 [expr {$x - 0.16}] [expr {$ytop - 1.2}] [expr {$x + 0.16}] [expr {$ytop + 2.0}]
        pin $plate [expr {$x + 0.16}] [expr {$ytop + 1.5}] 1.0 metal4
    }
    set ytop [expr {$ybottom - 3.0}]
}
set right [expr {$capmid + 11.3 + 3.0}]
set bottom [expr {min($bottom, $ybottom - 1.0)}]

# PINS AND TRUNKS
# nb, pb and pbb cross to the right edge on metal4 below the header, vcore on the header's drain strap.
set edgey(vcore) $vcorestrap
set edgey(nb) [expr {$yp1 + 1.0}]
set edgey(pb) [expr {$yp1 - 1.5}]
set edgey(pbb) [expr {$yp1 - 4.0}]
foreach net {nb pb pbb} { lappend spans($net) $edgey($net) }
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
    if {$net in {iref pd fast fast_n}} { set y1 $bottom }
    if {$net eq "vss"} { set y1 [expr {$bottom + 0.5}] }
    if {$net eq "vdd"} { set y2 [expr {$top - 0.5}] }
    if {$net eq "vcore"} { set y2 [expr {max($y2, $vcorestrap + 1.2)}] }
    set h [expr {$trunkw($net) / 2.0}]
    rect metal3 [expr {$trunkx($net) - $h}] $y1 [expr {$trunkx($net) + $h}] $y2
}

# SUPPLY RAILS
rect metal3 $hdrleft [expr {$top - $rail}] $right $top
set railleft [expr {$trunkx(fast_n) + $trunkw(fast_n) / 2.0 + 0.5}]
rect metal3 $railleft $bottom $right [expr {$bottom + $rail}]
rect metal3 [expr {$trunkx(vss) - 0.6}] [expr {$bottom + 0.5}] [expr {$capleft + 25.0}] $sheet

# VCORE PIN
# The header's drain strap runs on to the right edge, with cut arrays on the vcore trunk and on the pin.
set yv $vcorestrap
rect metal2 -1.0 [expr {$yv - 0.6}] $right [expr {$yv + 0.6}]
rect via2 [expr {$trunkx(vcore) - 0.85}] [expr {$yv - 0.45}] [expr {$trunkx(vcore) + 0.85}] [expr {$yv + 0.45}]
rect metal3 [expr {$right - 2.5}] [expr {$yv - 1.0}] $right [expr {$yv + 1.0}]
rect via2 [expr {$right - 2.35}] [expr {$yv - 0.45}] [expr {$right - 0.15}] [expr {$yv + 0.45}]

# LINE PINS
foreach net {nb pb pbb} {
    set yl $edgey($net)
    rect metal4 [expr {$trunkx($net) - 0.3}] [expr {$yl - 0.3}] [expr {$right - 0.2}] [expr {$yl + 0.3}]
    via via3 $trunkx($net) $yl
    rect metal3 [expr {$right - 1.0}] [expr {$yl - 0.5}] $right [expr {$yl + 0.5}]
    via via3 [expr {$right - 0.5}] $yl
}

# CURRENT JOINS
# The header carries the whole front end's current; the masters carry their own.
set hx1 [expr {$hdrleft + 0.3}]
currentjoin header_source_cuts xbias.xmh 1.0 via1 $hx1 [expr {$hdr + 0.6}] -0.3 [expr {$hdr + 1.8}]
currentjoin header_source_strap xbias.xmh 0.5 metal2 [expr {$hx1 + 17.0}] [expr {$hdr + 0.5}] [expr {$hx1 + 19.0}] [expr {$hdr + 1.9}]
currentjoin header_rail_cuts xbias.xmh 1.0 via2 $hx1 [expr {$hdr + 0.6}] -0.3 [expr {$hdr + 1.8}]
currentjoin header_drain_cuts xbias.xmh 1.0 via1 $hx1 [expr {$hdr - 1.8}] -0.3 [expr {$hdr - 0.6}]
currentjoin vcore_strap xbias.xmh 1.0 metal2 0.0 [expr {$yv - 0.7}] 1.5 [expr {$yv + 0.7}]
currentjoin vcore_pin_cuts xbias.xmh 1.0 via2 [expr {$right - 2.5}] [expr {$yv - 1.0}] $right [expr {$yv + 1.0}]
currentjoin vcore_pin xbias.xmh 1.0 metal3 [expr {$right - 2.5}] [expr {$yv - 1.0}] $right [expr {$yv + 1.0}]
foreach {name device row yc dys dyd} [list pb_master xbias.xmp1 XMP1 $yp1 0.8 -0.8 pbb_master xbias.xmp2 XMP2 $yp2 0.6 -0.6 \
                                           pb_sink xbias.xmp1 XMN1 $yn1 0.5 -0.5 pbb_sink xbias.xmp2 XMN2 $yn2 0.5 -0.5] {
    set xl [expr {-[rowspan $row M]}]
    foreach side {source drain} dy [list $dys $dyd] {
        currentjoin ${name}_${side}_cuts $device 1.0 via1 $xl [expr {$yc + $dy - 0.2}] 0.0 [expr {$yc + $dy + 0.2}]
    }
}
foreach {name device net yc} [list pb_master_source xbias.xmp1 sbm [expr {$yp1 + 0.8}] pb_master_drain xbias.xmp1 pbm [expr {$yp1 - 0.8}] \
                                   pbb_master_source xbias.xmp2 vcore [expr {$yp2 + 0.6}] pbb_master_drain xbias.xmp2 pbbm [expr {$yp2 - 0.6}] \
                                   pb_sink_drain xbias.xmp1 pbm [expr {$yn1 - 0.5}] pbb_sink_drain xbias.xmp2 pbbm [expr {$yn2 - 0.5}]] {
    set xt $trunkx($net)
    currentjoin ${name}_trunk_cut $device 1.0 via2 [expr {$xt - 0.3}] [expr {$yc - 0.3}] [expr {$xt + 0.3}] [expr {$yc + 0.3}]
}
foreach tag {XRBA XRBB} {
    set yc $resy($tag)
    set dy [expr {[dict get $size($tag) l] / 2.0 + 1.0}]
    set name [string tolower $tag]
    foreach end {top bottom} s {1 -1} {
        set ye [expr {$yc + $s * $dy}]
        currentjoin ${name}_${end}_cut xbias.xmp1 0.5 via1 -1.8 [expr {$ye - 0.3}] -1.2 [expr {$ye + 0.3}]
    }
    set ye [expr {$yc + $dy}]
    currentjoin ${name}_trunk_cut xbias.xmp1 0.5 via2 [expr {$trunkx(vcore) - 0.3}] [expr {$ye - 0.3}] [expr {$trunkx(vcore) + 0.3}] [expr {$ye + 0.3}]
    set ye [expr {$yc - $dy}]
    currentjoin ${name}_sbm_cut xbias.xmp1 0.5 via2 [expr {$trunkx(sbm) - 0.3}] [expr {$ye - 0.3}] [expr {$trunkx(sbm) + 0.3}] [expr {$ye + 0.3}]
}
set yc [expr {$yp1 - 0.8}]
currentjoin pb_master_drain_stub xbias.xmp1 1.0 metal2 0.5 [expr {$yc - 0.3}] 2.5 [expr {$yc + 0.3}]
set yc [expr {$yp2 + 0.6}]
currentjoin pbb_master_source_stub xbias.xmp2 1.0 metal2 0.5 [expr {$yc - 0.3}] 2.5 [expr {$yc + 0.3}]
currentjoin vcore_trunk xbias.xmp2 1.0 metal3 [expr {$trunkx(vcore) - 1.2}] [expr {$yc - 1.5}] [expr {$trunkx(vcore) + 1.2}] [expr {$yc + 1.5}]

# PORTS
# Labels in the schematic's port order: the bottom-edge inputs, the lines and vcore on the right
# edge, then the supplies.
foreach net {iref pd fast fast_n} {
    set h [expr {$trunkw($net) / 2.0}]
    set box($net) [list [expr {$trunkx($net) - $h}] $bottom [expr {$trunkx($net) + $h}] [expr {$bottom + 1.0}]]
}
foreach net {nb pb pbb} {
    set box($net) [list [expr {$right - 1.0}] [expr {$edgey($net) - 0.5}] $right [expr {$edgey($net) + 0.5}]]
}
set box(vcore) [list [expr {$right - 1.0}] [expr {$yv - 1.0}] $right [expr {$yv + 1.0}]]
set box(vdd) [list [expr {$right - 3.0}] [expr {$top - $rail}] $right $top]
set box(vss) [list [expr {$right - 3.0}] $bottom $right [expr {$bottom + $rail}]]
foreach net $ports {
    lassign $box($net) x1 y1 x2 y2
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $net c metal3
    port make
}

finish bias
quit -noprompt
