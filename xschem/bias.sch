v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: Maneatis replica bias generator of the self-biased ring.} -400 -400 0 0 0.25 0.25 {}
T {Ports: vctrl (in) control voltage, the swing floor of the ring loads; iprop (in) proportional pump current,} -400 -380 0 0 0.25 0.25 {}
T {  enters the Vbp half-replica outside the amplifier loop; vbn (out) ring tail gate; vbp (out) ring load gate,} -400 -360 0 0 0.25 0.25 {}
T {  vbp = vctrl + R_eff * I_prop, R_eff = R_h + RH (half-replica 1/gm plus a kit resistor); vdd, vss.} -400 -340 0 0 0.25 0.25 {}
T {Loop: MA2..MA5 compare the replica output vrep with vctrl; MA6 into the diode MA7 sets vbn so that the} -400 -320 0 0 0.25 0.25 {}
T {  replica MR1..MR4 (2x a ring half-cell) swings to vctrl: every ring tail on vbn then carries I_D with its load floor at vctrl.} -400 -300 0 0 0.25 0.25 {}
T {Sized at tt, vctrl 0.55 V: I_D 0.27 mA (0.5 mA at 0.45 V); cell current ~2.9 I_D (replica 2 I_D, Vbp replica} -400 -280 0 0 0.25 0.25 {}
T {  8 I_D/11, amplifier I_D/6, MA6 branch I_D/6), start-up < 1 uA: 0.96 mW at 0.55 V.} -400 -260 0 0 0.25 0.25 {}
T {Sized for the bias's noise (row rj): flicker of the replica, half-replica and pair falls as 1/sqrt(area) at a fixed L and current density.} -400 -140 0 0 0.25 0.25 {}
T {Measured (benches/bias.sp, tt): R_eff 5.23 kOhm at vctrl 0.55 V (5.00k at 0.45, 5.42k at 0.60); vbp - vctrl 3.6 mV;} -400 -240 0 0 0.25 0.25 {}
T {  replica floor - vctrl 1.1 mV; bias loop 45 dB, UGF 37 MHz, PM 69 deg at 0.51 V with the ring's tails on vbn (docs/notes/bias.md).} -400 -220 0 0 0.25 0.25 {}
T {MS1..MS3 start-up: all nodes at 0 is a rest state (MA1 off, ax floats high); MS3 pulls ax low until vbn is up.} -400 -200 0 0 0.25 0.25 {}
T {All bias currents are fixed fractions of I_D (tails at vbn, L = 0.26u as the ring's); R_eff = R_h + RH, RH a fixed kit resistor.} -400 -180 0 0 0.25 0.25 {}
T {Wire loads: cparasitic from a 70 um x 80 um floorplan beside the ring (replica and half-replica as m=8 arrays, CC 41 um square), Metal2 0.169 fF/um.} -400 -160 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=iprop}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MR1 l=0.26u w=6u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=rt}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MR1 6u/0.26u ng=2 m=8: replica tail at 2 I_D: 2x the ring tail 24u ng=8, same 3u fingers and L; its gate noise lands on every tail at once, so area (8x the old 1/4 copy) buys 1/sqrt(8) of its flicker} 100 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MR2 l=0.13u w=3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=vrep}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=rt}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {MR2 3u/0.13u ng=1 m=8: replica input, gate at vdd (fully on): 2x the 12u ng=4 pair device} 800 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MR3 l=0.26u w=3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=vrep}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 lab=vrep}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 lab=vdd}
T {MR3 3u/0.26u ng=1 m=8: replica diode load: 2x a 12u ng=4 load PMOS (same L: the swing must match the ring)} 1500 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MR4 l=0.26u w=3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 20 210 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 240 0 0 {name=l14 lab=vctrl}
C {devices/lab_pin.sym} 20 270 0 1 {name=l15 lab=vrep}
C {devices/lab_pin.sym} 20 240 0 1 {name=l16 lab=vdd}
T {MR4 3u/0.26u ng=1 m=8: replica bias load, gate at vctrl: 2x a 12u ng=4 load PMOS} 100 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 0 {name=MA1 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 720 210 0 1 {name=l17 lab=ac}
C {devices/lab_pin.sym} 680 240 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 720 270 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 720 240 0 1 {name=l20 lab=vss}
T {MA1 4u/0.26u ng=1: amplifier tail at vbn: I_D/6, tracks I_D; 2x the first cut: the pair's gm and the vbn diode's current up, the amplifier's noise at slow down (bias 16.4 -> 14.2 ps at slow, scratch copy of the noise deck)} 800 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MA2 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l21 lab=am}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l22 lab=vctrl}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l23 lab=ac}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l24 lab=vss}
T {MA2 16u/1u ng=1: pair, vctrl side: wide for low Vgs (cm down to 0.4 V); 16 um2 of gate for its flicker (8x the 4u/0.5u first cut)} 1500 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MA3 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 20 450 0 1 {name=l25 lab=ax}
C {devices/lab_pin.sym} -20 480 0 0 {name=l26 lab=vrep}
C {devices/lab_pin.sym} 20 510 0 1 {name=l27 lab=ac}
C {devices/lab_pin.sym} 20 480 0 1 {name=l28 lab=vss}
T {MA3 16u/1u ng=1: pair, vrep side (output side): vrep up pulls ax down, raises vbn; as MA2} 100 430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 480 0 0 {name=MA4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 720 450 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 680 480 0 0 {name=l30 lab=am}
C {devices/lab_pin.sym} 720 510 0 1 {name=l31 lab=am}
C {devices/lab_pin.sym} 720 480 0 1 {name=l32 lab=vdd}
T {MA4 8u/1u ng=1: mirror diode at I_D/12: 8x the area of 2u/0.5u for flicker; 8u/2u put the am pole too low (PM 37 deg ff)} 800 430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=MA5 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l34 lab=am}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l35 lab=ax}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l36 lab=vdd}
T {MA5 8u/1u ng=1: mirror output, as MA4; ax is the dominant (compensated) node} 1500 430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MA6 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 20 690 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -20 720 0 0 {name=l38 lab=ax}
C {devices/lab_pin.sym} 20 750 0 1 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 20 720 0 1 {name=l40 lab=vdd}
T {MA6 16u/1u ng=1: second stage: 2x MA5 at 2x its current (I_D/6, MA7's), zero systematic offset} 100 670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 720 0 0 {name=MA7 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 720 690 0 1 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 680 720 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 720 750 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 720 720 0 1 {name=l44 lab=vss}
T {MA7 4u/0.26u ng=1: vbn diode: 1/6 of a ring tail, low-impedance vbn (1/gm) against ring kickback} 800 670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 720 0 0 {name=MP1 l=0.26u w=2.2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.748p ad=0.748p ps=5.08u pd=5.08u}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l45 lab=pt}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l48 lab=vss}
T {MP1 2.2u/0.26u ng=1 m=8: Vbp half-replica tail: 8 I_D/11; 8 copies of the first cut: 1/sqrt(8) of its noise voltage on vh (R_h = 1/(gm3+gm4) falls 8x); 2.2u not 2u: trims out the 1u loads' narrow-width shift (vbp - vctrl 18 -> 4 mV at tt)} 1500 670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MP2 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 930 0 1 {name=l49 lab=vh}
C {devices/lab_pin.sym} -20 960 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 20 990 0 1 {name=l51 lab=pt}
C {devices/lab_pin.sym} 20 960 0 1 {name=l52 lab=vss}
T {MP2 1u/0.13u ng=1 m=8: Vbp half-replica input, gate at vdd: 8/12 of the pair device} 100 910 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 960 0 0 {name=MP3 l=0.26u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 720 930 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 680 960 0 0 {name=l54 lab=vh}
C {devices/lab_pin.sym} 720 990 0 1 {name=l55 lab=vh}
C {devices/lab_pin.sym} 720 960 0 1 {name=l56 lab=vdd}
T {MP3 1u/0.26u ng=1 m=8: Vbp load, diode: 8/12 of a load PMOS; R_h = 1/(gm3+gm4) ~ 0.65 kOhm at the lock point (tt)} 800 910 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 960 0 0 {name=MP4 l=0.26u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l58 lab=vh}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l59 lab=vh}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l60 lab=vdd}
T {MP4 1u/0.26u ng=1 m=8: Vbp load, diode: same density and L as the ring loads, vh = vctrl in DC} 1500 910 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l63 lab=sx}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l64 lab=vdd}
T {MS1 0.15u/10u ng=1: start-up pull-up: always on, ~0.3 uA (long, narrow)} 100 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MS2 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l65 lab=sx}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l68 lab=vss}
T {MS2 4u/0.26u ng=1: start-up sense: holds sx low once vbn is up, even at vbn 0.29 V} 800 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l69 lab=ax}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l70 lab=sx}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l72 lab=vss}
T {MS3 0.5u/0.5u ng=1: start-up kick: pulls ax low while vbn sits at 0} 1500 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1480 0 0 {name=CC model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1450 0 1 {name=l73 lab=ax}
C {devices/lab_pin.sym} 0 1510 0 1 {name=l74 lab=vdd}
T {CC: 2.5 pF (41u square): dominant pole at ax, to vdd (MA6 source); with the 8x replica on vbn: PM 62 deg at ff 0.6 V, vctrl->vbn peak 2.9 dB ff (2.0 pF: 56 deg, 4.1 dB; 0.67 pF: 46 deg tt)} 60 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 700 1480 0 0 {name=RS w=1e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 1450 0 1 {name=l75 lab=iprop}
C {devices/lab_pin.sym} 700 1510 0 1 {name=l76 lab=vbp}
T {RS: iprop strap, ~330 Ohm: iprop a port of its own, 10 mV at 30 uA} 760 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1480 0 0 {name=CW1 model=cparasitic C=16.9f spiceprefix=X}
C {devices/lab_pin.sym} 1400 1450 0 1 {name=l77 lab=vbn}
C {devices/lab_pin.sym} 1400 1510 0 1 {name=l78 lab=vss}
T {CW1: vbn: 100 um Metal2 inside the cell (MR1 m=8, MP1 m=8, MA1, MA7, MS2) x 0.169 fF/um} 1460 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 1680 0 0 {name=CW2 model=cparasitic C=3.4f spiceprefix=X}
C {devices/lab_pin.sym} 0 1650 0 1 {name=l79 lab=vbp}
C {devices/lab_pin.sym} 0 1710 0 1 {name=l80 lab=vss}
T {CW2: vbp: 20 um x 0.169 fF/um} 60 1660 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 700 1680 0 0 {name=CW3 model=cparasitic C=8.5f spiceprefix=X}
C {devices/lab_pin.sym} 700 1650 0 1 {name=l81 lab=vrep}
C {devices/lab_pin.sym} 700 1710 0 1 {name=l82 lab=vss}
T {CW3: vrep: 50 um (MR2..MR4 m=8, MA3) x 0.169 fF/um} 760 1660 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1680 0 0 {name=CW4 model=cparasitic C=7.6f spiceprefix=X}
C {devices/lab_pin.sym} 1400 1650 0 1 {name=l83 lab=ax}
C {devices/lab_pin.sym} 1400 1710 0 1 {name=l84 lab=vss}
T {CW4: ax: 45 um (MA5, MA6, CC 41 um square, MS3) x 0.169 fF/um} 1460 1660 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 1880 0 0 {name=CW5 model=cparasitic C=4.2f spiceprefix=X}
C {devices/lab_pin.sym} 0 1850 0 1 {name=l85 lab=vctrl}
C {devices/lab_pin.sym} 0 1910 0 1 {name=l86 lab=vss}
T {CW5: vctrl: 25 um x 0.169 fF/um} 60 1860 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 700 1880 0 0 {name=CW6 model=cparasitic C=1.7f spiceprefix=X}
C {devices/lab_pin.sym} 700 1850 0 1 {name=l87 lab=am}
C {devices/lab_pin.sym} 700 1910 0 1 {name=l88 lab=vss}
T {CW6: am: 10 um x 0.169 fF/um} 760 1860 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1880 0 0 {name=CW7 model=cparasitic C=3.4f spiceprefix=X}
C {devices/lab_pin.sym} 1400 1850 0 1 {name=l89 lab=iprop}
C {devices/lab_pin.sym} 1400 1910 0 1 {name=l90 lab=vss}
T {CW7: iprop: 20 um x 0.169 fF/um} 1460 1860 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2100 1480 0 0 {name=RH w=1e-6 l=17.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 1450 0 1 {name=l91 lab=vbp}
C {devices/lab_pin.sym} 2100 1510 0 1 {name=l92 lab=vh}
T {RH: rppd 1u x 17.2u, ~4.5 kOhm: R_eff = R_h + RH ~ 5.1 kOhm at the lock point (tt); the half-replica's noise sees only R_h, RH adds its 4kTR alone; iprop crosses it to vh, vbp = vh + RH I_prop} 2160 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1680 0 0 {name=CW8 model=cparasitic C=3.4f spiceprefix=X}
C {devices/lab_pin.sym} 2100 1650 0 1 {name=l93 lab=vh}
C {devices/lab_pin.sym} 2100 1710 0 1 {name=l94 lab=vss}
T {CW8: vh: 20 um (MP2..MP4, RH) x 0.169 fF/um} 2160 1660 0 0 0.18 0.18 {}
