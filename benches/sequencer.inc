* qdac_seq in d_cosim (Verilator) between the bench's digital code_in (dci7..dci0, dsi, set by the deck),
* the block's CMP and the bench's rstn_pin, and the block's pins
* The wrapper's vectors are wired most significant bit first, and its digital nodes need names
* of their own, apart from the analog pins they follow.
abin [CMP rstn_pin] [dcmp drstn] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* The sequencer's clock is the bench clock's own digital copy, so no bridge stands in the clock path.
* Its edges, and the code_in that the decks launch, sit where the bench clock's edges start, less the
* co-simulation's delay, so the outputs ramp exactly with the clock's falling edge and every event
* shares a breakpoint of the clock (colqdac.vectors).
aclock [dclk] sequencer_clock
.model sequencer_clock d_source(input_file="$ROOT/build/codes/sequencer_clock.txt")

adut [dci7 dci6 dci5 dci4 dci3 dci2 dci1 dci0 dsi dcmp drstn dclk]
+ [dspare dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dsign dt4 dt3 dt2 dt1 dt0 dbbrst dcmpen ddone] null seq
* qdac_seq changes its outputs on the falling edge, half a sample away from the driver's
* rising edge on either side, so the delay is a token 1 ps and the timing does not rest on it.
.model seq d_cosim simulation="$ROOT/build/cosim/qdac_seq_cosim.so" delay=1p
about [dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dsign dbbrst dcmpen dt4 dt3 dt2 dt1 dt0 ddone]
+ [d7_src d6_src d5_src d4_src d3_src d2_src d1_src d0_src sgn_src rsti_src stbi_src
+ t4_seq t3_seq t2_seq t1_seq t0_seq done_pin] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* outputs to the block through 1 kOhm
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
