colqdac block parameters for the code generator: G_load/G_u and C_a/C_BB(64) on the core alone
.include core.inc

.control
.include supply.ctl
.include search.ctl
let core_trim = trim_code
.include core_trim.ctl

* code 64 to VREFH, then code 0
ac lin 1 1meg 1meg
let y64 = 1 / v(bb)
let y64_real_now = real(y64)
let y64_imag_now = imag(y64)
set y64_real = "$&y64_real_now"
set y64_imag = "$&y64_imag_now"
destroy all
alter vgp6 dc = $&logic_high
ac lin 1 1meg 1meg
let y0 = 1 / v(bb)
let g_unit = ($y64_real - real(y0)) / 64
let g_load_ratio = real(y0) / g_unit
let c_bb64 = $y64_imag / (2 * pi * 1e6)
let c_a = (imag(y0) / (2 * pi * 1e6) - c_bb64) / 64
let c_a_ratio = c_a / c_bb64
print g_unit g_load_ratio c_bb64 c_a c_a_ratio
print tau_target
.endc
