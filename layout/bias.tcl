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
    # the cell's size and the heights of the ports the top level lands on (centre y, metal3): vbn and vbp
    # at the right edge, vctrl and iprop at the left
    variable W 46.0
    variable H 45.0
    variable YVBN 6.05
    variable YVBP 14.85
    variable YVCTRL 24.25
    variable YIPROP 13.1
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
    set W $::bias::W
    set H $::bias::H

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
