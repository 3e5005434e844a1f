v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: Maneatis replica bias generator of the self-biased ring.} -400 -400 0 0 0.25 0.25 {}
T {Ports: vctrl (in) control voltage, the swing floor of the ring loads; iprop (in) proportional pump current,} -400 -380 0 0 0.25 0.25 {}
T {  enters the Vbp half-replica outside the amplifier loop; vbn (out) ring tail gate; vbp (out) ring load gate,} -400 -360 0 0 0.25 0.25 {}
T {  vbp = vctrl + R_eff * I_prop; vdd, vss.} -400 -340 0 0 0.25 0.25 {}
T {Loop: MA2..MA5 compare the replica output vrep with vctrl; MA6 into the diode MA7 sets vbn so that the 1/4} -400 -320 0 0 0.25 0.25 {}
T {  replica MR1..MR4 swings to vctrl: every ring tail on vbn then carries I_D with its load floor at vctrl.} -400 -300 0 0 0.25 0.25 {}
T {Sized at tt, vctrl 0.55 V: I_D 0.27 mA (0.5 mA at 0.45 V); cell current ~I_D/2 (replica I_D/4, Vbp replica} -400 -280 0 0 0.25 0.25 {}
T {  I_D/11, amplifier I_D/12, MA6 branch I_D/12), start-up < 1 uA: 0.15 mW at 0.55 V, 0.28 mW at I_D 0.5 mA.} -400 -260 0 0 0.25 0.25 {}
T {Measured (benches/bias.sp, tt): R_eff 5.9 kOhm at vctrl 0.55 V (4.1k at 0.45, 7.4k at 0.60); vbp - vctrl 4 mV;} -400 -240 0 0 0.25 0.25 {}
T {  replica floor - vctrl 1.7 mV; bias loop 45 dB, UGF 49 MHz, PM 62 deg with the ring's tails on vbn.} -400 -220 0 0 0.25 0.25 {}
T {MS1..MS3 start-up: all nodes at 0 is a rest state (MA1 off, ax floats high); MS3 pulls ax low until vbn is up.} -400 -200 0 0 0.25 0.25 {}
T {All bias currents are fixed fractions of I_D (tails at vbn, L = 0.26u as the ring's).} -400 -180 0 0 0.25 0.25 {}
T {Wire loads: cparasitic from a 45 um x 60 um floorplan beside the ring, Metal2 0.169 fF/um.} -400 -160 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=iprop}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MR1 l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=rt}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MR1 6u/0.26u ng=2: replica tail: 1/4 of the ring tail 24u ng=8, same 3u fingers} 100 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MR2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=vrep}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=rt}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {MR2 3u/0.13u ng=1: replica input, gate at vdd (fully on): 1/4 of the 12u ng=4 pair device} 800 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MR3 l=0.26u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=vrep}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 lab=vrep}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 lab=vdd}
T {MR3 3u/0.26u ng=1: replica diode load: 1/4 of a 12u ng=4 load PMOS} 1500 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MR4 l=0.26u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 20 210 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 240 0 0 {name=l14 lab=vctrl}
C {devices/lab_pin.sym} 20 270 0 1 {name=l15 lab=vrep}
C {devices/lab_pin.sym} 20 240 0 1 {name=l16 lab=vdd}
T {MR4 3u/0.26u ng=1: replica bias load, gate at vctrl: 1/4 of a 12u ng=4 load PMOS} 100 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 0 {name=MA1 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 720 210 0 1 {name=l17 lab=ac}
C {devices/lab_pin.sym} 680 240 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 720 270 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 720 240 0 1 {name=l20 lab=vss}
T {MA1 2u/0.26u ng=1: amplifier tail at vbn: I_D/12, tracks I_D} 800 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MA2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l21 lab=am}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l22 lab=vctrl}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l23 lab=ac}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l24 lab=vss}
T {MA2 4u/0.5u ng=1: pair, vctrl side: wide for low Vgs (cm down to 0.4 V), 2 Lmin+ for gain} 1500 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MA3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 450 0 1 {name=l25 lab=ax}
C {devices/lab_pin.sym} -20 480 0 0 {name=l26 lab=vrep}
C {devices/lab_pin.sym} 20 510 0 1 {name=l27 lab=ac}
C {devices/lab_pin.sym} 20 480 0 1 {name=l28 lab=vss}
T {MA3 4u/0.5u ng=1: pair, vrep side (output side): vrep up pulls ax down, raises vbn} 100 430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 480 0 0 {name=MA4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 720 450 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 680 480 0 0 {name=l30 lab=am}
C {devices/lab_pin.sym} 720 510 0 1 {name=l31 lab=am}
C {devices/lab_pin.sym} 720 480 0 1 {name=l32 lab=vdd}
T {MA4 2u/0.5u ng=1: mirror diode: L 0.5u for output resistance} 800 430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=MA5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l34 lab=am}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l35 lab=ax}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l36 lab=vdd}
T {MA5 2u/0.5u ng=1: mirror output; ax is the dominant (compensated) node} 1500 430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MA6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 690 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -20 720 0 0 {name=l38 lab=ax}
C {devices/lab_pin.sym} 20 750 0 1 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 20 720 0 1 {name=l40 lab=vdd}
T {MA6 4u/0.5u ng=1: second stage: 2x MA5 at 2x its current (I_D/12), zero systematic offset} 100 670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 720 0 0 {name=MA7 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 720 690 0 1 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 680 720 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 720 750 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 720 720 0 1 {name=l44 lab=vss}
T {MA7 2u/0.26u ng=1: vbn diode: 1/12 of a ring tail, low-impedance vbn (1/gm) against ring kickback} 800 670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 720 0 0 {name=MP1 l=0.26u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.748p ad=0.748p ps=5.08u pd=5.08u}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l45 lab=pt}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l48 lab=vss}
T {MP1 2.2u/0.26u ng=1: Vbp half-replica tail: ~I_D/11 for R_eff ~ 6 kOhm at mid-window; 2.2u not 2u: trims out the 1u loads' narrow-width shift (vbp - vctrl 18 -> 4 mV at tt)} 1500 670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 930 0 1 {name=l49 lab=vbp}
C {devices/lab_pin.sym} -20 960 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 20 990 0 1 {name=l51 lab=pt}
C {devices/lab_pin.sym} 20 960 0 1 {name=l52 lab=vss}
T {MP2 1u/0.13u ng=1: Vbp half-replica input, gate at vdd: 1/12 of the pair device} 100 910 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 960 0 0 {name=MP3 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 720 930 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 680 960 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 720 990 0 1 {name=l55 lab=vbp}
C {devices/lab_pin.sym} 720 960 0 1 {name=l56 lab=vdd}
T {MP3 1u/0.26u ng=1: Vbp load, diode: 1/12 of a load PMOS; R_eff = 1/(gm3+gm4)} 800 910 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 960 0 0 {name=MP4 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l58 lab=vbp}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l59 lab=vbp}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l60 lab=vdd}
T {MP4 1u/0.26u ng=1: Vbp load, diode: same density as the ring loads, vbp = vctrl in DC} 1500 910 0 0 0.18 0.18 {}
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
C {sg13g2_pr/cap_cmim.sym} 0 1480 0 0 {name=CC model=cap_cmim w=21.2e-6 l=21.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1450 0 1 {name=l73 lab=ax}
C {devices/lab_pin.sym} 0 1510 0 1 {name=l74 lab=vdd}
T {CC: 0.67 pF: dominant pole at ax, to vdd (MA6 source); loop UGF 49 MHz, PM 61 deg at tt mid-window (1 pF: 34 MHz, 70 deg; 0.5 pF: 54 deg)} 60 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 700 1480 0 0 {name=RS w=1e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 1450 0 1 {name=l75 lab=iprop}
C {devices/lab_pin.sym} 700 1510 0 1 {name=l76 lab=vbp}
T {RS: iprop strap, ~330 Ohm: iprop a port of its own, 10 mV at 30 uA} 760 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1480 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1400 1450 0 1 {name=l77 lab=vbn}
C {devices/lab_pin.sym} 1400 1510 0 1 {name=l78 lab=vss}
T {CW1: vbn: 60 um Metal2 inside the cell x 0.169 fF/um} 1460 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 1680 0 0 {name=CW2 model=cparasitic C=3.4f spiceprefix=X}
C {devices/lab_pin.sym} 0 1650 0 1 {name=l79 lab=vbp}
C {devices/lab_pin.sym} 0 1710 0 1 {name=l80 lab=vss}
T {CW2: vbp: 20 um x 0.169 fF/um} 60 1660 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 700 1680 0 0 {name=CW3 model=cparasitic C=4.2f spiceprefix=X}
C {devices/lab_pin.sym} 700 1650 0 1 {name=l81 lab=vrep}
C {devices/lab_pin.sym} 700 1710 0 1 {name=l82 lab=vss}
T {CW3: vrep: 25 um x 0.169 fF/um} 760 1660 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1680 0 0 {name=CW4 model=cparasitic C=5.1f spiceprefix=X}
C {devices/lab_pin.sym} 1400 1650 0 1 {name=l83 lab=ax}
C {devices/lab_pin.sym} 1400 1710 0 1 {name=l84 lab=vss}
T {CW4: ax: 30 um (MA5, MA6, CC, MS3) x 0.169 fF/um} 1460 1660 0 0 0.18 0.18 {}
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
