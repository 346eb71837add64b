* qdac_driver: retiming flops and break-before-make gate drivers for qdac_array

* Static master-slave flop with asynchronous reset, Q = D on the rising edge of CK.
* RSTN low clears the master and RST high clears the slave, so Q stays 0 whatever
* CK does.
.subckt qdac_driver_flop D CK RSTN RST Q VDD VSS

* local second phase, fast against the master's path: the slave closes 39 ps before
* a code launched on the falling edge reaches it (ff_hot, schematic)
xckp ckb CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xckn ckb CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* master, transparent with CK low; the clocked keepers are minimum size, because they
* only hold the node between edges
xmtp D CK m VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtn D ckb m VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmap mx m VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbp mx RSTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xman mx m mn VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmbn mn RSTN VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmfp1 mfp mx VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmfp2 m ckb mfp VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmfn2 m CK mfn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmfn1 mfn mx VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* slave, transparent with CK high; the NOR2 drives only the buffer's 3 um input
xstn mx CK s VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstp mx ckb s VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsap sp s VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsbp Q RST sp VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsan Q s VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsbn Q RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsfp1 sfp Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsfp2 s CK sfp VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsfn2 s ckb sfn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsfn1 sfn Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends qdac_driver_flop

* Inverter. ng must be odd: drain and source then have equal diffusion.
.subckt qdac_driver_inv A Y VDD VSS wn=0.3u wp=0.6u ng=1
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
+ as={wp/ng*(0.34u+(ng-1)/2*0.38u)} ad={wp/ng*(0.34u+(ng-1)/2*0.38u)}
+ ps={2*(wp/ng*(ng+1)/2+0.34u+(ng-1)/2*0.38u)} pd={2*(wp/ng*(ng+1)/2+0.34u+(ng-1)/2*0.38u)}
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
+ as={wn/ng*(0.34u+(ng-1)/2*0.38u)} ad={wn/ng*(0.34u+(ng-1)/2*0.38u)}
+ ps={2*(wn/ng*(ng+1)/2+0.34u+(ng-1)/2*0.38u)} pd={2*(wn/ng*(ng+1)/2+0.34u+(ng-1)/2*0.38u)}
.ends qdac_driver_inv

* Buffer after every flop, Y = A. Each output carries the widest slice's NOR3 or
* NAND3 input with its dummy: 120 ps from Q to qbuf_n at tt on the drawn driver.
.subckt qdac_driver_buf A YN Y VDD VSS
xp1 YN A VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1 YN A VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 Y YN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 Y YN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends qdac_driver_buf

* Y = !(A | B | C), A next to the output
.subckt qdac_driver_nor3 A B C Y VDD VSS wn=0.3u wp=1.2u
xp3 p2 C VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xp2 p1 B p2 VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xp1 Y A p1 VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xn1 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xn2 Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xn3 Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends qdac_driver_nor3

* Y = !(A & B & C), C next to the output
.subckt qdac_driver_nand3 A B C Y VDD VSS wn=0.9u wp=0.45u
xp1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xp2 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xp3 Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xn1 n1 A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xn2 n2 B n1 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xn3 Y C n2 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends qdac_driver_nand3

* One bit. gp falls only while gn is low and gn rises only while gp is high, so a
* unit's PMOS and NMOS never conduct together. Every device is sized per edge: norp
* and wpn set the edge that turns the PMOS on, norn and wpp the one that turns it
* off, nandn and wnp the NMOS on, nandp and wnn the NMOS off. A dummy gate on each
* buffer output makes up the difference to the widest slice's NOR3 or NAND3 input, so
* the buffer sees the same load in every bit. A dummy wider than 2 um keeps 2 um and
* takes the rest as length, so it stays one device.
.subckt qdac_driver_bit Q SN GP GN VDD VSS wpn=1u wpp=2u wnp=2u wnn=1u
+ norp=0.9u norn=0.75u nandp=1.05u nandn=1.5u padp=0.15u padn=0.15u
.param padp_w={min(padp,2u)} padp_l={floor(0.13u*padp/min(padp,2u)/10n+0.5)*10n}
.param padn_w={min(padn,2u)} padn_l={floor(0.13u*padn/min(padn,2u)/10n+0.5)*10n}
xbuf Q qbuf_n qbuf VDD VSS qdac_driver_buf
xpadp VDD qbuf_n VDD VDD sg13_lv_pmos w={padp_w} l={padp_l} as={padp_w*0.34u} ad={padp_w*0.34u} ps={2*padp_w+0.68u} pd={2*padp_w+0.68u}
xpadn VSS qbuf VSS VSS sg13_lv_nmos w={padn_w} l={padn_l} as={padn_w*0.34u} ad={padn_w*0.34u} ps={2*padn_w+0.68u} pd={2*padn_w+0.68u}
xnor qbuf_n SN GN gpx VDD VSS qdac_driver_nor3 wn={norn} wp={norp}
xgp gpx GP VDD VSS qdac_driver_inv wn={wpn} wp={wpp}
xnand qbuf SN GP gnx VDD VSS qdac_driver_nand3 wn={nandn} wp={nandp}
xgn gnx GN VDD VSS qdac_driver_inv wn={wnn} wp={wnp}
.ends qdac_driver_bit

.subckt qdac_driver VDD VSS CLK RSTN D0 D1 D2 D3 D4 D5 D6 D7 SGN RSTI STBI
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 RST STB

* Clock spine to the eleven flops, 201 fF of drawn wire besides their gates: ck
* crosses VDD/2 170 ps after CLK at tt and 250 ps at ss_cold.
xck1 CLK ckn VDD VSS qdac_driver_inv wn=1.2u wp=2.4u
xck2 ckn ck VDD VSS qdac_driver_inv wn=4u wp=8u

* slave reset for the eleven NOR2s
xrst RSTN clear VDD VSS qdac_driver_inv wn=0.6u wp=1.2u

* retiming flops
xf0 D0 ck RSTN clear q0 VDD VSS qdac_driver_flop
xf1 D1 ck RSTN clear q1 VDD VSS qdac_driver_flop
xf2 D2 ck RSTN clear q2 VDD VSS qdac_driver_flop
xf3 D3 ck RSTN clear q3 VDD VSS qdac_driver_flop
xf4 D4 ck RSTN clear q4 VDD VSS qdac_driver_flop
xf5 D5 ck RSTN clear q5 VDD VSS qdac_driver_flop
xf6 D6 ck RSTN clear q6 VDD VSS qdac_driver_flop
xf7 D7 ck RSTN clear q7 VDD VSS qdac_driver_flop
xfs SGN ck RSTN clear qs VDD VSS qdac_driver_flop
xfr RSTI ck RSTN clear qr VDD VSS qdac_driver_flop
xft STBI ck RSTN clear qt VDD VSS qdac_driver_flop

* Sign spine, sn = !sign, to sixteen NOR3 and NAND3 inputs and 85 fF of drawn wire:
* 80 ps from sign to sn at tt, 130 ps at ss_cold. Every slice takes the same net, so
* it arrives alike at each.
xsbuf qs qsn sign VDD VSS qdac_driver_buf
xsn sign sn VDD VSS qdac_driver_inv wn=6u wp=12u

* Bit slices. The last stages keep one unit of scale for each 17 fF of line, as the
* array bench drives the lines. Bits 0 to 3 come out smaller than their lines suggest,
* because those lines switch together in the codes 2^b - 1 and see little of their
* coupling. The NOR3 and NAND3 were then tuned on the edges bench against the drawn
* driver and array at tt, ss_cold and ff_hot together, to at most 11 ps of spread at
* tt and 22 ps at ss_cold. A light bit's NOR3 and NAND3 are large against its last
* stage, because up to 10 fF of wiring on gpx and gnx outweighs that stage's gates.
xb0 q0 sn gp0 gn0 VDD VSS qdac_driver_bit wpn=1.21u wpp=1.75u wnp=2.7u wnn=0.69u
+ norp=2.01u norn=1.56u nandp=2.07u nandn=2.37u padp=2.91u padn=4.79u
xb1 q1 sn gp1 gn1 VDD VSS qdac_driver_bit wpn=0.87u wpp=1.17u wnp=2.39u wnn=0.55u
+ norp=2.83u norn=2.98u nandp=4.02u nandn=3.78u padp=0.67u padn=1.43u
xb2 q2 sn gp2 gn2 VDD VSS qdac_driver_bit wpn=0.97u wpp=1.25u wnp=2.74u wnn=0.54u
+ norp=2.69u norn=2.95u nandp=5.39u nandn=3.69u padp=0.84u padn=0.15u
xb3 q3 sn gp3 gn3 VDD VSS qdac_driver_bit wpn=1.13u wpp=1.67u wnp=2.09u wnn=1.01u
+ norp=2.72u norn=2.48u nandp=2.47u nandn=4.03u padp=1.28u padn=2.73u
xb4 q4 sn gp4 gn4 VDD VSS qdac_driver_bit wpn=0.79u wpp=1.63u wnp=1.58u wnn=0.81u
+ norp=1.66u norn=1.12u nandp=0.82u nandn=1.5u padp=3.7u padn=6.91u
xb5 q5 sn gp5 gn5 VDD VSS qdac_driver_bit wpn=1.54u wpp=3.08u wnp=2.87u wnn=1.68u
+ norp=1.86u norn=1.3u nandp=0.95u nandn=1.75u padp=3.32u padn=6.53u
xb6 q6 sn gp6 gn6 VDD VSS qdac_driver_bit wpn=3.04u wpp=5.88u wnp=5.38u wnn=3.27u
+ norp=2.42u norn=1.68u nandp=1.31u nandn=2.3u padp=2.38u padn=5.62u
xb7 q7 sn gp7 gn7 VDD VSS qdac_driver_bit wpn=6.09u wpp=11.21u wnp=10.49u wnn=6.34u
+ norp=3.7u norn=2.63u nandp=2.35u nandn=4.12u padp=0.15u padn=2.76u

* Bits 0 to 3 share row 8, where each line couples 22 to 39 fF to its neighbours. A
* dummy gate of 3 um2 makes the coupling a smaller part of each line and holds a
* static line against its neighbour's edge. With 15 fF dummies the DNL at code 8 was
* 0.76 LSB at ss_cold, with these 0.25 LSB on the drawn driver.
xdgp0 VSS gp0 VSS VSS sg13_lv_nmos w=2u l=1.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdgp1 VSS gp1 VSS VSS sg13_lv_nmos w=2u l=1.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdgp2 VSS gp2 VSS VSS sg13_lv_nmos w=2u l=1.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdgp3 VSS gp3 VSS VSS sg13_lv_nmos w=2u l=1.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdgn0 VDD gn0 VDD VDD sg13_lv_pmos w=2u l=1.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdgn1 VDD gn1 VDD VDD sg13_lv_pmos w=2u l=1.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdgn2 VDD gn2 VDD VDD sg13_lv_pmos w=2u l=1.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdgn3 VDD gn3 VDD VDD sg13_lv_pmos w=2u l=1.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Reset switch and strobe, each after a copy of the buffer's first stage, whose
* inversion the output stage restores. RST drives the 88 um gate and its wiring, about
* 210 fF, and falls 0.28 ns before the PMOS turn on at tt. STB drives the strongarm's
* strobe and wiring, about 40 fF, and rises 0.39 ns before the lines of the same edge
* turn the array off.
xrbuf qr rn VDD VSS qdac_driver_inv wn=1u wp=2u
xrdrv rn RST VDD VSS qdac_driver_inv wn=3u wp=6u ng=3
xtbuf qt tn VDD VSS qdac_driver_inv wn=1u wp=2u
xtdrv tn STB VDD VSS qdac_driver_inv wn=0.6u wp=1.2u
.ends qdac_driver
