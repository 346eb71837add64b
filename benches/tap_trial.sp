colqdac tap trial: one calibration trial at each of three trims, BB and TAP at the strobe
.include bench.inc
.include ../spice/colqdac.spice

* A trial as the sequencer runs it, on the driver's pins: reset in samples 0 to 2, code 64
* to VREFH in 3 to 6, the strobe in 7, which the driver retimes with the edge that turns
* the array off. The trim sits on its pins from the start, while BB is held in reset.
Vrsti rsti_src 0 pwl(0 {vdd} {3.5*tsample} {vdd} {3.5*tsample+100p} 0)
Vd6 d6_src 0 pwl(0 0 {3.5*tsample} 0 {3.5*tsample+100p} {vdd} {7.5*tsample} {vdd} {7.5*tsample+100p} 0)
Vsgn sgn_src 0 pwl(0 0 {3.5*tsample} 0 {3.5*tsample+100p} {vdd} {7.5*tsample} {vdd} {7.5*tsample+100p} 0)
Vstbi stbi_src 0 pwl(0 0 {7.5*tsample} 0 {7.5*tsample+100p} {vdd} {8.5*tsample} {vdd} {8.5*tsample+100p} 0)
Rrsti rsti_src RSTI 1k
Rd6 d6_src D6 1k
Rsgn sgn_src SGN 1k
Rstbi stbi_src STBI 1k
Vlow code_low 0 0
Rd0 code_low D0 1k
Rd1 code_low D1 1k
Rd2 code_low D2 1k
Rd3 code_low D3 1k
Rd4 code_low D4 1k
Rd5 code_low D5 1k
Rd7 code_low D7 1k
Vt0 t0_src 0 0
Vt1 t1_src 0 0
Vt2 t2_src 0 0
Vt3 t3_src 0 0
Vt4 t4_src 0 0
Rt0 t0_src T0 1k
Rt1 t1_src T1 1k
Rt2 t2_src T2 1k
Rt3 t3_src T3 1k
Rt4 t4_src T4 1k

.option method=gear reltol=1e-4

.control
set num_threads=1
.include supply.ctl
let vrefh_level = @vvrefh[dc]
let vrefl_level = @vvrefl[dc]
print vrefh_level vrefl_level
* the searched trim; python3 -m colqdac.tapratio puts it here
let trim_code = 16
let trial = -1
while trial < 2
  let trim_now = trim_code + trial
  let level0 = logic_high * (trim_now % 2)
  let level1 = logic_high * (floor(trim_now / 2) % 2)
  let level2 = logic_high * (floor(trim_now / 4) % 2)
  let level3 = logic_high * (floor(trim_now / 8) % 2)
  let level4 = logic_high * (floor(trim_now / 16) % 2)
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  alter vt4 dc = $&level4
  tran 0.1n 140n 0 0.5n
  meas tran t_strobe when v(x1.stb)=0.6 rise=1
  meas tran bb_strobe find v(bb) at=t_strobe
  meas tran tap_strobe find v(x1.tap) at=t_strobe
  echo "trial $&trim_now bb $&bb_strobe tap $&tap_strobe"
  destroy all
  let trial = trial + 1
end
.endc
