# vco: the drawn block (ring, band bank, replica bias) of bioclockring, in Magic Tcl on the kit's device
# generators. `make layout` runs it in build/layout (magic -dnull -noconsole -rcfile <kit magicrc>) and writes
# vco.raw.gds there; layout/gds_fix.py then adds the rppd resistors' EXTBlock and writes build/layout/vco.gds.
# Schematic: spice/vco.spice with its leaves (xschem/bias.sch, delay_cell.sch, cap_bank.sch).
#
# Floorplan (um), one row, bias + 14 + 3 x 29 + 14 wide, 59 high (bias 46 x 45 today, top-aligned):
#   x 0..WB          bias (replica, amplifier, half-replica at its right edge next to slice 1)
#   gap, 14 um       the vss block (the bias's and the ring's vss to the pin), the vdd drop (the trunk into
#                    the bias's right edge), the crossover's risers, vbn/vbp from the bias onto the row's
#                    tracks, the left column of dummy bank units
#   three slices     alike, same orientation, 29 um pitch: a cap_bank (y 0..29, a 4 x 4 array of units)
#                    under its delay_cell (y 29..59); stage k's outputs abut stage k+1's inputs on metal3
#   last 14 um       the outputs' run to the block's edge, the right column of dummy units, the vdd pin's
#                    block (the trunk's drop) and strap
# Crossover: stage 3's outputs run back on metal5 over the delay cells, one each side of the vbp track,
# 4.8 um apart (centres), and come down in the gap onto stage 1's inputs.
# Supplies (DC current, docs/notes/layout.md): vdd enters at the pin's block at the right end and runs on a
# TopMetal1 trunk (the delay cells', y 54.98..56.62, between the two returns) to a drop over each half of each
# stage and to the drop in the gap onto the bias's m1..m4 at its right edge (13.6 mA at the fast corner,
# -40 C). vss: the ring's rail (m1 + m2, 4.3 mA) and the bias's right-edge block (m1..m4, 13.6 mA) meet in
# the gap's block at the pin. Each wire and cut at or below 80 % of the tech LEF's average DC figures.
# Each leaf is its own cell, drawn by its proc in its own file (layout/delay_cell.tcl, cap_bank.tcl, bias.tcl) at
# explicit coordinates in its own frame; draw_vco places them and draws the top level's wires. No router, no generator library.

# Fixed names for the generated device cells, so that two builds write the same GDS
random seed 1
# The leaves, one file each, drawn in their own frames (sourced from this file's folder)
set here [file dirname [file normalize [info script]]]
foreach leaf {delay_cell cap_bank bias} { source [file join $here $leaf.tcl] }

# ---- the vco: bias | routing gap | three slices (each a cap_bank under its delay_cell), one row ----------------
# Leaf sizes and the ports the top level's wires land on (um, each leaf's own frame); vco_expect checks each
# against the drawn leaf, so that a leaf that moves a port stops the build instead of leaving a wire open.
namespace eval vco {
    variable SW 29.0      ;# slice width (delay_cell and cap_bank): the bank's own width, 4 units
    variable HB 29.0      ;# cap_bank height: four rows of MIM units
    variable HD 30.0      ;# delay_cell height
    variable G  14.0      ;# routing gap between the bias and slice 1
    variable UP 7.25      ;# the bank's unit pitch (dummy columns)
    # the bias's size and port heights, from layout/bias.tcl
    variable WB $::bias::W
    variable HBIAS $::bias::H
    variable YVBN $::bias::YVBN
    variable YVBP $::bias::YVBP
    variable YVCTRL $::bias::YVCTRL
    variable YIPROP $::bias::YIPROP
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
    # one column of four dummy bank units (the bank's generator call), plates at x, both plates joined
    # (Metal5 across the row gaps, TopMetal1 down the column); the caller ties them to vss
    proc dummy_column {side x} {
        variable UP
        foreach i {0 1 2 3} {
            set y [expr {0.325 + $i * $UP}]
            box $x $y $x $y
            magic::gencell sg13g2::cap_cmim CD$side$i w 5.4 l 5.4
        }
        foreach i {0 1 2} {
            set y [expr {0.325 + $i * $UP + 6.6}]
            rect metal5 $x $y [expr {$x + 6.6}] [expr {$y + 0.65}]
        }
        rect metal6 [expr {$x + 2.48}] 3.625 [expr {$x + 4.12}] 25.375
    }
}

proc draw_vco {} {
    set SW $vco::SW; set HB $vco::HB; set HD $vco::HD; set G $vco::G
    draw_delay_cell
    draw_cap_bank
    draw_bias
    # the ports the wires below land on
    vco::expect delay_cell inp 0 12 29 13
    vco::expect delay_cell inn 0 16 29 17
    vco::expect delay_cell outp 0 12 29 13
    vco::expect delay_cell vbn 0 3 29 4
    vco::expect delay_cell vbp 0 26.5 29 27.5
    vco::expect cap_bank b0 0 21.9 29 22.5
    vco::expect cap_bank b1 0 13.9 29 14.5
    vco::expect cap_bank b2 0 3.4 29 4.0
    set WB $::vco::WB; set HBI $::vco::HBIAS
    set yT [expr {$HB + $HD}]     ;# the row's top edge
    # the bias top-aligned with the row (its vdd rail on the delay cells' top rail), or at y 0 if taller
    set yb [expr {$HBI <= $yT ? $yT - $HBI : 0.0}]
    set yvbn [expr {$yb + $::vco::YVBN}]; set yvbp [expr {$yb + $::vco::YVBP}]
    set yvc [expr {$yb + $::vco::YVCTRL}]; set yip [expr {$yb + $::vco::YIPROP}]
    vco::expect bias vbn [expr {$WB - 60}] [expr {$::vco::YVBN - 0.5}] $WB [expr {$::vco::YVBN + 0.5}]
    vco::expect bias vbp [expr {$WB - 60}] [expr {$::vco::YVBP - 0.5}] $WB [expr {$::vco::YVBP + 0.5}]
    vco::expect bias vctrl 0 [expr {$::vco::YVCTRL - 0.5}] 60 [expr {$::vco::YVCTRL + 0.5}]
    vco::expect bias iprop 0 [expr {$::vco::YIPROP - 0.5}] 60 [expr {$::vco::YIPROP + 0.5}]

    load vco
    box 0 0 0 0
    set gx $WB                    ;# gap's left edge
    set x0 [expr {$WB + $G}]      ;# slice 1's left edge
    set xR [expr {$x0 + 3 * $SW}] ;# slice 3's right edge
    set yB $HB                    ;# the delay cells' bottom edge
    # ---------------------------------------------------------------- cells
    # bias at the row's left end; its half-replica (right edge) faces slice 1, the stage it copies
    vco::place bias Xbias 0 $yb
    # three alike slices, same orientation: bank under its stage, outputs on the straps between them
    foreach k {1 2 3} {
        set x [expr {$x0 + ($k - 1) * $SW}]
        vco::place cap_bank XB$k $x 0
        vco::place delay_cell X$k $x $yB
    }
    # ---------------------------------------------------------------- the crossover (odd inversion)
    # stage 3's outp -> stage 1's inn, outn -> inp, on metal5 over the delay cells (the delay cells' only
    # metal5 is their vdd drops' islands between the two): two ~100 um returns, one each side of the vbp
    # track (delay cell y 26.5..27.5), 3.8 um apart (edges), over the loads' vdd plate and the vdd rail,
    # each 1.08 um from the vdd trunk's TopMetal1 between them; risers at both ends on metal4
    set yp [expr {$yB + 12.5}]   ;# outp / inp track centre
    set yn [expr {$yB + 16.5}]   ;# outn / inn track centre
    set rp [expr {$yB + 24.4}]   ;# outp return (metal5) centre
    set rn [expr {$yB + 29.2}]   ;# outn return (metal5) centre
    # right end: the outputs run on 10 um past slice 3 to the block's edge (d2s attaches there)
    vco::pin outp metal3 [expr {$xR - 1}] [expr {$yp - 0.5}] [expr {$xR + 10}] [expr {$yp + 0.5}]
    vco::pin outn metal3 [expr {$xR - 1}] [expr {$yn - 0.5}] [expr {$xR + 10}] [expr {$yn + 0.5}]
    vco::rect metal4 [expr {$xR + 2}] [expr {$yp - 0.5}] [expr {$xR + 3}] [expr {$rp + 0.5}]
    vco::via via3 [expr {$xR + 2.5}] $yp
    vco::via via4 [expr {$xR + 2.5}] $rp
    vco::rect metal4 [expr {$xR + 5}] [expr {$yn - 0.5}] [expr {$xR + 6}] [expr {$rn + 0.5}]
    vco::via via3 [expr {$xR + 5.5}] $yn
    vco::via via4 [expr {$xR + 5.5}] $rn
    vco::rect metal5 [expr {$gx + 9.3}] [expr {$rp - 0.5}] [expr {$xR + 3}] [expr {$rp + 0.5}]
    vco::rect metal5 [expr {$gx + 6.3}] [expr {$rn - 0.5}] [expr {$xR + 6}] [expr {$rn + 0.5}]
    # left end, in the gap (right of the vdd drop): outn's return down to stage 1's inp, outp's to its inn
    vco::rect metal3 [expr {$gx + 6.3}] [expr {$yp - 0.5}] [expr {$x0 + 1}] [expr {$yp + 0.5}]
    vco::rect metal4 [expr {$gx + 6.3}] [expr {$yp - 0.5}] [expr {$gx + 7.3}] [expr {$rn + 0.5}]
    vco::via via3 [expr {$gx + 6.8}] $yp
    vco::via via4 [expr {$gx + 6.8}] $rn
    vco::rect metal3 [expr {$gx + 9.3}] [expr {$yn - 0.5}] [expr {$x0 + 1}] [expr {$yn + 0.5}]
    vco::rect metal4 [expr {$gx + 9.3}] [expr {$yn - 0.5}] [expr {$gx + 10.3}] [expr {$rp + 0.5}]
    vco::via via3 [expr {$gx + 9.8}] $yn
    vco::via via4 [expr {$gx + 9.8}] $rp
    # ---------------------------------------------------------------- vbn, vbp from the bias to the row
    # metal3 out of the bias, a metal4 riser in the gap, metal3 onto the slices' tracks
    set tn [expr {$yB + 3.5}]
    set tp [expr {$yB + 27.0}]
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
    vco::pin b0 metal3 [expr {$xR - 1}] 21.9 $xR 22.5
    vco::pin b1 metal3 [expr {$xR - 1}] 13.9 $xR 14.5
    vco::pin b2 metal3 [expr {$xR - 1}] 3.4 $xR 4.0
    vco::pin vctrl metal3 0 [expr {$yvc - 0.25}] 0.5 [expr {$yvc + 0.25}]
    vco::pin iprop metal3 0 [expr {$yip - 0.25}] 0.5 [expr {$yip + 0.25}]
    # ---------------------------------------------------------------- supplies
    # vss: the gap's block, x gx..gx+8, from the bias's bottom rail block (y yb..yb+8, m1..m4, 13.6 mA) up to
    # the row's middle rail and the pin: m1, m2, m4 whole, m3 in two islands clear of vbn's and vbp's m3
    # (y yvbn, yvbp); cut fields over all of it. The row's rail joins it on m1 + m2 (4.3 mA from the ring).
    set yv1 [expr {$yvbn - 0.85}]
    set yv2 [expr {$yvbn + 0.85}]
    set yv3 [expr {$yvbp - 0.9}]
    set yvt [expr {$yB + 1.8}]
    vco::rect metal1 $gx $yb [expr {$gx + 8}] [expr {$yB + 1.5}]
    foreach m {metal2 metal4} { vco::rect $m $gx $yb [expr {$gx + 8}] $yvt }
    vco::rect metal3 $gx $yb [expr {$gx + 8}] $yv1
    vco::rect metal3 $gx $yv2 [expr {$gx + 8}] $yv3
    vco::rect via1 [expr {$gx + 0.15}] [expr {$yb + 0.15}] [expr {$gx + 7.85}] [expr {$yB + 1.35}]
    foreach n {2 3} {
        vco::rect via$n [expr {$gx + 0.15}] [expr {$yb + 0.15}] [expr {$gx + 7.85}] [expr {$yv1 - 0.15}]
        vco::rect via$n [expr {$gx + 0.15}] [expr {$yv2 + 0.15}] [expr {$gx + 7.85}] [expr {$yv3 - 0.15}]
    }
    vco::rect metal2 [expr {$gx + 8}] [expr {$yB - 1.5}] [expr {$x0 + 1}] $yvt
    vco::rect via1 [expr {$gx + 8.15}] [expr {$yB - 1.35}] [expr {$x0 - 0.3}] [expr {$yB + 1.35}]
    vco::pin vss metal1 [expr {$gx + 0.5}] [expr {$yB - 1.5}] [expr {$x0 + 1}] [expr {$yB + 1.5}]
    # vdd: the bias's top rail (m1..m4 at its right edge, y yT-4.3..yT) fed from the TopMetal1 trunk through a
    # drop at the gap's left end, x gx..gx+4.6, y yT-11..yT, clear of the bias's MIM (TopMetal1 1.8 um away)
    # and of outn's return and riser (1.7 um); the trunk runs on from the drop to slice 1 (no m1 link: the
    # slices' rail takes no share of the bias's current)
    set ybt [expr {$yb + $HBI}]
    if {abs($ybt - $yT) > 0.001} { error "vco.tcl: the bias's top rail is not on the row's top edge" }
    set yd [expr {$yT - 11}]
    set ty1 [expr {$yB + 25.98}]
    set ty2 [expr {$yB + 27.62}]
    vco::rect metal1 $gx [expr {$yT - 1.5}] [expr {$gx + 4.6}] $yT
    foreach m {metal2 metal3 metal4} { vco::rect $m $gx $yd [expr {$gx + 4.6}] $yT }
    vco::rect metal5 [expr {$gx + 0.3}] $yd [expr {$gx + 4.6}] $yT
    vco::rect metal6 [expr {$gx + 0.8}] $yd [expr {$gx + 4.6}] $yT
    vco::rect metal6 [expr {$gx + 0.8}] $ty1 [expr {$x0 + 1}] $ty2
    vco::rect via1 [expr {$gx + 0.15}] [expr {$yT - 1.35}] [expr {$gx + 4.45}] [expr {$yT - 0.15}]
    foreach n {2 3} {
        vco::rect via$n [expr {$gx + 0.15}] [expr {$yd + 0.15}] [expr {$gx + 4.45}] [expr {$yT - 0.15}]
    }
    vco::rect via4 [expr {$gx + 0.45}] [expr {$yd + 0.15}] [expr {$gx + 4.45}] [expr {$yT - 0.15}]
    vco::rect via5 [expr {$gx + 1.12}] [expr {$yd + 0.32}] [expr {$gx + 4.28}] [expr {$yT - 0.32}]
    # the pin's block at the right end, x xR+8.5..xR+14, y yT-12..yT: the pin is its m1 plate (17.9 mA in), cut
    # fields up through m2..m5 to TopMetal1, the trunk's end; no m1 link to slice 3's rail (the cells take their
    # current from the trunk's drops); the banks' bottom rail (keepers) up the m2 strap
    set yd [expr {$yT - 12}]
    set xp [expr {$xR + 8.5}]
    set xe [expr {$xR + 14}]
    vco::rect metal1 [expr {$xR - 1}] 0 $xe 1.5
    vco::rect metal2 [expr {$xR + 12}] 0 $xe $yT
    vco::via via1 [expr {$xR + 13}] 0.75
    foreach m {metal1 metal2 metal3 metal4 metal5 metal6} { vco::rect $m $xp $yd $xe $yT }
    vco::rect metal6 [expr {$xR - 1}] $ty1 $xp $ty2
    foreach n {1 2 3 4} {
        vco::rect via$n [expr {$xp + 0.15}] [expr {$yd + 0.15}] [expr {$xe - 0.15}] [expr {$yT - 0.15}]
    }
    vco::rect via5 [expr {$xp + 0.32}] [expr {$yd + 0.32}] [expr {$xe - 0.32}] [expr {$yT - 0.32}]
    vco::pin vdd metal1 $xp $yd $xe $yT
    # ---------------------------------------------------------------- dummy band-bank units at the row's ends
    # One column of four dummy units at each end of the banks' row, one pitch beyond slice 1's first and
    # slice 3's last column, so that the outer banks' outer units see what every unit next to a slice
    # boundary sees: another unit's Metal5 plate 0.65 um away and its TopMetal1 pad 2.25 um away. Both
    # plates of each dummy go to vss, so the dummies hold no charge, load no net, and LVS drops them as
    # shorted devices.
    set xl [expr {$x0 - $vco::UP + 0.325}]   ;# left column's plates
    set xr [expr {$xR + 0.325}]             ;# right column's plates
    vco::dummy_column L $xl
    vco::dummy_column R $xr
    # left tie, onto the gap's vss block: TopMetal1 stub at row 2, TopVia1, a Metal5 pad joined to the
    # plates by a tab, via4..via2 down to the block (via4 clear of the TopVia1)
    set yc 18.125
    set sx [expr {$gx + 1.25}]
    vco::rect metal6 [expr {$sx - 0.65}] [expr {$yc - 0.82}] [expr {$xl + 3.3}] [expr {$yc + 0.82}]
    vco::rect metal5 [expr {$sx - 0.5}] [expr {$yc - 1.0}] $xl [expr {$yc + 0.5}]
    vco::rect via5 [expr {$sx - 0.31}] [expr {$yc - 0.31}] [expr {$sx + 0.31}] [expr {$yc + 0.31}]
    foreach n {2 3 4} {
        vco::rect metal$n [expr {$sx - 0.2}] [expr {$yc - 0.95}] [expr {$sx + 0.2}] [expr {$yc - 0.55}]
        vco::rect metal[expr {$n + 1}] [expr {$sx - 0.2}] [expr {$yc - 0.95}] [expr {$sx + 0.2}] [expr {$yc - 0.55}]
        vco::rect via$n [expr {$sx - 0.1}] [expr {$yc - 0.85}] [expr {$sx + 0.1}] [expr {$yc - 0.65}]
    }
    # right tie, onto the banks' vss rail run on past slice 3: TopMetal1 stub at row 3, TopVia1, a Metal5
    # pad joined to the plates by a tab, via4..via1 down to a metal1 drop into the rail
    set yc 25.375
    set sx [expr {$xR + 9.0}]
    vco::rect metal6 [expr {$xr + 3.3}] [expr {$yc - 0.82}] [expr {$sx + 0.65}] [expr {$yc + 0.82}]
    vco::rect metal5 [expr {$xr + 6.6}] [expr {$yc - 0.5}] [expr {$sx + 0.5}] [expr {$yc + 1.9}]
    vco::rect via5 [expr {$sx - 0.31}] [expr {$yc - 0.31}] [expr {$sx + 0.31}] [expr {$yc + 0.31}]
    foreach n {1 2 3 4} {
        vco::rect metal$n [expr {$sx - 0.2}] [expr {$yc + 1.2}] [expr {$sx + 0.2}] [expr {$yc + 1.6}]
        vco::rect metal[expr {$n + 1}] [expr {$sx - 0.2}] [expr {$yc + 1.2}] [expr {$sx + 0.2}] [expr {$yc + 1.6}]
        vco::rect via$n [expr {$sx - 0.1}] [expr {$yc + 1.3}] [expr {$sx + 0.1}] [expr {$yc + 1.5}]
    }
    vco::rect metal1 [expr {$sx - 0.4}] [expr {$yc + 1.2}] [expr {$sx + 0.4}] $HB
    vco::rect metal1 [expr {$xR - 1}] [expr {$HB - 1.5}] [expr {$sx + 0.4}] $HB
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
