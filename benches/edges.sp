colqdac edges: qdac_driver's gate edges on the extracted array, every bit from off to VREFH, across to VREFL and off
.include ../spice/qdac_driver.spice
* At the default reltol the edges moved by up to 40 ps with the step limit. At 1e-4
* they lie within 2 ps of a run with 20 ps steps, and a 1 ns limit moves them by under
* 0.5 ps against 0.1 ns, because the steps near an edge are set by the tolerance.
.option klu reltol=1e-4
.param tsample=15.625n

Vvdd vdd_src 0 {vdd}
Rvdd vdd_src VDD 1
Vvrefh vrefh_src 0 {vrefh}
Rvrefh vrefh_src VREFH 10
Vvrefl vrefl_src 0 {vrefl}
Rvrefl vrefl_src VREFL 10
Vbb BB 0 {vcm}

Vclk clk_src 0 pulse(0 {vdd} {tsample-50p} 100p 100p {tsample/2-100p} {tsample})
Rclk clk_src CLK 1k
Vrstn rstn_src 0 pwl(0 0 {0.5*tsample} 0 {0.5*tsample+100p} {vdd})
Rrstn rstn_src RSTN 1k

* code 255 to VREFH in sample 1, to VREFL in sample 2, off from sample 3: the edges at
* 2 T, 3 T and 4 T, after one idle edge. Every bit switches at once, as in the codes
* 2^b - 1 that the DNL compares with 2^b, so the lines of bits 0 to 3 see little of
* their coupling.
Vcode code_src 0 pwl(0 0 {1.5*tsample} 0 {1.5*tsample+100p} {vdd} {3.5*tsample} {vdd} {3.5*tsample+100p} 0)
Vsgn sgn_src 0 pwl(0 0 {1.5*tsample} 0 {1.5*tsample+100p} {vdd} {2.5*tsample} {vdd} {2.5*tsample+100p} 0)
Rcode code_src code 1k
Rsgn sgn_src SGN 1k
Vlow low 0 0

Xdrv VDD 0 CLK RSTN code code code code code code code code SGN low low
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 rst stb qdac_driver
XA VREFH VREFL BB VDD 0 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 qdac_array

.csparam tsample={tsample}
.csparam half={vdd/2}

.control
set num_threads=1
* The last edge crosses VDD/2 1.9 ns after its clock at ss_cold, so the run stops a quarter
* sample (3.9 ns) after it.
let tstop = 4.25 * tsample
tran 20p $&tstop 0 1n
rusage time

* each bit's PMOS turns on after 2 T and off after 3 T, its NMOS on after 3 T and off after 4 T
let edge_h = 2 * tsample
let edge_l = 3 * tsample
let edge_off = 4 * tsample
let high_on = vector(8)
let high_off = vector(8)
let low_on = vector(8)
let low_off = vector(8)
let bit = 0
while bit < 8
  set b = "$&bit"
  meas tran p_on when v(gp$b)=$&half fall=1 from=$&edge_h
  meas tran p_off when v(gp$b)=$&half rise=1 from=$&edge_l
  meas tran n_on when v(gn$b)=$&half rise=1 from=$&edge_l
  meas tran n_off when v(gn$b)=$&half fall=1 from=$&edge_off
  let high_on[bit] = (p_on - edge_h) * 1e12
  let high_off[bit] = (p_off - edge_l) * 1e12
  let low_on[bit] = (n_on - edge_l) * 1e12
  let low_off[bit] = (n_off - edge_off) * 1e12
  let on_h = high_on[bit]
  let off_h = high_off[bit]
  let on_l = low_on[bit]
  let off_l = low_off[bit]
  echo "bit $b high_on_ps $&on_h high_off_ps $&off_h low_on_ps $&on_l low_off_ps $&off_l"
  let bit = bit + 1
end

* spread of each edge over the bits, and the gap between a unit's PMOS turning
* off and its NMOS turning on
let skew_high_on_ps = vecmax(high_on) - vecmin(high_on)
let skew_high_off_ps = vecmax(high_off) - vecmin(high_off)
let skew_low_on_ps = vecmax(low_on) - vecmin(low_on)
let skew_low_off_ps = vecmax(low_off) - vecmin(low_off)
let skew_ps = max(max(skew_high_on_ps, skew_high_off_ps), max(skew_low_on_ps, skew_low_off_ps))
let gap_ps = vecmin(low_on - high_off)
print skew_high_on_ps skew_high_off_ps skew_low_on_ps skew_low_off_ps skew_ps gap_ps
.endc
.end
