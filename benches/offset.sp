colqdac offset: strongarm input-referred offset by bisection over single strobes, kickback onto TAP
.param tsample=15.625n t_strobe={tsample/8} t_second={t_strobe+16*tsample} t_third={t_strobe+32*tsample}
.csparam tsample={tsample}
.csparam t_strobe={t_strobe}
.csparam t_second={t_second}
.csparam t_third={t_third}

* supply and references through their source impedance
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src VDD 1
Vvrefh vrefh_src 0 {vrefh}
Rvrefh vrefh_src VREFH 10
Vvrefl vrefl_src 0 {vrefl}
Rvrefl vrefl_src VREFL 10

* TAP from the product's own tap with its decap, and its wire
Xtap VREFH VREFL TAP 0 thr_tap
Xwtap TAP 0 cparasitic c=20f

* BB at the strobe: code 64 of 9 uS units and the 5 kOhm load, C_BB 50 pF
* Vbbstep lifts BB by 2 mV from the first to the second strobe of the kick run,
* 15 samples ahead of the strobe it serves because BB settles with 65 ns.
Vbb bb_dc 0 dc 0.627 ac 1
Vbbstep bb_src bb_dc pwl(0 0 {t_strobe+tsample} 0 {t_strobe+tsample+1n} 2m {t_second+tsample} 2m {t_second+tsample+1n} 0)
Rbb bb_src BB {1/(64*9u + 1/5k)}
Cbb BB 0 50p
* zero-volt source senses the current into INP
Vsense BB INP 0

* strobe through an inverter like the driver's last stage, fed with 100 ps edges
Vstb stbb 0 dc {vdd} pulse({vdd} 0 {t_strobe} 100p 100p {tsample-100p} {16*tsample})
Vvdds vdd_strobe 0 {vdd}
XstbP STB stbb vdd_strobe vdd_strobe sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XstbN STB stbb 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xwstb STB 0 cparasitic c=30f

X1 VDD 0 INP TAP STB OUT strongarm
Cout OUT 0 5f

* output latch starts low, which the operating point alone can leave half way
.ic v(out)=0 v(x1.outb)={vdd}

.option method=gear reltol=1e-4 num_threads=1

.control
.include offset_bisect.ctl
.include offset_kick.ctl
.include offset_cin.ctl
rusage time
.endc
.end
