v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell: one stage of the self-biased ring, a source-coupled NMOS pair with Maneatis symmetric loads.
Ports: inp inn (in, differential input), vbn (in, tail gate from the replica bias), vbp (in, load
control gate, = vctrl in DC), outp outn (out, differential output; outp in phase with inp), vdd vss.
Sized for I_D ~ 0.5 mA a stage at tt with vbp ~ 0.5-0.6 V: each output swings from vdd down to vbp.
Junctions: ng>1 areas from the kit's own formulas for even ng (sg13_lv_nmos subckt, z1 0.34u, z2 0.38u):
  W/ng = 3u, ng = 4: as 3.18p ad 2.28p ps 20.12u pd 13.52u (drain is the inner, shared strip)
  W/ng = 3u, ng = 16: as 10.02p ad 9.12p ps 60.68u pd 54.08u
Wire loads between stages are in spice/vco.spice; none inside the cell (compact, abutted fingers).} -620 -560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -560 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -560 -260 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -560 -220 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -560 -180 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -560 -140 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -560 -100 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -560 -60 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -560 -20 0 0 {name=p8 lab=vss}
T {M1 M2 W=12u L=0.13u ng=4: input pair, minimum L for speed; W so the pair fully steers
I_D with ~0.25 V of differential drive (gm ~ 4 mS at 0.25 mA each)} -80 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=M1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {devices/lab_pin.sym} -80 70 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -120 100 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} -80 130 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} -80 100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {devices/lab_pin.sym} 220 70 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 180 100 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 220 130 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 100 0 0 {name=l8 lab=vss}
T {M3 W=48u L=0.26u ng=16: tail, 2 Lmin for output resistance and flicker; copied by the
bias replica, the pump reference and the d2s tail at the same L and 3 um fingers. 48u, not 24u: its Vdsat
falls ~30 %, so the tail stays saturated to a lower vctrl and the window's low end moves down ~35 mV at
slow, where the drawn ring needs its speed (band_hold; docs/notes/layout.md)} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 250 0 0 {name=M3 l=0.26u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.02p ad=9.12p ps=60.68u pd=54.08u}
C {devices/lab_pin.sym} 60 220 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 20 250 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 60 280 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 60 250 0 0 {name=l12 lab=vss}
T {M4 M5 (outn) and M6 M7 (outp) W=12u L=0.26u ng=4: symmetric load, one diode-connected and
one biased at vbp; equal pair makes the I-V symmetric about (vdd+vbp)/2, which rejects supply
noise to first order; 2 Lmin for flicker; each carries I_D/2 at Vsg = vdd - vbp} -180 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -100 0 0 {name=M4 l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {devices/lab_pin.sym} -140 -130 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l14 lab=outn}
C {devices/lab_pin.sym} -140 -70 0 0 {name=l15 lab=outn}
C {devices/lab_pin.sym} -140 -100 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -100 0 0 {name=M5 l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {devices/lab_pin.sym} -20 -130 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} -20 -70 0 0 {name=l19 lab=outn}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -100 0 0 {name=M6 l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {devices/lab_pin.sym} 160 -130 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 160 -70 0 0 {name=l23 lab=outp}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -100 0 0 {name=M7 l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {devices/lab_pin.sym} 280 -130 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l26 lab=outp}
C {devices/lab_pin.sym} 280 -70 0 0 {name=l27 lab=outp}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l28 lab=vdd}
