v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {d2s: differential-to-CMOS clock buffer. A self-biased NMOS pair with a PMOS mirror load turns the ring} -600 -400 0 0 0.2 0.2 {}
T {outputs into one single-ended slewing node (a), two inverters square it up and drive the load.} -600 -380 0 0 0.2 0.2 {}
T {Ports: inp inn (in, ring output pair: each side swings from vdd down to vctrl, ~0.6-0.7 V, common mode} -600 -360 0 0 0.2 0.2 {}
T {~0.85-0.9 V), clk (out, full CMOS, in phase with inp), vdd vss.} -600 -340 0 0 0.2 0.2 {}
T {Sized at tt 1.2 V 27 C, 1.0 GHz, 100 fF top-level load plus the tspc_div2 clock input: duty ~50%,} -600 -320 0 0 0.2 0.2 {}
T {~0.18 ns inp-to-clk, 0.46 mW with that load; slow 1.14 V 125 C and fast 1.26 V -40 C checked to 1.4 GHz.} -600 -300 0 0 0.2 0.2 {}
T {The mirror makes the slew of node a symmetric (+-I_tail/C both ways), which keeps the duty near 50%} -600 -280 0 0 0.2 0.2 {}
T {across vctrl (common mode) and frequency; the inverter M7 width trims the residual skew.} -600 -260 0 0 0.2 0.2 {}
T {Input capacitance per side 4.2 fF tt (charge/swing, benches/divider.sp). Wire loads from a 12 x 8 um cell sketch.} -600 -240 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -180 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -140 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 -100 0 0 {name=p3 lab=clk}
C {devices/iopin.sym} -600 -60 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -20 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 lab=nd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l2 lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {M1 W=2u L=0.13u: input pair, Lmin for speed; 2u keeps the ring load ~4 fF a side and steers the whole tail with the 0.6 V swing} 50 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 470 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 20 530 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} -20 500 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 20 500 0 0 {name=l8 lab=vss}
T {M2 W=2u L=0.13u: input pair (as M1); M1 feeds the mirror diode so a is in phase with inp} 50 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l10 lab=nd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 lab=nd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=vdd}
T {M3 W=3u L=0.13u: mirror diode, Lmin: pole gm/C ~ 30 GHz at ~0.15 mA} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 20 120 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 180 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} -20 150 0 0 {name=l15 lab=nd}
C {devices/lab_pin.sym} 20 150 0 0 {name=l16 lab=vdd}
T {M4 W=3u L=0.13u: mirror output: sources I_tail into a when inp is high, so a slews +-I_tail/C} 50 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M5 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 670 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 20 730 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 700 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 700 0 0 {name=l20 lab=vss}
T {M5 W=4u L=0.26u: tail, gate at vdd (no bias port): ~0.3 mA at the ring common mode; 2 Lmin for output resistance} 50 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M6 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.595p ad=0.595p ps=4.18u pd=4.18u}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 720 30 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 680 0 0 0 {name=l23 lab=a}
C {devices/lab_pin.sym} 720 0 0 0 {name=l24 lab=vdd}
T {M6 W=1.75u L=0.13u: first inverter PMOS: width trims the duty to 50% at tt 1 GHz (1.5u: 51%, 2u: 49%)} 750 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 720 120 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 720 180 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 680 150 0 0 {name=l27 lab=a}
C {devices/lab_pin.sym} 720 150 0 0 {name=l28 lab=vss}
T {M7 W=1u L=0.13u: first inverter NMOS, small: light load on the slewing node a} 750 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=M8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {devices/lab_pin.sym} 720 270 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 720 330 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 680 300 0 0 {name=l31 lab=b}
C {devices/lab_pin.sym} 720 300 0 0 {name=l32 lab=vdd}
T {M8 W=6u L=0.13u ng=2: driver PMOS, 2x NMOS for equal edges; ~60 ps edges into 100 fF + tspc clock} 750 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 450 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 720 420 0 0 {name=l33 lab=clk}
C {devices/lab_pin.sym} 720 480 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 680 450 0 0 {name=l35 lab=b}
C {devices/lab_pin.sym} 720 450 0 0 {name=l36 lab=vss}
T {M9 W=3u L=0.13u: driver NMOS; fanout ~4 from the first inverter} 750 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 600 0 0 {name=C1 model=cparasitic C=1.7f spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 0 {name=l37 lab=a}
C {devices/lab_pin.sym} 700 630 0 0 {name=l38 lab=vss}
T {C1 1.7f: ~10 um of Metal2 from the mirror to the inverter} 730 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 750 0 0 {name=C2 model=cparasitic C=1.7f spiceprefix=X}
C {devices/lab_pin.sym} 700 720 0 0 {name=l39 lab=b}
C {devices/lab_pin.sym} 700 780 0 0 {name=l40 lab=vss}
T {C2 1.7f: ~10 um of Metal2 to the driver gates} 730 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 900 0 0 {name=C3 model=cparasitic C=2.5f spiceprefix=X}
C {devices/lab_pin.sym} 700 870 0 0 {name=l41 lab=clk}
C {devices/lab_pin.sym} 700 930 0 0 {name=l42 lab=vss}
T {C3 2.5f: ~15 um of Metal2 across the driver to the clk pin} 730 890 0 0 0.2 0.2 {}
