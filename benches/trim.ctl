* Apply trim_code to the DUT's trim pins on the clock's falling edge at 2.5 samples, inside the
* 3 reset samples.
* With trim_held = 1 the pins hold the code from the start instead.
let bit0 = logic_high * (trim_code % 2)
let bit1 = logic_high * (floor(trim_code / 2) % 2)
let bit2 = logic_high * (floor(trim_code / 4) % 2)
let bit3 = logic_high * (floor(trim_code / 8) % 2)
let bit4 = logic_high * (floor(trim_code / 16) % 2)
let held0 = bit0 * trim_held
let held1 = bit1 * trim_held
let held2 = bit2 * trim_held
let held3 = bit3 * trim_held
let held4 = bit4 * trim_held
let trim_start = 2.5 * tsample - 50p
let trim_end = 2.5 * tsample + 50p
alter @vt0[pwl] = [ 0 $&held0 $&trim_start $&held0 $&trim_end $&bit0 ]
alter @vt1[pwl] = [ 0 $&held1 $&trim_start $&held1 $&trim_end $&bit1 ]
alter @vt2[pwl] = [ 0 $&held2 $&trim_start $&held2 $&trim_end $&bit2 ]
alter @vt3[pwl] = [ 0 $&held3 $&trim_start $&held3 $&trim_end $&bit3 ]
alter @vt4[pwl] = [ 0 $&held4 $&trim_start $&held4 $&trim_end $&bit4 ]
