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

# place and wire the devices
row core 0 [expr {$xr + 2.8}] $devices
puts "comparator: wiring"

# draw the rails and the supply buses
# A vdd rail reaches the upper m2 bus while a vss rail passes under it to
# the lower one.
rails core -2.6 -1.6
set right $rowend(core)
rect m1 [expr {$xr - 1.0}] -2.6 [expr {$xr + 3.0}] 0.23
rect m2 [expr {$xr - 1.0}] -1.6 $right -1.0
rect m2 [expr {$xr - 1.0}] -2.6 $right -2.0
rect via1 [expr {$xr - 0.6}] -2.5 [expr {$xr - 0.34}] -2.24
ringtie [expr {$xr - 0.825}] [expr {$xr + 0.825}] 0

# wire the delay resistor's low head to clkn
via1pad $xr [expr {$headlow - 0.4}] [expr {$headlow + 0.4}]
lappend stubs(core,clkn) [list $xr [expr {$headlow - 0.4}]]

# run the stubs up to the channel
channel core [expr {$rowtop(core) + 0.8}] $tracks $pairs
set channel $track(core,top)
set vssx [expr {$xr + 2.3}]

# join the resistor's high head, the capacitor and clkn_rc
# The capacitor sits over the channel's left end, with its bottom plate
# dropped to the vss rail beside the resistor.
set dropx [expr {$xr + 1.3}]
set ty $track(core,clkn_rc)
via1pad $xr [expr {$headhigh - 0.4}] [expr {$headhigh + 0.4}]
rect m2 [expr {$xr - 0.13}] [expr {$headhigh - 0.4}] [expr {$dropx + 0.2}] [expr {$headhigh + 0.4}]
rect m2 [expr {$dropx - 0.18}] [expr {$ty - 0.24}] [expr {$dropx + 0.18}] [expr {$headhigh + 0.4}]
rect via2 [expr {$dropx - 0.14}] [expr {$ty - 0.14}] [expr {$dropx + 0.14}] [expr {$ty + 0.14}]
set track(core,clkn_rc,left) [expr {min($track(core,clkn_rc,left), $dropx - 0.21)}]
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
tracks core $vssx $track(core,qb,right)

# label the ports
foreach net {inp inn clk q} {
    set ty $track(core,$net)
    set left $track(core,$net,left)
    pin $net m3 $left [expr {$ty - 0.21}] [expr {$left + 0.6}] [expr {$ty + 0.21}]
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
