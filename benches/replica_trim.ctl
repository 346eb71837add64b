* Replica trim pins from the vector replica_trim
let level0 = logic_high * (replica_trim % 2)
let level1 = logic_high * (floor(replica_trim / 2) % 2)
let level2 = logic_high * (floor(replica_trim / 4) % 2)
let level3 = logic_high * (floor(replica_trim / 8) % 2)
let level4 = logic_high * (floor(replica_trim / 16) % 2)
alter vst0 dc = $&level0
alter vst1 dc = $&level1
alter vst2 dc = $&level2
alter vst3 dc = $&level3
alter vst4 dc = $&level4
