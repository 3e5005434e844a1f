# cap_bank: 3-bit binary band bank under one ring stage (xschem/cap_bank.sch).
# Cell 29 x 29 um (the slice pitch). Each output owns one half, and the right half (outn) is the
# exact mirror of the left half (outp) about x = 14.5, so both outputs see the same capacitance.
#
# Over all of it (Metal5 / MIM / TopMetal1) a 4 x 4 array of unit slots, 7.25 um pitch both ways
# (cap_cmim 5.4u x 5.4u, Metal5 bottom plate 6.6u, 0.65 um between plates, 0.325 um to the cell
# edge, so that the array runs on unbroken from slice to slice). Each half, two columns:
#   row 3 (top):  [b0]  [drop]       drop: TopMetal1 -> Metal5 island -> metal4 strap (the output)
#   row 2:        [b1]  [b1]
#   rows 1, 0:    [b2]  [b2]         (the four b2 plates joined on Metal5 across their gaps)
#                 [b2]  [b2]
# Every unit is the same generated cell; a bit's units sit together, so each bottom node is its
# plates, one via stack down in a gap between them, and its own switches right under it:
#   y 27.5..29    vss   metal1 + metal2 rail + ptap row (abuts the delay_cell's vss rail)
#   y 21.9..25.5  b0 track (m3), its switch, sp0 bus (m3)          under [b0] [drop]
#   y 13.9..19.0  b1 track, two switches, sp1 bus, vss line + ptap  under the b1 pair
#   y  3.4.. 9.1  b2 track, four switches, sp2 bus, vss line + ptap under the b2 block
#   y  1.8.. 2.7  b2's keeper (pmos w=0.15u l=2u) in the nwell; b1's and b0's beside their switches
#   y  0.0.. 1.5  vdd   metal1 rail + nwell tap row
#   x  0.0.. 0.6  vss spine (m1) joining the vss lines to the rail (shared with the next slice)
# The bit tracks cross the cell for the next slice; the units' top plates join on TopMetal1.

# paint a rectangle on side s (0 = outp half as drawn, 1 = outn half, mirrored about x = 14.5)
proc cap_bank_paint {s layer x1 y1 x2 y2} {
    if {$s == 1} {
        set t $x1
        set x1 [expr {29.0 - $x2}]
        set x2 [expr {29.0 - $t}]
    }
    box $x1 $y1 $x2 $y2
    paint $layer
}

# a via between metal n and n+1 (n = 1..4) centred at (x, y) on side s: 0.2 um cut, 0.4 um pads
proc cap_bank_via {s n x y} {
    cap_bank_paint $s metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cap_bank_paint $s metal[expr {$n + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cap_bank_paint $s via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# place a kit device with its bounding box's lower-left corner at (x, y) of side s;
# w is the generated cell's width, so the mirrored copy lands at 29 - x - w and is flipped
proc cap_bank_place {s x y w dev name args} {
    if {$s == 1} { set x [expr {29.0 - $x - $w}] }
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
    set W 29.0
    set Hb 29.0

    # ---- rails, taps, wells, bit tracks (full width, shared by both halves) ----
    box 0 0 $W 1.5;          paint metal1     ;# vdd rail: keepers' sources and the nwell tie
    box 0 0 $W 3.0;          paint nwell      ;# one nwell for all six keepers
    box 0.5 0.4 28.5 1.1;    paint ntap
    box 0.6 0.55 28.4 0.95;  paint ntapc
    box 0 [expr {$Hb - 1.5}] $W $Hb; paint metal1   ;# vss rail: switch sources
    box 0 [expr {$Hb - 1.5}] $W $Hb; paint metal2   ;# with the delay cell's m2 above it: the ring's vss
    box 0.3 [expr {$Hb - 1.35}] 28.7 [expr {$Hb - 0.15}]; paint via1  ;# current, 4.3 mA at slice 1
    box 0.5 27.9 28.5 28.6;  paint ptap
    box 0.6 28.05 28.4 28.45; paint ptapc
    # bit tracks (m3, 0.6 um): each under its own units, beside its switches
    set ty(2) 3.7
    set ty(1) 14.2
    set ty(0) 22.2
    foreach k {0 1 2} {
        box 0 [expr {$ty($k) - 0.3}] $W [expr {$ty($k) + 0.3}]
        paint metal3
    }

    # unit slots: Metal5 plate lower-left corners (6.6 um plates, 7.25 um pitch)
    set colx {0.325 7.575}
    set rowy {0.325 7.575 14.825 22.075}
    # per bit: switch (nmos) lower-left x and y, its fingers, its gate drop's x; bus (m3, 0.3 um, lower edge)
    set swx(2) 5.0;  set ys(2) 4.6;  set swnf(2) 4; set swg(2) 6.425; set busy(2) 5.5
    set swx(1) 5.9;  set ys(1) 15.0; set swnf(1) 2; set swg(1) 6.305; set busy(1) 15.9
    set swx(0) 8.595; set ys(0) 23.0; set swnf(0) 1; set swg(0) 9.0; set busy(0) 23.9
    # keepers: centre x and lower-left y per bit; drain riser at xk - 1.22, gate riser at xk
    set xk(2) 5.8;  set yk(2) 1.8
    set xk(1) 12.5; set yk(1) 15.4
    set xk(0) 12.5; set yk(0) 23.3

    foreach s {0 1} {
        set sd [lindex {p n} $s]    ;# p = outp half, n = outn half

        # ---- unit capacitors: 7 alike, top plate (TopMetal1) = output, bottom (Metal5) = s<k> ----
        set n 0
        foreach {c r} {0 0 1 0 0 1 1 1} {
            cap_bank_place $s [lindex $colx $c] [lindex $rowy $r] 6.6 sg13g2::cap_cmim C${sd}2_$n w 5.4 l 5.4
            incr n
        }
        cap_bank_place $s [lindex $colx 0] [lindex $rowy 2] 6.6 sg13g2::cap_cmim C${sd}1_0 w 5.4 l 5.4
        cap_bank_place $s [lindex $colx 1] [lindex $rowy 2] 6.6 sg13g2::cap_cmim C${sd}1_1 w 5.4 l 5.4
        cap_bank_place $s [lindex $colx 0] [lindex $rowy 3] 6.6 sg13g2::cap_cmim C${sd}0_0 w 5.4 l 5.4

        # ---- bottom nodes: Metal5 across the gaps between a bit's plates, one via stack each ----
        # (via4 0.83 um from every MIM edge; the stack's metal4 down to its bus)
        cap_bank_paint $s metal5 6.925 0.325 7.575 14.175     ;# sp2: the cross between its four plates
        cap_bank_paint $s metal5 0.325 6.925 14.175 7.575
        cap_bank_via $s 4 7.25 7.25
        cap_bank_paint $s metal4 7.05 5.45 7.45 7.45
        cap_bank_via $s 3 7.25 5.65
        cap_bank_paint $s metal5 6.925 14.825 7.575 21.425    ;# sp1: the gap between its two plates
        cap_bank_via $s 4 7.25 18.125
        cap_bank_paint $s metal4 7.05 15.85 7.45 18.325
        cap_bank_via $s 3 7.25 16.05
        cap_bank_paint $s metal5 6.925 23.75 7.8 24.35        ;# sp0: a tab into the drop slot
        cap_bank_via $s 4 7.5 24.05
        cap_bank_via $s 3 7.5 24.05

        # ---- top plates: TopMetal1 bars down each column, joined in row 3 ----
        cap_bank_paint $s metal6 2.805 3.625 4.445 25.375     ;# column 0
        cap_bank_paint $s metal6 10.055 3.625 11.695 26.8     ;# column 1, on into the drop slot
        cap_bank_paint $s metal6 3.625 24.555 10.875 26.195   ;# row 3 link
        # drop: TopVia1 -> Metal5 island -> via4 -> metal4 strap (the output port, x 10.5..11.5)
        cap_bank_paint $s metal5 10.5 24.5 11.5 26.4
        cap_bank_paint $s via5 10.69 25.6 11.31 26.22
        cap_bank_via $s 4 11.0 24.8
        cap_bank_paint $s metal4 10.5 24.5 11.5 $Hb           ;# meets the delay_cell's strap above

        # ---- switches: nmos w=2u l=0.13u per unit (Ron ~0.4 kOhm, RC ~17 ps with the unit) ----
        # one device a bit, a finger per unit (b2 nf 4, b1 nf 2, b0 nf 1): the fingers share their drain
        # strips, so each bottom node carries half the drain junction of separate devices. Strips from the
        # left 0, 1, 2, ...: odd strips the drains (s<k>, m2 up to the bus), even strips the sources (vss,
        # m1 up to the vss line; no m2 on them); gates joined along the bottom, m2 down to track b<k>.
        foreach k {2 1 0} {
            set xl $swx($k)
            set nf $swnf($k)
            if {$nf == 1} {
                # one finger: the generator's left strip is the drain (m2), the right the source (m1)
                cap_bank_place $s $xl $ys($k) 0.81 sg13g2::sg13_lv_nmos MS${sd}${k} \
                    w 2 l 0.13 nf 1 m 1 topc 0 viasrc 0
                set dr [list [expr {$xl + 0.15}]]
                set sr [list [expr {$xl + 0.66}]]
            } else {
                cap_bank_place $s $xl $ys($k) [expr {0.81 + 0.51 * ($nf - 1)}] sg13g2::sg13_lv_nmos MS${sd}${k} \
                    w 2 l 0.13 nf $nf m 1 topc 0 viadrn 0 conn_gates 1
                set dr {}; set sr {}
                for {set i 0} {$i <= $nf} {incr i} {
                    if {$i % 2} { lappend dr [expr {$xl + 0.15 + 0.51 * $i}] } else { lappend sr [expr {$xl + 0.15 + 0.51 * $i}] }
                }
            }
            # gate: metal2 down from the gate pad to bit track b<k>
            set xg $swg($k)
            cap_bank_paint $s metal2 [expr {$xg - 0.1}] [expr {$ty($k) - 0.15}] [expr {$xg + 0.1}] [expr {$ys($k) + 0.1}]
            cap_bank_paint $s via2   [expr {$xg - 0.1}] [expr {$ty($k) - 0.1}] [expr {$xg + 0.1}] [expr {$ty($k) + 0.1}]
            # drains: via2 from their metal2 strips up to the s<k> bus
            foreach x $dr {
                cap_bank_paint $s via2 [expr {$x - 0.1}] [expr {$busy($k) + 0.05}] [expr {$x + 0.1}] [expr {$busy($k) + 0.25}]
            }
            # sources: metal1 up into the vss line (b2, b1) or the rail (b0)
            set yv [expr {$k == 2 ? 8.2 : ($k == 1 ? 18.1 : 27.6)}]
            foreach x $sr {
                cap_bank_paint $s metal1 [expr {$x - 0.13}] [expr {$ys($k) + 2.2}] [expr {$x + 0.13}] $yv
            }
        }
        # vss lines over ptap rows above the b2 and b1 switches, and the spine at the half's outer edge
        cap_bank_paint $s metal1 0 8.1 7.6 9.1
        cap_bank_paint $s ptap 0.8 8.2 7.4 9.0
        cap_bank_paint $s ptapc 1.0 8.4 7.2 8.8
        cap_bank_paint $s metal1 0 18.0 7.6 19.0
        cap_bank_paint $s ptap 0.8 18.1 7.4 18.9
        cap_bank_paint $s ptapc 1.0 18.3 7.2 18.7
        cap_bank_paint $s metal1 0 3.4 0.6 $Hb

        # ---- keepers: pmos w=0.15u l=2u per bit, holds an off unit's bottom node at vdd ----
        # b2's in the bottom nwell row (its drain riser 4 um); b1's and b0's beside their own switches, in a
        # small nwell shared with the other half's keeper at the centre line, where an m2 spine brings vdd
        foreach k {2 1 0} {
            set x $xk($k)
            set y $yk($k)
            cap_bank_place $s [expr {$x - 1.68}] $y 3.36 sg13g2::sg13_lv_pmos MK${sd}$k \
                w 0.15 l 2 nf 1 m 1 botc 0 viasrc 0 viadrn 0
            # no vias on the tiny source/drain contacts (their pads would sit 0.16 um from the
            # gate pad): drain metal1 led down, away from the gate, to its own via1
            cap_bank_paint $s metal1 [expr {$x - 1.35}] [expr {$y + 0.06}] [expr {$x - 1.09}] [expr {$y + 0.54}]
            cap_bank_paint $s via1   [expr {$x - 1.32}] [expr {$y + 0.12}] [expr {$x - 1.12}] [expr {$y + 0.32}]
            # gate: metal2 from the gate pad to bit track b<k> (up from the bottom row, down elsewhere)
            if {$k == 2} {
                cap_bank_paint $s metal2 [expr {$x - 0.1}] [expr {$y + 0.7}] [expr {$x + 0.1}] [expr {$ty($k) + 0.15}]
            } else {
                cap_bank_paint $s metal2 [expr {$x - 0.1}] [expr {$ty($k) - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.7}]
            }
            cap_bank_paint $s via2   [expr {$x - 0.1}] [expr {$ty($k) - 0.1}] [expr {$x + 0.1}] [expr {$ty($k) + 0.1}]
            # drain: metal2 riser up to the s<k> bus
            cap_bank_paint $s metal2 [expr {$x - 1.32}] [expr {$y + 0.07}] [expr {$x - 1.12}] [expr {$busy($k) + 0.3}]
            cap_bank_paint $s via2   [expr {$x - 1.32}] [expr {$busy($k) + 0.05}] [expr {$x - 1.12}] [expr {$busy($k) + 0.25}]
            if {$k == 2} {
                # source: metal1 down into the vdd rail
                cap_bank_paint $s metal1 [expr {$x + 1.09}] 1.4 [expr {$x + 1.35}] [expr {$y + 0.54}]
            } else {
                # source: metal1 across to the vdd spine; the nwell tied by an ntap on the spine above
                cap_bank_paint $s metal1 [expr {$x + 1.09}] [expr {$y + 0.1}] 14.7 [expr {$y + 0.54}]
                cap_bank_paint $s via1 14.4 [expr {$y + 0.2}] 14.6 [expr {$y + 0.4}]
                cap_bank_paint $s nwell 10.5 [expr {$y - 0.3}] 14.5 [expr {$y + 2.2}]
                cap_bank_paint $s ntap 14.1 [expr {$y + 1.1}] 14.5 [expr {$y + 1.8}]
                cap_bank_paint $s ntapc 14.3 [expr {$y + 1.25}] 14.5 [expr {$y + 1.65}]
                cap_bank_paint $s metal1 14.2 [expr {$y + 1.15}] 14.5 [expr {$y + 1.75}]
                cap_bank_paint $s via1 14.4 [expr {$y + 1.35}] 14.5 [expr {$y + 1.55}]
            }
        }
        # vdd spine (m2) on the centre line from the bottom rail to the b0 keepers' nwell
        cap_bank_paint $s metal2 14.3 0.35 14.5 [expr {$yk(0) + 1.8}]
        cap_bank_paint $s via1 14.4 0.65 14.5 0.85

        # ---- s<k> buses (metal3) over the switch drains, the stack and the keeper's riser ----
        cap_bank_paint $s metal3 4.43 $busy(2) 7.45 [expr {$busy(2) + 0.3}]
        cap_bank_paint $s metal3 6.41 $busy(1) 11.43 [expr {$busy(1) + 0.3}]
        cap_bank_paint $s metal3 7.3 $busy(0) 11.43 [expr {$busy(0) + 0.3}]
    }

    # ---- ports (on metal, in this cell), in the subcircuit's order ----
    set i 1
    foreach {name layer x1 y1 x2 y2} [list \
            outp metal4 10.5 [expr {$Hb - 1}] 11.5 $Hb \
            outn metal4 17.5 [expr {$Hb - 1}] 18.5 $Hb \
            b2   metal3 0 [expr {$ty(2) - 0.3}] $W [expr {$ty(2) + 0.3}] \
            b1   metal3 0 [expr {$ty(1) - 0.3}] $W [expr {$ty(1) + 0.3}] \
            b0   metal3 0 [expr {$ty(0) - 0.3}] $W [expr {$ty(0) + 0.3}] \
            vdd  metal1 0 0 $W 1.5 \
            vss  metal1 0 [expr {$Hb - 1.5}] $W $Hb] {
        box $x1 $y1 $x2 $y2
        label $name FreeSans 0.3 0 0 0 c $layer
        port make $i
        incr i
    }
    select clear
    box 0 0 0 0
}
