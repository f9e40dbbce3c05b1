# Split Cherry-Hooper core, placed from the kit's device generators and wired by hand

drc off
snap internal
units microns
load ch_core

# Painting helpers, in um
proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.165
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.19
    square metal4 $x $y 0.165
    square via3 $x $y 0.16
}

# Metal4 tracks, one a net, joined to the blocks by metal3 drops. Each signal track has
# a supply or a common-mode node beside it, so xp never runs next to xn, nor yp next to yn.
array set track {vss 21.0 yn 21.8 ts 22.6 yp 23.4 gs 24.2 xp 25.0 vdd 25.8 xn 26.6}

proc drop {net x y {from metal2}} {
    global track reach
    if {$from eq "metal1"} {via1 $x $y}
    via2 $x $y
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track($net)
    via3 $x $track($net)
    lappend reach($net) $x
}

# Devices: each is generated at the origin, then moved so its own origin lands on x y.
# With gate contacts on the upper side only (botc 0) the generator puts the diffusion
# 0.155 um (NMOS) or 0.18 um (PMOS) below the cell's origin, and the ring's metal1
# 0.475 um below the diffusion, so the rows below are placed by their diffusion centre.
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    set dx [expr {$x - ($x0 + $x1) / 2.0}]
    set dy [expr {$y - ($y0 + $y1) / 2.0}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

# A row of fingers, described by its centre, pitch, finger count, width and gate length.
# The strips of diffusion contacts are numbered 0..nf from the left, finger k lies between
# strips k and k+1. "pad" is the gate contact's offset beyond the diffusion edge.
proc row {name x y nf pitch width length pad} {
    global R
    set R($name) [dict create x $x y $y nf $nf p $pitch w $width pad $pad \
        ph [expr {max($length - 0.04, 0.29) / 2.0}]]
}

proc strip {name k} {
    global R
    dict with R($name) {return [expr {$x + ($k - $nf / 2.0) * $p}]}
}

proc gate {name k} {
    global R
    dict with R($name) {return [expr {$x + ($k + 0.5 - $nf / 2.0) * $p}]}
}

proc top {name} {global R; dict with R($name) {return [expr {$y + $w / 2.0}]}}
proc bottom {name} {global R; dict with R($name) {return [expr {$y - $w / 2.0}]}}

# gate contact row, above (side 1) or below (side -1) the diffusion
proc padrow {name side} {
    global R
    dict with R($name) {return [expr {$y + $side * ($w / 2.0 + $pad)}]}
}

# strip k down to the ring's metal1 below the diffusion
proc to_ring {name k} {
    set sx [strip $name $k]
    rect metal1 [expr {$sx - 0.115}] [bottom $name] [expr {$sx + 0.115}] [expr {[bottom $name] - 0.4}]
}

# gate of finger k tied to strip j through its contact on the given side
proc tie {name k j side} {
    global R
    set ph [dict get $R($name) ph]
    set sx [strip $name $j]
    set gx [gate $name $k]
    set py [padrow $name $side]
    set edge [expr {$side > 0 ? [top $name] : [bottom $name]}]
    rect metal1 [expr {$sx - 0.115}] [expr {$edge - $side * 0.1}] [expr {$sx + 0.115}] [expr {$py + $side * 0.115}]
    rect metal1 [expr {min($sx - 0.115, $gx - $ph)}] [expr {$py - 0.115}] [expr {max($sx + 0.115, $gx + $ph)}] [expr {$py + 0.115}]
}

# metal1 bar joining the gate contacts of fingers k0..k1 on one side
proc gatebar {name k0 k1 side} {
    global R
    set ph [dict get $R($name) ph]
    set py [padrow $name $side]
    rect metal1 [expr {[gate $name $k0] - $ph}] [expr {$py - 0.115}] [expr {[gate $name $k1] + $ph}] [expr {$py + 0.115}]
}

# via onto the gate contact of finger k, moved off the diffusion to keep metal1 spacing
proc gatevia {name k side} {
    via1 [gate $name $k] [expr {[padrow $name $side] + $side * 0.045}]
    return [expr {[padrow $name $side] + $side * 0.045}]
}

# metal2 bar at height y over the strips listed, with a via on each
proc strap {name y strips} {
    set xs {}
    foreach k $strips {
        via1 [strip $name $k] $y
        lappend xs [strip $name $k]
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.16}]
}

proc label_at {net layer x y} {
    set order {inp inn xp xn fbp fbn yp yn xcm ycm cmfb ibgm ibtia vdd vss}
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    port make [expr {[lsearch $order $net] + 1}]
}

# Common-centroid order of the two-finger units of a pair
proc units {count} {
    set order {}
    for {set u 0} {$u < $count} {incr u} {
        lappend order [expr {($u % 4 == 0 || $u % 4 == 3) ? "a" : "b"}]
    }
    return $order
}

# Pair rows: a dummy finger at each end, then two-finger units sharing a drain strip,
# with the sources on the odd strips. Returns the drain strips and the fingers of each side.
proc pair {name} {
    global R
    set nf [dict get $R($name) nf]
    set out [dict create a {} b {} fa {} fb {}]
    set u 0
    foreach side [units [expr {($nf - 2) / 2}]] {
        dict lappend out $side [expr {2 * $u + 2}]
        dict lappend out f$side [expr {2 * $u + 1}] [expr {2 * $u + 2}]
        incr u
    }
    return $out
}

proc odd_strips {name} {
    global R
    set nf [dict get $R($name) nf]
    set strips {}
    for {set k 1} {$k < $nf} {incr k 2} {lappend strips $k}
    return $strips
}

proc even_inner {name} {
    global R
    set nf [dict get $R($name) nf]
    set strips {}
    for {set k 2} {$k < $nf - 1} {incr k 2} {lappend strips $k}
    return $strips
}

# Tails: 42 fingers and a dummy at each end, sources and dummies on the ring
proc tail {name diode x y width bias} {
    set nf 44
    row $name $x $y $nf 1.29 $width 1 0.275
    device $name nfet_01v8 $x [expr {$y + 0.155}] w $width l 1 nf $nf guard 1 botc 0 viagb 100
    foreach k [concat 0 [odd_strips $name] $nf] {to_ring $name $k}
    tie $name 0 0 1
    tie $name [expr {$nf - 1}] $nf 1
    gatebar $name 1 [expr {$nf - 2}] 1
    strap $name $y [even_inner $name]

    # the mirror's diode, on its own beside the tail
    row $diode [expr {$x + 31}] $y 1 1.29 $width 1 0.275
    device $diode nfet_01v8 [expr {$x + 31}] [expr {$y + 0.155}] w $width l 1 nf 1 guard 1 botc 0 viagb 100
    to_ring $diode 1
    tie $diode 0 0 1
    set ring [expr {[bottom $name] - 0.475}]
    rect metal1 [expr {[strip $name $nf] + 0.3}] [expr {$ring - 0.115}] [expr {[strip $diode 0] - 0.3}] [expr {$ring + 0.115}]
    set gy [gatevia $name [expr {$nf - 2}] 1]
    gatevia $diode 0 1
    rect metal2 [gate $name [expr {$nf - 2}]] [expr {$gy - 0.16}] [gate $diode 0] [expr {$gy + 0.16}]
    label_at $bias metal2 [expr {$x + 29.5}] $gy
    return $ring
}

# Tails and their diodes
set ring [tail mtt mtd 0 5 6 ibtia]
drop vss -24 $ring metal1
drop ts -12 5
set ring [tail mgt mgd 0 16 4 ibgm]
drop vss -22 $ring metal1
drop gs -10 16

# Gm pair: LVT, in a p-well of its own over deep n-well, bodies on gs
row gm 0 28 42 0.79 1.8 0.5 0.275
device gm nfet_01v8_lvt 0 [expr {28 + 0.155}] w 1.8 l 0.5 nf 42 guard 1 botc 0 viagb 100
set g [pair gm]
foreach k [concat 0 [odd_strips gm] 42] {to_ring gm $k}
tie gm 0 0 1
tie gm 41 42 1
strap gm 28.5 [dict get $g a]
strap gm 27.5 [dict get $g b]
set ya [expr {[padrow gm 1] + 0.045}]
set yb [expr {$ya + 0.6}]
foreach k [dict get $g fa] {gatevia gm $k 1}
foreach k [dict get $g fb] {
    set gx [gate gm $k]
    rect metal1 [expr {$gx - 0.16}] [padrow gm 1] [expr {$gx + 0.16}] $yb
    via1 $gx $yb
}
rect metal2 -18.6 [expr {$ya - 0.16}] [expr {[gate gm [lindex [dict get $g fa] end]] + 0.16}] [expr {$ya + 0.16}]
rect metal2 [expr {[gate gm [lindex [dict get $g fb] 0]] - 0.16}] [expr {$yb - 0.16}] 18.6 [expr {$yb + 0.16}]
label_at inp metal2 -18.4 $ya
label_at inn metal2 18.4 $yb
drop xp -4 28.5
drop xn 4 27.5
set ring [expr {[bottom gm] - 0.475}]
drop gs 0 $ring metal1

# isolation: deep n-well 2 um beyond the tap ring, n-well ring tapped to vdd on its
# lower side, p-well inside
set dx 19.245
set dy0 [expr {$ring - 0.085 - 2.0}]
set dy1 [expr {[top gm] + 0.785 + 0.085 + 2.0}]
rect dnwell -$dx $dy0 $dx $dy1
rect nwell [expr {-$dx - 0.4}] [expr {$dy0 - 0.4}] [expr {$dx + 0.4}] [expr {$dy1 + 0.4}]
rect pwell [expr {-$dx + 1.05}] [expr {$dy0 + 1.05}] [expr {$dx - 1.05}] [expr {$dy1 - 1.05}]
set ty [expr {$dy0 + 0.3}]
rect nsubdiff [expr {-$dx + 0.2}] [expr {$ty - 0.205}] [expr {$dx - 0.2}] [expr {$ty + 0.205}]
rect nsubdiffcont [expr {-$dx + 0.32}] [expr {$ty - 0.085}] [expr {$dx - 0.32}] [expr {$ty + 0.085}]
rect locali [expr {-$dx + 0.24}] [expr {$ty - 0.085}] [expr {$dx - 0.24}] [expr {$ty + 0.085}]
rect viali [expr {-$dx + 0.4}] [expr {$ty - 0.085}] [expr {$dx - 0.4}] [expr {$ty + 0.085}]
rect metal1 [expr {-$dx + 0.34}] [expr {$ty - 0.115}] [expr {$dx - 0.34}] [expr {$ty + 0.115}]
drop vdd -15 $ty metal1

# TIA-stage pair: short LVT gates, whose contacts alternate below and above the fingers
row tp 0 40 18 0.54 3 0.25 0.275
device tp nfet_01v8_lvt 0 40 w 3 l 0.25 nf 18 guard 1 viagl 100
set g [pair tp]
strap tp 40 [concat 0 [odd_strips tp] 18]
strap tp 40.8 [dict get $g a]
strap tp 39.2 [dict get $g b]
tie tp 0 0 -1
tie tp 17 18 1
foreach side {a b} joiner {-6.5 6.5} lift {0 0.6} {
    foreach end {1 -1} {
        set y [expr {[padrow tp $end] + $end * (0.045 + $lift)}]
        foreach k [dict get $g f$side] {
            if {($k % 2 == 1) != ($end == 1)} continue
            set gx [gate tp $k]
            rect metal1 [expr {$gx - 0.16}] [padrow tp $end] [expr {$gx + 0.16}] $y
            via1 $gx $y
        }
        set xs [lmap k [dict get $g f$side] {gate tp $k}]
        set reachx [expr {$joiner > 0 ? [tcl::mathfunc::min {*}$xs] - 0.16 : [tcl::mathfunc::max {*}$xs] + 0.16}]
        rect metal2 $joiner [expr {$y - 0.16}] $reachx [expr {$y + 0.16}]
        via2 $joiner $y
        set far($side,$end) $y
    }
}
drop xp -6.5 $far(a,1)
drop xn 6.5 $far(b,1)
drop ts -1 40

# the ring's metal1 is on its left side, 0.57 um out from the first strip
drop vss [expr {[strip tp 0] - 0.57}] 40 metal1

# PMOS loads: interdigitated, sources and dummies on the n-tap ring, gates on cmfb
row pl 0 49 18 0.79 8.75 0.5 0.32
device pl pfet_01v8_lvt 0 [expr {49 + 0.18}] w 8.75 l 0.5 nf 18 guard 1 botc 0 viagb 100
set g [pair pl]
foreach k [concat 0 [odd_strips pl] 18] {to_ring pl $k}
tie pl 0 0 1
tie pl 17 18 1
gatebar pl 1 16 1
strap pl 50 [dict get $g a]
strap pl 48 [dict get $g b]
set y [gatevia pl 1 1]
rect metal2 -9 [expr {$y - 0.16}] [gate pl 1] [expr {$y + 0.16}]
label_at cmfb metal2 -8.8 $y
drop yp -2.5 50
via2 -2.5 40.8
drop yn 2.5 48
via2 2.5 39.2
drop vdd 5 [expr {[bottom pl] - 0.475}] metal1

# Resistors: matched strips in one ring, a dummy strip at each end tied to the ring
proc resistors {name type x y length count pitch half} {
    device $name $type $x $y l $length nx $count guard 1 viagb 100 viagt 100
    set ends {}
    for {set k 0} {$k < $count} {incr k} {
        set sx [expr {$x + ($k - ($count - 1) / 2.0) * $pitch}]
        lappend ends $sx
    }
    foreach k [list 0 [expr {$count - 1}]] {
        set sx [lindex $ends $k]
        foreach side {1 -1} {
            rect metal1 [expr {$sx - $half}] [expr {$y + $side * ($length / 2.0 + 2.0)}] \
                [expr {$sx + $half}] [expr {$y + $side * ($length / 2.0 + 2.6)}]
        }
    }
    return $ends
}

# sense pairs in the order RS1 RS3 RS4 RS2, each pair centred, and xp kept away from xn
set sx [resistors rs res_high_po_0p35 40 27 39.15 6 0.83 0.125]
set hi [expr {27 + 19.575 + 1.0}]
set lo [expr {27 - 19.575 - 1.0}]
foreach k {1 2 3 4} net {xp yp yn xn} {
    via1 [lindex $sx $k] $hi
    drop $net [lindex $sx $k] $hi
}
foreach k {1 4} {via1 [lindex $sx $k] [expr {$lo + 0.5}]}
foreach k {2 3} {via1 [lindex $sx $k] [expr {$lo - 0.5}]}
rect metal2 [lindex $sx 1] [expr {$lo + 0.34}] [lindex $sx 4] [expr {$lo + 0.66}]
rect metal2 [lindex $sx 2] [expr {$lo - 0.66}] [lindex $sx 3] [expr {$lo - 0.34}]
label_at xcm metal2 40 [expr {$lo + 0.5}]
label_at ycm metal2 40 [expr {$lo - 0.5}]
drop vss 40 [expr {27 - 22.22}] metal1

# R1 from vdd to x
set sx [resistors r1 res_high_po_1p41 49 36 8.1 4 1.89 0.3]
set hi [expr {36 + 4.05 + 1.0}]
set lo [expr {36 - 4.05 - 1.0}]
via1 [lindex $sx 1] $hi
via1 [lindex $sx 2] $hi
rect metal2 [lindex $sx 1] [expr {$hi - 0.16}] [lindex $sx 2] [expr {$hi + 0.16}]
drop vdd 49 $hi
via1 47.7 $lo
drop xp 47.7 $lo
via1 50.4 $lo
drop xn 50.4 $lo
drop vss 52.5 [expr {36 - 6.695}] metal1

# RF2 from y back to the feedback ports
set sx [resistors rf res_high_po_1p41 49 18 3.2 4 1.89 0.3]
set hi [expr {18 + 1.6 + 1.0}]
set lo [expr {18 - 1.6 - 1.0}]
via1 48.5 $hi
drop yp 48.5 $hi
via1 49.6 $hi
drop yn 49.6 $hi
via1 [lindex $sx 1] $lo
via1 [lindex $sx 2] $lo
label_at fbp metal2 [lindex $sx 1] $lo
label_at fbn metal2 [lindex $sx 2] $lo
drop vss 52.5 [expr {18 - 4.245}] metal1

# Tracks, labelled at their left ends
foreach net [array names reach] {
    set x0 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    set x1 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    rect metal4 $x0 [expr {$track($net) - 0.2}] $x1 [expr {$track($net) + 0.2}]
}
foreach net {xp xn yp yn vdd vss} {
    label_at $net metal4 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.1}] $track($net)
}

select top cell
file mkdir build/layout
gds write build/layout/ch_core.gds
quit -noprompt
