# FLOORPLAN
# The signal runs left to right: in on the left edge, the core, the followers above it, out and ref
# on the right edge. The bias block sits over the core's supply end, the decoupling beside the core,
# and the sequencer in the bottom right corner, farthest from in. Leaf origins in um.
set leaf(core)       {48.475 163.2}
set leaf(sequencer)  {296.0 18.0}
set leaf(buffer)     {284.0 248.93}   ;# top left corners of the followers, the reference one above
set leaf(buffer_ref) {284.0 307.86}
set leaf(bias)       {10.0 204.0}     ;# lower left corner
set decapx 126.0                      ;# left edge of the decoupling rows
set width 372.0
set height 392.0

# CHANNEL
# Nets between the leaves run on metal4 tracks between the core and the blocks above it, and reach
# them on metal3, so only a track and a drop of one net ever meet. From the bottom: vss first, since
# it leaves the channel downwards; the sequencer's columns take rising tracks from left to right.
set tracks {
    vss 173.0 1.6  vcore 176.0 1.6  pbb 178.5 0.4  pb 180.0 0.4  y 181.5 0.4  yr 183.0 0.4
    nb 184.5 0.4  iref 186.0 0.4  pd 187.5 0.4  clamp 189.0 0.4  clamp_n 190.5 0.4  fast 192.0 0.4
    fast_n 193.5 0.4
}

# DECOUPLING
# nfet_01v8 gates on vdd over vss: 1 pF a unit of four 8/4 um fingers, 80 units.
set size(DC) {w 8 l 4 nf 4}
set pattern MMMMMMMM
set decaprows 10

# BRANCH CURRENTS
# uA at ff_hot from the op bench. vdd and analog vss carry the header's current, both followers'
# and the sequencer's, which the header's share of 1.65 covers.
array set current {xrgc.xm1 166.3 xbias.xmh 2478.3 xbuffer.xm7 723.1}
set supplyshare 1.65

# SEQUENCER
set sequencergds ../flow/results/sky130hd/sequencer/base/6_final.gds

source draw.tcl

# LEAF PORTS
# Port rectangles of a leaf, from its .mag file, in um of the leaf's own frame.
proc leafports {cell} {
    set file [open $cell.mag]
    set lines [split [read $file] \n]
    close $file
    set ports {}
    foreach line $lines {
        if {[lindex $line 0] ne "rlabel"} continue
        set words [lrange $line 2 end]
        if {[lindex $words 0] eq "s"} { set words [lrange $words 1 end] }
        lassign $words x1 y1 x2 y2 position name
        dict set ports $name [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
    }
    return $ports
}

# Centre of a placed leaf's port, in the top's frame.
proc at {instance port} {
    lassign $::origin($instance) ox oy
    lassign [dict get $::ports($::cellof($instance)) $port] x1 y1 x2 y2
    return [list [expr {$ox + ($x1 + $x2) / 2.0}] [expr {$oy + ($y1 + $y2) / 2.0}]]
}

proc place {instance cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [q $x]um [q $y]um
    identify $instance
    set ::bbox($instance) [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    set ::origin($instance) [list $x $y]
    set ::cellof($instance) $cell
    if {![info exists ::ports($cell)]} { set ::ports($cell) [leafports $cell] }
}

# Places a leaf with the lower left corner of its bounding box at x, y.
proc placecorner {instance cell x y} {
    place $instance $cell 0 0
    lassign $::bbox($instance) x1 y1
    select cell $instance
    shift [expr {$x - $x1}] [expr {$y - $y1}]
    select clear
    set ::origin($instance) [list [expr {$x - $x1}] [expr {$y - $y1}]]
    set ::bbox($instance) [list $x $y [expr {$x + [lindex $::bbox($instance) 2] - $x1}] [expr {$y + [lindex $::bbox($instance) 3] - $y1}]]
}

# WIRES
# Axis-aligned segments of a given width between two points, and via stacks.
proc hwire {layer y x1 x2 width} {
    rect $layer [expr {min($x1, $x2) - $width / 2.0}] [expr {$y - $width / 2.0}] \
        [expr {max($x1, $x2) + $width / 2.0}] [expr {$y + $width / 2.0}]
}
proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2) - $width / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {max($y1, $y2) + $width / 2.0}]
}

# Cuts of a via between two wires of one net, sized for the current in uA that it carries.
proc rated {type x y current {columns 4}} {
    set count [cutsfor $type $current]
    set nx [expr {min($count, $columns)}]
    set ny [expr {int(ceil($count / double($nx)))}]
    return [cutarray $type $x $y $nx $ny]
}

# The same for a join of a branch that the op bench names, recorded for the density check.
proc branch {name type x y device share {columns 4}} {
    set box [rated $type $x $y [expr {$::current($device) * $share}] $columns]
    lassign $box x1 y1 x2 y2
    currentjoin $name $device $share $type [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    return $box
}

# A tap ring of width w around a rectangle, on diffusion, local interconnect and metal1. An n-tap
# ring sits in its own n-well.
proc ring {kind x1 y1 x2 y2 w} {
    set diff [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
        if {$kind eq "ntap"} { rect nwell [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}] }
        rect $diff $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    set e [expr {($w - 0.17) / 2.0}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect $contact [expr {$a + $e}] [expr {$b + $e}] [expr {$c - $e}] [expr {$d - $e}]
        rect mcon [expr {$a + $e}] [expr {$b + $e}] [expr {$c - $e}] [expr {$d - $e}]
    }
}

# DRAWING
# A saved fienrx.mag would be loaded and its instances moved again, so every run starts without it.
file mkdir ../build/layout
cd ../build/layout
file delete fienrx.mag fienrx.gds fienrx.lef
gds readonly true
gds read $sequencergds
load sequencer
save sequencer
addpath .
load fienrx
box values 0 0 0 0

# LEAVES
place core core {*}$leaf(core)
place sequencer sequencer {*}$leaf(sequencer)
place buffer sf_buffer {*}$leaf(buffer)
place buffer_ref sf_buffer {*}$leaf(buffer_ref)
placecorner bias bias {*}$leaf(bias)
lassign $leaf(core) corex corey
lassign $leaf(sequencer) seqx seqy

# RAILS
# vdd runs along the top edge and analog vss along the bottom; logic vss reaches the vss pin on its
# own wire, so the two meet only at the pin.
set railw 6.0
set vsspin {282.0 290.0}
rect metal4 2.0 0.0 [lindex $vsspin 1] $railw
rect metal4 2.0 [expr {$height - $railw}] [expr {$width - 2.0}] $height

# Stack of vias from metal1 to metal4 at x, y, for a current in uA.
proc stack {x y current} {
    foreach layer {metal2 metal3} { rect $layer [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}] }
    foreach type {via1 via2 via3} { rated $type $x $y $current 2 }
}

# INPUT STAGE RING
# A p+ ring on analog vss around the core keeps the sequencer's substrate current off in.
set corebox {12.0 14.0 119.685 163.41}
lassign $corebox cx1 cy1 cx2 cy2
set ringbox [list [expr {$cx1 - 4.0}] [expr {$cy1 - 4.0}] [expr {$cx2 + 4.0}] [expr {$cy2 + 4.0}]]
ring ptap {*}$ringbox 0.6
foreach x {20.0 60.0 100.0} {
    rect metal1 [expr {$x - 0.5}] 3.0 [expr {$x + 0.5}] [expr {[lindex $ringbox 1] + 0.6}]
    stack $x 3.0 100
}

# INPUT
# in leaves the top end of the core's own trunk on metal4, over the core's left part, which has no
# metal4, to the left edge.
lassign [at core in] inx iny
rect metal3 [expr {$inx - 0.3}] [expr {$iny - 0.3}] [expr {$inx + 0.3}] [expr {$iny + 0.3}]
rated via3 $inx $iny $current(xrgc.xm1) 1
hwire metal4 $iny 0.3 $inx 0.6
set pinbox(in) [list 0.0 [expr {$iny - 0.3}] 1.0 [expr {$iny + 0.3}] metal4]

# DECOUPLING
set pins {}
set half [rowhalf DC]
set decapw [rowwidth DC]
set y [expr {$cy1 + $half}]
for {set k 0} {$k < $decaprows} {incr k} {
    set size(DC$k) $size(DC)
    row DC$k sky130_fd_pr__nfet_01v8 [expr {$decapx + $decapw / 2.0}] $y $pattern {
        {vss -1.6 M S 0.6} {vss 1.6 M D 0.6} {vss 0 M ring 0.6}
    } common vdd
    set decapend $y
    set y [expr {$y + 2 * $half + 1.0}]
}
set trunk(vss) [expr {$decapx - 1.5}]
set trunk(vdd) [expr {$decapx + $decapw + 1.5}]
foreach entry $pins {
    lassign $entry net x y w layer
    rect metal2 [expr {min($x, $trunk($net) - 0.3)}] [expr {$y - $w / 2.0}] [expr {max($x + 0.45, $trunk($net) + 0.3)}] [expr {$y + $w / 2.0}]
    cutarray via2 $trunk($net) $y 2 1
}
set decaptop [expr {$decapend + $half}]
vwire metal3 $trunk(vss) 3.0 $decaptop 1.2
foreach type {via1 via2} { rated $type $trunk(vss) 3.0 100 2 }
branch vss.rail via3 $trunk(vss) 3.0 xbias.xmh $supplyshare 3
currentjoin vss.trunk xbias.xmh $supplyshare metal3 [expr {$trunk(vss) - 0.65}] 8.0 [expr {$trunk(vss) + 0.65}] 12.0
vwire metal3 $trunk(vdd) $cy1 $decaptop 1.2

# SEQUENCER
# An n-well ring on vdd around the routed cells. Their supplies are metal5 stripes, extended out of
# the cell: logic vss to the left and down to the vss pin, vdd to the right and up to the rail.
set riser [expr {$width - 2.5}]
set seqbox [list [expr {$seqx - 4.0}] [expr {$seqy - 4.0}] [expr {$seqx + 64.0}] [expr {$seqy + 64.0}]]
ring ntap {*}$seqbox 0.6
set logicvss [expr {$seqx - 8.5}]
foreach stripe {18.24 45.44} {
    set y [expr {$seqy + $stripe}]
    rect metal5 [expr {$logicvss - 1.0}] $y [expr {$seqx + 5.2}] [expr {$y + 1.6}]
    cutarray via4 $logicvss [expr {$y + 0.8}] 1 1
}
vwire metal4 $logicvss 0.8 [expr {$seqy + 46.24}] 1.6
set y [expr {$seqy + 31.84}]
rect metal5 [expr {$seqx + 54.6}] $y [expr {$riser + 1.0}] [expr {$y + 1.6}]
cutarray via4 $riser [expr {$y + 0.8}] 1 1
set tie [expr {$seqy + 8.0}]
vwire metal4 $riser $tie [expr {$height - 0.8}] 1.6
rect metal1 [lindex $seqbox 2] [expr {$tie - 0.5}] [expr {$riser + 0.6}] [expr {$tie + 0.5}]
stack $riser $tie 100

# Pins of the routed cells carry no metal under their labels, so each is painted over here.
foreach port {clk ready pd clamp clamp_n fast fast_n} {
    lassign [dict get $ports(sequencer) $port] x1 y1 x2 y2
    rect metal3 [expr {$seqx + $x1}] [expr {$seqy + $y1}] [expr {$seqx + $x2}] [expr {$seqy + $y2}]
}

# clk and ready reach the bottom edge on metal3.
lassign [at sequencer clk] x y
set clkx [expr {$seqx - 5.0}]
hwire metal3 $y $clkx $x 0.3
vwire metal3 $clkx 0.15 $y 0.3
set pinbox(clk) [list [expr {$clkx - 0.15}] 0.0 [expr {$clkx + 0.15}] 1.0 metal3]
lassign [at sequencer ready] x y
set readyx [expr {$seqx + 65.0}]
hwire metal3 $y $x $readyx 0.3
vwire metal3 $readyx 0.15 $y 0.3
set pinbox(ready) [list [expr {$readyx - 0.15}] 0.0 [expr {$readyx + 0.15}] 1.0 metal3]

# pd and the sequencer's outputs climb to the channel on metal4, one column each; a column further
# right takes a higher track, so no track crosses another net's column.
set columns {pd clamp clamp_n fast fast_n}
set k 0
foreach net $columns {
    lassign [at sequencer $net] x y
    set columnx($net) [expr {$seqx + 66.2 + 1.2 * $k}]
    set columny($net) $y
    hwire metal3 $y $x $columnx($net) 0.3
    cutarray via3 $columnx($net) $y 1 1
    incr k
}
set pinbox(pd) [list [expr {$columnx(pd) - 0.2}] 0.0 [expr {$columnx(pd) + 0.2}] 1.0 metal4]
vwire metal4 $columnx(pd) 0.2 $columny(pd) 0.4

# DECOUPLING SUPPLY
# The rows' vdd trunk climbs over the sequencer's columns on metal5 to the vdd riser.
set y [expr {$decaptop - 1.0}]
rect metal3 [expr {$trunk(vdd) - 0.6}] [expr {$y - 0.6}] [expr {$trunk(vdd) + 0.6}] $decaptop
cutarray via3 $trunk(vdd) $y 2 2
cutarray via4 $trunk(vdd) $y 1 1
rect metal5 [expr {$trunk(vdd) - 0.8}] [expr {$y - 0.8}] [expr {$riser + 0.8}] [expr {$y + 0.8}]
cutarray via4 $riser $y 1 1

# CHANNEL ROUTES
foreach {net y w} $tracks {
    set track($net) $y
    set trackw($net) $w
}

# A drop runs on metal3 from y to its net's track at x and joins it with via3 cuts for the current.
proc drop {net x y {width 0.4} {device ""} {share 1.0}} {
    vwire metal3 $x $y $::track($net) $width
    set columns [expr {$width >= 1.2 ? 3 : 1}]
    if {$device eq ""} {
        rated via3 $x $::track($net) 100 $columns
    } else {
        branch $net.drop.[q $x] via3 $x $::track($net) $device $share $columns
        set middle [expr {($y + $::track($net)) / 2.0}]
        set reach [expr {min(2.5, abs($y - $::track($net)) / 2.0 - 0.5)}]
        currentjoin $net.drop.[q $x].strap $device $share metal3 [expr {$x - $width / 2.0 - 0.05}] \
            [expr {$middle - $reach}] [expr {$x + $width / 2.0 + 0.05}] [expr {$middle + $reach}]
    }
    lappend ::span($net) $x
}

# Core ports rise from the tops of the core's trunks, at its origin's height.
set coretop [expr {$corey - 0.5}]
foreach {net w device} {vss 1.2 xbias.xmh vcore 1.2 xbias.xmh pbb 0.4 "" pb 0.4 "" y 0.4 "" yr 0.4 ""} {
    lassign [at core $net] x y
    drop $net $x $coretop $w $device
}

# Analog vss leaves the channel at the decoupling's vss trunk, which runs down to the rail.
vwire metal4 $trunk(vss) $decaptop $track(vss) 1.6
branch vss.down via3 $trunk(vss) $decaptop xbias.xmh $supplyshare 3
lappend span(vss) $trunk(vss)

# The sequencer's columns end on their tracks.
foreach net $columns {
    vwire metal4 $columnx($net) $columny($net) $track($net) 0.4
    lappend span($net) $columnx($net)
}

# FOLLOWERS
# The lower follower drives out; the upper one drives ref and, through the lower one's hold switch,
# out while the clamp is on. Their right-edge pins leave to the right; the lower one's bottom pins
# drop straight into the channel, the upper one's cross the gap between them on metal4 and drop
# down the left side, beside the two inputs.
lassign $leaf(buffer) bx by
lassign $bbox(buffer) left bottom right
foreach net {nb clamp clamp_n pd} {
    lassign [at buffer $net] x y
    drop $net $x $bottom
}
lassign [at buffer vss] x y
drop vss [expr {$bx + 5.0}] $bottom 1.2 xbuffer.xm7

set k 0
foreach {instance net} {buffer y buffer_ref yr} {
    lassign [at $instance in] x y
    set xcolumn [expr {$bx - 1.5 - 1.2 * $k}]
    hwire metal3 $y $xcolumn $x 0.3
    drop $net $xcolumn $y
    incr k
}

lassign $leaf(buffer_ref) rx ry
set gap [lindex $bbox(buffer_ref) 1]
set k 0
foreach {net pinnet} {nb nb pd pd vss vss} {
    lassign [at buffer_ref $pinnet] x y
    if {$net eq "vss"} { set x [expr {$rx + 5.0}] }
    set ygap [expr {$gap - 2.0 - 1.2 * $k}]
    set xcolumn [expr {$bx - 3.9 - 1.2 * $k}]
    vwire metal3 $x $gap $ygap 0.4
    rated via3 $x $ygap 100 1
    hwire metal4 $ygap $xcolumn $x 0.4
    rated via3 $xcolumn $ygap 100 1
    drop $net $xcolumn $ygap
    incr k
}

# The reference follower's clamp is tied open: clamp to its vss, clamp_n down to the lower
# follower's vdd edge.
lassign [at buffer_ref clamp] x y
hwire metal3 $y [expr {$rx + [lindex [dict get $ports(sf_buffer) vss] 2] - 0.3}] $x 0.5
lassign [at buffer_ref clamp_n] x y
vwire metal3 $x $y [expr {$by - 0.5}] 0.3

# Right edge: out and ref to the macro's edge, the hold link on metal4.
foreach {instance net} {buffer out buffer_ref out} {
    lassign [at $instance $net] x y
    hwire metal3 $y $x [expr {$width - 0.25}] 0.5
    set pinbox([expr {$instance eq "buffer" ? "out" : "ref"}]) [list [expr {$width - 1.0}] [expr {$y - 0.25}] $width [expr {$y + 0.25}] metal3]
}
set link [expr {$right + 1.5}]
foreach {instance net} {buffer hold buffer_ref hold buffer_ref follower} {
    lassign [at $instance $net] x y
    hwire metal3 $y $x $link 0.3
    rated via3 $link $y 100 1
    lappend holdspan $y
}
vwire metal4 $link [tcl::mathfunc::min {*}$holdspan] [tcl::mathfunc::max {*}$holdspan] 0.4

# vdd: the upper follower's top edge joins the rail; the lower one's runs right and up on metal4.
lassign [at buffer_ref vdd] x y
foreach dx {8.0 25.0 42.0} {
    vwire metal3 [expr {$rx + $dx}] $y [expr {$height - 3.0}] 0.6
    rated via3 [expr {$rx + $dx}] [expr {$height - 3.0}] [expr {$current(xbuffer.xm7) / 3.0}] 2
}
set riserb [expr {$right + 3.5}]
rect metal3 $right [expr {$by - 1.0}] [expr {$riserb + 0.5}] $by
branch vdd.buffer via3 $riserb [expr {$by - 0.5}] xbuffer.xm7 1.0 2
vwire metal4 $riserb [expr {$by - 0.5}] [expr {$height - 3.0}] 0.6

# BIAS
# The bias block's bottom pins drop into the channel. Its right-edge pins leave to the right on
# metal3 and drop beside it, the lowest pin in the leftmost column, so no stub crosses a drop.
lassign $bbox(bias) bx1 by1 bx2 by2
foreach net {iref pd fast fast_n} {
    lassign [at bias $net] x y
    drop $net $x $by1
}
lassign [at bias vss] x y
drop vss $x $by1 2.0 xbias.xmh
set sides {}
foreach net {nb pb pbb vcore} {
    lassign [at bias $net] x y
    lappend sides [list $y $net $x]
}
set k 0
foreach entry [lsort -real -index 0 $sides] {
    lassign $entry y net x
    set w [expr {$net eq "vcore" ? 2.0 : 0.4}]
    set xcolumn [expr {$bx2 + 2.0 + 2.0 * $k}]
    hwire metal3 $y $x $xcolumn $w
    drop $net $xcolumn $y $w [expr {$net eq "vcore" ? "xbias.xmh" : ""}]
    incr k
}
set pinbox(iref) [list 0.0 [expr {$track(iref) - 0.2}] 1.0 [expr {$track(iref) + 0.2}] metal4]
lappend span(iref) 0.2

# The header's current comes straight down from the rail.
lassign [at bias vdd] x y
vwire metal3 $x $y [expr {$height - 3.0}] 2.4
branch vdd.bias via3 $x [expr {$height - 3.0}] xbias.xmh 1.0 3
currentjoin vdd.bias.strap xbias.xmh 1.0 metal3 [expr {$x - 1.25}] [expr {$by2 + 0.5}] [expr {$x + 1.25}] [expr {$height - $railw - 0.5}]

# TRACKS
foreach {net y w} $tracks {
    set x1 [tcl::mathfunc::min {*}$span($net)]
    set x2 [tcl::mathfunc::max {*}$span($net)]
    hwire metal4 $y $x1 $x2 $w
}

# PINS
# The vss pin covers the only place where analog and logic vss meet.
set pinbox(vdd) [list 150.0 [expr {$height - 1.0}] 160.0 $height metal4]
set pinbox(vss) [list [lindex $vsspin 0] 0.0 [lindex $vsspin 1] $railw metal4]
foreach net [lsort [array names pinbox]] {
    lassign $pinbox($net) x1 y1 x2 y2 layer
    rect $layer $x1 $y1 $x2 $y2
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $net c $layer
    port make
}
# clamp and fast are labelled for the macro bench's nodesets.
foreach net {clamp fast} {
    lassign [at sequencer $net] x y
    box values [q [expr {$x - 0.3}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.3}]]um [q [expr {$y + 0.1}]]um
    label $net c metal3
}

# CHECK AND WRITE
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC errors: [drc list count total]"
writejoins fienrx
foreach {why boxes} [drc listall why] { puts "DRC: $why ([llength $boxes]) [lrange $boxes 0 2]" }
property FIXED_BBOX "0 0 [expr {round($width * 100)}] [expr {round($height * 100)}]"
save fienrx
writeall force
gds write fienrx.gds
lef write fienrx -hide
quit -noprompt
