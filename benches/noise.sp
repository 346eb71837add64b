colqdac noise: .noise of BB at code 128 to VREFH with the searched trim (an estimate; ngspice has no periodic noise)
.include core.inc

* lone 5 kOhm rppd: its .noise must equal 4kTR
Xchk chk 0 0 rppd w=1u l=19.2u
Ichk 0 chk dc 0 ac 1
Bthermometer thermometer 0 v=temper

.control
.include supply.ctl
.include search.ctl

* code 128 to VREFH: bit 7 on, bit 6 off
alter vgp6 dc = $&logic_high
alter vgp7 dc = 0
let core_trim = trim_code
.include core_trim.ctl

* carrier power of the 600 mVpp tone, 0.3^2 / 2
noise v(bb) ibb lin 1 20meg 20meg
let psd = onoise_spectrum^2
let psd20m_dbc_hz = 10 * log10(psd / 0.045)
print psd20m_dbc_hz

op
let kelvin_now = v(thermometer) + 273.15
set kelvin = "$&kelvin_now"
ac lin 1 1k 1k
let r_check = real(v(chk))
set r_check_text = "$&r_check"
noise v(chk) ichk lin 1 1meg 1meg
let rppd_noise_ratio = onoise_spectrum^2 / (4 * 1.380649e-23 * $kelvin * $r_check_text)
print rppd_noise_ratio
rusage time
.endc
