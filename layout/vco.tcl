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
    variable SW 60.0      ;# slice width (delay_cell and cap_bank)
    variable HB 14.4      ;# cap_bank height: two rows of MIM units
    variable HD 30.0      ;# delay_cell height
    variable G  14.0      ;# routing gap between the bias and slice 1: the crossover's and vbn/vbp's risers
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
