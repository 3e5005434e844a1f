v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tristate phase-frequency detector of kit NAND cells (9-gate NAND-latch form) with a delayed reset.} -400 -700 0 0 0.25 0.25 {}
T {Ports: ref (in) reference clock, rising edge counts; fb (in) divided clock, rising edge counts;} -400 -675 0 0 0.25 0.25 {}
T {rst_n (in) low holds up and dn low (pumps off) and clears both latches; up (out) high while ref leads;} -400 -650 0 0 0.25 0.25 {}
T {up_b (out) complement of up; dn (out) high while fb leads; dn_b (out) complement of dn; vdd, vss 1.2 V supply.} -400 -625 0 0 0.25 0.25 {}
T {Sized for tt 1.2 V 27 C, 50 MHz ref, each output driving ~20 fF (two cp switch pairs) at the top.} -400 -600 0 0 0.25 0.25 {}
T {Reset path xrs -> xd1 -> xd2 -> rstd sets the overlap (up and dn both high at zero error): 164 ps at tt,} -400 -575 0 0 0.25 0.25 {}
T {241 ps at ss 1.14 V 125 C (limit 250), 115 ps at ff 1.26 V -40 C (no dead zone); benches/pfd.sp.} -400 -550 0 0 0.25 0.25 {}
T {up goes to the pumps' dn inputs and dn to their up inputs at the top (a leading ref lowers vctrl).} -400 -525 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -450 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 -420 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -400 -390 0 0 {name=p3 lab=rst_n}
C {devices/opin.sym} -400 -360 0 0 {name=p4 lab=up}
C {devices/opin.sym} -400 -330 0 0 {name=p5 lab=up_b}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=dn}
C {devices/opin.sym} -400 -270 0 0 {name=p7 lab=dn_b}
C {devices/iopin.sym} -400 -240 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -210 0 0 {name=p9 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -200 0 0 {name=xir VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -240 -200 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} -160 -200 0 0 {name=l2 lab=ri}
T {xir inv_1: inverts ref so the falling-edge latch counts its rising edge; one small input load} -260 -130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 -200 0 0 {name=xar VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -60 -220 0 0 {name=l3 lab=ri}
C {devices/lab_pin.sym} -60 -180 0 0 {name=l4 lab=ub}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l5 lab=ar}
T {xar nand2_1: edge gate, ar rises when the inverted input falls (the counted edge)} -60 -130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 -200 0 0 {name=xbr VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 140 -220 0 0 {name=l6 lab=ar}
C {devices/lab_pin.sym} 140 -180 0 0 {name=l7 lab=cr}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l8 lab=br}
T {xbr, xcr: arming latch, cleared by rstd} 140 -130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 -80 0 0 {name=xcr VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 140 -100 0 0 {name=l9 lab=br}
C {devices/lab_pin.sym} 140 -60 0 0 {name=l10 lab=rstd}
C {devices/lab_pin.sym} 260 -80 0 0 {name=l11 lab=cr}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 -200 0 0 {name=xgr VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 340 -240 0 0 {name=l12 lab=ar}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l13 lab=br}
C {devices/lab_pin.sym} 340 -160 0 0 {name=l14 lab=rstd}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l15 lab=ub}
T {xgr nand3_1: output gate, ub low = up on} 340 -130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -260 0 0 {name=xpr VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 560 -260 0 0 {name=l16 lab=ub}
C {devices/lab_pin.sym} 640 -260 0 0 {name=l17 lab=o1}
T {xpr inv_1: buffers ub so the NAND3 sees one small load and switches full swing} 540 -190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 760 -260 0 0 {name=xrr VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 720 -260 0 0 {name=l18 lab=o1}
C {devices/lab_pin.sym} 800 -260 0 0 {name=l19 lab=o1n}
T {xrr inv_1 + xqr inv_2: up = not ub} 700 -190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 920 -260 0 0 {name=xqr VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 880 -260 0 0 {name=l20 lab=o1n}
C {devices/lab_pin.sym} 960 -260 0 0 {name=l21 lab=up}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=Mtnr l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l22 lab=o1}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l23 lab=t1}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l25 lab=vss}
T {Mtnr W=0.5u, Mtpr W=1.2u: always-on pass gate, stands in for the xrr delay} 640 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 40 0 0 {name=Mtpr l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 620 10 0 0 {name=l26 lab=o1}
C {devices/lab_pin.sym} 620 70 0 0 {name=l27 lab=t1}
C {devices/lab_pin.sym} 580 40 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 620 40 0 0 {name=l29 lab=vdd}
T {Mtpr W=1.2u passes the rising edge, Mtnr W=0.5u the falling one: set so up/up_b cross at 0.60 V on both edges (tt)} 640 20 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 760 -80 0 0 {name=xsr VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 720 -80 0 0 {name=l30 lab=t1}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l31 lab=up_b}
T {xsr inv_2: drives up_b; xqr drives up: ~20 fF of pump gates plus wire each} 700 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 50 0 0 {name=Cwub model=cparasitic C=1.7f spiceprefix=X}
C {devices/lab_pin.sym} 900 20 0 0 {name=l32 lab=ub}
C {devices/lab_pin.sym} 900 80 0 0 {name=l33 lab=vss}
T {1.7 fF: ~10 um Metal2, output gate to its two drivers} 920 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 50 0 0 {name=Cwar model=cparasitic C=1.7f spiceprefix=X}
C {devices/lab_pin.sym} 1100 20 0 0 {name=l34 lab=ar}
C {devices/lab_pin.sym} 1100 80 0 0 {name=l35 lab=vss}
T {1.7 fF: ~10 um Metal2 to the middle reset NAND4} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 50 0 0 {name=Cwbr model=cparasitic C=1.7f spiceprefix=X}
C {devices/lab_pin.sym} 1300 20 0 0 {name=l36 lab=br}
C {devices/lab_pin.sym} 1300 80 0 0 {name=l37 lab=vss}
T {1.7 fF: ~10 um Metal2 to the middle reset NAND4} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 500 0 0 {name=xif VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -240 500 0 0 {name=l38 lab=fb}
C {devices/lab_pin.sym} -160 500 0 0 {name=l39 lab=fi}
T {xif inv_1: inverts fb so the falling-edge latch counts its rising edge; one small input load} -260 570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 500 0 0 {name=xaf VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -60 480 0 0 {name=l40 lab=fi}
C {devices/lab_pin.sym} -60 520 0 0 {name=l41 lab=db}
C {devices/lab_pin.sym} 60 500 0 0 {name=l42 lab=af}
T {xaf nand2_1: edge gate, af rises when the inverted input falls (the counted edge)} -60 570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 500 0 0 {name=xbf VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 140 480 0 0 {name=l43 lab=af}
C {devices/lab_pin.sym} 140 520 0 0 {name=l44 lab=cf}
C {devices/lab_pin.sym} 260 500 0 0 {name=l45 lab=bf}
T {xbf, xcf: arming latch, cleared by rstd} 140 570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 620 0 0 {name=xcf VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 140 600 0 0 {name=l46 lab=bf}
C {devices/lab_pin.sym} 140 640 0 0 {name=l47 lab=rstd}
C {devices/lab_pin.sym} 260 620 0 0 {name=l48 lab=cf}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 500 0 0 {name=xgf VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 340 460 0 0 {name=l49 lab=af}
C {devices/lab_pin.sym} 340 500 0 0 {name=l50 lab=bf}
C {devices/lab_pin.sym} 340 540 0 0 {name=l51 lab=rstd}
C {devices/lab_pin.sym} 460 500 0 0 {name=l52 lab=db}
T {xgf nand3_1: output gate, db low = dn on} 340 570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 440 0 0 {name=xpf VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 560 440 0 0 {name=l53 lab=db}
C {devices/lab_pin.sym} 640 440 0 0 {name=l54 lab=o2}
T {xpf inv_1: buffers db so the NAND3 sees one small load and switches full swing} 540 510 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 760 440 0 0 {name=xrf VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 720 440 0 0 {name=l55 lab=o2}
C {devices/lab_pin.sym} 800 440 0 0 {name=l56 lab=o2n}
T {xrf inv_1 + xqf inv_2: dn = not db} 700 510 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 920 440 0 0 {name=xqf VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 880 440 0 0 {name=l57 lab=o2n}
C {devices/lab_pin.sym} 960 440 0 0 {name=l58 lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 620 0 0 {name=Mtnf l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 620 590 0 0 {name=l59 lab=o2}
C {devices/lab_pin.sym} 620 650 0 0 {name=l60 lab=t2}
C {devices/lab_pin.sym} 580 620 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 620 620 0 0 {name=l62 lab=vss}
T {Mtnf W=0.5u, Mtpf W=1.2u: always-on pass gate, stands in for the xrf delay} 640 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 740 0 0 {name=Mtpf l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 620 710 0 0 {name=l63 lab=o2}
C {devices/lab_pin.sym} 620 770 0 0 {name=l64 lab=t2}
C {devices/lab_pin.sym} 580 740 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 620 740 0 0 {name=l66 lab=vdd}
T {Mtpf W=1.2u passes the rising edge, Mtnf W=0.5u the falling one: set so dn/dn_b cross at 0.60 V on both edges (tt)} 640 720 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 760 620 0 0 {name=xsf VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 720 620 0 0 {name=l67 lab=t2}
C {devices/lab_pin.sym} 800 620 0 0 {name=l68 lab=dn_b}
T {xsf inv_2: drives dn_b; xqf drives dn: ~20 fF of pump gates plus wire each} 700 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 750 0 0 {name=Cwdb model=cparasitic C=1.7f spiceprefix=X}
C {devices/lab_pin.sym} 900 720 0 0 {name=l69 lab=db}
C {devices/lab_pin.sym} 900 780 0 0 {name=l70 lab=vss}
T {1.7 fF: ~10 um Metal2, output gate to its two drivers} 920 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 750 0 0 {name=Cwaf model=cparasitic C=1.7f spiceprefix=X}
C {devices/lab_pin.sym} 1100 720 0 0 {name=l71 lab=af}
C {devices/lab_pin.sym} 1100 780 0 0 {name=l72 lab=vss}
T {1.7 fF: ~10 um Metal2 to the middle reset NAND4} 1120 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 750 0 0 {name=Cwbf model=cparasitic C=1.7f spiceprefix=X}
C {devices/lab_pin.sym} 1300 720 0 0 {name=l73 lab=bf}
C {devices/lab_pin.sym} 1300 780 0 0 {name=l74 lab=vss}
T {1.7 fF: ~10 um Metal2 to the middle reset NAND4} 1320 740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 0 170 0 0 {name=xrs VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -60 110 0 0 {name=l75 lab=ar}
C {devices/lab_pin.sym} -60 150 0 0 {name=l76 lab=af}
C {devices/lab_pin.sym} -60 190 0 0 {name=l77 lab=br}
C {devices/lab_pin.sym} -60 230 0 0 {name=l78 lab=bf}
C {devices/lab_pin.sym} 60 170 0 0 {name=l79 lab=rs}
T {xrs nand4_1: rs falls when both sides are set; edge inputs ar, af on the top of the stack (br, bf are already high then), so either side arriving last sees the same stack} -60 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 150 0 0 {name=xd1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 140 130 0 0 {name=l80 lab=rs}
C {devices/lab_pin.sym} 140 170 0 0 {name=l81 lab=rst_n}
C {devices/lab_pin.sym} 260 150 0 0 {name=l82 lab=d1}
T {xd1 nand2_1: delay stage; rst_n low forces rstd low (clear, outputs off)} 140 220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 150 0 0 {name=xd2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 360 150 0 0 {name=l83 lab=d1}
C {devices/lab_pin.sym} 440 150 0 0 {name=l84 lab=rstd}
T {xd2 inv_2: drives rstd, 4 gate inputs + 25 um of wire; 2 inversions in all} 340 220 0 0 0.2 0.2 {}
T {Overlap: NAND4 + xd1 + xd2 + output gate. Tried: xd1 + inv_1 (185 ps at tt), xd1 + inv_1/inv_1/inv_2 (219 ps); xd1 + inv_2 gives ~167 ps.} 200 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 180 0 0 {name=Cwrs model=cparasitic C=1.7f spiceprefix=X}
C {devices/lab_pin.sym} 900 150 0 0 {name=l85 lab=rs}
C {devices/lab_pin.sym} 900 210 0 0 {name=l86 lab=vss}
T {1.7 fF: ~10 um Metal2, rs to xd1} 920 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 180 0 0 {name=Cwrstd model=cparasitic C=4.2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 150 0 0 {name=l87 lab=rstd}
C {devices/lab_pin.sym} 1100 210 0 0 {name=l88 lab=vss}
T {4.2 fF: ~25 um Metal2, rstd to both halves (4 gate inputs)} 1120 170 0 0 0.2 0.2 {}
