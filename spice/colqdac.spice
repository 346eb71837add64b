* colqdac: driver, array, C_BB bank, reset switch, threshold tap and comparator

.subckt colqdac VDD VSS VREFH VREFL BB CLK D0 D1 D2 D3 D4 D5 D6 D7 SGN RSTI STBI T0 T1 T2 T3 T4 CMP
Xdrv VDD VSS CLK D0 D1 D2 D3 D4 D5 D6 D7 SGN RSTI STBI
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 RST STB qdac_driver
Xcore VDD VSS VREFH VREFL BB gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7
+ RST T0 T1 T2 T3 T4 colqdac_core
Xtap VREFH VREFL TAP VSS thr_tap
Xcmp VDD VSS BB TAP STB CMP strongarm
Xwtap TAP VSS cparasitic c=20f

* estimated wiring of the gate lines across the 16 x 16 grid
* Each bit's units are spread over the whole grid, so every line spans it (about 0.6 mm
* at 0.1 fF/um); the wider bits add a branch per unit.
Xwp0 gp0 VSS cparasitic c=61f
Xwp1 gp1 VSS cparasitic c=62f
Xwp2 gp2 VSS cparasitic c=64f
Xwp3 gp3 VSS cparasitic c=68f
Xwp4 gp4 VSS cparasitic c=76f
Xwp5 gp5 VSS cparasitic c=92f
Xwp6 gp6 VSS cparasitic c=124f
Xwp7 gp7 VSS cparasitic c=188f
Xwn0 gn0 VSS cparasitic c=61f
Xwn1 gn1 VSS cparasitic c=62f
Xwn2 gn2 VSS cparasitic c=64f
Xwn3 gn3 VSS cparasitic c=68f
Xwn4 gn4 VSS cparasitic c=76f
Xwn5 gn5 VSS cparasitic c=92f
Xwn6 gn6 VSS cparasitic c=124f
Xwn7 gn7 VSS cparasitic c=188f
Xwrst RST VSS cparasitic c=60f
Xwstb STB VSS cparasitic c=30f
.ends colqdac

* What hangs on BB but the comparator, whose input adds a few fF. The benches'
* trim search and .noise use it with static gates.
.subckt colqdac_core VDD VSS VREFH VREFL BB gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7
+ RST T0 T1 T2 T3 T4
Xarr VREFH VREFL BB VDD VSS gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 qdac_array
Xbank BB VDD VSS T0 T1 T2 T3 T4 cbb_bank
Xrst BB VREFL VDD VSS RST cbb_reset

* estimated wiring of BB: array spine, bank feed and comparator branch
Xwbb BB VSS cparasitic c=250f
.ends colqdac_core
