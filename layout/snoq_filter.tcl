# Run from build/layout through make -C layout layout. Coordinates are in um;
# Metal3 runs along x and Metal4 along y.

proc coordinate {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [coordinate $x1] [coordinate $y1] [coordinate $x2] [coordinate $y2]
    paint $layer
}

# one via cut of level 1 to 4 centred on x y
proc via {level x y} {
    box values [coordinate [expr {$x - 0.1}]] [coordinate [expr {$y - 0.1}]] \
        [coordinate [expr {$x + 0.1}]] [coordinate [expr {$y + 0.1}]]
    # the kit's via procedures measure the box in internal units
    units internal
    sg13g2::via${level}_draw
    units microns
}

# a via stack; the metals between its ends get a 0.4 um square for
# their minimum area (0.144 um2) unless pad is 0
proc stack {x y from to {pad 1}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$pad && $level > $from} {
            rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# TopVia1 from Metal5 to TopMetal1
proc topvia {x y} {
    box values [coordinate [expr {$x - 0.31}]] [coordinate [expr {$y - 0.31}]] \
        [coordinate [expr {$x + 0.31}]] [coordinate [expr {$y + 0.31}]]
    units internal
    sg13g2::via5_draw
    units microns
}

# horizontal tie strip: diffusion from x1 to x2, contacts inset by 0.3
proc tie {contact diffusion x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc track {layer x1 x2 y} {
    rect $layer [expr {$x1 - 0.145}] [expr {$y - 0.1}] [expr {$x2 + 0.145}] [expr {$y + 0.1}]
}

proc riser {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc generate {device args} {
    set parameters [magic::gencell_defaults $device sg13g2 [dict create {*}$args]]
    set parameters [sg13g2::${device}_check $parameters]
    return [magic::gencell_makecell sg13g2::$device {*}$parameters]
}

proc place {cell name x y} {
    box position [coordinate $x] [coordinate $y]
    getcell $cell child 0 0
    identify $name
}

# Devices. The generators put Metal2 over every source and drain strip; gate
# contacts stay on Metal1 and are joined below.
set strips {guard 0 viasrc 100 viadrn 100 viagate 0}
set input_finger [generate sg13_hv_nmos w 3.5 l 3 nf 1 {*}$strips]
set tail [generate sg13_hv_nmos w 5 l 2 nf 4 {*}$strips]
# one 20 um finger with its gate contact at the top only
set enable [generate sg13_hv_nmos w 20 l 0.5 nf 1 {*}$strips botc 0]
set mirror [generate sg13_hv_pmos w 2 l 2 nf 4 {*}$strips]
set cascode [generate sg13_hv_pmos w 2 l 1 nf 2 {*}$strips]
set pullup [generate sg13_hv_pmos w 1 l 0.5 nf 1 {*}$strips]
set inverter_n [generate sg13_hv_nmos w 1 l 0.45 nf 1 {*}$strips]
set switch_n [generate sg13_hv_nmos w 2 l 0.45 nf 1 {*}$strips]
set inverter_p [generate sg13_hv_pmos w 2 l 0.45 nf 1 {*}$strips]
set switch_p [generate sg13_hv_pmos w 2 l 0.45 nf 2 {*}$strips]
# 'bar 0' keeps square contacts on the heads (CntB.h1)
set degeneration [generate rppd w 0.5 l 126 nx 2 guard 0 bar 0 vias 0]
set mirror_resistor [generate rppd w 0.5 l 75 nx 4 guard 0 bar 0 vias 0]
# the generator limits cap_cmim to 30 um unless told otherwise
set capacitor [generate cap_cmim w 66.8 l 66.8 wmax 70 lmax 70]

# ---------------------------------------------------------------- gm unit
load snoq_gmunit
box values 0 0 0 0

set unit_width 33.0
set unit_height 47.0

# resistor segments: R1 is 4 x 126 um in two pairs, R2 4 x 75 um, joined head to head.
# With an even count both ends of each come up just under the vss rail, below the
# tracks they join. A segment's head contact spans 0.2 to 0.36 um beyond its body.
# source1 rises inside its own tracks, and source2 keeps 1.8 um from the g3 riser.
# top of the body, length, x of each segment
set resistor(R1) {26.1 126.0 {5.7 6.68 18.32 19.3}}
set resistor(R2) {26.0 75.0 {21.12 22.1 23.08 24.06}}
proc segment_x {name i} {
    global resistor
    return [lindex $resistor($name) 2 $i]
}
# y of a segment end's head contact, lower edge
proc head_y {name end} {
    global resistor
    lassign $resistor($name) top length
    return [expr {$end eq "top" ? $top + 0.2 : $top - $length - 0.36}]
}
foreach {instance name cell first last} [list R1a R1 $degeneration 0 1 R1b R1 $degeneration 2 3 \
        R2 R2 $mirror_resistor 0 3] {
    lassign $resistor($name) top length
    place $cell $instance [expr {([segment_x $name $first] + [segment_x $name $last]) / 2}] \
        [expr {$top - $length / 2}]
}
# joints alternate bottom, top, bottom, so the first and last segments leave at the top
foreach name {R1 R2} {
    set count [llength [lindex $resistor($name) 2]]
    for {set i 0} {$i < $count - 1} {incr i} {
        set y [head_y $name [expr {$i % 2 == 0 ? "bottom" : "top"}]]
        rect m1 [expr {[segment_x $name $i] - 0.23}] $y \
            [expr {[segment_x $name [expr {$i + 1}]] + 0.23}] [expr {$y + 0.16}]
    }
}

# vss rail with substrate ties
tie hvpsc hvpsd 0 $unit_width 27.4

# row A: tail pair as ABBA fingers
set row_a 31.2
place $tail T 10 $row_a
# tail gates (nbias)
rect m1 5.45 33.84 14.55 34.14
track m3 5.24 14.76 29.3
foreach x {5.24 14.76} { via 2 $x 29.3 }
via 3 5.7 29.3
track m3 7.62 27.04 30.1
foreach x {7.62 12.38 27.04} { via 2 $x 30.1 }
track m3 10 19.3 30.9
via 2 10 30.9
via 3 19.3 30.9
stack 8.6 33.99 1 4
riser m4 8.6 33.9 $unit_height
# Enable switch S1: one finger hanging from the vss rail right of R2. Its
# source (left strip) goes up to the rail, its drain (t) to the tail track and its gate
# (on) to the vdd tie. Its lower end is over 20 um from the rail, so a tie strip runs
# beside it.
set enable_y 16.5
place $enable S1 26.6 $enable_y
set strip_top [expr {$enable_y + 9.8}]
riser m2 26.16 $strip_top 27.5
via 1 26.16 27.4
riser m2 27.04 $strip_top 30.2
rect m1 26.37 [expr {$enable_y + 10.045}] 26.83 [expr {$enable_y + 10.305}]
via 1 26.6 [expr {$enable_y + 10.2}]
riser m2 26.6 [expr {$enable_y + 10.1}] 46.1
via 1 26.6 46.0
rect hvpsd 25.05 6.0 25.35 27.4
rect hvpsc 25.12 6.3 25.28 26.9
rect m1 25.0 6.0 25.4 27.4

# row B: input pair N1 N2 N2 N1
set row_b 37.7
place $input_finger N1a 3.55 $row_b
place $input_finger N2a 7.85 $row_b
place $input_finger N2b 12.15 $row_b
place $input_finger N1b 16.45 $row_b
# four tracks spread over the whole strips keep g3 further from out and source2
track m3 5.24 18.14 36.3
foreach x {5.24 18.14} { via 2 $x 36.3 }
via 3 5.7 36.3
track m3 9.54 19.3 37.25
foreach x {9.54 13.84} { via 2 $x 37.25 }
via 3 19.3 37.25
track m3 6.16 15.6 38.2
foreach x {6.16 10.46} { via 2 $x 38.2 }
via 3 15.6 38.2
riser m4 15.6 38.1 $unit_height
track m3 1.86 21.12 39.15
foreach x {1.86 14.76} { via 2 $x 39.15 }
via 3 21.12 39.15
# inp on the lower gate contacts of N1, inn on the upper ones of N2
foreach x {3.55 16.45} {
    rect m1 [expr {$x - 0.2}] 35.35 [expr {$x + 0.2}] 35.81
    via 1 $x 35.5
}
rect m2 3.45 35.355 16.55 35.645
stack 4.0 35.5 2 4
riser m4 4.0 35.4 $unit_height
rect m1 6.37 39.59 13.63 39.89
stack 12.0 39.74 1 4
riser m4 12.0 39.64 $unit_height

tie hvpsc hvpsd 0 $unit_width 40.6

# pMOS row: P3, mirror P1 P2 P2 P1, P4, pull-up P5
rect nwell 0 41.5 $unit_width 46.8
set row_p 43.4
place $cascode P3 2.2 $row_p
place $mirror P12 10 $row_p
place $cascode P4 17.8 $row_p
place $pullup P5 22 $row_p
# cascode gates (g3) on the lower contacts
rect m1 1.03 41.96 3.37 42.26
rect m1 16.63 41.96 18.97 42.26
stack 1.5 42.11 1 3
stack 17.1 42.11 1 3
track m3 1.5 21.12 42.11
via 3 21.12 42.11
# a1, out and a2, kept up from the g3 track
track m3 2.2 14.76 43.1
foreach x {2.2 5.24 14.76} { via 2 $x 43.1 }
track m3 15.6 19.18 43.1
foreach x {16.42 19.18} { via 2 $x 43.1 }
via 3 15.6 43.1
track m3 10 17.8 43.85
foreach x {10 17.8} { via 2 $x 43.85 }
# g1: mirror gates, cascode drains P3, pull-up drain
rect m1 5.45 44.54 14.55 44.84
stack 9.0 44.69 1 3
foreach x {0.82 3.58} { riser m2 $x 44.3 44.84 }
riser m2 21.56 43.8 44.84
track m3 0.82 24.06 44.69
foreach x {0.82 3.58 21.56} { via 2 $x 44.69 }
via 3 24.06 44.69
# pull-up gate to vdd, its lower contact padded for area
rect m1 21.8 44.04 22.2 45.9
rect m1 21.77 42.46 22.23 42.76
# vdd
foreach x {7.62 12.38} {
    riser m2 $x 44.3 46.1
    via 1 $x 46.0
}
riser m2 22.44 43.8 46.1
via 1 22.44 46.0
tie hvnsc hvnsd 0 $unit_width 46.0

# resistor ends rise straight to their tracks: source1, source2 (R1), g3, g1 (R2)
foreach {name i top} {R1 0 36.4 R1 3 37.35 R2 0 42.21 R2 3 44.79} {
    set x [segment_x $name $i]
    set bottom [head_y $name top]
    rect m1 [expr {$x - 0.23}] $bottom [expr {$x + 0.23}] [expr {$bottom + 0.3}]
    stack $x [expr {$bottom + 0.15}] 1 4
    riser m4 $x [expr {$bottom + 0.05}] $top
}

# port risers of the unit, in unit x
set unit_inp 4.0
set unit_nbias 8.6
set unit_inn 12.0
set unit_out 15.6

# ---------------------------------------------------------------- filter
load snoq_filter
box values 0 0 0 0

# vcm, held by its follower, shields va from lp. nbias sits at the far end beside bp,
# because next to va (27 fF) it carried the va swing into every tail current.
set bus(va) 47.6
set bus(vcm) 49.0
set bus(lp) 50.4
set bus(bp) 51.8
set bus(nbias) 53.2

# instance, inp, inn, out
set units {
    gm3a va lp bp   gm4a bp vcm lp   gm4d vcm bp bp
    gm3b va lp bp   gm4b bp vcm lp   gm4e vcm bp bp
    gm3c va lp bp   gm4c bp vcm lp   gm4f vcm bp bp
}
set k 0
foreach {name inp inn out} $units {
    set x0 [expr {$k * $unit_width}]
    place snoq_gmunit X$name $x0 0
    foreach {offset net} [list $unit_inp $inp $unit_inn $inn $unit_out $out $unit_nbias nbias] {
        set x [expr {$x0 + $offset}]
        riser m4 $x $unit_height [expr {$bus($net) + 0.145}]
        via 3 $x $bus($net)
    }
    incr k
}
set row_end [expr {9 * $unit_width}]

foreach net {va nbias lp vcm bp} {
    rect m3 -3.0 [expr {$bus($net) - 0.15}] 314.5 [expr {$bus($net) + 0.15}]
}

# rails carried on to the hold switches, and to the vss spine on the left
tie hvpsc hvpsd $row_end 316 40.6
tie hvnsc hvnsd $row_end 316 46.0
# NWell reaches 0.62 um past the ends of the well tie (NW.e1)
rect nwell $row_end 41.5 317 46.8
rect nwell -1.0 41.5 0 46.8
rect m1 -3.0 27.2 0 27.6
rect m1 -3.0 40.4 0 40.8
rect m1 -3.0 45.8 0 46.2
riser m2 -2.0 27.2 56.4
via 1 -2.0 27.4
via 1 -2.0 40.6
stack -2.0 56.0 2 5

# hold switches and their inverter
set row_b 37.7
set row_p 43.4
place $inverter_n Minvn 300 $row_b
place $switch_n Mkickn 306 $row_b
place $switch_n Mholdn 312 $row_b
place $inverter_p Minvp 300 $row_p
place $switch_p Mkickp 306 $row_p
place $switch_p Mholdp 312 $row_p
# release: inverter drains to the nMOS switch gates
riser m2 299.585 38.1 42.5
track m3 299.585 312.0 39.6
via 2 299.585 39.6
foreach x {306 312} {
    rect m1 [expr {$x - 0.2}] 38.84 [expr {$x + 0.2}] 39.745
    stack $x 39.6 1 3
}
# pgood: inverter gates and pMOS switch gates
rect m1 299.8 38.34 300.2 38.7
via 1 300.0 38.55
riser m2 300.0 38.45 42.16
foreach x {300 306 312} {
    rect m1 [expr {$x - 0.62}] 41.95 [expr {$x + 0.62}] 42.26
    stack $x 42.06 1 3 0
}
# the switch drains sit 0.17 um above, so these pads reach down
foreach x {306 312} { riser m2 $x 41.48 42.2 }
# unused gate contacts padded for area
foreach x {300 306 312} {
    set pad [expr {$x == 300 ? 36.9 : 36.4}]
    rect m1 [expr {$x - 0.205}] [expr {$pad - 0.14}] [expr {$x + 0.205}] [expr {$pad + 0.16}]
}
rect m1 299.795 44.54 300.205 44.84
foreach x {306 312} { rect m1 [expr {$x - 0.62}] 44.54 [expr {$x + 0.62}] 44.84 }
track m3 300.0 312.0 42.06
# inverter sources
riser m2 300.415 38.1 40.7
via 1 300.415 40.6
riser m2 300.415 44.3 46.1
via 1 300.415 46.0
# switch terminals: bp and lp up to the buses, vkick and vcm on their own risers
foreach {x outer side net} {305.585 306 307.5 bp 311.585 312 313.5 lp} {
    stack $x 37.7 2 4
    track m3 [expr {$outer - 0.83}] [expr {$outer + 0.83}] 43.4
    via 2 [expr {$outer - 0.83}] 43.4
    via 2 [expr {$outer + 0.83}] 43.4
    via 3 $x 43.4
    riser m4 $x 37.6 [expr {$bus($net) + 0.145}]
    via 3 $x $bus($net)
    track m3 [expr {$x + 0.83}] $side 37.3
    via 2 [expr {$x + 0.83}] 37.3
    via 3 $side 37.3
    track m3 $outer $side 44.0
    via 2 $outer 44.0
    via 3 $side 44.0
}
riser m4 307.5 37.2 44.1
riser m4 313.5 37.2 [expr {$bus(vcm) + 0.145}]
via 3 313.5 $bus(vcm)

# capacitor row: dummy, C1a, C2, C1b, dummy, on one vss bottom plate
set cap_y 89.0
foreach {j name} {0 Cdummy0 1 C1a 2 C2 3 C1b 4 Cdummy4} {
    place $capacitor $name [expr {34.0 + 68.6 * $j}] $cap_y
}
for {set j 0} {$j < 4} {incr j} {
    set x [expr {68.0 + 68.6 * $j}]
    rect m5 $x 55.0 [expr {$x + 0.6}] 123.0
}
rect m5 -3.0 55.0 0 58.0
# top plates: bp and lp straps from the buses, dummies onto the bottom plate
foreach {x net} {125.0 bp 158.0 lp 224.0 bp} {
    riser m4 $x [expr {$bus($net) - 0.1}] 52.9
    via 3 $x $bus($net)
    via 4 $x 52.7
    rect m5 [expr {$x - 1.0}] 52.4 [expr {$x + 1.0}] 54.2
    topvia $x 53.6
    rect m6 [expr {$x - 1.0}] 52.9 [expr {$x + 1.0}] 57.0
}
foreach x {34.0 308.4} {
    rect m5 [expr {$x - 1.0}] 52.4 [expr {$x + 1.0}] 55.0
    topvia $x 53.6
    rect m6 [expr {$x - 1.0}] 52.9 [expr {$x + 1.0}] 57.0
}

# pbias has no use inside the filter; its pin stands alone
rect m3 -3.0 54.45 -2.0 54.75

proc pin {name layer x y} {
    box position [coordinate $x] [coordinate $y]
    label $name c $layer
    port make
}
pin vss m2 -2.0 30.0
pin vdd m1 -2.5 46.0
foreach net {va nbias lp vcm bp} {
    pin $net m3 -2.5 $bus($net)
}
pin pbias m3 -2.5 54.6
pin pgood m3 309.0 42.06
pin vkick m4 307.5 40.0

select top cell
puts "snoq_filter [box values]"
gds write snoq_filter.gds
quit -noprompt
