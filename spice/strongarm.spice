* strongarm: StrongARM latch with SR output latch

.subckt strongarm VDD VSS INP INN STB OUT

* input pair, 14 um^2 each for an offset sigma near 1.3 mV
xin1 a INP tail VSS sg13_lv_nmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin2 b INN tail VSS sg13_lv_nmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail tail STB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled latch, outn falls when INP is above INN
xln1 outn outp a VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xln2 outp outn b VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlp1 outn outp VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlp2 outp outn VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge of all four nodes while STB is low, so nothing draws current between decisions
xpr1 outn STB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpr2 outp STB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpr3 a STB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpr4 b STB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Equal inverters load both latch nodes the same in either output state; a
* NAND latch on the nodes themselves gave a few mV of hysteresis.
xbufn setp outn VDD VSS sg13g2_inv_1
xbufp resetp outp VDD VSS sg13g2_inv_1

* SR latch holds the decision through the next precharge
xsr1 OUT resetp outb VDD VSS sg13g2_nor2_1
xsr2 outb setp OUT VDD VSS sg13g2_nor2_1
.ends strongarm
