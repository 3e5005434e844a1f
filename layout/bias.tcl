# bias: the ring's replica bias (spice/bias via xschem/bias.sch), drawn as one Magic cell.
# 88 x 45 um; left edge faces the block inputs (vctrl, iprop), right edge faces slice 1 (vbn, vbp).
#
#   y 43.5..45   vdd rail (m1) over an ntap row; n-well y 29.2..45 (x < 73; y 36.6..45 to the right)
#   y 39.6..42.6 P row: MR3 MR4 | MA10 MA11 MA1 | MP3 MP4       (sources up to vdd on m1)
#   y 30.5..31.4 MS1 (start-up pmos 0.15/3 um)
#   y 21.4..25.4 pair MA2 | MA3 in their own n-well on ac (y 20.5..27.3), an ntap row on ac at y 26.1..26.7
#   y 15.2..18.2 C row: MR2 (replica cascode) | MP2 (half-replica cascode); RZ at x 42.4, RS and RH at x 82.5..85.5
#   y 8.9..12.9  B row: MA4 MA5 MA6 (mirror, second stage) | MS3 | MP1 (half-replica tail)
#   y 6.8..8.0   vss rail B (m1) over a ptap row, joined to the bottom rail at both edges
#   y 5.9..6.2   vbn (m1) across the A row: every A-row gate, MA7's diode, MP1's gate from above
#   y 2.4..5.4   A row: MR1 (two 48-finger halves) | MA7 | MS2  (sources down to vss on m1)
#   y 0..1.5     vss rail (m1) over a ptap row
#   over x 44.8..87.0: XCC, the 41 x 41 um MIM: bottom plate (Metal5) on vss through stacks on rail B, top plate
#               (TopMetal1, cz) taken out of its left edge through a TopMetal1 tab and a Metal5 island (x 42.7..44.2,
#               y 19.7..20.3) to RZ; its right edge 2 um from the TopMetal1 of the vco's dummy bank units.
#
# The replica and the half-replica use the ring stage's finger geometry (3 um fingers, l 0.26 for tails and loads,
# l 0.13 for the cascodes); the pair and the mirror 4 um fingers at l 1. Devices are the kit's generators;
# gencell's w is per finger. Finger strips are numbered 0..nf from the left; even strips are sources, odd strips
# drains (the generator's D/S labels are not used, the wires below set the nets).
# Layers: m1 device strips, gate bars, rails, vbn; m2 source/drain straps over the devices and short links; m3 the
# four ports and the horizontals (iprop, vctrl, ax, ay, sx, rt); m4 the verticals ("spines"); m5/TopMetal1 the MIM.
# Estimated wire loads of the schematic (cparasitic XCW*) are not drawn: extraction replaces them.

namespace eval bias {
    # the cell's size and the heights of the ports the top level lands on (centre y, metal3): vbn and vbp
    # at the right edge, vctrl and iprop at the left
    variable W 88.0
    variable H 45.0
    variable YVBN 6.05
    variable YVBP 15.4
    variable YVCTRL 28.0
    variable YIPROP 24.0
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

    # m1 pad under (pmos) or over (nmos) a gate bar at x, from y1 to y2, and a via stack from m1 to metal hi
    proc gpad {x y1 y2 hi} {
        rect metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        stack $x [expr {($y1 + $y2) / 2}] 1 $hi
    }
}

proc draw_bias {} {
    load bias
    box 0 0 0 0
    set W $::bias::W
    set H $::bias::H

    # ------------------------------------------------------------------ rails, taps, wells
    # vss rail over a ptap row at the bottom, rail B over a second ptap row; joined at both edges
    bias::rect metal1 0 0 $W 1.5
    bias::rect psubdiff 0.5 0.3 [expr {$W - 0.5}] 1.2
    bias::rect psubdiffcont 0.57 0.37 [expr {$W - 0.57}] 1.13
    bias::rect metal1 0 6.8 $W 8.0
    bias::rect psubdiff 0.5 6.95 [expr {$W - 0.5}] 7.85
    bias::rect psubdiffcont 0.57 7.02 [expr {$W - 0.57}] 7.78
    bias::rect metal1 0 0 0.6 8.0
    bias::rect metal2 87.0 0.5 87.6 7.7
    bias::via 1 87.3 0.75
    bias::via 1 87.3 7.4
    # vdd rail over an ntap row; the n-well of every vdd pmos (P row, MS1), clear of RH at the right
    bias::rect metal1 0 [expr {$H - 1.5}] $W $H
    bias::rect nwell 0.2 29.2 73.0 $H
    bias::rect nwell 73.0 36.6 [expr {$W - 0.2}] $H
    bias::rect nsubdiff 0.5 43.8 [expr {$W - 0.5}] 44.7
    bias::rect nsubdiffcont 0.57 43.87 [expr {$W - 0.57}] 44.63
    # the pair's own n-well on ac, 1.9 um below the vdd well, with an ntap row that its sources run up to
    bias::rect nwell 0.5 20.5 69.5 27.3
    bias::rect nsubdiff 1.0 26.1 69.0 26.7
    bias::rect nsubdiffcont 1.07 26.17 68.93 26.63
    bias::rect metal1 1.0 26.1 69.0 26.7

    # ------------------------------------------------------------------ A row (yd 2.4)
    # MR1 replica tail, 96 x 3u/0.26u (= w 12u ng 4 m 24 of the schematic) in two halves; MA7 vbn diode,
    # 8 x 3u; MS2 start-up sense, 4 x 3u
    bias::mos n MR1a 0.8 2.4 3 0.26 48
    bias::mos n MR1b 32.6 2.4 3 0.26 48
    bias::mos n MA7 64.8 2.4 3 0.26 8
    bias::mos n MS2 71.4 2.4 3 0.26 4
    foreach {xd nf} {0.8 48  32.6 48  64.8 8  71.4 4} {
        bias::ext [bias::strips $xd 0.26 $nf 0] 1.2 2.5
        # gate bar widened up to the vbn line
        bias::rect metal1 [bias::sx $xd 0.26 0] 5.54 [bias::sx $xd 0.26 $nf] 6.2
    }
    bias::rect metal1 0.95 5.9 74.11 6.2
    # rt: MR1 drains, one m2 band over both halves
    bias::strap [concat [bias::strips 0.8 0.26 48 1] [bias::strips 32.6 0.26 48 1]] 5.08
    # MA7 drains up to the vbn line (diode), by the m2 that also brings vbn up to MP1's gate
    bias::strap [bias::strips 64.8 0.26 8 1] 5.08
    bias::rect metal2 66.0 5.03 66.3 12.5
    bias::rect via1 66.05 5.95 66.25 6.15
    # MS2 drains: sx
    bias::strap [bias::strips 71.4 0.26 4 1] 5.08

    # ------------------------------------------------------------------ B row (yd 8.9)
    # mirror MA4 (diode) / MA5 and second stage MA6, 3 x 4u/1u each; MS3 start-up kick 4u/0.26u; MP1
    # half-replica tail, 32 x 3u/0.26u
    bias::mos n MA4 0.8 8.9 4 1 3
    bias::mos n MA5 6.4 8.9 4 1 3
    bias::mos n MA6 12.0 8.9 4 1 3
    bias::mos n MS3 61.6 8.9 4 0.26 1
    bias::mos n MP1 66.4 8.9 3 0.26 32
    foreach {xd l nf} {0.8 1 3  6.4 1 3  12.0 1 3  66.4 0.26 32} {
        bias::ext [bias::strips $xd $l $nf 0] 7.9 9.0
    }
    # MS3: strip 0 = ay, strip 1 = vss
    bias::ext [list [bias::sx 61.6 0.26 1]] 7.9 9.0
    # drain straps
    bias::strap [bias::strips 0.8 1 3 1] 12.58     ;# am
    bias::strap [bias::strips 6.4 1 3 1] 12.58     ;# ax
    bias::strap [bias::strips 12.0 1 3 1] 12.58    ;# ay
    bias::strap [bias::strips 66.4 0.26 32 1] 11.58 ;# pt
    # MA4 + MA5 gate bars joined (am); MA4 diode: its pad to its drain strap
    bias::rect metal1 5.0 13.04 6.7 13.2
    bias::rect metal1 1.3 13.04 1.7 13.49
    bias::rect via1 1.4 13.2 1.6 13.4
    bias::rect metal2 1.35 12.53 2.3 13.5
    # MP1 gate (vbn): its bar out to the m2 riser from the vbn line
    bias::rect metal1 65.95 12.04 66.68 12.5
    bias::rect via1 66.05 12.2 66.25 12.4

    # ------------------------------------------------------------------ C row (yd 15.2)
    # MR2 replica cascode, 24 x 3u/0.13u (gate at vdd); MP2 half-replica cascode, 8 x 3u/0.13u
    bias::mos n MR2 0.8 15.2 3 0.13 24
    bias::mos n MP2 66.4 15.2 3 0.13 8
    bias::strap [bias::strips 0.8 0.13 24 0] 15.32    ;# rt
    bias::strap [bias::strips 0.8 0.13 24 1] 17.88    ;# vrep
    bias::rect metal2 12.7 17.83 14.15 18.13
    bias::strap [bias::strips 66.4 0.13 8 0] 15.32    ;# pt
    bias::strap [bias::strips 66.4 0.13 8 1] 17.88    ;# vh
    bias::rect metal2 70.1 17.83 77.15 18.13
    # rt: MR1's band up to MR2's sources on m3
    foreach x {4.5 7.0} {
        bias::stack $x 5.18 2 3
        bias::stack $x 15.42 2 3
        bias::rect metal3 [expr {$x - 0.2}] 4.98 [expr {$x + 0.2}] 15.62
    }
    # pt: MP1's drains up to MP2's sources on m2
    foreach x {67.6 69.6} { bias::rect metal2 [expr {$x - 0.15}] 11.53 [expr {$x + 0.15}] 15.57 }
    # cascode gates to vdd: m4 spines from a pad over each gate bar up to the vdd rail
    foreach x {1.5 67.0} {
        bias::gpad $x 18.34 18.79 4
        bias::rect metal4 [expr {$x - 0.15}] 18.56 [expr {$x + 0.15}] 44.25
        bias::stack $x 44.25 1 4
    }

    # ------------------------------------------------------------------ the pair (yd 21.4, n-well on ac)
    # MA2 (gate vrep, drains am) and MA3 (gate vctrl, drains ax), 24 x 4u/1u each
    bias::mos p MA2 1.0 21.4 4 1 24
    bias::mos p MA3 35.4 21.4 4 1 24
    # sources up to the ntap row (ac)
    bias::ext [bias::strips 1.0 1 24 0] 25.3 26.2
    bias::ext [bias::strips 35.4 1 24 0] 25.3 26.2
    bias::strap [bias::strips 1.0 1 24 1] 21.52     ;# am
    bias::strap [bias::strips 35.4 1 24 1] 21.52    ;# ax

    # ------------------------------------------------------------------ P row (yd 39.6)
    # MR3 (diode) / MR4 (gate vctrl) replica loads, 24 x 3u/0.26u each; MA10 (diode) 12 x, MA11 and MA1 24 x
    # 3u/0.26u on ay; MP3 / MP4 half-replica loads (both diodes on vh), 8 x 3u/0.26u each
    foreach {inst xd nf} {MR3 0.8 24  MR4 17.06 24  MA10 33.6 12  MA11 42.4 24  MA1 58.9 24  MP3 75.4 8  MP4 81.42 8} {
        bias::mos p $inst $xd 39.6 3 0.26 $nf
        bias::ext [bias::strips $xd 0.26 $nf 0] 42.5 43.6
    }
    bias::strap [concat [bias::strips 0.8 0.26 24 1] [bias::strips 17.06 0.26 24 1]] 39.72 ;# vrep
    bias::strap [bias::strips 33.6 0.26 12 1] 39.72                                     ;# ay
    bias::strap [bias::strips 42.4 0.26 24 1] 39.72                                     ;# vbn
    bias::strap [bias::strips 58.9 0.26 24 1] 39.72                                     ;# ac
    bias::strap [concat [bias::strips 75.4 0.26 8 1] [bias::strips 81.42 0.26 8 1]] 39.72 ;# vh
    # gate bars joined: MA10 + MA11 + MA1 (ay), MP3 + MP4 (vh)
    bias::rect metal1 41.3 39.3 42.7 39.46
    bias::rect metal1 57.8 39.3 59.2 39.46
    bias::rect metal1 80.6 39.3 81.7 39.46
    # diodes: a pad under the bar, via1, m2 up to the drain strap
    foreach x {3.5 38.0 78.0} {
        bias::rect metal1 [expr {$x - 0.2}] 38.96 [expr {$x + 0.2}] 39.46
        bias::rect via1 [expr {$x - 0.1}] 39.11 [expr {$x + 0.1}] 39.31
        bias::rect metal2 [expr {$x - 0.15}] 39.01 [expr {$x + 0.15}] 39.97
    }

    # ------------------------------------------------------------------ MS1, start-up pull-up
    # 0.15u/3u, horizontal: 4.36 x 0.92 um (n-well); left contact (sx) at x +0.46, right (vdd) at x +3.9, the
    # gate's m1 along the top (vss)
    box 62.8 30.5 62.8 30.5
    magic::gencell sg13g2::sg13_lv_pmos MS1 w 0.15 l 3 nf 1 m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc 1 botc 0
    foreach x {63.26 66.7} {
        bias::rect metal1 [expr {$x - 0.13}] 30.1 [expr {$x + 0.13}] 31.0
        bias::rect via1 [expr {$x - 0.1}] 30.2 [expr {$x + 0.1}] 30.4
        bias::rect metal2 [expr {$x - 0.2}] 30.15 [expr {$x + 0.2}] 30.45
    }
    bias::rect metal2 66.5 30.15 67.2 30.45
    bias::stack 67.0 30.3 2 4
    bias::stack 63.26 30.3 2 4
    bias::rect metal1 64.5 31.185 64.9 31.9
    bias::stack 64.7 31.7 1 4
    # its gate to rail B: a vss spine
    bias::rect metal4 64.55 7.4 64.85 31.7
    bias::stack 64.7 7.4 1 4

    # ------------------------------------------------------------------ vbn
    # MA11's drains down to the vbn line (m4 x 49.59); the port at the right edge
    bias::stack 49.59 39.82 2 4
    bias::rect metal4 49.44 6.05 49.74 39.82
    bias::stack 49.59 6.05 1 4
    bias::stack 73.8 6.05 1 3
    bias::rect metal3 73.6 5.8 $W 6.3

    # ------------------------------------------------------------------ vrep (m4 x 14.0)
    bias::stack 14.0 17.98 2 4
    bias::stack 14.0 39.82 2 4
    bias::rect metal4 13.85 17.98 14.15 39.82
    # MA2's gate
    bias::gpad 14.0 20.76 21.26 4

    # ------------------------------------------------------------------ am (m4 x 3.0)
    bias::stack 3.0 21.62 2 4
    bias::stack 3.0 12.68 2 4
    bias::rect metal4 2.85 12.68 3.15 21.62

    # ------------------------------------------------------------------ ax
    # MA3's drains (m4 x 39.69) to an m3 run at y 19.5: west to MA5's drains and MA6's gate (m4 x 9.3), east
    # to RZ (m4 x 41.7)
    bias::stack 39.69 21.62 2 4
    bias::rect metal4 39.54 19.3 39.84 21.62
    bias::rect via3 39.59 19.4 39.79 19.6
    bias::rect metal3 9.1 19.3 41.85 19.7
    foreach x {9.3 41.7} { bias::rect via3 [expr {$x - 0.1}] 19.4 [expr {$x + 0.1}] 19.6 }
    bias::rect metal4 9.15 12.68 9.45 19.7
    bias::stack 9.3 12.68 2 4
    bias::rect metal2 9.1 12.48 9.5 13.5
    bias::rect metal2 9.1 13.1 12.65 13.5
    bias::rect metal1 12.3 13.04 12.7 13.49
    bias::rect via1 12.4 13.2 12.6 13.4
    bias::rect metal4 41.55 15.29 41.85 19.7
    bias::rect metal4 41.55 15.29 43.1 15.69

    # ------------------------------------------------------------------ ay
    # MA6's drains up to an m3 run at y 13.8 (x 15.4..61.95) that takes MS3's drain; m4 x 38.0 up to the
    # MA10/MA11/MA1 gate bar
    bias::stack 15.6 12.68 2 3
    bias::rect metal3 15.4 12.48 15.8 14.0
    bias::rect metal3 15.4 13.6 61.95 14.0
    bias::stack 61.75 12.4 1 3
    bias::rect metal3 61.55 12.2 61.95 14.0
    bias::rect via3 37.9 13.7 38.1 13.9
    bias::rect metal4 37.85 13.65 38.15 39.21
    bias::gpad 38.0 38.96 39.46 4

    # ------------------------------------------------------------------ sx (m4 x 63.26)
    # MS2's drains, m3 west at y 5.18, up past MS3's gate to MS1's drain
    bias::stack 72.8 5.18 2 3
    bias::rect metal3 63.06 4.98 73.0 5.38
    bias::rect via3 63.16 5.08 63.36 5.28
    bias::rect metal4 63.11 5.03 63.41 30.3
    bias::rect metal1 61.87 13.04 62.27 13.49
    bias::rect via1 61.97 13.2 62.17 13.4
    bias::rect metal2 61.87 13.1 63.46 13.5
    bias::stack 63.26 13.3 2 4

    # ------------------------------------------------------------------ ac (m4 x 66.09)
    bias::stack 66.09 26.4 1 4
    bias::stack 66.09 39.82 2 4
    bias::rect metal4 65.94 26.4 66.24 39.82

    # ------------------------------------------------------------------ vctrl
    # port at the left edge (m3 y 27.75..28.25) to an m4 spine at x 33.2 (y 20.8..39.41): MA3's gate below,
    # MR4's gate above
    bias::rect metal3 0 27.75 33.35 28.25
    bias::rect via3 33.1 27.9 33.3 28.1
    bias::rect metal4 33.05 20.8 33.35 39.41
    bias::gpad 36.2 20.76 21.26 3
    bias::rect metal3 33.05 20.8 36.4 21.2
    bias::rect via3 33.1 20.9 33.3 21.1
    bias::gpad 32.3 38.96 39.46 3
    bias::rect metal3 32.1 39.01 33.35 39.41
    bias::rect via3 33.1 39.11 33.3 39.31

    # ------------------------------------------------------------------ vh (m4 x 77.0)
    bias::stack 77.0 17.98 2 4
    bias::stack 77.0 34.87 2 4
    bias::stack 77.0 39.82 2 4
    bias::rect metal4 76.85 17.98 77.15 39.82

    # ------------------------------------------------------------------ resistors (rppd, bar 0)
    # XRS 1u x 1u: R1 (top) = vbp, R2 (bottom) = iprop; XRH 1u x 18.8u: R2 (bottom) = vbp, R1 (top) = vh;
    # XRZ 1u x 1u: R2 (bottom) = ax, R1 (top) = cz. The generator's contact heads carry m2 (via1 inside).
    box 82.5 13.6 82.5 13.6
    magic::gencell sg13g2::rppd XRS w 1 l 1 m 1 bar 0 guard 0
    box 84.5 15.4 84.5 15.4
    magic::gencell sg13g2::rppd XRH w 1 l 18.8 m 1 bar 0 guard 0
    box 42.4 15.3 42.4 15.3
    magic::gencell sg13g2::rppd XRZ w 1 l 1 m 1 bar 0 guard 0
    # vbp: XRS top + XRH bottom on m2, m3 to the right edge (port y 15.15..15.65)
    bias::rect metal2 82.57 15.05 85.43 15.8
    bias::stack 85.0 15.4 2 3
    bias::rect metal3 84.8 15.15 $W 15.65
    # iprop: XRS bottom, m4 up to y 24.0, m3 to the left edge (port y 23.75..24.25)
    bias::stack 83.0 13.79 2 4
    bias::rect metal4 82.85 13.79 83.15 24.2
    bias::rect via3 82.9 23.9 83.1 24.1
    bias::rect metal3 0 23.75 83.2 24.25
    # vh: XRH top on m2 west to the vh spine
    bias::rect metal2 76.8 34.685 85.43 35.055
    # ax: XRZ bottom
    bias::stack 42.9 15.49 2 4
    # cz: XRZ top up to the MIM's top plate
    bias::stack 42.9 16.97 2 4
    bias::rect metal4 42.75 16.77 43.25 20.15

    # ------------------------------------------------------------------ XCC, the 41 x 41 um MIM
    # Metal5 bottom plate (42.2 um square) at x 44.8..87.0, y 1.9..44.1, on vss by stacks on rail B
    box 44.8 1.9 44.8 1.9
    magic::gencell sg13g2::cap_cmim XCC w 41 l 41 lmax 41 wmax 41
    foreach x {46.5 57.0 78.0 86.5} { bias::stack $x 7.4 1 5 }
    # top plate: a TopMetal1 tab out of its left edge, TopVia1 onto a Metal5 island, Via4 down to cz
    bias::rect metal6 43.16 19.1 46.0 20.9
    bias::rect metal5 42.7 19.69 44.2 20.31
    bias::rect via5 43.58 19.69 44.2 20.31
    bias::rect via4 42.8 19.9 43.0 20.1
    bias::rect metal4 42.75 19.85 43.05 20.15

    # ------------------------------------------------------------------ ports
    bias::port_label vctrl metal3 0 27.75 0.5 28.25
    bias::port_label iprop metal3 0 23.75 0.5 24.25
    bias::port_label vbn metal3 [expr {$W - 0.5}] 5.8 $W 6.3
    bias::port_label vbp metal3 [expr {$W - 0.5}] 15.15 $W 15.65
    bias::port_label vdd metal1 0 [expr {$H - 1.5}] $W $H
    bias::port_label vss metal1 0 0 $W 1.5
}
