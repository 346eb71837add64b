* qdac_array at tt: unit and code-64 conductance, switch on-resistance, C_a and unit capacitance on BB at 1.75 MHz

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include ../qdac_array.spice

vdd vdd 0 {vdd}
vrefh vh 0 0.95
vrefl vl 0 0.25

* bit 0 to VREFH, bit 0 to VREFL, bit 6 to VREFH, all bits off
vb1 b1 0 0.6
xa1 vh vl b1 vdd 0 0 vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 qdac_array
vb2 b2 0 0.6
xa2 vh vl b2 vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 qdac_array
vb3 b3 0 0.6
xa3 vh vl b3 vdd 0 vdd vdd vdd vdd vdd vdd 0 vdd 0 0 0 0 0 0 0 0 qdac_array
vb4 b4 0 0.6
xa4 vh vl b4 vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 qdac_array

* single units for the switch on-resistance
vu1 u1 0 0.6
xu1 vh vl u1 vdd 0 0 0 s1 qdac_array_unit
vu2 u2 0 0.6
xu2 vh vl u2 vdd 0 vdd vdd s2 qdac_array_unit

* capacitance probes, unit off and on seen from BB, switch node of an off unit
vc1 c1 0 dc 0.6 ac 1
xc1 vh vl c1 vdd 0 vdd 0 sc1 qdac_array_unit
vc2 c2 0 dc 0.6 ac 1
xc2 vh vl c2 vdd 0 0 0 sc2 qdac_array_unit
vc3 c3 0 dc 0.6
vs3 s3 0 dc 0.6 ac 1
xc3 vh vl c3 vdd 0 vdd 0 s3 qdac_array_unit

.control
pre_set num_threads=1
pre_set ng_nomodcheck
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi

op
let ileak = i(vb4)
let gup = (i(vb1) - ileak)/0.35
let gun = (ileak - i(vb2))/0.35
let g64 = (i(vb3) - ileak)/0.35
let rup = 1/gup
let run = 1/gun
let ratio = g64/gup
let ronp = (0.95 - v(s1))/i(vu1)
let ronn = (v(s2) - 0.25)/(-i(vu2))
echo unit to VREFH $&gup S or $&rup Ohm
echo unit to VREFL $&gun S or $&run Ohm
echo code 64 to VREFH $&g64 S or $&ratio units
echo switch on-resistance PMOS $&ronp Ohm and NMOS $&ronn Ohm

ac lin 1 1.75meg 1.75meg
let cunitoff = -imag(i(vc1))/(2*pi*1.75e6)
let cuniton = -imag(i(vc2))/(2*pi*1.75e6)
let ca = -imag(i(vs3))/(2*pi*1.75e6)
echo capacitance on BB per unit off $&cunitoff F and on $&cuniton F
echo C_a at the switch node of an off unit $&ca F
.endc
.end
