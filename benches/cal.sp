colqdac cal: start-up calibration with qdac_seq co-simulated by Verilator, R*C error before and after trim
.include bench.inc
.include ../spice/colqdac.spice

* bench pins of the sequencer: the code engine launches them on rising clock edges through 1 kOhm
* pre-trim exponential at code 64 in reset from 5 T, reset release at 27 T (done at 70.5 T),
* code 64 again from 77 T
Vcodein6 ci6_src 0 pwl(0 0 {5*tsample} 0 {5*tsample+100p} {vdd} {25*tsample} {vdd} {25*tsample+100p} 0
+ {77*tsample} 0 {77*tsample+100p} {vdd})
Vsignin si_src 0 pwl(0 0 {5*tsample} 0 {5*tsample+100p} {vdd} {25*tsample} {vdd} {25*tsample+100p} 0
+ {77*tsample} 0 {77*tsample+100p} {vdd})
Vrstn rstn_src 0 pwl(0 0 {27*tsample} 0 {27*tsample+100p} {vdd})
Rcodein6 ci6_src ci6_pin 1k
Rsignin si_src si_pin 1k
Rrstn rstn_src rstn_pin 1k
* The driver's RSTN is bench.inc's, released at half a sample, and not rst_n: the
* untrimmed time constant is measured with code 64 passed through the sequencer in reset.
Ccodein6 ci6_pin 0 2f
Csignin si_pin 0 2f
Crstn rstn_pin 0 2f
Vcodein_low ci_low 0 0
Rcodein0 ci_low ci0_pin 1k
Rcodein1 ci_low ci1_pin 1k
Rcodein2 ci_low ci2_pin 1k
Rcodein3 ci_low ci3_pin 1k
Rcodein4 ci_low ci4_pin 1k
Rcodein5 ci_low ci5_pin 1k
Rcodein7 ci_low ci7_pin 1k
.include sequencer.inc

.control
tran 0.5n 1.515625u 0 1n

* tau from three equally spaced points of a settled code-64 exponential, 8 samples apart:
* at 8, 16 and 24 T before the search, and at 80, 88 and 96 T after it
.include target.ctl
meas tran pre1 find v(bb) at=125n
meas tran pre2 find v(bb) at=250n
meas tran pre3 find v(bb) at=375n
meas tran post1 find v(bb) at=1.25u
meas tran post2 find v(bb) at=1.375u
meas tran post3 find v(bb) at=1.5u
let tau_pre = 125n / ln((pre2 - pre1) / (pre3 - pre2))
let tau_post = 125n / ln((post2 - post1) / (post3 - post2))
let pretrim_error_pct = 100 * (tau_pre / tau_target - 1)
let rc_error_pct = 100 * (tau_post / tau_target - 1)

* done after reset release, and the trim the sequencer left
meas tran t_release when v(rstn_pin)=0.6 rise=1
meas tran t_done when v(done_pin)=0.6 rise=1
let done_us = (t_done - t_release) * 1e6
meas tran trim0 find v(t0_seq) at=1.51u
meas tran trim1 find v(t1_seq) at=1.51u
meas tran trim2 find v(t2_seq) at=1.51u
meas tran trim3 find v(t3_seq) at=1.51u
meas tran trim4 find v(t4_seq) at=1.51u
meas tran logic_high find v(vdd_src) at=1.51u
let trim_found = (trim0 + 2 * trim1 + 4 * trim2 + 8 * trim3 + 16 * trim4) / logic_high

* BB held by the reset switch just before the first trial turns the array on
meas tran t_first_on when v(x1.rst)=0.6 fall=1 from=415n
let t_reset_level = t_first_on - 0.2n
meas tran bb_reset find v(bb) at=$&t_reset_level
let bb_reset_mv = 1000 * (bb_reset - v(vrefl_src)[0])
print tau_pre tau_post pretrim_error_pct rc_error_pct done_us trim_found bb_reset_mv
rusage time
.endc
