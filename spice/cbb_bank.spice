* cbb_bank: C_BB fixed part and 5-bit binary trim, as drawn

.subckt cbb_bank BB VDD VSS t0 t1 t2 t3 t4

* fixed part, 33 tiles of 1.000 pF at cap_typ including the sidewall term
xfixed BB VSS cap_cmim w=25.77u l=25.77u m=33

* trim tiles, 1 to 16 a step
xcap0 BB bp0 cap_cmim w=25.77u l=25.77u m=1
xcap1 BB bp1 cap_cmim w=25.77u l=25.77u m=2
xcap2 BB bp2 cap_cmim w=25.77u l=25.77u m=4
xcap3 BB bp3 cap_cmim w=25.77u l=25.77u m=8
xcap4 BB bp4 cap_cmim w=25.77u l=25.77u m=16

* bottom-plate switches, 2 um for each tile: R_on 400 Ohm a tile at ss_cold,
* so R_on*C is 0.44 ns with cap_wcs
xsw0 bp0 t0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw1 bp1 t1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsw2 bp2 t2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsw3 bp3 t3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xsw4 bp4 t4 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u

* An off step would otherwise float, leak down to 0 V during a long idle and
* then swing below ground with BB. The keeper ties its bottom plate to BB
* instead, so the off step loads BB only with its own junctions. At 0.5 um a
* tile it holds the plate within 120 mV of BB at ff_hot (61 mV at tt) while BB
* sits at VREFL and the keeper is subthreshold, so the plate stays above VSS.
xkeep0 bp0 t0 BB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkeep1 bp1 t1 BB VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkeep2 bp2 t2 BB VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkeep3 bp3 t3 BB VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xkeep4 bp4 t4 BB VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends cbb_bank
