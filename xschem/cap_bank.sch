v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_bank: 3-bit switched band bank for one ring stage. Each output (outp, outn) carries cap_cmim
units 1x, 2x, 4x (top plate on the output), each through its own NMOS switch to vss; with its bit low a weak PMOS keeper holds the node at vdd (R-1).
Ports: outp outn (inout, the stage outputs), b2 b1 b0 (in, band code bits, b_k = 1 switches its caps in:
code 0 = fastest band, 7 = slowest), vdd (the keepers of the off nodes), vss.
Unit: cap_cmim 5.4u x 5.4u = 43.7 fF (1.5 fF/um2); larger bits are m = 2, 4 copies of the unit for
ratio matching. Binary (not graded): each band tunes ~7x over the control window at tt, far more
than the 1.5x step between bands 0 and 1, so adjacent bands overlap at every step. Band plan and why: see spice/vco.spice header and docs/notes/ring.md.} -620 -560 0 0 0.2 0.2 {}
C {devices/iopin.sym} -560 -300 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -560 -260 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -560 -220 0 0 {name=p3 lab=b2}
C {devices/ipin.sym} -560 -180 0 0 {name=p4 lab=b1}
C {devices/ipin.sym} -560 -140 0 0 {name=p5 lab=b0}
C {devices/iopin.sym} -560 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -560 -60 0 0 {name=p7 lab=vss}
T {C*: cap_cmim 5.4u x 5.4u, m = 1, 2, 4: unit sized so that at the preset level the slowest band is at or below 0.6 GHz at the fastest corner (fast 125 C: 0.50 GHz), while band 0 (all off) is set by the ring alone; 4.3u left 0.63 GHz there (R-8)} -300 -420 0 0 0.2 0.2 {}
T {MS*: one device a bit, a 2u/0.13u finger a unit (b0 ng=1, b1 4u ng=2, b2 8u ng=4), as drawn: on-resistance ~ 0.3-0.5 kOhm
a unit: RC ~ 10 ps with the unit (~17 ps at 43.7 fF), far below the 1 GHz period, so the cap is fully effective.
The fingers share their drain strips: junctions from the kit's formulas (sg13_lv_nmos subckt, z1 0.34u, z2 0.38u; the drain
the inner strips): ng=2 as 1.36p ad 0.76p ps 9.36u pd 4.76u; ng=4 as 2.12p ad 1.52p ps 14.12u pd 9.52u; ng=1 0.68p / 4.68u each.
Off, a unit's bottom node carries 0.38-0.68 um2 of drain junction, ~1 fF in series with the unit} -300 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -200 0 0 {name=Cp0 model=cap_cmim w=5.4e-6 l=5.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -230 0 0 {name=lcp0a lab=outp}
C {devices/lab_pin.sym} -200 -170 0 0 {name=lcp0b lab=sp0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MSp0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 -150 0 0 {name=lmp0d lab=sp0}
C {devices/lab_pin.sym} -20 -120 0 0 {name=lmp0g lab=b0}
C {devices/lab_pin.sym} 20 -90 0 0 {name=lmp0s lab=vss}
C {devices/lab_pin.sym} 20 -120 0 0 {name=lmp0b lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=Cp1 model=cap_cmim w=5.4e-6 l=5.4e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} -200 -30 0 0 {name=lcp1a lab=outp}
C {devices/lab_pin.sym} -200 30 0 0 {name=lcp1b lab=sp1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MSp1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {devices/lab_pin.sym} 20 50 0 0 {name=lmp1d lab=sp1}
C {devices/lab_pin.sym} -20 80 0 0 {name=lmp1g lab=b1}
C {devices/lab_pin.sym} 20 110 0 0 {name=lmp1s lab=vss}
C {devices/lab_pin.sym} 20 80 0 0 {name=lmp1b lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 200 0 0 {name=Cp2 model=cap_cmim w=5.4e-6 l=5.4e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} -200 170 0 0 {name=lcp2a lab=outp}
C {devices/lab_pin.sym} -200 230 0 0 {name=lcp2b lab=sp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MSp2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {devices/lab_pin.sym} 20 250 0 0 {name=lmp2d lab=sp2}
C {devices/lab_pin.sym} -20 280 0 0 {name=lmp2g lab=b2}
C {devices/lab_pin.sym} 20 310 0 0 {name=lmp2s lab=vss}
C {devices/lab_pin.sym} 20 280 0 0 {name=lmp2b lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 500 0 0 {name=Cn0 model=cap_cmim w=5.4e-6 l=5.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 470 0 0 {name=lcn0a lab=outn}
C {devices/lab_pin.sym} -200 530 0 0 {name=lcn0b lab=sn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=MSn0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 550 0 0 {name=lmn0d lab=sn0}
C {devices/lab_pin.sym} -20 580 0 0 {name=lmn0g lab=b0}
C {devices/lab_pin.sym} 20 610 0 0 {name=lmn0s lab=vss}
C {devices/lab_pin.sym} 20 580 0 0 {name=lmn0b lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 700 0 0 {name=Cn1 model=cap_cmim w=5.4e-6 l=5.4e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} -200 670 0 0 {name=lcn1a lab=outn}
C {devices/lab_pin.sym} -200 730 0 0 {name=lcn1b lab=sn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MSn1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {devices/lab_pin.sym} 20 750 0 0 {name=lmn1d lab=sn1}
C {devices/lab_pin.sym} -20 780 0 0 {name=lmn1g lab=b1}
C {devices/lab_pin.sym} 20 810 0 0 {name=lmn1s lab=vss}
C {devices/lab_pin.sym} 20 780 0 0 {name=lmn1b lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 900 0 0 {name=Cn2 model=cap_cmim w=5.4e-6 l=5.4e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} -200 870 0 0 {name=lcn2a lab=outn}
C {devices/lab_pin.sym} -200 930 0 0 {name=lcn2b lab=sn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MSn2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {devices/lab_pin.sym} 20 950 0 0 {name=lmn2d lab=sn2}
C {devices/lab_pin.sym} -20 980 0 0 {name=lmn2g lab=b2}
C {devices/lab_pin.sym} 20 1010 0 0 {name=lmn2s lab=vss}
C {devices/lab_pin.sym} 20 980 0 0 {name=lmn2b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MKp0 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.07p ad=0.07p ps=1.24u pd=1.24u}
C {devices/lab_pin.sym} 320 -150 0 0 {name=lkp0s lab=vdd}
C {devices/lab_pin.sym} 280 -120 0 0 {name=lkp0g lab=b0}
C {devices/lab_pin.sym} 320 -90 0 0 {name=lkp0d lab=sp0}
C {devices/lab_pin.sym} 320 -120 0 0 {name=lkp0b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 80 0 0 {name=MKp1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.07p ad=0.07p ps=1.24u pd=1.24u}
C {devices/lab_pin.sym} 320 50 0 0 {name=lkp1s lab=vdd}
C {devices/lab_pin.sym} 280 80 0 0 {name=lkp1g lab=b1}
C {devices/lab_pin.sym} 320 110 0 0 {name=lkp1d lab=sp1}
C {devices/lab_pin.sym} 320 80 0 0 {name=lkp1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 280 0 0 {name=MKp2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.07p ad=0.07p ps=1.24u pd=1.24u}
C {devices/lab_pin.sym} 320 250 0 0 {name=lkp2s lab=vdd}
C {devices/lab_pin.sym} 280 280 0 0 {name=lkp2g lab=b2}
C {devices/lab_pin.sym} 320 310 0 0 {name=lkp2d lab=sp2}
C {devices/lab_pin.sym} 320 280 0 0 {name=lkp2b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 580 0 0 {name=MKn0 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.07p ad=0.07p ps=1.24u pd=1.24u}
C {devices/lab_pin.sym} 320 550 0 0 {name=lkn0s lab=vdd}
C {devices/lab_pin.sym} 280 580 0 0 {name=lkn0g lab=b0}
C {devices/lab_pin.sym} 320 610 0 0 {name=lkn0d lab=sn0}
C {devices/lab_pin.sym} 320 580 0 0 {name=lkn0b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=MKn1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.07p ad=0.07p ps=1.24u pd=1.24u}
C {devices/lab_pin.sym} 320 750 0 0 {name=lkn1s lab=vdd}
C {devices/lab_pin.sym} 280 780 0 0 {name=lkn1g lab=b1}
C {devices/lab_pin.sym} 320 810 0 0 {name=lkn1d lab=sn1}
C {devices/lab_pin.sym} 320 780 0 0 {name=lkn1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 980 0 0 {name=MKn2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.07p ad=0.07p ps=1.24u pd=1.24u}
C {devices/lab_pin.sym} 320 950 0 0 {name=lkn2s lab=vdd}
C {devices/lab_pin.sym} 280 980 0 0 {name=lkn2g lab=b2}
C {devices/lab_pin.sym} 320 1010 0 0 {name=lkn2d lab=sn2}
C {devices/lab_pin.sym} 320 980 0 0 {name=lkn2b lab=vdd}
T {MK*: keeper, sg13_lv_pmos W=0.15u L=2u, one a switched node, gate on the bit: with the bit low (switch off) it
ties the cap's bottom node to vdd, so the node has a DC level and no junction rectifies it (R-1: the floating node
drifted +73 mV in 1.2 us at slow 125 C and the ring with it). Weak on purpose: ~0.3 MOhm on, against the unit's
3.6 kOhm at 1 GHz, so the off cap stays in series with the node's junctions (band 0 unchanged); settles a
band change in ~50 ns (4x node). Bit high: off (Vsg = 0), adding ~0.1 fF of junction to a grounded node.} 250 -560 0 0 0.2 0.2 {}
