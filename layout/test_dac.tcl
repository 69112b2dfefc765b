# test_dac layout

set output build/layout/test_dac

# shared drawing procedures
source [file join [file dirname [info script]] draw.tcl]

# unit array, from the bottom row up
# Each letter is one unit cell (source MS over cascode MC): 0 to 3 for the bits,
# R for the reference diode cells, D for a dummy. The inner 4 by 5 cells are
# point-symmetric about the centre for every bit and the reference, except bit
# 0 and its dummy partner. A ring of dummies surrounds them.
set array {
    {D D D D D D D}
    {D 3 2 1 R 3 D}
    {D R 3 D 3 2 D}
    {D 2 3 0 3 R D}
    {D 3 R 1 2 3 D}
    {D D D D D D D}
}

# device rows, from the bottom up
# Each entry gives the name, kind, width, length and fingers, the nets of the
# even and odd strips, the gate's net and the body's tie (1 to the even strips,
# 0 through the row's n-well, iso in its own p-well). The even strips go to the
# channel below the row and the odd ones to the channel above it.
set rows {}
set row {}
foreach bit {0 1 2 3} {
    lappend row [list MNA$bit nfet 0.42 0.15 1 vss codeb\[$bit\] code\[$bit\] 1]
    lappend row [list MNB$bit nfet 0.42 0.15 1 vss codebuf\[$bit\] codeb\[$bit\] 1]
}
lappend row {MNT nfet 0.42 0.15 1 vss test_enb test_en 1}
lappend row {MK4 nfet 0.42 0.15 1 vss kick test_enb 1}
lappend row {MZ nfet 0.42 0.5 1 vss idac test_enb 1}
lappend row {MK3 nfet 0.42 0.5 1 vss vbp kick 1}
lappend row {MK1 nfet 2 0.5 1 vss kick idac 1}
lappend row {MFS nfet 0.42 2 1 vss vbp test_en 1}
lappend rows $row
lappend rows {
    {MF nfet 120 0.15 12 vbp vdd idac iso}
    {MSW nfet 36 0.15 8 iout dac_out test_en iso}
}
set row {}
foreach bit {0 1 2 3} {
    lappend row [list MPA$bit pfet 0.84 0.15 1 vdd codeb\[$bit\] code\[$bit\] 1]
    lappend row [list MPB$bit pfet 0.84 0.15 1 vdd codebuf\[$bit\] codeb\[$bit\] 1]
}
lappend row {MPT pfet 0.84 0.15 1 vdd test_enb test_en 1}
lappend row {MPU pfet 1 0.5 1 vdd vbp test_en 1}
lappend row {MK2 pfet 0.42 4 1 vdd kick test_enb 1}
lappend row {MPO pfet 0.42 1 1 vdd dac_out test_en 1}
foreach bit {0 1 2 3} width {2 4 8 16} fingers {1 1 2 4} {
    lappend row [list MO$bit pfet $width 0.35 $fingers y$bit dac_out codeb\[$bit\] 0]
    lappend row [list MD$bit pfet $width 0.35 $fingers y$bit vss codebuf\[$bit\] 0]
}
lappend rows $row
set index 0
foreach cells $array {
    set row {}
    foreach cell $cells {
        incr index
        switch $cell {
            D {set x vdd; set y vdd; set gate vdd}
            R {set x xr; set y idac; set gate vbp}
            default {set x x$cell; set y y$cell; set gate vbp}
        }
        lappend row [list MS$index pfet 10 5 1 vdd $x $gate 1]
        lappend row [list MC$index pfet 20 0.5 2 $x $y $gate [expr {$cell eq "D"}]]
    }
    lappend rows $row
}

# start the cell
puts "test_dac: placing devices"
file mkdir build/layout
cellname rename (UNNAMED) test_dac
load test_dac
drc off

set pitch 1.0
set size {}
foreach row $rows {
    foreach device $row {
        lassign $device name kind w l nf
        dict set size $name [dict create w $w l $l nf $nf]
        measure $name $kind
    }
}

# collect the nets of each channel
# Channel k lies below row k: its upper tracks serve row k's even strips and
# gates, its lower tracks row k-1's odd strips.
set count [llength $rows]
for {set k 0} {$k <= $count} {incr k} {
    set upper($k) {}
    set lower($k) {}
}
for {set k 0} {$k < $count} {incr k} {
    foreach device [lindex $rows $k] {
        lassign $device name kind w l nf even odd gate
        foreach net [list $even $gate] {
            if {$net ni $upper($k)} {lappend upper($k) $net}
        }
        set above [expr {$k + 1}]
        if {$odd ni $lower($above)} {lappend lower($above) $odd}
    }
}

# stack the rows and channels
set y 0.0
for {set k 0} {$k <= $count} {incr k} {
    set y [expr {$y + 1.3}]
    foreach net [lreverse $lower($k)] {
        set track($k,lower,$net) [expr {$y + 0.25}]
        set y [expr {$y + $pitch}]
    }
    foreach net [lreverse $upper($k)] {
        set track($k,upper,$net) [expr {$y + 0.25}]
        set y [expr {$y + $pitch}]
    }
    if {$k == $count} break
    set tall 0.0
    foreach device [lindex $rows $k] {
        set tall [expr {max($tall, $g([lindex $device 0],outy))}]
    }
    set gap [expr {[lindex [lindex $rows $k] 0 8] eq "iso" ? 4.0 : 1.3}]
    set center($k) [expr {$y + $gap + $tall}]
    set y [expr {$center($k) + $tall + $gap}]
}

# place each row from the left
set right 0.0
for {set k 0} {$k < $count} {incr k} {
    set x 0.0
    foreach device [lindex $rows $k] {
        lassign $device name kind w l nf even odd gate tie
        set space [expr {$tie eq "iso" ? 5.0 : 0.0}]
        set x [expr {$x + $space + $g($name,outx)}]
        if {$tie eq "0"} {
            place $name $x $center($k)
        } else {
            place $name $x $center($k) viagb 100
        }
        if {$tie eq "iso"} {isolate $name 0.47}
        set x [expr {$x + $g($name,outx) + 0.6 + 0.8 + $space}]
    }
    set right [expr {max($right, $x)}]
    set first($k) [lindex [lindex $rows $k] 0 0]
    set last($k) [lindex [lindex $rows $k] end 0]
}

# merge the pfet n-wells of each row
for {set k 2} {$k < $count} {incr k} {
    set left [expr {$g($first($k),x) - $g($first($k),outx)}]
    set end [expr {$g($last($k),x) + $g($last($k),outx) + 0.8}]
    set tall 0.0
    foreach device [lindex $rows $k] {
        set tall [expr {max($tall, $g([lindex $device 0],outy))}]
    }
    rect nwell $left [expr {$center($k) - $tall}] $end [expr {$center($k) + $tall}]
}

# drop a via 2 onto a track
proc drop {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# note a tap on a net's track
proc tap {k half net x} {
    global track reach
    set y $track($k,$half,$net)
    drop $x $y
    set key $k,$half,$net
    if {[info exists reach($key)]} {
        set reach($key) [expr {min($reach($key), $x)}]
    } else {
        set reach($key) $x
    }
}

# hook the strips of one parity to a bar beside the device and a track
proc hook {name parity side k half net} {
    global g track
    set y $g($name,y)
    set finger $g($name,finger)
    set bar [expr {$y + $side * ($g($name,outy) + 0.3)}]
    set far [expr {$bar + $side * 0.5}]
    if {$finger < 1.5} {
        set v1 [expr {$y - 0.13}]
        set v2 [expr {$y + 0.13}]
    } elseif {$side < 0} {
        set v1 [expr {$y - $finger / 2.0 + 0.1}]
        set v2 [expr {$y - 0.3}]
    } else {
        set v1 [expr {$y + 0.3}]
        set v2 [expr {$y + $finger / 2.0 - 0.1}]
    }
    for {set s $parity} {$s <= $g($name,nf)} {incr s 2} {
        set x [strip $name $s]
        rect m1 [expr {$x - 0.13}] [expr {$y - $finger / 2.0 + 0.02}] [expr {$x + 0.13}] [expr {$y + $finger / 2.0 - 0.02}]
        rect via1 [expr {$x - 0.13}] $v1 [expr {$x + 0.13}] $v2
        rect m2 [expr {$x - 0.165}] [expr {min($v1 - 0.06, $bar)}] [expr {$x + 0.165}] [expr {max($v2 + 0.06, $bar)}]
    }
    rect m2 [expr {[strip $name $parity] - 0.13}] [expr {min($bar, $far)}] \
        [expr {[strip $name [expr {$g($name,nf) - ($g($name,nf) - $parity) % 2}]] + 0.13}] [expr {max($bar, $far)}]
    set x [strip $name $parity]
    set t $track($k,$half,$net)
    rect m2 [expr {$x - 0.2}] [expr {min($far, $t)}] [expr {$x + 0.2}] [expr {max($far, $t)}]
    tap $k $half $net $x
}

# wire every device to its tracks
puts "test_dac: wiring"
for {set k 0} {$k < $count} {incr k} {
    foreach device [lindex $rows $k] {
        lassign $device name kind w l nf even odd gate tie
        hook $name 0 -1 $k upper $even
        hook $name 1 1 [expr {$k + 1}] lower $odd
        if {$tie eq "1" || $tie eq "iso"} {
            ringvias $name -1
            set x [strip $name 0]
            set ring [expr {$g($name,y) - $g($name,ringy)}]
            rect m1 [expr {$x - 0.13}] [expr {$ring - 0.19}] [expr {$x + 0.13}] [expr {$ring + 0.19}]
            rect via1 [expr {$x - 0.13}] [expr {$ring - 0.13}] [expr {$x + 0.13}] [expr {$ring + 0.13}]
        }
        gates $name 1
        set spine $g($name,spine)
        set y $g($name,y)
        rect via1 [expr {$spine - 0.13}] [expr {$y - 0.13}] [expr {$spine + 0.13}] [expr {$y + 0.13}]
        set t $track($k,upper,$gate)
        rect m2 [expr {$spine - 0.165}] $t [expr {$spine + 0.165}] [expr {$y + 0.19}]
        tap $k upper $gate $spine
    }
}

# run one bus on metal 2 for each net, right of the rows
set nets {}
foreach key [array names reach] {
    set net [lindex [split $key ,] 2]
    if {$net ni $nets} {lappend nets $net}
}
set nets [lsort $nets]
set x [expr {$right + 1.0}]
foreach net $nets {
    set bus($net) $x
    set low($net) 1e9
    set high($net) -1e9
    set x [expr {$x + $pitch}]
}
foreach key [array names reach] {
    lassign [split $key ,] k half net
    set t $track($key)
    rect m3 [expr {$reach($key) - 0.3}] [expr {$t - 0.25}] [expr {$bus($net) + 0.25}] [expr {$t + 0.25}]
    drop $bus($net) $t
    set low($net) [expr {min($low($net), $t)}]
    set high($net) [expr {max($high($net), $t)}]
}
set top $y

# place the capacitor right of the buses
set cx [expr {$x + 4.0 + 16.0}]
set cy [expr {$top + 17.0}]
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
box values 0 0 0 0
getcell $cell child 0 0 parent [um $cx] [um $cy]
identify CC

# wire the capacitor's bottom plate to vss and its top plate to idac
set y1 [expr {$cy - 10.0}]
rect m3 [expr {$bus(vss) - 0.25}] [expr {$y1 - 0.5}] [expr {$cx - 14.0}] [expr {$y1 + 0.5}]
drop $bus(vss) $y1
set y2 [expr {$cy + 10.0}]
rect m4 [expr {$bus(idac) - 0.4}] [expr {$y2 - 0.6}] [expr {$cx - 10.0}] [expr {$y2 + 0.6}]
rect via3 [expr {$bus(idac) - 0.2}] [expr {$y2 - 0.2}] [expr {$bus(idac) + 0.2}] [expr {$y2 + 0.2}]
rect m3 [expr {$bus(idac) - 0.35}] [expr {$y2 - 0.35}] [expr {$bus(idac) + 0.35}] [expr {$y2 + 0.35}]
drop $bus(idac) $y2
foreach net {vss idac} ylink [list $y1 $y2] {
    set low($net) [expr {min($low($net), $ylink)}]
    set high($net) [expr {max($high($net), $ylink)}]
}

# draw the buses and label them
# Every bus carries its net's name, so the bench can read inner nodes; the
# block's pins are also ports.
set ports {idac code[3] code[2] code[1] code[0] test_en iout vdd vss}
foreach net $nets {
    set x $bus($net)
    rect m2 [expr {$x - 0.2}] [expr {$low($net) - 0.3}] [expr {$x + 0.2}] [expr {$high($net) + 0.3}]
    box values [um [expr {$x - 0.2}]] [um [expr {$high($net) - 0.3}]] [um [expr {$x + 0.2}]] [um [expr {$high($net) + 0.3}]]
    label $net c m2
    if {$net in $ports} {port make}
}

# write the cell
select top cell
set bounds [box values]
puts [format "test_dac: %.2f um by %.2f um" \
    [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]]
gds write $output.gds
puts "test_dac: wrote $output.gds"
quit -noprompt
