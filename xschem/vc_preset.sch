v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vc_preset: presets the loop's control voltage vctrl to a kit-resistor divider mid-window during the band search.} -400 -600 0 0 0.25 0.25 {}
T {Ports: preset_n (in) low = preset on: vctrl tied to the divider tap; high = vctrl left open (only off-switch leakage);} -400 -575 0 0 0.25 0.25 {}
T {vctrl (inout) the loop filter node (C1); vdd, vss 1.2 V supply. Both gate senses are made here (xinv), DR-8.} -400 -550 0 0 0.25 0.25 {}
T {Divider: rppd w=1u, tap = vdd * R_bot/(R_top+R_bot) ~ 0.55 V at tt (R_top l=46.6u, R_bot l=41.4u: to move the preset,} -400 -525 0 0 0.25 0.25 {}
T {change the two lengths only, keeping l_top + l_bot = 88u for the same ~50 uA and the same pull-in time).} -400 -500 0 0 0.25 0.25 {}
T {rppd: ratio set by lengths, 170 ppm/K, so the tap tracks vdd and not temperature. Off: header and footer cut} -400 -475 0 0 0.25 0.25 {}
T {the divider current to leakage; the pass gate then leaks ~1 pA from vctrl at tt, 0.14-0.29 nA at ss 125 C.} -400 -450 0 0 0.25 0.25 {}
T {Sized for tt 1.2 V 27 C, C1 = 30 pF: tau = (R_top||R_bot + R_pass) * C1 ~ 0.2 us: within 5 mV in ~0.95 us at tt.} -400 -425 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -350 0 0 {name=p1 lab=preset_n}
C {devices/iopin.sym} -400 -320 0 0 {name=p2 lab=vctrl}
C {devices/iopin.sym} -400 -290 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p4 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -100 0 0 {name=xinv VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -240 -100 0 0 {name=l1 lab=preset_n}
C {devices/lab_pin.sym} -160 -100 0 0 {name=l2 lab=preset}
T {xinv inv_1: preset = not preset_n, the second gate sense} -260 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=Mh l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l4 lab=ntop}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l5 lab=preset_n}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l6 lab=vdd}
T {Mh W=2u: header, ~0.1 kOhm on (<1% of R_top); off cuts the divider} 140 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 -80 0 0 {name=Rtop w=1u l=46.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 -110 0 0 {name=l7 lab=ntop}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l8 lab=tap}
T {Rtop rppd w=1u l=46.6u: ~12.2 kOhm (260 Ohm/sq)} 150 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 40 0 0 {name=Rbot w=1u l=41.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 10 0 0 {name=l9 lab=tap}
C {devices/lab_pin.sym} 120 70 0 0 {name=l10 lab=nbot}
T {Rbot rppd w=1u l=41.4u: ~10.8 kOhm; 50 uA through both at tt} 150 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=Mf l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 120 130 0 0 {name=l11 lab=nbot}
C {devices/lab_pin.sym} 120 190 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 80 160 0 0 {name=l13 lab=preset}
C {devices/lab_pin.sym} 120 160 0 0 {name=l14 lab=vss}
T {Mf W=2u: footer, ~0.1 kOhm on (<1% of R_bot); off cuts the divider} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -40 0 0 {name=Mpn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l15 lab=tap}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l16 lab=vctrl}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l17 lab=preset}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l18 lab=vss}
T {Mpn, Mpp W=4u L=0.13u: pass gate tap -> vctrl; 4u: on resistance ~0.5 kOhm << R_top||R_bot = 5.8 kOhm; off leakage ~1 pA at tt} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=Mpp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 520 70 0 0 {name=l19 lab=tap}
C {devices/lab_pin.sym} 520 130 0 0 {name=l20 lab=vctrl}
C {devices/lab_pin.sym} 480 100 0 0 {name=l21 lab=preset_n}
C {devices/lab_pin.sym} 520 100 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 800 -40 0 0 {name=Cwtap model=cparasitic C=1.7f spiceprefix=X}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l23 lab=tap}
C {devices/lab_pin.sym} 800 -10 0 0 {name=l24 lab=vss}
T {1.7 fF: ~10 um Metal2, tap to the pass gate} 820 -50 0 0 0.2 0.2 {}
