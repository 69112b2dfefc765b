# tia_replica layout

# shared drawing procedures and the amplifier
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] amplifier.tcl]
dict set size MSN {w 400 l 0.15 nf 80}
dict set size MSF {w 1600 l 0.35 nf 320}
dict set size MSET {w 4 l 0.35 nf 1}
set output build/layout/tia_replica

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

# run a gate spine's metal 1 from y = from to a track at y, and stack up to it
proc climb {x from y} {
    rect m1 [expr {$x - 0.15}] [expr {min($from, $y - 0.5)}] [expr {$x + 0.15}] [expr {max($from, $y - 0.1)}]
    stack $x $y
}

# draw a metal 3 track
proc track {x1 x2 y} {
    rect m3 [expr {min($x1, $x2) - 0.25}] [expr {$y - 0.05}] [expr {max($x1, $x2) + 0.25}] [expr {$y + 0.41}]
}

# drop a metal 3 to metal 4 via onto a track
proc via3on {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y + 0.02}] [expr {$x + 0.16}] [expr {$y + 0.34}]
}

# start the cell
puts "tia_replica: placing and wiring the amplifier"
file mkdir build/layout
cellname rename (UNNAMED) tia_replica
load tia_replica
drc off

# draw the core's amplifier, with its bias gates on the switched lines
amplifier {in iin vbp vbpr vbc vbcr vbls vblsr fd fd fn fn} {iin vc vbn vgl vdd vss}
set row $g(MF,y)
set evenbelow {viadrn +40 viasrc -40}
foreach {name kind} {MSN nfet MSF pfet MSET pfet} {
    measure $name $kind
}

# place the sink's switch beside the sink, their drain straps in line
puts "tia_replica: placing the switches and CIN"
place MSN [expr {$g(MN,x) + $g(MN,outx) + 0.6 + $g(MSN,outx)}] 0 viagb 100 {*}$evenbelow

# place MSET beside RLS, its drain strap in line with out's
place MSET [expr {$g(RLS,x) + $g(RLS,outx) + 1.75 + $g(MSET,outx)}] $g(MLS,y) {*}$evenbelow

# place the test-mode switches on both sides of a routing channel
set left [expr {$g(MSN,x) + $g(MSN,outx) + 2.3}]
set rowc 12.4
set nfets {MIN 1 0.15 MTN_vbp 1 0.15 MTN_vbls 1 0.15 MTN_vbc 1 0.15 MOFF_vbc 1 0.15 MOFF_iin 1 0.15}
set pfets {MIP 2 0.15 MTP_vbp 2 0.35 MTP_vbls 2 0.35 MTP_vbc 2 0.15 MOFF_vbp 1 0.15 MOFF_vbls 1 0.15}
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
set right [expr {$left + 3.6 * 5 + 3.1}]
set rise(test_en) [expr {$right + 0.3}]
set rise(test_en_b) [expr {$right + 1.1}]

# place CIN beside the switches, down to the sink's vss strap
# Metal 3 of other nets keeps 1.34 um from its capm (capm.11).
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
set cinx [expr {$rise(test_en_b) + 1.6 + 15.93}]
set ciny [expr {-3.6 + 15.2}]
box values 0 0 0 0
getcell $cell child 0 0 parent [um $cinx] [um $ciny]
identify CIN

# place MSF across the top, its left end in line with the load's
set y [expr {max($g(RL,y) + $g(RL,outy), $ciny + 15.2) + 0.3 + $g(MSF,outy)}]
place MSF [expr {$g(MP,x) - $g(MP,outx) + $g(MSF,outx)}] $y viagb 100 viagt 100 {*}$evenbelow
set base [expr {$g(MSF,y) - $g(MSF,outy) + 0.2}]

# merge the pfet n-wells with MSF's, which its ring ties to vdd
rect nwell [expr {$left + 0.4}] [expr {$rowc - 0.5}] [expr {$right - 0.2}] $base
rect nwell [expr {$g(MSET,x) - $g(MSET,outx)}] $g(MSET,y) [expr {$g(MSET,x) + $g(MSET,outx)}] $base

puts "tia_replica: wiring"
foreach {name side} {MSN 1 MSF -1 MSET 1} {
    gates $name $side
}

# wire fn from the sink to MSN, and vss to MSN's ring
strap MSN 1 1
ringvias MSN -1
rect m2 [strip MN $g(MN,nf)] 0.5 [strip MSN 0] [expr {$g(MN,finger) / 2.0 - 0.2}]
rect m2 [strip MN $g(MN,nf)] -3.6 [strip MSN 0] [expr {-$g(MSN,ringy) + 0.2}]

# wire fs on metal 4 from the follower's sheet, the foot of RLS's riser and MSN
# The bus runs between the sink and the row above it, over the amplifier's
# metal 3, and stops short of the gate lines' risers above MSN.
strap MSN 0 -1
set x1 [expr {$g(MF,x) - 6.0}]
set x2 [expr {$g(MF,x) + 6.0}]
rect m3 $x1 3.0 $x2 4.2
rect via2 [expr {$x1 + 0.1}] 3.1 [expr {$x2 - 0.1}] 4.1
rect via3 [expr {$x1 + 0.1}] 3.1 [expr {$x2 - 0.1}] 4.1
set x $g(RLS,x)
rect via3 [expr {$x - 0.35}] 3.1 [expr {$x + 0.35}] 4.1
set x1 [expr {[strip MSN 0] + 0.1}]
set x2 [expr {[strip MSN $g(MSN,nf)] - 3.0}]
rect m3 $x1 -2.2 $x2 4.2
rect via2 [expr {$x1 + 0.1}] -2.1 [expr {$x2 - 0.1}] -0.7
rect via3 [expr {$x1 + 0.1}] 3.1 [expr {$x2 - 8.0}] 4.1
rect m4 [expr {$g(MF,x) - 6.1}] 2.95 [expr {$x2 - 7.9}] 4.25

# wire fd from the follower's sheet to MSF, up the left edge on metal 3
strap MSF 1 1
set x [expr {$g(MP,x) - $g(MP,outx) - 1.8}]
set top [expr {$g(MSF,y) + 2.3}]
rect m2 [expr {$x - 0.5}] 12.6 [expr {[strip MF 0] + 0.1}] 13.6
rect m2 [expr {$x - 0.5}] [expr {$g(MSF,y) + 0.5}] [strip MSF 0] $top
rect m3 [expr {$x - 0.5}] 12.6 [expr {$x + 0.5}] $top
rect via2 [expr {$x - 0.3}] 12.8 [expr {$x + 0.3}] 13.4
rect via2 [expr {$x - 0.3}] [expr {$g(MSF,y) + 0.7}] [expr {$x + 0.3}] [expr {$top - 0.2}]

# wire vdd to MSF, its ring, and down on metal 2 to the level shift and MSET
strap MSF 0 -1
ringvias MSF -1
rect m2 [expr {[strip MSF 0] - 0.16}] [expr {$base - 0.165}] [expr {[strip MSF $g(MSF,nf)] + 0.16}] [expr {$g(MSF,y) - 0.5}]
foreach offset {-9 -3 4 10} {
    set x [expr {$g(MLS,x) + $offset}]
    rect m2 [expr {$x - 0.5}] [expr {$g(MLS,y) + $g(MLS,ringy)}] [expr {$x + 0.5}] $base
}
strap MSET 1 1
rect m2 [expr {[strip MSET 0] - 0.16}] [expr {$g(MSET,y) + 0.5}] [expr {[strip MSET 1] + 0.16}] $base

# wire out from RLS's lower head to MSET
strap MSET 0 -1
rect m2 [expr {$g(RLS,x) + 2.4}] [expr {$g(MSET,y) - 1.8}] [strip MSET 0] [expr {$g(MSET,y) - 0.5}]

# channel tracks, bottom to top
# vss is lowest, since its riser runs down to MSN's ring.
foreach {net y} {
    vss 1.5 vbp 2.3 vbls 3.1 vbc 3.9 vbcr 4.7 test_en_b 5.5 vblsr 6.3 vbpr 7.1 iin 8.3 vdd 9.1
} {
    set t($net) $y
    set ends($net) {}
}

# wire iin from the input sink's strap to its track, level with the strap
set x [expr {[strip MB $g(MB,nf)] + 0.45}]
rect m2 [strip MB $g(MB,nf)] [expr {$row - 1.3}] [expr {$x + 0.3}] [expr {$row - 0.5}]
rect via2 [expr {$x - 0.14}] [expr {$t(iin) + 0.04}] [expr {$x + 0.14}] [expr {$t(iin) + 0.32}]
lappend ends(iin) $x

# connect the switches to the channel
set nets {
    MIN {test_en_b vss} MTN_vbp {vbp vbpr} MTN_vbls {vbls vblsr} MTN_vbc {vbc vbcr}
    MOFF_vbc {vbcr vss} MOFF_iin {iin vss}
    MIP {vdd test_en_b} MTP_vbp {vbp vbpr} MTP_vbls {vbls vblsr} MTP_vbc {vbc vbcr}
    MOFF_vbp {vdd vbpr} MOFF_vbls {vdd vblsr}
}
foreach {name pair} $nets {
    lappend ends([lindex $pair 0]) [stub $name -1 $t([lindex $pair 0])]
    lappend ends([lindex $pair 1]) [stub $name 1 $t([lindex $pair 1])]
}

# gate tracks below the n-fets and above the p-fets, the n-fets' test_en
# reaching back to MSN's gate
set gn(test_en) -2.2
set gn(test_en_b) -3.0
set gp(test_en) [expr {$rowc + 2.6}]
set gp(test_en_b) [expr {$rowc + 3.4}]
foreach {name net} {MIN test_en MTN_vbp test_en MTN_vbls test_en MTN_vbc test_en MOFF_vbc test_en_b MOFF_iin test_en_b} {
    gatestub $name $gn($net)
}
foreach {name net} {MIP test_en MTP_vbp test_en_b MTP_vbls test_en_b MTP_vbc test_en_b MOFF_vbp test_en MOFF_vbls test_en} {
    gatestub $name $gp($net)
}
set west(test_en) [expr {$g(MSN,spine) - 0.3}]
set west(test_en_b) [expr {$left - 0.3}]
foreach net {test_en test_en_b} {
    set x $rise($net)
    rect m2 $west($net) [expr {$gn($net) - 0.25}] [expr {$x + 0.2}] [expr {$gn($net) + 0.25}]
    rect m2 [expr {$x - 0.2}] [expr {$gn($net) - 0.25}] [expr {$x + 0.2}] [expr {$gp($net) + 0.25}]
    rect m2 [expr {$left + 1.5}] [expr {$gp($net) - 0.25}] [expr {$x + 0.2}] [expr {$gp($net) + 0.25}]
}
rect via1 [expr {$g(MSN,spine) - 0.13}] [expr {$gn(test_en) - 0.13}] [expr {$g(MSN,spine) + 0.13}] [expr {$gn(test_en) + 0.13}]
set x $rise(test_en_b)
rect via2 [expr {$x - 0.14}] [expr {$t(test_en_b) + 0.04}] [expr {$x + 0.14}] [expr {$t(test_en_b) + 0.32}]
lappend ends(test_en_b) $x

# take vss down to MSN's ring, and vdd up to MSF
set x [expr {[strip MSN $g(MSN,nf)] - 0.45}]
rect m2 [expr {$x - 0.6}] -3.6 [expr {$x + 0.6}] -3.0
rect via2 [expr {$x - 0.14}] -3.44 [expr {$x + 0.14}] -3.16
rect m3 [expr {$x - 0.4}] -3.6 [expr {$x + 0.4}] $t(vss)
lappend ends(vss) $x
set x [expr {$left - 0.5}]
rect m3 [expr {$x - 0.3}] $t(vdd) [expr {$x + 0.3}] [expr {$base + 0.9}]
rect via2 [expr {$x - 0.14}] [expr {$base + 0.45}] [expr {$x + 0.14}] [expr {$base + 0.73}]
lappend ends(vdd) $x

# CIN: vss runs into its lower plate, iin up to its upper plate
set x [expr {$cinx - 15.93}]
lappend ends(vss) [expr {$x + 0.5}]
lappend ends(iin) [expr {$x - 1.5}]
via3on [expr {$x - 1.5}] $t(iin)
rect m4 [expr {$x - 1.8}] [expr {$t(iin) - 0.05}] [expr {$x + 1.0}] [expr {$t(iin) + 0.41}]

# take the switched gate lines up on metal 4 to tracks above the amplifier
# Each goes west to its gates: test_en_b to MSF, the others to MP and MSET, M2
# and MLS.
set k 0
foreach {net band} {vbcr 25.0 test_en_b 23.4 vblsr 25.8 vbpr 24.2} {
    set x [expr {[strip MSN $g(MSN,nf)] - 5.0 + 1.2 * $k}]
    lappend ends($net) $x
    via3on $x $t($net)
    via3on $x $band
    rect m4 [expr {$x - 0.3}] [expr {$t($net) - 0.1}] [expr {$x + 0.3}] [expr {$band + 0.46}]
    set b($net) $band
    set reach($net) $x
    incr k
}
climb $g(MSF,spine) [expr {$g(MSF,y) - $g(MSF,pad)}] $b(test_en_b)
climb $g(MP,spine) [expr {$g(MP,y) + $g(MP,pad)}] $b(vbpr)
climb $g(MSET,spine) [expr {$g(MSET,y) + $g(MSET,pad)}] $b(vbpr)
climb $g(M2,spine) [expr {$g(M2,y) + $g(M2,pad)}] $b(vbcr)
climb $g(MLS,spine) [expr {$g(MLS,y) + $g(MLS,pad)}] $b(vblsr)
track $g(MSF,spine) $reach(test_en_b) $b(test_en_b)
track $g(MP,spine) $reach(vbpr) $b(vbpr)
track $g(M2,spine) $reach(vbcr) $b(vbcr)
track $g(MLS,spine) $reach(vblsr) $b(vblsr)

# draw the channel tracks
foreach net [array names t] {
    track [tcl::mathfunc::min {*}$ends($net)] [tcl::mathfunc::max {*}$ends($net)] $t($net)
}

# label the switched bias ports and test_en
foreach net {vbp vbls vbc} {
    set x [tcl::mathfunc::min {*}$ends($net)]
    pin $net m3 [expr {$x - 0.2}] $t($net) [expr {$x + 0.2}] [expr {$t($net) + 0.36}]
}
pin test_en m2 [expr {$rise(test_en) - 0.2}] 0 [expr {$rise(test_en) + 0.2}] 0.5

# name the inner nets that the amplifier does not
netlabel fn {} m2 [expr {[strip MSN 0] - 1.0}] 1.0 [strip MSN 0] 1.8
netlabel fs {} m3 [expr {[strip MSN 0] + 1.0}] 0.0 [expr {[strip MSN 0] + 2.0}] 1.0
netlabel fd {} m3 [expr {$g(MP,x) - $g(MP,outx) - 2.2}] 13.0 [expr {$g(MP,x) - $g(MP,outx) - 1.4}] 14.0
netlabel test_en_b {} m2 $left -3.2 [expr {$left + 1.0}] -2.8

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
