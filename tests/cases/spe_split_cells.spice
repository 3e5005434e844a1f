* Made-up cells for tests/test_spe_split.py (not a design): the five subcircuits that scripts/spe_split.py
* reads, each with a few devices of the real cells' names, and two kit standard cells.
.subckt pfd ref fb rst_n up up_b dn dn_b vdd vss
xir ri ref vdd vss sg13g2_inv_1
XMtnr o1 vdd t1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCwub ub vss cparasitic C=1.7f
.ends
.subckt cp up up_b dn dn_b code5 code4 code3 code2 code1 code0 vbn vbp en out vdd vss
XMNR gr vbn vss vss sg13_lv_nmos w=6u l=0.26u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMPS0 ps0 gp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNO out gdo y vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBO dump o1 vss vss sg13_lv_nmos w=1.2u l=1u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XCD dump vss cap_cmim w=4e-6 l=4e-6 m=1
.ends
.subckt bias vctrl iprop vbn vbp vdd vss
XMA7 vbn vbn vss vss sg13_lv_nmos w=24u l=0.26u ng=8 m=1 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XRS iprop vbp vss rppd w=1e-6 l=1e-6 m=1 b=0
.ends
.subckt vc_preset preset_n vctrl vdd vss
xinv preset preset_n vdd vss sg13g2_inv_1
.ends
.subckt delay_cell inp inn vbn vbp outp outn vdd vss
XM3 tail vbn vss vss sg13_lv_nmos w=48u l=0.26u ng=16 m=1 as=10.02p ad=9.12p ps=60.68u pd=54.08u
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_inv_1
.subckt sg13g2_buf_2 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
.ends sg13g2_buf_2
