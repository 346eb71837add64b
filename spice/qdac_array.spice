* qdac_array: 8-bit binary rppd conductance array, every unit as drawn

* One switched unit, 111 kOhm from either reference to BB. SW is brought out
* so that the array names each unit's switch node and block checks can probe it.
.subckt qdac_array_unit VREFH VREFL BB VDD VSS GP GN SW
* 2.46 kOhm at ss_cold (limit 2.5 kOhm)
xswp SW GP VREFH VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* 2.45 kOhm at ss_cold with the source at 0.25 V
xswn SW GN VREFL VSS sg13_lv_nmos w=0.95u l=0.13u ng=1 as=0.323p ad=0.323p ps=2.58u pd=2.58u
* one folded device, 15 strips of 13.655 um: leff 215 um, the unit at 111 kOhm
* at tt as the mean of the VREFH and VREFL paths
xr SW BB VSS rppd w=0.5u l=13.655u b=14 ps=0.18u
.ends qdac_array_unit

* Rows 0 to 15 run from south to north and columns 0 to 15 from west to east.
* Bit 7 fills rows 0 to 3 and 12 to 15, bit 6 rows 4, 5, 10 and 11, bit 5 rows
* 6 and 9, bit 4 row 7, and row 8 holds bits 3 to 0 and the dummy unit, whose
* gates are tied off.
.subckt qdac_array VREFH VREFL BB VDD VSS gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7

* row 00, bit 7
xr00c00 VREFH VREFL BB VDD VSS gp7 gn7 sw_r00c00 qdac_array_unit
xr00c01 VREFH VREFL BB VDD VSS gp7 gn7 sw_r00c01 qdac_array_unit
xr00c02 VREFH VREFL BB VDD VSS gp7 gn7 sw_r00c02 qdac_array_unit
xr00c03 VREFH VREFL BB VDD VSS gp7 gn7 sw_r00c03 qdac_array_unit
xr00c04 VREFH VREFL BB VDD VSS gp7 gn7 sw_r00c04 qdac_array_unit
xr00c05 VREFH VREFL BB VDD VSS gp7 gn7 sw_r00c05 qdac_array_unit
xr00c06 VREFH VREFL BB VDD VSS gp7 gn7 sw_r00c06 qdac_array_unit
xr00c07 VREFH VREFL BB VDD VSS gp7 gn7 sw_r00c07 qdac_array_unit
xr00c08 VREFH VREFL BB VDD VSS gp7 gn7 sw_r00c08 qdac_array_unit
xr00c09 VREFH VREFL BB VDD VSS gp7 gn7 sw_r00c09 qdac_array_unit
xr00c10 VREFH VREFL BB VDD VSS gp7 gn7 sw_r00c10 qdac_array_unit
xr00c11 VREFH VREFL BB VDD VSS gp7 gn7 sw_r00c11 qdac_array_unit
xr00c12 VREFH VREFL BB VDD VSS gp7 gn7 sw_r00c12 qdac_array_unit
xr00c13 VREFH VREFL BB VDD VSS gp7 gn7 sw_r00c13 qdac_array_unit
xr00c14 VREFH VREFL BB VDD VSS gp7 gn7 sw_r00c14 qdac_array_unit
xr00c15 VREFH VREFL BB VDD VSS gp7 gn7 sw_r00c15 qdac_array_unit

* row 01, bit 7
xr01c00 VREFH VREFL BB VDD VSS gp7 gn7 sw_r01c00 qdac_array_unit
xr01c01 VREFH VREFL BB VDD VSS gp7 gn7 sw_r01c01 qdac_array_unit
xr01c02 VREFH VREFL BB VDD VSS gp7 gn7 sw_r01c02 qdac_array_unit
xr01c03 VREFH VREFL BB VDD VSS gp7 gn7 sw_r01c03 qdac_array_unit
xr01c04 VREFH VREFL BB VDD VSS gp7 gn7 sw_r01c04 qdac_array_unit
xr01c05 VREFH VREFL BB VDD VSS gp7 gn7 sw_r01c05 qdac_array_unit
xr01c06 VREFH VREFL BB VDD VSS gp7 gn7 sw_r01c06 qdac_array_unit
xr01c07 VREFH VREFL BB VDD VSS gp7 gn7 sw_r01c07 qdac_array_unit
xr01c08 VREFH VREFL BB VDD VSS gp7 gn7 sw_r01c08 qdac_array_unit
xr01c09 VREFH VREFL BB VDD VSS gp7 gn7 sw_r01c09 qdac_array_unit
xr01c10 VREFH VREFL BB VDD VSS gp7 gn7 sw_r01c10 qdac_array_unit
xr01c11 VREFH VREFL BB VDD VSS gp7 gn7 sw_r01c11 qdac_array_unit
xr01c12 VREFH VREFL BB VDD VSS gp7 gn7 sw_r01c12 qdac_array_unit
xr01c13 VREFH VREFL BB VDD VSS gp7 gn7 sw_r01c13 qdac_array_unit
xr01c14 VREFH VREFL BB VDD VSS gp7 gn7 sw_r01c14 qdac_array_unit
xr01c15 VREFH VREFL BB VDD VSS gp7 gn7 sw_r01c15 qdac_array_unit

* row 02, bit 7
xr02c00 VREFH VREFL BB VDD VSS gp7 gn7 sw_r02c00 qdac_array_unit
xr02c01 VREFH VREFL BB VDD VSS gp7 gn7 sw_r02c01 qdac_array_unit
xr02c02 VREFH VREFL BB VDD VSS gp7 gn7 sw_r02c02 qdac_array_unit
xr02c03 VREFH VREFL BB VDD VSS gp7 gn7 sw_r02c03 qdac_array_unit
xr02c04 VREFH VREFL BB VDD VSS gp7 gn7 sw_r02c04 qdac_array_unit
xr02c05 VREFH VREFL BB VDD VSS gp7 gn7 sw_r02c05 qdac_array_unit
xr02c06 VREFH VREFL BB VDD VSS gp7 gn7 sw_r02c06 qdac_array_unit
xr02c07 VREFH VREFL BB VDD VSS gp7 gn7 sw_r02c07 qdac_array_unit
xr02c08 VREFH VREFL BB VDD VSS gp7 gn7 sw_r02c08 qdac_array_unit
xr02c09 VREFH VREFL BB VDD VSS gp7 gn7 sw_r02c09 qdac_array_unit
xr02c10 VREFH VREFL BB VDD VSS gp7 gn7 sw_r02c10 qdac_array_unit
xr02c11 VREFH VREFL BB VDD VSS gp7 gn7 sw_r02c11 qdac_array_unit
xr02c12 VREFH VREFL BB VDD VSS gp7 gn7 sw_r02c12 qdac_array_unit
xr02c13 VREFH VREFL BB VDD VSS gp7 gn7 sw_r02c13 qdac_array_unit
xr02c14 VREFH VREFL BB VDD VSS gp7 gn7 sw_r02c14 qdac_array_unit
xr02c15 VREFH VREFL BB VDD VSS gp7 gn7 sw_r02c15 qdac_array_unit

* row 03, bit 7
xr03c00 VREFH VREFL BB VDD VSS gp7 gn7 sw_r03c00 qdac_array_unit
xr03c01 VREFH VREFL BB VDD VSS gp7 gn7 sw_r03c01 qdac_array_unit
xr03c02 VREFH VREFL BB VDD VSS gp7 gn7 sw_r03c02 qdac_array_unit
xr03c03 VREFH VREFL BB VDD VSS gp7 gn7 sw_r03c03 qdac_array_unit
xr03c04 VREFH VREFL BB VDD VSS gp7 gn7 sw_r03c04 qdac_array_unit
xr03c05 VREFH VREFL BB VDD VSS gp7 gn7 sw_r03c05 qdac_array_unit
xr03c06 VREFH VREFL BB VDD VSS gp7 gn7 sw_r03c06 qdac_array_unit
xr03c07 VREFH VREFL BB VDD VSS gp7 gn7 sw_r03c07 qdac_array_unit
xr03c08 VREFH VREFL BB VDD VSS gp7 gn7 sw_r03c08 qdac_array_unit
xr03c09 VREFH VREFL BB VDD VSS gp7 gn7 sw_r03c09 qdac_array_unit
xr03c10 VREFH VREFL BB VDD VSS gp7 gn7 sw_r03c10 qdac_array_unit
xr03c11 VREFH VREFL BB VDD VSS gp7 gn7 sw_r03c11 qdac_array_unit
xr03c12 VREFH VREFL BB VDD VSS gp7 gn7 sw_r03c12 qdac_array_unit
xr03c13 VREFH VREFL BB VDD VSS gp7 gn7 sw_r03c13 qdac_array_unit
xr03c14 VREFH VREFL BB VDD VSS gp7 gn7 sw_r03c14 qdac_array_unit
xr03c15 VREFH VREFL BB VDD VSS gp7 gn7 sw_r03c15 qdac_array_unit

* row 04, bit 6
xr04c00 VREFH VREFL BB VDD VSS gp6 gn6 sw_r04c00 qdac_array_unit
xr04c01 VREFH VREFL BB VDD VSS gp6 gn6 sw_r04c01 qdac_array_unit
xr04c02 VREFH VREFL BB VDD VSS gp6 gn6 sw_r04c02 qdac_array_unit
xr04c03 VREFH VREFL BB VDD VSS gp6 gn6 sw_r04c03 qdac_array_unit
xr04c04 VREFH VREFL BB VDD VSS gp6 gn6 sw_r04c04 qdac_array_unit
xr04c05 VREFH VREFL BB VDD VSS gp6 gn6 sw_r04c05 qdac_array_unit
xr04c06 VREFH VREFL BB VDD VSS gp6 gn6 sw_r04c06 qdac_array_unit
xr04c07 VREFH VREFL BB VDD VSS gp6 gn6 sw_r04c07 qdac_array_unit
xr04c08 VREFH VREFL BB VDD VSS gp6 gn6 sw_r04c08 qdac_array_unit
xr04c09 VREFH VREFL BB VDD VSS gp6 gn6 sw_r04c09 qdac_array_unit
xr04c10 VREFH VREFL BB VDD VSS gp6 gn6 sw_r04c10 qdac_array_unit
xr04c11 VREFH VREFL BB VDD VSS gp6 gn6 sw_r04c11 qdac_array_unit
xr04c12 VREFH VREFL BB VDD VSS gp6 gn6 sw_r04c12 qdac_array_unit
xr04c13 VREFH VREFL BB VDD VSS gp6 gn6 sw_r04c13 qdac_array_unit
xr04c14 VREFH VREFL BB VDD VSS gp6 gn6 sw_r04c14 qdac_array_unit
xr04c15 VREFH VREFL BB VDD VSS gp6 gn6 sw_r04c15 qdac_array_unit

* row 05, bit 6
xr05c00 VREFH VREFL BB VDD VSS gp6 gn6 sw_r05c00 qdac_array_unit
xr05c01 VREFH VREFL BB VDD VSS gp6 gn6 sw_r05c01 qdac_array_unit
xr05c02 VREFH VREFL BB VDD VSS gp6 gn6 sw_r05c02 qdac_array_unit
xr05c03 VREFH VREFL BB VDD VSS gp6 gn6 sw_r05c03 qdac_array_unit
xr05c04 VREFH VREFL BB VDD VSS gp6 gn6 sw_r05c04 qdac_array_unit
xr05c05 VREFH VREFL BB VDD VSS gp6 gn6 sw_r05c05 qdac_array_unit
xr05c06 VREFH VREFL BB VDD VSS gp6 gn6 sw_r05c06 qdac_array_unit
xr05c07 VREFH VREFL BB VDD VSS gp6 gn6 sw_r05c07 qdac_array_unit
xr05c08 VREFH VREFL BB VDD VSS gp6 gn6 sw_r05c08 qdac_array_unit
xr05c09 VREFH VREFL BB VDD VSS gp6 gn6 sw_r05c09 qdac_array_unit
xr05c10 VREFH VREFL BB VDD VSS gp6 gn6 sw_r05c10 qdac_array_unit
xr05c11 VREFH VREFL BB VDD VSS gp6 gn6 sw_r05c11 qdac_array_unit
xr05c12 VREFH VREFL BB VDD VSS gp6 gn6 sw_r05c12 qdac_array_unit
xr05c13 VREFH VREFL BB VDD VSS gp6 gn6 sw_r05c13 qdac_array_unit
xr05c14 VREFH VREFL BB VDD VSS gp6 gn6 sw_r05c14 qdac_array_unit
xr05c15 VREFH VREFL BB VDD VSS gp6 gn6 sw_r05c15 qdac_array_unit

* row 06, bit 5
xr06c00 VREFH VREFL BB VDD VSS gp5 gn5 sw_r06c00 qdac_array_unit
xr06c01 VREFH VREFL BB VDD VSS gp5 gn5 sw_r06c01 qdac_array_unit
xr06c02 VREFH VREFL BB VDD VSS gp5 gn5 sw_r06c02 qdac_array_unit
xr06c03 VREFH VREFL BB VDD VSS gp5 gn5 sw_r06c03 qdac_array_unit
xr06c04 VREFH VREFL BB VDD VSS gp5 gn5 sw_r06c04 qdac_array_unit
xr06c05 VREFH VREFL BB VDD VSS gp5 gn5 sw_r06c05 qdac_array_unit
xr06c06 VREFH VREFL BB VDD VSS gp5 gn5 sw_r06c06 qdac_array_unit
xr06c07 VREFH VREFL BB VDD VSS gp5 gn5 sw_r06c07 qdac_array_unit
xr06c08 VREFH VREFL BB VDD VSS gp5 gn5 sw_r06c08 qdac_array_unit
xr06c09 VREFH VREFL BB VDD VSS gp5 gn5 sw_r06c09 qdac_array_unit
xr06c10 VREFH VREFL BB VDD VSS gp5 gn5 sw_r06c10 qdac_array_unit
xr06c11 VREFH VREFL BB VDD VSS gp5 gn5 sw_r06c11 qdac_array_unit
xr06c12 VREFH VREFL BB VDD VSS gp5 gn5 sw_r06c12 qdac_array_unit
xr06c13 VREFH VREFL BB VDD VSS gp5 gn5 sw_r06c13 qdac_array_unit
xr06c14 VREFH VREFL BB VDD VSS gp5 gn5 sw_r06c14 qdac_array_unit
xr06c15 VREFH VREFL BB VDD VSS gp5 gn5 sw_r06c15 qdac_array_unit

* row 07, bit 4
xr07c00 VREFH VREFL BB VDD VSS gp4 gn4 sw_r07c00 qdac_array_unit
xr07c01 VREFH VREFL BB VDD VSS gp4 gn4 sw_r07c01 qdac_array_unit
xr07c02 VREFH VREFL BB VDD VSS gp4 gn4 sw_r07c02 qdac_array_unit
xr07c03 VREFH VREFL BB VDD VSS gp4 gn4 sw_r07c03 qdac_array_unit
xr07c04 VREFH VREFL BB VDD VSS gp4 gn4 sw_r07c04 qdac_array_unit
xr07c05 VREFH VREFL BB VDD VSS gp4 gn4 sw_r07c05 qdac_array_unit
xr07c06 VREFH VREFL BB VDD VSS gp4 gn4 sw_r07c06 qdac_array_unit
xr07c07 VREFH VREFL BB VDD VSS gp4 gn4 sw_r07c07 qdac_array_unit
xr07c08 VREFH VREFL BB VDD VSS gp4 gn4 sw_r07c08 qdac_array_unit
xr07c09 VREFH VREFL BB VDD VSS gp4 gn4 sw_r07c09 qdac_array_unit
xr07c10 VREFH VREFL BB VDD VSS gp4 gn4 sw_r07c10 qdac_array_unit
xr07c11 VREFH VREFL BB VDD VSS gp4 gn4 sw_r07c11 qdac_array_unit
xr07c12 VREFH VREFL BB VDD VSS gp4 gn4 sw_r07c12 qdac_array_unit
xr07c13 VREFH VREFL BB VDD VSS gp4 gn4 sw_r07c13 qdac_array_unit
xr07c14 VREFH VREFL BB VDD VSS gp4 gn4 sw_r07c14 qdac_array_unit
xr07c15 VREFH VREFL BB VDD VSS gp4 gn4 sw_r07c15 qdac_array_unit

* row 08, bits 3 to 0 and the dummy unit
xr08c00 VREFH VREFL BB VDD VSS gp3 gn3 sw_r08c00 qdac_array_unit
xr08c01 VREFH VREFL BB VDD VSS gp2 gn2 sw_r08c01 qdac_array_unit
xr08c02 VREFH VREFL BB VDD VSS gp3 gn3 sw_r08c02 qdac_array_unit
xr08c03 VREFH VREFL BB VDD VSS gp1 gn1 sw_r08c03 qdac_array_unit
xr08c04 VREFH VREFL BB VDD VSS gp3 gn3 sw_r08c04 qdac_array_unit
xr08c05 VREFH VREFL BB VDD VSS gp2 gn2 sw_r08c05 qdac_array_unit
xr08c06 VREFH VREFL BB VDD VSS gp3 gn3 sw_r08c06 qdac_array_unit
xr08c07 VREFH VREFL BB VDD VSS gp0 gn0 sw_r08c07 qdac_array_unit
xr08c08 VREFH VREFL BB VDD VSS VDD VSS sw_r08c08 qdac_array_unit
xr08c09 VREFH VREFL BB VDD VSS gp3 gn3 sw_r08c09 qdac_array_unit
xr08c10 VREFH VREFL BB VDD VSS gp2 gn2 sw_r08c10 qdac_array_unit
xr08c11 VREFH VREFL BB VDD VSS gp3 gn3 sw_r08c11 qdac_array_unit
xr08c12 VREFH VREFL BB VDD VSS gp1 gn1 sw_r08c12 qdac_array_unit
xr08c13 VREFH VREFL BB VDD VSS gp3 gn3 sw_r08c13 qdac_array_unit
xr08c14 VREFH VREFL BB VDD VSS gp2 gn2 sw_r08c14 qdac_array_unit
xr08c15 VREFH VREFL BB VDD VSS gp3 gn3 sw_r08c15 qdac_array_unit

* row 09, bit 5
xr09c00 VREFH VREFL BB VDD VSS gp5 gn5 sw_r09c00 qdac_array_unit
xr09c01 VREFH VREFL BB VDD VSS gp5 gn5 sw_r09c01 qdac_array_unit
xr09c02 VREFH VREFL BB VDD VSS gp5 gn5 sw_r09c02 qdac_array_unit
xr09c03 VREFH VREFL BB VDD VSS gp5 gn5 sw_r09c03 qdac_array_unit
xr09c04 VREFH VREFL BB VDD VSS gp5 gn5 sw_r09c04 qdac_array_unit
xr09c05 VREFH VREFL BB VDD VSS gp5 gn5 sw_r09c05 qdac_array_unit
xr09c06 VREFH VREFL BB VDD VSS gp5 gn5 sw_r09c06 qdac_array_unit
xr09c07 VREFH VREFL BB VDD VSS gp5 gn5 sw_r09c07 qdac_array_unit
xr09c08 VREFH VREFL BB VDD VSS gp5 gn5 sw_r09c08 qdac_array_unit
xr09c09 VREFH VREFL BB VDD VSS gp5 gn5 sw_r09c09 qdac_array_unit
xr09c10 VREFH VREFL BB VDD VSS gp5 gn5 sw_r09c10 qdac_array_unit
xr09c11 VREFH VREFL BB VDD VSS gp5 gn5 sw_r09c11 qdac_array_unit
xr09c12 VREFH VREFL BB VDD VSS gp5 gn5 sw_r09c12 qdac_array_unit
xr09c13 VREFH VREFL BB VDD VSS gp5 gn5 sw_r09c13 qdac_array_unit
xr09c14 VREFH VREFL BB VDD VSS gp5 gn5 sw_r09c14 qdac_array_unit
xr09c15 VREFH VREFL BB VDD VSS gp5 gn5 sw_r09c15 qdac_array_unit

* row 10, bit 6
xr10c00 VREFH VREFL BB VDD VSS gp6 gn6 sw_r10c00 qdac_array_unit
xr10c01 VREFH VREFL BB VDD VSS gp6 gn6 sw_r10c01 qdac_array_unit
xr10c02 VREFH VREFL BB VDD VSS gp6 gn6 sw_r10c02 qdac_array_unit
xr10c03 VREFH VREFL BB VDD VSS gp6 gn6 sw_r10c03 qdac_array_unit
xr10c04 VREFH VREFL BB VDD VSS gp6 gn6 sw_r10c04 qdac_array_unit
xr10c05 VREFH VREFL BB VDD VSS gp6 gn6 sw_r10c05 qdac_array_unit
xr10c06 VREFH VREFL BB VDD VSS gp6 gn6 sw_r10c06 qdac_array_unit
xr10c07 VREFH VREFL BB VDD VSS gp6 gn6 sw_r10c07 qdac_array_unit
xr10c08 VREFH VREFL BB VDD VSS gp6 gn6 sw_r10c08 qdac_array_unit
xr10c09 VREFH VREFL BB VDD VSS gp6 gn6 sw_r10c09 qdac_array_unit
xr10c10 VREFH VREFL BB VDD VSS gp6 gn6 sw_r10c10 qdac_array_unit
xr10c11 VREFH VREFL BB VDD VSS gp6 gn6 sw_r10c11 qdac_array_unit
xr10c12 VREFH VREFL BB VDD VSS gp6 gn6 sw_r10c12 qdac_array_unit
xr10c13 VREFH VREFL BB VDD VSS gp6 gn6 sw_r10c13 qdac_array_unit
xr10c14 VREFH VREFL BB VDD VSS gp6 gn6 sw_r10c14 qdac_array_unit
xr10c15 VREFH VREFL BB VDD VSS gp6 gn6 sw_r10c15 qdac_array_unit

* row 11, bit 6
xr11c00 VREFH VREFL BB VDD VSS gp6 gn6 sw_r11c00 qdac_array_unit
xr11c01 VREFH VREFL BB VDD VSS gp6 gn6 sw_r11c01 qdac_array_unit
xr11c02 VREFH VREFL BB VDD VSS gp6 gn6 sw_r11c02 qdac_array_unit
xr11c03 VREFH VREFL BB VDD VSS gp6 gn6 sw_r11c03 qdac_array_unit
xr11c04 VREFH VREFL BB VDD VSS gp6 gn6 sw_r11c04 qdac_array_unit
xr11c05 VREFH VREFL BB VDD VSS gp6 gn6 sw_r11c05 qdac_array_unit
xr11c06 VREFH VREFL BB VDD VSS gp6 gn6 sw_r11c06 qdac_array_unit
xr11c07 VREFH VREFL BB VDD VSS gp6 gn6 sw_r11c07 qdac_array_unit
xr11c08 VREFH VREFL BB VDD VSS gp6 gn6 sw_r11c08 qdac_array_unit
xr11c09 VREFH VREFL BB VDD VSS gp6 gn6 sw_r11c09 qdac_array_unit
xr11c10 VREFH VREFL BB VDD VSS gp6 gn6 sw_r11c10 qdac_array_unit
xr11c11 VREFH VREFL BB VDD VSS gp6 gn6 sw_r11c11 qdac_array_unit
xr11c12 VREFH VREFL BB VDD VSS gp6 gn6 sw_r11c12 qdac_array_unit
xr11c13 VREFH VREFL BB VDD VSS gp6 gn6 sw_r11c13 qdac_array_unit
xr11c14 VREFH VREFL BB VDD VSS gp6 gn6 sw_r11c14 qdac_array_unit
xr11c15 VREFH VREFL BB VDD VSS gp6 gn6 sw_r11c15 qdac_array_unit

* row 12, bit 7
xr12c00 VREFH VREFL BB VDD VSS gp7 gn7 sw_r12c00 qdac_array_unit
xr12c01 VREFH VREFL BB VDD VSS gp7 gn7 sw_r12c01 qdac_array_unit
xr12c02 VREFH VREFL BB VDD VSS gp7 gn7 sw_r12c02 qdac_array_unit
xr12c03 VREFH VREFL BB VDD VSS gp7 gn7 sw_r12c03 qdac_array_unit
xr12c04 VREFH VREFL BB VDD VSS gp7 gn7 sw_r12c04 qdac_array_unit
xr12c05 VREFH VREFL BB VDD VSS gp7 gn7 sw_r12c05 qdac_array_unit
xr12c06 VREFH VREFL BB VDD VSS gp7 gn7 sw_r12c06 qdac_array_unit
xr12c07 VREFH VREFL BB VDD VSS gp7 gn7 sw_r12c07 qdac_array_unit
xr12c08 VREFH VREFL BB VDD VSS gp7 gn7 sw_r12c08 qdac_array_unit
xr12c09 VREFH VREFL BB VDD VSS gp7 gn7 sw_r12c09 qdac_array_unit
xr12c10 VREFH VREFL BB VDD VSS gp7 gn7 sw_r12c10 qdac_array_unit
xr12c11 VREFH VREFL BB VDD VSS gp7 gn7 sw_r12c11 qdac_array_unit
xr12c12 VREFH VREFL BB VDD VSS gp7 gn7 sw_r12c12 qdac_array_unit
xr12c13 VREFH VREFL BB VDD VSS gp7 gn7 sw_r12c13 qdac_array_unit
xr12c14 VREFH VREFL BB VDD VSS gp7 gn7 sw_r12c14 qdac_array_unit
xr12c15 VREFH VREFL BB VDD VSS gp7 gn7 sw_r12c15 qdac_array_unit

* row 13, bit 7
xr13c00 VREFH VREFL BB VDD VSS gp7 gn7 sw_r13c00 qdac_array_unit
xr13c01 VREFH VREFL BB VDD VSS gp7 gn7 sw_r13c01 qdac_array_unit
xr13c02 VREFH VREFL BB VDD VSS gp7 gn7 sw_r13c02 qdac_array_unit
xr13c03 VREFH VREFL BB VDD VSS gp7 gn7 sw_r13c03 qdac_array_unit
xr13c04 VREFH VREFL BB VDD VSS gp7 gn7 sw_r13c04 qdac_array_unit
xr13c05 VREFH VREFL BB VDD VSS gp7 gn7 sw_r13c05 qdac_array_unit
xr13c06 VREFH VREFL BB VDD VSS gp7 gn7 sw_r13c06 qdac_array_unit
xr13c07 VREFH VREFL BB VDD VSS gp7 gn7 sw_r13c07 qdac_array_unit
xr13c08 VREFH VREFL BB VDD VSS gp7 gn7 sw_r13c08 qdac_array_unit
xr13c09 VREFH VREFL BB VDD VSS gp7 gn7 sw_r13c09 qdac_array_unit
xr13c10 VREFH VREFL BB VDD VSS gp7 gn7 sw_r13c10 qdac_array_unit
xr13c11 VREFH VREFL BB VDD VSS gp7 gn7 sw_r13c11 qdac_array_unit
xr13c12 VREFH VREFL BB VDD VSS gp7 gn7 sw_r13c12 qdac_array_unit
xr13c13 VREFH VREFL BB VDD VSS gp7 gn7 sw_r13c13 qdac_array_unit
xr13c14 VREFH VREFL BB VDD VSS gp7 gn7 sw_r13c14 qdac_array_unit
xr13c15 VREFH VREFL BB VDD VSS gp7 gn7 sw_r13c15 qdac_array_unit

* row 14, bit 7
xr14c00 VREFH VREFL BB VDD VSS gp7 gn7 sw_r14c00 qdac_array_unit
xr14c01 VREFH VREFL BB VDD VSS gp7 gn7 sw_r14c01 qdac_array_unit
xr14c02 VREFH VREFL BB VDD VSS gp7 gn7 sw_r14c02 qdac_array_unit
xr14c03 VREFH VREFL BB VDD VSS gp7 gn7 sw_r14c03 qdac_array_unit
xr14c04 VREFH VREFL BB VDD VSS gp7 gn7 sw_r14c04 qdac_array_unit
xr14c05 VREFH VREFL BB VDD VSS gp7 gn7 sw_r14c05 qdac_array_unit
xr14c06 VREFH VREFL BB VDD VSS gp7 gn7 sw_r14c06 qdac_array_unit
xr14c07 VREFH VREFL BB VDD VSS gp7 gn7 sw_r14c07 qdac_array_unit
xr14c08 VREFH VREFL BB VDD VSS gp7 gn7 sw_r14c08 qdac_array_unit
xr14c09 VREFH VREFL BB VDD VSS gp7 gn7 sw_r14c09 qdac_array_unit
xr14c10 VREFH VREFL BB VDD VSS gp7 gn7 sw_r14c10 qdac_array_unit
xr14c11 VREFH VREFL BB VDD VSS gp7 gn7 sw_r14c11 qdac_array_unit
xr14c12 VREFH VREFL BB VDD VSS gp7 gn7 sw_r14c12 qdac_array_unit
xr14c13 VREFH VREFL BB VDD VSS gp7 gn7 sw_r14c13 qdac_array_unit
xr14c14 VREFH VREFL BB VDD VSS gp7 gn7 sw_r14c14 qdac_array_unit
xr14c15 VREFH VREFL BB VDD VSS gp7 gn7 sw_r14c15 qdac_array_unit

* row 15, bit 7
xr15c00 VREFH VREFL BB VDD VSS gp7 gn7 sw_r15c00 qdac_array_unit
xr15c01 VREFH VREFL BB VDD VSS gp7 gn7 sw_r15c01 qdac_array_unit
xr15c02 VREFH VREFL BB VDD VSS gp7 gn7 sw_r15c02 qdac_array_unit
xr15c03 VREFH VREFL BB VDD VSS gp7 gn7 sw_r15c03 qdac_array_unit
xr15c04 VREFH VREFL BB VDD VSS gp7 gn7 sw_r15c04 qdac_array_unit
xr15c05 VREFH VREFL BB VDD VSS gp7 gn7 sw_r15c05 qdac_array_unit
xr15c06 VREFH VREFL BB VDD VSS gp7 gn7 sw_r15c06 qdac_array_unit
xr15c07 VREFH VREFL BB VDD VSS gp7 gn7 sw_r15c07 qdac_array_unit
xr15c08 VREFH VREFL BB VDD VSS gp7 gn7 sw_r15c08 qdac_array_unit
xr15c09 VREFH VREFL BB VDD VSS gp7 gn7 sw_r15c09 qdac_array_unit
xr15c10 VREFH VREFL BB VDD VSS gp7 gn7 sw_r15c10 qdac_array_unit
xr15c11 VREFH VREFL BB VDD VSS gp7 gn7 sw_r15c11 qdac_array_unit
xr15c12 VREFH VREFL BB VDD VSS gp7 gn7 sw_r15c12 qdac_array_unit
xr15c13 VREFH VREFL BB VDD VSS gp7 gn7 sw_r15c13 qdac_array_unit
xr15c14 VREFH VREFL BB VDD VSS gp7 gn7 sw_r15c14 qdac_array_unit
xr15c15 VREFH VREFL BB VDD VSS gp7 gn7 sw_r15c15 qdac_array_unit

.ends qdac_array
