v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div2: true single-phase-clock divide-by-2. A TSPC positive-edge flip-flop (p-latch x, precharged} -600 -400 0 0 0.2 0.2 {}
T {stage y, evaluating stage n3) whose inverted output n3 is its own data input, so n3 toggles on each} -600 -380 0 0 0.2 0.2 {}
T {rising clk edge; an inverter buffers n3 to q.} -600 -360 0 0 0.2 0.2 {}
T {Ports: clk (in, CMOS clock from d2s), rst_n (in, active low: holds q low), q (out, clk/2, drives the} -600 -340 0 0 0.2 0.2 {}
T {counter clock), vdd vss.} -600 -320 0 0 0.2 0.2 {}
T {Reset: rst (rst_n through three inverters) pulls y low and cuts its precharge, so n3 is held high by M15} -600 -300 0 0 0.2 0.2 {}
T {whatever clk does and q is low. After release, the first rising clk edge makes q rise. The three} -600 -280 0 0 0.2 0.2 {}
T {inverters delay the release so the counter, reset by the same rst_n, leaves reset first.} -600 -260 0 0 0.2 0.2 {}
T {Sized at tt 1.2 V 27 C and for the ring's top speed (5.2 GHz at fast -40 C, q duty ~50 % there, docs/notes/div.md);} -600 -240 0 0 0.2 0.2 {}
T {clock input ~5 fF. Dynamic nodes x, y, n3 hold for a half clk period (0.4 GHz: 1.25 ns) with margin.} -600 -220 0 0 0.2 0.2 {}
T {Wire loads from a 10 x 6 um cell sketch.} -600 -200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -140 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -600 -100 0 0 {name=p2 lab=rst_n}
C {devices/opin.sym} -600 -60 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -600 -20 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 20 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=r1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=rst_n}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {M1 W=0.5u L=0.13u: reset delay inverter 1, minimum: reset is slow and static} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=r1}
C {devices/lab_pin.sym} 20 180 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 150 0 0 {name=l7 lab=rst_n}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
T {M2 W=0.5u L=0.13u: reset delay inverter 1} 50 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l10 lab=r2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l11 lab=r1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=vdd}
T {M3 W=0.5u L=0.13u: reset delay inverter 2} 50 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 420 0 0 {name=l13 lab=r2}
C {devices/lab_pin.sym} 20 480 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 450 0 0 {name=l15 lab=r1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l16 lab=vss}
T {M4 W=0.5u L=0.13u: reset delay inverter 2} 50 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 570 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 0 {name=l18 lab=rst}
C {devices/lab_pin.sym} -20 600 0 0 {name=l19 lab=r2}
C {devices/lab_pin.sym} 20 600 0 0 {name=l20 lab=vdd}
T {M5 W=1u L=0.13u: reset driver: drives M10 and M12 gates} 50 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 720 0 0 {name=l21 lab=rst}
C {devices/lab_pin.sym} 20 780 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} -20 750 0 0 {name=l23 lab=r2}
C {devices/lab_pin.sym} 20 750 0 0 {name=l24 lab=vss}
T {M6 W=0.5u L=0.13u: reset driver NMOS} 50 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l26 lab=n1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l27 lab=n3}
C {devices/lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
T {M7 W=1u L=0.13u: stage 1 (p-latch) data PMOS, in series with M8: 2x the NMOS} 650 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 620 120 0 0 {name=l29 lab=n1}
C {devices/lab_pin.sym} 620 180 0 0 {name=l30 lab=x}
C {devices/lab_pin.sym} 580 150 0 0 {name=l31 lab=clk}
C {devices/lab_pin.sym} 620 150 0 0 {name=l32 lab=vdd}
T {M8 W=1u L=0.13u: stage 1 clock PMOS: x = not n3 while clk is low} 650 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 620 270 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 620 330 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 580 300 0 0 {name=l35 lab=n3}
C {devices/lab_pin.sym} 620 300 0 0 {name=l36 lab=vss}
T {M9 W=0.5u L=0.13u: stage 1 data NMOS; also holds x low in reset (n3 high)} 650 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} 620 420 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 620 480 0 0 {name=l38 lab=n2}
C {devices/lab_pin.sym} 580 450 0 0 {name=l39 lab=rst}
C {devices/lab_pin.sym} 620 450 0 0 {name=l40 lab=vdd}
T {M10 W=1.5u L=0.13u: reset cut of the y precharge; series with M11, so 1.5u} 650 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} 620 570 0 0 {name=l41 lab=n2}
C {devices/lab_pin.sym} 620 630 0 0 {name=l42 lab=y}
C {devices/lab_pin.sym} 580 600 0 0 {name=l43 lab=clk}
C {devices/lab_pin.sym} 620 600 0 0 {name=l44 lab=vdd}
T {M11 W=1.5u L=0.13u: y precharge while clk is low; 1.5u so y is high well within a half period} 650 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 620 720 0 0 {name=l45 lab=y}
C {devices/lab_pin.sym} 620 780 0 0 {name=l46 lab=n4}
C {devices/lab_pin.sym} 580 750 0 0 {name=l47 lab=x}
C {devices/lab_pin.sym} 620 750 0 0 {name=l48 lab=vss}
T {M12 W=1u L=0.13u: stage 2 evaluate (x high discharges y on the rising clk edge)} 650 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 620 870 0 0 {name=l49 lab=n4}
C {devices/lab_pin.sym} 620 930 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 580 900 0 0 {name=l51 lab=clk}
C {devices/lab_pin.sym} 620 900 0 0 {name=l52 lab=vss}
T {M13 W=1u L=0.13u: stage 2 clock foot} 650 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1050 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 620 1020 0 0 {name=l53 lab=y}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l55 lab=rst}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l56 lab=vss}
T {M14 W=0.3u L=0.13u: reset pull-down of y: holds n3 high through M15 whatever clk does} 650 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l58 lab=n3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l59 lab=y}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l60 lab=vdd}
T {M15 W=2u L=0.13u: stage 3 pull-up (y low: n3 high); 1u left n3 rising so slowly that q was high 79 % of the time at 2.7 GHz (fast, -40 C)} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l61 lab=n3}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l62 lab=n5}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l63 lab=clk}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l64 lab=vss}
T {M16 W=1u L=0.13u: stage 3 clock NMOS: n3 falls on the rising edge when y stayed high} 1250 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l65 lab=n5}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l67 lab=y}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l68 lab=vss}
T {M17 W=1u L=0.13u: stage 3 data NMOS} 1250 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 450 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l70 lab=q}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l71 lab=n3}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l72 lab=vdd}
T {M18 W=2u L=0.13u: output inverter, 2x NMOS; drives four counter flop clocks ~12 fF} 1250 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l73 lab=q}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l75 lab=n3}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l76 lab=vss}
T {M19 W=2u L=0.13u: output inverter NMOS, equal to M18: q falls as fast as it rises into the counter's clock buffer} 1250 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 750 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l77 lab=x}
C {devices/lab_pin.sym} 1200 780 0 0 {name=l78 lab=vss}
T {C1 0.5f: ~3 um of Metal2 inside stage 1/2} 1230 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l79 lab=y}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l80 lab=vss}
T {C2 0.5f: ~3 um of Metal2 inside stage 2/3} 1230 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1050 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1020 0 0 {name=l81 lab=n3}
C {devices/lab_pin.sym} 1200 1080 0 0 {name=l82 lab=vss}
T {C3 1f: ~6 um of Metal2 feedback n3 to M7 M9 and the output inverter} 1230 1040 0 0 0.2 0.2 {}
