# delay_cell: one differential stage of the ring (spice/delay_cell via xschem/delay_cell.sch).
# 29 x 30 um, abutted three times in a row, each over its cap_bank (29 um wide: the slice pitch).
#
#   y 28.5..30  vdd rail (m1) over an ntap row      y 26.5..27.5  vbp (m3)
#   y 25.98..27.62 vdd trunk (TopMetal1, the row's, between the crossover returns), a drop each half
#   y 20..23    loads  M7 M6 | M5 M4  (pmos, nwell, gates at the bottom)
#   y 16..17    inn (m3, x 0..9.5)  |  outn (m3, x 10.5..29)
#   y 12..13    inp (m3, x 0..9.5)  |  outp (m3, x 10.5..29)
#   y 7..10     pair   M2 | M1       (nmos, gates at the top)
#   y 2..5      tail   M3            (nmos, 16 fingers, gates at the top)
#   y 3..4      vbn (m3)             y 0..1.5  vss rail (m1, m2 to y 1.8) over a ptap row
#
# Everything that carries outp lies left of x = 14.5 and is the mirror image of what carries outn
# (M2/M1, M6/M5, M7/M4, m4 straps x 10.5..11.5 / 17.5..18.5), so that the two outputs see the same
# device and wire load. The straps run straight down out of the cell onto the bank's drops below.
# Devices are the kit's generators (gencell w is per finger: w 3 nf 4 = 12 um).
# Finger order of every generated device: strips D0 S1 D2 S3 ... from left to right; the labels are
# only the generator's, the nets are set by the wires below.
# DC current (docs/notes/layout.md): every wire and cut at or below 80 % of the kit's average DC figures
# (tech LEF) at the fast corner, -40 C, vctrl 0.325 V (I_D 1.44 mA a stage, 360 uA a finger fully
# steered): the pair's tail strips on m1 + m2 (the middle ones m3 too) with cuts along them, the
# loads' middle vdd strips 0.5 um, the vdd current from the TopMetal1 trunk through a drop over each
# half, the vss rail on m1 + m2.

namespace eval delay_cell {
    # paint one rectangle (um)
    proc rect {layer x1 y1 x2 y2} {
        box $x1 $y1 $x2 $y2
        paint $layer
    }
    # place a generated device with its cell origin (the centre of its diffusion fingers) at
    # (cx, cy); getcell puts the bounding box's lower-left corner at the box, so the offset of
    # that corner from the cell origin (llx, lly, read from the generated cell) is added.
    proc device {gen inst cx cy llx lly params} {
        box [expr {$cx + $llx}] [expr {$cy + $lly}] [expr {$cx + $llx}] [expr {$cy + $lly}]
        magic::gencell $gen $inst {*}$params
    }
    proc port_label {name layer x1 y1 x2 y2} {
        box $x1 $y1 $x2 $y2
        label $name FreeSans 0.3 0 0 0 c $layer
        port make
    }
}

proc draw_delay_cell {} {
    load delay_cell
    box 0 0 0 0

    # ---------------------------------------------------------------- devices
    # Common generator settings: no guard ring (taps drawn below), gate contacts on one side only
    # so that the other side is free for the source/drain exits, no via on the gate pads (m2 crosses
    # them), via1+m2 only on the strips that leave on m2 ('viadrn 0': the D strips stay on m1).
    set nset {topc 1 botc 0 viagate 0 viadrn 0 guard 0}
    set pset {topc 0 botc 1 viagate 0 viadrn 0 guard 0}
    # M3 tail: 16 x 3u/0.26u, centred on x = 14.5. Even strips (9) to vss straight down on m1,
    # odd strips (8) carry the tail current (2 I_D, up to 0.75 mA) up on m2 to the pair.
    delay_cell::device sg13g2::sg13_lv_nmos M3 14.5 3.6 -5.27 -1.775 \
        [list w 3 l 0.26 nf 16 m 1 {*}$nset]
    # Input pair, 4 x 3u/0.13u each, mirrored about x = 14.5 (M2 drives outp on the left, M1 drives
    # outn on the right). Even strips (3) = tail, odd strips (2) = output (less drain area).
    delay_cell::device sg13g2::sg13_lv_nmos M2 12.7 8.8 -1.17 -1.775 \
        [list w 3 l 0.13 nf 4 m 1 {*}$nset]
    delay_cell::device sg13g2::sg13_lv_nmos M1 16.3 8.8 -1.17 -1.775 \
        [list w 3 l 0.13 nf 4 m 1 {*}$nset]
    # Loads, 4 x 3u/0.26u each, all four alike; from the left M7 (diode, outp), M6 (vbp, outp),
    # M5 (vbp, outn), M4 (diode, outn). Even strips (3) = vdd up on m1, odd strips (2) = output.
    foreach {inst cx} {M7 8.7 M6 12.3 M5 16.7 M4 20.3} {
        delay_cell::device sg13g2::sg13_lv_pmos $inst $cx 21.6 -1.74 -1.715 \
            [list w 3 l 0.26 nf 4 m 1 {*}$pset]
    }

    # ---------------------------------------------------------------- supplies and wells
    delay_cell::rect metal1 0 0 29 1.5          ;# vss rail (interface), returns 2 I_D
    delay_cell::rect metal2 0 0 29 1.8          ;# the row's vss current, 4.3 mA at slice 1: m1 + m2
    delay_cell::rect via1 0.3 0.3 28.7 1.2
    delay_cell::rect metal1 0 28.5 29 30        ;# vdd rail (interface)
    # substrate taps to vss: a row under the rail and a column each side of the nmos
    delay_cell::rect ptap 5.3 0.3 23.7 1.2
    delay_cell::rect ptapc 5.5 0.45 23.5 1.05
    foreach x {5.7 22.3} {
        delay_cell::rect ptap $x 1.2 [expr {$x + 1.0}] 10.6
        delay_cell::rect ptapc [expr {$x + 0.2}] 1.4 [expr {$x + 0.8}] 10.4
        delay_cell::rect metal1 $x 0 [expr {$x + 1.0}] 10.6
    }
    # nwell around the loads, tied to vdd by an ntap row under the rail and a column each side
    delay_cell::rect nwell 5.1 18.6 23.9 30
    delay_cell::rect ntap 5.7 28.65 23.3 29.65
    delay_cell::rect ntapc 5.9 28.85 23.1 29.45
    foreach x {5.7 22.3} {
        delay_cell::rect ntap $x 19.2 [expr {$x + 1.0}] 28.65
        delay_cell::rect ntapc [expr {$x + 0.2}] 19.4 [expr {$x + 0.8}] 28.85
        delay_cell::rect metal1 $x 19.2 [expr {$x + 1.0}] 30
    }

    # ---------------------------------------------------------------- tail M3
    # vss strips (even): m1 from the fingers into the rail
    for {set i 0} {$i <= 16} {incr i 2} {
        set x [expr {9.38 + 0.64 * $i}]
        delay_cell::rect metal1 [expr {$x - 0.13}] 1.5 [expr {$x + 0.13}] 2.1
    }
    # tail strips (odd) widened to 0.44 um m2 (no m2 on the vss strips), up over the gate bar
    for {set i 1} {$i < 16} {incr i 2} {
        set x [expr {9.38 + 0.64 * $i}]
        delay_cell::rect metal2 [expr {$x - 0.22}] 2.035 [expr {$x + 0.22}] 5.8
    }
    # gate bar (m1 over the 16 poly pads) and a drop each side to vbn (m3 y 3..4)
    delay_cell::rect metal1 8.14 5.145 20.86 5.425
    foreach x {8.14 20.46} {
        delay_cell::rect metal1 $x 4.2 [expr {$x + 0.4}] 5.425
        delay_cell::rect metal2 $x 3.3 [expr {$x + 0.4}] 4.7
        delay_cell::rect via1 [expr {$x + 0.1}] 4.35 [expr {$x + 0.3}] 4.55
        delay_cell::rect via2 [expr {$x + 0.1}] 3.4 [expr {$x + 0.3}] 3.6
    }
    # tail node: 9.8 x 1.1 um of m1, m2 and m3 joined by via1 and via2 arrays, 1.5 um from M3 to the pair
    delay_cell::rect metal2 9.6 5.7 19.4 6.8
    delay_cell::rect metal1 9.6 5.7 19.4 6.8
    delay_cell::rect via1 9.7 5.85 19.3 6.65
    delay_cell::rect metal3 12.0 5.7 17.0 6.8
    delay_cell::rect via2 12.1 5.85 16.9 6.65
    foreach x {11.68 12.7 13.72 15.28 16.3 17.32} {
        delay_cell::rect metal1 [expr {$x - 0.13}] 6.7 [expr {$x + 0.13}] 7.3
    }

    # ---------------------------------------------------------------- input pair M2 | M1
    # output strips on the generator's 0.2 um m2, a via2 column along each to an m3 bus over each
    # device, via3 to the strap
    foreach x {12.19 13.21 15.79 16.81} {
        delay_cell::rect via2 [expr {$x - 0.1}] 7.55 [expr {$x + 0.1}] 9.85
    }
    # tail strips (360 uA a finger fully steered, the middle one 2 fingers): m1 with a 0.3 um m2 over
    # the lower part, where the strip has gathered more than m1 alone carries (the end strips from
    # y 8.75, the middle from 9.4), a via1 column along it, both down into the tail node's m1 and m2;
    # no m2 higher up, beside the drains' m2. The middle strips a third layer over their lowest part
    # (below y 8.2, where m1 + m2 would carry over 0.52 mA): 0.3 um of m3 between the drain buses'
    # fingers, two via2 cuts, down into the tail node's m3
    foreach {x yt} {11.68 8.75 12.7 9.4 13.72 8.75 15.28 8.75 16.3 9.4 17.32 8.75} {
        delay_cell::rect metal2 [expr {$x - 0.15}] 6.7 [expr {$x + 0.15}] $yt
        delay_cell::rect via1 [expr {$x - 0.1}] 7.38 [expr {$x + 0.1}] [expr {$yt - 0.1}]
    }
    foreach x {12.7 16.3} {
        delay_cell::rect metal3 [expr {$x - 0.15}] 6.7 [expr {$x + 0.15}] 8.2
        delay_cell::rect via2 [expr {$x - 0.1}] 7.3 [expr {$x + 0.1}] 8.1
    }
    # the m3 bus a comb: a finger over each drain strip, a band along the top, the strap's pad (little
    # m3 over the tail strips)
    foreach x {12.19 13.21 15.79 16.81} {
        delay_cell::rect metal3 [expr {$x - 0.15}] 7.45 [expr {$x + 0.15}] 9.95
    }
    delay_cell::rect metal3 10.5 9.45 13.36 9.95     ;# outp: M2 drains
    delay_cell::rect metal3 10.5 7.45 11.5 9.95
    delay_cell::rect via3 10.75 7.65 11.25 9.75
    delay_cell::rect metal3 15.64 9.45 18.5 9.95     ;# outn: M1 drains
    delay_cell::rect metal3 17.5 7.45 18.5 9.95
    delay_cell::rect via3 17.75 7.65 18.25 9.75
    # gate bars over the 4 poly pads of each device
    delay_cell::rect metal1 11.8 10.345 13.6 10.625  ;# M2 gate = inn
    delay_cell::rect metal1 15.4 10.345 17.2 10.625  ;# M1 gate = inp
    # inp: m3 from the left edge to x 9.5, down on m2 at x 9.1..9.6, along y 11 to M1's gate
    delay_cell::rect metal2 9.1 11.0 9.6 12.85
    delay_cell::rect via2 9.25 12.3 9.45 12.7
    delay_cell::rect metal2 9.1 11.0 16.85 11.4
    delay_cell::rect metal1 16.3 10.345 16.8 11.45
    delay_cell::rect via1 16.45 11.1 16.65 11.3
    # inn: m3 from the left edge to x 9.5, down on m2 at x 8.5 (under inp's track, not under
    # any output), along y 11.5..11.9 on m1 (beside inp's m2, below outp's track) onto M2's gate
    delay_cell::rect metal2 8.35 11.45 8.85 16.85
    delay_cell::rect via2 8.5 16.3 8.7 16.7
    delay_cell::rect via1 8.5 11.6 8.7 11.8
    delay_cell::rect metal1 8.35 11.5 12.75 11.9
    delay_cell::rect metal1 12.25 10.345 12.75 11.9

    # ---------------------------------------------------------------- loads M7 M6 | M5 M4
    # gate bars (m1 under the fingers): M6 and M5 share one, tied to vbp by an m2 riser on x = 14.5
    delay_cell::rect metal1 7.6 19.775 9.8 20.055    ;# M7 gate = outp
    delay_cell::rect metal1 11.2 19.775 17.8 20.055  ;# M6, M5 gates = vbp
    delay_cell::rect metal1 19.2 19.775 21.4 20.055  ;# M4 gate = outn
    delay_cell::rect metal2 14.3 19.7 14.7 27.4
    delay_cell::rect via1 14.4 19.815 14.6 20.015
    delay_cell::rect via2 14.4 26.8 14.6 27.2
    # output strips on the generator's 0.2 um m2, a via2 column along each; on the diodes M7 and M4
    # the m2 runs on down onto the gate bar
    foreach {x diode} {8.06 1 9.34 1 11.66 0 12.94 0 16.06 0 17.34 0 19.66 1 20.94 1} {
        delay_cell::rect via2 [expr {$x - 0.1}] 20.5 [expr {$x + 0.1}] 22.9
        if {$diode} {
            delay_cell::rect metal2 [expr {$x - 0.1}] 19.7 [expr {$x + 0.1}] 20.4
            delay_cell::rect via1 [expr {$x - 0.1}] 19.815 [expr {$x + 0.1}] 20.015
        }
    }
    # the m3 bus a comb as the pair's: fingers over the drain strips, a band along the top, the strap's pad
    foreach x {8.06 9.34 11.66 12.94 16.06 17.34 19.66 20.94} {
        delay_cell::rect metal3 [expr {$x - 0.15}] 20.4 [expr {$x + 0.15}] 23.0
    }
    delay_cell::rect metal3 7.91 22.5 13.09 23.0     ;# outp: M7, M6 drains
    delay_cell::rect metal3 10.5 20.4 11.81 23.0
    delay_cell::rect via3 10.75 20.6 11.25 22.8
    delay_cell::rect metal3 15.91 22.5 21.09 23.0    ;# outn: M5, M4 drains
    delay_cell::rect metal3 17.19 20.4 18.5 23.0
    delay_cell::rect via3 17.75 20.6 18.25 22.8
    # vdd strips up into one m1 plate that joins the rail; the middle strips (2 fingers, 360 uA) 0.5 um
    # over the whole finger and their extension
    foreach c {8.7 12.3 16.7 20.3} {
        foreach d {-1.28 0 1.28} {
            set x [expr {$c + $d}]
            set hw [expr {$d == 0 ? 0.25 : 0.13}]
            set yb [expr {$d == 0 ? 20.325 : 23.0}]
            delay_cell::rect metal1 [expr {$x - $hw}] $yb [expr {$x + $hw}] 23.5
        }
    }
    delay_cell::rect metal1 7.1 23.4 21.9 28.5
    # vdd trunk (TopMetal1, abutted from slice to slice into the row's trunk) between the crossover
    # returns (m5, y 23.9..24.9 and 28.7..29.7; 1.08 um from each), and a drop over each half, mirror
    # images: TopVia1 (4 cuts), an m5 and m4 island between the returns, one row of via1..via3 onto
    # the m1 plate clear of vbp's m3 (1.44 mA a drop fully steered)
    delay_cell::rect metal6 0 25.98 29 27.62
    foreach {x1 x2} {8.5 12.5 16.5 20.5} {
        delay_cell::rect metal5 $x1 26.1 $x2 27.5
        delay_cell::rect metal4 $x1 25.8 $x2 27.5
        delay_cell::rect via5 [expr {$x1 + 0.12}] 26.3 [expr {$x2 - 0.12}] 27.3
        delay_cell::rect via4 [expr {$x1 + 0.1}] 26.2 [expr {$x2 - 0.1}] 27.4
        delay_cell::rect metal3 $x1 25.8 $x2 26.25
        delay_cell::rect metal2 $x1 25.8 $x2 26.25
        foreach n {1 2 3} {
            delay_cell::rect via$n [expr {$x1 + 0.1}] 25.9 [expr {$x2 - 0.1}] 26.15
        }
    }

    # ---------------------------------------------------------------- outputs and interface tracks
    # m4 straps, mirror images: outp x 10.5..11.5, outn x 17.5..18.5, from the cap_bank (y 0) to the loads
    delay_cell::rect metal4 10.5 0 11.5 23.0
    delay_cell::rect metal4 17.5 0 18.5 23.0
    delay_cell::rect metal3 0 3 29 4                 ;# vbn
    delay_cell::rect metal3 0 26.5 29 27.5           ;# vbp (the ring's returns pass either side of it)
    delay_cell::rect metal3 0 12 9.5 13              ;# inp (ends 1 um before outp's track)
    delay_cell::rect metal3 0 16 9.5 17              ;# inn (same length as inp's track)
    delay_cell::rect metal3 10.5 12 29 13            ;# outp
    delay_cell::rect via3 10.75 12.25 11.25 12.75
    delay_cell::rect metal3 10.5 16 29 17            ;# outn: from x 10.5 like outp, so that each
                                                     ;# track crosses the other output's strap once
    delay_cell::rect via3 17.75 16.25 18.25 16.75

    # ---------------------------------------------------------------- ports (schematic order)
    delay_cell::port_label inp  metal3 0 12 9.5 13
    delay_cell::port_label inn  metal3 0 16 9.5 17
    delay_cell::port_label vbn  metal3 0 3 29 4
    delay_cell::port_label vbp  metal3 0 26.5 29 27.5
    delay_cell::port_label outp metal3 10.5 12 29 13
    delay_cell::port_label outn metal3 10.5 16 29 17
    delay_cell::port_label vdd  metal1 0 28.5 29 30
    delay_cell::port_label vss  metal1 0 0 29 1.5
    select top cell
}
