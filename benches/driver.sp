colqdac driver: DNL of the charge per sample into BB held at VCM, the driver driving the array from its own flops
.include ../spice/qdac_driver.spice
* KLU and reltol 1e-4 as in the array bench, whose DNL they hold within 0.015 LSB
.option klu reltol=1e-4
.param tsample=15.625n

* supply and references through their source impedance
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src VDD 1
Vvrefh vrefh_src 0 {vrefh}
Rvrefh vrefh_src VREFH 10
Vvrefl vrefl_src 0 {vrefl}
Rvrefl vrefl_src VREFL 10

* BB held at VCM, and the charge into its source integrated on 10 pF (100 mV per pC)
Vbb BB 0 {vcm}
Fcharge 0 charge Vbb 1
Ccharge charge 0 10p
Rcharge charge 0 1T
* The integrator starts from 0, so that its own DC leakage, 1 TOhm times up to nA at
* ff_hot, does not park it at hundreds of volts where reltol no longer resolves 1 fC.
.ic v(charge)=0

* clock, reset released before the first rising edge
Vclk clk_src 0 pulse(0 {vdd} {tsample-50p} 100p 100p {tsample/2-100p} {tsample})
Rclk clk_src CLK 1k
Vrstn rstn_src 0 pwl(0 0 {0.5*tsample} 0 {0.5*tsample+100p} {vdd})
Rrstn rstn_src RSTN 1k

* code and sign pins, launched on falling edges through 1 kOhm; the control section
* writes each source's waveform
Vd0 d0_src 0 pwl(0 0 1n 0)
Vd1 d1_src 0 pwl(0 0 1n 0)
Vd2 d2_src 0 pwl(0 0 1n 0)
Vd3 d3_src 0 pwl(0 0 1n 0)
Vd4 d4_src 0 pwl(0 0 1n 0)
Vd5 d5_src 0 pwl(0 0 1n 0)
Vd6 d6_src 0 pwl(0 0 1n 0)
Vd7 d7_src 0 pwl(0 0 1n 0)
Vsgn sgn_src 0 pwl(0 0 1n 0)
Rd0 d0_src D0 1k
Rd1 d1_src D1 1k
Rd2 d2_src D2 1k
Rd3 d3_src D3 1k
Rd4 d4_src D4 1k
Rd5 d5_src D5 1k
Rd6 d6_src D6 1k
Rd7 d7_src D7 1k
Rsgn sgn_src SGN 1k
Vlow low 0 0

Xdrv VDD 0 CLK RSTN D0 D1 D2 D3 D4 D5 D6 D7 SGN low low
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 rst stb qdac_driver
XA VREFH VREFL BB VDD 0 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 qdac_array

.csparam tsample={tsample}
.csparam logic_high={vdd}
.csparam half={vdd/2}

.control
set num_threads=1
setplot const

* A variable holds [pwl], because ngspice reads a bracket right after a
* substituted name as an index into it.
set pwl = "[pwl]"

* Each code takes a sample to VREFH, a sample to VREFL and a sample off. The first
* code is retimed by the rising edge at 2 T, and each pin changes on the falling
* edge half a sample before the rising edge that retimes it.
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255
let ncodes = length(codes)
let first = 2
let tedge = 100p

* sign: high for each code's VREFH sample
let sign_wave = vector(2 + 8 * ncodes)
let point = 2
let i = 0
while i < ncodes
  let tup = (first + 3 * i - 0.5) * tsample
  let sign_wave[point] = tup
  let sign_wave[point + 1] = 0
  let sign_wave[point + 2] = tup + tedge
  let sign_wave[point + 3] = logic_high
  let point = point + 4
  let tdown = tup + tsample
  let sign_wave[point] = tdown
  let sign_wave[point + 1] = logic_high
  let sign_wave[point + 2] = tdown + tedge
  let sign_wave[point + 3] = 0
  let point = point + 4
  let i = i + 1
end
let sign_wave[0] = 0
let sign_wave[1] = 0
alter @vsgn$pwl = sign_wave

* each bit: high for the VREFH and VREFL samples of every code that holds it
let bit = 0
while bit < 8
  let weight = 2^bit
  let count = 0
  let i = 0
  while i < ncodes
    if floor(codes[i] / weight) % 2 = 1
      let count = count + 1
    end
    let i = i + 1
  end
  let pin = vector(2 + 8 * count)
  let pin[0] = 0
  let pin[1] = 0
  let point = 2
  let i = 0
  while i < ncodes
    if floor(codes[i] / weight) % 2 = 1
      let tup = (first + 3 * i - 0.5) * tsample
      let tdown = tup + 2 * tsample
      let pin[point] = tup
      let pin[point + 1] = 0
      let pin[point + 2] = tup + tedge
      let pin[point + 3] = logic_high
      let pin[point + 4] = tdown
      let pin[point + 5] = logic_high
      let pin[point + 6] = tdown + tedge
      let pin[point + 7] = 0
      let point = point + 8
    end
    let i = i + 1
  end
  set bitname = "$&bit"
  alter @vd$bitname$pwl = pin
  let bit = bit + 1
end

* The run ends half a sample into the last code's off sample, where its turn-off
* charge (R_u * C_a is 1.3 ns) has settled.
let tstop = (first + 3 * ncodes - 0.5) * tsample
tran 20p $&tstop 0 1n
rusage time

* Charge of each code's VREFH sample, and of its VREFL sample with the half sample
* after it, which holds the turn-off charge of the units that leave. The windows are
* the clock's samples, so a bit whose edges come late moves charge from one to the next.
let qh = vector(ncodes)
let ql = vector(ncodes)
let i = 0
while i < ncodes
  let t0 = (first + 3 * i) * tsample
  let t1 = t0 + tsample
  let t2 = t0 + 2.5 * tsample
  meas tran q0 find v(charge) at=$&t0
  meas tran q1 find v(charge) at=$&t1
  meas tran q2 find v(charge) at=$&t2
  let qh[i] = (q1 - q0) * 10p
  let ql[i] = (q2 - q1) * 10p
  let i = i + 1
end

* DNL at the eight bit transitions (code 2^b - 1 to 2^b) against the mean LSB.
* In the list of codes, 2^b is entry 2b and 2^b - 1 the entry before it (b > 0).
let lsb_h = (qh[ncodes - 1] - qh[0]) / 255
let lsb_l = (ql[ncodes - 1] - ql[0]) / 255
let dnl_h = vector(8)
let dnl_l = vector(8)
let b = 0
while b < 8
  let upper = 2 * b
  if b = 0
    let upper = 1
  end
  let dnl_h[b] = (qh[upper] - qh[upper - 1]) / lsb_h - 1
  let dnl_l[b] = (ql[upper] - ql[upper - 1]) / lsb_l - 1
  let b = b + 1
end
let dnl_h_lsb = vecmax(abs(dnl_h))
let dnl_l_lsb = vecmax(abs(dnl_l))
let dnl_lsb = max(dnl_h_lsb, dnl_l_lsb)
let lsb_h_fc = abs(lsb_h) * 1e15
let lsb_l_fc = abs(lsb_l) * 1e15
print lsb_h_fc lsb_l_fc dnl_h_lsb dnl_l_lsb dnl_lsb
let b = 0
while b < 8
  let value = dnl_h[b]
  echo dnl_h_bit$&b = $&value
  let value = dnl_l[b]
  echo dnl_l_bit$&b = $&value
  let b = b + 1
end
.endc
.end
