v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vc_preset: presets the loop's control voltage vctrl during the band search to the level at which the ring's load carries a fixed current.} -400 -700 0 0 0.25 0.25 {}
T {Ports: preset_n (in) low = preset on: vctrl tied to the replica node x; high = vctrl left open (only off-switch leakage);} -400 -675 0 0 0.25 0.25 {}
T {vctrl (inout) the loop filter node (C1); vdd, vss 1.2 V supply. Both gate senses are made here (xinv), DR-8.} -400 -650 0 0 0.25 0.25 {}
T {Level (R-8): Mrep is a copy of one side of a ring stage's symmetric load (both PMOS, same L), diode-connected, fed by a kit resistor:} -400 -625 0 0 0.25 0.25 {}
T {x = vdd - Vsg_load(I_pre), I_pre = x / Rset. At vctrl = x a stage's low side carries I_pre, so the preset holds the ring} -400 -600 0 0 0.25 0.25 {}
T {at a tail current I_D = I_pre (~0.3 mA at tt) set by the resistor, not by the corner: the level follows the load's threshold,} -400 -575 0 0 0.25 0.25 {}
T {and the ring's frequency there (~I_D / (C V_swing)) spreads 1.9x over corners and temperature, against 2.7x at a fixed margin above} -400 -550 0 0 0.25 0.25 {}
T {the tail-saturation point. The ring bench measures the level's margin above that point (preset_margin_mv) at every corner.} -400 -525 0 0 0.25 0.25 {}
T {Pull-in: Thevenin at x = 1/gm(Mrep) || Rset + pass gate ~ 0.7 kOhm: tau ~ 50 ns on C1 = 66 pF (benches/vc_preset.sp measures it).} -400 -500 0 0 0.25 0.25 {}
T {Off: header and footer cut the replica's current, Mpu lifts x to vdd, and the NMOS switch leaks only its deep-off current into vctrl (benches/vc_preset.sp).} -400 -475 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -350 0 0 {name=p1 lab=preset_n}
C {devices/iopin.sym} -400 -320 0 0 {name=p2 lab=vctrl}
C {devices/iopin.sym} -400 -290 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p4 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -100 0 0 {name=xinv VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -240 -100 0 0 {name=l1 lab=preset_n}
C {devices/lab_pin.sym} -160 -100 0 0 {name=l2 lab=preset}
T {xinv inv_1: preset = not preset_n, the second gate sense} -260 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -320 0 0 {name=Mh l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=4.56p ps=33.64u pd=27.04u}
C {devices/lab_pin.sym} 120 -350 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -290 0 0 {name=l4 lab=ntop}
C {devices/lab_pin.sym} 80 -320 0 0 {name=l5 lab=preset_n}
C {devices/lab_pin.sym} 120 -320 0 0 {name=l6 lab=vdd}
T {Mh W=24u L=0.13u ng=8: header, ~25 Ohm on: ~7 mV of drop at I_pre (a shift of the level, nearly the same at every corner)} 140 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=Mrep l=0.26u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=4.56p ps=33.64u pd=27.04u}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l7 lab=ntop}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l8 lab=x}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l10 lab=vdd}
T {Mrep W=24u L=0.26u ng=8: the two load devices of one stage side (2 x 12u/0.26u ng=4), same L and finger width (3u): Vsg tracks the load's;} 140 -220 0 0 0.2 0.2 {}
T {~0.3 mA at tt (0.33 mW, only while preset_n is low); 1/gm ~ 0.5 kOhm} 140 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 -80 0 0 {name=Rset w=2u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 -110 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l12 lab=nbot}
T {Rset rppd w=2u l=10u (~1.4 kOhm): sets I_pre = x / Rset; its length is the preset's one design variable: on the drawn vco 10u puts band 0 at 1.063 GHz (slow -40 C) and band 7 at 0.564 GHz (fast 125 C) at the preset, 6 % inside both ends (13u: 0.90 GHz, 11u: 1.003 GHz at slow -40 C; docs/notes/ring.md)} 150 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=Mf l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {devices/lab_pin.sym} 120 10 0 0 {name=l13 lab=nbot}
C {devices/lab_pin.sym} 120 70 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 80 40 0 0 {name=l15 lab=preset}
C {devices/lab_pin.sym} 120 40 0 0 {name=l16 lab=vss}
T {Mf W=12u ng=4: footer, ~35 Ohm on (~2% of Rset); off cuts the replica's current} 140 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -40 0 0 {name=Mpn l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l18 lab=vctrl}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l19 lab=preset}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l20 lab=vss}
T {Mpn W=12u L=0.13u ng=4: NMOS pass switch x -> vctrl (x <= 0.62 V: Vgs >= 0.5 V on); ~0.2 kOhm on, against the node's ~0.5 kOhm. A CMOS gate leaked 5.9 nA at fast 125 C through its PMOS at Vgs ~ 0} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=Mpu l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 520 70 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 520 130 0 0 {name=l22 lab=x}
C {devices/lab_pin.sym} 480 100 0 0 {name=l23 lab=preset}
C {devices/lab_pin.sym} 520 100 0 0 {name=l24 lab=vdd}
T {Mpu W=0.5u: with the preset off, holds x at vdd, so the off NMOS pass gate sees Vgs = -vctrl (deep off) and no PMOS sits at Vgs = 0 beside vctrl} 540 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -40 0 0 {name=Cwx model=cparasitic C=1.7f spiceprefix=X}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} 800 -10 0 0 {name=l26 lab=vss}
T {1.7 fF: ~10 um Metal2, x to the pass gate} 820 -50 0 0 0.2 0.2 {}
