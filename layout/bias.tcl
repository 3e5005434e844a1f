# bias: the ring's replica bias (spice/bias via xschem/bias.sch), drawn as one Magic cell.
# 88 x 45 um; left edge faces the block inputs (vctrl, iprop), right edge faces slice 1 (vbn, vbp).
#
#   y 43.5..45   vdd rail (m1) over an ntap row, with m2 + m3 over y 40.7..45 and m4 over y 41..45; n-well y 29.2..45
#                (x < 73; y 36.6..45 to the right)
#   y 39.6..42.6 P row: MR3 MR4 | MA10 MA11 MA1 | MP3 MP4       (sources up to vdd on m1)
#   y 30.5..31.4 MS1 (start-up pmos 0.15/3 um)
#   y 21.4..25.4 pair MA2 | MA3 in their own n-well on ac (y 20.5..27.3), an ntap row on ac at y 26.1..26.7
#   y 15.2..18.2 C row: MR2 (replica cascode) | MP2 (half-replica cascode); RZ at x 42.4, RS and RH at x 82.5..85.5
#   y 8.9..12.9  B row: MA4 MA5 MA6 (mirror, second stage) | MS3 | MP1 (half-replica tail)
#   y 6.8..8.0   vss rail B (m1, m2, m3) over a ptap row, joined to the bottom rail in a block of m1..m4 at x 74.6..88
#   y 5.9..6.2   vbn (m1) across the A row: every A-row gate, MA7's diode, MP1's gate from above
#   y 2.4..5.4   A row: MR1 (two 48-finger halves) | MA7 | MS2  (sources down to vss on m1)
#   y 0..1.5     vss rail (m1) over a ptap row, with m2 + m3 up to y 2.2 and m4 up to y 4.6
#   over x 44.8..87.0: XCC, the 41 x 41 um MIM: bottom plate (Metal5) on vss through stacks on rail B, top plate
#               (TopMetal1, cz) taken out of its left edge through a TopMetal1 tab and a Metal5 island (x 42.7..44.2,
#               y 19.7..20.3) to RZ; its right edge 2 um from the TopMetal1 of the vco's dummy bank units.
#
# The replica and the half-replica use the ring stage's finger geometry (3 um fingers, l 0.26 for tails and loads,
# l 0.13 for the cascodes); the pair and the mirror 4 um fingers at l 1. Devices are the kit's generators;
# gencell's w is per finger. Finger strips are numbered 0..nf from the left; even strips are sources, odd strips
# drains (the generator's D/S labels are not used, the wires below set the nets).
# Layers: m1 device strips, gate bars, rails, vbn; m2 source/drain straps over the devices and short links; m3 the
# four ports and the horizontals (iprop, vctrl, ax, ay, sx, vbn's diode current); m4 the verticals ("spines");
# m5/TopMetal1 the MIM. The replica's and half-replica's currents (rt, vrep, pt, vh: 8.7 and 2.9 mA at the fast
# corner, -40 C, vctrl 0.325 V) run on plates and bands of m2..m4, and the rails on m1..m4, each wire and cut at or
# below 80 % of the kit's average DC current density (tech LEF); figures in docs/notes/bias.md.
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
    # m1 extension of finger strips xs from y1 to y2 (sources to a rail), w wide
    proc ext {xs y1 y2 {w 0.26}} {
        foreach x $xs { rect metal1 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
    }
    # m2 strap with a column of n via1 cuts on each strip x in xs, from y0 up (n cuts need 0.41 n - 0.21 um),
    # one m2 band over the columns from the first to the last strip
    proc strapn {xs y0 n} {
        set y1 [expr {$y0 + 0.41 * $n - 0.2}]
        foreach x $xs {
            rect via1 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
        }
        rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$y0 - 0.05}] [expr {[lindex $xs end] + 0.15}] [expr {$y1 + 0.05}]
    }
    # a field of cuts between metal n and n+1 (Magic draws the cut array: 0.19 cuts at 0.41 um pitch, 0.48 um in
    # fields of 1.43 um and more), both metals 0.06 um around it
    proc cuts {n x1 y1 x2 y2} {
        rect metal$n [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
        rect metal[expr {$n + 1}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
        rect via$n $x1 $y1 $x2 $y2
    }
    # the same field stacked from metal lo to metal hi
    proc cutstack {x1 y1 x2 y2 lo hi} {
        for {set n $lo} {$n < $hi} {incr n} { cuts $n $x1 $y1 $x2 $y2 }
    }
    # strip positions: even (sources) or odd (drains) of a device
    proc strips {xd l nf parity} {
        set r {}
        for {set i $parity} {$i <= $nf} {incr i 2} { lappend r [sx $xd $l $i] }
        return $r
    }
    proc allstrips {xd l nf} {
        set r {}
        for {set i 0} {$i <= $nf} {incr i} { lappend r [sx $xd $l $i] }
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
    # vss rail over a ptap row at the bottom, rail B over a second ptap row
    bias::rect metal1 0 0 $W 1.5
    bias::rect psubdiff 0.5 0.3 [expr {$W - 0.5}] 1.2
    bias::rect psubdiffcont 0.57 0.37 [expr {$W - 0.57}] 1.13
    bias::rect metal1 0 6.8 $W 8.0
    bias::rect psubdiff 0.5 6.95 [expr {$W - 0.5}] 7.85
    bias::rect psubdiffcont 0.57 7.02 [expr {$W - 0.57}] 7.78
    # DC current (docs/notes/bias.md): the bottom rail takes 9.5 mA, rail B 4.1 mA, out at the right edge: m1 + m2 + m3
    # (y 0..2.2) + m4 (y 0..4.6) along the bottom; rail B on m1 + m2 (broken for vbn's riser at x 66) + m3 (x >= 13.6,
    # clear of rt); the two join in a block of m1..m4 at x 74.6..88 (m3 up to y 5.2, under the vbn ports)
    bias::rect metal2 0 0 $W 2.2
    bias::rect metal3 0 0 $W 2.2
    bias::rect metal4 0 0 $W 4.6
    bias::cutstack 0.3 0.35 [expr {$W - 0.3}] 0.96 1 4
    bias::rect metal1 74.6 0 $W 8.0
    bias::rect metal2 74.6 0 $W 8.0
    bias::rect metal3 74.6 0 $W 5.2
    bias::rect metal4 74.6 0 $W 8.0
    bias::rect via1 74.75 0.2 [expr {$W - 0.15}] 7.8
    bias::rect via2 74.75 0.2 [expr {$W - 0.15}] 5.05
    bias::rect via3 74.75 0.2 [expr {$W - 0.15}] 5.05
    bias::rect metal2 0 6.8 65.4 8.0
    bias::rect metal2 66.8 6.8 $W 8.0
    bias::rect metal3 13.6 6.8 $W 8.0
    bias::rect via1 0.3 7.0 65.1 7.61
    bias::rect via1 67.1 7.0 74.7 7.61
    bias::rect via2 13.9 7.0 65.1 7.61
    bias::rect via2 67.1 7.0 74.7 7.61
    # vdd rail over an ntap row; the n-well of every vdd pmos (P row, MS1), clear of RH at the right
    bias::rect metal1 0 [expr {$H - 1.5}] $W $H
    bias::rect nwell 0.2 29.2 73.0 $H
    bias::rect nwell 73.0 36.6 [expr {$W - 0.2}] $H
    bias::rect nsubdiff 0.5 43.8 [expr {$W - 0.5}] 44.7
    bias::rect nsubdiffcont 0.57 43.87 [expr {$W - 0.57}] 44.63
    # DC current: up to 13.6 mA at the right edge: the m1 rail, m2 and m3 over y 40.7..45 (clear of the P row's
    # drain bands), m4 over y 41..45 (0.6 um from the vrep band), cut rows along the whole rail
    foreach m {metal2 metal3} { bias::rect $m 0 40.7 $W $H }
    bias::rect metal4 0 41.0 $W $H
    bias::cutstack 0.3 43.9 [expr {$W - 0.3}] 44.51 1 4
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
    # MA7 (108 uA a finger): its strips and sources' extensions 0.42 um wide
    bias::ext [bias::strips 64.8 0.26 8 0] 1.2 2.5 0.42
    bias::ext [bias::allstrips 64.8 0.26 8] 2.47 5.33 0.42
    # rt (8.7 mA): MR1 drains, one m2 band over both halves, under an m2 + m3 plate over the devices (y 2.6..5.33)
    # that carries it west to the rt column (x 0.8..13.3)
    bias::strap [concat [bias::strips 0.8 0.26 48 1] [bias::strips 32.6 0.26 48 1]] 5.08
    bias::rect metal2 0.8 2.6 63.1 5.33
    bias::rect metal3 0.8 2.6 62.7 5.33
    bias::rect via2 0.9 2.7 62.6 5.23
    # MA7 drains up to the vbn line (diode), by the m2 that also brings vbn up to MP1's gate; an m2 plate over MA7
    bias::strap [bias::strips 64.8 0.26 8 1] 5.08
    bias::rect metal2 64.8 2.6 69.7 5.33
    bias::rect metal2 65.7 2.6 66.5 12.5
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
    bias::ext [bias::strips 66.4 0.26 32 0] 7.9 9.0
    # MA4..MA6 (142 uA a finger, 284 uA on a shared strip): strips and extensions 0.5 um wide
    foreach xd {0.8 6.4 12.0} {
        bias::ext [bias::strips $xd 1 3 0] 7.9 9.0 0.5
        bias::ext [bias::allstrips $xd 1 3] 8.97 12.83 0.5
    }
    # MS3: strip 0 = ay, strip 1 = vss
    bias::ext [list [bias::sx 61.6 0.26 1]] 7.9 9.0
    # drain straps
    bias::strap [bias::strips 0.8 1 3 1] 12.58     ;# am
    bias::strap [bias::strips 6.4 1 3 1] 12.58     ;# ax
    bias::strap [bias::strips 12.0 1 3 1] 12.58    ;# ay
    bias::strap [bias::strips 66.4 0.26 32 1] 11.58 ;# pt
    # pt (2.9 mA): an m2 plate over MP1, and up towards MP2's sources over x 66.95..71
    bias::rect metal2 66.95 9.2 86.6 11.83
    bias::rect metal2 66.95 11.5 71.0 15.0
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
    # 360 uA a finger, 720 uA on a shared strip: every strip 0.29 um wide on m1 and m2 over its length, five via1
    # cuts from its far end towards its exit, three via2 cuts up to m3 at the exit: sources in the lower half (rt,
    # pt), drains in the upper (vrep, vh)
    foreach {xd nf} {0.8 24  66.4 8} {
        foreach x [bias::allstrips $xd 0.13 $nf] {
            bias::rect metal1 [expr {$x - 0.145}] 15.27 [expr {$x + 0.145}] 18.13
            bias::rect metal2 [expr {$x - 0.145}] 15.27 [expr {$x + 0.145}] 18.13
        }
        foreach x [bias::strips $xd 0.13 $nf 0] {
            bias::rect via1 [expr {$x - 0.1}] 15.45 [expr {$x + 0.1}] 17.5
            bias::rect via2 [expr {$x - 0.1}] 15.35 [expr {$x + 0.1}] 16.38
        }
        foreach x [bias::strips $xd 0.13 $nf 1] {
            bias::rect via1 [expr {$x - 0.1}] 15.9 [expr {$x + 0.1}] 17.95
            bias::rect via2 [expr {$x - 0.1}] 17.03 [expr {$x + 0.1}] 18.06
        }
    }
    # rt: an m3 column over x 0.8..13.3 from MR1's plate up to MR2's sources (around am's and ax's stacks at y 12.68)
    bias::rect metal3 0.8 2.6 13.3 12.2
    foreach {x1 x2} {0.8 2.3  3.7 8.6  10.0 13.3} { bias::rect metal3 $x1 12.2 $x2 13.15 }
    bias::rect metal3 0.8 13.15 13.3 16.5
    # vrep: MR2's drains on an m3 plate (up to y 19 east of the cascode's gate pad), to the vrep m4 band (x 3.65..14.15,
    # around the am and ax spines)
    bias::rect metal3 0.8 16.85 13.3 18.13
    bias::rect metal3 2.0 18.13 13.3 19.0
    foreach {x1 x2} {3.75 8.55  10.05 13.15} { bias::rect via3 $x1 16.95 $x2 18.9 }
    # pt: the m2 plate up from MP1 (to y 15) onto an m3 plate under MP2's sources
    bias::rect metal3 66.3 14.2 71.0 16.5
    bias::rect via2 67.05 14.28 70.9 14.9
    # vh: MP2's drains on an m3 plate (up to y 19.3 east of the cascode's gate pad), with m2 from x 71.05, east to the
    # vh m4 band (x 75.6..78.6)
    bias::rect metal3 66.3 16.85 78.6 18.13
    bias::rect metal3 67.5 18.13 78.6 19.3
    bias::rect metal2 71.05 16.85 78.6 18.13
    bias::rect via2 71.15 16.95 78.5 18.03
    bias::rect via3 75.7 16.95 78.5 19.2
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
    # MR3, MR4, MP3, MP4 (180 uA a finger, 360 uA on a shared strip): strips and extensions 0.42 um wide; sources
    # by four via1 cuts each into the vdd m2 above y 40.7, drains by two into their band
    foreach {xd nf} {0.8 24  17.06 24  75.4 8  81.42 8} {
        bias::ext [bias::allstrips $xd 0.26 $nf] 39.67 42.53 0.42
        bias::ext [bias::strips $xd 0.26 $nf 0] 42.5 43.6 0.42
        foreach x [bias::strips $xd 0.26 $nf 0] { bias::rect via1 [expr {$x - 0.1}] 40.85 [expr {$x + 0.1}] 42.29 }
    }
    bias::strapn [concat [bias::strips 0.8 0.26 24 1] [bias::strips 17.06 0.26 24 1]] 39.72 2 ;# vrep
    bias::strap [bias::strips 33.6 0.26 12 1] 39.72                                     ;# ay
    bias::strapn [bias::strips 42.4 0.26 24 1] 39.72 2                                  ;# vbn
    bias::strapn [bias::strips 58.9 0.26 24 1] 39.72 2                                  ;# ac
    bias::strapn [concat [bias::strips 75.4 0.26 8 1] [bias::strips 81.42 0.26 8 1]] 39.72 2 ;# vh
    # vrep (8.7 mA) and vh (2.9 mA): m3 over their drain bands, cut rows down to their m4 bands
    bias::rect metal3 1.44 39.67 32.08 40.38
    bias::rect via2 1.5 39.78 32.0 40.27
    bias::rect via3 2.45 39.78 32.0 40.27
    bias::rect metal3 75.25 39.67 87.0 40.38
    bias::rect via2 75.4 39.78 86.9 40.27
    bias::rect via3 75.4 39.78 86.9 40.27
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
    # MA11's drains (0.87 mA, MA7's diode current) down an m4 spine (x 49.1..50.1) to an m3 run at y 8.3..9.1, east
    # onto the m2 riser over MA7's drains (x 65.7..66.5); the vbn line (gates only) is fed at that riser; the port at
    # the right edge
    bias::cutstack 49.1 39.72 50.1 40.38 2 4
    bias::rect metal4 49.1 8.3 50.1 40.44
    bias::cuts 3 49.15 8.38 50.05 9.02
    bias::rect metal3 49.1 8.3 66.5 9.1
    bias::cuts 2 65.76 8.38 66.44 9.02
    bias::stack 73.8 6.05 1 3
    bias::rect metal3 73.6 5.8 $W 6.3

    # ------------------------------------------------------------------ vrep (8.7 mA), an m4 band
    # from MR2's drains (x 3.65..8.65 and 9.95..14.15 beside the am and ax spines, y 16.98..20) to the P row
    # (x 2.3..32.45 above y 22.15, 0.6 um from the vdd and vctrl spines beside it)
    bias::rect metal4 3.65 16.98 8.65 20.0
    bias::rect metal4 9.95 16.98 14.15 20.0
    bias::rect metal4 3.65 20.0 32.45 22.15
    bias::rect metal4 2.3 22.15 32.45 40.38
    # MA2's gate
    bias::gpad 14.0 20.76 21.26 4

    # ------------------------------------------------------------------ am (m4 x 3.0)
    bias::cutstack 2.695 21.52 3.305 21.72 2 4
    bias::cutstack 2.695 12.58 3.305 12.78 2 4
    bias::rect metal4 2.85 12.68 3.15 21.62

    # ------------------------------------------------------------------ ax
    # MA3's drains (m4 x 39.69) to an m3 run at y 19.5: west to MA5's drains and MA6's gate (m4 x 9.3), east
    # to RZ (m4 x 41.7)
    bias::cutstack 39.385 21.52 39.995 21.72 2 4
    bias::rect metal4 39.54 19.3 39.84 21.62
    bias::cuts 3 39.385 19.4 39.995 19.6
    bias::rect metal3 9.1 19.3 41.85 19.7
    bias::cuts 3 8.995 19.4 9.605 19.6
    bias::rect via3 41.6 19.4 41.8 19.6
    bias::rect metal4 9.15 12.68 9.45 19.7
    bias::cutstack 8.995 12.58 9.605 12.78 2 4
    bias::rect metal2 9.1 12.48 9.5 13.5
    bias::rect metal2 9.1 13.1 12.65 13.5
    bias::rect metal1 12.3 13.04 12.7 13.49
    bias::rect via1 12.4 13.2 12.6 13.4
    bias::rect metal4 41.55 15.29 41.85 19.7
    bias::rect metal4 41.55 15.29 43.1 15.69

    # ------------------------------------------------------------------ ay
    # MA6's drains up to an m3 run at y 13.8 (x 15.4..61.95) that takes MS3's drain; m4 x 38.0 up to the
    # MA10/MA11/MA1 gate bar
    bias::cutstack 15.295 12.58 15.905 12.78 2 3
    bias::rect metal3 15.24 12.48 15.96 14.0
    bias::rect metal3 15.4 13.6 61.95 14.0
    bias::stack 61.75 12.4 1 3
    bias::rect metal3 61.55 12.2 61.95 14.0
    bias::cuts 3 37.695 13.7 38.305 13.9
    bias::rect metal4 37.85 13.65 38.15 39.21
    bias::gpad 38.0 38.96 39.46 4
    bias::cutstack 37.695 39.11 38.305 39.31 2 4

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

    # ------------------------------------------------------------------ ac (0.78 mA), m4 x 65.15..66.5
    # MA1's drains down to the pair's ntap row (m1, with m2 over it and a via1 row along it)
    bias::cutstack 65.21 39.72 66.44 40.38 2 4
    bias::rect metal4 65.15 26.1 66.5 40.44
    bias::rect metal1 65.15 26.1 66.5 27.2
    bias::cutstack 65.21 26.2 66.44 27.1 1 4
    bias::rect metal2 1.0 26.1 69.0 26.7
    bias::rect via1 1.1 26.3 68.9 26.5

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

    # ------------------------------------------------------------------ vh (2.9 mA), an m4 band x 75.6..78.6
    # from MP2's drains to the P row, where it widens under MP3 and MP4's drain band; RH's top contact at
    # y 15.4 + LRH + 0.67 (34.87 at 18.8 um)
    set LRH 18.8
    set yrh [expr {15.4 + $LRH + 0.67}]
    bias::rect metal4 75.6 16.98 78.6 40.38
    bias::rect metal4 75.25 38.6 87.0 40.38
    bias::stack 77.0 $yrh 2 4

    # ------------------------------------------------------------------ resistors (rppd, bar 0)
    # XRS 1u x 1u: R1 (top) = vbp, R2 (bottom) = iprop; XRH 1u x 18.8u: R2 (bottom) = vbp, R1 (top) = vh;
    # XRZ 1u x 1u: R2 (bottom) = ax, R1 (top) = cz. The generator's contact heads carry m2 (via1 inside).
    box 82.5 13.6 82.5 13.6
    magic::gencell sg13g2::rppd XRS w 1 l 1 m 1 bar 0 guard 0
    box 84.5 15.4 84.5 15.4
    magic::gencell sg13g2::rppd XRH w 1 l $LRH m 1 bar 0 guard 0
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
    bias::rect metal2 76.8 [expr {$yrh - 0.185}] 85.43 [expr {$yrh + 0.185}]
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
