# comparator layout

source [file join [file dirname [info script]] draw.tcl]
set output build/layout/comparator

# list the devices from left to right
# Each entry is name, type, finger width, length, fingers, gate net, the net
# of each source/drain strip from the left, and the side of its gate column.
# Each matched pair is a unit of two halves drawn as mirror images of each
# other (A with its gate on the left, B on the right), so that the two sides
# of a pair see the same wiring. The core's left half is listed, and its right
# half is its mirror image about a centre dummy, which puts the units ABBA.
# A dummy closes every unit, so each gate column faces a dummy.
set clock {
    MD1N   n 0.42 0.15 1 clk       {vss clkn}      R
    MD2N   n 0.42 1    1 clkn_rc   {vss clkd_slow} R
    MD3N   n 0.84 0.15 1 clkd_slow {vss clkbd}     R
    MD4N   n 0.84 0.15 1 clkbd     {vss clkd}      R
    MTAIL1 n 0.42 0.3  1 clk       {vss tail}      R
    MD1P   p 1    0.15 1 clk       {vdd clkn}      R
    MD2P   p 0.84 1    1 clkn_rc   {vdd clkd_slow} R
    MD3P   p 2    0.35 1 clkd_slow {vdd clkbd}     R
    MD4P   p 2    0.35 1 clkbd     {vdd clkd}      R
}
set half {
    MTAIL2A p 2   0.3  1 clkbd     {vdd t2}        R
    DP1A   p 0.5  0.15 1 vdd       {vdd vdd}       R
    MPRE1A p 0.5  0.15 1 clkd      {fn vdd}        L
    MPRE2A p 0.5  0.15 1 clkd      {vdd fp}        R
    DP2A   p 2    0.5  1 vdd       {vdd vdd}       R
    MLP1A  p 2    0.5  1 outn      {outp t2}       L
    MLP2A  p 2    0.5  1 outp      {t2 outn}       R
    DP3A   p 2    0.5  1 vdd       {vdd vdd}       R
    DN1A   n 0.5  0.3  1 vss       {vss vss}       R
    MLN1A  n 0.5  0.3  1 outn      {outp vss}      L
    MLN2A  n 0.5  0.3  1 outp      {vss outn}      R
    DN2A   n 1    0.5  1 vss       {vss vss}       R
    MR1A   n 1    0.5  1 fn        {outp vss}      L
    MR2A   n 1    0.5  1 fp        {vss outn}      R
    DN3A   n 4    1    1 vss       {vss vss}       R
    M1A    n 4    1    2 inp       {tail fn tail}  L
    M2A    n 4    1    2 inn       {tail fp tail}  R
}
set centre {
    DNC    n 4    1    1 vss       {vss vss}       R
}
set latch {
    MS1PA  p 1    0.35 1 outn      {vdd s1}        R
    MS1PB  p 1    0.35 1 qb        {s1 qa}         R
    MS2PA  p 1    0.35 1 outp      {vdd s2}        R
    MS2PB  p 1    0.35 1 qa        {s2 qb}         R
    MOP    p 1    0.35 1 qb        {vdd q}         R
    MS1NA  n 0.42 0.15 1 outn      {vss qa}        R
    MS1NB  n 0.42 0.15 1 qb        {vss qa}        R
    MS2NA  n 0.42 0.15 1 outp      {vss qb}        R
    MS2NB  n 0.42 0.15 1 qa        {vss qb}        R
    MON    n 0.42 0.15 1 qb        {vss q}         R
}

# mirror the core's left half
set mirror {}
foreach {name type finger l nf gate strips side} $half {
    set name [string replace $name end end B]
    set side [expr {$side eq "L" ? "R" : "L"}]
    set mirror [linsert $mirror 0 $name $type $finger $l $nf $gate [lreverse $strips] $side]
}
set devices [concat $clock $half $centre $mirror $latch]

# order the channel's tracks from the bottom
# Each pair lies between two vss shields, and both tracks of a pair run the
# same length.
set tracks {clk clkn clkn_rc clkd_slow clkbd clkd t2 tail s1 s2 q vss inp inn vss fn fp vss outp outn vss qa qb}
set pairs {inp inn fn fp outp outn qa qb}
set delay {w 0.35 l 40}
set capacitor {w 8.5 l 8.5}

# start the cell
puts "comparator: placing devices"
file mkdir build/layout
cellname rename (UNNAMED) comparator
load comparator
drc off

# place the delay resistor at the left, its guard ring on the vss rail
set xr 1.0
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 {*}$delay]
box values 0 0 0 0
getcell $cell child 0 0 parent [um $xr] [um 22.73]
set headlow 1.73
set headhigh 43.73

# place every device with its lower guard ring on y = 0
# The generator, with gate contacts on top only, puts the diffusion 0.56 um
# above the ring's outer edge and the gate pads 0.275 um (nfet) or 0.32 um
# (pfet) above the diffusion. The gate column sits beside the ring.
set x [expr {$xr + 2.8}]
set last ""
set top 0
set groups {}
foreach {name type finger l nf gate strips side} $devices {
    set pitch [expr {$l + 0.29}]
    set half [expr {$nf * $pitch / 2.0 + 0.145}]
    set bbox [expr {$half + ($type eq "n" ? 0.635 : 0.69)}]
    if {$type ne $last} {
        set x [expr {$x + 1.5}]
        lappend groups [list $type [expr {$x - 0.3}]]
    }
    set last $type
    if {$side eq "R"} {
        set x0 [expr {$x + $bbox}]
        set gatex [expr {$x0 + $half + 0.86}]
        set x [expr {$gatex + 0.45}]
    } else {
        set gatex [expr {$x + 0.3}]
        set x0 [expr {$gatex + 0.86 + $half}]
        set x [expr {$x0 + $bbox + 0.45}]
    }
    set bottom 0.56
    set diff [expr {$bottom + $finger}]
    set y0 [expr {$bottom + $finger / 2.0 + ($type eq "n" ? 0.155 : 0.18)}]
    set pad [expr {$diff + ($type eq "n" ? 0.275 : 0.32)}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
        w $finger l $l nf $nf topc 1 botc 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x0] [um $y0]
    identify $name
    set device($name) [list $type $x0 $half $bottom $diff $pad $pitch $nf $l $gate $strips $gatex]
    lset groups end [list $type [lindex $groups end 1] [expr {$x + 0.05}]]
    set top [expr {max($top, $pad + 0.115)}]
}
set right $x

# draw the n-well over each pfet group
foreach group $groups {
    lassign $group type left end
    if {$type eq "p"} {
        rect nwell $left -0.18 $end [expr {$top + 0.6}]
    }
}

# draw the rails and the supply buses
# Each group's rail covers its guard rings, and a vdd rail reaches the upper
# m2 bus while a vss rail passes under it to the lower one.
puts "comparator: wiring"
set railtop 0.23
rect m1 [expr {$xr - 1.0}] -2.6 [expr {$xr + 3.0}] $railtop
foreach group $groups {
    lassign $group type left end
    set low [expr {$type eq "n" ? -2.6 : -1.6}]
    set via [expr {$type eq "n" ? -2.5 : -1.5}]
    rect m1 $left $low $end $railtop
    for {set vx [expr {$left + 0.2}]} {$vx < $end - 0.4} {set vx [expr {$vx + 1.0}]} {
        rect via1 $vx $via [expr {$vx + 0.26}] [expr {$via + 0.26}]
    }
}
rect m2 [expr {$xr - 1.0}] -1.6 $right -1.0
rect m2 [expr {$xr - 1.0}] -2.6 $right -2.0
rect via1 [expr {$xr - 0.6}] -2.5 [expr {$xr - 0.34}] -2.24

# drop a metal 1 to metal 2 via with landing pads
# The pads reach 0.085 um past the cut on every side, since a stub or a strip
# alone is narrower than the enclosure rule.
proc via1pad {x y1 y2} {
    rect m1 [expr {$x - 0.16}] [expr {$y1 - 0.03}] [expr {$x + 0.16}] [expr {$y2 + 0.03}]
    rect m2 [expr {$x - 0.16}] [expr {$y1 - 0.03}] [expr {$x + 0.16}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# tie each guard ring and the resistor's ring to its rail
proc ringtie {x1 x2} {
    for {set cx [expr {$x1 + 0.2}]} {$cx < $x2 - 0.37} {set cx [expr {$cx + 0.5}]} {
        rect mcon $cx 0.0 [expr {$cx + 0.17}] 0.17
    }
}
ringtie [expr {$xr - 0.825}] [expr {$xr + 0.825}]

# wire each device
# Strips on a supply run down into the rail, and every other strip and each
# gate rises on metal 2 into the channel above the row.
foreach {name type finger l nf gate strips side} $devices {
    lassign $device($name) type x0 half bottom diff pad pitch nf l gate strips gatex
    set supply [expr {$type eq "n" ? "vss" : "vdd"}]
    ringtie [expr {$x0 - $half - 0.51}] [expr {$x0 + $half + 0.51}]

    # strips
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x0 - $nf * $pitch / 2.0 + $k * $pitch}]
        set net [lindex $strips $k]
        if {$net eq $supply} {
            rect m1 [expr {$sx - 0.115}] 0.1 [expr {$sx + 0.115}] [expr {$bottom + 0.1}]
        } else {
            via1pad $sx [expr {$diff - 0.3}] [expr {$diff - 0.04}]
            lappend stubs($net) [list $sx [expr {$diff - 0.3}]]
        }
    }

    # gate pads joined by a bar out to the gate column
    set padhalf [expr {max(0.145, $l / 2.0 - 0.02)}]
    set first [expr {$x0 - $nf * $pitch / 2.0 + 0.5 * $pitch - $padhalf}]
    set last [expr {$x0 + $nf * $pitch / 2.0 - 0.5 * $pitch + $padhalf}]
    set x1 [expr {min($first, $gatex - 0.15)}]
    set x2 [expr {max($last, $gatex + 0.15)}]
    rect m1 $x1 [expr {$pad - 0.115}] $x2 [expr {$pad + 0.115}]
    if {$gate eq $supply} {
        rect m1 [expr {$gatex - 0.15}] 0.1 [expr {$gatex + 0.15}] [expr {$pad + 0.115}]
    } else {
        via1pad $gatex [expr {$pad - 0.13}] [expr {$pad + 0.13}]
        lappend stubs($gate) [list $gatex [expr {$pad - 0.13}]]
    }
}

# wire the delay resistor's low head to clkn
via1pad $xr [expr {$headlow - 0.4}] [expr {$headlow + 0.4}]
lappend stubs(clkn) [list $xr [expr {$headlow - 0.4}]]

# run each net's stubs up to its own metal 3 track
set base [expr {$top + 0.8}]
set vssx [expr {$xr + 2.3}]
set index 0
foreach net $tracks {
    set ty [expr {$base + 0.45 + $index * 0.9}]
    lappend rows [list $net $ty]
    incr index
    if {$net eq "vss"} {
        continue
    }
    set track($net) $ty
    set xs {}
    foreach stub $stubs($net) {
        lassign $stub sx sy
        rect m2 [expr {$sx - 0.18}] $sy [expr {$sx + 0.18}] [expr {$ty + 0.24}]
        rect via2 [expr {$sx - 0.14}] [expr {$ty - 0.14}] [expr {$sx + 0.14}] [expr {$ty + 0.14}]
        lappend xs $sx
    }
    set track($net,left) [expr {[tcl::mathfunc::min {*}$xs] - 0.21}]
    set track($net,right) [expr {[tcl::mathfunc::max {*}$xs] + 0.21}]
}
set channel [expr {$base + 0.45 + $index * 0.9}]
foreach {a b} $pairs {
    set left [expr {min($track($a,left), $track($b,left))}]
    set right [expr {max($track($a,right), $track($b,right))}]
    foreach net [list $a $b] {
        set track($net,left) $left
        set track($net,right) $right
    }
}

# join the resistor's high head, the capacitor and clkn_rc
# The capacitor sits over the channel's left end, with its bottom plate
# dropped to the vss rail beside the resistor.
set dropx [expr {$xr + 1.3}]
set ty $track(clkn_rc)
via1pad $xr [expr {$headhigh - 0.4}] [expr {$headhigh + 0.4}]
rect m2 [expr {$xr - 0.13}] [expr {$headhigh - 0.4}] [expr {$dropx + 0.2}] [expr {$headhigh + 0.4}]
rect m2 [expr {$dropx - 0.18}] [expr {$ty - 0.24}] [expr {$dropx + 0.18}] [expr {$headhigh + 0.4}]
rect via2 [expr {$dropx - 0.14}] [expr {$ty - 0.14}] [expr {$dropx + 0.14}] [expr {$ty + 0.14}]
set track(clkn_rc,left) [expr {min($track(clkn_rc,left), $dropx - 0.21)}]
rect via2 [expr {$dropx - 0.14}] [expr {$headhigh - 0.14}] [expr {$dropx + 0.14}] [expr {$headhigh + 0.14}]
rect m3 [expr {$dropx - 0.3}] [expr {$headhigh - 0.3}] [expr {$dropx + 0.3}] [expr {$headhigh + 0.3}]
rect via3 [expr {$dropx - 0.16}] [expr {$headhigh - 0.16}] [expr {$dropx + 0.16}] [expr {$headhigh + 0.16}]
set capx [expr {$xr + 2.0 + 5.18}]
set capy [expr {$channel + 1.6 + 4.45}]
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$capacitor]
box values 0 0 0 0
getcell $cell child 0 0 parent [um $capx] [um $capy]
identify CDELAY
rect m4 [expr {$dropx - 0.3}] [expr {$headhigh - 0.3}] [expr {$capx + 1.0}] [expr {$headhigh + 0.3}]
rect m4 [expr {$capx - 1.0}] $capy [expr {$capx + 1.0}] [expr {$headhigh + 0.3}]
rect m3 [expr {$vssx - 0.3}] [expr {$capy - 5.25}] [expr {$vssx + 0.5}] [expr {$capy - 4.4}]
rect via2 [expr {$vssx - 0.14}] [expr {$capy - 5.1}] [expr {$vssx + 0.14}] [expr {$capy - 4.82}]
rect m2 [expr {$vssx - 0.18}] -0.6 [expr {$vssx + 0.18}] [expr {$capy - 4.7}]
via1pad $vssx -0.5 -0.24

# draw the tracks
# The shields reach the capacitor's vss drop at the left end.
foreach row $rows {
    lassign $row net ty
    if {$net eq "vss"} {
        rect m3 [expr {$vssx - 0.21}] [expr {$ty - 0.21}] $track(qb,right) [expr {$ty + 0.21}]
        rect via2 [expr {$vssx - 0.14}] [expr {$ty - 0.14}] [expr {$vssx + 0.14}] [expr {$ty + 0.14}]
    } else {
        rect m3 $track($net,left) [expr {$ty - 0.21}] $track($net,right) [expr {$ty + 0.21}]
    }
}

# label the ports
foreach net {inp inn clk q} {
    set ty $track($net)
    pin $net m3 $track($net,left) [expr {$ty - 0.21}] [expr {$track($net,left) + 0.6}] [expr {$ty + 0.21}]
}
pin vdd m2 [expr {$xr - 1.0}] -1.6 [expr {$xr + 1.0}] -1.0
pin vss m2 [expr {$xr - 1.0}] -2.6 [expr {$xr + 1.0}] -2.0

# write the cell
select top cell
set bounds [box values]
puts [format "comparator: %.2f um by %.2f um" \
    [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]]
gds write $output.gds
puts "comparator: wrote $output.gds"
quit -noprompt
