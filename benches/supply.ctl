* Logic level of the bench's supply, kept across analyses
op
let supply_now = v(s_vdd)
set supply = $&supply_now
destroy all
let logic_high = $supply
