# Shared drawing procedures for the Ketfe analog blocks. Lengths are in um.
# M1 and M2 belong to the kit's device cells, M3 runs horizontally, M4 vertically.

set WIRE 0.3     ;# M3 and M4 wire width
set PITCH 0.6    ;# wire pitch

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# VIAS

# One cut centred on (x, y), with the end enclosures along each metal's own direction
proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via4 {x y} {
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# M1 up to M3 with the two cuts side by side, which the kit's rules allow anywhere
proc stack13 {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.55}] [expr {$y + 0.15}]
    via2 [expr {$x + 0.4}] $y
}

# TRANSISTORS

# Places a kit transistor with its diffusion centred on (cx, cy). Gates are
# contacted on top only, so that source and drain strips can leave downwards.
proc mos {inst type cx cy w l nf} {
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::$type $inst w $w l $l nf $nf m 1 doports 0 \
        topc 1 botc 0 guard 0 conn_gates 0 full_metal 1
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 2.0}]
    set dy [expr {$cy - ($y2 - $w / 2.0 - 0.37)}]
    move e [format %.3fum $dx]
    move n [format %.3fum $dy]
    select clear
    return [dict create cx $cx cy $cy w $w l $l nf $nf pitch [expr {$l + 0.38}]]
}

# x of source/drain strip k (0 to nf)
proc sdx {dev k} {
    dict with dev {}
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}

# x of gate i (0 to nf-1)
proc gx {dev i} {
    dict with dev {}
    return [expr {$cx + ($i + 0.5 - $nf / 2.0) * $pitch}]
}

# y of the top gate contact
proc gy {dev} {
    dict with dev {}
    return [expr {$cy + $w / 2.0 + 0.22}]
}

# Ends of the M2 strip over a source or drain
proc sdtop {dev} {
    dict with dev {}
    return [expr {$cy + $w / 2.0 - 0.03}]
}
proc sdbot {dev} {
    dict with dev {}
    return [expr {$cy - $w / 2.0 + 0.03}]
}

# Connects the listed strips to an M3 wire at y; the wire may cross the
# diffusion or lie below it, where the strips are extended in M2.
proc sdwire {dev strips y} {
    set xs {}
    foreach k $strips {
        set x [sdx $dev $k]
        lappend xs $x
        if {$y < [sdbot $dev] + 0.15} {
            vwire m2 $x $y [sdbot $dev] 0.2
        }
        via2 $x $y
    }
    hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Connects the listed gates to an M3 wire at y above the device
proc gatewire {dev gates y} {
    set xs {}
    set g [gy $dev]
    foreach i $gates {
        set x [gx $dev $i]
        lappend xs $x
        vwire m2 $x $g $y 0.2
        via2 $x $y
    }
    hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# SUBSTRATE AND WELL TIES

# A p+ ring in the substrate (or n+ with n=1) along the rectangle's centre line,
# with contacts and a 0.3 um M1 ring
proc tapring {x1 y1 x2 y2 {type p}} {
    if {$type eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diff [expr {$a - 0.18}] [expr {$b - 0.18}] [expr {$c + 0.18}] [expr {$d + 0.18}]
        rect m1 [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $cont [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]
    }
}

# PORTS

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# OUTPUT

proc finish {cell gds} {
    select top cell
    puts "AREA $cell [box values]"
    gds write $gds
}
