colqdac cal: start-up calibration with qdac_seq co-simulated by Verilator, R*C error before and after trim
.include bench.inc
.include ../spice/colqdac.spice

* The comparator resolves about 2 mV per 1% of R*C. With the default trapezoidal
* integration and reltol its regeneration from such inputs came out wrong, so
* this bench integrates with gear at reltol 1e-4.
.option method=gear reltol=1e-4

* bench pins of the sequencer: changes at falling clock edges through 1 kOhm
* pre-trim exponential at code 64 in reset from 4.5 T, reset release at 40.5 T, code 64 again from 90.5 T
Vcodein6 ci6_src 0 pwl(0 0 70.3125n 0 70.4125n {vdd} 476.5625n {vdd} 476.6625n 0 1.4140625u 0 1.4141625u {vdd})
Vsignin si_src 0 pwl(0 0 70.3125n 0 70.4125n {vdd} 476.5625n {vdd} 476.6625n 0 1.4140625u 0 1.4141625u {vdd})
Vrstn rstn_src 0 pwl(0 0 632.8125n 0 632.9125n {vdd})
Rcodein6 ci6_src ci6_pin 1k
Rsignin si_src si_pin 1k
Rrstn rstn_src rstn_pin 1k
Ccodein6 ci6_pin 0 2f
Csignin si_pin 0 2f
Crstn rstn_pin 0 2f

* sequencer: the wrapper's vectors are wired most significant bit first, and its
* digital nodes need names of their own, apart from the analog pins they follow
abin [ci6_pin si_pin CMP rstn_pin CLK] [dci6 dsi dcmp drstn dclk] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
adut [dzero dci6 dzero dzero dzero dzero dzero dzero dsi dcmp drstn dclk]
+ [dspare dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dsign dt4 dt3 dt2 dt1 dt0 dbbrst dcmpen ddone] null seq
* The outputs change 300 ps after the clock edge, a standard-cell flop's clock
* to output, which keeps the driver's flops clear of a hold race.
.model seq d_cosim simulation="$ROOT/build/cosim/qdac_seq_cosim.so" delay=300p
azero dzero low_level
.model low_level d_pulldown
about [dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dsign dbbrst dcmpen dt4 dt3 dt2 dt1 dt0 ddone]
+ [d7_src d6_src d5_src d4_src d3_src d2_src d1_src d0_src sgn_src rsti_src stbi_src
+ t4_seq t3_seq t2_seq t1_seq t0_seq done_pin] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Rd7 d7_src D7 1k
Rd6 d6_src D6 1k
Rd5 d5_src D5 1k
Rd4 d4_src D4 1k
Rd3 d3_src D3 1k
Rd2 d2_src D2 1k
Rd1 d1_src D1 1k
Rd0 d0_src D0 1k
Rsgn sgn_src SGN 1k
Rrsti rsti_src RSTI 1k
Rstbi stbi_src STBI 1k

Rt0 t0_seq T0 1k
Rt1 t1_seq T1 1k
Rt2 t2_seq T2 1k
Rt3 t3_seq T3 1k
Rt4 t4_seq T4 1k

.control
tran 0.2n 1.76u

* tau from three equally spaced points of a settled code-64 exponential, 8 samples apart
* The target is 64.44 ns: R_u * C_BB = 5.556 us with R_u / R_load = 22.22.
let tau_target = 64.44e-9
meas tran pre1 find v(bb) at=125n
meas tran pre2 find v(bb) at=250n
meas tran pre3 find v(bb) at=375n
meas tran post1 find v(bb) at=1.46875u
meas tran post2 find v(bb) at=1.59375u
meas tran post3 find v(bb) at=1.71875u
let tau_pre = 125n / ln((pre2 - pre1) / (pre3 - pre2))
let tau_post = 125n / ln((post2 - post1) / (post3 - post2))
let pretrim_error_pct = 100 * (tau_pre / tau_target - 1)
let rc_error_pct = 100 * (tau_post / tau_target - 1)

* done after reset release, and the trim the sequencer left
meas tran t_release when v(rstn_pin)=0.6 rise=1
meas tran t_done when v(done_pin)=0.6 rise=1
let done_us = (t_done - t_release) * 1e6
meas tran trim0 find v(t0_seq) at=1.75u
meas tran trim1 find v(t1_seq) at=1.75u
meas tran trim2 find v(t2_seq) at=1.75u
meas tran trim3 find v(t3_seq) at=1.75u
meas tran trim4 find v(t4_seq) at=1.75u
meas tran logic_high find v(vdd_src) at=1.75u
let trim_found = (trim0 + 2 * trim1 + 4 * trim2 + 8 * trim3 + 16 * trim4) / logic_high

* BB held by the reset switch just before the first trial turns the array on
meas tran t_first_on when v(x1.rst)=0.6 fall=1 from=640n
let t_reset_level = t_first_on - 0.2n
meas tran bb_reset find v(bb) at=$&t_reset_level
let bb_reset_mv = 1000 * (bb_reset - v(vrefl_src)[0])
print tau_pre tau_post pretrim_error_pct rc_error_pct done_us trim_found bb_reset_mv
.endc
