drc off
snap internal
cellname rename (UNNAMED) gavit_ready

proc rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

proc point {x y} {
    box values [expr {round($x * 200)}] [expr {round($y * 200)}] [expr {round($x * 200)}] [expr {round($y * 200)}]
}

# ROWS AND TRACKS
# NMOS diffusions end at y_n and PMOS diffusions start at y_p, with the guard rings between them.
# Nets run on metal2 tracks laid over both rows (nets that do not overlap share a track), and each
# terminal reaches its track by a metal1 column at its own x.
set y_n 3.0
set y_p 5.95
set y_vdd 10.65
foreach {net index} {
    ibias 0 m 0 start 0 c1a 0 dl2 0 stop 0
    spdb 1 ena 1 n1 1 c1b 1 na 1 sb 1
    vdd 2 dl 2 F 2
    sn 3 xf 3 Fb 3
    y 4 stopb 4
    clks 5
    clksb 6 enb 6 nand 6
    speed 7 r1 7 r3 7 fa 7 sa 7
    sl 8 dlb 8 outp 8 r2 8 ready 8 fba 8 sc 8
    sta 9 n1a 9 clkc 9 outn 9 eoc 9
    en 10 c1 10
} {
    set track_y($net) [expr {$index < 5 ? 1.2 + $index * 0.5 : 4.7 + ($index - 5) * 0.5}]
}
# x, the timing node, runs alone over the NMOS guard ring, 0.43 um clear of the tracks beside it.
set track_y(x) 3.95
set x 0.0

proc column {net x y_from top} {
    global track_y y_vdd pins
    if {$net eq "vss" && !$top} {
        rect m1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] $y_from
    } elseif {$net eq "vdd" && $top} {
        rect m1 [expr {$x - 0.115}] $y_from [expr {$x + 0.115}] $y_vdd
    } else {
        set y $track_y($net)
        rect m1 [expr {$x - 0.115}] [expr {min($y, $y_from)}] [expr {$x + 0.115}] [expr {max($y, $y_from)}]
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        lappend pins($net) $x
    }
}

# One transistor: source column on the left, gate contact on the side facing the other row,
# drain column on the right.
proc device {type w l gate drain source} {
    global x y_n y_p
    set half [expr {$l / 2.0 + 0.515}]
    set cx [expr {$x + $half}]
    if {$type eq "n"} {
        set y1 [expr {$y_n - $w}]
        set y2 $y_n
        set y_gate [expr {$y2 + 0.35}]
        set diff ndiff
        set contact ndc
    } elseif {$type eq "q"} {
        set y1 [expr {$y_n - $w}]
        set y2 $y_n
        set y_gate [expr {$y2 + 0.35}]
        set diff pdiff
        set contact pdc
    } else {
        set y1 $y_p
        set y2 [expr {$y_p + $w}]
        set y_gate [expr {$y1 - 0.35}]
        set diff pdiff
        set contact pdc
    }
    rect $diff [expr {$cx - $half}] $y1 [expr {$cx + $half}] $y2
    if {$type ne "p"} {
        rect poly [expr {$cx - $l / 2.0}] [expr {$y1 - 0.13}] [expr {$cx + $l / 2.0}] $y_gate
    } else {
        rect poly [expr {$cx - $l / 2.0}] $y_gate [expr {$cx + $l / 2.0}] [expr {$y2 + 0.13}]
    }
    rect poly [expr {$cx - 0.135}] [expr {$y_gate - 0.165}] [expr {$cx + 0.135}] [expr {$y_gate + 0.165}]
    rect li [expr {$cx - 0.085}] [expr {$y_gate - 0.175}] [expr {$cx + 0.085}] [expr {$y_gate + 0.175}]
    rect pc [expr {$cx - 0.085}] [expr {$y_gate - 0.085}] [expr {$cx + 0.085}] [expr {$y_gate + 0.085}]
    rect mcon [expr {$cx - 0.085}] [expr {$y_gate - 0.085}] [expr {$cx + 0.085}] [expr {$y_gate + 0.085}]
    rect m1 [expr {$cx - 0.115}] [expr {$y_gate - 0.145}] [expr {$cx + 0.115}] [expr {$y_gate + 0.145}]
    column $gate $cx $y_gate [expr {$type eq "p"}]
    foreach {net side} [list $source -1 $drain 1] {
        set c [expr {$cx + $side * ($l / 2.0 + 0.37)}]
        rect li [expr {$c - 0.085}] [expr {$y1 - 0.02}] [expr {$c + 0.085}] [expr {$y2 + 0.02}]
        rect $contact [expr {$c - 0.085}] [expr {$y1 + 0.06}] [expr {$c + 0.085}] [expr {$y2 - 0.06}]
        rect mcon [expr {$c - 0.085}] [expr {$y1 + 0.06}] [expr {$c + 0.085}] [expr {$y2 - 0.06}]
        rect m1 [expr {$c - 0.115}] $y1 [expr {$c + 0.115}] $y2
        if {$type eq "n" && $net eq "vss"} {
            column $net $c $y1 0
        } elseif {$type ne "p"} {
            column $net $c $y2 0
        } elseif {$net eq "vdd"} {
            column $net $c $y2 1
        } else {
            column $net $c $y1 1
        }
    }
    set x [expr {$cx + $half + 0.3}]
}

# An n-well pocket in the NMOS row for the PMOS devices on x, so that x never reaches the PMOS
# row; its tap joins the vdd track.
proc pocket_begin {} {
    global x y_n pocket_x
    set x [expr {$x + 0.25}]
    set pocket_x $x
    rect nsd [expr {$x + 0.18}] 1.0 [expr {$x + 0.59}] $y_n
    rect li [expr {$x + 0.22}] 1.04 [expr {$x + 0.55}] [expr {$y_n - 0.04}]
    rect nsc [expr {$x + 0.3}] 1.12 [expr {$x + 0.47}] [expr {$y_n - 0.12}]
    rect mcon [expr {$x + 0.3}] 1.12 [expr {$x + 0.47}] [expr {$y_n - 0.12}]
    rect m1 [expr {$x + 0.27}] 1.06 [expr {$x + 0.5}] [expr {$y_n - 0.06}]
    column vdd [expr {$x + 0.385}] [expr {$y_n - 0.06}] 0
    set x [expr {$x + 0.86}]
}

proc pocket_end {} {
    global x y_n pocket_x
    rect nwell $pocket_x 0.82 [expr {$x - 0.3 + 0.18}] [expr {$y_n + 0.18}]
    set x [expr {$x + 0.22}]
}

# A strap from the vdd track up to the vdd rail, in a gap left in the PMOS row.
proc vdd_strap {} {
    global x track_y y_vdd pins
    set c [expr {$x + 0.3}]
    set y $track_y(vdd)
    rect m1 [expr {$c - 0.16}] [expr {$y - 0.16}] [expr {$c + 0.16}] $y_vdd
    rect via1 [expr {$c - 0.13}] [expr {$y - 0.13}] [expr {$c + 0.13}] [expr {$y + 0.13}]
    lappend pins(vdd) $c
    set x [expr {$x + 0.75}]
}

# An NMOS and a PMOS of the same length in one column: shared gate and drain nets share a metal1
# column, and where the nets differ the NMOS net has a track over the NMOS row and the PMOS net one
# over the PMOS row.
proc pair {n p} {
    global x
    set x_start $x
    device n {*}$n
    set x_n $x
    set x $x_start
    device p {*}$p
    set x [expr {max($x, $x_n)}]
}

# SPEED LATCH
# Transparent while clks is high; the feedback gate's two devices take opposite clocks, so they
# stand apart rather than as a pair.
pair {0.42 0.15 clks clksb vss} {0.42 0.15 clks clksb vdd}
pair {0.42 0.15 clks sn speed} {0.42 0.15 clksb sn speed}
pair {0.42 0.15 sn spdb vss} {0.42 0.15 sn spdb vdd}
pair {0.42 0.15 spdb sl vss} {0.42 0.15 spdb sl vdd}
device n 0.42 0.15 clksb sn sl
device p 0.42 0.15 clks sn sl

# BIAS MIRROR AND STEERING
# MB0 and MB1 side by side in the same orientation; m stays short from MB1 to the steering pair.
device n 1 4 ibias ibias vss
device n 1 4 ibias m vss
device n 0.42 0.15 enb vdd m
vdd_strap
device n 0.42 0.15 en x m

# CURRENT-STARVED DELAY CELL AND THRESHOLD INVERTER
# The slow-setting units CY lie below from here on; CX lies over the NMOS row under x.
set x_caps $x
device p 0.42 0.15 spdb y vdd
device p 4 0.15 start y vdd
device n 1 0.15 spdb x y
pocket_begin
device q 1 0.15 sl y x
device q 2 0.15 start x vdd
device q 0.42 0.5 x dl vdd
pocket_end
device n 0.42 0.15 dl x xf
set x_cx $x
device n 0.42 0.5 x dl vss
device n 0.42 0.15 start xf vss
pair {0.42 0.15 dl dlb vss} {1.26 0.15 dl dlb vdd}

# STEERING ENABLE
pair {0.42 0.15 start enb ena} {0.42 0.15 start enb vdd}
pair {0.42 0.15 dlb ena vss} {0.42 0.15 dlb enb vdd}
pair {0.42 0.15 enb en vss} {0.42 0.15 enb en vdd}

# START
pair {0.5 0.15 clks start vss} {2 0.15 clks sta vdd}
pair {1 0.15 n1 start vss} {2 0.15 n1 start sta}
pair {0.42 0.15 F n1 vss} {1.5 0.15 F n1 n1a}
pair {0.42 0.15 nand n1 vss} {1.5 0.15 nand n1a vdd}

# CLKC GENERATOR
pair {1.5 0.15 dlb c1 c1a} {0.42 0.15 dlb c1 vdd}
pair {1.5 0.15 Fb c1a c1b} {0.42 0.15 Fb c1 vdd}
pair {1.5 0.15 stopb c1b vss} {0.42 0.15 stopb c1 vdd}
pair {1 0.15 c1 clkc vss} {3 0.15 c1 clkc vdd}
pair {0.42 0.15 dlb dl2 vss} {0.84 0.15 dlb dl2 vdd}

# SKEWED NAND
device n 2 0.15 outp nand na
device n 2 0.15 outn na vss
device p 0.42 0.5 outp nand vdd
device p 0.42 0.5 outn nand vdd

# READY DELAY CHAIN
pair {0.42 0.6 nand r1 vss} {0.42 0.6 nand r1 vdd}
pair {0.42 0.6 r1 r2 vss} {0.42 0.6 r1 r2 vdd}
pair {0.42 0.6 r2 r3 vss} {0.42 0.6 r2 r3 vdd}
pair {0.5 0.15 r3 ready vss} {1 0.15 r3 ready vdd}

# F LATCH AND END-OF-CONVERSION STOP, FROM THE BUFFERED dl2
pair {0.42 0.15 dl2 F vss} {0.84 0.15 dl2 fa vdd}
pair {0.42 0.15 Fb F vss} {0.84 0.15 Fb F fa}
pair {0.42 0.15 F Fb vss} {0.84 0.15 F Fb fba}
pair {0.42 0.15 clks Fb vss} {0.84 0.15 clks fba vdd}
pair {0.42 0.15 dl2 sb vss} {0.84 0.15 dl2 sa vdd}
pair {0.42 0.15 eoc stopb sb} {0.84 0.15 eoc sa vdd}
pair {0.42 0.15 stop stopb vss} {0.84 0.15 stop stopb sa}
pair {0.42 0.15 stopb stop vss} {0.84 0.15 stopb stop sc}
pair {0.42 0.15 clks stop vss} {0.84 0.15 clks sc vdd}

set x_end $x

# GUARD RINGS
# p+ ring round the NMOS row, tied to vss along the bottom rail; n+ ring in the n-well round the
# PMOS row, tied to vdd along the top rail.
proc ring {diff contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.41}] $x1 [expr {$y2 - 0.41}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.41}] $y2 [expr {$x2 - 0.41}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect li [expr {$a + 0.04}] [expr {$b + 0.04}] [expr {$c - 0.04}] [expr {$d - 0.04}]
        rect $contact [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
}
set x_left -0.91
set x_right [expr {$x_end + 0.46}]
ring psd psc $x_left 0.05 $x_right 4.16
ring nsd nsc $x_left 4.7 $x_right 10.86
rect nwell [expr {$x_left - 0.3}] 4.46 [expr {$x_right + 0.3}] 11.16

# SUPPLY RAILS
set x_rail_left [expr {$x_left - 0.5}]
set x_rail_right [expr {$x_right + 0.5}]
rect mcon [expr {$x_left + 0.12}] 0.17 [expr {$x_right - 0.12}] 0.34
rect m1 $x_rail_left -0.1 $x_rail_right 0.6
rect mcon [expr {$x_left + 0.12}] 10.57 [expr {$x_right - 0.12}] 10.74
rect m1 $x_rail_left 10.3 $x_rail_right 11.0

# TIMING CAPACITORS
# CX lies over the NMOS row under the x group, its top plate (metal4) joined to the x track
# through a via stack kept 1.34 um clear of it. The five slow-setting units CY lie below the vss
# rail under the first half of the delay cell and rise to the y track. The bottom plates (metal3)
# are tied to the vss rail.
set cx_side 1.8
set y_cx [expr {3.05 - $cx_side}]
rect m3 [expr {$x_cx - 0.5}] -0.1 [expr {$x_cx + $cx_side + 0.5}] 3.19
rect mimcap $x_cx $y_cx [expr {$x_cx + $cx_side}] 3.05
rect m4 [expr {$x_cx + 0.2}] [expr {$y_cx + 0.2}] [expr {$x_cx + $cx_side - 0.2}] 2.85
rect mimcc [expr {$x_cx + 0.4}] [expr {$y_cx + 0.4}] [expr {$x_cx + $cx_side - 0.4}] 2.65
set x_via [expr {$x_cx - 1.74}]
rect m4 [expr {$x_via - 0.2}] 2.25 [expr {$x_cx + 0.4}] 2.85
rect m4 [expr {$x_via - 0.2}] 2.25 [expr {$x_via + 0.2}] 4.25
rect via3 [expr {$x_via - 0.16}] 3.79 [expr {$x_via + 0.16}] 4.11
rect m3 [expr {$x_via - 0.3}] 3.65 [expr {$x_via + 0.3}] 4.25
rect via2 [expr {$x_via - 0.14}] 3.81 [expr {$x_via + 0.14}] 4.09
lappend pins(x) $x_via

set cap_x [list $x_caps [expr {$x_caps + 3.8}] [expr {$x_caps + 7.6}] $x_caps [expr {$x_caps + 3.8}]]
set cap_y {-3.6 -3.6 -3.6 -7.4 -7.4}
rect m3 [expr {$x_caps - 0.5}] -7.9 [expr {max($x_caps + 7.6 + 3.3, $x_cx - 0.4)}] 0.5
foreach c $cap_x y $cap_y {
    rect mimcap $c $y [expr {$c + 2.8}] [expr {$y + 2.8}]
    rect m4 [expr {$c + 0.2}] [expr {$y + 0.2}] [expr {$c + 2.6}] [expr {$y + 2.6}]
    rect mimcc [expr {$c + 0.4}] [expr {$y + 0.4}] [expr {$c + 2.4}] [expr {$y + 2.4}]
}
# CY top plates joined along each row and between the rows in the first column
rect m4 [expr {$x_caps + 2.5}] -2.5 [expr {$x_caps + 4.1}] -1.9
rect m4 [expr {$x_caps + 6.3}] -2.5 [expr {$x_caps + 7.9}] -1.9
rect m4 [expr {$x_caps + 2.5}] -6.3 [expr {$x_caps + 4.1}] -5.7
rect m4 [expr {$x_caps + 1.1}] -4.9 [expr {$x_caps + 1.7}] -3.3
set x_via [expr {$x_caps + 3.8 + 1.4}]
set y $track_y(y)
rect m4 [expr {$x_via - 0.2}] -1.0 [expr {$x_via + 0.2}] [expr {$y + 0.3}]
rect via3 [expr {$x_via - 0.16}] [expr {$y - 0.16}] [expr {$x_via + 0.16}] [expr {$y + 0.16}]
rect m3 [expr {$x_via - 0.3}] [expr {$y - 0.3}] [expr {$x_via + 0.3}] [expr {$y + 0.3}]
rect via2 [expr {$x_via - 0.14}] [expr {$y - 0.14}] [expr {$x_via + 0.14}] [expr {$y + 0.14}]
lappend pins(y) $x_via

# bottom plates to the vss rail
foreach c [list [expr {$x_caps + 1.4}] [expr {$x_caps + 3.3}] [expr {$x_caps + 5.2}] \
               [expr {$x_cx - 0.3}] [expr {$x_cx + $cx_side + 0.3}]] {
    rect via2 [expr {$c - 0.14}] 0.11 [expr {$c + 0.14}] 0.39
    rect via1 [expr {$c - 0.13}] 0.12 [expr {$c + 0.13}] 0.38
    rect m2 [expr {$c - 0.2}] 0.05 [expr {$c + 0.2}] 0.45
}

# TRACKS AND LABELS
foreach net [array names pins] {
    set y $track_y($net)
    set xs [lsort -real $pins($net)]
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.16}]
    if {$net ne "vdd"} {
        point [expr {[lindex $xs 0] - 0.18}] $y
        label $net c m2
    }
}
point $x_rail_left 0.25
label vss c m1
point $x_rail_left 10.65
label vdd c m1
set index 1
foreach port {vdd vss outp outn clks eoc speed ibias ready clkc} {
    findlabel $port
    port make $index
    incr index
}

select top cell
save gavit_ready
gds write gavit_ready.gds
quit -noprompt
