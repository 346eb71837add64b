colqdac powerup: supplies ramped from 0 with CLK stopped and RSTN low, gate lines and reference current once settled
.include ../spice/qdac_driver.spice
.option klu
.param tramp=1u tsettle=1u

* supplies, references and BB's hold ramp up together from 0
Vvdd vdd_src 0 pwl(0 0 {tramp} {vdd})
Rvdd vdd_src VDD 1
Vvrefh vrefh_src 0 pwl(0 0 {tramp} {vrefh})
Rvrefh vrefh_src VREFH 10
Vvrefl vrefl_src 0 pwl(0 0 {tramp} {vrefl})
Rvrefl vrefl_src VREFL 10
Vbb BB 0 pwl(0 0 {tramp} {vcm})

* CLK and RSTN held low. Every code, sign, reset and strobe pin is high, so that a
* flop that the reset misses would turn its units on.
Vlow low_src 0 0
Rclk low_src CLK 1k
Rrstn low_src RSTN 1k
Rd0 vdd_src D0 1k
Rd1 vdd_src D1 1k
Rd2 vdd_src D2 1k
Rd3 vdd_src D3 1k
Rd4 vdd_src D4 1k
Rd5 vdd_src D5 1k
Rd6 vdd_src D6 1k
Rd7 vdd_src D7 1k
Rsgn vdd_src SGN 1k
Rrsti vdd_src RSTI 1k
Rstbi vdd_src STBI 1k

Xdrv VDD 0 CLK RSTN D0 D1 D2 D3 D4 D5 D6 D7 SGN RSTI STBI
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 RST STB qdac_driver
XA VREFH VREFL BB VDD 0 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 qdac_array

.csparam tramp={tramp}
.csparam tsettle={tsettle}

.control
set num_threads=1
let tstop = tramp + tsettle
tran 1n $&tstop 0 20n
rusage time

* the last tenth of the settling time
let t0 = tstop - tsettle / 10

* how far each gate line, RST and STB sit from the rail that keeps them off
meas tran vdd_end find v(vdd) at=$&tstop
let off_mv = 0
foreach line gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7
  meas tran low_end min v($line) from=$&t0 to=$&tstop
  meas tran high_end max v($line) from=$&t0 to=$&tstop
  let off_mv = max(off_mv, 1000 * max(abs(vdd_end - low_end), abs(high_end - vdd_end)))
end
foreach line gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 rst stb
  meas tran low_end min v($line) from=$&t0 to=$&tstop
  meas tran high_end max v($line) from=$&t0 to=$&tstop
  let off_mv = max(off_mv, 1000 * max(abs(low_end), abs(high_end)))
end

* current from VREFH and into VREFL, as magnitudes: with every unit off both are leakage
meas tran vrefh_avg avg i(vvrefh) from=$&t0 to=$&tstop
meas tran vrefl_avg avg i(vvrefl) from=$&t0 to=$&tstop
let vrefh_ua = 1e6 * abs(vrefh_avg)
let vrefl_ua = 1e6 * abs(vrefl_avg)
print off_mv vrefh_ua vrefl_ua
.endc
.end
