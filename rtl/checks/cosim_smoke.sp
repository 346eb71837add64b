qdac_seq calibration sequence through d_cosim and Verilator
* Run inside the folder that holds qdac_seq_cosim.so (make -C rtl smoke)

.option num_threads=1 noinit

* Stimulus
* The control block writes cosim_smoke.vec before the run. Columns follow
* din from bit 11 down: code_in[7:0] sign_in cmp rst_n clk.
astim [ci7 ci6 ci5 ci4 ci3 ci2 ci1 ci0 si cmp rstn clk] stim
.model stim d_source input_file="cosim_smoke.vec"

* Sequencer
* d_cosim maps vector bits MSB first, so din[11] and dout[17] come first.
adut [ci7 ci6 ci5 ci4 ci3 ci2 ci1 ci0 si cmp rstn clk]
+ [spare q7 q6 q5 q4 q3 q2 q1 q0 sign t4 t3 t2 t1 t0 bbrst cmpen done] null dut
.model dut d_cosim simulation="./qdac_seq_cosim.so" delay=10p

* Analog copies for the checks
abridge [rstn cmp q7 q6 q5 q4 q3 q2 q1 q0 sign t4 t3 t2 t1 t0 bbrst cmpen done]
+ [v_rstn v_cmp v_q7 v_q6 v_q5 v_q4 v_q3 v_q2 v_q1 v_q0 v_sign
+ v_t4 v_t3 v_t2 v_t1 v_t0 v_bbrst v_cmpen v_done] volts
.model volts dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

.control
set noaskquit

* Stimulus vectors
* Rising clock edges fall on odd half periods, (r - 0.5) T for edge r from 1,
* and every input changes on one of them, as the code engine launches it.
* rst_n rises with the rising edge at 3.5 T, so the falling edge at 4 T is
* the first one of the search. Trial n strobes on the rising edge at
* (11.5 + 8 n) T and the sequencer reads the answer on the falling edge half a
* period later. cmp is high from that strobe to the next rising edge for every
* kept bit of trim 22 (10110), so an answer read on another edge is lost.
let period_ps = 15625
let target = 22
let half = 0
echo "* code_in[7:0] sign_in cmp rst_n clk" > cosim_smoke.vec
while half < 112
  let ps = floor(half * period_ps / 2)
  set unit = "p"
  set clk = "0s"
  if half % 2 = 1
    set unit = ".5p"
    set clk = "1s"
  end
  set rstn = "1s"
  if half < 7
    set rstn = "0s"
  end
  set cmp = "0s"
  if half >= 23
    let trial = floor((half - 23) / 16)
    if (half - 23) % 16 < 2
      if trial < 5
        if floor(target / 2^(4 - trial)) % 2 = 1
          set cmp = "1s"
        end
      end
    end
  end
  set inputs = "1s 0s 1s 0s 0s 1s 0s 1s 1s"
  if half >= 103
    set inputs = "0s 0s 1s 1s 1s 1s 0s 0s 0s"
  end
  echo "$&ps$unit $inputs $cmp $rstn $clk" >> cosim_smoke.vec
  let half = half + 1
end

tran 1.953125n 875n
meas tran t_done when v(v_done)=0.5 rise=1
let release = 3.5 * period_ps * 1e-12
let done_ns = (t_done - release) * 1e9
set done_text = "$&done_ns"
linearize v_rstn v_bbrst v_cmpen v_cmp v_sign v_done v_q7 v_q6 v_q5 v_q4 v_q3 v_q2 v_q1 v_q0 v_t4 v_t3 v_t2 v_t1 v_t0

* Cycle table
* Outputs are read a quarter period after each falling edge. Edge e (from 1)
* is the falling edge at (3 + e) T, the e-th one after reset release.
let failures = 0
let done_edge = 0
let bb_runs = 0
let strobes = 0
let trim_previous = 16
let bb_previous = 0
let cmpen_previous = 0
echo "edge rst_n bb_rst code sign cmp_en cmp trim done"
let edge = 1
while edge <= 50
  let index = 8 * (edge + 3) + 2
  let rstn_now = v_rstn[$&index]
  let bb_now = v_bbrst[$&index]
  let cmpen_now = v_cmpen[$&index]
  let cmp_now = v_cmp[$&index]
  let sign_now = v_sign[$&index]
  let done_now = v_done[$&index]
  let code_now = 128*v_q7[$&index] + 64*v_q6[$&index] + 32*v_q5[$&index] + 16*v_q4[$&index] + 8*v_q3[$&index] + 4*v_q2[$&index] + 2*v_q1[$&index] + v_q0[$&index]
  let trim_now = 16*v_t4[$&index] + 8*v_t3[$&index] + 4*v_t2[$&index] + 2*v_t1[$&index] + v_t0[$&index]
  echo "$&edge $&rstn_now $&bb_now $&code_now $&sign_now $&cmpen_now $&cmp_now $&trim_now $&done_now"

  if done_now > 0.5
    if done_edge = 0
      let done_edge = edge
      if code_now <> 165 | sign_now < 0.5
        echo "FAIL: code $&code_now sign $&sign_now on the done edge, expected code_in 165 and sign_in 1"
        let failures = failures + 1
      end
    end
  end
  if bb_now > 0.5
    if bb_previous < 0.5
      let bb_runs = bb_runs + 1
    end
  end
  if cmpen_now > 0.5
    if cmpen_previous < 0.5
      let strobes = strobes + 1
    end
  end

  * the driver retimed bb_rst from the edge before, so it holds BB now
  if trim_now <> trim_previous
    if bb_previous < 0.5
      echo "FAIL: trim changed on edge $&edge outside the retimed bb_rst"
      let failures = failures + 1
    end
  end

  let bb_previous = bb_now
  let cmpen_previous = cmpen_now
  let trim_previous = trim_now
  let edge = edge + 1
end

* Checks
echo "done on edge $&done_edge, $done_text ns after reset release"
echo "trim $&trim_now, bb_rst runs $&bb_runs, strobes $&strobes, code after done $&code_now"
if done_edge <> 44
  echo "FAIL: done on edge $&done_edge, expected 44"
  let failures = failures + 1
end
if trim_now <> target
  echo "FAIL: trim $&trim_now, expected $&target"
  let failures = failures + 1
end
if bb_runs <> 6 | strobes <> 5
  echo "FAIL: $&bb_runs bb_rst runs and $&strobes strobes, expected 6 and 5"
  let failures = failures + 1
end
if code_now <> 60
  echo "FAIL: code $&code_now after done, expected code_in 60"
  let failures = failures + 1
end
if failures = 0
  echo "PASS"
end
quit
.endc

.end
