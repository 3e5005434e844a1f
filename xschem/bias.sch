v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: Maneatis replica bias generator of the self-biased ring.} -400 -700 0 0 0.25 0.25 {}
T {Ports: vctrl (in) control voltage, the swing floor of the ring loads; iprop (in) proportional pump current,} -400 -680 0 0 0.25 0.25 {}
T {  enters the Vbp half-replica outside the amplifier loop; vbn (out) ring tail gate; vbp (out) ring load gate,} -400 -660 0 0 0.25 0.25 {}
T {  vbp = vctrl + R_eff * I_prop, R_eff = R_h + RH (half-replica 1/gm plus a kit resistor); vdd, vss.} -400 -640 0 0 0.25 0.25 {}
T {Loop: the PMOS pair MA2 (vrep) / MA3 (vctrl) into the NMOS mirror MA4/MA5; MA6 (gate ax) into the diode MA10; MA11 into} -400 -620 0 0 0.25 0.25 {}
T {  the vbn diode MA7 sets vbn so that the replica MR1..MR4 (6x a ring half-cell) swings to vctrl: every ring tail on vbn} -400 -600 0 0 0.25 0.25 {}
T {  then carries I_D with its load floor at vctrl. The pair's tail MA1 hangs on ay with MA10/MA11: it carries I_D/2 and} -400 -580 0 0 0.25 0.25 {}
T {  tracks vbn's own current, so ax = am at balance at every vctrl (no systematic offset).} -400 -560 0 0 0.25 0.25 {}
T {Why a PMOS pair: the lock range reaches vctrl 0.27 V (slow -40 C), where an NMOS pair has no headroom (its tail on vbn} -400 -540 0 0 0.25 0.25 {}
T {  left saturation below ~0.48 V); at the range's top (vdd - vctrl >= 0.43 V) the PMOS pair runs in weak inversion} -400 -520 0 0 0.25 0.25 {}
T {  with its n-well on its source (ac), its tail saturated down to vdd - vctrl = 0.43 V.} -400 -500 0 0 0.25 0.25 {}
T {Sized at tt, vctrl 0.51 V: I_D 0.35 mA; cell current ~9 I_D (replica 6 I_D, Vbp half-replica 2 I_D, amplifier 1.25 I_D):} -400 -480 0 0 0.25 0.25 {}
T {  3.8 mW at 0.51 V. Sized for the bias's noise (row rj): the replica and half-replica are exact copies of the ring's} -400 -460 0 0 0.25 0.25 {}
T {  half-cell fingers (3u, L as the ring's), so their flicker falls as 1/sqrt(area) at the ring's current density.} -400 -440 0 0 0.25 0.25 {}
T {MS1..MS3 start-up: all nodes at 0 is a rest state (no tail current); MS3 pulls ay low (MA11, MA1 on) until vbn is up.} -400 -420 0 0 0.25 0.25 {}
T {Wire loads: cparasitic from a ~80 um x 60 um floorplan beside the ring (replica m=24, pair 2 x 24 fingers of 4u/1u,} -400 -400 0 0 0.25 0.25 {}
T {  CC 41 um square over the devices), Metal2 0.169 fF/um.} -400 -380 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=iprop}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MR1 l=0.26u w=12u ng=4 m=24 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=rt}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MR1 12u/0.26u ng=4 m=24: replica tail at 6 I_D: 6x the ring tail's 48u ng=16 at its 3u fingers and L; its gate noise lands on every tail at once, so area (3x the m=8 copy) buys 1/sqrt(3) of its flicker} 100 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MR2 l=0.13u w=3u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=vrep}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=rt}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {MR2 3u/0.13u m=24: replica input, gate at vdd (fully on): 6x the 12u ng=4 pair device} 800 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MR3 l=0.26u w=3u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=vrep}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 lab=vrep}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 lab=vdd}
T {MR3 3u/0.26u m=24: replica diode load: 6x a 12u ng=4 load PMOS (same L and fingers: the swing must match the ring)} 1500 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MR4 l=0.26u w=3u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 20 210 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 240 0 0 {name=l14 lab=vctrl}
C {devices/lab_pin.sym} 20 270 0 1 {name=l15 lab=vrep}
C {devices/lab_pin.sym} 20 240 0 1 {name=l16 lab=vdd}
T {MR4 3u/0.26u m=24: replica bias load, gate at vctrl: 6x a 12u ng=4 load PMOS} 100 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 240 0 0 {name=MA1 l=0.26u w=72u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=14.58p ad=13.68p ps=87.72u pd=81.12u}
C {devices/lab_pin.sym} 720 210 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 680 240 0 0 {name=l18 lab=ay}
C {devices/lab_pin.sym} 720 270 0 1 {name=l19 lab=ac}
C {devices/lab_pin.sym} 720 240 0 1 {name=l20 lab=vdd}
T {MA1 72u/0.26u ng=24: pair tail at I_D/2 (2x MA10): wide for a low vdsat, saturated over the lock range at both temperature ends (worst at slow 125 C, vctrl 0.669 V)} 800 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 240 0 0 {name=MA2 l=1u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=19.44p ad=18.24p ps=113.72u pd=105.12u}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l21 lab=ac}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l22 lab=vrep}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l23 lab=am}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l24 lab=ac}
T {MA2 96u/1u ng=24 (4u fingers): pair, vrep side, into the diode MA4; weak inversion at the range's top for headroom; 96 um2 of gate for its flicker; n-well on ac (no body effect: ~25 mV of headroom)} 1500 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MA3 l=1u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=19.44p ad=18.24p ps=113.72u pd=105.12u}
C {devices/lab_pin.sym} 20 450 0 1 {name=l25 lab=ac}
C {devices/lab_pin.sym} -20 480 0 0 {name=l26 lab=vctrl}
C {devices/lab_pin.sym} 20 510 0 1 {name=l27 lab=ax}
C {devices/lab_pin.sym} 20 480 0 1 {name=l28 lab=ac}
T {MA3 96u/1u ng=24: pair, vctrl side (output side): vctrl up pushes ax up, raises vbn; as MA2} 100 430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=MA4 l=1u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.88p ad=2.88p ps=17.44u pd=17.44u}
C {devices/lab_pin.sym} 720 450 0 1 {name=l29 lab=am}
C {devices/lab_pin.sym} 680 480 0 0 {name=l30 lab=am}
C {devices/lab_pin.sym} 720 510 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 480 0 1 {name=l32 lab=vss}
T {MA4 12u/1u ng=3: mirror diode at I_D/4; narrow enough that am and ax sit above the mirror's vdsat at the top of the range (125 C)} 800 430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=MA5 l=1u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.88p ad=2.88p ps=17.44u pd=17.44u}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l33 lab=ax}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l34 lab=am}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l36 lab=vss}
T {MA5 12u/1u ng=3: mirror output, as MA4; ax is the dominant (compensated) node} 1500 430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MA6 l=1u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.88p ad=2.88p ps=17.44u pd=17.44u}
C {devices/lab_pin.sym} 20 690 0 1 {name=l37 lab=ay}
C {devices/lab_pin.sym} -20 720 0 0 {name=l38 lab=ax}
C {devices/lab_pin.sym} 20 750 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 720 0 1 {name=l40 lab=vss}
T {MA6 12u/1u ng=3: second stage: MA5's size at MA5's current (I_D/4) at balance, so ax = am} 100 670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 720 0 0 {name=MA10 l=0.26u w=36u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.74p ad=6.84p ps=47.16u pd=40.56u}
C {devices/lab_pin.sym} 720 690 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 680 720 0 0 {name=l42 lab=ay}
C {devices/lab_pin.sym} 720 750 0 1 {name=l43 lab=ay}
C {devices/lab_pin.sym} 720 720 0 1 {name=l44 lab=vdd}
T {MA10 36u/0.26u ng=12: diode at I_D/4; short L keeps the ay pole (MA10, MA11, MA1 gates) far above the loop's unity gain} 800 670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 720 0 0 {name=MA11 l=0.26u w=72u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=14.58p ad=13.68p ps=87.72u pd=81.12u}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l46 lab=ay}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l47 lab=vbn}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l48 lab=vdd}
T {MA11 72u/0.26u ng=24: 2x MA10: drives vbn with MA7's I_D/2} 1500 670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MA7 l=0.26u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=4.56p ps=33.64u pd=27.04u}
C {devices/lab_pin.sym} 20 930 0 1 {name=l49 lab=vbn}
C {devices/lab_pin.sym} -20 960 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 20 990 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l52 lab=vss}
T {MA7 24u/0.26u ng=8: vbn diode: half a ring tail at its fingers, low-impedance vbn (1/gm) against ring kickback} 100 910 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 960 0 0 {name=MP1 l=0.26u w=12u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {devices/lab_pin.sym} 720 930 0 1 {name=l53 lab=pt}
C {devices/lab_pin.sym} 680 960 0 0 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 720 990 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 720 960 0 1 {name=l56 lab=vss}
T {MP1 12u/0.26u ng=4 m=8: Vbp half-replica tail at 2 I_D: 2x the ring tail at its fingers (tail-to-load 4:1 as the ring's); R_h = 1/(gm3+gm4) falls with its size} 800 910 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 960 0 0 {name=MP2 l=0.13u w=3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l57 lab=vh}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l59 lab=pt}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l60 lab=vss}
T {MP2 3u/0.13u m=8: Vbp half-replica input, gate at vdd: 2x the pair device} 1500 910 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP3 l=0.26u w=3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l62 lab=vh}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l63 lab=vh}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l64 lab=vdd}
T {MP3 3u/0.26u m=8: Vbp load, diode: 2x a load PMOS at its fingers (no narrow-width trim needed); R_h ~0.22 kOhm at the lock point (tt)} 100 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=MP4 l=0.26u w=3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l66 lab=vh}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l67 lab=vh}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l68 lab=vdd}
T {MP4 3u/0.26u m=8: Vbp load, diode: same density and L as the ring loads, vh = vctrl in DC} 800 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MS1 l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l71 lab=sx}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l72 lab=vdd}
T {MS1 0.15u/3u ng=1: start-up pull-up: always on, ~1 uA (long, narrow): keeps the kick on until the amplifier's tail runs} 1500 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MS2 l=0.26u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l73 lab=sx}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l74 lab=vbn}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l76 lab=vss}
T {MS2 12u/0.26u ng=4: start-up sense: holds sx low once vbn is up, down to vbn 0.23 V (the range's top at 125 C)} 100 1390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1440 0 0 {name=MS3 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 720 1410 0 1 {name=l77 lab=ay}
C {devices/lab_pin.sym} 680 1440 0 0 {name=l78 lab=sx}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 720 1440 0 1 {name=l80 lab=vss}
T {MS3 4u/0.26u ng=1: start-up kick: pulls ay low (MA11 and MA1 on) while vbn sits at 0} 800 1390 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1750 0 0 {name=CC model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1720 0 1 {name=l81 lab=cz}
C {devices/lab_pin.sym} 0 1780 0 1 {name=l82 lab=vss}
T {CC: 2.5 pF (41u square): dominant pole at ax, to vss (MA6's source) through RZ; loop unity gain 12-200 MHz over the corners and the lock range} 60 1730 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 700 1750 0 0 {name=RZ w=1e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 1720 0 1 {name=l83 lab=ax}
C {devices/lab_pin.sym} 700 1780 0 1 {name=l84 lab=cz}
T {RZ: rppd 1u x 1u, ~330 Ohm: a zero at ~190 MHz in CC's branch: phase lead at the low end of the range, where the loop is fastest (fast -40 C: PM 30 deg without it); PM >= 48 deg over the lock range at every corner} 760 1730 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1400 1750 0 0 {name=RS w=1e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1720 0 1 {name=l85 lab=iprop}
C {devices/lab_pin.sym} 1400 1780 0 1 {name=l86 lab=vbp}
T {RS: iprop strap, ~330 Ohm: iprop a port of its own, 10 mV at 30 uA} 1460 1730 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2100 1750 0 0 {name=RH w=1e-6 l=18.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 1720 0 1 {name=l87 lab=vbp}
C {devices/lab_pin.sym} 2100 1780 0 1 {name=l88 lab=vh}
T {RH: rppd 1u x 18.8u, ~4.9 kOhm: R_eff = R_h + RH ~ 5.1 kOhm at the lock point (tt 0.51 V); the half-replica's noise sees only R_h, RH adds its 4kTR alone; iprop crosses it to vh, vbp = vh + RH I_prop} 2160 1730 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 1950 0 0 {name=CW1 model=cparasitic C=34f spiceprefix=X}
C {devices/lab_pin.sym} 0 1920 0 1 {name=l89 lab=vbn}
C {devices/lab_pin.sym} 0 1980 0 1 {name=l90 lab=vss}
T {CW1: vbn: 200 um Metal2 inside the cell (MR1 96 fingers in two rows, MP1, MA7, MA11, MS2, the port) x 0.169 fF/um} 60 1930 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 700 1950 0 0 {name=CW2 model=cparasitic C=5.1f spiceprefix=X}
C {devices/lab_pin.sym} 700 1920 0 1 {name=l91 lab=vbp}
C {devices/lab_pin.sym} 700 1980 0 1 {name=l92 lab=vss}
T {CW2: vbp: 30 um x 0.169 fF/um} 760 1930 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1950 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1400 1920 0 1 {name=l93 lab=vrep}
C {devices/lab_pin.sym} 1400 1980 0 1 {name=l94 lab=vss}
T {CW3: vrep: 120 um (MR2..MR4 m=24, MA2's gate) x 0.169 fF/um} 1460 1930 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1950 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2100 1920 0 1 {name=l95 lab=ax}
C {devices/lab_pin.sym} 2100 1980 0 1 {name=l96 lab=vss}
T {CW4: ax: 60 um (MA3, MA5, MA6, RZ) x 0.169 fF/um} 2160 1930 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 2150 0 0 {name=CW5 model=cparasitic C=17f spiceprefix=X}
C {devices/lab_pin.sym} 0 2120 0 1 {name=l97 lab=vctrl}
C {devices/lab_pin.sym} 0 2180 0 1 {name=l98 lab=vss}
T {CW5: vctrl: 100 um (port, MR4 gates, MA3's gate) x 0.169 fF/um} 60 2130 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 700 2150 0 0 {name=CW6 model=cparasitic C=6.8f spiceprefix=X}
C {devices/lab_pin.sym} 700 2120 0 1 {name=l99 lab=am}
C {devices/lab_pin.sym} 700 2180 0 1 {name=l100 lab=vss}
T {CW6: am: 40 um (MA2, MA4, MA5) x 0.169 fF/um} 760 2130 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2150 0 0 {name=CW7 model=cparasitic C=5.1f spiceprefix=X}
C {devices/lab_pin.sym} 1400 2120 0 1 {name=l101 lab=iprop}
C {devices/lab_pin.sym} 1400 2180 0 1 {name=l102 lab=vss}
T {CW7: iprop: 30 um x 0.169 fF/um} 1460 2130 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2150 0 0 {name=CW8 model=cparasitic C=6.8f spiceprefix=X}
C {devices/lab_pin.sym} 2100 2120 0 1 {name=l103 lab=vh}
C {devices/lab_pin.sym} 2100 2180 0 1 {name=l104 lab=vss}
T {CW8: vh: 40 um (MP2..MP4, RH) x 0.169 fF/um} 2160 2130 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 2350 0 0 {name=CW9 model=cparasitic C=13.5f spiceprefix=X}
C {devices/lab_pin.sym} 0 2320 0 1 {name=l105 lab=ay}
C {devices/lab_pin.sym} 0 2380 0 1 {name=l106 lab=vss}
T {CW9: ay: 80 um (MA6, MA10, MA11, MA1 gates, MS3) x 0.169 fF/um} 60 2330 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 700 2350 0 0 {name=CW10 model=cparasitic C=12f spiceprefix=X}
C {devices/lab_pin.sym} 700 2320 0 1 {name=l107 lab=ac}
C {devices/lab_pin.sym} 700 2380 0 1 {name=l108 lab=vss}
T {CW10: ac: 70 um (MA1 drains, the pair's sources and well) x 0.169 fF/um} 760 2330 0 0 0.18 0.18 {}
