v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {d2s: differential-to-CMOS clock buffer. An NMOS pair with a PMOS mirror load turns the ring outputs into} -640 -480 0 0 0.2 0.2 {}
T {one single-ended slewing node (a); two inverters square it up and drive the load.} -640 -460 0 0 0.2 0.2 {}
T {Ports: inp inn (in, ring output pair: each side swings from vdd down to vctrl), vbn (in, the replica} -640 -440 0 0 0.2 0.2 {}
T {bias's tail gate voltage), clk (out, full CMOS, in phase with inp), vdd vss.} -640 -420 0 0 0.2 0.2 {}
T {Tracking (R-7): the tail M5 is a copy of the ring stage's tail (48u/0.26u, 3 um fingers) on the same vbn, so it} -640 -400 0 0 0.2 0.2 {}
T {carries I_D and the slew of node a (I_D / C_a) follows the ring's own (I_D / C_node): the buffer's delay} -640 -380 0 0 0.2 0.2 {}
T {and duty are a near-fixed share of the ring period over vctrl, band and corner, not a corner-set delay.} -640 -360 0 0 0.2 0.2 {}
T {Sized at tt 1.2 V 27 C, band 0, vctrl over the window (0.47-0.64 V), 100 fF top-level load plus the tspc_div2} -640 -340 0 0 0.2 0.2 {}
T {clock (docs/notes/div.md): duty 52.5-54.5 % (49.6-55.4 % at slow and fast), 0.17-0.22 ns ring crossing to clk at tt, 0.34-0.72 mA with the load;} -640 -320 0 0 0.2 0.2 {}
T {and at the ring's top speed (band 0, vctrl at the pump's floor: 3.7 GHz tt, 5.2 GHz fast, 2.6 GHz slow) clk still swings rail to rail.} -640 -300 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -240 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -200 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -600 -160 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} -600 -120 0 0 {name=p4 lab=clk}
C {devices/iopin.sym} -600 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -40 0 0 {name=p6 lab=vss}
N 20 -60 580 -60 {lab=vdd}
N 20 -60 20 -30 {lab=vdd}
N 220 -60 220 -30 {lab=vdd}
N 440 -60 440 10 {lab=vdd}
N 580 -60 580 10 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {devices/lab_pin.sym} 20 0 2 0 {name=l2 sig_type=std_logic lab=vdd}
T {M3 W=4u L=0.13u ng=2: mirror diode, Lmin: its pole gm/C stays above 20 GHz at I_D; 4u keeps nd high enough that M1 stays saturated at the top speed (~1 mA)} -300 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {devices/lab_pin.sym} 220 0 2 0 {name=l3 sig_type=std_logic lab=vdd}
T {M4 as M3: mirror output, sources I_D into a when inp is high, so a slews +-I_D/C_a both ways} 250 -50 0 0 0.2 0.2 {}
N 20 30 20 60 {lab=nd}
N 20 60 20 120 {lab=nd}
N -20 0 -20 60 {lab=nd}
N -20 60 20 60 {lab=nd}
N 20 60 180 60 {lab=nd}
N 180 60 180 0 {lab=nd}
C {devices/lab_wire.sym} 100 60 0 0 {name=l4 sig_type=std_logic lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {devices/lab_pin.sym} 20 150 2 0 {name=l5 sig_type=std_logic lab=vss}
T {M1 M2 W=6u L=0.13u ng=2: input pair, Lmin for speed; half the ring pair's width at its full tail current: steers I_D fully} -300 230 0 0 0.2 0.2 {}
T {on the ring's swing, ~7 fF a side on the ring's last stage (2x the old 2u pair at 0.3 mA, for 2-3x the slew at top speed)} -300 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {devices/lab_pin.sym} 220 150 2 0 {name=l6 sig_type=std_logic lab=vss}
N -120 150 -20 150 {lab=inp}
C {devices/lab_pin.sym} -120 150 0 0 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 180 150 0 0 {name=l8 sig_type=std_logic lab=inn}
N 220 30 220 90 {lab=a}
N 220 90 220 120 {lab=a}
N 220 90 300 90 {lab=a}
N 300 90 400 90 {lab=a}
N 400 40 400 90 {lab=a}
N 400 90 400 140 {lab=a}
C {devices/lab_wire.sym} 260 90 0 0 {name=l9 sig_type=std_logic lab=a}
N 20 180 20 240 {lab=tail}
N 220 180 220 240 {lab=tail}
N 20 240 120 240 {lab=tail}
N 120 240 220 240 {lab=tail}
N 120 240 120 270 {lab=tail}
C {devices/lab_wire.sym} 70 240 0 0 {name=l10 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=M5 l=0.26u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.02p ad=9.12p ps=60.68u pd=54.08u}
T {M5 W=48u L=0.26u ng=16: tail from vbn, the ring stage's tail copied 1:1 (same L, same 3 um fingers): carries I_D (R-7)} -300 340 0 0 0.2 0.2 {}
N -120 300 80 300 {lab=vbn}
C {devices/lab_pin.sym} -120 300 0 0 {name=l11 sig_type=std_logic lab=vbn}
N 120 330 120 380 {lab=vss}
C {devices/lab_pin.sym} 120 380 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 300 2 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 40 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 440 40 2 0 {name=l14 sig_type=std_logic lab=vdd}
T {M6 W=3u L=0.13u: first inverter PMOS, 1.5x M7 (see M7 for the threshold)} 350 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 140 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 440 140 2 0 {name=l15 sig_type=std_logic lab=vss}
T {M7 W=2u L=0.13u: first inverter NMOS; lowers the threshold so a's slow (mirrored) rise crosses early: duty 49 % at the top speed (1.5u: 39 %, and clk 0.91 V at slow), 52.5-54.5 % in the window at tt} 350 200 0 0 0.2 0.2 {}
N 440 70 440 90 {lab=b}
N 440 90 440 110 {lab=b}
N 440 90 490 90 {lab=b}
N 490 90 540 90 {lab=b}
N 540 40 540 90 {lab=b}
N 540 90 540 140 {lab=b}
C {devices/lab_wire.sym} 470 90 0 0 {name=l16 sig_type=std_logic lab=b}
N 440 170 440 200 {lab=vss}
C {devices/lab_pin.sym} 440 200 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 40 0 0 {name=M8 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {devices/lab_pin.sym} 580 40 2 0 {name=l18 sig_type=std_logic lab=vdd}
T {M8 W=12u L=0.13u ng=4: driver PMOS, 2x the NMOS for equal edges; swings 100 fF + the tspc clock fully up to the ring's top speed (6u reached 0.74 V at 3.7 GHz, tt)} 600 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 140 0 0 {name=M9 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {devices/lab_pin.sym} 580 140 2 0 {name=l19 sig_type=std_logic lab=vss}
T {M9 W=6u L=0.13u ng=2: driver NMOS} 600 200 0 0 0.2 0.2 {}
N 580 70 580 90 {lab=clk}
N 580 90 580 110 {lab=clk}
N 580 90 630 90 {lab=clk}
N 630 90 700 90 {lab=clk}
C {devices/lab_pin.sym} 700 90 2 0 {name=l20 sig_type=std_logic lab=clk}
N 580 170 580 200 {lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l21 sig_type=std_logic lab=vss}
N 300 90 300 120 {lab=a}
C {sg13g2_pr/cap_cpara.sym} 300 150 0 0 {name=C1 model=cparasitic C=1.7f spiceprefix=X}
C {devices/lab_pin.sym} 300 180 0 0 {name=l22 sig_type=std_logic lab=vss}
T {C1 1.7f: ~10 um of Metal2 from the mirror to the inverter} 260 430 0 0 0.2 0.2 {}
N 490 90 490 260 {lab=b}
C {sg13g2_pr/cap_cpara.sym} 490 290 0 0 {name=C2 model=cparasitic C=1.7f spiceprefix=X}
C {devices/lab_pin.sym} 490 320 0 0 {name=l23 sig_type=std_logic lab=vss}
T {C2 1.7f: ~10 um of Metal2 to the driver gates} 460 450 0 0 0.2 0.2 {}
N 630 90 630 260 {lab=clk}
C {sg13g2_pr/cap_cpara.sym} 630 290 0 0 {name=C3 model=cparasitic C=2.5f spiceprefix=X}
C {devices/lab_pin.sym} 630 320 0 0 {name=l24 sig_type=std_logic lab=vss}
T {C3 2.5f: ~15 um of Metal2 across the driver to the clk pin} 620 470 0 0 0.2 0.2 {}
