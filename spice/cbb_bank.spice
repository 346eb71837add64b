* cbb_bank: C_BB fixed part and 5-bit binary trim

* One 1 pF trim tile with its bottom-plate switch. Copies with m form the
* binary steps. BP is brought out only so that block checks can probe it.
.subckt cbb_bank_step BB VDD VSS T BP
* 1.000 pF at cap_typ including the sidewall term
xcap BB BP cap_cmim w=25.77u l=25.77u
* R_on 400 Ohm at ss_cold, so R_on*C is 0.44 ns with cap_wcs
xsw BP T VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* An off step would otherwise float, leak down to 0 V and then swing below
* ground with BB. The keeper ties the bottom plate to BB instead. This moves
* almost no charge out of BB, because the plate only loads BB through its own
* drain capacitance. At 0.5 um it still holds the plate within 15 mV of BB
* when BB sits at VREFL and the keeper is subthreshold.
xkeep BP T BB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends cbb_bank_step

.subckt cbb_bank BB VDD VSS t0 t1 t2 t3 t4

* fixed part, 33 tiles
xfixed BB VSS cap_cmim w=25.77u l=25.77u m=33

* binary steps, 1 to 16 pF
xstep0 BB VDD VSS t0 bp0 cbb_bank_step m=1
xstep1 BB VDD VSS t1 bp1 cbb_bank_step m=2
xstep2 BB VDD VSS t2 bp2 cbb_bank_step m=4
xstep3 BB VDD VSS t3 bp3 cbb_bank_step m=8
xstep4 BB VDD VSS t4 bp4 cbb_bank_step m=16

.ends cbb_bank
