# PAINTING HELPERS
proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc strap {x y1 y2} { rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }
proc track {y x1 x2} { rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc trunk {x y1 y2} { rect metal3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2 }
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# m1 strap from a contact column or gate pad at y1 to an m2 track at y2
proc drop {x y1 y2} {
    if {$y2 < $y1} { strap $x [expr {$y2 - 0.18}] $y1 } else { strap $x $y1 [expr {$y2 + 0.18}] }
    via1 $x $y2
}

# m2 track on one side of the axis, from a to b away from it (s = -1 left, 1 right)
proc span {y s a b} {
    if {$s < 0} { track $y [expr {-$b}] [expr {-$a}] } else { track $y $a $b }
}

# MOS with a horizontal diffusion from x (left edge) at y (bottom edge), nf gates of length l and
# fingers of width w. Gate pads sit on the side given (top or bottom), one per gate. Returns the
# centres of the contact columns, the centres of the gates and the pads' y.
proc mos {type x y w l nf side} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    set len [expr {0.29 * ($nf + 1) + $nf * $l}]
    rect $diff $x $y [expr {$x + $len}] [expr {$y + $w}]
    set cols {}
    for {set j 0} {$j <= $nf} {incr j} {
        set xc [expr {$x + 0.145 + $j * ($l + 0.29)}]
        rect $cont [expr {$xc - 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.085}] [expr {$y + $w - 0.06}]
        rect locali [expr {$xc - 0.085}] [expr {$y - 0.02}] [expr {$xc + 0.085}] [expr {$y + $w + 0.02}]
        rect mcon [expr {$xc - 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.085}] [expr {$y + $w - 0.06}]
        strap $xc $y [expr {$y + $w}]
        lappend cols $xc
    }
    set gates {}
    set half [expr {max($l / 2.0, 0.165)}]
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$x + 0.29 + $i * ($l + 0.29)}]
        set gc [expr {$xg + $l / 2.0}]
        if {$side eq "top"} {
            set pc [expr {$y + $w + 0.35}]
            rect poly $xg [expr {$y - 0.13}] [expr {$xg + $l}] $pc
        } else {
            set pc [expr {$y - 0.35}]
            rect poly $xg $pc [expr {$xg + $l}] [expr {$y + $w + 0.13}]
        }
        rect poly [expr {$gc - $half}] [expr {$pc - 0.165}] [expr {$gc + $half}] [expr {$pc + 0.165}]
        rect pc [expr {$gc - 0.085}] [expr {$pc - 0.085}] [expr {$gc + 0.085}] [expr {$pc + 0.085}]
        rect locali [expr {$gc - 0.165}] [expr {$pc - 0.085}] [expr {$gc + 0.165}] [expr {$pc + 0.085}]
        lappend gates $gc
    }
    return [list $cols $gates $pc]
}

# m1 over a gate pad (mcon), for the gates that are wired in metal
proc gatemetal {gc pc} {
    rect mcon [expr {$gc - 0.085}] [expr {$pc - 0.085}] [expr {$gc + 0.085}] [expr {$pc + 0.085}]
    rect metal1 [expr {$gc - 0.145}] [expr {$pc - 0.115}] [expr {$gc + 0.145}] [expr {$pc + 0.115}]
}

# Tap ring of width 0.41 um with contacts, li and m1 all round
proc ring {type x1 y1 x2 y2} {
    set tap [expr {$type eq "p" ? "psd" : "nsd"}]
    set cont [expr {$type eq "p" ? "psc" : "nsc"}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.41}] $x1 [expr {$y2 - 0.41}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.41}] $y2 [expr {$x2 - 0.41}] $y1 $x2 $y2] {
        rect $tap $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y1 + 0.29}] \
                           [expr {$x1 + 0.12}] [expr {$y2 - 0.29}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}] \
                           [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x1 + 0.29}] [expr {$y2 - 0.12}] \
                           [expr {$x2 - 0.29}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]] {
        rect $cont $a $b $c $d
        rect mcon $a $b $c $d
    }
}

proc name {text layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# The cell is drawn from nothing: a gavit_comp.mag left from an earlier run would be painted over.
file delete -force gavit_comp.mag
load gavit_comp -silent

# INPUT STAGE: TAIL AND COMMON-CENTROID QUAD IN THEIR OWN SUBSTRATE RING
ring p -4.725 0 4.725 17.41

# tail M3, drain (tl) left, source right, gate pad below with clkc going up on m3 at the axis
lassign [mos n -0.61 1.3 1.6 0.64 1 bottom] cols gates pad
strap [lindex $cols 0] 2.9 3.9
strap [lindex $cols 1] 0.2 1.3
rect metal1 -0.16 0.79 0.16 1.11
rect mcon -0.085 0.865 0.085 1.035
via1 0 0.95
rect metal2 -0.15 0.8 0.15 1.65
via2 0 1.45

# clkcb inverter NMOS halves M31a/M31b beside the tail: drain (clkcb) inner at 2.4 down to the
# clkcb trunk, source outer to the ring, gate pad above on an m2 bar from the clkc trunk
foreach s {-1 1} {
    lassign [mos n [expr {$s * 2.62 - 0.365}] 1.3 1 0.15 1 top] c g p
    gatemetal [lindex $g 0] $p
    via1 [expr {$s * 2.62}] $p
    set xd [expr {$s * 2.4}]
    set xs [expr {$s * 2.84}]
    strap $xd 0.95 1.3
    via1 $xd 0.95
    via2 $xd 0.95
    strap $xs 0.2 1.3
}
track 2.65 -2.78 2.78

# tl bar under the quad
rect metal1 -3.985 3.6 3.985 3.9

# Rows of the quad: dummy, two fingers, two fingers, dummy on one diffusion each.
# Columns c0..c6 at -3.87 + 1.29 j; c2 and c4 are the drains, the rest tl.
# Bottom row: M2b (din) left, M1b (dip) right, gate pads below.
lassign [mos n -4.015 5.8 4 1 6 bottom] qcols qgates qpadb
# Top row: M1a (dip) left, M2a (din) right, gate pads above.
lassign [mos n -4.015 12.0 4 1 6 top] qcols qgates qpadt

# tl: every source column runs through both rows and the gap down to the tl bar
foreach j {0 1 3 5 6} {
    strap [lindex $qcols $j] 3.6 16.0
}

# gate bars of the four halves
foreach {pc} [list $qpadb $qpadt] {
    foreach i {1 2 3 4} { gatemetal [lindex $qgates $i] $pc }
    rect metal1 -2.08 [expr {$pc - 0.115}] -0.5 [expr {$pc + 0.115}]
    rect metal1 0.5 [expr {$pc - 0.115}] 2.08 [expr {$pc + 0.115}]
}

# Dummy gates go to tl, the net on both sides of them, so that each dummy is wholly shorted
# and LVS drops it. A gate on vss would leave a device between tl and tl that LVS counts.
strap -3.87 16.0 16.465
strap 3.87 16.0 16.465
foreach pc [list $qpadb $qpadt] {
    foreach {x c} {-3.225 -3.87 3.225 3.87} {
        gatemetal $x $pc
        rect metal1 [expr {min($x, $c)}] [expr {$pc - 0.115}] [expr {max($x, $c)}] [expr {$pc + 0.115}]
    }
}

# dip and din in the gap: tracks Tu 11.6, Tm 11.0, Tl 10.4. The two nets cross once, so
# dip takes Tu then Tm and din Tu then Tl, each with one m1 jog: equal lengths on every layer.
drop -1.29 12.0 11.6
drop 1.29 12.0 11.6
drop 1.29 9.8 11.0
drop -1.29 9.8 10.4
strap -0.645 10.82 11.78
via1 -0.645 11.6
via1 -0.645 11.0
strap 0.645 10.22 11.78
via1 0.645 11.6
via1 0.645 10.4
track 11.6 -6.6 -0.465
track 11.6 0.465 6.6
track 11.0 -0.825 1.47
track 10.4 -1.47 0.825

# inp and inn: top bars up to Ti (16.35), bottom bars down to B2 (4.3) and B1 (4.9),
# joined on m3 outside the ring at -5.6 and 5.6
via1 -1.29 16.35
via1 1.29 16.35
track 16.35 -5.8 -1.11
track 16.35 1.11 5.8
drop 1.29 5.45 4.3
drop -1.29 5.45 4.9
track 4.3 -5.8 1.47
track 4.9 -1.47 5.8
trunk -5.6 4.13 16.52
trunk 5.6 4.13 16.52
via2 -5.6 16.35
via2 5.6 16.35
via2 -5.6 4.3
via2 5.6 4.9

# SECOND STAGE AND LATCH NMOS IN THEIR SUBSTRATE RING
ring p -9.91 18.0 9.91 24.91
rect metal1 -3.0 17.0 -2.5 18.41
rect metal1 2.5 17.0 3.0 18.41

# slot centres 0.8 + 1.6 k from the axis; contact columns 0.22 (L 0.15) or 0.395 (L 0.5) off centre
proc nslot {xs w l side} {
    set len [expr {0.58 + $l}]
    return [mos n [expr {$xs - $len / 2.0}] 19.9 $w $l 1 $side]
}

foreach s {-1 1} {
    # M12/M13 latch NMOS: drain outp/outn outer, source wp/wn inner
    lassign [nslot [expr {$s * 0.8}] 1 0.15 top] c g p
    gatemetal [lindex $g 0] $p
    # M10/M11: drain wp/wn inner, source vss outer
    lassign [nslot [expr {$s * 4.0}] 2 0.15 top] c g p
    gatemetal [lindex $g 0] $p
    # M7/M9: drain sp/sn inner, source vss outer
    lassign [nslot [expr {$s * 5.6}] 2 0.5 top] c g p
    gatemetal [lindex $g 0] $p
    # M21/M23: drain dec/decn inner, source vss outer
    lassign [nslot [expr {$s * 8.8}] 0.5 0.15 top] c g p
    gatemetal [lindex $g 0] $p
}

# sources to the ring
foreach x {4.22 5.995 9.02} {
    strap [expr {-$x}] 18.2 19.9
    strap $x 18.2 19.9
}

# drains: S1a (19.5) outp, sp, dec; S1b (18.9) wp
foreach s {-1 1} {
    drop [expr {$s * 1.02}] 19.9 19.5
    drop [expr {$s * 0.58}] 19.9 18.9
    drop [expr {$s * 3.78}] 19.9 18.9
    drop [expr {$s * 5.205}] 19.9 19.5
    drop [expr {$s * 8.58}] 19.9 19.5
}
foreach s {-1 1} {
    span 19.5 $s 0.84 1.8
    span 18.9 $s 0.40 3.96
    span 19.5 $s 4.6 5.385
    span 19.5 $s 7.8 8.76
}

# gates: G2a (22.8) sp/sn and dip/din, G2b (23.4) outp, G2c (24.0) outn
foreach s {-1 1} {
    drop [expr {$s * 4.0}] 22.25 22.8
    drop [expr {$s * 5.6}] 22.25 22.8
    span 22.8 $s 3.82 5.0
    span 22.8 $s 5.42 6.6
}
drop -8.8 20.75 23.4
drop 0.8 21.25 23.4
drop -0.8 21.25 24.0
drop 8.8 20.75 24.0
track 23.4 -8.98 0.98
track 24.0 -0.98 8.98

# LOAD, RESET, PRECHARGE AND DEC PMOS IN AN N-WELL WITH ITS TAP RING
rect nwell -10.09 25.3 10.09 40.49
ring n -9.91 25.48 9.91 33.61
ring n -9.91 33.2 9.91 40.31

proc pslot {xs w l} {
    set len [expr {0.58 + $l}]
    return [mos p [expr {$xs - $len / 2.0}] 29.0 $w $l 1 bottom]
}

foreach s {-1 1} {
    foreach {k w l} {0 2 0.15  1 1 0.15  2 1 0.15  3 3 0.5  4 2 0.15  5 1 0.15} {
        lassign [pslot [expr {$s * (0.8 + 1.6 * $k)}] $w $l] c g p
        gatemetal [lindex $g 0] $p
    }
}

# sources up to the ring
foreach x {0.58 2.62 4.22 5.995 7.42 9.02} {
    strap [expr {-$x}] 29.0 33.4
    strap $x 29.0 33.4
}

# drains to S3a (32.6)
foreach s {-1 1} {
    foreach x {1.02 2.18 3.78 5.205 6.98 8.58} {
        drop [expr {$s * $x}] 29.0 32.6
    }
    span 32.6 $s 0.84 2.36
    span 32.6 $s 3.0 3.96
    span 32.6 $s 4.6 5.385
    span 32.6 $s 6.2 7.16
    span 32.6 $s 7.8 8.76
}

# gates: dip/din on m1 from the pad to its trunk; G3a (28.2) outn, G3b (27.6) clkc, G3c (27.0)
# outp. outp and outn run 0.3 um from clkc on either side over the same length, so that a clkc edge
# kicks both alike.
foreach s {-1 1} {
    rect metal1 [expr {min($s * 5.6, $s * 6.4)}] 28.535 [expr {max($s * 5.6, $s * 6.4)}] 28.765
    via1 [expr {$s * 6.4}] 28.65
    foreach x {2.4 4.0 7.2} { drop [expr {$s * $x}] 28.65 27.6 }
}
track 27.6 -7.38 7.38
drop -8.8 28.65 27.0
drop 0.8 28.65 27.0
drop -0.8 28.65 28.2
drop 8.8 28.65 28.2
track 27.0 -8.98 0.98
track 28.2 -0.98 8.98

# CLKCB INVERTER PMOS AND CHARGE-CANCELLING DUMMIES, SECOND ROW OF THE N-WELL
# Slots as in the first row: inverter halves M30a/M30b next to the axis, then the dummies of outp
# (M26/M27), wp (M28/M29) and dip (M24/M25) each beside its own trunk. Gates below on the clkcb track
# (34.3), dummy drains and sources up to T4a (38.7), clkcb up to T4b (39.3).
foreach s {-1 1} {
    foreach {k w} {0 1  1 1  2 0.5  4 3} {
        set xs [expr {$s * (0.8 + 1.6 * $k)}]
        lassign [mos p [expr {$xs - 0.365}] 35.1 $w 0.15 1 bottom] c g p
        gatemetal [lindex $g 0] $p
        if {$k > 0} {
            drop $xs 34.75 34.3
            foreach xc $c { drop $xc [expr {35.1 + $w}] 38.7 }
        }
    }
    drop [expr {$s * 0.58}] 36.1 39.3
    strap [expr {$s * 1.02}] 35.1 40.1
    span 38.7 $s 1.44 2.78
    span 38.7 $s 3.04 4.38
    span 38.7 $s 6.24 7.58
}
rect metal1 -0.8 34.635 0.8 34.865
via1 0 34.75
via2 0 34.75
track 34.3 -7.38 7.38
track 39.3 -2.56 2.56

# TRUNKS (m3): clkc on the axis, then outp, wp, sp, dip, dec outward on the left, mirrored
trunk 0 1.28 34.92
via2 0 2.65
via2 0 27.6
foreach s {-1 1} {
    set x [expr {$s * 1.6}]
    trunk $x 19.33 38.87
    via2 $x 19.5
    via2 $x 32.6
    via2 $x 38.7
    set x [expr {$s * 2.4}]
    trunk $x 0.78 39.47
    via2 $x 34.3
    via2 $x 39.3
    set x [expr {$s * 3.2}]
    trunk $x 18.73 38.87
    via2 $x 18.9
    via2 $x 32.6
    via2 $x 38.7
    set x [expr {$s * 4.8}]
    trunk $x 19.33 32.77
    via2 $x 19.5
    via2 $x 22.8
    via2 $x 32.6
    set x [expr {$s * 6.4}]
    trunk $x 11.43 38.87
    via2 $x 11.6
    via2 $x 22.8
    via2 $x 28.65
    via2 $x 32.6
    via2 $x 38.7
    set x [expr {$s * 8.0}]
    trunk $x 19.33 32.77
    via2 $x 19.5
    via2 $x 32.6
}
via2 -1.6 23.4
via2 -1.6 27.0
via2 1.6 24.0
via2 1.6 28.2

# PORTS AND PROBED NETS
name vdd metal1 0 33.4
name vss metal1 0 0.2
name inp metal2 -3.5 16.35
name inn metal2 3.5 16.35
name clkc metal3 0 14.0
name outp metal3 -1.6 30.0
name outn metal3 1.6 30.0
name dec metal3 -8.0 30.0
set index 1
foreach port {vdd vss inp inn clkc outp outn dec} {
    findlabel $port
    port make $index
    incr index
}
name dip metal3 -6.4 14.0
name din metal3 6.4 14.0
name sp metal3 -4.8 30.0
name sn metal3 4.8 30.0
name wp metal3 -3.2 30.0
name wn metal3 3.2 30.0
name tl metal1 0 3.75
name decn metal3 8.0 30.0
name clkcb metal3 -2.4 14.0

save gavit_comp.mag
gds write gavit_comp.gds
quit -noprompt
