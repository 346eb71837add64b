* colqdac: driver, array, C_BB bank, reset switch, threshold tap and comparator

.subckt colqdac VDD VSS VREFH VREFL BB CLK D0 D1 D2 D3 D4 D5 D6 D7 SGN RSTI STBI T0 T1 T2 T3 T4 CMP
Xdrv VDD VSS CLK D0 D1 D2 D3 D4 D5 D6 D7 SGN RSTI STBI
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 RST STB qdac_driver
Xcore VDD VSS VREFH VREFL BB gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7
+ RST T0 T1 T2 T3 T4 colqdac_core
Xtap VREFH VREFL TAP VSS thr_tap
Xcmp VDD VSS BB TAP STB CMP strongarm
Xwtap TAP VSS cparasitic c=20f

* The gate lines inside the array are extracted with it. What is estimated here is
* the link from each of the driver's last inverters to the array's west straps,
* about 100 um at 0.1 fF/um.
Xwp0 gp0 VSS cparasitic c=10f
Xwp1 gp1 VSS cparasitic c=10f
Xwp2 gp2 VSS cparasitic c=10f
Xwp3 gp3 VSS cparasitic c=10f
Xwp4 gp4 VSS cparasitic c=10f
Xwp5 gp5 VSS cparasitic c=10f
Xwp6 gp6 VSS cparasitic c=10f
Xwp7 gp7 VSS cparasitic c=10f
Xwn0 gn0 VSS cparasitic c=10f
Xwn1 gn1 VSS cparasitic c=10f
Xwn2 gn2 VSS cparasitic c=10f
Xwn3 gn3 VSS cparasitic c=10f
Xwn4 gn4 VSS cparasitic c=10f
Xwn5 gn5 VSS cparasitic c=10f
Xwn6 gn6 VSS cparasitic c=10f
Xwn7 gn7 VSS cparasitic c=10f
Xwrst RST VSS cparasitic c=60f
Xwstb STB VSS cparasitic c=30f
.ends colqdac

* What hangs on BB but the comparator. The benches' trim search and .noise use it
* with static gates.
.subckt colqdac_core VDD VSS VREFH VREFL BB gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7
+ RST T0 T1 T2 T3 T4
Xarr VREFH VREFL BB VDD VSS gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 qdac_array
Xbank BB VDD VSS T0 T1 T2 T3 T4 cbb_bank
Xrst BB VREFL VDD VSS RST cbb_reset

* The BB spine of the array and the bank's top plates are extracted with them. The
* link between the two and the branch to the reset switch and the comparator are
* estimated, about 200 um at 0.25 fF/um.
Xwbb BB VSS cparasitic c=50f
.ends colqdac_core
