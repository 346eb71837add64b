* cbb_reset: BB reset switch to VREFL

.subckt cbb_reset BB VREFL VDD VSS RST
* 17.6 Ohm at ss_cold (limit 20 Ohm). Eight 11 um fingers with the shared
* drains on BB, which keeps the junction area on BB small.
xsw BB RST VREFL VSS sg13_lv_nmos w=88u l=0.13u ng=8 as=20.02p ad=16.72p ps=113.6u pd=91.04u
.ends cbb_reset
