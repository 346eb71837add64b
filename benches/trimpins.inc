* Trim pins of the DUT, set by trim.ctl under reset
Vt0 t0_src 0 pwl(0 0 1n 0)
Vt1 t1_src 0 pwl(0 0 1n 0)
Vt2 t2_src 0 pwl(0 0 1n 0)
Vt3 t3_src 0 pwl(0 0 1n 0)
Vt4 t4_src 0 pwl(0 0 1n 0)
Rt0 t0_src T0 1k
Rt1 t1_src T1 1k
Rt2 t2_src T2 1k
Rt3 t3_src T3 1k
Rt4 t4_src T4 1k

