* strongarm at tt: decisions on +-1 mV about 0.627 V, inputs through 100 Ohm with 10 pF, gear at reltol 1e-4
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 T=15.625n
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../strongarm.spice
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
* INP alternates +1 mV / -1 mV around 0.627 V each strobe, through 10k (sources with decap)
vinn nn 0 0.627
vinp pp 0 pwl(0 0.628 40n 0.628 40.1n 0.626 80n 0.626 80.1n 0.628)
rinn nn inn 100
rinp pp inp 100
cinn inn 0 10p
cinp inp 0 10p
vs ss 0 pulse(0 {vdd} 20n 100p 100p {T-100p} 40n)
xb stb ss vdd 0 sg13g2_buf_2
x1 vdd 0 inp inn stb out strongarm
cout out 0 5f
.control
tran 0.05n 120n 0 0.2n
rusage all
meas tran tdecide trig v(stb) val=0.6 rise=2 targ v(out) val=0.6 fall=1
meas tran outa find v(out) at=35n
meas tran outb find v(out) at=75n
meas tran outc find v(out) at=115n
meas tran iavg avg i(vdd) from=20n to=100n
.endc
.end
