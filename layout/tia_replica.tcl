# tia_replica layout

# set the device sizes
set size {
    M1   {w 30   l 0.15 nf 6}
    M2   {w 8    l 0.15 nf 2}
    MP   {w 35   l 0.35 nf 7}
    MF   {w 40   l 0.15 nf 8}
    MN   {w 80   l 0.5  nf 16}
    MLS  {w 20   l 0.35 nf 5}
    MCL  {w 4    l 0.15 nf 1}
    MSF  {w 200  l 0.35 nf 40}
}
foreach k {0 1 2 3 4 5 6 7} {
    dict set size RL$k {w 1.41 l 4}
    dict set size RLS$k {w 5.73 l 1.8}
    dict set size RF$k {w 1.41 l 8.3}
}
set output build/layout/tia_replica

# shared drawing procedures
source [file join [file dirname [info script]] draw.tcl]

# place a one-finger switch with its gate contact on one end only
# The offsets are those of the sky130A generator for W of 1 or 2 um.
proc single {name kind w l x y} {
    global g
    set end [expr {$kind eq "nfet" ? {topc 0} : {botc 0}}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 w $w l $l nf 1 {*}$end]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    set g($name,x) $x
    set g($name,y) $y
    set g($name,kind) $kind
    set g($name,strip) [expr {$l < 0.26 ? 0.22 : 0.32}]
    if {$kind eq "nfet"} {
        set g($name,edge) [expr {$y + $w - 0.345}]
        set g($name,gate) [expr {$y - 0.62}]
    } else {
        set g($name,edge) [expr {$y - ($w == 1 ? 0.68 : 1.18)}]
        set g($name,gate) [expr {$y + ($w == 1 ? 0.64 : 1.14)}]
    }
}

# stack vias from metal 1 to metal 3 onto a track
proc drop {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y - 0.1}]
    stack $x $y
}

# take a switch strip to its channel track
# The left strip (-1) jogs out to -0.5 um and the right one to +0.5 um, so
# that every stub and via pad in the channel has its own column.
proc stub {name side track} {
    global g
    set x $g($name,x)
    set sx [expr {$x + $side * $g($name,strip)}]
    set dx [expr {$x + $side * 0.5}]
    set e $g($name,edge)
    if {$g($name,kind) eq "nfet"} {
        rect m1 [expr {$sx - 0.115}] [expr {$e - 0.3}] [expr {$sx + 0.115}] [expr {$e + 0.35}]
        rect m1 [expr {min($sx, $dx) - 0.115}] [expr {$e + 0.05}] [expr {max($sx, $dx) + 0.15}] [expr {$e + 0.35}]
        rect m1 [expr {$dx - 0.15}] [expr {$e + 0.05}] [expr {$dx + 0.15}] [expr {$track - 0.1}]
    } else {
        rect m1 [expr {$sx - 0.115}] [expr {$e - 0.35}] [expr {$sx + 0.115}] [expr {$e + 0.3}]
        rect m1 [expr {min($sx, $dx) - 0.15}] [expr {$e - 0.35}] [expr {max($sx, $dx) + 0.115}] [expr {$e - 0.05}]
        rect m1 [expr {$dx - 0.15}] [expr {$track - 0.5}] [expr {$dx + 0.15}] [expr {$e - 0.05}]
    }
    stack $dx $track
    return $dx
}

# take a switch gate to its gate track
proc gatestub {name track} {
    global g
    set x $g($name,x)
    set y $g($name,gate)
    if {$track < $y} {
        rect m1 [expr {$x - 0.15}] [expr {$track - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    } else {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$track + 0.2}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$track - 0.13}] [expr {$x + 0.13}] [expr {$track + 0.13}]
}

# stack vias from metal 2 to metal 4
proc lift {x y} {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# draw a metal 3 track
proc track {x1 x2 y} {
    rect m3 [expr {min($x1, $x2) - 0.25}] [expr {$y - 0.05}] [expr {max($x1, $x2) + 0.25}] [expr {$y + 0.41}]
}

# start the cell
puts "tia_replica: placing devices"
file mkdir build/layout
cellname rename (UNNAMED) tia_replica
load tia_replica
drc off

foreach {name kind} {M1 nfet M2 nfet MP pfet MF nfet MN nfet MLS pfet MCL nfet MSF pfet} {
    measure $name $kind
}
set margin 0.47
set ring [expr {$margin + 1.43}]
set evenbelow {viadrn +40 viasrc -40}
set evenabove {viadrn -40 viasrc +40}

# place the follower sink along the bottom
place MN $g(MN,outx) 0 viagb 100

# place the follower in its own p-well, then M1, M2 and the clamp in its own
set row [expr {$g(MN,outy) + 0.5 + $g(MF,outy) + $ring}]
place MF [expr {$g(MF,outx) + $ring}] $row viagb 100
isolate MF $margin
set x [expr {$g(MF,x) + $g(MF,outx) + $ring + 0.6 + $g(M1,outx)}]
place M1 $x $row viagb 100
set x [expr {$x + $g(M1,outx) + 1.2 + $g(M2,outx)}]
place M2 $x $row {*}$evenabove
set x [expr {$x + $g(M2,outx) + 1.2 + $ring + $g(MCL,outx)}]
place MCL $x $row viagt 100 {*}$evenabove
isolate MCL $margin

# place the follower-drain switch above, and the load and level shift above it
set top [expr {$row + $g(MF,outy) + $margin + 1.03}]
set rowc [expr {$top + 0.7 + $g(MSF,ringy)}]
place MSF [expr {$g(MF,x) - $g(MF,half) - 1.0 + $g(MSF,half)}] $rowc viagb 100 viagt 100 {*}$evenbelow
set rowd [expr {$rowc + $g(MSF,outy) + 0.3 + $g(MP,outy)}]
place MP [expr {$g(MF,x) - 1.6}] $rowd {*}$evenbelow
place MLS $g(MCL,x) $rowd {*}$evenbelow

# place the test-mode switches on both sides of a routing channel
set left [expr {$g(MSF,x) + $g(MSF,outx) + 2.5}]
set nfets {MIN 1 0.15 MTN_vbp 1 0.15 MTN_vbls 1 0.15 MTN_vbn 1 0.15 MTN_vbc 1 0.15 MOFF_vbn 1 0.15 MOFF_vbc 1 0.15 MOFF_iin 1 0.15}
set pfets {MIP 2 0.15 MTP_vbp 2 0.35 MTP_vbls 2 0.35 MTP_vbn 2 0.15 MTP_vbc 2 0.15 MOFF_vbp 1 0.15 MOFF_vbls 1 0.15}
set k 0
foreach {name w l} $nfets {
    single $name nfet $w $l [expr {$left + 3.6 * $k}] 0
    incr k
}
set k 0
foreach {name w l} $pfets {
    single $name pfet $w $l [expr {$left + 1.8 + 3.6 * $k}] $rowc
    incr k
}
set right [expr {$left + 3.6 * 7 + 1.3}]

# merge the p-fet n-wells with the deep n-well rings
# Every p-fet body is on vdd, and a separate n-well would need 4.5 um from a deep n-well.
rect nwell [expr {$g(MF,x) - $g(MF,outx) - $ring - 0.4}] [expr {$top - 0.2}] [expr {$right - 0.2}] [expr {$rowd + $g(MP,outy) - 0.2}]

# resistor block, three RLS rows, then RF and RL
set block [expr {$right + 8.5}]
set pitch [expr {2 * (5.73 / 2.0 + 0.775) + 0.3}]
set y [expr {0.8}]
foreach {k column line} {0 0 0 1 1 0 2 2 0 3 2 1 4 1 1 5 0 1 6 0 2 7 1 2} {
    resistor RLS$k [expr {$block + $pitch / 2.0 + $pitch * $column}] [expr {$y + 7.81 * $line}]
}
set pitch [expr {2 * (1.41 / 2.0 + 0.775) + 0.3}]
set yrf [expr {$y + 7.81 * 2 + 3.755 + 0.3 + 7.005}]
set yrl [expr {$yrf + 7.005 + 0.3 + 4.855}]
foreach k {0 1 2 3 4 5 6 7} {
    resistor RF$k [expr {$block + $pitch / 2.0 + $pitch * $k}] $yrf
    resistor RL$k [expr {$block + $pitch / 2.0 + $pitch * $k}] $yrl
}

# capacitors, CC over the resistors and CF below them
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
box values 0 0 0 0
getcell $cell child 0 0 parent [um [expr {$block + 17.0}]] [um [expr {$yrf + 3.0}]]
identify CC
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5 l 5]
box values 0 0 0 0
getcell $cell child 0 0 parent [um [expr {$block + 3.5}]] [um -6.5]
identify CF

puts "tia_replica: wiring"
foreach {name side} {MN 1 MF -1 M1 1 M2 1 MCL -1 MSF 1 MP 1 MLS 1} {
    gates $name $side
}

# wire vss to the sink, M1 and their rings, and up to the vss track
strap MN 0 -1
ringvias MN -1
rect m2 [expr {[strip MN 0] - 0.16}] -3.6 [expr {[strip MN $g(MN,nf)] + 0.16}] -0.5
strap M1 0 -1
ringvias M1 -1
rect m2 [expr {[strip M1 0] - 0.16}] [expr {$row - 3.5}] [expr {[strip M1 $g(M1,nf)] + 0.16}] [expr {$row - 0.5}]
set xvss $g(M1,x)
rect via2 [expr {$xvss - 0.3}] -3.3 [expr {$xvss + 0.3}] -2.9
rect via2 [expr {$xvss - 0.3}] [expr {$row - 3.35}] [expr {$xvss + 0.3}] [expr {$row - 3.07}]
rect m3 [expr {$xvss - 0.4}] -3.35 [expr {$xvss + 0.4}] [expr {$row - 3.0}]

# wire fs between the sink, the follower and its p-well
strap MN 1 1
strap MF 0 -1
ringvias MF -1
rect m2 [expr {[strip MF 0] - 0.16}] 0.5 [expr {[strip MF $g(MF,nf)] + 0.16}] [expr {$row - 0.5}]

# wire fd between the follower and MSF
strap MF 1 1
strap MSF 0 -1
rect m2 [expr {[strip MF 0] - 0.16}] [expr {$row + 0.5}] [expr {[strip MF $g(MF,nf)] + 0.16}] [expr {$rowc - 0.5}]

# wire vdd between MSF, its ring, the load and the level shift
strap MSF 1 1
ringvias MSF 1
strap MP 0 -1
strap MLS 0 -1
foreach name {MP MLS} {
    rect m2 [expr {[strip $name 0] - 0.16}] [expr {$rowc + 0.5}] [expr {[strip $name $g($name,nf)] + 0.16}] [expr {$rowd - 0.5}]
}

# wire nc between M1 and M2
strap M1 1 1
strap M2 0 1
rect m2 [expr {[strip M1 $g(M1,nf)] - 0.2}] [expr {$row + 0.5}] [expr {[strip M2 0] + 0.2}] [expr {$row + 1.8}]

# wire the clamp, iin below and out above with its p-well
strap MCL 1 -1
strap MCL 0 1
ringvias MCL 1
set y [expr {$row + $g(MCL,ringy)}]
rect m1 [expr {$g(MCL,x) - 0.3}] [expr {$y - 0.18}] [expr {$g(MCL,x) + 0.3}] [expr {$y + 0.18}]
rect via1 [expr {$g(MCL,x) - 0.2}] [expr {$y - 0.13}] [expr {$g(MCL,x) + 0.2}] [expr {$y + 0.13}]
rect m2 [expr {$g(MCL,spine) - 0.2}] [expr {$row - 1.8}] [expr {[strip MCL 0]}] [expr {$row - 0.5}]
rect via1 [expr {$g(MCL,spine) - 0.13}] [expr {$row - 1.3}] [expr {$g(MCL,spine) + 0.13}] [expr {$row - 0.7}]
rect m2 [expr {[strip MCL 0] - 0.16}] [expr {$row + 0.5}] [expr {[strip MCL 1] + 0.16}] [expr {$row + $g(MCL,ringy)}]

# wire vc on the cascode's lower strips
strap M2 1 -1

# wire out on the level shift's upper strips, and vc on the load's
strap MLS 1 1
strap MP 1 1

# channel tracks, bottom to top
# The order keeps every metal 3 riser clear of the other tracks.
foreach {net y} {
    fs 1.5 vbnr 2.3 vbp 3.1 vbls 3.9 vbn 4.7 vss 5.5 vbc 6.3 iin 7.1
    vc 8.0 vbcr 9.0 out 10.0 test_en_b 10.8 vblsr 11.6 vbpr 12.4 vdd 13.2
} {
    set t($net) $y
    set ends($net) {}
}

# connect the switches to the channel
set nets {
    MIN {test_en_b vss} MTN_vbp {vbp vbpr} MTN_vbls {vbls vblsr} MTN_vbn {vbn vbnr}
    MTN_vbc {vbc vbcr} MOFF_vbn {vbnr vss} MOFF_vbc {vbcr vss} MOFF_iin {iin vss}
    MIP {vdd test_en_b} MTP_vbp {vbp vbpr} MTP_vbls {vbls vblsr} MTP_vbn {vbn vbnr}
    MTP_vbc {vbc vbcr} MOFF_vbp {vdd vbpr} MOFF_vbls {vdd vblsr}
}
foreach {name pair} $nets {
    lappend ends([lindex $pair 0]) [stub $name -1 $t([lindex $pair 0])]
    lappend ends([lindex $pair 1]) [stub $name 1 $t([lindex $pair 1])]
}

# gate tracks below the n-fets and above the p-fets
set gn(test_en) -2.2
set gn(test_en_b) -3.0
set gp(test_en) [expr {$rowc + 2.6}]
set gp(test_en_b) [expr {$rowc + 3.4}]
foreach {name net} {MIN test_en MTN_vbp test_en MTN_vbls test_en MTN_vbn test_en MTN_vbc test_en MOFF_vbn test_en_b MOFF_vbc test_en_b MOFF_iin test_en_b} {
    gatestub $name $gn($net)
}
foreach {name net} {MIP test_en MTP_vbp test_en_b MTP_vbls test_en_b MTP_vbn test_en_b MTP_vbc test_en_b MOFF_vbp test_en MOFF_vbls test_en} {
    gatestub $name $gp($net)
}
set rise(test_en) [expr {$right + 0.3}]
set rise(test_en_b) [expr {$right + 1.1}]
foreach net {test_en test_en_b} {
    set x $rise($net)
    rect m2 [expr {$left - 0.3}] [expr {$gn($net) - 0.25}] [expr {$x + 0.2}] [expr {$gn($net) + 0.25}]
    rect m2 [expr {$x - 0.2}] [expr {$gn($net) - 0.25}] [expr {$x + 0.2}] [expr {$gp($net) + 0.25}]
}
rect m2 [expr {$left + 1.5}] [expr {$gp(test_en) - 0.25}] [expr {$rise(test_en) + 0.2}] [expr {$gp(test_en) + 0.25}]
rect m2 [expr {$g(MSF,spine) - 0.2}] [expr {$gp(test_en_b) - 0.25}] [expr {$rise(test_en_b) + 0.2}] [expr {$gp(test_en_b) + 0.25}]
rect m1 [expr {$g(MSF,spine) - 0.15}] $rowc [expr {$g(MSF,spine) + 0.15}] [expr {$gp(test_en_b) + 0.2}]
rect via1 [expr {$g(MSF,spine) - 0.13}] [expr {$gp(test_en_b) - 0.13}] [expr {$g(MSF,spine) + 0.13}] [expr {$gp(test_en_b) + 0.13}]
set x $rise(test_en_b)
rect via2 [expr {$x - 0.14}] [expr {$t(test_en_b) + 0.04}] [expr {$x + 0.14}] [expr {$t(test_en_b) + 0.32}]
lappend ends(test_en_b) $x

# connect the amplifier's nets to the channel
# vss rises on metal 3 from the sink's strap, and the bias lines rise to the top row.
lappend ends(vss) $xvss
lappend ends(fs) [expr {[strip MN $g(MN,nf)] - 0.3}]
rect via2 [expr {[strip MN $g(MN,nf)] - 0.44}] [expr {$t(fs) + 0.04}] [expr {[strip MN $g(MN,nf)] - 0.16}] [expr {$t(fs) + 0.32}]
drop $g(MN,spine) $t(vbnr)
lappend ends(vbnr) $g(MN,spine)
drop $g(M1,spine) $t(iin)
drop $g(MCL,spine) $t(iin)
lappend ends(iin) $g(M1,spine) $g(MCL,spine)
drop $g(MF,spine) $t(vc)
rect via2 [expr {$g(M2,x) - 0.14}] [expr {$t(vc) + 0.04}] [expr {$g(M2,x) + 0.14}] [expr {$t(vc) + 0.32}]
lappend ends(vc) $g(MF,spine)
drop $g(M2,spine) $t(vbcr)
lappend ends(vbcr) $g(M2,spine)
rect via2 [expr {$g(MCL,x) - 0.14}] [expr {$t(out) + 0.04}] [expr {$g(MCL,x) + 0.14}] [expr {$t(out) + 0.32}]
lappend ends(out) $g(MCL,x)

# raise vc, out and the two top-row bias lines through the MSF row
set x $g(MF,spine)
rect m3 [expr {$x - 0.2}] $t(vc) [expr {$x + 0.2}] [expr {$rowd + 1.6}]
rect via2 [expr {$x - 0.14}] [expr {$rowd + 1.0}] [expr {$x + 0.14}] [expr {$rowd + 1.5}]
set x $g(MCL,x)
rect m3 [expr {$x - 0.2}] $t(out) [expr {$x + 0.2}] [expr {$rowd + 1.6}]
rect via2 [expr {$x - 0.14}] [expr {$rowd + 1.0}] [expr {$x + 0.14}] [expr {$rowd + 1.5}]
set x $g(MLS,spine)
rect m3 [expr {$x - 0.2}] $t(vblsr) [expr {$x + 0.2}] [expr {$rowd + 0.4}]
stack $x $rowd
lappend ends(vblsr) $x
set x [expr {$g(MLS,spine) + 1.1}]
set high [expr {$rowd + $g(MP,outy) + 1.0}]
rect m3 [expr {$x - 0.2}] $t(vbpr) [expr {$x + 0.2}] [expr {$high + 0.41}]
track $g(MP,spine) $x $high
rect m1 [expr {$g(MP,spine) - 0.15}] $rowd [expr {$g(MP,spine) + 0.15}] [expr {$high + 0.2}]
stack $g(MP,spine) $high
lappend ends(vbpr) $x

# tie the vdd track to MSF's ring
set x [expr {$g(MSF,x) + $g(MSF,half) - 0.3}]
set ringy [expr {$rowc - $g(MSF,ringy)}]
rect m1 [expr {$x - 0.3}] [expr {$ringy - 0.5}] [expr {$x + 0.3}] [expr {$ringy + 0.1}]
stack $x [expr {$ringy + 0.0}]
rect m3 [expr {$x - 0.2}] $t(vdd) [expr {$x + 0.2}] [expr {$ringy + 0.4}]
lappend ends(vdd) $x

# carry six nets on metal 4 down the resistor block's left edge
set v 0
foreach net {fs vss iin out vdd vc} {
    set edge($net) [expr {$right + 2.3 + 1.0 * $v}]
    lappend ends($net) $edge($net)
    incr v
}
foreach net [array names t] {
    if {[llength $ends($net)]} {
        track [tcl::mathfunc::min {*}$ends($net)] [tcl::mathfunc::max {*}$ends($net)] $t($net)
    }
}

# join a resistor chain's heads on metal 1
proc link {a sa b sb} {
    global g
    set ya [expr {$g($a,y) + $sa * ([get $a l] / 2.0 + 0.9)}]
    set yb [expr {$g($b,y) + $sb * ([get $b l] / 2.0 + 0.9)}]
    set half [expr {[get $a w] / 2.0 - 0.1}]
    rect m1 [expr {min($g($a,x), $g($b,x)) - $half}] [expr {min($ya, $yb) - 0.6}] \
        [expr {max($g($a,x), $g($b,x)) + $half}] [expr {max($ya, $yb) + 0.6}]
}
foreach {a sa b sb} {0 1 1 1 1 -1 2 -1 2 1 3 -1 3 1 4 1 4 -1 5 -1 5 1 6 -1 6 1 7 1} {
    link RLS$a $sa RLS$b $sb
}
foreach chain {RF RL} {
    foreach {a sa b sb} {0 1 1 1 1 -1 2 -1 2 1 3 1 3 -1 4 -1 4 1 5 1 5 -1 6 -1 6 1 7 1} {
        link $chain$a $sa $chain$b $sb
    }
}

# bring a chain's end out to its metal 4 line
proc tap {name net upper} {
    global g edge
    set l [get $name l]
    set low [expr {$g($name,y) - $l / 2.0 - 1.85}]
    set y1 [expr {$upper ? $low + 1.0 : $low}]
    set y2 [expr {$upper ? $low + 1.75 : $low + 0.75}]
    head $name -1 $y1 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect m2 $edge($net) [expr {$y - 0.3}] $g($name,x) [expr {$y + 0.3}]
    lift $edge($net) $y
    return $y
}
set span(fs) [list $t(fs) [tap RLS7 fs 1]]
set span(out) [list $t(out) [tap RLS0 out 1] [tap RF7 out 0] -6.5]
set span(iin) [list $t(iin) [tap RF0 iin 1] -6.5]
set span(vdd) [list $t(vdd) [tap RL0 vdd 1]]
set span(vc) [list $t(vc) [tap RL7 vc 0] [expr {$yrf + 3.0}]]
set span(vss) [list $t(vss) [expr {$yrf + 5.0}]]
foreach net {fs vss iin out vdd vc} {
    set x $edge($net)
    rect via3 [expr {$x - 0.16}] [expr {$t($net) + 0.02}] [expr {$x + 0.16}] [expr {$t($net) + 0.34}]
    rect m4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$span($net)] - 0.3}] [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$span($net)] + 0.4}]
}

# plates of CC and CF
set x $edge(vss)
rect via3 [expr {$x - 0.16}] [expr {$yrf + 4.84}] [expr {$x + 0.16}] [expr {$yrf + 5.16}]
rect m3 [expr {$x - 0.3}] [expr {$yrf + 4.7}] [expr {$block + 2.5}] [expr {$yrf + 5.3}]
rect m4 $edge(vc) [expr {$yrf + 2.7}] [expr {$block + 3.0}] [expr {$yrf + 3.3}]
set x $edge(iin)
rect via3 [expr {$x - 0.16}] -6.66 [expr {$x + 0.16}] -6.34
rect m3 [expr {$x - 0.3}] -6.8 [expr {$block + 1.0}] -6.2
rect m4 $edge(out) -6.8 [expr {$block + 2.0}] -6.2

# label the ports
pin vss m3 [expr {$xvss - 0.3}] $t(vss) [expr {$xvss + 0.3}] [expr {$t(vss) + 0.36}]
pin vdd m3 [expr {$edge(vdd) - 2.0}] $t(vdd) [expr {$edge(vdd) - 1.5}] [expr {$t(vdd) + 0.36}]
pin vc m3 [expr {$g(MF,spine) + 0.5}] $t(vc) [expr {$g(MF,spine) + 1.0}] [expr {$t(vc) + 0.36}]
pin iin m3 [expr {$g(M1,spine) + 0.5}] $t(iin) [expr {$g(M1,spine) + 1.0}] [expr {$t(iin) + 0.36}]
foreach net {vbp vbls vbn vbc} {
    set x [tcl::mathfunc::min {*}$ends($net)]
    pin $net m3 [expr {$x - 0.2}] $t($net) [expr {$x + 0.2}] [expr {$t($net) + 0.36}]
}
pin test_en m2 [expr {$rise(test_en) - 0.2}] 0 [expr {$rise(test_en) + 0.2}] 0.5

# write the cell
select top cell
set bounds [box values]
puts [format "tia_replica: %.2f um by %.2f um" \
    [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]]
drc on
drc check
drc catchup
puts "tia_replica: [drc list count total] Magic DRC errors"
gds write $output.gds
puts "tia_replica: wrote $output.gds"
quit -noprompt
