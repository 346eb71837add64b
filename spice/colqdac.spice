* colqdac: driver, array, C_BB bank, reset switch, threshold tap and comparator

.subckt colqdac VDD VSS VREFH VREFL BB CLK RSTN D0 D1 D2 D3 D4 D5 D6 D7 SGN RSTI STBI T0 T1 T2 T3 T4 CMP
Xdrv VDD VSS CLK RSTN D0 D1 D2 D3 D4 D5 D6 D7 SGN RSTI STBI
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 RST STB qdac_driver
Xcore VDD VSS VREFH VREFL BB gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7
+ RST T0 T1 T2 T3 T4 colqdac_core
Xtap VREFH VREFL TAP VSS thr_tap
Xcmp VDD VSS BB TAP STB CMP strongarm
Xwtap TAP VSS cparasitic c=20f

* The gate lines from the driver's last stages to the array belong to the driver's
* layout. The links to the reset switch and the comparator are estimated.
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
