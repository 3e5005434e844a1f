v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: current-steering charge pump, binary legs of I_D/1024, currents derived from the ring's replica bias (vbn).
Ports: up up_b dn dn_b (in, from the PFD; up_b and dn_b are accepted but not used, see Steering),
code5..code0 (in, static 6-bit binary leg code, MSB first; code 0 gives no current), vbn (in, ring tail gate from
the bias), vbp (in, not used: the source side comes from an internal mirror off vbn, see Bias chain), en (in, low
steers both currents to the dump), out (out, pump output: C1 on vctrl, or bias.iprop), vdd vss.
up high SOURCES code x I_unit into out, dn high SINKS it. I_unit = I_D/1024 (0.49 uA at I_D = 0.5 mA); code 4 is
the old 4-bit code 1 (I_D/256). Sized at tt, 1.2 V, 27 C for out over 0.35..0.85 V and I_D 0.25..0.7 mA
(benches/cp.sp).
Bias chain: MNR copies the ring tail at 1/16 (same L, W = 24u/16) -> 64 units into the PMOS diode MPD (unit
I_D/1024); MPC (16 units, I_D/64) copies it into the cascoded NMOS diode MNDC/MND, 16 units of I_D/1024
(wide-swing mirror). A 1/1024 copy straight from vbn would need W = 0.023u < Wmin 0.15u, and a long-L copy would
not track the short-L tail over vctrl, so the ratio is split: 1/16 at the tail's own L, then 1:64 between matched
long-L units (N 1u/2u, P 4u/2u), every leg a parallel copy of the same unit (0.5 uA a unit at I_D 0.5 mA,
near moderate inversion).
The load-PMOS copy from vbp was not used: it leaves saturation when its drain (out = vctrl) rises above vbp.
Sink legs are cascoded (MNC at vcn): an sg13_lv_nmos of L = 2u still changes ~14% from 0.35 to 0.85 V of
drain, the PMOS unit only ~2.5%, so the source legs are not cascoded (no headroom at out = 0.85 V).
Steering: each side's current goes to out or to the dump node through a pair of Lmin switches (P 1u, N 0.5u:
small channel charge against the 1.5 fC of a 200 ps pulse at code 16). Both gates of a side come from its true
input alone (P: out gate NAND(up,en), dump gate its inverse; N: out gate AND(dn,en), dump gate its inverse),
so the PFD's true-to-complement skew cannot change the delivered charge; both sides have the same order of
events (out switch leads the dump switch by one inverter), so the widths match to first order (at a 65 nA
unit, slow, the down side still delivers ~16% more charge a pulse: docs/notes/cp.md).
Dump buffer: the dump is held at out by a two-stage amplifier in unity gain: complementary NMOS and PMOS
pairs into o1, then a common-source stage, Miller cap CC. o1 (a Vgs) falls with I_D while out rises with
vctrl; the long-L pairs keep their tails ~0.1 V from o1, so one pair or both stay saturated over the window.
Floorplan sketch (~70 x 50 um): mirror bank left, legs middle, switches at the right edge next to out,
buffer with its two MIMs below; wire loads below from that sketch at Metal2 0.169 fF/um.
Junctions: one finger each (m = parallel copies): as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u).} -1200 -1400 0 0 0.2 0.2 {}
C {devices/ipin.sym} -1100 -760 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -1100 -720 0 0 {name=p2 lab=up_b}
C {devices/ipin.sym} -1100 -680 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -1100 -640 0 0 {name=p4 lab=dn_b}
C {devices/ipin.sym} -1100 -520 0 0 {name=p15 lab=code5}
C {devices/ipin.sym} -1100 -480 0 0 {name=p16 lab=code4}
C {devices/ipin.sym} -1100 -440 0 0 {name=p5 lab=code3}
C {devices/ipin.sym} -1100 -400 0 0 {name=p6 lab=code2}
C {devices/ipin.sym} -1100 -360 0 0 {name=p7 lab=code1}
C {devices/ipin.sym} -1100 -320 0 0 {name=p8 lab=code0}
C {devices/ipin.sym} -1100 -280 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -1100 -240 0 0 {name=p10 lab=vbp}
C {devices/ipin.sym} -1100 -200 0 0 {name=p11 lab=en}
C {devices/opin.sym} -1100 -160 0 0 {name=p12 lab=out}
C {devices/iopin.sym} -1100 -120 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -1100 -80 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -600 0 0 {name=MNR l=0.26u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} -780 -630 0 0 {name=l1 lab=gp}
C {devices/lab_pin.sym} -820 -600 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} -780 -570 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -780 -600 0 0 {name=l4 lab=vss}
T {MNR W=1.5u L=0.26u m=1: ring tail copy at 1/16 (24u/16, same L): I_ref = I_D/16 = 64 P units} -760 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -600 0 0 {name=MPD l=2u w=4u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} -360 -630 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -400 -600 0 0 {name=l6 lab=gp}
C {devices/lab_pin.sym} -360 -570 0 0 {name=l7 lab=gp}
C {devices/lab_pin.sym} -360 -600 0 0 {name=l8 lab=vdd}
T {MPD W=4u L=2u m=64: PMOS reference diode, 64 units of I_D/1024 (0.49 uA at I_D 0.5 mA, moderate inversion); long L for matching and ro} -340 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -600 0 0 {name=MPC l=2u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 60 -630 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l10 lab=gp}
C {devices/lab_pin.sym} 60 -570 0 0 {name=l11 lab=gn}
C {devices/lab_pin.sym} 60 -600 0 0 {name=l12 lab=vdd}
T {MPC W=4u L=2u m=16: 16 P units = I_D/64 into the NMOS reference (a quarter of I_ref: less bias power)} 80 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -600 0 0 {name=MNDC l=0.5u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 480 -630 0 0 {name=l13 lab=gn}
C {devices/lab_pin.sym} 440 -600 0 0 {name=l14 lab=vcn}
C {devices/lab_pin.sym} 480 -570 0 0 {name=l15 lab=nr}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l16 lab=vss}
T {MNDC W=1u L=0.5u m=16: cascode of the NMOS diode: holds MND's drain at the legs' ns} 500 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -600 0 0 {name=MND l=2u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 900 -630 0 0 {name=l17 lab=nr}
C {devices/lab_pin.sym} 860 -600 0 0 {name=l18 lab=gn}
C {devices/lab_pin.sym} 900 -570 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 900 -600 0 0 {name=l20 lab=vss}
T {MND W=1u L=2u m=16: NMOS reference diode (wide-swing), 16 units of I_D/1024} 920 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 0 {name=MPB l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1320 -630 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l22 lab=gp}
C {devices/lab_pin.sym} 1320 -570 0 0 {name=l23 lab=vcn}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l24 lab=vdd}
T {MPB W=4u L=2u m=4: 4 units = I_D/256 into the cascode bias diode} 1340 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -400 0 0 {name=MNB l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -780 -430 0 0 {name=l25 lab=vcn}
C {devices/lab_pin.sym} -820 -400 0 0 {name=l26 lab=vcn}
C {devices/lab_pin.sym} -780 -370 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} -780 -400 0 0 {name=l28 lab=vss}
T {MNB W=0.15u L=1.5u m=1: cascode bias diode: vcn ~ 0.56 V puts the sink drains near 0.19 V} -760 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -400 0 0 {name=MPS0 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} -360 -430 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -400 -400 0 0 {name=l30 lab=gp}
C {devices/lab_pin.sym} -360 -370 0 0 {name=l31 lab=ps0}
C {devices/lab_pin.sym} -360 -400 0 0 {name=l32 lab=vdd}
T {MPS0 W=4u L=2u m=1: source leg 1 unit(s)} -340 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -400 0 0 {name=MPW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 60 -430 0 0 {name=l33 lab=ps0}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l34 lab=cb0}
C {devices/lab_pin.sym} 60 -370 0 0 {name=l35 lab=x}
C {devices/lab_pin.sym} 60 -400 0 0 {name=l36 lab=vdd}
T {MPW0 W=1u L=0.13u m=1: code0 switch, ~1 mV drop at 0.5 uA a unit} 80 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -400 0 0 {name=MNS0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 480 -430 0 0 {name=l37 lab=ns0}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l38 lab=gn}
C {devices/lab_pin.sym} 480 -370 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l40 lab=vss}
T {MNS0 W=1u L=2u m=1: sink leg 1 unit(s)} 500 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -400 0 0 {name=MNW0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l41 lab=nw0}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l42 lab=code0}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l43 lab=ns0}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l44 lab=vss}
T {MNW0 W=0.5u L=0.13u m=1: code0 switch inside the cascode} 920 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -400 0 0 {name=MNC0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l45 lab=y}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l46 lab=vcn}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l47 lab=nw0}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l48 lab=vss}
T {MNC0 W=1u L=0.5u m=1: sink cascode: flat current over out 0.35..0.85 V} 1340 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -200 0 0 {name=MPI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} -780 -230 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -820 -200 0 0 {name=l50 lab=code0}
C {devices/lab_pin.sym} -780 -170 0 0 {name=l51 lab=cb0}
C {devices/lab_pin.sym} -780 -200 0 0 {name=l52 lab=vdd}
T {MPI0 W=0.5u L=0.13u m=1: code inverter (static)} -760 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -200 0 0 {name=MNI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -360 -230 0 0 {name=l53 lab=cb0}
C {devices/lab_pin.sym} -400 -200 0 0 {name=l54 lab=code0}
C {devices/lab_pin.sym} -360 -170 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} -360 -200 0 0 {name=l56 lab=vss}
T {MNI0 W=0.3u L=0.13u m=1: code inverter (static)} -340 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -200 0 0 {name=MPS1 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 60 -230 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l58 lab=gp}
C {devices/lab_pin.sym} 60 -170 0 0 {name=l59 lab=ps1}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l60 lab=vdd}
T {MPS1 W=4u L=2u m=2: source leg 2 unit(s)} 80 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -200 0 0 {name=MPW1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l61 lab=ps1}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l62 lab=cb1}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l63 lab=x}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l64 lab=vdd}
T {MPW1 W=1u L=0.13u m=2: code1 switch, ~1 mV drop at 0.5 uA a unit} 500 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -200 0 0 {name=MNS1 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l65 lab=ns1}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l66 lab=gn}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 900 -200 0 0 {name=l68 lab=vss}
T {MNS1 W=1u L=2u m=2: sink leg 2 unit(s)} 920 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=MNW1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l69 lab=nw1}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l70 lab=code1}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l71 lab=ns1}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l72 lab=vss}
T {MNW1 W=0.5u L=0.13u m=2: code1 switch inside the cascode} 1340 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 0 0 0 {name=MNC1 l=0.5u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -780 -30 0 0 {name=l73 lab=y}
C {devices/lab_pin.sym} -820 0 0 0 {name=l74 lab=vcn}
C {devices/lab_pin.sym} -780 30 0 0 {name=l75 lab=nw1}
C {devices/lab_pin.sym} -780 0 0 0 {name=l76 lab=vss}
T {MNC1 W=1u L=0.5u m=2: sink cascode: flat current over out 0.35..0.85 V} -760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 0 0 0 {name=MPI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} -360 -30 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} -400 0 0 0 {name=l78 lab=code1}
C {devices/lab_pin.sym} -360 30 0 0 {name=l79 lab=cb1}
C {devices/lab_pin.sym} -360 0 0 0 {name=l80 lab=vdd}
T {MPI1 W=0.5u L=0.13u m=1: code inverter (static)} -340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l81 lab=cb1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l82 lab=code1}
C {devices/lab_pin.sym} 60 30 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 60 0 0 0 {name=l84 lab=vss}
T {MNI1 W=0.3u L=0.13u m=1: code inverter (static)} 80 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=MPS2 l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 440 0 0 0 {name=l86 lab=gp}
C {devices/lab_pin.sym} 480 30 0 0 {name=l87 lab=ps2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l88 lab=vdd}
T {MPS2 W=4u L=2u m=4: source leg 4 unit(s)} 500 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=MPW2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l89 lab=ps2}
C {devices/lab_pin.sym} 860 0 0 0 {name=l90 lab=cb2}
C {devices/lab_pin.sym} 900 30 0 0 {name=l91 lab=x}
C {devices/lab_pin.sym} 900 0 0 0 {name=l92 lab=vdd}
T {MPW2 W=1u L=0.13u m=4: code2 switch, ~1 mV drop at 0.5 uA a unit} 920 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNS2 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l93 lab=ns2}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l94 lab=gn}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l96 lab=vss}
T {MNS2 W=1u L=2u m=4: sink leg 4 unit(s)} 1340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 200 0 0 {name=MNW2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} -780 170 0 0 {name=l97 lab=nw2}
C {devices/lab_pin.sym} -820 200 0 0 {name=l98 lab=code2}
C {devices/lab_pin.sym} -780 230 0 0 {name=l99 lab=ns2}
C {devices/lab_pin.sym} -780 200 0 0 {name=l100 lab=vss}
T {MNW2 W=0.5u L=0.13u m=4: code2 switch inside the cascode} -760 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 200 0 0 {name=MNC2 l=0.5u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -360 170 0 0 {name=l101 lab=y}
C {devices/lab_pin.sym} -400 200 0 0 {name=l102 lab=vcn}
C {devices/lab_pin.sym} -360 230 0 0 {name=l103 lab=nw2}
C {devices/lab_pin.sym} -360 200 0 0 {name=l104 lab=vss}
T {MNC2 W=1u L=0.5u m=4: sink cascode: flat current over out 0.35..0.85 V} -340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 200 0 0 {name=MPI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 60 170 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l106 lab=code2}
C {devices/lab_pin.sym} 60 230 0 0 {name=l107 lab=cb2}
C {devices/lab_pin.sym} 60 200 0 0 {name=l108 lab=vdd}
T {MPI2 W=0.5u L=0.13u m=1: code inverter (static)} 80 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 480 170 0 0 {name=l109 lab=cb2}
C {devices/lab_pin.sym} 440 200 0 0 {name=l110 lab=code2}
C {devices/lab_pin.sym} 480 230 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 480 200 0 0 {name=l112 lab=vss}
T {MNI2 W=0.3u L=0.13u m=1: code inverter (static)} 500 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 200 0 0 {name=MPS3 l=2u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 900 170 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 860 200 0 0 {name=l114 lab=gp}
C {devices/lab_pin.sym} 900 230 0 0 {name=l115 lab=ps3}
C {devices/lab_pin.sym} 900 200 0 0 {name=l116 lab=vdd}
T {MPS3 W=4u L=2u m=8: source leg 8 unit(s)} 920 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MPW3 l=0.13u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l117 lab=ps3}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l118 lab=cb3}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l119 lab=x}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l120 lab=vdd}
T {MPW3 W=1u L=0.13u m=8: code3 switch, ~1 mV drop at 0.5 uA a unit} 1340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 400 0 0 {name=MNS3 l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -780 370 0 0 {name=l121 lab=ns3}
C {devices/lab_pin.sym} -820 400 0 0 {name=l122 lab=gn}
C {devices/lab_pin.sym} -780 430 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} -780 400 0 0 {name=l124 lab=vss}
T {MNS3 W=1u L=2u m=8: sink leg 8 unit(s)} -760 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 400 0 0 {name=MNW3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} -360 370 0 0 {name=l125 lab=nw3}
C {devices/lab_pin.sym} -400 400 0 0 {name=l126 lab=code3}
C {devices/lab_pin.sym} -360 430 0 0 {name=l127 lab=ns3}
C {devices/lab_pin.sym} -360 400 0 0 {name=l128 lab=vss}
T {MNW3 W=0.5u L=0.13u m=8: code3 switch inside the cascode} -340 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 400 0 0 {name=MNC3 l=0.5u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 60 370 0 0 {name=l129 lab=y}
C {devices/lab_pin.sym} 20 400 0 0 {name=l130 lab=vcn}
C {devices/lab_pin.sym} 60 430 0 0 {name=l131 lab=nw3}
C {devices/lab_pin.sym} 60 400 0 0 {name=l132 lab=vss}
T {MNC3 W=1u L=0.5u m=8: sink cascode: flat current over out 0.35..0.85 V} 80 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 400 0 0 {name=MPI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 480 370 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 440 400 0 0 {name=l134 lab=code3}
C {devices/lab_pin.sym} 480 430 0 0 {name=l135 lab=cb3}
C {devices/lab_pin.sym} 480 400 0 0 {name=l136 lab=vdd}
T {MPI3 W=0.5u L=0.13u m=1: code inverter (static)} 500 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 400 0 0 {name=MNI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 900 370 0 0 {name=l137 lab=cb3}
C {devices/lab_pin.sym} 860 400 0 0 {name=l138 lab=code3}
C {devices/lab_pin.sym} 900 430 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 900 400 0 0 {name=l140 lab=vss}
T {MNI3 W=0.3u L=0.13u m=1: code inverter (static)} 920 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MPO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l141 lab=x}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l142 lab=guo}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l143 lab=out}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l144 lab=vdd}
T {MPO W=1u L=0.13u m=1: up switch to out, Lmin, 1u: passes 30 uA with Vsg ~ out; small channel charge} 1340 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 600 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -780 570 0 0 {name=l145 lab=x}
C {devices/lab_pin.sym} -820 600 0 0 {name=l146 lab=gud}
C {devices/lab_pin.sym} -780 630 0 0 {name=l147 lab=dump}
C {devices/lab_pin.sym} -780 600 0 0 {name=l148 lab=vdd}
T {MPU W=1u L=0.13u m=1: up switch to dump, matches MPO} -760 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 600 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} -360 570 0 0 {name=l149 lab=out}
C {devices/lab_pin.sym} -400 600 0 0 {name=l150 lab=gdo}
C {devices/lab_pin.sym} -360 630 0 0 {name=l151 lab=y}
C {devices/lab_pin.sym} -360 600 0 0 {name=l152 lab=vss}
T {MNO W=0.5u L=0.13u m=1: dn switch to out, Lmin, 0.5u: Vgs ~ 1.2 - y is large over the window} -340 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 600 0 0 {name=MNU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 60 570 0 0 {name=l153 lab=dump}
C {devices/lab_pin.sym} 20 600 0 0 {name=l154 lab=gdd}
C {devices/lab_pin.sym} 60 630 0 0 {name=l155 lab=y}
C {devices/lab_pin.sym} 60 600 0 0 {name=l156 lab=vss}
T {MNU W=0.5u L=0.13u m=1: dn switch to dump, matches MNO} 80 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 600 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 480 570 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 440 600 0 0 {name=l158 lab=up}
C {devices/lab_pin.sym} 480 630 0 0 {name=l159 lab=guo}
C {devices/lab_pin.sym} 480 600 0 0 {name=l160 lab=vdd}
T {MPA1 W=1u L=0.13u m=1: NAND2 up,en -> out switch gate; 1u/1u for ~20 ps edges} 500 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 600 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 900 570 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 860 600 0 0 {name=l162 lab=en}
C {devices/lab_pin.sym} 900 630 0 0 {name=l163 lab=guo}
C {devices/lab_pin.sym} 900 600 0 0 {name=l164 lab=vdd}
T {MPA2 W=1u L=0.13u m=1: NAND2} 920 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l165 lab=guo}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l166 lab=up}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l167 lab=na1}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l168 lab=vss}
T {MNA1 W=1u L=0.13u m=1: NAND2 stack} 1340 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 800 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -780 770 0 0 {name=l169 lab=na1}
C {devices/lab_pin.sym} -820 800 0 0 {name=l170 lab=en}
C {devices/lab_pin.sym} -780 830 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} -780 800 0 0 {name=l172 lab=vss}
T {MNA2 W=1u L=0.13u m=1: NAND2 stack} -760 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 800 0 0 {name=MPG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -360 770 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} -400 800 0 0 {name=l174 lab=guo}
C {devices/lab_pin.sym} -360 830 0 0 {name=l175 lab=gud}
C {devices/lab_pin.sym} -360 800 0 0 {name=l176 lab=vdd}
T {MPG1 W=1u L=0.13u m=1: dump gate = INV(out gate)} -340 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 800 0 0 {name=MNG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 60 770 0 0 {name=l177 lab=gud}
C {devices/lab_pin.sym} 20 800 0 0 {name=l178 lab=guo}
C {devices/lab_pin.sym} 60 830 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 60 800 0 0 {name=l180 lab=vss}
T {MNG1 W=0.5u L=0.13u m=1: dump gate inverter} 80 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 800 0 0 {name=MPE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 480 770 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 440 800 0 0 {name=l182 lab=dn}
C {devices/lab_pin.sym} 480 830 0 0 {name=l183 lab=gn1}
C {devices/lab_pin.sym} 480 800 0 0 {name=l184 lab=vdd}
T {MPE1 W=1u L=0.13u m=1: NAND2 dn,en, as on the P side} 500 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 800 0 0 {name=MPE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 900 770 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 860 800 0 0 {name=l186 lab=en}
C {devices/lab_pin.sym} 900 830 0 0 {name=l187 lab=gn1}
C {devices/lab_pin.sym} 900 800 0 0 {name=l188 lab=vdd}
T {MPE2 W=1u L=0.13u m=1: NAND2} 920 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MNE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1320 770 0 0 {name=l189 lab=gn1}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l190 lab=dn}
C {devices/lab_pin.sym} 1320 830 0 0 {name=l191 lab=nd1}
C {devices/lab_pin.sym} 1320 800 0 0 {name=l192 lab=vss}
T {MNE1 W=1u L=0.13u m=1: NAND2 stack} 1340 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1000 0 0 {name=MNE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -780 970 0 0 {name=l193 lab=nd1}
C {devices/lab_pin.sym} -820 1000 0 0 {name=l194 lab=en}
C {devices/lab_pin.sym} -780 1030 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} -780 1000 0 0 {name=l196 lab=vss}
T {MNE2 W=1u L=0.13u m=1: NAND2 stack} -760 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 1000 0 0 {name=MPF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -360 970 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} -400 1000 0 0 {name=l198 lab=gn1}
C {devices/lab_pin.sym} -360 1030 0 0 {name=l199 lab=gdo}
C {devices/lab_pin.sym} -360 1000 0 0 {name=l200 lab=vdd}
T {MPF1 W=1u L=0.13u m=1: out gate = AND(dn,en)} -340 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1000 0 0 {name=MNF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 60 970 0 0 {name=l201 lab=gdo}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l202 lab=gn1}
C {devices/lab_pin.sym} 60 1030 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 60 1000 0 0 {name=l204 lab=vss}
T {MNF1 W=0.5u L=0.13u m=1: out gate inverter} 80 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1000 0 0 {name=MPG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 480 970 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l206 lab=gdo}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l207 lab=gdd}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l208 lab=vdd}
T {MPG2 W=1u L=0.13u m=1: dump gate = INV(out gate)} 500 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1000 0 0 {name=MNG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 900 970 0 0 {name=l209 lab=gdd}
C {devices/lab_pin.sym} 860 1000 0 0 {name=l210 lab=gdo}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 900 1000 0 0 {name=l212 lab=vss}
T {MNG2 W=0.5u L=0.13u m=1: dump gate inverter} 920 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MBN1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1320 970 0 0 {name=l213 lab=a1}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l214 lab=dump}
C {devices/lab_pin.sym} 1320 1030 0 0 {name=l215 lab=tn}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l216 lab=vss}
T {MBN1 W=1u L=4u m=1: stage-1 NMOS pair in weak inversion (gm = I/nUt whatever W/L); W/L 1/4 raises Vgs ~0.1 V so that its tail node sits lower and o1 keeps it saturated at the window top when I_D is small; 4 um2 as before for offset} 1340 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1200 0 0 {name=MBN2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -780 1170 0 0 {name=l217 lab=o1}
C {devices/lab_pin.sym} -820 1200 0 0 {name=l218 lab=out}
C {devices/lab_pin.sym} -780 1230 0 0 {name=l219 lab=tn}
C {devices/lab_pin.sym} -780 1200 0 0 {name=l220 lab=vss}
T {MBN2 W=1u L=4u m=1: stage-1 NMOS pair} -760 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 1200 0 0 {name=MBP3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} -360 1170 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} -400 1200 0 0 {name=l222 lab=a1}
C {devices/lab_pin.sym} -360 1230 0 0 {name=l223 lab=a1}
C {devices/lab_pin.sym} -360 1200 0 0 {name=l224 lab=vdd}
T {MBP3 W=4u L=2u m=1: PMOS mirror load, unit size} -340 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1200 0 0 {name=MBP4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 60 1170 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l226 lab=a1}
C {devices/lab_pin.sym} 60 1230 0 0 {name=l227 lab=o1}
C {devices/lab_pin.sym} 60 1200 0 0 {name=l228 lab=vdd}
T {MBP4 W=4u L=2u m=1: PMOS mirror load} 80 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1200 0 0 {name=MBNT l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l229 lab=tn}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l230 lab=gn}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l232 lab=vss}
T {MBNT W=1u L=2u m=4: NMOS pair tail, 4 units = 2 uA: low gm1 for the Miller loop} 500 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1200 0 0 {name=MBP1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l233 lab=tp}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l234 lab=dump}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l235 lab=b1}
C {devices/lab_pin.sym} 900 1200 0 0 {name=l236 lab=tp}
T {MBP1 W=2u L=4u m=1: stage-1 PMOS pair, body at source; W/L 1/2 raises Vsg ~0.1 V so that its tail node sits higher and o1 keeps it saturated at the window bottom when I_D is large; 8 um2 as before} 920 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=MBP2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l237 lab=tp}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l238 lab=out}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l239 lab=o1}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l240 lab=tp}
T {MBP2 W=2u L=4u m=1: stage-1 PMOS pair} 1340 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1400 0 0 {name=MBN3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -780 1370 0 0 {name=l241 lab=b1}
C {devices/lab_pin.sym} -820 1400 0 0 {name=l242 lab=b1}
C {devices/lab_pin.sym} -780 1430 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} -780 1400 0 0 {name=l244 lab=vss}
T {MBN3 W=1u L=2u m=1: NMOS mirror load, unit size} -760 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 1400 0 0 {name=MBN4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -360 1370 0 0 {name=l245 lab=o1}
C {devices/lab_pin.sym} -400 1400 0 0 {name=l246 lab=b1}
C {devices/lab_pin.sym} -360 1430 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} -360 1400 0 0 {name=l248 lab=vss}
T {MBN4 W=1u L=2u m=1: NMOS mirror load} -340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1400 0 0 {name=MBPT l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 60 1370 0 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l250 lab=gp}
C {devices/lab_pin.sym} 60 1430 0 0 {name=l251 lab=tp}
C {devices/lab_pin.sym} 60 1400 0 0 {name=l252 lab=vdd}
T {MBPT W=4u L=2u m=4: PMOS pair tail, 4 units = 2 uA} 80 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1400 0 0 {name=MBO l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 480 1370 0 0 {name=l253 lab=dump}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l254 lab=o1}
C {devices/lab_pin.sym} 480 1430 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l256 lab=vss}
T {MBO W=1.2u L=1u m=1: stage-2 common source at I_D/16 (32 uA at 0.5 mA); o1 = its Vgs falls with I_D while out rises: with the long input pairs one pair or both stay saturated over the window at every I_D the bias gives there} 500 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1400 0 0 {name=MBL l=2u w=4u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 900 1370 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 860 1400 0 0 {name=l258 lab=gp}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l259 lab=dump}
C {devices/lab_pin.sym} 900 1400 0 0 {name=l260 lab=vdd}
T {MBL W=4u L=2u m=64: stage-2 load, 64 units = 32 uA: gm2 for the Miller loop, sources the dump current} 920 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -800 1600 0 0 {name=CD model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 1570 0 0 {name=l261 lab=dump}
C {devices/lab_pin.sym} -800 1630 0 0 {name=l262 lab=vss}
T {CD: dump cap 24 fF (4x4 um): keeps the buffer output pole 4x above its unity gain} -770 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -380 1600 0 0 {name=CC model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -380 1570 0 0 {name=l263 lab=o1}
C {devices/lab_pin.sym} -380 1630 0 0 {name=l264 lab=dump}
T {CC: Miller cap 294 fF (14x14 um), bottom plate on the driven dump: closed loop -3 dB 17 MHz, 0.2 dB peak at tt, I_D 0.5 mA; 2.9..29 MHz, <= 0.6 dB over I_D 67..700 uA, out 0.50..0.64 V, three corners} -350 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 40 1600 0 0 {name=CW1 model=cparasitic C=6.8f spiceprefix=X}
C {devices/lab_pin.sym} 40 1570 0 0 {name=l265 lab=out}
C {devices/lab_pin.sym} 40 1630 0 0 {name=l266 lab=vss}
T {CW1: 6.8 fF: ~40 um of Metal2, switches to the cell edge and buffer input} 70 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 460 1600 0 0 {name=CW2 model=cparasitic C=5.1f spiceprefix=X}
C {devices/lab_pin.sym} 460 1570 0 0 {name=l267 lab=dump}
C {devices/lab_pin.sym} 460 1630 0 0 {name=l268 lab=vss}
T {CW2: 5.1 fF: ~30 um of Metal2, switches to buffer and MIM} 490 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 880 1600 0 0 {name=CW3 model=cparasitic C=4.2f spiceprefix=X}
C {devices/lab_pin.sym} 880 1570 0 0 {name=l269 lab=x}
C {devices/lab_pin.sym} 880 1630 0 0 {name=l270 lab=vss}
T {CW3: 4.2 fF: ~25 um of Metal2, six source legs to switches} 910 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1600 0 0 {name=CW4 model=cparasitic C=4.2f spiceprefix=X}
C {devices/lab_pin.sym} 1300 1570 0 0 {name=l271 lab=y}
C {devices/lab_pin.sym} 1300 1630 0 0 {name=l272 lab=vss}
T {CW4: 4.2 fF: ~25 um of Metal2, six sink legs to switches} 1330 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1800 0 0 {name=MPS4 l=2u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} -780 1770 0 0 {name=l400 lab=vdd}
C {devices/lab_pin.sym} -820 1800 0 0 {name=l401 lab=gp}
C {devices/lab_pin.sym} -780 1830 0 0 {name=l402 lab=ps4}
C {devices/lab_pin.sym} -780 1800 0 0 {name=l403 lab=vdd}
T {MPS4 W=4u L=2u m=16: source leg 16 unit(s)} -760 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 1800 0 0 {name=MPW4 l=0.13u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -360 1770 0 0 {name=l404 lab=ps4}
C {devices/lab_pin.sym} -400 1800 0 0 {name=l405 lab=cb4}
C {devices/lab_pin.sym} -360 1830 0 0 {name=l406 lab=x}
C {devices/lab_pin.sym} -360 1800 0 0 {name=l407 lab=vdd}
T {MPW4 W=1u L=0.13u m=16: code4 switch, ~1 mV drop at 0.5 uA a unit} -340 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1800 0 0 {name=MNS4 l=2u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 60 1770 0 0 {name=l408 lab=ns4}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l409 lab=gn}
C {devices/lab_pin.sym} 60 1830 0 0 {name=l410 lab=vss}
C {devices/lab_pin.sym} 60 1800 0 0 {name=l411 lab=vss}
T {MNS4 W=1u L=2u m=16: sink leg 16 unit(s)} 80 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1800 0 0 {name=MNW4 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 480 1770 0 0 {name=l412 lab=nw4}
C {devices/lab_pin.sym} 440 1800 0 0 {name=l413 lab=code4}
C {devices/lab_pin.sym} 480 1830 0 0 {name=l414 lab=ns4}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l415 lab=vss}
T {MNW4 W=0.5u L=0.13u m=16: code4 switch inside the cascode} 500 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1800 0 0 {name=MNC4 l=0.5u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l416 lab=y}
C {devices/lab_pin.sym} 860 1800 0 0 {name=l417 lab=vcn}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l418 lab=nw4}
C {devices/lab_pin.sym} 900 1800 0 0 {name=l419 lab=vss}
T {MNC4 W=1u L=0.5u m=16: sink cascode: flat current over out 0.35..0.85 V} 920 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1800 0 0 {name=MPI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1320 1770 0 0 {name=l420 lab=vdd}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l421 lab=code4}
C {devices/lab_pin.sym} 1320 1830 0 0 {name=l422 lab=cb4}
C {devices/lab_pin.sym} 1320 1800 0 0 {name=l423 lab=vdd}
T {MPI4 W=0.5u L=0.13u m=1: code inverter (static)} 1340 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1800 0 0 {name=MNI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1740 1770 0 0 {name=l424 lab=cb4}
C {devices/lab_pin.sym} 1700 1800 0 0 {name=l425 lab=code4}
C {devices/lab_pin.sym} 1740 1830 0 0 {name=l426 lab=vss}
C {devices/lab_pin.sym} 1740 1800 0 0 {name=l427 lab=vss}
T {MNI4 W=0.3u L=0.13u m=1: code inverter (static)} 1760 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 2000 0 0 {name=MPS5 l=2u w=4u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} -780 1970 0 0 {name=l428 lab=vdd}
C {devices/lab_pin.sym} -820 2000 0 0 {name=l429 lab=gp}
C {devices/lab_pin.sym} -780 2030 0 0 {name=l430 lab=ps5}
C {devices/lab_pin.sym} -780 2000 0 0 {name=l431 lab=vdd}
T {MPS5 W=4u L=2u m=32: source leg 32 unit(s)} -760 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 2000 0 0 {name=MPW5 l=0.13u w=1u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -360 1970 0 0 {name=l432 lab=ps5}
C {devices/lab_pin.sym} -400 2000 0 0 {name=l433 lab=cb5}
C {devices/lab_pin.sym} -360 2030 0 0 {name=l434 lab=x}
C {devices/lab_pin.sym} -360 2000 0 0 {name=l435 lab=vdd}
T {MPW5 W=1u L=0.13u m=32: code5 switch, ~1 mV drop at 0.5 uA a unit} -340 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 2000 0 0 {name=MNS5 l=2u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 60 1970 0 0 {name=l436 lab=ns5}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l437 lab=gn}
C {devices/lab_pin.sym} 60 2030 0 0 {name=l438 lab=vss}
C {devices/lab_pin.sym} 60 2000 0 0 {name=l439 lab=vss}
T {MNS5 W=1u L=2u m=32: sink leg 32 unit(s)} 80 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2000 0 0 {name=MNW5 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 480 1970 0 0 {name=l440 lab=nw5}
C {devices/lab_pin.sym} 440 2000 0 0 {name=l441 lab=code5}
C {devices/lab_pin.sym} 480 2030 0 0 {name=l442 lab=ns5}
C {devices/lab_pin.sym} 480 2000 0 0 {name=l443 lab=vss}
T {MNW5 W=0.5u L=0.13u m=32: code5 switch inside the cascode} 500 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2000 0 0 {name=MNC5 l=0.5u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 900 1970 0 0 {name=l444 lab=y}
C {devices/lab_pin.sym} 860 2000 0 0 {name=l445 lab=vcn}
C {devices/lab_pin.sym} 900 2030 0 0 {name=l446 lab=nw5}
C {devices/lab_pin.sym} 900 2000 0 0 {name=l447 lab=vss}
T {MNC5 W=1u L=0.5u m=32: sink cascode: flat current over out 0.35..0.85 V} 920 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2000 0 0 {name=MPI5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1320 1970 0 0 {name=l448 lab=vdd}
C {devices/lab_pin.sym} 1280 2000 0 0 {name=l449 lab=code5}
C {devices/lab_pin.sym} 1320 2030 0 0 {name=l450 lab=cb5}
C {devices/lab_pin.sym} 1320 2000 0 0 {name=l451 lab=vdd}
T {MPI5 W=0.5u L=0.13u m=1: code inverter (static)} 1340 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 2000 0 0 {name=MNI5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1740 1970 0 0 {name=l452 lab=cb5}
C {devices/lab_pin.sym} 1700 2000 0 0 {name=l453 lab=code5}
C {devices/lab_pin.sym} 1740 2030 0 0 {name=l454 lab=vss}
C {devices/lab_pin.sym} 1740 2000 0 0 {name=l455 lab=vss}
T {MNI5 W=0.3u L=0.13u m=1: code inverter (static)} 1760 2040 0 0 0.15 0.15 {}
