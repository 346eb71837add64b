* Tone bench circuit: the whole block, its trim pins and an idle strobe
.include bench.inc
.include trimpins.inc
.include ../spice/colqdac.spice
Vstbi stbi_src 0 0
Rstbi stbi_src STBI 1k
