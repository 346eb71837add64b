colqdac array: DNL of the charge per sample into BB held at VCM, to VREFH and to VREFL
* KLU, because the extracted array's coupling capacitors made the default solver's
* factorisation take 120 s of a 150 s run. At reltol 1e-4 the DNL lies within
* 0.015 LSB of a run at 1e-5, where the default was 0.05 LSB off.
.option klu reltol=1e-4

* Gate edges leave 100 ps after each window boundary. A unit that flips from
* VREFH to VREFL turns on tbbm after its PMOS turns off, as in qdac_driver at tt.
.param tsample=15.625n tedge=100p tlaunch=100p tbbm=0.5n tgrid=62.5p

* Each gate line is driven like qdac_driver's last inverter of that bit, which
* switches like 8.2 kOhm / scale at tt (its 50% delay into 100 fF). A scale is the
* mean of the inverter's NMOS against 0.3 um and its PMOS against 0.6 um, for gp
* (scalep) and gn (scalen); tests/test_array_bench.py holds them to qdac_driver.
.param rinv=8.2k
.param scalep0=3.48 scalep1=2.42 scalep2=2.66 scalep3=3.27 scalep4=2.68 scalep5=5.13 scalep6=9.97 scalep7=19.49
.param scalen0=3.4 scalen1=2.91 scalen2=3.18 scalen3=3.42 scalen4=2.67 scalen5=5.19 scalen6=9.93 scalen7=19.31

* supply and references through their source impedance
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src VDD 1
Vvrefh vrefh_src 0 {vrefh}
Rvrefh vrefh_src VREFH 10
Vvrefl vrefl_src 0 {vrefl}
Rvrefl vrefl_src VREFL 10

* BB held at VCM, and the charge into its source integrated on 10 pF (100 mV per pC)
Vbb BB 0 {vcm}
Fcharge 0 charge Vbb 1
Ccharge charge 0 10p
Rcharge charge 0 1T

* gate lines, idle until the control section writes each source's waveform
Vgp0 gp0_src 0 pwl(0 {vdd} 1n {vdd})
Vgp1 gp1_src 0 pwl(0 {vdd} 1n {vdd})
Vgp2 gp2_src 0 pwl(0 {vdd} 1n {vdd})
Vgp3 gp3_src 0 pwl(0 {vdd} 1n {vdd})
Vgp4 gp4_src 0 pwl(0 {vdd} 1n {vdd})
Vgp5 gp5_src 0 pwl(0 {vdd} 1n {vdd})
Vgp6 gp6_src 0 pwl(0 {vdd} 1n {vdd})
Vgp7 gp7_src 0 pwl(0 {vdd} 1n {vdd})
Vgn0 gn0_src 0 pwl(0 0 1n 0)
Vgn1 gn1_src 0 pwl(0 0 1n 0)
Vgn2 gn2_src 0 pwl(0 0 1n 0)
Vgn3 gn3_src 0 pwl(0 0 1n 0)
Vgn4 gn4_src 0 pwl(0 0 1n 0)
Vgn5 gn5_src 0 pwl(0 0 1n 0)
Vgn6 gn6_src 0 pwl(0 0 1n 0)
Vgn7 gn7_src 0 pwl(0 0 1n 0)
Rgp0 gp0_src gp0 {rinv/scalep0}
Rgp1 gp1_src gp1 {rinv/scalep1}
Rgp2 gp2_src gp2 {rinv/scalep2}
Rgp3 gp3_src gp3 {rinv/scalep3}
Rgp4 gp4_src gp4 {rinv/scalep4}
Rgp5 gp5_src gp5 {rinv/scalep5}
Rgp6 gp6_src gp6 {rinv/scalep6}
Rgp7 gp7_src gp7 {rinv/scalep7}
Rgn0 gn0_src gn0 {rinv/scalen0}
Rgn1 gn1_src gn1 {rinv/scalen1}
Rgn2 gn2_src gn2 {rinv/scalen2}
Rgn3 gn3_src gn3 {rinv/scalen3}
Rgn4 gn4_src gn4 {rinv/scalen4}
Rgn5 gn5_src gn5 {rinv/scalen5}
Rgn6 gn6_src gn6 {rinv/scalen6}
Rgn7 gn7_src gn7 {rinv/scalen7}

XA VREFH VREFL BB VDD 0 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 qdac_array

.csparam tsample={tsample}
.csparam tedge={tedge}
.csparam tlaunch={tlaunch}
.csparam tbbm={tbbm}
.csparam tgrid={tgrid}
.csparam logic_high={vdd}

.control
set num_threads=1
setplot const

* A variable holds [pwl], because ngspice reads a bracket right after a
* substituted name as an index into it.
set pwl = "[pwl]"

* Each code takes a sample to VREFH, a sample to VREFL, then half a sample off,
* in which the units that leave release their switch-node charge (R_u * C_a is
* 1.3 ns). One idle sample leads.
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255
let ncodes = length(codes)
let tcode = 2.5 * tsample
let tfirst = tsample
let tstop = tfirst + ncodes * tcode
let steps = tsample / tgrid

* gate waveforms: gp falls at the start of the VREFH sample and rises at the start
* of the VREFL sample, and gn rises tbbm later (break before make) and falls when
* the code leaves
let bit = 0
while bit < 8
  let weight = 2^bit
  let count = 0
  let i = 0
  while i < ncodes
    if floor(codes[i] / weight) % 2 = 1
      let count = count + 1
    end
    let i = i + 1
  end
  let gp = vector(4 + 8 * count)
  let gn = vector(4 + 8 * count)
  let gp[1] = logic_high
  let gn[1] = 0
  let point = 2
  let i = 0
  while i < ncodes
    if floor(codes[i] / weight) % 2 = 1
      let tvrefh = tfirst + i * tcode + tlaunch
      let tvrefl = tvrefh + tsample
      let toff = tvrefl + tsample
      let gp[point] = tvrefh
      let gp[point + 1] = logic_high
      let gp[point + 2] = tvrefh + tedge
      let gp[point + 3] = 0
      let gp[point + 4] = tvrefl
      let gp[point + 5] = 0
      let gp[point + 6] = tvrefl + tedge
      let gp[point + 7] = logic_high
      let gn[point] = tvrefl + tbbm
      let gn[point + 1] = 0
      let gn[point + 2] = tvrefl + tbbm + tedge
      let gn[point + 3] = logic_high
      let gn[point + 4] = toff
      let gn[point + 5] = logic_high
      let gn[point + 6] = toff + tedge
      let gn[point + 7] = 0
      let point = point + 8
    end
    let i = i + 1
  end
  let gp[point] = tstop + tsample
  let gp[point + 1] = logic_high
  let gn[point] = tstop + tsample
  let gn[point + 1] = 0
  set bitname = "$&bit"
  alter @vgp$bitname$pwl = gp
  alter @vgn$bitname$pwl = gn
  let bit = bit + 1
end

* The output grid divides every window boundary, and steps may grow to 1 ns
* between edges.
tran $&tgrid $&tstop 0 1n
rusage time

* charge of each code's VREFH sample, and of its VREFL sample with the half sample
* after it, which holds the turn-off charge of the units that leave
linearize v(charge)
let q = v(charge) * 10p
let qh = vector(ncodes)
let ql = vector(ncodes)
let i = 0
while i < ncodes
  let k = (tfirst + i * tcode) / tgrid
  let qh[i] = q[k + steps] - q[k]
  let ql[i] = q[k + 2.5 * steps] - q[k + steps]
  let i = i + 1
end

* DNL at the eight bit transitions (code 2^b - 1 to 2^b) against the mean LSB.
* In the list of codes, 2^b is entry 2b and 2^b - 1 the entry before it (b > 0).
let lsb_h = (qh[ncodes - 1] - qh[0]) / 255
let lsb_l = (ql[ncodes - 1] - ql[0]) / 255
let dnl_h = vector(8)
let dnl_l = vector(8)
let b = 0
while b < 8
  let upper = 2 * b
  if b = 0
    let upper = 1
  end
  let dnl_h[b] = (qh[upper] - qh[upper - 1]) / lsb_h - 1
  let dnl_l[b] = (ql[upper] - ql[upper - 1]) / lsb_l - 1
  let b = b + 1
end
let dnl_h_lsb = vecmax(abs(dnl_h))
let dnl_l_lsb = vecmax(abs(dnl_l))
let dnl_lsb = max(dnl_h_lsb, dnl_l_lsb)
let lsb_h_fc = abs(lsb_h) * 1e15
let lsb_l_fc = abs(lsb_l) * 1e15
print lsb_h_fc lsb_l_fc dnl_h_lsb dnl_l_lsb dnl_lsb
let b = 0
while b < 8
  let value = dnl_h[b]
  echo dnl_h_bit$&b = $&value
  let value = dnl_l[b]
  echo dnl_l_bit$&b = $&value
  let b = b + 1
end
.endc
.end
