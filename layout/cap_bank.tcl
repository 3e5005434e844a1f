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
