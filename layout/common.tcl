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
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    rect m5 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
}

# M1 up to M3 with the two cuts side by side, which the kit's rules allow anywhere
proc stack13 {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.55}] [expr {$y + 0.15}]
    via2 [expr {$x + 0.4}] $y
    rect m3 [expr {$x + 0.25}] [expr {$y - 0.15}] [expr {$x + 0.85}] [expr {$y + 0.15}]
}

# TRANSISTORS

# Places a kit transistor with its diffusion centred on (cx, cy). Gates are
# contacted on one side only (top or bottom), so that source and drain strips
# can leave on the other.
proc mos {inst type cx cy w l nf {side top}} {
    box values 0um 0um 0um 0um
    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    magic::gencell sg13g2::$type $inst w $w l $l nf $nf m 1 doports 0 \
        {*}$contacts guard 0 conn_gates 0 full_metal 1
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 2.0}]
    if {$side eq "top"} {
        set dy [expr {$cy - ($y2 - $w / 2.0 - 0.37)}]
    } else {
        set dy [expr {$cy - ($y1 + $w / 2.0 + 0.37)}]
    }
    move e [format %.3fum $dx]
    move n [format %.3fum $dy]
    select clear
    return [dict create cx $cx cy $cy w $w l $l nf $nf pitch [expr {$l + 0.38}] side $side]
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

# y of the gate contacts
proc gy {dev} {
    dict with dev {}
    if {$side eq "top"} {
        return [expr {$cy + $w / 2.0 + 0.22}]
    }
    return [expr {$cy - $w / 2.0 - 0.22}]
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
# diffusion or lie beyond it on the side away from the gates, where the
# strips are extended in M2.
proc sdwire {dev strips y} {
    set xs {}
    foreach k $strips {
        set x [sdx $dev $k]
        lappend xs $x
        if {$y < [sdbot $dev] + 0.15} {
            vwire m2 $x $y [sdbot $dev] 0.2
        } elseif {$y > [sdtop $dev] - 0.15} {
            vwire m2 $x $y [sdtop $dev] 0.2
        }
        via2 $x $y
    }
    hwire m3 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
}

# Connects the listed gates to an M3 wire at y beyond the gate contacts
proc gatewire {dev gates y} {
    set xs {}
    set g [gy $dev]
    foreach i $gates {
        set x [gx $dev $i]
        lappend xs $x
        vwire m2 $x $g $y 0.2
        via2 $x $y
    }
    hwire m3 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
}

# ROUTING
# A drop is an M4 wire from an M3 wire (or an M4 pad) at y1 to an M3 track.
# A net may own several tracks, named NET, NET#2 and so on; drops of different
# nets are checked against each other before drawing.

set drops {}
array set tracky {}
array set trackx {}

proc track {name y} {
    set ::tracky($name) $y
    set ::trackx($name) {}
}

proc drop {name x y1 {start m3}} {
    set net [lindex [split $name #] 0]
    set y2 $::tracky($name)
    lappend ::trackx($name) $x
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    foreach other $::drops {
        lassign $other onet ox olo ohi
        set dx [expr {abs($ox - $x)}]
        if {($onet ne $net || $dx >= 0.3) && $dx < 0.51 && $lo < $ohi + 0.51 && $olo < $hi + 0.51} {
            error "drop of $net at x=$x y=$lo..$hi meets $onet at x=$ox y=$olo..$ohi"
        }
    }
    lappend ::drops [list $net $x $lo $hi]
    if {$start eq "m3"} {
        via3 $x $y1
    }
    via3 $x $y2
    vwire m4 $x $y1 $y2
}

# A grounded M3 line from x1 to x2 between two signal tracks, tied by a drop
# at x1 from the main track of its net
proc shield {name x1 x2} {
    set net [lindex [split $name #] 0]
    lappend ::trackx($name) $x1 $x2
    lappend ::trackx($net) $x1
    drop $net $x1 $::tracky($name)
}

# Draws every track from its leftmost to its rightmost drop
proc tracks {} {
    foreach name [array names ::tracky] {
        set xs $::trackx($name)
        if {[llength $xs]} {
            hwire m3 $::tracky($name) [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        }
    }
}

# RESISTORS
# A bank of nseg straight segments in series, drawn side by side from x0 with
# their heads at ytop and ytop - l - 0.86. Both ends of the chain are on the
# side named by ends (top or bottom), so nseg is even. Returns the x of both
# ends.

set marks {}

# A 0.3 um NMOS diode to VSSA in the NMOS row, for a cascode gate. Its
# diffusion is narrower than a contact, so M1 reaches past it to the strap.
proc gate_diode {inst cx net} {
    set dev [mos $inst sg13_lv_nmos $cx 9.85 0.3 1 1]
    gatewire $dev {0} 10.9
    sdwire $dev {1} 8.8
    sdwire $dev {0} 8.2
    foreach k {0 1} {
        rect m1 [expr {[sdx $dev $k] - 0.15}] [expr {[sdbot $dev] - 0.35}] [expr {[sdx $dev $k] + 0.15}] [expr {[sdbot $dev] + 0.1}]
    }
    drop $net [gx $dev 0] 10.9
    drop $net [sdx $dev 1] 8.8
    drop VSSA [sdx $dev 0] 8.2
    return $dev
}

proc resbank {inst type x0 ytop w l nseg {ends top}} {
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::$type $inst w $w l $l nx $nseg m 1 bar 0 guard 0 vias 0 doports 0
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    move e [format %.3fum [expr {$x0 - $x1}]]
    move n [format %.3fum [expr {$ytop - $y2}]]
    select clear
    set pitch [expr {$w + 0.48}]
    set ybot [expr {$ytop - $l - 0.86}]
    set first [expr {$ends eq "top" ? 0 : 1}]
    for {set k 0} {$k < $nseg - 1} {incr k} {
        set y [expr {$k % 2 == $first ? $ybot + 0.19 : $ytop - 0.19}]
        set xa [expr {$x0 + $k * $pitch + 0.02}]
        set xb [expr {$x0 + ($k + 1) * $pitch + $w - 0.02}]
        rect m1 $xa [expr {$y - 0.145}] $xb [expr {$y + 0.145}]
    }
    lappend ::marks [list $type $x0 [expr {$ybot + 0.43}] [expr {$x0 + ($nseg - 1) * $pitch + $w}] [expr {$ytop - 0.43}]]
    return [list [expr {$x0 + $w / 2.0}] [expr {$x0 + ($nseg - 1) * $pitch + $w / 2.0}]]
}

# Brings a resistor end at a top head up to M3; a drop starts 0.56 above ytop
proc headvia {x ytop} {
    set y [expr {$ytop - 0.19}]
    via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.5}]
    via2 $x [expr {$y + 0.35}]
    rect m3 [expr {$x - 0.15}] [expr {$y + 0.2}] [expr {$x + 0.15}] [expr {$y + 0.9}]
}

# The same at a bottom head; a drop starts 0.56 below ybot
proc footvia {x ybot} {
    set y [expr {$ybot + 0.19}]
    via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via2 $x [expr {$y - 0.35}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.9}] [expr {$x + 0.15}] [expr {$y - 0.2}]
}

# CAPACITORS
# A cap_cmim centred on (cx, cy). Its top plate leaves east in TopMetal1 and
# comes down to M4 at (cx + w/2 + 1.8, cy - 0.8); the bottom plate has an M5
# tab west with its via at (cx - w/2 - 1.3, cy). Returns both points.
proc mim {inst cx cy w l} {
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim $inst w $w l $l doports 0
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    move e [format %.3fum [expr {$cx - ($x1 + $x2) / 2.0}]]
    move n [format %.3fum [expr {$cy - ($y1 + $y2) / 2.0}]]
    select clear
    set edge [expr {$cx + $w / 2.0 + 0.6}]
    set xt [expr {$edge + 1.2}]
    rect m6 [expr {$cx + $w / 2.0 - 1.0}] [expr {$cy - 0.82}] [expr {$xt + 0.63}] [expr {$cy + 0.82}]
    rect via5 [expr {$xt - 0.31}] [expr {$cy - 0.31}] [expr {$xt + 0.31}] [expr {$cy + 0.31}]
    rect m5 [expr {$xt - 0.31}] [expr {$cy - 1.1}] [expr {$xt + 0.31}] [expr {$cy + 0.31}]
    via4 $xt [expr {$cy - 0.8}]
    set xb [expr {$cx - $w / 2.0 - 1.3}]
    rect m5 [expr {$xb - 0.3}] [expr {$cy - 0.3}] [expr {$cx - $w / 2.0}] [expr {$cy + 0.3}]
    via4 $xb $cy
    return [list $xt [expr {$cy - 0.8}] $xb $cy]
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
    set out [open [string map {.raw.gds .marks} $gds] w]
    foreach mark $::marks {
        puts $out $mark
    }
    close $out
}
