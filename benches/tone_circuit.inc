* Tone bench circuit: DUT, its trim pins, the search replica and an idle strobe
.include bench.inc
.include trimpins.inc
.include replica.inc
.include ../spice/colqdac.spice
Vstbi stbi_src 0 0
Rstbi stbi_src STBI 1k
