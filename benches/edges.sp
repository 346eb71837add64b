colqdac edges: qdac_driver's gate edges on the extracted array, every bit from off to VREFH, across to VREFL and off
.include ../spice/qdac_driver.spice
.option klu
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

* code 255 to VREFH in sample 2, to VREFL in sample 3, off from sample 4: the edges at 3 T, 4 T and 5 T
Vcode code_src 0 pwl(0 0 {2.5*tsample} 0 {2.5*tsample+100p} {vdd} {4.5*tsample} {vdd} {4.5*tsample+100p} 0)
Vsgn sgn_src 0 pwl(0 0 {2.5*tsample} 0 {2.5*tsample+100p} {vdd} {3.5*tsample} {vdd} {3.5*tsample+100p} 0)
Rcode code_src code 1k
Rsgn sgn_src SGN 1k
Vlow low 0 0

Xdrv VDD 0 CLK code code code code code code code code SGN low low
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 rst stb qdac_driver
XA VREFH VREFL BB VDD 0 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 qdac_array

.csparam tsample={tsample}
.csparam half={vdd/2}

.control
set num_threads=1
tran 20p 93.75n
* each bit's PMOS turns on after 3 T and off after 4 T, its NMOS on after 4 T and off after 5 T
let edge_h = 3 * tsample
let edge_l = 4 * tsample
let edge_off = 5 * tsample
let bit = 0
while bit < 8
  set b = "$&bit"
  meas tran p_on when v(gp$b)=$&half fall=1 from=$&edge_h
  meas tran p_off when v(gp$b)=$&half rise=1 from=$&edge_l
  meas tran n_on when v(gn$b)=$&half rise=1 from=$&edge_l
  meas tran n_off when v(gn$b)=$&half fall=1 from=$&edge_off
  let high_on = (p_on - edge_h) * 1e12
  let high_off = (p_off - edge_l) * 1e12
  let low_on = (n_on - edge_l) * 1e12
  let low_off = (n_off - edge_off) * 1e12
  echo "bit $b high_on_ps $&high_on high_off_ps $&high_off low_on_ps $&low_on low_off_ps $&low_off"
  let bit = bit + 1
end
.endc
.end
