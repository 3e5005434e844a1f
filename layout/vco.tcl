# vco: the drawn block (ring, band bank, replica bias) of bioclockring, in Magic Tcl on the kit's device
# generators. `make layout` runs it in build/layout (magic -dnull -noconsole -rcfile <kit magicrc>) and writes
# vco.raw.gds there; layout/gds_fix.py then adds the rppd resistors' EXTBlock and writes build/layout/vco.gds.
# Schematic: spice/vco.spice with its leaves (xschem/bias.sch, delay_cell.sch, cap_bank.sch).
#
# Floorplan (um), one row, 46 + 14 + 3 x 60 = 240 wide, 45 high:
#   x 0..46     bias (replica, amplifier, half-replica at its right edge next to slice 1, 41 um MIM over all)
#   x 46..60    routing gap: the crossover's risers and vbn/vbp from the bias onto the row's tracks
#   x 60..240   three alike slices in the same orientation, each a cap_bank (y 0..14.4) under its
#               delay_cell (y 14.4..44.4); stage k's outputs abut stage k+1's inputs on metal3
#   x 240..254  the outputs' run to the block's edge, the vdd strap
# Each leaf is its own cell, drawn by its proc below at explicit coordinates in its own frame; draw_vco places
# them and draws the top level's wires. No router, no generator library.

# Fixed names for the generated device cells, so that two builds write the same GDS
random seed 1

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

# cap_bank: 3-bit binary band bank under one ring stage (xschem/cap_bank.sch).
# Cell 60 um x 14.4 um. Each output owns one half, and the right half (outn) is the exact mirror
# of the left half (outp) about x = 30, so both outputs see the same capacitance.
#
#   y 12.9..14.4  vss   metal1 rail + substrate tap row (abuts the delay_cell's vss rail)
#   y 10.3..12.85 switches (nmos w=2u l=0.13u, one per unit), sp/sn buses on metal3 above them
#   y  7.0.. 8.0  b2 \
#   y  5.0.. 6.0  b1  > metal3 bit tracks, full width
#   y  3.0.. 4.0  b0 /
#   y  1.8.. 2.7  keepers (pmos w=0.15u l=2u, one per bit) in the nwell
#   y  0.0.. 1.5  vdd   metal1 rail + nwell tap row
#
# Over all of it (Metal5 / MIM / TopMetal1) two rows of four unit slots a side, each slot one
# cap_cmim 5.4u x 5.4u (Metal5 bottom plate 6.6u, pitch 7.2u):
#   top row:    [b1] [b1] [b0] [top-plate drop]      (outp side; outn side mirrored)
#   bottom row: [b2] [b2] [b2] [b2]
# Every unit is the same generated cell in the same orientation; the units differ only in the
# wires below their bottom plates, which load the switched node, never the output.

# paint a rectangle on side s (0 = outp half as drawn, 1 = outn half, mirrored about x = 30)
proc cap_bank_paint {s layer x1 y1 x2 y2} {
    if {$s == 1} {
        set t $x1
        set x1 [expr {60.0 - $x2}]
        set x2 [expr {60.0 - $t}]
    }
    box $x1 $y1 $x2 $y2
    paint $layer
}

# place a kit device with its bounding box's lower-left corner at (x, y) of side s;
# w is the generated cell's width, so the mirrored copy lands at 60 - x - w and is flipped
proc cap_bank_place {s x y w dev name args} {
    if {$s == 1} { set x [expr {60.0 - $x - $w}] }
    box $x $y $x $y
    magic::gencell $dev $name {*}$args
    if {$s == 1} {
        select cell $name
        sideways
        select clear
    }
}

proc draw_cap_bank {} {
    load cap_bank
    set Hb 14.4

    # ---- rails, taps, wells, bit tracks (full width, shared by both halves) ----
    # vdd rail: keepers' sources and the nwell tie
    box 0 0 60 1.5;          paint metal1
    box 0 0 60 3.0;          paint nwell      ;# one nwell for all six keepers, tied to vdd
    box 0.5 0.4 59.5 1.1;    paint ntap
    box 0.6 0.55 59.4 0.95;  paint ntapc
    # vss rail: switch sources and the only substrate tie of the cell
    box 0 [expr {$Hb - 1.5}] 60 $Hb; paint metal1
    box 0.5 13.3 59.5 14.0;  paint ptap
    box 0.6 13.45 59.4 13.85; paint ptapc
    # bit tracks: gates of switches and keepers, crossing the cell for the next slice
    foreach k {0 1 2} {
        box 0 [expr {3.0 + 2*$k}] 60 [expr {4.0 + 2*$k}]
        paint metal3
    }

    # geometry of the two rows of unit slots
    set colx {0.3 7.5 14.7 21.9}    ;# lower-left x of each slot's Metal5 plate (6.6 um, 0.6 um apart)
    set rowB 0.25   ;# plate 0.25..6.85
    set rowT 7.5    ;# plate 7.5..14.1: the 0.65 um row gap holds both rows' via4 tabs
    # sp<k> bus on metal3, lower edge (0.3 um wide buses over the switch drains)
    set busy(2) 10.9
    set busy(1) 11.5
    set busy(0) 12.1
    # switch row (nmos lower-left y) and keeper row (pmos lower-left y)
    set ys 10.3
    set yk 1.8
    # switches: centre x, bit (one per unit cap, beside the unit it serves where possible)
    set switches {{3.0 1} {5.0 2} {10.2 1} {12.2 2} {17.4 0} {19.4 2} {24.5 2}}
    # keepers: centre x, bit
    set keepers {{7.0 1} {15.0 0} {22.0 2}}

    foreach s {0 1} {
        set sd [lindex {p n} $s]    ;# p = outp half, n = outn half
        foreach k {0 1 2} { set bx($k) {} }

        # ---- unit capacitors: 7 alike, top plate (TopMetal1) = output, bottom (Metal5) = s<k> ----
        # bottom row: the four b2 units
        for {set c 0} {$c < 4} {incr c} {
            set X [lindex $colx $c]
            cap_bank_place $s $X $rowB 6.6 sg13g2::cap_cmim C${sd}2_$c w 5.4 l 5.4
            # bottom plate to the sp2 bus: Metal5 tab up into the row gap so that via4 stays
            # 0.81 um off both MIMs (MIM.i), metal4 riser under the top row, via3 onto the bus
            cap_bank_paint $s metal5 [expr {$X+1.5}]   6.8  [expr {$X+2.2}]   7.26
            cap_bank_paint $s via4   [expr {$X+1.545}] 7.06 [expr {$X+2.155}] 7.26
            cap_bank_paint $s metal4 [expr {$X+1.5}]   7.01 [expr {$X+2.2}]   11.25
            cap_bank_paint $s via3   [expr {$X+1.75}]  [expr {$busy(2)+0.05}] [expr {$X+1.95}] [expr {$busy(2)+0.25}]
            lappend bx(2) [expr {$X+1.5}] [expr {$X+2.2}]
        }
        # top row: b1, b1, b0 units; the fourth slot carries the top-plate drop
        foreach c {0 1 2} k {1 1 0} n {0 1 0} {
            set X [lindex $colx $c]
            cap_bank_place $s $X $rowT 6.6 sg13g2::cap_cmim C${sd}${k}_$n w 5.4 l 5.4
            # bottom plate to its bus: Metal5 tab down into the row gap (via4 0.81 um off both
            # MIMs), metal4 riser up under the plate, via3 onto the bus
            cap_bank_paint $s metal5 [expr {$X+0.5}]   7.09 [expr {$X+1.2}]   7.55
            cap_bank_paint $s via4   [expr {$X+0.545}] 7.09 [expr {$X+1.155}] 7.29
            cap_bank_paint $s metal4 [expr {$X+0.5}]   7.04 [expr {$X+1.2}]   [expr {$busy($k)+0.3}]
            cap_bank_paint $s via3   [expr {$X+0.75}]  [expr {$busy($k)+0.05}] [expr {$X+0.95}] [expr {$busy($k)+0.25}]
            lappend bx($k) [expr {$X+0.5}] [expr {$X+1.2}]
        }

        # ---- top plates: TopMetal1 bars tie the seven units to the output ----
        cap_bank_paint $s metal6 1.1 2.73 27.7 4.37     ;# bottom row bar, through the unit centres
        cap_bank_paint $s metal6 1.1 9.98 27.7 11.62    ;# top row bar, runs on into the drop slot
        cap_bank_paint $s metal6 23.5 4.37 25.5 9.98    ;# joins the two rows
        # drop: TopVia1 -> Metal5 island -> via4 -> metal4 strap, the output port (x 26..27)
        cap_bank_paint $s metal5 26.0 9.6 27.0 11.3
        cap_bank_paint $s via5   26.19 10.49 26.81 11.11
        cap_bank_paint $s via4   26.195 9.7 26.805 9.9
        cap_bank_paint $s metal4 26.0 9.6 27.0 $Hb     ;# out strap, meets the delay_cell's above

        # ---- switches: nmos w=2u l=0.13u per unit (Ron ~0.4 kOhm, RC ~17 ps with the unit) ----
        set i 0
        foreach sw $switches {
            lassign $sw xc k
            cap_bank_place $s [expr {$xc-0.405}] $ys 0.81 sg13g2::sg13_lv_nmos MS${sd}${k}_$i \
                w 2 l 0.13 nf 1 m 1 topc 0
            incr i
            # gate: metal2 down from the gate pad to bit track b<k>
            set ty [expr {3.5 + 2*$k}]
            cap_bank_paint $s metal2 [expr {$xc-0.1}] [expr {$ty-0.15}] [expr {$xc+0.1}] [expr {$ys+0.1}]
            cap_bank_paint $s via2   [expr {$xc-0.1}] [expr {$ty-0.1}] [expr {$xc+0.1}] [expr {$ty+0.1}]
            # drain: via2 from its metal2 pad up to the s<k> bus
            cap_bank_paint $s via2 [expr {$xc-0.355}] [expr {$busy($k)+0.05}] [expr {$xc-0.155}] [expr {$busy($k)+0.25}]
            lappend bx($k) [expr {$xc-0.355}] [expr {$xc-0.155}]
            # source: metal1 up into the vss rail
            cap_bank_paint $s metal1 [expr {$xc+0.125}] [expr {$ys+2.2}] [expr {$xc+0.385}] 12.95
        }

        # ---- keepers: pmos w=0.15u l=2u per bit, holds an off unit's bottom node at vdd ----
        foreach kp $keepers {
            lassign $kp xk k
            cap_bank_place $s [expr {$xk-1.68}] $yk 3.36 sg13g2::sg13_lv_pmos MK${sd}$k \
                w 0.15 l 2 nf 1 m 1 botc 0 viasrc 0 viadrn 0
            # no vias on the tiny source/drain contacts (their pads would sit 0.16 um from the
            # gate pad): drain metal1 led down, away from the gate, to its own via1
            cap_bank_paint $s metal1 [expr {$xk-1.35}] [expr {$yk+0.06}] [expr {$xk-1.09}] [expr {$yk+0.54}]
            cap_bank_paint $s via1   [expr {$xk-1.32}] [expr {$yk+0.12}] [expr {$xk-1.12}] [expr {$yk+0.32}]
            # gate: metal2 up from the gate pad to bit track b<k>
            set ty [expr {3.5 + 2*$k}]
            cap_bank_paint $s metal2 [expr {$xk-0.1}] [expr {$yk+0.7}] [expr {$xk+0.1}] [expr {$ty+0.15}]
            cap_bank_paint $s via2   [expr {$xk-0.1}] [expr {$ty-0.1}] [expr {$xk+0.1}] [expr {$ty+0.1}]
            # drain: metal2 riser under the bit tracks up to the s<k> bus
            cap_bank_paint $s metal2 [expr {$xk-1.32}] [expr {$yk+0.07}] [expr {$xk-1.12}] [expr {$busy($k)+0.3}]
            cap_bank_paint $s via2   [expr {$xk-1.32}] [expr {$busy($k)+0.05}] [expr {$xk-1.12}] [expr {$busy($k)+0.25}]
            lappend bx($k) [expr {$xk-1.32}] [expr {$xk-1.12}]
            # source: metal1 down into the vdd rail
            cap_bank_paint $s metal1 [expr {$xk+1.09}] 1.4 [expr {$xk+1.35}] [expr {$yk+0.54}]
        }

        # ---- s<k> buses (metal3) over the switch drains, spanning every tap of the bit ----
        foreach k {0 1 2} {
            set xs [lsort -real $bx($k)]
            cap_bank_paint $s metal3 [expr {[lindex $xs 0]-0.05}] $busy($k) \
                [expr {[lindex $xs end]+0.05}] [expr {$busy($k)+0.3}]
        }
    }

    # ---- ports (on metal, in this cell), in the subcircuit's order ----
    set i 1
    foreach {name layer x1 y1 x2 y2} [list \
            outp metal4 26 [expr {$Hb-1}] 27 $Hb \
            outn metal4 33 [expr {$Hb-1}] 34 $Hb \
            b2   metal3 0 7 60 8 \
            b1   metal3 0 5 60 6 \
            b0   metal3 0 3 60 4 \
            vdd  metal1 0 0 60 1.5 \
            vss  metal1 0 [expr {$Hb-1.5}] 60 $Hb] {
        box $x1 $y1 $x2 $y2
        label $name FreeSans 0.3 0 0 0 c $layer
        port make $i
        incr i
    }
    select clear
    box 0 0 0 0
}

# bias: the ring's replica bias (spice/bias via xschem/bias.sch), drawn as one Magic cell.
# 46 x 45 um; left edge faces the block inputs (vctrl, iprop), right edge faces slice 1 (vbn, vbp).
#
#   y 43.5..45  vdd rail (m1) over an ntap row; nwell y 35.9..45 holds every pmos
#   y 38.6..42.6  P row: MR3 MR4 | MA4 MA5 MA6 |        | MP3 MP4   (sources up to vdd on m1)
#   y 36.7      MS1 (start-up pmos, 0.15/10 um, under MA4..MA6 in the same nwell)
#   y 14..33    XRH and XRS (rppd, vertical) between the amplifier and the half-replica
#   y 7.4..11.4 N2 row: MR2 | MA2 MA3 | MP2                        (cascode / pair)
#   y 5.9..6.2  vbn (m1) across the cell: every vbn gate, MA7's diode, MA6's drain
#   y 2.4..5.4  N1 row: MR1 | MA7 MS2 MA1 MS3 | MP1                 (sources down to vss on m1)
#   y 0..1.5    vss rail (m1) over a ptap row, the cell's only substrate tie
#   over all    XCC, the 41 x 41 um MIM: bottom plate (Metal5) on vdd, top plate (TopMetal1) on ax,
#               taken down through a TopMetal1 tab and a Metal5 island at the bottom edge
#               (x 20.2..22.3, y 1..3.6) to the ax spine.
#
# Columns: replica x 0.8..12.3 | amplifier and start-up x 13.5..26.6 | resistors x 29..32 |
# half-replica x 33.8..45.2 at the right edge, next to slice 1 whose stage it copies.
# The replica and the half-replica use the ring stage's finger geometry where the sizes allow it
# (3 um fingers, l 0.26 for tails and loads, l 0.13 for the pair), nmos tail under its cascode,
# loads on top, like the stage. Devices are the kit's generators; gencell's w is per finger.
# Finger strips are numbered 0..nf from the left; even strips are sources, odd strips drains
# (the generator's D/S labels are not used, the wires below set the nets).
# Layers: m1 device strips, gate bars, rails, vbn; m2 source/drain straps over the devices and short
# links; m3 the four ports and a few horizontals; m4 long verticals ("spines"); m5/TopMetal1 the MIM.
# Estimated wire loads of the schematic (cparasitic XCW*) are not drawn: extraction replaces them.

namespace eval bias {
    # paint one rectangle (um)
    proc rect {layer x1 y1 x2 y2} {
        box $x1 $y1 $x2 $y2
        paint $layer
    }
    # x of finger strip i of a device whose diffusion starts at xd (strip pitch = l + 0.38 um)
    proc sx {xd l i} {
        return [expr {$xd + 0.15 + $i * ($l + 0.38)}]
    }
    # place a generated mos with its diffusion's lower-left corner at (xd, yd). nmos: gate pads on
    # top (bar at yd+w+0.14..0.30); pmos: gate pads below (bar at yd-0.30..-0.14). gencell puts the
    # cell's bounding box lower-left at the box: poly end cap 0.18 below an nmos, and for a pmos the
    # nwell (0.31) at the side and the gate pad (0.37) below.
    proc mos {type inst xd yd w l nf} {
        if {$type eq "n"} {
            box $xd [expr {$yd - 0.18}] $xd [expr {$yd - 0.18}]
            magic::gencell sg13g2::sg13_lv_nmos $inst w $w l $l nf $nf m 1 guard 0 \
                viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 1 botc 0
        } else {
            box [expr {$xd - 0.31}] [expr {$yd - 0.37}] [expr {$xd - 0.31}] [expr {$yd - 0.37}]
            magic::gencell sg13g2::sg13_lv_pmos $inst w $w l $l nf $nf m 1 guard 0 \
                viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 0 botc 1
        }
    }
    # one via between metal n and n+1 (n = 1..4) centred at (x, y): 0.2 um cut region, 0.4 um pads
    # on both metals (0.16 um2, above the minimum area of an isolated pad)
    proc via {n x y} {
        set m1 "metal$n"
        set m2 "metal[expr {$n + 1}]"
        rect $m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect $m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect "via$n" [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    # stacked vias from metal lo to metal hi at (x, y)
    proc stack {x y lo hi} {
        for {set n $lo} {$n < $hi} {incr n} { via $n $x $y }
    }
    # m2 strap over finger strips: via1 (0.2 x 0.2, inside the 0.26 um strip) on each strip x in
    # xs at y0..y0+0.2, and one m2 band 0.3 high from the first to the last strip
    proc strap {xs y0} {
        foreach x $xs {
            rect via1 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] [expr {$y0 + 0.2}]
        }
        set xa [lindex $xs 0]
        set xb [lindex $xs end]
        rect metal2 [expr {$xa - 0.15}] [expr {$y0 - 0.05}] [expr {$xb + 0.15}] [expr {$y0 + 0.25}]
    }
    # m1 extension of finger strips xs from y1 to y2 (sources to a rail)
    proc ext {xs y1 y2} {
        foreach x $xs { rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }
    }
    # strip positions: even (sources) or odd (drains) of a device
    proc strips {xd l nf parity} {
        set r {}
        for {set i $parity} {$i <= $nf} {incr i 2} { lappend r [sx $xd $l $i] }
        return $r
    }
    proc port_label {name layer x1 y1 x2 y2} {
        box $x1 $y1 $x2 $y2
        label $name FreeSans 0.3 0 0 0 c $layer
        port make
    }
}

proc draw_bias {} {
    load bias
    box 0 0 0 0
    set W 46.0
    set H 45.0

    # ------------------------------------------------------------------ rails, taps, wells
    # vss rail over a ptap row: the only substrate tie of the cell (every nmos bulk is vss)
    bias::rect metal1 0 0 $W 1.5
    bias::rect psubdiff 0.5 0.3 [expr {$W - 0.5}] 1.2
    bias::rect psubdiffcont 0.57 0.37 [expr {$W - 0.57}] 1.13
    # vdd rail over an ntap row; one nwell for every pmos (P row and MS1)
    bias::rect metal1 0 [expr {$H - 1.5}] $W $H
    bias::rect nwell 0.2 35.9 [expr {$W - 0.2}] $H
    bias::rect nsubdiff 0.5 43.8 [expr {$W - 0.5}] 44.7
    bias::rect nsubdiffcont 0.57 43.87 [expr {$W - 0.57}] 44.63

    # ------------------------------------------------------------------ N1 row (yd 2.4)
    # MR1 replica tail, 16 x 3u/0.26u (= w 6u ng 2 m 8 of the schematic), the stage tail's fingers
    bias::mos n MR1 0.8 2.4 3 0.26 16
    # amplifier tail MA1 and the two vbn mirrors MA7 (diode), MS2 (start-up sink), 2 x 2u/0.26u
    bias::mos n MA7 14.0 2.4 2 0.26 2
    bias::mos n MS2 16.4 2.4 2 0.26 2
    bias::mos n MA1 18.8 2.4 2 0.26 2
    # MS3 start-up pull-down on ax, 0.5u/0.5u (strip 0 = ax, strip 1 = vss)
    bias::mos n MS3 22.0 2.4 0.5 0.5 1
    # MP1 half-replica tail, 8 x 2.2u/0.26u
    bias::mos n MP1 36.75 2.4 2.2 0.26 8

    # sources to the vss rail on m1 (MR1, MA7, MS2, MA1, MP1 even strips, MS3 strip 1)
    foreach {xd l nf} {0.8 0.26 16  14.0 0.26 2  16.4 0.26 2  18.8 0.26 2  36.75 0.26 8} {
        bias::ext [bias::strips $xd $l $nf 0] 1.2 2.5
    }
    bias::ext [list [bias::sx 22.0 0.5 1]] 1.2 2.5

    # vbn: one m1 line at y 5.9..6.2 joining the N1 gate bars (MR1 bar widened up to it)
    bias::rect metal1 0.95 5.9 44.5 6.2
    bias::rect metal1 0.95 5.54 11.19 6.2
    foreach x {14.79 17.19 19.59} { bias::rect metal1 [expr {$x - 0.15}] 4.54 [expr {$x + 0.15}] 6.2 }
    bias::rect metal1 39.31 4.74 39.61 6.2

    # MA7 diode: drain strip (14.79) up on m2 to the vbn line
    bias::strap {14.79} 4.08
    bias::rect metal2 14.64 4.03 14.94 6.3
    bias::rect via1 14.69 5.95 14.89 6.15

    # ------------------------------------------------------------------ N2 row (yd 7.4)
    # MR2 replica cascode (the stage's pair device, gate at vdd), 8 x 3u/0.13u
    bias::mos n MR2 3.9 7.4 3 0.13 8
    # MA2 / MA3 amplifier pair, 4 x 4u/1u each, side by side and alike (MA2 gate vctrl, MA3 vrep)
    bias::mos n MA2 13.5 7.4 4 1 4
    bias::mos n MA3 19.92 7.4 4 1 4
    # MP2 half-replica cascode (gate at vdd), 8 x 1u/0.13u
    bias::mos n MP2 37.3 7.4 1 0.13 8

    # rt: MR1 drains (strap at the top of its fingers) up to MR2 sources (strap at their bottom)
    bias::strap [bias::strips 0.8 0.26 16 1] 5.08
    bias::strap [bias::strips 3.9 0.13 8 0] 7.52
    foreach x {4.15 7.99} { bias::rect metal2 [expr {$x - 0.15}] 5.03 [expr {$x + 0.15}] 7.77 }
    # ac: MA1 drain up to the common source strap of MA2 and MA3 (carries the pair's 2 x I)
    bias::strap {19.59} 4.08
    bias::strap [concat [bias::strips 13.5 1 4 0] [bias::strips 19.92 1 4 0]] 7.52
    bias::rect metal2 19.44 4.03 19.74 7.77
    # pt: MP1 drains up to MP2 sources
    bias::strap [bias::strips 36.75 0.26 8 1] 4.28
    bias::strap [bias::strips 37.3 0.13 8 0] 7.52
    foreach x {38.82 40.1} { bias::rect metal2 [expr {$x - 0.15}] 4.23 [expr {$x + 0.15}] 7.77 }

    # drain straps of the N2 row
    bias::strap [bias::strips 3.9 0.13 8 1] 10.08   ;# vrep
    bias::strap [bias::strips 13.5 1 4 1] 10.5      ;# am
    bias::strap [bias::strips 19.92 1 4 1] 10.5     ;# ax
    bias::strap [bias::strips 37.3 0.13 8 1] 8.08   ;# vh

    # ------------------------------------------------------------------ P row (top at y 42.6)
    # MR3 (diode) and MR4 (gate vctrl) replica loads, 8 x 3u/0.26u each, the stage's load fingers
    bias::mos p MR3 0.8 39.6 3 0.26 8
    bias::mos p MR4 6.82 39.6 3 0.26 8
    # amplifier loads MA4 (diode) / MA5, 2 x 4u/1u each; output device MA6, 4 x 4u/1u
    bias::mos p MA4 13.5 38.6 4 1 2
    bias::mos p MA5 17.16 38.6 4 1 2
    bias::mos p MA6 20.82 38.6 4 1 4
    # MP3 / MP4 half-replica loads (both diodes on vh), 8 x 1u/0.26u each
    bias::mos p MP3 33.76 41.6 1 0.26 8
    bias::mos p MP4 39.78 41.6 1 0.26 8
    # MS1 start-up pmos 0.15u/10u (gate vss): a weak always-on pull-up of sx. Its generated cell
    # is 11.36 x 0.92 um (nwell), diffusion centre at the cell centre; placed with centre (19.0, 36.9)
    box 13.32 36.34 13.32 36.34
    magic::gencell sg13g2::sg13_lv_pmos MS1 w 0.15 l 10 nf 1 m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc 1 botc 0

    # sources up to the vdd rail on m1
    foreach {xd l nf} {0.8 0.26 8  6.82 0.26 8  13.5 1 2  17.16 1 2  20.82 1 4  \
                       33.76 0.26 8  39.78 0.26 8} {
        bias::ext [bias::strips $xd $l $nf 0] 42.5 43.6
    }
    # drain straps at the bottom of the P fingers
    bias::strap [concat [bias::strips 0.8 0.26 8 1] [bias::strips 6.82 0.26 8 1]] 39.72 ;# vrep
    bias::strap [bias::strips 13.5 1 2 1] 38.72                                         ;# am
    bias::strap [bias::strips 20.82 1 4 1] 38.72                                        ;# vbn
    bias::strap [concat [bias::strips 33.76 0.26 8 1] [bias::strips 39.78 0.26 8 1]] 41.72 ;# vh
    # MA5 drain (ax) strap, run east to the ax spine at x 21.45
    bias::strap {18.69} 38.72
    bias::rect metal2 18.54 38.67 21.65 38.97
    # gate bars joined where the gates share a net: MA4+MA5 (am), MP3+MP4 (vh)
    bias::rect metal1 16.41 38.3 17.31 38.46
    bias::rect metal1 39.03 41.3 39.93 41.46

    # ------------------------------------------------------------------ vrep
    # diode MR3: gate bar pad (below the bar) to the drain strap on m2
    bias::rect metal1 3.31 38.96 3.71 39.46
    bias::via 1 3.51 39.21
    bias::rect metal2 3.36 39.01 3.66 39.97
    # MR2 drains up to the MR3/MR4 drains: m2 x 6.45..6.75, between the MR3 and MR4 gate bars
    bias::rect metal2 6.45 10.03 6.75 39.97
    # and across to MA3's gate: m2 at y 12.4..12.7, down onto a pad above MA3's bar
    bias::rect metal2 6.45 12.4 23.65 12.7
    bias::rect metal1 23.3 11.54 23.7 11.99
    bias::via 1 23.5 11.79
    bias::rect metal2 23.35 11.59 23.65 12.7

    # ------------------------------------------------------------------ vctrl
    # port at the left edge (m3 y 24..24.5) to an m4 spine at x 12.35 (y 11.74..39.21)
    bias::rect metal3 0 24.0 12.55 24.5
    bias::via 3 12.35 24.25
    bias::rect metal4 12.2 11.54 12.5 39.41
    # down: m3 to a stack on MA2's gate bar (pad above the bar)
    bias::via 3 12.35 11.74
    bias::rect metal3 12.15 11.54 16.61 11.94
    bias::rect metal1 16.21 11.54 16.61 11.99
    bias::stack 16.41 11.79 1 3
    # up: m3 to a stack on MR4's gate bar (pad below the bar)
    bias::via 3 12.35 39.21
    bias::rect metal3 9.33 39.01 12.55 39.41
    bias::rect metal1 9.33 38.96 9.73 39.46
    bias::stack 9.53 39.21 1 3

    # ------------------------------------------------------------------ vdd to the cascode gates
    # MR2 gate: m4 spine x 4.3 from the vdd rail (where it also takes the MIM bottom plate)
    bias::rect metal1 4.1 10.54 4.5 10.99
    bias::stack 4.3 10.79 1 4
    bias::rect metal4 4.15 10.79 4.45 44.25
    bias::stack 4.3 44.25 1 5
    # MP2 gate: m4 spine x 41.3 from the vdd rail
    bias::rect metal1 41.1 8.54 41.5 8.99
    bias::stack 41.3 8.79 1 4
    bias::rect metal4 41.15 8.79 41.45 44.25
    bias::stack 41.3 44.25 1 5
    # more plate-to-rail stacks along the vdd rail (low-impedance bottom plate)
    foreach x {12.0 22.0 32.0} { bias::stack $x 44.25 1 5 }

    # ------------------------------------------------------------------ am (m4 spine x 15.03)
    bias::stack 15.03 10.6 2 4
    bias::stack 15.03 38.82 2 4
    bias::rect metal4 14.88 10.6 15.18 38.82
    # diode MA4: gate bar pad to its drain strap
    bias::rect metal1 14.83 37.96 15.23 38.46
    bias::via 1 15.03 38.21
    bias::rect metal2 14.88 38.01 15.18 38.97

    # ------------------------------------------------------------------ ax (m4 spine x 21.45)
    bias::stack 21.45 10.6 2 4
    bias::stack 21.45 38.82 2 4
    bias::rect metal4 21.3 1.65 21.6 38.82
    # MA6 gate bar (pad below) to the MA5 drain strap
    bias::rect metal1 21.25 37.96 21.65 38.46
    bias::via 1 21.45 38.21
    bias::rect metal2 21.3 38.01 21.6 38.97
    # MS3 drain (strip 0, x 22.15) on m2 to the spine
    bias::rect via1 22.05 2.55 22.25 2.75
    bias::rect metal2 21.25 2.5 22.3 2.8
    bias::stack 21.45 2.65 2 4
    # MIM top plate: TopMetal1 tab out of the plate's bottom edge, TopVia1 to a Metal5 island,
    # Via4 down to the spine
    bias::rect metal6 20.63 0.98 22.27 3.6
    bias::rect metal5 20.2 1.49 21.76 2.11
    bias::rect via5 21.14 1.49 21.76 2.11
    bias::rect via4 20.3 1.7 20.5 1.9
    bias::rect metal4 20.25 1.65 21.6 1.95

    # ------------------------------------------------------------------ vbn from MA6 (m4 x 25.11)
    bias::stack 25.11 38.82 2 4
    bias::rect metal4 24.96 6.05 25.26 38.82
    bias::stack 25.11 6.05 1 4
    # port at the right edge: m3 y 5.8..6.3
    bias::stack 44.3 6.05 1 3
    bias::rect metal3 44.1 5.8 $W 6.3

    # ------------------------------------------------------------------ sx (m4 spine x 17.19)
    # MS2 drain (strip 1) via stack, m3 across to MS3's gate pad
    bias::stack 17.19 3.35 1 4
    bias::rect metal3 17.0 3.15 22.79 3.55
    bias::rect metal1 22.39 3.04 22.79 3.49
    bias::stack 22.59 3.29 1 3
    bias::rect metal4 17.04 3.35 17.34 36.5
    # MS1 drain (left contact, x 13.78): m1 down-pad, via1, m2 east to the spine
    bias::rect metal1 13.65 36.3 13.91 36.88
    bias::rect via1 13.68 36.4 13.88 36.6
    bias::rect metal2 13.58 36.35 17.34 36.65
    bias::stack 17.19 36.5 2 4

    # ------------------------------------------------------------------ MS1 source and gate
    # source (right contact, x 24.22) on m2 to MA6's source strip 26.49 (vdd)
    bias::rect metal1 24.09 36.3 24.35 36.88
    bias::rect via1 24.12 36.4 24.32 36.6
    bias::rect metal2 24.02 36.35 26.64 36.65
    bias::rect metal2 26.34 36.35 26.64 39.75
    bias::rect via1 26.39 39.5 26.59 39.7
    # gate (vss): m1 from the gate pad up and west to a vss spine (m4 x 13.2) from the vss rail
    bias::rect metal1 14.02 37.025 14.42 37.7
    bias::rect metal1 13.0 37.4 14.42 37.7
    bias::stack 13.2 37.55 1 4
    bias::rect metal4 13.05 0.75 13.35 37.55
    bias::stack 13.2 0.75 1 4

    # ------------------------------------------------------------------ resistors (rppd, bar 0)
    # XRH 1u x 17.2u: R2 (bottom) = vbp, R1 (top) = vh. Generated cell 1.0 x 18.06 um.
    box 29.0 14.8 29.0 14.8
    magic::gencell sg13g2::rppd XRH w 1 l 17.2 m 1 bar 0 guard 0
    # XRS 1u x 1u: R1 (top) = vbp, R2 (bottom) = iprop. Generated cell 1.0 x 1.86 um.
    box 31.0 13.0 31.0 13.0
    magic::gencell sg13g2::rppd XRS w 1 l 1 m 1 bar 0 guard 0
    # vbp: XRH bottom + XRS top on m2, m3 to the right edge (port y 14.6..15.1)
    bias::rect metal2 29.07 14.59 31.93 15.18
    bias::stack 31.5 14.85 2 3
    bias::rect metal3 31.3 14.6 $W 15.1
    # iprop: XRS bottom, m3 to the left edge (port y 12.85..13.35)
    bias::stack 31.5 13.08 2 3
    bias::rect metal3 0 12.85 31.7 13.35
    # vh: XRH top on m2 east to the vh spine (m4 x 38.98) that joins MP2's and MP3/MP4's drains
    bias::rect metal2 29.07 32.52 39.13 32.82
    bias::stack 38.98 32.67 2 4
    bias::stack 38.98 8.23 2 4
    bias::stack 38.98 41.82 2 4
    bias::rect metal4 38.83 8.23 39.13 41.82
    # diodes MP3/MP4: joined gate bar (pad below) to the drain strap
    bias::rect metal1 36.27 40.96 36.67 41.46
    bias::via 1 36.47 41.21
    bias::rect metal2 36.32 41.01 36.62 41.97

    # ------------------------------------------------------------------ XCC, the 41 x 41 um MIM
    # Metal5 bottom plate (42.2 um square) at x 1.9..44.1, y 2.6..44.8: over the vdd rail stacks
    box 1.9 2.6 1.9 2.6
    magic::gencell sg13g2::cap_cmim XCC w 41 l 41 lmax 41 wmax 41

    # ------------------------------------------------------------------ ports
    bias::port_label vctrl metal3 0 24.0 0.5 24.5
    bias::port_label iprop metal3 0 12.85 0.5 13.35
    bias::port_label vbn metal3 [expr {$W - 0.5}] 5.8 $W 6.3
    bias::port_label vbp metal3 [expr {$W - 0.5}] 14.6 $W 15.1
    bias::port_label vdd metal1 0 [expr {$H - 1.5}] $W $H
    bias::port_label vss metal1 0 0 $W 1.5
}

# ---- the vco: bias | routing gap | three slices (each a cap_bank under its delay_cell), one row ----------------
# Leaf sizes and the ports the top level's wires land on (um, each leaf's own frame); vco_expect checks each
# against the drawn leaf, so that a leaf that moves a port stops the build instead of leaving a wire open.
namespace eval vco {
    variable SW 60.0      ;# slice width (delay_cell and cap_bank)
    variable HB 14.4      ;# cap_bank height: two rows of MIM units
    variable HD 30.0      ;# delay_cell height
    variable G  14.0      ;# routing gap between the bias and slice 1: the crossover's and vbn/vbp's risers
    variable WB 46.0      ;# bias width: the 41 um compensation MIM sets it
    variable HBIAS 45.0   ;# bias height
    variable YVBN 6.05    ;# bias's vbn port (metal3, right edge), centre y
    variable YVBP 14.85   ;# bias's vbp port (metal3, right edge)
    variable YVCTRL 24.25 ;# bias's vctrl port (metal3, left edge)
    variable YIPROP 13.1  ;# bias's iprop port (metal3, left edge)
    proc rect {layer x1 y1 x2 y2} { box $x1 $y1 $x2 $y2; paint $layer }
    # a via of 0.9 x 0.9 um centred at (x, y), inside 1 um wires (Magic draws the cut array)
    proc via {type x y} {
        box [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
        paint $type
    }
    proc pin {name layer x1 y1 x2 y2} {
        box $x1 $y1 $x2 $y2
        paint $layer
        label $name FreeSans 0.3 0 0 0 c $layer
        port make
    }
    proc place {cell inst x y} {
        box $x $y $x $y
        getcell $cell
        identify $inst
    }
    proc expect {cell name x1 y1 x2 y2} {
        load $cell
        select top cell
        box 0 0 0 0
        if {[catch {findlabel $name}] || [box values] eq "0 0 0 0"} { error "vco.tcl: $cell has no port $name" }
        lassign [box values] a b c d
        if {$a < $x1 - 0.001 || $c > $x2 + 0.001 || $b < $y1 - 0.001 || $d > $y2 + 0.001} {
            error "vco.tcl: $cell port $name at $a $b $c $d, not within $x1 $y1 $x2 $y2"
        }
    }
}

proc draw_vco {} {
    set SW $vco::SW; set HB $vco::HB; set HD $vco::HD; set G $vco::G
    draw_delay_cell
    draw_cap_bank
    draw_bias
    # the ports the wires below land on
    vco::expect delay_cell inp 0 12 60 13
    vco::expect delay_cell inn 0 16 60 17
    vco::expect delay_cell outp 0 12 60 13
    vco::expect delay_cell vbn 0 3 60 4
    vco::expect delay_cell vbp 0 25 60 26
    vco::expect cap_bank b0 0 3 60 4
    vco::expect cap_bank b1 0 5 60 6
    vco::expect cap_bank b2 0 7 60 8
    set WB $::vco::WB; set HBI $::vco::HBIAS
    set yvbn $::vco::YVBN; set yvbp $::vco::YVBP; set yvc $::vco::YVCTRL; set yip $::vco::YIPROP
    vco::expect bias vbn [expr {$WB - 60}] [expr {$yvbn - 0.5}] $WB [expr {$yvbn + 0.5}]
    vco::expect bias vbp [expr {$WB - 60}] [expr {$yvbp - 0.5}] $WB [expr {$yvbp + 0.5}]
    vco::expect bias vctrl 0 [expr {$yvc - 0.5}] 60 [expr {$yvc + 0.5}]
    vco::expect bias iprop 0 [expr {$yip - 0.5}] 60 [expr {$yip + 0.5}]

    load vco
    box 0 0 0 0
    set gx $WB                    ;# gap's left edge
    set x0 [expr {$WB + $G}]      ;# slice 1's left edge
    set xR [expr {$x0 + 3 * $SW}] ;# slice 3's right edge
    set yB $HB                    ;# the delay cells' bottom edge
    # ---------------------------------------------------------------- cells
    # bias at the row's left end; its half-replica (right edge) faces slice 1, the stage it copies
    vco::place bias Xbias 0 0
    # three alike slices, same orientation: bank under its stage, outputs on the straps between them
    foreach k {1 2 3} {
        set x [expr {$x0 + ($k - 1) * $SW}]
        vco::place cap_bank XB$k $x 0
        vco::place delay_cell X$k $x $yB
    }
    # ---------------------------------------------------------------- the crossover (odd inversion)
    # stage 3's outp -> stage 1's inn, outn -> inp, on metal5 over the delay cells (no leaf uses metal5
    # above the banks): two ~200 um returns, 2 um apart, risers at both ends on metal4
    set yp [expr {$yB + 12.5}]   ;# outp / inp track centre
    set yn [expr {$yB + 16.5}]   ;# outn / inn track centre
    set rp [expr {$yB + 20.5}]   ;# outp return (metal5) centre
    set rn [expr {$yB + 22.5}]   ;# outn return (metal5) centre
    # right end: the outputs run on 10 um past slice 3 to the block's edge (d2s attaches there)
    vco::pin outp metal3 [expr {$xR - 1}] [expr {$yp - 0.5}] [expr {$xR + 10}] [expr {$yp + 0.5}]
    vco::pin outn metal3 [expr {$xR - 1}] [expr {$yn - 0.5}] [expr {$xR + 10}] [expr {$yn + 0.5}]
    vco::rect metal4 [expr {$xR + 2}] [expr {$yp - 0.5}] [expr {$xR + 3}] [expr {$rp + 0.5}]
    vco::via via3 [expr {$xR + 2.5}] $yp
    vco::via via4 [expr {$xR + 2.5}] $rp
    vco::rect metal4 [expr {$xR + 5}] [expr {$yn - 0.5}] [expr {$xR + 6}] [expr {$rn + 0.5}]
    vco::via via3 [expr {$xR + 5.5}] $yn
    vco::via via4 [expr {$xR + 5.5}] $rn
    vco::rect metal5 [expr {$gx + 6}] [expr {$rp - 0.5}] [expr {$xR + 3}] [expr {$rp + 0.5}]
    vco::rect metal5 [expr {$gx + 3}] [expr {$rn - 0.5}] [expr {$xR + 6}] [expr {$rn + 0.5}]
    # left end, in the gap: outn's return down to stage 1's inp, outp's to its inn
    vco::rect metal3 [expr {$gx + 3}] [expr {$yp - 0.5}] [expr {$x0 + 1}] [expr {$yp + 0.5}]
    vco::rect metal4 [expr {$gx + 3}] [expr {$yp - 0.5}] [expr {$gx + 4}] [expr {$rn + 0.5}]
    vco::via via3 [expr {$gx + 3.5}] $yp
    vco::via via4 [expr {$gx + 3.5}] $rn
    vco::rect metal3 [expr {$gx + 6}] [expr {$yn - 0.5}] [expr {$x0 + 1}] [expr {$yn + 0.5}]
    vco::rect metal4 [expr {$gx + 6}] [expr {$yn - 0.5}] [expr {$gx + 7}] [expr {$rp + 0.5}]
    vco::via via3 [expr {$gx + 6.5}] $yn
    vco::via via4 [expr {$gx + 6.5}] $rp
    # ---------------------------------------------------------------- vbn, vbp from the bias to the row
    # metal3 out of the bias, a metal4 riser in the gap, metal3 onto the slices' tracks
    set tn [expr {$yB + 3.5}]
    set tp [expr {$yB + 25.5}]
    vco::rect metal3 $gx [expr {$yvbn - 0.5}] [expr {$gx + 10}] [expr {$yvbn + 0.5}]
    vco::rect metal4 [expr {$gx + 9}] [expr {min($yvbn, $tn) - 0.5}] [expr {$gx + 10}] [expr {max($yvbn, $tn) + 0.5}]
    vco::via via3 [expr {$gx + 9.5}] $yvbn
    vco::via via3 [expr {$gx + 9.5}] $tn
    vco::rect metal3 [expr {$gx + 9}] [expr {$tn - 0.5}] [expr {$x0 + 1}] [expr {$tn + 0.5}]
    vco::rect metal3 $gx [expr {$yvbp - 0.5}] [expr {$gx + 12.5}] [expr {$yvbp + 0.5}]
    vco::rect metal4 [expr {$gx + 11.5}] [expr {min($yvbp, $tp) - 0.5}] [expr {$gx + 12.5}] [expr {max($yvbp, $tp) + 0.5}]
    vco::via via3 [expr {$gx + 12}] $yvbp
    vco::via via3 [expr {$gx + 12}] $tp
    vco::rect metal3 [expr {$gx + 11.5}] [expr {$tp - 0.5}] [expr {$x0 + 1}] [expr {$tp + 0.5}]
    vco::pin vbn metal3 [expr {$xR - 1}] [expr {$tn - 0.5}] $xR [expr {$tn + 0.5}]
    vco::pin vbp metal3 [expr {$xR - 1}] [expr {$tp - 0.5}] $xR [expr {$tp + 0.5}]
    # ---------------------------------------------------------------- band code, control inputs
    vco::pin b0 metal3 [expr {$xR - 1}] 3 $xR 4
    vco::pin b1 metal3 [expr {$xR - 1}] 5 $xR 6
    vco::pin b2 metal3 [expr {$xR - 1}] 7 $xR 8
    vco::pin vctrl metal3 0 [expr {$yvc - 0.25}] 0.5 [expr {$yvc + 0.25}]
    vco::pin iprop metal3 0 [expr {$yip - 0.25}] 0.5 [expr {$yip + 0.25}]
    # ---------------------------------------------------------------- supplies
    # vss: the bias's bottom rail across the gap (metal1), up a metal2 strap to the slices' middle rail
    vco::rect metal1 [expr {$gx - 1}] 0 [expr {$gx + 2}] 1.5
    vco::rect metal2 [expr {$gx + 0.5}] 0 [expr {$gx + 2}] [expr {$yB + 1.5}]
    vco::via via1 [expr {$gx + 1.25}] 0.75
    vco::via via1 [expr {$gx + 1.25}] $yB
    vco::pin vss metal1 [expr {$gx + 0.5}] [expr {$yB - 1.5}] [expr {$x0 + 1}] [expr {$yB + 1.5}]
    # vdd: the slices' top rail to the bias's top rail across the gap; the banks' bottom rail (keepers) up a
    # metal2 strap at the row's right end
    set yT [expr {$yB + $HD}]
    if {abs($HBI - $yT) <= 0.001} {
        vco::rect metal1 [expr {$gx - 1}] [expr {$yT - 1.5}] [expr {$x0 + 1}] $yT
    } else {
        vco::rect metal1 [expr {$gx + 0.5}] [expr {$yT - 1.5}] [expr {$x0 + 1}] $yT
        vco::rect metal1 [expr {$gx - 1}] [expr {$HBI - 1.5}] [expr {$gx + 2}] $HBI
        vco::rect metal2 [expr {$gx + 0.5}] [expr {min($HBI, $yT) - 1.5}] [expr {$gx + 2}] [expr {max($HBI, $yT)}]
        vco::via via1 [expr {$gx + 1.25}] [expr {$HBI - 0.75}]
        vco::via via1 [expr {$gx + 1.25}] [expr {$yT - 0.75}]
    }
    vco::rect metal1 [expr {$xR - 1}] 0 [expr {$xR + 14}] 1.5
    vco::rect metal1 [expr {$xR - 1}] [expr {$yT - 1.5}] [expr {$xR + 14}] $yT
    vco::rect metal2 [expr {$xR + 12}] 0 [expr {$xR + 14}] $yT
    vco::via via1 [expr {$xR + 13}] 0.75
    vco::via via1 [expr {$xR + 13}] [expr {$yT - 0.75}]
    vco::pin vdd metal1 [expr {$xR + 12}] [expr {$yT - 1.5}] [expr {$xR + 14}] $yT
    # ---------------------------------------------------------------- dummy band-bank units at the row's ends
    # One column of two dummy units at each end of the banks' row, so that slice 1's leftmost and slice 3's
    # rightmost units see what every unit next to a slice boundary sees: another unit's Metal5 plate 0.6 um
    # away (7.2 um pitch) and its TopMetal1 bar 2.2 um away. Same generator call and cell as the bank's units;
    # the left column stands where a slice 0's outn half would end (flipped, like the bank's outn units), the
    # right column where a slice 4's outp half would begin. Both plates of each dummy go to vss, so the
    # dummies hold no charge, load no net, and LVS drops them as shorted devices.
    set ry {0.25 7.5}                      ;# the bank's two rows (Metal5 plate lower edges, 6.6 um plates)
    set xl [expr {$x0 - 7.2 + 0.3}]        ;# left column, one pitch left of slice 1's first plate
    set xr [expr {$xR + 0.3}]              ;# right column, one pitch right of slice 3's last plate
    foreach y $ry i {0 1} {
        box $xl $y $xl $y
        magic::gencell sg13g2::cap_cmim CDL$i w 5.4 l 5.4
        select cell CDL$i; sideways; select clear
        box $xr $y $xr $y
        magic::gencell sg13g2::cap_cmim CDR$i w 5.4 l 5.4
    }
    # the bank units' Metal5 tabs into the row gap, copied (no via4 under them), so the plates' outlines match
    vco::rect metal5 [expr {$x0 - 2.5}] 6.8 [expr {$x0 - 1.8}] 7.26
    vco::rect metal5 [expr {$x0 - 1.5}] 7.09 [expr {$x0 - 0.8}] 7.55
    vco::rect metal5 [expr {$xR + 1.8}] 6.8 [expr {$xR + 2.5}] 7.26
    vco::rect metal5 [expr {$xR + 0.8}] 7.09 [expr {$xR + 1.5}] 7.55
    # top plates: TopMetal1 bars at the bank's bar heights, ending 2.2 um from the slices' bars as between
    # slices, run out to a Metal5 vss spine beside each column (TopVia1 onto it)
    set sl [expr {$gx + 0.5}]              ;# left spine x 46.5..48, over the gap's metal2 vss strap
    set sr [expr {$xR + 8}]                ;# right spine x 248..249.5, 2.5 um left of the metal2 vdd strap
    foreach {yb yt} {2.73 4.37 9.98 11.62} {
        set yc [expr {($yb + $yt) / 2}]
        vco::rect metal6 [expr {$sl - 0.1}] $yb [expr {$x0 - 1.1}] $yt
        vco::rect metal6 [expr {$xR + 1.1}] $yb [expr {$sr + 1.6}] $yt
        vco::rect via5 [expr {$sl + 0.44}] [expr {$yc - 0.31}] [expr {$sl + 1.06}] [expr {$yc + 0.31}]
        vco::rect via5 [expr {$sr + 0.44}] [expr {$yc - 0.31}] [expr {$sr + 1.06}] [expr {$yc + 0.31}]
    }
    # bottom plates: Metal5 spines and a 1 um tab from each spine into each plate (at its left resp. right edge)
    vco::rect metal5 $sl 0.25 [expr {$sl + 1.5}] 14.1
    vco::rect metal5 $sr 0.25 [expr {$sr + 1.5}] 14.1
    foreach y {5.2 12.45} {
        vco::rect metal5 [expr {$sl + 1.5}] $y $xl [expr {$y + 1}]
        vco::rect metal5 [expr {$xr + 6.6}] $y $sr [expr {$y + 1}]
    }
    # the spines down to vss: left by via4/via3/via2 onto the gap's metal2 vss strap at y 10 (clear of vbn's
    # metal3 at y 5.55..6.55 and vbp's at 14.35..15.35); right by a stack down to metal1, on the banks' vss
    # rail (y 12.9..14.4) run on 10 um past slice 3
    vco::rect metal3 $sl 9.5 [expr {$sl + 1.5}] 10.5
    vco::rect metal4 $sl 9.5 [expr {$sl + 1.5}] 10.5
    foreach v {via2 via3 via4} { vco::via $v [expr {$sl + 0.75}] 10.0 }
    vco::rect metal1 [expr {$xR - 1}] [expr {$yB - 1.5}] [expr {$sr + 1.5}] $yB
    foreach m {metal2 metal3 metal4} { vco::rect $m $sr 13.05 [expr {$sr + 1.5}] 14.05 }
    foreach v {via1 via2 via3 via4} { vco::via $v [expr {$sr + 0.75}] 13.55 }
    select clear
}

# ---- build ----------------------------------------------------------------------------------------------
drc off
draw_vco
load vco
select top cell
puts "vco: bounding box [box values]"
gds write vco.raw.gds
quit -noprompt
