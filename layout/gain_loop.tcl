# gain_loop layout

# set the device sizes
# Matched pairs are split into halves for an ABBA row, and the sinks MSA and
# MSB, the pair MA and MB and the mirror MLA and MLB into halves of their width.
set size {
    MSET  {w 4    l 0.35 nf 1}
    MRS   {w 16   l 0.35 nf 4}
    MKS   {w 0.42 l 8    nf 1}
    MKR   {w 0.42 l 8    nf 1}
    MTA1  {w 10   l 1.4  nf 1}
    MTA2  {w 10   l 1.4  nf 1}
    MTB1  {w 10   l 1.4  nf 1}
    MTB2  {w 10   l 1.4  nf 1}
    MPD1  {w 16   l 0.5  nf 2}
    MPD2  {w 16   l 0.5  nf 2}
    MPO1  {w 16   l 0.5  nf 2}
    MPO2  {w 16   l 0.5  nf 2}
    MA1   {w 4    l 2    nf 1}
    MA2   {w 4    l 2    nf 1}
    MB1   {w 4    l 2    nf 1}
    MB2   {w 4    l 2    nf 1}
    MREF  {w 7.2  l 0.15 nf 4}
    MSA1  {w 1    l 2    nf 1}
    MSA2  {w 1    l 2    nf 1}
    MSB1  {w 1    l 2    nf 1}
    MSB2  {w 1    l 2    nf 1}
    MFA1  {w 10   l 0.5  nf 2}
    MFA2  {w 10   l 0.5  nf 2}
    MFB1  {w 10   l 0.5  nf 2}
    MFB2  {w 10   l 0.5  nf 2}
    MLA1  {w 2    l 8    nf 1}
    MLA2  {w 2    l 8    nf 1}
    MLB1  {w 2    l 8    nf 1}
    MLB2  {w 2    l 8    nf 1}
    MFR   {w 20   l 1    nf 1}
    MGR   {w 40   l 0.5  nf 4}
    MFL   {w 4    l 1    nf 1}
    MGN   {w 40   l 0.5  nf 4}
    MD    {w 3    l 0.5  nf 1}
    RS    {w 1.41 l 8.3  nx 14}
    RBR   {w 0.35 l 15   nx 16}
    RA    {w 0.35 l 15   nx 4}
    RSD   {w 0.35 l 12.5 nx 4}
    RKR   {w 0.35 l 4    nx 1}
    RD    {w 0.35 l 4    nx 1}
}
set output build/layout/gain_loop

# shared drawing procedures
source [file join [file dirname [info script]] draw.tcl]

# Every terminal is a metal 2 line from its device to a metal 3 track of its
# net, in a channel above its row (up) or below it (down). Each row is a cell of
# its own, so the requests are kept here until the channels are known.
set wants {}
set row top

# ask for a line from x y to the net's track
proc want {side net x y {kind m2}} {
    lappend ::wants [list $::row $side $net $x $y $kind]
}

# start a row of devices
proc row {name} {
    set ::row $name
    load gain_loop_$name
    drc off
    return 0
}

# drop a via from metal 1 to metal 2
proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# place a transistor at the cursor and send its strips and gate to their nets
# Odd strips are the drain and go up, even strips the source and go down. A
# tied device has metal on its lower ring and joins it to its source.
proc fet {name kind x drain gate source {tie 0}} {
    global g
    measure $name $kind
    set x [expr {$x + $g($name,outx)}]
    if {$tie} {
        place $name $x 0 viagb 100
    } else {
        place $name $x 0
    }
    gates $name 1
    for {set k 0} {$k <= $g($name,nf)} {incr k} {
        set sx [strip $name $k]
        via $sx 0
        if {$k % 2} {
            want up $drain $sx 0
        } else {
            want down $source $sx 0
            if {$tie} {
                via $sx [expr {-$g($name,ringy)}]
            }
        }
    }
    set y [expr {$g($name,pad) + 0.115}]
    via $g($name,spine) $y
    want up $gate $g($name,spine) $y
    return [expr {$g($name,spine) + 1.15}]
}

# place a row of resistor bars at the cursor
proc bars {name x} {
    global g
    set w [get $name w]
    set nx [get $name nx]
    set pitch [expr {$w + 0.48}]
    set half [expr {(($nx - 1) * $pitch + $w) / 2.0}]
    set x [expr {$x + $half + 0.775}]
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set cell [magic::gencell_makecell sky130::$model w $w l [get $name l] nx $nx]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] 0
    identify $name
    for {set i 0} {$i < $nx} {incr i} {
        set g($name,$i) [expr {$x - $half + $w / 2.0 + $i * $pitch}]
    }
    set g($name,outy) [expr {[get $name l] / 2.0 + 2.855}]
    return [expr {$x + $half + 0.775 + 1.0}]
}

# join two bar heads on metal 1, near the body
proc link {name i j side} {
    global g
    set hw [expr {[get $name w] / 2.0 - 0.05}]
    set y [expr {$side * ([get $name l] / 2.0 + 0.35)}]
    rect m1 [expr {$g($name,$i) - $hw}] [expr {$y - 0.25}] [expr {$g($name,$j) + $hw}] [expr {$y + 0.25}]
}

# join two bar heads on metal 2, at the far end of the heads
proc bridge {name i j side} {
    global g
    set y [expr {$side * ([get $name l] / 2.0 + 1.6)}]
    via $g($name,$i) $y
    via $g($name,$j) $y
    rect m2 [expr {$g($name,$i) - 0.13}] [expr {$y - 0.16}] [expr {$g($name,$j) + 0.13}] [expr {$y + 0.16}]
}

# send a bar head to its net
proc ends {name i side net} {
    global g
    set y [expr {$side * ([get $name l] / 2.0 + 1.0)}]
    via $g($name,$i) $y
    want [expr {$side > 0 ? "up" : "down"}] $net $g($name,$i) $y
}

# start the cell
puts "gain_loop: placing devices"
file mkdir build/layout
cellname rename (UNNAMED) gain_loop
load gain_loop
drc off

# threshold chain, 14 bars in series from ob to out
set x [row lower]
set x [bars RS $x]
for {set i 0} {$i < 13} {incr i} {
    link RS $i [expr {$i + 1}] [expr {$i % 2 ? -1 : 1}]
}
ends RS 0 -1 ob
ends RS 13 -1 out

# averaging resistors RB and RR, common-centroid in eight bars each
# RB takes bars 0 3 4 7 8 11 12 15 and RR the others. Each chain crosses the
# other on metal 2 and joins its own neighbours on metal 1.
set x [bars RBR $x]
foreach {i j} {0 3 4 7 8 11 12 15} {
    bridge RBR $i $j 1
}
foreach {i j} {3 4 7 8 11 12} {
    link RBR $i $j -1
}
foreach {i j} {1 2 5 6 9 10 13 14} {
    link RBR $i $j 1
}
foreach {i j} {2 5 6 9 10 13} {
    bridge RBR $i $j -1
}
ends RBR 0 -1 ob
ends RBR 15 -1 ib
ends RBR 1 -1 rref
ends RBR 14 -1 ib

# input average and degeneration, four bars each
foreach {name first last} {RA in ia RSD sa sb} {
    set x [bars $name $x]
    link $name 0 1 1
    link $name 1 2 -1
    link $name 2 3 1
    ends $name 0 -1 $first
    ends $name 3 -1 $last
}

# floor and drive resistors
foreach {name net} {RKR kd RD gs} {
    set x [bars $name $x]
    ends $name 0 -1 $net
    ends $name 0 1 vss
}

# reference, followers and mirror on the substrate
set x [expr {$x + 1.0}]
set x [fet MREF nfet $x rref rref vss 1]
foreach {name drain gate source tie} {
    MSA1 fa vbn vss 1  MSB1 fb vbn vss 1  MSB2 fb vbn vss 1  MSA2 fa vbn vss 1
    MFA1 vdd ib fa 0   MFB1 vdd ia fb 0   MFB2 vdd ia fb 0   MFA2 vdd ib fa 0
    MLA1 da da vss 1   MLB1 o1 da vss 1   MLB2 o1 da vss 1   MLA2 da da vss 1
} {
    set x [fet $name nfet $x $drain $gate $source $tie]
}
set width $x

# floor clamp and drive on the substrate
set x [row upper]
foreach {name drain gate source tie} {
    MFR kr kr kq 0     MGR kq kq kd 0     MFL vdd kr o1 0    MGN gd o1 gs 0
    MD vgl vgl vss 1
} {
    set x [fet $name nfet $x $drain $gate $source $tie]
}

# integrator pair, each half in its own n-well on its own source
# The wells stand 0.8 um further apart than the devices, for the well spacing.
set x [expr {$x + 1.5}]
foreach {name drain gate source} {MA1 o1 fa sa MB1 da fb sb MB2 da fb sb MA2 o1 fa sa} {
    set x [expr {[fet $name pfet $x $drain $gate $source 1] + 0.8}]
}

# pfets in one n-well on vdd
set x [expr {$x + 1.0}]
set wellleft $x
foreach {name drain gate source tie} {
    MTA1 sa vbp vdd 1  MTB1 sb vbp vdd 1  MTB2 sb vbp vdd 1  MTA2 sa vbp vdd 1
    MSET ob vbp vdd 1  MRS rref vbp vdd 1 MKS ks vbp vdd 1   MKR kr vbp ks 0
    MPD1 gd gd vdd 1   MPO1 vgl gd vdd 1  MPO2 vgl gd vdd 1  MPD2 gd gd vdd 1
} {
    set x [fet $name pfet $x $drain $gate $source $tie]
    lappend pfets $name
}
set top 0
foreach name $pfets {
    set top [expr {max($top, $g($name,outy))}]
}
rect nwell $wellleft [expr {-$top}] [expr {$x - 0.5}] $top

set width [expr {max($width, $x)}]

# find each row's extent
foreach name {lower upper} {
    load gain_loop_$name
    select top cell
    lassign [box values] x1 y1 x2 y2
    set low($name) [expr {$y1 / 200.0}]
    set high($name) [expr {$y2 / 200.0}]
}
load gain_loop
set row top

# order the tracks of each channel
# The capacitors' nets have a channel of their own under the capacitors, with
# vss last so that the bottom plates reach it directly. Its track stands a
# little apart, since the plates' wide metal 3 needs 0.4 um.
set pitch 0.8
foreach item $wants {
    lassign $item name side net
    set key $name,$side
    if {![info exists nets($key)]} {
        set nets($key) {}
    }
    if {$net ni $nets($key)} {
        lappend nets($key) $net
    }
}
set nets(top,up) {o1 ib ia vss}

# stack the channels and the rows
set y 0
foreach name {lower upper} {
    foreach net $nets($name,down) {
        set track($name,down,$net) $y
        set y [expr {$y + $pitch}]
    }
    set offset($name) [expr {$y + 0.7 - $low($name)}]
    box values 0 0 0 0
    getcell gain_loop_$name child 0 0 parent 0 [um $offset($name)]
    set y [expr {$offset($name) + $high($name) + 1.2}]
    foreach net $nets($name,up) {
        set track($name,up,$net) $y
        set y [expr {$y + $pitch}]
    }
    set y [expr {$y + 0.4}]
}
set offset(top) 0
foreach net $nets(top,up) {
    if {$net eq "vss"} {
        set y [expr {$y + 0.3}]
    }
    set track(top,up,$net) $y
    set y [expr {$y + $pitch}]
}
set captop $y

# join each net's tracks beyond the rows' end
puts "gain_loop: wiring"
set x [expr {$width + 0.5}]
set all {}
foreach key [array names track] {
    lappend all [lindex [split $key ,] 2]
}
foreach net [lsort -unique $all] {
    set keys [array names track *,$net]
    if {[llength $keys] < 2} {
        continue
    }
    set levels {}
    foreach key $keys {
        lassign [split $key ,] name side
        lappend levels $track($key)
        lappend wants [list $name $side $net $x [expr {$track($key) - $offset($name)}] m2]
    }
    set levels [lsort -real $levels]
    rect m2 [expr {$x - 0.13}] [lindex $levels 0] [expr {$x + 0.13}] [lindex $levels end]
    set x [expr {$x + 0.8}]
}

# place the integrating capacitor, nine units of 27 um, and CA and CB beside it
set base [expr {$captop + 1.2}]
set cx 45.0
set cy [expr {$base + 42.9 + 1.2}]
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 27 l 27 nx 3 ny 3]
box values 0 0 0 0
getcell $cell child 0 0 parent [um $cx] [um $cy]
identify CI
foreach stub {-30.79 -0.73 29.33} {
    rect m4 [expr {$cx + $stub - 0.26}] [expr {$cy - 43.5}] [expr {$cx + $stub + 0.26}] [expr {$cy - 42.8}]
}
rect m4 [expr {$cx - 31.05}] [expr {$cy - 44.1}] [expr {$cx + 29.59}] [expr {$cy - 43.4}]
want up o1 [expr {$cx - 0.73}] [expr {$cy - 43.4}] m4
rect m3 [expr {$cx - 44.49}] [expr {$track(top,up,vss) - 0.22}] [expr {$cx + 44.49}] [expr {$cy - 41.8}]
lappend span(top,up,vss) [expr {$cx - 44.0}]

foreach {name net shift} {CA ia 60.0 CB ib 86.0} {
    set x [expr {$cx + $shift}]
    set y [expr {$base + 11.2}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    want up $net [expr {$x - 1.5}] [expr {$y - 10.0}] m4
    rect m3 [expr {$x - 11.93}] [expr {$track(top,up,vss) - 0.22}] [expr {$x + 11.93}] [expr {$y - 10.7}]
}

# draw the lines and the vias onto the tracks
foreach item $wants {
    lassign $item name side net x y kind
    set key $name,$side,$net
    set t $track($key)
    set y [expr {$y + $offset($name)}]
    lappend span($key) $x
    if {$kind eq "m4"} {
        rect m4 [expr {$x - 0.4}] [expr {$t - 0.22}] [expr {$x + 0.4}] $y
        rect via3 [expr {$x - 0.2}] [expr {$t - 0.2}] [expr {$x + 0.2}] [expr {$t + 0.2}]
    } else {
        rect m2 [expr {$x - 0.13}] [expr {min($y, $t)}] [expr {$x + 0.13}] [expr {max($y, $t)}]
        rect via2 [expr {$x - 0.14}] [expr {$t - 0.185}] [expr {$x + 0.14}] [expr {$t + 0.185}]
    }
}
foreach key [array names span] {
    set xs [lsort -real $span($key)]
    set t $track($key)
    rect m3 [expr {[lindex $xs 0] - 0.35}] [expr {$t - 0.22}] [expr {[lindex $xs end] + 0.35}] [expr {$t + 0.22}]
}

# label the ports on their tracks
foreach {name key} {in lower,down out lower,down vgl upper,up vbp upper,up vbn lower,up vdd upper,down vss top,up} {
    set x [lindex [lsort -real $span($key,$name)] 0]
    set t $track($key,$name)
    pin $name m3 [expr {$x - 0.3}] [expr {$t - 0.2}] [expr {$x + 0.3}] [expr {$t + 0.2}]
}

# write the cell
select top cell
set bounds [box values]
puts [format "gain_loop: %.2f um by %.2f um" \
    [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]]
gds write $output.gds
puts "gain_loop: wrote $output.gds"
quit -noprompt
