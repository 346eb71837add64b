* qdac_array: 8-bit binary rppd conductance array

* One switched unit, 111 kOhm from either reference to BB. SW is brought out
* only so that block checks can probe the switch node.
.subckt qdac_array_unit VREFH VREFL BB VDD VSS GP GN SW
* 2.46 kOhm at ss_cold (limit 2.5 kOhm)
xswp SW GP VREFH VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* 2.45 kOhm at ss_cold with the source at 0.25 V
xswn SW GN VREFL VSS sg13_lv_nmos w=0.95u l=0.13u ng=1 as=0.323p ad=0.323p ps=2.58u pd=2.58u
* length sets the unit to 111 kOhm at tt, mean of the VREFH and VREFL paths
xr SW BB VSS rppd w=0.5u l=215u
.ends qdac_array_unit

.subckt qdac_array VREFH VREFL BB VDD VSS gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7

* Each bit is one instance with m = 2^b because 255 separate units cost
* about 20 times the CPU time. Copies made with m share one mismatch draw,
* which the kit scales by 1/sqrt(m) for rppd as for MOS.
xbit0 VREFH VREFL BB VDD VSS gp0 gn0 sw0 qdac_array_unit m=1
xbit1 VREFH VREFL BB VDD VSS gp1 gn1 sw1 qdac_array_unit m=2
xbit2 VREFH VREFL BB VDD VSS gp2 gn2 sw2 qdac_array_unit m=4
xbit3 VREFH VREFL BB VDD VSS gp3 gn3 sw3 qdac_array_unit m=8
xbit4 VREFH VREFL BB VDD VSS gp4 gn4 sw4 qdac_array_unit m=16
xbit5 VREFH VREFL BB VDD VSS gp5 gn5 sw5 qdac_array_unit m=32
xbit6 VREFH VREFL BB VDD VSS gp6 gn6 sw6 qdac_array_unit m=64
xbit7 VREFH VREFL BB VDD VSS gp7 gn7 sw7 qdac_array_unit m=128

.ends qdac_array
