v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {counter: programmable divide-by-M, M = 2K + m0 with K = (m3 m2 m1) binary, for M = 6..10 (2..15 by construction),} -600 -400 0 0 0.2 0.2 {}
T {of kit standard cells. A 3-bit down-counter c counts half periods and a toggle flop T gives fb:} -600 -380 0 0 0.2 0.2 {}
T {at c = 0 (tc) T toggles and c loads K-1 for the high half or K-1+m0 for the low half, so fb is high K} -600 -360 0 0 0.2 0.2 {}
T {and low K+m0 clk cycles: one rising fb edge per M cycles, high (M-1)/2 of M cycles for odd M.} -600 -340 0 0 0.2 0.2 {}
T {fb is the T flop output (buffered): glitch-free, retimed on clk.} -600 -320 0 0 0.2 0.2 {}
T {Ports: clk (in, from tspc_div2 q), m3 m2 m1 m0 (in, static ratio code, MSB first), rst_n (in, active low,} -600 -300 0 0 0.2 0.2 {}
T {asynchronous), fb (out, to the PFD), vdd vss.} -600 -280 0 0 0.2 0.2 {}
T {Reset: rst_n low clears every flop (c = 0, T = 0): fb is held low. After release the first rising clk edge} -600 -260 0 0 0.2 0.2 {}
T {sees tc = 1 and sets T: the first fb rising edge comes with the FIRST rising clk edge after release (then} -600 -240 0 0 0.2 0.2 {}
T {every M clk cycles). rst_n is asynchronous: tspc_div2 delays its own release, so its first q edge comes} -600 -220 0 0 0.2 0.2 {}
T {after the counter has left reset; the one ambiguity left is which ring edge the tspc takes first: a} -600 -200 0 0 0.2 0.2 {}
T {release 0.10-0.15 ns (tt) before a ring edge moves the first fb edge by one ring period, with no runt.} -600 -180 0 0 0.2 0.2 {}
T {Timing: the longest path is c -> nor3 (tc) -> mux2 select -> D, three gates; the load value l settles over} -600 -160 0 0 0.2 0.2 {}
T {K-1 >= 2 cycles (M >= 6; M = 2..5 would make it a one-cycle path). Sized for clk up to 0.75 GHz} -600 -140 0 0 0.2 0.2 {}
T {(fast) and 0.6 GHz (slow) with margin. Wire loads: 8 um of Metal2 per net in a ~25 x 25 um block.} -600 -120 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -60 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -600 -20 0 0 {name=p2 lab=m3}
C {devices/ipin.sym} -600 20 0 0 {name=p3 lab=m2}
C {devices/ipin.sym} -600 60 0 0 {name=p4 lab=m1}
C {devices/ipin.sym} -600 100 0 0 {name=p5 lab=m0}
C {devices/ipin.sym} -600 140 0 0 {name=p6 lab=rst_n}
C {devices/opin.sym} -600 180 0 0 {name=p7 lab=fb}
C {devices/iopin.sym} -600 220 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 260 0 0 {name=p9 lab=vss}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -60 -20 0 0 {name=l1 lab=t}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 lab=m0}
C {devices/lab_pin.sym} 60 0 0 0 {name=l3 lab=sk}
T {x1 and2_1: sk = T and m0: the half being loaded is the low half of an odd M} -60 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 0 200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -60 180 0 0 {name=l4 lab=sk}
C {devices/lab_pin.sym} -60 220 0 0 {name=l5 lab=m1}
C {devices/lab_pin.sym} 60 200 0 0 {name=l6 lab=l0}
T {x2 xnor2_1: l0 = m1 xor not sk: bit 0 of K-1+sk} -60 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 400 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -60 380 0 0 {name=l7 lab=sk}
C {devices/lab_pin.sym} -60 420 0 0 {name=l8 lab=m1}
C {devices/lab_pin.sym} 60 400 0 0 {name=l9 lab=bw1}
T {x3 nor2_1: borrow into bit 1 (sk = 0 and m1 = 0)} -60 470 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 0 600 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -60 580 0 0 {name=l10 lab=m2}
C {devices/lab_pin.sym} -60 620 0 0 {name=l11 lab=bw1}
C {devices/lab_pin.sym} 60 600 0 0 {name=l12 lab=l1}
T {x4 xor2_1: l1: bit 1 of K-1+sk} -60 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 400 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 340 -40 0 0 {name=l13 lab=sk}
C {devices/lab_pin.sym} 340 0 0 0 {name=l14 lab=m1}
C {devices/lab_pin.sym} 340 40 0 0 {name=l15 lab=m2}
C {devices/lab_pin.sym} 460 0 0 0 {name=l16 lab=bw2}
T {x5 nor3_1: borrow into bit 2} 340 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 400 200 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 340 180 0 0 {name=l17 lab=m3}
C {devices/lab_pin.sym} 340 220 0 0 {name=l18 lab=bw2}
C {devices/lab_pin.sym} 460 200 0 0 {name=l19 lab=l2}
T {x6 xor2_1: l2: bit 2 of K-1+sk} 340 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 400 650 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 340 610 0 0 {name=l20 lab=c2}
C {devices/lab_pin.sym} 340 650 0 0 {name=l21 lab=c1}
C {devices/lab_pin.sym} 340 690 0 0 {name=l22 lab=c0}
C {devices/lab_pin.sym} 460 650 0 0 {name=l23 lab=tc}
T {x7 nor3_1: terminal count c = 0} 340 720 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 400 850 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 340 830 0 0 {name=l24 lab=c1}
C {devices/lab_pin.sym} 340 870 0 0 {name=l25 lab=c0}
C {devices/lab_pin.sym} 460 850 0 0 {name=l26 lab=d1}
T {x8 xnor2_1: c-1, bit 1} 340 920 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 850 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 740 830 0 0 {name=l27 lab=c1}
C {devices/lab_pin.sym} 740 870 0 0 {name=l28 lab=c0}
C {devices/lab_pin.sym} 860 850 0 0 {name=l29 lab=bc2}
T {x9 nor2_1: borrow into bit 2} 740 920 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 800 650 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 740 630 0 0 {name=l30 lab=c2}
C {devices/lab_pin.sym} 740 670 0 0 {name=l31 lab=bc2}
C {devices/lab_pin.sym} 860 650 0 0 {name=l32 lab=d2}
T {x10 xor2_1: c-1, bit 2} 740 720 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 800 0 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 760 -20 0 0 {name=l33 lab=c0n}
C {devices/lab_pin.sym} 760 20 0 0 {name=l34 lab=l0}
C {devices/lab_pin.sym} 760 60 0 0 {name=l35 lab=tc}
C {devices/lab_pin.sym} 840 0 0 0 {name=l36 lab=n0}
T {x11 mux2_1: next c0: load at tc, else c-1 (bit 0 = not c0)} 740 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 800 200 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 760 180 0 0 {name=l37 lab=d1}
C {devices/lab_pin.sym} 760 220 0 0 {name=l38 lab=l1}
C {devices/lab_pin.sym} 760 260 0 0 {name=l39 lab=tc}
C {devices/lab_pin.sym} 840 200 0 0 {name=l40 lab=n1}
T {x12 mux2_1: next c1} 740 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 800 400 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 760 380 0 0 {name=l41 lab=d2}
C {devices/lab_pin.sym} 760 420 0 0 {name=l42 lab=l2}
C {devices/lab_pin.sym} 760 460 0 0 {name=l43 lab=tc}
C {devices/lab_pin.sym} 840 400 0 0 {name=l44 lab=n2}
T {x13 mux2_1: next c2} 740 470 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1200 650 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1140 630 0 0 {name=l45 lab=t}
C {devices/lab_pin.sym} 1140 670 0 0 {name=l46 lab=tc}
C {devices/lab_pin.sym} 1260 650 0 0 {name=l47 lab=tn}
T {x14 xor2_1: next T: toggles at tc} 1140 720 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1300 0 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1210 -20 0 0 {name=l48 lab=clk}
C {devices/lab_pin.sym} 1210 0 0 0 {name=l49 lab=n0}
C {devices/lab_pin.sym} 1210 20 0 0 {name=l50 lab=rst_n}
C {devices/lab_pin.sym} 1390 -20 0 0 {name=l51 lab=c0}
C {devices/lab_pin.sym} 1390 0 0 0 {name=l52 lab=c0n}
T {x15 dfrbp_1: counter bit 0} 1240 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1300 200 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1210 180 0 0 {name=l53 lab=clk}
C {devices/lab_pin.sym} 1210 200 0 0 {name=l54 lab=n1}
C {devices/lab_pin.sym} 1210 220 0 0 {name=l55 lab=rst_n}
C {devices/lab_pin.sym} 1390 180 0 0 {name=l56 lab=c1}
C {devices/lab_pin.sym} 1390 200 0 0 {name=l57 lab=c1n}
T {x16 dfrbp_1: counter bit 1} 1240 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1300 400 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1210 380 0 0 {name=l58 lab=clk}
C {devices/lab_pin.sym} 1210 400 0 0 {name=l59 lab=n2}
C {devices/lab_pin.sym} 1210 420 0 0 {name=l60 lab=rst_n}
C {devices/lab_pin.sym} 1390 380 0 0 {name=l61 lab=c2}
C {devices/lab_pin.sym} 1390 400 0 0 {name=l62 lab=c2n}
T {x17 dfrbp_1: counter bit 2} 1240 470 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1700 0 0 0 {name=x18 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1610 -20 0 0 {name=l63 lab=clk}
C {devices/lab_pin.sym} 1610 0 0 0 {name=l64 lab=tn}
C {devices/lab_pin.sym} 1610 20 0 0 {name=l65 lab=rst_n}
C {devices/lab_pin.sym} 1790 -20 0 0 {name=l66 lab=t}
C {devices/lab_pin.sym} 1790 0 0 0 {name=l67 lab=tnb}
T {x18 dfrbp_1: toggle flop: fb before the buffer} 1640 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1700 250 0 0 {name=x19 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1660 250 0 0 {name=l68 lab=t}
C {devices/lab_pin.sym} 1740 250 0 0 {name=l69 lab=fb}
T {x19 buf_2: fb driver: isolates T from the wire to the PFD} 1640 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1100 0 0 {name=C1 model=cparasitic C=1.35f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l70 lab=clk}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l71 lab=vss}
T {C1 1.35f: ~8 um of Metal2} 1230 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 1100 0 0 {name=C2 model=cparasitic C=1.35f spiceprefix=X}
C {devices/lab_pin.sym} 1450 1070 0 0 {name=l72 lab=tc}
C {devices/lab_pin.sym} 1450 1130 0 0 {name=l73 lab=vss}
T {C2 1.35f: ~8 um of Metal2} 1480 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1100 0 0 {name=C3 model=cparasitic C=1.35f spiceprefix=X}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l74 lab=c0}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l75 lab=vss}
T {C3 1.35f: ~8 um of Metal2} 1730 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1950 1100 0 0 {name=C4 model=cparasitic C=1.35f spiceprefix=X}
C {devices/lab_pin.sym} 1950 1070 0 0 {name=l76 lab=c1}
C {devices/lab_pin.sym} 1950 1130 0 0 {name=l77 lab=vss}
T {C4 1.35f: ~8 um of Metal2} 1980 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1300 0 0 {name=C5 model=cparasitic C=1.35f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l78 lab=c2}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l79 lab=vss}
T {C5 1.35f: ~8 um of Metal2} 1230 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 1300 0 0 {name=C6 model=cparasitic C=1.35f spiceprefix=X}
C {devices/lab_pin.sym} 1450 1270 0 0 {name=l80 lab=t}
C {devices/lab_pin.sym} 1450 1330 0 0 {name=l81 lab=vss}
T {C6 1.35f: ~8 um of Metal2} 1480 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1300 0 0 {name=C7 model=cparasitic C=1.35f spiceprefix=X}
C {devices/lab_pin.sym} 1700 1270 0 0 {name=l82 lab=sk}
C {devices/lab_pin.sym} 1700 1330 0 0 {name=l83 lab=vss}
T {C7 1.35f: ~8 um of Metal2} 1730 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1950 1300 0 0 {name=C8 model=cparasitic C=1.35f spiceprefix=X}
C {devices/lab_pin.sym} 1950 1270 0 0 {name=l84 lab=rst_n}
C {devices/lab_pin.sym} 1950 1330 0 0 {name=l85 lab=vss}
T {C8 1.35f: ~8 um of Metal2} 1980 1290 0 0 0.2 0.2 {}
