# drawing procedures shared by the layout scripts

# Each script sets the dict size (device -> {w l nf}) before calling these, and
# keeps each device's placement in the global array g. The finger offsets are
# those of the sky130A generator, which does not report them.
# look up a size
proc get {device key} {
    return [dict get $::size $device $key]
}

# snap to the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

# paint a box
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# label a port
proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# stack vias from metal 1 to metal 3
proc stack {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$x + 0.13}] [expr {$y - 0.19}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.5}] [expr {$x + 0.2}] [expr {$y + 0.5}]
    rect via2 [expr {$x - 0.14}] [expr {$y + 0.04}] [expr {$x + 0.14}] [expr {$y + 0.32}]
}

# work out a transistor's finger grid
# The offsets below are those of the sky130A generator, which does not report them.
# A kit that draws its devices differently shows up here as DRC or LVS errors.
proc measure {name kind} {
    global g
    set nf [get $name nf]
    set l [get $name l]
    set g($name,kind) $kind
    set g($name,nf) $nf
    set g($name,finger) [expr {double([get $name w]) / $nf}]
    set g($name,pitch) [expr {$l < 0.26 ? 0.48 : $l + 0.29}]
    set g($name,half) [expr {$nf * $g($name,pitch) / 2.0}]
    set g($name,ringx) [expr {$g($name,half) + 0.57}]
    if {$kind eq "nfet"} {
        set g($name,pad) [expr {$g($name,finger) / 2.0 + 0.16}]
        set g($name,ringy) [expr {$g($name,finger) / 2.0 + 0.785}]
        set edge 0.21
    } else {
        set g($name,pad) [expr {$g($name,finger) / 2.0 + 0.205}]
        set g($name,ringy) [expr {$g($name,finger) / 2.0 + 0.83}]
        set edge 0.265
    }
    set g($name,outx) [expr {$g($name,ringx) + $edge}]
    set g($name,outy) [expr {$g($name,ringy) + $edge}]
}

# place a transistor with its centre at x y
proc place {name x y args} {
    global g
    set g($name,x) $x
    set g($name,y) $y
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$g($name,kind)_01v8 \
        w $g($name,finger) l [get $name l] nf $g($name,nf) {*}$args]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# find a source/drain strip, counted from the left
proc strip {name k} {
    global g
    return [expr {$g($name,x) - $g($name,half) + $k * $g($name,pitch)}]
}

# join every other strip on metal 2
# The strap covers the lower (-1) or upper (1) half of the fingers. The
# generator's strip metal is narrower than a via, so each via gets its own pad.
proc strap {name parity side} {
    global g
    set inner [expr {$g($name,y) + $side * 0.5}]
    set outer [expr {$g($name,y) + $side * ($g($name,finger) / 2.0 - 0.2)}]
    set bottom [expr {min($inner, $outer)}]
    set top [expr {max($inner, $outer)}]
    for {set k $parity} {$k <= $g($name,nf)} {incr k 2} {
        set x [strip $name $k]
        rect m1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
        rect via1 [expr {$x - 0.13}] [expr {$bottom + 0.03}] [expr {$x + 0.13}] [expr {$top - 0.03}]
    }
    rect m2 [expr {[strip $name 0] - 0.16}] $bottom [expr {[strip $name $g($name,nf)] + 0.16}] $top
}

# drop vias onto a guard ring side
proc ringvias {name side} {
    global g
    set y [expr {$g($name,y) + $side * $g($name,ringy)}]
    set x1 [expr {[strip $name 0] + 0.3}]
    set x2 [expr {[strip $name $g($name,nf)] - 0.3}]
    for {set x $x1} {$x < $x2 - 1.0} {set x [expr {$x + 2.0}]} {
        set end [expr {min($x + 1.5, $x2)}]
        rect m1 [expr {$x - 0.03}] [expr {$y - 0.13}] [expr {$end + 0.03}] [expr {$y + 0.13}]
        rect via1 $x [expr {$y - 0.13}] $end [expr {$y + 0.13}]
    }
    rect m2 [expr {[strip $name 0] - 0.16}] [expr {$y - 0.2}] [expr {[strip $name $g($name,nf)] + 0.16}] [expr {$y + 0.2}]
}

# tie the gate pads to a spine
# Short gates have their poly contacts on alternate ends, so both rows of pads
# are joined by a metal 1 spine beside the device.
proc gates {name side} {
    global g
    set x $g($name,x)
    set y $g($name,y)
    set spine [expr {$x + $side * ($g($name,outx) + 0.45)}]
    set first [expr {[strip $name 0] + $g($name,pitch) / 2.0 - 0.1}]
    set last [expr {[strip $name $g($name,nf)] - $g($name,pitch) / 2.0 + 0.1}]
    set x1 [expr {min($first, $spine - 0.15)}]
    set x2 [expr {max($last, $spine + 0.15)}]
    set low [expr {$y - $g($name,pad) - 0.23}]
    set high [expr {$y + $g($name,pad) + 0.23}]
    rect m1 $x1 [expr {$y + $g($name,pad)}] $x2 $high
    rect m1 $x1 $low $x2 [expr {$y - $g($name,pad)}]
    rect m1 [expr {$spine - 0.15}] $low [expr {$spine + 0.15}] $high
    set g($name,spine) $spine
}

# place a resistor with its centre at x y
proc resistor {name x y} {
    global g
    set w [get $name w]
    set l [get $name l]
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set cell [magic::gencell_makecell sky130::$model w $w l $l]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    set g($name,x) $x
    set g($name,y) $y
    set g($name,outx) [expr {$w / 2.0 + 0.775}]
    set g($name,outy) [expr {$l / 2.0 + 2.855}]
}

# put vias on a resistor head
# The head lies l/2 to l/2 + 2 um from the centre, at the top (1) or bottom (-1).
proc head {name side {y1 ""} {y2 ""}} {
    global g
    set l [get $name l]
    set half [expr {[get $name w] / 2.0 - 0.15}]
    set near [expr {$g($name,y) + $side * ($l / 2.0 + 0.1)}]
    set far [expr {$g($name,y) + $side * ($l / 2.0 + 1.85)}]
    set bottom [expr {min($near, $far)}]
    set top [expr {max($near, $far)}]
    if {$y1 ne ""} {
        set bottom [expr {max($bottom, $y1)}]
        set top [expr {min($top, $y2)}]
    }
    rect via1 [expr {$g($name,x) - $half}] $bottom [expr {$g($name,x) + $half}] $top
    rect m2 [expr {$g($name,x) - $half - 0.03}] [expr {$bottom - 0.03}] [expr {$g($name,x) + $half + 0.03}] [expr {$top + 0.03}]
}

# draw a deep n-well around a device
proc isolate {name margin} {
    global g
    set dx [expr {$g($name,outx) + $margin + 1.03}]
    set dy [expr {$g($name,outy) + $margin + 1.03}]
    box values [um [expr {$g($name,x) - $dx}]] [um [expr {$g($name,y) - $dy}]] \
        [um [expr {$g($name,x) + $dx}]] [um [expr {$g($name,y) + $dy}]]
    sky130::deep_nwell_draw
}

# drop a metal 1 to metal 2 via with landing pads
# The pads reach 0.085 um past the cut above, below and to the right, and
# stay 0.29 um wide, so that two strips 0.44 um apart can both have one.
proc via1pad {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.16}] [expr {$y2 + 0.03}]
    rect m2 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.16}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# tie a guard ring's lower side to the rail under it
proc ringtie {x1 x2 base} {
    for {set cx [expr {$x1 + 0.2}]} {$cx < $x2 - 0.37} {set cx [expr {$cx + 0.5}]} {
        rect mcon $cx $base [expr {$cx + 0.17}] [expr {$base + 0.17}]
    }
}

# place and wire a row of small devices
# Each entry is name, type (n or p), finger width, length, fingers, gate net,
# the net of each source/drain strip from the left, and the side (L or R) of
# its gate column. The generator, with gate contacts on top only, puts the
# diffusion 0.56 um above the guard ring's outer edge, which lies on base, and
# the gate pads 0.275 um (nfet) or 0.32 um (pfet) above the diffusion. Strips
# on the row's supply run down into the rail. Every other strip and each gate
# column gets a via, recorded in stubs(row,net) for the channel above.
proc row {id base x devices} {
    global rowtop rowend groups stubs
    set last ""
    set top $base
    set groups($id) {}
    set ::rowbase($id) $base
    foreach {name type finger l nf gate strips side} $devices {
        set pitch [expr {$l + 0.29}]
        set half [expr {$nf * $pitch / 2.0 + 0.145}]
        set bbox [expr {$half + ($type eq "n" ? 0.635 : 0.69)}]
        if {$type ne $last} {
            set x [expr {$x + 1.5}]
            lappend groups($id) [list $type [expr {$x - 0.3}] 0]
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
        set bottom [expr {$base + 0.56}]
        set diff [expr {$bottom + $finger}]
        set y0 [expr {$bottom + $finger / 2.0 + ($type eq "n" ? 0.155 : 0.18)}]
        set pad [expr {$diff + ($type eq "n" ? 0.275 : 0.32)}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
            w $finger l $l nf $nf topc 1 botc 0]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [um $x0] [um $y0]
        identify $name
        lset groups($id) end 2 [expr {$x + 0.05}]
        set top [expr {max($top, $pad + 0.115)}]

        # tie the ring and wire the strips
        set supply [expr {$type eq "n" ? "vss" : "vdd"}]
        ringtie [expr {$x0 - $half - 0.51}] [expr {$x0 + $half + 0.51}] $base
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$x0 - $nf * $pitch / 2.0 + $k * $pitch}]
            set net [lindex $strips $k]
            if {$net eq $supply} {
                rect m1 [expr {$sx - 0.115}] [expr {$base + 0.1}] [expr {$sx + 0.115}] [expr {$bottom + 0.1}]
            } else {
                via1pad $sx [expr {$diff - 0.3}] [expr {$diff - 0.04}]
                lappend stubs($id,$net) [list $sx [expr {$diff - 0.3}]]
            }
        }

        # join the gate pads out to the gate column
        set padhalf [expr {max(0.145, $l / 2.0 - 0.02)}]
        set first [expr {$x0 - $nf * $pitch / 2.0 + 0.5 * $pitch - $padhalf}]
        set end [expr {$x0 + $nf * $pitch / 2.0 - 0.5 * $pitch + $padhalf}]
        rect m1 [expr {min($first, $gatex - 0.15)}] [expr {$pad - 0.115}] [expr {max($end, $gatex + 0.15)}] [expr {$pad + 0.115}]
        if {$gate eq $supply} {
            rect m1 [expr {$gatex - 0.15}] [expr {$base + 0.1}] [expr {$gatex + 0.15}] [expr {$pad + 0.115}]
        } else {
            via1pad $gatex [expr {$pad - 0.13}] [expr {$pad + 0.13}]
            lappend stubs($id,$gate) [list $gatex [expr {$pad - 0.13}]]
        }
    }
    set rowtop($id) $top
    set rowend($id) $x
}

# draw a row's n-wells and rails
# A rail covers its group's guard rings and reaches down to y = low (vss) or
# y = high (vdd), with a line of vias onto a bus there unless vias is 0.
proc rails {id low high {vias 1}} {
    global groups rowtop
    foreach group $groups($id) {
        lassign $group type left end
        if {$type eq "p"} {
            rect nwell $left [expr {$::rowbase($id) - 0.18}] $end [expr {$rowtop($id) + 0.75}]
            set bottom $high
        } else {
            set bottom $low
        }
        rect m1 $left $bottom $end [expr {$::rowbase($id) + 0.23}]
        if {!$vias} {
            continue
        }
        for {set vx [expr {$left + 0.2}]} {$vx < $end - 0.4} {set vx [expr {$vx + 1.0}]} {
            rect via1 $vx [expr {$bottom + 0.1}] [expr {$vx + 0.26}] [expr {$bottom + 0.36}]
        }
    }
}

# run a row's stubs up to one metal 3 track per net
# Tracks are 0.9 um apart from y = base, in the order given. A vss or vdd
# entry is a shield, drawn later by tracks. Both nets of each pair get the
# same extent, so that they see the same wiring.
proc channel {id base nets {pairs {}}} {
    global stubs track
    set index 0
    set track($id,rows) {}
    foreach net $nets {
        set ty [expr {$base + 0.45 + $index * 0.9}]
        lappend track($id,rows) [list $net $ty]
        incr index
        if {$net eq "vss" || $net eq "vdd"} {
            continue
        }
        set track($id,$net) $ty
        set xs {}
        foreach stub $stubs($id,$net) {
            lassign $stub sx sy
            rect m2 [expr {$sx - 0.13}] $sy [expr {$sx + 0.16}] [expr {$ty + 0.24}]
            rect via2 [expr {$sx - 0.125}] [expr {$ty - 0.14}] [expr {$sx + 0.155}] [expr {$ty + 0.14}]
            lappend xs $sx
        }
        set track($id,$net,left) [expr {[tcl::mathfunc::min {*}$xs] - 0.21}]
        set track($id,$net,right) [expr {max([tcl::mathfunc::max {*}$xs] + 0.21, $track($id,$net,left) + 0.8)}]
    }
    set track($id,top) [expr {$base + 0.45 + $index * 0.9}]
    foreach {a b} $pairs {
        set left [expr {min($track($id,$a,left), $track($id,$b,left))}]
        set right [expr {max($track($id,$a,right), $track($id,$b,right))}]
        foreach net [list $a $b] {
            set track($id,$net,left) $left
            set track($id,$net,right) $right
        }
    }
}

# draw a channel's tracks
# Shields run from x1 to x2, with a via onto the metal 2 drop at x1.
proc tracks {id x1 x2} {
    global track
    foreach row $track($id,rows) {
        lassign $row net ty
        if {$net eq "vss" || $net eq "vdd"} {
            rect m3 [expr {$x1 - 0.21}] [expr {$ty - 0.21}] $x2 [expr {$ty + 0.21}]
            rect via2 [expr {$x1 - 0.14}] [expr {$ty - 0.14}] [expr {$x1 + 0.14}] [expr {$ty + 0.14}]
        } else {
            rect m3 $track($id,$net,left) [expr {$ty - 0.21}] $track($id,$net,right) [expr {$ty + 0.21}]
        }
    }
}

# extend a track to x and drop a metal 3 to metal 4 via there
proc link {id net x} {
    global track
    set ty $track($id,$net)
    set track($id,$net,left) [expr {min($track($id,$net,left), $x - 0.3)}]
    set track($id,$net,right) [expr {max($track($id,$net,right), $x + 0.3)}]
    rect via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$ty - 0.25}] [expr {$x + 0.2}] [expr {$ty + 0.25}]
}
