colqdac caltone: reset release, calibration with qdac_seq, then the tone's codes through qdac_seq, one transient
.include bench.inc
.include ../spice/colqdac.spice

* the tone's code_in after the calibration, launched on rising edges
acodein [dci7 dci6 dci5 dci4 dci3 dci2 dci1 dci0 dsi] caltone_code_in
.model caltone_code_in d_source(input_file="$ROOT/build/codes/caltone_code_in.txt")

* reset release on the rising edge at 5 T
Vrstn rstn_src 0 pwl(0 0 {5*tsample-50p} 0 {5*tsample+50p} {vdd})
Rrstn rstn_src rstn_pin 1k
* the driver is reset by the sequencer's own rst_n pin, as in the product
.param rstn_from_sequencer=1
Vrstn_driver rstn_pin RSTN 0
.include sequencer.inc

.control
* ngspice cuts the truncation-error tolerance trtol from 7 to 1 in any deck with an XSPICE
* device; the co-simulation's bridges and sources need no tighter step than the tone's, so
* this deck keeps ngspice's default of 7, as every deck without one does.
set xtrtol=7
* 45 samples of calibration, then the tone's 307 from the closing reset on, one spare
tran 0.5n 5.53125u 0 2n
.include counts.ctl
.include tone_record.ctl

meas tran t_release when v(rstn_pin)=0.6 rise=1
meas tran t_done when v(done_pin)=0.6 rise=1
let done_us = (t_done - t_release) * 1e6
meas tran trim0 find v(t0_seq) at=5.5u
meas tran trim1 find v(t1_seq) at=5.5u
meas tran trim2 find v(t2_seq) at=5.5u
meas tran trim3 find v(t3_seq) at=5.5u
meas tran trim4 find v(t4_seq) at=5.5u
meas tran logic_high find v(vdd_src) at=5.5u
let trim_found = (trim0 + 2 * trim1 + 4 * trim2 + 8 * trim3 + 16 * trim4) / logic_high
print done_us trim_found
.endc
