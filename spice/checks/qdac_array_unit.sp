colqdac array unit: resistance, switch on-resistance, C_a, BB capacitance and gate-line loads, BB held at VCM; gate driver strength
* signoff sim signoff/qdac_array.toml unit --corner tt (or ss_cold, ff_hot; --schematic for the schematic)
.option klu

Vvdd VDD 0 {vdd}
Vvrefh VREFH 0 {vrefh}
Vvrefl VREFL 0 {vrefl}
Vbb BB 0 dc {vcm} ac 1

Vgp0 gp0 0 {vdd}
Vgp1 gp1 0 {vdd}
Vgp2 gp2 0 {vdd}
Vgp3 gp3 0 {vdd}
Vgp4 gp4 0 {vdd}
Vgp5 gp5 0 {vdd}
Vgp6 gp6 0 {vdd}
Vgp7 gp7 0 {vdd}
Vgn0 gn0 0 0
Vgn1 gn1 0 0
Vgn2 gn2 0 0
Vgn3 gn3 0 0
Vgn4 gn4 0 0
Vgn5 gn5 0 0
Vgn6 gn6 0 0
Vgn7 gn7 0 0

XA VREFH VREFL BB VDD 0 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 qdac_array

* qdac_driver's last inverter at scale 1 into 100 fF, whose switching resistance
* the array bench divides by each bit's scale
.include ../qdac_driver.spice
Vinv inverter_in 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)
Xinv inverter_in inverter_out VDD 0 qdac_driver_inv wn=0.3u wp=0.6u
Cinv inverter_out 0 100f

.csparam logic_high={vdd}
.csparam drop_high={vrefh-vcm}
.csparam drop_low={vcm-vrefl}
.csparam reference_high={vrefh}
.csparam reference_low={vrefl}

.control
set num_threads=1

* every unit off: leakage into BB
op
let leak = i(vbb)
set leak = "$&leak"

* bit 0, the one unit r08c07, to VREFH and then to VREFL
alter vgp0 dc = 0
op
let current = i(vbb) - $leak
let vrefh_kohm = drop_high / current / 1k
let ron_p_kohm = (reference_high - v(xa.sw_r08c07)) / current / 1k
set vrefh_kohm = "$&vrefh_kohm"
set ron_p_kohm = "$&ron_p_kohm"
alter vgp0 dc = $&logic_high
alter vgn0 dc = $&logic_high
op
let current = $leak - i(vbb)
let vrefl_kohm = drop_low / current / 1k
let ron_n_kohm = (v(xa.sw_r08c07) - reference_low) / current / 1k
let vrefh_kohm = $vrefh_kohm
let ron_p_kohm = $ron_p_kohm
let unit_kohm = (vrefh_kohm + vrefl_kohm) / 2
print vrefh_kohm vrefl_kohm unit_kohm ron_p_kohm ron_n_kohm
alter vgn0 dc = 0

* bit 6 to VREFH, in units of bit 0's one unit
alter vgp6 dc = 0
op
let code64_units = (i(vbb) - $leak) * $vrefh_kohm * 1k / drop_high
print code64_units
alter vgp6 dc = $&logic_high

* C_a: the capacitance that bit 7's 128 units add to BB while they are off
ac lin 1 1.75meg 1.75meg
let bb_off = -imag(i(vbb)) / (2 * pi * 1.75e6)
set bb_off = "$&bb_off"
alter vgp7 dc = 0
ac lin 1 1.75meg 1.75meg
let c_a_ff = ($bb_off + imag(i(vbb)) / (2 * pi * 1.75e6)) / 128 * 1e15
let c_bb_off_pf = $bb_off * 1e12
print c_a_ff c_bb_off_pf
alter vgp7 dc = $&logic_high

* load of every gate line on its driver, units off, wiring and gates
alter vbb ac = 0
foreach bitname 0 1 2 3 4 5 6 7
  alter vgp$bitname ac = 1
  ac lin 1 1.75meg 1.75meg
  let load = -imag(i(vgp$bitname)) / (2 * pi * 1.75e6) * 1e15
  echo load_ff_gp$bitname = $&load
  alter vgp$bitname ac = 0
  alter vgn$bitname ac = 1
  ac lin 1 1.75meg 1.75meg
  let load = -imag(i(vgn$bitname)) / (2 * pi * 1.75e6) * 1e15
  echo load_ff_gn$bitname = $&load
  alter vgn$bitname ac = 0
end

* inverter: 50% delay of each edge as an RC time constant
let half = logic_high / 2
set half = "$&half"
tran 5p 8n
meas tran input_rise when v(inverter_in) = $half rise = 1
meas tran output_fall when v(inverter_out) = $half fall = 1
meas tran input_fall when v(inverter_in) = $half fall = 1
meas tran output_rise when v(inverter_out) = $half rise = 1
let inverter_kohm = (output_fall - input_rise + output_rise - input_fall) / 2 / (ln(2) * 100f) / 1k
print inverter_kohm
.endc
.end
