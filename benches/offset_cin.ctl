* Input capacitance on BB at 1.75 MHz over the swing, strobe low then held high: prints cin_*_ff
compose bb_levels values 0.25 0.4 0.55 0.6 0.625 0.65 0.7 0.85 0.95
let cin_low = vector(length(bb_levels))
let cin_high = vector(length(bb_levels))
let strobe_high = 0
while strobe_high le 1
  let stb_level = 2 * (1 - strobe_high) * out_threshold
  alter vstb dc = $&stb_level
  let index = 0
  while index lt length(bb_levels)
    let bb_level = bb_levels[index]
    alter vbb dc = $&bb_level
    ac lin 1 1.75meg 1.75meg
    let cin_now = imag(i(vsense) / v(inp)) / (2 * pi * 1.75e6)
    if strobe_high = 0
      let cin_low[index] = 1e15 * cin_now
    else
      let cin_high[index] = 1e15 * cin_now
    end
    destroy all
    let index = index + 1
  end
  let strobe_high = strobe_high + 1
end
let cin_low_min_ff = vecmin(cin_low)
let cin_low_max_ff = vecmax(cin_low)
let cin_high_min_ff = vecmin(cin_high)
let cin_high_max_ff = vecmax(cin_high)
print cin_low cin_high
print cin_low_min_ff cin_low_max_ff cin_high_min_ff cin_high_max_ff
