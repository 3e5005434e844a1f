# delay_cell: one differential stage of the ring (spice/delay_cell via xschem/delay_cell.sch).
# 60 x 30 um, abutted three times in a row above each stage's cap_bank.
#
#   y 28.5..30  vdd rail (m1) over an ntap row      y 25..26  vbp (m3)
#   y 20..23    loads  M7 M6 | M5 M4  (pmos, nwell, gates at the bottom)
#   y 16..17    inn (m3, from x 0)  |  outn (m3, to x 60)
#   y 12..13    inp (m3, from x 0)  |  outp (m3, to x 60)
#   y 7..10     pair   M2 | M1       (nmos, gates at the top)
#   y 2..5      tail   M3            (nmos, gates at the top)
#   y 3..4      vbn (m3)             y 0..1.5  vss rail (m1) over a ptap row
#
# Everything that carries outp lies left of x = 30 and is the mirror image of what carries outn
# (M2/M1, M6/M5, M7/M4, m4 straps x 26..27 / 33..34), so that the two outputs see the same device
# and wire load. Devices are the kit's generators (gencell w is per finger: w 3 nf 4 = 12 um).
# Finger order of every generated device: strips D0 S1 D2 S3 ... from left to right; the labels are
# only the generator's, the nets are set by the wires below.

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
    # M3 tail: 8 x 3u/0.26u, centred on x = 30. Even strips (5) to vss straight down on m1,
    # odd strips (4) carry the tail current (2 I_D, up to 0.75 mA) up on m2 to the pair.
    delay_cell::device sg13g2::sg13_lv_nmos M3 30.0 3.6 -2.71 -1.775 \
        [list w 3 l 0.26 nf 8 m 1 {*}$nset]
    # Input pair, 4 x 3u/0.13u each, mirrored about x = 30 (M2 drives outp on the left, M1 drives
    # outn on the right). Even strips (3) = tail, odd strips (2) = output (less drain area).
    delay_cell::device sg13g2::sg13_lv_nmos M2 28.2 8.8 -1.17 -1.775 \
        [list w 3 l 0.13 nf 4 m 1 {*}$nset]
    delay_cell::device sg13g2::sg13_lv_nmos M1 31.8 8.8 -1.17 -1.775 \
        [list w 3 l 0.13 nf 4 m 1 {*}$nset]
    # Loads, 4 x 3u/0.26u each, all four alike; from the left M7 (diode, outp), M6 (vbp, outp),
    # M5 (vbp, outn), M4 (diode, outn). Even strips (3) = vdd up on m1, odd strips (2) = output.
    foreach {inst cx} {M7 24.2 M6 27.8 M5 32.2 M4 35.8} {
        delay_cell::device sg13g2::sg13_lv_pmos $inst $cx 21.6 -1.74 -1.715 \
            [list w 3 l 0.26 nf 4 m 1 {*}$pset]
    }

    # ---------------------------------------------------------------- supplies and wells
    delay_cell::rect metal1 0 0 60 1.5          ;# vss rail (interface), returns 2 I_D
    delay_cell::rect metal1 0 28.5 60 30        ;# vdd rail (interface)
    # substrate taps to vss: a row under the rail and a column each side of the nmos
    delay_cell::rect ptap 20.8 0.3 39.2 1.2
    delay_cell::rect ptapc 21.0 0.45 39.0 1.05
    foreach x {21.2 37.8} {
        delay_cell::rect ptap $x 1.2 [expr {$x + 1.0}] 10.6
        delay_cell::rect ptapc [expr {$x + 0.2}] 1.4 [expr {$x + 0.8}] 10.4
        delay_cell::rect metal1 $x 0 [expr {$x + 1.0}] 10.6
    }
    # nwell around the loads, tied to vdd by an ntap row under the rail and a column each side
    delay_cell::rect nwell 20.6 18.6 39.4 30
    delay_cell::rect ntap 21.2 28.65 38.8 29.65
    delay_cell::rect ntapc 21.4 28.85 38.6 29.45
    foreach x {21.2 37.8} {
        delay_cell::rect ntap $x 19.2 [expr {$x + 1.0}] 28.65
        delay_cell::rect ntapc [expr {$x + 0.2}] 19.4 [expr {$x + 0.8}] 28.85
        delay_cell::rect metal1 $x 19.2 [expr {$x + 1.0}] 30
    }

    # ---------------------------------------------------------------- tail M3
    # vss strips: m1 from the fingers into the rail
    foreach x {27.44 28.72 30.0 31.28 32.56} {
        delay_cell::rect metal1 [expr {$x - 0.13}] 1.5 [expr {$x + 0.13}] 2.1
    }
    # tail strips widened to 0.44 um m2 (no m2 on the vss strips), up over the gate bar
    foreach x {28.08 29.36 30.64 31.92} {
        delay_cell::rect metal2 [expr {$x - 0.22}] 2.035 [expr {$x + 0.22}] 5.8
    }
    # gate bar (m1 over the 8 poly pads) and a drop each side to vbn (m3 y 3..4)
    delay_cell::rect metal1 26.2 5.145 33.8 5.425
    foreach x {26.2 33.4} {
        delay_cell::rect metal1 $x 4.2 [expr {$x + 0.4}] 5.425
        delay_cell::rect metal2 $x 3.3 [expr {$x + 0.4}] 4.7
        delay_cell::rect via1 [expr {$x + 0.1}] 4.35 [expr {$x + 0.3}] 4.55
        delay_cell::rect via2 [expr {$x + 0.1}] 3.4 [expr {$x + 0.3}] 3.6
    }
    # tail node: 6 x 1.1 um of m1 and m2 joined by a via1 array, 1.5 um from M3 to the pair
    delay_cell::rect metal2 27.0 5.7 33.0 6.8
    delay_cell::rect metal1 27.0 5.7 33.0 6.8
    delay_cell::rect via1 27.1 5.85 32.9 6.65
    foreach x {27.18 28.2 29.22 30.78 31.8 32.82} {
        delay_cell::rect metal1 [expr {$x - 0.13}] 6.7 [expr {$x + 0.13}] 7.3
    }

    # ---------------------------------------------------------------- input pair M2 | M1
    # output strips widened to 0.6 um m2, via2 to an m3 bus over each device, via3 to the strap
    foreach x {27.69 28.71 31.29 32.31} {
        delay_cell::rect metal2 [expr {$x - 0.3}] 7.235 [expr {$x + 0.3}] 10.175
        delay_cell::rect via2 [expr {$x - 0.15}] 7.55 [expr {$x + 0.15}] 9.85
    }
    delay_cell::rect metal3 26.0 7.45 29.05 9.95     ;# outp: M2 drains
    delay_cell::rect via3 26.25 7.65 26.75 9.75
    delay_cell::rect metal3 30.95 7.45 34.0 9.95     ;# outn: M1 drains
    delay_cell::rect via3 33.25 7.65 33.75 9.75
    # gate bars over the 4 poly pads of each device
    delay_cell::rect metal1 27.3 10.345 29.1 10.625  ;# M2 gate = inn
    delay_cell::rect metal1 30.9 10.345 32.7 10.625  ;# M1 gate = inp
    # inp: m3 from the left edge to x 25, down on m2 at x 24.6..25.1, along y 11 to M1's gate
    delay_cell::rect metal2 24.6 11.0 25.1 12.85
    delay_cell::rect via2 24.75 12.3 24.95 12.7
    delay_cell::rect metal2 24.6 11.0 32.35 11.4
    delay_cell::rect metal1 31.8 10.345 32.3 11.45
    delay_cell::rect via1 31.95 11.1 32.15 11.3
    # inn: m3 from the left edge to x 25, down on m2 at x 24 (under inp's track, not under
    # any output), along y 11.5..11.9 on m1 (beside inp's m2, below outp's track) onto M2's gate
    delay_cell::rect metal2 23.85 11.45 24.35 16.85
    delay_cell::rect via2 24.0 16.3 24.2 16.7
    delay_cell::rect via1 24.0 11.6 24.2 11.8
    delay_cell::rect metal1 23.85 11.5 28.25 11.9
    delay_cell::rect metal1 27.75 10.345 28.25 11.9

    # ---------------------------------------------------------------- loads M7 M6 | M5 M4
    # gate bars (m1 under the fingers): M6 and M5 share one, tied to vbp by an m2 riser on x = 30
    delay_cell::rect metal1 23.1 19.775 25.3 20.055  ;# M7 gate = outp
    delay_cell::rect metal1 26.7 19.775 33.3 20.055  ;# M6, M5 gates = vbp
    delay_cell::rect metal1 34.7 19.775 36.9 20.055  ;# M4 gate = outn
    delay_cell::rect metal2 29.8 19.7 30.2 25.9
    delay_cell::rect via1 29.9 19.815 30.1 20.015
    delay_cell::rect via2 29.9 25.3 30.1 25.7
    # output strips widened to 0.5 um m2; on the diodes M7 and M4 they run on down onto the gate bar
    foreach {x diode} {23.56 1 24.84 1 27.16 0 28.44 0 31.56 0 32.84 0 35.16 1 36.44 1} {
        set yb [expr {$diode ? 19.7 : 20.225}]
        delay_cell::rect metal2 [expr {$x - 0.25}] $yb [expr {$x + 0.25}] 23.165
        delay_cell::rect via2 [expr {$x - 0.125}] 20.5 [expr {$x + 0.125}] 22.9
        if {$diode} {
            delay_cell::rect via1 [expr {$x - 0.1}] 19.815 [expr {$x + 0.1}] 20.015
        }
    }
    delay_cell::rect metal3 23.2 20.4 28.8 23.0      ;# outp: M7, M6 drains
    delay_cell::rect via3 26.25 20.6 26.75 22.8
    delay_cell::rect metal3 31.2 20.4 36.8 23.0      ;# outn: M5, M4 drains
    delay_cell::rect via3 33.25 20.6 33.75 22.8
    # vdd strips up into one m1 plate that joins the rail
    foreach c {24.2 27.8 32.2 35.8} {
        foreach d {-1.28 0 1.28} {
            set x [expr {$c + $d}]
            delay_cell::rect metal1 [expr {$x - 0.13}] 23.0 [expr {$x + 0.13}] 23.5
        }
    }
    delay_cell::rect metal1 22.6 23.4 37.4 28.5

    # ---------------------------------------------------------------- outputs and interface tracks
    # m4 straps, mirror images: outp x 26..27, outn x 33..34, from the cap_bank (y 0) to the loads
    delay_cell::rect metal4 26 0 27 23.0
    delay_cell::rect metal4 33 0 34 23.0
    delay_cell::rect metal3 0 3 60 4                 ;# vbn
    delay_cell::rect metal3 0 25 60 26               ;# vbp
    delay_cell::rect metal3 0 12 25 13               ;# inp (ends 1 um before outp's track)
    delay_cell::rect metal3 0 16 25 17               ;# inn (same length as inp's track)
    delay_cell::rect metal3 26 12 60 13              ;# outp
    delay_cell::rect via3 26.25 12.25 26.75 12.75
    delay_cell::rect metal3 26 16 60 17              ;# outn: from x 26 like outp, so that each
                                                     ;# track crosses the other output's strap once
    delay_cell::rect via3 33.25 16.25 33.75 16.75

    # ---------------------------------------------------------------- ports (schematic order)
    delay_cell::port_label inp  metal3 0 12 25 13
    delay_cell::port_label inn  metal3 0 16 25 17
    delay_cell::port_label vbn  metal3 0 3 60 4
    delay_cell::port_label vbp  metal3 0 25 60 26
    delay_cell::port_label outp metal3 26 12 60 13
    delay_cell::port_label outn metal3 26 16 60 17
    delay_cell::port_label vdd  metal1 0 28.5 60 30
    delay_cell::port_label vss  metal1 0 0 60 1.5
    select top cell
}
