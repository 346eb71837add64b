* bb_join: qdac_array and cbb_bank abutted, BB joined along the bank's west strap
.include ../../spice/qdac_array.spice
.include ../../spice/cbb_bank.spice

.subckt bb_join VREFH VREFL BB VDD VSS gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 t0 t1 t2 t3 t4
xarray VREFH VREFL BB VDD VSS gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 qdac_array
xbank BB VDD VSS t0 t1 t2 t3 t4 cbb_bank
.ends bb_join
