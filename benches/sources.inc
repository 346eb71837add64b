* Supply, references through their source impedance, and the load on BB
.param tsample=15.625n
.csparam tsample={tsample}

Vvdd vdd_src 0 {vdd}
Rvdd vdd_src VDD 1
Vvrefh vrefh_src 0 {vrefh}
Rvrefh vrefh_src VREFH 10
Vvrefl vrefl_src 0 {vrefl}
Rvrefl vrefl_src VREFL 10
Vvcm vcm 0 {vcm}

* passive-mixer input: 5 kOhm rppd to VCM with 200 fF
Xload BB vcm 0 rppd w=1u l=19.2u
Xcload BB vcm cap_cmim w=11.5u l=11.5u
