* Core trim pins from the vector core_trim
let level0 = logic_high * (core_trim % 2)
let level1 = logic_high * (floor(core_trim / 2) % 2)
let level2 = logic_high * (floor(core_trim / 4) % 2)
let level3 = logic_high * (floor(core_trim / 8) % 2)
let level4 = logic_high * (floor(core_trim / 16) % 2)
alter vct0 dc = $&level0
alter vct1 dc = $&level1
alter vct2 dc = $&level2
alter vct3 dc = $&level3
alter vct4 dc = $&level4
