# comparator layout

source [file join [file dirname [info script]] draw.tcl]
set output build/layout/comparator

# list the devices from left to right
# Each entry is name, type, finger width, length, fingers, gate net and the
# net of each source/drain strip from the left. The input pair and the latch
# pairs are split in halves and drawn ABBA between dummies, whose every
# terminal sits on the rail.
set devices {
    MD1N   n 0.42 0.15 1 clk       {vss clkn}
    MD2N   n 0.42 1    1 clkn_rc   {vss clkd_slow}
    MD3N   n 0.84 0.15 1 clkd_slow {vss clkbd}
    MD4N   n 0.84 0.15 1 clkbd     {vss clkd}
    MTAIL1 n 0.42 0.3  1 clk       {vss tail}
    DPL    n 4    1    1 vss       {vss vss}
    M1A    n 4    1    2 inp       {tail fn tail}
    M2A    n 4    1    2 inn       {tail fp tail}
    M2B    n 4    1    2 inn       {tail fp tail}
    M1B    n 4    1    2 inp       {tail fn tail}
    DPR    n 4    1    1 vss       {vss vss}
    DRL    n 1    0.5  1 vss       {vss vss}
    MR1A   n 1    0.5  1 fn        {vss outp}
    MR2A   n 1    0.5  1 fp        {vss outn}
    MR2B   n 1    0.5  1 fp        {vss outn}
    MR1B   n 1    0.5  1 fn        {vss outp}
    MLN1A  n 0.5  0.3  1 outn      {vss outp}
    MLN2A  n 0.5  0.3  1 outp      {vss outn}
    MLN2B  n 0.5  0.3  1 outp      {vss outn}
    MLN1B  n 0.5  0.3  1 outn      {vss outp}
    DRR    n 0.5  0.3  1 vss       {vss vss}
    MS1NA  n 0.42 0.15 1 outn      {vss qa}
    MS1NB  n 0.42 0.15 1 qb        {vss qa}
    MS2NA  n 0.42 0.15 1 outp      {vss qb}
    MS2NB  n 0.42 0.15 1 qa        {vss qb}
    MON    n 0.42 0.15 1 qb        {vss q}
    MD1P   p 1    0.15 1 clk       {vdd clkn}
    MD2P   p 0.84 1    1 clkn_rc   {vdd clkd_slow}
    MD3P   p 2    0.35 1 clkd_slow {vdd clkbd}
    MD4P   p 2    0.35 1 clkbd     {vdd clkd}
    MPRE1  p 1    0.15 1 clkd      {vdd fn}
    MPRE2  p 1    0.15 1 clkd      {vdd fp}
    MTAIL2 p 2    0.3  2 clkbd     {vdd t2 vdd}
    DLL    p 2    0.5  1 vdd       {vdd vdd}
    MLP1A  p 2    0.5  1 outn      {t2 outp}
    MLP2A  p 2    0.5  1 outp      {t2 outn}
    MLP2B  p 2    0.5  1 outp      {t2 outn}
    MLP1B  p 2    0.5  1 outn      {t2 outp}
    DLR    p 2    0.5  1 vdd       {vdd vdd}
    MS1PA  p 1    0.35 1 outn      {vdd s1}
    MS1PB  p 1    0.35 1 qb        {s1 qa}
    MS2PA  p 1    0.35 1 outp      {vdd s2}
    MS2PB  p 1    0.35 1 qa        {s2 qb}
    MOP    p 1    0.35 1 qb        {vdd q}
}
set tracks {clk clkn clkn_rc clkd_slow clkbd clkd tail inp inn fn fp t2 outp outn s1 s2 qa qb q}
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
# (pfet) above the diffusion.
set x [expr {$xr + 2.8}]
set last n
set top 0
foreach {name type finger l nf gate strips} $devices {
    set pitch [expr {$l + 0.29}]
    set half [expr {$nf * $pitch / 2.0 + 0.145}]
    set bbox [expr {$half + ($type eq "n" ? 0.635 : 0.69)}]
    if {$type ne $last} {
        set x [expr {$x + 1.5}]
        set group($type,left) [expr {$x}]
    }
    set last $type
    set x0 [expr {$x + $bbox}]
    set bottom 0.56
    set diff [expr {$bottom + $finger}]
    set y0 [expr {$bottom + $finger / 2.0 + ($type eq "n" ? 0.155 : 0.18)}]
    set pad [expr {$diff + ($type eq "n" ? 0.275 : 0.32)}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
        w $finger l $l nf $nf topc 1 botc 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x0] [um $y0]
    identify $name
    set device($name) [list $type $x0 $half $bottom $diff $pad $pitch $nf $l $gate $strips]
    set gatex [expr {$x0 + $half + 0.51 + 0.35}]
    set group($type,right) [expr {$gatex + 0.5}]
    set x [expr {$gatex + 0.45}]
    set top [expr {max($top, $pad + 0.115)}]
}
set right $x

# draw the n-well over the pfet group
rect nwell $group(p,left) -0.18 $group(p,right) [expr {$top + 0.6}]

# draw the rails and the supply buses
# Each group's rail covers its guard rings, and the vdd rail reaches the upper
# m2 bus while the vss rail passes under it to the lower one.
puts "comparator: wiring"
set railtop 0.23
rect m1 [expr {$xr - 1.0}] -2.6 $group(n,right) $railtop
rect m1 $group(p,left) -1.6 $group(p,right) $railtop
rect m2 [expr {$xr - 1.0}] -1.6 $right -1.0
rect m2 [expr {$xr - 1.0}] -2.6 $right -2.0
for {set vx [expr {$xr - 0.6}]} {$vx < $group(n,right) - 0.4} {set vx [expr {$vx + 1.0}]} {
    rect via1 $vx -2.5 [expr {$vx + 0.26}] -2.24
}
for {set vx [expr {$group(p,left) + 0.4}]} {$vx < $group(p,right) - 0.4} {set vx [expr {$vx + 1.0}]} {
    rect via1 $vx -1.5 [expr {$vx + 0.26}] -1.24
}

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
foreach {name type finger l nf gate strips} $devices {
    lassign $device($name) type x0 half bottom diff pad pitch nf l gate strips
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
    set gatex [expr {$x0 + $half + 0.51 + 0.35}]
    rect m1 $first [expr {$pad - 0.115}] [expr {$gatex + 0.15}] [expr {$pad + 0.115}]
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
set index 0
foreach net $tracks {
    set ty [expr {$base + 0.45 + $index * 0.9}]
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
    incr index
}
set channel [expr {$base + 0.45 + $index * 0.9}]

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
set vssx [expr {$xr + 2.3}]
rect m3 [expr {$vssx - 0.3}] [expr {$capy - 5.25}] [expr {$vssx + 0.5}] [expr {$capy - 4.4}]
rect via2 [expr {$vssx - 0.14}] [expr {$capy - 5.1}] [expr {$vssx + 0.14}] [expr {$capy - 4.82}]
rect m2 [expr {$vssx - 0.18}] -0.6 [expr {$vssx + 0.18}] [expr {$capy - 4.7}]
via1pad $vssx -0.5 -0.24

# draw the tracks
foreach net $tracks {
    set ty $track($net)
    rect m3 $track($net,left) [expr {$ty - 0.21}] $track($net,right) [expr {$ty + 0.21}]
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
