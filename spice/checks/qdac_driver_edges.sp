* qdac_driver at tt: forty random codes and signs, the array and reset switch as load; gate edges for skew and break-before-make
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 T=15.625n
.include ../qdac_driver.spice
.include ../qdac_array.spice
.include ../cbb_reset.spice
vdd vdd 0 {vdd}
vh vh 0 0.95
vl vl 0 0.25
vbb bb 0 0.6
vclk ck 0 pulse(0 {vdd} {T-50p} 100p 100p {T/2-100p} {T})
rclk ck clk 1k
* code, sign, reset and strobe pins: 40 samples from Python's random.seed(3)
vd0 d0s 0 pwl(0 0 7.81250e-09 {vdd*0} 7.91250e-09 {vdd*1} 2.34375e-08 {vdd*1} 2.35375e-08 {vdd*0} 3.90625e-08 {vdd*0} 3.91625e-08 {vdd*1} 5.46875e-08 {vdd*1} 5.47875e-08 {vdd*0} 7.03125e-08 {vdd*0} 7.04125e-08 {vdd*1} 1.32812e-07 {vdd*1} 1.32913e-07 {vdd*0} 1.79688e-07 {vdd*0} 1.79788e-07 {vdd*1} 2.26563e-07 {vdd*1} 2.26663e-07 {vdd*0} 2.42188e-07 {vdd*0} 2.42288e-07 {vdd*1} 2.89063e-07 {vdd*1} 2.89163e-07 {vdd*0} 3.04687e-07 {vdd*0} 3.04788e-07 {vdd*1} 3.35938e-07 {vdd*1} 3.36038e-07 {vdd*0} 3.51563e-07 {vdd*0} 3.51663e-07 {vdd*1} 3.82813e-07 {vdd*1} 3.82913e-07 {vdd*0} 4.45313e-07 {vdd*0} 4.45413e-07 {vdd*1} 4.60938e-07 {vdd*1} 4.61038e-07 {vdd*0} 4.76562e-07 {vdd*0} 4.76662e-07 {vdd*1} 5.07812e-07 {vdd*1} 5.07912e-07 {vdd*0} 5.23437e-07 {vdd*0} 5.23537e-07 {vdd*1} 5.70312e-07 {vdd*1} 5.70412e-07 {vdd*0} 5.85937e-07 {vdd*0} 5.86037e-07 {vdd*1} 6.01562e-07 {vdd*1} 6.01662e-07 {vdd*0} 6.17187e-07 {vdd*0} 6.17287e-07 {vdd*1})
rd0 d0s d0 1k
vd1 d1s 0 pwl(0 0 2.34375e-08 {vdd*0} 2.35375e-08 {vdd*1} 3.90625e-08 {vdd*1} 3.91625e-08 {vdd*0} 5.46875e-08 {vdd*0} 5.47875e-08 {vdd*1} 7.03125e-08 {vdd*1} 7.04125e-08 {vdd*0} 8.59375e-08 {vdd*0} 8.60375e-08 {vdd*1} 1.32812e-07 {vdd*1} 1.32913e-07 {vdd*0} 1.48438e-07 {vdd*0} 1.48538e-07 {vdd*1} 1.64062e-07 {vdd*1} 1.64162e-07 {vdd*0} 1.79688e-07 {vdd*0} 1.79788e-07 {vdd*1} 2.10937e-07 {vdd*1} 2.11037e-07 {vdd*0} 2.26563e-07 {vdd*0} 2.26663e-07 {vdd*1} 2.42188e-07 {vdd*1} 2.42288e-07 {vdd*0} 2.57813e-07 {vdd*0} 2.57913e-07 {vdd*1} 2.89063e-07 {vdd*1} 2.89163e-07 {vdd*0} 3.35938e-07 {vdd*0} 3.36038e-07 {vdd*1} 3.67188e-07 {vdd*1} 3.67288e-07 {vdd*0} 3.82813e-07 {vdd*0} 3.82913e-07 {vdd*1} 4.60938e-07 {vdd*1} 4.61038e-07 {vdd*0} 4.76562e-07 {vdd*0} 4.76662e-07 {vdd*1} 4.92187e-07 {vdd*1} 4.92288e-07 {vdd*0} 5.07812e-07 {vdd*0} 5.07912e-07 {vdd*1} 5.23437e-07 {vdd*1} 5.23537e-07 {vdd*0} 5.54687e-07 {vdd*0} 5.54787e-07 {vdd*1} 5.70312e-07 {vdd*1} 5.70412e-07 {vdd*0} 5.85937e-07 {vdd*0} 5.86037e-07 {vdd*1})
rd1 d1s d1 1k
vd2 d2s 0 pwl(0 0 3.90625e-08 {vdd*0} 3.91625e-08 {vdd*1} 5.46875e-08 {vdd*1} 5.47875e-08 {vdd*0} 8.59375e-08 {vdd*0} 8.60375e-08 {vdd*1} 1.32812e-07 {vdd*1} 1.32913e-07 {vdd*0} 2.10937e-07 {vdd*0} 2.11037e-07 {vdd*1} 2.89063e-07 {vdd*1} 2.89163e-07 {vdd*0} 3.20313e-07 {vdd*0} 3.20413e-07 {vdd*1} 3.35938e-07 {vdd*1} 3.36038e-07 {vdd*0} 3.51563e-07 {vdd*0} 3.51663e-07 {vdd*1} 3.67188e-07 {vdd*1} 3.67288e-07 {vdd*0} 3.98437e-07 {vdd*0} 3.98538e-07 {vdd*1} 4.14063e-07 {vdd*1} 4.14163e-07 {vdd*0} 4.60938e-07 {vdd*0} 4.61038e-07 {vdd*1} 4.76562e-07 {vdd*1} 4.76662e-07 {vdd*0} 5.23437e-07 {vdd*0} 5.23537e-07 {vdd*1} 6.01562e-07 {vdd*1} 6.01662e-07 {vdd*0} 6.17187e-07 {vdd*0} 6.17287e-07 {vdd*1})
rd2 d2s d2 1k
vd3 d3s 0 pwl(0 0 7.81250e-09 {vdd*0} 7.91250e-09 {vdd*1} 2.34375e-08 {vdd*1} 2.35375e-08 {vdd*0} 3.90625e-08 {vdd*0} 3.91625e-08 {vdd*1} 5.46875e-08 {vdd*1} 5.47875e-08 {vdd*0} 8.59375e-08 {vdd*0} 8.60375e-08 {vdd*1} 1.32812e-07 {vdd*1} 1.32913e-07 {vdd*0} 1.95313e-07 {vdd*0} 1.95413e-07 {vdd*1} 2.26563e-07 {vdd*1} 2.26663e-07 {vdd*0} 2.42188e-07 {vdd*0} 2.42288e-07 {vdd*1} 2.57813e-07 {vdd*1} 2.57913e-07 {vdd*0} 3.35938e-07 {vdd*0} 3.36038e-07 {vdd*1} 3.82813e-07 {vdd*1} 3.82913e-07 {vdd*0} 4.14063e-07 {vdd*0} 4.14163e-07 {vdd*1} 4.45313e-07 {vdd*1} 4.45413e-07 {vdd*0} 4.76562e-07 {vdd*0} 4.76662e-07 {vdd*1} 4.92187e-07 {vdd*1} 4.92288e-07 {vdd*0} 5.39062e-07 {vdd*0} 5.39162e-07 {vdd*1} 5.70312e-07 {vdd*1} 5.70412e-07 {vdd*0} 5.85937e-07 {vdd*0} 5.86037e-07 {vdd*1} 6.17187e-07 {vdd*1} 6.17287e-07 {vdd*0})
rd3 d3s d3 1k
vd4 d4s 0 pwl(0 0 7.81250e-09 {vdd*0} 7.91250e-09 {vdd*1} 2.34375e-08 {vdd*1} 2.35375e-08 {vdd*0} 3.90625e-08 {vdd*0} 3.91625e-08 {vdd*1} 7.03125e-08 {vdd*1} 7.04125e-08 {vdd*0} 8.59375e-08 {vdd*0} 8.60375e-08 {vdd*1} 1.32812e-07 {vdd*1} 1.32913e-07 {vdd*0} 1.64062e-07 {vdd*0} 1.64162e-07 {vdd*1} 1.95313e-07 {vdd*1} 1.95413e-07 {vdd*0} 2.26563e-07 {vdd*0} 2.26663e-07 {vdd*1} 2.42188e-07 {vdd*1} 2.42288e-07 {vdd*0} 3.04687e-07 {vdd*0} 3.04788e-07 {vdd*1} 3.51563e-07 {vdd*1} 3.51663e-07 {vdd*0} 3.82813e-07 {vdd*0} 3.82913e-07 {vdd*1} 3.98437e-07 {vdd*1} 3.98538e-07 {vdd*0} 4.14063e-07 {vdd*0} 4.14163e-07 {vdd*1} 4.29688e-07 {vdd*1} 4.29788e-07 {vdd*0} 4.76562e-07 {vdd*0} 4.76662e-07 {vdd*1} 5.23437e-07 {vdd*1} 5.23537e-07 {vdd*0} 5.39062e-07 {vdd*0} 5.39162e-07 {vdd*1} 5.54687e-07 {vdd*1} 5.54787e-07 {vdd*0} 5.85937e-07 {vdd*0} 5.86037e-07 {vdd*1})
rd4 d4s d4 1k
vd5 d5s 0 pwl(0 0 7.81250e-09 {vdd*0} 7.91250e-09 {vdd*1} 2.34375e-08 {vdd*1} 2.35375e-08 {vdd*0} 3.90625e-08 {vdd*0} 3.91625e-08 {vdd*1} 1.32812e-07 {vdd*1} 1.32913e-07 {vdd*0} 1.48438e-07 {vdd*0} 1.48538e-07 {vdd*1} 1.95313e-07 {vdd*1} 1.95413e-07 {vdd*0} 2.26563e-07 {vdd*0} 2.26663e-07 {vdd*1} 2.42188e-07 {vdd*1} 2.42288e-07 {vdd*0} 2.89063e-07 {vdd*0} 2.89163e-07 {vdd*1} 3.04687e-07 {vdd*1} 3.04788e-07 {vdd*0} 3.82813e-07 {vdd*0} 3.82913e-07 {vdd*1} 3.98437e-07 {vdd*1} 3.98538e-07 {vdd*0} 4.45313e-07 {vdd*0} 4.45413e-07 {vdd*1} 4.60938e-07 {vdd*1} 4.61038e-07 {vdd*0} 4.76562e-07 {vdd*0} 4.76662e-07 {vdd*1} 5.07812e-07 {vdd*1} 5.07912e-07 {vdd*0} 5.39062e-07 {vdd*0} 5.39162e-07 {vdd*1} 5.70312e-07 {vdd*1} 5.70412e-07 {vdd*0})
rd5 d5s d5 1k
vd6 d6s 0 pwl(0 0 7.81250e-09 {vdd*0} 7.91250e-09 {vdd*1} 3.90625e-08 {vdd*1} 3.91625e-08 {vdd*0} 5.46875e-08 {vdd*0} 5.47875e-08 {vdd*1} 7.03125e-08 {vdd*1} 7.04125e-08 {vdd*0} 8.59375e-08 {vdd*0} 8.60375e-08 {vdd*1} 1.32812e-07 {vdd*1} 1.32913e-07 {vdd*0} 1.48438e-07 {vdd*0} 1.48538e-07 {vdd*1} 2.73438e-07 {vdd*1} 2.73538e-07 {vdd*0} 3.04687e-07 {vdd*0} 3.04788e-07 {vdd*1} 3.20313e-07 {vdd*1} 3.20413e-07 {vdd*0} 3.82813e-07 {vdd*0} 3.82913e-07 {vdd*1} 4.76562e-07 {vdd*1} 4.76662e-07 {vdd*0} 5.23437e-07 {vdd*0} 5.23537e-07 {vdd*1} 5.70312e-07 {vdd*1} 5.70412e-07 {vdd*0} 5.85937e-07 {vdd*0} 5.86037e-07 {vdd*1} 6.01562e-07 {vdd*1} 6.01662e-07 {vdd*0} 6.17187e-07 {vdd*0} 6.17287e-07 {vdd*1})
rd6 d6s d6 1k
vd7 d7s 0 pwl(0 0 3.90625e-08 {vdd*0} 3.91625e-08 {vdd*1} 7.03125e-08 {vdd*1} 7.04125e-08 {vdd*0} 8.59375e-08 {vdd*0} 8.60375e-08 {vdd*1} 1.32812e-07 {vdd*1} 1.32913e-07 {vdd*0} 1.64062e-07 {vdd*0} 1.64162e-07 {vdd*1} 2.10937e-07 {vdd*1} 2.11037e-07 {vdd*0} 2.57813e-07 {vdd*0} 2.57913e-07 {vdd*1} 2.73438e-07 {vdd*1} 2.73538e-07 {vdd*0} 3.35938e-07 {vdd*0} 3.36038e-07 {vdd*1} 3.51563e-07 {vdd*1} 3.51663e-07 {vdd*0} 3.67188e-07 {vdd*0} 3.67288e-07 {vdd*1} 4.60938e-07 {vdd*1} 4.61038e-07 {vdd*0} 4.76562e-07 {vdd*0} 4.76662e-07 {vdd*1} 4.92187e-07 {vdd*1} 4.92288e-07 {vdd*0} 5.39062e-07 {vdd*0} 5.39162e-07 {vdd*1} 5.54687e-07 {vdd*1} 5.54787e-07 {vdd*0} 5.70312e-07 {vdd*0} 5.70412e-07 {vdd*1})
rd7 d7s d7 1k
vsg sgs 0 pwl(0 0 7.81250e-09 {vdd*0} 7.91250e-09 {vdd*1} 5.46875e-08 {vdd*1} 5.47875e-08 {vdd*0} 7.03125e-08 {vdd*0} 7.04125e-08 {vdd*1} 1.01562e-07 {vdd*1} 1.01662e-07 {vdd*0} 1.17187e-07 {vdd*0} 1.17287e-07 {vdd*1} 1.48438e-07 {vdd*1} 1.48538e-07 {vdd*0} 1.79688e-07 {vdd*0} 1.79788e-07 {vdd*1} 2.10937e-07 {vdd*1} 2.11037e-07 {vdd*0} 2.42188e-07 {vdd*0} 2.42288e-07 {vdd*1} 2.73438e-07 {vdd*1} 2.73538e-07 {vdd*0} 2.89063e-07 {vdd*0} 2.89163e-07 {vdd*1} 3.04687e-07 {vdd*1} 3.04788e-07 {vdd*0} 3.20313e-07 {vdd*0} 3.20413e-07 {vdd*1} 3.35938e-07 {vdd*1} 3.36038e-07 {vdd*0} 3.67188e-07 {vdd*0} 3.67288e-07 {vdd*1} 4.14063e-07 {vdd*1} 4.14163e-07 {vdd*0} 4.60938e-07 {vdd*0} 4.61038e-07 {vdd*1} 5.07812e-07 {vdd*1} 5.07912e-07 {vdd*0} 5.39062e-07 {vdd*0} 5.39162e-07 {vdd*1} 5.54687e-07 {vdd*1} 5.54787e-07 {vdd*0})
rsg sgs sgn 1k
vrs rss 0 pwl(0 0 1.64062e-07 {vdd*0} 1.64162e-07 {vdd*1} 2.10937e-07 {vdd*1} 2.11037e-07 {vdd*0})
rrs rss rsti 1k
vst sts 0 pwl(0 0 3.20313e-07 {vdd*0} 3.20413e-07 {vdd*1} 3.51563e-07 {vdd*1} 3.51663e-07 {vdd*0})
rst sts stbi 1k
xd vdd 0 clk d0 d1 d2 d3 d4 d5 d6 d7 sgn rsti stbi gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 rst stb qdac_driver
xa vh vl bb vdd 0 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 qdac_array
xr bb vl vdd 0 rst cbb_reset
* wiring estimates of colqdac.spice
cw0 gp0 0 61f
cw1 gp1 0 62f
cw2 gp2 0 64f
cw3 gp3 0 68f
cw4 gp4 0 76f
cw5 gp5 0 92f
cw6 gp6 0 124f
cw7 gp7 0 188f
cn0 gn0 0 61f
cn1 gn1 0 62f
cn2 gn2 0 64f
cn3 gn3 0 68f
cn4 gn4 0 76f
cn5 gn5 0 92f
cn6 gn6 0 124f
cn7 gn7 0 188f
crw rst 0 60f
cstb stb 0 40f
.control
tran 1n 640n 0 1n
rusage all
wrdata qdac_driver_edges.dat v(clk) v(gp0) v(gp1) v(gp2) v(gp3) v(gp4) v(gp5) v(gp6) v(gp7) v(gn0) v(gn1) v(gn2) v(gn3) v(gn4) v(gn5) v(gn6) v(gn7) v(rst) v(stb)
meas tran iavg avg i(vdd) from=31.25n to=640n
.endc
.end
