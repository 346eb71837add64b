colqdac switching: charge per sample into BB held at 0.4, 0.6 and 0.8 V as units turn on, stay on and turn off
.include sources.inc
.include ../spice/colqdac.spice

Vclk clk_src 0 pulse(0 {vdd} {tsample-50p} 100p 100p {tsample/2-100p} {tsample})
Rclk clk_src CLK 1k
Vrstn rstn_src 0 pwl(0 0 {0.5*tsample} 0 {0.5*tsample+100p} {vdd})
Rrstn rstn_src RSTN 1k
X1 VDD 0 VREFH VREFL BB CLK RSTN 0 0 0 0 0 0 D6 D7 SGN 0 0 0 0 0 0 0 CMP colqdac
.option klu
.nodeset v(cmp)=0 v(x1.xcmp.outb)=1

* BB held by the bench, so that its current is the charge that the array and the load deliver
Vhold BB 0 dc 0.6

* Sample k is retimed by the rising edge at (k + 1) T; the pins change half a sample before.
* code 64 to VREFH in samples 4 to 6 and to VREFL in 9 to 11; code 192 to VREFH in 14 and 15,
* then straight to VREFL in 16 and 17; code 0 elsewhere
Vd6 d6_src 0 pwl(0 0 {4.5*tsample} 0 {4.5*tsample+100p} {vdd} {7.5*tsample} {vdd} {7.5*tsample+100p} 0
+ {9.5*tsample} 0 {9.5*tsample+100p} {vdd} {12.5*tsample} {vdd} {12.5*tsample+100p} 0
+ {14.5*tsample} 0 {14.5*tsample+100p} {vdd} {18.5*tsample} {vdd} {18.5*tsample+100p} 0)
Vd7 d7_src 0 pwl(0 0 {14.5*tsample} 0 {14.5*tsample+100p} {vdd} {18.5*tsample} {vdd} {18.5*tsample+100p} 0)
Vsgn sgn_src 0 pwl(0 0 {4.5*tsample} 0 {4.5*tsample+100p} {vdd} {7.5*tsample} {vdd} {7.5*tsample+100p} 0
+ {14.5*tsample} 0 {14.5*tsample+100p} {vdd} {16.5*tsample} {vdd} {16.5*tsample+100p} 0)
Rd6 d6_src D6 1k
Rd7 d7_src D7 1k
Rsgn sgn_src SGN 1k

.control
set num_threads=1
echo "references $&@vvrefh[dc] $&@vvrefl[dc]"
let level_index = 0
while level_index < 3
  let level = 0.4 + 0.2 * level_index
  alter vhold dc = $&level
  tran 0.1n 315n 0 0.5n

  * sample k spans the rising edges at (k + 1) T and (k + 2) T
  meas tran q3 integ i(vhold) from=62.5n to=78.125n
  meas tran q4 integ i(vhold) from=78.125n to=93.75n
  meas tran q6 integ i(vhold) from=109.375n to=125n
  meas tran q7 integ i(vhold) from=125n to=140.625n
  meas tran q9 integ i(vhold) from=156.25n to=171.875n
  meas tran q11 integ i(vhold) from=187.5n to=203.125n
  meas tran q12 integ i(vhold) from=203.125n to=218.75n
  meas tran q15 integ i(vhold) from=250n to=265.625n
  meas tran q17 integ i(vhold) from=281.25n to=296.875n
  echo "level $&level load $&q3 first_high $&q4 steady_high $&q6 off_high $&q7 first_low $&q9 steady_low $&q11 off_low $&q12 steady192_high $&q15 steady192_low $&q17"
  destroy all
  let level_index = level_index + 1
end
.endc
