v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {counter: programmable divide-by-M for M = 6..10, of kit standard cells: a five-flop shift register (Johnson ring)} -600 -520 0 0 0.2 0.2 {}
T {whose first flop takes d0 = not (q2 e2 + q3 e3 + q4), one a221oi gate: e2 = m2 (M 6, 7), e3 (M 7, 8, 9), and flop 4} -600 -500 0 0 0.2 0.2 {}
T {held in reset unless e4 (M 9, 10). Even M: d0 = not q(M/2-1), a Johnson ring of M/2 flops (length M). Odd M: d0 = nor of} -600 -480 0 0 0.2 0.2 {}
T {two adjacent taps, which drops one state (M = 7: q2, q3; M = 9: q3, q4). fb is q0, buffered: one rising edge per M clk} -600 -460 0 0 0.2 0.2 {}
T {cycles, high M/2 cycles (even M) or (M-1)/2 (odd M); a flop output, glitch-free. Codes outside 6..10 are not defined.} -600 -440 0 0 0.2 0.2 {}
T {Ports: clk (in, from tspc_div2 q), m3 m2 m1 m0 (in, static ratio code, MSB first), rst_n (in, active low,} -600 -420 0 0 0.2 0.2 {}
T {asynchronous), fb (out, to the PFD), vdd vss.} -600 -400 0 0 0.2 0.2 {}
T {Reset: rst_n low clears every flop: fb low, d0 = 1. After release the first rising clk edge sets q0: the first fb} -600 -380 0 0 0.2 0.2 {}
T {rising edge comes with the FIRST rising clk edge after release, then one every M clk cycles (as the counter it replaces).} -600 -360 0 0 0.2 0.2 {}
T {A Johnson ring is not self-correcting: it relies on the reset, which every start and every M write give (div_rst_n).} -600 -340 0 0 0.2 0.2 {}
T {Timing: every path is flop -> flop (a wire) or flop -> a221oi -> flop, one gate (the counter it replaces had three); the flops' clock ck comes from a local buf_4;} -600 -320 0 0 0.2 0.2 {}
T {sized for the ring's top speed at the /2 output (R-6): 2.6 GHz at fast -40 C (docs/notes/div.md). The decode of m is} -600 -300 0 0 0.2 0.2 {}
T {static. Wire loads from a 90 x 12 um row of five flops with the gates under it: ~8 um between neighbours (1.35 fF),} -600 -280 0 0 0.2 0.2 {}
T {~60 um for clk and rst_n along the row (10 fF), ~30 um for each tap back to the gate (5 fF).} -600 -260 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -180 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -600 -140 0 0 {name=p2 lab=m3}
C {devices/ipin.sym} -600 -100 0 0 {name=p3 lab=m2}
C {devices/ipin.sym} -600 -60 0 0 {name=p4 lab=m1}
C {devices/ipin.sym} -600 -20 0 0 {name=p5 lab=m0}
C {devices/ipin.sym} -600 20 0 0 {name=p6 lab=rst_n}
C {devices/opin.sym} -600 60 0 0 {name=p7 lab=fb}
C {devices/iopin.sym} -600 100 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 140 0 0 {name=p9 lab=vss}
N 110 -80 1310 -80 {lab=ck}
N 110 -80 110 -20 {lab=ck}
N 410 -80 410 -20 {lab=ck}
N 710 -80 710 -20 {lab=ck}
N 1010 -80 1010 -20 {lab=ck}
N 1310 -80 1310 -20 {lab=ck}
C {devices/lab_pin.sym} 110 -80 0 0 {name=l1 lab=ck}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 0 -160 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_ }
T {x13 buf_4: local clock driver: the five flop clocks and the row's wire (~25 fF) would leave tspc_div2's output} -60 -230 0 0 0.2 0.2 {}
T {inverter at 0.59-1.29 V at 2.7 GHz (fast, -40 C); behind the buffer it sees one cell input} -60 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 -160 0 0 {name=l52 lab=clk}
N 40 -160 110 -160 {lab=ck}
N 110 -160 110 -80 {lab=ck}
N 110 60 1010 60 {lab=rst_n}
N 110 20 110 60 {lab=rst_n}
N 410 20 410 60 {lab=rst_n}
N 710 20 710 60 {lab=rst_n}
N 1010 20 1010 60 {lab=rst_n}
C {devices/lab_pin.sym} 1010 60 2 0 {name=l2 lab=rst_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 0 0 0 {name=x0 VDD=vdd VSS=vss prefix=sg13g2_ }
T {x0 dfrbp_1: q0, the ring's first flop; fb} 140 90 0 0 0.2 0.2 {}
N 290 -20 350 -20 {lab=q0}
N 350 -20 350 0 {lab=q0}
N 350 0 410 0 {lab=q0}
C {devices/lab_wire.sym} 330 -20 0 0 {name=l3 lab=q0}
C {devices/lab_pin.sym} 290 0 2 0 {name=l4 lab=qn0}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
T {x1 dfrbp_1: q1} 440 90 0 0 0.2 0.2 {}
N 590 -20 650 -20 {lab=q1}
N 650 -20 650 0 {lab=q1}
N 650 0 710 0 {lab=q1}
C {devices/lab_wire.sym} 630 -20 0 0 {name=l5 lab=q1}
C {devices/lab_pin.sym} 590 0 2 0 {name=l6 lab=qn1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
T {x2 dfrbp_1: q2, tap for M = 6, 7} 740 90 0 0 0.2 0.2 {}
N 890 -20 950 -20 {lab=q2}
N 950 -20 950 0 {lab=q2}
N 950 0 1010 0 {lab=q2}
C {devices/lab_wire.sym} 930 -20 0 0 {name=l7 lab=q2}
C {devices/lab_pin.sym} 890 0 2 0 {name=l8 lab=qn2}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1100 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
T {x3 dfrbp_1: q3, tap for M = 7, 8, 9} 1040 90 0 0 0.2 0.2 {}
N 1190 -20 1250 -20 {lab=q3}
N 1250 -20 1250 0 {lab=q3}
N 1250 0 1310 0 {lab=q3}
C {devices/lab_wire.sym} 1230 -20 0 0 {name=l9 lab=q3}
C {devices/lab_pin.sym} 1190 0 2 0 {name=l10 lab=qn3}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1400 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
T {x4 dfrbp_1: q4, tap for M = 9, 10; held at 0 by its reset (rst4_n) for M <= 8} 1340 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1310 20 0 0 {name=l11 lab=rst4_n}
C {devices/lab_pin.sym} 1490 -20 2 0 {name=l12 lab=q4}
C {devices/lab_pin.sym} 1490 0 2 0 {name=l13 lab=qn4}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 200 300 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
T {x5 a221oi_1: d0 = not (q2 m2 + q3 e3 + q4): the ring's feedback, the one gate between flops} 120 410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 220 0 0 {name=l14 lab=q2}
C {devices/lab_pin.sym} 120 260 0 0 {name=l15 lab=m2}
C {devices/lab_pin.sym} 120 300 0 0 {name=l16 lab=q3}
C {devices/lab_pin.sym} 120 340 0 0 {name=l17 lab=e3}
C {devices/lab_pin.sym} 120 380 0 0 {name=l18 lab=q4}
N 280 300 320 300 {lab=d0}
N 320 300 320 160 {lab=d0}
N 320 160 60 160 {lab=d0}
N 60 160 60 0 {lab=d0}
N 60 0 110 0 {lab=d0}
C {devices/lab_wire.sym} 200 160 0 0 {name=l19 lab=d0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 300 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
T {x6 inv_1: m1n} 560 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 300 0 0 {name=l20 lab=m1}
N 640 300 680 300 {lab=m1n}
N 680 300 680 360 {lab=m1n}
N 680 360 720 360 {lab=m1n}
C {devices/lab_wire.sym} 700 360 0 0 {name=l48 lab=m1n}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 800 300 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
T {x7 a22oi_1: e3n = not (m2 m0 + m3 m1n); e3 is M = 7, 8 or 9 (static)} 720 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 240 0 0 {name=l21 lab=m2}
C {devices/lab_pin.sym} 720 280 0 0 {name=l22 lab=m0}
C {devices/lab_pin.sym} 720 320 0 0 {name=l23 lab=m3}
N 880 300 960 300 {lab=e3n}
C {devices/lab_wire.sym} 920 300 0 0 {name=l49 lab=e3n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 300 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
T {x8 inv_1: e3} 960 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1040 300 2 0 {name=l24 lab=e3}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 600 500 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_ }
T {x9 o21ai_1: e4n = not ((m1 + m0) m3); e4 is M = 9 or 10 (static)} 520 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 460 0 0 {name=l25 lab=m1}
C {devices/lab_pin.sym} 520 500 0 0 {name=l26 lab=m0}
C {devices/lab_pin.sym} 520 540 0 0 {name=l27 lab=m3}
N 680 500 760 500 {lab=e4n}
C {devices/lab_wire.sym} 720 500 0 0 {name=l50 lab=e4n}
N 760 500 760 520 {lab=e4n}
N 760 520 840 520 {lab=e4n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 650 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_ }
T {x10 inv_1: rst} 560 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 650 0 0 {name=l28 lab=rst_n}
N 640 650 800 650 {lab=rst}
C {devices/lab_wire.sym} 720 650 0 0 {name=l51 lab=rst}
N 800 650 800 480 {lab=rst}
N 800 480 840 480 {lab=rst}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 500 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_ }
T {x11 nor2_1: rst4_n = rst_n and e4: flop 4 runs only for M = 9, 10} 840 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 500 2 0 {name=l29 lab=rst4_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1700 200 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_ }
T {x12 buf_2: fb driver: isolates q0 from the ~100 um wire to the PFD} 1640 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l30 lab=q0}
C {devices/lab_pin.sym} 1740 200 2 0 {name=l31 lab=fb}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l32 lab=ck}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l33 lab=vss}
T {C1 10f: ck, ~60 um of Metal2 along the row} 1230 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 800 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1450 770 0 0 {name=l34 lab=rst_n}
C {devices/lab_pin.sym} 1450 830 0 0 {name=l35 lab=vss}
T {C2 10f: rst_n, ~60 um along the row} 1480 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 800 0 0 {name=C3 model=cparasitic C=3.4f spiceprefix=X}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l36 lab=d0}
C {devices/lab_pin.sym} 1700 830 0 0 {name=l37 lab=vss}
T {C3 3.4f: d0, ~20 um from the gate to flop 0} 1730 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1950 800 0 0 {name=C4 model=cparasitic C=3.4f spiceprefix=X}
C {devices/lab_pin.sym} 1950 770 0 0 {name=l38 lab=q0}
C {devices/lab_pin.sym} 1950 830 0 0 {name=l39 lab=vss}
T {C4 3.4f: q0, ~8 um to flop 1 and ~12 um to the fb buffer} 1980 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=C5 model=cparasitic C=1.35f spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l40 lab=q1}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l41 lab=vss}
T {C5 1.35f: q1, ~8 um to flop 2} 1230 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 1000 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1450 970 0 0 {name=l42 lab=q2}
C {devices/lab_pin.sym} 1450 1030 0 0 {name=l43 lab=vss}
T {C6 5f: q2, ~30 um: flop 3 and the tap back to the gate} 1480 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1000 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1700 970 0 0 {name=l44 lab=q3}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l45 lab=vss}
T {C7 5f: q3, ~30 um: flop 4 and the tap} 1730 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1950 1000 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1950 970 0 0 {name=l46 lab=q4}
C {devices/lab_pin.sym} 1950 1030 0 0 {name=l47 lab=vss}
T {C8 5f: q4, ~30 um: the tap back to the gate} 1980 990 0 0 0.2 0.2 {}
