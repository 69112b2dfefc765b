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
