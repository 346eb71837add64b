* What hangs on BB with static gates, for the trim search, .noise and block figures: the core,
* and the comparator idle between strobes on the threshold tap
.include sources.inc
.include ../spice/colqdac.spice
Xtap VREFH VREFL TAP 0 thr_tap
Vstb stb_idle 0 0
Xcmp VDD 0 BB TAP stb_idle CMP strongarm
.nodeset v(cmp)=0 v(xcmp.outb)=1

* AC probe current into BB
Ibb 0 BB dc 0 ac 1

* gate levels: code 64 to VREFH (bit 6 on), bit 7 moves for code 128
Vgp6 gp6 0 0
Vgp7 gp7 0 {vdd}
Vct0 ct0 0 0
Vct1 ct1 0 0
Vct2 ct2 0 0
Vct3 ct3 0 0
Vct4 ct4 0 0
Xcore VDD 0 VREFH VREFL BB VDD VDD VDD VDD VDD VDD gp6 gp7 0 0 0 0 0 0 0 0
+ 0 ct0 ct1 ct2 ct3 ct4 colqdac_core
