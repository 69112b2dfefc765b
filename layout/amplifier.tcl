# tia_core amplifier, shared with its replica

# set the device sizes
# A script adds its own devices to this dict.
set size {
    M1   {w 240  l 0.15 nf 48}
    M2   {w 64   l 0.15 nf 16}
    MP   {w 280  l 0.35 nf 56}
    MF   {w 320  l 0.15 nf 64}
    MN   {w 640  l 0.5  nf 128}
    MLS  {w 160  l 0.35 nf 40}
    MCL  {w 32   l 0.15 nf 8}
    MB   {w 96   l 0.5  nf 32}
    RL   {w 1.41 l 4}
    RLS  {w 5.73 l 1.8}
    RF   {w 1.41 l 8.3}
}

# label a net, as a port if it is one
proc netlabel {net ports layer x1 y1 x2 y2} {
    if {$net in $ports} {
        pin $net $layer $x1 $y1 $x2 $y2
    } else {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        label $net c $layer
    }
}

# draw the amplifier, with MN's centre at x = 51.34 um, y = 0
# The dict nets renames the nets that the replica changes: in, the gates vbp,
# vbc and vbls, MF's drain fd (vdd in the core) and MN's drain fn (fs in the
# core). Where fd is not vdd, the sheet from MF to MP is split, its lower part
# on fd. Where fn is not fs, the sheet from MF stops above MN and the riser
# from RLS does not land on MN's strap, so the caller joins fs to them. Nets in
# the list ports are labelled as ports, the others by name only.
proc amplifier {nets ports} {
    global g
    set net [dict merge {in in vbp vbp vbc vbc vbls vbls fd vdd fn fs} $nets]

    foreach {name kind} {M1 nfet M2 nfet MP pfet MF nfet MN nfet MLS pfet MCL nfet MB nfet} {
        measure $name $kind
    }
    set gap 0.6

    # The margin keeps the p-well taps clear of the deep n-well's ring.
    set margin 0.47
    set ring [expr {$margin + 1.43}]

    # Metal 1 covers only the part of each strip under its own strap, which cuts the
    # wiring capacitance of vc and out by about 30%. The generator calls the even
    # strips drains, so these lists put their metal in the lower or upper half.
    set evenbelow {viadrn +40 viasrc -40}
    set evenabove {viadrn -40 viasrc +40}

    # place the follower sink along the bottom
    set x [expr {$g(MN,outx)}]
    place MN $x 0 viagb 100

    # place the follower in its own p-well, with the load above it
    set row [expr {$g(MN,outy) + 0.5 + $g(MF,outy) + $ring}]
    set x [expr {$g(MF,outx) + $ring}]
    place MF $x $row viagb 100
    isolate MF $margin
    set y [expr {$row + $g(MF,outy) + $margin + 1.03 + 0.7 + $g(MP,ringy)}]
    place MP $x $y viagb 100 {*}$evenbelow

    # place the input device, Rf and the clamp
    set x [expr {$g(MF,x) + $g(MF,outx) + $ring + $gap + $g(M1,outx)}]
    place M1 $x $row viagb 100
    set x [expr {$x + $g(M1,outx) + 0.45 + 0.65 + [get RF w] / 2.0 + 0.775}]
    resistor RF $x [expr {$g(MN,outy) + 0.3 + [get RF l] / 2.0 + 2.855}]
    set x [expr {$x + $g(RF,outx) + $gap + $g(MCL,outx) + $ring}]
    place MCL $x $row viagt 100 {*}$evenabove
    isolate MCL $margin

    # place the input sink beside the clamp
    # Its drain strap lines up with the clamp's, so that a short bridge joins it to in.
    set x [expr {$g(MCL,x) + $g(MCL,outx) + $ring + $gap + $g(MB,outx)}]
    place MB $x $row viagt 100 {*}$evenabove

    # place the level shift, with RLS to the right of MLS
    set x [expr {$g(MCL,x) - $g(MCL,outx) - $ring + $g(MLS,outx)}]
    set y [expr {$row + $g(MCL,outy) + $margin + 1.03 + 0.7 + $g(MLS,ringy)}]
    place MLS $x $y viagt 100 {*}$evenabove
    set x [expr {$g(MLS,x) + $g(MLS,outx) + 0.45 + 0.65 + [get RLS w] / 2.0 + 0.775}]
    resistor RLS $x [expr {$g(MLS,y) - 0.4 + [get RLS l] / 2.0}]

    # place the cascode and RL above the input device
    set spine [expr {$g(MP,x) + $g(MP,outx) + 0.45}]
    set x [expr {$spine + 0.65 + [get RL w] / 2.0 + 0.775}]
    resistor RL $x [expr {$row + $g(M1,outy) + 0.3 + [get RL l] / 2.0 + 2.855}]
    set x [expr {$x + $g(RL,outx) + 1.2 + $g(M2,outx)}]
    place M2 $x [expr {$row + $g(M1,outy) + 0.4 + $g(M2,outy)}] {*}$evenbelow

    # merge the pfet n-wells into the deep n-well rings
    # Both are on vdd, and a separate n-well would need 4.5 um from the deep n-well.
    foreach {upper lower} {MP MF MLS MCL} {
        rect nwell [expr {$g($upper,x) - $g($upper,outx)}] [expr {$g($lower,y) + $g($lower,outy) + $ring - 0.2}] \
            [expr {$g($upper,x) + $g($upper,outx)}] [expr {$g($upper,y) - $g($upper,outy) + 0.2}]
    }

    # wire the gates
    foreach {name side} {MN -1 MF -1 MP 1 M1 1 M2 -1 MLS 1 MCL -1 MB -1} {
        gates $name $side
    }

    # wire vss to the sink, the input device and their rings
    strap MN 0 -1
    ringvias MN -1
    rect m2 [expr {[strip MN 0] - 0.16}] -3.6 [expr {[strip MN $g(MN,nf)] + 0.16}] -0.5
    strap M1 0 -1
    ringvias M1 -1
    rect m2 [expr {[strip M1 0] - 0.16}] [expr {$row - 3.5}] [expr {[strip M1 $g(M1,nf)] + 0.16}] [expr {$row - 0.5}]
    foreach offset {-9 -3 3 9} {
        set x [expr {$g(M1,x) + $offset}]
        rect via2 [expr {$x - 0.5}] [expr {$row - 3.2}] [expr {$x + 0.5}] [expr {$row - 0.9}]
        rect via2 [expr {$x - 0.5}] -3.3 [expr {$x + 0.5}] -0.9
        rect m3 [expr {$x - 0.55}] -3.35 [expr {$x + 0.55}] [expr {$row - 0.85}]
    }

    # wire vss to the input sink, through metal 3 over the follower sink
    strap MB 0 1
    ringvias MB 1
    rect m2 [expr {[strip MB 0] - 0.16}] [expr {$row + 0.5}] [expr {[strip MB $g(MB,nf)] + 0.16}] [expr {$row + $g(MB,ringy) + 0.2}]
    foreach offset {-8 0} {
        set x [expr {$g(MB,x) + $offset}]
        rect via2 [expr {$x - 0.5}] [expr {$row + 0.75}] [expr {$x + 0.5}] [expr {$row + $g(MB,ringy) - 0.15}]
        rect via2 [expr {$x - 0.5}] -3.3 [expr {$x + 0.5}] -0.9
        rect m3 [expr {$x - 0.55}] -3.35 [expr {$x + 0.55}] [expr {$row + $g(MB,ringy) - 0.1}]
    }

    # wire fs to the sink, the follower and its p-well, and RLS over metal 3
    # Without the sink, the sheet from the follower stops above the sink's ring.
    strap MN 1 1
    strap MF 0 -1
    ringvias MF -1
    set bottom [expr {[dict get $net fn] eq "fs" ? 0.5 : $g(MN,ringy) - 0.5}]
    rect m2 [expr {[strip MF 0] - 0.16}] $bottom [expr {[strip MF $g(MF,nf)] + 0.16}] [expr {$row - 0.5}]
    head RLS 1
    set x $g(RLS,x)
    set top [expr {$g(RLS,y) + [get RLS l] / 2.0}]
    rect via2 [expr {$x - 0.4}] [expr {$top + 0.3}] [expr {$x + 0.4}] [expr {$top + 1.65}]
    if {[dict get $net fn] eq "fs"} {
        rect via2 [expr {$x - 0.4}] 0.7 [expr {$x + 0.4}] 2.1
    }
    rect m3 [expr {$x - 0.5}] 0.65 [expr {$x + 0.5}] [expr {$top + 1.7}]

    # wire vdd to the follower, the load and RL
    # A follower drain of its own takes the sheet's part below the load's ring.
    strap MF 1 1
    strap MP 0 -1
    ringvias MP -1
    set vddright [expr {[strip MP $g(MP,nf)] + 0.16}]
    set left [expr {[strip MF 0] - 0.16}]
    set right [expr {[strip MF $g(MF,nf)] + 0.16}]
    if {[dict get $net fd] eq "vdd"} {
        rect m2 $left [expr {$row + 0.5}] $right [expr {$g(MP,y) - 0.5}]
    } else {
        set split [expr {$g(MP,y) - $g(MP,ringy) - 0.2}]
        rect m2 $left [expr {$row + 0.5}] $right [expr {$split - 0.3}]
        rect m2 $left $split $right [expr {$g(MP,y) - 0.5}]
    }
    rect m2 [expr {[strip MF $g(MF,nf)] - 1.0}] [expr {$g(MP,y) - 3.5}] $vddright [expr {$g(MP,y) - 0.5}]
    head RL -1
    rect m2 [expr {$vddright - 0.5}] [expr {$g(RL,y) - [get RL l] / 2.0 - 1.7}] [expr {$g(RL,x) + 0.5}] [expr {$g(RL,y) - [get RL l] / 2.0 - 0.3}]

    # wire vdd to the level shift, through metal 3
    strap MLS 0 1
    ringvias MLS 1
    rect m2 [expr {[strip MLS 0] - 0.16}] [expr {$g(MLS,y) + 0.5}] [expr {[strip MLS $g(MLS,nf)] + 0.16}] [expr {$g(MLS,y) + $g(MLS,ringy) + 0.2}]
    set link [expr {$vddright - 2.0}]
    set y1 [expr {$g(MLS,y) + 0.7}]
    set y2 [expr {$g(MLS,y) + 1.7}]
    rect m3 [expr {$link - 0.5}] $y1 [expr {$g(MLS,x) + 1.0}] $y2
    rect via2 [expr {$g(MLS,x) - 0.8}] [expr {$y1 + 0.05}] [expr {$g(MLS,x) + 0.8}] [expr {$y2 - 0.05}]
    rect m3 [expr {$link - 0.5}] [expr {$g(MP,y) - 2.4}] [expr {$link + 0.5}] $y2
    rect via2 [expr {$link - 0.45}] [expr {$g(MP,y) - 2.2}] [expr {$link + 0.45}] [expr {$g(MP,y) - 0.8}]

    # wire vc to the load, the cascode, RL and the follower gate
    strap MP 1 1
    strap M2 1 1
    rect m2 [expr {[strip MP 0] - 0.16}] [expr {$g(MP,y) + 0.5}] [expr {[strip M2 $g(M2,nf)] + 0.16}] [expr {$g(MP,y) + 2.4}]
    rect m2 [expr {[strip M2 0] - 0.16}] [expr {$g(M2,y) + 0.5}] [expr {[strip M2 $g(M2,nf)] + 0.16}] [expr {$g(MP,y) + 2.4}]
    head RL 1 [expr {$g(MP,y) + 0.65}] [expr {$g(MP,y) + 2.35}]
    stack $g(MF,spine) $row
    rect m3 [expr {$g(MF,spine) - 0.17}] [expr {$row - 0.01}] [expr {$g(MF,spine) + 0.17}] [expr {$g(MP,y) + 1.8}]
    rect via2 [expr {$g(MF,spine) - 0.14}] [expr {$g(MP,y) + 1.0}] [expr {$g(MF,spine) + 0.14}] [expr {$g(MP,y) + 1.75}]

    # wire nc between the input device and the cascode
    strap M1 1 1
    strap M2 0 -1
    rect m2 [expr {[strip M2 0] - 0.16}] [expr {$row + 0.5}] [expr {[strip M2 $g(M2,nf)] + 0.16}] [expr {$g(M2,y) - 0.5}]

    # wire in to the input gate, Rf and the clamp
    set low [expr {$g(RF,y) - [get RF l] / 2.0 - 1.7}]
    set high [expr {$low + 0.6}]
    rect m1 [expr {$g(M1,spine) - 0.15}] $low [expr {$g(RF,x) + 0.3}] $high
    rect m1 [expr {$g(M1,spine) - 0.15}] $low [expr {$g(M1,spine) + 0.15}] [expr {$row - $g(M1,pad)}]
    head RF -1 $low $high
    strap MCL 1 -1
    rect m2 [expr {$g(RF,x) - 0.3}] $low [expr {$g(MCL,spine) + 0.2}] $high
    rect m2 [expr {$g(MCL,spine) - 0.2}] $low [expr {[strip MCL 0]}] [expr {$row - 0.5}]
    rect m1 [expr {$g(MCL,spine) - 0.15}] $low [expr {$g(MCL,spine) + 0.15}] [expr {$row - $g(MCL,pad)}]
    rect via1 [expr {$g(MCL,spine) - 0.13}] [expr {$low + 0.05}] [expr {$g(MCL,spine) + 0.13}] [expr {$high - 0.05}]

    # wire in to the input sink
    strap MB 1 -1
    rect m2 [expr {[strip MCL $g(MCL,nf)]}] [expr {$row - $g(MB,finger) / 2.0 + 0.2}] [expr {[strip MB 0]}] [expr {$row - 0.5}]

    # wire out to the clamp and its p-well, the level shift, Rf and RLS
    strap MCL 0 1
    ringvias MCL 1
    strap MLS 1 -1
    set left [expr {[strip MCL 0] - 0.16}]
    set right [expr {[strip MCL $g(MCL,nf)] + 0.16}]
    rect m2 $left [expr {$row + 0.5}] $right [expr {$g(MLS,y) - 0.5}]
    set y [expr {$g(RF,y) + [get RF l] / 2.0}]
    head RF 1 [expr {$y + 0.3}] [expr {$y + 1.5}]
    rect m2 [expr {$g(RF,x) - 0.6}] [expr {$y + 0.3}] $left [expr {$y + 1.5}]
    set y1 [expr {$g(MLS,y) - $g(MLS,finger) / 2.0 + 0.2}]
    set y2 [expr {$g(MLS,y) - 0.5}]
    head RLS -1 $y1 $y2
    rect m2 [expr {[strip MLS $g(MLS,nf)]}] $y1 $g(RLS,x) $y2

    # label the nets
    netlabel [dict get $net in] $ports m1 [expr {$g(M1,spine) + 0.2}] $low [expr {$g(M1,spine) + 0.6}] $high
    netlabel out $ports m2 $left [expr {$row + 2.5}] $right [expr {$row + 3.0}]
    netlabel vc $ports m2 [expr {[strip M2 0]}] [expr {$g(MP,y) + 1.2}] [expr {[strip M2 0] + 1.0}] [expr {$g(MP,y) + 2.0}]
    netlabel [dict get $net vbp] $ports m1 [expr {$g(MP,spine) - 0.15}] $g(MP,y) [expr {$g(MP,spine) + 0.15}] [expr {$g(MP,y) + 0.5}]
    netlabel [dict get $net vbc] $ports m1 [expr {$g(M2,spine) - 0.15}] $g(M2,y) [expr {$g(M2,spine) + 0.15}] [expr {$g(M2,y) + 0.5}]
    netlabel vbn $ports m1 [expr {$g(MN,spine) - 0.15}] 0 [expr {$g(MN,spine) + 0.15}] 0.5
    netlabel [dict get $net vbls] $ports m1 [expr {$g(MLS,spine) - 0.15}] $g(MLS,y) [expr {$g(MLS,spine) + 0.15}] [expr {$g(MLS,y) + 0.5}]
    netlabel vgl $ports m1 [expr {$g(MB,spine) - 0.15}] $g(MB,y) [expr {$g(MB,spine) + 0.15}] [expr {$g(MB,y) + 0.5}]
    netlabel vdd $ports m2 [expr {$g(MP,x) - 1.0}] [expr {$g(MP,y) - 1.8}] [expr {$g(MP,x) + 1.0}] [expr {$g(MP,y) - 1.0}]
    netlabel vss $ports m2 [expr {$g(MN,x) - 1.0}] -3.4 [expr {$g(MN,x) + 1.0}] -2.6
}
