colqdac cal: start-up calibration with qdac_seq co-simulated by Verilator, R*C error before and after trim
.include bench.inc
.include ../spice/colqdac.spice

* code_in of the sequencer, launched on rising edges: code 64 with sign high in reset from 5 T (the
* untrimmed exponential), and again from 77 T, after done at 70.5 T (colqdac.vectors)
acodein [dci7 dci6 dci5 dci4 dci3 dci2 dci1 dci0 dsi] cal_code_in
.model cal_code_in d_source(input_file="$ROOT/build/codes/cal_code_in.txt")

* reset release on the rising edge at 27 T
Vrstn rstn_src 0 pwl(0 0 {27*tsample-50p} 0 {27*tsample+50p} {vdd})
Rrstn rstn_src rstn_pin 1k
* The driver's RSTN is bench.inc's, released at half a sample, and not rst_n: the
* untrimmed time constant is measured with code 64 passed through the sequencer in reset.
Crstn rstn_pin 0 2f
.include sequencer.inc

.control
* ngspice cuts the truncation-error tolerance trtol from 7 to 1 in any deck with an XSPICE
* device; the co-simulation's bridges and sources need no tighter step than the tone's, so
* this deck keeps ngspice's default of 7, as every deck without one does.
set xtrtol=7
tran 0.5n 1.515625u 0 2n
.include counts.ctl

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
.endc
