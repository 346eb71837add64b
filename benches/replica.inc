* Replica of the BB node for the trim search and .noise: the analog core with static gates,
* fed from its own sources so that it draws nothing from the DUT's supply and references.
Vsvdd s_vdd 0 {vdd}
Vsvrefh s_vrefh_src 0 {vrefh}
Rsvrefh s_vrefh_src s_vrefh 10
Vsvrefl s_vrefl_src 0 {vrefl}
Rsvrefl s_vrefl_src s_vrefl 10
Isbb 0 s_bb dc 0 ac 1
Xsload s_bb vcm 0 rppd w=1u l=19.2u
Xscload s_bb vcm cap_cmim w=11.5u l=11.5u

* gate levels: code 64 to VREFH for the search, bit 7 moves for .noise at code 128
Vsgp6 s_gp6 0 0
Vsgp7 s_gp7 0 {vdd}
Vst0 s_t0 0 0
Vst1 s_t1 0 0
Vst2 s_t2 0 0
Vst3 s_t3 0 0
Vst4 s_t4 0 0
Xs s_vdd 0 s_vrefh s_vrefl s_bb s_vdd s_vdd s_vdd s_vdd s_vdd s_vdd s_gp6 s_gp7 0 0 0 0 0 0 0 0
+ 0 s_t0 s_t1 s_t2 s_t3 s_t4 colqdac_core
