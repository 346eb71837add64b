* cbb_bank at tt: C_BB for every trim code and the off-step bottom plate with and without keeper

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include ../cbb_bank.spice

vdd vdd 0 {vdd}

* bank with trim pins driven through 1 kOhm, BB at 0.6 V
vbb bb 0 dc 0.6 ac 1
vt0 d0 0 0
vt1 d1 0 0
vt2 d2 0 0
vt3 d3 0 0
vt4 d4 0 0
rt0 d0 t0 1k
rt1 d1 t1 1k
rt2 d2 t2 1k
rt3 d3 t3 1k
rt4 d4 t4 1k
xbank bb vdd 0 t0 t1 t2 t3 t4 cbb_bank

* 16 pF step off with its keeper, BB held at 0.6 V
vbk bk 0 0.6
xkeep bk vdd 0 0 bpk cbb_bank_step m=16

* the same step without keeper
vbf bf 0 0.6
xcapf bf bpf cap_cmim w=25.77u l=25.77u m=16
xswf bpf 0 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=16

.control
pre_set num_threads=1
pre_set ng_nomodcheck
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi

op
echo bottom plate with keeper $&v(bpk) V and without $&v(bpf) V
let ileak = -i(vbk)
echo leakage of the off 16 pF step from BB $&ileak A

echo code C_BB_pF G_uS
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let b0 = $code % 2
  let b1 = floor($code/2) % 2
  let b2 = floor($code/4) % 2
  let b3 = floor($code/8) % 2
  let b4 = floor($code/16) % 2
  alter vt0 dc = $&b0*1.2
  alter vt1 dc = $&b1*1.2
  alter vt2 dc = $&b2*1.2
  alter vt3 dc = $&b3*1.2
  alter vt4 dc = $&b4*1.2
  ac lin 1 1.75meg 1.75meg
  let cbb = -imag(i(vbb))/(2*pi*1.75e6)*1e12
  let gbb = -real(i(vbb))*1e6
  echo $code $&cbb $&gbb
  destroy
end
.endc
.end
