* logic_high from the bench's supply source
let logic_high = @vvdd[dc]
