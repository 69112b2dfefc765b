# bias_tree layout

source [file join [file dirname [info script]] draw.tcl]
set output build/layout/bias_tree

# list the nfet row
# The six mirror copies of iref are split in halves and interdigitated,
# mirror-symmetric between dummies, and their cascodes follow. Each copy is
# the lower half of a self-cascode, whose upper device sets the copy's V_ds,
# so the cascodes are drawn as large as the copies.
set nrow {
    MIN    n 1    0.15 1 test_en   {vss test_en_b}    R
    MTN    n 1    0.15 1 test_en   {iref vcnt}        R
    MTD    n 1    0.15 1 test_en_b {vss vcnt}         R
    MC     n 4    0.15 1 cd        {vss cd}           R
    MNB    n 5    0.5  1 vbn       {vss vbn}          R
    DNL    n 6    4    2 vss       {vss vss vss}      R
}
set copies {MR nr MN1 n1c MN2 n2c MN3 n3c MN4 n4 MN5 n5}
foreach {name drain} $copies {
    lappend nrow ${name}A n 6 4 2 iref [list vss $drain vss] R
}
foreach {drain name} [lreverse $copies] {
    lappend nrow ${name}B n 6 4 2 iref [list vss $drain vss] L
}
lappend nrow DNR n 6 4 2 vss {vss vss vss} L
foreach {name gate source drain} {MRC iref nr iref MN1C iref n1c pm MN2C iref n2c vbls MN3C iref n3c vbp MN4C vcnt n4 idac MN5C vcnt n5 pinj} {
    set strips {}
    for {set k 0} {$k <= 8} {incr k} {
        lappend strips [expr {$k % 2 ? $drain : $source}]
    }
    lappend nrow $name n 6 2 8 $gate $strips R
}

# list the pfet row
# MPM, PBC and PBN are 15 units of two fingers, interleaved mirror-symmetric
# between dummies.
set prow {
    MIP    p 2    0.15 1 test_en   {vdd test_en_b}    R
    MTP    p 2    0.15 1 test_en_b {vcnt iref}        R
    MPU    p 1    0.15 1 test_en   {vdd pinj}         R
    MPB    p 5    0.35 2 vbp       {vdd vbp vdd}      R
    MLSB   p 4    0.35 1 vbls      {vdd vbls}         R
    DPL    p 2    1    2 vdd       {vdd vdd vdd}      R
}
set index 0
foreach unit {C M C N C M N C N M C N C M C} {
    set drain [dict get {C vbc M pm N vbn} $unit]
    lappend prow U$unit$index p 2 1 2 pm [list vdd $drain vdd] R
    incr index
}
lappend prow DPR p 2 1 2 vdd {vdd vdd vdd} R

# list the injection mirror's rows
# MHD, MHI and MLO are 64, 56 and 184 fingers of 2 um by 2 um in blocks. Every
# row holds 16, 14 and 46 of them in a mirror-symmetric order, and the inner
# two rows shift the order, so the three centroids coincide.
proc blocks {pattern} {
    set devices [list D[incr ::block] p 2 2 1 vdd {vdd vdd} R]
    foreach {kind count} $pattern {
        set drain [dict get {HD pinj HI ihi LO ilo} $kind]
        set strips {}
        for {set k 0} {$k <= $count} {incr k} {
            lappend strips [expr {$k % 2 ? $drain : "vdd"}]
        }
        lappend devices $kind[incr ::block] p 2 2 $count pinj $strips R
    }
    lappend devices D[incr ::block] p 2 2 1 vdd {vdd vdd} R
    return $devices
}
set block 0
set outer {LO 6 HD 4 LO 6 HI 4 LO 6 HD 4 LO 5 HI 6 LO 5 HD 4 LO 6 HI 4 LO 6 HD 4 LO 6}
set inner {HD 4 LO 6 HI 4 LO 6 HD 4 LO 6 HI 3 LO 10 HI 3 LO 6 HD 4 LO 6 HI 4 LO 6 HD 4}
set mirror {}
foreach {id pattern} [list first $outer second $inner third $inner fourth $outer] {
    set devices($id) [blocks $pattern]
    lappend mirror $id
}

# order each channel's tracks from the bottom
set nnets {test_en test_en_b iref vcnt cd vbn nr n1c n2c n3c n4 n5 pm vbls vbp idac pinj}
set pnets {test_en test_en_b vcnt iref pinj vbp vbls pm vbc vbn}
set inets {pinj ihi ilo}
set links {vbc test_en test_en_b iref vcnt pm pinj ihi ilo vbn vbls vbp}
set resistor {w 1.41 l 51}
set capacitor {w 20 l 20 bconnect 0}

# start the cell
puts "bias_tree: placing devices"
file mkdir build/layout
cellname rename (UNNAMED) bias_tree
load bias_tree
drc off

# place RC at the left, its guard ring on the vss rail
set xr 1.6
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 {*}$resistor]
box values 0 0 0 0
getcell $cell child 0 0 parent [um $xr] [um 28.23]
identify RC
set headlow 1.73
set headhigh 54.73

# place the rows, each above the last one's channel
# Nets in more than one channel meet on metal 4 columns at the left.
set linkx [expr {$xr + 2.6}]
foreach net $links {
    set column($net) $linkx
    set linkx [expr {$linkx + 0.9}]
}
set start [expr {$linkx + 0.5}]
row n 0 $start $nrow
puts "bias_tree: wiring"
via1pad $xr [expr {$headlow - 0.4}] [expr {$headlow + 0.4}]
lappend stubs(n,cd) [list $xr [expr {$headlow - 0.4}]]
channel n [expr {$rowtop(n) + 0.8}] $nnets
row p [expr {$track(n,top) + 1.0}] $start $prow
channel p [expr {$rowtop(p) + 0.8}] $pnets
set right [expr {max($rowend(n), $rowend(p))}]
set below p
foreach id $mirror {
    row $id [expr {$track($below,top) + 1.0}] $start $devices($id)
    channel $id [expr {$rowtop($id) + 0.8}] $inets
    set right [expr {max($right, $rowend($id))}]
    set below $id
}
set last $below

# draw the rails and the supply buses
# Each upper row's vdd rail reaches the vdd bus through a metal 2 drop at the
# left, beside the resistor.
rails n -2.6 -1.6
rect m1 [expr {$xr - 1.6}] -2.6 [expr {$xr + 1.6}] 0.23
ringtie [expr {$xr - 1.355}] [expr {$xr + 1.355}] 0
rect m2 [expr {$xr - 1.6}] -1.6 $right -1.0
rect m2 [expr {$xr - 1.6}] -2.6 $right -2.0
rect via1 [expr {$xr - 1.3}] -2.5 [expr {$xr - 1.04}] -2.24
set dropx [expr {$start + 0.6}]
foreach id [list p {*}$mirror] {
    set base $rowbase($id)
    rails $id 0 [expr {$base - 0.6}] 0
    rect m1 [expr {$dropx - 0.3}] [expr {$base - 0.6}] [expr {$dropx + 1.3}] [expr {$base + 0.23}]
    via1pad $dropx [expr {$base - 0.5}] [expr {$base - 0.24}]
}
rect m2 [expr {$dropx - 0.18}] -1.6 [expr {$dropx + 0.18}] [expr {$rowbase($last) - 0.2}]

# join the channels on metal 4
foreach net $links {
    set ys {}
    foreach id [list n p {*}$mirror] {
        if {[info exists track($id,$net)]} {
            link $id $net $column($net)
            lappend ys $track($id,$net)
        }
    }
    set bottom($net) [tcl::mathfunc::min {*}$ys]
    set top($net) [tcl::mathfunc::max {*}$ys]
}

# wire RC's high head to vbc
set x $column(vbc)
via1pad $xr [expr {$headhigh - 0.4}] [expr {$headhigh + 0.4}]
rect m2 [expr {$xr - 0.16}] [expr {$headhigh - 0.4}] [expr {$x + 0.25}] [expr {$headhigh + 0.4}]
rect via2 [expr {$x - 0.14}] [expr {$headhigh - 0.14}] [expr {$x + 0.14}] [expr {$headhigh + 0.14}]
rect m3 [expr {$x - 0.3}] [expr {$headhigh - 0.3}] [expr {$x + 0.3}] [expr {$headhigh + 0.3}]
rect via3 [expr {$x - 0.16}] [expr {$headhigh - 0.16}] [expr {$x + 0.16}] [expr {$headhigh + 0.16}]
set top(vbc) [expr {max($top(vbc), $headhigh)}]

# place the capacitors in a line above the rows
# Their plates meet their nets on a short metal 3 bus below the line, and
# their supply plates drop to the buses at the right.
set bus [expr {$track($last,top) + 0.8}]
set capy [expr {$bus + 4 * 0.9 + 1.2 + 10.2}]
set capx [expr {$start + 14.0}]
foreach name {CBP CBLS CBN CBC} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$capacitor]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $capx] [um $capy]
    identify $name
    set cap($name) $capx
    set capx [expr {$capx + 24.0}]
}
set index 0
foreach {net name plate} {vbc CBC top vbn CBN top vbls CBLS bottom vbp CBP bottom} {
    set ty [expr {$bus + 0.45 + $index * 0.9}]
    set x $column($net)
    set cx [expr {$cap($name) - 8.0}]
    rect m3 [expr {$x - 0.3}] [expr {$ty - 0.21}] [expr {$cx + 0.3}] [expr {$ty + 0.21}]
    rect via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
    set top($net) [expr {max($top($net), $ty)}]
    if {$plate eq "bottom"} {
        rect m3 [expr {$cx - 0.3}] $ty [expr {$cx + 0.3}] [expr {$capy - 9.0}]
    } else {
        rect via3 [expr {$cx - 0.16}] [expr {$ty - 0.16}] [expr {$cx + 0.16}] [expr {$ty + 0.16}]
        rect m4 [expr {$cx - 0.3}] [expr {$ty - 0.25}] [expr {$cx + 0.3}] [expr {$capy - 5.0}]
    }
    incr index
}
foreach net $links {
    set x $column($net)
    rect m4 [expr {$x - 0.2}] [expr {$bottom($net) - 0.25}] [expr {$x + 0.2}] [expr {$top($net) + 0.25}]
}

# drop the supply plates to the buses
# CBP and CBLS hold vbp and vbls to vdd, CBN and CBC hold vbn and vbc to vss.
# The top plates join above the line, clear of each capacitor's bottom-plate
# strip on metal 4 at its right side.
set vddx [expr {$cap(CBLS) + 12.0}]
set vssx [expr {$cap(CBC) + 12.0}]
rect m4 [expr {$cap(CBP) - 0.5}] [expr {$capy + 10.8}] [expr {$vddx + 0.3}] [expr {$capy + 11.8}]
foreach name {CBP CBLS} {
    rect m4 [expr {$cap($name) - 0.5}] $capy [expr {$cap($name) + 0.5}] [expr {$capy + 11.8}]
}
rect m3 [expr {$cap(CBN)}] [expr {$capy - 10.2}] [expr {$vssx + 0.3}] [expr {$capy - 9.4}]
foreach {x layer y} [list $vddx vdd -1.3 $vssx vss -2.3] {
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$capy + 11.8}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
set right [expr {max($right, $vssx + 0.5)}]
rect m2 [expr {$xr - 1.6}] -1.6 $right -1.0
rect m2 [expr {$xr - 1.6}] -2.6 $right -2.0
rect via3 [expr {$vssx - 0.16}] [expr {$capy - 9.96}] [expr {$vssx + 0.16}] [expr {$capy - 9.64}]

# draw the tracks
foreach id [list n p {*}$mirror] {
    tracks $id $start $start
}

# label the ports
foreach {net id} {iref n idac n vbp n vbls n vbn n test_en n vbc p ihi first ilo first} {
    set ty $track($id,$net)
    set left $track($id,$net,left)
    pin $net m3 $left [expr {$ty - 0.21}] [expr {$left + 0.6}] [expr {$ty + 0.21}]
}
pin vdd m2 [expr {$xr - 1.6}] -1.6 [expr {$xr + 0.4}] -1.0
pin vss m2 [expr {$xr - 1.6}] -2.6 [expr {$xr + 0.4}] -2.0

# write the cell
select top cell
set bounds [box values]
puts [format "bias_tree: %.2f um by %.2f um" \
    [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]]
gds write $output.gds
puts "bias_tree: wrote $output.gds"
quit -noprompt
