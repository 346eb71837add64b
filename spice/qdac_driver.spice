* qdac_driver: retiming flops and break-before-make gate drivers for qdac_array

* C2MOS master-slave flop, 10 transistors. The output inverter keeps QN static
* while the slave node floats with the clock low.
.subckt qdac_driver_flop D CK CKB Q QN VDD VSS
xmp1 mp D VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2 m CK mp VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2 m CKB mn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmn1 mn D VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsp1 sp m VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp2 Q CKB sp VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn2 Q CK sn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsn1 sn m VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xop QN Q VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xon QN Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends qdac_driver_flop

.subckt qdac_driver_inv A Y VDD VSS wn=0.3u wp=0.45u
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends qdac_driver_inv

* Y = !(A | B | C)
.subckt qdac_driver_nor3 A B C Y VDD VSS wn=0.3u wp=1.2u
xp1 p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xp2 p2 B p1 VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xp3 Y C p2 VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xn1 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xn2 Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xn3 Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends qdac_driver_nor3

* Y = !(A & B & C)
.subckt qdac_driver_nand3 A B C Y VDD VSS wn=0.9u wp=0.45u
xp1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xp2 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xp3 Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xn1 n1 A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xn2 n2 B n1 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xn3 Y C n2 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends qdac_driver_nand3

* One bit. The PMOS switch turns on only once gn is low and the NMOS switch
* only once gp is high, so the two never conduct together.
.subckt qdac_driver_bit Q QN S SN GP GN VDD VSS scale=1 gate=1
xpre QN SN GN gpx VDD VSS qdac_driver_nor3 wn={0.3u*gate} wp={1.2u*gate}
xgp gpx GP VDD VSS qdac_driver_inv wn={0.3u*scale} wp={0.6u*scale}
xnre Q SN GP gnx VDD VSS qdac_driver_nand3 wn={0.9u*gate} wp={0.45u*gate}
xgn gnx GN VDD VSS qdac_driver_inv wn={0.3u*scale} wp={0.6u*scale}
.ends qdac_driver_bit

.subckt qdac_driver VDD VSS CLK D0 D1 D2 D3 D4 D5 D6 D7 SGN RSTI STBI
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 RST STB

* clock for the eleven flops
xckb CLK ckb VDD VSS qdac_driver_inv wn=0.6u wp=0.9u
xck ckb ck VDD VSS qdac_driver_inv wn=1u wp=1.5u

* retiming flops, one edge for code, sign, reset and strobe
xf0 D0 ck ckb q0 qn0 VDD VSS qdac_driver_flop
xf1 D1 ck ckb q1 qn1 VDD VSS qdac_driver_flop
xf2 D2 ck ckb q2 qn2 VDD VSS qdac_driver_flop
xf3 D3 ck ckb q3 qn3 VDD VSS qdac_driver_flop
xf4 D4 ck ckb q4 qn4 VDD VSS qdac_driver_flop
xf5 D5 ck ckb q5 qn5 VDD VSS qdac_driver_flop
xf6 D6 ck ckb q6 qn6 VDD VSS qdac_driver_flop
xf7 D7 ck ckb q7 qn7 VDD VSS qdac_driver_flop
xfs SGN ck ckb sq sqn VDD VSS qdac_driver_flop
xfr RSTI ck ckb rq rqn VDD VSS qdac_driver_flop
xft STBI ck ckb tq tqn VDD VSS qdac_driver_flop

* sign to sixteen gates
xsb sqn sign VDD VSS qdac_driver_inv wn=0.6u wp=0.9u
xsbn sign signn VDD VSS qdac_driver_inv wn=1.2u wp=1.8u

* bit drivers
* The last stage is scaled to its gate line as extracted at tt (the larger of gp
* and gn: 50, 68, 84, 81, 40, 87, 176, 350 fF), one unit of scale for each 17 fF,
* so every line switches with the same RC and a bit's units turn on and off alike.
* With lines of unequal RC the array's DNL was 0.8 to 1.0 LSB.
xb0 q0 qn0 sign signn gp0 gn0 VDD VSS qdac_driver_bit scale=2.94 gate=1
xb1 q1 qn1 sign signn gp1 gn1 VDD VSS qdac_driver_bit scale=4 gate=1
xb2 q2 qn2 sign signn gp2 gn2 VDD VSS qdac_driver_bit scale=4.94 gate=1
xb3 q3 qn3 sign signn gp3 gn3 VDD VSS qdac_driver_bit scale=4.76 gate=1
xb4 q4 qn4 sign signn gp4 gn4 VDD VSS qdac_driver_bit scale=2.35 gate=1
xb5 q5 qn5 sign signn gp5 gn5 VDD VSS qdac_driver_bit scale=5.12 gate=1
xb6 q6 qn6 sign signn gp6 gn6 VDD VSS qdac_driver_bit scale=10.35 gate=1.5
xb7 q7 qn7 sign signn gp7 gn7 VDD VSS qdac_driver_bit scale=20.59 gate=2

* reset switch and strobe, one stage after the flop's own inverter
xrst1 rq rstb VDD VSS qdac_driver_inv wn=0.6u wp=0.9u
xrst2 rstb RST VDD VSS qdac_driver_inv wn=3u wp=4.5u
xstb1 tq stbb VDD VSS qdac_driver_inv wn=0.3u wp=0.45u
xstb2 stbb STB VDD VSS qdac_driver_inv wn=0.6u wp=0.9u
.ends qdac_driver
